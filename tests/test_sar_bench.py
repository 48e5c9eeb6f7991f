"""Tests of the alabq_sar bench figures"""

import os
import shutil
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import sar_bench  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "sar")


def case(name):
    return os.path.join(CASES, name)


# Reset bench
# reset_unknown is a run with the reset taken off the bias_ok synchroniser.


def test_reset_clean_log_counts_nothing():
    count, note = sar_bench.view_figure("reset", case("reset_clean.txt"))
    assert count == 0
    assert "282 samples" in note


def test_reset_unknown_bits_are_counted_once():
    count, _ = sar_bench.view_figure("reset", case("reset_unknown.txt"))
    assert count == 788


def test_reset_views_add_up():
    total = sum(sar_bench.view_figure("reset", case(name))[0]
                for name in ("reset_clean.txt", "reset_unknown.txt", "reset_unknown.txt"))
    assert total == 2 * 788


@pytest.mark.parametrize("name", ["reset_cut.txt", "reset_garbled.txt", "logic_pass.txt", "no_such.txt"])
def test_reset_bad_log_fails(name):
    with pytest.raises(sar_bench.BenchError):
        sar_bench.view_figure("reset", case(name))


# Logic bench
# logic_miss is a run with the restart on a dropout taken out of the RTL.


def test_logic_passing_log():
    count, note = sar_bench.view_figure("logic", case("logic_pass.txt"))
    assert count == 0
    assert "missed" not in note


def test_logic_misses_are_named_and_counted():
    missed = ["dropout_settling_late", "dropout_bit3", "dropout_bit2", "dropout_bit1", "dropout_bit0",
              "dropout_twice"]
    count, note = sar_bench.view_figure("logic", case("logic_miss.txt"))
    assert count == 6
    assert note == "6 failures in 31 cases, missed " + " ".join(missed)


def test_logic_views_add_up():
    total = sum(sar_bench.view_figure("logic", case(name))[0]
                for name in ("logic_pass.txt", "logic_miss.txt", "logic_miss.txt"))
    assert total == 12


@pytest.mark.parametrize("name", ["logic_cut.txt", "logic_garbled.txt", "reset_clean.txt", "no_such.txt"])
def test_logic_bad_log_fails(name):
    with pytest.raises(sar_bench.BenchError):
        sar_bench.view_figure("logic", case(name))


# Command


def test_missing_pdk_fails_without_a_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert sar_bench.main(["reset", "--out", str(tmp_path / "run")]) != 0
    assert "unknown_outputs" not in capsys.readouterr().out


def test_logic_extent_counts_cases():
    assert sar_bench.view_extent("logic", case("logic_pass.txt")) == 31
    assert sar_bench.view_extent("logic", case("logic_miss.txt")) == 31


def test_reset_extent_counts_unfinished_calibrations():
    assert sar_bench.view_extent("reset", case("reset_clean.txt")) == 0
    assert sar_bench.view_extent("reset", case("reset_unknown.txt")) == 1


@pytest.mark.parametrize("bench,name", [("logic", "logic_garbled.txt"), ("reset", "reset_garbled.txt"),
                                        ("logic", "logic_cut.txt"), ("reset", "reset_cut.txt")])
def test_extent_of_bad_log_fails(bench, name):
    with pytest.raises(sar_bench.BenchError):
        sar_bench.view_extent(bench, case(name))


# Planted logic faults against the logic testbench
# Each patch is applied to a copy of the RTL, and one case of the logic
# testbench must then miss for the reason that the patch plants.

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
LOGIC_FAULTS = [
    ("sar_settle_short.patch", "spread_+0%", "cal_done 37 edges after bias_ok, want 38"),
    ("sar_sync_one_flop.patch", "spread_+0%", "cal_done 37 edges after bias_ok, want 38"),
    ("sar_restart_after_done.patch", "dropout_after_done", "after the dropout"),
]


def run_logic_case(folder, rtl, case_name):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is needed for the logic fault tests")
    program = os.path.join(folder, "logic.vvp")
    subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-o", program, rtl,
                    os.path.join(ROOT, "model", "alabq_channel.sv"),
                    os.path.join(ROOT, "tests", "sar", "alabq_sar_logic_tb.sv")], check=True)
    done = subprocess.run(["vvp", "-n", program, f"+case={case_name}"], capture_output=True, text=True, check=True)
    return done.stdout


def planted_rtl(folder, patch):
    os.makedirs(os.path.join(folder, "rtl"))
    shutil.copy(os.path.join(ROOT, "rtl", "alabq_sar.sv"), os.path.join(folder, "rtl"))
    with open(os.path.join(ROOT, "tests", "faults", patch)) as handle:
        subprocess.run(["patch", "-s", "-p1", "-d", folder], stdin=handle, check=True)
    return os.path.join(folder, "rtl", "alabq_sar.sv")


@pytest.mark.parametrize("case_name", sorted({case_name for _, case_name, _ in LOGIC_FAULTS}))
def test_design_passes_the_fault_cases(tmp_path, case_name):
    log = run_logic_case(str(tmp_path), os.path.join(ROOT, "rtl", "alabq_sar.sv"), case_name)
    print(log)
    assert f"logic tb: pass {case_name} " in log
    assert "cal_done 38 edges after bias_ok" in log
    assert sar_bench.parse_logic_log(log) == (0, [])


@pytest.mark.parametrize("patch,case_name,reason", LOGIC_FAULTS)
def test_planted_logic_fault_is_missed(tmp_path, patch, case_name, reason):
    log = run_logic_case(str(tmp_path), planted_rtl(str(tmp_path), patch), case_name)
    print(log)
    assert sar_bench.parse_logic_log(log) == (1, [case_name])
    miss = [line for line in log.splitlines() if line.startswith(f"logic tb: MISS {case_name} ")]
    assert len(miss) == 1 and reason in miss[0]
