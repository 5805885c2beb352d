#!/usr/bin/env python3
"""Whole circuit on transistors at one corner, and the start-up model's short chirp beside it.

With --full it runs the whole start-up instead, from power-up to past 90% of the steady
amplitude with boost held, and writes the transistors' envelope beside the model's curve
(outside CI)."""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from model import startup  # noqa: E402
from model.blocks import measure_chirp, measure_in_run  # noqa: E402
from model.spice import CRYSTAL, BenchError, corner, kit_cells, ngspice, read_numbers  # noqa: E402

DECK = ROOT / "bench" / "system.sp"
TOP = ROOT / "design" / "naichirp.spice"
CONTROL = ROOT / "design" / "chirp_ctrl.spice"
STATE_MACHINE = ROOT / "build" / "rtl" / "chirp_fsm.vvp"

KIT_CELLS = ("sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__and2_1")
FIGURES = ("chirp_us", "crystal_ua", "crystal_5us_ua", "growth_5us_pct", "vddc_chirp_ua", "core_off_ua")
# whole start-up: one maximum step for the whole run, which the 24 MHz growth sets once the ring stops
FULL_STEP = 200e-12
FULL_STOP = 160e-6
RESET_RELEASE = 1e-6

INCLUDE = re.compile(r"(?im)^\.include\s.*$\n?")
END = re.compile(r"(?im)^\.end\s*$")


def top_level():
    """The top level and the state machine's wrapper, without the leaf cells that the run's netlist holds."""
    if not STATE_MACHINE.is_file():
        raise BenchError(f"{STATE_MACHINE} is missing; run make rtl")
    control = CONTROL.read_text()
    if "$ROOT/build/rtl/chirp_fsm.vvp" not in control:
        raise BenchError(f"{CONTROL}: the state machine's path is not where the bench expects it")
    control = control.replace("$ROOT/build/rtl/chirp_fsm.vvp", str(STATE_MACHINE))
    return control + "\n" + INCLUDE.sub("", TOP.read_text())


def deck(run, folder, body):
    cells = kit_cells(KIT_CELLS, folder)
    return "\n".join([
        "* naichirp whole circuit",
        f'.include "{run["header"]}"',
        f".param vdd={run['vdd']}",
        f".temp {run['temp']}",
        f".option temp={run['temp']}",
        f'.include "{run["netlist"]}"',
        f'.include "{cells}"',
        f'.include "{CRYSTAL}"',
        top_level(),
        END.sub("", INCLUDE.sub("", body)),
    ])


def whole_circuit(folder, run):
    """The system deck with the run's netlists in place of its own includes; its printed figures."""
    body = DECK.read_text().split("\n", 1)[1]
    log = ngspice(deck(run, folder, body), "system", folder, run["temp"], outputs=("system_waves.txt",))
    return read_numbers(log, FIGURES)


def full_startup(folder, run):
    """The system deck's circuit from power-up to FULL_STOP with boost held; the envelope from rst_n."""
    circuit = DECK.read_text().split("\n", 1)[1].split(".control", 1)[0]
    control = f"""
.control
save l.xq.lm#branch
set xtrtol=3
tran 1n {FULL_STOP:.9g} 0 {FULL_STEP:.3g}
wrdata startup_waves.txt l.xq.lm#branch
.endc
"""
    ngspice(deck(run, folder, circuit + control), "startup", folder, run["temp"], outputs=("startup_waves.txt",))
    data = np.loadtxt(folder / "startup_waves.txt", ndmin=2)
    return envelope(data[:, 0] - RESET_RELEASE, data[:, 1])


def envelope(time, current, frequency=24e6):
    """Largest |current| in each whole period, at the period's middle."""
    edges = np.arange(max(time[0], 0.0), time[-1], 1 / frequency)
    index = np.searchsorted(time, edges)
    peaks = np.array([np.max(np.abs(current[low:high])) if high > low else np.nan
                      for low, high in zip(index[:-1], index[1:])])
    middle = (edges[:-1] + edges[1:]) / 2
    keep = np.isfinite(peaks)
    return middle[keep], peaks[keep]


def compare_full(folder, run):
    """Whole start-up on transistors at N = 4 against the model's curve from the same corner's blocks."""
    times, peaks = full_startup(folder, run)
    blocks = measure_in_run(folder)
    crystal = startup.Crystal.from_deck()
    source, boost, steady, floor = startup.from_blocks(blocks, crystal)
    _, model = startup.injected(blocks.ring_hz, source, crystal, boost, steady, startup.SHORT_CYCLES,
                                startup.BOOST_TIME, floor=floor)
    level = startup.STEADY_SHARE * model.steady
    transistors = startup.settle_time(times, peaks, level)
    np.savetxt(folder / "startup_transistors.txt", np.column_stack([times * 1e6, peaks * 1e6]),
               header="time from rst_n (us), motional current peak (uA), whole circuit")
    np.savetxt(folder / "startup_model.txt", np.column_stack([model.times * 1e6, model.amplitudes * 1e6]),
               header="time from en (us), motional current amplitude (uA), model")
    print(f"steady_ma = {model.steady * 1e3:.5g}")
    print(f"transistors_startup_us = {transistors * 1e6:.5g}")
    print(f"model_startup_us = {model.time * 1e6:.5g}")
    print(f"startup_difference_pct = {(model.time / transistors - 1) * 100:.4g}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--full", action="store_true", help="the whole start-up against the model's curve")
    arguments = parser.parse_args()
    try:
        run = corner()
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        if arguments.full:
            compare_full(folder, run)
            return 0
        figures = whole_circuit(folder, run)
        for name in FIGURES:
            print(f"{name} = {figures[name]:.6g}", flush=True)

        ring_hz, source = measure_chirp(folder / "blocks")
        crystal = startup.Crystal.from_deck()
        swept = startup.chirp_from_en(ring_hz, startup.SHORT_CYCLES, source, crystal)
        model_ua = swept.current * 1e6
        print(f"model_crystal_ua = {model_ua:.6g}")
        print(f"model_chirp_us = {(swept.end - swept.start) * 1e6:.6g}")
        print(f"agreement_pct = {abs(model_ua / figures['crystal_ua'] - 1) * 100:.4g}")
    except BenchError as error:
        print(f"system: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
