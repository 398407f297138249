"""VGA control floorplan"""

NAME = "agc_vga_ctrl"

NMOS = [
    ["xtail", "xpair", "xrc"],
    ["xref", "xoffset"],
    ["xrefp", "xcopyp"],
    ["xrefn", "xcopyn"],
]
PMOS = [
    ["xoutp", "xoutn"],
    ["xreff"],
]
