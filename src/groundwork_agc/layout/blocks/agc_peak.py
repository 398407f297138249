"""Peak detector floorplan"""

NAME = "agc_peak"

# The followers and the reference replica stand first, beside the input pins, because the inputs
# load the VGA's output pole and should cross only one channel. The hold capacitors take the next
# column on their own, so that no device edge lies under capm (capm.10). The zero-signal replicas
# follow in three columns, then V_R's resistors, the long sources and the bias resistors.
NMOS = [
    ["xfollow", "xref", "xzero1"],
    ["xhold"],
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

# the inputs leave on the left, so that the VGA's outputs reach the followers across one gap
LEFT = ["inp", "inn"]

# the inputs, whose wiring capacitance loads the VGA's output pole
SIGNALS = ["inp", "inn"]
