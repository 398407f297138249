"""VGA floorplan"""

NAME = "agc_vga"

# the signal runs left to right, the bias and the control generator ahead of the stages
ORDER = ["xbias", "xctrl", "x1", "x2", "x3", "xout"]
