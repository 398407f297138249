"""Cascoded current mirror"""

import re
from pathlib import Path

import pytest

from conftest import need, port_labels, template_netlists
from groundwork_agc import cells, tech
from groundwork_agc.layout.current_mirror import CurrentMirror, pattern
from groundwork_agc.measure.spice import run

ROOT = Path(__file__).resolve().parents[1]
MIRRORS = [name for name in cells.library() if name.startswith("current_mirror")]


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_every_mirror_of_the_three_sizes_is_built():
    base = [name for name in MIRRORS if name[-2:] in ("_s", "_m", "_l") and name[-3] in "12"]
    assert len(base) == 12
    assert {name[len("current_mirror_"):-2] for name in base} == {"n1", "n2", "p1", "p2"}
    print("mirrors:", " ".join(MIRRORS))


@pytest.mark.parametrize("ratio", [1, 2, 3, 4])
def test_pattern_is_common_centroid(ratio):
    order = pattern(ratio)
    assert order.count("a") == 2 and order.count("b") == 2 * ratio
    centre = (len(order) - 1) / 2
    for side in "ab":
        places = [i for i, s in enumerate(order) if s == side]
        assert sum(places) / len(places) == pytest.approx(centre)
    assert order == order[::-1]


def test_ratio_the_layout_cannot_place_is_refused():
    for ratio in (0, 5, 1.5, "2", True):
        with pytest.raises(tech.ParameterError, match="cannot be placed"):
            CurrentMirror("m", "n", ratio, 2, 1)
    CurrentMirror("m", "n", 4, 2, 1)


def test_other_parameters_are_checked():
    with pytest.raises(tech.ParameterError, match="flavour"):
        CurrentMirror("m", "x", 1, 2, 1)
    with pytest.raises(tech.ParameterError, match="off the"):
        CurrentMirror("m", "n", 1, 2.002, 1)
    with pytest.raises(tech.ParameterError, match="cascode L = 0.495"):
        CurrentMirror("m", "p", 1, 2, 1, cascode_l=0.495)
    with pytest.raises(tech.KitError, match="nokit"):
        CurrentMirror("m", "p", 1, 2, 1, kit="nokit")


@pytest.mark.parametrize("name", MIRRORS)
def test_template_lists_every_finger(name):
    mirror = cells.library()[name]
    text = mirror.netlist()
    found = devices(text)
    units = 2 + 2 * mirror.ratio
    mirror_row = [d for d in found if d[2] == "iref"]
    cascode_row = [d for d in found if d[2] == "vcasc"]
    assert len(mirror_row) == len(cascode_row) == 2 * units
    assert sum(d[1] == "x2" for d in mirror_row) == mirror.ratio * sum(d[1] == "x1" for d in mirror_row)
    assert sum(d[1] == "out" for d in cascode_row) == mirror.ratio * sum(d[1] == "iref" for d in cascode_row)
    dummies = [d for d in found if d[2] == mirror.rail]
    assert len(dummies) == 4 and all(d[1] == d[3] for d in dummies)
    assert all(d[4] == mirror.rail for d in found)
    assert not any(re.search(r"\bm\s*=", line, re.I) for line in text.splitlines() if not line.startswith("*"))


@pytest.mark.parametrize("name", ["current_mirror_n2_s", "current_mirror_p1_l"])
def test_layout_draws_the_template_devices(name):
    mirror = cells.library()[name]
    script = mirror.draw()
    diffusion = [r for r in script.rects if r.layer in ("mvndiff", "mvpdiff")]
    gates = [r for r in script.rects if r.layer == "poly" and any(
        r.x1 >= d.x1 and r.x2 <= d.x2 and r.y1 < d.y1 and r.y2 > d.y2 for d in diffusion)]
    found = devices(mirror.netlist())
    assert len(gates) == len(found)
    assert sorted(round(g.width, 3) for g in gates) == sorted(float(d[7][2:]) for d in found)


def test_mirror_gds_has_every_port_on_metal(tmp_path):
    need("magic")
    mirror = cells.library()["current_mirror_p2_s"]
    print("building", mirror.name, flush=True)
    mirror.build(tmp_path)
    _, texts = port_labels(tmp_path / "gds" / f"{mirror.name}.gds")
    assert texts == {"iref": "met2", "out": "met2", "vcasc": "met2", "vdd": "met1"}


@pytest.fixture(scope="module")
def mirror_dc(tmp_path_factory):
    need("ngspice")
    folder = tmp_path_factory.mktemp("mirror_dc")
    netlists = template_netlists(folder, MIRRORS)
    print("running mirror_dc at tt on the template netlists", flush=True)
    return run(ROOT / "benches" / "mirror_dc.sp", netlists, folder / "run", corner="tt", expect=["copy_error_pct"])


def test_output_follows_the_ratio(mirror_dc):
    for name in MIRRORS:
        code = name[len("current_mirror_"):]
        ratio = int(code[1])
        print(f"{name}: out/ref = {mirror_dc[f'ratio_{code}'][0]:.4f}")
        assert mirror_dc[f"ratio_{code}"][0] == pytest.approx(ratio, rel=0.02)
    assert len(mirror_dc["copy_error_pct"]) == len(MIRRORS)


def fake_mirror(name, ratio, rail, slope, offset):
    """An ideal mirror whose error is OFFSET + SLOPE x (|Vds| - 0.6 V), in parts."""
    sink = rail == "0"
    ports = f"iref out vcasc {'vss' if sink else 'vdd'}"
    rail_net = "vss" if sink else "vdd"
    current = f"{ratio}e-5 * (1 + {offset} + {slope} * (abs(v(out) - v({rail_net})) - 0.6))"
    source = f"bout out {rail_net} i = {current}" if sink else f"bout {rail_net} out i = {current}"
    return (f".subckt {name} {ports}\nvhold iref {rail_net} dc {'1' if sink else '-1'}\n"
            f"rcasc vcasc {rail_net} 1meg\n{source}\n.ends {name}\n")


@pytest.mark.parametrize("slope, offset, worst", [
    (0.001, 0.0, 0.24),      # rises over the sweep, worst at 3.0 V
    (-0.001, 0.003, 0.30),   # falls over the sweep, worst at 0.6 V
])
def test_worst_error_is_found_at_either_end(tmp_path, slope, offset, worst):
    need("ngspice")
    path = tmp_path / "fake.spice"
    codes = [name[len("current_mirror_"):] for name in MIRRORS]
    path.write_text("".join(fake_mirror(name, int(code[1]), "0" if code[0] == "n" else "vdd", slope, offset)
                            for name, code in zip(MIRRORS, codes)))
    values = run(ROOT / "benches" / "mirror_dc.sp", [path], tmp_path / "run", corner="tt", expect=["copy_error_pct"])
    print("copy_error_pct:", values["copy_error_pct"])
    assert values["copy_error_pct"] == pytest.approx([worst] * len(MIRRORS), rel=1e-3)
