"""Netlist templates"""

from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).resolve().parents[2] / "templates"


def environment(folder=TEMPLATES):
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(folder)), undefined=jinja2.StrictUndefined,
                              trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)


def render(template, **values):
    """Render templates/TEMPLATE.spice.j2 with VALUES."""
    return environment().get_template(f"{template}.spice.j2").render(**values)
