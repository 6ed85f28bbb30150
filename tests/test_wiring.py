import pytest

from aralia.wiring import NetlistError, main, wire_resistors

NETLIST = """\
* tfs_pixel, extracted by Magic
.subckt tfs_pixel VDD VSS RST RSTB ROWACK ROWACKB ROWREQB COLREQB
X0 f x__label2xt5 n__label0xt1 VSS__label5xt0 sky130_fd_pr__nfet_01v8 ad=0.0693 pd=0.75 as=0.21 ps=1.84 w=0.42 l=0.15
Rw0 RST RST__label6xn0 174.607
Rw16 pc pc__label3xn1 0.333429
Rw68 VDD__label4xn1 VDD__label4xn2 0.323989
Cw0 COLREQB__label11xn0 ROWACKB__label9xn0 5.3129e-16
.ends
"""


def test_resistors_are_read_with_their_names():
    assert wire_resistors(NETLIST) == {"Rw0": 174.607, "Rw16": 0.333429, "Rw68": 0.323989}


@pytest.mark.parametrize("first, second", [(0.005, 0.3), (0.3, 0.005)])
def test_the_smallest_is_printed_whatever_the_order(tmp_path, capsys, first, second):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f"Ra a b {first}\nRb b c {second}\n")
    assert main([str(netlist)]) == 0
    out = capsys.readouterr()
    assert out.out == "smallest_resistor_ohm = 0.005\n"
    assert ("Ra" if first < second else "Rb") in out.err


def test_lower_case_resistors_count():
    assert wire_resistors("r1 a b 0.2\n") == {"r1": 0.2}


def test_a_c_only_netlist_fails():
    with pytest.raises(NetlistError, match="not an R/C extraction"):
        wire_resistors(NETLIST.replace("Rw", "* Rw"))


@pytest.mark.parametrize("line, words", [
    ("Rw1 a b 1.5x", "is not a resistance in ohm"),
    ("Rw1 a b", "a resistor without a value"),
    ("Rw1 a b 0", "is not a positive resistance"),
    ("Rw1 a b -2", "is not a positive resistance"),
    ("Rw1 a b nan", "is not a positive resistance"),
])
def test_a_garbled_resistor_fails(line, words):
    with pytest.raises(NetlistError, match=words):
        wire_resistors(NETLIST + line + "\n")


def test_the_signoff_netlist_is_read(tmp_path, capsys, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert main([]) == 0
    assert capsys.readouterr().out == "smallest_resistor_ohm = 0.323989\n"


def test_a_missing_netlist_fails(tmp_path, capsys, monkeypatch):
    assert main([str(tmp_path / "cells.spice")]) == 2
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert main([]) == 2
    assert capsys.readouterr().out == ""
