#!/usr/bin/env python3
"""alabq datasheet from a sign-off run"""

import argparse
import csv
import math
import os
import re
import statistics
import subprocess
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import curves  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")

# Source of each bench's figures. Every other bench simulates the extracted biquad and
# negative capacitance with the other blocks as schematics, which signoff's own table
# calls schematic.
SOURCES = {
    "startup": "schematic",
    "model": "model, fitted to the extracted core",
    "logic": "model with the RTL and gate netlist (Icarus)",
    "reset": "RTL and gate netlist (Icarus)",
    "flow": "OpenROAD flow, placed and routed",
}
MIXED = "extracted core, schematic blocks"
MODEL_AGAINST = {"model_bandwidth": "model against the extracted core"}

# The search transient runs on for 50 ns after cal_done rises.
RUN_ON_US = 0.05

MODEL_PARAMETERS = (
    ("gain_db", "in-band gain", "dB"),
    ("f0_mhz", "pole frequency at code 8", "MHz"),
    ("q", "Q at code 8", ""),
    ("q_slope", "change of Q per code", ""),
    ("trim_lsb_pct", "trim law, first-order term", "% per code"),
    ("trim_curve_pct", "trim law, second-order term", "% per code squared"),
    ("in_pa", "input noise at 10 MHz", "pA/rtHz"),
    ("a3_per_ma2", "third-order coefficient on the output current", "1/mA^2"),
    ("rep_rate_mv_per_ns", "replica integration rate at code 8", "mV/ns"),
    ("rep_lsb_pct", "replica capacitance step", "% per code"),
    ("vref_mv", "comparator threshold", "mV"),
    ("rep_max_mv", "replica swing limit", "mV"),
    ("rep_fit_mv", "worst residual of the replica fit", "mV"),
    ("cal_code", "code of the model's own search", ""),
    ("cal_bw_mhz", "model bandwidth at that code", "MHz"),
    ("bw_error_pct", "worst bandwidth error against the transistors, 16 codes", "%"),
)

PINS = (
    ("inp, inn", "in", "common mode 0.75 V (vicm)", "mixer current, 40 uA peak differential per tone"),
    ("outp, outn", "out", "vocm", "filtered current into the next stage, 500 ohm to vocm and 1 pF to vss"),
    ("vocm", "in", "1.0 to 1.1 V", "next stage's input common mode, the output loop's reference"),
    ("clk", "in", "1.8 V CMOS, 20 MHz", "bench clock, the calibration's time reference"),
    ("rst_n", "in", "1.8 V CMOS", "low resets and holds the search; release starts calibration"),
    ("cal_done", "out", "1.8 V CMOS", "high once the trim code is set"),
    ("vdd, vss", "supply", "1.62 to 1.98 V", "one supply"),
)

CURVES = (
    ("response_corners.png", "Calibrated response at the three corners"),
    ("response_tt.png", "Calibrated and uncalibrated response, tt"),
    ("response_codes.png", "Response at every trim code, tt"),
    ("noise_density.png", "Input-referred noise density"),
    ("two_tone.png", "Two-tone output spectrum, tt"),
    ("channel_tt.png", "Whole channel at tt after its search: the 20 and 150 MHz tones"),
    ("model_sweep.png", "Model tone sweep against the transistors"),
    ("model_compression.png", "Model blocker compression (the model's claim)"),
)
LAYOUT_PICTURE = ("core.png", "Layout of the core")


class DatasheetError(Exception):
    pass


# Reading


def read_limits(path):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}")
    return data.get("spec", [])


def read_values(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path} not found; run signoff first")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        needed = {"row", "where", "value", "unit", "netlist"}
        if not reader.fieldnames or not needed <= set(reader.fieldnames):
            raise DatasheetError(f"{path} lacks the columns {sorted(needed)}")
        for record in reader:
            try:
                record["number"] = float(record["value"])
            except ValueError:
                raise DatasheetError(f"{path}: not a number for {record['row']}: {record['value']!r}")
            values.setdefault(record["row"], []).append(record)
    return values


def read_figures(path):
    """'name = number' lines of a bench log."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path} not found")
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^(\w+) = (\S+)\s*$", line)
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise DatasheetError(f"{path}: not a number: {line.strip()!r}")
    return figures


def search_end_us(path):
    """Time at which a calibrated bench's search transient ended, from its run log."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path} not found")
    with open(path) as handle:
        for line in handle:
            match = re.search(r"search ended with code (\d+), cal_done (\d), at ([0-9.eE+-]+) us, "
                              r"reset released at ([0-9.eE+-]+) us", line)
            if match:
                if match.group(2) != "1":
                    raise DatasheetError(f"{path}: the search did not finish")
                return int(match.group(1)), float(match.group(3)) - float(match.group(4))
    raise DatasheetError(f"{path}: no search line")


def calibration_time_us(search_end):
    """Time from the release of rst_n to cal_done, from the end of the search after the release."""
    time = search_end - RUN_ON_US
    if time <= 0:
        raise DatasheetError(f"search ended at {search_end} us, before the reset was released")
    return time


def table_lines(path):
    """The first Markdown table of a generated document."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path} not found")
    lines, started = [], False
    with open(path) as handle:
        for line in handle:
            if line.startswith("|"):
                lines.append(line.rstrip("\n"))
                started = True
            elif started:
                break
    if len(lines) < 3:
        raise DatasheetError(f"{path} holds no table")
    return lines


def first_sentence_with(path, word):
    with open(path) as handle:
        text = " ".join(" ".join(line for line in handle if not line.startswith("#")).split())
    for sentence in re.split(r"(?<=\.) ", text):
        if word in sentence:
            return sentence
    raise DatasheetError(f"{path}: no sentence naming {word}")


def layout_size_um(path, cell):
    try:
        import klayout.db as db
    except ImportError:
        raise DatasheetError("the klayout module is not installed (pip install klayout)")
    if not os.path.isfile(path):
        raise DatasheetError(f"{path} not found; run make layout")
    layout = db.Layout()
    layout.read(path)
    top = layout.cell(cell)
    if top is None:
        raise DatasheetError(f"{path} has no cell {cell}")
    box = top.dbbox()
    return box.width(), box.height()


# Figures of the table


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']}")
    if "max" in row:
        parts.append(f"at most {row['max']}")
    text = ", ".join(parts) if parts else "reported"
    return text + (" (stretch)" if row.get("stretch") else "")


def corner_of(record):
    return record["where"].split()[0]


def cell_text(records, corner):
    """One value, or the least and greatest of several (samples, other settings)."""
    numbers = [record["number"] for record in records if corner_of(record) == corner]
    if not numbers:
        return ""
    if len(numbers) == 1:
        return f"{numbers[0]:.4g}"
    return f"{min(numbers):.4g} to {max(numbers):.4g} ({len(numbers)} runs)"


def margin(row, numbers):
    """Least distance to the row's limits over all its values; negative when one misses."""
    if not numbers:
        return None
    margins = []
    if "min" in row:
        margins.append(min(numbers) - row["min"])
    if "max" in row:
        margins.append(row["max"] - max(numbers))
    return min(margins) if margins else None


def source_of(row):
    if row["name"] in MODEL_AGAINST:
        return MODEL_AGAINST[row["name"]]
    return SOURCES.get(row["figure"].split(".")[0], MIXED)


def spread(numbers):
    mean = statistics.fmean(numbers)
    sigma = statistics.stdev(numbers) if len(numbers) > 1 else 0.0
    return min(numbers), max(numbers), mean, sigma


# Writing


def specification_section(rows, values):
    lines = [
        "## Specification",
        "",
        "Margin is the least distance to the limit over the three corners (and every sample of a",
        "mismatch row), in the row's unit. An empty cell is a corner that the row does not judge.",
        "Rows with one value are stated at tt alone or run once, as their names in",
        "`signoff/alabq.toml` and the locked limits give.",
        "",
        "| Row | Figure | Limit | Unit | tt | ss_cold | ff_hot | Margin | Source |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        records = values.get(row["name"], [])
        cells = [cell_text(records, corner) for corner in CORNERS]
        least = margin(row, [record["number"] for record in records])
        margin_text = "" if least is None else f"{least:.4g}"
        source = source_of(row) if records else "not measured"
        lines.append(f"| {row['name']} | {row['figure']} | {limit_text(row)} | {row.get('unit', '')} | "
                     + " | ".join(cells) + f" | {margin_text} | {source} |")
    return lines


def mismatch_section(rows, values):
    lines = [
        "## Mismatch",
        "",
        "Fixed-seed mismatch samples of the whole channel at tt.",
        "",
        "| Row | Samples | Least | Greatest | Mean | Sigma | Unit |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        if not row.get("samples"):
            continue
        numbers = [record["number"] for record in values.get(row["name"], [])]
        if not numbers:
            lines.append(f"| {row['name']} | not measured | | | | | {row.get('unit', '')} |")
            continue
        low, high, mean, sigma = spread(numbers)
        lines.append(f"| {row['name']} | {len(numbers)} | {low:.4g} | {high:.4g} | {mean:.4g} | {sigma:.3g} | "
                     f"{row.get('unit', '')} |")
    return lines


def calibration_section(run_folder, model_figures):
    lines = [
        "## Calibration",
        "",
        "Time from the release of rst_n to cal_done, and the code found. The transistor figure is",
        "the response bench's search transient with the logic as the kit's cells. That bench",
        "releases rst_n as the supply ramp ends, so its time includes the wait for bias_ok (row",
        "bias_ok_startup). The model figure is the model's own search with the RTL on a steady",
        "supply, so it is the search alone, which ends on the 38th clock edge after the release.",
        "",
        "| Corner | Code, transistors | Time, transistors (us) | Code, model | Time, model (us) |",
        "|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        code, end = search_end_us(os.path.join(run_folder, "spec", "response", corner, "run.log"))
        model = model_figures.get(corner, {})
        model_code = f"{int(model['cal_code'])}" if "cal_code" in model else ""
        model_time = f"{model['cal_time_us']:.3f}" if "cal_time_us" in model else ""
        lines.append(f"| {corner} | {code} | {calibration_time_us(end):.3f} | {model_code} | {model_time} |")
    return lines


def model_section(model_figures):
    lines = [
        "## Model parameters",
        "",
        "Fitted by the model bench at each corner from the extracted filter's AC response at codes",
        "2, 8 and 13, its .noise at 10 MHz, a 310 ns two-tone run at code 8 and the replica's end",
        "voltage at every code. The model's bandwidth is measured from its own tones in Icarus at",
        "all 16 codes.",
        "",
        "| Parameter | Meaning | Unit | " + " | ".join(CORNERS) + " |",
        "|---|---|---|" + "---|" * len(CORNERS),
    ]
    for name, meaning, unit in MODEL_PARAMETERS:
        cells = [f"{model_figures[c][name]:.4g}" if name in model_figures.get(c, {}) else "" for c in CORNERS]
        lines.append(f"| {name} | {meaning} | {unit} | " + " | ".join(cells) + " |")
    return lines


def main(argv):
    parser = argparse.ArgumentParser(description="Write the datasheet from a sign-off run.")
    parser.add_argument("--runs", default="build/signoff/alabq", help="signoff's folder of the run")
    parser.add_argument("--limits", default="signoff/alabq.limits.toml")
    parser.add_argument("--config", default="signoff/alabq.toml")
    parser.add_argument("--layout", default="build/layout")
    parser.add_argument("--run", required=True, help="words that name the run, such as the command and date")
    parser.add_argument("--out", default="doc/datasheet.md")
    parser.add_argument("--commit", help="commit of the run; the checkout's HEAD when left out")
    arguments = parser.parse_args(argv)

    rows = read_limits(arguments.limits) + read_limits(arguments.config)
    values = read_values(os.path.join(arguments.runs, "spec", "values.csv"))
    model_figures = {}
    for corner in CORNERS:
        log = os.path.join(arguments.runs, "spec", "model", corner, "command.log")
        if os.path.isfile(log):
            model_figures[corner] = read_figures(log)
    commit = arguments.commit
    if not commit:
        try:
            commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                                    check=True).stdout.strip()
        except (OSError, subprocess.CalledProcessError):
            commit = "unknown"

    biquad = layout_size_um(os.path.join(arguments.layout, "alabq_biquad.gds"), "alabq_biquad")
    ncap = layout_size_um(os.path.join(arguments.layout, "alabq_ncap.gds"), "alabq_ncap")
    power = [record["number"] for record in values.get("power", []) if corner_of(record) == "tt"]

    lines = [
        "# alabq datasheet",
        "",
        "alabq is a current-in, current-out channel-select filter for receivers on SKY130: a",
        "regulated common-gate biquad with a negative capacitance at its input, calibrated once",
        "after reset by a replica integrator, a StrongARM comparator and a 4-bit search. The mixer",
        "is a current source with 1 kOhm across the inputs and 1 pF from each input to vss, and each",
        "output drives 500 ohm (res_high_po, w 2.85 um, l 3.13 um) to vocm and 1 pF (cap_mim_m3_1)",
        "to vss. The response depends on this load, and the figures hold for it.",
        "",
        f"Generated by `make datasheet` from {arguments.run}, at commit {commit}. The Source",
        "column names what each figure was simulated on. The biquad and the negative capacitance",
        "are simulated from their extracted layout (fingers merged) and the other blocks from their",
        "schematics with estimated wire loads. Model figures come from the real-number model with",
        "the parameters fitted at the same corner.",
        "",
    ]
    lines += specification_section(rows, values) + [""]
    lines += mismatch_section(rows, values) + [""]
    lines += calibration_section(arguments.runs, model_figures) + [""]
    lines += [
        "## Power and area",
        "",
        f"Power at tt, 1.8 V, after calibration: {power[0]:.3g} mW (row power)." if power else
        "Power at tt: not measured in this run.",
        "",
        "| Block | Width (um) | Height (um) | Area (um2) |",
        "|---|---|---|---|",
        f"| alabq_biquad with its trim banks | {biquad[0]:.1f} | {biquad[1]:.1f} | {biquad[0] * biquad[1]:.0f} |",
        f"| alabq_ncap with its trim bank | {ncap[0]:.1f} | {ncap[1]:.1f} | {ncap[0] * ncap[1]:.0f} |",
        "",
        "The bias, common-mode loops, replica, comparator and logic are not drawn yet, so the area",
        "is that of the drawn core alone.",
        "",
        "## Pins",
        "",
        "| Pin | Direction | Level | Use |",
        "|---|---|---|---|",
    ]
    lines += [f"| {pin} | {direction} | {level} | {use} |" for pin, direction, level, use in PINS]
    lines += [""] + model_section(model_figures) + [""]
    lines += [
        "## Mixer source range",
        "",
        "Rs is across the inputs, and Cs is from each input to vss.",
        first_sentence_with("doc/source-range.md", "Written by"),
        "",
    ] + table_lines("doc/source-range.md") + [""]
    lines += [
        "## Crossed corners",
        "",
        first_sentence_with("doc/crossed.md", "come from"),
        "Bold figures miss the specification's limit. These corners are outside the sign-off.",
        "",
    ] + table_lines("doc/crossed.md") + [""]
    lines += ["## Curves", "",
              f"Every curve below comes from {arguments.run}, drawn by `make plots`, which also",
              "writes the model's records of that run into `model-records.md`. The circuit's own drops",
              "under a blocker are the rows blocker_600 and blocker_100 above, and `make blocker-records`",
              "writes its 1 dB points to `blocker-records.md`.",
              ""]
    for name, title in CURVES:
        path = os.path.join(os.path.dirname(arguments.out), name)
        if not os.path.isfile(path):
            raise DatasheetError(f"missing curve {name}; run make plots")
        try:
            made_by = curves.run_of(path)
        except ValueError as error:
            raise DatasheetError(str(error))
        if made_by != arguments.run:
            raise DatasheetError(f"{name} comes from '{made_by}', not from '{arguments.run}'; run make plots")
        lines += [f"![{title}]({name})", "", f"{title}. From {made_by}.", ""]
    name, title = LAYOUT_PICTURE
    if not os.path.isfile(os.path.join(os.path.dirname(arguments.out), name)):
        raise DatasheetError(f"missing {name}; run make layout")
    lines += [f"![{title}]({name})", "", f"{title}, drawn by `make layout` (layout/core.py) at commit {commit}.", ""]
    with open(arguments.out, "w") as handle:
        handle.write("\n".join(lines))
    print(f"datasheet: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except DatasheetError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        sys.exit(1)
