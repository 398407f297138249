"""Closed loop at crossed corners"""

import argparse
import sys
import tomllib
from pathlib import Path

from ..model.report import rst_table
from . import spice, table

MODULE = "groundwork_agc.measure.crossings"
SCRIPT = f"python -m {MODULE}"
ROOT = Path(__file__).resolve().parents[3]
STUDY = ROOT / "benches" / "studies" / "crossings.toml"
SPECIFICATIONS = (ROOT / "signoff" / "agc.limits.toml", ROOT / "signoff" / "agc.toml")
BENCHES = ("step", "envelope")
REFERENCE = "tt"

# results table: heading, figure, and the pick where a corner prints the figure more than once
COLUMNS = (
    ("settle_us", "step.settle_us", None),
    ("settle_strict_us", "step.settle_strict_us", None),
    ("settle_down_us", "step.settle_down_us", None),
    ("startup_us", "step.startup_us", None),
    ("spread_db", "envelope.spread_db", None),
    ("Level, least (mV)", "envelope.level_mv", min),
    ("Level, greatest (mV)", "envelope.level_mv", max),
    ("residue_db", "envelope.residue_db", None),
    ("idd_ma", "envelope.idd_ma", None),
)
MANY = {"envelope.level_mv"}
# decimals by figure, else by unit; the residue's clean values lie near 0.0001 dB
DIGITS = {"residue_db": 4, "us": 3, "db": 3, "mv": 1, "ma": 3}

# the step post prints a phase's length in place of the settling figures of a phase that has not settled
UNSETTLED = {"up": ("step.settle_us", "step.settle_strict_us"), "down": ("step.settle_down_us",),
             "start_low": ("step.startup_us",), "start_high": ("step.startup_us",)}


class CrossingError(ValueError):
    """Values, a run folder, a stamp or a configuration that the page cannot be written from."""


def read_toml(path):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"{path} cannot be read: {error}") from None


def read_study(path=STUDY):
    """The study's corners in order and {row: figure} of the rows that record its figures."""
    study = read_toml(path)
    corners = study.get("corner", [])
    names = [corner.get("name") for corner in corners]
    if REFERENCE not in names or len(set(names)) != len(names):
        raise CrossingError(f"{path} must name each corner once, {REFERENCE} among them")
    rows = {row["name"]: row["figure"] for row in study.get("spec", [])}
    missing = sorted({figure for _, figure, _ in COLUMNS} - set(rows.values()))
    if missing:
        raise CrossingError(f"{path} records no {', '.join(missing)}")
    return corners, rows


def read_limits(paths=SPECIFICATIONS):
    """Rows of the specification on the step and envelope benches: those with a limit, and the rest."""
    limited, other = [], []
    for path in paths:
        for row in read_toml(path).get("spec", []):
            if row.get("figure", "").split(".")[0] not in BENCHES:
                continue
            if row.get("samples") or ("min" not in row and "max" not in row):
                other.append(row)
            else:
                limited.append(row)
    if not limited:
        raise CrossingError("the specification limits no figure of the step or envelope bench")
    return limited, other


def read_values(path, rows, corners):
    """{corner: {figure: [values]}} of one values.csv that signoff sim leaves."""
    found = {}
    for number, row, where, value, netlist in table.read_values(path, CrossingError):
        if row not in rows:
            raise CrossingError(f"{path} line {number} names the row {row!r}, which the study does not hold")
        if where not in corners:
            raise CrossingError(f"{path} line {number} names {where!r}, which is not a corner of the study")
        if netlist != "schematic":
            raise CrossingError(f"{path} line {number} comes from the {netlist!r} netlist, not the schematic")
        found.setdefault(where, {}).setdefault(rows[row], []).append(value)
    return found


def run_logs(folder):
    """Notes and errors that a run folder's post script and ngspice log hold."""
    _, notes, errors = table.run_notes(folder)
    return notes, errors


def collect(paths, study=STUDY):
    """Figures, gaps and notes of every corner from the values files in PATHS.

    A corner that a values file leaves out is a gap when its run folder shows an error, and an error
    of the page otherwise.
    """
    corners, rows = read_study(study)
    names = [corner["name"] for corner in corners]
    results = {name: {} for name in names}
    folders = {}

    # merge the values files
    for path in paths:
        for corner, figures in read_values(path, rows, names).items():
            for figure, values in figures.items():
                if figure in results[corner]:
                    raise CrossingError(f"{figure} at {corner} is given twice, the second time by {path}")
                results[corner][figure] = values
        for bench in BENCHES:
            for name in names:
                folder = Path(path).parent / bench / name
                if folder.is_dir():
                    folders.setdefault((bench, name), folder)

    # read notes and errors of every run
    notes, gaps = {name: [] for name in names}, {name: {} for name in names}
    for (bench, name), folder in folders.items():
        found, errors = run_logs(folder)
        notes[name] += [(bench, note) for note in found]
        if errors:
            gaps[name][bench] = errors

    # check that every figure is there or explained
    figures = list(dict.fromkeys(figure for _, figure, _ in COLUMNS))
    for name in names:
        for figure in figures:
            values = results[name].get(figure)
            bench = figure.split(".")[0]
            if values is None:
                if bench not in gaps[name]:
                    raise CrossingError(f"no {figure} at {name} in {', '.join(str(path) for path in paths)}, "
                                        f"and no error in its run folder")
            elif len(values) > 1 and figure not in MANY:
                raise CrossingError(f"{figure} at {name} has {len(values)} values, one was expected")
    return corners, results, gaps, notes


def unsettled(notes):
    """The figures that print a phase's length, from the notes of the step post."""
    found = set()
    for bench, note in notes:
        phase = note.split()[0] if note.split() else ""
        if bench == "step" and " has not settled" in note and phase in UNSETTLED:
            found.update(UNSETTLED[phase])
    return found


def judge(values, row, bound=False):
    """pass or miss of a row's limits by every value; a BOUND is a value that the true figure exceeds."""
    low, high = row.get("min"), row.get("max")
    if high is not None and max(values) > high:
        return "miss"
    if low is not None and min(values) < low:
        return "miss" if not bound else "not judged"
    if bound and high is not None:
        return "not judged"
    return "pass"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    return f"at least {row['min']:g}{unit}"


def figure_text(value, figure):
    name = figure.split(".")[-1]
    return f"{value:.{DIGITS.get(name, DIGITS.get(name.rsplit('_', 1)[-1], 3))}f}"


def read_stamp(path):
    """Commit, date, tree state and sim commands that the make target writes before its sims."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"no stamp file at {path}")
    stamp = {"command": []}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        key, _, value = line.partition(" ")
        if key not in ("commit", "date", "tree", "command") or not value.strip():
            raise CrossingError(f"{path} line {number} is garbled: {line[:60]!r}")
        if key == "command":
            stamp["command"].append(value.strip())
        else:
            stamp[key] = value.strip()
    missing = [key for key in ("commit", "date", "tree") if key not in stamp]
    if missing or not stamp["command"]:
        raise CrossingError(f"{path} gives no {', '.join(missing or ['command'])}")
    return stamp


def verdicts(corners, results, gaps, notes, limited):
    """{(row name, corner): verdict} and the misses, each as (corner, row, figure text)."""
    found, misses = {}, []
    for corner in corners:
        name = corner["name"]
        bounds = unsettled(notes[name])
        for row in limited:
            values = results[name].get(row["figure"])
            if values is None:
                found[(row["name"], name)] = "not measured"
                continue
            verdict = judge(values, row, row["figure"] in bounds)
            found[(row["name"], name)] = verdict
            if verdict == "miss":
                misses.append((name, row, values))
    return found, misses


def miss_sentence(corner, row, values):
    figure = row["figure"].split(".", 1)[1]
    unit = f" {row['unit']}" if row.get("unit") else ""
    kind = "stretch row" if row.get("stretch") else "row"
    parts = []
    if row.get("max") is not None and max(values) > row["max"]:
        parts.append((max(values), "the greatest ", "over", row["max"]))
    if row.get("min") is not None and min(values) < row["min"]:
        parts.append((min(values), "the least ", "under", row["min"]))
    shown = " and ".join(
        f"{which if len(values) > 1 else ''}``{figure}`` is {figure_text(value, figure)}{unit}, {side} {limit:g}{unit}"
        for value, which, side, limit in parts)
    return f"At ``{corner}``, {shown}, which misses the {kind} ``{row['name']}`` ({limit_text(row)})."


def heading(title):
    return [title, "-" * len(title), ""]


def write_page(path, corners, results, gaps, notes, limited, other, stamp, command):
    verdict, misses = verdicts(corners, results, gaps, notes, limited)
    names = [corner["name"] for corner in corners]
    crossings = [name for name in names if name != REFERENCE]
    tree = "" if stamp["tree"] == "clean" else " with uncommitted changes"
    lines = [f".. generated by {SCRIPT} (make crossings), edit the generator and not this file", ""]

    # describe the study
    title = "Crossed corners"
    lines += ["=" * len(title), title, "=" * len(title), ""]
    lines += ["The specification judges the closed loop at five corners (tt, ss, ff, sf and fs), in which "
              "ss transistors come with high resistors and capacitors, ff transistors with low ones and "
              "the others with typical ones, all at 3.3 V and 27 C. This study runs the loop's ``step`` and ``envelope`` benches at four corners "
              "outside that set. Two of them cross the transistor and passive corners at 3.3 V and "
              "27 C, and two keep the specification's pairing at the ends of temperature and supply. "
              "The tt corner is run as the reference line. The study gates nothing and is not part of "
              "the sign-off.", ""]
    lines += ["The benches are those of the sign-off (see *Loop*, sections The step bench and Settled "
              "level), run on the schematic without mismatch. Their inputs stay at 1.65 V common mode "
              "and their bias currents come from ideal sources at every supply.", ""]
    rows = []
    for corner in corners:
        passives = "typical" if corner.get("res", "nom") == "nom" else f"res {corner['res']}, cap {corner['cap']}"
        rows.append([f"``{corner['name']}``", corner["process"], passives, f"{corner['vdd']:.1f}",
                     f"{corner['temp']:g}"])
    lines += rst_table(["Corner", "Transistors", "Resistors and capacitors", "vdd (V)", "Temperature (C)"], rows)

    # give the commands
    lines += heading("Running the study")
    lines += ["You run the study with ``make crossings``. It builds the netlists with ``make layouts`` and "
              "then runs these commands from the project's root, the last of which writes this page:", "", "::", ""]
    lines += [f"    {line}" for line in stamp["command"] + [command]] + [""]
    lines += ["Each sim leaves its decks, logs, ``spec/table.md`` and ``spec/values.csv`` in a folder of "
              "its own (``build/signoff/crossings.sim.step`` and ``build/signoff/crossings.sim.envelope``), "
              "which the next sim of the same bench empties first, and the page is written from them. "
              "Every run holds one ngspice thread, and ``-j 3`` runs three corners at a time.", ""]
    lines += ["signoff records a figure in ``values.csv`` only if a row of the study names it, so the study "
              "holds a stretch row without a limit for each figure. When one corner's run fails, signoff "
              "leaves its rows out at every corner, and the generator stops at the first corner that has "
              "no value and no error. You then run the other corners with ``--corner`` and ``--out`` and "
              "give every values file to the generator, which names the failed corner on the page.", ""]

    # tabulate the figures
    lines += heading("Figures")
    bounded = {name: unsettled(notes[name]) for name in names}
    text = (f"The figures come from the runs of ``make crossings`` on {stamp['date']}, on commit "
            f"{stamp['commit']}{tree}. Settling times are in us. The residue is the change in dB "
            "between the mean envelope of an input level's last five carrier periods and the five before, "
            "the largest of the three levels, so a level that still moves at the end of its 1.5 us shows "
            "there.")
    if any(bounded.values()):
        text += (" A figure marked not settled is the length of a phase that had not settled, and the "
                 "settling time is longer than that.")
    lines += [text, ""]
    rows = []
    for name in names:
        cells = [f"``{name}``"]
        for _, figure, pick in COLUMNS:
            values = results[name].get(figure)
            if values is None:
                cells.append("not measured")
                continue
            shown = figure_text((pick or min)(values), figure)
            cells.append(f"{shown}, not settled" if figure in bounded[name] else shown)
        rows.append(cells)
    lines += rst_table(["Corner"] + [title for title, _, _ in COLUMNS], rows)

    # judge the limits
    lines += heading("Limits")
    lines += ["Each figure is judged against the row of the specification that limits it, and a stretch "
              "row is shown as a stretch, which gates nothing. The settled level is judged at every "
              "input level, so the least level is held to the row's lower limit and the greatest to its "
              "upper one.", ""]
    rows = []
    for row in limited:
        kind = "stretch" if row.get("stretch") else "gate"
        rows.append([f"``{row['name']}``", f"``{row['figure'].split('.', 1)[1]}``", limit_text(row), kind]
                    + [verdict[(row["name"], name)] for name in names])
    lines += rst_table(["Row", "Figure", "Limit", "Kind"] + [f"``{name}``" for name in names], rows)
    if not any(miss[0] in crossings for miss in misses):
        lines += [f"No crossing ({', '.join(crossings)}) misses a limit that it was judged against.", ""]
    if misses:
        lines += ["These figures miss a limit:", ""]
        lines += [f"- {miss_sentence(*miss)}" for miss in misses] + [""]

    # list what the table leaves out
    lines += heading("Figures not in the table")
    left = []
    for name in names:
        for bench, errors in gaps[name].items():
            left.append(f"The ``{bench}`` run at ``{name}`` gave no figures, and its log reads "
                        + ", ".join(f"``{error}``" for error in errors[:3]) + ".")
        for bench, note in notes[name]:
            left.append(f'The ``{bench}`` post script printed a note at ``{name}``: "{note}".')
    if not left:
        left.append("Every run gave every figure of the table, and no post script printed an error or a "
                    "note, so every phase of the step bench settled within its length.")
    for row in other:
        figure = row["figure"].split(".", 1)[1]
        if row.get("samples"):
            left.append(f"The row ``{row['name']}`` judges ``{figure}`` in {row['samples']} mismatch samples, "
                        "which the study does not run.")
        else:
            left.append(f"The row ``{row['name']}`` sets no limit on ``{figure}``, so the figure is shown "
                        "and not judged.")
    left.append("The levels, ``vctrl`` and output DC of each step phase, the two starts (``startup_low_us``, "
                "``startup_high_us``) and the supply current and residue at each input level are printed in "
                "each run's log and are left out of the table.")
    lines += [f"- {item}" for item in left] + [""]
    Path(path).write_text("\n".join(lines))
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", nargs="+", help="values.csv of each signoff sim, with its run folders beside it")
    parser.add_argument("--stamp", required=True, help="commit, date and commands of the sims")
    parser.add_argument("--doc", default="doc/crossings.rst")
    parser.add_argument("--study", default=str(STUDY))
    args = parser.parse_args(argv)
    python = Path(sys.executable)
    if python.is_relative_to(Path.cwd()):
        python = python.relative_to(Path.cwd())
    command = " ".join([str(python), "-m", MODULE] + [str(part) for part in (argv if argv is not None else sys.argv[1:])])
    try:
        stamp = read_stamp(args.stamp)
        corners, results, gaps, notes = collect(args.values, args.study)
        print(f"read {sum(len(values) for figures in results.values() for values in figures.values())} values "
              f"at {len(corners)} corners from {', '.join(args.values)}")
        limited, other = read_limits()
        misses = write_page(args.doc, corners, results, gaps, notes, limited, other, stamp, command)
    except CrossingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.doc}: {len(misses)} misses of a limit")
    for corner, row, values in misses:
        print(f"  {corner}: {row['name']} ({limit_text(row)}), {row['figure']} = "
              + ", ".join(f"{value:.6g}" for value in values))
    failed = [f"{name} ({bench})" for name in gaps for bench in gaps[name]]
    if failed:
        print(f"error: no figures from {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
