"""Output stage floorplan"""

NAME = "agc_vga_out"

# the two long resistor arrays share a column, the split pairs stand on rs
NMOS = [
    ["xtail", "xload"],
    ["xrs", "xpair1", "xpair2"],
    ["xsense"],
]
PMOS = []
