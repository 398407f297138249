"""Control generator floorplan"""

NAME = "agc_vga_ctrl"

# each line's reference under its own copy or tail, the small pair and R_C in the last column
NMOS = [
    ["xrefn", "xtail"],
    ["xrefp", "xoffset"],
    ["xref", "xcopyn"],
    ["xcopyp", "xpair", "xrc"],
]
PMOS = [
    ["xoutp", "xoutn"],
    ["xreff"],
]
