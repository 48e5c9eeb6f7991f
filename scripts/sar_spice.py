#!/usr/bin/env python3
"""SPICE view of the mapped alabq_sar netlist."""

import argparse
import re
import sys
from collections import Counter
from pathlib import Path

SUBCKT = "alabq_sar"
PORTS = ["vdd", "vss", "clk", "rst_n", "bias_ok", "cmp",
         "trim0", "trim1", "trim2", "trim3",
         "cal_en", "rep_rst", "rep_int", "rep_chop", "cmp_clk", "cal_done"]
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "COUT", "SUM", "Z", "HI", "LO", "GCLK"}
FLOP = re.compile(r"sky130_fd_sc_hd__s?df\w*$")
SKIPPED = re.compile(r"sky130_(fd|ef)_sc_hd__(tap|fill|decap)\w*$")


def fail(message):
    print(f"sar_spice: error: {message}", file=sys.stderr)
    sys.exit(1)


def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        fail(f"cannot read the {what} {path}: {error.strerror}")


def kit_cells(text):
    """Return {cell: (pins, lines)} from the kit's SPICE library."""
    cells = {}
    lines = text.splitlines()
    index = 0
    while index < len(lines):
        line = lines[index]
        if not line.lower().startswith(".subckt"):
            index += 1
            continue
        header = line.split()
        body = [line]
        index += 1
        while index < len(lines) and lines[index].startswith("+"):
            header += lines[index][1:].split()
            body.append(lines[index])
            index += 1
        while index < len(lines) and not lines[index].lower().startswith(".ends"):
            body.append(lines[index])
            index += 1
        if index == len(lines):
            fail(f"no .ends for {header[1]} in the cell library")
        body.append(lines[index])
        index += 1
        pins = [pin for pin in header[2:] if "=" not in pin]
        cells[header[1]] = (pins, body)
    return cells


def node(net):
    """Turn a Verilog net into a SPICE node name."""
    net = net.strip()
    if re.fullmatch(r"1'b0|1'h0|1'd0", net):
        return "vss"
    if re.fullmatch(r"1'b1|1'h1|1'd1", net):
        return "vdd"
    if "'" in net:
        fail(f"unexpected constant {net} in the netlist")
    net = net.lstrip("\\").strip()
    bus = re.fullmatch(r"(\w+)\s*\[(\d+)\]", net)
    if bus:
        separator = "" if bus.group(1) == "trim" else "_"
        net = f"{bus.group(1)}{separator}{bus.group(2)}"
    net = re.sub(r"[^A-Za-z0-9_]", "_", net)
    return net if net[:1].isalpha() else f"n{net}"


def netlist_cells(text):
    """Return the module's ports and its (type, name, {pin: net}) instances."""
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    module = re.search(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule",
                       text, re.S)
    if not module or module.group(1) != SUBCKT:
        fail(f"no module {SUBCKT} in the netlist")
    body = module.group(3)

    ports = []
    for direction, width, names in re.findall(
            r"\b(input|output)\s*(\[\s*\d+\s*:\s*\d+\s*\])?\s*([^;]+);", body):
        for name in names.split(","):
            name = name.strip()
            if width:
                high, low = map(int, re.findall(r"\d+", width))
                for bit in range(min(high, low), max(high, low) + 1):
                    ports.append((direction, node(f"{name}[{bit}]")))
            else:
                ports.append((direction, node(name)))

    if re.search(r"\bassign\b", body):
        fail("the netlist has assign statements; write it with opt_clean -purge")

    instances = []
    pattern = re.compile(r"\b(sky130_\w+)\s+(\\?\S+)\s*\((.*?)\)\s*;", re.S)
    for cell, name, pins in pattern.findall(body):
        connections = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(([^()]*)\)", pins):
            connections[pin] = net
        instances.append((cell, name.lstrip("\\"), connections))
    return [name for _, name in ports], ports, instances


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="mapped Verilog netlist from Yosys")
    parser.add_argument("library", help="the kit's sky130_fd_sc_hd.spice")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--bench-cell", action="append", default=[],
                        help="another kit cell to copy, for the benches' clock and reset drivers")
    args = parser.parse_args()

    library = kit_cells(read_text(args.library, "cell library"))
    names, ports, instances = netlist_cells(read_text(args.netlist, "netlist"))

    # Check the port list
    if sorted(names) != sorted(PORTS[2:]):
        fail(f"netlist ports {names} do not match {PORTS[2:]}")

    # Build the instance lines
    lines = []
    used = Counter()
    drivers = {}
    unconnected = 0
    for cell, name, connections in instances:
        if SKIPPED.match(cell):
            continue
        if cell not in library:
            fail(f"cell {cell} (instance {name}) is not in {args.library}")
        pins, _ = library[cell]
        nodes = []
        for pin in pins:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in connections and connections[pin].strip():
                nodes.append(node(connections[pin]))
            elif pin in OUTPUT_PINS:
                unconnected += 1
                nodes.append(f"open{unconnected}")
            else:
                fail(f"input {pin} of {name} ({cell}) is not connected")
        for pin, net in connections.items():
            if pin not in pins:
                fail(f"pin {pin} of {name} is not a pin of {cell}")
            if pin in OUTPUT_PINS and net.strip():
                drivers.setdefault(node(net), []).append((cell, pin))
        used[cell] += 1
        lines.append(f"x{node(name)} {' '.join(nodes)} {cell}")

    # Check that every output comes straight from a flop
    for direction, port in ports:
        if direction != "output":
            continue
        driving = drivers.get(port, [])
        if len(driving) != 1 or not FLOP.match(driving[0][0]) or driving[0][1] != "Q":
            fail(f"output {port} is not driven by a flop Q alone: {driving}")

    # Write the view
    count = sum(used.values())
    transistors = sum(
        number * sum(1 for line in library[cell][1][1:] if line[:1] in "Xx")
        for cell, number in used.items())
    out = [f"* {SUBCKT}: generated by make sar from {Path(args.netlist).name}, do not edit",
           f"* {count} cells, {transistors} transistors",
           "",
           f".subckt {SUBCKT} {' '.join(PORTS)}"]
    out += lines
    out += [f".ends {SUBCKT}", "", "* cells copied from the kit's sky130_fd_sc_hd.spice"]
    for cell in sorted(used):
        out += [""] + library[cell][1]
    extra = [cell for cell in args.bench_cell if cell not in used]
    if extra:
        out += ["", "* bench drivers copied from the same file"]
    for cell in extra:
        if cell not in library:
            fail(f"bench cell {cell} is not in {args.library}")
        out += [""] + library[cell][1]
    Path(args.output).write_text("\n".join(out) + "\n")

    # Report
    print(f"{SUBCKT}: {count} cells, {transistors} transistors")
    for cell, number in sorted(used.items()):
        print(f"  {number:3d}  {cell}")


if __name__ == "__main__":
    main()
