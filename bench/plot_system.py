#!/usr/bin/env python3
"""Plot of the whole-circuit run: crystal current, bank code and done against time."""

import sys
from pathlib import Path

import numpy as np

COLUMNS = ("crystal_current", "code", "done")


def load_waves(path):
    """Read the system bench's wrdata file: (time, value) pairs, one pair for each of COLUMNS."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no waveform file; run the system bench first")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: not a numeric wrdata table ({error})") from None
    if table.shape[1] != 2 * len(COLUMNS) or table.shape[0] < 2:
        raise ValueError(f"{path}: expected {2 * len(COLUMNS)} columns and some rows, found {table.shape}")
    time = table[:, 0]
    if not np.all(np.diff(time) >= 0) or time[-1] <= time[0]:
        raise ValueError(f"{path}: time does not increase")
    for index in range(1, len(COLUMNS)):
        if not np.allclose(table[:, 2 * index], time):
            raise ValueError(f"{path}: column {COLUMNS[index]} is on another time axis")
    return {"time_us": time * 1e6, **{name: table[:, 2 * index + 1] for index, name in enumerate(COLUMNS)}}


def plot(waves, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (current, code, done) = plt.subplots(3, 1, sharex=True, figsize=(7, 5.5), height_ratios=(3, 2, 1))
    current.plot(waves["time_us"], waves["crystal_current"] * 1e6, linewidth=0.4)
    current.set_ylabel("motional current (uA)")
    code.step(waves["time_us"], waves["code"], where="post")
    code.set_ylabel("bank code")
    done.plot(waves["time_us"], waves["done"])
    done.set_ylabel("done (V)")
    done.set_xlabel("time (us)")
    for axis in (current, code, done):
        axis.grid(True, linewidth=0.3)
    figure.suptitle("naichirp whole circuit, typical corner, N = 4 (extracted core)")
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: plot_system.py WAVES.txt OUT.png")
    plot(load_waves(argv[1]), argv[2])
    print(f"wrote {argv[2]}")


if __name__ == "__main__":
    main(sys.argv)
