"""Netlist rendering from the primitive templates."""

import jinja2

environment = jinja2.Environment(
    loader=jinja2.PackageLoader("dholp", "templates"),
    undefined=jinja2.StrictUndefined,
    trim_blocks=True,
    lstrip_blocks=True,
    keep_trailing_newline=True,
)


def um(value):
    """A length in microns as a SPICE value, without float noise."""
    text = ("%.4f" % value).rstrip("0").rstrip(".")
    return text + "u"


environment.filters["um"] = um


def render(template, **context):
    return environment.get_template(template).render(**context)
