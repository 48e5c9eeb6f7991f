#!/usr/bin/env python3
"""alabq blocker figures"""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from figures import FigureError, read_pairs, read_table, tone  # noqa: E402

TONE_HZ = 20e6
WINDOW = 100e-9
RUNS = {"600": "blocker_600.txt", "100": "blocker_100.txt"}


def tone_drop_db(t, output, amplitude, reference_gain, window=WINDOW):
    """Fall of the 20 MHz gain over the last whole periods of a run, against the small-signal gain."""
    if amplitude <= 0 or reference_gain <= 0:
        raise FigureError("the tone amplitude and the reference gain must be positive")
    periods = window * TONE_HZ
    if abs(periods - round(periods)) > 1e-9:
        raise FigureError(f"window {window:g} s is not a whole number of 20 MHz periods")
    gain = abs(tone(t, output, TONE_HZ, t[-1] - window, int(round(periods)))) / amplitude
    if gain <= 0:
        raise FigureError("the 20 MHz tone is missing from the output")
    return 20 * math.log10(reference_gain / gain)


def window_mean(t, x, window=WINDOW):
    """Mean over the last window of a run."""
    late = t >= t[-1] - window
    if late.sum() < 2:
        raise FigureError("the run has too few samples in its last window")
    return float(x[late].mean())


def post_blocker(folder):
    state = read_pairs(os.path.join(folder, "blocker_state.txt"), ("cal_done", "cal_code", "tone_amplitude"))
    if not state["cal_done"] >= 0.5:
        raise FigureError("cal_done did not rise, so no drop is printed")
    small = read_pairs(os.path.join(folder, "blocker_ac.txt"), ("ac_re", "ac_im"))
    reference = math.hypot(small["ac_re"], small["ac_im"])
    figures = {"cal_code": state["cal_code"], "gain20_db": 20 * math.log10(reference) if reference > 0 else -math.inf}
    for name, file in RUNS.items():
        table = read_table(os.path.join(folder, file), 3)
        t, output, common = table[:, 0], table[:, 1], table[:, 2]
        figures[f"drop{name}_db"] = tone_drop_db(t, output, state["tone_amplitude"], reference)
        figures[f"vcm{name}_v"] = window_mean(t, common)
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = post_blocker(folder)
    except FigureError as error:
        print(f"blocker: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
