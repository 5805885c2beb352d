import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import blocks, startup
from model.spice import BenchError
from model.startup import Amplifier, Crystal, ModelError, Source

CASES = Path(__file__).resolve().parent / "cases"

CRYSTAL = Crystal.from_deck()
LOSSLESS = Crystal(lm=11e-3, cm=4e-15, rm=1e-6, c0=2e-12)
DRIVE = Source(v1=1.0, k=1.0, rd=0.0, x_drive=0.0)


def resonance_hz(crystal, reactance=0.0):
    return crystal.resonance(reactance) / (2 * math.pi)


def flat(rn, name="flat"):
    return Amplifier([1e-9, 1.0], [rn, rn], name)


# crystal

def test_crystal_from_deck():
    assert (CRYSTAL.lm, CRYSTAL.cm, CRYSTAL.rm, CRYSTAL.c0) == (11e-3, 4e-15, 60.0, 2e-12)
    assert resonance_hz(CRYSTAL) == pytest.approx(23.9935e6, abs=100)


def test_resonance_moves_up_with_series_capacitance():
    # 14 pF in series pulls the arm up by Cm / (2 x 14 pF)
    reactance = -1 / (2 * math.pi * 24e6 * 14e-12)
    shift = resonance_hz(CRYSTAL, reactance) / resonance_hz(CRYSTAL) - 1
    assert shift == pytest.approx(4e-15 / (2 * 14e-12), rel=0.01)


def test_crystal_missing_element_fails():
    with pytest.raises(BenchError, match="no cm"):
        Crystal.from_deck(CASES / "crystal_without_cm.spice")


# chirp

def test_drive_at_resonance_grows_linearly():
    # 2 Lm da/dt = k V1, so |a| = k V1 t / 2 Lm
    frequency = resonance_hz(LOSSLESS)
    swept = startup.chirp([frequency], 240, DRIVE, LOSSLESS, harmonics=(1,))
    duration = 240 / frequency
    assert swept.end == pytest.approx(duration)
    assert swept.current == pytest.approx(DRIVE.k * DRIVE.v1 * duration / (2 * LOSSLESS.lm), rel=1e-6)


def test_drive_at_resonance_settles_on_the_loss():
    source = Source(v1=1.15, k=0.85, rd=40.0, x_drive=0.0)
    frequency = resonance_hz(CRYSTAL)
    duration = 2000 / frequency
    swept = startup.chirp([frequency], 2000, source, CRYSTAL, harmonics=(1,))
    loss = CRYSTAL.rm + source.rd
    expected = source.k * source.v1 / loss * (1 - math.exp(-loss * duration / (2 * CRYSTAL.lm)))
    assert swept.current == pytest.approx(expected, rel=1e-6)


def test_third_harmonic_drives_at_a_third():
    frequency = resonance_hz(LOSSLESS) / 3
    swept = startup.chirp([frequency], 80, DRIVE, LOSSLESS, harmonics=(3,))
    assert swept.current == pytest.approx(DRIVE.v1 / 3 * (80 / frequency) / (2 * LOSSLESS.lm), rel=1e-6)
    fundamental_only = startup.chirp([frequency], 80, DRIVE, LOSSLESS, harmonics=(1,))
    assert fundamental_only.current < swept.current / 100


def test_codes_join_in_phase():
    # two codes at one frequency must equal one code twice as long, on and off resonance
    for frequency in (resonance_hz(CRYSTAL), resonance_hz(CRYSTAL) + 150e3):
        split = startup.chirp([frequency, frequency, frequency], 8, DRIVE, CRYSTAL, start=0.37e-6)
        whole = startup.chirp([frequency], 24, DRIVE, CRYSTAL, start=0.37e-6)
        assert split.amplitudes[-1] == pytest.approx(whole.amplitudes[-1], rel=1e-9)


def test_detuned_drive_settles_to_the_forced_current():
    # long after the start |a| = E / (2 Lm |sigma + j dw|), on either side of resonance
    source = Source(v1=1.0, k=1.0, rd=2000.0, x_drive=0.0)
    sigma = (CRYSTAL.rm + source.rd) / (2 * CRYSTAL.lm)
    for offset in (-200e3, 300e3):
        frequency = resonance_hz(CRYSTAL) + offset
        cycles = round(20 / sigma * frequency)
        swept = startup.chirp([frequency], cycles, source, CRYSTAL, harmonics=(1,))
        expected = 1 / (2 * CRYSTAL.lm * abs(sigma + 2j * math.pi * offset))
        assert swept.current == pytest.approx(expected, rel=1e-6)


def test_linear_sweep_leaves_the_fresnel_amplitude():
    # A lossless sweep of rate r Hz/s through resonance leaves |a| = k V1 / (2 Lm sqrt(r)) in
    # the limit. Over a finite sweep the reference is the Fresnel integral, summed here on
    # a fine grid of the continuous chirp rather than by the model's code steps.
    centre = resonance_hz(LOSSLESS)
    cycles = 2
    step = 2e3
    frequencies = centre + 1e6 - step * np.arange(1001)
    swept = startup.chirp(frequencies, cycles, DRIVE, LOSSLESS, harmonics=(1,))

    time = np.concatenate([[0.0], np.cumsum(cycles / frequencies)])
    fine = np.linspace(0, time[-1], 2_000_001)
    drive_hz = np.interp(fine, (time[:-1] + time[1:]) / 2, frequencies)
    detuning = 2 * math.pi * (drive_hz - centre)
    phase = np.concatenate([[0.0], np.cumsum((detuning[1:] + detuning[:-1]) / 2 * np.diff(fine))])
    integral = np.sum(np.exp(1j * phase)[:-1] * np.diff(fine))
    reference = abs(integral) / (2 * LOSSLESS.lm)
    assert swept.current == pytest.approx(reference, rel=0.02)

    rate = step / (cycles / centre)
    assert swept.current == pytest.approx(1 / (2 * LOSSLESS.lm * math.sqrt(rate)), rel=0.1)


def test_chirp_refuses_bad_frequencies():
    for ring in ([], [24e6, -1.0], [24e6, float("nan")]):
        with pytest.raises(ModelError):
            startup.chirp(ring, 4, DRIVE, CRYSTAL)


# growth

def test_constant_rn_grows_exponentially():
    times, amplitudes = startup.grow(10e-6, 0.0, 100e-6, CRYSTAL, flat(800.0), flat(800.0), math.inf)
    expected = 10e-6 * np.exp((800.0 - CRYSTAL.rm) * times / (2 * CRYSTAL.lm))
    assert amplitudes == pytest.approx(expected, rel=1e-9)


def test_boost_release_changes_the_rate_at_its_time():
    release = 37.3e-6
    times, amplitudes = startup.grow(10e-6, 0.0, 80e-6, CRYSTAL, flat(800.0), flat(300.0), release)
    assert release in times
    rate_boost = (800.0 - CRYSTAL.rm) / (2 * CRYSTAL.lm)
    rate_steady = (300.0 - CRYSTAL.rm) / (2 * CRYSTAL.lm)
    expected = 10e-6 * math.exp(rate_boost * release + rate_steady * (80e-6 - release))
    assert amplitudes[-1] == pytest.approx(expected, rel=1e-9)


def test_amplitude_settles_where_rn_meets_rm():
    amplifier = Amplifier([1e-6, 1e-3, 4e-3], [500.0, 300.0, 20.0], "steady")
    # Rn crosses 60 ohm at 6/7 of the way from 1 to 4 mA in log amplitude
    assert amplifier.steady_amplitude(60.0) == pytest.approx(1e-3 * 4 ** (240 / 280), rel=1e-9)
    times, amplitudes = startup.grow(1e-6, 0.0, 3e-3, CRYSTAL, amplifier, amplifier, math.inf)
    assert amplitudes[-1] == pytest.approx(amplifier.steady_amplitude(60.0), rel=1e-3)


def test_amplifier_refuses_bad_grids():
    for amplitudes, rn in (([1e-6], [500.0]), ([1e-6, 1e-3], [500.0]), ([1e-3, 1e-6], [500.0, 300.0]),
                           ([0.0, 1e-3], [500.0, 300.0]), ([1e-6, 1e-3], [500.0, float("nan")])):
        with pytest.raises(ModelError):
            Amplifier(amplitudes, rn, "grid")


def test_amplifier_without_a_steady_amplitude_fails():
    with pytest.raises(ModelError, match="stays above"):
        Amplifier([1e-6, 1e-3], [500.0, 300.0], "grid").steady_amplitude(60.0)
    with pytest.raises(ModelError, match="small signal"):
        Amplifier([1e-6, 1e-3], [50.0, 30.0], "grid").steady_amplitude(60.0)


def test_settle_time_takes_the_last_crossing():
    times = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    dipped = np.array([0.0, 1.0, 0.8, 0.2, 1.0, 1.1])
    assert startup.settle_time(times, dipped, 0.9) == pytest.approx(3 + 0.7 / 0.8)
    clean = np.array([0.0, 0.5, 1.0, 1.0, 1.0, 1.0])
    assert startup.settle_time(times, clean, 0.9) == pytest.approx(1 + 0.4 / 0.5)
    with pytest.raises(ModelError):
        startup.settle_time(times, np.array([0.0, 1.0, 1.0, 1.0, 1.0, 0.5]), 0.9)


def test_injected_run_holds_ninety_percent_after_the_boost_release():
    amplitudes = np.geomspace(1e-6, 8e-3, 12)
    boost = Amplifier(amplitudes, 850 / (1 + (amplitudes / 1.6e-3) ** 2), "boost")
    steady = Amplifier(amplitudes, 590 / (1 + (amplitudes / 0.45e-3) ** 2), "steady")
    ring = 40.5e6 / (1 + 0.0314 * np.arange(64))
    source = Source(v1=1.15, k=0.85, rd=50.0, x_drive=-470.0)
    held_chirp, held = startup.injected(ring, source, CRYSTAL, boost, steady, 1, math.inf)
    _, early = startup.injected(ring, source, CRYSTAL, boost, steady, 1, 0.5 * held.time)
    _, late = startup.injected(ring, source, CRYSTAL, boost, steady, 1, 1.1 * held.time)
    assert late.time == pytest.approx(held.time, rel=1e-6)
    assert early.time > 1.2 * held.time
    assert held.growth_start == pytest.approx(held_chirp.end)
    assert held.growth + held.compression == pytest.approx(held.time - held_chirp.end)


# regulator's knee

# The model's grid before the regulator, 1.585 a point, which a sharp knee falls inside.
COARSE_GRID = tuple(5e-6 * 10 ** (index / 5) for index in range(16))
FLAT_RN = 850.0
START = 20e-6
# knees placed across one whole step of the coarse grid
KNEES = 0.3e-3 * 10 ** (np.arange(12) / 60)


def knee_rn(amplitudes, knee, width):
    """Rn flat up to the knee, then falling linearly in log amplitude to meet Rm at knee exp(width),
    down to a floor as far below Rm as the flat part is above it."""
    above = np.maximum(np.log(np.asarray(amplitudes) / knee), 0)
    return np.maximum(FLAT_RN - (FLAT_RN - CRYSTAL.rm) * above / width, 2 * CRYSTAL.rm - FLAT_RN)


def knee_time(knee, width):
    """Closed-form time from START to 90% of the steady amplitude knee exp(width).

    Below the knee d ln|a|/dt is the constant r = (Rn - Rm) / 2 Lm. Above it the rate falls
    linearly to zero at the steady amplitude, r (1 - x / width) with x = ln(|a| / knee)."""
    rate = (FLAT_RN - CRYSTAL.rm) / (2 * CRYSTAL.lm)
    last = math.log(startup.STEADY_SHARE) + width
    if last <= 0:
        return math.log(knee * math.exp(last) / START) / rate
    return math.log(knee / START) / rate + width / rate * math.log(width / (width - last))


def knee_errors(grid, width):
    """Relative errors of the steady amplitude and of the time to 90%, and the error of the
    compression against the time, for each knee of KNEES."""
    errors = []
    for knee in KNEES:
        amplifier = Amplifier(grid, knee_rn(grid, knee, width), "knee")
        run = startup.finish(START, 0.0, CRYSTAL, amplifier, amplifier, math.inf)
        steady = knee * math.exp(width)
        time = knee_time(knee, width)
        compression = time - 2 * CRYSTAL.lm / (FLAT_RN - CRYSTAL.rm) * math.log(startup.STEADY_SHARE * steady / START)
        errors.append((run.steady / steady - 1, run.time / time - 1, (run.compression - compression) / time))
    return np.abs(np.array(errors))


@pytest.mark.parametrize("width", [math.log(1.1), math.log(1.3)])
def test_grid_puts_a_sharp_knee_within_one_percent(width):
    # Rm 10% above the knee leaves 90% below it, and 30% above leaves part of the growth on the slope.
    steady, time, compression = knee_errors(blocks.AMPLITUDES, width).max(axis=0)
    assert steady < 0.01
    assert time < 0.01
    assert compression < 0.01


@pytest.mark.parametrize("width", [math.log(1.1), math.log(1.3)])
def test_coarse_grid_misses_a_sharp_knee(width):
    steady, time, _ = knee_errors(COARSE_GRID, width).max(axis=0)
    assert steady > 0.02
    assert time > 0.02


@pytest.mark.parametrize("change, message", [
    (lambda rn: rn.__setitem__(5, float("nan")), "finite"),
    # a point below Rm on the flat part, then the real knee
    (lambda rn: rn.__setitem__(8, 40.0), "rises above it again"),
    # the curve comes back above Rm past the knee
    (lambda rn: rn.__setitem__(-1, 200.0), "rises above it again"),
])
def test_broken_knee_curve_fails(change, message):
    rn = knee_rn(blocks.AMPLITUDES, 0.35e-3, math.log(1.1))
    change(rn)
    with pytest.raises(ModelError, match=message):
        amplifier = Amplifier(blocks.AMPLITUDES, rn, "knee")
        startup.finish(START, 0.0, CRYSTAL, amplifier, amplifier, math.inf)


def test_knee_grid_out_of_order_fails():
    amplitudes = np.array(blocks.AMPLITUDES)
    amplitudes[[10, 11]] = amplitudes[[11, 10]]
    with pytest.raises(ModelError, match="must increase"):
        Amplifier(amplitudes, knee_rn(amplitudes, 0.35e-3, math.log(1.1)), "knee")


# growth from noise

def test_noise_floor_gives_equipartition_when_damped():
    # with the sign of Rn - Rm turned, the floor is the steady thermal envelope: Lm <i^2> = kT
    density = 4 * startup.BOLTZMANN * 300.0 * CRYSTAL.rm
    floor = startup.noise_floor(density, CRYSTAL, 2 * CRYSTAL.rm)
    assert CRYSTAL.lm * floor ** 2 / 2 == pytest.approx(startup.BOLTZMANN * 300.0, rel=1e-9)


def test_arm_noise_refuses_garbled_density():
    for density in (0.0, -1e-17, float("nan")):
        with pytest.raises(ModelError):
            startup.arm_noise(density, CRYSTAL, 27.0)


NOISE_DECK = """* negative-resistance RLC driven by seeded white noise
vn a 0 trrandom(2 {hold} 0 {sigma} 0)
l1 a b {inductance}
c1 b c {capacitance}
rp c d {loss}
rn d 0 -{gain_resistor}
.control
set num_threads=1
let seed = 1
while seed <= {runs}
  setseed $&seed
  reset
  tran {hold} {stop} {window} {step}
  wrdata runs.data i(l1)
  set appendwrite
  let seed = seed + 1
end
.endc
.end
"""


def test_noise_start_agrees_with_a_seeded_transient(tmp_path):
    # A 2 MHz stand-in for the crystal keeps the run short. The noise source holds each
    # value for 10 ns and so sets a breakpoint there. ngspice takes a first-order step after
    # each breakpoint, whose damping (about (w h)^2 / 2) would eat into the growth, so the
    # step is 0.5 ns.
    inductance, capacitance, loss, gain_resistor = 100e-6, 63.326e-12, 60.0, 100.0
    hold, sigma, runs, stop = 10e-9, 1e-3, 32, 20e-6
    frequency = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    window = stop - 1 / frequency
    (tmp_path / "rlc.sp").write_text(NOISE_DECK.format(
        hold=hold, sigma=sigma, inductance=inductance, capacitance=capacitance, loss=loss,
        gain_resistor=gain_resistor, runs=runs, stop=stop, window=window, step=0.5e-9))
    done = subprocess.run(["ngspice", "-b", "rlc.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    data = np.loadtxt(tmp_path / "runs.data")
    records = np.split(data, np.nonzero(np.diff(data[:, 0]) < 0)[0] + 1)
    assert len(records) == runs

    squares = []
    for record in records:
        time, current = record[:, 0], record[:, 1]
        product = current * np.exp(-2j * math.pi * frequency * time)
        phasor = np.sum((product[1:] + product[:-1]) * np.diff(time)) / (time[-1] - time[0])
        squares.append(abs(phasor) ** 2)

    # sample-and-hold noise has a one-sided density of 2 sigma^2 hold below 1 / hold
    density = 2 * sigma ** 2 * hold
    stand_in = Crystal(lm=inductance, cm=capacitance, rm=loss, c0=1e-15)
    floor = startup.noise_floor(density, stand_in, gain_resistor)
    middle = stop - 0.5 / frequency
    rate = (gain_resistor - loss) / (2 * inductance)
    expected = floor ** 2 * (math.exp(2 * rate * middle) - 1)
    # 32 exponentially distributed squares: the mean is good to about 18%
    assert np.mean(squares) == pytest.approx(expected, rel=0.35)
