"""Tests of the wiring-resistance check"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import rc_check  # noqa: E402
import rc_network  # noqa: E402
from rc_check import CheckError  # noqa: E402
from rc_network import NetworkError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "rc")


def case(name):
    return os.path.join(CASES, name)


def by_group(results):
    return {result.group: result for result in results}


# Resistor networks with known answers


def test_ladder_lumped_and_farthest():
    results = by_group(rc_network.net_resistance(rc_network.Netlist(case("ladder.spice")), "a"))
    plates = results["cap_mim_m3_1 top plate, bottom vss"]
    assert plates.pins == 4
    assert plates.lumped_ohm == pytest.approx(10.0, rel=1e-9)
    assert plates.worst_ohm == pytest.approx(40.0, rel=1e-9)
    assert plates.worst_pin == "a__n4"


def test_series_then_parallel():
    results = by_group(rc_network.net_resistance(rc_network.Netlist(case("ladder.spice")), "b"))
    assert results["nfet_01v8_lvt source/drain, gate g1"].lumped_ohm == pytest.approx(20.0, rel=1e-9)


@pytest.mark.parametrize("gate", ["g2", "g3"])
def test_worst_pin_in_either_order(gate):
    results = by_group(rc_network.net_resistance(rc_network.Netlist(case("ladder.spice")), "b"))
    pair = results[f"nfet_01v8_lvt source/drain, gate {gate}"]
    assert pair.lumped_ohm == pytest.approx(10.0 / 3.0, rel=1e-9)
    assert pair.worst_ohm == pytest.approx(10.0, rel=1e-9)
    assert pair.worst_pin in ("b__n4", "b__n5")


def test_worst_group_of_a_net():
    results = rc_network.net_resistance(rc_network.Netlist(case("ladder.spice")), "b")
    lumped, farthest = rc_network.worst(results)
    assert lumped.group.endswith("gate g1")
    assert farthest.worst_ohm == pytest.approx(20.0, rel=1e-9)


def test_internal_net_from_its_driver_with_gates_apart():
    netlist = rc_network.Netlist(case("driven.spice"))
    results = rc_network.net_resistance(netlist, "x", ("pfet_01v8", "sd", "gate bias"))
    lumped, farthest = rc_network.worst(results)
    assert lumped.group == "cap_mim_m3_1 top plate, bottom vss"
    assert lumped.lumped_ohm == pytest.approx(30.0, rel=1e-9)
    gate, _ = rc_network.worst(results, rc_network.GATE_ROLES)
    assert gate.lumped_ohm == pytest.approx(4.0, rel=1e-9)


# Inputs that must fail


def test_missing_net_fails():
    with pytest.raises(NetworkError, match="net inp has no resistors"):
        rc_network.net_resistance(rc_network.Netlist(case("ladder.spice")), "inp")


def test_internal_net_without_driver_fails():
    with pytest.raises(NetworkError, match="not a port"):
        rc_network.net_resistance(rc_network.Netlist(case("driven.spice")), "x")


def test_missing_driver_fails():
    with pytest.raises(NetworkError, match="no driver"):
        rc_network.net_resistance(rc_network.Netlist(case("driven.spice")), "x", ("pfet_01v8", "sd", "gate vss"))


def test_garbled_resistor_fails():
    with pytest.raises(NetworkError, match="not a number"):
        rc_network.Netlist(case("garbled.spice"))


def test_unknown_line_fails():
    with pytest.raises(NetworkError, match="unknown line"):
        rc_network.Netlist(case("unknown_line.spice"))


def test_pin_off_the_network_fails():
    with pytest.raises(NetworkError, match="a__far .* is on no resistor"):
        rc_network.net_resistance(rc_network.Netlist(case("open_pin.spice")), "a")


def test_unfinished_subcircuit_fails():
    with pytest.raises(NetworkError, match="no complete .subckt"):
        rc_network.Netlist(case("no_ends.spice"))


def test_missing_file_fails():
    with pytest.raises(NetworkError, match="cannot read"):
        rc_network.Netlist(case("absent.spice"))


# Decks and verdict


CELLS_TEXT = """* cells
.subckt alabq_biquad vdd vss inp inn
X1 inp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends alabq_biquad
.subckt other a b
.ends other
"""


def test_swap_cells_takes_the_rc_block(tmp_path):
    rc = tmp_path / "rc.spice"
    rc.write_text(".subckt alabq_biquad vdd vss inp inn\nRw1 inp inp__n1 3\n.ends alabq_biquad\n")
    text = rc_check.swap_cells(CELLS_TEXT, {"alabq_biquad": str(rc)})
    assert "Rw1 inp inp__n1 3" in text
    assert "X1 inp vss" not in text
    assert ".subckt other a b" in text


def test_swap_cells_refuses_another_port_order(tmp_path):
    rc = tmp_path / "rc.spice"
    rc.write_text(".subckt alabq_biquad vdd vss inn inp\n.ends alabq_biquad\n")
    with pytest.raises(CheckError, match="ports differ"):
        rc_check.swap_cells(CELLS_TEXT, {"alabq_biquad": str(rc)})


def test_held_deck_holds_the_code_and_drops_the_search():
    deck = rc_check.held_deck("intermod", 11, rc_check.CONTROLS["tones"][1], "tran 1n 2n\n", ".temp 27\n")
    assert ".param code=11 vstart={vdd} tramp=1u trst=1" in deck
    assert ".param tone=40u tdelay=10n" in deck
    assert "stop when" not in deck
    assert deck.count(".control") == 1


def test_held_deck_without_its_code_line_fails():
    with pytest.raises(CheckError, match="no line"):
        rc_check.held_deck("response", 7, {".param absent=1": ".param absent=2"}, "ac dec 1 1 2\n", "")


SEARCH = ("response tt: cal_code=7, cal_done=1, gain20_db=-0.92, bw_mhz=145.67, att600_db=32.3\n"
          "response tt vocm=1.1: cal_code=6, cal_done=1, gain20_db=-0.89, bw_mhz=149.91, att600_db=32.1\n")


def test_search_figures_are_read_from_the_corner_itself():
    assert rc_check.parse_search(SEARCH, "tt") == {"cal_code": 7, "cal_done": 1, "bw_mhz": 145.67}


def test_search_without_code_fails():
    with pytest.raises(CheckError, match="no cal_code"):
        rc_check.parse_search(SEARCH.replace("cal_code=7, ", ""), "tt")


def test_unfinished_search_fails():
    with pytest.raises(CheckError, match="did not end"):
        rc_check.parse_search(SEARCH.replace("cal_done=1, gain20_db=-0.92", "cal_done=0, gain20_db=-0.92"), "tt")


def test_search_of_another_corner_fails():
    with pytest.raises(CheckError, match="0 summary lines"):
        rc_check.parse_search(SEARCH, "ss_cold")


GOOD = {"gain20_db": -0.8, "bw_mhz": 146.0, "att600_db": 32.0, "peaking_db": 0.1, "in_pa": 12.0, "im3_dbc": -50.0}
PARTS = ["ac", "noise", "tones"]


def test_equal_netlists_pass():
    assert rc_check.judge(["tt"], {("tt", "c"): dict(GOOD), ("tt", "rc"): dict(GOOD)}, PARTS) == []


@pytest.mark.parametrize("shift", [-2.0, 2.0])
def test_bandwidth_shift_fails_either_way(shift):
    rc = dict(GOOD, bw_mhz=GOOD["bw_mhz"] + shift)
    misses = rc_check.judge(["tt"], {("tt", "c"): dict(GOOD), ("tt", "rc"): rc}, PARTS)
    assert len(misses) == 1 and "bandwidth moves" in misses[0]


def test_attenuation_shift_fails():
    rc = dict(GOOD, att600_db=GOOD["att600_db"] - 0.5)
    misses = rc_check.judge(["tt"], {("tt", "c"): dict(GOOD), ("tt", "rc"): rc}, PARTS)
    assert len(misses) == 1 and "attenuation moves" in misses[0]


def test_row_missed_on_rc_netlist_fails():
    rc = dict(GOOD, im3_dbc=-40.0)
    misses = rc_check.judge(["tt"], {("tt", "c"): dict(GOOD, im3_dbc=-40.0), ("tt", "rc"): rc}, PARTS)
    assert misses == ["tt: im3_dbc -40 on the RC netlist is outside -inf to -45.0"]


def test_unread_figure_fails():
    rc = dict(GOOD)
    del rc["in_pa"]
    misses = rc_check.judge(["tt"], {("tt", "c"): dict(GOOD), ("tt", "rc"): rc}, PARTS)
    assert misses == ["tt: in_pa of the rc netlist was not read"]


def test_document_names_the_run_and_every_miss(tmp_path):
    rows = [
        (cell, net, "port", rc_network.Result("cap_mim_m3_1 top plate, bottom vss", "top", 4, 10.0, 40.0, "a__n4"))
        for cell in rc_check.CELLS for net, _ in rc_check.NETS[cell]
    ]
    results = {("tt", "c"): dict(GOOD), ("tt", "rc"): dict(GOOD, bw_mhz=139.0), ("tt", "fingers"): {"bw_mhz": 145.9}}
    misses = rc_check.judge(["tt"], results, PARTS)
    path = tmp_path / "rc-check.md"
    rc_check.write_doc(str(path), "make rc-check of today", ["tt"], {"tt": ({"cal_code": 7}, "")},
                       results, rows, {("tt", "search"): 200.0, ("tt", "rc tones"): 900.0}, misses)
    text = path.read_text()
    assert "Run: make rc-check of today." in text
    assert "| tt | 7 | 146.0 / 139.0 | -4.79 |" in text
    assert "bandwidth moves -4.79%" in text
    assert "| 145.9 |" in text
    assert "| alabq_ncap | sn | nfet_01v8_lvt source/drain, gate ibp_nc |" in text
