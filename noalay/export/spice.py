"""SPICE writer: each cell's netlist from a jinja2 template, written apart from its layout."""
from pathlib import Path

import jinja2

_env = jinja2.Environment(loader=jinja2.PackageLoader("noalay", "templates"),
                          undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def render(template, **values):
    return _env.get_template(template).render(**values)


def write(template, path, **values):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(render(template, **values))
    return path
