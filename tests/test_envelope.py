"""Output envelope per carrier period"""

import numpy as np
import pytest

from groundwork_agc.measure.envelope import EnvelopeError, period_envelope

PERIOD = 50e-9
STEP = 0.5e-9


def carrier(amplitude, dc=0.0, periods=20):
    """Time and a sine of AMPLITUDE (a function of time or a number) plus DC on a 0.5 ns grid."""
    time = np.arange(0, periods * PERIOD + STEP / 2, STEP)
    level = amplitude(time) if callable(amplitude) else np.full_like(time, amplitude)
    return time, level * np.sin(2 * np.pi * time / PERIOD + 0.3) + dc


# DC on the output
@pytest.mark.parametrize("dc", [0.05, -0.05])
def test_dc_leaves_the_envelope_alone(dc):
    time, clean = carrier(0.1)
    _, shifted = carrier(0.1, dc)
    plain = period_envelope(time, clean, PERIOD, 0, 20 * PERIOD)[1]
    offset = period_envelope(time, shifted, PERIOD, 0, 20 * PERIOD)[1]
    print(f"dc {dc * 1e3:+.0f} mV: {offset.mean() * 1e3:.4f} mV against {plain.mean() * 1e3:.4f} mV")
    assert offset == pytest.approx(plain, rel=1e-3)
    assert plain == pytest.approx(0.1, rel=1e-3)


def test_half_period_peak_would_read_the_dc():
    # the reading that finding 23 replaces: the largest magnitude in a period reads A + d
    time, shifted = carrier(0.1, 0.02)
    chosen = time < PERIOD
    largest = np.abs(shifted[chosen]).max()
    period = period_envelope(time, shifted, PERIOD, 0, PERIOD)[1][0]
    print(f"largest magnitude {largest * 1e3:.2f} mV, half peak-to-peak {period * 1e3:.2f} mV")
    assert largest == pytest.approx(0.12, rel=1e-3)
    assert period == pytest.approx(0.1, rel=1e-3)


@pytest.mark.parametrize("sense", [1, -1])
def test_ramp_reads_rising_and_falling(sense):
    def ramp(time):
        return 0.1 + sense * 0.05 * time / (20 * PERIOD)
    time, value = carrier(ramp)
    middles, envelope = period_envelope(time, value, PERIOD, 0, 20 * PERIOD)
    print(f"sense {sense:+d}: first {envelope[0] * 1e3:.2f} mV, last {envelope[-1] * 1e3:.2f} mV")
    assert np.all(sense * np.diff(envelope) > 0)
    assert envelope == pytest.approx(ramp(middles), rel=0.01)


def test_middles_are_the_periods_centres():
    time, value = carrier(0.1)
    middles, _ = period_envelope(time, value, PERIOD, 2 * PERIOD, 5 * PERIOD)
    assert middles == pytest.approx([2.5 * PERIOD, 3.5 * PERIOD, 4.5 * PERIOD])


# windows that cannot be read
def test_period_cut_short_by_the_record_fails():
    time, value = carrier(0.1, periods=10)
    with pytest.raises(EnvelopeError, match="cut short"):
        period_envelope(time[:-3], value[:-3], PERIOD, 0, 10 * PERIOD)


def test_window_of_no_whole_number_of_periods_fails():
    time, value = carrier(0.1)
    with pytest.raises(EnvelopeError, match="not a whole number"):
        period_envelope(time, value, PERIOD, 0, 10.5 * PERIOD)
    with pytest.raises(EnvelopeError, match="no whole carrier period"):
        period_envelope(time, value, PERIOD, 0, 0.5 * PERIOD)


def test_coarse_grid_fails():
    time, value = carrier(0.1)
    with pytest.raises(EnvelopeError, match="at least 20"):
        period_envelope(time[::6], value[::6], PERIOD, 0, 10 * PERIOD)


@pytest.mark.parametrize("damage", ["nan", "backwards", "short", "shape"])
def test_garbled_waveform_fails(damage):
    time, value = carrier(0.1)
    if damage == "nan":
        value[40] = np.nan
    elif damage == "backwards":
        time[40] = time[39]
    elif damage == "short":
        time, value = time[:1], value[:1]
    else:
        value = value[:-1]
    with pytest.raises(EnvelopeError):
        period_envelope(time, value, PERIOD, 0, 10 * PERIOD)


def test_zero_period_fails():
    time, value = carrier(0.1)
    with pytest.raises(EnvelopeError, match="positive"):
        period_envelope(time, value, 0, 0, 10 * PERIOD)
