"""Block simulations for the start-up model: ring at every code, driver as the arm's source, regulator filter,
amplifier Rn and noise."""

import json
import math
import os
import re
import sys
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from model.spice import (ROOT, BenchError, arm_impedance, bench_deck, corner, crossings, crystal_values, deck_head,
                         fundamental, kit_cells, ngspice, print_figures, read_numbers, read_wrdata)
from model.startup import Amplifier

DRIVE_HZ = 24e6
PERIOD = 1 / DRIVE_HZ
CODES = 64

# ring sweep
RING_STEP = 100e-12
RING_START = 30e-9
# Crossings of clk within this share of a divided period after a code change are left out,
# since the ring stage that was switching at the change has a delay of neither code.
RING_SETTLE = 0.3
RING_SPAN = 2
RING_MARGIN = 1.05
# The probe run sizes each code's dwell. Its windows hold one whole period down to these rates.
PROBE_TOP_HZ = 22e6
PROBE_BOTTOM_HZ = 7e6
BIT_EDGE = 0.5e-9

# driver as the arm's source
DRIVER_STEP = 400e-12
DRIVER_SETTLE_CYCLES = 30
DRIVER_WINDOW_CYCLES = 8
TEST_CURRENT = 50e-6

# amplifier against arm current
# Steps of 2.5 below 0.1 mA, where Rn is flat, then twenty a decade through the regulator's
# knee. The two points past 1 mA reach where the pair alone limits, without the regulator.
# The knee is a few percent wide, so forty a decade from 0.25 to 0.63 mA, where it lies at
# every corner.
POINTS_PER_DECADE = 20
KNEE_DECADE = (-3.6, -3.2)
AMPLITUDES = tuple(sorted(set(
    tuple(5e-6 * 10 ** (index * 2 / 5) for index in range(4))
    + tuple(1e-4 * 10 ** (index / POINTS_PER_DECADE) for index in range(POINTS_PER_DECADE + 1))
    + tuple(10 ** (KNEE_DECADE[0] + (index + 0.5) / POINTS_PER_DECADE)
            for index in range(round((KNEE_DECADE[1] - KNEE_DECADE[0]) * POINTS_PER_DECADE)))
    + (10 ** -2.8, 10 ** -2.6))))
# Each amplitude starts from the state that the one below it left, and is held for five of
# the regulator filter's time constants, as alc_filter measures them at the run's corner, before
# its window.
SETTLE_TAUS = 5
# The loop itself settles more slowly than its filter (xin's mean follows the pair's current
# through Rf), about 1 to 1.5 us at typical, so no hold is shorter than this.
MIN_HOLD = 3e-6
RN_WINDOW_CYCLES = 8
RAMP_CYCLES = 2
# Against 400 ps, a 1 ns step moved Rn by 1.6 ohm at most at typical and took half the CPU time.
RN_STEP = 1e-9

CELLS = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_4")

# 1e14 ohm from every node to ground, 10 fA a volt. Without it the Rn deck's operating point at
# ss and -40 C defeats gmin and source stepping on the regulator's high-impedance nodes. The
# noise deck solves the same amplifiers' operating point, so it takes the shunt as well.
OP_SHUNT = "rshunt=1e14"

# regulator filter
FILTER_DECK = ROOT / "bench" / "alc_filter.sp"
@dataclass
class Blocks:
    """Figures of one corner, in SI units.

    ring_hz is the divided ring (clk) at codes 0 to 63. v1 is the fundamental of the square on
    xout at 24 MHz, and k the open-circuit fundamental of xin - xout over v1. rd + j x_drive is
    the impedance in series with the motional arm while the driver runs, rd being a loss. The
    amplifier's curves are taken against the motional current amplitude: rn is its negative
    resistance (positive when it gives energy) and x its reactance in the passive sense, so the
    arm sees -rn + j x. The noise figures are open-circuit densities across xin-xout in V^2/Hz,
    and temp is the run's temperature in C. filter_tau is the regulator filter's time constant
    that held the Rn grid, or None for blocks built without the filter run."""

    corner: str
    temp: float
    ring_hz: np.ndarray
    v1: float
    k: float
    rd: float
    x_drive: float
    amplitudes: np.ndarray
    rn_boost: np.ndarray
    x_boost: np.ndarray
    rn_steady: np.ndarray
    x_steady: np.ndarray
    noise_boost: float
    noise_steady: float
    filter_tau: float = None

    def __post_init__(self):
        check(self)

    def to_json(self, path):
        data = {}
        for field in fields(self):
            value = getattr(self, field.name)
            data[field.name] = value.tolist() if isinstance(value, np.ndarray) else value
        Path(path).write_text(json.dumps(data, indent=1) + "\n")

    @classmethod
    def from_json(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except (OSError, ValueError) as error:
            raise BenchError(f"{path}: {error}") from None
        if not isinstance(data, dict):
            raise BenchError(f"{path}: not a JSON object")
        names = [field.name for field in fields(cls)]
        missing = [name for name in names if name not in data]
        if missing:
            raise BenchError(f"{path}: missing {', '.join(missing)}")
        unknown = sorted(set(data) - set(names))
        if unknown:
            raise BenchError(f"{path}: unknown {', '.join(unknown)}")
        values = {}
        for field in fields(cls):
            value = data[field.name]
            if field.name == "corner" or (field.name == "filter_tau" and value is None):
                values[field.name] = value
            elif field.type is np.ndarray:
                values[field.name] = np.asarray(number_list(value, field.name, path), dtype=float)
            else:
                values[field.name] = number(value, field.name, path)
        try:
            return cls(**values)
        except BenchError as error:
            raise BenchError(f"{path}: {error}") from None


def number(value, name, path):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise BenchError(f"{path}: {name} is {value!r}, not a number")
    return float(value)


def number_list(value, name, path):
    if not isinstance(value, list):
        raise BenchError(f"{path}: {name} is not a list")
    return [number(item, name, path) for item in value]


def check(blocks):
    """Lengths, finiteness and signs of every field; BenchError names the first one that fails."""
    if not isinstance(blocks.corner, str) or not blocks.corner:
        raise BenchError("corner must be a name")
    for name in ("ring_hz", "amplitudes", "rn_boost", "x_boost", "rn_steady", "x_steady"):
        try:
            value = np.asarray(getattr(blocks, name), dtype=float)
        except (TypeError, ValueError):
            raise BenchError(f"{name} must be a list of numbers") from None
        if value.ndim != 1:
            raise BenchError(f"{name} must be a list of numbers")
        if not np.all(np.isfinite(value)):
            raise BenchError(f"{name} holds a value that is not finite")
        setattr(blocks, name, value)
    for name in ("temp", "v1", "k", "rd", "x_drive", "noise_boost", "noise_steady"):
        value = getattr(blocks, name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"{name} is {value!r}, not a finite number")
        setattr(blocks, name, float(value))

    if blocks.ring_hz.size != CODES:
        raise BenchError(f"ring_hz has {blocks.ring_hz.size} values, not {CODES}")
    count = blocks.amplitudes.size
    if count < 2:
        raise BenchError("amplitudes needs two or more values")
    for name in ("rn_boost", "x_boost", "rn_steady", "x_steady"):
        if getattr(blocks, name).size != count:
            raise BenchError(f"{name} has {getattr(blocks, name).size} values, amplitudes has {count}")
    for name in ("ring_hz", "amplitudes"):
        if np.any(getattr(blocks, name) <= 0):
            raise BenchError(f"{name} holds a value that is not positive")
    if np.any(np.diff(blocks.amplitudes) <= 0):
        raise BenchError("amplitudes must increase")
    for name in ("v1", "k", "rd", "noise_boost", "noise_steady"):
        if getattr(blocks, name) <= 0:
            raise BenchError(f"{name} is {getattr(blocks, name)}, not positive")
    tau = blocks.filter_tau
    if tau is not None:
        if isinstance(tau, bool) or not isinstance(tau, (int, float)) or not math.isfinite(tau) or tau <= 0:
            raise BenchError(f"filter_tau is {tau!r}, not a positive number")
        blocks.filter_tau = float(tau)


# measurement

def period_fit(times, rising):
    """Period of a square wave from its interpolated crossings, rising and falling in turn.

    A straight line through the crossings against their count, with its own offset for the
    falling ones, so that a duty cycle away from 50% moves no period."""
    times = np.asarray(times, dtype=float)
    rising = np.asarray(rising, dtype=bool)
    if times.ndim != 1 or times.shape != rising.shape:
        raise BenchError("period_fit: times and edge flags must be equal 1-D arrays")
    if times.size < 2 * RING_SPAN + 1:
        raise BenchError(f"period_fit: {times.size} crossings, fewer than {RING_SPAN} whole periods")
    if not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise BenchError("period_fit: crossing times are not finite and increasing")
    if np.any(rising[1:] == rising[:-1]):
        raise BenchError("period_fit: rising and falling crossings do not alternate")
    count = np.arange(times.size)
    design = np.column_stack([count, np.ones(times.size), (~rising).astype(float)])
    slope = np.linalg.lstsq(design, times, rcond=None)[0][0]
    if slope <= 0:
        raise BenchError("period_fit: crossings do not advance")
    return 2 * slope


def edges(time, value, level):
    """All crossings of level, sorted, with a flag that is true for the rising ones."""
    up = crossings(time, value, level)
    down = crossings(time, value, level, rising=False)
    times = np.concatenate([up, down])
    order = np.argsort(times)
    return times[order], np.concatenate([np.ones(up.size, bool), np.zeros(down.size, bool)])[order]


def window_periods(times, rising, windows):
    """Period fitted in each (start, end) window."""
    periods = []
    for index, (start, end) in enumerate(windows):
        inside = (times > start) & (times < end)
        try:
            periods.append(period_fit(times[inside], rising[inside]))
        except BenchError as error:
            raise BenchError(f"window {index} ({start * 1e9:.1f} to {end * 1e9:.1f} ns): {error}") from None
    return np.array(periods)


def thevenin(open_voltage, loaded, currents):
    """Source impedance seen at a port from open and loaded phasors, averaged over the test phases.

    A current I pushed into the port moves its voltage by Z I. A switching source mixes I with
    its own waveform, adding a term in the conjugate of I, so each test phase alone reads a
    different Z. Tests a quarter period apart cancel that term in the mean."""
    loaded = np.asarray(loaded, dtype=complex)
    currents = np.asarray(currents, dtype=complex)
    if loaded.shape != currents.shape or loaded.size == 0:
        raise BenchError("thevenin: one loaded phasor for every test current")
    if np.any(currents == 0):
        raise BenchError("thevenin: a test current is zero")
    return complex(np.mean((loaded - open_voltage) / currents))


# schedules

def dwell(period):
    """Time a code is held: the settle after the change, up to half a period to the first
    crossing, and the whole periods of the fit, with margin for the estimate."""
    return (RING_SETTLE + 0.5 + RING_SPAN) * RING_MARGIN * period


def code_schedule(top_period, bottom_period):
    """Start of every code and the window fitted for it, with periods estimated linearly in the code.

    The period is close to linear in the bank's capacitance, so in the code."""
    if not 0 < top_period < bottom_period:
        raise BenchError(f"ring periods {top_period * 1e9:.2f} ns at code 0 and {bottom_period * 1e9:.2f} ns at code 63 "
                         "do not fall with the code")
    estimate = top_period + (bottom_period - top_period) * np.arange(CODES) / (CODES - 1)
    starts = np.empty(CODES)
    windows = []
    starts[0] = 0.0
    time = RING_START + dwell(estimate[0])
    windows.append((RING_START, time))
    for code in range(1, CODES):
        starts[code] = time
        time += dwell(estimate[code])
        windows.append((starts[code] + RING_SETTLE * estimate[code], time))
    return starts, windows, time


def bit_sources(starts, codes, stop, vdd):
    """PWL lines for the six bank bits through the kit's buffers, the first code from time 0
    and each later one from its start."""
    codes = list(codes)
    lines = []
    for bit in range(6):
        level = (codes[0] >> bit) & 1
        points = [(0.0, level * vdd)]
        for start, code in zip(starts[1:], codes[1:]):
            new = (code >> bit) & 1
            if new != level:
                points += [(start, level * vdd), (start + BIT_EDGE, new * vdd)]
            level = new
        points.append((stop, level * vdd))
        text = " ".join(f"{time:.12g} {value:.6g}" for time, value in points)
        lines.append(f"vbit{bit} bit{bit}_src 0 pwl({text})")
        lines.append(f"rbit{bit} bit{bit}_src bit{bit}_in 1k")
        lines.append(f"xbit{bit} bit{bit}_in 0 0 vddd vddd b{bit} sky130_fd_sc_hd__buf_2")
    return "\n".join(lines)


def envelope(name, amplitude, stop):
    """A source that ramps from 0 to amplitude over whole drive cycles from time 0.

    A sine current switched on at a zero crossing leaves a net charge on the nodes, which then
    leaks away through the 300 kohm feedback resistor for microseconds; one switched on at a
    peak is already at full amplitude in the operating point. Ramped linearly over whole cycles,
    a drive of any phase starts from zero and leaves no net charge."""
    return f"{name} {name}_node 0 pwl(0 0 {RAMP_CYCLES * PERIOD:.12g} {amplitude:.12g} {stop:.12g} {amplitude:.12g})"


# decks

def chirp_core(vdd):
    """Ring, bank, divider and driver with the amplifier held and the crystal, as in the chirp bench."""
    return f"""
.include "kit_cells.spice"
vcore vddc 0 {vdd}
vlogic vddd 0 {vdd}
vamp vdda 0 {vdd}
ven en_src 0 pwl(0 0 2n 0 2.5n {vdd})
ren en_src en_in 1k
xben en_in 0 0 vddd vddd enable sky130_fd_sc_hd__buf_2
xring vddc 0 enable n1 n2 n3 n4 n5 ring_out ring_osc
xbank 0 b0 b1 b2 b3 b4 b5 n1 n2 n3 n4 n5 cap_bank
xdiv vddc 0 enable ring_out clk clk_b divider
xdrv vddc 0 enable clk xout inj_driver
cw_clk clk 0 5f
ramp_on vdda amp_on 1k
xbias vdda 0 amp_on amp_on amp_src alc_bias amp_ctl xo_bias
xamp vdda 0 amp_src xin xout amp_on enable amp_on xo_amp
xalc vdda 0 amp_on enable xin xout alc_bias amp_ctl xo_alc
xq xin xout crystal
"""


def amplifier(suffix, boost_tie="vss", ground="vss"):
    """One amplifier with its reference and regulator on the same en, hold and boost, each control
    pin through 1 kohm: en to vdda, hold to ground and boost to boost_tie (steady bias by default)."""
    return f"""
xbias{suffix} vdda {ground} en{suffix} boost{suffix} src{suffix} alc_bias{suffix} amp_ctl{suffix} xo_bias
xamp{suffix} vdda {ground} src{suffix} xin{suffix} xout{suffix} en{suffix} hold{suffix} boost{suffix} xo_amp
xalc{suffix} vdda {ground} en{suffix} hold{suffix} xin{suffix} xout{suffix} alc_bias{suffix} amp_ctl{suffix} xo_alc
ren{suffix} vdda en{suffix} 1k
rboost{suffix} {boost_tie} boost{suffix} 1k
rhold{suffix} {ground} hold{suffix} 1k
"""


def ring_deck(vdd, temp, starts, codes, stop, output):
    return "\n".join([
        deck_head("chirp core, divided ring at every bank code", vdd, temp, options="klu"),
        chirp_core(vdd),
        bit_sources(starts, codes, stop, vdd),
        f"""
.control
save clk
tran 50p {stop:.12g} 0 {RING_STEP}
wrdata {output} v(clk)
rusage all
.endc
"""])


def driver_deck(vdd, temp):
    """The driver under a 24 MHz square onto its real load, three times: open, and loaded by a
    test current in phase and in quadrature with the square."""
    stop = (DRIVER_SETTLE_CYCLES + DRIVER_WINDOW_CYCLES) * PERIOD
    lines = [deck_head("injection driver as the arm's source at 24 MHz", vdd, temp, options="", crystal=False), f"""
.include "kit_cells.spice"
vcore vddc 0 {vdd}
vamp vdda 0 {vdd}
vsquare square 0 pulse(0 {vdd} 0 100p 100p {PERIOD / 2 - 100e-12:.12g} {PERIOD:.12g})
ven en_src 0 {vdd}
{envelope("vtest", TEST_CURRENT, stop)}
"""]
    for copy, phase in (("open", None), ("in", 0), ("quad", 90)):
        lines.append(f"""
rsq_{copy} square sq_{copy} 1k
xsq_{copy} sq_{copy} 0 0 vddc vddc in_{copy} sky130_fd_sc_hd__inv_4
ren_{copy} en_src en_{copy} 1k
xen_{copy} en_{copy} 0 0 vddc vddc drive_en_{copy} sky130_fd_sc_hd__buf_2
xdrv_{copy} vddc 0 drive_en_{copy} in_{copy} xout_{copy} inj_driver
ramp_{copy} vdda amp_on_{copy} 1k
xbias_{copy} vdda 0 amp_on_{copy} amp_on_{copy} src_{copy} alc_bias_{copy} amp_ctl_{copy} xo_bias
xamp_{copy} vdda 0 src_{copy} xin_{copy} xout_{copy} amp_on_{copy} drive_en_{copy} amp_on_{copy} xo_amp
xalc_{copy} vdda 0 amp_on_{copy} drive_en_{copy} xin_{copy} xout_{copy} alc_bias_{copy} amp_ctl_{copy} xo_alc
c0_{copy} xin_{copy} xout_{copy} 2p""")
        if phase is not None:
            # pushed into xin, so the voltage moves by +Z I
            lines.append(f"btest_{copy} xout_{copy} xin_{copy} i=v(vtest_node)*cos(2*pi*{DRIVE_HZ:.12g}*time - {math.radians(phase):.12g})")
    lines.append(f"""
.control
save xin_open xout_open xin_in xout_in xin_quad xout_quad
tran 50p {stop:.12g} 0 {DRIVER_STEP}
wrdata driver.data v(xout_open) v(xin_open,xout_open) v(xin_in,xout_in) v(xin_quad,xout_quad)
rusage all
.endc
""")
    return "\n".join(lines)


def injected_phasors():
    """Phasors of the two test currents, i(t) = Re(I exp(j w t))."""
    return np.array([TEST_CURRENT, TEST_CURRENT * np.exp(-1j * math.pi / 2)])


def settle_cycles(tau):
    """Whole drive cycles that hold SETTLE_TAUS filter time constants, and at least MIN_HOLD."""
    if not tau > 0 or not math.isfinite(tau):
        raise BenchError(f"filter time constant {tau} s is not a positive number")
    return math.ceil(round(max(SETTLE_TAUS * tau, MIN_HOLD) * DRIVE_HZ, 6))


def rn_schedule(tau):
    """Envelope points of the stepped arm current and each amplitude's window.

    Each amplitude is reached by a linear ramp over whole cycles, so the drive leaves no net
    charge at any step, then held five filter time constants tau before its window."""
    hold = settle_cycles(tau)
    points = [(0.0, 0.0)]
    windows = []
    time = 0.0
    for index, amplitude in enumerate(AMPLITUDES):
        time += (RAMP_CYCLES if index == 0 else 1) * PERIOD
        points.append((time, amplitude))
        start = time + hold * PERIOD
        time = start + RN_WINDOW_CYCLES * PERIOD
        points.append((time, amplitude))
        windows.append((start, time))
    return points, windows


def rn_deck(vdd, temp, tau):
    """One amplifier at each bias level with C0 across, arm current a cosine from xin to xout
    whose amplitude steps up through the grid."""
    points, windows = rn_schedule(tau)
    stop = windows[-1][1]
    text = " ".join(f"{time:.12g} {value:.12g}" for time, value in points)
    lines = [deck_head("amplifier Rn against arm current at boost and steady bias", vdd, temp,
                       options=f"klu {OP_SHUNT}", crystal=False),
             "vdda vdda 0 {vdd}", "vss vss 0 0", f"venv envelope 0 pwl({text})"]
    for name, level in (("boost", "vdda"), ("steady", "vss")):
        lines.append(amplifier(f"_{name}", boost_tie=level) + f"""c0_{name} xin_{name} xout_{name} 2p
barm_{name} xin_{name} xout_{name} i=v(envelope)*cos(2*pi*{DRIVE_HZ:.12g}*time)""")
    lines.append(f"""
.control
save xin_boost xout_boost xin_steady xout_steady
tran 100p {stop:.12g} 0 {RN_STEP}
wrdata rn.data v(xin_boost,xout_boost) v(xin_steady,xout_steady)
rusage all
.endc
""")
    return "\n".join(lines)


def noise_deck(vdd, temp):
    """Open-circuit noise across xin-xout of the amplifier at each bias level, arm removed.

    No KLU here: it breaks .noise."""
    lines = [deck_head("amplifier noise across the arm terminals", vdd, temp, options=OP_SHUNT, crystal=False),
             "vdda vdda 0 {vdd}", "vnoise_in noise_in 0 dc 0 ac 1", "rnoise_in noise_in 0 1k"]
    for name, level in (("steady", "vss_steady"), ("boost", "vdda")):
        lines.append(f"\nvss_{name} vss_{name} 0 0" + amplifier(f"_{name}", boost_tie=level, ground=f"vss_{name}")
                     + f"c0_{name} xin_{name} xout_{name} 2p")
    lines.append(f"""
.control
op
let current_steady = i(vss_steady)
let current_boost = i(vss_boost)
echo "current_steady = $&current_steady"
echo "current_boost = $&current_boost"
noise v(xin_steady,xout_steady) vnoise_in lin 1 {DRIVE_HZ:.12g} {DRIVE_HZ:.12g} 1
print all
noise v(xin_boost,xout_boost) vnoise_in lin 1 {DRIVE_HZ:.12g} {DRIVE_HZ:.12g} 1
print all
.endc
""")
    return "\n".join(lines)


def filter_deck(vdd, temp, path=FILTER_DECK):
    """The regulator filter deck on the run's cells, its own includes of the design dropped."""
    title, body = bench_deck(path)
    return deck_head(title, vdd, temp, options="", crystal=False) + body


# runs

def filter_tau(vdd, temp, folder):
    """Regulator filter time constant (s), the larger of the steady and boost bias levels."""
    text = ngspice(filter_deck(vdd, temp), "filter", folder, temp)
    found = read_numbers(text, ("tau_steady_us", "tau_boost_us", "tau_us"))
    if not all(value > 0 for value in found.values()):
        raise BenchError(f"alc_filter: time constants {found} are not all positive")
    return found["tau_us"] * 1e-6


def probe_periods(vdd, temp, folder):
    """Divided periods at codes 0 and 63 from a short run, to size the sweep's dwells."""
    top, bottom = 1 / PROBE_TOP_HZ, 1 / PROBE_BOTTOM_HZ
    change = RING_START + (RING_SPAN / 2 + 0.5) * top * RING_MARGIN
    stop = change + (RING_SETTLE + 0.5 + RING_SPAN / 2) * bottom * RING_MARGIN
    starts, codes = [0.0, change], [0, CODES - 1]
    ngspice(ring_deck(vdd, temp, starts, codes, stop, "probe.data"), "probe", folder, temp, ["probe.data"])
    time, (clk,) = read_wrdata(folder / "probe.data", 1)
    times, rising = edges(time, clk, vdd / 2)
    periods = []
    for start, end in ((RING_START, change), (change + RING_SETTLE * bottom, stop)):
        inside = (times > start) & (times < end)
        if inside.sum() < 3:
            raise BenchError(f"probe: no whole divided period between {start * 1e9:.0f} and {end * 1e9:.0f} ns; "
                             f"the ring runs below {PROBE_TOP_HZ / 1e6:.0f} MHz at code 0 or "
                             f"{PROBE_BOTTOM_HZ / 1e6:.0f} MHz at code 63")
        crossing = times[inside]
        periods.append(crossing[2] - crossing[0])
    return periods


def ring_sweep(vdd, temp, folder):
    top, bottom = probe_periods(vdd, temp, folder)
    starts, windows, stop = code_schedule(top, bottom)
    ngspice(ring_deck(vdd, temp, starts, range(CODES), stop, "ring.data"), "ring", folder, temp, ["ring.data"])
    time, (clk,) = read_wrdata(folder / "ring.data", 1)
    times, rising = edges(time, clk, vdd / 2)
    return 1 / window_periods(times, rising, windows)


def driver_source(vdd, temp, folder):
    ngspice(driver_deck(vdd, temp), "driver", folder, temp, ["driver.data"])
    time, (xout, open_arm, loaded_in, loaded_quad) = read_wrdata(folder / "driver.data", 4)
    v1 = abs(fundamental(time, xout, DRIVE_HZ, DRIVER_WINDOW_CYCLES))
    open_voltage = fundamental(time, open_arm, DRIVE_HZ, DRIVER_WINDOW_CYCLES)
    loaded = [fundamental(time, value, DRIVE_HZ, DRIVER_WINDOW_CYCLES) for value in (loaded_in, loaded_quad)]
    impedance = thevenin(open_voltage, loaded, injected_phasors())
    return v1, abs(open_voltage) / v1, impedance


def amplifier_rn(vdd, temp, folder, tau):
    """Rn (positive when the amplifier gives energy) and reactance (passive sense) against
    amplitude, at boost and at steady bias, each amplitude held five filter time constants tau."""
    ngspice(rn_deck(vdd, temp, tau), "rn", folder, temp, ["rn.data"])
    time, voltages = read_wrdata(folder / "rn.data", 2)
    return [arm_curves(time, voltage, rn_schedule(tau)[1]) for voltage in voltages]


def arm_curves(time, voltage, windows):
    """Rn and reactance in each window, the arm current being AMPLITUDES[i] cos(w t) there."""
    current = np.cos(2 * math.pi * DRIVE_HZ * time)
    rn, reactance = [], []
    for amplitude, (start, end) in zip(AMPLITUDES, windows):
        inside = time <= end * (1 + 1e-9)
        if time[inside][-1] < end - 1e-3 * PERIOD:
            raise BenchError(f"Rn run ends at {time[-1] * 1e6:.3f} us, before the window of {amplitude * 1e3:.4f} mA")
        impedance = arm_impedance(time[inside], voltage[inside], amplitude * current[inside], DRIVE_HZ, RN_WINDOW_CYCLES)
        rn.append(impedance.real)
        reactance.append(-impedance.imag)
    return np.array(rn), np.array(reactance)


def amplifier_noise(vdd, temp, folder):
    text = ngspice(noise_deck(vdd, temp), "noise", folder, temp)
    return noise_densities(text)


def noise_densities(text):
    """Noise densities squared (V^2/Hz) at each bias level from the noise deck's printout.

    Every poly resistor of the amplifier and its reference must add noise of its own: a
    resistor model that is silent in .noise would otherwise pass as a quiet amplifier."""
    results = {}
    for name in ("steady", "boost"):
        current = re.search(rf"^current_{name} = (\S+)", text, re.M)
        if not current or not number_text(current[1]) > 10e-6:
            raise BenchError(f"noise: the amplifier at {name} bias draws {current[1] if current else 'no'} A at its operating point")
    printouts = re.split(r"^\s*frequency\s*=", text, flags=re.M)[1:]
    if len(printouts) != 2:
        raise BenchError(f"noise: {len(printouts)} noise printouts, not 2")
    for name, printout in zip(("steady", "boost"), printouts):
        values = {key: number_text(value) for key, value in re.findall(r"^\s*(\S+)\s*=\s*(\S+)\s*$", printout, re.M)}
        if "onoise_spectrum" not in values:
            raise BenchError(f"noise: no onoise_spectrum at {name} bias")
        resistors = {key: value for key, value in values.items()
                     if key.endswith(".rbody_thermal") and f"_{name}." in key}
        if not resistors:
            raise BenchError(f"noise: no poly resistor contributions printed at {name} bias")
        silent = [key for key, value in resistors.items() if not value > 0]
        if silent:
            raise BenchError(f"noise: poly resistors without noise at {name} bias: {', '.join(silent)}")
        if not values["onoise_spectrum"] > 0:
            raise BenchError(f"noise: onoise_spectrum at {name} bias is {values['onoise_spectrum']}")
        results[name] = values["onoise_spectrum"] ** 2
    return results["boost"], results["steady"]


def number_text(text):
    """A printed value as a float, nan where it is not a number (so that no check passes on it)."""
    try:
        return float(text)
    except ValueError:
        return math.nan


def measure(folder: Path) -> Blocks:
    """Every block figure of the model at the corner of the current signoff run, run in folder, one run at a time."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    run = corner()
    vdd, temp = run["vdd"], run["temp"]
    kit_cells(CELLS, folder)
    tau = filter_tau(vdd, temp, folder)
    ring_hz = ring_sweep(vdd, temp, folder)
    v1, k, impedance = driver_source(vdd, temp, folder)
    (rn_boost, x_boost), (rn_steady, x_steady) = amplifier_rn(vdd, temp, folder, tau)
    noise_boost, noise_steady = amplifier_noise(vdd, temp, folder)
    return Blocks(corner=run["name"], temp=temp, ring_hz=ring_hz, v1=v1, k=k, rd=impedance.real,
                  x_drive=impedance.imag, amplitudes=np.array(AMPLITUDES), rn_boost=rn_boost, x_boost=x_boost,
                  rn_steady=rn_steady, x_steady=x_steady, noise_boost=noise_boost, noise_steady=noise_steady,
                  filter_tau=tau)


def measure_in_run(run_folder):
    """measure() in the run folder's blocks/, with blocks.json kept there for the sweeps and plots."""
    folder = Path(run_folder) / "blocks"
    folder.mkdir(exist_ok=True)
    blocks = measure(folder)
    blocks.to_json(folder / "blocks.json")
    return blocks


def summary(blocks, rm):
    """Figures for the bench's printout."""
    figures = {
        "ring_top_mhz": blocks.ring_hz[0] / 1e6,
        "ring_bottom_mhz": blocks.ring_hz[-1] / 1e6,
        "v1_v": blocks.v1,
        "k": blocks.k,
        "rd_ohm": blocks.rd,
        "x_drive_ohm": blocks.x_drive,
        "rn_boost_small_ohm": blocks.rn_boost[0],
        "rn_steady_small_ohm": blocks.rn_steady[0],
        "noise_boost_nv": math.sqrt(blocks.noise_boost) * 1e9,
        "noise_steady_nv": math.sqrt(blocks.noise_steady) * 1e9,
    }
    if blocks.filter_tau is not None:
        figures["alc_tau_us"] = blocks.filter_tau * 1e6
    for name in ("boost", "steady"):
        amplifier = Amplifier(blocks.amplitudes, getattr(blocks, f"rn_{name}"), name)
        figures[f"steady_{name}_ma"] = amplifier.steady_amplitude(rm) * 1e3
    return figures


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        print("blocks: SIGNOFF_DIR is not set; run through signoff", file=sys.stderr)
        return 2
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    try:
        blocks = measure(folder)
        blocks.to_json(folder / "blocks.json")
        figures = summary(blocks, crystal_values()[2])
    except BenchError as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
