"""Bias block floorplan"""

NAME = "agc_bias"

# the two mirrors share a column, each resistor string stands in a column of its own
NMOS = [
    ["xhead", "xmaster"],
    ["xhupper", "xhlower", "xhrp"],
    ["xupper", "xlower", "xrp"],
    ["xdivider"],
]
PMOS = [
    ["xheadref", "xfeedvga"],
    ["xfeedpeak", "xfeedint"],
    ["xref", "xctrl"],
]
