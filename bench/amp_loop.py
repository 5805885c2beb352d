#!/usr/bin/env python3
"""Envelope and supply figures of the amplitude loop run and of its floor run."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.spice import BenchError, crossings, print_figures, read_numbers, read_wrdata, running_integral  # noqa: E402

# The level is the median cycle amplitude over the LEVEL_WINDOW that ends at the boost release
# (boost_ma) or at the end of the run (steady_ma). A level counts only if every cycle in its
# window is within FLAT of the median.
LEVEL_WINDOW = 20e-6
FLAT = 0.01
BAND = 0.05
# The amplifier's early current is read over REST_WINDOW, and its current at the knee over the
# KNEE_WINDOW that ends where the amplitude first reaches KNEE of the level.
REST_WINDOW = (2e-6, 6e-6)
KNEE = 0.7
KNEE_WINDOW = 1e-6
# droop is counted from the amplitude at which the amplifier's current has first fallen by MOVED
MOVED = 0.02
# the floor is the mean over the last FLOOR_WINDOW of the floor run
FLOOR_WINDOW = 10e-6


def cycle_edges(time, current):
    """Rising zero crossings of the arm current, at least three of them."""
    edges = crossings(time, current, 0.0)
    if len(edges) < 3:
        raise BenchError("amp_loop: fewer than two whole cycles")
    return edges


def cycle_amplitudes(time, current):
    """Amplitude of each whole cycle between rising zero crossings, at the cycle's end time."""
    edges = cycle_edges(time, current)
    index = np.searchsorted(time, edges)
    ends, amplitudes = [], []
    for start, stop, end_time in zip(index[:-1], index[1:], edges[1:]):
        piece = current[start:stop]
        if piece.size < 4:
            raise BenchError("amp_loop: a cycle has fewer than four samples")
        ends.append(end_time)
        amplitudes.append((piece.max() - piece.min()) / 2)
    return np.array(ends), np.array(amplitudes)


def cycle_means(time, value, edges):
    """Mean of value over each whole cycle between consecutive edges."""
    integral = np.interp(edges, time, running_integral(time, value))
    return np.diff(integral) / np.diff(edges)


def span_mean(time, value, edges, start, stop):
    """Mean of value over the whole cycles that lie between start and stop.

    Whole cycles cancel the load capacitors' current, which at the level is many times the
    amplifier's own."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 2:
        raise BenchError(f"amp_loop: no whole cycle between {1e6 * start:.1f} and {1e6 * stop:.1f} us")
    integral = np.interp(inside[[0, -1]], time, running_integral(time, value))
    return float(integral[1] - integral[0]) / (inside[-1] - inside[0])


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


def loop_figures(time, current, release):
    """Envelope figures of one run whose boost falls at release (s), and the reasons for any left out.

    steady_ma is always given. Each other figure needs the level windows it is held against to be
    flat, and the reasons come as (names, why) pairs."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    ends, amplitudes = cycle_amplitudes(time, current)
    if not ends[0] + LEVEL_WINDOW < release < ends[-1] - LEVEL_WINDOW:
        raise BenchError("amp_loop: the boost release must leave a level window on either side")
    level = window_level(ends, amplitudes, ends[-1])
    figures = {"steady_ma": 1e3 * level}
    left_out = []

    # level windows
    moved_boost = window_spread(ends, amplitudes, release)
    moved_steady = window_spread(ends, amplitudes, ends[-1])
    boost_flat, steady_flat = moved_boost <= FLAT, moved_steady <= FLAT
    if boost_flat:
        boost = window_level(ends, amplitudes, release)
        figures["boost_ma"] = 1e3 * boost
    else:
        left_out.append((["boost_ma"], f"the amplitude still moves by {moved_boost:.1%} before the boost release"))
    if not steady_flat:
        left_out.append((["settle_release_us"], f"the amplitude still moves by {moved_steady:.1%} at the end of the run"))

    # After the release the loop's own overshoot is counted from the first cycle at or below the
    # level, so that the fall from a boost level above it is not read as overshoot.
    if boost_flat and steady_flat:
        before = amplitudes[ends <= release]
        after = amplitudes[ends > release]
        after = after[np.argmax(after <= level):]
        figures["overshoot_pct"] = 100 * (amplitudes.max() / level - 1)
        figures["loop_overshoot_pct"] = 100 * (max(before.max() / boost, after.max() / level) - 1)
    else:
        left_out.append((["overshoot_pct", "loop_overshoot_pct"], "a level window is not flat"))

    # settling after the release
    if steady_flat:
        outside = np.nonzero((ends > release) & (np.abs(amplitudes / level - 1) > BAND))[0]
        figures["settle_release_us"] = 1e6 * (ends[outside[-1]] - release) if outside.size else 0.0
    return figures, left_out


def supply_figures(time, current, supply, level, release):
    """Amplifier current figures of the start-up run, at a steady level (A) already found flat.

    pair_ua is the mean over the last level window. knee_fall_pct is the fall from the early
    current to the current at the knee, in percent of the early current; it is negative when the
    current rises, which the mirror's output resistance does as amp_src falls with amplitude, and
    the regulator never does. droop_pct is the steady level over the amplitude of the first
    cycle before the release whose mean current has fallen by MOVED, less one."""
    time, current, supply = (np.asarray(values, float) for values in (time, current, supply))
    edges = cycle_edges(time, current)
    ends, amplitudes = cycle_amplitudes(time, current)
    figures = {"pair_ua": 1e6 * abs(span_mean(time, supply, edges, time[-1] - LEVEL_WINDOW, time[-1]))}
    left_out = []

    rest = abs(span_mean(time, supply, edges, *REST_WINDOW))
    if rest <= 0:
        raise BenchError("amp_loop: no amplifier current early in the growth")

    # knee
    reached = np.nonzero(amplitudes >= KNEE * level)[0]
    if reached.size == 0:
        left_out.append((["knee_fall_pct"], f"the amplitude never reaches {KNEE:.0%} of the level"))
    elif ends[reached[0]] - KNEE_WINDOW < REST_WINDOW[1]:
        left_out.append((["knee_fall_pct"], "the knee comes before the early window ends"))
    else:
        knee = ends[reached[0]]
        near = abs(span_mean(time, supply, edges, knee - KNEE_WINDOW, knee))
        figures["knee_fall_pct"] = 100 * (rest - near) / rest

    # droop
    means = np.abs(cycle_means(time, supply, edges))
    growth = (edges[:-1] >= REST_WINDOW[1]) & (ends <= release)
    moved = np.nonzero(growth & (1 - means / rest >= MOVED))[0]
    if moved.size == 0:
        left_out.append((["droop_pct"], f"the amplifier current never falls by {MOVED:.0%} before the boost release"))
    else:
        figures["droop_pct"] = 100 * (level / amplitudes[moved[0]] - 1)
    return figures, left_out


def floor_current(time, supply):
    """Mean amplifier current (A) over the last FLOOR_WINDOW of the floor run, and its spread."""
    time, supply = np.asarray(time, float), np.asarray(supply, float)
    if time[-1] - time[0] < FLOOR_WINDOW:
        raise BenchError("amp_loop: the floor run is shorter than its window")
    inside = time >= time[-1] - FLOOR_WINDOW
    piece_time, piece = time[inside], supply[inside]
    if piece.size < 3:
        raise BenchError("amp_loop: the floor run has too few points in its window")
    mean = float(running_integral(piece_time, piece)[-1] / (piece_time[-1] - piece_time[0]))
    if mean == 0:
        raise BenchError("amp_loop: no amplifier current in the floor run")
    return abs(mean), float(np.max(np.abs(piece / mean - 1)))


def release_time(log_text):
    """Boost release that the deck printed as boost_release_us."""
    return read_numbers(log_text, ("boost_release_us",))["boost_release_us"] * 1e-6


def main(arguments):
    folder = Path(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", "."))
    try:
        release = release_time((folder / "run.log").read_text())
        time, (current, supply) = read_wrdata(folder / "amp_loop_current.txt", 2)
        floor_time, (floor_supply,) = read_wrdata(folder / "amp_loop_floor.txt", 1)
        figures, left_out = loop_figures(time, current, release)
        # settle_release_us is given exactly when the steady level is flat
        if "settle_release_us" in figures:
            more, more_left_out = supply_figures(time, current, supply, 1e-3 * figures["steady_ma"], release)
            figures.update(more)
            left_out += more_left_out
        else:
            left_out.append((["pair_ua", "pair_over_floor", "knee_fall_pct", "droop_pct"],
                             "there is no steady level"))
        floor, spread = floor_current(floor_time, floor_supply)
    except (BenchError, OSError) as error:
        print(f"amp_loop: {error}", file=sys.stderr)
        return 1

    # The floor run is DC, so a spread means it has not settled.
    if spread > FLAT:
        left_out.append((["floor_ua", "pair_over_floor"], f"the floor run still moves by {spread:.1%}"))
    else:
        figures["floor_ua"] = 1e6 * floor
        if "pair_ua" in figures:
            figures["pair_over_floor"] = figures["pair_ua"] / figures["floor_ua"]

    # A left-out figure fails its rows as missing, while the steady_amplitude rows still judge the run.
    for names, why in left_out:
        print(f"amp_loop: {' and '.join(names)} left out because {why}", file=sys.stderr)
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
