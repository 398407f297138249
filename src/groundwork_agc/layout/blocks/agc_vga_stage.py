"""VGA stage floorplan"""

NAME = "agc_vga_stage"

# the two long tails share a column, the input pair and rs sit on the amplifier's tail
NMOS = [
    ["xtaill", "xtail"],
    ["xamptail", "xinput", "xrs"],
    ["xsense"],
    ["xamp", "xload"],
]
PMOS = [
    ["xfixed", "xtrim", "xtrimref"],
]

# the inputs leave on the left, so that the stage before reaches them across one gap
LEFT = ["inp", "inn"]

# the signal path, whose wiring capacitance sets the bandwidth
SIGNALS = ["inp", "inn", "outp", "outn"]
