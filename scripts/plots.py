#!/usr/bin/env python3
"""alabq datasheet plots"""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import figures  # noqa: E402
from curves import save  # noqa: E402


RUN = ""


def fail(message):
    print(f"plots: error: {message}", file=sys.stderr)
    sys.exit(1)


def load_pyplot():
    try:
        import matplotlib
    except ImportError:
        fail("matplotlib is not installed (python3 -m pip install matplotlib)")
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    return pyplot


# Draw the calibrated and mid-code responses
def plot_response(pyplot, folder, output, label):
    calibrated = figures.read_table(os.path.join(folder, "response_cal.txt"), 2)
    middle = figures.read_table(os.path.join(folder, "response_mid.txt"), 2)
    result = figures.response_figures(calibrated[:, 0], calibrated[:, 1])
    figure, axes = pyplot.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.semilogx(calibrated[:, 0] / 1e6, calibrated[:, 1], label="calibrated")
    axes.semilogx(middle[:, 0] / 1e6, middle[:, 1], "--", label="code 8, uncalibrated")
    axes.axvline(result["bw_mhz"], color="gray", linewidth=0.8)
    axes.axvline(600, color="gray", linestyle=":", linewidth=0.8)
    axes.set_xlim(1, 2000)
    axes.set_ylim(-60, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("differential current gain (dB)")
    axes.set_title(f"{label}: -3 dB at {result['bw_mhz']:.1f} MHz, {result['att600_db']:.1f} dB down at 600 MHz")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left")
    save(figure, output, RUN)


# Draw the channel's tones after the search
def plot_channel(pyplot, folder, output, label):
    table = figures.read_table(os.path.join(folder, "channel.txt"), 3)
    state = figures.read_pairs(os.path.join(folder, "channel_state.txt"), ("cal_done", "cal_code", "tone_start"))
    t = table[:, 0]
    window = (t >= state["tone_start"] - 0.45e-6) & (t <= state["tone_start"] + 0.2e-6)
    figure, axes = pyplot.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.plot(t[window] * 1e6, table[window, 1] * 1e6, linewidth=0.8, label="mixer current")
    axes.plot(t[window] * 1e6, table[window, 2] * 1e6, linewidth=0.8, label="output current")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("differential current (uA)")
    axes.set_title(f"{label}: trim code {int(state['cal_code'])}, 20 MHz and 150 MHz tones")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper right")
    save(figure, output, RUN)


# Draw the calibrated responses of several corners
def plot_corners(pyplot, folders, output):
    figure, axes = pyplot.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner, folder in folders:
        calibrated = figures.read_table(os.path.join(folder, "response_cal.txt"), 2)
        result = figures.response_figures(calibrated[:, 0], calibrated[:, 1])
        axes.semilogx(calibrated[:, 0] / 1e6, calibrated[:, 1],
                      label=f"{corner}: {result['bw_mhz']:.1f} MHz, {result['att600_db']:.1f} dB at 600 MHz")
    axes.axvline(600, color="gray", linestyle=":", linewidth=0.8)
    axes.set_xlim(1, 2000)
    axes.set_ylim(-60, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("differential current gain (dB)")
    axes.set_title("calibrated response at each corner")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left", fontsize=8)
    save(figure, output, RUN)


# Draw the response at every trim code
def plot_codes(pyplot, folder, output, label):
    figure, axes = pyplot.subplots(figsize=(6.4, 3.6), dpi=100)
    colours = pyplot.cm.viridis(np.linspace(0, 1, 16))
    for code in range(16):
        table = figures.read_table(os.path.join(folder, f"ac_code{code}.txt"), 2)
        axes.semilogx(table[:, 0] / 1e6, table[:, 1], color=colours[code], linewidth=0.8,
                      label=f"code {code}" if code in (0, 5, 10, 15) else None)
    axes.set_xlim(1, 2000)
    axes.set_ylim(-60, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("differential current gain (dB)")
    axes.set_title(f"{label}: response at every trim code")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left", fontsize=8)
    save(figure, output, RUN)


# Draw the input noise density of several corners
def plot_noise(pyplot, folders, output):
    figure, axes = pyplot.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner, folder in folders:
        table = figures.read_table(os.path.join(folder, "noise_density.txt"), 2)
        axes.loglog(table[:, 0] / 1e6, table[:, 1] * 1e12, label=corner)
    axes.axhline(15, color="gray", linestyle=":", linewidth=0.8)
    axes.axvline(10, color="gray", linewidth=0.5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("input noise (pA/rtHz)")
    axes.set_title("input-referred noise density, code 8")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="upper left", fontsize=8)
    save(figure, output, RUN)


# Draw the two-tone output spectrum on the 5 MHz grid of the tones
def plot_two_tone(pyplot, folder, output, label):
    table = figures.read_table(os.path.join(folder, "intermod.txt"), 2)
    length = 200e-9
    start = table[-1, 0] - length
    frequencies = np.arange(5e6, 105e6, 5e6)
    amplitudes = np.array([abs(figures.tone(table[:, 0], table[:, 1], f, start, int(round(f * length))))
                           for f in frequencies])
    reference = min(amplitudes[frequencies == 20e6][0], amplitudes[frequencies == 25e6][0])
    level = 20 * np.log10(np.maximum(amplitudes, 1e-30) / reference)
    figure, axes = pyplot.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.stem(frequencies / 1e6, level, bottom=-140)
    axes.set_ylim(-140, 10)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("output, against the smaller tone (dBc)")
    axes.set_title(f"{label}: two 40 uA tones at 20 and 25 MHz, calibrated code")
    axes.grid(True, linewidth=0.3)
    save(figure, output, RUN)


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet curves from bench runs.")
    parser.add_argument("--response", required=True, help="run folder of the response bench")
    parser.add_argument("--channel", required=True, help="run folder of the channel bench")
    parser.add_argument("--label", default="tt", help="corner named in the titles")
    parser.add_argument("--corner", action="append", default=[], metavar="NAME=FOLDER",
                        help="a response run folder of another corner, for the overlay")
    parser.add_argument("--intermod", help="run folder of the intermod bench, for the two-tone spectrum")
    parser.add_argument("--model", action="append", default=[], metavar="NAME=FOLDER",
                        help="a model bench run folder, for the codes (first one) and noise curves")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    parser.add_argument("--run", required=True, help="words that name the sign-off run, printed on every curve")
    arguments = parser.parse_args()
    global RUN
    RUN = arguments.run
    pyplot = load_pyplot()
    try:
        plot_response(pyplot, arguments.response, os.path.join(arguments.out, "response_tt.png"), arguments.label)
        plot_channel(pyplot, arguments.channel, os.path.join(arguments.out, "channel_tt.png"), arguments.label)
        if arguments.corner:
            folders = [item.split("=", 1) for item in arguments.corner]
            if any(len(pair) != 2 for pair in folders):
                fail("--corner takes NAME=FOLDER")
            plot_corners(pyplot, folders, os.path.join(arguments.out, "response_corners.png"))
        if arguments.intermod:
            plot_two_tone(pyplot, arguments.intermod, os.path.join(arguments.out, "two_tone.png"), arguments.label)
        if arguments.model:
            folders = [item.split("=", 1) for item in arguments.model]
            if any(len(pair) != 2 for pair in folders):
                fail("--model takes NAME=FOLDER")
            plot_codes(pyplot, folders[0][1], os.path.join(arguments.out, "response_codes.png"), folders[0][0])
            plot_noise(pyplot, folders, os.path.join(arguments.out, "noise_density.png"))
    except figures.FigureError as error:
        fail(str(error))


if __name__ == "__main__":
    main()
