"""Known answers for the amplitude loop's envelope figures."""

import numpy as np
import pytest

from bench.amp_loop import cycle_amplitudes, knee_share, loop_figures, release_time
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
    time, current = waveform(start_up(0.4e-3, 0.41e-3, 80e-6, 100e-6), 160e-6)
    figures = loop_figures(time, current, 100e-6)
    assert figures["steady_ma"] == pytest.approx(0.4, rel=2e-3)
    assert figures["overshoot_pct"] == pytest.approx(100 * (1.1 * 0.41 / 0.4 - 1), abs=0.3)
    assert figures["boost_ma"] == pytest.approx(0.41, rel=3e-3)
    # the bump is above 1.05 times the level while 0.041 exp(-x^2) > 0.01, x in units of 2 us
    assert figures["settle_us"] == pytest.approx(80 + 2 * np.sqrt(np.log(4.1)), abs=0.1)


@pytest.mark.parametrize("peak_at", [60e-6, 85e-6])
def test_overshoot_is_the_highest_cycle_wherever_it_falls(peak_at):
    time, current = waveform(start_up(0.4e-3, 0.4e-3, peak_at, 100e-6), 150e-6)
    figures = loop_figures(time, current, 100e-6)
    assert figures["overshoot_pct"] == pytest.approx(10.0, abs=0.3)
    # over the 5% band while 0.1 exp(-x^2) > 0.05
    assert figures["settle_us"] == pytest.approx(1e6 * peak_at + 2 * np.sqrt(np.log(2)), abs=0.1)


def test_boost_level_below_the_final_level_is_no_overshoot():
    time, current = waveform(start_up(0.44e-3, 0.4e-3, -1.0, 100e-6), 160e-6)
    figures = loop_figures(time, current, 100e-6)
    assert figures["overshoot_pct"] == pytest.approx(0.0, abs=0.3)
    assert figures["steady_ma"] == pytest.approx(0.44, rel=2e-3)


def test_amplitude_still_growing_gives_no_figure():
    time, current = waveform(lambda time: 0.02e-3 * np.exp(time / 30e-6), 160e-6)
    with pytest.raises(BenchError, match="still moves"):
        loop_figures(time, current, 100e-6)


def test_level_reached_only_after_the_release_gives_no_figure():
    envelope = start_up(0.4e-3, 0.4e-3, -1.0, 100e-6, tau=40e-6)
    time, current = waveform(envelope, 200e-6)
    with pytest.raises(BenchError, match="before the boost release"):
        loop_figures(time, current, 100e-6)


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
