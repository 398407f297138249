"""Guard-ring and dummy check"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# GDS layers of the kit
LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "poly_res": (66, 13),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "capm": (89, 44), "nwell": (64, 20),
}
CLEARANCE = 0.3           # device to the inner edge of its ring
ROW_GAP = 2.0             # widest space between neighbours in one row, edge to edge
UNDER_CAPM = ("diff", "tap", "poly", "li", "met1", "nwell")   # capm.10, which the KLayout deck lacks


class StructureError(RuntimeError):
    """A layout that cannot be read."""


@dataclass(frozen=True, order=True)
class Finding:
    cell: str
    feature: str

    def __str__(self):
        return f"{self.cell}: {self.feature}"


@dataclass(frozen=True)
class Ring:
    outer: db.Box
    inner: db.Box         # the opening less the clearance, or None for a loop with no room inside
    net: int | None
    flavour: str          # "n" for a tap loop in n-well, else "p"


class Layout:
    """One cell's shapes, flattened, with its connectivity extracted."""

    def __init__(self, path, cell=None):
        path = Path(path)
        if not path.is_file():
            raise StructureError(f"no GDS at {path}")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise StructureError(f"{path} is no readable GDS: {str(error).splitlines()[0]}") from None
        tops = [c for c in self.layout.top_cells() if not c.is_empty()]
        if cell is None:
            if len(tops) != 1:
                raise StructureError(f"{path} has {len(tops)} top cells with shapes; name the one to check")
            self.top = tops[0]
        else:
            index = self.layout.cell_by_name(cell) if self.layout.has_cell(cell) else None
            if index is None:
                raise StructureError(f"{path} has no cell {cell}")
            self.top = self.layout.cell(index)
        self.name = self.top.name
        self.dbu = self.layout.dbu
        self._connect()

    def region(self, name):
        return self.regions[name]

    def _connect(self):
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        shapes, self.regions = {}, {}
        for name, (layer, datatype) in LAYERS.items():
            index = self.layout.find_layer(layer, datatype)
            shapes[name] = l2n.make_layer(index, name) if index is not None else l2n.make_layer(name)
            self.regions[name] = db.Region(self.top.begin_shapes_rec(index)) if index is not None else db.Region()

        # derived layers: gates, source and drain, conducting poly, via3 off the MiM cap
        gate = shapes["poly"] & shapes["diff"]
        sd = shapes["diff"] - shapes["poly"]
        poly = shapes["poly"] - shapes["poly_res"]
        via3 = shapes["via3"] - shapes["capm"]
        capm_via = shapes["via3"] & shapes["capm"]
        for name, region in (("gate", gate), ("sd", sd), ("poly_wire", poly), ("via3_wire", via3),
                             ("capm_via", capm_via)):
            l2n.register(region, name)
            shapes[name] = region

        # conductors and the cuts between them
        for name in ("sd", "tap", "poly_wire", "li", "met1", "met2", "met3", "met4", "met5", "capm"):
            l2n.connect(shapes[name])
        for lower, cut, upper in (("sd", "licon", "li"), ("tap", "licon", "li"), ("poly_wire", "licon", "li"),
                                  ("li", "mcon", "met1"), ("met1", "via", "met2"), ("met2", "via2", "met3"),
                                  ("met3", "via3_wire", "met4"), ("capm", "capm_via", "met4"), ("met4", "via4", "met5")):
            l2n.connect(shapes[lower], shapes[cut])
            l2n.connect(shapes[cut], shapes[upper])
        l2n.connect(shapes["poly_wire"], shapes["gate"])
        l2n.extract_netlist()
        self.l2n, self.shapes = l2n, shapes
        self.gates = (self.regions["poly"] & self.regions["diff"]).merged()
        self.res_bodies = (self.regions["poly"] & self.regions["poly_res"]).merged()
        self.pmos = {p.bbox() for p in self.gates.inside(self.regions["nwell"].merged()).each()}

    def net(self, layer, box):
        """Cluster of the conductor on LAYER at the centre of BOX, or None where there is none."""
        point = box.center()
        net = self.l2n.probe_net(self.shapes[layer], db.DPoint(point.x * self.dbu, point.y * self.dbu))
        return None if net is None else net.cluster_id

    def um(self, box):
        return f"({box.left * self.dbu:.3f}, {box.bottom * self.dbu:.3f})"


def rings(cell):
    """Closed tap loops as Rings, and findings for tap that is not closed."""
    found, findings = [], []
    met1 = cell.region("met1").merged()
    nwell = cell.region("nwell").merged()
    margin = int(round(CLEARANCE / cell.dbu))
    for polygon in cell.region("tap").merged().each():
        if polygon.holes() == 0:
            findings.append(Finding(cell.name, f"guard ring missing or open: tap at {cell.um(polygon.bbox())} "
                                               f"is no closed loop"))
            continue
        loop = db.Region(polygon)
        opening = db.Region(db.Polygon(polygon.bbox())) - loop
        opening = max(opening.each(), key=lambda p: p.area()) if not opening.is_empty() else None
        inner = db.Region(opening).sized(-margin) if opening is not None else db.Region()
        covered = loop & met1
        contacts = (cell.region("licon") & loop).count()
        mcons = (cell.region("mcon") & covered).count()
        if covered.merged().count() != 1 or not any(p.holes() for p in covered.merged().each()):
            findings.append(Finding(cell.name, f"guard ring at {cell.um(polygon.bbox())} has no closed metal1 loop"))
        elif contacts == 0 or mcons == 0:
            findings.append(Finding(cell.name, f"guard ring at {cell.um(polygon.bbox())} has no contacts"))
        # the ring's net, probed just inside its lower left corner
        corner = polygon.bbox().p1
        probe = db.Box(corner.x + 20, corner.y + 20, corner.x + 22, corner.y + 22)
        flavour = "n" if (loop - nwell).is_empty() else "p"
        found.append(Ring(polygon.bbox(), None if inner.is_empty() else inner.bbox(), cell.net("tap", probe), flavour))
    return found, findings


def innermost(box, ring_list):
    """The smallest ring whose opening holds BOX with the clearance, or None."""
    holding = [r for r in ring_list if r.inner is not None and r.inner.contains(box.p1) and r.inner.contains(box.p2)]
    return min(holding, key=lambda r: r.outer.area(), default=None)


def bands(boxes, owner, gap):
    """Boxes grouped into rows, each sorted along x. A row shares one vertical span and one owner
    ring, and no two neighbours in it are more than GAP apart."""
    spans = {}
    for box in boxes:
        spans.setdefault((box.bottom, box.top), []).append(box)
    rows = []
    for _, span in sorted(spans.items()):
        span.sort(key=lambda b: b.left)
        row = [span[0]]
        for box in span[1:]:
            if box.left - row[-1].right > gap or owner.get(box) is not owner.get(row[-1]):
                rows.append(row)
                row = []
            row.append(box)
        rows.append(row)
    return rows


def under_capm(cell):
    """Findings for edges of the lower layers inside or on a MiM unit, one per layer and unit."""
    findings = []
    edges = {name: cell.region(name).merged().edges() for name in UNDER_CAPM}
    for unit in cell.region("capm").merged().each():
        for name in UNDER_CAPM:
            inner = list((edges[name] & db.Region(unit)).each())
            if inner:
                first = min((e.bbox() for e in inner), key=lambda b: (b.left, b.bottom))
                findings.append(Finding(cell.name, f"edge of {name} under capm at {cell.um(first)}"))
    return findings


def end_names(row):
    return (("left", row[0]), ("right", row[-1])) if len(row) > 1 else (("only", row[0]),)


def check_cell(cell):
    """Every finding for one cell, sorted, so that the report does not depend on drawing order."""
    ring_list, findings = rings(cell)
    findings += under_capm(cell)
    gates = [p.bbox() for p in cell.gates.each()]
    bodies = [p.bbox() for p in cell.res_bodies.each()]
    units = [p.bbox() for p in cell.region("capm").merged().each()]
    devices = [("PMOS transistor", b, "n") if b in cell.pmos else ("NMOS transistor", b, "p") for b in gates]
    devices += [("resistor", b, "p") for b in bodies] + [("MiM unit", b, "p") for b in units]
    if devices and not ring_list:
        findings.append(Finding(cell.name, "guard ring missing: no closed loop of tap around the devices"))
        return sorted(set(findings))

    # place every device in its innermost ring
    owner = {}
    for kind, box, flavour in devices:
        ring = innermost(box, ring_list)
        if ring is None:
            findings.append(Finding(cell.name, f"{kind} at {cell.um(box)} lies outside its guard ring"))
            continue
        owner[box] = ring
        if ring.flavour != flavour:
            findings.append(Finding(cell.name, f"{kind} at {cell.um(box)} lies outside a ring of its own type"))

    def ring_net(box):
        return owner[box].net if box in owner else None

    # transistor rows end in dummies, gates on the ring's net
    gap = int(round(ROW_GAP / cell.dbu))
    for row in bands(gates, owner, gap):
        for end, box in end_names(row):
            net = ring_net(box)
            if net is None or cell.net("gate", box) != net:
                findings.append(Finding(cell.name, f"row of transistors at y = {box.bottom * cell.dbu:.3f} "
                                                   f"lacks a dummy at its {end} end"))

    # resistor rows end in dummies, both ends on the ring's net
    poly = cell.region("poly") - cell.region("poly_res")
    for row in bands(bodies, owner, gap):
        for end, box in end_names(row):
            ends = poly.interacting(db.Region(box.enlarged(1, 1))).each()
            nets = {cell.net("poly_wire", piece.bbox()) for piece in ends}
            if ring_net(box) is None or nets != {ring_net(box)}:
                findings.append(Finding(cell.name, f"row of resistors at y = {box.bottom * cell.dbu:.3f} "
                                                   f"lacks a dummy at its {end} end"))

    # MiM arrays have a ring of dummy units, both plates on the ring's net
    if units:
        left, right = min(b.left for b in units), max(b.right for b in units)
        bottom, top = min(b.bottom for b in units), max(b.top for b in units)
        for box in units:
            if box.left != left and box.right != right and box.bottom != bottom and box.top != top:
                continue
            plates = {cell.net("capm", box), cell.net("met3", box)}
            if ring_net(box) is None or plates != {ring_net(box)}:
                findings.append(Finding(cell.name, f"MiM unit at {cell.um(box)} on the array's edge is no dummy"))
    return sorted(set(findings))


def check(path, cell=None):
    return check_cell(Layout(path, cell))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check guard rings and dummies in GDS files.")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    failed = 0
    for path in args.gds:
        try:
            findings = check(path)
        except StructureError as error:
            print(f"FAIL {path}: {error}", flush=True)
            failed += 1
            continue
        name = Path(path).stem
        if findings:
            failed += 1
            for finding in findings:
                print(f"FAIL {finding}", flush=True)
        else:
            print(f"pass {name}", flush=True)
    print(f"structure: {len(args.gds) - failed} of {len(args.gds)} layouts passed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
