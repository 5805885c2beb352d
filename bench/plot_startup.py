#!/usr/bin/env python3
"""Whole start-up on transistors against the model's curve, from a run of bench/startup.py --full."""

import sys
from pathlib import Path

import numpy as np

TRANSISTORS = "startup_transistors.txt"
MODEL = "startup_model.txt"


class PlotError(Exception):
    pass


def load_curve(path):
    """Time (us) and current (uA) columns of one of the bench's savetxt files."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing; run bench/startup.py --full (make transistor_startup) first")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path}: not a numeric table ({error})") from None
    if table.shape[0] < 2 or table.shape[1] != 2:
        raise PlotError(f"{path}: expected two columns and two or more rows, found {table.shape}")
    time, current = table[:, 0], table[:, 1]
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise PlotError(f"{path}: holds a value that is not finite")
    # The model repeats the chirp's last time where growth takes over, so equal times are allowed.
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise PlotError(f"{path}: time does not increase")
    if np.any(current < 0):
        raise PlotError(f"{path}: negative current amplitude")
    return time, current


def load_run(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such run folder")
    return load_curve(folder / TRANSISTORS), load_curve(folder / MODEL)


def plot(transistors, model, out, source):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.ticker import FuncFormatter

    figure, axis = plt.subplots(figsize=(7.0, 4.3))
    for (time, current), style, label in ((transistors, "-", "whole circuit, time from rst_n"),
                                          (model, "--", "model, time from en")):
        keep = current > 0
        axis.plot(time[keep], current[keep], style, linewidth=1.1, label=label)

    axis.set_yscale("log")
    axis.yaxis.set_major_formatter(FuncFormatter(lambda value, position: f"{value:g}"))
    axis.set_xlim(0, max(transistors[0][-1], model[0][-1]))
    axis.set_xlabel("time (us)")
    axis.set_ylabel("motional current amplitude (uA)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8, loc="lower right")
    axis.set_title("Whole start-up on transistors against the model", fontsize=11)
    figure.text(0.01, 0.01, "Whole circuit: peak per 24 MHz period, extracted chirp core, schematic amplifier, boost held. "
                            f"Model: block simulations at the same corner.\nRun folder: {source}", fontsize=7,
                color="dimgray", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(out, dpi=100)
    plt.close(figure)


def main(argv):
    if len(argv) != 3:
        print("usage: plot_startup.py RUN_FOLDER OUT_PNG", file=sys.stderr)
        return 2
    try:
        transistors, model = load_run(argv[1])
        plot(transistors, model, argv[2], argv[1])
    except (PlotError, OSError) as error:
        print(f"plot_startup: {error}", file=sys.stderr)
        return 1
    print(f"wrote {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
