"""Resistor array parameters, netlist, layout and resistance"""

import re
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from conftest import need, port_labels, read_gds, template_netlists
from groundwork_agc import cells, tech
from groundwork_agc.layout.resistor_array import ResistorArray, model_name, pack
from groundwork_agc.measure.spice import run

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SIZES = {"resistor_array_s": (4, 0.69, 5), "resistor_array_m": (8, 1.41, 10), "resistor_array_l": (12, 1.41, 20)}
VGA_ARRAYS = ["resistor_array_w", "resistor_array_n", "resistor_array_o", "resistor_array_q", "resistor_array_d",
              "resistor_array_r"]
SUFFIXES = ("s", "m", "l", "pm", "w", "n", "o", "q", "d", "r")
GDS = {"tap": (65, 44), "poly": (66, 20), "met1_label": (68, 5), "met2_label": (69, 5)}


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def chains(found, side):
    """Segments along each path from SIDE1 to SIDE2, passing only through nets of two segment ends."""
    ends = Counter(net for device in found for net in device[1:3])
    paths = []
    for first in [device for device in found if f"{side}1" in device[1:3]]:
        device, count = first, 1
        net = first[1] if first[2] == f"{side}1" else first[2]
        while net != f"{side}2":
            assert ends[net] == 2, f"net {net} of a {side} chain joins {ends[net]} segment ends"
            device = next(other for other in found if other is not device and net in other[1:3])
            net = device[1] if device[2] == net else device[2]
            count += 1
        paths.append(count)
    return sorted(paths)


# parameters
def test_array_accepts_the_architecture_sizes():
    for name, (segments, w, l) in SIZES.items():
        ResistorArray(name, segments=segments, w=w, l=l)
    ResistorArray("r", segments=4, w=0.35, l=5, join="parallel")
    ResistorArray("r", segments=4, w=5.73, l=5)


@pytest.mark.parametrize("bad, good, message", [
    ({"w": 0.695}, {"w": 0.69}, "not a standard res_high_po width"),
    ({"w": 1.4}, {"w": 1.41}, "not a standard res_high_po width"),
    ({"l": 5.003}, {"l": 5.005}, "off the 0.005 um grid"),
    ({"l": 0.495}, {"l": 0.5}, "under the minimum of 0.5"),
    ({"segments": 2}, {"segments": 4}, "at least 4"),
    ({"segments": 5}, {"segments": 8}, "is odd"),
    ({"segments": 6}, {"segments": 8}, "cannot be placed ABBA"),
    ({"join": "star"}, {"join": "parallel"}, "neither 'series' nor 'parallel'"),
])
def test_value_just_past_a_limit_is_refused(bad, good, message):
    sizes = {"segments": 4, "w": 0.69, "l": 5}
    with pytest.raises(tech.ParameterError, match=message):
        ResistorArray("r", **(sizes | bad))
    ResistorArray("r", **(sizes | good))


def test_garbled_parameters_are_refused():
    for bad in ({"segments": "8"}, {"segments": True}, {"w": "0.69"}, {"l": None}):
        with pytest.raises(tech.ParameterError):
            ResistorArray("r", **({"segments": 8, "w": 0.69, "l": 5} | bad))


def test_unknown_kit_is_refused():
    with pytest.raises(tech.KitError, match="nokit"):
        ResistorArray("r", segments=4, w=0.69, l=5, kit="nokit")


def test_refused_array_writes_nothing(tmp_path):
    for bad in ({"w": 0.7}, {"segments": 6}, {"kit": "nokit"}):
        with pytest.raises((tech.ParameterError, tech.KitError)):
            ResistorArray("r", **({"segments": 4, "w": 0.69, "l": 5} | bad)).build(tmp_path)
    assert list(tmp_path.iterdir()) == []


# template
def test_library_holds_the_three_sizes_and_a_parallel_array():
    library = cells.library()
    for name, (segments, w, l) in SIZES.items():
        array = library[name]
        assert (array.segments, array.w, array.l, array.join) == (segments, w, l, "series")
    parallel = library["resistor_array_pm"]
    assert (parallel.segments, parallel.w, parallel.l, parallel.join) == (8, 1.41, 10, "parallel")


@pytest.mark.parametrize("name", sorted(SIZES))
def test_template_lists_one_device_per_segment(name):
    array = cells.library()[name]
    text = array.netlist()
    found = devices(text)
    print(name, len(found), "devices")
    assert text.splitlines()[3] == f".subckt {name} a1 a2 b1 b2 vss"
    assert len(found) == array.segments + 2
    dummies = [device for device in found if device[0].startswith("Xdum")]
    assert [found[0], found[-1]] == dummies
    for device in dummies:
        assert device[1:4] == ["vss", "vss", "vss"]
    for device in found:
        assert device[3] == "vss"
        assert device[4] == model_name(array.w)
        assert device[5:] == [f"L={round(array.l + 0.16, 3)}"]
    assert not re.search(r"\bm\s*=", text, re.I)


def test_model_names_follow_the_width():
    assert [model_name(w) for w in tech.RESISTOR_WIDTHS] == [
        f"sky130_fd_pr__res_high_po_{suffix}" for suffix in ("0p35", "0p69", "1p41", "2p85", "5p73")]
    models = (tech.kit_path() / "libs.tech" / "combined" / "rescap" / "sky130_fd_pr__model__res.model.spice").read_text()
    for w in tech.RESISTOR_WIDTHS:
        assert f".subckt {model_name(w)} r0 r1 sub mult=1 l=1" in models


@pytest.mark.parametrize("segments", [4, 8, 12])
def test_series_and_parallel_joins(segments):
    series = devices(ResistorArray("r", segments=segments, w=1.41, l=10).netlist())
    parallel = devices(ResistorArray("r", segments=segments, w=1.41, l=10, join="parallel").netlist())
    per_side = segments // 2
    for side in "ab":
        assert chains(series, side) == [per_side]
        assert chains(parallel, side) == [1] * per_side
        assert {tuple(device[1:3]) for device in parallel if device[0][1] == side} == {(f"{side}1", f"{side}2")}


@pytest.mark.parametrize("segments", [4, 8, 12])
def test_sections_share_one_centroid(segments):
    found = ResistorArray("r", segments=segments, w=1.41, l=10).devices()
    place = {side: [device.index for device in found if device.side == side] for side in "ab"}
    assert len(place["a"]) == len(place["b"]) == segments // 2
    assert sum(place["a"]) == sum(place["b"])
    assert found[0].side == found[-1].side == "dummy"


def test_tracks_are_shared_only_by_spans_apart():
    assert pack([(0, 1), (2, 3), (0.5, 2.5)], 0.2) == [0, 0, 1]
    assert pack([(0.5, 2.5), (0, 1), (2, 3)], 0.2) == [0, 1, 1]
    assert pack([(0, 1), (1.1, 2)], 0.2) == [0, 1]


# layout
@pytest.mark.parametrize("name", sorted(SIZES))
def test_layout_draws_the_template_devices(name):
    array = cells.library()[name]
    script = array.draw()
    bodies = [r for r in script.rects if r.layer == "xhrpoly"]
    ends = [r for r in script.rects if r.layer == "xpc"]
    assert len(bodies) == len(devices(array.netlist()))
    assert {(b.width, b.height) for b in bodies} == {(array.w, array.l)}
    assert len(ends) == 2 * len(bodies)
    assert {(e.width, e.height) for e in ends} == {(array.w, tech.RESISTOR_END)}
    for body in bodies:
        assert sum(1 for e in ends if e.x1 == body.x1 and e.y2 == body.y1) == 1
        assert sum(1 for e in ends if e.x1 == body.x1 and e.y1 == body.y2) == 1


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    need("magic")
    folder = tmp_path_factory.mktemp("build")
    print("building resistor_array_s", flush=True)
    cells.library()["resistor_array_s"].build(folder)
    return folder


def test_array_gds_has_every_port_on_metal(built):
    name, texts = port_labels(built / "gds" / "resistor_array_s.gds")
    assert name == "resistor_array_s"
    print("ports:", texts)
    assert texts == {"a1": "met2", "a2": "met2", "b1": "met2", "b2": "met2", "vss": "met1"}
    assert (built / "netlists" / "resistor_array_s.spice").is_file()


def test_array_ring_is_one_closed_loop_around_the_segments(built):
    layout, top = read_gds(built, "resistor_array_s")
    loops = db.Region(top.begin_shapes_rec(layout.layer(*GDS["tap"]))).merged()
    assert loops.count() == 1 and next(loops.each()).holes() == 1
    poly = db.Region(top.begin_shapes_rec(layout.layer(*GDS["poly"]))).bbox()
    inner = loops.bbox().enlarged(-int(round((0.41 + tech.RESISTOR_SPACE) / layout.dbu)))
    assert inner.contains(poly.p1) and inner.contains(poly.p2)


# resistance
def kit_figure(path, pattern):
    match = re.search(pattern, path.read_text())
    assert match, f"{pattern} is not in {path}"
    return float(match[1])


def test_ten_square_section_matches_the_sheet_resistance(tmp_path):
    need("ngspice")
    # two segments of 1.41 x 7.05 um in series make 10 drawn squares
    array = ResistorArray("res_section", segments=4, w=1.41, l=7.05)
    netlist = tmp_path / "res_section.spice"
    netlist.write_text(array.netlist())
    print("running res_section at tt on the template netlist", flush=True)
    values = run(CASES / "res_section.sp", [netlist], tmp_path / "run", corner="tt", expect=["r_section_ohm"])
    simulated = values["r_section_ohm"][0]

    # The body's sheet resistance comes from continuous/parameters_res_nom.spice, which tt reads. The end
    # resistance is rhead_ps (ohm um) of continuous/models_resistors.spice, one head per segment, over W.
    combined = tech.kit_path() / "libs.tech" / "combined" / "continuous"
    sheet = kit_figure(combined / "parameters_res_nom.spice", r"sw_sky130_fd_pr__res_high_po_rs\s*=\s*\{([0-9.]+)")
    head = kit_figure(combined / "models_resistors.spice", r"rhead_ps\s*=\s*([0-9.]+)")
    squares = 2 * array.l / array.w
    hand = sheet * squares + 2 * head / array.w
    print(f"10-square section: {simulated:.0f} ohm simulated, {hand:.0f} ohm by hand "
          f"({sheet} ohm/sq x {squares:g} + 2 heads of {head / array.w:.0f} ohm)")
    assert squares == pytest.approx(10)
    assert simulated == pytest.approx(hand, rel=0.10)


def test_res_dc_prints_every_figure_on_the_template_netlists(tmp_path):
    need("ngspice")
    netlists = template_netlists(tmp_path, sorted(SIZES) + ["resistor_array_pm"] + VGA_ARRAYS)
    print("running res_dc at tt on the template netlists", flush=True)
    values = run(ROOT / "benches" / "res_dc.sp", netlists, tmp_path / "run", corner="tt",
                 expect=["ratio_error_pct", "r_a_ohm_s", "r_b_ohm_l"])
    print(values)
    assert len(values["ratio_error_pct"]) == len(SUFFIXES)
    assert values["r_a_ohm_pm"][0] < values["r_a_ohm_m"][0] / 10
    assert all(value < 1e-6 for value in values["ratio_error_pct"])
    assert values["r_a_ohm_s"][0] < values["r_a_ohm_m"][0] < values["r_a_ohm_l"][0]
    for size in "sml":
        assert values[f"r_a_ohm_{size}"][0] == pytest.approx(values[f"r_b_ohm_{size}"][0], rel=1e-9)


def fake_array(name, section_a, section_b):
    """Plain resistors in ohms in place of an array, so the bench's arithmetic can be checked by hand."""
    return (f".subckt {name} a1 a2 b1 b2 vss\nra a1 a2 {section_a}\nrb b1 b2 {section_b}\n"
            f"rbody vss 0 1\n.ends {name}\n")


@pytest.mark.parametrize("sections", [(1000, 1010), (1010, 1000)])
def test_ratio_error_is_the_same_in_both_orders(tmp_path, sections):
    # 10 ohm in a mean of 1005 ohm: 0.995 % either way
    need("ngspice")
    path = tmp_path / "fake.spice"
    path.write_text("".join(fake_array(f"resistor_array_{size}", *sections) for size in SUFFIXES))
    values = run(ROOT / "benches" / "res_dc.sp", [path], tmp_path / "run", corner="tt", expect=["ratio_error_pct"])
    print("ratio_error_pct:", values["ratio_error_pct"])
    assert values["ratio_error_pct"] == pytest.approx([100 * 10 / 1005] * len(SUFFIXES), rel=1e-4)
    assert values["r_a_ohm_m"][0] == pytest.approx(sections[0], rel=1e-6)
