#!/usr/bin/env python3
"""Flow figures of alabq_sar"""

import argparse
import json
import math
import re
import sys

DESIGN = "alabq_sar"
SUPPLIES = {"vdd", "vss"}
DRC_METRIC = "detailedroute__route__drc_errors"
CORNERS = ("slow", "fast")

DRC_LINES = (
    re.compile(r"violation type: \S.*"),
    re.compile(r"srcs:.*"),
    re.compile(r"bbox = \(.*\) - \(.*\) on Layer \S+"),
)
SLACK_LINE = re.compile(r"worst slack (max|min) (\S+)")
REGISTER_CELL = re.compile(r"sky130_fd_sc_hd__s?df\w+")
VERILOG_PORT = re.compile(r"^\s*(?:input|output|inout)\s+(?:\[(\d+):(\d+)\]\s*)?([^;]+);", re.M)
VERILOG_CELL = re.compile(r"^\s*(sky130_\w+)\s+\S+\s*\(", re.M)
CORNER_LINE = re.compile(r"corner (\S+)")
UNANNOTATED_LINE = re.compile(r"Found (\d+) (partially )?unannotated drivers\.")

# Drivers that may lack parasitics, each with its reason
UNANNOTATED_ALLOWED = {
    re.compile(r"clkload\d+/Y"): "a dummy load that clock tree synthesis adds to balance the tree drives no net",
}


class FigureError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from error


# Routed block against the simulated one


def spice_block(path, name=DESIGN):
    lines = []
    for line in read_text(path).splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, registers, inside = None, 0, False
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == name:
            if ports is not None:
                raise FigureError(f"{path}: {name} is defined twice")
            ports, inside = {word.lower() for word in words[2:]} - SUPPLIES, True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x") and REGISTER_CELL.fullmatch(words[-1]):
            registers += 1
    if ports is None:
        raise FigureError(f"{path}: no subcircuit {name}")
    return ports, registers


def verilog_block(path, name=DESIGN):
    text = read_text(path)
    start = re.search(rf"^\s*module\s+{name}\b", text, re.M)
    if not start:
        raise FigureError(f"{path}: no module {name}")
    body = text[start.end():text.find("endmodule", start.end())]
    # Name bus bits as the SPICE view does, trim0 for trim[0].
    ports = set()
    for high, low, names in VERILOG_PORT.findall(body):
        for port in names.replace(",", " ").split():
            if high:
                first, last = sorted((int(high), int(low)))
                ports |= {f"{port}{bit}".lower() for bit in range(first, last + 1)}
            else:
                ports.add(port.lower())
    registers = sum(1 for cell in VERILOG_CELL.findall(body) if REGISTER_CELL.fullmatch(cell))
    return ports, registers


def check_block(netlist, routed):
    simulated_ports, simulated_registers = spice_block(netlist)
    routed_ports, routed_registers = verilog_block(routed)
    if simulated_ports != routed_ports:
        differ = sorted(simulated_ports ^ routed_ports)
        raise FigureError(f"{routed} and {netlist} differ in the ports {', '.join(differ)}")
    if simulated_registers != routed_registers:
        raise FigureError(f"{routed} has {routed_registers} registers, {netlist} has {simulated_registers}")
    return len(routed_ports), routed_registers


# Routing violations


def drc_count(path):
    count = 0
    for number, line in enumerate(read_text(path).splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if not any(pattern.fullmatch(line) for pattern in DRC_LINES):
            raise FigureError(f"{path}:{number}: not a violation line: {line!r}")
        if line.startswith("violation type:"):
            count += 1
    return count


def metric_count(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FigureError(f"{path}: not JSON: {error}") from error
    value = metrics.get(DRC_METRIC) if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FigureError(f"{path}: no count under {DRC_METRIC}")
    return value


def route_violations(drc_report, metrics):
    # The router writes an empty report when it ends clean, so the count is
    # checked against its metrics, which a crashed run does not write.
    listed = drc_count(drc_report)
    counted = metric_count(metrics)
    if listed != counted:
        raise FigureError(f"{drc_report} lists {listed} violations, {metrics} counts {counted}")
    return counted


# Slack


def corner_slacks(path):
    text = read_text(path)
    corners = CORNER_LINE.findall(text)
    if len(corners) != 1 or corners[0] not in CORNERS:
        raise FigureError(f"{path}: no single corner line naming {' or '.join(CORNERS)}")
    slacks = {}
    for kind, value in SLACK_LINE.findall(text):
        if kind in slacks:
            raise FigureError(f"{path}: two worst {kind} slacks")
        try:
            number = float(value)
        except ValueError:
            raise FigureError(f"{path}: worst {kind} slack {value!r} is not a number") from None
        # OpenSTA gives an unconstrained check a slack of INF or 1e30.
        if not math.isfinite(number) or abs(number) >= 1e20:
            raise FigureError(f"{path}: worst {kind} slack {value} is unconstrained")
        slacks[kind] = number
    for kind in ("max", "min"):
        if kind not in slacks:
            raise FigureError(f"{path}: no worst {kind} slack")
    return corners[0], slacks["max"], slacks["min"]


def worst_slacks(reports):
    found = {}
    for path in reports:
        corner, setup, hold = corner_slacks(path)
        if corner in found:
            raise FigureError(f"{path}: corner {corner} given twice")
        found[corner] = (setup, hold)
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise FigureError(f"no timing report for corner {', '.join(missing)}")
    setup = min(found[corner][0] for corner in CORNERS)
    hold = min(found[corner][1] for corner in CORNERS)
    return setup, hold


# Parasitic annotation


def unannotated_drivers(path):
    """Drivers that report_parasitic_annotation lists as unannotated, then as partially so."""
    lines = read_text(path).splitlines()
    found = {}
    for index, line in enumerate(lines):
        match = UNANNOTATED_LINE.fullmatch(line.strip())
        if not match:
            continue
        kind = "partial" if match[2] else "whole"
        if kind in found:
            raise FigureError(f"{path}: two lists of {'partially ' if match[2] else ''}unannotated drivers")
        count = int(match[1])
        names = [name.strip() for name in lines[index + 1:index + 1 + count]]
        if len(names) != count or not all(len(name.split()) == 1 for name in names):
            raise FigureError(f"{path}:{index + 1}: {count} drivers announced, the lines after it do not list them")
        found[kind] = names
    if set(found) != {"whole", "partial"}:
        raise FigureError(f"{path}: no parasitic annotation report (report_parasitic_annotation -report_unannotated)")
    return found["whole"], found["partial"]


def instance_pins(routed, instance):
    """Connected pins of one instance in the routed Verilog netlist."""
    match = re.search(rf"^\s*\w+\s+{re.escape(instance)}\s*\((.*?)\);", read_text(routed), re.M | re.S)
    if not match:
        raise FigureError(f"{routed}: no instance {instance}")
    return set(re.findall(r"\.(\w+)\s*\(\s*[^)\s]", match[1]))


def check_annotation(reports, routed):
    """Every driver of the routed design has parasitics, but for the reasoned exceptions."""
    allowed = set()
    for path in reports:
        whole, partial = unannotated_drivers(path)
        if partial:
            raise FigureError(f"{path}: partially unannotated drivers {', '.join(partial)}")
        for driver in whole:
            if not any(pattern.fullmatch(driver) for pattern in UNANNOTATED_ALLOWED):
                raise FigureError(f"{path}: driver {driver} has no parasitics")
            instance, pin = driver.rsplit("/", 1)
            if pin in instance_pins(routed, instance):
                raise FigureError(f"{path}: driver {driver} has no parasitics but drives a net in {routed}")
            allowed.add(driver)
    return sorted(allowed)


# Bench lines


def figures(drc_report, metrics, reports, netlist, routed):
    check_block(netlist, routed)
    violations = route_violations(drc_report, metrics)
    setup, hold = worst_slacks(reports)
    for driver in check_annotation(reports, routed):
        reason = next(reason for pattern, reason in UNANNOTATED_ALLOWED.items() if pattern.fullmatch(driver))
        print(f"flow_figures: {driver} has no parasitics, allowed because {reason}", file=sys.stderr)
    return [
        f"route_violations = {violations}",
        f"setup_slack_ns = {setup:.3f}",
        f"hold_slack_ns = {hold:.3f}",
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the flow bench's figures.")
    parser.add_argument("--drc", required=True, help="detailed route DRC report")
    parser.add_argument("--metrics", required=True, help="detailed route metrics (JSON)")
    parser.add_argument("--timing", required=True, nargs="+", help="one timing report for each corner")
    parser.add_argument("--netlist", required=True, help="SPICE view that the benches simulate")
    parser.add_argument("--routed", required=True, help="routed Verilog netlist")
    args = parser.parse_args(argv)
    try:
        lines = figures(args.drc, args.metrics, args.timing, args.netlist, args.routed)
    except FigureError as error:
        print(f"flow_figures: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
