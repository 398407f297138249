"""Interleaved res_high_po array"""

from dataclasses import dataclass

from .. import tech
from .cell import Primitive, check_length
from .magic import Script
from .current_mirror import CORE_BUS_GAP, TAP, core_name
from .rings import RING_WIDTH, draw_ring, label_ring
from .shapes import spread, via1

JOINS = ("series", "parallel")
PORTS = ("a1", "a2", "b1", "b2")
BUS = 0.30                              # metal2 bus width
BUS_GAP = 0.20
BUS_FIRST = 0.30                        # first bus beyond the end's metal1
STRAP_PITCH = 0.60                      # a core's metal1 columns beside its end dummies
STUB = tech.MCON + 2 * tech.M1_MCON_ENC
CLEARANCE = max(tech.RING_CLEARANCE, tech.RESISTOR_SPACE)


@dataclass(frozen=True)
class Segment:
    name: str
    bottom: str
    top: str
    side: str    # "a", "b" or "dummy"
    index: int   # place in the row, counted from the left dummy


def pack(spans, gap):
    """Track of each (x1, x2) span, first fit in the order given, so that spans on one track keep GAP apart."""
    tracks, found = [], []
    for x1, x2 in spans:
        for index, taken in enumerate(tracks):
            if all(x1 > other[1] + gap or x2 < other[0] - gap for other in taken):
                taken.append((x1, x2))
                found.append(index)
                break
        else:
            tracks.append([(x1, x2)])
            found.append(len(tracks) - 1)
    return found


def model_name(width):
    """The kit's fixed-width subcircuit, such as sky130_fd_pr__res_high_po_0p69."""
    return f"{tech.RESISTOR}_{width:.2f}".replace(".", "p")


class ResistorArray(Primitive):
    """Two equal sections of res_high_po segments placed ABBA along a row, a dummy at each end, p-tap ring."""

    template = "resistor_array"

    def __init__(self, name, segments, w, l, join="series", kit=tech.KIT):
        super().__init__(name, kit)
        if isinstance(w, bool) or not isinstance(w, (int, float)):
            raise tech.ParameterError(f"{name}: W must be a number, not {w!r}")
        if not any(abs(w - width) < 1e-9 for width in tech.RESISTOR_WIDTHS):
            widths = ", ".join(str(width) for width in tech.RESISTOR_WIDTHS)
            raise tech.ParameterError(f"{name}: W = {w} um is not a standard res_high_po width ({widths} um)")
        check_length(name, "L", l, tech.RESISTOR_MIN_LENGTH)
        if isinstance(segments, bool) or not isinstance(segments, int) or segments < 4:
            raise tech.ParameterError(f"{name}: segments must be a whole number of at least 4, not {segments!r}")
        if segments % 2:
            raise tech.ParameterError(f"{name}: {segments} segments is odd; the two sections need equal counts")
        if segments % 4:
            raise tech.ParameterError(
                f"{name}: {segments} segments cannot be placed ABBA; the count must be a multiple of 4")
        if join not in JOINS:
            raise tech.ParameterError(f"{name}: join {join!r} is neither 'series' nor 'parallel'")
        self.segments, self.w, self.l, self.join = segments, w, l, join

    # placement
    def pattern(self):
        return "abba" * (self.segments // 4)

    @property
    def pitch(self):
        return self.w + tech.RESISTOR_SPACE

    @property
    def length(self):
        """L of each segment as Magic extracts it."""
        return tech.snap(self.l + tech.RESISTOR_EXTRACTED_EXTRA)

    def ends(self, side, count):
        """Bottom and top nets of the COUNT segments of one section, in row order."""
        if self.join == "parallel":
            return [(f"{side}1", f"{side}2")] * count
        # a chain from side1 to side2 that turns at alternate ends, so both ports land at the bottom
        nets = [f"{side}1"] + [f"{side}_join{number}" for number in range(1, count)] + [f"{side}2"]
        found = []
        for place in range(count):
            entry, leave = nets[place], nets[place + 1]
            found.append((entry, leave) if place % 2 == 0 else (leave, entry))
        return found

    def devices(self):
        row = ["dummy"] + list(self.pattern()) + ["dummy"]
        per_side = self.segments // 2
        pending = {side: iter(self.ends(side, per_side)) for side in "ab"}
        count = {"a": 0, "b": 0, "dummy": 0}
        found = []
        for index, side in enumerate(row):
            count[side] += 1
            if side == "dummy":
                found.append(Segment(f"dum{count[side]}", "vss", "vss", side, index))
            else:
                bottom, top = next(pending[side])
                found.append(Segment(f"{side}{count[side]}", bottom, top, side, index))
        return found

    def values(self):
        return {"name": self.name, "segments": self.segments, "w": self.w, "l": self.l, "join": self.join,
                "length": self.length, "model": model_name(self.w), "devices": self.devices()}

    # drawing
    def draw(self, ring=True):
        script = Script(self.name if ring else core_name(self.name))
        gap = BUS_GAP if ring else CORE_BUS_GAP
        w, l = self.w, self.l
        devices = self.devices()
        end_y = {"bottom": (-tech.RESISTOR_END, 0.0), "top": (l, l + tech.RESISTOR_END)}

        # bodies, contacted ends and metal1 over each end
        reach = {"bottom": {}, "top": {}}
        dummy_ends = []
        for segment in devices:
            x1 = segment.index * self.pitch
            x2 = x1 + w
            script.rect("xhrpoly", x1, 0, x2, l)
            for end, (y1, y2) in end_y.items():
                script.rect("locali", x1, y1, x2, y2)
                script.rect("xpc", x1, y1, x2, y2)
                script.rect("metal1", x1, y1, x2, y2)
                inset = tech.M1_MCON_ENC_END
                for x in spread(x1 + inset, x2 - inset, tech.MCON, tech.MCON_SPACE):
                    for y in spread(y1 + inset, y2 - inset, tech.MCON, tech.MCON_SPACE):
                        script.rect("viali", x, y, x + tech.MCON, y + tech.MCON)
                if segment.side == "dummy":
                    dummy_ends.append((x1, x2, y1, y2))
                else:
                    reach[end].setdefault(getattr(segment, end), []).append((x1 + x2) / 2)

        # joins on the tracks nearest the ends, ports on full-width tracks outside them
        pad = tech.VIA1_DRAWN / 2 + (tech.VIA1_M1_ENC_END - tech.VIA1_M1_ENC)
        full_width = (self.pitch + w / 2 - pad, self.segments * self.pitch + w / 2 + pad)
        columns = (-STRAP_PITCH, (self.segments + 1) * self.pitch + w + STRAP_PITCH)
        if not ring:
            full_width = (columns[0] - tech.VIA1_DRAWN - TAP, full_width[1])
        labels = {}
        for end, nets in reach.items():
            joins = sorted((net for net in nets if net not in PORTS), key=lambda net: min(nets[net]))
            spans = {net: (min(nets[net]) - pad, max(nets[net]) + pad) for net in joins}
            tracks = dict(zip(joins, pack([spans[net] for net in joins], gap)))
            used = max(tracks.values(), default=-1) + 1
            for offset, net in enumerate(sorted(net for net in nets if net in PORTS)):
                spans[net] = full_width
                tracks[net] = used + offset

            edge, outward = (end_y[end][0], -1) if end == "bottom" else (end_y[end][1], 1)
            for net, (bus_x1, bus_x2) in spans.items():
                y = edge + outward * (BUS_FIRST + BUS / 2 + tracks[net] * (BUS + gap))
                script.rect("metal2", bus_x1, y - BUS / 2, bus_x2, y + BUS / 2)
                for centre in nets[net]:
                    script.rect("metal1", centre - STUB / 2, min(y, edge), centre + STUB / 2, max(y, edge))
                    via1(script, centre, y)
                if net in PORTS:
                    labels[net] = (bus_x1, y)

        # a core ties its dummies' ends to a vss bus below the bottom buses through a column at each side
        if not ring:
            vss_y = script.bbox(["metal2"])[1] - gap - BUS / 2
            script.rect("metal2", full_width[0], vss_y - BUS / 2, columns[1] + tech.VIA1_DRAWN, vss_y + BUS / 2)
            middle = (columns[0] + columns[1]) / 2
            for end_x1, end_x2, end_y1, end_y2 in dummy_ends:
                column = columns[0] if end_x1 < middle else columns[1]
                script.rect("metal1", min(column - STUB / 2, end_x1), end_y1, max(column + STUB / 2, end_x2), end_y2)
            for column in columns:
                script.rect("metal1", column - STUB / 2, vss_y, column + STUB / 2, l + tech.RESISTOR_END)
                via1(script, column, vss_y)
            for net in PORTS:
                bus_x1, y = labels[net]
                script.port(net, "metal2", bus_x1, y - 0.1, bus_x1 + 0.2, y + 0.1)
            script.port("vss", "metal2", full_width[0], vss_y - 0.1, full_width[0] + 0.2, vss_y + 0.1)
            return script

        # ring around everything drawn so far; the dummies' ends reach its metal1 sideways
        x1, y1, x2, y2 = script.bbox()
        ring = tuple(tech.snap(value) for value in (x1 - CLEARANCE - RING_WIDTH, y1 - CLEARANCE - RING_WIDTH,
                                             x2 + CLEARANCE + RING_WIDTH, y2 + CLEARANCE + RING_WIDTH))
        draw_ring(script, "p", *ring)
        middle = (ring[0] + ring[2]) / 2
        for end_x1, end_x2, end_y1, end_y2 in dummy_ends:
            if end_x1 < middle:
                script.rect("metal1", ring[0] + RING_WIDTH / 2, end_y1, end_x2, end_y2)
            else:
                script.rect("metal1", end_x1, end_y1, ring[2] - RING_WIDTH / 2, end_y2)

        # ports
        for net in PORTS:
            bus_x1, y = labels[net]
            script.port(net, "metal2", bus_x1, y - 0.1, bus_x1 + 0.2, y + 0.1)
        label_ring(script, "p", *ring)
        return script
