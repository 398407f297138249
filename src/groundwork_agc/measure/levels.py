"""Settled output levels of the closed loop from the envelope waveform"""

import argparse
import math
import os
import sys
from pathlib import Path

from .. import plot
from . import table
from .envelope import EnvelopeError, period_envelope, periods

SCRIPT = "groundwork_agc.measure.levels"
DATA = "envelope.dat"
COLUMNS = ("outp", "outn", "idd")
SETTLED_PERIODS = 10        # the settled level is the mean envelope of a level's last ten periods


class LevelError(ValueError):
    """An envelope run whose schedule or waveform cannot be used."""


def read_schedule(text):
    """The carrier frequency and [(name, start, end, amplitude)] in time order, from the lines the deck echoes.

    The amplitude is the input's differential peak in volts.
    """
    carrier, levels = None, []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] not in ("carrier", "level"):
            continue
        shown = line.strip()[:60]
        try:
            if fields[0] == "carrier" and len(fields) == 2:
                carrier = float(fields[1])
                continue
            if fields[0] == "level" and len(fields) == 5:
                start, end, amplitude = (float(field) for field in fields[2:])
            else:
                raise ValueError
        except ValueError:
            raise LevelError(f"schedule line {number} is garbled: {shown!r}") from None
        if any(name == fields[1] for name, *_ in levels):
            raise LevelError(f"schedule line {number} repeats the level {fields[1]}: {shown!r}")
        levels.append((fields[1], start, end, amplitude))
    if carrier is None or not math.isfinite(carrier) or carrier <= 0:
        raise LevelError("the run log gives no carrier frequency")
    if len(levels) < 2:
        raise LevelError(f"the run log gives {len(levels)} level(s), at least 2 are needed for a spread")
    for (name, start, end, amplitude), following in zip(levels, levels[1:] + [None]):
        if not (end > start >= 0 and amplitude > 0):
            raise LevelError(f"level {name} has no length or no carrier")
        if following is not None and following[1] != end:
            raise LevelError(f"level {following[0]} does not start where level {name} ends")
    return carrier, levels


def read_run(path):
    """Time and the columns that the deck writes with wrdata."""
    return table.read_transient(path, COLUMNS, LevelError)


def settled(envelope, name):
    """Mean envelope of the last periods of a level, and its residue: the change in dB between the
    mean of its last five periods and the mean of the five before, which is positive while it rises."""
    if len(envelope) < SETTLED_PERIODS:
        raise LevelError(f"level {name} holds {len(envelope)} periods, at least {SETTLED_PERIODS} are needed")
    half = SETTLED_PERIODS // 2
    late, early = envelope[-half:].mean(), envelope[-SETTLED_PERIODS:-half].mean()
    if early <= 0 or late <= 0:
        raise LevelError(f"level {name} has no output")
    return float(envelope[-SETTLED_PERIODS:].mean()), 20 * math.log10(late / early)


def spread_db(levels):
    """Highest less lowest of the settled levels, in dB."""
    if len(levels) < 2 or min(levels) <= 0:
        raise LevelError("a spread needs two or more positive levels")
    return 20 * math.log10(max(levels) / min(levels))


def measure(folder):
    """{figure: value} and the settled levels of the run in FOLDER."""
    folder = Path(folder)
    carrier, schedule = read_schedule(table.find_log(folder, LevelError).read_text())
    period = 1 / carrier
    time, wave = read_run(folder / DATA)
    if time[-1] < schedule[-1][2] - 1e-12:
        raise LevelError(f"the waveform {DATA} ends before level {schedule[-1][0]}")

    found, residues = {}, {}
    for name, start, end, amplitude in schedule:
        periods(start, end, period)
        _, envelope = period_envelope(time, wave["outp"] - wave["outn"], period, start, end)
        level, residues[name] = settled(envelope, name)
        window = (time >= end - SETTLED_PERIODS * period) & (time < end)
        found[name] = (amplitude, level, float(-wave["idd"][window].mean()))

    values = {}
    for name, (amplitude, level, current) in found.items():
        values[f"level_{name}_mv"] = level * 1e3
        values[f"idd_{name}_ma"] = current * 1e3
        values[f"residue_{name}_db"] = residues[name]
    settled_levels = [level for _, level, _ in found.values()]
    values["level_least_mv"] = min(settled_levels) * 1e3
    values["level_greatest_mv"] = max(settled_levels) * 1e3
    values["spread_db"] = spread_db(settled_levels)
    values["idd_ma"] = max(current for *_, current in found.values()) * 1e3
    values["residue_db"] = max(abs(residue) for residue in residues.values())
    return values, [(name, amplitude, level) for name, (amplitude, level, _) in found.items()]


def write_plot(runs, path):
    """Settled output against input level, one line for each run folder in RUNS ({label: folder})."""
    series, colours = [], ("#1f77b4", "#ff7f0e", "#2ca02c", "#d62728", "#9467bd", "#000000")
    every = []
    for (label, folder), colour in zip(runs.items(), colours):
        _, levels = measure(folder)
        inputs = [amplitude * 1e3 for _, amplitude, _ in levels]
        outputs = [level * 1e3 for *_, level in levels]
        every += outputs
        series.append((label, inputs, outputs, colour, "", 1.5))
    if not series:
        raise LevelError("no run to plot")
    top = max(every)
    low = 10 * math.floor(min(min(every), 200) / 10)
    high = 10 * math.ceil(max(top, 315) / 10)
    series.append(("limits", [0, 200], [200, 200], "#888888", "4,3", 1))
    series.append(("", [0, 200], [315, 315], "#888888", "4,3", 1))
    comment = f"Generated by {SCRIPT} --plot from " + ", ".join(str(folder) for folder in runs.values())
    plot.line_chart(path, comment, series, (0, 200), 25, (low, high), 10, "input, differential peak (mV)",
                    "settled output, differential peak (mV)")


def sample_spreads(runs):
    """{sample: spread_db} of every mismatch sample's run folder (tt_sample_N) under RUNS."""
    found = {}
    for folder in sorted(Path(runs).glob("tt_sample_*")):
        found[int(folder.name.rsplit("_", 1)[1])] = measure(folder)[0]["spread_db"]
    if not found:
        raise LevelError(f"no mismatch sample under {runs}")
    return found


def write_histogram(runs, path, width=0.05):
    """The spread of the mismatch samples under RUNS as a histogram in bins of WIDTH dB."""
    spreads = sample_spreads(runs)
    low = width * math.floor(min(spreads.values()) / width)
    count = int(math.ceil((max(spreads.values()) - low) / width + 1e-9)) or 1
    heights = [0] * count
    for value in spreads.values():
        heights[min(int((value - low) / width), count - 1)] += 1
    xs, ys = [], []
    for index, height in enumerate(heights):
        xs += [low + index * width, low + (index + 1) * width]
        ys += [height, height]
    xs, ys = [low] + xs + [xs[-1]], [0] + ys + [0]
    comment = f"Generated by {SCRIPT} --histogram from the {len(spreads)} samples under {runs}"
    top = max(heights) + 1
    plot.line_chart(path, comment, [("samples", xs, ys, "#1f77b4", "", 1.5)],
                    (low, max(low + count * width, 2.0)), 0.25, (0, top), 1,
                    "spread of the settled levels (dB)", "samples", x_format="{:.2f}")
    return spreads


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--plot", help="write the settled level against input level of the runs under --runs")
    parser.add_argument("--runs", help="folder that holds one envelope run per corner (tt, ss, ff, sf, fs) "
                                       "and per mismatch sample (tt_sample_N)")
    parser.add_argument("--histogram", help="write the spread of the mismatch samples under --runs")
    args = parser.parse_args(argv)
    if args.histogram:
        if not args.runs:
            parser.error("--histogram needs --runs")
        try:
            spreads = write_histogram(args.runs, args.histogram)
        except (LevelError, EnvelopeError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        worst = max(spreads, key=spreads.get)
        print(f"{len(spreads)} samples, worst sample {worst} at {spreads[worst]:.3f} dB")
        return 0
    if args.plot:
        if not args.runs:
            parser.error("--plot needs --runs")
        runs = {corner: Path(args.runs) / corner for corner in ("tt", "ss", "ff", "sf", "fs")}
        missing = [corner for corner, folder in runs.items() if not folder.is_dir()]
        if missing:
            print(f"error: no run for {', '.join(missing)} under {args.runs}", file=sys.stderr)
            return 1
        try:
            write_plot(runs, args.plot)
        except (LevelError, EnvelopeError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        return 0
    if not args.folder:
        print("error: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        values, levels = measure(args.folder)
    except (LevelError, EnvelopeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    # the row output_level judges every settled level
    for name, _, level in levels:
        print(f"level_mv = {level * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
