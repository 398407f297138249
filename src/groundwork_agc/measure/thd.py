"""Harmonic distortion of the settled output from the thd waveform"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import table
from .envelope import EnvelopeError, period_envelope, periods

DATA = "thd.dat"
COLUMNS = ("outp", "outn")
HARMONICS = 9               # the second to the ninth harmonic count
SAMPLES = 256               # per carrier period, after resampling
SETTLED = 0.005             # the window's first and last periods' envelopes may differ by this fraction


class ThdError(ValueError):
    """A thd run whose schedule or waveform cannot be used, or an output that has not settled."""


def read_schedule(text):
    """Carrier frequency and the analysis window (start, end) from the lines the deck echoes."""
    carrier, window = None, None
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] not in ("carrier", "window"):
            continue
        try:
            if fields[0] == "carrier" and len(fields) == 2:
                carrier = float(fields[1])
            elif fields[0] == "window" and len(fields) == 3:
                window = (float(fields[1]), float(fields[2]))
            else:
                raise ValueError
        except ValueError:
            raise ThdError(f"schedule line {number} is garbled: {line.strip()[:60]!r}") from None
    if carrier is None or not math.isfinite(carrier) or carrier <= 0:
        raise ThdError("the run log gives no carrier frequency")
    if window is None or not window[1] > window[0] >= 0:
        raise ThdError("the run log gives no analysis window")
    return carrier, window


def harmonics(time, value, period, start, end):
    """Amplitudes of the fundamental and harmonics 2 to HARMONICS over whole periods from START to END."""
    count = periods(start, end, period)
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if start < time[0] - 1e-15 or end > time[-1] + 1e-15:
        raise ThdError(f"the window {start:.6g} to {end:.6g} s is cut short by the record")
    if np.count_nonzero((time >= start) & (time <= end)) < 20 * count:
        raise ThdError("the record holds too few samples in the window for the harmonics")
    grid = start + (end - start) * np.arange(count * SAMPLES) / (count * SAMPLES)
    spectrum = np.fft.rfft(np.interp(grid, time, value)) * 2 / len(grid)
    return np.abs(spectrum[count * np.arange(1, HARMONICS + 1)])


def thd_db(amplitudes):
    """Harmonics over the fundamental, in dB."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    if len(amplitudes) < 2 or not amplitudes[0] > 0:
        raise ThdError("no fundamental to refer the harmonics to")
    return 20 * math.log10(math.sqrt(float(np.sum(amplitudes[1:] ** 2))) / amplitudes[0])


def measure(folder):
    folder = Path(folder)
    carrier, (start, end) = read_schedule(table.find_log(folder, ThdError).read_text())
    period = 1 / carrier
    time, wave = table.read_transient(folder / DATA, COLUMNS, ThdError)
    output = wave["outp"] - wave["outn"]

    # the window must hold a settled output
    envelope = period_envelope(time, output, period, start, end)[1]
    if abs(envelope[-1] / envelope[0] - 1) > SETTLED:
        raise ThdError(f"the output has not settled: its envelope moves by "
                       f"{(envelope[-1] / envelope[0] - 1):+.2%} over the window")
    amplitudes = harmonics(time, output, period, start, end)
    found = {"thd_db": thd_db(amplitudes), "fundamental_mv": amplitudes[0] * 1e3}
    for order in (2, 3):
        found[f"h{order}_db"] = 20 * math.log10(max(amplitudes[order - 1], 1e-30) / amplitudes[0])
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.folder:
        print("error: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        found = measure(args.folder)
    except (ThdError, EnvelopeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
