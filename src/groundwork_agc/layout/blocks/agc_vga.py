"""VGA floorplan"""

NAME = "agc_vga"

# the signal runs left to right, the bias and the control generator ahead of the stages
ORDER = ["xbias", "xctrl", "x1", "x2", "x3", "xout"]

# the signal path, whose wiring capacitance sets the bandwidth
SIGNALS = ["inp", "inn", "o1p", "o1n", "o2p", "o2n", "o3p", "o3n", "outp", "outn"]
