"""Cascoded current mirror"""

from .. import tech
from .cell import Primitive, check_length
from .magic import Script
from .rings import FLAVOURS as RING_FLAVOURS
from .rings import RING_LI_INSET, RING_WIDTH, draw_ring, label_ring
from .rows import BAR_HEIGHT, BAR_TOP, FLAVOURS, STRIP_M1, Row
from .shapes import via1

BUS = 0.30
BUS_GAP = 0.20
CORE_BUS_GAP = 0.40                     # room for a via2 and a metal3 stub on every bus of a core
TAP = 0.70                              # bus length left free for a block's via2 at its left end
BUS_FIRST = 0.45                        # first bus below a row's gate pads
DRAIN_FIRST = 0.30                      # first bus above a row
STRAP_PITCH = 0.60
RATIOS = (1, 2, 3, 4)


def pattern(ratio):
    """Common-centroid order of two reference units (a) and 2 x RATIO output units (b)."""
    left = "b" * (ratio // 2) + "a" + "b" * (ratio - ratio // 2)
    return left + left[::-1]


class CurrentMirror(Primitive):
    """Wide-swing cascoded mirror: mirror devices in one common-centroid row, cascodes in a second.

    The reference current enters the reference cascode's drain (iref), which also drives the mirror
    gates. The cascode gates take vcasc from outside. Sources sit on the ring's net: vss for the
    NMOS flavour in a p-tap ring, vdd for the PMOS flavour in an n-tap ring.
    """

    template = "current_mirror"

    def __init__(self, name, flavour, ratio, w, l, cascode_l=None, kit=tech.KIT):
        super().__init__(name, kit)
        if flavour not in FLAVOURS:
            raise tech.ParameterError(f"{name}: flavour {flavour!r} is neither 'n' nor 'p'")
        if not isinstance(ratio, int) or isinstance(ratio, bool) or ratio not in RATIOS:
            raise tech.ParameterError(
                f"{name}: ratio 1:{ratio} cannot be placed; the layout places 1:N for N in {RATIOS}")
        check_length(name, "W", w, tech.MIN_WIDTH)
        check_length(name, "L", l, tech.MIN_LENGTH)
        cascode_l = l if cascode_l is None else cascode_l
        check_length(name, "cascode L", cascode_l, tech.MIN_LENGTH)
        self.flavour, self.ratio, self.w, self.l, self.cascode_l = flavour, ratio, w, l, cascode_l
        self.ring = "p" if flavour == "n" else "n"
        self.rail = RING_FLAVOURS[self.ring]["net"]

    # placement
    def rows(self):
        rail, order = self.rail, pattern(self.ratio)
        mirror = Row(self.flavour, order, {"a": rail, "b": rail}, {"a": "x1", "b": "x2"}, self.w, self.l)
        cascode = Row(self.flavour, order, {"a": "x1", "b": "x2"}, {"a": "iref", "b": "out"}, self.w, self.cascode_l)
        return mirror, cascode

    def devices(self):
        """Name, drain, gate, source and length of every finger, mirror row first."""
        rail = self.rail
        found = []
        for row, gate in zip(self.rows(), ("iref", "vcasc")):
            strips, gates, dummies, _ = row.layout()
            for index, (_, side, _) in enumerate(gates, 1):
                for finger in (1, 2):
                    prefix = {"iref": "m", "vcasc": "c"}[gate] + side
                    found.append((f"{prefix}{index}_{finger}", row.drains[side], gate, row.sources[side], row.l))
            for index, (_, net, side) in enumerate(s for s in strips if s[2] == "dummy"):
                found.append((f"d{'m' if gate == 'iref' else 'c'}{index + 1}", net, rail, net, row.l))
        return found

    def values(self):
        return {"name": self.name, "flavour": self.flavour, "ratio": self.ratio, "w": self.w, "l": self.l,
                "cascode_l": self.cascode_l,
                "rail": self.rail, "model": FLAVOURS[self.flavour]["model"], "devices": self.devices()}

    # drawing
    def draw(self, ring=True):
        mirror, cascode = self.rows()
        name = self.name if ring else core_name(self.name)
        return draw_rows(name, mirror, cascode, self.ring, self.rail, inner=("x1", "x2"),
                         top=("iref", "out"), gate_to="iref", ports=("iref", "out", "vcasc"), ring=ring)


def core_name(name):
    return f"{name}_core"


def draw_rows(name, mirror, cascode, ring_flavour, rail, inner, top, gate_to, ports, ring=True):
    """Draw a mirror row and a cascode row over it, their metal2 buses and the ring.

    INNER names the nets between the rows (one bus for each below and above), TOP the cascode drains
    above the cascode row. GATE_TO names the top net that the mirror gates are strapped to, or None
    where the gate bus is a port of its own, "gate". PORTS are labelled on metal2 in their order, each
    a bus's name or a pair of a label and the bus it marks.
    """
    s = Script(name)
    step = BUS + (BUS_GAP if ring else CORE_BUS_GAP)
    width = max(mirror.width, cascode.width)
    shift = {0: tech.snap((width - mirror.width) / 2), 1: tech.snap((width - cascode.width) / 2)}

    # buses from the bottom: rail, mirror gates, then the inner nets above the mirror row; the inner
    # nets again and vcasc below the cascode row, then the top nets above it
    pad_drop = BAR_TOP + BAR_HEIGHT + BUS_FIRST
    y = {"gate": -pad_drop}
    y["rail"] = y["gate"] - step
    level = mirror.w + DRAIN_FIRST + BUS / 2
    for suffix in ("_low", "_high"):
        for net in inner:
            y[net + suffix] = level
            level += step
    y["vcasc"] = level
    base = y["vcasc"] + pad_drop
    level = base + cascode.w + DRAIN_FIRST + BUS / 2
    for net in top:
        y[net] = level
        level += step if ring else 2 * step

    straps = {inner[0]: -STRAP_PITCH}
    if gate_to is not None:
        straps["gate"] = -2 * STRAP_PITCH
    if len(inner) > 1:
        straps[inner[1]] = width + STRAP_PITCH
    bus_x1 = min(straps.values()) - tech.VIA1_DRAWN
    bus_x2 = max(max(straps.values()), width + STRAP_PITCH) + tech.VIA1_DRAWN
    if not ring:
        columns = (min(straps.values()) - STRAP_PITCH, max(max(straps.values()), width) + STRAP_PITCH)
        bus_x1 = columns[0] - tech.VIA1_DRAWN - TAP
        bus_x2 = columns[1] + tech.VIA1_DRAWN

    # rows, each in its own coordinates
    dummy_pads, rail_strips = [], []
    for index, (row, y0) in enumerate(((mirror, 0.0), (cascode, base))):
        part = Script(name)
        strips, gates, pads = row.draw(part)
        dx = shift[index]
        for r in part.rects:
            s.rect(r.layer, r.x1 + dx, r.y1 + y0, r.x2 + dx, r.y2 + y0)
        dummy_pads += [(x + dx, y1 + y0, y2 + y0) for x, y1, y2 in pads]
        half = STRIP_M1 / 2
        pad_bottom = -BAR_TOP - BAR_HEIGHT + tech.LICON_POLY_ENC_END + y0

        # gate stubs down to the row's gate bus
        target = y["gate"] if index == 0 else y["vcasc"]
        for gate in gates:
            x = gate.x + dx
            s.rect("metal1", x - half, target, x + half, pad_bottom)
            via1(s, x, target)

        # strips to their buses
        for strip in strips:
            x, top_y, bottom = strip.x + dx, strip.top + y0, strip.bottom + y0
            if index == 0 and strip.net == rail:
                s.rect("metal1", x - half, y["rail"], x + half, top_y)
                via1(s, x, y["rail"])
                rail_strips.append(x)
            elif index == 0:
                bus = y[f"{strip.net}_low"]
                s.rect("metal1", x - half, bottom, x + half, bus)
                via1(s, x, bus)
            elif strip.net in inner:
                bus = y[f"{strip.net}_high"]
                s.rect("metal1", x - half, bus, x + half, top_y)
                via1(s, x, bus)
            else:
                bus = y[strip.net]
                s.rect("metal1", x - half, bottom, x + half, bus)
                via1(s, x, bus)

    # metal2 buses and the straps that join the split nets
    for bus in y.values():
        s.rect("metal2", bus_x1, bus - BUS / 2, bus_x2, bus + BUS / 2)
    joins = [(net, (f"{net}_low", f"{net}_high")) for net in inner]
    if gate_to is not None:
        joins.append(("gate", ("gate", gate_to)))
    for net, ends in joins:
        x = straps[net]
        low, high = y[ends[0]], y[ends[1]]
        s.rect("metal1", x - STRIP_M1 / 2, low, x + STRIP_M1 / 2, high)
        via1(s, x, low)
        via1(s, x, high)

    if not ring:
        tie_dummies(s, dummy_pads, width, columns, y["rail"])
        for port in ports:
            text, bus = (port, port) if isinstance(port, str) else port
            s.port(text, "metal2", bus_x1, y[bus] - 0.1, bus_x1 + 0.2, y[bus] + 0.1)
        s.port(rail, "metal2", bus_x1, y["rail"] - 0.1, bus_x1 + 0.2, y["rail"] + 0.1)
        return s

    # ring; rail strips and dummy gates reach into it
    x1, y1, x2, y2 = s.bbox()
    clearance = max(tech.RING_CLEARANCE, tech.DIFF_TO_TAP_MV, tech.PDIFF_TO_NTAP_MV)
    ring = tuple(tech.snap(v) for v in (x1 - clearance - RING_WIDTH, y1 - clearance - RING_WIDTH,
                                         x2 + clearance + RING_WIDTH, y2 + clearance + RING_WIDTH))
    draw_ring(s, ring_flavour, *ring)
    for x in rail_strips:
        s.rect("metal1", x - STRIP_M1 / 2, ring[1] + RING_WIDTH / 2, x + STRIP_M1 / 2, y["rail"])
    reach = RING_LI_INSET + tech.LI_WIDTH
    for x, py1, py2 in dummy_pads:
        end = ring[0] + reach if x < width / 2 else ring[2] - reach
        s.rect("locali", min(x, end), py1, max(x, end), py2)

    # ports
    for port in ports:
        text, bus = (port, port) if isinstance(port, str) else port
        s.port(text, "metal2", bus_x1, y[bus] - 0.1, bus_x1 + 0.2, y[bus] + 0.1)
    label_ring(s, ring_flavour, *ring)
    return s


def tie_dummies(s, pads, width, columns, rail_y):
    """Carry each dummy gate's li out to a metal1 column at its side of the row, down to the rail bus."""
    half = STRIP_M1 / 2
    reach = {0: [], 1: []}
    for x, py1, py2 in pads:
        side = 0 if x < width / 2 else 1
        column = columns[side]
        li_x1, li_x2 = sorted((x, column))
        s.rect("locali", li_x1 - tech.LICON / 2 - tech.LI_ENC_END, py1, li_x2 + tech.LICON / 2 + tech.LI_ENC_END, py2)
        s.rect("viali", column - tech.MCON / 2, py1, column + tech.MCON / 2, py2)
        reach[side].append(py2 + tech.M1_MCON_ENC_END)
    for side, tops in reach.items():
        if tops:
            s.rect("metal1", columns[side] - half, rail_y, columns[side] + half, max(tops))
            via1(s, columns[side], rail_y)
