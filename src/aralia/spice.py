import math

from jinja2 import Environment, PackageLoader, StrictUndefined

environment = Environment(loader=PackageLoader("aralia", "templates"), undefined=StrictUndefined,
                          trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)


def number(value: float) -> str:
    return f"{value:.6g}"


environment.filters["number"] = number


def render(template: str, **values) -> str:
    return environment.get_template(template).render(**values)


# NETLIST READING
class NetlistError(ValueError):
    pass


def positive(text: str, number: int, quantity: str, unit: str) -> float:
    """A positive, finite value of a netlist field, or an error naming the line."""
    try:
        value = float(text)
    except ValueError:
        raise NetlistError(f"line {number}: '{text}' is not a {quantity} in {unit}") from None
    if not math.isfinite(value) or value <= 0:
        raise NetlistError(f"line {number}: '{text}' is not a positive {quantity}")
    return value
