"""SKY130 rules for the generators"""

import os
from pathlib import Path

KIT = "sky130A"
GRID = 0.005

# devices
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
MIN_LENGTH = 0.5          # poly.13, 5 V gate
MIN_WIDTH = 0.42          # difftap.2 (0.42 for a transistor); 0.29 for bare MV diffusion (difftap.14)

# diffusion and tap
DIFF_MV_WIDTH = 0.29      # difftap.14
DIFF_MV_SPACE = 0.30      # difftap.15a
DIFF_TO_TAP_MV = 0.27     # difftap.3, MV diffusion to MV tap
TAP_WIDTH = 0.15          # difftap.1
DIFF_EXT_GATE = 0.25      # poly.7, diffusion beyond the gate
NWELL_WIDTH = 0.84        # nwell.1
NWELL_ENC_MVTAP = 0.33    # difftap.19, n-well around an MV n-tap
NWELL_ENC_MVPDIFF = 0.33  # difftap.17, n-well around MV p-diffusion
NWELL_TO_MVNDIFF = 0.34   # difftap.20 and nwell.8 with hvi

# poly
POLY_WIDTH = 0.15         # poly.1a
POLY_SPACE = 0.21         # poly.2
POLY_TO_DIFF = 0.075      # poly.4
POLY_TO_TAP = 0.055       # poly.5
POLY_EXT_GATE = 0.13      # poly.8, end cap beyond diffusion

# licon
LICON = 0.17              # licon.1
LICON_SPACE = 0.17        # licon.2
LICON_DIFF_ENC = 0.04     # licon.5a
LICON_DIFF_ENC_END = 0.06  # licon.5c
LICON_TAP_ENC_END = 0.12  # licon.7
LICON_POLY_ENC = 0.05     # licon.8
LICON_POLY_ENC_END = 0.08  # licon.8a
LICON_TO_GATE = 0.055     # licon.11
PCON_TO_DIFF = 0.19       # licon.14

# local interconnect
LI_WIDTH = 0.17           # li.1
LI_SPACE = 0.17           # li.3
LI_ENC_END = 0.08         # li.5
LI_AREA = 0.0561          # li.6

# mcon and metal1
MCON = 0.17               # ct.1
MCON_SPACE = 0.19         # ct.2
M1_WIDTH = 0.14           # m1.1
M1_SPACE = 0.14           # m1.2
M1_MCON_ENC = 0.03        # m1.4
M1_MCON_ENC_END = 0.06    # m1.5
M1_AREA = 0.083           # m1.6

# via1 and metal2; Magic draws via1 with its 0.055 enclosure included
VIA1 = 0.15               # via.1a
VIA1_SPACE = 0.17         # via.2
VIA1_M1_ENC = 0.055       # via.4a
VIA1_M1_ENC_END = 0.085   # via.5a
VIA1_DRAWN = VIA1 + 2 * VIA1_M1_ENC
M2_WIDTH = 0.14           # m2.1
M2_SPACE = 0.14           # m2.2
M2_VIA1_ENC = 0.055       # m2.4
M2_VIA1_ENC_END = 0.085   # m2.5
M2_AREA = 0.0676          # m2.6

# guard rings
LATCHUP_DISTANCE = 15.0   # LU.2, diffusion to its tap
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
