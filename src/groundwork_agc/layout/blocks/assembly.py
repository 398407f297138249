"""Blocks of drawn blocks"""

from pathlib import Path

from ... import tech
from ..magic import Script, run_magic
from ..route import Router
from .band import PITCH, Band
from .base import BlockError, Instance, _core_lock, _cores_built, check_floorplan, parse_subcircuit, subcircuit_ports

BLOCK_GAP = 3.00          # drawn blocks side by side, outline to outline
PIN_CLEARANCE = 1.50      # a pin in a gap to the outlines on either side


class Assembly:
    """Drawn blocks side by side from left to right, bottoms aligned, each with its own rings, and one band of
    trunks over them that their pins rise to."""

    def __init__(self, block, order, drawing, signals=()):
        self.block, self.name = block, block.name
        self.ports, found = parse_subcircuit(block.subcircuit(), block.name)
        inner = {child.name: child for child in block.inner()}
        self.instances, self.children = {}, {}
        for name, cell, nets in found:
            if cell not in inner:
                raise BlockError(f"{self.name}: {name} is a {cell}, which is no drawn block")
            child = inner[cell]
            names = subcircuit_ports(child.subcircuit(), cell)
            if len(names) != len(nets):
                raise BlockError(f"{self.name}: {name} has {len(nets)} nets for {cell}'s {len(names)} ports")
            self.instances[name] = Instance(name, cell, dict(zip(names, nets)))
            if cell not in self.children:
                self.children[cell] = drawing(child)
                if self.children[cell] is None:
                    raise BlockError(f"{self.name}: {cell} has no layout")
        check_floorplan(self.name, self.instances, list(order))
        self.order = list(order)
        self.left, self.signals = [], list(signals)

    def build_cores(self, build):
        """Write each drawn block that this one places, without its labels, as CELL_core."""
        for cell, child in sorted(self.children.items()):
            child.build_cores(build)
            with _core_lock:
                key = (str(Path(build).resolve()), f"{cell}_core")
                if key not in _cores_built:
                    script = child.draw()
                    script.cell, script.labels = f"{cell}_core", []
                    run_magic(script, build, gds_folder="gds/core")
                    _cores_built.add(key)

    def draw(self):
        s = Script(self.name)
        router = Router(s)

        # A port that reaches one child's left pin stands in the gap before that child, any other in the gap
        # after the last child that it reaches.
        gaps = {}
        for port in self.ports:
            reached = [k for k, name in enumerate(self.order) if port in self.instances[name].nets.values()]
            gap = len(self.order)
            if reached:
                gap = reached[-1] + 1
                instance = self.instances[self.order[reached[0]]]
                inner = [pin for pin, net in instance.nets.items() if net == port]
                if len(reached) == 1 and all(pin in self.children[instance.cell].left for pin in inner):
                    gap = reached[0]
            gaps.setdefault(gap, []).append(port)

        # children from the left, bottoms on y = 0, with room for the pins of each gap
        placed, cursor, places = [], 0.0, {}
        for k in range(len(self.order) + 1):
            for index, port in enumerate(gaps.get(k, [])):
                places[port] = cursor - BLOCK_GAP + PIN_CLEARANCE + index * PITCH
            if k in gaps:
                cursor += 2 * PIN_CLEARANCE + (len(gaps[k]) - 1) * PITCH - BLOCK_GAP
            if k == len(self.order):
                break
            instance = self.instances[self.order[k]]
            child = self.children[instance.cell]
            child.draw()
            x1, y1, x2, y2 = child.outline
            x, y = tech.snap(cursor - x1), tech.snap(-y1)
            s.place(f"{instance.cell}_core", instance.name, x, y)
            placed.append((instance, child, x, y))
            cursor = x + x2 + BLOCK_GAP
        top = max(y + child.outline[3] for _, child, _, y in placed)

        # every pin of a child rises to its net's trunk; a net that reaches one pin and no port is left open
        count = {}
        for instance, child, _, _ in placed:
            for port in child.pins:
                net = instance.nets[port]
                count[net] = count.get(net, 0) + 1
        nets = [net for net in count if count[net] > 1 or net in self.ports]
        band = Band(router, nets, self.ports, top, self.signals)
        for instance, child, x, y in placed:
            for port, (pin_x, pin_top) in child.pins.items():
                net = instance.nets[port]
                if net in band.y:
                    band.rise(net, x + pin_x, y + pin_top)
        self.pins = band.finish(places)

        # every port on its pin, in the schematic's order
        for port in self.ports:
            band.label(s, port)
        x1, y1, x2, y2 = s.bbox()
        self.outline = (min(x1, 0.0), min(y1, 0.0), max(x2, cursor), y2)
        return s

    def build(self, build):
        self.build_cores(build)
        return run_magic(self.draw(), build)
