#!/usr/bin/env python3
"""Wiring-resistance check of the drawn core"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import threading

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import rc_network  # noqa: E402
from rc_network import NetworkError  # noqa: E402

import figures  # noqa: E402

CELLS = ("alabq_biquad", "alabq_ncap")
CORNERS = ("tt", "ss_cold", "ff_hot")
CONFIG = "signoff/alabq.toml"

# Nets and where their resistance is measured from: the port, or the driving device
NETS = {
    "alabq_biquad": [
        ("inp", None), ("inn", None), ("outp", None), ("outn", None),
        ("gp", ("pfet_01v8", "sd", "gate ibn_bq")),
        ("gn", ("pfet_01v8", "sd", "gate ibn_bq")),
        ("sop", ("res_high_po_1p41", "end", "other end vdd")),
        ("son", ("res_high_po_1p41", "end", "other end vdd")),
    ],
    "alabq_ncap": [
        ("inp", None), ("inn", None),
        ("sp", ("nfet_01v8_lvt", "sd", "gate ibp_nc")),
        ("sn", ("nfet_01v8_lvt", "sd", "gate ibp_nc")),
    ],
}

# Bounds on the RC netlist, and between the two netlists
BOUNDS = {
    "bw_mhz": (138.0, 162.0),
    "att600_db": (28.0, None),
    "peaking_db": (None, 1.0),
    "gain20_db": (-1.5, 1.5),
    "im3_dbc": (None, -45.0),
    "in_pa": (None, 15.0),
}
BW_SHIFT_PCT = 1.0
ATT_SHIFT_DB = 0.3
SEARCH_AGREEMENT_PCT = 0.1
FIGURES = ("gain20_db", "bw_mhz", "att600_db", "peaking_db", "in_pa", "im3_dbc")


class CheckError(Exception):
    pass


def log(message):
    print(f"rc-check: {message}", flush=True)


# RC extraction


def rc_config(cell, folder):
    """Copy of a drawn block's configuration that extracts wiring resistance too."""
    source = os.path.join(ROOT, "signoff", f"{cell}.toml")
    with open(source) as handle:
        text = handle.read()
    if "parasitics" in text:
        raise CheckError(f"{source} already sets parasitics")
    if text.count("\n[library]\n") != 1:
        raise CheckError(f"{source} has no single [library] table")
    path = os.path.join(folder, f"{cell}.toml")
    with open(path, "w") as handle:
        handle.write(f"# {cell} with wiring resistance, written by scripts/rc_check.py\n")
        handle.write(text.replace("\n[library]\n", '\n[library]\nparasitics = "rc"\n'))
    return path


def extract_rc(folder):
    """RC netlists of the drawn blocks, leaving build/extracted as make extracted wrote it."""
    netlists = {}
    for cell in CELLS:
        config = rc_config(cell, folder)
        extracted = os.path.join(ROOT, "build", "extracted", f"{cell}.spice")
        kept = os.path.join(folder, f"{cell}.c.spice")
        if not os.path.isfile(extracted):
            raise CheckError(f"{extracted} is missing, run make extracted first")
        shutil.copyfile(extracted, kept)
        log(f"extracting {cell} with parasitics = rc")
        try:
            result = subprocess.run(["signoff", "extract", os.path.relpath(config, ROOT), cell],
                                    cwd=ROOT, capture_output=True, text=True)
            if result.returncode != 0:
                raise CheckError(f"signoff extract of {config} failed:\n{result.stdout}{result.stderr}")
            netlists[cell] = os.path.join(folder, f"{cell}.rc.spice")
            shutil.move(extracted, netlists[cell])
        finally:
            shutil.copyfile(kept, extracted)
    return netlists


def subcircuit(path, cell):
    """Lines of one .subckt, from its header to its .ends."""
    with open(path) as handle:
        lines = handle.readlines()
    start = [i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", cell]]
    if len(start) != 1:
        raise CheckError(f"{path}: {len(start)} subcircuits named {cell}")
    for end in range(start[0], len(lines)):
        if lines[end].split()[:1] == [".ends"]:
            return lines[start[0] : end + 1]
    raise CheckError(f"{path}: {cell} has no .ends")


def swap_cells(cells_text, netlists):
    """The run's cells with the drawn blocks taken from the RC netlists, ports in the same order."""
    lines = cells_text.splitlines(keepends=True)
    for cell, path in netlists.items():
        replacement = subcircuit(path, cell)
        start = [i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", cell]]
        if len(start) != 1:
            raise CheckError(f"the run's cells hold {len(start)} subcircuits named {cell}")
        end = next((i for i in range(start[0], len(lines)) if lines[i].split()[:1] == [".ends"]), None)
        if end is None:
            raise CheckError(f"the run's {cell} has no .ends")
        if lines[start[0]].split() != replacement[0].split():
            raise CheckError(f"{path}: ports differ from the simulated {cell}:\n"
                             f"  {replacement[0].strip()}\n  {lines[start[0]].strip()}")
        lines[start[0] : end + 1] = replacement
    return "".join(lines)


# Wiring resistance


def resistance_table(netlists):
    """Per net and terminal group: lumped and single-pin series resistance."""
    rows = []
    for cell in CELLS:
        netlist = rc_network.Netlist(netlists[cell])
        for net, driver in NETS[cell]:
            results = rc_network.net_resistance(netlist, net, driver)
            start = "port" if driver is None else rc_network.group_label(driver)
            for result in results:
                rows.append((cell, net, start, result))
    return rows


# Held-code decks


def search_codes(corners, folder, runner):
    """Each corner's code, and the figures, of one capacitance-only search run, two corners at once."""
    found = {}
    errors = []

    def search(corner):
        out = os.path.join(folder, "search", corner)
        log(f"search at {corner}: signoff sim {CONFIG} response --corner {corner} --samples 0")
        try:
            stdout = runner.signoff(["sim", CONFIG, "response", "--corner", corner, "--samples", "0",
                                     "-j", "1", "--out", os.path.relpath(out, ROOT)], corner,
                                    os.path.join(folder, f"search-{corner}.log"))
            found[corner] = (parse_search(stdout, corner), out)
        except CheckError as error:
            errors.append(str(error))

    # the runner lets two searches run at once, each one ngspice at a time
    threads = [threading.Thread(target=search, args=(corner,)) for corner in corners]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if errors:
        raise CheckError("; ".join(errors))
    return found


def parse_search(stdout, corner):
    """cal_code, cal_done and bw_mhz from the summary line of the corner's own run."""
    lines = [line for line in stdout.splitlines() if line.startswith(f"response {corner}: ")]
    if len(lines) != 1:
        raise CheckError(f"the search run at {corner} printed {len(lines)} summary lines")
    values = {}
    for item in lines[0].split(": ", 1)[1].split(","):
        name, _, value = item.strip().partition("=")
        values[name] = value
    found = {}
    for name in ("cal_code", "cal_done", "bw_mhz"):
        if name not in values:
            raise CheckError(f"the search run at {corner} printed no {name}")
        try:
            found[name] = float(values[name])
        except ValueError:
            raise CheckError(f"the search run at {corner} printed {name} = {values[name]!r}")
    if found["cal_done"] != 1:
        raise CheckError(f"the search at {corner} did not end (cal_done {found['cal_done']:g})")
    return found


def run_header(run_folder, corner):
    """Model header and corner settings that signoff wrote for the corner's run."""
    path = os.path.join(run_folder, "spec", "response", corner, "run.sp")
    if not os.path.isfile(path):
        raise CheckError(f"{path} is missing")
    with open(path) as handle:
        lines = handle.readlines()
    try:
        end = next(i for i, line in enumerate(lines) if line.strip() == ".include cells.spice")
    except StopIteration:
        raise CheckError(f"{path}: no '.include cells.spice' line")
    header = "".join(lines[1:end])
    for needed in (".temp", ".param vdd="):
        if needed not in header:
            raise CheckError(f"{path}: no {needed} in the header")
    with open(os.path.join(os.path.dirname(path), "cells.spice")) as handle:
        cells = handle.read()

    # ngspice settings of the run, hsa compatibility among them, which the kit's binned models need
    init = os.path.join(run_folder, "spice", ".spiceinit")
    if not os.path.isfile(init):
        raise CheckError(f"{init} is missing")
    with open(init) as handle:
        settings = handle.read()
    if "set num_threads=1" not in settings or "ngbehavior=hsa" not in settings:
        raise CheckError(f"{init}: not the single-threaded hsa settings expected")
    return header, cells, settings


CONTROLS = {
    "ac": ("response", {}, """\
set wr_singlescale
ac dec 100 1e6 2e9
let gdb = db((i(vmp) - i(vmn))/2)
wrdata response.txt gdb
"""),
    "noise": ("noise", {}, """\
noise v(np, nn) iin lin 1 10e6 10e6
setplot noise1
let in_pa = inoise_spectrum*1e12
echo "in_pa = $&in_pa"
"""),
    "tones": ("intermod", {".param tone=0 tdelay=0": ".param tone=40u tdelay=10n"}, """\
set wr_singlescale
option reltol=1e-4
tran 0.1n 410n 0 0.1n
let iout = (i(vmp) - i(vmn))/2
wrdata intermod.txt iout
"""),
}
CODE_LINE = ".param code=8 vstart=0 tramp=0.2u trst=0.2u"


def held_deck(bench, code, replacements, control, header):
    """A bench deck with the filter held at a code, the supply steady and the logic in reset."""
    path = os.path.join(ROOT, "benches", f"{bench}.sp")
    with open(path) as handle:
        lines = handle.read().splitlines()
    title, body = lines[0], lines[1:]
    edits = dict(replacements)
    edits[CODE_LINE] = f".param code={code} vstart={{vdd}} tramp=1u trst=1"
    deck = [f"{title}, code {code} held", header.rstrip("\n"), ".include cells.spice"]
    inside = False
    for line in body:
        stripped = line.strip()
        if stripped == ".control":
            inside = True
            continue
        if stripped == ".endc":
            inside = False
            continue
        if inside or stripped == ".end":
            continue
        match = re.match(r"\.include\s+(\S+)", stripped)
        if match:
            line = f".include {os.path.join(ROOT, match.group(1))}"
        elif stripped in edits:
            line = edits.pop(stripped)
        deck.append(line)
    if edits:
        raise CheckError(f"{path}: no line {', '.join(map(repr, edits))}")
    deck += [".control", control.rstrip("\n"), ".endc", ".end", ""]
    return "\n".join(deck)


class Runner:
    """ngspice and signoff runs, two at most at once, with each run's CPU seconds."""

    def __init__(self, jobs=2):
        self.slots = threading.Semaphore(jobs)
        self.cpu = {}
        self.lock = threading.Lock()

    def _run(self, command, cwd, log_path):
        # reap the child with wait4, which gives its CPU time and that of its own children
        with self.slots, open(log_path, "w") as handle:
            process = subprocess.Popen(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        with open(log_path) as handle:
            stdout = handle.read()
        return process.returncode, stdout, usage.ru_utime + usage.ru_stime

    def signoff(self, arguments, corner, log_path):
        code, stdout, seconds = self._run(["signoff"] + arguments, ROOT, log_path)
        self._add(corner, "search", seconds)
        if code != 0:
            raise CheckError(f"signoff {' '.join(arguments)} failed (exit {code}), see {log_path}")
        return stdout

    def ngspice(self, folder, corner, part):
        code, stdout, seconds = self._run(["ngspice", "-b", "deck.sp"], folder,
                                          os.path.join(folder, "run.log"))
        self._add(corner, part, seconds)
        if code != 0:
            raise CheckError(f"ngspice in {os.path.relpath(folder, ROOT)} failed (exit {code})")
        for line in stdout.splitlines():
            if re.search(r"\berror\b|no convergence|timestep too small", line, re.IGNORECASE):
                raise CheckError(f"ngspice in {os.path.relpath(folder, ROOT)}: {line.strip()}")
        return stdout, seconds

    def _add(self, corner, part, seconds):
        with self.lock:
            self.cpu[(corner, part)] = self.cpu.get((corner, part), 0.0) + seconds


# Simulation and figures


def deck_figures(part, folder, stdout):
    """Figures of one held-code run, read as the sign-off's post scripts read them."""
    if part == "ac":
        table = figures.read_table(os.path.join(folder, "response.txt"), 2)
        found = figures.response_figures(table[:, 0], table[:, 1])
        return {name: found[name] for name in ("gain20_db", "bw_mhz", "att600_db", "peaking_db")}
    if part == "noise":
        values = [line.split("=")[1] for line in stdout.splitlines() if line.strip().startswith("in_pa =")]
        if len(values) != 1:
            raise CheckError(f"{folder}: {len(values)} in_pa lines printed")
        try:
            return {"in_pa": float(values[0])}
        except ValueError:
            raise CheckError(f"{folder}: in_pa = {values[0].strip()!r}")
    table = figures.read_table(os.path.join(folder, "intermod.txt"), 2)
    length = 200e-9
    return {"im3_dbc": figures.im3_dbc(table[:, 0], table[:, 1], 20e6, 25e6, table[-1, 0] - length, length)}


def simulate(corners, searches, netlists, folder, runner, parts):
    """Held-code runs of both netlists at every corner, two at once.

    The AC response is also run on Magic's capacitance-only netlist with its fingers unmerged, which
    tells the wiring's share of a change from that of the finger merging."""
    unmerged = {cell: os.path.join(folder, f"{cell}.c.spice") for cell in CELLS}
    jobs = []
    for corner in corners:
        code = int(searches[corner][0]["cal_code"])
        header, cells, settings = run_header(searches[corner][1], corner)
        variants = {"c": cells, "rc": swap_cells(cells, netlists), "fingers": swap_cells(cells, unmerged)}
        for netlist, text in variants.items():
            for part in parts:
                if netlist == "fingers" and part != "ac":
                    continue
                bench, replacements, control = CONTROLS[part]
                run = os.path.join(folder, "runs", corner, netlist, part)
                os.makedirs(run, exist_ok=True)
                with open(os.path.join(run, "cells.spice"), "w") as handle:
                    handle.write(text)
                with open(os.path.join(run, ".spiceinit"), "w") as handle:
                    handle.write(settings)
                with open(os.path.join(run, "deck.sp"), "w") as handle:
                    handle.write(held_deck(bench, code, replacements, control, header))
                jobs.append((corner, netlist, part, run))

    results = {}
    errors = []

    def work(job):
        corner, netlist, part, run = job
        try:
            stdout, seconds = runner.ngspice(run, corner, f"{netlist} {part}")
            found = deck_figures(part, run, stdout)
            log(f"{corner} {netlist} {part}: " + ", ".join(f"{k} {v:.4g}" for k, v in found.items())
                + f" ({seconds:.0f} CPU-s)")
            results.setdefault((corner, netlist), {}).update(found)
        except (CheckError, figures.FigureError) as error:
            errors.append(f"{corner} {netlist} {part}: {error}")
            log(f"{corner} {netlist} {part}: {error}")

    # one thread per job, throttled by the runner's two slots; slow RC tones go first
    order = sorted(jobs, key=lambda job: (job[2] != "tones", job[1] != "rc"))
    threads = [threading.Thread(target=work, args=(job,)) for job in order]
    for thread in threads:
        thread.start()
        thread.join(0.05)
    for thread in threads:
        thread.join()
    return results, errors


# Verdict


def judge(corners, results, parts):
    """Misses at each corner; a figure that was not read is a miss."""
    wanted = [name for name in FIGURES
              if (name == "in_pa" and "noise" in parts) or (name == "im3_dbc" and "tones" in parts)
              or (name not in ("in_pa", "im3_dbc") and "ac" in parts)]
    misses = []
    for corner in corners:
        for netlist in ("c", "rc"):
            found = results.get((corner, netlist), {})
            for name in wanted:
                if name not in found:
                    misses.append(f"{corner}: {name} of the {netlist} netlist was not read")
        rc = results.get((corner, "rc"), {})
        c = results.get((corner, "c"), {})
        for name in wanted:
            if name not in rc:
                continue
            low, high = BOUNDS[name]
            if (low is not None and rc[name] < low) or (high is not None and rc[name] > high):
                misses.append(f"{corner}: {name} {rc[name]:.4g} on the RC netlist is outside "
                              f"{low if low is not None else '-inf'} to {high if high is not None else 'inf'}")
        if "bw_mhz" in rc and "bw_mhz" in c:
            shift = 100 * (rc["bw_mhz"] - c["bw_mhz"]) / c["bw_mhz"]
            if abs(shift) > BW_SHIFT_PCT:
                misses.append(f"{corner}: bandwidth moves {shift:+.2f}% with wiring resistance, "
                              f"more than {BW_SHIFT_PCT}%")
        if "att600_db" in rc and "att600_db" in c:
            shift = rc["att600_db"] - c["att600_db"]
            if abs(shift) > ATT_SHIFT_DB:
                misses.append(f"{corner}: 600 MHz attenuation moves {shift:+.2f} dB with wiring "
                              f"resistance, more than {ATT_SHIFT_DB} dB")
    return misses


def agreement(corners, searches, results):
    """The held capacitance-only deck must give the search run's own bandwidth."""
    misses = []
    for corner in corners:
        held = results.get((corner, "c"), {}).get("bw_mhz")
        if held is None:
            continue
        searched = searches[corner][0]["bw_mhz"]
        if abs(held - searched) > SEARCH_AGREEMENT_PCT / 100 * searched:
            misses.append(f"{corner}: the held capacitance-only deck gives {held:.2f} MHz against "
                          f"{searched:.2f} MHz in the search run, so the decks are not the sign-off's")
    return misses


# Report


def number(value, digits=2):
    return "n/a" if value is None else f"{value:.{digits}f}"


def write_doc(path, run, corners, searches, results, rows, cpu, misses):
    lines = [
        "# Wiring resistance of the drawn core",
        "",
        "The sign-off simulates the drawn biquad and negative capacitance from a capacitance-only",
        "extraction with merged fingers. `make rc-check` extracts the same layout again with wiring",
        "resistance (a copy of each block's configuration with `parasitics = \"rc\"`, then `signoff",
        "extract`), solves the resistor network of every signal net, and simulates both netlists at",
        "tt, ss_cold and ff_hot. Magic's RC netlist keeps every finger and has the schematic's port",
        "order, so it replaces the merged block in the run's cells as it is.",
        "",
        "Each corner holds the filter at the code of one capacitance-only search run (`signoff sim",
        "signoff/alabq.toml response --corner C --samples 0`). The replica is its own block and does",
        "not see the filter's wiring, so the RC netlist is simulated at the same code. The decks are",
        "the response, noise and intermod benches with the code held, the supply steady and the logic",
        "in reset, under the model header and corner settings of that search run. The check fails when",
        f"the bandwidth moves more than {BW_SHIFT_PCT:g}% or the 600 MHz attenuation more than",
        f"{ATT_SHIFT_DB:g} dB between the netlists, when a figure of the RC netlist misses its row, or",
        "when a figure is not read.",
        "",
        f"Run: {run}.",
        "",
        "## Figures",
        "",
        "C is the capacitance-only netlist that the sign-off simulates and RC the netlist with wiring",
        "resistance. The differences are RC less C. The last column is Magic's capacitance-only",
        "netlist before its fingers are merged, which has the RC netlist's devices without its",
        "resistors, so it tells the wiring's share of a change from that of the merging.",
        "",
        "| Corner | Code | Bandwidth C / RC (MHz) | Change (%) | Attenuation at 600 MHz C / RC (dB) | Change (dB) "
        "| Peaking C / RC (dB) | Gain at 20 MHz C / RC (dB) | IM3 C / RC (dBc) | Noise at 10 MHz C / RC (pA/rtHz) "
        "| Bandwidth, unmerged C (MHz) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        c = results.get((corner, "c"), {})
        rc = results.get((corner, "rc"), {})

        def pair(name, digits=2):
            return f"{number(c.get(name), digits)} / {number(rc.get(name), digits)}"

        bw_change = (100 * (rc["bw_mhz"] - c["bw_mhz"]) / c["bw_mhz"]
                     if "bw_mhz" in c and "bw_mhz" in rc else None)
        att_change = rc["att600_db"] - c["att600_db"] if "att600_db" in c and "att600_db" in rc else None
        lines.append(f"| {corner} | {int(searches[corner][0]['cal_code'])} | {pair('bw_mhz', 1)} | "
                     f"{number(bw_change)} | {pair('att600_db')} | {number(att_change)} | "
                     f"{pair('peaking_db')} | {pair('gain20_db')} | {pair('im3_dbc', 1)} | {pair('in_pa')} | "
                     f"{number(results.get((corner, 'fingers'), {}).get('bw_mhz'), 1)} |")
    lines += [
        "",
        "The rows on the RC netlist are those of the sign-off: bandwidth 138 to 162 MHz, attenuation",
        "28 dB or more, peaking 1.0 dB or less, gain at 20 MHz within 1.5 dB, IM3 of two 40 uA tones",
        "at 20 and 25 MHz -45 dBc or less, and input noise 15 pA/rtHz or less.",
        "",
        "## Verdict",
        "",
    ]
    if misses:
        lines.append("The check fails:")
        lines.append("")
        lines += [f"- {miss}" for miss in misses]
    else:
        lines.append("Every bound is met at every corner.")
    lines += [
        "",
        "## Series resistance",
        "",
        "Each figure is the resistance of the net's wiring from its port, or for an internal net from",
        "the named driver's pins tied together, to one group of terminals. Lumped ties the group's pins",
        "together and is the series resistance that the group sees as a whole. Farthest is the largest",
        "resistance to a single pin with the other pins open. Source and drain pins, MIM plates and",
        "resistor ends are solved. Gate pins are listed apart, because their figure is mostly the",
        "device's own gate poly, and body taps are left out.",
        "",
        "| Block | Net | From | Worst group | Lumped (ohm) | Farthest pin (ohm) | Gates, lumped / farthest (ohm) |",
        "|---|---|---|---|---|---|---|",
    ]
    for cell in CELLS:
        for net, driver in NETS[cell]:
            results_net = [row[3] for row in rows if row[0] == cell and row[1] == net]
            lumped, farthest = rc_network.worst(results_net)
            gate_lumped, gate_farthest = rc_network.worst(results_net, rc_network.GATE_ROLES)
            start = "port" if driver is None else rc_network.group_label(driver)
            gates = ("none" if gate_lumped is None
                     else f"{gate_lumped.lumped_ohm:.1f} / {gate_farthest.worst_ohm:.0f}")
            lines.append(f"| {cell} | {net} | {start} | {lumped.group} | {lumped.lumped_ohm:.2f} | "
                         f"{farthest.worst_ohm:.1f} ({farthest.group}) | {gates} |")
    lines += [
        "",
        "Every group of every net is printed by the run.",
        "",
        "## Run time",
        "",
        "CPU seconds of each corner, single-threaded runs.",
        "",
        "| Corner | Search | C: AC, noise, tones | RC: AC, noise, tones | Unmerged C: AC |",
        "|---|---|---|---|---|",
    ]
    for corner in corners:
        def seconds(netlist):
            return ", ".join(number(cpu.get((corner, f"{netlist} {part}")), 0) for part in ("ac", "noise", "tones"))
        lines.append(f"| {corner} | {number(cpu.get((corner, 'search')), 0)} | {seconds('c')} | {seconds('rc')} | "
                     f"{number(cpu.get((corner, 'fingers ac')), 0)} |")
    lines.append("")
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def print_resistance(rows):
    for cell, net, start, result in rows:
        log(f"{cell} {net} from {start}: {result.group}, {result.pins} pins, "
            f"lumped {result.lumped_ohm:.2f} ohm, farthest {result.worst_ohm:.1f} ohm")


def main(argv=None):
    parser = argparse.ArgumentParser(description="wiring-resistance check of the drawn core")
    parser.add_argument("--corners", default=" ".join(CORNERS))
    parser.add_argument("--parts", default="ac noise tones")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "rc"))
    parser.add_argument("--doc", default=os.path.join(ROOT, "doc", "rc-check.md"))
    parser.add_argument("--run", required=True, help="words that name this run in the document")
    args = parser.parse_args(argv)
    corners = args.corners.split()
    parts = args.parts.split()
    unknown = [part for part in parts if part not in CONTROLS] + [c for c in corners if c not in CORNERS]
    if unknown:
        parser.error(f"unknown corner or part {', '.join(unknown)}")
    os.makedirs(args.out, exist_ok=True)
    runner = Runner()

    try:
        netlists = extract_rc(args.out)
        rows = resistance_table(netlists)
        print_resistance(rows)
        searches = search_codes(corners, args.out, runner)
        for corner in corners:
            log(f"{corner}: code {int(searches[corner][0]['cal_code'])} from the capacitance-only search")
        results, errors = simulate(corners, searches, netlists, args.out, runner, parts)
    except (CheckError, NetworkError, figures.FigureError, OSError) as error:
        log(f"FAIL: {error}")
        return 1

    misses = errors + agreement(corners, searches, results) + judge(corners, results, parts)
    write_doc(args.doc, args.run, corners, searches, results, rows, runner.cpu, misses)
    log(f"wrote {os.path.relpath(args.doc, ROOT)}")
    for corner in corners:
        total = sum(seconds for (where, _), seconds in runner.cpu.items() if where == corner)
        log(f"{corner}: {total:.0f} CPU-s in all")
    for miss in misses:
        log(f"miss: {miss}")
    log("FAIL" if misses else "PASS")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
