"""VGA stage floorplan"""

NAME = "agc_vga_stage"

# the two long tails share a column, the input pair and rs sit on the amplifier's tail
NMOS = [
    ["xtaill", "xtail"],
    ["xamptail", "xinput", "xrs"],
    ["xsense"],
    ["xload", "xamp"],
]
PMOS = [
    ["xfixed", "xtrim", "xtrimref"],
]
