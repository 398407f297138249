"""Numeric tables written by ngspice"""

import csv
import math
from pathlib import Path

import numpy as np

from . import spice


LOGS = ("run.log", "run.out")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


def find_log(folder, error):
    """The run log in FOLDER, as signoff (run.log) or the project's runner (run.out) names it."""
    folder = Path(folder)
    log = next((folder / name for name in LOGS if (folder / name).is_file()), None)
    if log is None:
        raise error(f"no run log in {folder}")
    return log


def read_rows(path, error, what):
    """Rows of numbers of a table such as `wrdata` writes, with or without one header line of names.

    A missing file, a line that is not numbers or a value that is not finite raises ERROR, with
    WHAT naming the kind of file.
    """
    path = Path(path)
    if not path.is_file():
        raise error(f"no {what} file at {path}")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            # ngspice writes one header of vector names with `set wr_vecnames`
            if number == 1 and not rows:
                continue
            raise error(f"{path.name} line {number} is not numbers: {line.strip()[:60]!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise error(f"{path.name} line {number} holds a value that is not finite")
        rows.append((number, values))
    return rows


def read_transient(path, columns, error):
    """Time and {name: values} of the COLUMNS that a deck writes with wrdata, one time column before each.

    A file of another width, or of fewer than 100 rows, raises ERROR.
    """
    rows = read_rows(path, error, "waveform")
    widths = {len(values) for _, values in rows}
    if widths != {2 * len(columns)} or len(rows) < 100:
        raise error(f"the waveform {Path(path).name} has {len(rows)} rows of {sorted(widths)} columns, "
                    f"not {2 * len(columns)} columns of a transient")
    data = np.array([values for _, values in rows])
    return data[:, 0], {name: data[:, 2 * index + 1] for index, name in enumerate(columns)}


def read_values(path, error):
    """(line number, row, where, value, netlist) of every line of a values.csv that signoff leaves.

    A missing file, another header, a line of another width or a value that is no finite number
    raises ERROR.
    """
    path = Path(path)
    if not path.is_file():
        raise error(f"no values file at {path}")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise error(f"{path} does not begin with the header {','.join(VALUES_HEADER)}")

    found = []
    for number, line in enumerate(lines[1:], 2):
        if not line:
            continue
        if len(line) != len(VALUES_HEADER):
            raise error(f"{path} line {number} has {len(line)} fields, not {len(VALUES_HEADER)}")
        row, where, text, _, netlist = line
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise error(f"{path} line {number} gives {row} at {where} as {text!r}")
        found.append((number, row, where, value, netlist))
    return found


def run_notes(folder):
    """The post script's output (None without one), its notes and the errors of the post script and
    the ngspice log, from a run folder that signoff leaves."""
    post, notes, errors = None, [], []
    for name in ("post.log", "run.log"):
        path = Path(folder) / name
        if not path.is_file():
            continue
        text = path.read_text(errors="replace")
        if name == "run.log":
            errors += spice.errors(text)
            continue
        post = text
        for line in text.splitlines():
            if line.startswith("note: "):
                notes.append(line[6:].strip())
            elif line.lower().startswith("error"):
                errors.append(line.strip())
    return post, notes, errors
