"""First-order loop"""

import math

import numpy as np
from scipy.integrate import solve_ivp

from ..measure.settling import FRACTION
from .settling import METHOD, RTOL, integrate

ATOL = 1e-12


# envelope-modulated input (2)
def modulated(loop, omega_e, control, times):
    """Control voltage at TIMES from eq. (5), starting from CONTROL at t = 0."""
    def rhs(t, y):
        gain = loop.alpha * math.exp(y[0] / loop.vt)
        return [loop.omega_gm * (loop.vref - loop.a * (1 + loop.m * math.cos(omega_e * t)) * gain)]

    solution = solve_ivp(rhs, (0.0, times[-1]), [control], method=METHOD, rtol=RTOL, atol=ATOL, t_eval=times,
                         first_step=loop.tau / 1000, max_step=loop.tau)
    return solution.y[0]


def modulated_closed(loop, omega_e, control, times):
    """Eq. (8), with P set by CONTROL at t = 0."""
    rate = 1 / loop.tau
    phi = math.atan(omega_e / rate)
    swing = loop.omega_gm * loop.a * loop.alpha * loop.m / (loop.vt * math.hypot(omega_e, rate))
    mean = loop.a * loop.alpha / loop.vref
    p = math.exp(-control / loop.vt) - swing * math.cos(-phi) - mean
    times = np.asarray(times)
    return -loop.vt * np.log(swing * np.cos(omega_e * times - phi) + mean + p * np.exp(-rate * times))


def modulated_envelope_closed(loop, omega_e, times):
    """Steady-state output envelope, eq. (9)."""
    ratio = omega_e * loop.tau
    phi = math.atan(ratio)
    times = np.asarray(times)
    return loop.vref * (1 + loop.m * np.cos(omega_e * times)) / (1 + loop.m * np.cos(omega_e * times - phi) / math.hypot(ratio, 1))


def output_envelope(loop, control, times, omega_e):
    """Output envelope of (1) and (2) for a control voltage."""
    return loop.a * (1 + loop.m * np.cos(omega_e * np.asarray(times))) * loop.alpha * np.exp(np.asarray(control) / loop.vt)


# input step (13)
def step(loop, k, end=None):
    """Eq. (5) after the step (13) from the settled loop: dense solution and settling times (by (16), strict)."""
    amplitude = loop.a * (1 + k)

    def rhs(t, y):
        return [loop.omega_gm * (loop.vref - amplitude * loop.alpha * math.exp(y[0] / loop.vt))]

    def envelope(y):
        return amplitude * loop.alpha * math.exp(y[0] / loop.vt)

    end = end or loop.tau * (math.log(1000 * (1 + abs(k)) / (1 + k)) + 5)
    return integrate(rhs, [loop.settled], end, envelope, loop.vref, [abs(k) * loop.vref, loop.vref], ATOL, loop.tau)


def step_control_closed(loop, k, times):
    """Eq. (14)."""
    decay = k / (1 + k) * np.exp(-np.asarray(times) / loop.tau)
    return loop.vt * (math.log(loop.vref / (loop.a * (1 + k) * loop.alpha)) - np.log(1 - decay))


def step_envelope_closed(loop, k, times):
    """Output envelope after the step, eq. (15)."""
    return loop.vref / (1 - k / (1 + k) * np.exp(-np.asarray(times) / loop.tau))


def settling_closed(loop, k):
    """Eq. (16), the time to come within 1% of the step size kVref."""
    return loop.tau * math.log((k + 1 / FRACTION) / (k + 1))


def settling_strict_closed(loop, k):
    """Time to come within 1% of the final value Vref, from (15)."""
    # (15) is monotonic and starts at (1 + k) Vref
    if abs(k) <= FRACTION:
        return 0.0
    edge = FRACTION / (1 + FRACTION) if k > 0 else -FRACTION / (1 - FRACTION)
    return loop.tau * math.log(k / ((1 + k) * edge))
