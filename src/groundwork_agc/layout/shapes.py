"""Contacts and vias"""

from .. import tech


def spread(low, high, size, space):
    """Lower edges of as many SIZE cuts as fit in [low, high] at SPACE, centred."""
    count = int((high - low + space) / (size + space) + 1e-9)
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    start = tech.snap(low + (high - low - used) / 2)
    return [tech.snap(start + i * (size + space)) for i in range(count)]


def licon_column(script, layer, x1, y1, y2):
    """A column of diffusion or tap contacts with its left edge at x1, between y1 and y2."""
    cuts = spread(y1, y2, tech.LICON, tech.LICON_SPACE)
    if not cuts:
        raise tech.ParameterError(f"{script.cell}: no room for a contact between y = {y1} and {y2}")
    for y in cuts:
        script.rect(layer, x1, y, x1 + tech.LICON, y + tech.LICON)
    return cuts[0], cuts[-1] + tech.LICON


def licon_row(script, layer, y1, x1, x2):
    cuts = spread(x1, x2, tech.LICON, tech.LICON_SPACE)
    if not cuts:
        raise tech.ParameterError(f"{script.cell}: no room for a contact between x = {x1} and {x2}")
    for x in cuts:
        script.rect(layer, x, y1, x + tech.LICON, y1 + tech.LICON)
    return cuts[0], cuts[-1] + tech.LICON


def mcon_column(script, x1, y1, y2):
    cuts = spread(y1, y2, tech.MCON, tech.MCON_SPACE)
    for y in cuts:
        script.rect("viali", x1, y, x1 + tech.MCON, y + tech.MCON)
    return cuts[0], cuts[-1] + tech.MCON


def mcon_row(script, y1, x1, x2):
    cuts = spread(x1, x2, tech.MCON, tech.MCON_SPACE)
    for x in cuts:
        script.rect("viali", x, y1, x + tech.MCON, y1 + tech.MCON)
    return cuts[0], cuts[-1] + tech.MCON


def via1(script, x, y):
    """A via1 centred on (x, y), with metal1 and metal2 carried past it sideways."""
    half = tech.VIA1_DRAWN / 2
    side = half + (tech.VIA1_M1_ENC_END - tech.VIA1_M1_ENC)
    script.rect("metal1", x - side, y - half, x + side, y + half)
    script.rect("metal2", x - side, y - half, x + side, y + half)
    script.rect("via1", x - half, y - half, x + half, y + half)
