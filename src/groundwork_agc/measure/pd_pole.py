"""Peak detector figures from the pd_pole waveform"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from .. import plot
from . import table

SCRIPT = "groundwork_agc.measure.pd_pole"
DATA = "pd_pole.dat"
COLUMNS = ("hp", "hn", "zp", "zn", "ref", "idd")
ROLES = ("zero", "low", "target", "above", "below", "high")
WINDOW_PERIODS = 4          # each level is measured over its last four carrier periods
SETTLED_MV = 0.05           # the last two periods may differ from the two before by this much
FIT_FLOOR = 0.01            # the decay is fitted while it exceeds 1 % of its first point
MIN_FIT_POINTS = 2
MIN_STEP_MV = 0.5           # a smaller change of the envelope is taken as flat


class WaveError(ValueError):
    """A pd_pole waveform or schedule that cannot be used."""


def read_schedule(text):
    """The carrier frequency and {role: (start, end, amplitude)} from the lines the deck echoes."""
    carrier, levels = None, {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] not in ("carrier", "level"):
            continue
        shown = line.strip()[:60]
        try:
            if fields[0] == "carrier" and len(fields) == 2:
                carrier = float(fields[1])
                continue
            if fields[0] == "level" and len(fields) == 5 and fields[1] in ROLES:
                start, end, amplitude = (float(field) for field in fields[2:])
                if fields[1] in levels:
                    raise WaveError(f"schedule line {number} repeats the level {fields[1]}: {shown!r}")
                levels[fields[1]] = (start, end, amplitude)
                continue
        except ValueError:
            pass
        raise WaveError(f"schedule line {number} is garbled: {shown!r}")
    if carrier is None or not math.isfinite(carrier) or carrier <= 0:
        raise WaveError("the run log gives no carrier frequency")
    missing = [role for role in ROLES if role not in levels]
    if missing:
        raise WaveError(f"the run log gives no level {', '.join(missing)}")
    period = 1 / carrier
    for role, (start, end, amplitude) in levels.items():
        if not (end - start >= (WINDOW_PERIODS + 2) * period and amplitude >= 0):
            raise WaveError(f"level {role} is too short or has a negative amplitude")
        if abs(start / period - round(start / period)) > 1e-6:
            raise WaveError(f"level {role} does not start at a zero crossing of the carrier")
    order = sorted(levels, key=lambda role: levels[role][0])
    if levels["zero"][2] != 0:
        raise WaveError("the zero level has a carrier")
    if order.index("below") != order.index("above") + 1 or levels["below"][2] >= levels["above"][2]:
        raise WaveError("the level below must follow the level above with a smaller amplitude")
    before = order.index("target") - 1
    if before < 0 or levels[order[before]][2] >= levels["target"][2]:
        raise WaveError("the target level must follow a smaller amplitude, for the attack")
    return carrier, levels, order


def read_wave(path):
    """Time and the six columns that the deck writes with wrdata."""
    time, wave = table.read_transient(path, COLUMNS, WaveError)
    step = np.diff(time)
    if np.any(step <= 0) or np.ptp(step) > 1e-3 * step.mean():
        raise WaveError(f"the waveform {Path(path).name} is not on an even time grid (write it after linearize)")
    return time, wave


def window_mean(time, values, start, end):
    chosen = (time >= start - 1e-13) & (time < end - 1e-13)
    if chosen.sum() < 4:
        raise WaveError(f"no samples between {start:.4g} and {end:.4g} s")
    return float(values[chosen].mean())


def level_mean(time, values, level, period, check=False):
    """Mean over the level's last periods; with CHECK, fail if the level has not settled."""
    end = level[1]
    mean = window_mean(time, values, end - WINDOW_PERIODS * period, end)
    if check:
        late = window_mean(time, values, end - 2 * period, end)
        early = window_mean(time, values, end - 4 * period, end - 2 * period)
        if abs(late - early) * 1e3 > SETTLED_MV:
            raise WaveError(f"the level ending at {end:.4g} s has not settled "
                            f"({(late - early) * 1e3:.3f} mV in two periods)")
    return mean


def decay_tau(means, final, spacing):
    """Time constant of the window means after a step: a geometric fit while they exceed 1 % of the first."""
    deviation = np.asarray(means, dtype=float) - final
    if abs(deviation[0]) * 1e3 < MIN_STEP_MV:
        raise WaveError("the envelope is flat after the step; there is no decay to fit")
    sign = math.copysign(1.0, deviation[0])
    points = []
    for value in deviation:
        if value * sign < FIT_FLOOR * abs(deviation[0]):
            break
        points.append(abs(value))
    if len(points) < MIN_FIT_POINTS:
        raise WaveError(f"only {len(points)} window of the decay lies above {FIT_FLOOR:.0%} of its first; "
                        f"{MIN_FIT_POINTS} are needed")
    index = np.arange(len(points))
    slope = np.polyfit(index, np.log(points), 1)[0]
    if slope >= 0:
        raise WaveError("the envelope does not decay after the step")
    return -spacing / slope


def rise_time(time, envelope, start, end, initial, final):
    """10 % to 90 % of the change from INITIAL to FINAL of ENVELOPE after START, with linear interpolation."""
    change = final - initial
    if abs(change) * 1e3 < MIN_STEP_MV:
        raise WaveError("the envelope is flat across the step; there is no rise to time")
    chosen = (time >= start) & (time < end)
    t, e = time[chosen], (envelope[chosen] - initial) / change
    crossings = []
    for fraction in (0.1, 0.9):
        above = np.nonzero(e >= fraction)[0]
        if len(above) == 0:
            raise WaveError(f"the envelope never reaches {fraction:.0%} of its change")
        i = above[0]
        if i == 0:
            crossings.append(t[0])
        else:
            crossings.append(t[i - 1] + (fraction - e[i - 1]) / (e[i] - e[i - 1]) * (t[i] - t[i - 1]))
    return crossings[1] - crossings[0]


def sliding_mean(values, count):
    """Mean over the COUNT samples up to and including each sample (the first COUNT - 1 are partial)."""
    total = np.cumsum(np.concatenate(([0.0], values)))
    high = np.arange(1, len(values) + 1)
    low = np.maximum(0, high - count)
    return (total[high] - total[low]) / (high - low)


def largest_move(moves):
    """The largest magnitude among MOVES, with its sign."""
    if not moves:
        raise WaveError("no level to judge the replica by")
    return max(moves, key=abs)


def read_run(folder):
    """Schedule and waveform of the run in FOLDER."""
    folder = Path(folder)
    carrier, levels, order = read_schedule(table.find_log(folder, WaveError).read_text())
    time, wave = read_wave(folder / DATA)
    if time[-1] < max(level[1] for level in levels.values()) - 1e-12:
        raise WaveError("the waveform ends before the last level")
    return 1 / carrier, levels, order, time, wave


def measure(folder):
    period, levels, order, time, wave = read_run(folder)
    hold = (wave["hp"] + wave["hn"]) / 2
    means = {role: level_mean(time, hold, levels[role], period, check=True) for role in ROLES}
    zero = means["zero"]
    target = levels["target"]

    # the mean of the two hold nodes repeats every half period, so its envelope is taken over half periods
    half = period / 2
    dt = time[1] - time[0]
    count = int(round(half / dt))
    if count < 10:
        raise WaveError(f"the time grid of {dt:.3g} s is too coarse for the carrier")
    below = levels["below"]
    starts = below[0] + half * np.arange(int((below[1] - below[0]) / half) - WINDOW_PERIODS * 2)
    window_means = [window_mean(time, hold, s, s + half) for s in starts]
    tau = decay_tau(window_means, means["below"], half)

    envelope = sliding_mean(hold, count)
    attack = rise_time(time, envelope, target[0], target[1], means[order[order.index("target") - 1]],
                       means["target"])

    slope = (means["above"] - means["below"]) / (levels["above"][2] - levels["below"][2])
    ref = level_mean(time, wave["ref"], target, period)
    found = {
        "fp_mhz": 1 / (2 * math.pi * tau) / 1e6,
        "tau_ns": tau * 1e9,
        "attack_ns": attack * 1e9,
        "slope": slope,
        "det_mv": (means["target"] - zero) * 1e3,
        "ref_error_mv": (ref - means["target"]) * 1e3,
        "zero_level_v": zero,
        "idd_ma": -level_mean(time, wave["idd"], target, period) * 1e3,
    }
    for role in ("low", "high"):
        found[f"det_{role}_mv"] = (means[role] - zero) * 1e3
    for side in ("p", "n"):
        column = wave[f"z{side}"]
        rest = level_mean(time, column, levels["zero"], period)
        moves = [(level_mean(time, column, levels[role], period) - rest) * 1e3 for role in ROLES if role != "zero"]
        found[f"replica_move_{side}_mv"] = largest_move(moves)
    return {name: float(value) for name, value in found.items()}


def write_plot(folder, path, start=0.7e-6, stop=2.1e-6):
    """The hold nodes and the half-period envelope of their mean around the step up and the drop."""
    period, levels, _, time, wave = read_run(folder)
    hold = (wave["hp"] + wave["hn"]) / 2
    zero = level_mean(time, hold, levels["zero"], period)
    envelope = sliding_mean(hold, int(round(period / 2 / (time[1] - time[0]))))
    # one point a nanosecond keeps fifty to a carrier period
    chosen = (time >= start) & (time <= stop) & (np.round(time / 1e-9, 6) % 1 == 0)
    if chosen.sum() < 10:
        raise WaveError("the waveform does not cover the plotted span")
    t = time[chosen] * 1e6
    series = [("hp", t, (wave["hp"][chosen] - zero) * 1e3, "#1f77b4", "", 0.8),
              ("hn", t, (wave["hn"][chosen] - zero) * 1e3, "#ff7f0e", "", 0.8),
              ("mean, T/2", t, (envelope[chosen] - zero) * 1e3, "#000000", "", 2)]
    every = np.concatenate([values for _, _, values, *_ in series])
    y_range = (10 * math.floor(every.min() / 10), 10 * math.ceil(every.max() / 10))
    plot.line_chart(path, f"Generated by {SCRIPT} from the pd_pole run in {folder}", series,
                    (start * 1e6, stop * 1e6), 0.1, y_range, 10, "time (us)",
                    "hold above its zero-signal level (mV)", x_format="{:.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--plot", help="write the hold nodes around the steps of the run in FOLDER to this SVG file")
    args = parser.parse_args(argv)
    if not args.folder:
        print("error: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    if args.plot:
        try:
            write_plot(args.folder, args.plot)
        except WaveError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        return 0
    try:
        found = measure(args.folder)
    except WaveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    # the row replica_move judges each replica: its largest move, with sign dropped
    for side in ("p", "n"):
        print(f"replica_move_mv = {abs(found[f'replica_move_{side}_mv']):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
