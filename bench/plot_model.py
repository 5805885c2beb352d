#!/usr/bin/env python3
"""Datasheet plots of the start-up model from the block runs of each corner."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from model import startup  # noqa: E402
from model.blocks import Blocks  # noqa: E402
from model.spice import BenchError  # noqa: E402

CORNERS = ("typical", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
COLOURS = {"typical": "black", "slow_cold": "tab:blue", "slow_hot": "tab:purple",
           "fast_cold": "tab:green", "fast_hot": "tab:red"}
SPARE_COLOURS = ("tab:orange", "tab:brown", "tab:olive", "tab:cyan", "tab:pink", "tab:gray")

CRYSTAL_MHZ = 24.0
SIZE = (7.0, 4.3)
DPI = 100
NOTE_SIZE = 7

FILES = ("startup_corners.png", "ring_codes.png", "rn_amplitude.png")


def load(paths):
    """Blocks of each file, typical first and then the corners in their usual order."""
    corners = {}
    for path in paths:
        blocks = Blocks.from_json(path)
        if blocks.corner in corners:
            raise BenchError(f"{path}: corner {blocks.corner} is given twice")
        corners[blocks.corner] = blocks

    def rank(name):
        return (CORNERS.index(name), "") if name in CORNERS else (len(CORNERS), name)

    return [corners[name] for name in sorted(corners, key=rank)]


def colours(corners):
    spare = iter(SPARE_COLOURS * len(corners))
    return {blocks.corner: COLOURS.get(blocks.corner) or next(spare) for blocks in corners}


def startup_runs(blocks, crystal):
    """Start-up with injection at the datasheet's setting, and from noise with boost held."""
    source, boost, steady, floor = startup.from_blocks(blocks, crystal)
    _, injected = startup.injected(blocks.ring_hz, source, crystal, boost, steady, startup.RECOMMENDED_CYCLES,
                                   startup.BOOST_TIME, floor=floor)
    plain = startup.without_injection(blocks.noise_boost, crystal, boost, steady, blocks.temp)
    return injected, plain


def positive(times, amplitudes):
    """Points that a log axis can show (the run starts from rest at en)."""
    keep = amplitudes > 0
    return times[keep] * 1e6, amplitudes[keep] * 1e6


def plain_labels(axis):
    from matplotlib.ticker import FuncFormatter

    axis.set_major_formatter(FuncFormatter(lambda value, position: f"{value:g}"))


def finish(figure, axis, title, note, out, plt):
    """Title, source footnote, and the file written."""
    axis.set_title(title, fontsize=11)
    figure.text(0.01, 0.01, note, fontsize=NOTE_SIZE, color="dimgray", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def plot_startup(corners, crystal, out, plt):
    from matplotlib.lines import Line2D

    colour = colours(corners)
    figure, axis = plt.subplots(figsize=SIZE)
    longest = 0.0
    typical_level = None
    for blocks in corners:
        injected, plain = startup_runs(blocks, crystal)
        level = startup.STEADY_SHARE * injected.steady * 1e6
        for run, style in ((injected, "-"), (plain, "--")):
            axis.plot(*positive(run.times, run.amplitudes), style, color=colour[blocks.corner], linewidth=1.1)
            axis.plot(run.time * 1e6, level, "o", color=colour[blocks.corner], markersize=4)
            longest = max(longest, run.times[-1] * 1e6)
        if blocks.corner == "typical":
            typical_level = level

    boost_us = startup.BOOST_TIME * 1e6
    axis.axvline(boost_us, color="gray", linestyle="-.", linewidth=0.8)
    axis.text(boost_us + 5, 2e-3, f"boost released, {boost_us:.0f} us", fontsize=8, color="dimgray")
    if typical_level is not None:
        axis.axhline(typical_level, color="gray", linestyle=":", linewidth=0.8)
        axis.text(5, typical_level * 1.3, "90% of steady amplitude, typical", fontsize=8, color="dimgray")

    axis.set_yscale("log")
    axis.set_xlim(0, longest)
    axis.set_ylim(1e-3, 5e3)
    plain_labels(axis.yaxis)
    axis.set_xlabel("time from en rising (us)")
    axis.set_ylabel("motional current amplitude (uA)")
    axis.grid(True, which="major", linewidth=0.3)
    handles = [Line2D([], [], color=colour[blocks.corner], label=blocks.corner) for blocks in corners]
    cycles = startup.RECOMMENDED_CYCLES
    handles += [Line2D([], [], color="dimgray", label=f"chirp, cycles = {cycles} (N = {startup.dwell_cycles(cycles)})"),
                Line2D([], [], color="dimgray", linestyle="--", label="from noise, boost held"),
                Line2D([], [], color="dimgray", marker="o", linestyle="", markersize=4, label="start-up time")]
    axis.legend(handles=handles, fontsize=7.5, loc="center right")
    finish(figure, axis, "Start-up with and without injection",
           "Start-up model (model/startup.py) from the block simulations at each corner: "
           "extracted chirp core, schematic amplifier and reference.", out, plt)


def plot_ring(corners, out, plt):
    colour = colours(corners)
    figure, axis = plt.subplots(figsize=SIZE)
    for blocks in corners:
        codes = np.arange(blocks.ring_hz.size)
        axis.plot(codes, blocks.ring_hz / 1e6, color=colour[blocks.corner], linewidth=1.2, label=blocks.corner)

    last = corners[0].ring_hz.size - 1
    for frequency, text, offset in ((CRYSTAL_MHZ, "crystal, 24 MHz", 0.7),
                                    (CRYSTAL_MHZ / 3, "8 MHz, third harmonic at 24 MHz", -2.3)):
        axis.axhline(frequency, color="gray", linestyle=":", linewidth=0.9)
        axis.text(last - 0.5, frequency + offset, text, fontsize=8, color="dimgray", ha="right")

    axis.set_xlim(0, last)
    axis.set_ylim(0, None)
    axis.set_xlabel("bank code")
    axis.set_ylabel("divided ring frequency (MHz)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8, loc="upper right")
    finish(figure, axis, "Chirp: divided ring frequency against bank code",
           "Ring sweep of the start-up model's block simulations at each corner, extracted chirp core.", out, plt)


def plot_rn(corners, crystal, out, plt):
    from matplotlib.lines import Line2D

    colour = colours(corners)
    figure, axis = plt.subplots(figsize=SIZE)
    for blocks in corners:
        for rn, style in ((blocks.rn_boost, "-"), (blocks.rn_steady, "--")):
            axis.plot(blocks.amplitudes * 1e3, rn, style, color=colour[blocks.corner], linewidth=1.1, marker=".",
                      markersize=3)

    axis.axhline(crystal.rm, color="gray", linestyle=":", linewidth=0.9)
    axis.text(corners[0].amplitudes[0] * 1e3 * 1.1, crystal.rm + 15, f"Rm = {crystal.rm:.0f} ohm", fontsize=8,
              color="dimgray")

    axis.set_xscale("log")
    plain_labels(axis.xaxis)
    axis.set_xlabel("motional current amplitude (mA)")
    axis.set_ylabel("large-signal Rn (ohm)")
    axis.grid(True, which="major", linewidth=0.3)
    handles = [Line2D([], [], color=colour[blocks.corner], label=blocks.corner) for blocks in corners]
    handles += [Line2D([], [], color="dimgray", linestyle="-", label="boost"),
                Line2D([], [], color="dimgray", linestyle="--", label="steady")]
    axis.legend(handles=handles, fontsize=7.5, loc="upper right")
    finish(figure, axis, "Amplifier's negative resistance against amplitude at 24 MHz",
           "Block simulations of the start-up model at each corner: schematic amplifier and reference, "
           "2 pF shunt across the arm.", out, plt)


def write_plots(paths, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corners = load(paths)
    crystal = startup.Crystal.from_deck()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    outputs = [folder / name for name in FILES]
    plot_startup(corners, crystal, outputs[0], plt)
    plot_ring(corners, outputs[1], plt)
    plot_rn(corners, crystal, outputs[2], plt)
    return outputs


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", required=True, help="folder for the plots")
    parser.add_argument("blocks", nargs="+", metavar="BLOCKS_JSON", help="blocks.json of one corner each")
    arguments = parser.parse_args(argv)
    try:
        outputs = write_plots(arguments.blocks, arguments.out)
    except (BenchError, OSError) as error:
        print(f"plot_model: {error}", file=sys.stderr)
        return 1
    for path in outputs:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
