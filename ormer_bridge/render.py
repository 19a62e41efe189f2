"""Jinja2 environment for the schematic and bench templates."""

import jinja2

TEMPLATES = jinja2.Environment(
    loader=jinja2.PackageLoader("ormer_bridge", "templates"),
    undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def render(template, **values):
    return TEMPLATES.get_template(template).render(**values)
