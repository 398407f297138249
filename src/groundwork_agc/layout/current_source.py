"""Output-only cascoded current source"""

from .. import tech
from .cell import Primitive, check_length
from .current_mirror import core_name, draw_rows
from .rings import FLAVOURS as RING_FLAVOURS
from .rows import FLAVOURS, Row

MAX_FINGER = 10.0          # the widest finger that the blocks take, in um


def pattern(units, outputs):
    """Order of the units along a row: one output's units, or two outputs' in common centroid.

    Two outputs take groups of four in turn abba and baab, so that from four units a side each
    output holds one end of the row, whose outer finger has a source strip of its own beside the
    dummy, and a gradient that curves along the row cancels too.
    """
    if outputs == 1:
        return "a" * units
    return "".join("abba" if index % 2 == 0 else "baab" for index in range(units // 2))


class CurrentSource(Primitive):
    """A current mirror's output side alone: mirror devices in one row, cascodes in a second.

    The mirror gates take vg, the gate line of a reference elsewhere, and the cascode gates vcasc.
    One output (out) or two (outa and outb) in common centroid, each of UNITS two-finger units.
    Sources sit on the ring's net: vss for the NMOS flavour in a p-tap ring, vdd for the PMOS
    flavour in an n-tap ring. With out tied to vg, a single-output source is a line's reference.
    The cascodes may be narrower than the mirror devices (cascode_w), which takes capacitance off
    the outputs where a source loads a fast node.
    """

    template = "current_source"

    def __init__(self, name, flavour, units, w, l, cascode_l=None, outputs=1, cascode_w=None, kit=tech.KIT):
        super().__init__(name, kit)
        if flavour not in FLAVOURS:
            raise tech.ParameterError(f"{name}: flavour {flavour!r} is neither 'n' nor 'p'")
        if outputs not in (1, 2) or isinstance(outputs, bool):
            raise tech.ParameterError(f"{name}: {outputs!r} outputs; a source has one or two")
        if not isinstance(units, int) or isinstance(units, bool) or units < 1:
            raise tech.ParameterError(f"{name}: units must be a whole number of at least 1, not {units!r}")
        if outputs == 2 and units % 2:
            raise tech.ParameterError(
                f"{name}: {units} units a side cannot be placed in common centroid; two outputs take an even count")
        check_length(name, "W", w, tech.MIN_WIDTH)
        if w > MAX_FINGER + 1e-9:
            raise tech.ParameterError(f"{name}: W = {w} um is over the widest finger of {MAX_FINGER} um")
        check_length(name, "L", l, tech.MIN_LENGTH)
        cascode_l = l if cascode_l is None else cascode_l
        check_length(name, "cascode L", cascode_l, tech.MIN_LENGTH)
        cascode_w = w if cascode_w is None else cascode_w
        check_length(name, "cascode W", cascode_w, tech.MIN_WIDTH)
        if cascode_w > w + 1e-9:
            raise tech.ParameterError(f"{name}: cascode W = {cascode_w} um is over the mirror's W = {w} um")
        self.flavour, self.units, self.w, self.l, self.cascode_l = flavour, units, w, l, cascode_l
        self.cascode_w = cascode_w
        self.outputs = outputs
        self.ring = "p" if flavour == "n" else "n"
        self.rail = RING_FLAVOURS[self.ring]["net"]

    @property
    def tops(self):
        return ("out",) if self.outputs == 1 else ("outa", "outb")

    @property
    def inner(self):
        return ("x1",) if self.outputs == 1 else ("x1", "x2")

    def rows(self):
        rail, order = self.rail, pattern(self.units, self.outputs)
        sides = "a" if self.outputs == 1 else "ab"
        inner = dict(zip(sides, self.inner))
        tops = dict(zip(sides, self.tops))
        mirror = Row(self.flavour, order, {side: rail for side in sides}, inner, self.w, self.l)
        cascode = Row(self.flavour, order, inner, tops, self.cascode_w, self.cascode_l)
        return mirror, cascode

    def devices(self):
        """Name, drain, gate, source, length and width of every finger, mirror row first."""
        rail = self.rail
        found = []
        for row, gate, prefix in zip(self.rows(), ("vg", "vcasc"), "mc"):
            strips, gates, dummies, _ = row.layout()
            for index, (_, side, _) in enumerate(gates, 1):
                for finger in (1, 2):
                    found.append((f"{prefix}{side}{index}_{finger}", row.drains[side], gate, row.sources[side], row.l,
                                  row.w))
            for index, (_, net, side) in enumerate(s for s in strips if s[2] == "dummy"):
                found.append((f"d{prefix}{index + 1}", net, rail, net, row.l, row.w))
        return found

    def values(self):
        return {"name": self.name, "flavour": self.flavour, "units": self.units, "outputs": self.outputs,
                "w": self.w, "l": self.l, "cascode_l": self.cascode_l, "cascode_w": self.cascode_w,
                "tops": self.tops,
                "rail": self.rail, "model": FLAVOURS[self.flavour]["model"], "devices": self.devices()}

    def draw(self, ring=True):
        mirror, cascode = self.rows()
        name = self.name if ring else core_name(self.name)
        return draw_rows(name, mirror, cascode, self.ring, self.rail, inner=self.inner,
                         top=self.tops, gate_to=None, ports=(("vg", "gate"),) + self.tops + ("vcasc",), ring=ring)
