"""Common-centroid differential pair"""

from dataclasses import dataclass

from .. import tech
from .cell import Primitive, check_length
from .magic import Script
from .rings import RING_LI_INSET, RING_WIDTH, draw_ring, label_ring
from .shapes import licon_column, mcon_column, via1

STRIP = tech.LICON + 2 * 0.06           # contacted source or drain strip between two gates
CONTACT_END = tech.LICON_DIFF_ENC_END   # contacts start this far inside the diffusion
BAR_TOP = 0.25                          # gate bar below the diffusion, poly.4 with room for li
BAR_HEIGHT = 0.30
STRIP_M1 = tech.MCON + 2 * tech.M1_MCON_ENC
BUS = 0.30                              # metal2 bus width
BUS_GAP = 0.20
BUS_FIRST = 0.45                        # first gate bus below the bar
DRAIN_FIRST = 0.30                      # first drain bus above the diffusion
STRAP_PITCH = 0.60                      # metal1 straps at the row ends
CLEARANCE = max(tech.RING_CLEARANCE, tech.DIFF_TO_TAP_MV)


@dataclass(frozen=True)
class Finger:
    name: str
    drain: str
    gate: str
    source: str
    side: str   # "a", "b" or "dummy"
    row: int
    x: float    # left edge of the gate in the row


def abba(units):
    """ABBA order for UNITS two-finger units a side, repeated."""
    return ("abba" * (units // 2))


class DiffPair(Primitive):
    """NMOS pair of two-finger units (source, drain, source) in ABBA rows, a dummy at each row end, p-tap ring."""

    template = "diff_pair"

    def __init__(self, name, fingers, w, l, rows=1, kit=tech.KIT):
        super().__init__(name, kit)
        check_length(name, "W", w, tech.MIN_WIDTH)
        check_length(name, "L", l, tech.MIN_LENGTH)
        if not isinstance(fingers, int) or fingers < 4:
            raise tech.ParameterError(f"{name}: fingers a side must be a whole number of at least 4, not {fingers!r}")
        if fingers % 2:
            raise tech.ParameterError(f"{name}: {fingers} fingers a side is odd; each side is built of two-finger units")
        if not isinstance(rows, int) or rows not in (1, 2):
            raise tech.ParameterError(f"{name}: rows must be 1 or 2, not {rows!r}")
        units = fingers // 2
        if units % rows or (units // rows) % 2:
            raise tech.ParameterError(
                f"{name}: {units} units a side cannot be placed ABBA in {rows} row(s); each row needs an even count a side")
        self.fingers, self.w, self.l, self.rows = fingers, w, l, rows
        self.units_per_row = units // rows

    # placement
    def pattern(self, row):
        """Side of each unit in a row. Both rows read ABBA, so a drain column of the two rows lands on one bus."""
        return abba(self.units_per_row)

    @property
    def pitch(self):
        return STRIP + self.l

    def row_width(self):
        gates = 2 * len(self.pattern(0)) + 2
        return (gates + 1) * STRIP + gates * self.l

    def devices(self):
        count = {"a": 0, "b": 0, "dummy": 0}
        found = []
        for row in range(self.rows):
            sides = ["dummy"] + [side for side in self.pattern(row) for _ in range(2)] + ["dummy"]
            for index, side in enumerate(sides):
                count[side] += 1
                x = STRIP + index * self.pitch
                if side == "dummy":
                    found.append(Finger(f"dum{count[side]}", "s", "vss", "s", side, row, x))
                else:
                    found.append(Finger(f"{side}{count[side]}", f"d{side}", f"g{side}", "s", side, row, x))
        return found

    def values(self):
        return {"name": self.name, "fingers": self.fingers, "w": self.w, "l": self.l, "rows": self.rows,
                "model": tech.NFET, "devices": self.devices()}

    # drawing
    def draw(self):
        s = Script(self.name)
        w, l = self.w, self.l
        width = self.row_width()
        step = BUS + BUS_GAP
        half_via = tech.VIA1_DRAWN / 2

        # source buses flank the gate buses, so both gates see the same neighbours
        bus_y = {"s_inner": -(BAR_TOP + BAR_HEIGHT + BUS_FIRST)}
        bus_y["ga"] = bus_y["s_inner"] - step
        bus_y["gb"] = bus_y["ga"] - step
        bus_y["s"] = bus_y["gb"] - step

        # drains: a single row gets source buses on both sides of its drain buses; two rows share
        # the drain buses between them, which gives each the same neighbours by mirror symmetry
        first = w + DRAIN_FIRST + BUS / 2
        if self.rows == 1:
            drain_y = {"s_low": first, "da": first + step, "db": first + 2 * step, "s_high": first + 3 * step}
        else:
            drain_y = {"da": first, "db": first + step}

        # rows: the second is mirrored above the shared drain buses
        mirror_at = (w + drain_y["db"] + BUS / 2 + DRAIN_FIRST) / 2

        def y_of(row, y):
            return y if row == 0 else 2 * mirror_at - y

        def box(layer, row, x1, y1, x2, y2):
            s.rect(layer, x1, y_of(row, y1), x2, y_of(row, y2))

        left_strap = [-STRAP_PITCH, -2 * STRAP_PITCH]
        right_strap = [width + STRAP_PITCH, width + 2 * STRAP_PITCH]
        bus_x1 = (left_strap[-1] if self.rows == 2 else 0) - tech.VIA1_DRAWN
        bus_x2 = (right_strap[-1] if self.rows == 2 else width) + tech.VIA1_DRAWN

        for row in range(self.rows):
            sides = ["dummy"] + [side for side in self.pattern(row) for _ in range(2)] + ["dummy"]

            # diffusion and gates
            box("mvndiff", row, 0, 0, width, w)
            for index, side in enumerate(sides):
                x = STRIP + index * self.pitch
                box("poly", row, x, -BAR_TOP, x + l, w + tech.POLY_EXT_GATE)

            # gate bars with a poly contact; dummies run to the ring on li
            pad_y1, pad_y2 = -BAR_TOP - BAR_HEIGHT + 0.08, -BAR_TOP - 0.05
            for index, side in enumerate(sides):
                x = STRIP + index * self.pitch
                if side == "dummy":
                    box("poly", row, x, -BAR_TOP - BAR_HEIGHT, x + l, -BAR_TOP)
                    centre = x + l / 2
                    box("polycont", row, centre - tech.LICON / 2, pad_y1, centre + tech.LICON / 2, pad_y2)
                    outward = -1000 if index == 0 else width + 1000
                    box("locali", row, min(centre, outward), pad_y1, max(centre, outward), pad_y2)
                    box("locali", row, centre - tech.LICON / 2 - tech.LI_ENC_END, pad_y1,
                        centre + tech.LICON / 2 + tech.LI_ENC_END, pad_y2)
                elif index % 2 == 1:
                    box("poly", row, x, -BAR_TOP - BAR_HEIGHT, x + 2 * l + STRIP, -BAR_TOP)
                    centre = x + l + STRIP / 2
                    box("polycont", row, centre - tech.LICON / 2, pad_y1, centre + tech.LICON / 2, pad_y2)
                    box("locali", row, centre - tech.LICON / 2 - tech.LI_ENC_END - 0.01, pad_y1,
                        centre + tech.LICON / 2 + tech.LI_ENC_END + 0.01, pad_y2)
                    box("viali", row, centre - tech.MCON / 2, pad_y1, centre + tech.MCON / 2, pad_y2)
                    pad = tech.MCON / 2 + tech.M1_MCON_ENC_END
                    box("metal1", row, centre - pad, pad_y1 - tech.M1_MCON_ENC_END, centre + pad,
                        pad_y2 + tech.M1_MCON_ENC_END)
                    # stub down past both gate buses, with a via on the side's own
                    box("metal1", row, centre - STRIP_M1 / 2, bus_y["gb"] - half_via, centre + STRIP_M1 / 2, pad_y1)
                    s_via(s, centre, y_of(row, bus_y["g" + side]))

            # source and drain strips
            roles = ["s", "s"] + [r for side in self.pattern(row) for r in ("d" + side, "s")] + ["s"]
            for index, role in enumerate(roles):
                x = index * self.pitch
                cx = x + STRIP / 2
                lo, hi = licon_column_row(s, row, y_of, x + (STRIP - tech.LICON) / 2, CONTACT_END, w - CONTACT_END)
                box("locali", row, cx - tech.LICON / 2, lo - tech.LI_ENC_END, cx + tech.LICON / 2, hi + tech.LI_ENC_END)
                m_lo, m_hi = mcon_column_row(s, row, y_of, cx - tech.MCON / 2, lo, hi)
                top = m_hi + tech.M1_MCON_ENC_END
                bottom = m_lo - tech.M1_MCON_ENC_END
                if role == "s":
                    box("metal1", row, cx - STRIP_M1 / 2, bus_y["s"], cx + STRIP_M1 / 2, top)
                    s_via(s, cx, y_of(row, bus_y["s"]))
                    s_via(s, cx, y_of(row, bus_y["s_inner"]))
                    if self.rows == 1:
                        box("metal1", row, cx - STRIP_M1 / 2, bottom, cx + STRIP_M1 / 2, drain_y["s_high"])
                        s_via(s, cx, drain_y["s_low"])
                        s_via(s, cx, drain_y["s_high"])
                elif self.rows == 1:
                    # every drain strip runs past both drain buses, with a via on its own
                    box("metal1", row, cx - STRIP_M1 / 2, bottom, cx + STRIP_M1 / 2, drain_y["db"] + half_via)
                    s_via(s, cx, drain_y[role])
                else:
                    box("metal1", row, cx - STRIP_M1 / 2, bottom, cx + STRIP_M1 / 2, y_of(row, drain_y[role]))
                    s_via(s, cx, drain_y[role])

            # metal2 buses of this row
            for y in bus_y.values():
                box("metal2", row, bus_x1, y - BUS / 2, bus_x2, y + BUS / 2)
        for y in drain_y.values():
            s.rect("metal2", bus_x1, y - BUS / 2, bus_x2, y + BUS / 2)

        # straps join the gate and source buses of two rows
        if self.rows == 2:
            for x, net in ((left_strap[0], "ga"), (left_strap[1], "s"), (right_strap[0], "gb"), (right_strap[1], "s")):
                y1, y2 = bus_y[net], y_of(1, bus_y[net])
                s.rect("metal1", x - STRIP_M1 / 2, y1, x + STRIP_M1 / 2, y2)
                s_via(s, x, y1)
                s_via(s, x, y2)

        # ring around everything drawn so far
        x1, y1, x2, y2 = s.bbox([r.layer for r in s.rects if r.layer != "locali"])
        ring = (x1 - CLEARANCE - RING_WIDTH, y1 - CLEARANCE - RING_WIDTH,
                x2 + CLEARANCE + RING_WIDTH, y2 + CLEARANCE + RING_WIDTH)
        ring = tuple(tech.snap(v) for v in ring)
        self._clip_dummy_li(s, ring)
        draw_ring(s, "p", *ring)

        # ports
        for net in ("da", "db"):
            y = drain_y[net]
            s.port(net, "metal2", bus_x1, y - 0.1, bus_x1 + 0.2, y + 0.1)
        for net in ("ga", "gb", "s"):
            y = bus_y[net]
            s.port(net, "metal2", bus_x1, y - 0.1, bus_x1 + 0.2, y + 0.1)
        label_ring(s, "p", *ring)
        return s

    @staticmethod
    def _clip_dummy_li(script, ring):
        """End each dummy's li inside the ring's li, which it joins."""
        x1, _, x2, _ = ring
        inner_left = x1 + RING_LI_INSET + 0.1
        inner_right = x2 - RING_LI_INSET - 0.1
        kept = []
        for r in script.rects:
            if r.layer == "locali" and (r.x1 < inner_left or r.x2 > inner_right):
                r = type(r)(r.layer, max(r.x1, inner_left), r.y1, min(r.x2, inner_right), r.y2)
            kept.append(r)
        script.rects[:] = kept


def s_via(script, x, y):
    via1(script, x, y)


def licon_column_row(script, row, y_of, x1, y1, y2):
    """licon_column in row coordinates; returns the row-coordinate extent."""
    start = len(script.rects)
    lo, hi = licon_column(script, "mvndiffc", x1, y1, y2)
    if row:
        _mirror_from(script, start, y_of)
    return lo, hi


def mcon_column_row(script, row, y_of, x1, y1, y2):
    start = len(script.rects)
    lo, hi = mcon_column(script, x1, y1, y2)
    if row:
        _mirror_from(script, start, y_of)
    return lo, hi


def _mirror_from(script, start, y_of):
    for i in range(start, len(script.rects)):
        r = script.rects[i]
        a, b = sorted((y_of(1, r.y1), y_of(1, r.y2)))
        script.rects[i] = type(r)(r.layer, r.x1, a, r.x2, b)
