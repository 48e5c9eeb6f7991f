"""Tests of the flow figures"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import flow_figures  # noqa: E402
from flow_figures import FigureError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "flow")


def case(name):
    return os.path.join(CASES, name)


# Routed block against the simulated one


def test_same_block_passes():
    assert flow_figures.check_block(case("block.sp"), case("block.v")) == (7, 3)


def test_missing_port_fails():
    with pytest.raises(FigureError, match="differ in the ports cmp"):
        flow_figures.check_block(case("block.sp"), case("block_without_cmp.v"))


def test_extra_register_fails():
    with pytest.raises(FigureError, match="has 4 registers"):
        flow_figures.check_block(case("block.sp"), case("block_extra_register.v"))


def test_netlist_without_the_block_fails():
    with pytest.raises(FigureError, match="no subcircuit alabq_sar"):
        flow_figures.check_block(case("drc_three.rpt"), case("block.v"))


# Routing violations


def test_clean_route_counts_zero():
    assert flow_figures.route_violations(case("drc_clean.rpt"), case("route_clean.json")) == 0


def test_listed_violations_are_counted():
    assert flow_figures.route_violations(case("drc_three.rpt"), case("route_three.json")) == 3


def test_report_and_metrics_must_agree():
    with pytest.raises(FigureError, match="lists 3 violations"):
        flow_figures.route_violations(case("drc_three.rpt"), case("route_clean.json"))


def test_garbled_drc_report_fails():
    with pytest.raises(FigureError, match="not a violation line"):
        flow_figures.route_violations(case("drc_garbled.rpt"), case("route_three.json"))


def test_missing_drc_report_fails():
    with pytest.raises(FigureError, match="cannot read"):
        flow_figures.route_violations(case("no_such.rpt"), case("route_clean.json"))


def test_metrics_without_final_count_fail():
    with pytest.raises(FigureError, match="no count"):
        flow_figures.route_violations(case("drc_clean.rpt"), case("route_partial.json"))


def test_metrics_that_are_not_json_fail():
    with pytest.raises(FigureError, match="not JSON"):
        flow_figures.route_violations(case("drc_clean.rpt"), case("timing_slow.rpt"))


# Slack at one corner


def test_corner_report_is_read_exactly():
    assert flow_figures.corner_slacks(case("timing_slow.rpt")) == ("slow", 4.2748, 0.6357)
    assert flow_figures.corner_slacks(case("timing_fast.rpt")) == ("fast", 4.8069, 0.1539)


def test_negative_slack_keeps_its_sign():
    assert flow_figures.corner_slacks(case("timing_negative.rpt")) == ("slow", -0.3125, -0.0420)


@pytest.mark.parametrize("name, message", [
    ("timing_garbled.rpt", "not a number"),
    ("timing_unconstrained.rpt", "unconstrained"),
    ("timing_no_hold.rpt", "no worst min slack"),
    ("drc_three.rpt", "no single corner line"),
    ("no_such.rpt", "cannot read"),
])
def test_bad_timing_report_fails(name, message):
    with pytest.raises(FigureError, match=message):
        flow_figures.corner_slacks(case(name))


# Worst of the two corners


@pytest.mark.parametrize("order", [1, -1])
def test_slow_setup_and_fast_hold_are_worst(order):
    reports = [case("timing_slow.rpt"), case("timing_fast.rpt")][::order]
    assert flow_figures.worst_slacks(reports) == (4.2748, 0.1539)


@pytest.mark.parametrize("order", [1, -1])
def test_fast_setup_and_slow_hold_are_worst(order):
    reports = [case("timing_slow_hold.rpt"), case("timing_fast_setup.rpt")][::order]
    assert flow_figures.worst_slacks(reports) == (1.25, 0.08)


def test_negative_corner_wins():
    assert flow_figures.worst_slacks([case("timing_negative.rpt"), case("timing_fast.rpt")]) == (-0.3125, -0.042)


def test_both_corners_are_needed():
    with pytest.raises(FigureError, match="no timing report for corner fast"):
        flow_figures.worst_slacks([case("timing_slow.rpt")])
    with pytest.raises(FigureError, match="given twice"):
        flow_figures.worst_slacks([case("timing_slow.rpt"), case("timing_slow_hold.rpt")])


# Parasitic annotation
# The routed design of the flow leaves one driver unannotated, clkload0/Y, a
# clock-tree dummy load whose output drives nothing.


def test_real_report_lists_the_dummy_load():
    assert flow_figures.unannotated_drivers(case("timing_fast.rpt")) == (["clkload0/Y"], [])
    assert flow_figures.unannotated_drivers(case("timing_fast_setup.rpt")) == ([], [])


@pytest.mark.parametrize("order", [1, -1])
def test_dummy_load_alone_passes(order):
    reports = [case("timing_slow.rpt"), case("timing_fast.rpt")][::order]
    assert flow_figures.check_annotation(reports, case("block.v")) == ["clkload0/Y"]


@pytest.mark.parametrize("order", [1, -1])
def test_one_more_unannotated_driver_fails(order):
    reports = [case("timing_slow.rpt"), case("timing_fast_unannotated.rpt")][::order]
    with pytest.raises(FigureError, match="driver _26_/X has no parasitics"):
        flow_figures.check_annotation(reports, case("block.v"))


def test_partially_unannotated_driver_fails():
    with pytest.raises(FigureError, match="partially unannotated drivers hold1/X"):
        flow_figures.check_annotation([case("timing_fast_partial.rpt")], case("block.v"))


@pytest.mark.parametrize("name, message", [
    ("timing_fast_no_annotation.rpt", "no parasitic annotation report"),
    ("timing_fast_short_list.rpt", "2 drivers announced"),
    ("timing_no_hold.rpt", "no parasitic annotation report"),
    ("no_such.rpt", "cannot read"),
])
def test_missing_or_garbled_annotation_fails(name, message):
    with pytest.raises(FigureError, match=message):
        flow_figures.check_annotation([case("timing_slow.rpt"), case(name)], case("block.v"))


def test_dummy_load_that_drives_a_net_fails():
    with pytest.raises(FigureError, match="clkload0/Y has no parasitics but drives a net"):
        flow_figures.check_annotation([case("timing_fast.rpt")], case("block_clkload_driving.v"))
    with pytest.raises(FigureError, match="no instance clkload0"):
        flow_figures.check_annotation([case("timing_fast.rpt")], case("block_without_cmp.v"))


# Bench lines


def test_bench_prints_three_figures(capsys):
    status = flow_figures.main(["--drc", case("drc_clean.rpt"), "--metrics", case("route_clean.json"),
                                "--timing", case("timing_fast.rpt"), case("timing_slow.rpt"),
                                "--netlist", case("block.sp"), "--routed", case("block.v")])
    assert status == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 0",
        "setup_slack_ns = 4.275",
        "hold_slack_ns = 0.154",
    ]


@pytest.mark.parametrize("drc, timing, routed", [
    ("no_such.rpt", "timing_fast.rpt", "block.v"),
    ("drc_clean.rpt", "timing_garbled.rpt", "block.v"),
    ("drc_clean.rpt", "timing_fast.rpt", "block_without_cmp.v"),
    ("drc_clean.rpt", "timing_fast_unannotated.rpt", "block.v"),
    ("drc_clean.rpt", "timing_fast_no_annotation.rpt", "block.v"),
])
def test_bench_fails_without_figures(capsys, drc, timing, routed):
    status = flow_figures.main(["--drc", case(drc), "--metrics", case("route_clean.json"),
                                "--timing", case("timing_slow.rpt"), case(timing),
                                "--netlist", case("block.sp"), "--routed", case(routed)])
    captured = capsys.readouterr()
    assert status != 0
    assert captured.out == ""
    assert "error" in captured.err
