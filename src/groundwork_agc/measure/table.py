"""Numeric tables written by ngspice"""

import math
from pathlib import Path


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
