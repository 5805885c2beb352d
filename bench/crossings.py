#!/usr/bin/env python3
"""Write doc/crossings.md from the values that `signoff sim signoff/crossings.toml` left."""
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

CONFIG = Path("signoff/crossings.toml")
LIMIT_FILES = [Path("signoff/naichirp.limits.toml"), Path("signoff/naichirp.toml")]
MISS = "✗"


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


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/crossings")
    target = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/crossings.md")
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

    benches = ", ".join(b["name"] for b in config["bench"])
    drawn = ", ".join(sorted(extracted)) or "none"
    lines = [
        "Generated by `make crossings` (bench/crossings.py from signoff/crossings.toml); "
        "edit those, not this file.",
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
