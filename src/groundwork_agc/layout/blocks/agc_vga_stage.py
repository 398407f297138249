"""VGA stage floorplan"""

NAME = "agc_vga_stage"

# the input pair sits on its tail with rs above; the load pair and the amplifier share the load tail's column
NMOS = [
    ["xtail", "xinput", "xrs"],
    ["xtaill", "xload", "xamp"],
    ["xamptail"],
    ["xsense"],
]
PMOS = [
    ["xfixed"],
    ["xtrim", "xtrimref"],
]
