"""Settling time of an envelope waveform"""

import math
from pathlib import Path

import numpy as np

from .table import read_rows

FRACTION = 0.01


class WaveformError(ValueError):
    """A waveform file that cannot be read as time and value."""


class NotSettled(ValueError):
    """An envelope that does not come into its band and stay there."""


def read_waveform(path, column=1):
    """Time and one value column of a table such as ngspice `wrdata` writes, with or without a header line."""
    path = Path(path)
    rows = []
    for number, values in read_rows(path, WaveformError, "waveform"):
        if len(values) <= column:
            raise WaveformError(f"{path.name} line {number} has {len(values)} columns, column {column} was asked for")
        rows.append((values[0], values[column]))
    if len(rows) < 2:
        raise WaveformError(f"{path.name} holds {len(rows)} sample(s), at least 2 are needed")
    data = np.array(rows)
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0))
        raise WaveformError(f"{path.name} time does not rise after {data[bad, 0]:.6g} s")
    return data[:, 0], data[:, 1]


def settling_time(time, value, start, final, size, fraction=FRACTION, hold=0.0):
    """Time from START until VALUE last enters final +/- fraction * size and stays to the end of the record.

    Raises NotSettled when the record ends outside the band, or when it stays in the band for less than HOLD.
    """
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or len(time) < 2:
        raise WaveformError("time and value must be two equal 1-d arrays of at least 2 samples")
    if size <= 0 or fraction <= 0:
        raise ValueError(f"the band must be wider than zero (size {size}, fraction {fraction})")
    if start < time[0] or start >= time[-1]:
        raise WaveformError(f"the start {start:.6g} s lies outside the record ({time[0]:.6g} to {time[-1]:.6g} s)")
    band = fraction * size

    # samples from the start on, the start itself interpolated
    after = time > start
    time, value = np.concatenate(([start], time[after])), np.concatenate(([np.interp(start, time, value)], value[after]))

    outside = np.abs(value - final) > band
    if outside[-1]:
        raise NotSettled(f"the record ends {abs(value[-1] - final):.4g} from the final value, outside the band of {band:.4g}")
    if not outside.any():
        entry = start
    else:
        last = int(np.nonzero(outside)[0][-1])
        edge = final + math.copysign(band, value[last] - final)
        entry = time[last] + (edge - value[last]) * (time[last + 1] - time[last]) / (value[last + 1] - value[last])
    if time[-1] - entry < hold:
        raise NotSettled(f"the envelope stays in the band for {time[-1] - entry:.4g} s at the end, under the {hold:.4g} s asked for")
    return entry - start

