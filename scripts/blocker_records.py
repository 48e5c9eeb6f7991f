#!/usr/bin/env python3
"""alabq blocker records on transistors"""

import argparse
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from blocker import tone_drop_db  # noqa: E402
from figures import FigureError, read_pairs, read_table  # noqa: E402

BLOCKERS = ("600", "100")
PATTERN = re.compile(r"^blocker_(600|100)_([0-9.eE+-]+)\.txt$")


def one_db_point(amplitudes, drops_db, level=1.0):
    """Blocker amplitude at which the tone's gain first falls `level` dB below its small-signal
    value, interpolated in log amplitude; None when it never falls that far."""
    if len(amplitudes) != len(drops_db) or not amplitudes:
        raise FigureError("amplitudes and drops differ in length or are empty")
    if any(b <= a for a, b in zip(amplitudes, amplitudes[1:])):
        raise FigureError("blocker amplitudes must rise")
    if drops_db[0] >= level:
        raise FigureError(f"the smallest blocker already drops the tone by {drops_db[0]:.2f} dB")
    for index in range(1, len(amplitudes)):
        if drops_db[index - 1] < level <= drops_db[index]:
            x0, x1 = math.log10(amplitudes[index - 1]), math.log10(amplitudes[index])
            share = (level - drops_db[index - 1]) / (drops_db[index] - drops_db[index - 1])
            return 10 ** (x0 + share * (x1 - x0))
    return None


def corner_drops(folder):
    """Code, small-signal gain and the drop at each blocker amplitude of one corner's sweep."""
    state = read_pairs(os.path.join(folder, "blocker_state.txt"), ("cal_done", "cal_code", "tone_amplitude"))
    if not state["cal_done"] >= 0.5:
        raise FigureError(f"{folder}: cal_done did not rise")
    small = read_pairs(os.path.join(folder, "blocker_ac.txt"), ("ac_re", "ac_im"))
    reference = math.hypot(small["ac_re"], small["ac_im"])
    drops = {name: [] for name in BLOCKERS}
    for name in sorted(os.listdir(folder)):
        match = PATTERN.match(name)
        if not match:
            continue
        table = read_table(os.path.join(folder, name), 3)
        drop = tone_drop_db(table[:, 0], table[:, 1], state["tone_amplitude"], reference)
        drops[match.group(1)].append((float(match.group(2)), drop, float(table[table[:, 0] >= table[-1, 0] - 100e-9, 2].mean())))
    for name in BLOCKERS:
        if len(drops[name]) < 2:
            raise FigureError(f"{folder}: fewer than two {name} MHz runs")
        drops[name].sort()
    return int(state["cal_code"]), reference, drops


def milliamps(value):
    return "not reached" if value is None else f"{value * 1e3:.2f}"


def main():
    parser = argparse.ArgumentParser(description="1 dB blocker points of the transistor sweep")
    parser.add_argument("--runs", required=True, help="folder with one signoff sim output folder per corner")
    parser.add_argument("--corners", required=True)
    parser.add_argument("--out", default="doc")
    parser.add_argument("--run", required=True, help="words that name the run")
    arguments = parser.parse_args()

    rows, curves = [], {}
    try:
        for corner in arguments.corners.split():
            folder = os.path.join(arguments.runs, corner, "spec", "blocker_sweep", corner)
            print(f"blocker_records: reading {folder}")
            code, reference, drops = corner_drops(folder)
            for name in BLOCKERS:
                amplitudes = [a for a, _, _ in drops[name]]
                values = [d for _, d, _ in drops[name]]
                point = one_db_point(amplitudes, values)
                least_cm = min(c for _, _, c in drops[name])
                top = drops[name][-1]
                rows.append(f"| {corner} | {code} | {name} | {milliamps(point)} | {top[0] * 1e3:.2f} mA: {top[1]:.2f} dB "
                             f"| {min(values):.2f} | {least_cm:.3f} |")
                curves[(corner, name)] = (amplitudes, values)
    except FigureError as error:
        print(f"blocker_records: {error}", file=sys.stderr)
        return 1

    lines = [
        "# Blocker records on transistors",
        "",
        "The 20 MHz gain of a 10 uA tone under a blocker at 600 or 100 MHz, on the transistors with",
        "the code that the deck's own search found at that corner (benches/blocker_sweep.sp). The drop",
        "is the tone's gain over the last 100 ns of a 360 ns run against the small-signal AC gain at",
        "20 MHz, and the 1 dB point is interpolated in log amplitude between runs. Amplitudes are peak",
        "differential current. The least input common mode is the lowest of the runs' means over the",
        "same window.",
        f"Written by `make blocker-records` from {arguments.run}.",
        "",
        "| Corner | Code | Blocker (MHz) | 1 dB point (mA) | Largest run | Largest rise of the gain (dB, negative drop) | Least input common mode (V) |",
        "|---|---|---|---|---|---|---|",
    ] + rows + ["", "![Drop of the 20 MHz gain under a blocker](blocker_compression.png)", ""]
    os.makedirs(arguments.out, exist_ok=True)
    path = os.path.join(arguments.out, "blocker-records.md")
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    print(f"blocker_records: wrote {path}")

    try:
        import matplotlib
        matplotlib.use("Agg")
        from matplotlib import pyplot
    except ImportError:
        print("blocker_records: matplotlib is missing, so no curve was drawn", file=sys.stderr)
        return 1
    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=100)
    for (corner, name), (amplitudes, values) in sorted(curves.items()):
        axes.semilogx([a * 1e3 for a in amplitudes], values, marker="o", label=f"{corner}, {name} MHz")
    axes.axhline(1.0, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("blocker, peak differential (mA)")
    axes.set_ylabel("drop of the 20 MHz gain (dB)")
    axes.set_title("transistors, calibrated code")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.text(0.01, 0.01, arguments.run, fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    picture = os.path.join(arguments.out, "blocker_compression.png")
    figure.savefig(picture)
    print(f"blocker_records: wrote {picture}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
