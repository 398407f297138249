"""Gain law of one VGA stage from the vga_stage bench"""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .control import CONTROL_RANGE as WINDOW, check_sweep
from .table import read_rows

MIN_CENTRAL_POINTS = 20
CENTRAL_SHARE = 2 / 3        # the VGA judges 20 dB of its 31 dB
COLUMNS = ("vctrl", "gain", "itp", "itn", "idd_stage", "idd_ctrl", "cm")
SWEEP_FILE = "vga_stage_sweep.txt"


class SweepError(ValueError):
    """A sweep record that cannot be used."""


@dataclass
class Sweep:
    vctrl: np.ndarray
    gain_db: np.ndarray      # at the carrier
    x: np.ndarray
    idd_stage: np.ndarray
    idd_ctrl: np.ndarray
    cm: np.ndarray


def read_sweep(path):
    """Columns of the bench's sweep file, as {name: array}, in sweep order."""
    path = Path(path)
    rows = []
    for number, values in read_rows(path, SweepError, "sweep"):
        if len(values) != len(COLUMNS):
            raise SweepError(f"{path.name} line {number} has {len(values)} columns, not {len(COLUMNS)}")
        rows.append(values)
    if len(rows) < 2:
        raise SweepError(f"{path.name} holds {len(rows)} rows")
    table = np.array(rows)
    return {name: table[:, index] for index, name in enumerate(COLUMNS)}


def combine(columns):
    """The sweep with its carrier gain in dB and x from the two tail lines."""
    vctrl = columns["vctrl"]
    if np.any(np.diff(vctrl) <= 0):
        raise SweepError("the sweep's control voltage does not rise")
    bad = np.flatnonzero(columns["gain"] <= 0)
    if len(bad):
        raise SweepError(f"the sweep holds a gain of zero or less at {vctrl[bad[0]]:.3f} V")
    total = columns["itp"] + columns["itn"]
    bad = np.flatnonzero((columns["itp"] < 0) | (columns["itn"] < 0) | (total <= 0))
    if len(bad):
        raise SweepError(f"a tail line carries no current at {vctrl[bad[0]]:.3f} V")
    x = (columns["itp"] - columns["itn"]) / total
    return Sweep(vctrl, 20 * np.log10(columns["gain"]), x, columns["idd_stage"], columns["idd_ctrl"], columns["cm"])


def window(sweep):
    """Indices of the sweep inside the control range, which the sweep must cover in fine steps."""
    inside = np.where((sweep.vctrl >= WINDOW[0] - 1e-9) & (sweep.vctrl <= WINDOW[1] + 1e-9))[0]
    if len(inside) < 2:
        raise SweepError("the sweep has no points in the control range")
    check_sweep(sweep.vctrl[inside], SweepError)
    return inside


def line_error(volts, gain_db):
    """Largest departure in dB from the least-squares line through the central points.

    The central points are those whose gain lies in the middle CENTRAL_SHARE of the range, so a
    law that falls with Vctrl is treated as one that rises.
    """
    low, high = float(np.min(gain_db)), float(np.max(gain_db))
    margin = (1 - CENTRAL_SHARE) / 2 * (high - low)
    central = (gain_db >= low + margin) & (gain_db <= high - margin)
    if np.count_nonzero(central) < MIN_CENTRAL_POINTS:
        raise SweepError(f"only {np.count_nonzero(central)} sweep points lie in the central part, "
                         f"at least {MIN_CENTRAL_POINTS} are needed")
    slope, offset = np.polyfit(volts[central], gain_db[central], 1)
    return float(np.max(np.abs(gain_db[central] - (slope * volts[central] + offset)))), float(slope)


def rail(sweep, volts):
    """Index of the sweep's record at VOLTS."""
    index = int(np.argmin(np.abs(sweep.vctrl - volts)))
    if abs(sweep.vctrl[index] - volts) > 1e-6:
        raise SweepError(f"the sweep holds no record at {volts:g} V")
    return index


def figures(sweep, vdd):
    """The bench's figures as {name: value}."""
    inside = window(sweep)
    volts, gain = sweep.vctrl[inside], sweep.gain_db[inside]
    error, slope = line_error(volts, gain)
    low, high = rail(sweep, 0.0), rail(sweep, vdd)
    ends = (inside[0], inside[-1])
    return {
        "range_db": float(np.max(gain) - np.min(gain)),
        "lin_error_db": error,
        "slope_db_per_v": slope,
        "gain_at_1v2_db": float(sweep.gain_db[ends[0]]),
        "gain_at_2v1_db": float(sweep.gain_db[ends[1]]),
        "gain_at_low_rail_db": float(sweep.gain_db[low]),
        "gain_at_high_rail_db": float(sweep.gain_db[high]),
        "x_at_1v2": float(sweep.x[ends[0]]),
        "x_at_2v1": float(sweep.x[ends[1]]),
        "clamp_x": float(np.max(np.abs(sweep.x))),
        "cm_error_mv": float(np.max(np.abs(sweep.cm[inside] - vdd / 2)) * 1e3),
        "idd_stage_low_rail_ma": float(sweep.idd_stage[low] * 1e3),
        "idd_stage_high_rail_ma": float(sweep.idd_stage[high] * 1e3),
        "idd_ctrl_low_rail_ma": float(sweep.idd_ctrl[low] * 1e3),
        "idd_ctrl_high_rail_ma": float(sweep.idd_ctrl[high] * 1e3),
    }


def measure(folder, vdd):
    """The sweep and the figures of one run folder."""
    sweep = combine(read_sweep(Path(folder) / SWEEP_FILE))
    return sweep, figures(sweep, vdd)


TABLE_POINTS = [0.0] + [round(1.2 + 0.05 * step, 2) for step in range(19)]
BLOCKS = ("agc_bias", "agc_vga_ctrl", "agc_vga_stage")


def run_bench(build, folder, corner="tt"):
    """Run benches/vga_stage.sp on the built block netlists with the project's runner."""
    from .spice import run
    root = Path(__file__).resolve().parents[3]
    netlists = [Path(build) / "netlists" / f"{name}.spice" for name in BLOCKS]
    run(root / "benches" / "vga_stage.sp", netlists, folder, corner=corner)


def write_table(sweep, vdd, path, corner):
    """The sweep every 50 mV over the control range and at both rails, as CSV."""
    rows = [f"# Generated by make vga-table (groundwork_agc.measure.vga_stage) from the vga_stage bench at {corner}",
            "vctrl_v,gain_db,x"]
    for volts in TABLE_POINTS + [vdd]:
        index = rail(sweep, volts)
        rows.append(f"{sweep.vctrl[index]:.2f},{sweep.gain_db[index]:.3f},{sweep.x[index]:.4f}")
    Path(path).write_text("\n".join(rows) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--run", metavar="CORNER", help="run the bench first, in FOLDER, at CORNER")
    parser.add_argument("--build", default="build", help="build folder that holds the block netlists")
    parser.add_argument("--table", help="also write the sweep table to this CSV file")
    args = parser.parse_args(argv)
    if args.run:
        from .spice import SimError
        print(f"running vga_stage at {args.run} in {args.folder}", flush=True)
        try:
            run_bench(args.build, args.folder, args.run)
        except SimError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
    if not args.folder:
        print("error: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    if not math.isfinite(args.vdd):
        print("error: no supply given and SIGNOFF_VDD is not set", file=sys.stderr)
        return 2
    try:
        sweep, found = measure(args.folder, args.vdd)
        if args.table:
            write_table(sweep, args.vdd, args.table, args.run or os.environ.get("SIGNOFF_CORNER", "an unnamed corner"))
    except SweepError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
