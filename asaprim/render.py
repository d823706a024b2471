"""Jinja2 rendering of netlists and benches."""

from pathlib import Path

import jinja2

LIBRARY_TEMPLATES = Path(__file__).parent / "templates"


def spice_number(value):
    """A size in um as ngspice reads it in the kit's scale, without float noise."""
    return f"{value:.4g}"


class Renderer:
    """Templates from a list of folders, searched in order; a user of the library puts its own folders first."""

    def __init__(self, folders):
        self.environment = jinja2.Environment(
            loader=jinja2.FileSystemLoader([str(path) for path in folders]),
            undefined=jinja2.StrictUndefined,
            trim_blocks=True,
            lstrip_blocks=True,
            keep_trailing_newline=True,
        )
        self.environment.filters["um"] = spice_number

    def render(self, template, **values):
        return self.environment.get_template(template).render(**values)


render = Renderer([LIBRARY_TEMPLATES]).render
