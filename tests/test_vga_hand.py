"""Stage gain and x against hand figures"""

from pathlib import Path

import pytest

from conftest import need
from groundwork_agc import blocks
from groundwork_agc.measure.spice import run

ROOT = Path(__file__).resolve().parents[1]
STEP = 0.05          # V of Vctrl above vcm
OUT_RATIO = 4        # control generator's PMOS copies into the lines


@pytest.fixture(scope="module")
def hand(tmp_path_factory):
    need("ngspice")
    folder = tmp_path_factory.mktemp("vga_hand")
    paths = []
    for block in blocks.blocks().values():
        paths.append(block.build(folder))
    print("running the stage and control generator at tt", flush=True)
    values = run(ROOT / "tests" / "cases" / "vga_stage_hand.sp", paths, folder / "run", corner="tt",
                 expect=["gm_in", "gain_mid", "x_step"])
    return {name: found[0] for name, found in values.items()}


def test_stage_gain_at_x_zero_follows_gm_rs_and_the_load(hand):
    # each half sees R_S/2 to the virtual ground between the sources, and the source moves, so
    # body effect adds to the degeneration; the diode load's source is a differential ground
    gm, gmbs, load, r_s = hand["gm_in"], hand["gmbs_in"], hand["gm_load"], hand["r_s"]
    by_hand = gm / (1 + (gm + gmbs) * r_s / 2) / load
    print(f"gm_in {gm * 1e3:.3f} mS, gmbs {gmbs * 1e3:.3f} mS, gm_load {load * 1e3:.3f} mS, R_S {r_s:.0f} ohm")
    print(f"gain at 1.65 V: {hand['gain_mid']:.4f} simulated, {by_hand:.4f} by hand")
    assert 600 < r_s < 900
    assert hand["gain_mid"] == pytest.approx(by_hand, rel=0.15)


def test_x_at_one_step_follows_rc_and_the_bias(hand):
    # the pair steers i = gm dV / (2 + (gm + gmbs) R_C), and each line carries 4 (I_C + I_k) +- 4 i
    gm, gmbs, r_c = hand["gm_ctrl"], hand["gmbs_ctrl"], hand["r_c"]
    steered = gm * STEP / (2 + (gm + gmbs) * r_c)
    drain_sum = hand["line_mid"] / OUT_RATIO
    by_hand = steered / drain_sum
    print(f"gm_ctrl {gm * 1e3:.3f} mS, R_C {r_c:.0f} ohm, I_C + I_k {drain_sum * 1e6:.2f} uA")
    print(f"x at {1.65 + STEP:.2f} V: {hand['x_step']:.4f} simulated, {by_hand:.4f} by hand")
    assert by_hand > 0 and hand["x_step"] > 0
    assert hand["x_step"] == pytest.approx(by_hand, rel=0.15)
