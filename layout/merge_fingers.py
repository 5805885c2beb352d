"""Merge the parallel fingers of an extracted netlist into one instance each.

Magic extracts every finger of a multi-finger transistor as its own device, which
quadruples the device count of the chirp core and with it the cost of every
whole-circuit run. Fingers that share drain, gate, source, bulk, model and size
become one instance with m (the current) and mult (the kit's mismatch scaling)
equal to the finger count, and with each junction's area and perimeter averaged
over the fingers, node by node. Capacitors, resistors and lone devices pass through.
"""
import argparse
import sys

AREAS = {"ad": "d", "pd": "d", "as": "s", "ps": "s"}
OTHER_END = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class NetlistError(Exception):
    pass


def logical_lines(lines):
    """Join SPICE continuation lines, keeping comments and blanks as they are."""
    merged = []
    for number, line in enumerate(lines, 1):
        text = line.rstrip("\n")
        if text.startswith("+"):
            if not merged:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            merged[-1] = (merged[-1][0], merged[-1][1] + " " + text[1:].strip())
        else:
            merged.append((number, text))
    return merged


def parse_device(number, text):
    tokens = text.split()
    if len(tokens) < 6:
        raise NetlistError(f"line {number}: transistor with fewer than four nodes and a model: {text!r}")
    params = {}
    for token in tokens[6:]:
        if "=" not in token:
            raise NetlistError(f"line {number}: parameter without a value: {token!r}")
        key, value = token.split("=", 1)
        params[key.lower()] = value
    for key in AREAS:
        if key in params:
            try:
                float(params[key])
            except ValueError:
                raise NetlistError(f"line {number}: {key}={params[key]!r} is not a number")
    return {"name": tokens[0], "d": tokens[1], "g": tokens[2], "s": tokens[3], "b": tokens[4],
            "model": tokens[5], "params": params}


def is_transistor(text):
    tokens = text.split()
    return len(tokens) > 1 and tokens[0][0] in "xXmM" and any("fet" in t for t in tokens[1:7])


def group_key(device):
    sizes = tuple(sorted((k, v) for k, v in device["params"].items() if k not in AREAS))
    channel = frozenset((device["d"], device["s"]))
    return (channel, device["g"], device["b"], device["model"], sizes)


def merged_line(devices):
    first = devices[0]
    count = len(devices)
    if count == 1 or "m" in first["params"] or "mult" in first["params"]:
        return [device_line(d) for d in devices]
    params = dict(first["params"])
    for key, side in AREAS.items():
        if key not in params:
            continue
        node = first[side]
        total = 0.0
        for device in devices:
            # A finger drawn the other way round has its drain on our source node.
            own = key if device[side] == node else OTHER_END[key]
            total += float(device["params"][own])
        params[key] = f"{total / count:.6g}"
    params["m"] = str(count)
    params["mult"] = str(count)
    return [device_line(dict(first, params=params))]


def device_line(device):
    words = [device["name"], device["d"], device["g"], device["s"], device["b"], device["model"]]
    words += [f"{k}={v}" for k, v in device["params"].items()]
    return " ".join(words)


def merge(lines):
    """Return the netlist with parallel fingers merged, and the device counts before and after."""
    out = []
    groups = {}
    before = after = 0
    inside = False
    for number, text in logical_lines(lines):
        word = text.split()[0].lower() if text.split() else ""
        if word == ".subckt":
            if inside:
                raise NetlistError(f"line {number}: .subckt inside a .subckt")
            inside = True
        if inside and is_transistor(text):
            device = parse_device(number, text)
            groups.setdefault(group_key(device), []).append(device)
            before += 1
            continue
        if word == ".ends":
            if not inside:
                raise NetlistError(f"line {number}: .ends without .subckt")
            for devices in groups.values():
                lines_out = merged_line(devices)
                after += len(lines_out)
                out.extend(lines_out)
            groups = {}
            inside = False
        out.append(text)
    if inside:
        raise NetlistError("netlist ends inside a .subckt")
    return [line + "\n" for line in out], before, after


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source")
    parser.add_argument("target")
    args = parser.parse_args()
    with open(args.source) as handle:
        lines = handle.readlines()
    try:
        out, before, after = merge(lines)
    except NetlistError as error:
        sys.exit(f"{args.source}: {error}")
    if before == 0:
        sys.exit(f"{args.source}: no transistors found")
    with open(args.target, "w") as handle:
        handle.write(f"* {args.source} with parallel fingers merged by layout/merge_fingers.py\n")
        handle.writelines(out)
    print(f"{args.source}: {before} transistors, {after} after merging")


if __name__ == "__main__":
    main()
