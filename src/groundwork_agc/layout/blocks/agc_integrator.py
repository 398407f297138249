"""Integrator floorplan"""

NAME = "agc_integrator"

# C_I in a column of its own beside the devices, so that no device edge lies under capm (capm.10);
# each half-transconductor's pairs and degeneration share a column, the long sources another, and the
# clamp's divider takes one narrow column a section
NMOS = [
    ["xcap"],
    ["xtail", "xgref"],
    ["xpairp1", "xpairp2", "xrsp"],
    ["xpairn1", "xpairn2", "xrsn"],
    ["xclamph", "xclampl", "xrn"],
    ["xclamptail", "xpull"],
    ["xrp"],
    ["xdiv1"],
    ["xdiv2"],
    ["xdiv3"],
    ["xdiv4"],
    ["xdiv5"],
]
PMOS = [
    ["xloadp", "xloadn"],
    ["xline"],
]
