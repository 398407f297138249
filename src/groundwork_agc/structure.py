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
    "met5": (72, 20), "capm": (89, 44), "nwell": (64, 20), "nsdm": (93, 44), "psdm": (94, 20),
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


@dataclass(frozen=True, eq=False)
class Ring:
    outer: db.Box
    inner: db.Region      # one opening less the clearance, empty where there is no room inside
    net: int | None
    flavour: str | None   # "n" for n-tap in n-well, "p" for p-tap outside it, None for neither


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

        # the implant decides a gate's type, the well only where there is no implant
        def boxes(region):
            return {p.bbox() for p in region.each()}
        self.in_well = boxes(self.gates.inside(self.regions["nwell"].merged()))
        p_implant = boxes(self.gates.inside(self.regions["psdm"].merged()))
        n_implant = boxes(self.gates.inside(self.regions["nsdm"].merged()))
        self.pmos = p_implant | (self.in_well - n_implant)

    def net(self, layer, box):
        """Cluster of the conductor on LAYER at the centre of BOX, or None where there is none."""
        point = box.center()
        net = self.l2n.probe_net(self.shapes[layer], db.DPoint(point.x * self.dbu, point.y * self.dbu))
        return None if net is None else net.cluster_id

    def um(self, box):
        return f"({box.left * self.dbu:.3f}, {box.bottom * self.dbu:.3f})"


def flavour_of(loop, cell):
    """A tap loop's type: n for n-tap in n-well, p for p-tap clear of it, None for anything else."""
    nwell = cell.region("nwell")
    if (loop - nwell).is_empty() and (loop & cell.region("psdm")).is_empty():
        return "n"
    if (loop & nwell).is_empty() and (loop & cell.region("nsdm")).is_empty():
        return "p"
    return None


def holes(polygon):
    return [db.Polygon(list(polygon.each_point_hole(index))) for index in range(polygon.holes())]


def rings(cell):
    """A Ring for every opening of a closed tap loop, and findings for tap that is not closed."""
    found, findings = [], []
    met1 = cell.region("met1").merged()
    margin = int(round(CLEARANCE / cell.dbu))
    taps = list(cell.region("tap").merged().each())
    openings = db.Region([hole for polygon in taps for hole in holes(polygon)])

    # A block draws a straight tap strip over each core inside its ring, so a bar in an opening is no open ring.
    for polygon in taps:
        if polygon.holes() == 0:
            if polygon.is_box() and (db.Region(polygon) - openings).is_empty():
                continue
            findings.append(Finding(cell.name, f"guard ring missing or open: tap at {cell.um(polygon.bbox())} "
                                               f"is no closed loop"))
            continue
        loop = db.Region(polygon)
        covered = loop & met1
        contacts = (cell.region("licon") & loop).count()
        mcons = (cell.region("mcon") & covered).count()
        if covered.merged().count() != 1 or not any(p.holes() for p in covered.merged().each()):
            findings.append(Finding(cell.name, f"guard ring at {cell.um(polygon.bbox())} has no closed metal1 loop"))
        elif contacts == 0 or mcons == 0:
            findings.append(Finding(cell.name, f"guard ring at {cell.um(polygon.bbox())} has no contacts"))
        flavour = flavour_of(loop, cell)
        if flavour is None:
            findings.append(Finding(cell.name, f"guard ring at {cell.um(polygon.bbox())} is neither an n-tap "
                                               f"in n-well nor a p-tap outside it"))

        # the ring's net, probed just inside its lower left corner
        corner = polygon.bbox().p1
        probe = db.Box(corner.x + 20, corner.y + 20, corner.x + 22, corner.y + 22)
        net = cell.net("tap", probe)

        # A tap bar across the opening splits it, so every hole is an opening of its own.
        for hole in holes(polygon):
            found.append(Ring(polygon.bbox(), db.Region(hole).sized(-margin), net, flavour))
    return found, findings


def innermost(box, ring_list):
    """The smallest ring whose opening holds BOX with the clearance, or None."""
    shape = db.Region(box)
    holding = [r for r in ring_list if not r.inner.is_empty() and (shape - r.inner).is_empty()]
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
    """Findings for edges of the lower layers inside a MiM unit, one per layer and unit. An edge that runs
    along the unit's own edge is not under it, because the layer then abuts or covers the plate without
    straddling it."""
    findings = []
    edges = {name: cell.region(name).merged().edges() for name in UNDER_CAPM}
    for unit in cell.region("capm").merged().each():
        for name in UNDER_CAPM:
            inner = list(edges[name].inside_part(db.Region(unit)).each())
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
        wrong_well = "transistor" in kind and (box in cell.in_well) != (flavour == "n")
        if ring.flavour != flavour or wrong_well:
            findings.append(Finding(cell.name, f"{kind} at {cell.um(box)} lies outside a ring of its own type"))

    def ring_net(box):
        return owner[box].net if box in owner else None

    # transistor rows end in dummies, gates on the ring's net
    gap = int(round(ROW_GAP / cell.dbu))
    for row in bands(gates, owner, gap):
        for end, box in end_names(row):
            net = ring_net(box)
            if net is None or cell.net("gate", box) != net:
                findings.append(Finding(cell.name, f"row of transistors at {cell.um(row[0])} "
                                                   f"lacks a dummy at its {end} end"))

    # resistor rows end in dummies, both ends on the ring's net
    poly = cell.region("poly") - cell.region("poly_res")
    for row in bands(bodies, owner, gap):
        for end, box in end_names(row):
            ends = poly.interacting(db.Region(box.enlarged(1, 1))).each()
            nets = {cell.net("poly_wire", piece.bbox()) for piece in ends}
            if ring_net(box) is None or nets != {ring_net(box)}:
                findings.append(Finding(cell.name, f"row of resistors at {cell.um(row[0])} "
                                                   f"lacks a dummy at its {end} end"))

    # MiM arrays have a ring of dummy units, both plates on the ring's net
    # Units no more than the row gap apart form one array, so two arrays side by side are judged apart. A unit
    # with a neighbour on all eight sides lies inside the halo of units grown by half that gap.
    half = gap // 2
    halo = db.Region([box.enlarged(half, half) for box in units]).merged()
    for box in units:
        if (db.Region(box.enlarged(half + 1, half + 1)) - halo).is_empty():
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
