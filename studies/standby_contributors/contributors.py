import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
RAILS = ("vdd", "vss")
SUPPLY = 1.8
GMIN, ABSTOL = 1e-16, 1e-16

# At SS -40 C the two pixels together do not converge at abstol 1e-17, and ngspice's
# fallbacks (gmin and source stepping, transient op) land in a false point. Sense
# sources that carry no current read a few 1e-17 A there, so that corner's check
# lowers gmin alone.
CORNERS = {"tt": ("tt", 27, ABSTOL / 10), "ss": ("ss", -40, ABSTOL), "ff": ("ff", 85, ABSTOL / 10)}

# These draw their current from the ROWREQB and COLREQB pull-ups on the periphery
# supply, so it belongs to neither VDD figure.
BUS_DEVICES = ("m5", "m9", "m10", "m11")
MOS_ROLES = ("drain", "gate", "source", "body")
DIODE_ROLES = ("anode", "cathode")
PIXELS = (("gen2", "tfs_pixel"), ("gen1", "tfs_pixel_gen1"))


class MappingError(Exception):
    pass


@dataclass
class Element:
    name: str
    nodes: list[str]
    model: str
    params: dict[str, str]
    line: str

    @property
    def is_mos(self) -> bool:
        return "fet" in self.model

    @property
    def is_device(self) -> bool:
        return self.name[0] in "xX"

    def number(self, key: str) -> float:
        try:
            value = float(self.params[key])
        except KeyError:
            raise MappingError(f"{self.name}: no {key}= on the line: {self.line}") from None
        except ValueError:
            raise MappingError(f"{self.name}: {key}={self.params[key]} is not a number: {self.line}") from None
        if not math.isfinite(value):
            raise MappingError(f"{self.name}: {key}={self.params[key]} is not finite: {self.line}")
        return value


@dataclass
class Subcircuit:
    name: str
    ports: list[str]
    elements: list[Element]


# NETLIST READING

def logical_lines(text: str) -> list[str]:
    lines: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_element(line: str) -> Element:
    tokens = line.split()
    name = tokens[0]
    if name[0] in "xX":
        positional = [t for t in tokens[1:] if "=" not in t]
        params = dict(t.lower().split("=", 1) for t in tokens[1:] if "=" in t)
        return Element(name, positional[:-1], positional[-1].lower(), params, line)
    return Element(name, tokens[1:3], "", {}, line)


def read_subcircuit(path: Path, name: str) -> Subcircuit:
    found: Subcircuit | None = None
    for line in logical_lines(path.read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and found is not None:
            raise MappingError(f"{path}: subcircuit {name} has no .ends before {line}")
        if keyword == ".subckt" and words[1].lower() == name:
            found = Subcircuit(words[1], words[2:], [])
        elif keyword == ".ends" and found is not None:
            if len(words) > 1 and words[1].lower() != name:
                raise MappingError(f"{path}: subcircuit {name} ends with {line}")
            return found
        elif found is not None and not keyword.startswith("."):
            found.elements.append(parse_element(line))
    raise MappingError(f"{path}: no complete subcircuit {name}")


# Magic splits each net into pieces named NET__labelNxtM, NET__labelNxnM or
# net__a_X_YtM, and keeps the plain name at one piece.
def plain(net: str) -> str:
    return net.split("__", 1)[0].lower()


# MAPPING

@dataclass
class Mapped:
    extracted: Element
    schematic: Element
    roles: tuple[str, ...]


def same(a: float, b: float) -> bool:
    return abs(a - b) <= 1e-6 * max(1.0, abs(a), abs(b))


def orientation(extracted: Element, schematic: Element) -> tuple[str, ...] | None:
    if extracted.model != schematic.model:
        return None
    nets = [plain(n) for n in extracted.nodes]
    wanted = [n.lower() for n in schematic.nodes]
    if not extracted.is_mos:
        keys = ("area", "perim")
        if nets == wanted and all(same(extracted.number(k), schematic.number(k)) for k in keys):
            return DIODE_ROLES
        return None
    if not (same(extracted.number("w"), schematic.number("w")) and same(extracted.number("l"), schematic.number("l"))):
        return None
    if nets[1] != wanted[1]:
        return None
    if (nets[0], nets[2]) == (wanted[0], wanted[2]):
        return MOS_ROLES
    if (nets[0], nets[2]) == (wanted[2], wanted[0]):
        return ("source", "gate", "drain", "body")
    return None


def map_devices(extracted: Subcircuit, schematic: Subcircuit) -> list[Mapped]:
    targets = [e for e in schematic.elements if e.is_device]
    mapped: list[Mapped] = []
    taken: dict[str, str] = {}
    for device in (e for e in extracted.elements if e.is_device):
        hits = [(s, roles) for s in targets if (roles := orientation(device, s)) is not None]
        if len(hits) != 1:
            names = ", ".join(s.name for s, _ in hits) or "none"
            raise MappingError(f"{extracted.name}: extracted {device.name} ({device.line}) matches {len(hits)} "
                               f"schematic devices ({names}), expected exactly one")
        target, roles = hits[0]
        if target.name in taken:
            raise MappingError(f"{extracted.name}: {taken[target.name]} and {device.name} both map to {target.name}")
        if target.is_mos:
            body, wanted = plain(device.nodes[3]), target.nodes[3].lower()
            if body != wanted:
                raise MappingError(f"{extracted.name}: {device.name} maps to {target.name}, "
                                   f"but its body is on {body}, not {wanted}")
        taken[target.name] = device.name
        mapped.append(Mapped(device, target, roles))
    missing = [s.name for s in targets if s.name not in taken]
    if missing:
        raise MappingError(f"{extracted.name}: no extracted device for {', '.join(missing)}")
    return sorted(mapped, key=lambda m: targets.index(m.schematic))


# SENSED NETLIST

@dataclass
class Sense:
    device: str
    role: str
    net: str
    model: str

    @property
    def name(self) -> str:
        return f"{self.device}_{self.role}"


def sensed_netlist(extracted: Subcircuit, mapped: list[Mapped], sensed: tuple[str, ...] = RAILS,
                   shifted: tuple[str, ...] = ()) -> tuple[str, list[Sense]]:
    """The extraction with a 0 V source in every device terminal on a piece of a sensed net.

    Each device named in shifted gets a source named Vshift_<device> in series with its gate, at 0 V.
    """
    table: list[str] = []
    devices: list[str] = []
    sources: list[str] = []
    senses: list[Sense] = []
    nets = {n.lower() for e in extracted.elements for n in e.nodes}
    for m in mapped:
        element = m.extracted
        device = m.schematic.name[1:].lower()
        nodes = []
        for net, role in zip(element.nodes, m.roles):
            node = net
            if plain(net) in sensed:
                sense = Sense(device, role, plain(net), element.model)
                if sense.name in nets:
                    raise MappingError(f"{extracted.name}: sense node {sense.name} is already a net of the extraction")
                sources.append(f"V{sense.name} {node} {sense.name} 0")
                senses.append(sense)
                node = sense.name
            if role == "gate" and device in shifted:
                gate = f"{device}_shifted_gate"
                if gate in nets:
                    raise MappingError(f"{extracted.name}: shift node {gate} is already a net of the extraction")
                sources.append(f"Vshift_{device} {node} {gate} 0")
                node = gate
            nodes.append(node)
        params = " ".join(f"{k}={v}" for k, v in element.params.items())
        devices.append(f"X{device} {' '.join(nodes)} {element.model} {params}")
        flipped = ", drain and source swapped" if m.roles[0] == "source" else ""
        table.append(f"* {m.schematic.name} is {element.name}{flipped}")
    mapped_names = {m.extracted.name for m in mapped}
    wiring = [e.line for e in extracted.elements if e.name not in mapped_names]
    senses.sort(key=lambda s: s.net)
    lines = [f".subckt {extracted.name} {' '.join(extracted.ports)}", "", "* MAPPING", *table, "",
             "* SENSE SOURCES", *sources, "", "* DEVICES", *devices, "", "* WIRING", *wiring,
             f".ends {extracted.name}"]
    return "\n".join(lines) + "\n", senses


# CONTROL BLOCK

def hierarchy(pixel: str, device: str, model: str) -> str:
    return f"@m.x{pixel}.x{device}.m{model}"


def measure(pixel: str, senses: list[Sense], prefix: str = "") -> list[str]:
    out = [f"let sum_{pixel} = 0"]
    for s in senses:
        sign = "" if s.net == "vdd" else "-"
        vector = f"{pixel}_{s.net}_{s.name}"
        direction = "from_vdd" if s.net == "vdd" else "to_vss"
        out += [f"let {vector} = {sign}v.x{pixel}.v{s.name}#branch * 1e12",
                f"echo \"{prefix}{pixel}.{direction}.{s.name} = $&{vector}\""]
        if s.net == "vdd":
            out.append(f"let sum_{pixel} = sum_{pixel} + {vector}")
    # A false operating point shows up here first, as a sum far from the pin current.
    # The limit is the larger of 1 % and 1 fA.
    out += [f"let difference_{pixel} = sum_{pixel} - i_{pixel}",
            f"let limit_{pixel} = (0.01 * abs(i_{pixel}) + 0.001 + abs(0.01 * abs(i_{pixel}) - 0.001)) / 2",
            f"let closed_{pixel} = abs(difference_{pixel}) lt limit_{pixel}",
            f"echo \"{prefix}{pixel}.sum_from_vdd_pa = $&sum_{pixel}\"",
            f"echo \"{prefix}{pixel}.sum_difference_pa = $&difference_{pixel}\"",
            f"echo \"{prefix}{pixel}.sum_closed = $&closed_{pixel}\""]
    return out


# BSIM4 reports the body current of a device as GIDL (igidl, igisl) and junction
# current (ibd, ibs). The junction terms include gmin across each junction.
def body_split(pixel: str, senses: list[Sense]) -> list[str]:
    out = []
    for s in senses:
        if s.role != "body":
            continue
        device = hierarchy(pixel, s.device, s.model)
        base = f"{pixel}_{s.device}"
        measured = f"{pixel}_{s.net}_{s.name}"
        out += [f"let {base}_gidl = ({device}[igidl] + {device}[igisl]) * 1e12",
                f"let {base}_junction = -({device}[ibd] + {device}[ibs]) * 1e12",
                f"let {base}_rest = {measured} - {base}_gidl - {base}_junction",
                f"echo \"{pixel}.gidl.{s.device} = $&{base}_gidl\"",
                f"echo \"{pixel}.junction.{s.device} = $&{base}_junction\"",
                f"echo \"{pixel}.body_rest.{s.device} = $&{base}_rest\""]
    return out


def gate_current(pixel: str, mos: list[tuple[str, str]]) -> list[str]:
    out = [f"let gate_{pixel} = 0"]
    for device, model in mos:
        path = hierarchy(pixel, device, model)
        out.append(f"let gate_{pixel} = gate_{pixel} + abs({path}[igs]) + abs({path}[igd]) + abs({path}[igb])")
    out += [f"let gate_{pixel} = gate_{pixel} * 1e12", f"echo \"{pixel}.gate_pa = $&gate_{pixel}\""]
    return out


# GIDL and junction current are the body currents of the PMOS on VDD and of every
# NMOS outside the bus path. Subthreshold current is what is left of the VDD sum once
# those, the photodiode and the gate current are taken off.
def kinds(pixel: str, senses: list[Sense]) -> list[str]:
    out = [f"let split_{pixel}_{kind} = 0" for kind in ("gidl", "junction", "photodiode")]
    for s in senses:
        measured = f"{pixel}_{s.net}_{s.name}"
        if s.role == "body" and s.net == "vdd":
            out += [f"let split_{pixel}_gidl = split_{pixel}_gidl + {pixel}_{s.device}_gidl",
                    f"let split_{pixel}_junction = split_{pixel}_junction + {measured} - {pixel}_{s.device}_gidl"]
        elif s.role == "body" and s.device not in BUS_DEVICES:
            out.append(f"let split_{pixel}_junction = split_{pixel}_junction + {measured}")
        elif s.role == "anode":
            out.append(f"let split_{pixel}_photodiode = split_{pixel}_photodiode + {measured}")
    out.append(f"let split_{pixel}_source = sum_{pixel} - split_{pixel}_gidl - split_{pixel}_junction"
               f" - split_{pixel}_photodiode - gate_{pixel}")
    for kind in ("source", "gidl", "junction", "photodiode"):
        out.append(f"echo \"{pixel}.split.{kind}_pa = $&split_{pixel}_{kind}\"")
    return out


STATE = """\
let state_gen2 = (v(xgen2.pc) gt 0.9*{vdd}) and (v(xgen2.vp) lt 0.1)
let state_gen1 = (v(xgen1.s) gt 0.9*{vdd}) and (v(xgen1.n) gt 0.95*{vdd}) and (v(xgen1.x) lt 0.1)
let state_ok = state_gen2 and state_gen1
let i_gen2 = -i(vgen2) * 1e12
let i_gen1 = -i(vgen1) * 1e12
let ratio = state_ok * i_gen1 / i_gen2"""


def control(corner: str, senses: dict[str, list[Sense]], mos: dict[str, list[tuple[str, str]]],
            tight_abstol: float) -> str:
    model, temperature, _ = CORNERS[corner]
    out = [".control", "", "* STATE", "op", STATE.format(vdd=SUPPLY),
           f"echo \"corner = {model} {temperature} C\"",
           f"echo \"gmin = {GMIN:g}\"", f"echo \"abstol = {ABSTOL:g}\""]
    for pixel, nodes in (("gen2", ("pc", "vp", "n", "x")), ("gen1", ("s", "sb", "n", "x"))):
        for node in nodes:
            out += [f"let v_{pixel}_{node} = v(x{pixel}.{node})", f"echo \"{pixel}.v_{node} = $&v_{pixel}_{node}\""]
    out += ["echo \"state_gen2 = $&state_gen2\"", "echo \"state_gen1 = $&state_gen1\"", "echo \"state_ok = $&state_ok\"",
            "echo \"i_gen2_pa = $&i_gen2\"", "echo \"i_gen1_pa = $&i_gen1\"", "echo \"ratio = $&ratio\""]
    for pixel, _ in PIXELS:
        out += ["", f"* CONTRIBUTIONS, {pixel.upper()}", *measure(pixel, senses[pixel]),
                "", f"* BODY AND GATE CURRENT, {pixel.upper()}", *body_split(pixel, senses[pixel]),
                *gate_current(pixel, mos[pixel]),
                "", f"* KINDS, {pixel.upper()}", *kinds(pixel, senses[pixel])]
    out += ["", "* TOLERANCE CHECK", f"option gmin={GMIN / 10:g} abstol={tight_abstol:g}", "op",
            STATE.format(vdd=SUPPLY),
            "let shift_gen2 = abs(i_gen2 / op1.i_gen2 - 1)",
            "let shift_gen1 = abs(i_gen1 / op1.i_gen1 - 1)",
            f"echo \"tight.gmin = {GMIN / 10:g}\"", f"echo \"tight.abstol = {tight_abstol:g}\"",
            "echo \"tight.state_ok = $&state_ok\"", "echo \"tight.i_gen2_pa = $&i_gen2\"",
            "echo \"tight.i_gen1_pa = $&i_gen1\"", "echo \"tight.ratio = $&ratio\"",
            "echo \"tight.shift_gen2 = $&shift_gen2\"", "echo \"tight.shift_gen1 = $&shift_gen1\""]
    for pixel, _ in PIXELS:
        out += measure(pixel, senses[pixel], "tight.")
    out += ["", ".endc"]
    return "\n".join(out) + "\n"


# DECK

def deck(corner: str, extracted: dict[str, Path], schematic: dict[str, Path],
         tight_abstol: float) -> tuple[str, list[str]]:
    model, temperature, _ = CORNERS[corner]
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    netlists: list[str] = []
    report: list[str] = []
    senses: dict[str, list[Sense]] = {}
    mos: dict[str, list[tuple[str, str]]] = {}
    for pixel, cell in PIXELS:
        layout = read_subcircuit(extracted[pixel], cell)
        mapped = map_devices(layout, read_subcircuit(schematic[pixel], cell))
        text, senses[pixel] = sensed_netlist(layout, mapped)
        netlists.append(text)
        mos[pixel] = sorted((m.schematic.name[1:].lower(), m.schematic.model) for m in mapped if m.schematic.is_mos)
        swapped = sum(m.roles[0] == "source" for m in mapped)
        report.append(f"{pixel}: {len(mapped)} devices mapped from {extracted[pixel]}, {swapped} with drain and "
                      f"source swapped, {len(senses[pixel])} rail terminals sensed")
    text = "\n".join([
        f"standby contributors of the extracted pixels, {model} {temperature} C",
        f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice {model}",
        f".temp {temperature}",
        # Without itl1=20000 ngspice falls back to gmin stepping, which ignores the
        # nodesets and lands gen1's latch in its metastable point.
        f".option gmin={GMIN:g} abstol={ABSTOL:g} itl1=20000",
        "", *netlists,
        f".include {HERE / 'standby.cir'}", "",
        control(corner, senses, mos, tight_abstol), ".end"])
    return text, report


def main() -> int:
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("deck", type=Path)
    parser.add_argument("--gen2", type=Path, default=ROOT / "build/extracted/tfs_pixel.spice")
    parser.add_argument("--gen1", type=Path, default=ROOT / "build/extracted/tfs_pixel_gen1.spice")
    parser.add_argument("--schematic-gen2", type=Path, default=ROOT / "build/spice/tfs_pixel.spice")
    parser.add_argument("--schematic-gen1", type=Path, default=ROOT / "build/spice/tfs_pixel_gen1.spice")
    parser.add_argument("--tight-abstol", type=float, help="abstol of the tolerance check")
    args = parser.parse_args()
    tight_abstol = args.tight_abstol if args.tight_abstol is not None else CORNERS[args.corner][2]
    try:
        text, report = deck(args.corner, {"gen2": args.gen2, "gen1": args.gen1},
                            {"gen2": args.schematic_gen2, "gen1": args.schematic_gen1}, tight_abstol)
    except MappingError as error:
        print(f"contributors.py: {error}", file=sys.stderr)
        return 1
    args.deck.parent.mkdir(parents=True, exist_ok=True)
    args.deck.write_text(text)
    print("\n".join(report))
    return 0


if __name__ == "__main__":
    sys.exit(main())
