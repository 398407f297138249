"""MiM array parameters, netlist, layout and capacitance"""

import re
from pathlib import Path

import klayout.db as db
import pytest

from conftest import need, port_labels, read_gds, template_netlists
from groundwork_agc import cells, tech
from groundwork_agc.layout.mim_array import STRAP_OFFSET, MimArray
from groundwork_agc.measure.spice import run

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SIZES = {"mim_array_s": (2, 5), "mim_array_m": (4, 5), "mim_array_l": (6, 8), "mim_array_i": (6, 7)}
GDS = {"tap": (65, 44), "capm": (89, 44), "met1_label": (68, 5), "met3_label": (70, 5), "met4_label": (71, 5)}


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


# parameters
def test_array_accepts_the_architecture_sizes():
    for name, (side, unit) in SIZES.items():
        MimArray(name, rows=side, columns=side, unit=unit)
    MimArray("c", rows=8, columns=8, unit=1)


@pytest.mark.parametrize("bad, good, message", [
    ({"unit": 5.003}, {"unit": 5.005}, "off the 0.005 um grid"),
    ({"unit": 0.995}, {"unit": 1.0}, "under the minimum of 1.0"),
    ({"rows": 2, "columns": 4}, {"rows": 4, "columns": 4}, "is not square"),
    ({"rows": 3, "columns": 3}, {"rows": 4, "columns": 4}, "is odd"),
    ({"rows": 1, "columns": 1}, {"rows": 2, "columns": 2}, "is odd"),
    ({"rows": 0, "columns": 0}, {"rows": 2, "columns": 2}, "too small"),
])
def test_value_just_past_a_limit_is_refused(bad, good, message):
    sizes = {"rows": 2, "columns": 2, "unit": 5}
    with pytest.raises(tech.ParameterError, match=message):
        MimArray("c", **(sizes | bad))
    MimArray("c", **(sizes | good))


def test_garbled_parameters_are_refused():
    for bad in ({"rows": "2"}, {"columns": True}, {"unit": "5"}, {"unit": None}, {"rows": 2.0}):
        with pytest.raises(tech.ParameterError):
            MimArray("c", **({"rows": 2, "columns": 2, "unit": 5} | bad))


def test_unknown_kit_is_refused():
    with pytest.raises(tech.KitError, match="nokit"):
        MimArray("c", rows=2, columns=2, unit=5, kit="nokit")


def test_refused_array_writes_nothing(tmp_path):
    for bad in ({"unit": 0.5}, {"rows": 3, "columns": 3}, {"columns": 4}, {"kit": "nokit"}):
        with pytest.raises((tech.ParameterError, tech.KitError)):
            MimArray("c", **({"rows": 2, "columns": 2, "unit": 5} | bad)).build(tmp_path)
    assert list(tmp_path.iterdir()) == []


# template
def test_library_holds_the_three_sizes():
    library = cells.library()
    for name, (side, unit) in SIZES.items():
        array = library[name]
        assert (array.rows, array.columns, array.unit) == (side, side, unit)


@pytest.mark.parametrize("name", sorted(SIZES))
def test_template_lists_one_device_per_unit_top_plate_first(name):
    array = cells.library()[name]
    text = array.netlist()
    found = devices(text)
    side = array.rows
    print(name, len(found), "devices")
    assert text.splitlines()[3] == f".subckt {name} ta tb b vss"
    assert len(found) == (side + 2) ** 2
    active = [device for device in found if not device[0].startswith("Xdum")]
    dummies = [device for device in found if device[0].startswith("Xdum")]
    assert len(dummies) == 4 * side + 4
    for device in dummies:
        assert device[1:3] == ["vss", "vss"]
    for section in "ab":
        units = [device for device in active if device[0].startswith(f"X{section}")]
        assert len(units) == side * side // 2
        assert all(device[1:3] == [f"t{section}", "b"] for device in units)
    for device in found:
        assert device[3] == tech.MIM
        assert device[4:] == [f"W={array.unit}", f"L={array.unit}"]
    assert not re.search(r"\bm\s*=", text, re.I)


@pytest.mark.parametrize("side", [2, 4, 6, 8])
def test_sections_share_one_centroid_inside_a_ring_of_dummies(side):
    found = MimArray("c", rows=side, columns=side, unit=5).devices()
    place = {section: [(unit.row, unit.column) for unit in found if unit.side == section] for section in "ab"}
    assert len(place["a"]) == len(place["b"]) == side * side // 2
    for axis in (0, 1):
        assert sum(p[axis] for p in place["a"]) == sum(p[axis] for p in place["b"])
    for unit in found:
        outer = unit.row in (0, side + 1) or unit.column in (0, side + 1)
        assert (unit.side == "dummy") == outer


# layout
@pytest.mark.parametrize("name", sorted(SIZES))
def test_layout_draws_the_template_units(name):
    array = cells.library()[name]
    script = array.draw()
    caps = [r for r in script.rects if r.layer == "mimcap"]
    contacts = [r for r in script.rects if r.layer == "mimcapcontact"]
    vias = [r for r in script.rects if r.layer == "via4"]
    assert len(caps) == len(devices(array.netlist()))
    assert {(c.width, c.height) for c in caps} == {(array.unit, array.unit)}
    assert len(contacts) == len(caps)
    for contact in contacts:
        assert sum(1 for c in caps if c.x1 < contact.x1 and contact.x2 < c.x2
                   and c.y1 < contact.y1 and contact.y2 < c.y2) == 1

    # each active unit's strap landing sits above its centre for A and below it for B
    for unit in array.devices():
        x = unit.column * array.pitch + array.unit / 2
        y = unit.row * array.pitch + array.unit / 2
        landings = {round((v.y1 + v.y2) / 2 - y, 3) for v in vias if abs((v.x1 + v.x2) / 2 - x) < 1e-6
                    and abs((v.y1 + v.y2) / 2 - y) < array.pitch / 2}
        expected = {"a": {STRAP_OFFSET}, "b": {-STRAP_OFFSET}, "dummy": set()}[unit.side]
        assert landings == expected, unit


@pytest.mark.parametrize("unit", [1, 1.005, 3.135, 5.005])
def test_small_and_odd_units_draw_whole_straps_and_vias(unit):
    # a side of an odd number of grid steps has its centre half a step low
    script = MimArray("c", rows=4, columns=4, unit=unit).draw()
    caps = [r for r in script.rects if r.layer == "mimcap"]
    straps = [r for r in script.rects if r.layer == "metal5"]
    enclosure = tech.VIA4_M5_ENC - 1e-9
    assert {(c.width, c.height) for c in caps} == {(unit, unit)}
    assert {s.height for s in straps} == {tech.M5_WIDTH}
    vias = [r for r in script.rects if r.layer == "via4"]
    assert {(v.width, v.height) for v in vias} == {(tech.VIA4_DRAWN, tech.VIA4_DRAWN)}
    for via in vias:
        assert any(s.x1 <= via.x1 - enclosure and via.x2 + enclosure <= s.x2 and s.y1 <= via.y1 - enclosure
                   and via.y2 + enclosure <= s.y2 for s in straps), via


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    need("magic")
    folder = tmp_path_factory.mktemp("build")
    print("building mim_array_s", flush=True)
    cells.library()["mim_array_s"].build(folder)
    return folder


def test_array_gds_has_every_port_on_metal(built):
    name, texts = port_labels(built / "gds" / "mim_array_s.gds")
    assert name == "mim_array_s"
    print("ports:", texts)
    assert texts == {"ta": "met4", "tb": "met4", "b": "met3", "vss": "met1"}
    assert (built / "netlists" / "mim_array_s.spice").is_file()


def test_array_ring_is_one_closed_loop_around_the_units(built):
    layout, top = read_gds(built, "mim_array_s")
    loops = db.Region(top.begin_shapes_rec(layout.layer(*GDS["tap"]))).merged()
    assert loops.count() == 1 and next(loops.each()).holes() == 1
    caps = db.Region(top.begin_shapes_rec(layout.layer(*GDS["capm"]))).merged()
    assert caps.count() == 16
    inner = loops.bbox().enlarged(-int(round((0.41 + tech.RING_CLEARANCE) / layout.dbu)))
    assert inner.contains(caps.bbox().p1) and inner.contains(caps.bbox().p2)


# capacitance
def test_one_unit_matches_the_area_capacitance(tmp_path):
    # The template netlist's first A unit, simulated at tt (faster than extracting a layout in the test)
    need("ngspice")
    array = cells.library()["mim_array_s"]
    line = next(device for device in devices(array.netlist()) if device[0] == "Xa1")
    unit = tmp_path / "mim_unit.spice"
    unit.write_text(f".subckt mim_unit top bottom\nXunit top bottom {' '.join(line[3:])}\n.ends mim_unit\n")
    print("running mim_unit at tt on", " ".join(line), flush=True)
    values = run(CASES / "mim_unit.sp", [unit], tmp_path / "run", corner="tt", expect=["c_unit_ff"])
    simulated = values["c_unit_ff"][0]
    hand = tech.MIM_AREA_CAP * array.unit ** 2 * 1e15
    print(f"{array.unit} x {array.unit} um unit: {simulated:.2f} fF simulated, {hand:.2f} fF by hand")
    assert simulated == pytest.approx(hand, rel=0.15)


def test_mim_caps_prints_every_figure_on_the_template_netlists(tmp_path):
    need("ngspice")
    netlists = template_netlists(tmp_path, sorted(SIZES))
    print("running mim_caps at tt on the template netlists", flush=True)
    values = run(ROOT / "benches" / "mim_caps.sp", netlists, tmp_path / "run", corner="tt",
                 expect=["ratio_error_pct", "c_a_ff_s", "c_b_ff_l"])
    print(values)
    assert len(values["ratio_error_pct"]) == 4
    assert all(value < 1e-6 for value in values["ratio_error_pct"])
    assert values["c_a_ff_s"][0] < values["c_a_ff_m"][0] < values["c_a_ff_i"][0] < values["c_a_ff_l"][0]
    for size in "smli":
        assert values[f"c_a_ff_{size}"][0] == pytest.approx(values[f"c_b_ff_{size}"][0], rel=1e-9)


def fake_array(name, section_a, section_b):
    """Plain capacitors in fF in place of an array, so the bench's arithmetic can be checked by hand."""
    return (f".subckt {name} ta tb b vss\nca ta b {section_a}f\ncb tb b {section_b}f\n"
            f"cring b vss 10f\n.ends {name}\n")


@pytest.mark.parametrize("sections", [(100, 101), (101, 100)])
def test_ratio_error_is_the_same_in_both_orders(tmp_path, sections):
    # 1 fF in a mean of 100.5 fF: 0.995 % either way
    need("ngspice")
    path = tmp_path / "fake.spice"
    path.write_text("".join(fake_array(f"mim_array_{size}", *sections) for size in "smli"))
    values = run(ROOT / "benches" / "mim_caps.sp", [path], tmp_path / "run", corner="tt", expect=["ratio_error_pct"])
    print("ratio_error_pct:", values["ratio_error_pct"])
    assert values["ratio_error_pct"] == pytest.approx([100 / 100.5] * 4, rel=1e-3)
    assert values["c_a_ff_m"][0] == pytest.approx(sections[0], rel=1e-3)
    assert values["c_b_ff_l"][0] == pytest.approx(sections[1], rel=1e-3)


# the ringless core that a block places
@pytest.mark.parametrize("name", ["mim_array_l", "mim_array_i"])
def test_core_has_a_metal2_bus_a_net_below_the_array(name):
    script = cells.library()[name].draw(ring=False)
    labels = [(label.text, label.layer, label.rect.y1) for label in script.labels]
    print(labels)
    assert [text for text, _, _ in labels] == ["ta", "vss", "b", "tb"]
    assert {layer for _, layer, _ in labels} == {"metal2"}
    assert [y for _, _, y in labels] == sorted((y for _, _, y in labels), reverse=True)
    capm = [r for r in script.rects if r.layer == "mimcap"]
    assert max(y for _, _, y in labels) < min(r.y1 for r in capm)


@pytest.mark.parametrize("name", ["mim_array_l", "mim_array_i"])
def test_core_has_no_ring_and_no_metal1(name):
    script = cells.library()[name].draw(ring=False)
    layers = {r.layer for r in script.rects}
    print(sorted(layers))
    assert not layers & {"metal1", "locali", "viali", "mvpsubdiff", "mvpsubdiffcont", "psubdiff", "psubdiffcont", "nwell"}


@pytest.mark.parametrize("name", ["mim_array_l", "mim_array_i"])
def test_core_drops_cross_no_other_bus(name):
    # a drop is a vertical metal2 wire from the array to its own bus; a bus runs from the core's left
    # edge to its drop, so the buses are ordered by their drops' x, the leftmost highest
    script = cells.library()[name].draw(ring=False)
    width = 0.30
    metal2 = [r for r in script.rects if r.layer == "metal2"]
    buses = {}
    for label in script.labels:
        bus = max((r for r in metal2 if r.x1 <= label.rect.x1 and r.x2 >= label.rect.x2
                   and r.y1 <= label.rect.y1 and r.y2 >= label.rect.y2), key=lambda r: r.width)
        buses[label.text] = bus
    drops = {net: next(r for r in metal2 if abs(r.width - width) < 1e-6 and r.y1 <= bus.y1 + 1e-6
                       and r.y2 > bus.y2 and abs(r.x2 - bus.x2) < 1e-6) for net, bus in buses.items()}
    for net, drop in drops.items():
        for other, bus in buses.items():
            if other != net:
                crosses = drop.x1 < bus.x2 and drop.x2 > bus.x1 and drop.y1 < bus.y2 and drop.y2 > bus.y1
                assert not crosses, f"{net}'s drop crosses {other}'s bus"
