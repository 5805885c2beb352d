"""Known answers for the regulator threshold bench's reading and arithmetic."""

import numpy as np
import pytest

from bench.alc_threshold import (DECK, cases, check_probe, integral_at, main, ratios, read_record, threshold,
                                 window_mean)
from model.spice import BenchError, bench_deck

FREQ = 24e6
STEP = 1e-9
REST = 125e-6


def ramp_run(knee=0.35, slope=1.0, rise=0.0, stop=120e-6, ripple=0.3):
    """A ramp record whose cycle-mean current falls by slope (per mA) of its rest value past knee (mA).

    Before the knee it rises linearly by rise (a fraction) from the start of the ramp."""
    time = np.arange(0, stop, STEP)
    ramp = 0.2 + 0.5 * np.clip(time - 5e-6, 0, None) / 200e-6
    shape = 1 + rise * (np.minimum(ramp, knee) - 0.2) / (knee - 0.2) - slope * np.clip(ramp - knee, 0, None)
    supply = REST * shape * (1 + ripple * np.sin(2 * np.pi * FREQ * time))
    sense = -0.28 + 0.25 * np.sin(2 * np.pi * FREQ * time + 0.4)
    return time, supply, ramp, sense


def test_integral_of_a_straight_line_between_samples():
    time = np.array([0.0, 1.0, 3.0])
    value = np.array([0.0, 2.0, 6.0])
    assert integral_at(time, value, np.array([0.5, 2.0, 3.0])) == pytest.approx([0.25, 4.0, 9.0])


def test_mean_of_a_sine_over_whole_cycles_is_its_offset():
    time = np.arange(0, 2e-6, STEP)
    value = 3.0 + np.sin(2 * np.pi * FREQ * time)
    assert window_mean(time, value, 0.5e-6, 1.5e-6) == pytest.approx(3.0, abs=1e-6)


def test_threshold_where_the_mean_current_has_fallen_two_percent():
    figures = threshold(*ramp_run(knee=0.35, slope=1.0))
    assert figures["rest_ua"] == pytest.approx(125.0, rel=1e-6)
    # 1 - (r - 0.35) = 0.98
    assert figures["thr_ma"] == pytest.approx(0.37, abs=2e-5)
    assert figures["rise_pct"] == pytest.approx(0.0, abs=1e-3)
    # 41.7 samples a cycle catch the peaks to within 0.3%
    assert figures["sense_mv"] == pytest.approx(250.0, rel=5e-3)


def test_a_rise_before_the_knee_is_reported_and_not_taken_for_the_threshold():
    figures = threshold(*ramp_run(knee=0.35, slope=2.0, rise=0.03))
    # 1.03 - 2 (r - 0.35) = 0.98
    assert figures["thr_ma"] == pytest.approx(0.375, abs=2e-5)
    assert figures["rise_pct"] == pytest.approx(3.0, abs=0.01)


def test_a_current_that_never_falls_is_an_error():
    with pytest.raises(BenchError, match="never falls"):
        threshold(*ramp_run(slope=0.0))


def test_a_record_that_stops_in_the_rest_window_is_an_error():
    with pytest.raises(BenchError, match="rest window"):
        threshold(*ramp_run(stop=4.5e-6))


def test_ratios_and_the_largest_deviation():
    found, worst = ratios(0.36, {"up": 0.3636, "down": 0.3528})
    assert found == pytest.approx({"up": 1.01, "down": 0.98})
    assert worst == pytest.approx(2.0)
    with pytest.raises(BenchError):
        ratios(0.36, {})


def test_nominal_run_and_two_shifts_of_each_flavour():
    found = dict(cases())
    assert len(found) == 9
    assert found["nominal"] == ""
    assert found["nfet_01v8_plus"] == ".param sw_vth0_sky130_fd_pr__nfet_01v8_mc=0.018"
    assert found["pfet_01v8_lvt_minus"] == ".param sw_vth0_sky130_fd_pr__pfet_01v8_lvt_mc=-0.069"
    assert found["pfet_01v8_hvt_plus"] == ".param sw_vth0_sky130_fd_pr__pfet_01v8_hvt_mc=0.027"


def test_probe_must_move_by_half_the_shift():
    nominal = {"vgs_pfet_01v8": 1.0}
    assert check_probe("pfet_01v8_plus", nominal, {"vgs_pfet_01v8": 0.97}) == pytest.approx(0.03)
    with pytest.raises(BenchError, match="did not reach"):
        check_probe("pfet_01v8_plus", nominal, {"vgs_pfet_01v8": 0.99})


def test_deck_body_has_no_title_includes_or_end():
    text = bench_deck(DECK)[1]
    assert ".include" not in text
    assert not any(line.strip().lower() == ".end" for line in text.splitlines())
    assert "barm xout xin" in text
    assert "naichirp regulator threshold" not in text


def test_record_columns_and_printed_figures(tmp_path, monkeypatch, capsys):
    time, supply, ramp, sense = ramp_run()
    pick = slice(None, None, 2)
    columns = [time[pick], supply[pick], time[pick], ramp[pick], time[pick], sense[pick]]
    np.savetxt(tmp_path / "alc_threshold.txt", np.column_stack(columns))
    read = read_record(tmp_path / "alc_threshold.txt")
    assert read[2] == pytest.approx(ramp[pick])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main([]) == 0
    printed = capsys.readouterr().out
    assert "thr_ma = 0.37" in printed
    assert "rest_ua = 125" in printed


def test_a_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main([]) == 1


def test_global_runs_outside_signoff_fail(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert main(["global"]) == 1
