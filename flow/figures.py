#!/usr/bin/env python3
"""Worst slacks and routing violations of the chirp_fsm flow run."""

import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# OpenSTA gives a slack of 1e30 s where no path is constrained.
NO_PATH_NS = 1e6

DRC_DETAIL_KEYS = ("srcs:", "bbox", "comment:")
ROUTE_DRC = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def worst_slacks(text, source="slack report"):
    """Worst setup and hold slack in ns over the corners of a slack report.

    Each line reads 'setup|hold CORNER SLACK', once for every check and corner.
    """
    slacks = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[0] not in CHECKS or fields[1] not in CORNERS:
            raise ReportError(f"{source} line {number}: cannot read {line!r}")
        key = (fields[0], fields[1])
        if key in slacks:
            raise ReportError(f"{source} line {number}: second {fields[0]} slack at {fields[1]}")
        try:
            value = float(fields[2])
        except ValueError:
            raise ReportError(f"{source} line {number}: {fields[2]!r} is not a number") from None
        if not math.isfinite(value) or abs(value) >= NO_PATH_NS:
            raise ReportError(f"{source} line {number}: no constrained path ({fields[2]})")
        slacks[key] = value

    missing = [f"{check} at {corner}" for check in CHECKS for corner in CORNERS
               if (check, corner) not in slacks]
    if missing:
        raise ReportError(f"{source}: no slack for {', '.join(missing)}")
    return {check: min(slacks[check, corner] for corner in CORNERS) for check in CHECKS}


def drc_entries(text, source="DRC report"):
    """Number of violations in the detailed router's DRC report (empty when clean)."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif count and line[0].isspace() and line.split()[0].startswith(DRC_DETAIL_KEYS):
            continue
        else:
            raise ReportError(f"{source} line {number}: cannot read {line!r}")
    return count


def route_log_counts(text, source="route log"):
    """Router's last DRC count and the antenna nets of the last check, from its log."""
    drc = ROUTE_DRC.findall(text)
    antenna = ANTENNA_NETS.findall(text)
    if not drc:
        raise ReportError(f"{source}: no 'Number of violations' line, the router did not finish")
    if not antenna:
        raise ReportError(f"{source}: no antenna check after routing")
    return int(drc[-1]), int(antenna[-1])


def figures(slack_text, drc_text, log_text):
    slacks = worst_slacks(slack_text)
    drc = drc_entries(drc_text)
    logged_drc, antenna_nets = route_log_counts(log_text)
    if drc != logged_drc:
        raise ReportError(f"DRC report lists {drc} violations and the route log {logged_drc}")
    return {
        "setup_slack_ns": slacks["setup"],
        "hold_slack_ns": slacks["hold"],
        "violations": drc + antenna_nets,
    }


def main(argv):
    if len(argv) != 4:
        print("usage: figures.py SLACK_REPORT DRC_REPORT ROUTE_LOG", file=sys.stderr)
        return 2
    try:
        result = figures(*(read(path) for path in argv[1:]))
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"violations = {result['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
