import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parents[1] / "bench" / "frequency.py"
spec = importlib.util.spec_from_file_location("frequency_bench", BENCH)
frequency = importlib.util.module_from_spec(spec)
spec.loader.exec_module(frequency)

from model.spice import read_raw_ascii  # noqa: E402

F = 24e6


# steady amplitude

def power_law(amplitude):
    return 100.0 * (amplitude / 1e-3) ** -2


STEADY = math.sqrt(100 / 60) * 1e-3


def test_steady_amplitude_is_exact_on_a_power_law():
    amplitudes = [0.5e-3, 1e-3, 2e-3]
    assert frequency.steady_amplitude(amplitudes, [power_law(a) for a in amplitudes], 60.0) == pytest.approx(STEADY, rel=1e-9)


def test_steady_amplitude_ignores_order():
    amplitudes = [2e-3, 0.5e-3, 1e-3]
    assert frequency.steady_amplitude(amplitudes, [power_law(a) for a in amplitudes], 60.0) == pytest.approx(STEADY, rel=1e-9)


def test_steady_amplitude_below_zero_falls_back_to_log_amplitude():
    # half way from 100 to 20 ohm
    assert frequency.steady_amplitude([1e-3, 2e-3], [100.0, 20.0], 60.0) == pytest.approx(1e-3 * 2 ** (math.log(100 / 60) / math.log(5)), rel=1e-9)
    assert frequency.steady_amplitude([1e-3, 2e-3], [100.0, -20.0], 60.0) == pytest.approx(1e-3 * 2 ** (1 / 3), rel=1e-9)


@pytest.mark.parametrize("rn", [[50.0, 40.0, 30.0], [300.0, 200.0, 100.0], [300.0, float("nan"), 20.0]])
def test_steady_amplitude_without_a_crossing_fails(rn):
    with pytest.raises(frequency.BenchError):
        frequency.steady_amplitude([0.5e-3, 1e-3, 2e-3], rn, 60.0)


def test_secant_in_both_orders():
    first, second = (1e-3, power_law(1e-3)), (2e-3, power_law(2e-3))
    assert frequency.secant(first, second, 60.0) == pytest.approx(STEADY, rel=1e-9)
    assert frequency.secant(second, first, 60.0) == pytest.approx(STEADY, rel=1e-9)
    with pytest.raises(frequency.BenchError):
        frequency.secant((1e-3, 60.0), (2e-3, 60.0), 60.0)


# period

def test_frequency_of_a_sine_with_offset():
    true = 23.99912e6
    time = np.arange(0, 110 / true, 50e-12)
    value = 1e3 + 2.2e3 * np.sin(2 * math.pi * true * time + 1.0)
    assert frequency.frequency(time, value) == pytest.approx(true, rel=1e-8)


def test_frequency_reads_rising_edges_only():
    true = 24.0003e6
    time = np.arange(0, 110 / true, 50e-12)
    # a duty cycle away from 50% would move falling edges, not the period
    value = np.sin(2 * math.pi * true * time) + 0.4 * np.sin(4 * math.pi * true * time)
    crossings = frequency.rising_crossings(time, value)
    slopes = np.interp(crossings + 1e-12, time, value) - np.interp(crossings - 1e-12, time, value)
    assert np.all(slopes > 0)
    assert frequency.frequency(time, value) == pytest.approx(true, rel=1e-7)


def test_frequency_needs_a_hundred_cycles():
    time = np.arange(0, 60 / F, 50e-12)
    with pytest.raises(frequency.BenchError, match="fewer than 100"):
        frequency.frequency(time, np.sin(2 * math.pi * F * time))


def test_frequency_refuses_a_garbled_record():
    time = np.arange(0, 120 / F, 50e-12)
    value = np.sin(2 * math.pi * F * time)
    value[500] = np.nan
    with pytest.raises(frequency.BenchError):
        frequency.frequency(time, value)


# span

def test_span_in_both_orders():
    assert frequency.span_ppm([24e6, 24e6 * (1 + 12e-6)]) == pytest.approx(12, rel=1e-4)
    assert frequency.span_ppm([24e6 * (1 + 12e-6), 24e6, 24e6 * (1 + 5e-6)]) == pytest.approx(12, rel=1e-4)


@pytest.mark.parametrize("values", [[24e6], [24e6, float("nan")], [24e6, -1.0]])
def test_span_refuses_bad_input(values):
    with pytest.raises(frequency.BenchError):
        frequency.span_ppm(values)


def test_describing_frequency_sits_at_series_resonance_without_reactance():
    lm, cm = 11e-3, 4e-15
    series = 1 / (2 * math.pi * math.sqrt(lm * cm))
    assert frequency.describing_frequency(lm, cm, 0.0) == pytest.approx(series, rel=1e-12)
    # capacitive amplifier reactance pulls the arm above series resonance, about -X / (4 pi Lm)
    shifted = frequency.describing_frequency(lm, cm, -700.0)
    assert shifted - series == pytest.approx(700 / (4 * math.pi * lm), rel=1e-3)


# start of the frequency run

def test_crystal_start_holds_cm_at_the_mean_arm_voltage():
    state = read_raw_ascii((Path(__file__).parent / "cases" / "state_raw.txt").read_text())
    lines = frequency.crystal_start(state, 1.3e-3, 0.01).splitlines()
    assert ".ic v(xin)=0.55" in lines
    assert ".ic v(xbias.pb)=0.63" in lines
    assert ".ic v(xxtal.m2)=0.54" in lines
    assert "iinit xxtal.m1 xin pwl(0 0.0013 1p 0)" in lines
    assert not any("time" in line for line in lines)


def test_inside_keeps_a_step_within_the_bracket():
    assert frequency.inside(0.45e-3, 0.4e-3, 0.5e-3) == pytest.approx(0.45e-3)
    # a secant step past either end, or at an end, becomes the geometric middle
    assert frequency.inside(0.6e-3, 0.4e-3, 0.5e-3) == pytest.approx(math.sqrt(0.4e-3 * 0.5e-3))
    assert frequency.inside(0.4e-3, 0.4e-3, 0.5e-3) == pytest.approx(math.sqrt(0.4e-3 * 0.5e-3))
    assert frequency.inside(-1e-3, 0.4e-3, 0.5e-3) == pytest.approx(math.sqrt(0.4e-3 * 0.5e-3))
