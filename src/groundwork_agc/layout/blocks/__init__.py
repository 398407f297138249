"""Block layouts"""

from . import agc_bias, agc_integrator, agc_peak, agc_vga, agc_vga_ctrl, agc_vga_out, agc_vga_stage
from .assembly import Assembly
from .base import BlockError, BlockLayout

FLOORPLANS = {module.NAME: module for module in (agc_bias, agc_vga_ctrl, agc_vga_out, agc_vga_stage, agc_peak, agc_integrator)}
ASSEMBLIES = {module.NAME: module for module in (agc_vga,)}


def layout(block):
    """The drawing of BLOCK, or None for a block that has no layout yet."""
    if block.name in ASSEMBLIES:
        plan = ASSEMBLIES[block.name]
        return Assembly(block, plan.ORDER, layout, getattr(plan, "SIGNALS", ()))
    plan = FLOORPLANS.get(block.name)
    if plan is None:
        return None
    return BlockLayout(block, plan.NMOS, plan.PMOS, getattr(plan, "LEFT", ()), getattr(plan, "SIGNALS", ()))


__all__ = ["ASSEMBLIES", "Assembly", "BlockError", "BlockLayout", "FLOORPLANS", "layout"]
