"""Block floorplans and drawn blocks"""

import klayout.db as db
import pytest

from conftest import need
from groundwork_agc import blocks
from groundwork_agc.layout.blocks import FLOORPLANS, Assembly, BlockError, BlockLayout, layout
from test_blocks import PORTS

DRAWN = sorted(FLOORPLANS)


def plan(name):
    module = FLOORPLANS[name]
    return [list(column) for column in module.NMOS], [list(column) for column in module.PMOS]


@pytest.fixture(scope="module")
def stage(tmp_path_factory):
    need("magic")
    folder = tmp_path_factory.mktemp("blocks")
    print("drawing agc_vga_stage", flush=True)
    blocks.blocks()["agc_vga_stage"].build(folder)
    return folder, folder / "gds" / "agc_vga_stage.gds"


# floorplans
@pytest.mark.parametrize("name", DRAWN)
def test_floorplan_places_every_instance_once(name):
    drawing = layout(blocks.blocks()[name])
    placed = [instance for column in drawing.nmos + drawing.pmos for instance in column]
    print(name, len(placed), "instances placed")
    assert sorted(placed) == sorted(drawing.instances)


def test_undrawn_block_has_no_layout():
    assert layout(blocks.blocks()["agc"]) is None


def test_floorplan_that_misses_an_instance_fails():
    nmos, pmos = plan("agc_vga_stage")
    nmos[1].remove("xrs")
    with pytest.raises(BlockError, match=r"misses \['xrs'\]"):
        BlockLayout(blocks.blocks()["agc_vga_stage"], nmos, pmos)


def test_floorplan_with_an_unknown_instance_fails():
    nmos, pmos = plan("agc_vga_stage")
    pmos[0].append("xnone")
    with pytest.raises(BlockError, match=r"names unknown \['xnone'\]"):
        BlockLayout(blocks.blocks()["agc_vga_stage"], nmos, pmos)


def test_floorplan_that_places_an_instance_twice_fails():
    nmos, pmos = plan("agc_vga_stage")
    nmos[2].append("xtail")
    with pytest.raises(BlockError, match=r"repeats \['xtail'\]"):
        BlockLayout(blocks.blocks()["agc_vga_stage"], nmos, pmos)


# the drawn stage
def labels(gds):
    source = db.Layout()
    source.read(str(gds))
    top = source.top_cell()
    found = []
    for index in source.layer_indexes():
        info = source.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.append((shape.text.string, info.layer))
    return top.name, found


def test_stage_labels_every_port_once_in_its_top_cell(stage):
    _, gds = stage
    name, found = labels(gds)
    print(name, sorted(found))
    assert name == "agc_vga_stage"
    texts = [text for text, _ in found]
    assert sorted(set(texts)) == sorted(PORTS["agc_vga_stage"].split())
    assert texts.count("vss") == 1 and texts.count("vdd") == 1

    # metal1 to metal3 label layers: 68, 69, 70
    assert {layer for _, layer in found} <= {68, 69, 70}


def test_stage_ports_follow_the_schematic_order(stage):
    folder, _ = stage
    order = {}
    text = None
    for line in (folder / "mag" / "agc_vga_stage.mag").read_text().splitlines():
        words = line.split()
        if words and words[0] in ("flabel", "rlabel"):
            text = words[-1]
        elif words and words[0] == "port" and text is not None:
            order[text] = int(words[1])
    print(order)
    assert sorted(order, key=order.get) == PORTS["agc_vga_stage"].split()


def test_stage_cores_are_subcells_without_rings(stage):
    _, gds = stage
    source = db.Layout()
    source.read(str(gds))
    children = sorted({source.cell(index).name for index in source.top_cell().each_child_cell()})
    print(children)
    assert children and all(child.endswith("_core") for child in children)


# assemblies of drawn blocks
def test_vga_assembly_places_each_block_once():
    drawing = layout(blocks.blocks()["agc_vga"])
    print(drawing.order)
    assert sorted(drawing.order) == sorted(drawing.instances)
    assert set(drawing.children) == {"agc_bias", "agc_vga_ctrl", "agc_vga_stage", "agc_vga_out"}


@pytest.mark.parametrize("order, message", [
    (["xbias", "xctrl", "x1", "x2", "x3"], r"misses \['xout'\]"),
    (["xbias", "xctrl", "x1", "x2", "x3", "xout", "x4"], r"names unknown \['x4'\]"),
    (["xbias", "xctrl", "x1", "x2", "x2", "x3", "xout"], r"repeats \['x2'\]"),
])
def test_vga_assembly_with_a_wrong_order_fails(order, message):
    with pytest.raises(BlockError, match=message):
        Assembly(blocks.blocks()["agc_vga"], order, layout)


def test_vga_ports_stand_beside_the_blocks_they_reach():
    drawing = layout(blocks.blocks()["agc_vga"])
    drawing.draw()
    pins = drawing.pins
    print({port: round(x, 2) for port, (x, _) in pins.items()})

    # the inputs stand left of the first stage, the outputs right of every stage
    assert pins["inp"][0] < pins["vctrl"][0] < pins["outp"][0]
    assert pins["inn"][0] < pins["outn"][0]
    assert all(top == pins["vss"][1] for _, top in pins.values())
