import os
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb
import pytest

from aralia.blocks import TfsPixel, TfsPixelGen1
from aralia.fill import diode_area, measure
from aralia.gds import Gds
from aralia.guard import check
from aralia.layout import Box
from aralia.primitives import GuardRing

REPOSITORY = Path(__file__).resolve().parents[1]
PORTS = ["VDD", "VSS", "RST", "RSTB", "ROWACK", "ROWACKB", "ROWREQB", "COLREQB"]
PROBES = ["N", "VP", "X", "PC"]
ROW_NETS = ["RST", "RSTB", "ROWACK", "ROWACKB", "ROWREQB", "VDD", "VSS"]
MODELS = {"pfet": "sky130_fd_pr__pfet_01v8", "nfet": "sky130_fd_pr__nfet_01v8"}
DIODE = "sky130_fd_pr__diode_pw2nd_05v5"

# DEVICE TABLE
# As in architecture.md, with the keeper switch M20 of the design note, D G S B. A stacked pair shares a
# free-named inner node.
TABLE = {
    "M1A": ("pfet", "VP", "PC", "VDD", "VDD"),
    "M1B": ("pfet", "VP", "PC", "VDD", "VDD"),
    "M2": ("pfet", "N", "RSTB", "VP", "VP"),
    "M3": ("nfet", "N", "X", "F", "VSS"),
    "M4": ("nfet", "F", "RSTB", "VSS", "VSS"),
    "M5": ("nfet", "R1", "ROWACKB", "VSS", "VSS"),
    "M6": ("pfet", "X", "N", "VP", "VP"),
    "M7": ("nfet", "X", "N", "VSS", "VSS"),
    "M9": ("nfet", "COLREQB", "ROWACK", "C1", "VSS"),
    "M10": ("nfet", "C1", "X", "VSS", "VSS"),
    "M11": ("nfet", "ROWREQB", "X", "R1", "VSS"),
    "M12": ("nfet", "X", "PC", "VSS", "VSS"),
    "M13": ("pfet", "PC", "ROWACKB", "P1", "VDD"),
    "M14": ("pfet", "P1", "COLREQB", "VDD", "VDD"),
    "M15A": ("nfet", "PC", "RST", "VSS", "VSS"),
    "M15B": ("nfet", "PC", "RST", "VSS", "VSS"),
    "M16": ("pfet", "PC", "VP", "K1", "VDD"),
    "M17A": ("nfet", "PC", "VP", "VSS", "VSS"),
    "M17B": ("nfet", "PC", "VP", "VSS", "VSS"),
    "M18": ("nfet", "VP", "PC", "VSS", "VSS"),
    "M20": ("pfet", "K1", "RST", "VDD", "VDD"),
}
STACKS = [("M1A", "M1B"), ("M15A", "M15B"), ("M17A", "M17B")]
SERIES = {"F": {"M3", "M4"}, "R1": {"M5", "M11"}, "C1": {"M9", "M10"}, "P1": {"M13", "M14"}, "K1": {"M16", "M20"}}


# NETLIST PARSER


@dataclass
class Instance:
    name: str
    nodes: list[str]
    model: str
    parameters: dict[str, float]


@dataclass
class Subcircuit:
    name: str
    ports: list[str]
    instances: dict[str, Instance]


def parse_subcircuit(text: str) -> Subcircuit:
    cards: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise ValueError("continuation line before any card")
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    starts = [i for i, card in enumerate(cards) if card.lower().startswith(".subckt")]
    if len(starts) != 1:
        raise ValueError(f"expected one .subckt, found {len(starts)}")
    start = starts[0]
    end = next((i for i in range(start, len(cards)) if cards[i].lower().startswith(".ends")), None)
    if end is None:
        raise ValueError(".subckt without .ends")
    header = cards[start].split()
    if len(header) < 2:
        raise ValueError(".subckt without a name")
    instances = {}
    for card in cards[start + 1:end]:
        tokens = card.split()
        if tokens[0][0].upper() != "X":
            raise ValueError(f"unexpected card {card!r}")
        plain = [t for t in tokens[1:] if "=" not in t]
        if len(plain) < 2:
            raise ValueError(f"card without nodes or model: {card!r}")
        parameters = {}
        for token in tokens[1:]:
            if "=" in token:
                key, value = token.split("=", 1)
                parameters[key.lower()] = float(value)
        name = tokens[0][1:]
        if name in instances:
            raise ValueError(f"{name} appears twice")
        instances[name] = Instance(name, plain[:-1], plain[-1], parameters)
    return Subcircuit(header[1], header[2:], instances)


# CONNECTION CHECK


def connection_misses(text: str, table: dict = TABLE, stacks: list = STACKS, series: dict = SERIES) -> list[str]:
    cell = parse_subcircuit(text)
    misses = []
    if cell.ports != PORTS:
        misses.append(f"ports are {' '.join(cell.ports)}, table says {' '.join(PORTS)}")
    expected = set(table) | {"D1"}
    misses += [f"{name}: missing" for name in sorted(expected - set(cell.instances))]
    misses += [f"{name}: not in the table" for name in sorted(set(cell.instances) - expected)]

    # photodiode
    diode = cell.instances.get("D1")
    if diode is not None and (diode.nodes != ["VSS", "N"] or diode.model != DIODE):
        misses.append(f"D1: {' '.join(diode.nodes)} {diode.model}, table says VSS N {DIODE}")

    # each transistor, drain and source either way round
    stacked = {name for pair in stacks for name in pair}
    transistors = {}
    for name, (kind, d, g, s, b) in table.items():
        device = cell.instances.get(name)
        if device is None:
            continue
        if len(device.nodes) != 4:
            misses.append(f"{name}: {len(device.nodes)} nodes, table says 4")
            continue
        transistors[name] = device.nodes
        drain, gate, source, body = device.nodes
        if device.model != MODELS[kind]:
            misses.append(f"{name}: model {device.model}, table says {MODELS[kind]}")
        if gate != g:
            misses.append(f"{name}: G is {gate}, table says {g}")
        if body != b:
            misses.append(f"{name}: B is {body}, table says {b}")
        if name not in stacked and sorted((drain, source)) != sorted((d, s)):
            misses.append(f"{name}: D S are {drain} {source}, table says {d} {s}")

    # stacked pairs
    inner_nodes = dict(series)
    for first, second in stacks:
        if first not in transistors or second not in transistors:
            continue
        ends = [[transistors[n][0], transistors[n][2]] for n in (first, second)]
        shared = set(ends[0]) & set(ends[1])
        if len(shared) != 1:
            misses.append(f"{first} {second}: share {' '.join(sorted(shared)) or 'no node'}, table says one inner node")
            continue
        inner = shared.pop()
        outer = sorted(n for pair in ends for n in pair if n != inner)
        _, d, _, s, _ = table[first]
        if outer != sorted((d, s)):
            misses.append(f"{first} {second}: stack runs {' '.join(outer)}, table says {d} {s}")
        inner_nodes[inner] = {first, second}

    # inner nodes touch only their pair
    touching: dict[str, set[str]] = {}
    for device in cell.instances.values():
        for node in device.nodes:
            touching.setdefault(node, set()).add(device.name)
    for node, owners in inner_nodes.items():
        found = touching.get(node, set())
        if node in cell.ports or found != owners:
            port = " and is a port" if node in cell.ports else ""
            misses.append(f"{node}: touches {' '.join(sorted(found)) or 'nothing'}{port}, "
                          f"table says {' '.join(sorted(owners))}")
    return misses


@pytest.fixture(scope="module")
def netlist(kit) -> str:
    return TfsPixel().spice(kit)


def test_schematic_matches_device_table(netlist):
    assert connection_misses(netlist) == []


def test_schematic_name_and_port_order(netlist):
    cell = parse_subcircuit(netlist)
    assert cell.name == "tfs_pixel"
    assert cell.ports == PORTS


def test_power_gate_is_long_channel(netlist):
    cell = parse_subcircuit(netlist)
    for name in ("M1A", "M1B"):
        assert cell.instances[name].parameters["l"] >= 0.5


def test_every_size_has_a_model_bin(netlist, kit):
    cell = parse_subcircuit(netlist)
    for name, (kind, *_) in TABLE.items():
        parameters = cell.instances[name].parameters
        kit.check_mos(f"{kind}_01v8", parameters["w"], parameters["l"])


# PLANTED FAULTS
# Each fault edits a copy of the netlist text, one card at a time.


def edited(text: str, name: str, position: int, value: str) -> str:
    lines = text.splitlines()
    index = next(i for i, line in enumerate(lines) if line.split()[:1] == [name])
    tokens = lines[index].split()
    tokens[position] = value
    lines[index] = " ".join(tokens)
    return "\n".join(lines) + "\n"


def without(text: str, name: str) -> str:
    return "".join(line + "\n" for line in text.splitlines() if line.split()[:1] != [name])


def swapped_ports(text: str) -> str:
    return text.replace("ROWACK ROWACKB", "ROWACKB ROWACK", 1)


def tokens_of(text: str, name: str) -> list[str]:
    return next(line.split() for line in text.splitlines() if line.split()[:1] == [name])


def inner_node(text: str, first: str, second: str) -> str:
    upper, lower = tokens_of(text, first), tokens_of(text, second)
    (node,) = {upper[1], upper[3]} & {lower[1], lower[3]}
    return node


def isolated_stack(text: str) -> str:
    node = inner_node(text, "XM1A", "XM1B")
    return edited(text, "XM1B", tokens_of(text, "XM1B").index(node), "floating")


def tapped_inner_node(text: str) -> str:
    return edited(text, "XM16", 2, inner_node(text, "XM15A", "XM15B"))


@pytest.mark.parametrize("fault, expected", [
    (lambda t: edited(t, "XM18", 2, "VP"), "M18: G is VP, table says PC"),
    (lambda t: edited(t, "XM2", 4, "VDD"), "M2: B is VDD, table says VP"),
    (lambda t: edited(t, "XD1", 1, "N"), "D1: N N"),
    (lambda t: edited(t, "XM3", 3, "VSS"), "F: touches M4"),
    (lambda t: edited(t, "XM12", 5, "sky130_fd_pr__pfet_01v8"), "M12: model"),
    (lambda t: without(t, "XM12"), "M12: missing"),
    (swapped_ports, "ports are VDD VSS RST RSTB ROWACKB ROWACK"),
    (isolated_stack, "M1A M1B: share no node"),
    (tapped_inner_node, "touches M15A M15B M16"),
    (lambda t: edited(t, "XM20", 2, "VSS"), "M20: G is VSS, table says RST"),
    (lambda t: without(t, "XM20"), "M20: missing"),
], ids=["m18_gate", "m2_body", "diode_short", "feedback_open", "m12_model", "m12_missing", "port_order",
        "stack_open", "stack_tapped", "m20_gate", "m20_missing"])
def test_planted_fault_is_reported(netlist, fault, expected):
    copy = fault(netlist)
    assert copy != netlist
    misses = connection_misses(copy)
    assert any(expected in miss for miss in misses), misses


def test_stack_may_run_either_way(netlist):
    node = inner_node(netlist, "XM15A", "XM15B")
    upper, lower = tokens_of(netlist, "XM15A"), tokens_of(netlist, "XM15B")
    outer_upper = next(n for n in (upper[1], upper[3]) if n != node)
    outer_lower = next(n for n in (lower[1], lower[3]) if n != node)
    copy = edited(netlist, "XM15A", upper.index(outer_upper), outer_lower)
    copy = edited(copy, "XM15B", lower.index(outer_lower), outer_upper)
    assert copy != netlist
    assert connection_misses(copy) == []


def test_extra_device_is_reported(netlist):
    copy = netlist.replace(".ends", "XM19 X PC VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\n.ends", 1)
    assert "M19: not in the table" in connection_misses(copy)


@pytest.mark.parametrize("text", ["", "XM1 A B C D model\n", ".subckt tfs_pixel VDD\nXM1 A B C D model\n",
                                  ".subckt tfs_pixel VDD\nM1 A B C D model\n.ends\n"],
                         ids=["empty", "no_subckt", "no_ends", "bare_mosfet"])
def test_garbled_netlist_fails(text):
    with pytest.raises(ValueError):
        connection_misses(text)


# LAYOUT OBJECT


@pytest.fixture(scope="module", params=[TfsPixel, TfsPixelGen1], ids=["tfs_pixel", "tfs_pixel_gen1"])
def block(request):
    return request.param()


@pytest.fixture(scope="module")
def layout(block, kit):
    return block.layout(kit)


@pytest.fixture(scope="module")
def schematic(block, kit) -> str:
    return block.spice(kit)


def test_photodiode_open_to_light(layout, region):
    junction = region(layout.shapes, "ndiode", "ndiodec")
    covered = junction & region(layout.shapes, "li", "m1", "m2", "m3", "poly")
    open_um2 = (junction - covered).area() / 1e6
    assert open_um2 >= 80, f"{open_um2:.2f} um2 open"


def test_photodiode_covered_only_at_its_contact(layout, region):
    contact = region(layout.shapes, "ndiodec")
    assert contact.count() == 1
    covered = region(layout.shapes, "ndiode", "ndiodec") & region(layout.shapes, "li", "m1", "m2", "m3", "poly")
    assert covered.count() == 1
    assert covered.interacting(contact).count() == 1
    assert covered.area() < 1e6


def test_photodiode_area_matches_schematic(layout, region, schematic):
    junction = region(layout.shapes, "ndiode", "ndiodec")
    diode = parse_subcircuit(schematic).instances["D1"]
    assert junction.count() == 1
    assert junction.area() / 1e6 == pytest.approx(diode.parameters["area"], abs=1e-3)
    assert junction.perimeter() / 1e3 == pytest.approx(diode.parameters["perim"], abs=1e-3)
    assert diode.parameters["area"] >= 80


def test_guard_ring_encloses_photodiode(layout, region, kit):
    ring = region(layout.shapes, "psubdiff", "psubdiffcont")
    junction = region(layout.shapes, "ndiode", "ndiodec")
    assert ring.count() == 1
    holes = ring.holes()
    assert holes.count() == 1
    assert (junction - holes).is_empty()
    assert junction.separation_check(ring, kit.rules["diff_space"]).is_empty()
    vss = [s for s in layout.shapes if s.layer == "li" and s.net == "VSS"]
    assert (ring - region(vss, "li")).is_empty()


def test_ports_are_labelled_in_order(layout):
    ports = {label.text: label for label in layout.labels if label.port is not None}
    assert sorted(ports) == sorted(PORTS)
    assert [ports[name].port for name in PORTS] == list(range(1, 9))
    for name, label in ports.items():
        under = [s for s in layout.shapes if s.layer == label.layer and s.net == name
                 and s.box.x0 <= label.box.x0 and s.box.x1 >= label.box.x1
                 and s.box.y0 <= label.box.y0 and s.box.y1 >= label.box.y1]
        assert under, f"label {name} does not sit on {label.layer} of {name}"


def test_probes_are_labelled_at_the_left_end_of_their_track(block, layout):
    probes = {label.text: label for label in layout.labels if label.port is None}
    assert sorted(probes) == sorted(block.probes)
    for name, label in probes.items():
        track = next(s.box for s in layout.shapes if s.layer == "m2" and s.net == name)
        assert label.layer == "m2"
        assert label.box == Box(track.x0, track.y0, track.x0 + 300, track.y1), name


def test_rows_and_column_cross_the_cell(layout):
    cell = layout.bbox()
    for net in ROW_NETS:
        assert any(s.layer == "m2" and s.net == net and s.box.x0 <= cell.x0 and s.box.x1 >= cell.x1
                   for s in layout.shapes), f"{net} does not run across the cell"
    assert any(s.layer == "m3" and s.net == "COLREQB" and s.box.y0 <= cell.y0 and s.box.y1 >= cell.y1
               for s in layout.shapes), "COLREQB does not run up the cell"


# GDS


@pytest.fixture(scope="module")
def gds_file(block, kit, tmp_path_factory) -> Path:
    magic = shutil.which("magic")
    assert magic, "magic is not on PATH"
    build = tmp_path_factory.mktemp("build")
    subprocess.run([sys.executable, "-m", "aralia", "layout", block.name, "--out", str(build)], check=True,
                   capture_output=True, text=True)
    environment = dict(os.environ, CELL=block.name, BUILD=str(build))
    run = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(kit.magicrc),
                          str(REPOSITORY / "tcl/write_cell.tcl")],
                         cwd=build, env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                         timeout=120)
    assert run.returncode == 0, run.stderr[-2000:]
    return build / f"gds/{block.name}.gds"


@pytest.fixture(scope="module")
def gds(gds_file) -> kdb.Layout:
    out = kdb.Layout()
    out.read(str(gds_file))
    return out


def test_gds_fits_twenty_microns(block, gds):
    top = gds.top_cell()
    assert top.name == block.name
    box = top.dbbox()
    assert box.width() <= 20.0 and box.height() <= 20.0, box


def test_gds_labels(block, gds):
    top = gds.top_cell()
    texts = {}
    for index in gds.layer_indexes():
        info = gds.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                texts[shape.text.string] = (info.layer, info.datatype)
    assert sorted(texts) == sorted(PORTS + list(block.probes))
    assert texts["COLREQB"] == (70, 5)
    assert all(texts[name] == (69, 5) for name in PORTS + list(block.probes) if name != "COLREQB")
    pins = sum(top.shapes(gds.layer(layer, 16)).size() for layer in (69, 70))
    assert pins == len(PORTS)


def test_guard_ring_check_passes(gds_file):
    [ring] = check(Gds(gds_file))
    assert ring.problems == []
    assert ring.net == "VSS"
    assert ring.width_um == pytest.approx(GuardRing(10, 10).width)


def test_fill_factor_matches_the_hand_figure(gds_file, schematic):
    # Hand calculation of the pixel note (Fill bench): the 10 um x 10 um junction less its contact's
    # 0.29 um square met1 pad and the 0.17 um x 0.02 um of li below the pad, over the 20 um x 20 um cell
    fill = measure(Gds(gds_file))
    assert fill.junction_um2 == pytest.approx(diode_area(schematic), abs=1e-6)
    assert fill.open_um2 == pytest.approx(100 - 0.29 * 0.29 - 0.17 * 0.02, abs=1e-6)
    assert fill.fill_factor == pytest.approx(99.9125 / 400, abs=1e-8)
