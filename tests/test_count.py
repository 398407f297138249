"""MOSFET count of the loop"""

import pytest

from groundwork_agc import blocks
from groundwork_agc.measure.count import CountError, by_instance, count, hold, main

# the count that the loop reached with output-only sources on shared gate lines (2,610 before)
HELD = 1796

SMALL = """* a hand case: two MOSFETs and a resistor in a cell used three times
.subckt leaf a b vss
X1 a b vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1
X2 b a vss vss sky130_fd_pr__pfet_g5v0d10v5 W=2
+ L=1
X3 a b vss sky130_fd_pr__res_high_po_1p41 L=10
.ends leaf
.subckt mid a vss
xl1 a n1 vss leaf
xl2 n1 a vss leaf
.ends mid
.subckt top a vss
xm a vss mid
xl a n2 vss leaf
.ends top
"""


def test_hand_case_counts_through_the_hierarchy():
    total, memo = count(SMALL, "top")
    assert (total, memo["leaf"], memo["mid"]) == (6, 2, 4)
    assert by_instance(SMALL, "top") == [("xm", "mid", 4), ("xl", "leaf", 2)]


def test_loop_holds_the_count_it_has_reached(tmp_path):
    path = blocks.blocks()["agc"].build(tmp_path)
    text = path.read_text()
    total, memo = count(text, "agc")
    print("MOSFETs by block:", {cell: n for cell, n in sorted(memo.items()) if cell.startswith("agc")})
    assert hold(total, HELD) == total
    assert memo["agc_vga"] + memo["agc_peak"] + memo["agc_integrator"] == total
    assert main([str(path), "--held", str(HELD)]) == 0


def test_one_over_the_held_count_fails():
    hold(HELD, HELD)
    with pytest.raises(CountError, match="1 over the 1796"):
        hold(HELD + 1, HELD)
    with pytest.raises(CountError, match="no MOSFET"):
        hold(0, HELD)


def test_one_over_fails_from_the_command_line(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text(SMALL)
    assert main([str(path), "--held", "6"]) == 0
    assert main([str(path), "--held", "5"]) == 1


@pytest.mark.parametrize("change, says", [
    (lambda t: t.replace(".ends mid\n", ""), "not closed"),
    (lambda t: t.replace("xm a vss mid", "xm a vss nosuch"), "no subcircuit nosuch"),
    (lambda t: "+ L=1\n" + t.split("\n", 1)[1], "continuation opens"),
    (lambda t: t.replace("xl2 n1 a vss leaf", "R9 n1 a 1k"), "unparsed line"),
    (lambda t: t.replace("xl2 n1 a vss leaf", "xl2"), "names no subcircuit"),
    (lambda t: t + ".subckt leaf a\n.ends leaf\n", "defined twice"),
    (lambda t: t.replace("xl1 a n1 vss leaf", "xl1 a n1 vss mid"), "instantiates itself"),
])
def test_garbled_netlist_fails(change, says):
    with pytest.raises(CountError, match=says):
        count(change(SMALL), "top")


def test_missing_netlist_fails(tmp_path):
    assert main([str(tmp_path / "agc.spice")]) == 1
