"""Block routing"""

import os
import subprocess

import klayout.db as db
import pytest

from conftest import need
from groundwork_agc import tech
from groundwork_agc.layout.magic import Script, run_magic
from groundwork_agc.layout.route import ENCLOSED, PAD, SPACE, WIRE, RouteError, Router


def covers(shapes, layer, x, y):
    return any(r.layer == layer and r.x1 <= x <= r.x2 and r.y1 <= y <= r.y2 for r in shapes)


def fresh():
    script = Script("route")
    return script, Router(script)


def test_straight_ends_on_both_points():
    script, router = fresh()
    for (x1, y1, x2, y2), layer in [((0, 0, 0, 2), "metal2"), ((1, 3, 1, 1), "metal2"),
                                    ((0, 5, 3, 5), "metal3"), ((6, 7, 4, 7), "metal3")]:
        [wire] = router.straight("a", x1, y1, x2, y2)
        print(f"straight ({x1}, {y1}) to ({x2}, {y2}): {wire}")
        assert wire.layer == layer
        assert min(wire.width, wire.height) == WIRE[layer]
        assert covers([wire], layer, x1, y1) and covers([wire], layer, x2, y2)

        # reach half the width past each end
        assert max(wire.width, wire.height) == pytest.approx(abs(x2 - x1) + abs(y2 - y1) + WIRE[layer])


@pytest.mark.parametrize("vertical_first", [True, False])
def test_l_route_ends_on_both_points(vertical_first):
    script, router = fresh()
    start, end = (0, 0), (3, 2)
    painted = router.l_route("a", start, end, vertical_first)
    print("l_route:", *painted, sep="\n  ")
    corner = (0, 2) if vertical_first else (3, 0)
    first, second = ("metal2", "metal3") if vertical_first else ("metal3", "metal2")
    assert covers(painted, first, *start) and covers(painted, second, *end)
    assert all(covers(painted, layer, *corner) for layer in ("metal2", "via2", "metal3"))


@pytest.mark.parametrize("vertical", [True, False])
def test_u_route_ends_on_both_points(vertical):
    script, router = fresh()
    start, end = (0, 0), (4, 1)
    painted = router.u_route("a", start, end, 3, vertical)
    print("u_route:", *painted, sep="\n  ")
    corners = [(0, 3), (4, 3)] if vertical else [(3, 0), (3, 1)]
    outer = "metal2" if vertical else "metal3"
    assert covers(painted, outer, *start) and covers(painted, outer, *end)
    for corner in corners:
        assert all(covers(painted, layer, *corner) for layer in ("metal2", "via2", "metal3"))
    wires = [r for r in painted if r.layer in ("metal2", "metal3") and max(r.width, r.height) > PAD["metal3"]]
    assert len(wires) == 3
    for wire in wires:
        assert wire.layer == ("metal2" if wire.height > wire.width else "metal3")


def test_via_stack_joins_metal1_to_metal3():
    script, router = fresh()
    painted = router.via_stack("a", 1, 1, "metal1", "metal3")
    print("via stack:", *painted, sep="\n  ")
    assert {r.layer for r in painted} == {"metal1", "via1", "metal2", "via2", "metal3"}
    assert all(covers(painted, r.layer, 1, 1) for r in painted)
    assert {r.layer: r.width for r in painted if r.layer.startswith("metal")} == PAD
    assert [r.width for r in painted if r.layer == "via1"] == [tech.VIA1_DRAWN]
    assert [r.width for r in painted if r.layer == "via2"] == [tech.VIA2_DRAWN]

    # meet met3.6 with a lone pad
    assert PAD["metal3"] ** 2 >= 0.24


def test_narrowed_pad_is_painted_at_its_width():
    script, router = fresh()
    painted = router.via_stack("a", 1, 1, pads={"metal3": 0.34})
    widths = {r.layer: (r.width, r.height) for r in painted if r.layer.startswith("metal")}
    print("narrowed stack:", widths)
    assert widths == {"metal2": (PAD["metal2"], PAD["metal2"]), "metal3": (0.34, 0.34)}


@pytest.mark.parametrize("layer", ["metal2", "metal3"])
def test_pad_that_does_not_enclose_its_via_is_refused(layer):
    script, router = fresh()
    narrow = round(ENCLOSED[layer] - 0.01, 3)
    print(f"{layer} pad of {narrow} um")
    with pytest.raises(RouteError, match=layer):
        router.via_stack("a", 1, 1, pads={layer: narrow})
    assert script.rects == []

    # the narrowest that encloses passes
    router.via_stack("a", 1, 1, pads={layer: ENCLOSED[layer]})


def test_pad_on_a_layer_outside_the_stack_is_refused():
    script, router = fresh()
    with pytest.raises(RouteError, match="metal1"):
        router.via_stack("a", 1, 1, pads={"metal1": 0.4})


def test_route_onto_another_net_is_refused():
    script, router = fresh()
    router.claim("vdd", "metal2", 1, 0, 1.3, 2)
    router.claim("vdd", "metal3", 0, 4, 3, 4.5)
    for attempt in (lambda: router.straight("vcm", 1.1, -1, 1.1, 1),
                    lambda: router.l_route("vcm", (0.5, 0), (2, 4.2)),
                    lambda: router.via_stack("vcm", 1.15, 1)):
        with pytest.raises(RouteError, match="vcm.*vdd") as refused:
            attempt()
        print("refused:", refused.value)
    assert script.rects == []

    # let a net run over its own shapes
    router.straight("vdd", 1.15, -1, 1.15, 3)
    assert len(script.rects) == 1


@pytest.mark.parametrize("layer", ["metal2", "metal3"])
def test_spacing_limit_is_exact(layer):
    space = SPACE[layer]
    half = WIRE[layer] / 2
    for gap, allowed in [(space + tech.GRID, True), (space, True), (space - tech.GRID, False)]:
        script, router = fresh()
        centre = tech.snap(1 - gap - half)
        if layer == "metal2":
            router.claim("vdd", layer, 1, 0, 1.3, 2)
            attempt = lambda: router.straight("vcm", centre, 0, centre, 2)
        else:
            router.claim("vdd", layer, 0, 1, 2, 1.3)
            attempt = lambda: router.straight("vcm", 0, centre, 2, centre)
        if allowed:
            [wire] = attempt()
            print(f"{layer} gap {gap:.3f}: painted {wire}")
        else:
            with pytest.raises(RouteError, match="vcm.*vdd") as refused:
                attempt()
            print(f"{layer} gap {gap:.3f}: {refused.value}")
            assert script.rects == []


def test_diagonal_straight_fails():
    script, router = fresh()
    with pytest.raises(RouteError, match="diagonal") as refused:
        router.straight("a", 0, 0, 1, 1)
    print("refused:", refused.value)
    assert script.rects == []


def test_garbled_layer_in_claim_fails():
    script, router = fresh()
    with pytest.raises(RouteError, match="metl2") as refused:
        router.claim("a", "metl2", 0, 0, 1, 1)
    print("refused:", refused.value)


def drc_errors(build, cell):
    """Magic's full DRC of build/mag/CELL.mag as a list of complaints."""
    rc = tech.kit_path() / "libs.tech" / "magic" / f"{tech.KIT}.magicrc"
    tcl = build / "drc.tcl"
    tcl.write_text("\n".join([
        f"load {cell}", "drc style drc(full)", "select top cell", "drc check", "drc catchup",
        'puts "drc count: [drc list count total]"',
        "foreach {why boxes} [drc listall why] { puts \"drc error: $why\" }",
        "quit -noprompt", ""]))
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(tcl)],
                          cwd=build / "mag", env=dict(os.environ, HOME=str(build)), capture_output=True,
                          text=True, timeout=300, stdin=subprocess.DEVNULL)
    lines = done.stdout.splitlines()
    assert any(line.startswith("drc count:") for line in lines), done.stdout + done.stderr
    return [line for line in lines if line.startswith("drc error:")]


def net_at(layout, x, y):
    """Cluster of the metal2 under (x, y), with metal2 and metal3 joined through via2."""
    top = layout.top_cell()
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    metal2 = netlist.make_layer(layout.layer(69, 20), "met2")
    via2 = netlist.make_layer(layout.layer(69, 44), "via2")
    metal3 = netlist.make_layer(layout.layer(70, 20), "met3")
    for layer in (metal2, via2, metal3):
        netlist.connect(layer)
    netlist.connect(metal2, via2)
    netlist.connect(via2, metal3)
    netlist.extract_netlist()
    net = netlist.probe_net(metal2, db.DPoint(x, y))
    return net.cluster_id if net else None


def test_u_route_cell_is_clean_and_joined(tmp_path):
    need("magic")
    script, router = fresh()
    script.cell = "route_u"

    # draw two ports of a and a bus of b between them
    for x in (0, 4):
        script.rect("metal2", x, 0, x + 0.4, 2)
        router.claim("a", "metal2", x, 0, x + 0.4, 2)
    script.rect("metal2", 2, 0, 2.4, 2.5)
    router.claim("b", "metal2", 2, 0, 2.4, 2.5)
    script.rect("metal3", 1, 4.55, 3.4, 4.95)
    router.claim("b", "metal3", 1, 4.55, 3.4, 4.95)
    script.port("a", "metal2", 0, 0, 0.4, 2)
    script.port("b", "metal2", 2, 0, 2.4, 2.5)

    # join the ports over b and stand a lone stack of c beside them
    router.u_route("a", (0.2, 1.8), (4.2, 1.8), 4)
    router.via_stack("c", 6, 1, "metal1", "metal3")
    gds = run_magic(script, tmp_path)
    print("wrote", gds)

    errors = drc_errors(tmp_path, script.cell)
    print("drc:", errors or "clean")
    assert errors == []

    layout = db.Layout()
    layout.read(str(gds))
    nets = [net_at(layout, x, 0.5) for x in (0.2, 4.2, 2.2)]
    print("nets at a, a, b:", nets)
    assert nets[0] is not None and nets[0] == nets[1] != nets[2]
