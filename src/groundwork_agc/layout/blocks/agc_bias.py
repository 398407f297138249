"""Bias block floorplan"""

NAME = "agc_bias"

# columns of cores, bottom to top; the resistor strings sit beside the mirrors that they feed
NMOS = [
    ["xhead", "xhupper", "xhlower"],
    ["xhrp", "xupper"],
    ["xmaster", "xlower", "xrp"],
    ["xdivider"],
]
PMOS = [
    ["xheadref", "xfeedvga"],
    ["xfeedpeak", "xfeedint"],
    ["xref", "xctrl"],
]
