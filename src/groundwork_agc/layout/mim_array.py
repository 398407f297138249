"""Common-centroid MiM capacitor array"""

from dataclasses import dataclass

from .. import tech
from .cell import Primitive, check_length
from .magic import Script
from .rings import RING_WIDTH, draw_ring, label_ring
from .shapes import spread

# Each unit's plate reaches MARGIN past its mimcap, and capm.11 keeps another net's metal3 1.34 um from the
# mimcap, so two units on different bottom plates need 1.54 um between them. Every gap is drawn alike.
MARGIN = 0.2
GAP = 1.6
CONTACT_INSET = 0.2         # mimcapcontact inside the mimcap, over capm.4
PLATE_INSET = 0.1           # metal4 top plate inside the mimcap

# metal5 straps, one a section along each row, centred STRAP_OFFSET above (A) and below (B) the unit centre
STRAP_OFFSET = (tech.M5_WIDTH + tech.M5_SPACE) / 2
MIN_PITCH = 2 * STRAP_OFFSET + tech.M5_WIDTH + tech.M5_SPACE
BUS = 1.6                   # metal4 bus of a section beside the array

# dummy ties, top plate to the frame through via3 just outside the mimcap
TIE_SPACE = 0.3
TIE_VIA_SPACE = 0.2
TIE_OVERLAP = 0.08          # metal4 past the via3 row
FRAME_OUT = 0.8             # frame metal3 past the dummies' outer edges

# bottom plate pads outside the frame
PAD_WIDTH = 1.0
PAD_HEIGHT = 0.8
PAD_CLEARANCE = 1.4         # from the dummies' mimcaps, over capm.11
STUB = 0.5                  # metal2 width under the frame
CORNER_TAB = 0.5            # metal1 from the ring's inner corner to its via1

# the ringless core that a block places: each net drops on metal2 to a bus of its own below the array
CORE_BUS = 0.30             # metal2 bus, as a mirror core's
CORE_STEP = 0.70            # bus pitch, room for a block's via2 and metal3 stub on every bus
CORE_TAP = 0.70             # bus length left free for a block's via2 at its left end
CORE_FIRST = 0.75           # the b pad's lower edge to the first bus
DROP_PAD = {"metal2": 0.37, "metal3": 0.5}   # via pads, as the block router draws them
FOOT = 1.0                  # section bus below its lowest strap, for the via3 of its drop
VIA_DROP = 0.6              # a drop's via2 below its via3, both on one metal3 pad


@dataclass(frozen=True)
class Unit:
    name: str
    top: str
    bottom: str
    side: str    # "a", "b" or "dummy"
    row: int     # place in the grid, counted from the bottom dummy row
    column: int  # counted from the left dummy column


def grid_floor(value):
    return round(int(value / tech.GRID + 1e-6) * tech.GRID, 3)


def check_count(name, what, value):
    if isinstance(value, bool) or not isinstance(value, int):
        raise tech.ParameterError(f"{name}: {what} must be a whole number, not {value!r}")


class MimArray(Primitive):
    """A square grid of cap_mim_m3_1 units in a checkerboard of sections A and B, a ring of dummies, p-tap ring."""

    template = "mim_array"

    def __init__(self, name, rows, columns, unit, kit=tech.KIT):
        super().__init__(name, kit)
        check_count(name, "rows", rows)
        check_count(name, "columns", columns)
        # Magic's w and l of a mimcap that is not square need not follow its sides, so every unit is square
        check_length(name, "unit", unit, tech.MIM_MIN_WIDTH)
        grid = f"{rows}x{columns}"
        if rows != columns:
            raise tech.ParameterError(f"{name}: the active grid {grid} is not square")
        if rows % 2:
            raise tech.ParameterError(
                f"{name}: the active grid {grid} is odd; two equal common-centroid sections need an even side")
        if rows < 2:
            raise tech.ParameterError(
                f"{name}: the active grid {grid} is too small; two equal common-centroid sections need 2x2")
        self.rows, self.columns, self.unit = rows, columns, unit

    # placement
    @property
    def pitch(self):
        return tech.snap(max(self.unit + GAP, MIN_PITCH))

    @property
    def span(self):
        """Outer edge of the dummy ring's mimcaps, from the origin, in x and in y."""
        return tech.snap((self.rows + 1) * self.pitch + self.unit)

    def side(self, row, column):
        if row in (0, self.rows + 1) or column in (0, self.columns + 1):
            return "dummy"
        return "a" if (row + column) % 2 == 0 else "b"

    def devices(self):
        count = {"a": 0, "b": 0, "dummy": 0}
        found = []
        for row in range(self.rows + 2):
            for column in range(self.columns + 2):
                side = self.side(row, column)
                count[side] += 1
                if side == "dummy":
                    found.append(Unit(f"dum{count[side]}", "vss", "vss", side, row, column))
                else:
                    found.append(Unit(f"{side}{count[side]}", f"t{side}", "b", side, row, column))
        return found

    def values(self):
        return {"name": self.name, "rows": self.rows, "columns": self.columns, "unit": self.unit,
                "model": tech.MIM, "devices": self.devices()}

    # drawing
    def draw(self, ring=True):
        script = Script(self.name if ring else f"{self.name}_core")
        n, unit, pitch, span = self.rows, self.unit, self.pitch, self.span
        # A unit side that is an odd number of grid steps has no centre on the grid, so its centre is taken
        # half a step low and everything drawn about it stays on the grid.
        half = grid_floor(unit / 2)
        via4 = tech.VIA4_DRAWN / 2

        # units: mimcap, a contact band between the two strap landings, metal4 plate over both landings
        plate_x = max(half - PLATE_INSET, via4)
        plate_y = max(half - PLATE_INSET, STRAP_OFFSET + via4)
        contact_x = half - CONTACT_INSET
        contact_y = min(half - CONTACT_INSET, STRAP_OFFSET - via4 - PLATE_INSET)
        centres = {}
        for device in self.devices():
            x, y = device.column * pitch + half, device.row * pitch + half
            centres[device] = (x, y)
            script.rect("mimcap", x - half, y - half, x - half + unit, y - half + unit)
            script.rect("mimcapcontact", x - contact_x, y - contact_y, x + contact_x, y + contact_y)
            script.rect("metal4", x - plate_x, y - plate_y, x + plate_x, y + plate_y)

        # bottom plate b under the active units, and the dummies' frame around it
        inner, outer = pitch - MARGIN, n * pitch + unit + MARGIN
        script.rect("metal3", inner, inner, outer, outer)
        self.frame(script, -FRAME_OUT, span + FRAME_OUT, unit + MARGIN, (n + 1) * pitch - MARGIN)

        # dummy top plates tied down to the frame on their outer side
        reach = TIE_SPACE + tech.VIA3_DRAWN + TIE_OVERLAP
        for device, (x, y) in centres.items():
            if device.side != "dummy":
                continue
            if device.row in (0, n + 1):
                outward = -1 if device.row == 0 else 1
                edge = y - half if device.row == 0 else y - half + unit
                script.rect("metal4", x - plate_x, y, x + plate_x, edge + outward * reach)
                for cut in spread(x - plate_x + 0.1, x + plate_x - 0.1, tech.VIA3_DRAWN, TIE_VIA_SPACE):
                    near = edge + outward * TIE_SPACE
                    script.rect("via3", cut, near, cut + tech.VIA3_DRAWN, near + outward * tech.VIA3_DRAWN)
            else:
                outward = -1 if device.column == 0 else 1
                edge = x - half if device.column == 0 else x - half + unit
                script.rect("metal4", x, y - plate_y, edge + outward * reach, y + plate_y)
                for cut in spread(y - plate_y + 0.1, y + plate_y - 0.1, tech.VIA3_DRAWN, TIE_VIA_SPACE):
                    near = edge + outward * TIE_SPACE
                    script.rect("via3", near, cut, near + outward * tech.VIA3_DRAWN, cut + tech.VIA3_DRAWN)

        # section buses beside the dummies, A on the left and B on the right
        left = min(r.x1 for r in script.rects if r.layer == "metal4")
        bus_x2 = left - tech.M4_SPACE_WIDE
        bus_x1 = bus_x2 - BUS
        centre_rows = [row * pitch + half for row in range(1, n + 1)]
        low = centre_rows[0] + STRAP_OFFSET - tech.M5_WIDTH / 2
        high = centre_rows[-1] + STRAP_OFFSET + tech.M5_WIDTH / 2
        script.rect("metal4", bus_x1, low, bus_x2, high)
        script.rect("metal4", span - bus_x2, span - high, span - bus_x1, span - low)

        # Each section's straps run from its bus across the whole active row, so A and B are turned
        # copies of each other and see the same bottom plate and dummies.
        far = n * pitch + max(unit, unit - half + via4 + tech.VIA4_M5_ENC)
        for y in centre_rows:
            ya, yb = y + STRAP_OFFSET, y - STRAP_OFFSET
            script.rect("metal5", bus_x1, ya - tech.M5_WIDTH / 2, far, ya + tech.M5_WIDTH / 2)
            script.rect("metal5", span - far, yb - tech.M5_WIDTH / 2, span - bus_x1, yb + tech.M5_WIDTH / 2)
            self.via4(script, (bus_x1 + bus_x2) / 2, ya)
            self.via4(script, span - (bus_x1 + bus_x2) / 2, yb)
        for device, (x, y) in centres.items():
            if device.side == "a":
                self.via4(script, x, y + STRAP_OFFSET)
            elif device.side == "b":
                self.via4(script, x, y - STRAP_OFFSET)

        # b leaves through the middle gap to a pad below the frame, and by the same path above it
        middle = (n // 2) * pitch + unit + grid_floor((pitch - unit) / 2)
        pad_top = -max(PAD_CLEARANCE, FRAME_OUT + tech.M3_SPACE_WIDE)
        pad_y = pad_top - PAD_HEIGHT / 2
        sheet_y = pitch + MARGIN + tech.VIA2_DRAWN / 2
        landing = tech.VIA2_DRAWN / 2 + tech.VIA2_M2_ENC_END
        for turned in (False, True):
            pad = (pad_top - PAD_HEIGHT, pad_top, pad_y, sheet_y, pad_y - landing, sheet_y + landing)
            bottom, top, pad_via, sheet_via, stub_low, stub_high = (span - y if turned else y for y in pad)
            script.rect("metal3", middle - PAD_WIDTH / 2, bottom, middle + PAD_WIDTH / 2, top)
            script.rect("metal2", middle - STUB / 2, stub_low, middle + STUB / 2, stub_high)
            self.via2(script, middle, pad_via)
            self.via2(script, middle, sheet_via)

        if not ring:
            return self.core_buses(script, bus_x1, bus_x2, low, high, middle, pad_top - PAD_HEIGHT, pad_y)

        # p-tap ring around everything
        x1, y1, x2, y2 = script.bbox()
        clearance = tech.RING_CLEARANCE + RING_WIDTH
        ring = tuple(tech.snap(value) for value in (x1 - clearance, y1 - clearance, x2 + clearance, y2 + clearance))
        draw_ring(script, "p", *ring)

        # frame to ring at each corner: via2 in the frame corner, metal2 to a via1 on a metal1 tab off the ring
        corner = -FRAME_OUT / 2
        via1 = tech.VIA1_DRAWN / 2
        for flip_x in (False, True):
            for flip_y in (False, True):
                frame_x = span - corner if flip_x else corner
                frame_y = span - corner if flip_y else corner
                ring_x = ring[2] - RING_WIDTH if flip_x else ring[0] + RING_WIDTH
                ring_y = ring[3] - RING_WIDTH if flip_y else ring[1] + RING_WIDTH
                inward_x, inward_y = (-1 if flip_x else 1), (-1 if flip_y else 1)
                via_x = ring_x + inward_x * CORNER_TAB / 2
                via_y = ring_y + inward_y * CORNER_TAB / 2
                script.rect("metal1", ring_x - inward_x * RING_WIDTH / 2, ring_y - inward_y * RING_WIDTH / 2,
                            ring_x + inward_x * CORNER_TAB, ring_y + inward_y * CORNER_TAB)
                script.rect("via1", via_x - via1, via_y - via1, via_x + via1, via_y + via1)
                script.rect("metal2", via_x - inward_x * (via1 + 0.05), via_y - inward_y * (via1 + 0.05),
                            frame_x + inward_x * (tech.VIA2_DRAWN / 2 + tech.VIA2_M2_ENC_END),
                            frame_y + inward_y * (tech.VIA2_DRAWN / 2 + tech.VIA2_M2_ENC_END))
                self.via2(script, frame_x, frame_y)

        # ports
        script.port("ta", "metal4", bus_x1 + 0.2, low + 0.2, bus_x1 + 0.4, low + 0.4)
        script.port("tb", "metal4", span - bus_x1 - 0.4, span - low - 0.4, span - bus_x1 - 0.2, span - low - 0.2)
        script.port("b", "metal3", middle - 0.1, pad_y - 0.1, middle + 0.1, pad_y + 0.1)
        label_ring(script, "p", *ring)
        return script

    def core_buses(self, script, bus_x1, bus_x2, low, high, middle, pad_bottom, pad_y):
        """Metal2 buses below the array for ta, vss, b and tb, in that order downwards, each from the
        core's left edge to its net's drop, so that no drop crosses another net's bus."""
        span = self.span
        # each section bus reaches FOOT below its lowest strap, so that its via3 stands clear of the via4s
        script.rect("metal4", bus_x1, low - FOOT, bus_x2, low)
        script.rect("metal4", span - bus_x2, span - high - FOOT, span - bus_x1, span - high)
        drops = {
            "ta": ((bus_x1 + bus_x2) / 2, low - FOOT / 2, "metal4"),
            "vss": (-FRAME_OUT / 2, -FRAME_OUT / 2, "metal3"),                 # the frame's lower left corner
            "b": (middle, pad_y, "metal2"),                                     # the bottom plate's pad stub
            "tb": (span - (bus_x1 + bus_x2) / 2, span - high - FOOT / 2, "metal4"),
        }
        left = tech.snap(bus_x1 - CORE_TAP)
        y = tech.snap(pad_bottom - CORE_FIRST)
        for net, (x, top, layer) in drops.items():
            x, top = tech.snap(x), tech.snap(top)
            if layer == "metal4":
                self.via3(script, x, top)
                script.rect("metal3", x - DROP_PAD["metal3"] / 2, top - VIA_DROP - DROP_PAD["metal3"] / 2,
                            x + DROP_PAD["metal3"] / 2, top + DROP_PAD["metal3"] / 2)
                top = tech.snap(top - VIA_DROP)
            if layer in ("metal4", "metal3"):
                self.via2(script, x, top)
                script.rect("metal2", x - DROP_PAD["metal2"] / 2, top - DROP_PAD["metal2"] / 2,
                            x + DROP_PAD["metal2"] / 2, top + DROP_PAD["metal2"] / 2)
            script.rect("metal2", x - CORE_BUS / 2, y - CORE_BUS / 2, x + CORE_BUS / 2, top)
            script.rect("metal2", left, y - CORE_BUS / 2, x + CORE_BUS / 2, y + CORE_BUS / 2)
            script.port(net, "metal2", left, y - 0.1, left + 0.2, y + 0.1)
            y = tech.snap(y - CORE_STEP)
        return script

    @staticmethod
    def via3(script, x, y):
        half = tech.VIA3_DRAWN / 2
        script.rect("via3", x - half, y - half, x + half, y + half)

    @staticmethod
    def frame(script, out1, out2, in1, in2):
        """A metal3 loop whose outer edge is the square (out1, out2) and whose opening is the square (in1, in2)."""
        script.rect("metal3", out1, out1, out2, in1)
        script.rect("metal3", out1, in2, out2, out2)
        script.rect("metal3", out1, in1, in1, in2)
        script.rect("metal3", in2, in1, out2, in2)

    @staticmethod
    def via2(script, x, y):
        half = tech.VIA2_DRAWN / 2
        script.rect("via2", x - half, y - half, x + half, y + half)

    @staticmethod
    def via4(script, x, y):
        half = tech.VIA4_DRAWN / 2
        script.rect("via4", x - half, y - half, x + half, y + half)
