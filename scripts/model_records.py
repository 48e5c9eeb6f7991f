#!/usr/bin/env python3
"""alabq model records: long tone sweep and blocker compression"""

import argparse
import math
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model  # noqa: E402
sys.path.insert(0, os.path.join(ROOT, "scripts"))
from curves import save  # noqa: E402
from figures import FigureError, read_table, value_at_log  # noqa: E402

RECORD_DT = 20e-12
SWEEP_WINDOW_NS = 1000.0
SWEEP_SETTLE_NS = 100.0
SWEEP_TONE_A = 4e-6
SWEEP_GROUP = 12
BLOCKERS = (100e6, 600e6)
BLOCKER_RANGE_A = (10e-6, 5e-3)
BLOCKER_STEPS = 31
SIGNAL_A = 4e-6
COMPRESSION_WINDOW_NS = 200.0
COMPRESSION_SETTLE_NS = 50.0


def sweep_frequencies():
    """1 MHz to 2 GHz, 20 a decade, on the 1 MHz grid of the sweep's window."""
    raw = np.logspace(6, math.log10(2e9), 67)
    return sorted({round(f / 1e6) * 1e6 for f in raw})


def compression_point(amplitudes, gains_db):
    """Blocker amplitude at which the signal gain has fallen 1 dB from its small-blocker value,
    interpolated in log amplitude; None when it never falls that far."""
    level = gains_db[0] - 1.0
    for index in range(1, len(amplitudes)):
        if gains_db[index - 1] >= level > gains_db[index]:
            x0, x1 = math.log10(amplitudes[index - 1]), math.log10(amplitudes[index])
            share = (gains_db[index - 1] - level) / (gains_db[index - 1] - gains_db[index])
            return 10 ** (x0 + share * (x1 - x0))
    return None


def corner_run(run_folder, corner, pattern="{runs}/{corner}/spec/model/{corner}"):
    """The model bench's folder of one corner, with its parameters and the code it found."""
    folder = pattern.format(runs=run_folder, corner=corner)
    params = os.path.join(folder, "model_params.svh")
    log = os.path.join(folder, "command.log")
    for path in (params, log):
        if not os.path.isfile(path):
            raise FigureError(f"missing {path}; run make model-records, which runs the model bench first")
    code = None
    with open(log) as handle:
        for line in handle:
            match = re.match(r"^cal_code = (\d+)\s*$", line)
            if match:
                code = int(match.group(1))
    if code is None:
        raise FigureError(f"{log}: no cal_code line")
    return folder, params, code


def prepare(folder, params, work):
    """Copy the corner's parameters with the record's finer step, and compile the tone bench."""
    os.makedirs(work, exist_ok=True)
    with open(params) as handle:
        text = handle.read()
    text, count = re.subn(r"localparam real P_DT = [^;]+;", f"localparam real P_DT = {RECORD_DT:.9e};", text)
    if count != 1:
        raise FigureError(f"{params}: no P_DT line")
    with open(os.path.join(work, "model_params.svh"), "w") as handle:
        handle.write(text)
    model.compile_model(work, "model_tones_tb.sv", "tones.vvp")


def tone_sweep(work, code):
    frequencies = sweep_frequencies()
    lines = []
    for start in range(0, len(frequencies), SWEEP_GROUP):
        group = frequencies[start:start + SWEEP_GROUP]
        lines.extend(model.tone_run(code, [(f, SWEEP_TONE_A) for f in group],
                                    settle_ns=SWEEP_SETTLE_NS, window_ns=SWEEP_WINDOW_NS))
    rows = model.model_tones(work, lines, "sweep")
    points = sorted((row[1], row[3] / row[2]) for row in rows)
    if len(points) != len(frequencies):
        raise FigureError(f"{len(points)} sweep results for {len(frequencies)} tones")
    return np.array([p[0] for p in points]), 20 * np.log10(np.array([p[1] for p in points]))


def compression(work, code, blocker):
    amplitudes = np.logspace(math.log10(BLOCKER_RANGE_A[0]), math.log10(BLOCKER_RANGE_A[1]), BLOCKER_STEPS)
    lines = []
    for amplitude in amplitudes:
        lines.extend(model.tone_run(code, [(20e6, SIGNAL_A), (blocker, amplitude)],
                                    settle_ns=COMPRESSION_SETTLE_NS, window_ns=COMPRESSION_WINDOW_NS))
    rows = model.model_tones(work, lines, f"blocker{int(blocker / 1e6)}")
    signal = [row for row in rows if abs(row[1] - 20e6) < 1.0]
    if len(signal) != len(amplitudes):
        raise FigureError(f"{len(signal)} signal results for {len(amplitudes)} blocker levels")
    gains = np.array([20 * math.log10(row[3] / row[2]) for row in signal])
    return amplitudes, gains


def plot(pyplot, results, out_folder, run):
    figure, axes = pyplot.subplots(figsize=(6.4, 3.8), dpi=100)
    for corner, result in results.items():
        line, = axes.semilogx(result["sweep_f"] / 1e6, result["sweep_db"],
                              label=f"{corner} model, code {result['code']}")
        axes.semilogx(result["ac_f"] / 1e6, result["ac_db"], ":", color=line.get_color(),
                      label=f"{corner} transistors (ac)")
    axes.set_xlim(1, 2000)
    axes.set_ylim(-70, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("current gain (dB)")
    axes.set_title("model tone sweep at the calibrated code")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left", fontsize=7)
    save(figure, os.path.join(out_folder, "model_sweep.png"), run)

    figure, axes = pyplot.subplots(figsize=(6.4, 3.8), dpi=100)
    for corner, result in results.items():
        for blocker, style in zip(BLOCKERS, ("-", "--")):
            amplitudes, gains = result["blockers"][blocker]
            axes.semilogx(amplitudes * 1e3, gains - gains[0], style,
                          label=f"{corner}, blocker {blocker / 1e6:.0f} MHz")
    axes.axhline(-1.0, color="gray", linewidth=0.8)
    axes.set_xlabel("blocker amplitude, peak (mA)")
    axes.set_ylabel("20 MHz gain change (dB)")
    axes.set_title("model blocker compression")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left", fontsize=7)
    save(figure, os.path.join(out_folder, "model_compression.png"), run)


def write_record(results, path, run):
    lines = [
        "# Model records",
        "",
        "The real-number model (model/alabq_channel.sv) with the parameters that the model bench",
        "fitted at each corner, held at the code that the model's own search found. Written by",
        f"`make model-records` ({run}). These are records on the model, outside the sign-off.",
        "",
        "## Tone sweep",
        "",
        f"Tones of {SWEEP_TONE_A * 1e6:.0f} uA from 1 MHz to 2 GHz, {SWEEP_GROUP} at a time, at a "
        f"{RECORD_DT * 1e12:.0f} ps step. The transistor column is the extracted core's AC response "
        "at the same code, from the same run of the model bench.",
        "",
        "| Corner | Code | Gain at 20 MHz (dB) | -3 dB (MHz) | Attenuation at 600 MHz, model (dB) | Same, transistors (dB) | Gain at 2 GHz, model (dB) | Same, transistors (dB) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner, r in results.items():
        lines.append(
            f"| {corner} | {r['code']} | {r['gain20']:.2f} | {r['bw'] / 1e6:.1f} | {r['att600_model']:.1f} | "
            f"{r['att600_ac']:.1f} | {r['at2g_model']:.1f} | {r['at2g_ac']:.1f} |")
    lines += [
        "",
        "The model is held to the transistors on its bandwidth alone. Above the band its second-order",
        "roll-off falls more slowly than the transistors', whose negative capacitance steepens the",
        "edge, so the model gives less attenuation at 600 MHz. Above about 1 GHz the transistors'",
        "response flattens, because the common-gate devices couple the input straight to the output,",
        "and the model falls below it. Use the model for the band and its edge, and the transistor",
        "figures for out-of-band rejection.",
        "",
        "## Blocker compression",
        "",
        f"A {SIGNAL_A * 1e6:.0f} uA tone at 20 MHz with a blocker whose amplitude rises from "
        f"{BLOCKER_RANGE_A[0] * 1e6:.0f} uA to {BLOCKER_RANGE_A[1] * 1e3:.0f} mA (peak, differential). "
        "The 1 dB point is the blocker amplitude at which the 20 MHz gain has fallen 1 dB. The model's "
        "third-order term and its 650 uA output limit act on the filtered current, so a blocker above "
        "the band compresses the channel only as far as the filter passes it. The limit is the output "
        "sources' bias, not a fit. These points are the model's claim, not the circuit's. On the "
        "transistors a large blocker also lowers the common-gate devices' mean current and the input "
        "common mode, which the model does not have, so the circuit's own figures are the ones to "
        "design with: the blocker bench's drops at 3 mA of 600 MHz and 0.5 mA of 100 MHz in the "
        "datasheet, and the 1 dB points that `make blocker-records` writes to blocker-records.md.",
        "",
        "| Corner | Blocker (MHz) | 1 dB compression, blocker peak (mA) |",
        "|---|---|---|",
    ]
    for corner, r in results.items():
        for blocker in BLOCKERS:
            point = r["points"][blocker]
            text = f"{point * 1e3:.3f}" if point else f"not reached up to {BLOCKER_RANGE_A[1] * 1e3:.0f}"
            lines.append(f"| {corner} | {blocker / 1e6:.0f} | {text} |")
    lines += ["", "![Tone sweep](model_sweep.png)", "", "![Compression](model_compression.png)", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    print(f"model records: wrote {path}")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", required=True, help="folder of the model bench's runs, one per corner")
    parser.add_argument("--pattern", default="{runs}/{corner}/spec/model/{corner}",
                        help="folder of one corner's model run; {runs}/spec/model/{corner} reads a sign-off run")
    parser.add_argument("--corners", default="tt ss_cold ff_hot")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--run", required=True, help="how the runs were made, for the record")
    args = parser.parse_args(argv)
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as pyplot
    except ImportError:
        raise FigureError("matplotlib is not installed (python3 -m pip install matplotlib)")

    results = {}
    for corner in args.corners.split():
        folder, params, code = corner_run(args.runs, corner, args.pattern)
        work = os.path.join(args.runs, "records", corner)
        print(f"model records: {corner}, code {code}", flush=True)
        prepare(folder, params, work)
        f, gain_db = tone_sweep(work, code)
        ac = read_table(os.path.join(folder, f"ac_code{code}.txt"), 2)
        gain20 = value_at_log(f, gain_db, 20e6)
        result = {
            "code": code, "sweep_f": f, "sweep_db": gain_db, "ac_f": ac[:, 0], "ac_db": ac[:, 1],
            "gain20": gain20,
            "bw": model.model_bandwidth(list(zip(f, 10 ** (gain_db / 20)))),
            "att600_model": gain20 - value_at_log(f, gain_db, 600e6),
            "att600_ac": value_at_log(ac[:, 0], ac[:, 1], 20e6) - value_at_log(ac[:, 0], ac[:, 1], 600e6),
            "at2g_model": value_at_log(f, gain_db, 2e9),
            "at2g_ac": value_at_log(ac[:, 0], ac[:, 1], 2e9),
            "blockers": {}, "points": {},
        }
        for blocker in BLOCKERS:
            amplitudes, gains = compression(work, code, blocker)
            result["blockers"][blocker] = (amplitudes, gains)
            result["points"][blocker] = compression_point(amplitudes, gains)
        results[corner] = result
    plot(pyplot, results, args.out, args.run)
    write_record(results, os.path.join(args.out, "model-records.md"), args.run)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except FigureError as error:
        print(f"model records: error: {error}", file=sys.stderr)
        sys.exit(1)
