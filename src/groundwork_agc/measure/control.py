"""Control-voltage sweeps of the VGA benches"""

import numpy as np

CONTROL_RANGE = (1.2, 2.1)   # V
MAX_STEP = 0.01              # V
END_TOLERANCE = 1e-6         # V
STEP_TOLERANCE = 1e-9        # V


def check_sweep(vctrl, error):
    """Raise ERROR unless VCTRL rises over the whole control range in steps of MAX_STEP or finer."""
    vctrl = np.asarray(vctrl, dtype=float)
    if len(vctrl) < 2:
        raise error(f"the sweep holds {len(vctrl)} point(s)")
    steps = np.diff(vctrl)
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0))
        raise error(f"the control voltage does not rise after {vctrl[bad]:.6g} V")
    if vctrl[0] > CONTROL_RANGE[0] + END_TOLERANCE or vctrl[-1] < CONTROL_RANGE[1] - END_TOLERANCE:
        raise error(f"the sweep covers {vctrl[0]:.6g} to {vctrl[-1]:.6g} V, "
                    f"not the control range of {CONTROL_RANGE[0]:g} to {CONTROL_RANGE[1]:g} V")
    widest = int(np.argmax(steps))
    if steps[widest] > MAX_STEP + STEP_TOLERANCE:
        raise error(f"the sweep steps {steps[widest] * 1e3:.2f} mV after {vctrl[widest]:.6g} V, "
                    f"more than {MAX_STEP * 1e3:g} mV")
