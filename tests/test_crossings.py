import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "studies/crossings"))

from passives import NetlistError, farads, scaled
from table import CORNERS, CROSSINGS, FACTORS, crossings_table, main as table_main

from aralia.state import ReadingError

NETLIST = """* extracted
Ctop a b 9f
.subckt tfs_pixel VDD VSS N
Cw0 N VSS 1.5e-15
Cw1 VDD N 2.0f
Rw0 VDD n1 0.32
M1 a b c d pfet_01v8 w=0.42 l=1
.ends tfs_pixel
"""


def test_every_capacitor_of_the_subcircuit_is_scaled_and_nothing_else():
    text, count = scaled(NETLIST, 1.2)
    assert count == 2
    lines = text.splitlines()
    assert lines[1] == "Ctop a b 9f"
    assert float(lines[3].split()[3]) == pytest.approx(1.8e-15)
    assert float(lines[4].split()[3]) == pytest.approx(2.4e-15)
    assert lines[5] == "Rw0 VDD n1 0.32"


def test_factor_one_leaves_the_netlist_as_written():
    text, count = scaled(NETLIST, 1)
    assert count == 2 and text == NETLIST


@pytest.mark.parametrize("word, value", [("1.5e-15", 1.5e-15), ("2f", 2e-15), ("0.1p", 1e-13), ("3", 3.0)])
def test_capacitance_words(word, value):
    assert farads(word) == pytest.approx(value)


@pytest.mark.parametrize("line", ["Cw2 N VSS", "Cw2 N VSS 1f m=2", "Cw2 N VSS big"])
def test_capacitor_line_that_cannot_be_read_fails(line):
    with pytest.raises(NetlistError):
        scaled(NETLIST.replace(".ends", f"{line}\n.ends"), 0.8)


def test_netlist_without_capacitors_fails():
    with pytest.raises(NetlistError, match="no capacitor"):
        scaled(".subckt x a b\nR1 a b 1\n.ends\n", 0.8)


def write_tables(spec: Path, passives: Path, skip: str = "", garble: str = "") -> None:
    figures = {"power_off": "state_ok = 1\nreset_ok = 1\n", "handshake": "t_off_ns = 3.9\nstate_ok = 1\n",
               "spike": "t_spike_us = 1220.0\nevent_delay_ns = 33.0\n",
               "standby": "i_gen2_pa = 0.07\ni_gen1_pa = 0.45\nratio = 6.4\ntolerance_shift = 0.001\n",
               "sweep": "monotonic = 1\n"}
    for corner in CROSSINGS:
        for bench, text in figures.items():
            folder = spec / bench / corner
            folder.mkdir(parents=True)
            if f"{bench}/{corner}" == skip:
                text = text.replace("ratio = 6.4\n", "")
            if f"{bench}/{corner}" == garble:
                text = text.replace("6.4", "six")
            (folder / "post.log").write_text(text)
    for corner in CORNERS:
        for factor in FACTORS:
            for bench in ("power_off", "spike"):
                folder = passives / bench / f"{corner}_{factor}"
                folder.mkdir(parents=True)
                (folder / "post.log").write_text(figures[bench])


def test_tables_of_every_crossing(tmp_path, capsys):
    write_tables(tmp_path / "spec", tmp_path / "passives")
    assert table_main([str(tmp_path / "spec"), str(tmp_path / "passives")]) == 0
    printed = capsys.readouterr().out
    assert "| fs 1.8 V -40 C | 1 | 1 | 3.900 | 1 | 1220.00 | 33.0 | 0.07 | 0.45 | 6.40 | 0.0010 | 1 |" in printed
    assert printed.count("| ss 1.8 V -40 C | x") == len(FACTORS)


@pytest.mark.parametrize("damage", ["skip", "garble"])
def test_missing_or_garbled_figure_fails(tmp_path, capsys, damage):
    where = "standby/ss_low_cold"
    write_tables(tmp_path / "spec", tmp_path / "passives", **{damage: where})
    assert table_main([str(tmp_path / "spec"), str(tmp_path / "passives")]) == 2
    assert "ss_low_cold" in capsys.readouterr().err


def test_missing_run_fails(tmp_path):
    with pytest.raises(ReadingError):
        crossings_table(tmp_path / "nowhere")
