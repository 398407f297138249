"""Plain SVG line charts for the guides"""

import math
from pathlib import Path

WIDTH, HEIGHT, LEFT, TOP, BOTTOM = 640, 420, 70, 20, 50


def ticks(low, high, step):
    """Tick values from LOW to HIGH in STEP, both ends included."""
    return [low + index * step for index in range(round((high - low) / step) + 1)]


def line_chart(path, comment, series, x_range, x_step, y_range, y_step, x_label, y_label,
               x_format="{:g}", right=110):
    """Write an SVG chart of SERIES, each (label, xs, ys, colour, dash, width), on linear axes.

    COMMENT goes in the first line, which names the generator; a double hyphen, which an XML comment
    may not hold, is written as one.
    """
    if x_range[1] <= x_range[0] or y_range[1] <= y_range[0]:
        raise ValueError("an axis of the chart has no extent")

    def x(value):
        return LEFT + (value - x_range[0]) / (x_range[1] - x_range[0]) * (WIDTH - LEFT - right)

    def y(value):
        return TOP + (y_range[1] - value) / (y_range[1] - y_range[0]) * (HEIGHT - TOP - BOTTOM)

    out = [f"<!-- {comment.replace('--', '-')} -->",
           f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{HEIGHT}" '
           f'font-family="sans-serif" font-size="12">',
           f'<rect width="{WIDTH}" height="{HEIGHT}" fill="white"/>']

    # grid, ticks and labels
    for value in ticks(*y_range, y_step):
        level = y(value)
        out.append(f'<line x1="{LEFT}" y1="{level:.1f}" x2="{WIDTH - right}" y2="{level:.1f}" stroke="#dddddd"/>')
        out.append(f'<text x="{LEFT - 6}" y="{level + 4:.1f}" text-anchor="end">{value:g}</text>')
    for value in ticks(*x_range, x_step):
        place = x(value)
        out.append(f'<line x1="{place:.1f}" y1="{TOP}" x2="{place:.1f}" y2="{HEIGHT - BOTTOM}" stroke="#dddddd"/>')
        out.append(f'<text x="{place:.1f}" y="{HEIGHT - BOTTOM + 16}" text-anchor="middle">'
                   f'{x_format.format(value)}</text>')
    out.append(f'<rect x="{LEFT}" y="{TOP}" width="{WIDTH - LEFT - right}" height="{HEIGHT - TOP - BOTTOM}" '
               f'fill="none" stroke="black"/>')
    out.append(f'<text x="{(LEFT + WIDTH - right) / 2}" y="{HEIGHT - 12}" text-anchor="middle">{x_label}</text>')
    middle = (TOP + HEIGHT - BOTTOM) / 2
    out.append(f'<text x="16" y="{middle}" text-anchor="middle" transform="rotate(-90 16 {middle})">{y_label}</text>')

    # curves and legend
    for row, (label, xs, ys, colour, dash, width) in enumerate(series):
        dashing = f' stroke-dasharray="{dash}"' if dash else ""
        points = " ".join(f"{x(a):.1f},{y(b):.1f}" for a, b in zip(xs, ys) if math.isfinite(b))
        out.append(f'<polyline points="{points}" fill="none" stroke="{colour}" stroke-width="{width}"{dashing}/>')
        key = TOP + 14 + 20 * row
        out.append(f'<line x1="{WIDTH - right + 10}" y1="{key - 4}" x2="{WIDTH - right + 36}" y2="{key - 4}" '
                   f'stroke="{colour}" stroke-width="{width}"{dashing}/>')
        out.append(f'<text x="{WIDTH - right + 42}" y="{key}">{label}</text>')
    out.append("</svg>")
    Path(path).write_text("\n".join(out) + "\n")
