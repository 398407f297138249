"""Copy ratio and output spread of the current sources"""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

DATA = "source_dc.txt"
TABLE = "source_dc.csv"
PREFIX = "current_source_"
REFERENCE_UNITS = 1          # the deck's reference is one unit of the source's own finger
MIN_POINTS = 11
MIN_CURRENT = 1e-7           # A; a meter under this reads a source that is off or wired backwards


class SourceError(ValueError):
    """A source_dc record that cannot be used."""


@dataclass(frozen=True)
class Result:
    cell: str
    units: int
    outputs: int
    ratio_error_pct: float       # worst over the sweep and the outputs
    spread_pct: float            # worst over the sweep; nan for one output
    spread_na: float             # worst difference of the two outputs over the sweep, nA; nan for one output
    least_ratio: float           # output over reference, least and greatest over the sweep and outputs
    greatest_ratio: float


def library_sources():
    """{cell name: (units, outputs)} of every current source that the library builds."""
    from .. import cells
    return {name: (cell.units, cell.outputs) for name, cell in cells.library().items() if name.startswith(PREFIX)}


def read_columns(path):
    """{column name: values} of the table that the deck writes with wrdata and its header of names."""
    path = Path(path)
    if not path.is_file():
        raise SourceError(f"no source_dc data at {path}")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise SourceError(f"{path.name} is empty")

    # check the header of names
    header = [name.lower() for name in lines[0]]
    if not any(name.startswith("i(") for name in header):
        raise SourceError(f"{path.name} has no header of meter names")
    if len(set(header)) != len(header):
        raise SourceError(f"{path.name} names a column twice")

    # read the rows
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(header):
            raise SourceError(f"{path.name} line {number} has {len(fields)} columns, not {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SourceError(f"{path.name} line {number} is not numbers: {' '.join(fields)[:60]!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise SourceError(f"{path.name} line {number} holds a value that is not finite")
        rows.append(values)
    if len(rows) < MIN_POINTS:
        raise SourceError(f"{path.name} holds {len(rows)} points, at least {MIN_POINTS} are needed")

    # check the sweep
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise SourceError(f"the sweep of {path.name} does not rise")
    return {name: data[:, index] for index, name in enumerate(header)}


def meters(cell, outputs):
    """Column names of the reference meter and of each output meter of CELL."""
    code = cell[len(PREFIX):]
    tops = ("out",) if outputs == 1 else ("outa", "outb")
    return f"i(vref_{code})", [f"i(v{top}_{code})" for top in tops]


def judge(cell, units, outputs, columns):
    """The Result of one source from its meters."""
    # find the meters
    reference, tops = meters(cell, outputs)
    missing = [name for name in [reference, *tops] if name not in columns]
    if missing:
        raise SourceError(f"{cell}: the data has no column {', '.join(missing)}")
    for name in [reference, *tops]:
        low = float(np.min(columns[name]))
        if low < MIN_CURRENT:
            raise SourceError(f"{cell}: {name} reads {low:.4g} A, under {MIN_CURRENT:g} A; "
                              "the source is off or its meter is reversed")

    # compare each output with its ideal copy and with the other output
    ideal = units / REFERENCE_UNITS * columns[reference]
    ratios = [columns[name] / columns[reference] for name in tops]
    errors = [float(np.max(np.abs(columns[name] / ideal - 1))) * 100 for name in tops]
    spread = spread_na = math.nan
    if outputs == 2:
        first, second = (columns[name] for name in tops)
        spread = float(np.max(np.abs(first - second) / ((first + second) / 2))) * 100
        spread_na = float(np.max(np.abs(first - second))) * 1e9
    return Result(cell, units, outputs, max(errors), spread, spread_na,
                  float(min(np.min(r) for r in ratios)), float(max(np.max(r) for r in ratios)))


def measure(columns, sources):
    """Results of every source in SOURCES ({cell: (units, outputs)}), in their order.

    Every meter column must belong to a source, so a deck and a library that disagree fail.
    """
    if not sources:
        raise SourceError("the library names no current source")
    results = [judge(cell, units, outputs, columns) for cell, (units, outputs) in sources.items()]

    # refuse meters that belong to no source
    known = set()
    for cell, (_, outputs) in sources.items():
        reference, tops = meters(cell, outputs)
        known.update([reference, *tops])
    stray = sorted(name for name in columns if name.startswith("i(") and name not in known)
    if stray:
        raise SourceError(f"the data holds meters of no source in the library: {', '.join(stray)}")
    return results


def figures(results):
    """The bench's figures and the cells that hold them, as ({name: value}, {name: cell})."""
    worst = max(results, key=lambda result: result.ratio_error_pct)
    found = {"ratio_error_pct": worst.ratio_error_pct}
    holders = {"ratio_error_pct": worst.cell}
    pairs = [result for result in results if result.outputs == 2]
    if pairs:
        widest = max(pairs, key=lambda result: result.spread_pct)
        found["output_spread_pct"] = widest.spread_pct
        holders["output_spread_pct"] = widest.cell
        farthest = max(pairs, key=lambda result: result.spread_na)
        found["output_spread_na"] = farthest.spread_na
        holders["output_spread_na"] = farthest.cell
    return found, holders


def write_table(results, path):
    """Every source's figures as CSV."""
    rows = ["cell,units,outputs,ratio_error_pct,output_spread_pct,output_spread_na,least_ratio,greatest_ratio"]
    for result in results:
        spread = "" if math.isnan(result.spread_pct) else f"{result.spread_pct:.5f}"
        spread_na = "" if math.isnan(result.spread_na) else f"{result.spread_na:.3f}"
        rows.append(f"{result.cell},{result.units},{result.outputs},{result.ratio_error_pct:.5f},{spread},{spread_na},"
                    f"{result.least_ratio:.6f},{result.greatest_ratio:.6f}")
    Path(path).write_text("\n".join(rows) + "\n")


def run_bench(netlists, folder, corner="tt"):
    """Run benches/source_dc.sp with the project's runner on the given source netlists."""
    from .spice import run
    root = Path(__file__).resolve().parents[3]
    run(root / "benches" / "source_dc.sp", netlists, folder, corner=corner)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--run", metavar="CORNER", help="run the bench first, in FOLDER, at CORNER")
    parser.add_argument("--netlists", default="build/netlists", help="folder of the sources' netlists for --run")
    args = parser.parse_args(argv)
    if not args.folder:
        print("error: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    sources = library_sources()
    if args.run:
        from .spice import SimError
        print(f"running source_dc at {args.run} in {args.folder}", flush=True)
        try:
            run_bench([Path(args.netlists) / f"{cell}.spice" for cell in sources], args.folder, args.run)
        except SimError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
    try:
        print(f"reading {DATA} for {len(sources)} sources", flush=True)
        results = measure(read_columns(Path(args.folder) / DATA), sources)
        found, holders = figures(results)
        write_table(results, Path(args.folder) / TABLE)
    except SourceError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"note: {name} is worst in {holders[name]}")
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
