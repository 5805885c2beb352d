#!/usr/bin/env python3
"""Steady oscillation frequency of xo_amp with the bench crystal over supply and temperature."""

import math
import os
import sys
from pathlib import Path

import numpy as np

# signoff runs this file from the project root, where the model package lives
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.blocks import MIN_HOLD, SETTLE_TAUS, amplifier, filter_tau
from model.spice import (BenchError, arm_impedance, crossings, crystal_values, deck_head, ngspice,
                         node_conditions, read_raw_ascii, read_wrdata)

SUPPLIES = (1.62, 1.98)
TEMPERATURES = (-40.0, 125.0)
DRIVE_HZ = 24e6
# The grid reaches down to 0.1 mA, under the regulator's set level, and up past the level at
# every corner (0.35 to 0.49 mA in the crossing runs), so that it brackets Rm.
AMPLITUDES = (0.1e-3, 0.2e-3, 0.3e-3, 0.4e-3, 0.5e-3, 0.8e-3, 1.2e-3)

# The frequency run keeps one maximum step at every point, so the integration's own
# phase error is the same everywhere and drops out of the span.
MAX_STEP = 50e-12
SETTLE_CYCLES = 24
COUNT_CYCLES = 110
MIN_CYCLES = 100

# Rn runs settle the amplifier's DC point under drive, then take the fundamental. The first
# state run holds STATE_SETTLE for xin's mean, and every state run holds at least SETTLE_TAUS
# of the regulator filter's time constants, measured at the point.
RN_SETTLE = 2e-6
STATE_SETTLE = 14e-6
RN_WINDOW_CYCLES = 24
RN_STEP = 200e-12
RN_SAMPLES_PER_CYCLE = 32
# With the regulator acting, Rn falls by tens of ohm for 0.1% of amplitude, so the search ends
# within 10 ohm of Rm, or once its bracket is narrower than 1% of amplitude. 10 ohm moves the
# amplitude by 0.3% over the frequency run, and the regulator acts on what is left there.
RN_TOLERANCE = 10.0
AMPLITUDE_TOLERANCE = 1e-2
RN_TRIES = 12


# measurement

def bracket(amplitudes, rn, rm):
    """The two neighbouring (amplitude, Rn) grid points on either side of rm."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    rn = np.asarray(rn, dtype=float)
    if amplitudes.shape != rn.shape or amplitudes.size < 2 or not np.all(np.isfinite(rn)):
        raise BenchError("steady_amplitude: need matching finite amplitudes and Rn values")
    order = np.argsort(amplitudes)
    amplitudes, rn = amplitudes[order], rn[order]
    if rn[0] <= rm:
        raise BenchError(f"steady_amplitude: Rn is {rn[0]:.1f} ohm at the smallest amplitude, no oscillation against {rm} ohm")
    for index in range(len(rn) - 1):
        if rn[index] > rm >= rn[index + 1]:
            return (amplitudes[index], rn[index]), (amplitudes[index + 1], rn[index + 1])
    raise BenchError(f"steady_amplitude: Rn stays above {rm} ohm up to {amplitudes[-1]:.3g} A")


def steady_amplitude(amplitudes, rn, rm):
    """Arm current amplitude where the large-signal Rn falls to rm, between the two grid points around it."""
    return secant(*bracket(amplitudes, rn, rm), rm)


def secant(first, second, target):
    """Amplitude where Rn reaches target, on the line through two (amplitude, Rn) points.

    Rn falls close to a power of the amplitude once the pair compresses, so the line is drawn in
    log Rn against log amplitude, or in Rn against log amplitude where an Rn is not positive."""
    (amplitude_1, rn_1), (amplitude_2, rn_2) = first, second
    if rn_1 == rn_2 or amplitude_1 <= 0 or amplitude_2 <= 0 or amplitude_1 == amplitude_2:
        raise BenchError("secant: the two points do not set a slope")
    if rn_1 > 0 and rn_2 > 0 and target > 0:
        share = math.log(rn_1 / target) / math.log(rn_1 / rn_2)
    else:
        share = (rn_1 - target) / (rn_1 - rn_2)
    low, high = math.log(amplitude_1), math.log(amplitude_2)
    return math.exp(low + share * (high - low))


def rising_crossings(time, value):
    """Times where value rises through its mean, linearly interpolated."""
    value = np.asarray(value, dtype=float)
    return crossings(time, value, value.mean() if value.size else 0.0)


def frequency(time, value, min_cycles=MIN_CYCLES):
    """Frequency from a straight-line fit of the rising crossings against their count."""
    crossings = rising_crossings(time, value)
    if len(crossings) < min_cycles + 1:
        raise BenchError(f"frequency: {len(crossings) - 1} cycles, fewer than {min_cycles}")
    count = np.arange(len(crossings))
    period = np.polyfit(count, crossings, 1)[0]
    if period <= 0:
        raise BenchError("frequency: crossings do not advance")
    return 1.0 / period


def span_ppm(frequencies):
    """Span of the frequencies in ppm of their mean."""
    values = np.asarray(list(frequencies), dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise BenchError("span_ppm: need two or more positive frequencies")
    return float((values.max() - values.min()) / values.mean() * 1e6)


# decks

SUPPLY = """
vdda vdda 0 {vdd}
vss vss 0 0
"""


def rn_deck(vdd, temp, folder):
    """Every drive amplitude on its own amplifier, arm current a sine from xin to xout."""
    lines = [deck_head("Rn against amplitude", vdd, temp), SUPPLY]
    saves = []
    for index, amplitude in enumerate(AMPLITUDES):
        lines.append(amplifier(f"_{index}"))
        lines.append(f"c0_{index} xin_{index} xout_{index} 2p")
        lines.append(f"iarm_{index} xin_{index} xout_{index} sin(0 {amplitude} {DRIVE_HZ} 0 0 0)")
        saves.append(f"v(xin_{index},xout_{index})")
    cycles = round(RN_SETTLE * DRIVE_HZ) + RN_WINDOW_CYCLES
    lines.append(f"""
.option interp
.control
save {' '.join(f'xin_{index} xout_{index}' for index in range(len(AMPLITUDES)))}
{rn_tran(cycles)}
wrdata {folder}/rn.data {' '.join(saves)}
.endc
""")
    return "\n".join(lines)


def rn_tran(cycles):
    """Transient to a number of drive cycles, output on a grid of whole cycles before the stop."""
    sample = 1 / (DRIVE_HZ * RN_SAMPLES_PER_CYCLE)
    stop = cycles / DRIVE_HZ
    # with interp the first output point comes one sample after the start
    start = (cycles - RN_WINDOW_CYCLES) / DRIVE_HZ - sample
    return f"tran {sample:.12g} {stop:.12g} {start:.12g} {RN_STEP}"


def state_deck(vdd, temp, amplitude, folder, settle, conditions=""):
    """The amplifier under an arm current A cos(w t), stopped on a current peak after whole cycles.

    The mean of xin settles through Rf with about 3 us under full swing, so the first run is long
    and later ones start from the state that the previous one left."""
    cycles = math.ceil(round(settle * DRIVE_HZ, 6)) + RN_WINDOW_CYCLES
    return "\n".join([deck_head("state at the steady amplitude", vdd, temp), SUPPLY, amplifier(""),
                      "c0 xin xout 2p",
                      f"iarm xin xout sin(0 {amplitude:.12g} {DRIVE_HZ} 0 0 90)",
                      conditions,
                      f"""
.option interp
.control
set filetype=ascii
{rn_tran(cycles)}
wrdata {folder}/arm.data v(xin,xout)
write {folder}/state.raw
.endc
"""])


def crystal_start(state, amplitude, offset):
    """Nodes and crystal at a peak of the arm current, for a start from the operating point.

    ngspice sets an inductor current only with uic, which would leave the devices' inner body
    nodes at 0 V. We start from the operating point instead, with every node held by .ic, and a
    current source across Lm that carries the arm current there and is gone 1 ps later. Lm is a
    short at DC, so m1 sits on xin and m2 is held so that Cm keeps the mean arm voltage."""
    xin = state_value(state, "xin")
    return "\n".join([node_conditions(state),
                      f".ic v(xxtal.m2)={xin - offset:.12g}",
                      f"iinit xxtal.m1 xin pwl(0 {amplitude:.12g} 1p 0)"])


def state_value(state, node):
    for name in (node, f"v({node})"):
        if name in state:
            return float(state[name][-1])
    raise BenchError(f"state run: no node {node}")


def frequency_deck(vdd, temp, start, folder):
    settle = SETTLE_CYCLES / DRIVE_HZ
    stop = settle + (COUNT_CYCLES + 2) / DRIVE_HZ
    return "\n".join([deck_head("steady frequency", vdd, temp), SUPPLY, amplifier(""),
                      "xxtal xin xout crystal", start, f"""
.control
save xxtal.m1 xxtal.m2
tran {MAX_STEP} {stop} {settle} {MAX_STEP}
wrdata {folder}/motional.data v(xxtal.m1,xxtal.m2)
.endc
"""])


# running

def settle_times(tau):
    """Settle of the first state run and of each later step for a filter time constant tau."""
    if not tau > 0 or not math.isfinite(tau):
        raise BenchError(f"filter time constant {tau} s is not a positive number")
    step = max(SETTLE_TAUS * tau, MIN_HOLD)
    return max(STATE_SETTLE, step), step


def point_name(vdd, temp):
    """Supply and temperature as part of a figure's name, 1p62v_m40c for 1.62 V and -40 C."""
    return f"{vdd:.2f}v_{'m' if temp < 0 else 'p'}{abs(temp):.0f}c".replace(".", "p")


def point(vdd, temp, folder, rm):
    tag = f"{vdd:.2f}V_{temp:+.0f}C".replace(".", "p")
    where = folder / tag
    where.mkdir(parents=True, exist_ok=True)
    tau = filter_tau(vdd, temp, where)
    first_settle, step_settle = settle_times(tau)

    ngspice(rn_deck(vdd, temp, where), "rn", where, temp)
    time, voltages = read_wrdata(where / "rn.data", len(AMPLITUDES))
    rn = []
    for amplitude, voltage in zip(AMPLITUDES, voltages):
        current = amplitude * np.sin(2 * math.pi * DRIVE_HZ * time)
        rn.append(arm_impedance(time, voltage, current, DRIVE_HZ, RN_WINDOW_CYCLES).real)
    low, high = bracket(AMPLITUDES, rn, rm)
    amplitude = secant(low, high, rm)

    # Steps on the single amplifier until Rn meets Rm, inside a bracket that each step narrows.
    # The grid runs settle for less time, so the first bracket is only the grid's. With the
    # regulator acting, Rn falls from hundreds of ohm to below zero within a few percent of
    # amplitude, so a secant step alone can leave the bracket. A step that would is replaced by
    # the bracket's geometric middle, and the search also ends once the bracket is narrower
    # than AMPLITUDE_TOLERANCE, where the growth that Rn - Rm leaves is negligible over the run.
    conditions, settle, last_side = "", first_settle, None
    for _ in range(RN_TRIES):
        ngspice(state_deck(vdd, temp, amplitude, where, settle, conditions), "state", where, temp)
        arm_time, (arm_voltage,) = read_wrdata(where / "arm.data", 1)
        arm_current = amplitude * np.cos(2 * math.pi * DRIVE_HZ * arm_time)
        impedance = arm_impedance(arm_time, arm_voltage, arm_current, DRIVE_HZ, RN_WINDOW_CYCLES)
        state = read_raw_ascii((where / "state.raw").read_text())
        print(f"{tag}: Rn {impedance.real:.2f} ohm at {amplitude * 1e3:.4f} mA", file=sys.stderr, flush=True)
        if abs(impedance.real - rm) <= RN_TOLERANCE:
            break
        side = impedance.real > rm
        if side:
            low = (amplitude, impedance.real)
        else:
            high = (amplitude, impedance.real)
        if low[0] >= high[0]:
            raise BenchError(f"{tag}: Rn {low[1]:.2f} ohm at {low[0] * 1e3:.4f} mA and {high[1]:.2f} ohm at "
                             f"{high[0] * 1e3:.4f} mA do not bracket {rm} ohm")
        if high[0] / low[0] - 1 <= AMPLITUDE_TOLERANCE:
            break
        # Illinois step: when the same end moves twice running, the other end's distance from
        # Rm is halved, so that the bracket closes from both sides
        if side == last_side:
            if side:
                high = (high[0], rm + (high[1] - rm) / 2)
            else:
                low = (low[0], rm + (low[1] - rm) / 2)
        last_side = side
        amplitude = inside(secant(low, high, rm), low[0], high[0])
        conditions, settle = node_conditions(state), step_settle
    else:
        raise BenchError(f"{tag}: Rn at the steady amplitude stays {impedance.real:.2f} ohm, not {rm} ohm")

    # the window of arm.data is whole cycles, so its mean is the arm's DC voltage
    start = crystal_start(state, amplitude, float(np.mean(arm_voltage[1:])))
    ngspice(frequency_deck(vdd, temp, start, where), "frequency", where, temp)
    motional_time, (motional,) = read_wrdata(where / "motional.data", 1)
    return {
        "amplitude": amplitude,
        "rn_steady": impedance.real,
        "reactance": -impedance.imag,
        "frequency": frequency(motional_time, motional),
        "tau": tau,
    }


def inside(amplitude, low, high):
    """amplitude if it lies in the middle 80% of (low, high) in log terms, else their geometric middle."""
    share = math.log(amplitude / low) / math.log(high / low) if amplitude > 0 else -1.0
    return amplitude if 0.1 <= share <= 0.9 else math.sqrt(low * high)


def describing_frequency(lm, cm, reactance):
    """Arm resonance with the amplifier's reactance X: w Lm - 1/(w Cm) = -X."""
    omega = (-reactance + math.sqrt(reactance ** 2 + 4 * lm / cm)) / (2 * lm)
    return omega / (2 * math.pi)


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(name):
            print(f"frequency: {name} is not set", file=sys.stderr)
            return 2
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    try:
        lm, cm, rm = crystal_values()
        results = []
        for vdd in SUPPLIES:
            for temp in TEMPERATURES:
                found = point(vdd, temp, folder, rm)
                results.append(found)
                print(f"point {vdd:.2f} V {temp:+.0f} C: motional_ma = {found['amplitude'] * 1e3:.4f}, "
                      f"rn_at_steady_ohm = {found['rn_steady']:.2f}, reactance_ohm = {found['reactance']:.2f}, "
                      f"frequency_hz = {found['frequency']:.3f}, alc_tau_us = {found['tau'] * 1e6:.4f}")
                print(f"steady_{point_name(vdd, temp)}_ma = {found['amplitude'] * 1e3:.4f}", flush=True)
        frequencies = [found["frequency"] for found in results]
        estimates = [describing_frequency(lm, cm, found["reactance"]) for found in results]
        print(f"shift_estimate_ppm = {span_ppm(estimates):.4f}")
        print(f"motional_min_ma = {min(found['amplitude'] for found in results) * 1e3:.4f}")
        print(f"shift_ppm = {span_ppm(frequencies):.4f}")
    except BenchError as error:
        print(f"frequency: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
