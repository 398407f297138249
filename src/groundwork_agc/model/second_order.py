"""Second-order loop"""

import math

import numpy as np
from scipy.optimize import brentq

from ..measure.settling import FRACTION, NotSettled
from .settling import integrate

ATOL = 1e-12


# detector pole on the input envelope (11)
def _denominator(loop, k, omega_p, times):
    """w/w0 after the step, with w = exp(-Vctrl/VT)."""
    rate = 1 / loop.tau
    r = omega_p * loop.tau
    times = np.asarray(times, dtype=float)
    # the two exponentials merge when the detector pole meets 1/tau
    if math.isclose(r, 1.0, rel_tol=1e-6):
        return (1 + k) - k * (1 + rate * times) * np.exp(-rate * times)
    return (1 + k) - k / (1 - r) * np.exp(-omega_p * times) + k * r / (1 - r) * np.exp(-rate * times)


def control_closed(loop, k, omega_p, times):
    """Control voltage after the step (13), derived from (11) with w = exp(-Vctrl/VT)."""
    return loop.settled - loop.vt * np.log(_denominator(loop, k, omega_p, times))


def envelope_closed(loop, k, omega_p, times):
    """VGA output envelope after the step."""
    return loop.vref * (1 + k) / _denominator(loop, k, omega_p, times)


def detector_closed(loop, k, omega_p, times):
    """Input of the gm-C filter, the VGA gain times the filtered input envelope."""
    filtered = (1 + k) - k * np.exp(-omega_p * np.asarray(times, dtype=float))
    return loop.vref * filtered / _denominator(loop, k, omega_p, times)


def settling_closed(loop, k, omega_p, strict=False):
    """Settling time of the closed form, by brentq on its monotonic envelope."""
    band = FRACTION * loop.vref * (1 if strict else abs(k))
    if abs(k) * loop.vref <= band:
        return 0.0

    def distance(t):
        return abs(envelope_closed(loop, k, omega_p, t) - loop.vref) - band

    scale = loop.tau + 1 / omega_p
    end = scale
    while distance(end) > 0:
        end *= 2
        if end > 1e6 * scale:
            raise NotSettled(f"no settling within {end:.3g} s at k = {k}")
    return brentq(distance, 0.0, end, xtol=1e-12 * scale, rtol=1e-14)


def step_input_pole(loop, k, omega_p, end=None):
    """The same system integrated numerically, the pole as a state on the input envelope."""
    amplitude = loop.a * (1 + k)

    def rhs(t, y):
        gain = loop.alpha * math.exp(y[0] / loop.vt)
        return [loop.omega_gm * (loop.vref - gain * y[1]), omega_p * (amplitude - y[1])]

    def envelope(y):
        return amplitude * loop.alpha * math.exp(y[0] / loop.vt)

    end = end or 30 * (loop.tau + 1 / omega_p) + 5 * loop.tau * math.log(1 + abs(k) / (1 + k))
    return integrate(rhs, [loop.settled, loop.a], end, envelope, loop.vref,
                     [abs(k) * loop.vref, loop.vref], [ATOL, ATOL * loop.a], min(loop.tau, 1 / omega_p))


# detector pole on the VGA output, inside the loop
def in_loop_end(loop, k, omega_p):
    """Length of an in-loop solution: 40 of each time constant, and twice the slew at the limit the step needs."""
    move = loop.vt * math.log(1 + k) * loop.c
    limit = loop.sink if k > 0 else loop.source
    return 40 / omega_p + 40 * loop.tau + 2 * abs(move) / limit


def step_in_loop(loop, k, omega_p, end=None):
    """Numerical loop with the pole between detector and gm-C filter: dense solution and settling times.

    The transconductor's current is held inside the loop's source and sink limits.
    """
    amplitude = loop.a * (1 + k)

    def rhs(t, y):
        output = amplitude * loop.alpha * math.exp(y[0] / loop.vt)
        return [loop.current(loop.vref - y[1]) / loop.c, omega_p * (output - y[1])]

    def envelope(y):
        return amplitude * loop.alpha * math.exp(y[0] / loop.vt)

    end = end or in_loop_end(loop, k, omega_p)
    return integrate(rhs, [loop.settled, loop.vref], end, envelope, loop.vref,
                     [abs(k) * loop.vref, loop.vref], [ATOL, ATOL], min(loop.tau, 1 / omega_p))


def settle_in_loop(loop, k, omega_p, end=None, steps=20):
    """Settling times (by (16), strict) of the in-loop form, by fixed-step RK4 in plain floats.

    The step is the shorter of tau and 1/omega_p over STEPS, and each crossing of a band edge is
    placed by linear interpolation between steps. This is the system of step_in_loop, written out
    inline because a sweep calls it hundreds of times and solve_ivp's overhead per step dominates.
    """
    amplitude = loop.a * (1 + k) * loop.alpha
    step = min(loop.tau, 1 / omega_p) / steps
    end = end or in_loop_end(loop, k, omega_p)
    count = int(math.ceil(end / step))
    vt, vref, gm, exp = loop.vt, loop.vref, loop.gm, math.exp
    rate, high, low = step / loop.c, loop.source, -loop.sink
    pole = step * omega_p

    loose_band, strict_band = FRACTION * abs(k) * vref, FRACTION * vref
    loose_time = strict_time = 0.0
    control, detected = loop.settled, vref
    left = abs(amplitude * exp(control / vt) - vref)
    loose_before, strict_before = left - loose_band, left - strict_band
    for index in range(count):
        # increments over one step, the current held inside its limits at each stage
        c1 = rate * min(max(gm * (vref - detected), low), high)
        d1 = pole * (amplitude * exp(control / vt) - detected)
        c2 = rate * min(max(gm * (vref - detected - d1 / 2), low), high)
        d2 = pole * (amplitude * exp((control + c1 / 2) / vt) - detected - d1 / 2)
        c3 = rate * min(max(gm * (vref - detected - d2 / 2), low), high)
        d3 = pole * (amplitude * exp((control + c2 / 2) / vt) - detected - d2 / 2)
        c4 = rate * min(max(gm * (vref - detected - d3), low), high)
        d4 = pole * (amplitude * exp((control + c3) / vt) - detected - d3)
        control += (c1 + 2 * c2 + 2 * c3 + c4) / 6
        detected += (d1 + 2 * d2 + 2 * d3 + d4) / 6

        # last crossing of each band edge
        left = abs(amplitude * exp(control / vt) - vref)
        after = left - loose_band
        if (loose_before > 0) != (after > 0):
            loose_time = step * (index + loose_before / (loose_before - after))
        loose_before = after
        after = left - strict_band
        if (strict_before > 0) != (after > 0):
            strict_time = step * (index + strict_before / (strict_before - after))
        strict_before = after

    if not math.isfinite(left) or left > min(loose_band, strict_band) / 10:
        raise NotSettled(f"the envelope is {left:.3g} from its final value at {end:.3g} s, "
                         f"not well inside the band of {FRACTION * min(abs(k), 1) * vref:.3g}")
    return loose_time, strict_time


def damping(loop, omega_p):
    """Small-signal damping of the in-loop form, 0.5 sqrt(tau_L/tau_d)."""
    return 0.5 * math.sqrt(loop.tau * omega_p)
