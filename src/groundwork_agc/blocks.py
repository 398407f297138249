"""Blocks of the loop, built from the primitives"""

import os
from pathlib import Path

from . import cells as library_cells
from . import tech
from .layout.blocks import layout
from .layout.cell import check_name
from .netlist import render


class Block:
    """A schematic cell: its template instantiates primitives, named by role in CELLS, and other
    blocks, named by role in BLOCKS.

    The netlist holds the block's subcircuit followed by every block and primitive it uses, so that
    it simulates and compares on its own. A block whose floorplan is in layout.blocks is drawn too.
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
        """Write build/netlists/NAME.spice, and build/mag/NAME.mag and build/gds/NAME.gds where it is drawn.
        Returns the netlist's path."""
        folder = Path(build) / "netlists"
        folder.mkdir(parents=True, exist_ok=True)
        part = folder / f".{self.name}.spice.part"
        part.write_text(self.netlist())
        os.replace(part, folder / f"{self.name}.spice")
        drawing = layout(self)
        if drawing is not None:
            drawing.build(build)
        return folder / f"{self.name}.spice"


def blocks():
    """Every block that make builds, by name."""
    bias = Block("agc_bias", "agc_bias", {
            "string": "resistor_array_m", "head": "current_mirror_n4_m", "master": "current_mirror_n4_m",
            "rp": "resistor_array_m", "line_ref": "current_source_p4_w", "feed_vga": "current_source_p1_w",
            "feed_peak": "current_source_p3_w", "feed_int": "current_source_p4_w", "ctrl": "current_source_p2_w",
            "divider": "resistor_array_n"})
    control = Block("agc_vga_ctrl", "agc_vga_ctrl", {
            "pair": "diff_pair_split", "rc": "resistor_array_s", "ref": "current_source_n4_r",
            "tail": "current_source_n4d_w", "offset": "current_source_n2d_c", "out": "current_mirror_p4_m",
            "ref_p": "current_source_n9_w", "ref_n": "current_source_n18_w", "copy_p": "current_source_n2_c",
            "copy_n": "current_source_n4_c", "ref_f": "current_source_p2_v"})
    stage = Block("agc_vga_stage", "agc_vga_stage", {
            "input": "diff_pair_split", "rs": "resistor_array_w", "load": "diff_pair_s",
            "tail": "current_source_n4d_w", "load_tail": "current_source_n16_w", "fixed": "current_source_p4d_v",
            "trim": "current_source_p2d_s", "trim_ref": "current_source_p2_t", "sense": "resistor_array_n",
            "amp": "diff_pair_s", "amp_tail": "current_source_n4_w"})
    output = Block("agc_vga_out", "agc_vga_out", {
        "pair": "diff_pair_split", "rs": "resistor_array_d", "tail": "resistor_array_o", "load": "resistor_array_q",
        "sense": "resistor_array_n"})
    vga = Block("agc_vga", "agc_vga", {}, {"bias": bias, "control": control, "stage": stage, "output": output})
    peak = Block("agc_peak", "agc_peak", {
        "follower": "diff_pair_follow", "hold": "mim_array_l", "rd": "resistor_array_n", "rr": "resistor_array_r",
        "rn": "resistor_array_l", "ref": "current_source_n12_x", "sink": "current_source_n2d_x",
        "ref_sink": "current_source_n6_x", "pull": "current_source_n2_x", "feed": "current_mirror_p4_m",
        "zero_ref": "current_source_n4_w", "zero_sink": "current_source_n8d_w", "rp": "resistor_array_l",
        "vr": "current_mirror_p1_x"})
    integrator = Block("agc_integrator", "agc_integrator", {
        "pair": "diff_pair_follow", "rs": "resistor_array_m", "ref": "current_source_n8_x",
        "tail": "current_source_n4d_x", "load": "current_mirror_p1_x", "cap": "mim_array_i", "rn": "resistor_array_s",
        "pull": "current_source_n2_x", "rp": "resistor_array_l", "clamp": "diff_pair_follow",
        "clamp_tail": "current_source_n2_x", "divider": "resistor_array_n"})
    loop = Block("agc", "agc", {}, {"vga": vga, "peak": peak, "integrator": integrator})
    return {block.name: block for block in (bias, control, stage, output, vga, peak, integrator, loop)}
