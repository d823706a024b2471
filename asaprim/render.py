"""Jinja2 rendering of netlists and benches."""

from pathlib import Path

import jinja2

TEMPLATE_DIRS = [Path(__file__).parent / "templates",
                 Path(__file__).resolve().parent.parent / "tsense" / "templates",
                 Path(__file__).resolve().parent.parent / "benches"]

_environment = jinja2.Environment(
    loader=jinja2.FileSystemLoader([str(path) for path in TEMPLATE_DIRS]),
    undefined=jinja2.StrictUndefined,
    trim_blocks=True,
    lstrip_blocks=True,
    keep_trailing_newline=True,
)


def spice_number(value):
    """A size in um as ngspice reads it in the kit's scale, without float noise."""
    return f"{value:.4g}"


_environment.filters["um"] = spice_number


def render(template, **values):
    return _environment.get_template(template).render(**values)
