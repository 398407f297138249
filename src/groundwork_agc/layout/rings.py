"""Guard rings"""

from .. import tech
from .cell import Primitive, check_length
from .magic import Script
from .shapes import licon_column, licon_row, mcon_column, mcon_row

RING_WIDTH = 0.41         # a contact with licon.7 on both sides
RING_LI_INSET = 0.04
RING_M1_INSET = 0.0

FLAVOURS = {
    "p": {"tap": "mvpsubdiff", "contact": "mvpsubdiffcont", "net": "vss", "well": None},
    "n": {"tap": "mvnsubdiff", "contact": "mvnsubdiffcont", "net": "vdd", "well": "nwell"},
}


def min_inner(flavour):
    """Smallest inner opening of a ring, set by contacts along each side."""
    return 2 * (tech.LICON_TAP_ENC_END + 2 * tech.LICON + tech.LICON_SPACE)


def draw_ring(script, flavour, x1, y1, x2, y2):
    """Paint a closed tap ring whose outer edge is (x1, y1, x2, y2), with contacted li and metal1 over it."""
    kind = FLAVOURS[flavour]
    w = RING_WIDTH
    if x2 - x1 < 2 * w + min_inner(flavour) or y2 - y1 < 2 * w + min_inner(flavour):
        raise tech.ParameterError(f"{script.cell}: ring {x2 - x1:.3f} x {y2 - y1:.3f} um is too small")

    # tap, li and metal1 loops
    for layer, inset in ((kind["tap"], 0.0), ("locali", RING_LI_INSET), ("metal1", RING_M1_INSET)):
        a, b, c, d = x1 + inset, y1 + inset, x2 - inset, y2 - inset
        t = w - 2 * inset
        script.rect(layer, a, b, c, b + t)
        script.rect(layer, a, d - t, c, d)
        script.rect(layer, a, b + t, a + t, d - t)
        script.rect(layer, c - t, b + t, c, d - t)

    # contacts along each side; the side columns keep clear of the corner rows
    edge = tech.LICON_TAP_ENC_END
    inner_y1 = y1 + edge + tech.LICON + tech.LICON_SPACE
    inner_y2 = y2 - edge - tech.LICON - tech.LICON_SPACE
    for y in (y1 + edge, y2 - edge - tech.LICON):
        licon_row(script, kind["contact"], y, x1 + edge, x2 - edge)
    for x in (x1 + edge, x2 - edge - tech.LICON):
        licon_column(script, kind["contact"], x, inner_y1, inner_y2)

    mcon_edge = (w - tech.MCON) / 2
    mcon_y1 = y1 + mcon_edge + tech.MCON + tech.MCON_SPACE
    mcon_y2 = y2 - mcon_edge - tech.MCON - tech.MCON_SPACE
    for y in (y1 + mcon_edge, y2 - mcon_edge - tech.MCON):
        mcon_row(script, y, x1 + mcon_edge, x2 - mcon_edge)
    for x in (x1 + mcon_edge, x2 - mcon_edge - tech.MCON):
        mcon_column(script, x, mcon_y1, mcon_y2)

    # n-well under the whole ring and its opening
    if kind["well"]:
        e = tech.NWELL_ENC_MVTAP
        script.rect(kind["well"], x1 - e, y1 - e, x2 + e, y2 + e)

    return kind["net"]


def draw_strip(script, flavour, x1, y1, x2):
    """Paint a straight tap bar RING_WIDTH high from (x1, y1) to x2, contacted to li and metal1 like a ring's
    side; an n-tap bar relies on the well of its ring."""
    kind = FLAVOURS[flavour]
    w = RING_WIDTH
    if x2 - x1 < w:
        raise tech.ParameterError(f"{script.cell}: tap strip of {x2 - x1:.3f} um is too short")
    for layer, inset in ((kind["tap"], 0.0), ("locali", RING_LI_INSET), ("metal1", RING_M1_INSET)):
        script.rect(layer, x1 + inset, y1 + inset, x2 - inset, y1 + w - inset)
    edge = tech.LICON_TAP_ENC_END
    licon_row(script, kind["contact"], y1 + edge, x1 + edge, x2 - edge)
    mcon_edge = (w - tech.MCON) / 2
    mcon_row(script, y1 + mcon_edge, x1 + mcon_edge, x2 - mcon_edge)
    return kind["net"]


def label_ring(script, flavour, x1, y1, x2, y2):
    """Label the ring's net on its metal1, at the middle of the bottom side."""
    kind = FLAVOURS[flavour]
    middle = (x1 + x2) / 2
    script.port(kind["net"], "metal1", middle - 0.1, y1 + 0.1, middle + 0.1, y1 + RING_WIDTH - 0.1)
    return kind["net"]



class Ring(Primitive):
    """A stand-alone guard ring of the given outer size, in um."""

    template = "ring"

    def __init__(self, name, flavour, width, height, kit=tech.KIT):
        super().__init__(name, kit)
        if flavour not in FLAVOURS:
            raise tech.ParameterError(f"{name}: ring flavour {flavour!r} is neither 'p' nor 'n'")
        smallest = 2 * RING_WIDTH + min_inner(flavour)
        check_length(name, "width", width, smallest)
        check_length(name, "height", height, smallest)
        self.flavour, self.width, self.height = flavour, width, height

    @property
    def net(self):
        return FLAVOURS[self.flavour]["net"]

    def values(self):
        return {"name": self.name, "flavour": self.flavour, "width": self.width, "height": self.height, "net": self.net}

    def draw(self):
        script = Script(self.name)
        draw_ring(script, self.flavour, 0, 0, self.width, self.height)
        label_ring(script, self.flavour, 0, 0, self.width, self.height)
        return script
