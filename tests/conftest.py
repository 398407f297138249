"""Shared test fixtures"""

import shutil

import pytest


def need(tool):
    """A test that needs TOOL fails when it is missing, never skips."""
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is not on PATH")


LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}


def port_labels(gds):
    """{label text: metal} of the top cell's port labels in a GDS file."""
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    found = {}
    for metal, (layer, datatype) in LABELS.items():
        index = layout.find_layer(layer, datatype)
        if index is not None:
            for shape in top.shapes(index).each():
                found[shape.text.string] = metal
    return top.name, found


def template_netlists(folder, names):
    """Write the template netlist of each named cell into FOLDER and return the paths."""
    from groundwork_agc import cells
    library = cells.library()
    paths = []
    for name in names:
        path = folder / f"{name}.spice"
        path.write_text(library[name].netlist())
        paths.append(path)
    return paths


def read_gds(folder, name):
    """The layout and top cell of build folder FOLDER's gds/NAME.gds."""
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(folder / "gds" / f"{name}.gds"))
    return layout, layout.top_cell()


def drawn_gates(script):
    """Diffusion rectangles of a drawn row and the poly rectangles that cross them."""
    diffusion = [r for r in script.rects if r.layer in ("mvndiff", "mvpdiff")]
    gates = [r for r in script.rects if r.layer == "poly" and any(
        r.x1 >= d.x1 and r.x2 <= d.x2 and r.y1 < d.y1 and r.y2 > d.y2 for d in diffusion)]
    return diffusion, gates
