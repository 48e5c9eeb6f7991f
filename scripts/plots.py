#!/usr/bin/env python3
"""alabq datasheet plots"""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import figures  # noqa: E402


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
    figure.tight_layout()
    figure.savefig(output)
    print(f"plots: wrote {output}")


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
    figure.tight_layout()
    figure.savefig(output)
    print(f"plots: wrote {output}")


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
    figure.tight_layout()
    figure.savefig(output)
    print(f"plots: wrote {output}")


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet curves from bench runs.")
    parser.add_argument("--response", required=True, help="run folder of the response bench")
    parser.add_argument("--channel", required=True, help="run folder of the channel bench")
    parser.add_argument("--label", default="tt", help="corner named in the titles")
    parser.add_argument("--corner", action="append", default=[], metavar="NAME=FOLDER",
                        help="a response run folder of another corner, for the overlay")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    arguments = parser.parse_args()
    pyplot = load_pyplot()
    try:
        plot_response(pyplot, arguments.response, os.path.join(arguments.out, "response_tt.png"), arguments.label)
        plot_channel(pyplot, arguments.channel, os.path.join(arguments.out, "channel_tt.png"), arguments.label)
        if arguments.corner:
            folders = [item.split("=", 1) for item in arguments.corner]
            if any(len(pair) != 2 for pair in folders):
                fail("--corner takes NAME=FOLDER")
            plot_corners(pyplot, folders, os.path.join(arguments.out, "response_corners.png"))
    except figures.FigureError as error:
        fail(str(error))


if __name__ == "__main__":
    main()
