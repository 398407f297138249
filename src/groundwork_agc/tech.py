"""SKY130 rules for the generators"""

import os
from pathlib import Path

KIT = "sky130A"
GRID = 0.005

# devices
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
MIN_LENGTH = 0.5          # poly.13, 5 V gate
MIN_WIDTH = 0.42          # diff/tap.2, transistor width

# precision poly resistor
RESISTOR = "sky130_fd_pr__res_high_po"
RESISTOR_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)   # the kit's fixed-width models
RESISTOR_END = 2.16       # licon.1c, xpc end around its 2.0 um contact slot
RESISTOR_MIN_LENGTH = 0.5  # lmin of the kit's res_high_po device
RESISTOR_SPACE = 0.48     # poly.9, resistor to other poly and to tap

# Magic extracts res_high_po with L = body + 0.16 um, the length of its POLYRES, which reaches 0.08 um into each end
RESISTOR_EXTRACTED_EXTRA = 0.16

# MiM capacitor
MIM = "sky130_fd_pr__cap_mim_m3_1"
MIM_MIN_WIDTH = 1.0       # capm.1
MIM_AREA_CAP = 2.0e-15    # F/um2, camimc of the kit's typical corner

# upper vias, drawn as Magic draws them with their enclosure, and metals
VIA2_DRAWN = 0.28         # via2.1a and via2.4
VIA2_M2_ENC_END = 0.045   # via2.4a less via2.4
VIA3_DRAWN = 0.32         # via3.1 and via3.4
VIA4_DRAWN = 1.18         # via4.1 and via4.4
VIA4_M5_ENC = 0.12        # met5.3 less via4.4
M3_SPACE_WIDE = 0.4       # met3.3d, next to metal3 over 3 um wide
M4_SPACE_WIDE = 0.4       # met4.5b, next to metal4 over 3 um wide
M5_WIDTH = 1.6            # met5.1
M5_SPACE = 1.6            # met5.2

# diffusion and tap
DIFF_TO_TAP_MV = 0.27     # diff/tap.3, MV diffusion to MV tap
NWELL_ENC_MVTAP = 0.33    # diff/tap.19, n-well around an MV n-tap
PDIFF_TO_NTAP_MV = 0.37   # diff/tap.15b, MV p-diffusion to MV n-tap

# poly
POLY_EXT_GATE = 0.13      # poly.8, end cap beyond diffusion

# licon
LICON = 0.17              # licon.1
LICON_SPACE = 0.17        # licon.2
LICON_DIFF_ENC_END = 0.06  # licon.5c
LICON_TAP_ENC_END = 0.12  # licon.7
LICON_POLY_ENC = 0.05     # licon.8
LICON_POLY_ENC_END = 0.08  # licon.8a
LICON_TO_GATE = 0.055     # licon.11

# local interconnect
LI_WIDTH = 0.17           # li.1
LI_ENC_END = 0.08         # li.5
LI_AREA = 0.0561          # li.6

# mcon and metal1
MCON = 0.17               # ct.1
MCON_SPACE = 0.19         # ct.2
M1_MCON_ENC = 0.03        # m1.4
M1_MCON_ENC_END = 0.06    # m1.5

# via1; Magic draws it with its 0.055 um enclosure included
VIA1_DRAWN = 0.15 + 2 * 0.055   # via.1a and via.4a
VIA1_M1_ENC = 0.055       # via.4a
VIA1_M1_ENC_END = 0.085   # via.5a

# guard rings
RING_CLEARANCE = 0.3      # device to the ring, a project rule


class KitError(ValueError):
    """The named process kit is not the one on this machine."""


class ParameterError(ValueError):
    """A cell parameter the layout cannot draw."""


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds sky130A")
    return Path(root)


def kit_path(kit=KIT):
    """The kit's folder, after checking that it is the one the generators know."""
    if kit != KIT:
        raise KitError(f"unknown kit {kit!r}: the generators draw for {KIT} only")
    path = pdk_root() / kit
    if not (path / "libs.tech" / "magic" / f"{kit}.magicrc").is_file():
        raise KitError(f"kit {kit} is not installed under {pdk_root()}")
    return path


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def snap(value):
    """Round to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 3)


def snap_up(value):
    steps = value / GRID
    whole = round(steps)
    if abs(steps - whole) < 1e-6:
        return round(whole * GRID, 3)
    return round((int(steps) + 1) * GRID, 3)
