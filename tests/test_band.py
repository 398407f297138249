"""Band of trunks and port pins"""

import pytest

from groundwork_agc import tech
from groundwork_agc.layout.blocks.band import PITCH, Band, apart, slotted, spread
from groundwork_agc.layout.magic import Script
from groundwork_agc.layout.route import Router


def band(nets, ports, signals=()):
    script = Script("band")
    return script, Band(Router(script), nets, ports, 10.0, signals)


def test_differential_halves_never_sit_side_by_side():
    for nets in (["outn", "outp", "vcm"], ["outp", "vcm", "outn"]):
        order = apart(sorted(nets))
        print(nets, "->", order)
        assert abs(order.index("outn") - order.index("outp")) > 1
    assert apart(["vtp", "vcm"]) == ["vtp", "vcm"]


def test_each_signal_has_an_empty_slot_on_either_side():
    assert slotted(["vss", "inn", "inp", "vcm"], ["inn", "inp"]) == ["vss", None, "inn", None, "inp", None, "vcm"]
    assert slotted(["a", "b"], []) == ["a", "b"]


@pytest.mark.parametrize("nets", [["outp", "cms", "outn", "vss"], ["vss", "outn", "cms", "outp"]])
def test_halves_of_a_pair_stand_on_either_side_of_the_other_nets(nets):
    slots = spread(nets, ["outp", "outn"])
    print(nets, "->", slots)
    assert slots == ["outn", None, "cms", "vss", None, "outp", None] or \
        slots == ["outn", None, "vss", "cms", None, "outp", None]
    assert spread(["outn", "outp"], ["outp", "outn"]) == ["outn", None, "outp", None]
    assert spread(["vss", "vcm"], ["outp"]) == ["vss", "vcm"]


def test_rails_end_the_band_and_signals_lie_lowest():
    _, trunks = band(["vdd", "vcm", "outp", "vss", "outn"], ["outp", "outn", "vdd", "vss"], ["outp", "outn"])
    print(trunks.order, trunks.y)
    assert trunks.order[0] == "vss" and trunks.order[-1] == "vdd"
    assert trunks.y["outn"] < trunks.y["vcm"] and trunks.y["outp"] < trunks.y["vcm"]
    assert trunks.y["outp"] - trunks.y["outn"] == pytest.approx(2 * PITCH)


def test_pins_stand_left_and_right_of_every_arrival():
    script, trunks = band(["vss", "inp", "outp"], ["inp", "outp", "vss"])
    for net, x in (("vss", 5.0), ("inp", 6.0), ("outp", 8.0)):
        trunks.rise(net, x, 0.0)
    pins = trunks.finish(left=["inp"])
    print(pins)
    assert pins["inp"][0] < 5.0 and pins["outp"][0] > 8.0 and pins["vss"][0] > 8.0
    assert len({x for x, _ in pins.values()}) == 3
    assert all(top == trunks.top for _, top in pins.values())

    # every pin's metal2 reaches the band's top edge
    for port, (x, top) in pins.items():
        assert any(r.layer == "metal2" and r.x1 <= x <= r.x2 and r.y2 >= top for r in script.rects)


def test_pin_at_a_given_place():
    _, trunks = band(["vss", "inp"], ["inp", "vss"])
    trunks.rise("vss", 5.0, 0.0)
    trunks.rise("inp", 6.0, 0.0)
    pins = trunks.finish(places={"inp": 2.0})
    assert pins["inp"][0] == pytest.approx(2.0)


def test_port_that_reaches_nothing_fails():
    with pytest.raises(tech.ParameterError, match="ports \\['vctrl'\\] reach nothing"):
        band(["vss"], ["vss", "vctrl"])


def test_trunk_that_nothing_reaches_fails():
    _, trunks = band(["vss", "vcm"], ["vss"])
    trunks.rise("vss", 5.0, 0.0)
    with pytest.raises(tech.ParameterError, match="no wire rises to the trunk of vcm"):
        trunks.finish()
