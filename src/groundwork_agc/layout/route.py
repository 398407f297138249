"""Block routing on metal2 and metal3"""

from .. import tech

LAYERS = ("metal1", "metal2", "metal3")
VIAS = {"metal1": ("via1", tech.VIA1_DRAWN), "metal2": ("via2", tech.VIA2_DRAWN)}

# metal rules
WIDTH = {"metal1": 0.14, "metal2": 0.14, "metal3": 0.3}                        # met1.1, met2.1, met3.1
SPACE = {"metal1": 0.14, "metal2": 0.14, "metal3": 0.3}                        # met1.2, met2.2, met3.2
WIDE_SPACE = {"metal1": 0.28, "metal2": 0.28, "metal3": tech.M3_SPACE_WIDE}    # met1.3b, met2.3b, met3.3d
WIDE = 3.0

WIRE = {"metal2": 0.3, "metal3": 0.3}

# square pads of a via stack
PAD = {
    "metal1": 0.32,   # via1 plus via.5a's 0.03 on each side, 0.102 um2 against met1.6's 0.083
    "metal2": 0.37,   # via2 plus via2.4a's 0.045 on each side, which also covers met2.5 around via1
    "metal3": 0.5,    # met3.4 needs 0.33, but a lone pad needs 0.49 for met3.6's 0.24 um2
}


# narrowest pad that encloses the vias on each side
ENCLOSED = {
    "metal1": 0.32,   # via1 and via.5a on both axes
    "metal2": 0.37,   # via2 and via2.4a on both axes
    "metal3": 0.33,   # via2 and met3.4
}


class RouteError(tech.ParameterError):
    """A route that would break a metal rule or join two nets."""


def _number(value):
    return f"{value:g}"


def _where(shape):
    layer, x1, y1, x2, y2 = shape
    return f"on {layer} at ({_number(x1)}, {_number(y1)})-({_number(x2)}, {_number(y2)})"


def _box(layer, x1, y1, x2, y2):
    x1, x2 = sorted((tech.snap(x1), tech.snap(x2)))
    y1, y2 = sorted((tech.snap(y1), tech.snap(y2)))
    return (layer, x1, y1, x2, y2)


def _gaps(a, b):
    return round(max(a[1] - b[3], b[1] - a[3]), 3), round(max(a[2] - b[4], b[2] - a[4]), 3)


def _wide(shape):
    return min(shape[3] - shape[1], shape[4] - shape[2]) > WIDE


class Router:
    """Paints wires and via stacks into a Magic script, refusing any that would come near another net."""

    def __init__(self, script):
        self.script = script
        self.shapes = {layer: [] for layer in LAYERS}

    def claim(self, net, layer, x1, y1, x2, y2):
        self._check_net(net)
        if layer not in LAYERS:
            raise RouteError(f"claim of {net}: {layer!r} is not a routing layer, only {', '.join(LAYERS)}")
        shape = _box(layer, x1, y1, x2, y2)
        if shape[3] <= shape[1] or shape[4] <= shape[2]:
            raise RouteError(f"claim of {net} {_where(shape)} is empty")
        self.shapes[layer].append((net, shape))

    def via_stack(self, net, x, y, bottom="metal2", top="metal3", pads=None):
        """Join BOTTOM up to TOP at (x, y). PADS narrows a layer's pad where a wire of that width covers it."""
        self._check_net(net)
        return self._paint(net, self._stack(net, x, y, bottom, top, pads))

    def straight(self, net, x1, y1, x2, y2, width=None):
        self._check_net(net)
        return self._paint(net, [self._wire(net, (x1, y1), (x2, y2), width)])

    def l_route(self, net, start, end, vertical_first=True):
        self._check_net(net)
        (x1, y1), (x2, y2) = start, end
        corner = (x1, y2) if vertical_first else (x2, y1)
        plan = self._legs(net, [start, corner, end])
        plan += self._stack(net, *corner, "metal2", "metal3")
        return self._paint(net, plan)

    def u_route(self, net, start, end, through, vertical=True):
        self._check_net(net)
        (x1, y1), (x2, y2) = start, end
        corners = [(x1, through), (x2, through)] if vertical else [(through, y1), (through, y2)]
        plan = self._legs(net, [start, *corners, end])
        for corner in dict.fromkeys(corners):
            plan += self._stack(net, *corner, "metal2", "metal3")
        return self._paint(net, plan)

    # planning
    def _check_net(self, net):
        if not isinstance(net, str) or not net:
            raise RouteError(f"a route needs a net name, not {net!r}")

    def _wire(self, net, start, end, width=None):
        x1, y1, x2, y2 = (tech.snap(v) for v in (*start, *end))
        if (x1, y1) == (x2, y2):
            raise RouteError(f"route of {net} at ({_number(x1)}, {_number(y1)}) has no length")
        if x1 == x2:
            layer = "metal2"
        elif y1 == y2:
            layer = "metal3"
        else:
            raise RouteError(f"route of {net} from ({_number(x1)}, {_number(y1)}) to "
                             f"({_number(x2)}, {_number(y2)}) is diagonal")

        # keep both edges on the grid around the centre line
        width = WIRE[layer] if width is None else width
        if width < WIDTH[layer] - 1e-9 or not tech.on_grid(width / 2):
            raise RouteError(f"route of {net} on {layer}: width {width} um must be at least "
                             f"{WIDTH[layer]} um and a multiple of {2 * tech.GRID:g} um")
        half = width / 2
        (x1, x2), (y1, y2) = sorted((x1, x2)), sorted((y1, y2))
        return _box(layer, x1 - half, y1 - half, x2 + half, y2 + half)

    def _legs(self, net, points):
        plan = []
        for start, end in zip(points, points[1:]):
            if tuple(map(tech.snap, start)) != tuple(map(tech.snap, end)):
                plan.append(self._wire(net, start, end))
        return plan

    def _stack(self, net, x, y, bottom, top, pads=None):
        if bottom not in LAYERS or top not in LAYERS or LAYERS.index(bottom) >= LAYERS.index(top):
            raise RouteError(f"via stack of {net}: cannot join {bottom!r} up to {top!r}")
        x, y = tech.snap(x), tech.snap(y)
        layers = LAYERS[LAYERS.index(bottom):LAYERS.index(top) + 1]
        plan = []
        stray = sorted(set(pads or {}) - set(layers))
        if stray:
            raise RouteError(f"via stack of {net} from {bottom} to {top} has no pad on {', '.join(stray)}")
        sizes = dict(PAD, **(pads or {}))
        for layer in layers:
            if sizes[layer] < ENCLOSED[layer] - 1e-9:
                raise RouteError(f"via stack of {net}: a {sizes[layer]} um pad on {layer} does not enclose its via")
            half = sizes[layer] / 2
            plan.append(_box(layer, x - half, y - half, x + half, y + half))
        for layer in layers[:-1]:
            via, size = VIAS[layer]
            plan.append(_box(via, x - size / 2, y - size / 2, x + size / 2, y + size / 2))
        return plan

    # checking and painting
    def _check(self, net, shape):
        layer = shape[0]
        for other, claimed in self.shapes.get(layer, []):
            if other == net:
                continue
            dx, dy = _gaps(shape, claimed)
            if dx <= 0 and dy <= 0:
                raise RouteError(f"route of {net} {_where(shape)} runs onto {other}")
            space = WIDE_SPACE[layer] if _wide(shape) or _wide(claimed) else SPACE[layer]

            # Take the larger of the x and y gaps. At a corner this is stricter than Magic's Euclidean check.
            gap = max(dx, dy)
            if gap < space - 1e-9:
                raise RouteError(f"route of {net} {_where(shape)} comes within {_number(gap)} um of {other} "
                                 f"at ({_number(claimed[1])}, {_number(claimed[2])}), under the {space} um spacing")

    def _paint(self, net, plan):
        for shape in plan:
            self._check(net, shape)
        painted = []
        for shape in plan:
            painted.append(self.script.rect(*shape))
            if shape[0] in self.shapes:
                self.shapes[shape[0]].append((net, shape))
        return painted
