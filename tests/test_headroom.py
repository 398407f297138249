"""Headroom of the VGA's mirrors"""

import re

import pytest

from conftest import need
from groundwork_agc.measure import headroom
from groundwork_agc.measure.headroom import Device, HeadroomError

NMOS = "sky130_fd_pr__nfet_g5v0d10v5"
PMOS = "sky130_fd_pr__pfet_g5v0d10v5"
TAIL = Device("xctrl.xtaila.xcb1_1", NMOS, "cascode")
LOAD = Device("x1.xfixedn.xmb1_1", PMOS, "mirror")
FOUND = [TAIL, LOAD]
CORNERS = ("tt", "fs")


def results(tail=0.2, load=0.2, skip=()):
    """Made-up operating points: every device at Vds - Vdsat = TAIL or LOAD volts, none at SKIP's (corner, Vctrl)."""
    found = {}
    for corner in CORNERS:
        found[corner] = {}
        for volts in headroom.VCTRL:
            if (corner, volts) in skip:
                continue
            # give the PMOS mirror negative values, which the check must read as magnitudes
            found[corner][volts] = {TAIL.path: (0.1 + tail, 0.1), LOAD.path: (-(0.12 + load), -0.12)}
    return found


def check(found):
    return headroom.check(found, 0.050, CORNERS, headroom.VCTRL, FOUND)


def test_device_just_under_the_limit_fails_and_is_named():
    with pytest.raises(HeadroomError, match=r"^xctrl\.xtaila\.xcb1_1 \(cascode\) at tt, Vctrl = 0 V") as error:
        check(results(tail=0.0499))
    print(error.value)


def test_device_just_over_the_limit_passes():
    least = check(results(tail=0.0501, load=0.08))
    print(least)
    assert least.device == TAIL and least.volts == pytest.approx(0.0501)


@pytest.mark.parametrize("tail, load, expected", [(0.061, 0.072, TAIL), (0.072, 0.061, LOAD)])
def test_least_margin_is_picked_in_either_order(tail, load, expected):
    least = check(results(tail=tail, load=load))
    print(least)
    assert least.device == expected and least.volts == pytest.approx(0.061)


def test_least_margin_is_picked_over_corners_and_control_voltages():
    found = results(tail=0.09, load=0.09)
    found["fs"][1.2][TAIL.path] = (0.1 + 0.07, 0.1)
    found["tt"][3.3][LOAD.path] = (-(0.12 + 0.08), -0.12)
    least = check(found)
    print(least)
    assert (least.device, least.corner, least.vctrl) == (TAIL, "fs", 1.2)


def test_first_device_under_the_limit_is_named_when_several_are():
    found = results(tail=0.09, load=0.09)
    found["tt"][2.1][LOAD.path] = (-(0.12 + 0.03), -0.12)
    found["fs"][0.0][TAIL.path] = (0.1 - 0.02, 0.1)
    with pytest.raises(HeadroomError, match=r"^x1\.xfixedn\.xmb1_1 \(mirror\) at tt, Vctrl = 2.1 V") as error:
        check(found)
    print(error.value)
    assert "the least xctrl.xtaila.xcb1_1 (cascode) at fs, Vctrl = 0 V: Vds - Vdsat = -20.0 mV" in str(error.value)


def test_missing_control_voltage_fails():
    with pytest.raises(HeadroomError, match="no operating point at fs, Vctrl = 1.2 V") as error:
        check(results(skip=(("fs", 1.2),)))
    print(error.value)


def test_missing_corner_fails():
    found = results()
    del found["tt"]
    with pytest.raises(HeadroomError, match="no operating points at tt") as error:
        check(found)
    print(error.value)


def test_missing_or_unknown_device_fails():
    found = results()
    del found["tt"][2.1][LOAD.path]
    with pytest.raises(HeadroomError, match="no operating point of x1.xfixedn.xmb1_1"):
        check(found)
    found = results()
    found["fs"][0.0]["x1.xtaila.xdm1"] = (0.0, 0.1)
    with pytest.raises(HeadroomError, match="x1.xtaila.xdm1 is no mirror or cascode device"):
        check(found)
    with pytest.raises(HeadroomError, match="no devices"):
        headroom.check(results(), 0.050, CORNERS, headroom.VCTRL, [])


def show_output(values=None, vctrl=headroom.VCTRL):
    """Output as ngspice prints it for the deck, each device at VALUES[path] or 0.3 V over 0.1 V."""
    values = values or {}
    lines = ["", "Circuit: headroom: Vds - Vdsat", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    for volts in vctrl:
        lines += [f"headroom point {volts:g}", "Using KLU as Direct Linear Solver", "No. of Data Rows : 1"]
        for device in FOUND:
            vds, vdsat = values.get(device.path, (0.3, 0.1))
            lines += [f"headroom device {device.path}", " BSIM4v5: Berkeley Short Channel IGFET Model-4",
                      f"     device {device.spice_name[:21]}", f"      model {device.path}:",
                      f"        vds {vds:>21}", f"      vdsat {vdsat:>21}", ""]
    lines += ["headroom end", "Note: Simulation executed from .control section"]
    return "\n".join(lines) + "\n"


def test_show_output_is_read():
    points = headroom.parse(show_output({LOAD.path: (-2.1, -0.13)}), FOUND)
    print(points[1.2])
    assert sorted(points) == list(headroom.VCTRL)
    assert points[1.2][LOAD.path] == (-2.1, -0.13) and points[3.3][TAIL.path] == (0.3, 0.1)


@pytest.mark.parametrize("pattern, replacement, message", [
    (r"(?s).*", "", "ends before"),
    (r"headroom end\n", "", "ends before"),
    (r"vdsat +-0\.13", "vdsat nan", "vdsat is nan"),
    (r"vdsat +-0\.13", "vdsat -0.1x", "vdsat is no number"),
    (r" +vdsat +-0\.13\n", "", "printed no vdsat"),
    (r"vds +-2\.1", "vds -2.1 -2.2", "unparsed line"),
    (r"device m\.x1\.xfixedn", "device m.x2.xfixedn", "show printed device"),
    (r" +device m\.x1\.xfixedn.*\n", "", "show printed device None"),
    (r"headroom point 2\.1", "headroom point two", "names no Vctrl"),
    (r"headroom point 3\.3", "headroom point 2.1", "printed twice"),
    (r"headroom device x1\.xfixedn\.xmb1_1", "headroom device x9.xfixedn.xmb1_1", "unknown device"),
    (r"headroom device x1\.xfixedn\.xmb1_1", "headroom devices", "garbled marker"),
    (r"headroom point 1\.2", "headroom point 1.3", "Vctrl = 1.3 V, which was not asked for"),
    (r"headroom point 3\.3(?s:.*)headroom end", "headroom end", "no operating point at Vctrl = 3.3 V"),
    (r"headroom device xctrl\.xtaila\.xcb1_1(?s:.*?)(?=headroom)", "", "no xctrl.xtaila.xcb1_1 at Vctrl = 0 V"),
])
def test_garbled_or_empty_show_output_fails(pattern, replacement, message):
    text = re.sub(pattern, replacement, show_output({LOAD.path: (-2.1, -0.13)}), count=1)
    with pytest.raises(HeadroomError, match=message) as error:
        headroom.parse(text, FOUND)
    print(error.value)


MIRROR = """.subckt current_mirror_n1_q iref out vcasc vss
Xma1_1 x1 iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1
Xmb2_1 x2 iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1
Xdm1 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1
Xca1_1 iref vcasc x1 vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1
Xcb2_1 out vcasc x2 vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1
Xdc1 out vss out vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1
.ends current_mirror_n1_q
"""
BLOCK = """.subckt agc_test iref out vcasc vss
xsink iref out vcasc vss current_mirror_n1_q
xres iref out vss resistor_q
.ends agc_test
.subckt resistor_q a b vss
Xr a b vss sky130_fd_pr__res_high_po_0p35 L=5
.ends resistor_q
"""


def test_devices_leave_out_dummies_and_follow_the_hierarchy():
    top = "vdd vdd 0 3.3\nxdut iref out\n+ vcasc 0 agc_test\n"
    found = headroom.devices(top, [MIRROR, BLOCK])
    print([device.path for device in found])
    assert [device.path for device in found] == ["xdut.xsink.xma1_1", "xdut.xsink.xmb2_1", "xdut.xsink.xca1_1",
                                                 "xdut.xsink.xcb2_1"]
    assert [device.role for device in found] == ["mirror", "mirror", "cascode", "cascode"]
    assert found[0].spice_name == "m.xdut.xsink.xma1_1.msky130_fd_pr__nfet_g5v0d10v5"


SOURCE = """.subckt current_source_n1_q vg out vcasc vss
Xma1_1 x1 vg vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1
Xdm1 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1
Xca1_1 out vcasc x1 vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1
Xdc1 x1 vss x1 vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1
.ends current_source_n1_q
"""


def test_devices_take_output_only_sources_too():
    # a line's reference is a source with its output on its gate, and is checked like any output
    block = BLOCK.replace("xsink iref out vcasc vss current_mirror_n1_q",
                          "xref iref iref vcasc vss current_source_n1_q\nxcopy iref out vcasc vss current_source_n1_q")
    found = headroom.devices("xdut iref out vcasc 0 agc_test\n", [SOURCE, block])
    assert [device.path for device in found] == ["xdut.xref.xma1_1", "xdut.xref.xca1_1", "xdut.xcopy.xma1_1",
                                                 "xdut.xcopy.xca1_1"]
    assert [device.role for device in found] == ["mirror", "cascode"] * 2


def test_devices_refuse_an_unknown_cell_or_device():
    with pytest.raises(HeadroomError, match="which no netlist defines"):
        headroom.devices("xdut iref out vcasc 0 agc_nothing\n", [MIRROR, BLOCK])
    odd = MIRROR.replace("Xmb2_1 x2", "Xqb2_1 x2")
    with pytest.raises(HeadroomError, match="xqb2_1 is neither a mirror device nor a cascode"):
        headroom.devices("xdut iref out vcasc 0 agc_test\n", [odd, BLOCK])
    with pytest.raises(HeadroomError, match="no current mirror"):
        headroom.devices("vdd vdd 0 3.3\n", [MIRROR, BLOCK])


def test_deck_shows_every_device_at_every_control_voltage():
    bench = "title\nvctrl vctrl 0 1.65\n.control\nop\n.endc\n.end\n"
    text = headroom.deck(bench, FOUND)
    print(text)
    assert text.startswith(headroom.TITLE + "\nvctrl vctrl 0 1.65\n")
    assert "foreach volts 0 1.2 2.1 3.3" in text and text.count(" : vds vdsat") == len(FOUND)
    with pytest.raises(HeadroomError, match="no .control"):
        headroom.deck("title\nvctrl vctrl 0 1.65\n.end\n", FOUND)


def test_missing_netlist_fails(tmp_path):
    from groundwork_agc.measure.spice import SimError
    with pytest.raises(SimError, match="no netlist"):
        headroom.measure(tmp_path, tmp_path / "run", "tt")


def test_every_mirror_keeps_50_mv_at_five_corners(tmp_path):
    # builds the blocks afresh, then about 20 s a corner on one thread
    need("ngspice")
    from groundwork_agc import blocks
    for name in headroom.BLOCKS:
        blocks.blocks()[name].build(tmp_path)
    found, measured = headroom.measure_corners(tmp_path, tmp_path / "run", report=lambda line: print(line, flush=True))
    for corner, least in headroom.least_by_corner(measured, headroom.CORNERS, headroom.VCTRL, found).items():
        print(f"least at {corner}: {least}")
    least = headroom.check(measured, 0.050, headroom.CORNERS, headroom.VCTRL, found)
    print(f"least overall: {least}")
