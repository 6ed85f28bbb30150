import re

import pytest

from aralia.blocks import SramBitcell, TsSram
from aralia.blocks.sram_periphery import PERIPHERY, SenseAmplifier
from aralia.kit import RuleError
from magic_run import DRC, drc_counts, run_magic


@pytest.fixture(scope="module")
def array():
    return TsSram()


@pytest.fixture(scope="module")
def edges(array, kit):
    return array.edges(kit)


# NETLIST
def test_ports_in_order(array, kit):
    text = array.spice(kit)
    header = re.search(r"^\.subckt ts_sram8x8\n((?:\+.*\n)+)", text, re.MULTILINE).group(1)
    ports = header.replace("+", " ").split()
    assert ports == [f"WL{r}" for r in range(8)] + [f"BL{c}" for c in range(8)] + [f"BLB{c}" for c in range(8)] + ["VDD", "VSS"]


def test_bit_lines_by_column_and_word_lines_by_row(array, kit):
    text = array.spice(kit)
    instances = re.findall(r"^Xbit_r(\d)_c(\d) (\S+) (\S+) (\S+) VDD VSS sram_bitcell$", text, re.MULTILINE)
    assert len(instances) == 64
    for row, column, bit, complement, word in instances:
        assert (bit, complement, word) == (f"BL{column}", f"BLB{column}", f"WL{row}")


def test_netlist_carries_the_bitcell(array, kit):
    assert array.spice(kit).startswith(SramBitcell().spice(kit))


def test_empty_array_fails():
    with pytest.raises(RuleError, match="at least one word and one bit"):
        TsSram(rows=0)


# LAYOUT
def test_cells_mirrored_on_every_other_row_and_column(array, kit):
    placements = {(p.row, p.column): p.orientation for p in array.tiler(kit).placements()}
    assert placements[0, 0] == "0" and placements[0, 1] == "h" and placements[1, 0] == "v" and placements[1, 1] == "180"
    assert len(placements) == 64


def test_every_port_labelled_once_outside_the_cells(array, kit, edges):
    plan = SramBitcell().plan(kit)
    width, height = 8 * plan.width, 8 * plan.height
    labels = {label.text: label for label in edges.labels}
    assert list(labels) == list(array.ports)
    assert [label.port for label in edges.labels] == list(range(1, len(array.ports) + 1))
    for name, label in labels.items():
        box = label.box
        outside = box.x1 < 0 or box.y1 < 0 or box.y0 > height or box.x0 > width
        assert outside, name
        under = [s for s in edges.shapes if s.layer == label.layer and s.net == name]
        assert any(s.box.x0 <= box.x0 and box.x1 <= s.box.x1 and s.box.y0 <= box.y0 and box.y1 <= s.box.y1 for s in under), name


def test_bit_line_stubs_meet_their_own_column(array, kit, edges):
    plan = SramBitcell().plan(kit)
    for column in (0, 1):
        left = column * plan.width
        stubs = {s.net: s.box.centre[0] - left for s in edges.on("m2") if s.net in (f"BL{column}", f"BLB{column}")}
        near, far = plan.node_x, plan.width - plan.node_x
        assert stubs == ({f"BL{column}": near, f"BLB{column}": far} if column == 0 else {f"BL{column}": far, f"BLB{column}": near})


def test_small_array_passes_magic_drc(kit, tmp_path):
    small = TsSram(rows=2, columns=3)
    out = run_magic(kit, tmp_path, small.tcl(kit) + DRC)
    assert drc_counts(out) == {"ts_sram2x3": ""}


# PERIPHERY
def test_periphery_parts_have_their_ports(kit):
    for part in PERIPHERY:
        text = part.spice(kit)
        assert text.startswith(f".subckt {part.name} {' '.join(part.ports)}\n")
        nodes = {field for line in text.splitlines()[1:-1] for field in line.split()[1:5]}
        assert set(part.ports) <= nodes, part.name


def check_sense_latch(text: str):
    devices = re.findall(r"^XM([NU])([AB])\d (\S+) (\S+) \S+ \S+ (\S+) W=(\S+) L=(\S+)$", text, re.MULTILINE)
    assert len(devices) == 8
    for kind in "NU":
        sizes = {(side, w, l) for k, side, _, _, _, w, l in devices if k == kind}
        assert {(w, l) for _, w, l in sizes} == {("1", "0.15")}
        assert {side for side, _, _ in sizes} == {"A", "B"}
        drains = {side: {d for k, s, d, _, _, _, _ in devices if (k, s) == (kind, side)} for side in "AB"}
        gates = {side: {g for k, s, _, g, _, _, _ in devices if (k, s) == (kind, side)} for side in "AB"}
        assert len(drains["A"]) == len(drains["B"]) == 1 and drains["A"] != drains["B"], (kind, drains)
        assert gates == {"A": drains["B"], "B": drains["A"]}, (kind, gates)


def test_sense_latch_halves_match(kit):
    check_sense_latch(SenseAmplifier().spice(kit))


@pytest.mark.parametrize("pattern, replacement", [
    (r"^(XMNA\d SO) SOB ", r"\1 SO "),
    (r"^(XMUB2 SOB) SO ", r"\1 SOB "),
    (r"^(XMNB\d) SOB SO ", r"\1 SO SOB "),
], ids=["diode_connected_pull_downs", "one_pull_up_on_its_own_drain", "both_pull_down_halves_on_one_drain"])
def test_sense_latch_check_fails_on_halves_not_cross_coupled(kit, pattern, replacement):
    # Deliberate test bug: a copy of the latch netlist in which some gates no longer tie to the other half's drain.
    text = SenseAmplifier().spice(kit)
    broken = re.sub(pattern, replacement, text, flags=re.MULTILINE)
    assert broken != text
    with pytest.raises(AssertionError):
        check_sense_latch(broken)
