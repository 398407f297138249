"""Band of trunks and port pins"""

from ... import tech
from ..route import Router

PITCH = 0.70              # trunks and pins
STUB = 0.34               # trunk width, met3.4 around a via2 at its end
BAND_EDGE = 1.50          # the highest shape below to the lowest trunk
PIN_EDGE = 1.50           # the band's last arrival to the first pin
PIN_TOP = 1.00            # the highest trunk to the pins' top ends
TRUNK_LENGTH = 1.00       # shortest trunk, for met3.6
RAILS = ("vss", "vdd")


def apart(nets):
    """NETS with the p half of each differential pair (xp beside xn) moved to the end, so that the two
    halves never run side by side and their coupling does not load the differential signal twice over."""
    nets = list(nets)
    halves = [net for net in nets if net.endswith("p") and net[:-1] + "n" in nets]
    return [net for net in nets if net not in halves] + halves


def slotted(nets, signals):
    """NETS in order with an empty slot (None) on either side of each signal net."""
    slots = []
    for net in nets:
        if net in signals:
            if slots and slots[-1] is not None:
                slots.append(None)
            slots += [net, None]
        else:
            slots.append(net)
    return slots


def spread(nets, signals):
    """NETS in slots, signals first and the p halves of differential pairs last, so that the two halves of a
    pair stand on either side of every other net, each signal with an empty slot on either side."""
    nets = list(nets)
    halves = [net for net in nets if net in signals and net.endswith("p") and net[:-1] + "n" in nets]
    first = [net for net in nets if net in signals and net not in halves]
    others = [net for net in nets if net not in signals]
    slots, tail = slotted(first, signals) + others, slotted(halves, signals)
    if tail and slots and slots[-1] is not None:
        slots.append(None)
    return slots + tail


class Band:
    """Horizontal metal3 trunks over a cell, vss lowest and vdd highest, each joined to the vertical metal2
    wires that rise to it, and a metal2 pin for every port that runs from its trunk up to the band's top edge."""

    def __init__(self, router: Router, nets, ports, bottom, signals=()):
        missing = [port for port in ports if port not in nets]
        if missing:
            raise tech.ParameterError(f"{router.script.cell}: ports {missing} reach nothing inside")
        fast = apart(sorted(net for net in nets if net in signals and net not in RAILS))
        rest = apart(sorted(net for net in nets if net not in signals and net not in RAILS))
        self.order = [net for net in ("vss",) if net in nets] + fast + rest + [net for net in ("vdd",) if net in nets]
        self.router, self.ports, self.signals = router, list(ports), list(signals)

        # signal trunks lowest, so that their wires rise least, each with an empty slot on either side
        slots = slotted(self.order, signals)
        self.y = {net: tech.snap(bottom + BAND_EDGE + k * PITCH) for k, net in enumerate(slots) if net}
        self.top = tech.snap(bottom + BAND_EDGE + (len(slots) - 1) * PITCH + PIN_TOP)
        self.reach = {net: [] for net in self.order}
        self.pins = {}

    def rise(self, net, x, y):
        """A metal2 wire from (x, y) up to NET's trunk, with its via2."""
        self.router.straight(net, x, y, x, self.y[net])
        self.router.via_stack(net, x, self.y[net], pads={"metal3": STUB})
        self.reach[net].append(x)

    def finish(self, places=None, left=()):
        """Draw the pins, then the trunks; returns {port: (x, top)}. A port's pin stands at its x in PLACES,
        left of every arrival where it is in LEFT, or else right of every arrival."""
        arrivals = [x for xs in self.reach.values() for x in xs]
        if not arrivals:
            raise tech.ParameterError(f"{self.router.script.cell}: nothing rises to the band")
        places = dict(places or {})
        right = spread([port for port in self.ports if port not in places and port not in left], self.signals)
        for k, port in enumerate(right):
            if port:
                places[port] = max(arrivals) + PIN_EDGE + k * PITCH
        leftward = spread([port for port in self.ports if port not in places and port in left], self.signals)
        for k, port in enumerate(leftward):
            if port:
                places[port] = min(arrivals) - PIN_EDGE - k * PITCH
        for port in self.ports:
            x = tech.snap(places[port])
            self.router.via_stack(port, x, self.y[port], pads={"metal3": STUB})
            self.router.straight(port, x, self.y[port], x, self.top)
            self.reach[port].append(x)
            self.pins[port] = (x, self.top)
        for net, xs in self.reach.items():
            if not xs:
                raise tech.ParameterError(f"{self.router.script.cell}: no wire rises to the trunk of {net}")
            x1, x2 = min(xs), max(xs)
            if x2 - x1 < TRUNK_LENGTH:
                x2 = x1 + TRUNK_LENGTH
            self.router.straight(net, x1, self.y[net], x2, self.y[net], width=STUB)
        return self.pins

    def label(self, script, port):
        """Label PORT on metal2 at the top of its pin."""
        x, top = self.pins[port]
        script.port(port, "metal2", x - 0.1, top - 0.3, x + 0.1, top - 0.1)
