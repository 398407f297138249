"""Loop model against its closed forms, a hand calculation and the peer"""

import math
from dataclasses import replace

import numpy as np
import pytest

from conftest import need
from groundwork_agc.measure.settling import NotSettled
from groundwork_agc.measure.spice import SimError
from groundwork_agc.model import PAPER, first_order, peer, report, second_order

STEPS = [-0.9, -0.5, -0.1, 0.5, 1, 3, 9, 30, 100]
RATIOS = [20, 100]


# hand calculation
def test_settling_by_16_at_k_9_by_hand():
    # tau = VT C/(gm Vref) = 0.6 V x 2 pF/(1 mS x 0.24 V) = 5 ns, and (16) gives 5 ns x ln(109/10)
    tau = 0.6 * 2e-12 / (1e-3 * 0.24)
    hand = tau * math.log(109 / 10)
    print(f"tau = {tau * 1e9:.3f} ns, (16) at k = 9: {hand * 1e9:.3f} ns")
    assert tau == pytest.approx(5e-9, rel=1e-12)
    assert hand == pytest.approx(11.94e-9, abs=0.005e-9)
    assert PAPER.tau == pytest.approx(tau, rel=1e-12)
    assert first_order.settling_closed(PAPER, 9) == pytest.approx(hand, rel=1e-12)
    assert first_order.step(PAPER, 9)[1][0] == pytest.approx(hand, rel=1e-4)


# first order, envelope-modulated input
@pytest.mark.parametrize("ratio", [0.1, 1, 10])
def test_modulated_input_against_8_and_9(ratio):
    omega_e = ratio / PAPER.tau
    start = PAPER.settled + 0.1
    times = np.linspace(0, 20 * PAPER.tau + 4 * math.pi / omega_e, 2001)
    control = first_order.modulated(PAPER, omega_e, start, times)
    closed = first_order.modulated_closed(PAPER, omega_e, start, times)
    error = np.max(np.abs(control - closed) / np.abs(closed))
    print(f"omega_e tau = {ratio}: worst control error {error:.2e} against (8)")
    assert error < 1e-4

    steady = times > 15 * PAPER.tau
    envelope = first_order.output_envelope(PAPER, control[steady], times[steady], omega_e)
    closed = first_order.modulated_envelope_closed(PAPER, omega_e, times[steady])
    error = np.max(np.abs(envelope - closed) / closed)
    print(f"omega_e tau = {ratio}: worst envelope error {error:.2e} against (9)")
    assert error < 1e-4


def test_slow_modulation_is_held_and_fast_modulation_passes():
    # (9) with omega_e tau of 0.01 holds the envelope near Vref, and of 100 passes the modulation
    slow, fast = [first_order.modulated_envelope_closed(PAPER, ratio / PAPER.tau,
                                                        np.linspace(0, 2 * math.pi * PAPER.tau / ratio, 1001))
                  for ratio in (0.01, 100)]
    print(f"envelope swing: {np.ptp(slow) / PAPER.vref:.3f} Vref slow, {np.ptp(fast) / PAPER.vref:.3f} Vref fast")
    assert np.ptp(slow) < 0.1 * PAPER.vref
    assert np.ptp(fast) > 1.7 * PAPER.vref


# first order, input step
@pytest.mark.parametrize("k", STEPS)
def test_step_against_14_15_and_16(k):
    solution, (loose, strict) = first_order.step(PAPER, k)
    times = np.linspace(0, solution.t[-1], 501)
    control = solution.sol(times)[0]
    envelope = PAPER.a * (1 + k) * PAPER.alpha * np.exp(control / PAPER.vt)
    control_error = np.max(np.abs(control / first_order.step_control_closed(PAPER, k, times) - 1))
    envelope_error = np.max(np.abs(envelope / first_order.step_envelope_closed(PAPER, k, times) - 1))
    by_16 = first_order.settling_closed(PAPER, k)
    by_15 = first_order.settling_strict_closed(PAPER, k)
    print(f"k = {k}: settling {loose * 1e9:.4f} ns, (16) {by_16 * 1e9:.4f} ns, strict {strict * 1e9:.4f} ns, "
          f"from (15) {by_15 * 1e9:.4f} ns, worst errors {control_error:.1e} (14), {envelope_error:.1e} (15)")
    assert control_error < 1e-4
    assert envelope_error < 1e-4
    assert loose == pytest.approx(by_16, rel=1e-4)
    assert strict == pytest.approx(by_15, rel=1e-4)


def test_small_step_is_already_in_the_strict_band():
    assert first_order.settling_strict_closed(PAPER, 0.005) == 0.0
    assert first_order.step(PAPER, 0.005)[1][1] == 0.0


# second order, pole on the input envelope
@pytest.mark.parametrize("k", [-0.9, 9, 100])
def test_second_order_closed_form_end_values(k):
    omega_p = PAPER.omega_gm / 20
    late = 1e3 / omega_p
    final = PAPER.vt * math.log(PAPER.vref / (PAPER.alpha * PAPER.a * (1 + k)))
    assert second_order.control_closed(PAPER, k, omega_p, 0.0) == pytest.approx(PAPER.settled, rel=1e-12)
    assert second_order.control_closed(PAPER, k, omega_p, late) == pytest.approx(final, rel=1e-12)
    assert second_order.envelope_closed(PAPER, k, omega_p, 0.0) == pytest.approx((1 + k) * PAPER.vref, rel=1e-12)
    assert second_order.envelope_closed(PAPER, k, omega_p, late) == pytest.approx(PAPER.vref, rel=1e-12)
    assert second_order.detector_closed(PAPER, k, omega_p, 0.0) == pytest.approx(PAPER.vref, rel=1e-12)
    assert second_order.detector_closed(PAPER, k, omega_p, late) == pytest.approx(PAPER.vref, rel=1e-12)


def test_second_order_closed_form_where_the_poles_meet():
    times = np.linspace(0, 10 * PAPER.tau, 11)
    meeting = second_order.envelope_closed(PAPER, 9, 1 / PAPER.tau, times)
    for offset in (1 + 1e-4, 1 - 1e-4):
        near = second_order.envelope_closed(PAPER, 9, offset / PAPER.tau, times)
        assert np.allclose(near, meeting, rtol=1e-4)


def test_second_order_with_a_fast_pole_is_first_order():
    for k in (-0.9, 9):
        fast = second_order.settling_closed(PAPER, k, 1e4 * PAPER.omega_gm)
        assert fast == pytest.approx(first_order.settling_closed(PAPER, k), rel=1e-3)


@pytest.mark.parametrize("ratio", RATIOS)
@pytest.mark.parametrize("k", STEPS)
def test_second_order_brentq_against_integration(ratio, k):
    omega_p = PAPER.omega_gm / ratio
    solution, (loose, strict) = second_order.step_input_pole(PAPER, k, omega_p)
    closed = second_order.settling_closed(PAPER, k, omega_p)
    closed_strict = second_order.settling_closed(PAPER, k, omega_p, strict=True)
    times = np.linspace(0, solution.t[-1], 501)
    control = solution.sol(times)[0]
    error = np.max(np.abs(control / second_order.control_closed(PAPER, k, omega_p, times) - 1))
    print(f"1/{ratio}, k = {k}: brentq {closed * 1e9:.3f} ns, integrated {loose * 1e9:.3f} ns, "
          f"strict {closed_strict * 1e9:.3f} and {strict * 1e9:.3f} ns, worst control error {error:.1e}")
    assert loose == pytest.approx(closed, rel=1e-4)
    assert strict == pytest.approx(closed_strict, rel=1e-4)
    assert error < 1e-4


# second order, pole in the loop
def test_in_loop_form_with_a_fast_pole_is_first_order():
    for k in (-0.9, 9):
        loose, strict = second_order.step_in_loop(PAPER, k, 50 * PAPER.omega_gm)[1]
        print(f"k = {k}: {loose * 1e9:.3f} ns with the pole at 50 omega_gm")
        assert loose == pytest.approx(first_order.settling_closed(PAPER, k), rel=2e-2)


def test_in_loop_damping_of_the_transistor_loop():
    loop = PAPER.with_tau(160e-9)
    assert loop.tau == pytest.approx(160e-9, rel=1e-12)
    assert second_order.damping(loop, 1 / 60e-9) == pytest.approx(0.816, abs=1e-3)
    assert second_order.damping(loop, 1 / 240e-9) == pytest.approx(0.408, abs=1e-3)


def test_in_loop_settling_of_the_transistor_loop():
    loop = PAPER.with_tau(160e-9)
    loose, strict = second_order.step_in_loop(loop, 9, 1 / 60e-9)[1]
    print(f"tau_L 160 ns, tau_d 60 ns, k = 9: {loose * 1e6:.3f} us, strict {strict * 1e6:.3f} us")
    assert 0.38e-6 < loose < 1e-6
    assert loose < strict


# current limit and the fast in-loop form
def test_current_is_held_inside_each_limit():
    loop = replace(PAPER, source=20e-6, sink=50e-6)
    assert loop.current(0.01) == pytest.approx(10e-6)
    assert loop.current(0.03) == pytest.approx(20e-6)
    assert loop.current(-0.03) == pytest.approx(-30e-6)
    assert loop.current(-0.08) == pytest.approx(-50e-6)
    assert PAPER.current(10.0) == pytest.approx(10e-3)


@pytest.mark.parametrize("limits", [(math.inf, math.inf), (100e-6, 50e-6), (20e-6, 10e-6)])
@pytest.mark.parametrize("ratio", RATIOS)
def test_fast_in_loop_form_against_the_solver(limits, ratio):
    loop = replace(PAPER, source=limits[0], sink=limits[1])
    omega_p = PAPER.omega_gm / ratio
    for k in (-0.9, 1, 9, 100):
        fast = second_order.settle_in_loop(loop, k, omega_p)
        solved = second_order.step_in_loop(loop, k, omega_p)[1]
        print(f"limits {limits}, 1/{ratio}, k = {k}: fast {fast[0] * 1e9:.3f} ns, solver {solved[0] * 1e9:.3f} ns")
        assert fast == pytest.approx(solved, rel=2e-4)


def test_slew_after_a_step_up_by_hand():
    # Vctrl falls at sink/C until the output is inside 1% of k Vref, VT ln(10/1.09) away, where
    # gm times the error is still 21.6 uA
    loop = replace(PAPER, sink=20e-6)
    hand = 0.6 * math.log(10 / 1.09) * 2e-12 / 20e-6
    loose = second_order.settle_in_loop(loop, 9, 5 * PAPER.omega_gm)[0]
    print(f"k = 9 slewing at 20 uA into 2 pF: {loose * 1e6:.3f} us, by hand {hand * 1e6:.3f} us")
    assert loose == pytest.approx(hand, rel=0.01)


def test_each_limit_acts_on_its_own_direction():
    # a step up needs the sink and a step down the source; with a fast pole neither overshoots
    omega_p = 5 * PAPER.omega_gm
    free = {k: second_order.settle_in_loop(PAPER, k, omega_p)[0] for k in (9, -0.9)}
    for limit, slowed, kept in (("sink", 9, -0.9), ("source", -0.9, 9)):
        loop = replace(PAPER, **{limit: 20e-6})
        times = {k: second_order.settle_in_loop(loop, k, omega_p)[0] for k in (9, -0.9)}
        print(f"{limit} held to 20 uA: k = 9 {times[9] * 1e9:.1f} ns, k = -0.9 {times[-0.9] * 1e9:.1f} ns")
        assert times[slowed] > 2 * free[slowed]
        assert times[kept] == pytest.approx(free[kept], rel=1e-6)


def test_fast_in_loop_form_fails_before_it_settles():
    with pytest.raises(NotSettled, match="not well inside"):
        second_order.settle_in_loop(PAPER, 9, PAPER.omega_gm / 20, end=2 * PAPER.tau)


# peer
def test_peer_params_are_replaced_once():
    text = "title\n.param k=9 wp=2.5e7\n.param vt=0.6\n"
    assert peer.with_params(text, {"k": -0.5, "vt": 0.35}) == "title\n.param k=-0.5 wp=2.5e7\n.param vt=0.35\n"
    with pytest.raises(SimError, match="sets .param gm 0 times"):
        peer.with_params(text, {"gm": 1e-3})
    with pytest.raises(SimError, match="sets .param k 2 times"):
        peer.with_params(text + ".param k=1\n", {"k": 1})


def test_peer_refuses_an_unknown_form_or_a_missing_deck(tmp_path):
    with pytest.raises(SimError, match="unknown peer form"):
        peer.run(9, "third", 1.0, tmp_path)
    with pytest.raises(SimError, match="no peer deck"):
        peer.run(9, "first", 1.0, tmp_path, deck=tmp_path / "absent.sp")


@pytest.mark.parametrize("k", [-0.9, 9, 100])
def test_peer_first_order_against_16(tmp_path, k):
    need("ngspice")
    loose, strict = peer.run(k, "first", 1.0, tmp_path)
    model = first_order.settling_closed(PAPER, k)
    print(f"first order, k = {k}: peer {loose * 1e9:.3f} ns, (16) {model * 1e9:.3f} ns")
    assert loose == pytest.approx(model, rel=0.02)
    assert strict == pytest.approx(first_order.settling_strict_closed(PAPER, k), rel=0.02)


@pytest.mark.parametrize("k", [-0.9, 9, 100])
def test_peer_in_loop_against_the_model_at_one_twentieth(tmp_path, k):
    need("ngspice")
    omega_p = PAPER.omega_gm / 20
    loose, strict = peer.run(k, "loop", omega_p, tmp_path)
    model, model_strict = second_order.step_in_loop(PAPER, k, omega_p)[1]
    print(f"in loop 1/20, k = {k}: peer {loose * 1e9:.2f} ns, model {model * 1e9:.2f} ns, "
          f"strict {strict * 1e9:.2f} and {model_strict * 1e9:.2f} ns")
    assert loose == pytest.approx(model, rel=0.02)
    assert strict == pytest.approx(model_strict, rel=0.02)


# speed beside the peer
def test_speed_lines_set_the_model_beside_the_peer():
    peer_times = {("loop", 20, 9): 0.5, ("loop", 100, 9): 2.0}
    lines = report.speed_lines({20: 0.010, 100: 0.080}, peer_times, 2)
    print("\n".join(lines))
    assert "2 at a time" in lines[0]
    assert lines[1].endswith("the model takes 10.0 ms and one peer run 0.50 s, 50 times as long.")
    assert lines[2].endswith("the model takes 80.0 ms and one peer run 2.00 s, 25 times as long.")
    with pytest.raises(KeyError):
        report.speed_lines({20: 0.010, 100: 0.080}, {("loop", 20, 9): 0.5}, 2)
