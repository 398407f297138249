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
    "met5": (72, 20), "capm": (89, 44),
}
CLEARANCE = 0.3           # device to the inner edge of its ring


class StructureError(RuntimeError):
    """A layout that cannot be read."""


@dataclass(frozen=True, order=True)
class Finding:
    cell: str
    feature: str

    def __str__(self):
        return f"{self.cell}: {self.feature}"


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

    def net(self, layer, box):
        """Cluster of the conductor on LAYER at the centre of BOX, or None where there is none."""
        point = box.center()
        net = self.l2n.probe_net(self.shapes[layer], db.DPoint(point.x * self.dbu, point.y * self.dbu))
        return None if net is None else net.cluster_id

    def um(self, box):
        return f"({box.left * self.dbu:.3f}, {box.bottom * self.dbu:.3f})"


def rings(cell):
    """Closed tap loops and findings for tap that is not closed. Each ring is (outer box, opening, net)."""
    found, findings = [], []
    met1 = cell.region("met1").merged()
    for polygon in cell.region("tap").merged().each():
        if polygon.holes() == 0:
            findings.append(Finding(cell.name, f"guard ring missing or open: tap at {cell.um(polygon.bbox())} "
                                               f"is no closed loop"))
            continue
        loop = db.Region(polygon)
        opening = db.Region(db.Polygon(polygon.bbox())) - loop
        opening = max(opening.each(), key=lambda p: p.area()) if not opening.is_empty() else None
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
        found.append((polygon.bbox(), opening, cell.net("tap", probe)))
    return found, findings


def inside(cell, box, ring_list):
    """The ring whose opening holds BOX with the clearance, or None."""
    margin = int(round(CLEARANCE / cell.dbu))
    for outer, opening, net in ring_list:
        if opening is not None and db.Region(opening).sized(-margin).bbox().contains(box.p1) and \
                db.Region(opening).sized(-margin).bbox().contains(box.p2):
            return outer, opening, net
    return None


def bands(boxes):
    """Boxes grouped into rows by their vertical span, each row sorted along x."""
    rows = {}
    for box in boxes:
        rows.setdefault((box.bottom, box.top), []).append(box)
    return [sorted(row, key=lambda b: b.left) for _, row in sorted(rows.items())]


def end_names(row):
    return (("left", row[0]), ("right", row[-1])) if len(row) > 1 else (("only", row[0]),)


def check_cell(cell):
    """Every finding for one cell, sorted, so that the report does not depend on drawing order."""
    ring_list, findings = rings(cell)
    gates = [p.bbox() for p in cell.gates.each()]
    bodies = [p.bbox() for p in cell.res_bodies.each()]
    units = [p.bbox() for p in cell.region("capm").merged().each()]
    devices = [("transistor", b) for b in gates] + [("resistor", b) for b in bodies] + [("MiM unit", b) for b in units]
    if devices and not ring_list:
        findings.append(Finding(cell.name, "guard ring missing: no closed loop of tap around the devices"))
        return sorted(set(findings))

    # every device inside a ring
    owner = {}
    for kind, box in devices:
        ring = inside(cell, box, ring_list)
        if ring is None:
            findings.append(Finding(cell.name, f"{kind} at {cell.um(box)} lies outside its guard ring"))
        else:
            owner[box] = ring[2]

    # transistor rows end in dummies, gates on the ring's net
    for row in bands(gates):
        for end, box in end_names(row):
            net = owner.get(box)
            if net is None or cell.net("gate", box) != net:
                findings.append(Finding(cell.name, f"row of transistors at y = {box.bottom * cell.dbu:.3f} "
                                                   f"lacks a dummy at its {end} end"))

    # resistor rows end in dummies, both ends on the ring's net
    poly = cell.region("poly") - cell.region("poly_res")
    for row in bands(bodies):
        for end, box in end_names(row):
            ends = poly.interacting(db.Region(box.enlarged(1, 1))).each()
            nets = {cell.net("poly_wire", piece.bbox()) for piece in ends}
            if owner.get(box) is None or nets != {owner[box]}:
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
            if owner.get(box) is None or plates != {owner[box]}:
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
