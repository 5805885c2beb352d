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


# regulator settling

def test_settle_times_hold_five_filter_constants():
    # the first run keeps the 14 us that xin's mean needs through Rf
    # later steps hold the 3 us floor, which five of 0.39 us do not reach
    assert frequency.settle_times(0.39e-6) == pytest.approx((14e-6, 3e-6))
    assert frequency.settle_times(1.0e-6) == pytest.approx((14e-6, 5e-6))
    assert frequency.settle_times(3.2e-6) == pytest.approx((16e-6, 16e-6))
    for tau in (0.0, -1e-6, float("nan")):
        with pytest.raises(frequency.BenchError, match="not a positive number"):
            frequency.settle_times(tau)


def test_state_deck_rounds_the_settle_up_to_whole_cycles(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/n.spice")
    tran = [line for line in frequency.state_deck(1.8, 27, 0.4e-3, tmp_path, 1.95e-6).splitlines()
            if line.startswith("tran ")]
    # 46.8 cycles of settle become 47, then the 24-cycle window
    assert float(tran[0].split()[2]) * F == pytest.approx(47 + 24)
    tran = [line for line in frequency.state_deck(1.8, 27, 0.4e-3, tmp_path, 14e-6).splitlines()
            if line.startswith("tran ")]
    assert float(tran[0].split()[2]) * F == pytest.approx(336 + 24)


def test_point_names():
    assert frequency.point_name(1.62, -40.0) == "1p62v_m40c"
    assert frequency.point_name(1.98, 125.0) == "1p98v_p125c"


def test_main_prints_a_steady_amplitude_at_every_point(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.setenv(name, str(tmp_path))
    amplitudes = iter([0.41e-3, 0.43e-3, 0.40e-3, 0.44e-3])

    def point(vdd, temp, folder, rm):
        return {"amplitude": next(amplitudes), "rn_steady": rm, "reactance": -700.0 - temp,
                "frequency": 24e6 + temp, "tau": 0.39e-6}

    monkeypatch.setattr(frequency, "point", point)
    assert frequency.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                   if not line.startswith("point "))
    assert printed == {
        "steady_1p62v_m40c_ma": "0.4100",
        "steady_1p62v_p125c_ma": "0.4300",
        "steady_1p98v_m40c_ma": "0.4000",
        "steady_1p98v_p125c_ma": "0.4400",
        "shift_estimate_ppm": printed["shift_estimate_ppm"],
        "motional_min_ma": "0.4000",
        "shift_ppm": f"{165 / (24e6 + 42.5) * 1e6:.4f}",
    }
