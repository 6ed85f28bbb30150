from jinja2 import Environment, PackageLoader, StrictUndefined

environment = Environment(loader=PackageLoader("aralia", "templates"), undefined=StrictUndefined,
                          trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)


def number(value: float) -> str:
    return f"{value:.6g}"


environment.filters["number"] = number


def render(template: str, **values) -> str:
    return environment.get_template(template).render(**values)
