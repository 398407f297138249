"""Output-only cascoded current source"""

import re
from pathlib import Path

import pytest

from conftest import drawn_gates, need, port_labels, template_netlists
from groundwork_agc import cells, tech
from groundwork_agc.layout.current_source import CurrentSource, pattern
from groundwork_agc.measure.spice import run

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [name for name in cells.library() if name.startswith("current_source")]


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


@pytest.mark.parametrize("units", [2, 4, 8])
def test_two_outputs_share_one_centroid(units):
    order = pattern(units, 2)
    assert order.count("a") == order.count("b") == units
    for side in "ab":
        places = [i for i, s in enumerate(order) if s == side]
        assert sum(places) / len(places) == pytest.approx((len(order) - 1) / 2)


@pytest.mark.parametrize("units", [4, 8])
def test_from_four_units_each_output_holds_one_end_and_curvature_cancels(units):
    order = pattern(units, 2)
    assert {order[0], order[-1]} == {"a", "b"}
    moments = [sum(i * i for i, s in enumerate(order) if s == side) for side in "ab"]
    assert moments[0] == moments[1]


def test_two_units_a_side_stand_abba():
    assert pattern(2, 2) == "abba"
    assert pattern(4, 2) == "abbabaab"


def test_narrow_cascodes_are_listed_at_their_width():
    source = CurrentSource("s", "p", 2, 10, 1, outputs=2, cascode_w=5)
    found = source.devices()
    widths = {kind: {d[5] for d in found if d[0][0] == kind} for kind in "mcd"}
    assert widths["m"] == {10} and widths["c"] == {5}
    text = source.netlist()
    assert sum(" W=5 " in line for line in text.splitlines() if line.startswith("Xc")) == 2 * 4
    assert all(" W=10 " in line for line in text.splitlines() if line.startswith("Xm"))
    # a cascode wider than its mirror device, or under the narrowest finger, is refused
    with pytest.raises(tech.ParameterError, match="over the mirror"):
        CurrentSource("s", "p", 2, 5, 1, cascode_w=5.005)
    with pytest.raises(tech.ParameterError, match="cascode W"):
        CurrentSource("s", "p", 2, 5, 1, cascode_w=0.1)


def test_parameters_the_layout_cannot_place_are_refused():
    with pytest.raises(tech.ParameterError, match="common centroid"):
        CurrentSource("s", "n", 3, 10, 1, outputs=2)
    with pytest.raises(tech.ParameterError, match="one or two"):
        CurrentSource("s", "n", 2, 10, 1, outputs=3)
    for units in (0, 1.5, "2", True):
        with pytest.raises(tech.ParameterError, match="whole number"):
            CurrentSource("s", "n", units, 10, 1)
    # the widest finger is 10 um; one grid step past it is refused
    CurrentSource("s", "p", 1, 10, 1)
    with pytest.raises(tech.ParameterError, match="widest finger"):
        CurrentSource("s", "p", 1, 10.005, 1)
    with pytest.raises(tech.ParameterError, match="flavour"):
        CurrentSource("s", "x", 1, 2, 1)
    with pytest.raises(tech.KitError, match="nokit"):
        CurrentSource("s", "n", 1, 2, 1, kit="nokit")


@pytest.mark.parametrize("name", SOURCES)
def test_template_lists_every_finger(name):
    source = cells.library()[name]
    text = source.netlist()
    found = devices(text)
    mirror_row = [d for d in found if d[2] == "vg"]
    cascode_row = [d for d in found if d[2] == "vcasc"]
    per_output = 2 * source.units
    assert len(mirror_row) == len(cascode_row) == per_output * source.outputs
    for top in source.tops:
        assert sum(d[1] == top for d in cascode_row) == per_output
    dummies = [d for d in found if d[2] == source.rail]
    assert len(dummies) == 4 and all(d[1] == d[3] for d in dummies)
    assert all(d[4] == source.rail for d in found)
    ports = re.search(rf"^\.subckt {name} (.*)$", text, re.M)[1].split()
    assert ports == ["vg", *source.tops, "vcasc", source.rail]
    assert not any(re.search(r"\bm\s*=", line, re.I) for line in text.splitlines() if not line.startswith("*"))


@pytest.mark.parametrize("name", ["current_source_n4d_w", "current_source_p2_t", "current_source_n12_x"])
def test_layout_draws_the_template_devices(name):
    source = cells.library()[name]
    _, gates = drawn_gates(source.draw())
    found = devices(source.netlist())
    assert len(gates) == len(found)
    assert sorted(round(g.width, 3) for g in gates) == sorted(float(d[7][2:]) for d in found)


def test_source_gds_has_every_port_on_metal(tmp_path):
    need("magic")
    source = cells.library()["current_source_p4d_v"]
    source.build(tmp_path)
    _, texts = port_labels(tmp_path / "gds" / f"{source.name}.gds")
    assert texts == {"vg": "met2", "outa": "met2", "outb": "met2", "vcasc": "met2", "vdd": "met1"}


def test_outputs_copy_the_line_by_their_units(tmp_path):
    # four units against a reference of four units copy its 40 uA, or of two units twice its 20 uA;
    # sixteen copy four times the line
    need("ngspice")
    names = ["current_source_n4_w", "current_source_n4d_w", "current_source_n16_w", "current_source_p2_v",
             "current_source_p4d_v"]
    netlists = template_netlists(tmp_path, names)
    values = run(ROOT / "tests" / "cases" / "source_copy.sp", netlists, tmp_path / "run", corner="tt",
                 expect=["ratio_na", "ratio_nb", "ratio_n16", "ratio_pa", "ratio_pb"])
    print({name: value[0] for name, value in values.items()})
    for name in ("ratio_na", "ratio_nb", "ratio_pa", "ratio_pb"):
        assert values[name][0] == pytest.approx(1, abs=0.02)
    assert values["ratio_n16"][0] == pytest.approx(4, rel=0.02)
    # the two outputs of one source stand in common centroid: equal within 0.2 %
    assert values["ratio_na"][0] == pytest.approx(values["ratio_nb"][0], rel=0.002)
    assert values["ratio_pa"][0] == pytest.approx(values["ratio_pb"][0], rel=0.002)
