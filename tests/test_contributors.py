import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "studies/standby_contributors"))

from contributors import (BUS_DEVICES, MappingError, Sense, deck, kinds, map_devices, plain,
                          read_subcircuit, sensed_netlist)
from spice_run import run_ngspice

# Part of the extracted tfs_pixel, with the stack M15A, M15B and the bus device M5
EXTRACTED = """\
* tfs_pixel, extracted by Magic
.subckt tfs_pixel VDD VSS RST ROWACKB
X7 vp__label1xt2 pc__label3xt6 VSS__label5xt5 VSS__label5xt0 sky130_fd_pr__nfet_01v8 ad=0.21 pd=1.84 as=0.1491 ps=1.13 w=0.42 l=0.15
X9 VSS__label5xt10 n__label0xt2 sky130_fd_pr__diode_pw2nd_05v5 perim=40 area=100
X10 m15_1 RST__label6xt1 pc__label3xt3 VSS__label5xt2 sky130_fd_pr__nfet_01v8 ad=0.0441 pd=0.63 as=0.1197 ps=1.41 w=0.42 l=3
X12 VDD__label4xt7 vp__label1xt8 pc__label3xt1 VDD__label4xt6 sky130_fd_pr__pfet_01v8 ad=0.1197 pd=1.41 as=0.1197
+ ps=1.41 w=0.42 l=2
X13 x__label2xt0 n__label0xt3 VSS__label5xt11 VSS__label5xt0 sky130_fd_pr__nfet_01v8 ad=0.10395 pd=0.915 as=0.10395 ps=0.915 w=0.42 l=1
X14 r1__a_498_2471t0 ROWACKB__label9xt0 VSS__label5xt7 VSS__label5xt0 sky130_fd_pr__nfet_01v8 ad=0.0693 pd=0.75 as=0.1491 ps=1.13 w=0.42 l=0.15
X15 VSS__label5xt4 RST__label6xt0 m15_1__a_3145_1609t0 VSS__label5xt3 sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 as=0.0441 ps=0.63 w=0.42 l=3
Rw0 RST RST__label6xn0 174.607
Rw1 RST__label6xn0 RST__label6xt1 44.6178
Cw0 pc__label3xn1 VSS 2.1e-16
.ends
"""

SCHEMATIC = """\
.subckt tfs_pixel VDD VSS RST ROWACKB
XD1 VSS N sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40
XM5 R1 ROWACKB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XM7 X N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1
XM15A PC RST m15_1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=3
XM15B m15_1 RST VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=3
XM16 PC VP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=2
XM18 VP PC VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends tfs_pixel
"""


def edit(text: str, name: str, old: str, new: str) -> str:
    lines = text.splitlines(keepends=True)
    for index, line in enumerate(lines):
        if line.startswith(name + " "):
            assert old in line, f"{old} is not on {name}"
            lines[index] = line.replace(old, new, 1)
            return "".join(lines)
    raise AssertionError(f"no line {name}")


def mapping(tmp_path: Path, extracted: str = EXTRACTED, schematic: str = SCHEMATIC):
    (tmp_path / "extracted.spice").write_text(extracted)
    (tmp_path / "schematic.spice").write_text(schematic)
    layout = read_subcircuit(tmp_path / "extracted.spice", "tfs_pixel")
    return layout, map_devices(layout, read_subcircuit(tmp_path / "schematic.spice", "tfs_pixel"))


# PIECE NAMES

@pytest.mark.parametrize("piece, net", [
    ("pc__label3xt5", "pc"),
    ("VDD__label4xn1", "vdd"),
    ("m15_1__a_3145_1609t0", "m15_1"),
    ("m15_1", "m15_1"),
])
def test_pieces_reduce_to_the_plain_net(piece, net):
    assert plain(piece) == net


# MAPPING

def test_the_pixel_maps_to_its_schematic(tmp_path):
    _, mapped = mapping(tmp_path)
    found = {m.schematic.name: (m.extracted.name, m.roles[0]) for m in mapped}
    assert found == {"XD1": ("X9", "anode"), "XM5": ("X14", "drain"), "XM7": ("X13", "drain"),
                     "XM15A": ("X10", "source"), "XM15B": ("X15", "source"), "XM16": ("X12", "source"),
                     "XM18": ("X7", "drain")}


def test_drain_and_source_swapped_keep_their_schematic_roles(tmp_path):
    _, mapped = mapping(tmp_path)
    m16 = next(m for m in mapped if m.schematic.name == "XM16")
    assert dict(zip(m16.roles, map(plain, m16.extracted.nodes))) == {"source": "vdd", "gate": "vp", "drain": "pc",
                                                                     "body": "vdd"}


def test_the_stack_comes_apart_on_its_inner_node_in_either_order(tmp_path):
    lines = EXTRACTED.splitlines(keepends=True)
    stack_first = "".join(lines[:2] + [lines[9], lines[4]] + lines[2:4] + lines[5:9] + lines[10:])
    for extracted in (EXTRACTED, stack_first):
        _, mapped = mapping(tmp_path, extracted)
        found = {m.schematic.name: m.extracted.name for m in mapped}
        assert (found["XM15A"], found["XM15B"]) == ("X10", "X15")


# MAPPING FAULTS

def test_a_device_matching_two_schematic_devices_fails(tmp_path):
    schematic = SCHEMATIC.replace("XM16", "XM15C m15_1 RST VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=3\nXM16")
    with pytest.raises(MappingError, match=r"extracted X15 .* matches 2 schematic devices \(XM15B, XM15C\)"):
        mapping(tmp_path, schematic=schematic)


def test_two_extracted_devices_on_one_schematic_device_fail(tmp_path):
    copy = next(line for line in EXTRACTED.splitlines() if line.startswith("X7 "))
    extracted = EXTRACTED.replace("Rw0", copy.replace("X7", "X30", 1) + "\nRw0")
    with pytest.raises(MappingError, match="X7 and X30 both map to XM18"):
        mapping(tmp_path, extracted)


def test_an_extracted_device_matching_none_fails(tmp_path):
    with pytest.raises(MappingError, match=r"extracted X7 .* matches 0 schematic devices \(none\)"):
        mapping(tmp_path, edit(EXTRACTED, "X7", "pc__label3xt6", "x__label2xt1"))


def test_a_schematic_device_left_over_fails(tmp_path):
    extracted = "".join(line for line in EXTRACTED.splitlines(keepends=True) if not line.startswith("X7 "))
    with pytest.raises(MappingError, match="no extracted device for XM18"):
        mapping(tmp_path, extracted)


def test_a_body_on_the_wrong_net_fails(tmp_path):
    with pytest.raises(MappingError, match="X7 maps to XM18, but its body is on vp, not vss"):
        mapping(tmp_path, edit(EXTRACTED, "X7", "VSS__label5xt0", "vp__label1xt0"))


@pytest.mark.parametrize("device, drawn, written, maps", [
    ("X7", "w=0.42", "w=0.4200009", True),
    ("X7", "w=0.42", "w=0.4199991", True),
    ("X7", "w=0.42", "w=0.4200011", False),
    ("X7", "w=0.42", "w=0.4199989", False),
    ("X10", "l=3", "l=3.0000029", True),
    ("X10", "l=3", "l=2.9999971", True),
    ("X10", "l=3", "l=3.0000031", False),
    ("X10", "l=3", "l=2.9999969", False),
    ("X9", "area=100", "area=100.00009", True),
    ("X9", "area=100", "area=99.99991", True),
    ("X9", "area=100", "area=100.00011", False),
    ("X9", "area=100", "area=99.99989", False),
])
def test_sizes_map_within_one_part_per_million_and_no_further(tmp_path, device, drawn, written, maps):
    extracted = edit(EXTRACTED, device, drawn, written)
    if maps:
        assert len(mapping(tmp_path, extracted)[1]) == 7
    else:
        with pytest.raises(MappingError, match=f"extracted {device} .* matches 0 schematic devices"):
            mapping(tmp_path, extracted)


def test_an_infinite_width_fails(tmp_path):
    with pytest.raises(MappingError, match="X7: w=inf is not finite"):
        mapping(tmp_path, edit(EXTRACTED, "X7", "w=0.42", "w=inf"))


# GARBLED OR MISSING INPUT

def test_a_subcircuit_without_ends_fails(tmp_path):
    with pytest.raises(MappingError, match="no complete subcircuit tfs_pixel"):
        mapping(tmp_path, EXTRACTED.replace(".ends\n", ""))


def test_a_subcircuit_without_ends_before_another_fails(tmp_path):
    extracted = EXTRACTED.replace(".ends\n", "") + ".subckt via A B\nRv A B 2.5\n.ends via\n"
    with pytest.raises(MappingError, match="subcircuit tfs_pixel has no .ends before"):
        mapping(tmp_path, extracted)


def test_an_absent_subcircuit_fails(tmp_path):
    (tmp_path / "extracted.spice").write_text(EXTRACTED)
    with pytest.raises(MappingError, match="no complete subcircuit tfs_pixel_gen1"):
        read_subcircuit(tmp_path / "extracted.spice", "tfs_pixel_gen1")


def test_an_extracted_device_without_a_width_fails(tmp_path):
    with pytest.raises(MappingError, match="X7: no w= on the line"):
        mapping(tmp_path, edit(EXTRACTED, "X7", " w=0.42", ""))


def test_a_schematic_device_without_a_width_fails(tmp_path):
    with pytest.raises(MappingError, match="XM18: no w= on the line"):
        mapping(tmp_path, schematic=edit(SCHEMATIC, "XM18", " W=0.42", ""))


def test_a_garbled_width_fails(tmp_path):
    with pytest.raises(MappingError, match="X7: w=0.42x is not a number"):
        mapping(tmp_path, edit(EXTRACTED, "X7", "w=0.42", "w=0.42x"))


def test_an_empty_file_fails(tmp_path):
    with pytest.raises(MappingError, match="no complete subcircuit tfs_pixel"):
        mapping(tmp_path, "")


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_subcircuit(tmp_path / "absent.spice", "tfs_pixel")


# SENSED NETLIST

def test_every_rail_terminal_gets_its_own_sense_source(tmp_path):
    text, senses = sensed_netlist(*mapping(tmp_path))
    sources = {line for line in text.splitlines() if line.startswith("V")}
    assert sources == {
        "Vd1_anode VSS__label5xt10 d1_anode 0",
        "Vm5_source VSS__label5xt7 m5_source 0", "Vm5_body VSS__label5xt0 m5_body 0",
        "Vm7_source VSS__label5xt11 m7_source 0", "Vm7_body VSS__label5xt0 m7_body 0",
        "Vm15a_body VSS__label5xt2 m15a_body 0",
        "Vm15b_source VSS__label5xt4 m15b_source 0", "Vm15b_body VSS__label5xt3 m15b_body 0",
        "Vm16_source VDD__label4xt7 m16_source 0", "Vm16_body VDD__label4xt6 m16_body 0",
        "Vm18_source VSS__label5xt5 m18_source 0", "Vm18_body VSS__label5xt0 m18_body 0"}
    assert len(senses) == len(sources)
    assert {s.net for s in senses if s.device == "m16"} == {"vdd"}


def test_sensed_devices_keep_their_other_nets_and_the_wiring_stays(tmp_path):
    text, _ = sensed_netlist(*mapping(tmp_path))
    lines = text.splitlines()
    assert ("Xm16 m16_source vp__label1xt8 pc__label3xt1 m16_body sky130_fd_pr__pfet_01v8 ad=0.1197 pd=1.41 "
            "as=0.1197 ps=1.41 w=0.42 l=2") in lines
    assert "Xm15a m15_1 RST__label6xt1 pc__label3xt3 m15a_body sky130_fd_pr__nfet_01v8 ad=0.0441 pd=0.63 " \
           "as=0.1197 ps=1.41 w=0.42 l=3" in lines
    assert {"Rw0 RST RST__label6xn0 174.607", "Rw1 RST__label6xn0 RST__label6xt1 44.6178",
            "Cw0 pc__label3xn1 VSS 2.1e-16"} <= set(lines)
    assert not any(re.match(r"X\d+ ", line) for line in lines)


def test_a_sense_node_already_in_the_extraction_fails(tmp_path):
    extracted = EXTRACTED.replace("Rw0", "Rw9 m18_source VSS 1\nRw0")
    with pytest.raises(MappingError, match="sense node m18_source is already a net"):
        sensed_netlist(*mapping(tmp_path, extracted))


# CONTROL TEXT

@pytest.fixture
def deck_text(tmp_path) -> str:
    for pixel, cell in (("gen2", "tfs_pixel"), ("gen1", "tfs_pixel_gen1")):
        (tmp_path / f"{pixel}_extracted.spice").write_text(EXTRACTED.replace("tfs_pixel ", f"{cell} "))
        (tmp_path / f"{pixel}_schematic.spice").write_text(SCHEMATIC.replace("tfs_pixel", cell))
    text, _ = deck("tt", {p: tmp_path / f"{p}_extracted.spice" for p in ("gen2", "gen1")},
                   {p: tmp_path / f"{p}_schematic.spice" for p in ("gen2", "gen1")}, 1e-17)
    return text


def test_only_vdd_terminals_enter_the_sum(deck_text):
    sums = [line for line in deck_text.splitlines() if line.startswith("let sum_gen2 = sum_gen2 + ")]
    assert sums == ["let sum_gen2 = sum_gen2 + gen2_vdd_m16_source", "let sum_gen2 = sum_gen2 + gen2_vdd_m16_body"] * 2


def test_bus_devices_stay_out_of_the_junction_sum_of_the_deck(deck_text):
    junction = [line for line in deck_text.splitlines() if line.startswith("let split_gen2_junction = ")][1:]
    assert [line.rsplit(" + ", 1)[1] for line in junction] == [
        "gen2_vdd_m16_body - gen2_m16_gidl", "gen2_vss_m7_body", "gen2_vss_m15a_body", "gen2_vss_m15b_body",
        "gen2_vss_m18_body"]
    assert "echo \"gen2.to_vss.m5_body = $&gen2_vss_m5_body\"" in deck_text


def test_each_bus_device_stays_out_of_the_split():
    senses = [Sense(device, "body", "vss", "sky130_fd_pr__nfet_01v8") for device in ("m7", *BUS_DEVICES, "m12")]
    assert set(BUS_DEVICES) == {"m5", "m9", "m10", "m11"}
    lines = [line for line in kinds("gen2", senses) if line.startswith("let split_gen2_junction = split")]
    assert lines == ["let split_gen2_junction = split_gen2_junction + gen2_vss_m7_body",
                     "let split_gen2_junction = split_gen2_junction + gen2_vss_m12_body"]


def test_the_sum_check_is_emitted_for_both_pixels_and_both_runs(deck_text):
    for pixel in ("gen2", "gen1"):
        limit = f"let closed_{pixel} = abs(difference_{pixel}) lt limit_{pixel}"
        assert deck_text.splitlines().count(limit) == 2
        assert f"echo \"tight.{pixel}.sum_closed = $&closed_{pixel}\"" in deck_text


# Pin and sum in pA: 1 % of 1 pA is 10 fA, and 1 % of 10 fA is far below 1 fA
@pytest.mark.parametrize("pin, total, closed", [
    (1.0, 1.0099, 1),
    (1.0, 0.9901, 1),
    (1.0, 1.0101, 0),
    (1.0, 0.9899, 0),
    (1.0, 1.0111, 0),
    (0.01, 0.01099, 1),
    (0.01, 0.00901, 1),
    (0.01, 0.01101, 0),
    (0.01, 0.00899, 0),
    (0.01, 0.00889, 0),
])
def test_the_sum_closes_within_one_percent_or_one_femtoampere(deck_text, tmp_path, pin, total, closed):
    emitted = [line for line in deck_text.splitlines() if re.match(r"let (difference|limit|closed)_gen2 ", line)][:3]
    out = run_ngspice(tmp_path, "\n".join([
        "sum check", ".control", f"let i_gen2 = {pin}", f"let sum_gen2 = {total}", *emitted,
        "echo \"gen2.sum_closed = $&closed_gen2\"", "quit", ".endc", ".end", ""]), timeout=60)
    assert f"gen2.sum_closed = {closed}\n" in out
