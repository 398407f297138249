"""Netlists and layouts of the primitives"""

import re

import klayout.db as db
import pytest

from conftest import drawn_gates, need, port_labels, read_gds
from groundwork_agc import cells
from groundwork_agc.layout.diff_pair import DiffPair
from groundwork_agc.layout.rings import Ring

GDS = {"tap": (65, 44), "diff": (65, 20), "li": (67, 20), "met1": (68, 20), "met2": (69, 20),
       "met1_label": (68, 5), "met2_label": (69, 5), "nwell": (64, 20)}


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_library_has_three_sizes_of_each_cell():
    names = sorted(cells.library())
    print("cells:", " ".join(names))
    for base in ("ptap_ring", "ntap_ring", "diff_pair"):
        assert [n for n in names if re.fullmatch(f"{base}_[a-z]", n)] == [f"{base}_{z}" for z in "lms"]


@pytest.mark.parametrize("name", ["diff_pair_s", "diff_pair_m", "diff_pair_l"])
def test_pair_template_lists_one_device_per_finger(name):
    pair = cells.library()[name]
    text = pair.netlist()
    found = devices(text)
    per_side = {side: [d for d in found if d[2] == f"g{side}"] for side in "ab"}
    dummies = [d for d in found if d[2] == "vss"]
    assert len(per_side["a"]) == len(per_side["b"]) == pair.fingers
    assert len(dummies) == 2 * pair.rows
    for d in dummies:
        assert d[1] == d[3] == "s" and d[4] == "vss"
    for d in found:
        assert d[5] == "sky130_fd_pr__nfet_g5v0d10v5"
        assert d[6:] == [f"W={pair.w}", f"L={pair.l}"]
    assert not re.search(r"\bm\s*=", text, re.I)


@pytest.mark.parametrize("name", ["diff_pair_s", "diff_pair_m", "diff_pair_l"])
def test_layout_draws_the_template_devices(name):
    pair = cells.library()[name]
    diffusion, gates = drawn_gates(pair.draw())
    assert len(gates) == len(devices(pair.netlist()))
    assert {round(g.width, 3) for g in gates} == {pair.l}
    assert {round(d.height, 3) for d in diffusion} == {pair.w}


@pytest.mark.parametrize("name", ["diff_pair_s", "diff_pair_m", "diff_pair_l"])
def test_both_sides_share_one_centroid_and_drain_count(name):
    pair = cells.library()[name]
    fingers = pair.devices()
    for row in range(pair.rows):
        mean = {side: sum(f.x for f in fingers if f.side == side and f.row == row) /
                sum(1 for f in fingers if f.side == side and f.row == row) for side in "ab"}
        assert mean["a"] == pytest.approx(mean["b"], abs=1e-9)
        ends = [f for f in fingers if f.row == row]
        assert ends[0].side == ends[-1].side == "dummy"
    assert pair.pattern(0).count("a") == pair.pattern(0).count("b")


def test_second_row_does_not_change_the_centroid():
    pair = DiffPair("p", fingers=16, w=5, l=1, rows=2)
    fingers = pair.devices()
    assert sum(f.row for f in fingers if f.side == "a") == sum(f.row for f in fingers if f.side == "b")


def test_ring_template_has_one_port_and_no_device():
    text = Ring("r", "n", 10, 10).netlist()
    assert ".subckt r vdd" in text and not devices(text)


def closed_loops(layout, cell, layer):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
    return [(p.holes(), p.bbox()) for p in region.each()]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    need("magic")
    folder = tmp_path_factory.mktemp("build")
    for cell in (cells.library()["diff_pair_s"], Ring("ring_n", "n", 10, 10)):
        print("building", cell.name, flush=True)
        cell.build(folder)
    return folder


def test_pair_gds_has_every_port_on_metal(built):
    name, texts = port_labels(built / "gds" / "diff_pair_s.gds")
    assert name == "diff_pair_s"
    assert texts == {"da": "met2", "db": "met2", "ga": "met2", "gb": "met2", "s": "met2", "vss": "met1"}
    assert (built / "netlists" / "diff_pair_s.spice").is_file()
    assert (built / "mag" / "diff_pair_s.mag").is_file()


def test_pair_ring_is_one_closed_loop_around_the_devices(built):
    layout, top = read_gds(built, "diff_pair_s")
    loops = closed_loops(layout, top, GDS["tap"])
    assert len(loops) == 1 and loops[0][0] == 1
    ring = loops[0][1]
    devices_box = db.Region(top.begin_shapes_rec(layout.layer(*GDS["diff"]))).bbox()
    inner = ring.enlarged(-int(round((0.41 + 0.3) / layout.dbu)))
    assert inner.contains(devices_box.p1) and inner.contains(devices_box.p2)


def test_ntap_ring_sits_in_one_nwell(built):
    layout, top = read_gds(built, "ring_n")
    loops = closed_loops(layout, top, GDS["tap"])
    assert len(loops) == 1 and loops[0][0] == 1
    wells = closed_loops(layout, top, GDS["nwell"])
    assert len(wells) == 1 and wells[0][0] == 0 and wells[0][1].contains(loops[0][1].p1) and wells[0][1].contains(loops[0][1].p2)
