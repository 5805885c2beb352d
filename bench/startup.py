#!/usr/bin/env python3
"""Start-up at one corner: the model from that corner's block runs, and the whole circuit to the chirp's end.

As a signoff bench it runs the block simulations one after another beside the whole circuit, then prints
the model's figures, the whole circuit's and their agreement. With --full it runs the whole
start-up on transistors instead (outside CI). Given recorded block files (blocks.json of earlier
runs) it sweeps the cycles setting or runs the restart case."""

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from model import startup  # noqa: E402
from model.blocks import Blocks, measure_in_run  # noqa: E402
from model.spice import CRYSTAL, BenchError, corner, kit_cells, ngspice, print_figures, read_numbers  # noqa: E402

DECK = ROOT / "bench" / "system.sp"
TOP = ROOT / "design" / "naichirp.spice"
CONTROL = ROOT / "design" / "chirp_ctrl.spice"
STATE_MACHINE = ROOT / "build" / "rtl" / "chirp_fsm.vvp"

KIT_CELLS = ("sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__and2_1")
CIRCUIT_FIGURES = ("circuit_chirp_us", "crystal_ua", "crystal_5us_ua", "growth_5us_pct", "vddc_chirp_ua",
                   "core_off_ua")
# whole start-up: one maximum step for the whole run, which the 24 MHz growth sets once the ring stops
FULL_STEP = 200e-12
FULL_STOP = 160e-6
RESET_RELEASE = 1e-6

# restart case
RESTART_CURRENT = 2e-6
RESTART_PHASES = 16

INCLUDE = re.compile(r"(?im)^\.include\s.*$\n?")
END = re.compile(r"(?im)^\.end\s*$")


# model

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


def short_chirp(blocks, crystal):
    """The model's crystal current and chirp length at the whole circuit's cycles setting."""
    source, _, _, _ = startup.from_blocks(blocks, crystal)
    swept = startup.chirp_from_en(blocks.ring_hz, startup.SHORT_CYCLES, source, crystal)
    return swept.current * 1e6, (swept.end - swept.start) * 1e6


# whole circuit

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
        ".option klu",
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
    return read_numbers(log, CIRCUIT_FIGURES)


def bench():
    run = corner()
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    with ThreadPoolExecutor(max_workers=1) as pool:
        circuit = pool.submit(whole_circuit, folder, run)
        blocks = measure_in_run(folder)
        crystal = startup.Crystal.from_deck()
        model = corner_startup(blocks, crystal, startup.RECOMMENDED_CYCLES, startup.BOOST_TIME)
        model_ua, model_chirp_us = short_chirp(blocks, crystal)
        figures = circuit.result()

    print(f"corner {run['name']}, cycles {startup.RECOMMENDED_CYCLES}, boost released at {startup.BOOST_TIME * 1e6:.0f} us")
    print_figures(model, 5)
    print_figures({"alc_tau_us": blocks.filter_tau * 1e6}, 5)
    print_figures({name: figures[name] for name in CIRCUIT_FIGURES})
    print_figures({
        "model_crystal_ua": model_ua,
        "model_chirp_us": model_chirp_us,
        "agreement_pct": abs(model_ua / figures["crystal_ua"] - 1) * 100,
    })


# whole start-up on transistors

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


def compare_full():
    """Whole start-up on transistors at N = 4 against the model's curve from the same corner's blocks."""
    run = corner()
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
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


# sweeps from recorded block runs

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
    choice = parser.add_mutually_exclusive_group()
    choice.add_argument("--full", action="store_true", help="the whole start-up on transistors against the model's curve")
    choice.add_argument("--cycles", nargs="+", metavar="BLOCKS_JSON", help="sweep the cycles setting")
    choice.add_argument("--restart", nargs="+", metavar="BLOCKS_JSON", help="restart from a ringing crystal")
    arguments = parser.parse_args()
    try:
        if arguments.full:
            compare_full()
        elif arguments.cycles:
            sweep_cycles(arguments.cycles)
        elif arguments.restart:
            restart(arguments.restart)
        else:
            bench()
    except BenchError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
