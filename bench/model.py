#!/usr/bin/env python3
"""Start-up with and without injection at one corner, from that corner's block simulations.

As a signoff bench it runs the block simulations and prints the figures. Given recorded
block files (blocks.json of earlier runs) it sweeps the cycles setting or runs the restart case."""

import argparse
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from model import startup  # noqa: E402
from model.blocks import Blocks, measure_in_run  # noqa: E402
from model.spice import BenchError, corner, print_figures  # noqa: E402

# restart case
RESTART_CURRENT = 2e-6
RESTART_PHASES = 16


def corner_startup(blocks, crystal, cycles, boost_time):
    """Figures of one corner at one cycles setting, with boost dropped at boost_time."""
    source, boost, steady, floor = startup.from_blocks(blocks, crystal)
    settings = (blocks.ring_hz, source, crystal, boost, steady, cycles)
    swept, run = startup.injected(*settings, boost_time, floor=floor)
    _, held = startup.injected(*settings, math.inf, floor=floor)
    plain = startup.without_injection(blocks.noise_boost, crystal, boost, steady, blocks.temp)
    # Compression is the growth's time above its small-signal time: from the chirp's end (from
    # the noise floor for noinj_) to 90%, less what the small-signal Rn at boost takes for that ratio.
    return {
        "startup_us": run.time * 1e6,
        "noinj_us": plain.time * 1e6,
        "speedup": plain.time / run.time,
        "chirp_us": (swept.end - swept.start) * 1e6,
        "injected_ua": swept.current * 1e6,
        "growth_us": run.growth * 1e6,
        "compression_us": run.compression * 1e6,
        "held_us": held.time * 1e6,
        "steady_ma": run.steady * 1e3,
        "noise_floor_na": plain.start_amplitude * 1e9,
        "noinj_growth_us": plain.growth * 1e6,
        "noinj_compression_us": plain.compression * 1e6,
    }


def bench():
    run = corner()
    blocks = measure_in_run(Path(os.environ["SIGNOFF_DIR"]).resolve())
    figures = corner_startup(blocks, startup.Crystal.from_deck(), startup.RECOMMENDED_CYCLES, startup.BOOST_TIME)
    print(f"corner {run['name']}, cycles {startup.RECOMMENDED_CYCLES}, boost released at {startup.BOOST_TIME * 1e6:.0f} us")
    print_figures(figures, 5)


def sweep_cycles(paths):
    """Start-up at every cycles setting, boost held and boost released at the datasheet's time."""
    crystal = startup.Crystal.from_deck()
    print("| Corner | cycles | N | Chirp (us) | Injected (uA) | Start-up, boost held (us) | Start-up (us) | Without injection (us) | Speedup |")
    print("|---|---|---|---|---|---|---|---|---|")
    for path in paths:
        blocks = Blocks.from_json(path)
        for cycles in range(8):
            figures = corner_startup(blocks, crystal, cycles, startup.BOOST_TIME)
            print(f"| {blocks.corner} | {cycles} | {startup.dwell_cycles(cycles)} | {figures['chirp_us']:.1f} | "
                  f"{figures['injected_ua']:.1f} | {figures['held_us']:.1f} | {figures['startup_us']:.1f} | "
                  f"{figures['noinj_us']:.1f} | {figures['speedup']:.2f} |")


def restart(paths):
    """Start-up with the crystal still ringing at RESTART_CURRENT when the chirp starts, at every phase."""
    crystal = startup.Crystal.from_deck()
    print("| Corner | From rest (us) | Restart, best phase (us) | Restart, worst phase (us) | Injected at worst phase (uA) |")
    print("|---|---|---|---|---|")
    for path in paths:
        blocks = Blocks.from_json(path)
        source, boost, steady, floor = startup.from_blocks(blocks, crystal)
        settings = (blocks.ring_hz, source, crystal, boost, steady, startup.RECOMMENDED_CYCLES, startup.BOOST_TIME)
        _, rest = startup.injected(*settings, floor=floor)
        runs = []
        for phase in np.arange(RESTART_PHASES) * 2 * math.pi / RESTART_PHASES:
            swept, run = startup.injected(*settings, floor=floor, envelope=RESTART_CURRENT * np.exp(1j * phase))
            runs.append((run.time, swept.current))
        best, worst = min(runs), max(runs)
        print(f"| {blocks.corner} | {rest.time * 1e6:.1f} | {best[0] * 1e6:.1f} | {worst[0] * 1e6:.1f} | {worst[1] * 1e6:.1f} |")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cycles", nargs="+", metavar="BLOCKS_JSON", help="sweep the cycles setting")
    parser.add_argument("--restart", nargs="+", metavar="BLOCKS_JSON", help="restart from a ringing crystal")
    arguments = parser.parse_args()
    try:
        if arguments.cycles:
            sweep_cycles(arguments.cycles)
        elif arguments.restart:
            restart(arguments.restart)
        else:
            bench()
    except BenchError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
