"""Detector pole and slope against second simulations"""

import math
from pathlib import Path

import pytest

from conftest import need
from groundwork_agc import blocks
from groundwork_agc.measure import pd_pole
from groundwork_agc.measure.spice import run

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def detector(tmp_path_factory):
    need("ngspice")
    folder = tmp_path_factory.mktemp("pd_hand")
    netlist = blocks.blocks()["agc_peak"].build(folder)
    print("running pd_pole and the hand case at tt", flush=True)
    run(ROOT / "benches" / "pd_pole.sp", [netlist], folder / "bench", corner="tt")
    bench = pd_pole.measure(folder / "bench")
    values = run(ROOT / "tests" / "cases" / "pd_hand.sp", [netlist], folder / "hand", corner="tt",
                 expect=["slope2", "g_us", "rd_ohm", "ch_pf", "offset_85_mv", "offset_125_mv", "offset_200_mv"])
    hand = {name: found[0] for name, found in values.items()}
    print("bench:", bench)
    print("hand case:", hand)
    return bench, hand


def test_slope_matches_two_amplitudes(detector):
    # pd_pole takes 118.75 and 131.25 mV, the hand case 120 and 130 mV in a run of its own
    bench, hand = detector
    print(f"slope {bench['slope']:.4f} from pd_pole, {hand['slope2']:.4f} from 120 and 130 mV")
    assert 0.2 < hand["slope2"] < 1
    assert bench["slope"] == pytest.approx(hand["slope2"], rel=0.1)


def test_pole_matches_the_hold_node_conductance(detector):
    # under the carrier the hold node is discharged by G = dI/dV, so its pole is G / (2 pi C_H);
    # the follower's and sink's own capacitance is left out, which puts this figure a few % high
    bench, hand = detector
    by_conductance = hand["g_us"] * 1e-6 / (2 * math.pi * hand["ch_pf"] * 1e-12) / 1e6
    print(f"fp {bench['fp_mhz']:.3f} MHz fitted, {by_conductance:.3f} MHz from G = {hand['g_us']:.1f} uS "
          f"and C_H = {hand['ch_pf']:.3f} pF")
    assert 2.0 < hand["ch_pf"] < 2.8
    assert bench["fp_mhz"] == pytest.approx(by_conductance, rel=0.3)


@pytest.mark.xfail(strict=True, reason="miss:pd_pole_rc, the follower and its keep-alive sink set the pole, "
                                       "about ten times 1/(2 pi R_D C_H)")
def test_pole_matches_rd_ch(detector):
    bench, hand = detector
    by_rc = 1 / (2 * math.pi * hand["rd_ohm"] * hand["ch_pf"] * 1e-12) / 1e6
    print(f"fp {bench['fp_mhz']:.3f} MHz fitted, 1/(2 pi R_D C_H) = {by_rc:.3f} MHz "
          f"(R_D {hand['rd_ohm'] / 1e3:.1f} kOhm, C_H {hand['ch_pf']:.3f} pF)")
    assert 70e3 < hand["rd_ohm"] < 95e3
    assert bench["fp_mhz"] == pytest.approx(by_rc, rel=0.5)


def test_offset_on_the_outputs_cancels_in_the_mean(detector):
    # design review, finding 5: 40 mV of offset on each output lifts one hold node by about the
    # follower's gain and lowers the other; their mean moves only through the law's curvature
    bench, hand = detector
    print(f"40 mV of offset a side: hold p moves {hand['offset_p_mv']:.2f} mV, "
          f"the mean of both {hand['offset_shift_mv']:.2f} mV")
    assert hand["offset_p_mv"] > 20
    assert abs(hand["offset_shift_mv"]) < 0.1 * hand["offset_p_mv"]


@pytest.mark.parametrize("offset", [85, 125, 200])
def test_larger_offsets_move_the_mean_little(detector, offset):
    # the loop answers a move of the mean by moving the amplitude a side by move / slope
    bench, hand = detector
    move = hand[f"offset_{offset}_mv"]
    amplitude = 125 - move / bench["slope"]
    error_db = 20 * math.log10(amplitude / 125)
    print(f"{offset} mV of offset a side: the mean moves {move:.2f} mV, a level error of {error_db:.3f} dB "
          f"at a slope of {bench['slope']:.3f} V/V")
    assert abs(move) < 0.1 * offset
