"""Primitive cell base"""

import os
import re
from pathlib import Path

from .. import tech
from ..netlist import render
from .magic import run_magic


def check_name(name):
    if not re.fullmatch(r"[a-z][a-z0-9_]*", name or ""):
        raise tech.ParameterError(f"cell name {name!r} must be lower-case letters, digits and underscores")


def check_length(cell, what, value, minimum):
    if not isinstance(value, (int, float)) or value != value:
        raise tech.ParameterError(f"{cell}: {what} must be a number, not {value!r}")
    if not tech.on_grid(value):
        raise tech.ParameterError(f"{cell}: {what} = {value} um is off the {tech.GRID} um grid")
    if value < minimum - 1e-9:
        raise tech.ParameterError(f"{cell}: {what} = {value} um is under the minimum of {minimum} um")


class Primitive:
    """A cell with a netlist template and a Magic layout. Parameters are checked in the constructor."""

    template = ""

    def __init__(self, name, kit=tech.KIT):
        check_name(name)
        tech.kit_path(kit)
        self.name = name
        self.kit = kit

    def values(self):
        return {"name": self.name}

    def netlist(self):
        return render(self.template, **self.values())

    def draw(self):
        raise NotImplementedError

    def build_core(self, build="build"):
        """Write the ringless core that a block places, as build/mag/NAME_core.mag and build/gds/core/.
        Its labels are left out: signoff flattens a block, and two cores' labels of one name would join nets."""
        script = self.draw(ring=False)
        script.labels = []
        return run_magic(script, build, gds_folder="gds/core")

    def build(self, build="build"):
        """Write build/netlists/NAME.spice and the Magic and GDS views; nothing is written when drawing fails."""
        build = Path(build)
        text = self.netlist()
        script = self.draw()
        gds = run_magic(script, build)
        folder = build / "netlists"
        folder.mkdir(parents=True, exist_ok=True)
        part = folder / f".{self.name}.spice.part"
        part.write_text(text)
        os.replace(part, folder / f"{self.name}.spice")
        return gds
