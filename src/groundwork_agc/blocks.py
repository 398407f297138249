"""Blocks of the loop, built from the primitives"""

import os
from pathlib import Path

from . import cells as library_cells
from . import tech
from .layout.cell import check_name
from .netlist import render


class Block:
    """A schematic cell: its template instantiates primitives, named by role in CELLS, and other
    blocks, named by role in BLOCKS.

    The netlist holds the block's subcircuit followed by every block and primitive it uses, so that
    it simulates and compares on its own. A block has no layout until it is drawn.
    """

    def __init__(self, name, template, cells, blocks=None, kit=tech.KIT):
        check_name(name)
        tech.kit_path(kit)
        library = library_cells.library()
        unknown = sorted(cell for cell in cells.values() if cell not in library)
        if unknown:
            raise tech.ParameterError(f"{name}: no primitive named {', '.join(unknown)}")
        self.name, self.template, self.cells = name, template, dict(cells)
        self.blocks = dict(blocks or {})
        self.library = library

    def inner(self):
        """The blocks inside, at every depth, each once, in a fixed order."""
        found = {}
        for block in self.blocks.values():
            found[block.name] = block
            for deeper in block.inner():
                found[deeper.name] = deeper
        return [found[name] for name in sorted(found)]

    def primitives(self):
        """Names of the primitives used, here and in the blocks inside, in a fixed order."""
        found = set(self.cells.values())
        for block in self.blocks.values():
            found.update(block.primitives())
        return sorted(found)

    def subcircuit(self):
        roles = {role: block.name for role, block in self.blocks.items()}
        return render(self.template, name=self.name, cells=self.cells, blocks=roles)

    def netlist(self):
        parts = [self.subcircuit()] + [block.subcircuit() for block in self.inner()]
        parts += [self.library[cell].netlist() for cell in self.primitives()]
        return "\n".join(parts)

    def build(self, build="build"):
        """Write build/netlists/NAME.spice; a block has no layout yet."""
        folder = Path(build) / "netlists"
        folder.mkdir(parents=True, exist_ok=True)
        part = folder / f".{self.name}.spice.part"
        part.write_text(self.netlist())
        os.replace(part, folder / f"{self.name}.spice")
        return folder / f"{self.name}.spice"


def blocks():
    """Every block that make builds, by name."""
    bias = Block("agc_bias", "agc_bias", {
            "string": "resistor_array_m", "head": "current_mirror_n4_m", "master": "current_mirror_n4_m",
            "rp": "resistor_array_m", "feed": "current_mirror_p1_m", "feed_double": "current_mirror_p2_m",
            "feed_quad": "current_mirror_p4_m", "stage": "current_mirror_p1_m", "ctrl": "current_mirror_p2_m",
            "divider": "resistor_array_n"})
    control = Block("agc_vga_ctrl", "agc_vga_ctrl", {
            "pair": "diff_pair_split", "rc": "resistor_array_s", "tail": "current_mirror_n4_m",
            "offset": "current_mirror_n2_c", "out": "current_mirror_p4_m"})
    stage = Block("agc_vga_stage", "agc_vga_stage", {
            "input": "diff_pair_split", "rs": "resistor_array_w", "load": "diff_pair_s",
            "tail": "current_mirror_n4_m", "load_tail": "current_mirror_n4_w", "tail_copy": "current_mirror_n2_c",
            "fixed": "current_mirror_p4_m", "trim": "current_mirror_p1_s", "sense": "resistor_array_n",
            "amp": "diff_pair_l", "amp_tail": "current_mirror_n4_m"})
    output = Block("agc_vga_out", "agc_vga_out", {
        "pair": "diff_pair_split", "rs": "resistor_array_d", "tail": "resistor_array_o", "load": "resistor_array_o",
        "sense": "resistor_array_n"})
    vga = Block("agc_vga", "agc_vga", {}, {"bias": bias, "control": control, "stage": stage, "output": output})
    peak = Block("agc_peak", "agc_peak", {
        "follower": "diff_pair_follow", "hold": "mim_array_l", "rd": "resistor_array_n", "rr": "resistor_array_r",
        "rn": "resistor_array_l", "sink": "current_mirror_n1_x", "feed": "current_mirror_p4_m",
        "zero_sink": "current_mirror_n4_w", "ref_sink": "current_mirror_n2_x", "rp": "resistor_array_l",
        "vr": "current_mirror_p1_x"})
    integrator = Block("agc_integrator", "agc_integrator", {
        "pair": "diff_pair_follow", "rs": "resistor_array_m", "tail": "current_mirror_n2_x",
        "load": "current_mirror_p1_x", "cap": "mim_array_i", "rn": "resistor_array_m",
        "pull": "current_mirror_n1_x", "rp": "resistor_array_l", "clamp": "diff_pair_follow",
        "clamp_tail": "current_mirror_n1_x", "divider": "resistor_array_n"})
    loop = Block("agc", "agc", {}, {"vga": vga, "peak": peak, "integrator": integrator})
    return {block.name: block for block in (bias, control, stage, output, vga, peak, integrator, loop)}
