#!/usr/bin/env python3
"""alabq bench figures"""

import math
import os
import sys

import numpy as np


class FigureError(Exception):
    pass


# Reading


def data_lines(path):
    """Numbered, split non-empty lines of a data file, which must exist."""
    if not os.path.isfile(path):
        raise FigureError(f"missing data file {path}")
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if words:
                yield number, line, words


def read_table(path, columns):
    """Rows of floats from an ngspice wrdata file; any other line is an error."""
    rows = []
    for number, line, words in data_lines(path):
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise FigureError(f"{path}:{number}: not a number row: {line.strip()!r}")
        if len(values) < columns:
            raise FigureError(f"{path}:{number}: {len(values)} columns, {columns} expected")
        rows.append(values[:columns])
    if len(rows) < 2:
        raise FigureError(f"{path}: fewer than two rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise FigureError(f"{path}: a value is not finite")
    return table


def read_pairs(path, names):
    """Values written by ngspice's print as 'name = value' lines; every name must be there."""
    values = {}
    for number, line, words in data_lines(path):
        if len(words) != 3 or words[1] != "=":
            raise FigureError(f"{path}:{number}: expected 'name = value': {line.strip()!r}")
        try:
            value = float(words[2])
        except ValueError:
            raise FigureError(f"{path}:{number}: not a number: {line.strip()!r}")
        if not math.isfinite(value):
            raise FigureError(f"{path}:{number}: not finite: {line.strip()!r}")
        values[words[0]] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise FigureError(f"{path}: no value for {', '.join(missing)}")
    return values


def require_rising(x, what):
    if np.any(np.diff(x) <= 0):
        raise FigureError(f"{what} does not rise monotonically")


# Frequency response


def value_at_log(f, y, f0):
    """y at f0, interpolated linearly in log frequency."""
    require_rising(f, "frequency")
    if f0 < f[0] or f0 > f[-1]:
        raise FigureError(f"{f0:g} Hz lies outside the sweep {f[0]:g} to {f[-1]:g} Hz")
    return float(np.interp(math.log10(f0), np.log10(f), y))


def falling_crossing_log(f, y, level, f_start):
    """First frequency above f_start where y falls through level, in log frequency."""
    require_rising(f, "frequency")
    start = np.searchsorted(f, f_start)
    for index in range(max(start, 1), len(f)):
        if y[index - 1] >= level > y[index]:
            x0, x1 = math.log10(f[index - 1]), math.log10(f[index])
            share = (y[index - 1] - level) / (y[index - 1] - y[index])
            return 10 ** (x0 + share * (x1 - x0))
    raise FigureError(f"the response never falls below {level:.3f} dB above {f_start:g} Hz")


def response_figures(f, gain_db):
    """Gain at 20 MHz, -3 dB bandwidth, attenuation at 600 MHz, in-band peaking and resonance."""
    gain20 = value_at_log(f, gain_db, 20e6)
    bandwidth = falling_crossing_log(f, gain_db, gain20 - 3.0, 20e6)
    attenuation = gain20 - value_at_log(f, gain_db, 600e6)
    band = (f >= 1e6) & (f <= bandwidth)
    if not np.any(band):
        raise FigureError("no points between 1 MHz and the bandwidth")
    peaking = float(np.max(gain_db[band])) - gain20

    # Resonance above 20 MHz, never below zero
    upper = (f > 20e6) & (f <= bandwidth)
    resonance = max(float(np.max(gain_db[upper])) - gain20, 0.0) if np.any(upper) else 0.0
    return {
        "gain20_db": gain20,
        "bw_mhz": bandwidth / 1e6,
        "att600_db": attenuation,
        "peaking_db": peaking,
        "resonance_db": resonance,
    }


# Tones


def tone(t, x, frequency, start, periods):
    """Complex amplitude of one tone over whole periods, trapezoid rule on any time grid."""
    require_rising(t, "time")
    stop = start + periods / frequency
    if start < t[0] or stop > t[-1] * (1 + 1e-9):
        raise FigureError(f"window {start:g} to {stop:g} s lies outside the run {t[0]:g} to {t[-1]:g} s")
    grid = np.linspace(start, stop, 64 * int(math.ceil(periods * 64)) + 1)
    samples = np.interp(grid, t, x)
    phase = np.exp(-2j * math.pi * frequency * grid)
    return 2.0 * np.trapezoid(samples * phase, grid) / (stop - start)


def im3_dbc(t, current, f1, f2, start, duration):
    """Larger third-order product against the smaller tone, over whole common periods."""
    products = (2 * f1 - f2, 2 * f2 - f1)
    tones = (f1, f2)
    base = math.gcd(int(round(f1)), int(round(f2)))
    periods = duration * base
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise FigureError(f"window {duration:g} s is not a whole number of common periods")
    amplitude = {}
    for frequency in tones + products:
        amplitude[frequency] = abs(tone(t, current, frequency, start, round(periods * frequency / base)))
    weakest = min(amplitude[f1], amplitude[f2])
    if weakest <= 0:
        raise FigureError("a tone is missing from the output")
    strongest = max(amplitude[products[0]], amplitude[products[1]])
    return 20 * math.log10(max(strongest, 1e-30) / weakest)


# Time-domain settling


def kick_residual_pct(t, x, kick_time, window=(50e-9, 100e-9), peak_span=20e-9):
    """Largest deviation in the window after the kick, in percent of the first peak."""
    require_rising(t, "time")
    before = (t < kick_time) & (t >= kick_time - 5e-9)
    if not np.any(before):
        raise FigureError("the run has no samples in the 5 ns before the kick")
    after = x - float(np.mean(x[before]))
    first = (t >= kick_time) & (t <= kick_time + peak_span)
    late = (t >= kick_time + window[0]) & (t <= kick_time + window[1])
    if not np.any(first) or not np.any(late):
        raise FigureError("the run does not cover the kick and its settling window")
    peak = float(np.max(np.abs(after[first])))
    if peak <= 0:
        raise FigureError("no response to the kick")
    return 100.0 * float(np.max(np.abs(after[late]))) / peak


# Admittance and loops


def min_conductance_us(f, current, voltage):
    """Least real part of i/v over the sweep, in uS."""
    admittance = current / voltage
    return float(np.min(admittance.real)) * 1e6


def loop_gain(v_return, v_forward, i_forward):
    """Loop gain from a voltage and a current injection at one break point.

    The voltage run gives Tv = -v_return / v_forward. The current run, with a unit
    current into the break, gives Ti = (1 - i_forward) / i_forward, where i_forward is
    the part that enters the forward side. They combine as T = (Tv Ti - 1) / (Tv + Ti + 2).
    """
    tv = -v_return / v_forward
    ti = (1.0 - i_forward) / i_forward
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def phase_margin_deg(f, gain):
    """Phase margin at the first fall of |T| through 1; fails when |T| never reaches 1."""
    require_rising(f, "frequency")
    magnitude = np.abs(gain)
    if magnitude[0] < 1.0:
        raise FigureError("the loop gain is below 1 at the lowest frequency")
    if abs(np.angle(gain[0])) > math.pi / 2:
        raise FigureError("the loop feeds back positively at the lowest frequency")
    phase = np.unwrap(np.angle(gain))
    for index in range(1, len(f)):
        if magnitude[index - 1] >= 1.0 > magnitude[index]:
            x0, x1 = math.log10(magnitude[index - 1]), math.log10(magnitude[index])
            share = x0 / (x0 - x1)
            crossing = phase[index - 1] + share * (phase[index] - phase[index - 1])
            return 180.0 + math.degrees(crossing), 10 ** (math.log10(f[index - 1]) + share * math.log10(f[index] / f[index - 1]))
    raise FigureError("the loop gain never falls through 1")


# Bench entry points


def complex_columns(table, real, imaginary):
    return table[:, real] + 1j * table[:, imaginary]


def post_response(folder):
    calibrated = read_table(os.path.join(folder, "response_cal.txt"), 2)
    figures = response_figures(calibrated[:, 0], calibrated[:, 1])
    uncalibrated = read_table(os.path.join(folder, "response_mid.txt"), 2)
    figures["bw_uncal_mhz"] = response_figures(uncalibrated[:, 0], uncalibrated[:, 1])["bw_mhz"]
    return figures


def post_intermod(folder):
    """IM3 over the last 200 ns of the run, one period of both tones."""
    table = read_table(os.path.join(folder, "intermod.txt"), 2)
    length = 200e-9
    return {"im3_dbc": im3_dbc(table[:, 0], table[:, 1], 20e6, 25e6, table[-1, 0] - length, length)}


# Drop of the 150 MHz tone below the 20 MHz one for a calibrated bandwidth of 162 to 138 MHz.
# The calibrated AC responses of the three corners give 1.9 and 4.4 to 4.5 dB there, and the
# channel's tones read about 0.3 dB more than the AC response. One code below the floor gives
# 5.7 dB, and a swapped trim bit moves the bandwidth by several codes.
TONE150_WINDOW_DB = (1.8, 4.8)


def post_channel(folder):
    state = read_pairs(os.path.join(folder, "channel_state.txt"), ("cal_done", "cal_code", "tone_start"))
    if not state["cal_done"] >= 0.5:
        raise FigureError(f"cal_done is {state['cal_done']:g}, so the search did not end and the tone gain is not printed")
    table = read_table(os.path.join(folder, "channel.txt"), 3)
    t, source, output = table[:, 0], table[:, 1], table[:, 2]
    start = state["tone_start"]
    gain20 = abs(tone(t, output, 20e6, start, 4)) / abs(tone(t, source, 20e6, start, 4))
    gain150 = abs(tone(t, output, 150e6, start, 30)) / abs(tone(t, source, 150e6, start, 30))
    drop = 20 * math.log10(gain20 / gain150)
    figures = {"tone150_drop_db": drop, "cal_code": state["cal_code"]}
    low, high = TONE150_WINDOW_DB
    if low <= drop <= high:
        figures["tone_gain_db"] = 20 * math.log10(gain20)
    else:
        print(f"tone_gain_db withheld: the 150 MHz tone is {drop:.2f} dB below the 20 MHz tone, outside {low} to {high} dB")
    return figures


def post_kick(folder):
    worst = None
    for name in sorted(os.listdir(folder)):
        if name.startswith("kick_code") and name.endswith(".txt"):
            table = read_table(os.path.join(folder, name), 2)
            value = kick_residual_pct(table[:, 0], table[:, 1], kick_time=10e-9)
            worst = value if worst is None else max(worst, value)
    if worst is None:
        raise FigureError("no kick_code*.txt runs found")
    return {"residual_pct": worst}


def post_stability(folder):
    worst = None
    for name in sorted(os.listdir(folder)):
        if name.startswith("admittance_code") and name.endswith(".txt"):
            table = read_table(os.path.join(folder, name), 5)
            value = min_conductance_us(table[:, 0], complex_columns(table, 1, 2), complex_columns(table, 3, 4))
            worst = value if worst is None else min(worst, value)
    if worst is None:
        raise FigureError("no admittance_code*.txt runs found")
    return {"min_conductance_us": worst}


def post_cmfb(folder):
    figures = {}
    margins = []
    for loop in ("output", "input"):
        voltage = read_table(os.path.join(folder, f"cmfb_{loop}_v.txt"), 5)
        current = read_table(os.path.join(folder, f"cmfb_{loop}_i.txt"), 3)
        if not np.allclose(voltage[:, 0], current[:, 0], rtol=1e-9):
            raise FigureError(f"the {loop} loop runs have different frequency points")
        gain = loop_gain(complex_columns(voltage, 1, 2), complex_columns(voltage, 3, 4), complex_columns(current, 1, 2))
        margin, crossing = phase_margin_deg(voltage[:, 0], gain)
        figures[f"{loop}_pm_deg"] = margin
        figures[f"{loop}_ugf_mhz"] = crossing / 1e6
        figures[f"{loop}_dc_gain_db"] = 20 * math.log10(abs(gain[0]))
        margins.append(margin)
    figures["phase_margin_deg"] = min(margins)
    figures["loop_gain_db"] = figures["output_dc_gain_db"]
    figures.update(load_currents(os.path.join(folder, "cmfb_load.txt")))
    return figures


def load_currents(path):
    """Current out of each output into the next stage, in uA.

    The common-mode part, the mean of the two sides, is what the loop's offset sets. The
    rest is the filter's differential offset, which no common-mode loop can remove, so it
    is printed on its own as the larger magnitude of the two sides.
    """
    values = read_pairs(path, ("load_p", "load_n"))
    currents = {side: values[f"load_{side}"] * 1e6 for side in ("p", "n")}
    for side, current in currents.items():
        if not math.isfinite(current):
            raise FigureError(f"{path}: load_{side} is not finite")
    return {
        "load_p_ua": currents["p"],
        "load_n_ua": currents["n"],
        "load_max_ua": max(abs(currents["p"]), abs(currents["n"])),
        "cm_current_ua": abs(currents["p"] + currents["n"]) / 2,
    }


# Limits that the source sweep holds every point to, as in the specification
SOURCE_LIMITS = {
    "bw_mhz": (138.0, 162.0),
    "att600_db": (28.0, None),
    "peaking_db": (None, 1.0),
    "gain20_db": (-1.5, 1.5),
    "in_pa": (None, 15.0),
    "residual_pct": (None, 1.0),
    "im3_dbc": (None, -45.0),
}

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "k": 1e3}


def spice_number(word):
    """A number with an optional SPICE suffix (0.5p, 1k)."""
    scale = SUFFIXES.get(word[-1:].lower())
    try:
        return float(word[:-1]) * scale if scale else float(word)
    except ValueError:
        raise FigureError(f"not a number: {word!r}")


def source_point(folder, resistance, capacitance, noise):
    """Figures of one source point, and the names of those that miss their limit."""
    stem = os.path.join(folder, f"source_r{resistance}_c{capacitance}")
    response = read_table(stem + "_ac.txt", 2)
    figures = response_figures(response[:, 0], response[:, 1])
    figures["in_pa"] = noise
    kick = read_table(stem + "_kick.txt", 2)
    figures["residual_pct"] = kick_residual_pct(kick[:, 0], kick[:, 1], kick_time=10e-9)
    tones = read_table(stem + "_tones.txt", 2)
    figures["im3_dbc"] = im3_dbc(tones[:, 0], tones[:, 1], 20e6, 25e6, tones[-1, 0] - 200e-9, 200e-9)
    misses = []
    for name, (low, high) in SOURCE_LIMITS.items():
        value = figures[name]
        if (low is not None and value < low) or (high is not None and value > high):
            misses.append(name)
    return figures, misses


def post_source(folder):
    """Every row's figure at each source point of the sweep; writes source_range.md."""
    path = os.path.join(folder, "source_noise.txt")
    points = []
    for number, line, words in data_lines(path):
        if len(words) != 3:
            raise FigureError(f"{path}:{number}: expected 'resistance capacitance noise': {line.strip()!r}")
        noise = spice_number(words[2])
        if not math.isfinite(noise):
            raise FigureError(f"{path}:{number}: noise is not finite")
        points.append((words[0], words[1], noise))
    if not points:
        raise FigureError(f"{path}: no source points")
    rows = ["| Rs (ohm) | Cs (pF) | bw (MHz) | att. 600 MHz (dB) | peaking (dB) | gain 20 MHz (dB) | noise (pA/rtHz) | kick (%) | IM3 (dBc) | misses |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    met = 0
    for resistance, capacitance, noise in points:
        figures, misses = source_point(folder, resistance, capacitance, noise)
        met += not misses
        cells = [resistance, f"{spice_number(capacitance) * 1e12:g}"]
        cells += [f"{figures[name]:.3g}" for name in ("bw_mhz", "att600_db", "peaking_db", "gain20_db", "in_pa", "residual_pct", "im3_dbc")]
        cells.append(", ".join(misses) or "none")
        rows.append("| " + " | ".join(cells) + " |")
    with open(os.path.join(folder, "source_range.md"), "w") as handle:
        handle.write("\n".join(rows) + "\n")
    return {"points": len(points), "points_met": met}


BENCHES = {
    "response": post_response,
    "intermod": post_intermod,
    "channel": post_channel,
    "kick": post_kick,
    "stability": post_stability,
    "cmfb": post_cmfb,
    "source": post_source,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: figures.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = BENCHES[argv[1]](folder)
    except FigureError as error:
        print(f"figures: {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
