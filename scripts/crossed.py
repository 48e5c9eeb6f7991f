#!/usr/bin/env python3
"""alabq crossed-corner table"""

import argparse
import os
import re
import sys

# Figures in the table: bench.figure, heading, lower and upper limit (None: none)
COLUMNS = [
    ("startup.start_us", "start-up (us)", None, 5),
    ("startup.start_ok_us", "bias_ok (us)", None, 5),
    ("stability.min_conductance_us", "least Re(Y) (uS)", 0, None),
    ("kick.residual_pct", "kick (%)", None, 1),
    ("cmfb.phase_margin_deg", "CM margin (deg)", 45, None),
    ("cmfb.loop_gain_db", "CM loop gain (dB)", 30, None),
    ("cmfb.cm_current_ua", "CM load current (uA)", None, 5),
    ("headroom.min_margin_mv", "headroom (mV)", 0, None),
    ("response.cal_code", "code", 1, 14),
    ("response.bw_mhz", "bw (MHz)", 138, 162),
    ("response.att600_db", "att. 600 MHz (dB)", 28, None),
    ("response.peaking_db", "peaking (dB)", None, 1.0),
    ("response.gain20_db", "gain 20 MHz (dB)", -1.5, 1.5),
    ("noise.in_pa", "noise (pA/rtHz)", None, 15),
    ("intermod.im3_dbc", "IM3 (dBc)", None, -45),
]

LINE = re.compile(r"^(\w+) (\S+?)( vocm=[\d.]+)?: (.*)$")


def read_logs(folder):
    """Figures per (corner, vocm) from the signoff sim logs in folder."""
    values = {}
    if not os.path.isdir(folder):
        raise SystemExit(f"crossed: error: {folder} not found; run make crossed first")
    for name in sorted(os.listdir(folder)):
        if not name.endswith(".log"):
            continue
        with open(os.path.join(folder, name)) as handle:
            for line in handle:
                match = LINE.match(line.strip())
                if not match or "=" not in match.group(4):
                    continue
                bench, corner, vocm, rest = match.groups()
                key = (corner, (vocm or " vocm=1.0").split("=")[1])
                for item in rest.split(", "):
                    if "=" not in item:
                        continue
                    figure, value = item.split("=", 1)
                    try:
                        values.setdefault(key, {})[f"{bench}.{figure}"] = float(value)
                    except ValueError:
                        continue
    read_run_logs(folder, values)
    return values


RUN_FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$")


def read_run_logs(folder, values):
    """Add the figures that signoff's one-line summary leaves out ('and 1 more') from each run's log."""
    for run in sorted(os.listdir(folder)):
        spec = os.path.join(folder, run, "spec")
        if not os.path.isdir(spec):
            continue
        for bench in os.listdir(spec):
            if not os.path.isdir(os.path.join(spec, bench)):
                continue
            for where in os.listdir(os.path.join(spec, bench)):
                corner, _, vocm = where.partition("_vocm_")
                key = (corner, vocm or "1.0")
                for log in ("run.log", "post.log"):
                    path = os.path.join(spec, bench, where, log)
                    if not os.path.isfile(path):
                        continue
                    with open(path) as handle:
                        for line in handle:
                            match = RUN_FIGURE.match(line.strip())
                            if match:
                                values.setdefault(key, {}).setdefault(f"{bench}.{match.group(1)}", float(match.group(2)))


def cell(value, low, high):
    if value is None:
        return "none", True
    miss = (low is not None and value < low) or (high is not None and value > high)
    text = f"{value:.4g}"
    return (f"**{text}**" if miss else text), miss


def table(values, corners, run):
    heading = ["corner", "vocm (V)"] + [column[1] for column in COLUMNS]
    lines = [
        "# Crossed corners",
        "",
        f"These figures come from {run}. The biquad and the negative capacitance are",
        "simulated from their extracted layout and the other blocks from their schematics, as in the",
        "sign-off. Each row is one corner at one vocm. A figure in bold misses the specification's",
        "limit for that figure, and 'none' means that the bench gave no value there. The code column",
        "is held to 1 to 14 here, which keeps the search off the ends of the trim range, and the",
        "headroom to 0 mV or more; the sign-off holds the locked corners to 2 to 13 and 50 mV.",
        "",
        "| " + " | ".join(heading) + " |",
        "|" + "---|" * len(heading),
    ]
    misses = []
    for corner in corners:
        for vocm in ("1.0", "1.1"):
            row = values.get((corner, vocm))
            if row is None:
                continue
            cells = [corner, vocm]
            for figure, name, low, high in COLUMNS:
                text, miss = cell(row.get(figure), low, high)
                if miss and (figure in row or vocm == "1.0"):
                    misses.append(f"{corner} at vocm {vocm}: {name} {text.strip('*')}")
                cells.append(text if (figure in row or vocm == "1.0") else "")
            lines.append("| " + " | ".join(cells) + " |")
    lines += ["", "## Misses", ""]
    lines += [f"- {miss}" for miss in misses] or ["None."]
    return "\n".join(lines) + "\n", misses


def main():
    parser = argparse.ArgumentParser(description="write the crossed-corner table")
    parser.add_argument("--logs", default="build/crossed")
    parser.add_argument("--out", default="doc/crossed.md")
    parser.add_argument("--run", required=True, help="words naming the run")
    parser.add_argument("--corners", required=True)
    args = parser.parse_args()
    values = read_logs(args.logs)
    if not values:
        print(f"crossed: error: no figures found in {args.logs}", file=sys.stderr)
        return 1
    text, misses = table(values, args.corners.split(), args.run)
    with open(args.out, "w") as handle:
        handle.write(text)
    print(f"crossed: wrote {args.out}, {len(misses)} misses")
    return 0


if __name__ == "__main__":
    sys.exit(main())
