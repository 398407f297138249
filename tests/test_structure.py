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


def chain(*changes):
    """Apply several changes in turn."""
    def change(layout, top, layers):
        for step in changes:
            step(layout, top, layers)
    return change


def repeat(left_um, right_um, gap_um):
    """Draw the band between LEFT and RIGHT once more, GAP beyond RIGHT, and move the rest right.
    Shapes that cross RIGHT are drawn on across the gap, so ring sides and rails stay whole; with LEFT
    equal to RIGHT the layout is only opened by GAP."""
    def change(layout, top, layers):
        left, right, gap = (um(v, layout) for v in (left_um, right_um, gap_um))
        far = 10 ** 8
        for index in layout.layer_indexes():
            shapes = top.shapes(index)
            region = db.Region(shapes)
            before = region & db.Box(-far, -far, right, far)
            band = (region & db.Box(left, -far, right, far)).moved(right + gap - left, 0)
            after = (region & db.Box(right, -far, far, far)).moved(right - left + gap, 0)
            crossing = (region & db.Box(right - 1, -far, right + 1, far)).each()
            bridge = db.Region([db.Box(right, p.bbox().bottom, right + gap, p.bbox().top)
                                for p in crossing if gap > 0 and p.bbox().width() == 2])
            shapes.clear()
            shapes.insert((before + band + bridge + after).merged())
    return change


def paste(source, box_um, offset_um):
    """Copy what SOURCE holds inside a box, given in um, moved by OFFSET."""
    def change(layout, top, layers):
        other = db.Layout()
        other.read(str(source))
        cell = other.top_cell()
        cell.flatten(True)
        box = db.Box(*(um(v, layout) for v in box_um))
        dx, dy = (um(v, layout) for v in offset_um)
        for index in other.layer_indexes():
            region = (db.Region(cell.shapes(index)) & box).moved(dx, dy)
            top.shapes(layout.layer(other.get_info(index))).insert(region)
    return change


def ring(box_um, flavour, first=False):
    """Draw a contacted tap ring 0.41 um wide inside a box given in um. An n-tap ring has a loop of
    n-well of its own. With FIRST its shapes go ahead of those already drawn."""
    def change(layout, top, layers):
        outer = db.Box(*(um(v, layout) for v in box_um))
        width = um(0.41, layout)

        def loop(margin):
            inside = outer.enlarged(-width - margin, -width - margin)
            return db.Region(outer.enlarged(margin, margin)) - db.Region(inside)

        # one licon and one mcon in the middle of the bottom side
        centre = outer.center().x
        cut = db.Region(db.Box(centre - 85, outer.bottom + 120, centre + 85, outer.bottom + 290))
        parts = {"tap": loop(0), "li": loop(-40), "met1": loop(0), "licon": cut, "mcon": cut,
                 "psdm" if flavour == "p" else "nsdm": loop(125)}
        if flavour == "n":
            parts["nwell"] = loop(180)
        for name, region in parts.items():
            shapes = top.shapes(layers[name])
            drawn = db.Region(shapes)
            if first:
                shapes.clear()
            shapes.insert(region)
            if first:
                shapes.insert(drawn)
    return change


def draw(layer, box_um):
    """Add one box, given in um, on a layer."""
    def change(layout, top, layers):
        top.shapes(layers[layer]).insert(db.Box(*(um(v, layout) for v in box_um)))
    return change


def gate_boxes(path):
    """Gates of a layout, left to right and bottom to top, in um."""
    layout = Layout(path)
    boxes = sorted((p.bbox() for p in layout.gates.each()), key=lambda b: (b.bottom, b.left))
    return [tuple(round(v * layout.dbu, 3) for v in (b.left, b.bottom, b.right, b.top)) for b in boxes]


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
    first = "1.080" if end == "left" else "0.290"
    assert [f.feature for f in findings if "dummy" in f.feature] == [
        f"row of transistors at ({first}, 0.000) lacks a dummy at its {end} end"]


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
    assert [f.feature for f in one] == ["row of transistors at (1.080, 0.000) lacks a dummy at its left end",
                                        "row of transistors at (1.080, 0.000) lacks a dummy at its right end"]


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


@pytest.mark.parametrize("place, y", [("inside", 2.2), ("outside", -5.0)])
def test_tap_strip_is_an_open_ring_only_outside_a_ring(built, tmp_path, place, y):
    # a block draws such a strip over each core, inside its ring
    strip = chain(draw("tap", (0.0, y, 8.19, y + 0.41)), draw("psdm", (-0.125, y - 0.125, 8.315, y + 0.535)))
    findings = check(edit(built / "diff_pair_s.gds", tmp_path / "strip.gds", strip))
    print(place, findings)
    expected = [] if place == "inside" else [f"guard ring missing or open: tap at (0.000, {y:.3f}) is no closed loop"]
    assert [f.feature for f in findings] == expected


# ring types
@pytest.mark.parametrize("well", ["kept", "pulled into the opening"])
def test_pmos_in_a_p_tap_ring_fails(built, tmp_path, well):
    source = built / "current_mirror_p2_s.gds"
    assert check(source) == []

    # swap the ring's implant to p; a true p-tap ring also needs the well pulled in off the ring
    def change(layout, top, layers):
        ring_implant = top.shapes(layers["nsdm"])
        top.shapes(layers["psdm"]).insert(ring_implant)
        ring_implant.clear()
        if well != "kept":
            tap = db.Region(top.shapes(layers["tap"])).merged()
            top.shapes(layers["nwell"]).clear()
            top.shapes(layers["nwell"]).insert(db.Region(tap.bbox()) - tap)
    findings = check(edit(source, tmp_path / "p_ring.gds", change))
    print(findings)
    own = [f for f in findings if f.feature.startswith("PMOS") and "ring of its own type" in f.feature]
    assert len(own) == len(gate_boxes(source)) == 28
    assert any("neither an n-tap" in f.feature for f in findings) == (well == "kept")


@pytest.mark.parametrize("name, expected", [("ntap_ring_s", 10), ("ptap_ring_s", 0)])
def test_nmos_in_an_n_tap_ring_fails(built, tmp_path, name, expected):
    # diff_pair_s's row, without its ring, is copied into an empty ring; its dummies are left floating
    move = paste(built / "diff_pair_s.gds", (-0.26, -2.65, 8.45, 4.10), (0.97, 3.36))
    findings = check(edit(built / f"{name}.gds", tmp_path / "moved.gds", move))
    print(findings)
    own = [f for f in findings if f.feature.startswith("NMOS") and "ring of its own type" in f.feature]
    assert len(own) == expected
    assert any("lacks a dummy" in f.feature for f in findings)


@pytest.mark.parametrize("order", ["drawn first", "drawn last"])
@pytest.mark.parametrize("name, box, flavour", [
    ("current_mirror_p2_s", (-4.0, -4.2, 24.1, 11.1), "p"),
    ("diff_pair_s", (-2.5, -4.9, 10.7, 6.4), "n"),
])
def test_innermost_ring_decides_whatever_the_drawing_order(built, tmp_path, order, name, box, flavour):
    # a ring of the other type around the primitive's own ring changes nothing
    outer = ring(box, flavour, first=order == "drawn first")
    findings = check(edit(built / f"{name}.gds", tmp_path / "nested.gds", outer))
    print(findings)
    assert findings == []


@pytest.mark.parametrize("part, widen", [("smaller", 12.0), ("larger", 4.0)])
def test_devices_in_either_part_of_a_split_opening_pass(built, tmp_path, part, widen):
    # widen diff_pair_s's ring to the right and split its opening with a tap bar beside the row
    bar = chain(draw("tap", (9.0, -3.36, 9.41, 4.81)), draw("psdm", (8.875, -3.485, 9.535, 4.935)))
    findings = check(edit(built / "diff_pair_s.gds", tmp_path / "split.gds", chain(repeat(8.7, 8.7, widen), bar)))
    print(part, findings)
    assert findings == []


# rows and arrays side by side
@pytest.mark.parametrize("gap, expected", [(2.005, 2), (1.995, 0)])
def test_row_opened_past_the_row_gap_becomes_two_rows(built, tmp_path, gap, expected):
    # open diff_pair_s between its fifth and sixth finger, so that each half keeps one dummy
    source = built / "diff_pair_s.gds"
    gates = gate_boxes(source)
    left, right = gates[4], gates[5]
    cut_x = round((left[2] + right[0]) / 2, 3)
    opened = round(gap - (right[0] - left[2]), 3)
    findings = check(edit(source, tmp_path / "opened.gds", repeat(cut_x, cut_x, opened)))
    print(gap, findings)
    rows = [f"row of transistors at ({gates[0][0]:.3f}, 0.000) lacks a dummy at its right end",
            f"row of transistors at ({right[0] + opened:.3f}, 0.000) lacks a dummy at its left end"]
    assert [f.feature for f in findings] == rows[:expected]


@pytest.mark.parametrize("gap, expected", [(2.005, 4), (1.995, 0)])
def test_mim_array_opened_past_the_row_gap_becomes_two_arrays(mim, tmp_path, gap, expected):
    # open mim_array_s between its second and third column, which hold active units in rows two and three
    findings = check(edit(mim, tmp_path / "opened.gds", repeat(12.4, 12.4, round(gap - 1.6, 3))))
    print(gap, findings)
    assert len(findings) == expected
    assert all("on the array's edge is no dummy" in f.feature for f in findings)


# diff_pair_s drawn twice in one ring, 2.59 um between facing dummies, which are tied to the ring's bottom
PAIR_TWICE = chain(repeat(-0.5, 8.7, 1.0), draw("li", (9.1, -3.32, 9.27, -0.3)))
PAIR_SHIFT = 10.2


@pytest.mark.parametrize("dropped, expected", [
    (None, []),
    ((7.4, 7.9), ["row of transistors at (0.290, 0.000) lacks a dummy at its right end"]),
    ((0.29 + PAIR_SHIFT, 0.79 + PAIR_SHIFT), ["row of transistors at (11.280, 0.000) lacks a dummy at its left end"]),
])
def test_pairs_side_by_side_need_their_facing_dummies(built, tmp_path, dropped, expected):
    change = PAIR_TWICE if dropped is None else chain(PAIR_TWICE, cut(["poly"], (dropped[0] - 0.01, -0.01,
                                                                                    dropped[1] + 0.01, 2.01)))
    findings = check(edit(built / "diff_pair_s.gds", tmp_path / "twice.gds", change))
    print(dropped, findings)
    assert [f.feature for f in findings] == expected


def test_pairs_side_by_side_each_report_their_own_row(built, tmp_path):
    # both rows lose their right dummy; the two findings differ only in the row's place
    change = chain(PAIR_TWICE, cut(["poly"], (7.39, -0.01, 7.91, 2.01)),
                   cut(["poly"], (7.39 + PAIR_SHIFT, -0.01, 7.91 + PAIR_SHIFT, 2.01)))
    findings = check(edit(built / "diff_pair_s.gds", tmp_path / "both.gds", change))
    print(findings)
    assert [f.feature for f in findings] == ["row of transistors at (0.290, 0.000) lacks a dummy at its right end",
                                             "row of transistors at (10.490, 0.000) lacks a dummy at its right end"]


# mim_array_s drawn twice in one ring, 5.8 um apart
MIM_TWICE = repeat(-2.9, 27.7, 0.0)
MIM_SHIFT = 30.6


@pytest.mark.parametrize("dropped, expected", [
    (None, []),
    ((19.8, 6.6), ["(13.200, 13.200)", "(13.200, 6.600)"]),
    ((MIM_SHIFT, 6.6), [f"({6.6 + MIM_SHIFT:.3f}, 13.200)", f"({6.6 + MIM_SHIFT:.3f}, 6.600)"]),
])
def test_mim_arrays_side_by_side_need_their_facing_dummies(mim, tmp_path, dropped, expected):
    change = MIM_TWICE
    if dropped is not None:
        x, y = dropped
        change = chain(MIM_TWICE, cut(["capm"], (x, y, x + 5.0, y + 5.0)))
    findings = check(edit(mim, tmp_path / "twice.gds", change))
    print(dropped, findings)
    assert [f.feature for f in findings] == [f"MiM unit at {place} on the array's edge is no dummy"
                                             for place in expected]


def test_mim_faults_are_reported_in_one_order(mim, tmp_path):
    left = cut(["capm"], (19.8, 6.6, 24.8, 11.6))
    right = cut(["capm"], (MIM_SHIFT, 13.2, MIM_SHIFT + 5.0, 18.2))
    one = check(edit(mim, tmp_path / "lr.gds", chain(MIM_TWICE, left, right)))
    two = check(edit(mim, tmp_path / "rl.gds", chain(MIM_TWICE, right, left)))
    print(one)
    assert one == two == sorted(one)
    assert len(one) == 4


# capm.10
@pytest.mark.parametrize("place, box", [
    ("under", (1.0, 1.0, 3.0, 3.0)),
    ("beside", (-2.0, 1.0, 0.0, 3.0)),
    ("covering", (-0.5, -0.5, 5.5, 5.5)),
])
@pytest.mark.parametrize("layer", ["met1", "li", "nwell"])
def test_edge_under_a_mim_unit_fails(mim, tmp_path, layer, place, box):
    # the unit in the lower left corner spans (0, 0) to (5, 5)
    findings = check(edit(mim, tmp_path / f"{layer}.gds", draw(layer, box)))
    print(layer, place, findings)
    expected = [f"edge of {layer} under capm at (1.000, 1.000)"] if place == "under" else []
    assert [f.feature for f in findings] == expected


@pytest.mark.parametrize("order", ["near first", "far first"])
def test_capm_finding_names_the_leftmost_edge_whatever_the_order(mim, tmp_path, order):
    # the left square is the higher one, so the leftmost edge is not the lowest
    near, far = draw("met1", (1.0, 3.0, 1.5, 3.5)), draw("met1", (2.0, 1.0, 2.5, 1.5))
    shapes = chain(near, far) if order == "near first" else chain(far, near)
    findings = check(edit(mim, tmp_path / "two.gds", shapes))
    print(order, findings)
    assert [f.feature for f in findings] == ["edge of met1 under capm at (1.000, 3.000)"]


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
