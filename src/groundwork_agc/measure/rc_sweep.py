"""Table of the control generator's R_C sweep"""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

from . import spice, table

MODULE = "groundwork_agc.measure.rc_sweep"
DRIVER = "benches/studies/rc_sweep.py"
ROOT = Path(__file__).resolve().parents[3]
CONFIGS = (ROOT / "signoff" / "agc.limits.toml", ROOT / "signoff" / "agc.toml",
           ROOT / "benches" / "studies" / "rc_sweep.toml")
CORNERS = ("ss", "ff")
DB_PER_NEPER = 20 / math.log(10)
FOLDER = re.compile(r"l(\d+)p(\d\d)(?:_(parallel))?|short")
BASELINE = "l5p00"

# run folders of one value's copy
RUNS = {"vga_ac": "build/signoff/agc.sim.vga_ac.{corner}", "vga_ac_fine": "build/signoff/rc_sweep.vga_ac_fine.{corner}",
        "step": "build/signoff/agc.sim.step.{corner}"}
RESISTANCE = "build/signoff/rc_sweep.rc_dc"

# figures of the table, by bench; the vga_ac post prints alpha and central_points, which no row records
VGA = ("vt_v", "alpha", "central_points", "bw_mhz", "range_db", "lin_error_db", "gain_low_db", "gain_high_db")
PRINTED_ONLY = ("alpha", "central_points")
STEP = ("settle_us", "settle_down_us", "settle_strict_us", "startup_us")
COLUMNS = (["segment_l_um", "join", "rc_kohm", "corner", "vga_bench", "vt_v", "db_per_v"] + list(VGA[1:]) + list(STEP)
           + ["misses", "stretch_misses", "notes"])

# the step post prints a phase's length in place of the figures of a phase that has not settled
UNSETTLED = {"up": ("settle_us", "settle_strict_us"), "down": ("settle_down_us",),
             "start_low": ("startup_us",), "start_high": ("startup_us",)}


class SweepError(ValueError):
    """Values, run folders or a stamp that the table cannot be written from."""


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SweepError(f"{path} cannot be read: {error}") from None


def read_rows(paths=CONFIGS):
    """{row name: row} of every [[spec]] row in PATHS."""
    rows = {}
    for path in paths:
        for row in read_toml(path).get("spec", []):
            known = rows.get(row["name"])
            if known and known["figure"] != row["figure"]:
                raise SweepError(f"the row {row['name']} names {known['figure']} and {row['figure']}")
            rows[row["name"]] = row
    return rows


def limited_rows(rows):
    """Binding and stretch rows with a limit on the vga_ac and step benches, mismatch rows left out."""
    binding, stretch = [], []
    for row in rows.values():
        if row["figure"].split(".")[0] not in ("vga_ac", "step") or row.get("samples"):
            continue
        if "min" in row or "max" in row:
            (stretch if row.get("stretch") else binding).append(row)
    return binding, stretch


def read_values(path, rows):
    """{corner: {figure: value}} of one values.csv that signoff sim leaves, figures without their bench."""
    found = {}
    for number, name, corner, value, netlist in table.read_values(path, SweepError):
        if name not in rows:
            raise SweepError(f"{path} line {number} names the row {name!r}, which no configuration holds")
        if netlist != "schematic":
            raise SweepError(f"{path} line {number} comes from the {netlist!r} netlist, not the schematic")
        figure = rows[name]["figure"].split(".", 1)[1]
        if figure in found.get(corner, {}):
            raise SweepError(f"{path} gives {figure} at {corner} twice")
        found.setdefault(corner, {})[figure] = value
    return found


def read_log(folder):
    """Figures, notes and errors that a run folder's post log and ngspice log hold."""
    post, notes, errors = table.run_notes(folder)
    printed = {}
    if post is not None:
        try:
            printed = {name: values[-1] for name, values in spice.figures(post).items()}
        except spice.SimError as error:
            raise SweepError(f"{Path(folder) / 'post.log'}: {error}") from None
    return printed, notes, errors


def read_run(copy, bench, corner, rows, wanted):
    """Figures, notes and errors of one bench at one corner; None when the bench was not run there."""
    out = Path(copy) / RUNS[bench].format(corner=corner)
    if not out.is_dir():
        return None
    values = read_values(out / "spec" / "values.csv", rows).get(corner, {})
    printed, notes, errors = read_log(out / "spec" / bench / corner)
    figures = {name: values[name] for name in wanted if name in values}
    figures.update({name: printed[name] for name in PRINTED_ONLY if name in wanted and name in printed})
    missing = [name for name in wanted if name not in figures]
    if missing and not errors:
        raise SweepError(f"no {', '.join(missing)} at {corner} in {out}, and no error in its run folder")
    return {"figures": figures if not missing else {}, "notes": notes, "errors": errors}


def describe(name):
    """Segment length in um and join of a copy's folder name, such as l0p50_parallel; None for other folders."""
    match = FOLDER.fullmatch(name)
    if not match:
        return None
    if name == "short":
        return {"segment_l_um": None, "join": "short"}
    return {"segment_l_um": int(match[1]) + int(match[2]) / 100, "join": match[3] or "series"}


def label(line):
    if line["join"] == "short":
        return "the short"
    return f"L = {cell(line['segment_l_um'])} um, {line['join']}"


def read_resistance(path, rows):
    """{corner: {folder name: kOhm}} of the rc_dc run, whose figure r_X_kohm belongs to the folder lX."""
    found = {}
    for corner, figures in read_values(path, rows).items():
        for figure, value in figures.items():
            match = re.fullmatch(r"r_(\w+)_kohm", figure)
            if match:
                found.setdefault(corner, {})[f"l{match[1]}"] = value
    return found


def read_stamp(path):
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"no stamp file at {path}")
    stamp = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        key, _, value = line.partition(" ")
        if key not in ("commit", "date") or not value.strip():
            raise SweepError(f"{path} line {number} is garbled: {line[:60]!r}")
        stamp[key] = value.strip()
    missing = [key for key in ("commit", "date") if key not in stamp]
    if missing:
        raise SweepError(f"{path} gives no {', '.join(missing)}")
    return stamp


def judge(value, row, bound=False):
    """'pass', 'miss' or 'not judged'; a BOUND is a value that the true figure exceeds."""
    low, high = row.get("min"), row.get("max")
    if high is not None and value > high:
        return "miss"
    if low is not None and value < low:
        return "not judged" if bound else "miss"
    if bound and high is not None:
        return "not judged"
    return "pass"


def bounds(notes):
    """Step figures that print a phase's length, from the step post's notes."""
    found = set()
    for note in notes:
        phase = note.split()[0] if note.split() else ""
        if " has not settled" in note and phase in UNSETTLED:
            found.update(UNSETTLED[phase])
    return found


def misses(line, rows):
    """Names of ROWS whose figure in LINE misses its limit."""
    found = []
    for row in rows:
        figure = row["figure"].split(".", 1)[1]
        value = line.get(figure)
        if value is not None and judge(value, row, figure in line.get("bounds", ())) == "miss":
            found.append(row["name"])
    return found


def collect(work, rows):
    """Lines of the table, one per value and corner, from the largest R_C down to the short."""
    work = Path(work)
    copies = {path.name: path for path in work.iterdir() if path.is_dir() and describe(path.name)}
    if not copies:
        raise SweepError(f"no sweep folder (l5p00, ..., short) under {work}")
    resistance = read_resistance(work / BASELINE / RESISTANCE / "spec" / "values.csv", rows)
    for corner in CORNERS:
        resistance.setdefault(corner, {})["short"] = 0.0
        missing = sorted(name for name in copies if name not in resistance[corner])
        if missing:
            raise SweepError(f"the rc_dc run gives no R_C for {', '.join(missing)} at {corner}")

    lines = []
    for name in sorted(copies, key=lambda name: -resistance[CORNERS[0]][name]):
        copy = copies[name]
        for corner in CORNERS:
            line = {"value": name, **describe(name), "rc_kohm": resistance[corner][name], "corner": corner,
                    "notes": []}

            # take the law from vga_ac, or from the fine deck where vga_ac gave no figures
            vga = read_run(copy, "vga_ac", corner, rows, VGA)
            if vga is None:
                raise SweepError(f"no vga_ac run at {corner} in {copy}")
            line["notes"] += [f"vga_ac: {text}" for text in vga["errors"] + vga["notes"]]
            source = vga
            line["vga_bench"] = "vga_ac"
            if not vga["figures"]:
                fine = read_run(copy, "vga_ac_fine", corner, rows, VGA)
                line["vga_bench"] = ""
                if fine is not None:
                    line["notes"] += [f"vga_ac_fine: {text}" for text in fine["errors"] + fine["notes"]]
                    source = fine
                    line["vga_bench"] = "vga_ac_fine" if fine["figures"] else ""
            line.update(source["figures"])
            if "vt_v" in line:
                line["db_per_v"] = DB_PER_NEPER / line["vt_v"]

            # settling
            step = read_run(copy, "step", corner, rows, STEP)
            if step is None:
                raise SweepError(f"no step run at {corner} in {copy}")
            line.update(step["figures"])
            line["bounds"] = bounds(step["notes"])
            line["notes"] += [f"step: {text}" for text in step["errors"] + step["notes"]]

            # refuse a value that no bench judged, so that a run without figures never reads as no miss
            missing = [name for name in VGA + STEP if name not in line]
            if missing:
                raise SweepError(f"{label(line)} at {corner} has no {', '.join(missing)}: "
                                 + " | ".join(line["notes"] or ["no error was printed"]))
            lines.append(line)
    return lines


def first_miss(lines, rows):
    """The lines of the first value from the largest R_C down at which a row of ROWS misses, with the rows missed."""
    largest = {}
    for line in lines:
        largest[line["value"]] = max(largest.get(line["value"], 0.0), line["rc_kohm"])
    for value in sorted(largest, key=lambda value: -largest[value]):
        found = [(line, misses(line, rows)) for line in lines if line["value"] == value]
        found = [(line, missed) for line, missed in found if missed]
        if found:
            return found
    return []


def cell(value):
    if value is None or isinstance(value, str):
        return value or ""
    if float(value).is_integer() and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.5g}"


def write_table(path, lines, binding, stretch, stamp):
    head = (f"# generated by python -m {MODULE} ({DRIVER}) from the sweep of commit {stamp['commit']}, "
            f"run {stamp['date']}; vga_ac and step on the schematic, R_C from rc_dc, vt_v in V, settling in us, "
            f"and a step figure of a phase that a note calls not settled is the phase's length")
    with open(path, "w", newline="") as handle:
        handle.write(head + "\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for line in lines:
            shown = dict(line)
            shown["misses"] = ";".join(misses(line, binding))
            shown["stretch_misses"] = ";".join(misses(line, stretch))
            shown["notes"] = " | ".join(line["notes"])
            writer.writerow([cell(shown.get(column)) for column in COLUMNS])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", help="folder of the sweep's copies (l5p00, ..., short) and its stamp.txt")
    parser.add_argument("--table", default="doc/rc_sweep.csv")
    args = parser.parse_args(argv)
    try:
        stamp = read_stamp(Path(args.work) / "stamp.txt")
        rows = read_rows()
        binding, stretch = limited_rows(rows)
        lines = collect(args.work, rows)
        write_table(args.table, lines, binding, stretch, stamp)
    except SweepError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.table}: {len(lines)} lines")

    # report the runs without a law of their own, then the first miss
    for line in lines:
        if line.get("vga_bench") != "vga_ac":
            print(f"{label(line)}, {line['corner']}: law from {line.get('vga_bench') or 'no bench'}; "
                  + " | ".join(line["notes"]))
    found = first_miss(lines, binding)
    if not found:
        print("no binding row misses at any value of the sweep")
    for line, missed in found:
        vt = line.get("vt_v")
        law = f"VT = {vt:.4g} V ({DB_PER_NEPER / vt:.1f} dB/V)" if vt else "no law"
        print(f"first miss at {label(line)} ({line['rc_kohm']:.3g} kOhm), {line['corner']}: "
              f"{', '.join(missed)}; {law} from {line['vga_bench'] or 'no bench'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
