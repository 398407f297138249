"""Peak detector floorplan"""

NAME = "agc_peak"

# the hold capacitors in a column of their own beside the devices, so that no device edge lies under
# capm (capm.10); the followers and the reference replica next to them, the zero-signal replicas in
# three columns after, then V_R's resistors, the long sources and the bias resistors
NMOS = [
    ["xhold"],
    ["xfollow", "xref", "xzero1"],
    ["xzero2", "xzero3", "xzero4"],
    ["xzero5", "xzero6", "xzero7"],
    ["xzero8", "xg2ref"],
    ["xrd"],
    ["xrr1", "xrr2"],
    ["xgref", "xrefsink"],
    ["xsink", "xzero"],
    ["xpull", "xpull2"],
    ["xrn", "xrp"],
    ["xrp2"],
]
PMOS = [
    ["xfeed", "xvr"],
]
