"""Rows of two-finger units"""

from dataclasses import dataclass

from .. import tech
from .shapes import licon_column, mcon_column

STRIP = tech.LICON + 2 * (tech.LICON_TO_GATE + tech.GRID)   # contacted strip between two gates
CONTACT_END = tech.LICON_DIFF_ENC_END   # contacts start this far inside the diffusion
BAR_TOP = 0.25                          # gate bar below the diffusion, poly.4 with room for li
BAR_HEIGHT = 0.30
STRIP_M1 = tech.MCON + 2 * tech.M1_MCON_ENC
BREAK = 0.30                            # diff/tap.15a, between islands of different sources
PAD_Y1 = -BAR_TOP - BAR_HEIGHT + tech.LICON_POLY_ENC_END
PAD_Y2 = -BAR_TOP - tech.LICON_POLY_ENC

FLAVOURS = {
    "n": {"diff": "mvndiff", "contact": "mvndiffc", "model": tech.NFET},
    "p": {"diff": "mvpdiff", "contact": "mvpdiffc", "model": tech.PFET},
}


@dataclass(frozen=True)
class Strip:
    x: float       # centre
    net: str
    side: str      # the unit's side, or "dummy" for a row end
    top: float     # metal1 over the contacts
    bottom: float


@dataclass(frozen=True)
class Gate:
    x: float       # centre of the poly contact
    side: str


class Row:
    """A row of two-finger units (source, drain, source) with a dummy gate at each end.

    Units of one side that stand together share their source strips. Where the source nets of two
    neighbours differ, the diffusion is broken. Each unit's gates are joined by a poly bar below the
    row with one contact under the drain strip. The row's diffusion runs from y = 0 to y = w.
    """

    def __init__(self, flavour, pattern, sources, drains, w, l):
        self.flavour, self.pattern, self.w, self.l = flavour, pattern, w, l
        self.sources, self.drains = sources, drains

    def islands(self):
        """Runs of consecutive units that share source strips."""
        runs = [[self.pattern[0]]]
        for side in self.pattern[1:]:
            if self.sources[side] == self.sources[runs[-1][-1]]:
                runs[-1].append(side)
            else:
                runs.append([side])
        return runs

    def layout(self):
        """Strips and gates along x, before anything is drawn: (strips, unit gates, dummy gates, islands)."""
        l, pitch = self.l, STRIP + self.l
        strips, gates, dummies, spans = [], [], [], []
        x = 0.0
        runs = self.islands()
        for number, run in enumerate(runs):
            start = x
            first, last = number == 0, number == len(runs) - 1
            net = self.sources[run[0]]

            # outer strip and dummy at a row end
            if first:
                strips.append((x + STRIP / 2, net, "dummy"))
                dummies.append(x + STRIP + l / 2)
                x += pitch
            strips.append((x + STRIP / 2, net, run[0]))
            for side in run:
                gates.append((x + STRIP + l + STRIP / 2, side, x + STRIP))
                strips.append((x + pitch + STRIP / 2, self.drains[side], side))
                strips.append((x + 2 * pitch + STRIP / 2, net, side))
                x += 2 * pitch
            if last:
                dummies.append(x + STRIP + l / 2)
                strips.append((x + pitch + STRIP / 2, net, "dummy"))
                x += pitch
            spans.append((start, x + STRIP))
            x += STRIP + BREAK
        return strips, gates, dummies, spans

    @property
    def width(self):
        return self.layout()[3][-1][1]

    def draw(self, script):
        """Paint the row. Returns its strips, unit gates and dummy gate pads."""
        kind = FLAVOURS[self.flavour]
        w, l = self.w, self.l
        strip_list, gate_list, dummy_list, spans = self.layout()

        # diffusion islands and every gate finger
        for x1, x2 in spans:
            script.rect(kind["diff"], x1, 0, x2, w)
        fingers = [x for _, _, x in gate_list] + [x + l + STRIP for _, _, x in gate_list]
        fingers += [x - l / 2 for x in dummy_list]
        for x in fingers:
            script.rect("poly", x, -BAR_TOP, x + l, w + tech.POLY_EXT_GATE)

        # dummy gates get a contact and li that the caller carries to the ring
        dummy_pads = []
        for centre in dummy_list:
            script.rect("poly", centre - l / 2, -BAR_TOP - BAR_HEIGHT, centre + l / 2, -BAR_TOP)
            script.rect("polycont", centre - tech.LICON / 2, PAD_Y1, centre + tech.LICON / 2, PAD_Y2)
            script.rect("locali", centre - tech.LICON / 2 - tech.LI_ENC_END, PAD_Y1,
                        centre + tech.LICON / 2 + tech.LI_ENC_END, PAD_Y2)
            dummy_pads.append((centre, PAD_Y1, PAD_Y2))

        # unit gate bars with a contact up to a metal1 pad
        gates = []
        for centre, side, x in gate_list:
            script.rect("poly", x, -BAR_TOP - BAR_HEIGHT, x + 2 * l + STRIP, -BAR_TOP)
            script.rect("polycont", centre - tech.LICON / 2, PAD_Y1, centre + tech.LICON / 2, PAD_Y2)

            # li over the gate contact is widened to meet li.6
            li_half = tech.snap_up(tech.LI_AREA / (PAD_Y2 - PAD_Y1) / 2) + tech.GRID
            script.rect("locali", centre - li_half, PAD_Y1, centre + li_half, PAD_Y2)
            script.rect("viali", centre - tech.MCON / 2, PAD_Y1, centre + tech.MCON / 2, PAD_Y2)
            pad = tech.MCON / 2 + tech.M1_MCON_ENC_END
            script.rect("metal1", centre - pad, PAD_Y1 - tech.M1_MCON_ENC_END, centre + pad,
                        PAD_Y2 + tech.M1_MCON_ENC_END)
            gates.append(Gate(centre, side))

        # contacted strips with li and metal1 over them
        strips = []
        for cx, net, side in strip_list:
            lo, hi = licon_column(script, kind["contact"], cx - tech.LICON / 2, CONTACT_END, w - CONTACT_END)
            script.rect("locali", cx - tech.LICON / 2, lo - tech.LI_ENC_END, cx + tech.LICON / 2, hi + tech.LI_ENC_END)
            m_lo, m_hi = mcon_column(script, cx - tech.MCON / 2, lo, hi)
            top, bottom = m_hi + tech.M1_MCON_ENC_END, m_lo - tech.M1_MCON_ENC_END
            script.rect("metal1", cx - STRIP_M1 / 2, bottom, cx + STRIP_M1 / 2, top)
            strips.append(Strip(cx, net, side, top, bottom))
        return strips, gates, dummy_pads
