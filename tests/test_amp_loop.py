"""Known answers for the amplitude loop's envelope figures."""

import numpy as np
import pytest

from bench.amp_loop import cycle_amplitudes, knee_share, loop_figures, main, release_time
from model.spice import BenchError

FREQ = 24e6
STEP = 1e-9


def waveform(envelope, stop):
    time = np.arange(0, stop, STEP)
    return time, envelope(time) * np.sin(2 * np.pi * FREQ * time + 0.3)


def start_up(level, boost_level, peak_at, release, tau=20e-6):
    """Growth from 5% of the boost level, a bump to the peak, the boost level, then a fall to level."""
    def envelope(time):
        grow = boost_level * np.minimum(1.0, 0.05 * np.exp(time / tau))
        after = np.where(time > release, boost_level + (level - boost_level)
                         * (1 - np.exp(-(time - release) / 5e-6)), grow)
        bump = 0.1 * boost_level * np.exp(-((time - peak_at) / 2e-6) ** 2)
        return after + bump
    return envelope


def test_cycle_amplitudes_of_a_steady_sine():
    time, current = waveform(lambda time: 0.4e-3 + 0 * time, 2e-6)
    ends, amplitudes = cycle_amplitudes(time, current)
    assert len(ends) == 47
    assert amplitudes == pytest.approx(0.4e-3, rel=5e-3)


def test_figures_of_a_start_up_with_a_bump():
    time, current = waveform(start_up(0.4e-3, 0.41e-3, 70e-6, 100e-6), 160e-6)
    figures, left_out = loop_figures(time, current, 100e-6)
    assert left_out is None
    assert figures["steady_ma"] == pytest.approx(0.4, rel=2e-3)
    assert figures["overshoot_pct"] == pytest.approx(100 * (1.1 * 0.41 / 0.4 - 1), abs=0.3)
    assert figures["boost_ma"] == pytest.approx(0.41, rel=3e-3)
    # the bump is above 1.05 times the level while 0.041 exp(-x^2) > 0.01, x in units of 2 us
    assert figures["settle_us"] == pytest.approx(70 + 2 * np.sqrt(np.log(4.1)), abs=0.1)


@pytest.mark.parametrize("peak_at", [60e-6, 75e-6])
def test_overshoot_is_the_highest_cycle_wherever_it_falls(peak_at):
    time, current = waveform(start_up(0.4e-3, 0.4e-3, peak_at, 100e-6), 150e-6)
    figures, _ = loop_figures(time, current, 100e-6)
    assert figures["overshoot_pct"] == pytest.approx(10.0, abs=0.3)
    # over the 5% band while 0.1 exp(-x^2) > 0.05
    assert figures["settle_us"] == pytest.approx(1e6 * peak_at + 2 * np.sqrt(np.log(2)), abs=0.1)


def test_boost_level_below_the_final_level_is_no_overshoot():
    time, current = waveform(start_up(0.44e-3, 0.4e-3, -1.0, 100e-6), 160e-6)
    figures, _ = loop_figures(time, current, 100e-6)
    assert figures["overshoot_pct"] == pytest.approx(0.0, abs=0.3)
    assert figures["steady_ma"] == pytest.approx(0.44, rel=2e-3)


def test_still_growing_run_gives_its_level_alone():
    # median of the last 20 us is the envelope at 150 us, 0.02 mA e^5
    time, current = waveform(lambda time: 0.02e-3 * np.exp(time / 30e-6), 160e-6)
    figures, left_out = loop_figures(time, current, 100e-6)
    assert list(figures) == ["steady_ma"]
    assert figures["steady_ma"] == pytest.approx(0.02 * np.exp(5), rel=3e-3)
    assert "before the boost release" in left_out


def test_dying_run_gives_its_level_alone():
    # decay from 22 uA at 100 us a time constant, so the median is 22 uA e^-2.8 at 280 us
    time, current = waveform(lambda time: 22e-6 * np.exp(-time / 100e-6), 290e-6)
    figures, left_out = loop_figures(time, current, 160e-6)
    assert list(figures) == ["steady_ma"]
    assert figures["steady_ma"] == pytest.approx(0.022 * np.exp(-2.8), rel=3e-3)
    assert "still moves" in left_out


def test_level_reached_only_after_the_release_gives_its_level_alone():
    envelope = start_up(0.4e-3, 0.4e-3, -1.0, 100e-6, tau=40e-6)
    time, current = waveform(envelope, 200e-6)
    figures, left_out = loop_figures(time, current, 100e-6)
    assert list(figures) == ["steady_ma"]
    assert figures["steady_ma"] == pytest.approx(0.4, rel=2e-3)
    assert "before the boost release" in left_out


def test_level_still_moving_at_the_end_gives_its_level_alone():
    # settled before the release, then a 5% ramp over the last 40 us
    def envelope(time):
        return 0.4e-3 * (1 + 0.05 * np.clip((time - 120e-6) / 40e-6, 0, 1))
    time, current = waveform(envelope, 160e-6)
    figures, left_out = loop_figures(time, current, 100e-6)
    assert list(figures) == ["steady_ma"]
    assert figures["steady_ma"] == pytest.approx(0.4 * 1.0375, rel=2e-3)
    assert "at the end of the run" in left_out


def test_release_outside_the_run_fails():
    time, current = waveform(start_up(0.4e-3, 0.4e-3, -1.0, 100e-6), 150e-6)
    with pytest.raises(BenchError):
        loop_figures(time, current, 145e-6)


def test_flat_record_fails():
    time = np.arange(0, 10e-6, STEP)
    with pytest.raises(BenchError):
        cycle_amplitudes(time, np.zeros_like(time))


def test_release_time_is_read_from_the_log():
    assert release_time("x = 1\nboost_release_us = 130\n") == pytest.approx(130e-6)
    with pytest.raises(BenchError):
        release_time("boost_release_us = \n")


def test_knee_share_reads_the_regulator_gain_where_the_amplitude_passes_70_percent():
    # growth from 5% at 20 us a decade of e, so 70% of 0.4 mA is reached at 20 us ln(14)
    envelope = start_up(0.4e-3, 0.4e-3, -1.0, 100e-6)
    time, current = waveform(envelope, 120e-6)
    knee = 20e-6 * np.log(14)
    amp_supply = np.full_like(time, -500e-6)
    # 27 uA at rest, 5 uA more from half a microsecond before the knee on
    alc_supply = -(27e-6 + 5e-6 * (time > knee - 0.5e-6))
    share = knee_share(time, current, amp_supply, alc_supply, 0.4e-3)
    # half the window carries the 5 uA, give or take the cycle or two by which the knee is found late
    assert share == pytest.approx(100 * 2.5e-6 / 500e-6, abs=0.06)


def test_knee_share_without_the_knee_gives_no_figure():
    time, current = waveform(lambda time: 0.02e-3 + 0 * time, 40e-6)
    flat = np.full_like(time, -1e-4)
    with pytest.raises(BenchError, match="never reaches"):
        knee_share(time, current, flat, flat, 0.4e-3)


def write_run(folder, envelope, stop, release_us):
    time, current = waveform(envelope, stop)
    amp_supply = np.full_like(time, -500e-6)
    alc_supply = np.full_like(time, -27e-6)
    np.savetxt(folder / "amp_loop_current.txt",
               np.column_stack([time, current, time, amp_supply, time, alc_supply]))
    (folder / "run.log").write_text(f"boost_release_us = {release_us}\n")
    return time, current, amp_supply, alc_supply


def printed(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def test_main_prints_every_figure_of_a_settled_run(tmp_path, capsys):
    # 0.4 mA with boost, 0.38 mA after the release at 50 us
    envelope = start_up(0.38e-3, 0.4e-3, -1.0, 50e-6, tau=5e-6)
    time, current, amp_supply, alc_supply = write_run(tmp_path, envelope, 90e-6, 50)
    assert main([str(tmp_path)]) == 0
    output = capsys.readouterr()
    figures = printed(output.out)
    assert output.err == ""
    assert set(figures) == {"steady_ma", "overshoot_pct", "settle_us", "boost_ma", "knee_shunt_pct"}
    assert figures["steady_ma"] == pytest.approx(0.38, rel=2e-3)
    assert figures["boost_ma"] == pytest.approx(0.4, rel=2e-3)
    assert figures["overshoot_pct"] == pytest.approx(100 * (0.4 / 0.38 - 1), abs=0.3)
    # the fall leaves the 5% band 5 us ln(20/19) after the release
    assert figures["settle_us"] == pytest.approx(50 + 5 * np.log(20 / 19), abs=0.1)
    assert figures["knee_shunt_pct"] == pytest.approx(0.0, abs=1e-6)

    direct, _ = loop_figures(time, current, 50e-6)
    direct["knee_shunt_pct"] = knee_share(time, current, amp_supply, alc_supply, 0.38e-3)
    for name, value in direct.items():
        assert figures[name] == pytest.approx(value, rel=1e-5, abs=1e-9)


def test_main_prints_the_level_alone_for_a_run_that_never_settles(tmp_path, capsys):
    write_run(tmp_path, lambda time: 0.02e-3 * np.exp(time / 30e-6), 160e-6, 100)
    assert main([str(tmp_path)]) == 0
    output = capsys.readouterr()
    figures = printed(output.out)
    assert list(figures) == ["steady_ma"]
    assert figures["steady_ma"] == pytest.approx(0.02 * np.exp(5), rel=3e-3)
    assert "overshoot_pct, settle_us, boost_ma and knee_shunt_pct left out" in output.err
    assert "before the boost release" in output.err


def test_main_leaves_out_the_knee_alone_when_it_comes_before_the_rest_window(tmp_path, capsys):
    # growth at 1 us a decade of e passes 70% at 2.6 us, inside the rest window
    write_run(tmp_path, start_up(0.4e-3, 0.4e-3, -1.0, 30e-6, tau=1e-6), 60e-6, 30)
    assert main([str(tmp_path)]) == 0
    output = capsys.readouterr()
    assert set(printed(output.out)) == {"steady_ma", "overshoot_pct", "settle_us", "boost_ma"}
    assert "knee_shunt_pct is left out" in output.err


def test_main_fails_without_the_waveform(tmp_path, capsys):
    (tmp_path / "run.log").write_text("boost_release_us = 160\n")
    assert main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_main_fails_without_the_release(tmp_path, capsys):
    write_run(tmp_path, lambda time: 0.4e-3 + 0 * time, 60e-6, 30)
    (tmp_path / "run.log").write_text("no release printed\n")
    assert main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_main_fails_on_a_garbled_waveform(tmp_path, capsys):
    write_run(tmp_path, lambda time: 0.4e-3 + 0 * time, 60e-6, 30)
    path = tmp_path / "amp_loop_current.txt"
    lines = path.read_text().splitlines()
    lines[1000] = lines[1000].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_main_fails_on_a_run_cut_short_of_the_release(tmp_path, capsys):
    write_run(tmp_path, lambda time: 0.4e-3 + 0 * time, 60e-6, 160)
    assert main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_main_fails_without_whole_cycles(tmp_path, capsys):
    write_run(tmp_path, lambda time: 0 * time, 60e-6, 30)
    assert main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
