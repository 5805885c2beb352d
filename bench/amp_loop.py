#!/usr/bin/env python3
"""Envelope figures of the amplitude loop run: overshoot over the regulated level, the level, settling,
and the share of the amplifier's current that the regulator takes below its knee."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.spice import BenchError, crossings, print_figures, read_numbers, read_wrdata  # noqa: E402

# The level is the median cycle amplitude over the last LEVEL_WINDOW of the run. The run counts as
# settled only if every cycle in that window, and in the one before the boost release, is within
# FLAT of its median.
LEVEL_WINDOW = 20e-6
FLAT = 0.01
BAND = 0.05
# The regulator's rest current is read over REST_WINDOW, early in the growth, and its take at
# the knee over the KNEE_WINDOW that ends where the amplitude first reaches KNEE of the level.
REST_WINDOW = (2e-6, 6e-6)
KNEE = 0.7
KNEE_WINDOW = 1e-6


def cycle_amplitudes(time, current):
    """Amplitude of each whole cycle between rising zero crossings, at the cycle's end time."""
    edges = crossings(time, current, 0.0)
    if len(edges) < 3:
        raise BenchError("amp_loop: fewer than two whole cycles")
    index = np.searchsorted(time, edges)
    ends, amplitudes = [], []
    for start, stop, end_time in zip(index[:-1], index[1:], edges[1:]):
        piece = current[start:stop]
        if piece.size < 4:
            raise BenchError("amp_loop: a cycle has fewer than four samples")
        ends.append(end_time)
        amplitudes.append((piece.max() - piece.min()) / 2)
    return np.array(ends), np.array(amplitudes)


def loop_figures(time, current, release):
    """Figures of one run whose boost falls at release (s), and why any were left out (None if none).

    steady_ma is always given. overshoot_pct, settle_us and boost_ma need a level to hold the run
    against, so they are left out when the amplitude still moves at the boost release or at the end."""
    ends, amplitudes = cycle_amplitudes(np.asarray(time, float), np.asarray(current, float))
    if not ends[0] + LEVEL_WINDOW < release < ends[-1] - LEVEL_WINDOW:
        raise BenchError("amp_loop: the boost release must leave a level window on either side")
    level = window_level(ends, amplitudes, ends[-1])
    figures = {"steady_ma": 1e3 * level}

    for stop, where in ((release, "before the boost release"), (ends[-1], "at the end of the run")):
        moved = window_spread(ends, amplitudes, stop)
        if moved > FLAT:
            return figures, f"the amplitude still moves by {moved:.1%} {where}"

    outside = np.nonzero(np.abs(amplitudes / level - 1) > BAND)[0]
    settle = ends[outside[-1]] if outside.size else ends[0]
    figures.update({
        "overshoot_pct": 100 * (amplitudes.max() / level - 1),
        "settle_us": 1e6 * (settle - time[0]),
        "boost_ma": 1e3 * window_level(ends, amplitudes, release),
    })
    return figures, None


def knee_share(time, current, amp_supply, alc_supply, level):
    """Percent of the amplifier's rest current that the regulator's ground current has gained
    over its own rest value by the time the amplitude first reaches KNEE of level.

    The regulator's ground carries the shunt and its detector, so the gain is an upper bound on
    what the shunt takes from the amplifier."""
    time = np.asarray(time, float)
    ends, amplitudes = cycle_amplitudes(time, np.asarray(current, float))
    reached = np.nonzero(amplitudes >= KNEE * level)[0]
    if reached.size == 0:
        raise BenchError(f"amp_loop: the amplitude never reaches {KNEE:.0%} of the level")
    knee = ends[reached[0]]
    rest = (time >= REST_WINDOW[0]) & (time <= REST_WINDOW[1])
    near = (time > knee - KNEE_WINDOW) & (time <= knee)
    if knee - KNEE_WINDOW < REST_WINDOW[1] or not rest.any() or not near.any():
        raise BenchError("amp_loop: the knee comes before the rest window ends")
    amp_rest = abs(float(np.mean(np.asarray(amp_supply, float)[rest])))
    alc = np.abs(np.asarray(alc_supply, float))
    if amp_rest <= 0:
        raise BenchError("amp_loop: no amplifier current at rest")
    return 100 * (float(np.mean(alc[near])) - float(np.mean(alc[rest]))) / amp_rest


def window_amplitudes(ends, amplitudes, stop):
    """Cycle amplitudes of the level window that ends at stop."""
    window = amplitudes[(ends > stop - LEVEL_WINDOW) & (ends <= stop)]
    if window.size == 0:
        raise BenchError("amp_loop: no whole cycle in a level window")
    return window


def window_level(ends, amplitudes, stop):
    """Median cycle amplitude over the level window that ends at stop."""
    level = float(np.median(window_amplitudes(ends, amplitudes, stop)))
    if level <= 0:
        raise BenchError("amp_loop: no amplitude in a level window")
    return level


def window_spread(ends, amplitudes, stop):
    """Largest relative distance of a cycle in the level window that ends at stop from its median."""
    window = window_amplitudes(ends, amplitudes, stop)
    return float(np.max(np.abs(window / window_level(ends, amplitudes, stop) - 1)))


def release_time(log_text):
    """Boost release that the deck printed as boost_release_us."""
    return read_numbers(log_text, ("boost_release_us",))["boost_release_us"] * 1e-6


def main(arguments):
    folder = Path(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", "."))
    try:
        release = release_time((folder / "run.log").read_text())
        time, (current, amp_supply, alc_supply) = read_wrdata(folder / "amp_loop_current.txt", 3)
        figures, left_out = loop_figures(time, current, release)
    except (BenchError, OSError) as error:
        print(f"amp_loop: {error}", file=sys.stderr)
        return 1

    # A run that never settles exits 0 with its level alone. The rows on the left-out figures then
    # fail as missing, while the steady_amplitude rows still judge the run.
    if left_out:
        print(f"amp_loop: overshoot_pct, settle_us, boost_ma and knee_shunt_pct left out because {left_out}",
              file=sys.stderr)
    else:
        try:
            figures["knee_shunt_pct"] = knee_share(time, current, amp_supply, alc_supply,
                                                   figures["steady_ma"] * 1e-3)
        except BenchError as error:
            print(f"{error}, so knee_shunt_pct is left out", file=sys.stderr)
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
