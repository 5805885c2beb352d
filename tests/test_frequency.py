import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parents[1] / "bench" / "frequency.py"
spec = importlib.util.spec_from_file_location("frequency_bench", BENCH)
frequency = importlib.util.module_from_spec(spec)
spec.loader.exec_module(frequency)

F = 24e6


def sampled(cycles=30, per_cycle=50, jitter=False):
    time = np.linspace(0, cycles / F, cycles * per_cycle + 1)
    if jitter:
        rng = np.random.default_rng(7)
        time[1:-1] += rng.uniform(-0.3, 0.3, time.size - 2) / (F * per_cycle)
    return time


# fundamental and arm impedance

@pytest.mark.parametrize("jitter, tolerance", [(False, 1e-9), (True, 3e-3)])
def test_fundamental_amplitude_and_phase(jitter, tolerance):
    time = sampled(jitter=jitter)
    value = 0.3 + 1.5 * np.cos(2 * math.pi * F * time + 0.4) + 0.2 * np.cos(6 * math.pi * F * time)
    phasor = frequency.fundamental(time, value, F, 20)
    assert abs(phasor) == pytest.approx(1.5, rel=tolerance)
    assert np.angle(phasor) == pytest.approx(0.4, abs=tolerance)


def test_arm_impedance_of_known_load():
    # voltage leads the arm current by 90 degrees through an inductive 200 + j500 ohm
    time = sampled()
    current = 1e-3 * np.sin(2 * math.pi * F * time)
    voltage = 0.2 * np.sin(2 * math.pi * F * time) + 0.5 * np.cos(2 * math.pi * F * time)
    impedance = frequency.arm_impedance(time, voltage, current, F, 24)
    assert impedance.real == pytest.approx(200, rel=1e-3)
    assert impedance.imag == pytest.approx(500, rel=1e-3)


def test_arm_impedance_sign_of_a_passive_resistor():
    # the arm current leaves xin, so a 300 ohm resistor across xin-xout gives v = -300 i
    time = sampled()
    current = 2e-3 * np.cos(2 * math.pi * F * time)
    impedance = frequency.arm_impedance(time, -300 * current, current, F, 24)
    assert impedance.real == pytest.approx(-300, rel=1e-3)


@pytest.mark.parametrize("time, value", [
    (np.linspace(0, 1e-6, 100), np.ones(99)),
    (np.linspace(0, 1e-6, 100), np.full(100, np.nan)),
    (np.linspace(0, 0.5e-6, 100), np.ones(100)),
    (np.zeros(100), np.ones(100)),
])
def test_fundamental_refuses_bad_records(time, value):
    with pytest.raises(frequency.BenchError):
        frequency.fundamental(time, value, F, 20)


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


def test_parallel_point_keeps_the_grid_slope():
    first, second = (1e-3, power_law(1e-3)), (2e-3, power_law(2e-3))
    # a curve 10% above the grid's power law meets 60 ohm at sqrt(1.1) times the amplitude
    here = (1.2e-3, 1.1 * power_law(1.2e-3))
    beside = frequency.parallel_point(here, first, second)
    assert frequency.secant(here, beside, 60.0) == pytest.approx(STEADY * math.sqrt(1.1), rel=1e-9)
    assert frequency.parallel_point((1e-3, -5.0), (1e-3, 100.0), (2e-3, 20.0)) == pytest.approx((2e-3, -85.0))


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


# files

RAW = """Title: state
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(xin)\tvoltage
\t2\txbias.pb\tvoltage
Values:
 0\t1.0e-6
\t0.5
\t0.62
 1\t2.0e-6
\t0.55
\t0.63
"""


def test_read_raw_ascii():
    state = frequency.read_raw_ascii(RAW)
    assert list(state) == ["time", "v(xin)", "xbias.pb"]
    assert state["v(xin)"][-1] == 0.55
    assert state["xbias.pb"][0] == 0.62


@pytest.mark.parametrize("text", [RAW.replace("No. Points: 2", "No. Points: 3"), RAW.replace("0.63", "abc"),
                                  RAW.replace("Flags: real", "Flags: complex"), "", RAW.split("Values:")[0]])
def test_read_raw_ascii_refuses_garbled_files(text):
    with pytest.raises(frequency.BenchError):
        frequency.read_raw_ascii(text)


def test_crystal_start_holds_cm_at_the_mean_arm_voltage():
    state = frequency.read_raw_ascii(RAW)
    lines = frequency.crystal_start(state, 1.3e-3, 0.01).splitlines()
    assert ".ic v(xin)=0.55" in lines
    assert ".ic v(xbias.pb)=0.63" in lines
    assert ".ic v(xxtal.m2)=0.54" in lines
    assert "iinit xxtal.m1 xin pwl(0 0.0013 1p 0)" in lines
    assert not any("time" in line for line in lines)


def test_node_conditions_need_nodes():
    with pytest.raises(frequency.BenchError):
        frequency.node_conditions({"time": np.array([0.0])})


def test_read_wrdata(tmp_path):
    path = tmp_path / "two.data"
    path.write_text("".join(f"{t} {t * 2} {t} {t * 3}\n" for t in (1.0, 2.0, 3.0)))
    time, (first, second) = frequency.read_wrdata(path, 2)
    assert list(time) == [1.0, 2.0, 3.0]
    assert list(second) == [3.0, 6.0, 9.0]
    with pytest.raises(frequency.BenchError):
        frequency.read_wrdata(path, 3)
    with pytest.raises(frequency.BenchError):
        frequency.read_wrdata(tmp_path / "missing.data", 1)


def test_crystal_values_of_the_bench_model(tmp_path):
    assert frequency.crystal_values() == pytest.approx((11e-3, 4e-15, 60.0))
    broken = tmp_path / "crystal.spice"
    broken.write_text(".subckt crystal xin xout\nlm xin m1 11m\n.ends\n")
    with pytest.raises(frequency.BenchError):
        frequency.crystal_values(broken)
