"""Stage gain and x against hand figures"""

import math
from pathlib import Path

import pytest

from conftest import need
from groundwork_agc import blocks
from groundwork_agc.measure.spice import run

ROOT = Path(__file__).resolve().parents[1]
STEP = 0.05          # V of Vctrl above vcm
OUT_RATIO = 4        # control generator's PMOS copies into the lines
LOAD_F = 0.5e-12     # on each output, from the specification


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


@pytest.fixture(scope="module")
def pole(tmp_path_factory):
    need("ngspice")
    folder = tmp_path_factory.mktemp("vga_pole")
    paths = [block.build(folder) for block in blocks.blocks().values()]
    print("running the output stage and the VGA at tt", flush=True)
    values = run(ROOT / "tests" / "cases" / "vga_bw_hand.sp", paths, folder / "run", corner="tt",
                 expect=["load_ohm", "loaded_hz", "bare_hz", "whole_hz"])
    return {name: found[0] for name, found in values.items()}


def test_output_pole_follows_the_load_and_its_capacitance(pole):
    # the bare stage's pole gives its own node capacitance; the 0.5 pF adds to it
    r_load = pole["load_ohm"]
    c_node = 1 / (2 * math.pi * r_load * pole["bare_hz"])
    by_hand = 1 / (2 * math.pi * r_load * (LOAD_F + c_node))
    print(f"R_L {r_load:.0f} ohm, node {c_node * 1e15:.1f} fF, pole {pole['loaded_hz'] / 1e6:.1f} MHz simulated, "
          f"{by_hand / 1e6:.1f} MHz by hand, VGA {pole['whole_hz'] / 1e6:.1f} MHz")
    assert 1000 < r_load < 1500
    assert 10e-15 < c_node < 250e-15
    # the source capacitance bypasses part of R_S near the pole and lifts it by about a tenth
    assert pole["loaded_hz"] == pytest.approx(by_hand, rel=0.2)


def test_vga_bandwidth_sits_under_the_output_pole(pole):
    # the three stages add poles of their own above the output pole, so the VGA is slower
    r_load = pole["load_ohm"]
    c_node = 1 / (2 * math.pi * r_load * pole["bare_hz"])
    by_hand = 1 / (2 * math.pi * r_load * (LOAD_F + c_node))
    assert by_hand / 2 < pole["whole_hz"] < by_hand
