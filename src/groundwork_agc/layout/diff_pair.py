"""Common-centroid differential pair"""

from dataclasses import dataclass

from .. import tech
from .cell import Primitive, check_length
from .magic import Script
from .rings import RING_LI_INSET, RING_WIDTH, draw_ring, label_ring
from .rows import BAR_HEIGHT, BAR_TOP, PAD_Y1, STRIP, STRIP_M1, Row
from .shapes import via1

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
        w = self.w
        width = self.row_width()
        step = BUS + BUS_GAP

        # source buses flank the gate buses, so both gates see the same neighbours
        gate_y = {"s_inner": -(BAR_TOP + BAR_HEIGHT + BUS_FIRST)}
        gate_y["ga"] = gate_y["s_inner"] - step
        gate_y["gb"] = gate_y["ga"] - step
        gate_y["s"] = gate_y["gb"] - step

        # a single row gets source buses on both sides of its drain buses; two rows share the
        # drain buses between them, which gives each the same neighbours by mirror symmetry
        first = w + DRAIN_FIRST + BUS / 2
        if self.rows == 1:
            drain_y = {"s_low": first, "da": first + step, "db": first + 2 * step, "s_high": first + 3 * step}
        else:
            drain_y = {"da": first, "db": first + step}
        mirror_at = (w + drain_y["db"] + BUS / 2 + DRAIN_FIRST) / 2

        def flip(row, y):
            return y if row == 0 else 2 * mirror_at - y

        # buses reach the straps that join two rows
        straps = {"ga": -STRAP_PITCH, "s": -2 * STRAP_PITCH, "gb": width + STRAP_PITCH}
        bus_x1 = (straps["s"] if self.rows == 2 else 0) - tech.VIA1_DRAWN
        bus_x2 = (width + 2 * STRAP_PITCH if self.rows == 2 else width) + tech.VIA1_DRAWN

        # each row in its own coordinates, the second mirrored into place
        dummy_pads = []
        for row in range(self.rows):
            part = Script(self.name)
            targets = {net: flip(row, y) for net, y in drain_y.items()}
            pads = self._draw_row(part, gate_y, targets)
            for r in part.rects:
                s.rect(r.layer, r.x1, flip(row, r.y1), r.x2, flip(row, r.y2))
            dummy_pads += [(x, *sorted((flip(row, y1), flip(row, y2)))) for x, y1, y2 in pads]
            for y in gate_y.values():
                s.rect("metal2", bus_x1, flip(row, y) - BUS / 2, bus_x2, flip(row, y) + BUS / 2)
        for y in drain_y.values():
            s.rect("metal2", bus_x1, y - BUS / 2, bus_x2, y + BUS / 2)

        # straps join the gate and source buses of two rows
        if self.rows == 2:
            for net, x in list(straps.items()) + [("s", width + 2 * STRAP_PITCH)]:
                y1, y2 = gate_y[net], flip(1, gate_y[net])
                s.rect("metal1", x - STRIP_M1 / 2, y1, x + STRIP_M1 / 2, y2)
                via1(s, x, y1)
                via1(s, x, y2)

        # ring around everything drawn so far; the dummy gates reach its li
        x1, y1, x2, y2 = s.bbox()
        ring = tuple(tech.snap(v) for v in (x1 - CLEARANCE - RING_WIDTH, y1 - CLEARANCE - RING_WIDTH,
                                             x2 + CLEARANCE + RING_WIDTH, y2 + CLEARANCE + RING_WIDTH))
        draw_ring(s, "p", *ring)
        reach = RING_LI_INSET + tech.LI_WIDTH
        for x, y1, y2 in dummy_pads:
            end = ring[0] + reach if x < width / 2 else ring[2] - reach
            s.rect("locali", min(x, end), y1, max(x, end), y2)

        # ports
        for net in ("da", "db"):
            s.port(net, "metal2", bus_x1, drain_y[net] - 0.1, bus_x1 + 0.2, drain_y[net] + 0.1)
        for net in ("ga", "gb", "s"):
            s.port(net, "metal2", bus_x1, gate_y[net] - 0.1, bus_x1 + 0.2, gate_y[net] + 0.1)
        label_ring(s, "p", *ring)
        return s

    def _draw_row(self, s, gate_y, drain_y):
        """One row with its diffusion bottom at y = 0 and its gate bars below. Returns the dummies' pads."""
        half_via = tech.VIA1_DRAWN / 2
        row = Row("n", self.pattern(0), {"a": "s", "b": "s"}, {"a": "da", "b": "db"}, self.w, self.l)
        strips, gates, dummy_pads = row.draw(s)

        # gate stubs past both gate buses, with a via on the side's own
        for gate in gates:
            s.rect("metal1", gate.x - STRIP_M1 / 2, gate_y["gb"] - half_via, gate.x + STRIP_M1 / 2, PAD_Y1 - tech.M1_MCON_ENC_END)
            via1(s, gate.x, gate_y["g" + gate.side])

        # source and drain strips to their buses
        for strip in strips:
            cx, top, bottom = strip.x, strip.top, strip.bottom
            if strip.net == "s":
                s.rect("metal1", cx - STRIP_M1 / 2, gate_y["s"], cx + STRIP_M1 / 2, top)
                via1(s, cx, gate_y["s"])
                via1(s, cx, gate_y["s_inner"])
                if "s_high" in drain_y:
                    s.rect("metal1", cx - STRIP_M1 / 2, bottom, cx + STRIP_M1 / 2, drain_y["s_high"])
                    via1(s, cx, drain_y["s_low"])
                    via1(s, cx, drain_y["s_high"])
            elif "s_high" in drain_y:
                # every drain strip runs past both drain buses, with a via on its own
                s.rect("metal1", cx - STRIP_M1 / 2, bottom, cx + STRIP_M1 / 2, drain_y["db"] + half_via)
                via1(s, cx, drain_y[strip.net])
            else:
                s.rect("metal1", cx - STRIP_M1 / 2, bottom, cx + STRIP_M1 / 2, drain_y[strip.net])
                via1(s, cx, drain_y[strip.net])
        return dummy_pads
