"""Output envelope per carrier period"""

import numpy as np

MIN_SAMPLES = 20            # samples a carrier period must hold
WHOLE = 1e-6                # a window may miss a whole number of periods by this fraction of one


class EnvelopeError(ValueError):
    """A waveform or window from which no envelope can be taken."""


def periods(start, end, period):
    """The number of whole carrier periods from START to END; anything else is an error."""
    if not period > 0:
        raise EnvelopeError(f"the carrier period must be positive, not {period!r}")
    count = (end - start) / period
    if not np.isfinite(count) or count < 1:
        raise EnvelopeError(f"the window {start:.6g} to {end:.6g} s holds no whole carrier period")
    if abs(count - round(count)) > WHOLE:
        raise EnvelopeError(f"the window {start:.6g} to {end:.6g} s holds {count:.4f} carrier periods, "
                            "not a whole number")
    return int(round(count))


def period_envelope(time, value, period, start, end):
    """Half the peak-to-peak of VALUE in each carrier period from START to END.

    A DC part of VALUE cancels, where the largest magnitude in a half period would read the
    amplitude plus the DC. Returns the middle of each period and its envelope.
    """
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise EnvelopeError("time and value must be two equal 1-d arrays of at least 2 samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise EnvelopeError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise EnvelopeError("the waveform's time does not rise")
    count = periods(start, end, period)
    if start < time[0] - 1e-15 or end > time[-1] + 1e-15:
        raise EnvelopeError(f"the window {start:.6g} to {end:.6g} s is cut short by the record, "
                            f"which runs {time[0]:.6g} to {time[-1]:.6g} s")

    # each period's samples, its two ends interpolated so that a coarse grid still closes the period
    edges = start + period * np.arange(count + 1)
    middles, envelope = [], []
    for low, high in zip(edges, edges[1:]):
        inside = (time > low) & (time < high)
        if inside.sum() < MIN_SAMPLES:
            raise EnvelopeError(f"the period at {low:.6g} s holds {int(inside.sum())} samples, "
                                f"at least {MIN_SAMPLES} are needed")
        ends = np.interp([low, high], time, value)
        samples = np.concatenate((ends[:1], value[inside], ends[1:]))
        middles.append((low + high) / 2)
        envelope.append((extreme(samples, 1) - extreme(samples, -1)) / 2)
    return np.array(middles), np.array(envelope)


def extreme(samples, sense):
    """The largest (SENSE 1) or least (SENSE -1) of evenly spaced SAMPLES, refined by a parabola
    through the extreme sample and its two neighbours, because the carrier's peak falls between
    samples."""
    values = sense * samples
    index = int(np.argmax(values))
    if 0 < index < len(values) - 1:
        before, peak, after = values[index - 1:index + 2]
        curve = before - 2 * peak + after
        if curve < 0:
            return sense * (peak - (after - before) ** 2 / (8 * curve))
    return sense * values[index]
