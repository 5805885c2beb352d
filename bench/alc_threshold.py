#!/usr/bin/env python3
"""Regulator threshold from the ramped arm current of alc_threshold.sp, nominal or with global threshold shifts."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.spice import (BenchError, bench_deck, corner, deck_head, ngspice, print_figures, read_numbers,  # noqa: E402
                         read_wrdata, running_integral)

DECK = ROOT / "bench" / "alc_threshold.sp"
RECORD = "alc_threshold.txt"
ARM_HZ = 24e6
REST_WINDOW = (4e-6, 5e-6)
MOVE = 0.02

# The kit's sigma of each flavour's global threshold, for the flavours of xo_bias and xo_alc
SIGMA = {
    "nfet_01v8": 0.006,
    "pfet_01v8": 0.009,
    "pfet_01v8_lvt": 0.023,
    "pfet_01v8_hvt": 0.009,
}
SIGMAS = 3
# A shifted run counts only if a lone diode of the flavour moves by at least this share of the shift
PROBE_SHARE = 0.5

# measurement

def integral_at(time, value, points):
    """Integral of the linearly interpolated value from the first sample to each point."""
    total = running_integral(time, value)
    index = np.clip(np.searchsorted(time, points, side="right") - 1, 0, len(time) - 2)
    between = points - time[index]
    slope = (value[index + 1] - value[index]) / (time[index + 1] - time[index])
    return total[index] + between * (value[index] + slope * between / 2)


def window_mean(time, value, start, stop):
    low, high = integral_at(time, value, np.array([start, stop]))
    return float(high - low) / (stop - start)


def threshold(time, supply, ramp, sense, period=1 / ARM_HZ):
    """Figures of one ramp run: rest current, the arm amplitude where the cycle mean of the supply
    current first falls MOVE below its rest value, and the sense amplitude over that cycle.

    ramp is the arm amplitude in mA, sense the differential v(g2) - v(g1)."""
    time, supply, ramp, sense = (np.asarray(array, dtype=float) for array in (time, supply, ramp, sense))
    if time.ndim != 1 or not time.shape == supply.shape == ramp.shape == sense.shape or time.size < 3:
        raise BenchError("alc_threshold: time, supply, ramp and sense must be equal 1-D arrays")
    if np.any(np.diff(time) <= 0) or not all(np.all(np.isfinite(array)) for array in (time, supply, ramp, sense)):
        raise BenchError("alc_threshold: samples are not finite or time does not increase")
    if time[0] > REST_WINDOW[0] or time[-1] < REST_WINDOW[1] + 2 * period:
        raise BenchError("alc_threshold: the record does not cover the rest window and the ramp after it")

    rest = window_mean(time, supply, *REST_WINDOW)
    if rest <= 0:
        raise BenchError("alc_threshold: no amplifier current at rest")

    # whole cycles from the start of the ramp
    starts = np.arange(REST_WINDOW[1], time[-1] - period, period)
    edges = integral_at(time, supply, np.append(starts, starts[-1] + period))
    means = np.diff(edges) / period
    middles = starts + period / 2
    level = (1 - MOVE) * rest
    below = np.nonzero(means <= level)[0]
    if below.size == 0:
        raise BenchError(f"alc_threshold: the amplifier current never falls {MOVE:.0%} below its rest value")
    index = below[0]
    if index == 0:
        crossing = middles[0]
    else:
        share = (means[index - 1] - level) / (means[index - 1] - means[index])
        crossing = middles[index - 1] + share * period

    cycle = (time >= crossing - period / 2) & (time <= crossing + period / 2)
    if np.count_nonzero(cycle) < 8:
        raise BenchError("alc_threshold: fewer than eight samples in the cycle at the threshold")
    return {
        "rest_ua": 1e6 * rest,
        "rise_pct": 100 * max(0.0, means[:index + 1].max() / rest - 1),
        "thr_ma": float(np.interp(crossing, time, ramp)),
        "sense_mv": 1e3 * (sense[cycle].max() - sense[cycle].min()) / 2,
    }


def read_record(path):
    """Time, supply current, ramp and sense of the deck's wrdata record."""
    time, (supply, ramp, sense) = read_wrdata(path, 3)
    return time, supply, ramp, sense


def ratios(nominal, shifted):
    """Each shifted threshold over the nominal one, and the largest deviation in percent."""
    if nominal <= 0:
        raise BenchError("alc_threshold: the nominal threshold is not positive")
    found = {name: value / nominal for name, value in shifted.items()}
    if not found:
        raise BenchError("alc_threshold: no shifted runs")
    return found, 100 * max(abs(ratio - 1) for ratio in found.values())


# global threshold runs

def cases():
    """(name, parameter line) of the nominal run and of every flavour at plus and minus 3 sigma."""
    found = [("nominal", "")]
    for flavour, sigma in SIGMA.items():
        for sign, word in ((1, "plus"), (-1, "minus")):
            shift = sign * SIGMAS * sigma
            found.append((f"{flavour}_{word}", f".param sw_vth0_sky130_fd_pr__{flavour}_mc={shift:.4g}"))
    return found


def probe_deck(run, parameter):
    """A diode of each flavour at 1 uA, whose gate voltage follows the flavour's threshold."""
    lines = [deck_head("global threshold probe", run["vdd"], run["temp"], options="", crystal=False), parameter,
             "vdda vdda 0 {vdd}"]
    size = "w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58"
    measures = []
    for flavour in SIGMA:
        node = f"probe_{flavour}"
        if flavour.startswith("nfet"):
            lines += [f"i{node} vdda {node} 1u", f"x{node} {node} {node} 0 0 sky130_fd_pr__{flavour} {size}"]
            measures.append(f"let vgs_{flavour} = v({node})")
        else:
            lines += [f"i{node} {node} 0 1u", f"x{node} {node} {node} vdda vdda sky130_fd_pr__{flavour} {size}"]
            measures.append(f"let vgs_{flavour} = v(vdda) - v({node})")
    names = " ".join(f"vgs_{flavour}" for flavour in SIGMA)
    lines += [".control", "op", *measures, f"print {names}", ".endc"]
    return "\n".join(lines)


def run_case(run, folder, name, parameter):
    """Threshold figures and probe gate voltages of one case, in its own folder."""
    where = folder / name
    where.mkdir(parents=True, exist_ok=True)
    text = "\n".join([deck_head(f"regulator threshold, {name}", run["vdd"], run["temp"], options="", crystal=False),
                      parameter, bench_deck(DECK)[1]])
    ngspice(text, "alc_threshold", where, run["temp"], outputs=(RECORD,))
    figures = threshold(*read_record(where / RECORD))
    log = ngspice(probe_deck(run, parameter), "probe", where, run["temp"])
    probes = read_numbers(log, [f"vgs_{flavour}" for flavour in SIGMA])
    return figures, probes


def check_probe(name, nominal, probes):
    """The flavour's probe must move by PROBE_SHARE of the shift, or the parameter missed the models."""
    flavour = name.rsplit("_", 1)[0]
    moved = abs(probes[f"vgs_{flavour}"] - nominal[f"vgs_{flavour}"])
    wanted = PROBE_SHARE * SIGMAS * SIGMA[flavour]
    if moved < wanted:
        raise BenchError(f"alc_threshold: the {flavour} probe moved {1e3 * moved:.2f} mV in run {name}, "
                         f"less than {1e3 * wanted:.1f} mV, so the threshold parameter did not reach the models")
    return moved


def global_runs():
    run = corner()
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    results = {}
    for name, parameter in cases():
        results[name] = run_case(run, folder, name, parameter)
        print(f"{name}: threshold {results[name][0]['thr_ma']:.5f} mA", flush=True)

    nominal_figures, nominal_probes = results.pop("nominal")
    for name, (_, probes) in results.items():
        moved = check_probe(name, nominal_probes, probes)
        print(f"{name}: probe gate voltage moved {1e3 * moved:.2f} mV")
    found, worst = ratios(nominal_figures["thr_ma"], {name: figures["thr_ma"] for name, (figures, _) in results.items()})
    print_figures({"thr_nominal_ma": nominal_figures["thr_ma"]})
    print_figures({f"thr_ratio_{name}": ratio for name, ratio in found.items()})
    print_figures({"thr_global_pct": worst}, 4)


def main(arguments):
    try:
        if arguments == ["global"]:
            global_runs()
        elif not arguments:
            folder = Path(os.environ.get("SIGNOFF_DIR", "."))
            print_figures(threshold(*read_record(folder / RECORD)))
        else:
            print("usage: alc_threshold.py [global]", file=sys.stderr)
            return 2
    except BenchError as error:
        print(error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
