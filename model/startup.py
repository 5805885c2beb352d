"""Start-up of the crystal's motional current, from the block figures of one corner."""

import math
from dataclasses import dataclass

import numpy as np

from model.spice import CRYSTAL, BenchError, crystal_values

BOLTZMANN = 1.380649e-23

# Datasheet constants. The boost time is the release of the amp_loop bench, where every corner
# has settled at its regulated level with boost held; it leaves at least 10% for the host's
# timer over the slowest corner's time to 90% with boost held (design notes, "Boost time").
# The cycles setting is the one with the shortest start-up at typical in the cycles sweep
# (make cycles).
BOOST_TIME = 160e-6
RECOMMENDED_CYCLES = 1
SHORT_CYCLES = 1

STEADY_SHARE = 0.9

# en to drive_en: two synchroniser stages and the IDLE state, at code 0
SYNC_CYCLES = 3

# growth integration
GROWTH_STEP = 50e-9
HOLD_CHECK = 100e-6
RUN_LIMIT = 5e-3

class ModelError(BenchError):
    pass


@dataclass(frozen=True)
class Crystal:
    lm: float
    cm: float
    rm: float
    c0: float

    @classmethod
    def from_deck(cls, path=CRYSTAL):
        return cls(*crystal_values(path, ("lm", "cm", "rm", "c0")))

    def resonance(self, reactance=0.0):
        """Angular frequency where the arm's reactance cancels X: w Lm - 1/(w Cm) + X = 0."""
        return (-reactance + math.sqrt(reactance ** 2 + 4 * self.lm / self.cm)) / (2 * self.lm)


@dataclass(frozen=True)
class Source:
    """The arm's drive while the injection driver runs: E = k V1 in series with Rd + j X."""
    v1: float
    k: float
    rd: float
    x_drive: float


class Amplifier:
    """Large-signal Rn against motional-current amplitude at one bias level.

    Rn is linear in log amplitude between grid points and held at the end values outside
    the grid, so the top of the grid must already lie past the amplitude where Rn = Rm."""

    def __init__(self, amplitudes, rn, name):
        amplitudes = np.asarray(amplitudes, dtype=float)
        rn = np.asarray(rn, dtype=float)
        if amplitudes.ndim != 1 or amplitudes.shape != rn.shape or amplitudes.size < 2:
            raise ModelError(f"{name}: amplitudes and Rn must be equal lists of two or more")
        if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(rn))) or np.any(amplitudes <= 0):
            raise ModelError(f"{name}: amplitudes must be positive and Rn finite")
        if np.any(np.diff(amplitudes) <= 0):
            raise ModelError(f"{name}: amplitudes must increase")
        self.name = name
        self.amplitudes = amplitudes
        self.rn = rn
        self.log_amplitudes = np.log(amplitudes)

    def rn_at(self, amplitude):
        return float(np.interp(math.log(max(amplitude, 1e-30)), self.log_amplitudes, self.rn))

    @property
    def small_signal(self):
        return float(self.rn[0])

    def steady_amplitude(self, rm):
        """Amplitude where Rn falls to Rm.

        Rn must cross Rm exactly once on the grid. A point that comes back above Rm after the
        crossing, or one that dips below it early, is taken as a broken block run, since the
        steady amplitude would then hang on a single point."""
        if self.rn[0] <= rm:
            raise ModelError(f"{self.name}: Rn is {self.rn[0]:.1f} ohm at small signal, not above Rm = {rm} ohm")
        below = np.nonzero(self.rn <= rm)[0]
        if below.size == 0:
            raise ModelError(f"{self.name}: Rn stays above Rm = {rm} ohm up to {self.amplitudes[-1]:.3g} A")
        high = below[0]
        back = np.nonzero(self.rn[high:] > rm)[0]
        if back.size:
            raise ModelError(f"{self.name}: Rn falls to Rm = {rm} ohm at {self.amplitudes[high]:.3g} A "
                             f"and rises above it again at {self.amplitudes[high + back[0]]:.3g} A")
        low = high - 1
        share = (self.rn[low] - rm) / (self.rn[low] - self.rn[high])
        return float(math.exp(self.log_amplitudes[low] + share * (self.log_amplitudes[high] - self.log_amplitudes[low])))


def dwell_cycles(cycles):
    """Divided-ring cycles per bank code for the cycles pins."""
    return 2 * (cycles + 1)


# chirp

@dataclass
class Chirp:
    start: float
    ends: np.ndarray         # time at the end of each code
    amplitudes: np.ndarray   # complex envelope at the end of each code

    @property
    def end(self):
        return float(self.ends[-1])

    @property
    def current(self):
        return float(abs(self.amplitudes[-1]))


def chirp(ring_hz, cycles_per_code, source, crystal, start=0.0, envelope=0j, harmonics=(1, 3)):
    """Envelope of the motional current under the chirp, code by code.

    2 Lm da/dt = -(Rm + Rd) a + sum over n of (k V1 / n) exp(j (n theta - wr t)),
    with wr the arm's resonance beside the driver's reactance and theta the drive's phase.
    Each code holds one frequency for a whole number of cycles, so theta is a multiple of
    2 pi at every code boundary and each code has a closed-form solution."""
    ring_hz = np.asarray(ring_hz, dtype=float)
    if ring_hz.ndim != 1 or ring_hz.size == 0 or not np.all(np.isfinite(ring_hz)) or np.any(ring_hz <= 0):
        raise ModelError("chirp: ring frequencies must be a list of positive numbers")
    if cycles_per_code <= 0:
        raise ModelError("chirp: cycles per code must be positive")
    wr = crystal.resonance(source.x_drive)
    decay = (crystal.rm + source.rd) / (2 * crystal.lm)
    if decay <= 0:
        raise ModelError(f"chirp: Rm + Rd = {crystal.rm + source.rd:.1f} ohm leaves no loss")
    time = start
    a = complex(envelope)
    ends = []
    amplitudes = []
    for frequency in ring_hz:
        dwell = cycles_per_code / frequency
        phase = np.exp(-1j * wr * time)
        kept = math.exp(-decay * dwell)
        a *= kept
        for order in harmonics:
            drive = source.k * source.v1 / order / (2 * crystal.lm)
            detuning = 2 * math.pi * order * frequency - wr
            a += drive * phase * (np.exp(1j * detuning * dwell) - kept) / (decay + 1j * detuning)
        time += dwell
        ends.append(time)
        amplitudes.append(a)
    return Chirp(start, np.array(ends), np.array(amplitudes))


# growth

def grow(amplitude, start, stop, crystal, boost, steady, boost_until, step=GROWTH_STEP):
    """|a| from start to stop under 2 Lm d|a|/dt = (Rn(|a|) - Rm) |a|, Rn at boost before boost_until.

    Integrated in log |a| by fourth-order Runge-Kutta on a grid that meets boost_until."""
    if amplitude <= 0:
        raise ModelError("grow: the starting amplitude must be positive")
    if stop <= start:
        raise ModelError("grow: stop must come after start")
    times = [start]
    logs = [math.log(amplitude)]
    edges = [start, stop]
    if start < boost_until < stop:
        edges = [start, boost_until, stop]
    for first, last in zip(edges[:-1], edges[1:]):
        amplifier = boost if first < boost_until else steady

        def rate(log_amplitude):
            return (amplifier.rn_at(math.exp(log_amplitude)) - crystal.rm) / (2 * crystal.lm)

        count = max(1, math.ceil((last - first) / step))
        h = (last - first) / count
        y = logs[-1]
        for index in range(count):
            k1 = rate(y)
            k2 = rate(y + h / 2 * k1)
            k3 = rate(y + h / 2 * k2)
            k4 = rate(y + h * k3)
            y += h / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
            times.append(first + (index + 1) * h)
            logs.append(y)
    return np.array(times), np.exp(np.array(logs))


def settle_time(times, amplitudes, level):
    """Time after which the amplitude stays at or above level for the rest of the record."""
    times = np.asarray(times, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes[-1] < level:
        raise ModelError(f"the amplitude ends at {amplitudes[-1] * 1e3:.3f} mA, under {level * 1e3:.3f} mA")
    below = np.nonzero(amplitudes < level)[0]
    if below.size == 0:
        return float(times[0])
    last = below[-1]
    share = (level - amplitudes[last]) / (amplitudes[last + 1] - amplitudes[last])
    return float(times[last] + share * (times[last + 1] - times[last]))


# start-up runs

@dataclass
class StartUp:
    time: float             # from en rising until |a| stays above 90% of the steady amplitude
    steady: float           # steady amplitude at the steady bias
    start_amplitude: float  # |a| where growth begins (the chirp's end, or the noise floor)
    growth_start: float     # time where growth begins
    growth: float           # small-signal growth time at boost from start_amplitude to 90%
    compression: float      # what the growth loses against that as Rn falls with amplitude
    times: np.ndarray
    amplitudes: np.ndarray


def growth_time(amplitude, crystal, boost, steady_amplitude):
    """Small-signal time at boost from amplitude to 90% of the steady amplitude."""
    return 2 * crystal.lm / (boost.small_signal - crystal.rm) * math.log(STEADY_SHARE * steady_amplitude / amplitude)


def extend(times, amplitudes, level, crystal, amplifier, limit):
    """Growth under one amplifier, HOLD_CHECK at a time, until |a| ends at level or above or the time reaches limit."""
    while amplitudes[-1] < level and times[-1] < limit:
        more_times, more = grow(amplitudes[-1], times[-1], times[-1] + HOLD_CHECK, crystal, amplifier, amplifier, 0.0)
        times = np.concatenate([times, more_times[1:]])
        amplitudes = np.concatenate([amplitudes, more[1:]])
    return times, amplitudes


def finish(start_amplitude, growth_start, crystal, boost, steady, boost_until, chirp_times=(), chirp_amplitudes=()):
    target = steady.steady_amplitude(crystal.rm)
    level = STEADY_SHARE * target
    limit = growth_start + RUN_LIMIT
    # Growth under one amplifier is one autonomous equation in |a|, so it moves monotonically
    # towards that amplifier's steady amplitude. Once above 90% there it stays, and below it,
    # the run goes on until it gets back.
    if math.isinf(boost_until):
        # boost held until the run's own 90%: find it, then drop boost there
        times, amplitudes = extend(np.array([growth_start]), np.array([start_amplitude]), level, crystal, boost, limit)
        if amplitudes[-1] < level:
            raise ModelError(f"no 90% within {RUN_LIMIT * 1e6:.0f} us with boost held")
        boost_until = float(times[np.nonzero(amplitudes >= level)[0][0]])
    stop = max(boost_until, growth_start) + HOLD_CHECK
    times, amplitudes = grow(start_amplitude, growth_start, stop, crystal, boost, steady, boost_until)
    times, amplitudes = extend(times, amplitudes, level, crystal, steady, limit)
    time = settle_time(times, amplitudes, level)
    growth = growth_time(start_amplitude, crystal, boost, target)
    return StartUp(time, target, start_amplitude, growth_start, growth, time - growth_start - growth,
                   np.concatenate([np.asarray(chirp_times, dtype=float), times]),
                   np.concatenate([np.asarray(chirp_amplitudes, dtype=float), amplitudes]))


def chirp_from_en(ring_hz, cycles, source, crystal, envelope=0j):
    """The chirp at a cycles setting, starting SYNC_CYCLES of code 0 after en rises."""
    return chirp(ring_hz, dwell_cycles(cycles), source, crystal, start=SYNC_CYCLES / ring_hz[0], envelope=envelope)


def injected(ring_hz, source, crystal, boost, steady, cycles, boost_until, floor=0.0, envelope=0j):
    """The chirp from en rising, then growth with boost until boost_until.

    Growth starts from the chirp's current and the noise floor added in power, so a chirp
    that misses the crystal leaves the plain amplifier's start."""
    swept = chirp_from_en(ring_hz, cycles, source, crystal, envelope)
    start_amplitude = math.hypot(swept.current, floor)
    if start_amplitude <= 0:
        raise ModelError("the chirp leaves no current and no noise floor was given")
    run = finish(start_amplitude, swept.end, crystal, boost, steady, boost_until,
                 np.concatenate([[0.0, swept.start], swept.ends]),
                 np.concatenate([[abs(envelope), abs(envelope)], np.abs(swept.amplitudes)]))
    return swept, run


def arm_noise(amplifier_noise, crystal, temp_c):
    """One-sided noise density in series with the arm: the amplifier's open-circuit noise at
    the arm's terminals plus the thermal noise of Rm, V^2/Hz."""
    if amplifier_noise <= 0 or not math.isfinite(amplifier_noise):
        raise ModelError(f"noise density {amplifier_noise} V^2/Hz is not a positive number")
    return amplifier_noise + 4 * BOLTZMANN * (temp_c + 273.15) * crystal.rm


def noise_floor(density, crystal, rn):
    """RMS envelope a0 that growth from noise starts from, |a|^2 = a0^2 exp(2 (Rn - Rm) t / 2 Lm).

    A white voltage noise of one-sided density S in series with the arm gives an envelope
    whose mean square grows as S / (2 Lm (Rn - Rm)) (exp((Rn - Rm) t / Lm) - 1)."""
    gain = rn - crystal.rm
    if gain <= 0:
        raise ModelError(f"Rn {rn:.1f} ohm does not exceed Rm = {crystal.rm} ohm")
    return math.sqrt(density / (2 * crystal.lm * gain))


def floor_at_boost(amplifier_noise, crystal, boost, temp_c):
    return noise_floor(arm_noise(amplifier_noise, crystal, temp_c), crystal, boost.small_signal)


def from_blocks(blocks, crystal):
    """The drive, both amplifier curves and the noise floor at boost from one corner's block figures."""
    source = Source(blocks.v1, blocks.k, blocks.rd, blocks.x_drive)
    boost = Amplifier(blocks.amplitudes, blocks.rn_boost, "boost")
    steady = Amplifier(blocks.amplitudes, blocks.rn_steady, "steady")
    return source, boost, steady, floor_at_boost(blocks.noise_boost, crystal, boost, blocks.temp)


def without_injection(amplifier_noise, crystal, boost, steady, temp_c):
    """Growth from the amplifier's own noise, boost held until the run's own 90%."""
    return finish(floor_at_boost(amplifier_noise, crystal, boost, temp_c), 0.0, crystal, boost, steady, math.inf)
