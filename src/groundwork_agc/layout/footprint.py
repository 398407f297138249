"""Block area against its primitives"""

import argparse
import csv
import json
import sys
from pathlib import Path

import klayout.db as db

from .. import blocks
from .blocks import ASSEMBLIES, FLOORPLANS, layout

FIELDS = ["block", "instances", "primitives_um2", "width_um", "height_um", "area_um2", "area_ratio", "wiring_fF"]


class FootprintError(RuntimeError):
    """A view or a figure that the table needs is missing or unreadable."""


def outline(gds):
    """Width and height in um of the top cell of GDS."""
    if not Path(gds).is_file():
        raise FootprintError(f"no GDS at {gds}")
    source = db.Layout()
    try:
        source.read(str(gds))
    except RuntimeError as error:
        raise FootprintError(f"{gds} is no readable GDS: {error}") from None
    tops = source.top_cells()
    if len(tops) != 1 or tops[0].bbox().empty():
        raise FootprintError(f"{gds} holds {len(tops)} top cells or an empty one")
    box = tops[0].dbbox()
    return box.width(), box.height()


def figures(report):
    """The figures of a sign-off report.json."""
    try:
        data = json.loads(Path(report).read_text())
        found = data["figures"]
    except FileNotFoundError:
        raise FootprintError(f"no sign-off report at {report}") from None
    except (ValueError, KeyError, TypeError) as error:
        raise FootprintError(f"{report} is no sign-off report: {error}") from None
    if not isinstance(found, dict):
        raise FootprintError(f"{report} has no table of figures")
    return found


def primitives(name, gds_folder):
    """Instances and summed area of the primitives inside block NAME at every depth, each drawn alone with its
    own ring."""
    drawing = layout(blocks.blocks()[name])
    if drawing is None:
        raise FootprintError(f"{name} has no floorplan")
    count, total = 0, 0.0
    for instance in drawing.instances.values():
        if instance.cell in blocks.blocks():
            inner_count, inner_total = primitives(instance.cell, gds_folder)
            count, total = count + inner_count, total + inner_total
        else:
            width, height = outline(Path(gds_folder) / f"{instance.cell}.gds")
            count, total = count + 1, total + width * height
    return count, total


def row(name, gds_folder, found):
    """One block's line of the table."""
    count, total = primitives(name, gds_folder)
    width, height = outline(Path(gds_folder) / f"{name}.gds")
    for key in (f"{name}.area_um2", f"{name}.wiring_fF"):
        if not isinstance(found.get(key), (int, float)):
            raise FootprintError(f"the sign-off report has no figure {key}")
    area = found[f"{name}.area_um2"]
    return {"block": name, "instances": count, "primitives_um2": round(total),
            "width_um": round(width, 2), "height_um": round(height, 2), "area_um2": round(area),
            "area_ratio": round(area / total, 2), "wiring_fF": round(found[f"{name}.wiring_fF"], 1)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/agc", help="folder of a sign-off run of signoff/agc.toml")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--table", required=True)
    args = parser.parse_args(argv)
    try:
        found = figures(Path(args.run) / "report.json")
        rows = []
        for name in sorted(FLOORPLANS) + sorted(ASSEMBLIES):
            print(f"footprint of {name}", flush=True)
            rows.append(row(name, args.gds, found))
    except FootprintError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    with open(args.table, "w", newline="") as handle:
        handle.write(f"# written by python -m groundwork_agc.layout.footprint from {args.run}/report.json and {args.gds}\n")
        writer = csv.DictWriter(handle, FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    for line in rows:
        print(", ".join(f"{key}={line[key]}" for key in FIELDS))
    return 0


if __name__ == "__main__":
    sys.exit(main())
