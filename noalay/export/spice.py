"""SPICE netlists from jinja2 templates"""
import jinja2

_env = jinja2.Environment(loader=jinja2.PackageLoader("noalay", "templates"),
                          undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def render(template, **values):
    return _env.get_template(template).render(**values)

