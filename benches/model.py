#!/usr/bin/env python3
"""alabq model fit and check"""

import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from figures import FigureError, data_lines, read_table, response_figures, tone, value_at_log  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CODES = tuple(range(16))
FIT_CODES = (2, 8, 13)
REPLICA_CODES = tuple(range(16))
LINEAR_SHARE = 0.5
INTEGRATION_S = 100e-9
TONE_A = 40e-6
TONE_F = (20e6, 25e6)
TONE_WINDOW_S = 200e-9
MODEL_DT = 100e-12
TONE_SETTLE_NS = 30.0
TONE_WINDOW_NS = 250.0
MODEL_SEED = 7
BW_GRID = tuple(0.85 + 0.03 * k for k in range(11))
DEFAULTS_PACKAGE = "alabq_channel_fit"
DEFAULTS_FILE = os.path.join(ROOT, "model", "alabq_channel.sv")

# Fitted parameters of the model: key in the fit, and the comment in the defaults
FIT_PARAMETERS = {
    "GAIN": ("gain", "in-band current gain at code 8 (A/A)"),
    "F0_HZ": ("f0", "pole frequency at code 8"),
    "Q": ("q", "Q at code 8"),
    "Q_SLOPE": ("q_slope", "change of Q per code"),
    "TRIM_LSB": ("trim_lsb", "capacitance step per code, share of the code 8 value"),
    "TRIM_CURVE": ("trim_curve", "second-order term of the trim law, per code squared"),
    "NOISE_PA": ("noise_pa", "input noise density (pA/rtHz)"),
    "A3": ("a3", "third-order coefficient on the output current (1/A^2)"),
    "REP_RATE": ("rep_rate", "replica integration rate at code 8 (V/s)"),
    "REP_LSB": ("rep_lsb", "replica capacitance step per code, share of the code 8 value"),
    "VREF": ("vref", "comparator threshold, the precharge difference (V)"),
    "REP_MAX": ("rep_max", "highest replica output, where its drains leave saturation (V)"),
}

# Terms near zero are compared by their effect eight codes from the middle
CODE_SPAN = 8


# Biquad


def biquad(f, gain, f0, q):
    """Complex response of the low-pass biquad G w0^2 / (s^2 + s w0 / Q + w0^2)."""
    x = np.asarray(f, dtype=float) / f0
    return gain / (1.0 - x * x + 1j * x / q)


def biquad_bw(f0, q):
    """-3 dB bandwidth of the low-pass biquad, against its DC gain."""
    k = 1.0 - 1.0 / (2.0 * q * q)
    return f0 * math.sqrt(k + math.sqrt(k * k + 1.0))


def fit_biquad(f, gain_db, f_max):
    """Gain, f0 and Q of the biquad nearest a magnitude response up to f_max.

    With x = f / f0, G^2 / |H|^2 = 1 + (1 / Q^2 - 2) x^2 + x^4 is a quadratic in f^2,
    so a least-squares fit in relative terms is linear.
    """
    f = np.asarray(f, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    band = f <= f_max
    if np.count_nonzero(band) < 5:
        raise FigureError(f"fewer than five points up to {f_max:g} Hz")
    inverse = 10 ** (-gain_db[band] / 10)
    x = (f[band] / f_max) ** 2
    basis = np.column_stack([np.ones_like(x), x, x * x]) / inverse[:, None]
    (a, b, c), *_ = np.linalg.lstsq(basis, np.ones_like(x), rcond=None)
    if a <= 0 or c <= 0:
        raise FigureError("the response is not that of a low-pass biquad")
    x0 = (a / c) ** 0.5
    f0 = f_max * math.sqrt(x0)
    inverse_q2 = b * x0 / a + 2.0
    if inverse_q2 <= 0:
        raise FigureError("the fitted Q is not real")
    return {"gain": 1.0 / math.sqrt(a), "f0": f0, "q": 1.0 / math.sqrt(inverse_q2)}


def trim_law(codes, f0s):
    """f0 at code 8 and the trim law 1/f0^2 = k (1 + T1 (code - 8) + T2 (code - 8)^2)."""
    x = np.asarray(codes, dtype=float) - 8
    y = 1.0 / np.asarray(f0s, dtype=float) ** 2
    if len(x) < 3:
        raise FigureError("the trim law needs three codes or more")
    curve, slope, at_mid = np.polyfit(x, y, 2)
    if at_mid <= 0:
        raise FigureError("the trim law gives no real f0 at code 8")
    return 1.0 / math.sqrt(at_mid), slope / at_mid, curve / at_mid


def f0_at(f0, trim_lsb, trim_curve, code):
    x = code - 8
    share = 1.0 + trim_lsb * x + trim_curve * x * x
    if share <= 0:
        raise FigureError(f"the trim law gives no real f0 at code {code}")
    return f0 / math.sqrt(share)


def q_law(codes, qs):
    """Q at code 8 and its change per code."""
    slope, intercept = np.polyfit(np.asarray(codes, dtype=float), np.asarray(qs, dtype=float), 1)
    return intercept + 8 * slope, slope


# Replica


def replica_linear(voltages):
    """Swing limit of the replica, its highest end voltage, and the codes to fit: those that
    end below half of it. Near the limit the drains leave saturation and the voltage no longer
    follows 1/C. A replica that ends that high at nearly every code gets its four highest
    codes, the least saturated, so that the fit still shows where it stands."""
    voltages = np.asarray(voltages, dtype=float)
    limit = float(voltages.max())
    if limit <= 0:
        raise FigureError("no replica code ends above the threshold")
    linear = voltages <= LINEAR_SHARE * limit
    if np.count_nonzero(linear) < 4:
        linear = np.zeros_like(linear)
        linear[-4:] = True
    return limit, linear


def fit_replica(codes, voltages):
    """End voltage v = K / (1 + L (code - 8)) - V0: returns K, L, V0 and the worst residual."""
    codes = np.asarray(codes, dtype=float)
    voltages = np.asarray(voltages, dtype=float)
    if len(codes) < 4:
        raise FigureError("the replica fit needs four codes or more")
    best = None
    for step in np.linspace(0.0, 0.12, 1201):
        share = 1.0 / (1.0 + step * (codes - 8))
        basis = np.column_stack([share, -np.ones_like(share)])
        (k, v0), *_ = np.linalg.lstsq(basis, voltages, rcond=None)
        residual = float(np.max(np.abs(basis @ np.array([k, v0]) - voltages)))
        if best is None or residual < best[3]:
            best = (float(k), float(step), float(v0), residual)
    if best[0] <= 0:
        raise FigureError("the replica voltage does not fall with the code")
    return best


def search_code(decide):
    """Code that a successive-approximation search from code 0 ends on, given the decision of
    each trial code (keep the bit when it is true)."""
    code = 0
    for bit in (8, 4, 2, 1):
        if decide(code | bit):
            code |= bit
    return code


# Third-order term


def fit_a3(t, current, amplitude, start, duration):
    """Third-order coefficient on the output current, from a two-tone run.

    For an output y + a3 y^3 the product at 2 f2 - f1 is 3/4 a3 Y2^2 conj(Y1), and at
    2 f1 - f2 it is 3/4 a3 Y1^2 conj(Y2). The larger product sets the size and their sum
    the sign.
    """
    f1, f2 = TONE_F
    y = {}
    for frequency in (f1, f2, 2 * f1 - f2, 2 * f2 - f1):
        y[frequency] = tone(t, current, frequency, start, round(duration * frequency))
    if min(abs(y[f1]), abs(y[f2])) < 0.5 * amplitude:
        raise FigureError("a tone is missing from the two-tone run")
    upper = y[2 * f2 - f1] / (0.75 * y[f2] ** 2 * np.conj(y[f1]))
    lower = y[2 * f1 - f2] / (0.75 * y[f1] ** 2 * np.conj(y[f2]))
    size = max(abs(upper), abs(lower))
    sign = 1.0 if (upper + lower).real >= 0 else -1.0
    return sign * size


# Model bandwidth from its own tones


def model_bandwidth(points):
    """-3 dB bandwidth from (frequency, gain) tone results that hold 20 MHz and a bracket."""
    points = sorted(points)
    f = np.array([p[0] for p in points])
    gain_db = 20 * np.log10(np.array([p[1] for p in points]))
    if not np.any(np.isclose(f, 20e6)):
        raise FigureError("no 20 MHz tone")
    reference = float(gain_db[np.isclose(f, 20e6)][0])
    upper = f > 20e6
    level = reference - 3.0
    fu, gu = f[upper], gain_db[upper]
    if len(fu) < 2 or gu[0] < level or gu[-1] >= level:
        raise FigureError("the tones do not bracket the -3 dB point")
    for index in range(1, len(fu)):
        if gu[index - 1] >= level > gu[index]:
            x0, x1 = math.log10(fu[index - 1]), math.log10(fu[index])
            share = (gu[index - 1] - level) / (gu[index - 1] - gu[index])
            return 10 ** (x0 + share * (x1 - x0))
    raise FigureError("the tone gain does not fall through -3 dB")


def bw_errors(model_bw, transistor_bw):
    """Percent error of each code, and the worst."""
    if set(model_bw) != set(transistor_bw) or not model_bw:
        raise FigureError("model and transistor bandwidths are for different codes")
    errors = {code: 100.0 * abs(model_bw[code] - transistor_bw[code]) / transistor_bw[code]
              for code in model_bw}
    return errors, max(errors.values())


def read_tone_results(path):
    """Lines of code, tone frequency, amplitude in and amplitude out."""
    results = []
    for number, line, words in data_lines(path):
        if len(words) != 4:
            raise FigureError(f"{path}:{number}: four fields expected: {line.strip()!r}")
        try:
            code = int(words[0])
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise FigureError(f"{path}:{number}: not a number row: {line.strip()!r}")
        if not all(math.isfinite(v) for v in values):
            raise FigureError(f"{path}:{number}: a value is not finite")
        results.append((code, *values))
    if not results:
        raise FigureError(f"{path}: no tones")
    return results


def tone_run(code, tones, settle_ns=TONE_SETTLE_NS, window_ns=TONE_WINDOW_NS):
    """One run of the tone bench: tones as (frequency, amplitude), each on the window's grid."""
    grid = 1e9 / window_ns
    lines = [f"{code} {settle_ns:.3f} {window_ns:.3f} {len(tones)}\n"]
    for frequency, amplitude in tones:
        if abs(frequency / grid - round(frequency / grid)) > 1e-6:
            raise FigureError(f"{frequency:g} Hz is not on the {grid:g} Hz grid of the window")
        lines.append(f"{frequency:.9e} {amplitude:.9e}\n")
    return lines


def bandwidth_tones(predicted, grid=1e9 / TONE_WINDOW_NS):
    """20 MHz and tones around a predicted bandwidth, on the window's grid, each once."""
    frequencies = sorted({20e6} | {round(share * predicted / grid) * grid for share in BW_GRID})
    return [(frequency, TONE_A / len(frequencies)) for frequency in frequencies]


# Shipped defaults against the fit


DEFAULT_LINE = re.compile(r"^\s*localparam\s+real\s+(\w+)\s*=\s*([^;]+);")


def read_defaults(path=DEFAULTS_FILE, package=DEFAULTS_PACKAGE):
    """Fitted parameters as the model ships them, from its defaults package."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from error
    match = re.search(rf"^package\s+{package}\s*;(.*?)^endpackage", text, re.M | re.S)
    if not match:
        raise FigureError(f"{path}: no package {package}")
    defaults = {}
    for line in match[1].splitlines():
        code = line.split("//")[0].strip()
        if not code:
            continue
        found = DEFAULT_LINE.match(code)
        if not found:
            raise FigureError(f"{path}: unexpected line in {package}: {line.strip()!r}")
        name, value = found[1], found[2].strip()
        if name in defaults:
            raise FigureError(f"{path}: {name} is set twice in {package}")
        try:
            defaults[name] = float(value)
        except ValueError:
            raise FigureError(f"{path}: {name} = {value!r} is not a number") from None
        if not math.isfinite(defaults[name]):
            raise FigureError(f"{path}: {name} is not finite")
    if set(defaults) != set(FIT_PARAMETERS):
        differ = sorted(set(defaults) ^ set(FIT_PARAMETERS))
        raise FigureError(f"{path}: {package} differs from the fitted parameters in {', '.join(differ)}")
    return defaults


def defaults_errors(defaults, params):
    """Percent difference of each shipped default from the fit, and the worst name.

    Q_SLOPE and TRIM_CURVE are near zero, so each is taken by what it moves CODE_SPAN
    codes from the middle: Q there against Q, and the share of 1 / f0^2 there.
    """
    errors = {}
    for name, (key, _) in FIT_PARAMETERS.items():
        difference = defaults[name] - params[key]
        if name == "Q_SLOPE":
            scale = abs(params["q"]) / CODE_SPAN
        elif name == "TRIM_CURVE":
            scale = 1.0 / CODE_SPAN ** 2
        else:
            scale = abs(params[key])
        if not scale > 0:
            raise FigureError(f"the fitted {name} is zero, so the default cannot be compared with it")
        errors[name] = 100.0 * abs(difference) / scale
    worst = max(errors, key=errors.get)
    return errors, worst


def run_name():
    """The command, corner and commit of this run, for the package it writes."""
    corner = os.environ.get("SIGNOFF_CORNER", "an unnamed corner")
    done = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"], cwd=ROOT, capture_output=True,
                          text=True)
    commit = f"commit {done.stdout.strip()}" if done.returncode == 0 and done.stdout.strip() else "an unknown commit"
    return f"signoff sim signoff/alabq.toml model --corner {corner} at {commit}"


def defaults_package(params, run):
    """Text of the defaults package holding a fit, to replace the one in the model."""
    lines = ["// Fitted defaults",
             "// Written by benches/model.py from the fit of",
             f"// {run}.",
             f"package {DEFAULTS_PACKAGE};"]
    for name, (key, comment) in FIT_PARAMETERS.items():
        statement = f"  localparam real {name:<10} = {params[key]:.5g};"
        lines.append(f"{statement:<44}// {comment}")
    lines.append("endpackage")
    return "\n".join(lines) + "\n"


# Runs


def run(command, cwd, log):
    """Run a tool, keep its output, and fail on a non-zero exit."""
    with open(log, "w") as handle:
        status = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise FigureError(f"{command[0]} exited with {status}, see {log}")


def require_tools(*tools):
    for tool in tools:
        if shutil.which(tool) is None:
            raise FigureError(f"{tool} not found")


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise FigureError(f"not set: {', '.join(missing)} (run through signoff)")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(os.environ[name]):
            raise FigureError(f"{name} names no file: {os.environ[name]}")
    return os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"])


def transistor_runs(folder):
    """Filter at every code, noise, two tones and replica, in one ngspice run."""
    with open(os.path.join(ROOT, "benches", "model.sp")) as handle:
        deck = handle.read()
    deck = (deck.replace("{header}", os.environ["SIGNOFF_HEADER"])
                .replace("{netlist}", os.environ["SIGNOFF_NETLIST"])
                .replace("{root}", ROOT))
    with open(os.path.join(folder, "model_blocks.sp"), "w") as handle:
        handle.write(deck)
    print("model: running the filter and replica blocks in ngspice", flush=True)
    run(["ngspice", "-b", "model_blocks.sp"], folder, os.path.join(folder, "ngspice.log"))


def write_params(path, params, vdd):
    names = {
        "P_GAIN": params["gain"], "P_F0_HZ": params["f0"], "P_Q": params["q"],
        "P_Q_SLOPE": params["q_slope"], "P_TRIM_LSB": params["trim_lsb"],
        "P_TRIM_CURVE": params["trim_curve"],
        "P_NOISE_PA": params["noise_pa"], "P_A3": params["a3"], "P_REP_RATE": params["rep_rate"],
        "P_REP_LSB": params["rep_lsb"], "P_VREF": params["vref"], "P_REP_MAX": params["rep_max"], "P_DT": MODEL_DT, "P_VDD": vdd,
    }
    with open(path, "w") as handle:
        handle.write("// alabq model parameters, written by benches/model.py\n")
        for name, value in names.items():
            handle.write(f"localparam real {name} = {value:.9e};\n")
        handle.write(f"localparam int P_SEED = {MODEL_SEED};\n")


def compile_model(folder, bench, output):
    folder = os.path.abspath(folder)
    sources = [os.path.join(ROOT, "model", "alabq_channel.sv"),
               os.path.join(ROOT, "rtl", "alabq_sar.sv"),
               os.path.join(ROOT, "benches", bench)]
    run(["iverilog", "-g2012", "-I", folder, "-o", output] + sources, folder,
        os.path.join(folder, output + ".log"))


def model_tones(folder, lines, name):
    """Run a list of tones through the model; returns its result rows."""
    folder = os.path.abspath(folder)
    tones_path = os.path.join(folder, name + "_tones.txt")
    with open(tones_path, "w") as handle:
        handle.writelines(lines)
    out_path = os.path.join(folder, name + "_results.txt")
    run(["vvp", "-n", "tones.vvp", f"+tones={tones_path}", f"+out={out_path}"], folder,
        os.path.join(folder, name + "_vvp.log"))
    return read_tone_results(out_path)


def main():
    folder, vdd = environment()
    require_tools("ngspice", "iverilog", "vvp")
    transistor_runs(folder)

    # Transistor bandwidth at every code, biquad fits at the fitted codes
    transistor_bw, fits, curves = {}, {}, {}
    for code in CODES:
        table = read_table(os.path.join(folder, f"ac_code{code}.txt"), 2)
        curves[code] = table
        transistor_bw[code] = response_figures(table[:, 0], table[:, 1])["bw_mhz"] * 1e6
    for code in FIT_CODES:
        table = curves[code]
        fits[code] = fit_biquad(table[:, 0], table[:, 1], 1.2 * transistor_bw[code])
        print(f"model: code {code} fit: gain {fits[code]['gain']:.4f}, f0 {fits[code]['f0'] / 1e6:.2f} MHz,"
              f" Q {fits[code]['q']:.4f}", flush=True)
    f0, trim_lsb, trim_curve = trim_law(FIT_CODES, [fits[c]["f0"] for c in FIT_CODES])
    q, q_slope = q_law(FIT_CODES, [fits[c]["q"] for c in FIT_CODES])
    gain = float(np.mean([fits[c]["gain"] for c in FIT_CODES]))

    # Noise at 10 MHz
    noise = read_table(os.path.join(folder, "noise_density.txt"), 2)
    noise_pa = value_at_log(noise[:, 0], noise[:, 1], 10e6) * 1e12

    # Third-order term at code 8
    tones = read_table(os.path.join(folder, "intermod.txt"), 2)
    start = tones[-1, 0] - TONE_WINDOW_S
    a3 = fit_a3(tones[:, 0], tones[:, 1], TONE_A, start, TONE_WINDOW_S)

    # Replica end voltage against code
    replica = {}
    for number, line, words in data_lines(os.path.join(folder, "replica.txt")):
        if len(words) != 3 or words[1] != "=" or not words[0].startswith("replica_code"):
            raise FigureError(f"replica.txt:{number}: unexpected line {line.strip()!r}")
        replica[int(words[0][len("replica_code"):])] = float(words[2])
    if sorted(replica) != sorted(REPLICA_CODES):
        raise FigureError(f"replica runs for codes {sorted(replica)}, {list(REPLICA_CODES)} expected")
    codes = sorted(replica)
    voltages = [replica[code] for code in codes]
    rep_max, linear = replica_linear(voltages)
    print(f"model: replica fitted at codes {', '.join(str(c) for c, keep in zip(codes, linear) if keep)}",
          flush=True)
    rep_k, rep_lsb, vref, rep_residual = fit_replica(np.array(codes)[linear], np.array(voltages)[linear])

    params = {"gain": gain, "f0": f0, "q": q, "q_slope": q_slope, "trim_lsb": trim_lsb,
              "trim_curve": trim_curve,
              "noise_pa": noise_pa, "a3": a3, "rep_rate": rep_k / INTEGRATION_S,
              "rep_lsb": rep_lsb, "vref": vref, "rep_max": rep_max}
    write_params(os.path.join(folder, "model_params.svh"), params, vdd)

    # Shipped defaults against this fit
    defaults = read_defaults()
    default_errors, worst_default = defaults_errors(defaults, params)
    for name, error in default_errors.items():
        print(f"model: default {name} {defaults[name]:.5g}, fit {params[FIT_PARAMETERS[name][0]]:.5g}, {error:.2f}% apart")
    package_path = os.path.join(folder, DEFAULTS_PACKAGE + ".sv")
    with open(package_path, "w") as handle:
        handle.write(defaults_package(params, run_name()))
    print(f"model: the defaults differ from this fit by up to {default_errors[worst_default]:.2f}% ({worst_default});"
          f" {package_path} holds the package {DEFAULTS_PACKAGE} of this fit", flush=True)

    # Model bandwidth at every code, from its own tones
    print("model: compiling the model benches in Icarus", flush=True)
    compile_model(folder, "model_tones_tb.sv", "tones.vvp")
    compile_model(folder, "model_cal_tb.sv", "cal.vvp")
    lines = []
    for code in CODES:
        predicted = biquad_bw(f0_at(f0, trim_lsb, trim_curve, code), q + q_slope * (code - 8))
        lines.extend(tone_run(code, bandwidth_tones(predicted)))
    print(f"model: {len(CODES)} multi-tone runs through the model", flush=True)
    results = model_tones(folder, lines, "bandwidth")
    model_bw = {}
    for code in CODES:
        points = [(row[1], row[3] / row[2]) for row in results if row[0] == code]
        model_bw[code] = model_bandwidth(points)
    errors, worst = bw_errors(model_bw, transistor_bw)

    with open(os.path.join(folder, "model_check.csv"), "w") as handle:
        handle.write("code,fitted,transistor_bw_mhz,model_bw_mhz,error_pct\n")
        for code in CODES:
            handle.write(f"{code},{int(code in FIT_CODES)},{transistor_bw[code] / 1e6:.3f},"
                         f"{model_bw[code] / 1e6:.3f},{errors[code]:.3f}\n")
            print(f"model: code {code:2d}{' (fitted)' if code in FIT_CODES else '         '}"
                  f" transistors {transistor_bw[code] / 1e6:7.2f} MHz, model {model_bw[code] / 1e6:7.2f} MHz,"
                  f" error {errors[code]:.2f}%")

    # Model's own search, with the RTL
    print("model: running the search on the model", flush=True)
    log = os.path.join(folder, "cal_vvp.log")
    run(["vvp", "-n", "cal.vvp"], folder, log)
    cal = {}
    for number, line, words in data_lines(log):
        if len(words) == 3 and words[1] == "=" and words[0] in ("cal_code", "cal_time_us"):
            cal[words[0]] = float(words[2])
    if set(cal) != {"cal_code", "cal_time_us"}:
        raise FigureError(f"{log}: no cal_code and cal_time_us")
    cal_code = int(cal["cal_code"])
    replica_code = search_code(lambda code: replica[code] > 0)

    figures = {
        "bw_error_pct": worst,
        "gain_db": 20 * math.log10(gain),
        "f0_mhz": f0 / 1e6,
        "q": q,
        "q_slope": q_slope,
        "trim_lsb_pct": 100 * trim_lsb,
        "trim_curve_pct": 100 * trim_curve,
        "in_pa": noise_pa,
        "a3_per_ma2": a3 * 1e-6,
        "rep_rate_mv_per_ns": params["rep_rate"] * 1e-6,
        "rep_lsb_pct": 100 * rep_lsb,
        "vref_mv": 1e3 * vref,
        "rep_fit_mv": 1e3 * rep_residual,
        "rep_max_mv": 1e3 * rep_max,
        "cal_code": cal_code,
        "cal_time_us": cal["cal_time_us"],
        "cal_bw_mhz": model_bw[cal_code] / 1e6,
        "replica_code": replica_code,
        "code_mismatch": abs(cal_code - replica_code),
        "defaults_error_pct": default_errors[worst_default],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FigureError as error:
        print(f"model: error: {error}", file=sys.stderr)
        sys.exit(1)
