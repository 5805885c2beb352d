"""Known answers for the amplitude loop's envelope and supply figures."""

import numpy as np
import pytest

from bench.amp_loop import (cycle_amplitudes, floor_current, loop_figures, main, release_time,
                            supply_figures)
from model.spice import BenchError

FREQ = 24e6
STEP = 1e-9


def waveform(envelope, stop):
    time = np.arange(0, stop, STEP)
    return time, envelope(time) * np.sin(2 * np.pi * FREQ * time + 0.3)


def start_up(level, boost_level, peak_at, release, tau=20e-6):
    """Growth from 5% of the boost level, a bump to the peak, the boost level, then a move to level."""
    def envelope(time):
        grow = boost_level * np.minimum(1.0, 0.05 * np.exp(time / tau))
        after = np.where(time > release, boost_level + (level - boost_level)
                         * (1 - np.exp(-(time - release) / 5e-6)), grow)
        bump = 0.1 * boost_level * np.exp(-((time - peak_at) / 2e-6) ** 2)
        return after + bump
    return envelope


def left_out_names(left_out):
    return {name for names, _ in left_out for name in names}


def test_cycle_amplitudes_of_a_steady_sine():
    time, current = waveform(lambda time: 0.4e-3 + 0 * time, 2e-6)
    ends, amplitudes = cycle_amplitudes(time, current)
    assert len(ends) == 47
    assert amplitudes == pytest.approx(0.4e-3, rel=5e-3)


# envelope figures

def test_figures_of_a_start_up_with_a_bump_before_the_release():
    time, current = waveform(start_up(0.4e-3, 0.41e-3, 70e-6, 100e-6), 160e-6)
    figures, left_out = loop_figures(time, current, 100e-6)
    assert left_out == []
    assert figures["steady_ma"] == pytest.approx(0.4, rel=2e-3)
    assert figures["boost_ma"] == pytest.approx(0.41, rel=3e-3)
    assert figures["overshoot_pct"] == pytest.approx(100 * (1.1 * 0.41 / 0.4 - 1), abs=0.3)
    # the bump is 10% over the boost level that it approaches
    assert figures["loop_overshoot_pct"] == pytest.approx(10.0, abs=0.3)
    # the fall from 0.41 to 0.4 mA stays inside the band
    assert figures["settle_release_us"] == 0.0


@pytest.mark.parametrize("peak_at, settle_us", [
    (60e-6, 0.0),
    # over the 5% band while 0.1 exp(-x^2) > 0.05, x in units of 2 us
    (125e-6, 25 + 2 * np.sqrt(np.log(2))),
])
def test_loop_overshoot_is_the_highest_cycle_on_either_side_of_the_release(peak_at, settle_us):
    time, current = waveform(start_up(0.4e-3, 0.4e-3, peak_at, 100e-6), 170e-6)
    figures, _ = loop_figures(time, current, 100e-6)
    assert figures["loop_overshoot_pct"] == pytest.approx(10.0, abs=0.3)
    assert figures["overshoot_pct"] == pytest.approx(10.0, abs=0.3)
    assert figures["settle_release_us"] == pytest.approx(settle_us, abs=0.1)


def test_boost_step_is_not_loop_overshoot():
    # boost holds 0.44 mA and the level is 0.4 mA, with no bump anywhere
    time, current = waveform(start_up(0.4e-3, 0.44e-3, -1.0, 100e-6), 160e-6)
    figures, _ = loop_figures(time, current, 100e-6)
    assert figures["overshoot_pct"] == pytest.approx(10.0, abs=0.3)
    assert figures["loop_overshoot_pct"] == pytest.approx(0.0, abs=0.3)
    # The fall enters the 5% band about 5 us ln 2 after the release. The band is taken from the
    # sampled level, whose peaks read a little low, so the answer uses it too.
    band_top = 1.05 * figures["steady_ma"]
    assert figures["settle_release_us"] == pytest.approx(5 * np.log(0.04 / (band_top - 0.4)), abs=0.05)


def test_settling_counts_a_rise_after_the_release():
    # 0.4 mA with boost and 0.44 mA after it, so the band starts at 0.418 mA
    time, current = waveform(start_up(0.44e-3, 0.4e-3, -1.0, 100e-6), 160e-6)
    figures, _ = loop_figures(time, current, 100e-6)
    assert figures["steady_ma"] == pytest.approx(0.44, rel=2e-3)
    assert figures["loop_overshoot_pct"] == pytest.approx(0.0, abs=0.3)
    assert figures["overshoot_pct"] == pytest.approx(0.0, abs=0.3)
    assert figures["settle_release_us"] == pytest.approx(-5 * np.log(0.55), abs=0.1)


def test_still_growing_run_gives_its_level_alone():
    # median of the last 20 us is the envelope at 150 us, 0.02 mA e^5
    time, current = waveform(lambda time: 0.02e-3 * np.exp(time / 30e-6), 160e-6)
    figures, left_out = loop_figures(time, current, 100e-6)
    assert list(figures) == ["steady_ma"]
    assert figures["steady_ma"] == pytest.approx(0.02 * np.exp(5), rel=3e-3)
    assert left_out_names(left_out) == {"boost_ma", "settle_release_us", "overshoot_pct", "loop_overshoot_pct"}
    assert any("before the boost release" in why for _, why in left_out)


def test_dying_run_gives_its_level_alone():
    # decay from 22 uA at 100 us a time constant, so the median is 22 uA e^-2.8 at 280 us
    time, current = waveform(lambda time: 22e-6 * np.exp(-time / 100e-6), 290e-6)
    figures, left_out = loop_figures(time, current, 160e-6)
    assert list(figures) == ["steady_ma"]
    assert figures["steady_ma"] == pytest.approx(0.022 * np.exp(-2.8), rel=3e-3)
    assert all("still moves" in why or "not flat" in why for _, why in left_out)


def test_level_reached_only_after_the_release_leaves_out_the_boost_level():
    envelope = start_up(0.4e-3, 0.4e-3, -1.0, 100e-6, tau=40e-6)
    time, current = waveform(envelope, 200e-6)
    figures, left_out = loop_figures(time, current, 100e-6)
    assert set(figures) == {"steady_ma", "settle_release_us"}
    assert figures["steady_ma"] == pytest.approx(0.4, rel=2e-3)
    assert left_out_names(left_out) == {"boost_ma", "overshoot_pct", "loop_overshoot_pct"}
    assert any("before the boost release" in why for _, why in left_out)


def test_level_still_moving_at_the_end_keeps_the_boost_level():
    # settled before the release, then a 5% ramp over the last 40 us
    def envelope(time):
        return 0.4e-3 * (1 + 0.05 * np.clip((time - 120e-6) / 40e-6, 0, 1))
    time, current = waveform(envelope, 160e-6)
    figures, left_out = loop_figures(time, current, 100e-6)
    assert set(figures) == {"steady_ma", "boost_ma"}
    assert figures["steady_ma"] == pytest.approx(0.4 * 1.0375, rel=2e-3)
    assert figures["boost_ma"] == pytest.approx(0.4, rel=2e-3)
    assert left_out_names(left_out) == {"settle_release_us", "overshoot_pct", "loop_overshoot_pct"}
    assert any("at the end of the run" in why for _, why in left_out)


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


# supply figures

# growth from 5% at 20 us a decade of e, so 70% of 0.4 mA is reached at 20 us ln(14)
KNEE_AT = 20e-6 * np.log(14)


def load_current(time, amplitude):
    """Load capacitor current in the amplifier's ground, 90 degrees from the arm current."""
    return amplitude * np.cos(2 * np.pi * FREQ * time + 0.3)


def test_knee_fall_reads_the_current_where_the_amplitude_passes_70_percent():
    time, current = waveform(start_up(0.4e-3, 0.4e-3, -1.0, 100e-6), 120e-6)
    # 500 uA early, 5 uA less from half a microsecond before the knee on
    supply = -(500e-6 - 5e-6 * (time > KNEE_AT - 0.5e-6))
    figures, left_out = supply_figures(time, current, supply, 0.4e-3, 100e-6)
    assert left_out_names(left_out) == {"droop_pct"}
    # half the window carries the step, give or take the cycle or two by which the knee is found late
    assert figures["knee_fall_pct"] == pytest.approx(100 * 2.5e-6 / 500e-6, abs=0.06)
    assert figures["pair_ua"] == pytest.approx(495, rel=1e-6)


def test_whole_cycles_cancel_the_load_capacitors():
    time, current = waveform(start_up(0.4e-3, 0.4e-3, -1.0, 100e-6), 120e-6)
    supply = -(20e-6 + load_current(time, 300e-6))
    figures, _ = supply_figures(time, current, supply, 0.4e-3, 100e-6)
    assert figures["knee_fall_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures["pair_ua"] == pytest.approx(20.0, rel=1e-3)


def test_droop_is_the_level_over_the_amplitude_where_the_current_first_moves():
    # the current falls 5% at 20 us ln(16), where the envelope is 0.32 mA
    time, current = waveform(start_up(0.4e-3, 0.4e-3, -1.0, 100e-6), 120e-6)
    step_at = 20e-6 * np.log(16)
    supply = -(500e-6 * (1 - 0.05 * (time > step_at))) - load_current(time, 300e-6)
    figures, left_out = supply_figures(time, current, supply, 0.4e-3, 100e-6)
    assert left_out == []
    # the first cycle past 2% ends within a cycle of the step, 0.2% of amplitude later
    assert figures["droop_pct"] == pytest.approx(100 * (0.4 / 0.32 - 1), abs=0.5)
    # the knee at 0.28 mA comes before the step
    assert figures["knee_fall_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures["pair_ua"] == pytest.approx(475, rel=1e-3)


def test_a_move_after_the_release_is_no_droop():
    time, current = waveform(start_up(0.4e-3, 0.4e-3, -1.0, 100e-6), 130e-6)
    supply = -(500e-6 - 400e-6 * (time > 101e-6))
    figures, left_out = supply_figures(time, current, supply, 0.4e-3, 100e-6)
    assert "droop_pct" not in figures
    assert any("never falls by 2%" in why for _, why in left_out)


def test_a_rise_of_the_current_is_a_negative_fall_and_no_droop():
    # the mirror gives 2% more as amp_src falls with amplitude
    time, current = waveform(start_up(0.4e-3, 0.4e-3, -1.0, 100e-6), 120e-6)
    supply = -(500e-6 * (1 + 0.03 * (time > KNEE_AT - 5e-6)))
    figures, left_out = supply_figures(time, current, supply, 0.4e-3, 100e-6)
    assert figures["knee_fall_pct"] == pytest.approx(-3.0, abs=0.01)
    assert "droop_pct" not in figures
    assert any("never falls by 2%" in why for _, why in left_out)


def test_knee_before_the_early_window_ends_is_left_out():
    # growth at 1 us a decade of e passes 70% at 2.6 us, inside the early window
    time, current = waveform(start_up(0.4e-3, 0.4e-3, -1.0, 30e-6, tau=1e-6), 60e-6)
    figures, left_out = supply_figures(time, current, np.full_like(time, -1e-4), 0.4e-3, 30e-6)
    assert "knee_fall_pct" not in figures
    assert any("before the early window ends" in why for _, why in left_out)


def test_knee_never_reached_is_left_out():
    time, current = waveform(lambda time: 0.02e-3 + 0 * time, 40e-6)
    figures, left_out = supply_figures(time, current, np.full_like(time, -1e-4), 0.4e-3, 30e-6)
    assert "knee_fall_pct" not in figures
    assert any("never reaches" in why for _, why in left_out)


def test_no_early_current_fails():
    time, current = waveform(start_up(0.4e-3, 0.4e-3, -1.0, 100e-6), 120e-6)
    with pytest.raises(BenchError, match="no amplifier current"):
        supply_figures(time, current, np.zeros_like(time), 0.4e-3, 100e-6)


def test_floor_current_is_the_mean_of_the_last_10_us():
    time = np.linspace(0, 20e-6, 401)
    floor, spread = floor_current(time, -(9.5e-6 + 2e-6 * (time < 5e-6)))
    assert floor == pytest.approx(9.5e-6)
    assert spread == pytest.approx(0.0)
    floor, spread = floor_current(time, -(9.5e-6 + 1e-6 * (time > 15e-6)))
    assert floor == pytest.approx(10e-6, rel=1e-2)
    assert spread == pytest.approx(0.05, abs=2e-3)


def test_short_floor_run_fails():
    time = np.linspace(0, 5e-6, 101)
    with pytest.raises(BenchError):
        floor_current(time, np.full_like(time, 9.5e-6))


# the whole script

def step_supply(time, step_at):
    """500 uA falling to 20 uA at step_at, with the load capacitors' current on top."""
    return -np.where(time > step_at, 20e-6, 500e-6) - load_current(time, 300e-6)


def write_run(folder, envelope, stop, release_us, step_at=None, floor=-9.5e-6):
    time, current = waveform(envelope, stop)
    supply = step_supply(time, step_at if step_at is not None else stop)
    np.savetxt(folder / "amp_loop_current.txt", np.column_stack([time, current, time, supply]))
    floor_time = np.linspace(0, 20e-6, 201)
    floor_supply = np.full_like(floor_time, floor) if np.isscalar(floor) else floor(floor_time)
    np.savetxt(folder / "amp_loop_floor.txt", np.column_stack([floor_time, floor_supply]))
    (folder / "run.log").write_text(f"boost_release_us = {release_us}\n")
    return time, current, supply


def printed(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def test_main_prints_every_figure_of_a_settled_run(tmp_path, capsys):
    # 0.4 mA with boost, 0.38 mA after the release at 50 us; the current falls where the envelope is 0.32 mA
    envelope = start_up(0.38e-3, 0.4e-3, -1.0, 50e-6, tau=5e-6)
    step_at = 5e-6 * np.log(16)
    time, current, supply = write_run(tmp_path, envelope, 90e-6, 50, step_at)
    assert main([str(tmp_path)]) == 0
    output = capsys.readouterr()
    figures = printed(output.out)
    assert output.err == ""
    assert list(figures) == ["steady_ma", "boost_ma", "overshoot_pct", "loop_overshoot_pct",
                             "settle_release_us", "pair_ua", "knee_fall_pct", "droop_pct",
                             "floor_ua", "pair_over_floor"]
    assert figures["steady_ma"] == pytest.approx(0.38, rel=2e-3)
    assert figures["boost_ma"] == pytest.approx(0.4, rel=2e-3)
    assert figures["overshoot_pct"] == pytest.approx(100 * (0.4 / 0.38 - 1), abs=0.3)
    assert figures["loop_overshoot_pct"] == pytest.approx(0.0, abs=0.3)
    # the fall enters the band 5 us ln(20/19) after the release
    assert figures["settle_release_us"] == pytest.approx(5 * np.log(20 / 19), abs=0.1)
    assert figures["pair_ua"] == pytest.approx(20.0, rel=1e-3)
    assert figures["knee_fall_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures["droop_pct"] == pytest.approx(100 * (0.38 / 0.32 - 1), abs=2.0)
    assert figures["floor_ua"] == pytest.approx(9.5)
    assert figures["pair_over_floor"] == pytest.approx(20 / 9.5, rel=1e-3)

    direct, _ = loop_figures(time, current, 50e-6)
    more, _ = supply_figures(time, current, supply, 0.38e-3 * figures["steady_ma"] / 0.38, 50e-6)
    direct.update(more)
    for name, value in direct.items():
        assert figures[name] == pytest.approx(value, rel=1e-5, abs=1e-9)


def test_main_prints_the_level_and_floor_for_a_run_that_never_settles(tmp_path, capsys):
    write_run(tmp_path, lambda time: 0.02e-3 * np.exp(time / 30e-6), 160e-6, 100)
    assert main([str(tmp_path)]) == 0
    output = capsys.readouterr()
    figures = printed(output.out)
    assert list(figures) == ["steady_ma", "floor_ua"]
    assert figures["steady_ma"] == pytest.approx(0.02 * np.exp(5), rel=3e-3)
    for name in ("boost_ma", "loop_overshoot_pct", "settle_release_us", "pair_ua", "knee_fall_pct", "droop_pct"):
        assert name in output.err
    assert "before the boost release" in output.err


def test_main_leaves_out_the_knee_alone_when_it_comes_before_the_early_window(tmp_path, capsys):
    write_run(tmp_path, start_up(0.4e-3, 0.4e-3, -1.0, 30e-6, tau=1e-6), 60e-6, 30, step_at=10e-6)
    assert main([str(tmp_path)]) == 0
    output = capsys.readouterr()
    assert "knee_fall_pct" not in printed(output.out)
    assert "droop_pct" in printed(output.out)
    assert "knee_fall_pct left out" in output.err


def test_main_leaves_out_a_floor_that_still_moves(tmp_path, capsys):
    write_run(tmp_path, start_up(0.38e-3, 0.4e-3, -1.0, 50e-6, tau=5e-6), 90e-6, 50,
              floor=lambda time: -(9.5e-6 + 1e-6 * (time > 15e-6)))
    assert main([str(tmp_path)]) == 0
    output = capsys.readouterr()
    figures = printed(output.out)
    assert "floor_ua" not in figures and "pair_over_floor" not in figures
    assert "pair_ua" in figures
    assert "floor run still moves" in output.err


def test_main_fails_without_the_waveform(tmp_path, capsys):
    write_run(tmp_path, lambda time: 0.4e-3 + 0 * time, 60e-6, 30)
    (tmp_path / "amp_loop_current.txt").unlink()
    assert main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_main_fails_without_the_floor_run(tmp_path, capsys):
    write_run(tmp_path, start_up(0.38e-3, 0.4e-3, -1.0, 50e-6, tau=5e-6), 90e-6, 50)
    (tmp_path / "amp_loop_floor.txt").unlink()
    assert main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_main_fails_without_the_release(tmp_path, capsys):
    write_run(tmp_path, lambda time: 0.4e-3 + 0 * time, 60e-6, 30)
    (tmp_path / "run.log").write_text("no release printed\n")
    assert main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("name, line", [("amp_loop_current.txt", 1000), ("amp_loop_floor.txt", 100)])
def test_main_fails_on_a_garbled_record(tmp_path, capsys, name, line):
    write_run(tmp_path, lambda time: 0.4e-3 + 0 * time, 60e-6, 30)
    path = tmp_path / name
    lines = path.read_text().splitlines()
    lines[line] = lines[line].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_main_fails_on_a_floor_record_of_the_wrong_shape(tmp_path, capsys):
    write_run(tmp_path, lambda time: 0.4e-3 + 0 * time, 60e-6, 30)
    path = tmp_path / "amp_loop_floor.txt"
    path.write_text("0 1e-5 0 1e-5\n1e-6 1e-5 1e-6 1e-5\n2e-6 1e-5 2e-6 1e-5\n")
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
