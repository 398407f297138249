"""Block layouts"""

from . import agc_bias, agc_vga, agc_vga_ctrl, agc_vga_out, agc_vga_stage
from .assembly import Assembly
from .base import BlockError, BlockLayout

FLOORPLANS = {module.NAME: module for module in (agc_bias, agc_vga_ctrl, agc_vga_out, agc_vga_stage)}
ASSEMBLIES = {module.NAME: module for module in (agc_vga,)}


def layout(block):
    """The drawing of BLOCK, or None for a block that has no layout yet."""
    if block.name in ASSEMBLIES:
        return Assembly(block, ASSEMBLIES[block.name].ORDER, layout)
    plan = FLOORPLANS.get(block.name)
    return None if plan is None else BlockLayout(block, plan.NMOS, plan.PMOS)


__all__ = ["ASSEMBLIES", "Assembly", "BlockError", "BlockLayout", "FLOORPLANS", "layout"]
