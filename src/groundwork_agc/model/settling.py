"""Settling from a numerical solution"""

import numpy as np
from scipy.integrate import solve_ivp

from ..measure.settling import FRACTION, NotSettled

# The loop equations are not stiff at these parameters, and DOP853 at rtol 1e-9 is about
# thirty times faster than Radau for the same settling times.
METHOD = "DOP853"
RTOL = 1e-9


def integrate(rhs, state, end, envelope, final, sizes, atol, scale):
    """Solve RHS from STATE at t = 0 to END, and find the last time ENVELOPE(state) enters final +/- 1% of each size.

    SCALE is the shortest time constant of the loop. Returns the dense solution and one settling time per size.
    """
    events = []
    for size in sizes:
        for sign in (1, -1):
            events.append(lambda t, y, edge=final + sign * FRACTION * size: envelope(y) - edge)
    # Start with a short step, because a first guess of many tau overflows the exponential.
    # Steps are held to SCALE. Longer ones can carry a ringing envelope out of its band and back
    # between two steps unseen, and leave the dense output about 1e-6 off in the slow tail.
    solution = solve_ivp(rhs, (0.0, end), state, method=METHOD, rtol=RTOL, atol=atol, events=events,
                         dense_output=True, first_step=scale / 1000, max_step=scale)
    if not solution.success:
        raise RuntimeError(f"the loop equation was not solved: {solution.message}")

    times = []
    left = abs(envelope(solution.y[:, -1]) - final)
    for index, size in enumerate(sizes):
        if left > FRACTION * size / 10:
            raise NotSettled(f"the envelope is {left:.3g} from its final value at {end:.3g} s, "
                             f"not well inside the band of {FRACTION * size:.3g}")
        crossings = np.concatenate(solution.t_events[2 * index:2 * index + 2])
        times.append(float(crossings.max()) if len(crossings) else 0.0)
    return solution, times
