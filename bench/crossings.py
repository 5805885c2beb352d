#!/usr/bin/env python3
"""Write doc/crossings.md from the values that `signoff sim signoff/crossings.toml` left."""
import argparse
import csv
import math
import re
import subprocess
import tomllib
from pathlib import Path

CONFIG = Path("signoff/crossings.toml")
LIMIT_FILES = [Path("signoff/naichirp.limits.toml"), Path("signoff/naichirp.toml")]
MISS = "✗"
LEVEL = "amp_loop.steady_ma"
THRESHOLD = "alc_threshold.thr_ma"
PROCESSES = ["tt", "ss", "ff"]
# the regulated level holds within this over supply and temperature at one process corner
HOLD_PCT = 10


def load(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def number(value, integer=False):
    if value is None:
        return "n/a"
    if integer:
        return str(int(round(value)))
    if value == 0:
        return "0"
    exponent = math.floor(math.log10(abs(value)))
    if exponent >= 3:
        return str(int(round(value, 3 - exponent)))
    if exponent < -4:
        return f"{value:.3e}"
    text = f"{value:#.4g}"
    return text.rstrip(".")


def limit_text(row, held=None):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"min {low:g}"
    else:
        text = f"max {high:g}"
    if held:
        text += " at " + " and ".join(f"{process} {temp} C" for process, temp in sorted(held))
    return text


def limit_configs():
    """The sign-off configurations that carry rows: naichirp's and each drawn block's own."""
    configs = [[load(path) for path in LIMIT_FILES]]
    for path in sorted(Path("signoff").glob("*.toml")):
        if path in LIMIT_FILES or path == CONFIG:
            continue
        configs.append([load(path)])
    return configs


def limit_rows(configs):
    """Judged rows by figure, each with the process and temperature pairs it is held at."""
    rows = {}
    for parts in configs:
        corners = {c["name"]: c for part in parts for c in part.get("corner", [])}
        for part in parts:
            for row in part.get("spec", []):
                if row.get("stretch"):
                    continue
                if row.get("min") is None and row.get("max") is None:
                    continue
                everywhere = "corners" not in row
                held = set()
                if not everywhere:
                    held = {(corners[n]["process"], corners[n]["temp"])
                            for n in row["corners"] if n in corners}

                # A mismatch row repeating a nominal row's limit adds nothing to one run.
                bounds = (row.get("min"), row.get("max"))
                known = rows.setdefault(row["figure"], [])
                if any((r.get("min"), r.get("max")) == bounds and (e or held <= h)
                       for r, h, e in known):
                    continue
                known.append((row, held, everywhere))
    return rows


def misses(value, row):
    if value is None:
        return True
    return (row.get("min") is not None and value < row["min"]) or (
        row.get("max") is not None and value > row["max"])


def logged(out, figure, corner):
    """A figure as the run printed it, for a row that values.csv leaves out."""
    bench, name = figure.split(".")
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)")
    found = []
    # a deck prints into run.log, a bench's post step into post.log
    for log in (out / "spec" / bench / corner / "run.log", out / "spec" / bench / corner / "post.log"):
        if log.exists():
            found += [match for match in map(pattern.match, log.read_text(errors="replace").splitlines()) if match]
    return float(found[-1].group(1)) if found else None


def tree_commit():
    """HEAD's short hash, and whether the working tree differs from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"{head} with working-tree changes" if changed else head


def spread_text(low, high, unit):
    return f"{low:g} {unit}" if low == high else f"{low:g} to {high:g} {unit}"


def level_section(corners, values, config):
    """Level table by corner and one line a process on its movement over supply and temperature."""
    rows = {spec["figure"]: spec["name"] for spec in config.get("spec", [])}
    level = {c["name"]: values.get((rows.get(LEVEL), c["name"])) for c in corners}
    threshold = {c["name"]: values.get((rows.get(THRESHOLD), c["name"])) for c in corners}
    reference = level.get("typical")

    table = ["| Corner | Process | Supply (V) | Temperature (C) | Passives | Level (mA) | Over typical | "
             "Threshold (mA) |", "|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        value = level[corner["name"]]
        ratio = number(value / reference) if value is not None and reference else "n/a"
        table.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} | "
                     f"{corner.get('res', 'typical')} | {number(value)} | {ratio} | "
                     f"{number(threshold[corner['name']])} |")

    # Passives move the level as 1/R, so only corners with the same passives are compared.
    statements, verdicts = [], {}
    for process in PROCESSES:
        groups = {}
        for corner in corners:
            if corner["process"] == process:
                groups.setdefault(corner.get("res", "typical"), []).append(corner)
        judged = [group for group in groups.values() if len(group) > 1]
        if not judged:
            alone = ", ".join(c["name"] for group in groups.values() for c in group) or "none"
            statements.append(f"- {process}: no two crossings share their passives (corners: {alone}), "
                              "so the movement is not measured, which counts as missed.")
            verdicts[process] = False
            continue
        for group in judged:
            names = ", ".join(c["name"] for c in group)
            supplies = sorted({c["vdd"] for c in group})
            temps = sorted({c["temp"] for c in group})
            where = (f"{spread_text(supplies[0], supplies[-1], 'V')} and "
                     f"{spread_text(temps[0], temps[-1], 'C')} with {group[0].get('res', 'typical')} passives")
            found = [level[c["name"]] for c in group]
            if any(value is None for value in found):
                statements.append(f"- {process}: no level at one of {names}, so the movement over {where} "
                                  "is not measured, which counts as missed.")
                verdicts[process] = False
                continue
            movement = 100 * (max(found) / min(found) - 1)
            met = movement <= HOLD_PCT
            verdicts[process] = verdicts.get(process, True) and met
            statements.append(f"- {process}: {movement:.1f}% over {where} ({names}), "
                              f"{'met' if met else 'missed'}.")
        single = [group[0]["name"] for group in groups.values() if len(group) == 1]
        if single:
            statements[-1] += (f" {' and '.join(single)} {'has' if len(single) == 1 else 'have'} "
                               "no other crossing with the same passives.")
    return table, statements, verdicts


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", nargs="?", default="build/crossings")
    parser.add_argument("target", nargs="?", default="doc/crossings.md")
    parser.add_argument("--command", default="make crossings", help="command that made the run")
    parser.add_argument("--commit", help="commit the run was made on (default: the tree's own)")
    arguments = parser.parse_args()
    out, target = Path(arguments.out), Path(arguments.target)
    commit = arguments.commit or tree_commit()
    config = load(CONFIG)
    corners = config["corner"]
    limits = limit_rows(limit_configs())

    # values by row and corner
    values = {}
    with open(out / "spec" / "values.csv", newline="") as handle:
        for record in csv.DictReader(handle):
            values[(record["row"], record["where"])] = float(record["value"])

    # signoff drops a whole row when one of its runs gives no value, so read the others' logs
    from_logs = set()
    for spec in config.get("spec", []):
        for corner in corners:
            key = (spec["name"], corner["name"])
            if key not in values:
                value = logged(out, spec["figure"], corner["name"])
                if value is not None:
                    values[key] = value
                    from_logs.add(spec["figure"])
    ran = sorted({where for (_, where) in values})

    # drawn cells, from the netlists that the runs included
    extracted = set()
    merged = False
    for cells in (out / "spec").glob("*/*/cells.spice"):
        for line in cells.read_text().splitlines():
            if line.startswith("* ") and line.endswith((", extracted by Magic", ", extracted by the project")):
                extracted.add(line[2:].split(",")[0])
                merged |= line.endswith("the project")

    # figure table
    names = [c["name"] for c in corners]
    header = ["Figure", "Unit", "Row", "Limit"] + names
    table = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    found = []
    for spec in config.get("spec", []):
        figure = spec["figure"]
        integer = figure.endswith("_code")
        matched = limits.get(figure, [])
        row_names = ", ".join(r["name"] for r, _, _ in matched)
        limit = ", ".join(limit_text(r, h) for r, h, _ in matched)
        cells = []
        for corner in corners:
            value = values.get((spec["name"], corner["name"]))
            text = number(value, integer)
            point = (corner["process"], corner["temp"])
            missed = [row for row, held, everywhere in matched
                      if (everywhere or point in held) and misses(value, row)]
            if missed:
                text += " " + MISS
            found += [(spec, corner["name"], row, value) for row in missed]
            cells.append(text)
        table.append("| " + " | ".join([figure, spec.get("unit", ""), row_names, limit] + cells) + " |")

    # corner table
    corner_table = ["| Corner | Process | Supply (V) | Temperature (C) | Resistors and capacitors |",
                    "|---|---|---|---|---|"]
    for corner in corners:
        passives = corner.get("res", "typical")
        corner_table.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | "
                            f"{corner['temp']} | {passives} |")

    level_table, level_lines, verdicts = level_section(corners, values, config)

    benches = ", ".join(b["name"] for b in config["bench"])
    drawn = ", ".join(sorted(extracted)) or "none"
    lines = [
        f"Written by bench/crossings.py from signoff/crossings.toml and the run of `{arguments.command}` "
        f"on {commit}. Edit those, not this file.",
        "",
        "# Crossing runs",
        "",
        "The five sign-off corners pair slow devices with a low supply and high passives, and fast "
        "devices with a high supply and low passives. The specification's ranges also allow the "
        "crossings below, so we run each block's shortest bench once at each of them, outside CI, "
        "with signoff/crossings.toml and no mismatch samples. The typical corner is run alongside "
        "for reference, and slow_cold is the sign-off corner of the same name.",
        "",
        f"Benches: {benches}. The drawn cells ({drawn}) ran as extracted netlists"
        + (" (Magic's, with parallel fingers merged by layout/merge_fingers.py)" if merged else "")
        + ", and the other blocks as schematics.",
        "",
        "## Corners",
        "",
        *corner_table,
        "",
        "## Regulated level",
        "",
        f"The level is amp_loop's steady_ma, the motional current amplitude that xo_alc holds once boost "
        f"is released, and the threshold is alc_threshold's thr_ma. At one process corner the level "
        f"must hold within {HOLD_PCT}% over supply and temperature, counted as the highest level over "
        "the lowest, less one. Resistors and capacitors move the level as 1/R of the poly, which is "
        "the process tracking that we want, so only crossings with the same passives are compared.",
        "",
        *level_table,
        "",
        *level_lines,
        "",
        "## Figures",
        "",
        f"Each figure is held to the sign-off row that judges it, where one exists, and {MISS} marks "
        "a miss. A row held at named sign-off corners only (powerdown_leakage at fast_hot, for "
        "example) is applied at the crossings with the same process and temperature, as its limit "
        "says. Mismatch rows are applied to the nominal run. A figure "
        "that the bench did not print reads n/a, which counts as a miss where there is a limit.",
        "",
        *table,
        "",
    ]
    if from_logs:
        lines += [
            "The values file of the run leaves out " + ", ".join(sorted(from_logs)) + " (it leaves "
            "out a row that one run gave no value for, or one added to signoff/crossings.toml after the "
            "run), so these figures were read from the runs' own logs.",
            "",
        ]
    lines += [
        "## Misses",
        "",
    ]
    if found:
        lines.append("| Block | Row | Corner | Figure | Limit |")
        lines.append("|---|---|---|---|---|")
        for spec, corner, row, value in found:
            unit = spec.get("unit", "")
            shown = number(value, spec["figure"].endswith("_code"))
            shown = f"{shown} {unit}".strip() if value is not None else "not printed"
            lines.append(f"| {row.get('cell', spec['cell'])} | {row['name']} | {corner} | {shown} | {limit_text(row)} |")
    else:
        lines.append("Every figure with a limit met it at every crossing.")
    missed = [process for process in PROCESSES if verdicts.get(process) is False]
    if missed:
        lines += ["", f"The level's movement over supply and temperature missed {HOLD_PCT}% at "
                  + ", ".join(missed) + " (see Regulated level)."]
    silent = sorted({(spec["figure"].split(".")[0], corner["name"])
                     for spec in config.get("spec", []) for corner in corners
                     if corner["name"] in ran and (spec["name"], corner["name"]) not in values})
    if silent:
        lines += ["", "These runs gave no value, and their logs are in the run folder (build/crossings "
                  "by default) under spec/BENCH/CORNER:", ""]
        lines += [f"- {bench} at {corner}" for bench, corner in silent]
    missing = [c for c in names if c not in ran]
    if missing:
        lines += ["", f"No value came back from these corners: {', '.join(missing)}."]
    target.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
