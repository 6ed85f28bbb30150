from .layout import Label, Layout, Shape, um

# Magic's port class and use for each pin direction of a block
PIN_KINDS = {
    "power": ("inout", "power"),
    "ground": ("inout", "ground"),
    "in": ("input", "signal"),
    "out": ("output", "signal"),
    "inout": ("bidirectional", "signal"),
    "open drain": ("tristate", "signal"),
}


class AbstractError(ValueError):
    pass


def pin_shape(layout: Layout, label: Label) -> Shape:
    """The largest piece of the port's own net, on the label's layer, under its label."""
    under = [s for s in layout.shapes if s.layer == label.layer and s.net == label.text
             and s.box.x0 <= label.box.x0 and s.box.y0 <= label.box.y0
             and s.box.x1 >= label.box.x1 and s.box.y1 >= label.box.y1]
    if not under:
        raise AbstractError(f"{layout.name}: no {label.layer} of net {label.text} under its port label")
    return max(under, key=lambda s: s.box.width * s.box.height)


def abstract_script(layout: Layout, kinds: dict[str, str], out: str) -> str:
    """Magic commands that load the saved cell and write its LEF abstract.

    Each port label is stretched over the whole track it sits on before the LEF is written, because
    lef write -hide takes a pin to be the label's own tile, which on a tagged track end is 0.3 um long.
    The saved layout keeps its short labels.
    """
    ports = sorted((label for label in layout.labels if label.port is not None), key=lambda label: label.port)
    missing = sorted(set(kinds) ^ {label.text for label in ports})
    if missing:
        raise AbstractError(f"{layout.name}: pin kinds and port labels differ in {', '.join(missing)}")
    lines = [f"load {layout.name}", "select top cell", "", "# PINS"]
    for label in ports:
        kind = kinds[label.text]
        if kind not in PIN_KINDS:
            raise AbstractError(f"{layout.name}: pin {label.text} has the unknown kind '{kind}'")
        port_class, use = PIN_KINDS[kind]
        tag, track = label.box, pin_shape(layout, label).box
        lines += [f"box values {um(tag.x0)} {um(tag.y0)} {um(tag.x1)} {um(tag.y1)}", "erase labels",
                  f"box values {um(track.x0)} {um(track.y0)} {um(track.x1)} {um(track.y1)}",
                  f"label {label.text} c {label.layer}", f"port make {label.port}",
                  f"port {label.text} class {port_class}", f"port {label.text} use {use}"]
    lines += ["", "# ABSTRACT", f"lef write {out} -hide", "quit -noprompt"]
    return "\n".join(lines) + "\n"


# Magic runs the script in the folder of the saved cell, build/mag, and lef write names its file from there
def block_abstract(block, kit) -> str:
    directions = getattr(block, "directions", None)
    if directions is None:
        raise AbstractError(f"{block.name}: its block defines no pin directions, so no abstract is written")
    return abstract_script(block.layout(kit), directions, f"../lef/{block.name}.magic.lef")
