"""Block floorplan and routing"""

import re
import threading
from dataclasses import dataclass, field
from pathlib import Path

from ... import tech
from ..magic import Script, run_magic
from ..rings import RING_WIDTH, draw_ring, draw_strip, label_ring
from ..route import Router, RouteError
from .band import Band, spread

PITCH = 0.70              # channel tracks and trunks
STUB = 0.34               # metal3 stub and trunk width, met3.4 around a via2 at its end
TRACK_FIRST = 0.60        # first channel track left of its column
CHANNEL_EDGE = 1.00       # last channel track to the column on its left
CLEARANCE = 0.80          # cores and tracks to a ring's inner edge, cores to a tap strip
CORE_GAP = 2 * CLEARANCE + RING_WIDTH     # cores stacked in one column, a tap strip between them
RING_GAP = 1.50           # p-tap ring to n-tap ring, outer edges
RAILS = {"p": "vss", "n": "vdd"}

_core_lock = threading.Lock()
_cores_built = set()


class BlockError(tech.ParameterError):
    """A floorplan that does not fit its schematic."""


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    nets: dict


@dataclass
class Core:
    """One primitive placed without its ring."""
    instance: Instance
    script: Script
    x: float = 0.0
    y: float = 0.0
    buses: list = field(default_factory=list)     # (net, left end x, centre y) in the block

    @property
    def size(self):
        x1, y1, x2, y2 = self.script.bbox()
        return x2 - x1, y2 - y1

    def box(self):
        x1, y1, x2, y2 = self.script.bbox()
        return self.x + x1, self.y + y1, self.x + x2, self.y + y2

    def move_to(self, left, bottom):
        x1, y1, _, _ = self.script.bbox()
        self.x, self.y = tech.snap(left - x1), tech.snap(bottom - y1)


def parse_subcircuit(text, name):
    """Ports and instances of subcircuit NAME in a rendered netlist."""
    lines, joined = text.splitlines(), []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    ports, instances, inside = None, [], False
    for line in joined:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif inside and words[0].lower() == ".ends":
            break
        elif inside and words[0][0].lower() == "x":
            instances.append((words[0], words[-1], words[1:-1]))
    if ports is None:
        raise BlockError(f"{name}: no .subckt {name} in its netlist")
    return ports, instances


def check_floorplan(block, instances, placed):
    """Refuse a floorplan that does not place every instance of the schematic exactly once."""
    missing = sorted(set(instances) - set(placed))
    extra = sorted(set(placed) - set(instances))
    twice = sorted({name for name in placed if placed.count(name) > 1})
    if missing or extra or twice:
        raise BlockError(f"{block}: floorplan misses {missing}, names unknown {extra}, repeats {twice}")


def subcircuit_ports(text, name):
    match = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise BlockError(f"no .subckt {name} in the primitive's netlist")
    return match.group(1).split()


class BlockLayout:
    """Ringless cores in columns, NMOS and passives in one p-tap ring, PMOS above in one n-tap ring,
    and a band of metal3 trunks between the rings that joins every net."""

    def __init__(self, block, nmos, pmos, left=(), signals=()):
        self.block, self.name = block, block.name
        self.left, self.signals = list(left), list(signals)
        self.ports, found = parse_subcircuit(block.subcircuit(), block.name)
        self.instances = {}
        for name, cell, nets in found:
            primitive = block.library[cell]
            names = subcircuit_ports(primitive.netlist(), cell)
            if len(names) != len(nets):
                raise BlockError(f"{self.name}: {name} has {len(nets)} nets for {cell}'s {len(names)} ports")
            self.instances[name] = Instance(name, cell, dict(zip(names, nets)))
        check_floorplan(self.name, self.instances, [name for column in nmos + pmos for name in column])
        self.nmos, self.pmos = nmos, pmos

    # cores
    def core(self, name):
        instance = self.instances[name]
        script = self.block.library[instance.cell].draw(ring=False)
        core = Core(instance, script)
        return core

    def build_cores(self, build):
        """Write each core once; blocks built in parallel share them."""
        with _core_lock:
            for cell in sorted({instance.cell for instance in self.instances.values()}):
                key = (str(Path(build).resolve()), cell)
                if key not in _cores_built:
                    self.block.library[cell].build_core(build)
                    _cores_built.add(key)

    @staticmethod
    def buses(core):
        """Each labelled metal2 bus of a core as (net, left end, centre y) in the block."""
        found = []
        for label in core.script.labels:
            if label.layer != "metal2":
                continue
            holding = [r for r in core.script.rects if r.layer == "metal2" and r.x1 <= label.rect.x1
                       and r.x2 >= label.rect.x2 and r.y1 <= label.rect.y1 and r.y2 >= label.rect.y2]
            if not holding:
                raise BlockError(f"{core.script.cell}: label {label.text} lies on no metal2 bus")
            bus = max(holding, key=lambda r: r.width)
            net = core.instance.nets.get(label.text)
            if net is None:
                raise BlockError(f"{core.script.cell}: label {label.text} names no port of {core.instance.cell}")
            found.append((net, core.x + bus.x1, core.y + (bus.y1 + bus.y2) / 2, bus))
        unlabelled = set(core.instance.nets) - {label.text for label in core.script.labels}
        if unlabelled:
            raise BlockError(f"{core.script.cell}: ports {sorted(unlabelled)} have no bus")
        return found

    # floorplan
    def place_row(self, columns, start):
        """Stack each column's cores from y = 0 up, columns left to right from x = START, each with its channel
        on its left. Returns the cores, each column's cores and tracks, and the right edge of the last column."""
        cores, channels, cursor = [], [], start
        for names in columns:
            stack = [self.core(name) for name in names]
            found = list(dict.fromkeys(net for core in stack for net in self.net_order(core)))
            nets = spread(found, self.signals)
            width = TRACK_FIRST + (len(nets) - 1) * PITCH
            left = cursor + CHANNEL_EDGE + width
            y = 0.0
            for core in stack:
                core.move_to(left, y)
                y += core.size[1] + CORE_GAP
            tracks = {net: tech.snap(left - TRACK_FIRST - k * PITCH) for k, net in enumerate(nets) if net}
            channels.append((stack, tracks))
            cores += stack
            cursor = left + max(core.size[0] for core in stack)
        return cores, channels, cursor

    def net_order(self, core):
        order = []
        for label in core.script.labels:
            if label.layer == "metal2":
                order.append(core.instance.nets[label.text])
        return order

    # drawing
    def draw(self):
        s = Script(self.name)
        router = Router(s)

        # NMOS and passives from the left, PMOS to their right in a ring of their own
        nmos_cores, nmos_channels, _ = self.place_row(self.nmos, 0.0)
        p_box = self.enclose(nmos_cores, nmos_channels)
        n_box, pmos_cores, pmos_channels = None, [], []
        if self.pmos:
            start = self.ring_box(p_box)[2] + RING_GAP + RING_WIDTH + CLEARANCE + PITCH / 2 - CHANNEL_EDGE
            pmos_cores, pmos_channels, _ = self.place_row(self.pmos, start)
            n_box = self.enclose(pmos_cores, pmos_channels)

        # trunks over both rings
        nets = self.trunk_nets(nmos_channels + pmos_channels)
        top = max(self.ring_box(box)[3] for box in (p_box, n_box) if box)
        band = Band(router, nets, self.ports, top, self.signals)
        trunk_y = band.y

        # cores and their metal2, claimed for the router
        for core in nmos_cores + pmos_cores:
            s.place(core.script.cell, core.instance.name, core.x, core.y)
            core.buses = self.buses(core)
            self.claim_core(router, core)

        # rings, with their metal1 claimed as the rail
        rings = {"p": self.ring_box(p_box)}
        if n_box:
            rings["n"] = self.ring_box(n_box)
        for flavour, box in rings.items():
            draw_ring(s, flavour, *box)
            x1, y1, x2, y2 = box
            for side in ((x1, y1, x2, y1 + RING_WIDTH), (x1, y2 - RING_WIDTH, x2, y2),
                         (x1, y1, x1 + RING_WIDTH, y2), (x2 - RING_WIDTH, y1, x2, y2)):
                router.claim(RAILS[flavour], "metal1", *side)

        # a tap strip over every core keeps each device within reach of a tap (LU.2, LU.3), tied to its channel's rail
        for channels, flavour in ((nmos_channels, "p"), (pmos_channels, "n")):
            for stack, tracks in channels:
                rail = RAILS[flavour]
                if rail not in tracks:
                    raise BlockError(f"{self.name}: a column of {stack[0].instance.name} has no {rail} bus")
                x1 = tech.snap(tracks[rail] - STUB)
                x2 = max(core.box()[2] for core in stack)
                for core in stack:
                    y1 = tech.snap(core.box()[3] + CLEARANCE)
                    draw_strip(s, flavour, x1, y1, x2)
                    router.claim(rail, "metal1", x1, y1, x2, y1 + RING_WIDTH)
                    router.via_stack(rail, tracks[rail], tech.snap(y1 + RING_WIDTH / 2), bottom="metal1", top="metal2")

        # stubs from the buses to their channel track; a track rises to its trunk, or joins its own buses only
        for stack, tracks in nmos_channels + pmos_channels:
            reach = {}
            for core in stack:
                for net, left, y, _ in core.buses:
                    reach.setdefault(net, []).append((tech.snap(left + 0.2), y))
            for net, ends in reach.items():
                x = tracks[net]
                ys = [y for _, y in ends]
                if net not in trunk_y and len(ends) < 2:
                    continue
                for via_x, y in ends:
                    self.stub(router, net, via_x, y, x)
                if net in trunk_y:
                    band.rise(net, x, min(ys))
                else:
                    router.straight(net, x, min(ys), x, max(ys))

        # rails leave their rings near the right-hand corner
        for flavour, (x1, y1, x2, y2) in rings.items():
            net = RAILS[flavour]
            if net not in trunk_y:
                raise BlockError(f"{self.name}: no core reaches {net}")
            x = tech.snap(x2 - RING_WIDTH - 1.0)
            ring_y = tech.snap(y2 - RING_WIDTH / 2)
            router.via_stack(net, x, ring_y, bottom="metal1", top="metal2")
            band.rise(net, x, ring_y)
        self.pins = band.finish(left=self.left)

        # ports in the schematic's order; a rail with a ring is labelled on it
        for port in self.ports:
            flavour = next((f for f, rail in RAILS.items() if rail == port), None)
            if flavour in rings:
                label_ring(s, flavour, *rings[flavour])
            else:
                band.label(s, port)
        self.outline = s.bbox()
        return s

    def trunk_nets(self, channels):
        """Nets that need a trunk: the rails, every port and every net in two channels or more."""
        count = {}
        for stack, _ in channels:
            for net in {net for core in stack for net in self.net_order(core)}:
                count[net] = count.get(net, 0) + 1
        return [net for net in count if count[net] > 1 or net in self.ports or net in RAILS.values()]

    def enclose(self, cores, channels):
        x1 = min(min(t.values()) for _, t in channels) - PITCH / 2
        y1 = min(core.box()[1] for core in cores)
        x2 = max(core.box()[2] for core in cores)
        y2 = max(core.box()[3] for core in cores) + CLEARANCE + RING_WIDTH
        return x1, y1, x2, y2

    @staticmethod
    def ring_box(box):
        x1, y1, x2, y2 = box
        margin = CLEARANCE + RING_WIDTH
        return tuple(tech.snap(v) for v in (x1 - margin, y1 - margin, x2 + margin, y2 + margin))

    def claim_core(self, router, core):
        """Claim a core's metal2: its labelled buses and what touches them under their nets, the rest apart."""
        named = [(net, bus) for net, _, _, bus in core.buses]
        for index, rect in enumerate(r for r in core.script.rects if r.layer == "metal2"):
            net = next((net for net, bus in named if rect.x1 <= bus.x2 and rect.x2 >= bus.x1
                        and rect.y1 <= bus.y2 and rect.y2 >= bus.y1), f"{core.instance.name}/{index}")
            router.claim(net, "metal2", core.x + rect.x1, core.y + rect.y1, core.x + rect.x2, core.y + rect.y2)

    @staticmethod
    def stub(router, net, x, y, track):
        router.via_stack(net, x, y, pads={"metal3": STUB})
        router.straight(net, track, y, x, y, width=STUB)
        router.via_stack(net, track, y, pads={"metal3": STUB})

    def build(self, build):
        self.build_cores(build)
        return run_magic(self.draw(), build)


__all__ = ["BlockLayout", "BlockError", "RouteError"]
