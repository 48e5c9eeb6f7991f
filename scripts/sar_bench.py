#!/usr/bin/env python3
"""alabq_sar command benches"""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "alabq_sar.sv"
KIT = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd"
SPICE_PORTS = ["clk", "rst_n", "bias_ok", "cmp", "trim0", "trim1", "trim2", "trim3",
               "cal_en", "rep_rst", "rep_int", "rep_chop", "cmp_clk", "cal_done"]
VIEWS = ["rtl", "netlist"]


class BenchError(Exception):
    pass


# Log parsing

RESET_SUMMARY = re.compile(
    r"^reset tb: (\d+) unknown output bits in (\d+) samples \((\d+) samples with any\), "
    r"(\d+) of (\d+) calibrations done$", re.M)
LOGIC_CASE = re.compile(r"^logic tb: (pass|MISS) (\S+)(.*)$", re.M)
LOGIC_SUMMARY = re.compile(r"^logic tb: (\d+) cases, (\d+) failures$", re.M)


def parse_reset_log(text):
    """Unknown output bits of one reset run, with its summary."""
    found = RESET_SUMMARY.findall(text)
    if len(found) != 1:
        raise BenchError(f"{len(found)} summary lines in the reset log, one expected")
    bits, samples, with_any, finished, calibrations = map(int, found[0])
    if samples == 0 or calibrations == 0:
        raise BenchError("the reset run took no samples or ran no calibration")
    if with_any > samples or bits < with_any or bits > 10 * with_any:
        raise BenchError(f"inconsistent counts: {bits} bits in {with_any} of {samples} samples")
    return bits, f"{bits} unknown output bits in {samples} samples, {finished} of {calibrations} calibrations finished"


def parse_logic_log(text):
    """Failures of one logic run, with the names of the missed cases."""
    found = LOGIC_SUMMARY.findall(text)
    if len(found) != 1:
        raise BenchError(f"{len(found)} summary lines in the logic log, one expected")
    cases, failures = map(int, found[0])
    results = LOGIC_CASE.findall(text)
    missed = [name for verdict, name, _ in results if verdict == "MISS"]
    if cases == 0 or len(results) != cases:
        raise BenchError(f"{len(results)} case lines in the log, the summary counts {cases}")
    if len(missed) != failures:
        raise BenchError(f"{len(missed)} missed cases in the log, the summary counts {failures}")
    return failures, missed


def view_figure(bench, log):
    """The figure of one view's log, with a progress note."""
    try:
        text = Path(log).read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"cannot read {log}: {error.strerror}")
    if bench == "reset":
        return parse_reset_log(text)
    failures, missed = parse_logic_log(text)
    cases = len(LOGIC_CASE.findall(text))
    note = f"{failures} failures in {cases} cases"
    if missed:
        note += ", missed " + " ".join(missed)
    return failures, note


# Tools and files

def kit_files():
    pdk = os.environ.get("PDK_ROOT", "")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    kit = Path(pdk) / KIT
    files = {
        "liberty": kit / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib",
        "primitives": kit / "verilog" / "primitives.v",
        "cells": kit / "verilog" / "sky130_fd_sc_hd.v",
    }
    for path in files.values():
        if not path.is_file():
            raise BenchError(f"{path} not found, check PDK_ROOT")
    return files


def check_tools():
    for tool in ("iverilog", "vvp", "yosys"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")


def check_spice_view(bench):
    """The sign-off's view of alabq_sar must have the RTL's ports."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        print(f"{bench}: SIGNOFF_NETLIST is not set, so the SPICE view is not checked")
        return
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {netlist}: {error.strerror}")
    match = re.search(r"(?im)^\.subckt\s+alabq_sar\s+(.*)$", text)
    if not match:
        raise BenchError(f"{netlist} holds no subcircuit alabq_sar")
    missing = [port for port in SPICE_PORTS if port not in match[1].lower().split()]
    if missing:
        raise BenchError(f"the SPICE view of alabq_sar lacks the ports {' '.join(missing)}")
    print(f"{bench}: SPICE view of alabq_sar has every port of the RTL")


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(command, log, env=None):
    with open(log, "w") as handle:
        done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env)
    return done.returncode


# Synthesis and simulation

def synthesise(out, files):
    """Map the RTL of this copy of the project into out/alabq_sar.v."""
    netlist = out / "alabq_sar.v"
    netlist.unlink(missing_ok=True)

    # Give abc a short TMPDIR: with a long one and no terminal it can hang.
    with tempfile.TemporaryDirectory(prefix="alabq", dir="/tmp") as temporary:
        env = dict(os.environ, TMPDIR=temporary, SAR_LIBERTY=str(files["liberty"]), SAR_RTL=str(RTL),
                   SAR_FLOPS=str(ROOT / "scripts" / "sar_muxflops.v"), SAR_NETLIST=str(netlist))
        status = run(["yosys", "-q", "-l", str(out / "yosys.log"), "-c", str(ROOT / "scripts" / "sar_synth.tcl")],
                     out / "yosys.out", env)
    if status != 0 or not netlist.is_file():
        raise BenchError(f"synthesis failed (exit status {status}), see {out / 'yosys.log'}")
    return netlist


def simulate(bench, view, out, testbench, models, netlist, files):
    """Compile and run one view; returns its log."""
    if view == "rtl":
        design = ["-Wall", str(RTL)]
    else:
        design = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1", str(files["primitives"]), str(files["cells"]), str(netlist)]
    program = out / f"{view}.vvp"
    log = out / f"{view}.log"
    command = ["iverilog", "-g2012", "-Wno-timescale", "-o", str(program),
               *design, *map(str, models), str(testbench)]
    if run(command, out / f"{view}.compile.log") != 0:
        raise BenchError(f"compiling the {view} view failed, see {out / (view + '.compile.log')}")
    status = run(["vvp", "-n", str(program)], log)
    if status != 0:
        raise BenchError(f"the {view} simulation exited with status {status}, see {log}")
    return log


def view_extent(bench, log):
    """How much of the bench one view ran: the logic's cases, or the reset's unfinished
    calibrations, so that a bench that quietly ran less is seen."""
    try:
        text = Path(log).read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"cannot read {log}: {error.strerror}")
    if bench == "reset":
        parse_reset_log(text)
        _, _, _, finished, calibrations = map(int, RESET_SUMMARY.findall(text)[0])
        return calibrations - finished
    parse_logic_log(text)
    return int(LOGIC_SUMMARY.findall(text)[0][0])


BENCHES = {
    "reset": ("tests/sar/alabq_sar_reset_tb.sv", [], "unknown_outputs"),
    "logic": ("tests/sar/alabq_sar_logic_tb.sv", ["model/alabq_channel.sv"], "failures"),
}
EXTENT = {"reset": "unfinished_calibrations", "logic": "cases"}


def main(argv):
    parser = argparse.ArgumentParser(description="alabq_sar command benches")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR, else build/sar/BENCH)")
    parser.add_argument("--strict", action="store_true", help="exit non-zero when the figure is not 0")
    args = parser.parse_args(argv)
    bench = args.bench
    testbench, models, name = BENCHES[bench]
    out = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "sar" / bench).resolve()
    out.mkdir(parents=True, exist_ok=True)

    try:
        check_tools()
        files = kit_files()
        sources = [ROOT / path for path in (testbench, *models)]
        for path in [RTL, *sources]:
            if not path.is_file():
                raise BenchError(f"{path} not found")
        check_spice_view(bench)

        # Synthesise this copy's RTL
        print(f"{bench}: synthesising {RTL.relative_to(ROOT)} into {out / 'alabq_sar.v'}", flush=True)
        start = cpu_seconds()
        netlist = synthesise(out, files)
        print(f"{bench}: synthesis took {cpu_seconds() - start:.1f} s CPU", flush=True)

        # Run both views
        total = 0
        extent = 0
        for view in VIEWS:
            print(f"{bench}: running the {view} view", flush=True)
            start = cpu_seconds()
            log = simulate(bench, view, out, sources[0], sources[1:], netlist, files)
            count, note = view_figure(bench, log)
            total += count
            extent += view_extent(bench, log)
            print(f"{bench}: {view}: {note}, {cpu_seconds() - start:.1f} s CPU", flush=True)
    except BenchError as error:
        print(f"{bench}: error: {error}", file=sys.stderr)
        return 1

    print(f"{name} = {total}")
    print(f"{EXTENT[bench]} = {extent}")
    if args.strict and total != 0:
        print(f"{bench}: FAILED, {name} is {total}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
