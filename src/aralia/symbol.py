import math
import os
import re
import shutil
import subprocess
from collections.abc import Mapping, Sequence
from pathlib import Path


class SymbolError(ValueError):
    pass


# SYMBOL
# Inputs sit on the left of the box, outputs on the right, the supply on top and ground below. The pins
# are written in the subcircuit's port order, since xschem's @pinlist follows the order of the pin boxes.

# Side of the box and xschem pin direction of each pin direction a block may give
SIDES = {"in": ("left", "in"), "out": ("right", "out"), "open drain": ("right", "out"),
         "inout": ("right", "inout"),
         "power": ("top", "inout"), "ground": ("bottom", "inout")}
PITCH = 20  # between pins, on xschem's snap of 10
STUB = 20  # pin line outside the box
PIN_TEXT, TITLE_TEXT = 0.2, 0.3
CHARACTER = 30  # width of a character at text size 1, as xschem's own symbol maker counts it
PORT_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def command(cell: str) -> str:
    return f"python -m aralia symbol {cell}"


def number(value: float) -> str:
    return f"{value:g}"


def spread(count: int, pitch: int) -> list[int]:
    """Offsets of count pins along one side, centred on 0 and on the grid of 10."""
    return [pitch * index - pitch * (count - 1) // 2 for index in range(count)]


def symbol(cell: str, ports: Sequence[str], directions: Mapping[str, str]) -> str:
    """The text of the xschem symbol of cell, its pins in the order of ports."""
    if not ports:
        raise SymbolError(f"{cell} has no ports")
    if len(set(ports)) != len(ports):
        raise SymbolError(f"{cell} lists a port twice: {' '.join(ports)}")
    bad = [p for p in ports if not PORT_NAME.fullmatch(p)]
    if bad:
        raise SymbolError(f"{cell}: port names {', '.join(bad)} are not plain names that an xschem pin can carry")
    missing = [p for p in ports if p not in directions]
    if missing:
        raise SymbolError(f"{cell}: no direction for port {', '.join(missing)}")
    unknown = [p for p in directions if p not in ports]
    if unknown:
        raise SymbolError(f"{cell}: directions name {', '.join(unknown)}, which is not a port")
    wrong = [f"{p} ({directions[p]})" for p in ports if directions[p] not in SIDES]
    if wrong:
        raise SymbolError(f"{cell}: direction of {', '.join(wrong)} is not one of {', '.join(SIDES)}")

    sides = {side: [p for p in ports if SIDES[directions[p]][0] == side] for side in ("left", "right", "top", "bottom")}
    rows = max(len(sides["left"]), len(sides["right"]), 1)
    columns = max(len(sides["top"]), len(sides["bottom"]), 1)
    height = PITCH * rows // 2 + 10

    # The pin names sit inside the box at its edges, the cell name in the middle between them
    def letters(side: str) -> int:
        return max((len(p) for p in sides[side]), default=0)

    text = max(letters("left"), letters("right")) * PIN_TEXT * CHARACTER
    needed = max(text + len(cell) * TITLE_TEXT * CHARACTER / 2 + 15, PITCH * columns)
    width = math.ceil(needed / 10) * 10

    where = {}
    for side, sign in (("left", -1), ("right", 1)):
        for port, y in zip(sides[side], spread(len(sides[side]), PITCH)):
            where[port] = (sign * (width + STUB), y, side)
    for side, sign in (("top", -1), ("bottom", 1)):
        for port, x in zip(sides[side], spread(len(sides[side]), 2 * PITCH)):
            where[port] = (x, sign * (height + STUB), side)

    lines = ["v {xschem version=3.4.4 file_version=1.2}", "G {}",
             "K {type=subcircuit", 'format="@name @pinlist @symname"', 'template="name=x1"',
             f'generated="by {command(cell)} from the ports and directions of its block; do not edit"', "}",
             "V {}", "S {}", "E {}"]
    size = f"{PIN_TEXT} {PIN_TEXT}"
    for port in ports:
        x, y, side = where[port]
        pin = SIDES[directions[port]][1]
        layer = 7 if pin == "inout" else 4
        lines.append(f"B 5 {number(x - 2.5)} {number(y - 2.5)} {number(x + 2.5)} {number(y + 2.5)} {{name={port} dir={pin}}}")
        if side == "left":
            lines += [f"L {layer} {x} {y} {-width} {y} {{}}", f"T {{{port}}} {-width + 5} {y - 6} 0 0 {size} {{}}"]
        elif side == "right":
            lines += [f"L {layer} {width} {y} {x} {y} {{}}", f"T {{{port}}} {width - 5} {y - 6} 0 1 {size} {{}}"]
        elif side == "top":
            lines += [f"L {layer} {x} {y} {x} {-height} {{}}", f"T {{{port}}} {x} {-height + 4} 0 0 {size} {{hcenter=true}}"]
        else:
            lines += [f"L {layer} {x} {height} {x} {y} {{}}", f"T {{{port}}} {x} {height - 16} 0 0 {size} {{hcenter=true}}"]
    corners = [(-width, -height), (width, -height), (width, height), (-width, height)]
    for (x0, y0), (x1, y1) in zip(corners, corners[1:] + corners[:1]):
        lines.append(f"L 4 {x0} {y0} {x1} {y1} {{}}")
    lines += [f"T {{@symname}} 0 0 0 0 {TITLE_TEXT} {TITLE_TEXT} {{hcenter=true vcenter=true}}",
              f"T {{@name}} {width} {-height - 16} 0 1 {size} {{}}"]
    return "\n".join(lines) + "\n"


def block_symbol(block) -> str:
    """The symbol of a block from its name, ports and pin directions."""
    directions = getattr(block, "directions", None)
    if directions is None:
        raise SymbolError(f"{block.name}: its block defines no pin directions, so no symbol is written; give it "
                          f"a directions mapping of each port to one of {', '.join(SIDES)}")
    return symbol(block.name, tuple(block.ports), directions)


# NETLIST CHECK
# The test schematic places the symbol once as x1 and ties each pin to a net named net_ and the port in
# lower case. xschem netlists it in batch mode, with the symbol beside the schematic under the cell's name.
# The instance line of x1 must carry the nets in the subcircuit's port order. The symbol has no schematic
# of its own, so xschem writes an empty .subckt for it whose line lists the symbol's pin names in the same
# order: that line must be the subcircuit's, which catches a renamed pin too.

def net(port: str) -> str:
    """The net that the test schematic ties to the pin of port."""
    return f"net_{port.lower()}"


def statements(netlist: str) -> list[list[str]]:
    """The tokens of each SPICE statement, continuation lines joined."""
    out: list[list[str]] = []
    for line in netlist.splitlines():
        tokens = line.split()
        if tokens and tokens[0].startswith("+") and out:
            out[-1] += [t for t in [tokens[0][1:], *tokens[1:]] if t]
        elif tokens:
            out.append(tokens)
    return out


def subckt_ports(netlist: str, cell: str) -> list[str] | None:
    """The ports of the .subckt line of cell, or None if the netlist has none."""
    for tokens in statements(netlist):
        if tokens[0].lower() == ".subckt" and len(tokens) > 1 and tokens[1] == cell:
            return tokens[2:]
    return None


def xschem_netlist(symbol_text: str, cell: str, schematic: Path, work: Path, xschem: str = "xschem",
                   timeout: float = 60) -> tuple[str, list[str]]:
    """Netlist schematic with xschem in batch mode, symbol_text beside it as CELL.sym.

    Returns the SPICE netlist and the problems xschem reported: its Error and Warning lines, and an exit
    status other than 0. xschem reads its start-up files from a home folder of its own in work, and
    opens no display.
    """
    program = shutil.which(xschem)
    if program is None:
        raise SymbolError(f"{xschem} is not on PATH, so the symbol cannot be netlisted")
    home, out = work / "home", work / "netlist"
    for folder in (home, out):
        folder.mkdir(parents=True, exist_ok=True)
    (work / f"{cell}.sym").write_text(symbol_text)
    bench = work / schematic.name
    shutil.copyfile(schematic, bench)
    written = out / f"{bench.stem}.spice"
    written.unlink(missing_ok=True)
    env = {key: value for key, value in os.environ.items() if key != "DISPLAY"} | {"HOME": str(home)}
    try:
        run = subprocess.run([program, "-n", "-s", "-x", "-q", "-r", "-o", str(out), bench.name], cwd=work, env=env,
                             stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SymbolError(f"xschem did not netlist {schematic.name} within {timeout:g} s") from None
    said = (run.stdout + run.stderr).splitlines()
    if not written.is_file():
        raise SymbolError(f"xschem wrote no netlist of {schematic.name} (exit status {run.returncode}):\n"
                          + "\n".join(said[-10:]))
    problems = [line for line in said if line.startswith(("Error:", "Warning:"))]
    if run.returncode != 0:
        problems.append(f"exit status {run.returncode}")
    return written.read_text(), problems


def compare(netlist: str, cell: str, ports: Sequence[str], instance: str = "x1") -> list[str]:
    """Failures of xschem's netlist of the test schematic against the subcircuit's ports."""
    failures = []
    wanted = [net(p) for p in ports]
    line = next((t for t in statements(netlist) if t[0].lower() == instance.lower()), None)
    if line is None:
        failures.append(f"the netlist has no instance line of {instance}")
    else:
        nets, model = line[1:-1], line[-1]
        if model != cell:
            failures.append(f"{instance} is an instance of {model}, not of {cell}")
        if nets != wanted:
            detail = (f"{len(nets)} nets for {len(wanted)} ports" if len(nets) != len(wanted) else
                      ", ".join(f"pin {i + 1} is on {n}, not {w}" for i, (n, w) in enumerate(zip(nets, wanted)) if n != w))
            failures.append(f"the line of {instance} reads '{' '.join(line)}', where the ports of {cell} want the nets "
                            f"{' '.join(wanted)} ({detail})")
    pins = subckt_ports(netlist, cell)
    if pins is None:
        failures.append(f"the netlist has no .subckt line of {cell}, where xschem lists the symbol's pins")
    elif pins != list(ports):
        missing = [p for p in ports if p not in pins]
        extra = [p for p in pins if p not in ports]
        detail = "; ".join(part for part in (missing and f"missing {' '.join(missing)}",
                                             extra and f"not a port: {' '.join(extra)}") if part)
        failures.append(f"the symbol's pins come out as {' '.join(pins)}; the ports of {cell} are "
                        f"{' '.join(ports)} ({detail or 'the same names in another order'})")
    return failures


def check(symbol_text: str, cell: str, ports: Sequence[str], schematic: Path, work: Path, xschem: str = "xschem",
          timeout: float = 60) -> list[str]:
    """Failures of the symbol in xschem's netlist of the test schematic; none if it passes."""
    netlist, problems = xschem_netlist(symbol_text, cell, schematic, work, xschem, timeout)
    return [f"xschem: {p}" for p in problems] + compare(netlist, cell, ports)
