"""Loop model against the transistor loop's settling"""

import math

import pytest

from groundwork_agc.model import Loop, first_order, second_order

# figures of the transistor loop at tt, each from the run named beside it
VT = 0.1986                 # V, vt_v of vga_ac, signoff run signoff/agc.toml on e315bd5 (2026-12-24)
SLOPE = 0.506               # V/V at 125 mV a side, slope of pd_pole, same run
LEVEL = 0.230984 / 2        # V a side, level_up_mv of step after k = 9, same run
POLE = 8.114e6              # Hz, fp_mhz of pd_pole, same run
GM = 106.7e-6               # S, gm_us of the clamp bench, same run
C_I = 3.68e-12              # F, mim_array_i with both sections, the integrator guide
SETTLE = 0.539e-6           # s, settle_us of step at tt, same run


def loop():
    """The model at the loop's own tau_L, V_det being the detector's slope times the settled level."""
    return Loop(vt=VT, vref=SLOPE * LEVEL, gm=GM, c=C_I, alpha=1e-3, a=0.01)


def test_time_constant_by_hand():
    # tau_L = VT C_I / (gm_I V_det)
    by_hand = 0.1986 * 3.68e-12 / (106.7e-6 * 0.506 * 0.115492)
    print(f"tau_L {loop().tau * 1e9:.1f} ns, by hand {by_hand * 1e9:.1f} ns")
    assert loop().tau == pytest.approx(by_hand, rel=1e-6)
    assert 100e-9 < loop().tau < 200e-9


@pytest.mark.xfail(strict=True, reason="miss:settle_model_tt, the transistor loop slews after k = 9 and the "
                                       "model has no slew")
def test_in_loop_model_predicts_settle_us_within_a_factor_of_two():
    model = second_order.step_in_loop(loop(), 9, 2 * math.pi * POLE)[1][0]
    first = first_order.settling_closed(loop(), 9)
    print(f"k = 9: model in loop {model * 1e6:.3f} us, first order {first * 1e6:.3f} us, "
          f"step bench {SETTLE * 1e6:.3f} us")
    assert 0.5 < SETTLE / model < 2
