"""Planted bugs in the figure code"""

import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
MUTANTS = os.path.join(ROOT, "tests", "mutants")

# Each planted bug with the tests of tests/test_figures.py that must fail
CAUGHT_BY = {
    "figures_cal_done_guard.patch": ["test_channel_run_without_cal_done_gives_no_figures"],
    "figures_cal_done_nan.patch": ["test_cal_done_guard_refuses_nan"],
    "figures_read_pairs_nan.patch": ["test_read_pairs_refuses_values_that_are_not_finite",
                                     "test_channel_state_refuses_values_that_are_not_finite"],
    "figures_sweep_range.patch": ["test_response_sweep_must_hold_20_and_600_mhz",
                                  "test_value_at_log_refuses_both_ends"],
    "figures_tone_window.patch": ["test_tone_window_past_the_end_of_the_run", "test_channel_run_cut_short",
                                  "test_tone_window_before_the_run"],
    "figures_loop_gain_low.patch": ["test_phase_margin_needs_loop_gain_above_one_at_the_lowest_frequency"],
    "figures_kick_baseline.patch": ["test_kick_case_with_a_standing_offset", "test_kick_offset_alone_changes_nothing"],
}


def test_every_planted_bug_is_listed():
    assert sorted(name for name in os.listdir(MUTANTS) if name.startswith("figures_")) == sorted(CAUGHT_BY)


def copy_with(folder, patch):
    """A copy of the figure code and its tests, with one planted bug."""
    os.makedirs(os.path.join(folder, "benches"))
    os.makedirs(os.path.join(folder, "tests"))
    shutil.copy(os.path.join(ROOT, "benches", "figures.py"), os.path.join(folder, "benches"))
    shutil.copy(os.path.join(ROOT, "tests", "test_figures.py"), os.path.join(folder, "tests"))
    os.symlink(os.path.join(ROOT, "tests", "cases"), os.path.join(folder, "tests", "cases"))
    if patch:
        with open(os.path.join(MUTANTS, patch)) as handle:
            subprocess.run(["patch", "-s", "-p1", "-d", folder], stdin=handle, check=True)


def run_tests(folder, names):
    selected = [f"{os.path.join(folder, 'tests', 'test_figures.py')}::{name}" for name in names]
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-rf", "-p", "no:cacheprovider", *selected],
                          cwd=folder, capture_output=True, text=True)


def test_copy_without_a_bug_passes(tmp_path):
    copy_with(str(tmp_path), None)
    done = run_tests(str(tmp_path), sorted({name for names in CAUGHT_BY.values() for name in names}))
    assert done.returncode == 0, done.stdout + done.stderr


@pytest.mark.parametrize("patch", sorted(CAUGHT_BY))
def test_planted_bug_is_caught(tmp_path, patch):
    copy_with(str(tmp_path), patch)
    done = run_tests(str(tmp_path), CAUGHT_BY[patch])
    print(f"{patch}: {done.stdout.strip().splitlines()[-1]}")
    assert done.returncode == 1, done.stdout + done.stderr
    failed = [line for line in done.stdout.splitlines() if line.startswith("FAILED ")]
    for name in CAUGHT_BY[patch]:
        assert any(f"::{name}" in line for line in failed), f"{name} passed with {patch}"
