"""Output stage floorplan"""

NAME = "agc_vga_out"

# the two long resistor arrays share a column, the split pairs stand on rs
NMOS = [
    ["xtail", "xload"],
    ["xrs", "xpair1", "xpair2"],
    ["xsense"],
]
PMOS = []

# the inputs leave on the left, so that the stage before reaches them across one gap
LEFT = ["inp", "inn"]

# the signal path, whose wiring capacitance sets the bandwidth
SIGNALS = ["inp", "inn", "outp", "outn"]
