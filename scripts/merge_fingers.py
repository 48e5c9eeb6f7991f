#!/usr/bin/env python3
"""alabq extracted netlist, fingers merged"""

import argparse
import re
import sys
from collections import OrderedDict

MOS = re.compile(r"^X(\S+) (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__[np]fet\S*) (.*)$")


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


def number(text):
    """A SPICE number such as 1.2399k or 10.5."""
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def parameters(text):
    values = {}
    for item in text.split():
        if "=" not in item:
            raise ValueError(f"unexpected word {item!r}")
        name, value = item.split("=", 1)
        values[name] = number(value)
    return values


def merge(lines):
    """Merge MOS fingers that share gate, bulk, model, size and the drain-source pair."""
    groups = OrderedDict()
    others = []
    for number, line in enumerate(lines, 1):
        match = MOS.match(line.strip())
        if not match:
            others.append(line.rstrip("\n"))
            continue
        _, drain, gate, source, bulk, model, rest = match.groups()
        try:
            values = parameters(rest)
        except ValueError as error:
            raise SystemExit(f"merge_fingers: line {number}: {error}")
        for name in ("w", "l", "ad", "as", "pd", "ps"):
            if name not in values:
                raise SystemExit(f"merge_fingers: line {number}: no {name} on a transistor")
        if values.get("m", 1) != 1 or values.get("nf", 1) != 1:
            raise SystemExit(f"merge_fingers: line {number}: m or nf already set")
        key = (model, gate, bulk, frozenset((drain, source)), values["w"], values["l"])
        group = groups.setdefault(key, {"drain": drain, "source": source, "count": 0,
                                        "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0})
        group["count"] += 1
        same = (drain, source) == (group["drain"], group["source"])
        group["ad"] += values["ad"] if same else values["as"]
        group["as"] += values["as"] if same else values["ad"]
        group["pd"] += values["pd"] if same else values["ps"]
        group["ps"] += values["ps"] if same else values["pd"]

    # Write the merged devices just before the end of the subcircuit
    merged = []
    for index, ((model, gate, bulk, _, width, length), group) in enumerate(groups.items()):
        count = group["count"]
        merged.append(
            f"XM{index} {group['drain']} {gate} {group['source']} {bulk} {model} "
            f"w={width * count:.6g} l={length:.6g} nf={count} "
            f"ad={group['ad']:.6g} as={group['as']:.6g} pd={group['pd']:.6g} ps={group['ps']:.6g}")
    output = []
    for line in others:
        if line.strip().lower().startswith(".ends"):
            output += merged
        output.append(line)
    return output, sum(group["count"] for group in groups.values()), len(groups)


def main():
    parser = argparse.ArgumentParser(description="merge the fingers of an extracted netlist")
    parser.add_argument("netlist")
    parser.add_argument("output")
    args = parser.parse_args()
    try:
        with open(args.netlist) as handle:
            lines = handle.readlines()
    except OSError as error:
        print(f"merge_fingers: error: {error}", file=sys.stderr)
        return 1
    if not any(line.lower().startswith(".ends") for line in lines):
        print(f"merge_fingers: error: {args.netlist} has no .ends", file=sys.stderr)
        return 1
    output, fingers, devices = merge(lines)
    if fingers == 0:
        print(f"merge_fingers: error: no transistors in {args.netlist}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write("* Fingers merged by scripts/merge_fingers.py from Magic's extraction\n")
        handle.write("\n".join(output) + "\n")
    print(f"merge_fingers: {args.netlist}: {fingers} fingers into {devices} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
