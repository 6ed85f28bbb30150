import re
import shutil
import subprocess
from pathlib import Path

import pytest

from aralia.blocks import SramBitcell, TfsPixel
from aralia.symbol import (SymbolError, block_symbol, check, compare, subckt_ports, symbol,
                           xschem_netlist)

ROOT = Path(__file__).resolve().parents[1]
VIEW = ROOT / "views/tfs_pixel.sym"
BENCH = ROOT / "tests/cases/tfs_pixel_symbol.sch"
PATCHES = ROOT / "tests/cases/symbol"
CELL = "tfs_pixel"
TIMEOUT = 60


def pins(text: str) -> list[tuple[str, str, float, float]]:
    """Name, direction and centre of each pin box of a symbol, in file order."""
    found = []
    for line in text.splitlines():
        m = re.fullmatch(r"B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+) dir=(\w+)\}", line)
        if m:
            x0, y0, x1, y1 = map(float, m.groups()[:4])
            found.append((m[5], m[6], (x0 + x1) / 2, (y0 + y1) / 2))
    return found


@pytest.fixture(scope="module")
def ports(kit) -> list[str]:
    # The order of the subcircuit as the netlist view writes it, not the symbol generator's own list
    found = subckt_ports(TfsPixel().spice(kit), CELL)
    assert found is not None
    return found


@pytest.fixture
def home(tmp_path, monkeypatch) -> Path:
    """An empty HOME, which must stay empty: xschem keeps its start-up files in the check's own folder."""
    folder = tmp_path / "home"
    folder.mkdir()
    monkeypatch.setenv("HOME", str(folder))
    return folder


def damaged(tmp_path: Path, name: str) -> str:
    patch = PATCHES / f"{name}.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    copy = tmp_path / "damaged.sym"
    shutil.copyfile(VIEW, copy)
    run = subprocess.run(["patch", "--silent", str(copy), str(patch)], capture_output=True, text=True, timeout=30)
    assert run.returncode == 0, run.stdout + run.stderr
    return copy.read_text()


# GENERATOR

def test_pins_follow_the_subcircuits_port_order(ports):
    assert [name for name, *_ in pins(block_symbol(TfsPixel()))] == ports


def test_pins_sit_on_their_sides():
    placed = {name: (direction, x, y) for name, direction, x, y in pins(block_symbol(TfsPixel()))}
    signals = [placed[name] for name in ("RST", "RSTB", "ROWACK", "ROWACKB", "ROWREQB", "COLREQB")]
    assert all(direction == "in" and x < 0 for direction, x, _ in signals[:4])
    assert all(direction == "out" and x > 0 for direction, x, _ in signals[4:])
    assert placed["VDD"][0] == placed["VSS"][0] == "inout"
    assert placed["VDD"][2] < min(y for *_, y in signals) and placed["VSS"][2] > max(y for *_, y in signals)
    # every pin on xschem's snap of 10, so that a wire drawn to it connects
    assert all(x % 10 == 0 and y % 10 == 0 for _, x, y in placed.values())


def test_symbol_says_what_writes_it():
    text = block_symbol(TfsPixel())
    head = text.split("\n}\n", 1)[0]
    assert head.startswith("v {xschem version=3.4.4 file_version=1.2}\nG {}\nK {type=subcircuit\n")
    assert 'format="@name @pinlist @symname"' in head and 'template="name=x1"' in head
    assert 'generated="by python -m aralia symbol tfs_pixel from the ports and directions of its block' in head
    assert re.findall(r"^T \{(\w+)\}", text, re.MULTILINE) == list(TfsPixel.ports)
    assert "T {@symname}" in text and "T {@name}" in text


def test_block_without_directions_gets_no_symbol():
    with pytest.raises(SymbolError, match="sram_bitcell: its block defines no pin directions"):
        block_symbol(SramBitcell())


@pytest.mark.parametrize("directions, message", [
    ({"A": "in"}, "no direction for port B"),
    ({"A": "in", "B": "out", "C": "in"}, "directions name C, which is not a port"),
    ({"A": "in", "B": "supply"}, r"direction of B \(supply\) is not one of in, out, open drain, inout, power, ground"),
])
def test_directions_must_match_the_ports(directions, message):
    with pytest.raises(SymbolError, match=message):
        symbol("cell", ("A", "B"), directions)


# NETLIST CHECK
# xschem netlists the test schematic in batch mode with the symbol, or a damaged copy of it, beside it.

def test_symbol_passes(tmp_path, home, ports):
    netlist, problems = xschem_netlist(VIEW.read_text(), CELL, BENCH, tmp_path / "run", timeout=TIMEOUT)
    assert problems == []
    lines = netlist.splitlines()
    assert "x1 net_vdd net_vss net_rst net_rstb net_rowack net_rowackb net_rowreqb net_colreqb tfs_pixel" in lines
    assert ".subckt tfs_pixel VDD VSS RST RSTB ROWACK ROWACKB ROWREQB COLREQB" in lines
    assert compare(netlist, CELL, ports) == []
    assert check(VIEW.read_text(), CELL, ports, BENCH, tmp_path / "check", timeout=TIMEOUT) == []
    assert list(home.iterdir()) == []


@pytest.mark.parametrize("name, failures", [
    ("missing_pin", [
        "the line of x1 reads 'x1 net_vdd net_vss net_rst net_rstb net_rowack net_rowreqb net_colreqb tfs_pixel', "
        "where the ports of tfs_pixel want the nets net_vdd net_vss net_rst net_rstb net_rowack net_rowackb "
        "net_rowreqb net_colreqb (7 nets for 8 ports)",
        "the symbol's pins come out as VDD VSS RST RSTB ROWACK ROWREQB COLREQB; the ports of tfs_pixel are "
        "VDD VSS RST RSTB ROWACK ROWACKB ROWREQB COLREQB (missing ROWACKB)"]),
    ("renamed_pin", [
        "the symbol's pins come out as VDD VSS RST RSTB ROW_ACK ROWACKB ROWREQB COLREQB; the ports of tfs_pixel are "
        "VDD VSS RST RSTB ROWACK ROWACKB ROWREQB COLREQB (missing ROWACK; not a port: ROW_ACK)"]),
    ("swapped_pins", [
        "the line of x1 reads 'x1 net_vdd net_vss net_rst net_rstb net_rowack net_rowackb net_colreqb net_rowreqb "
        "tfs_pixel', where the ports of tfs_pixel want the nets net_vdd net_vss net_rst net_rstb net_rowack "
        "net_rowackb net_rowreqb net_colreqb (pin 7 is on net_colreqb, not net_rowreqb, pin 8 is on net_rowreqb, "
        "not net_colreqb)",
        "the symbol's pins come out as VDD VSS RST RSTB ROWACK ROWACKB COLREQB ROWREQB; the ports of tfs_pixel are "
        "VDD VSS RST RSTB ROWACK ROWACKB ROWREQB COLREQB (the same names in another order)"]),
    ("moved_pins", [
        "the line of x1 reads 'x1 net_vdd net_vss net_rst net_rstb net_rowack net_rowackb net_colreqb net_rowreqb "
        "tfs_pixel', where the ports of tfs_pixel want the nets net_vdd net_vss net_rst net_rstb net_rowack "
        "net_rowackb net_rowreqb net_colreqb (pin 7 is on net_colreqb, not net_rowreqb, pin 8 is on net_rowreqb, "
        "not net_colreqb)"]),
])
def test_damaged_symbol_fails(tmp_path, home, ports, name, failures):
    assert check(damaged(tmp_path, name), CELL, ports, BENCH, tmp_path / "check", timeout=TIMEOUT) == failures
    assert list(home.iterdir()) == []


def test_missing_xschem_fails(tmp_path, monkeypatch, ports):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(SymbolError, match="xschem is not on PATH, so the symbol cannot be netlisted"):
        check(VIEW.read_text(), CELL, ports, BENCH, tmp_path / "check", timeout=TIMEOUT)


def test_xschem_that_hangs_fails(tmp_path, monkeypatch, ports):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "xschem").write_text(f"#!/bin/sh\nexec {shutil.which('sleep')} 30\n")
    (folder / "xschem").chmod(0o755)
    monkeypatch.setenv("PATH", str(folder))
    with pytest.raises(SymbolError, match="xschem did not netlist tfs_pixel_symbol.sch within 1 s"):
        check(VIEW.read_text(), CELL, ports, BENCH, tmp_path / "check", timeout=1)


def test_xschem_that_writes_nothing_fails(tmp_path, monkeypatch, ports):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "xschem").write_text("#!/bin/sh\necho 'no netlist today'\n")
    (folder / "xschem").chmod(0o755)
    monkeypatch.setenv("PATH", str(folder))
    with pytest.raises(SymbolError, match=r"xschem wrote no netlist of tfs_pixel_symbol.sch \(exit status 0\):\n"
                                          "no netlist today"):
        check(VIEW.read_text(), CELL, ports, BENCH, tmp_path / "check", timeout=TIMEOUT)


@pytest.mark.parametrize("garble, failures", [
    (lambda lines: [l for l in lines if not l.startswith("x1 ")], ["the netlist has no instance line of x1"]),
    (lambda lines: [], ["the netlist has no instance line of x1",
                        "the netlist has no .subckt line of tfs_pixel, where xschem lists the symbol's pins"]),
])
def test_garbled_netlist_fails(tmp_path, home, ports, garble, failures):
    netlist, _ = xschem_netlist(VIEW.read_text(), CELL, BENCH, tmp_path / "run", timeout=TIMEOUT)
    assert compare(netlist, CELL, ports) == []
    assert compare("\n".join(garble(netlist.splitlines())), CELL, ports) == failures


def test_continued_lines_are_read_whole(ports):
    # xschem 3.4.4 breaks long lines with a leading +
    netlist = ("x1 net_vdd net_vss net_rst net_rstb\n+ net_rowack net_rowackb net_rowreqb net_colreqb tfs_pixel\n"
               ".subckt tfs_pixel VDD VSS RST RSTB ROWACK ROWACKB\n+ ROWREQB COLREQB\n.ends\n")
    assert compare(netlist, CELL, ports) == []


def test_patches_say_they_are_test_bugs():
    patches = sorted(PATCHES.glob("*.patch"))
    assert [p.stem for p in patches] == ["missing_pin", "moved_pins", "renamed_pin", "swapped_pins"]
    assert all(p.read_text().startswith("Deliberate test bug") for p in patches)
