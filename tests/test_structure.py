"""Guard-ring and dummy check"""

import klayout.db as db
import pytest

from conftest import need
from groundwork_agc import cells
from groundwork_agc.structure import LAYERS, Layout, StructureError, check, main


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    need("magic")
    folder = tmp_path_factory.mktemp("structure")
    library = cells.library()
    for name in ("ptap_ring_s", "ntap_ring_s", "diff_pair_s", "diff_pair_l", "current_mirror_p2_s",
                 "resistor_array_s"):
        print("building", name, flush=True)
        library[name].build(folder)
    return folder / "gds"


@pytest.fixture(scope="module")
def mim(tmp_path_factory):
    need("magic")
    folder = tmp_path_factory.mktemp("mim")
    array = cells.library()["mim_array_s"]
    print("building", array.name, flush=True)
    array.build(folder)
    return folder / "gds" / "mim_array_s.gds"


def edit(source, target, change):
    """Copy a flat GDS with CHANGE(layout, cell, layers) applied."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    top.flatten(True)
    layers = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
    change(layout, top, layers)
    layout.write(str(target))
    return target


def um(value, layout):
    return int(round(value / layout.dbu))


def cut(layer_names, box_um):
    """Remove everything on the named layers inside a box given in um."""
    def change(layout, top, layers):
        box = db.Box(*(um(v, layout) for v in box_um))
        for name in layer_names:
            shapes = top.shapes(layers[name])
            region = db.Region(shapes) - db.Region(box)
            shapes.clear()
            shapes.insert(region)
    return change


def move_dummy(end, offset_um):
    """Move the row's end dummy finger off the diffusion, OFFSET beyond its edge."""
    def change(layout, top, layers):
        poly = db.Region(top.shapes(layers["poly"]))
        diff = db.Region(top.shapes(layers["diff"]))
        fingers = sorted((p for p in poly.interacting(diff).each()), key=lambda p: p.bbox().left)
        finger = fingers[0] if end == "left" else fingers[-1]
        edge = diff.bbox().left if end == "left" else diff.bbox().right
        box = finger.bbox()
        shift = (edge - um(offset_um, layout) - box.right) if end == "left" else (edge + um(offset_um, layout) - box.left)
        # the whole poly shape moves, contact and all, so only its place in the row changes
        moved = poly.interacting(db.Region(finger)).moved(shift, 0)
        rest = poly - poly.interacting(db.Region(finger))
        shapes = top.shapes(layers["poly"])
        shapes.clear()
        shapes.insert(rest + moved)
    return change


# the real layouts
def test_every_built_primitive_passes(built):
    for path in sorted(built.glob("*.gds")):
        findings = check(path)
        print(path.stem, findings or "pass")
        assert findings == []


def test_pair_is_seen_as_the_template_sees_it(built):
    # one point by hand: diff_pair_s has 8 active fingers and 2 dummies in one row, one ring
    cell = Layout(built / "diff_pair_s.gds")
    gates = sorted((p.bbox() for p in cell.gates.each()), key=lambda b: b.left)
    assert len(gates) == 10
    ring_net = cell.net("tap", next(cell.region("tap").each()).bbox())
    nets = [cell.net("gate", g) for g in gates]
    assert nets[0] == nets[-1] == ring_net
    assert ring_net not in nets[1:-1]
    assert len(set(nets[1:-1])) == 2


# rings
def test_ring_with_a_gap_just_wider_than_zero_fails(built, tmp_path):
    source = built / "ptap_ring_s.gds"
    gap = edit(source, tmp_path / "gap.gds", cut(["tap", "licon"], (5.0, -1, 5.005, 1)))
    findings = check(gap)
    print(findings)
    assert any("guard ring missing or open" in f.feature for f in findings)


def test_ring_without_its_metal1_loop_fails(built, tmp_path):
    gap = edit(built / "ntap_ring_s.gds", tmp_path / "m1gap.gds", cut(["met1", "mcon"], (5.0, -1, 5.005, 1)))
    assert any("no closed metal1 loop" in f.feature for f in check(gap))


def test_pair_without_a_ring_side_fails(built, tmp_path):
    source = built / "diff_pair_s.gds"
    layout = Layout(source)
    ring = layout.region("tap").bbox()
    left = ring.left * layout.dbu
    broken = edit(source, tmp_path / "side.gds",
                  cut(["tap", "licon"], (left - 1, ring.bottom * layout.dbu + 1, left + 0.41, ring.top * layout.dbu - 1)))
    findings = check(broken)
    print(findings)
    assert any("guard ring missing" in f.feature for f in findings)


# dummies
@pytest.mark.parametrize("end", ["left", "right"])
def test_dummy_moved_just_outside_the_row_fails(built, tmp_path, end):
    moved = edit(built / "diff_pair_s.gds", tmp_path / f"{end}.gds", move_dummy(end, 0.005))
    findings = check(moved)
    print(findings)
    assert [f.feature for f in findings if "dummy" in f.feature] == [
        f"row of transistors at y = 0.000 lacks a dummy at its {end} end"]


def test_dummy_at_the_row_edge_passes(built, tmp_path):
    # the dummy's own place, drawn again, is no fault
    same = edit(built / "diff_pair_s.gds", tmp_path / "same.gds", lambda *args: None)
    assert check(same) == []


def test_several_faults_are_reported_in_one_order(built, tmp_path):
    def both(first, second):
        def change(layout, top, layers):
            first(layout, top, layers)
            second(layout, top, layers)
        return change
    left, right = move_dummy("left", 0.5), move_dummy("right", 0.5)
    one = check(edit(built / "diff_pair_s.gds", tmp_path / "lr.gds", both(left, right)))
    two = check(edit(built / "diff_pair_s.gds", tmp_path / "rl.gds", both(right, left)))
    print(one)
    assert one == two
    assert [f.feature for f in one] == ["row of transistors at y = 0.000 lacks a dummy at its left end",
                                        "row of transistors at y = 0.000 lacks a dummy at its right end"]


def test_mirror_cascode_row_without_its_dummy_fails(built, tmp_path):
    layout = Layout(built / "current_mirror_p2_s.gds")
    rows = sorted({(p.bbox().bottom, p.bbox().top) for p in layout.gates.each()})
    assert len(rows) == 2
    top_row = rows[-1]

    def change(layout_, top, layers):
        poly = db.Region(top.shapes(layers["poly"]))
        row_gates = [p for p in (poly & db.Region(top.shapes(layers["diff"]))).each() if p.bbox().bottom == top_row[0]]
        last = max(row_gates, key=lambda p: p.bbox().left)
        finger = poly.interacting(db.Region(last))
        shapes = top.shapes(layers["poly"])
        shapes.clear()
        shapes.insert(poly - finger)
    findings = check(edit(built / "current_mirror_p2_s.gds", tmp_path / "cascode.gds", change))
    print(findings)
    assert any("right end" in f.feature for f in findings)


def test_resistor_row_end_that_is_no_dummy_fails(built, tmp_path):
    # cut the left dummy's lower metal1 away from the ring, so its end floats
    layout = Layout(built / "resistor_array_s.gds")
    bodies = sorted((p.bbox() for p in layout.res_bodies.each()), key=lambda b: b.left)
    first = bodies[0]
    dbu = layout.dbu
    inner = layout.region("tap").bbox().left * dbu + 0.41
    box = (inner + 0.02, first.bottom * dbu - 2.6, first.left * dbu - 0.02, first.bottom * dbu + 0.3)
    broken = check(edit(built / "resistor_array_s.gds", tmp_path / "res.gds", cut(["met1", "li"], box)))
    print(broken)
    assert any("row of resistors" in f.feature and "left end" in f.feature for f in broken)


def test_device_outside_its_ring_fails(built, tmp_path):
    def change(layout, top, layers):
        box = db.Box(um(-5, layout), um(-5, layout), um(-4, layout), um(-2, layout))
        top.shapes(layers["diff"]).insert(box)
        top.shapes(layers["poly"]).insert(db.Box(um(-4.7, layout), um(-5.2, layout), um(-4.2, layout), um(-1.8, layout)))
    findings = check(edit(built / "diff_pair_s.gds", tmp_path / "out.gds", change))
    print(findings)
    assert any("lies outside its guard ring" in f.feature for f in findings)


# inputs
def test_missing_gds_fails(tmp_path, capsys):
    with pytest.raises(StructureError, match="no GDS"):
        check(tmp_path / "absent.gds")
    assert main([str(tmp_path / "absent.gds")]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_file_that_is_no_gds_fails(tmp_path, capsys):
    bad = tmp_path / "bad.gds"
    bad.write_text("this is not a stream file\n")
    with pytest.raises(StructureError, match="no readable GDS"):
        check(bad)
    assert main([str(bad)]) == 1


def test_empty_layout_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("empty")
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    with pytest.raises(StructureError, match="0 top cells"):
        check(path)


def test_main_passes_good_layouts(built, capsys):
    assert main([str(built / "diff_pair_s.gds"), str(built / "ptap_ring_s.gds")]) == 0
    assert "2 of 2 layouts passed" in capsys.readouterr().out


def test_mim_edge_unit_with_a_floating_top_plate_fails(mim, tmp_path):
    assert check(mim) == []
    layout = Layout(mim)
    corner = min((p.bbox() for p in layout.region("capm").merged().each()), key=lambda b: (b.bottom, b.left))
    dbu = layout.dbu
    box = (corner.left * dbu, corner.bottom * dbu, corner.right * dbu, corner.top * dbu)
    findings = check(edit(mim, tmp_path / "floating.gds", cut(["via3"], box)))
    print(findings)
    assert [f.feature for f in findings] == [
        f"MiM unit at ({box[0]:.3f}, {box[1]:.3f}) on the array's edge is no dummy"]
