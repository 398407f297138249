"""Pair with split sources"""

import pytest

from conftest import drawn_gates, need, port_labels
from groundwork_agc import cells

NAME = "diff_pair_split"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


@pytest.fixture(scope="module")
def pair():
    return cells.library()[NAME]


def test_template_gives_each_side_its_own_source(pair):
    found = devices(pair.netlist())
    print("devices:", " ".join(d[0] for d in found))
    assert f".subckt {NAME} da db ga gb sa sb vss" in pair.netlist()

    # check one device per finger on its own side's nets
    for side in "ab":
        own = [d for d in found if d[2] == f"g{side}"]
        assert len(own) == pair.fingers
        assert all(d[1] == f"d{side}" and d[3] == f"s{side}" and d[4] == "vss" for d in own)

    # check that each dummy sits on the source of the unit beside it
    pattern = pair.pattern(0)
    dummies = [d for d in found if d[2] == "vss"]
    assert [d[0] for d in dummies] == [found[0][0], found[-1][0]]
    for dummy, end in zip(dummies, (pattern[0], pattern[-1])):
        assert dummy[1] == dummy[3] == f"s{end}"


def test_both_sides_keep_one_centroid(pair):
    fingers = pair.devices()
    mean = {side: sum(f.x for f in fingers if f.side == side) / sum(1 for f in fingers if f.side == side)
            for side in "ab"}
    print("centroids:", mean)
    assert mean["a"] == pytest.approx(mean["b"], abs=1e-9)
    assert fingers[0].side == fingers[-1].side == "dummy"


def test_layout_draws_the_template_devices(pair):
    diffusion, gates = drawn_gates(pair.draw())
    assert len(gates) == len(devices(pair.netlist()))
    assert {round(g.width, 3) for g in gates} == {pair.l}
    assert {round(d.height, 3) for d in diffusion} == {pair.w}

    # check that the diffusion is broken between the sides
    sources = {round(f.x, 3): f.source for f in pair.devices()}
    for piece in diffusion:
        inside = {sources[round(g.x1, 3)] for g in gates if piece.x1 <= g.x1 and g.x2 <= piece.x2}
        print("diffusion", piece.x1, piece.x2, sorted(inside))
        assert len(inside) == 1


def test_gds_labels_every_port(tmp_path):
    need("magic")
    print("building", NAME, flush=True)
    cells.library()[NAME].build(tmp_path)
    name, texts = port_labels(tmp_path / "gds" / f"{NAME}.gds")
    assert name == NAME
    assert texts == {"da": "met2", "db": "met2", "ga": "met2", "gb": "met2",
                     "sa": "met2", "sb": "met2", "vss": "met1"}
