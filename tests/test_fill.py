import klayout.db as kdb
import pytest

from aralia.fill import NetlistError, diode_area, main, measure
from aralia.gds import Gds, GdsError

CELL = kdb.Box(0, 0, 20000, 20000)
DIODE = {"x": 910, "y": 910}
PAD = kdb.Box(10620, 10620, 10910, 10910)


def netlist(tmp_path, area="100", name="cells.spice"):
    path = tmp_path / name
    path.write_text("* tfs_pixel, extracted by Magic\n.subckt tfs_pixel VDD VSS\n"
                    f"X9 VSS N sky130_fd_pr__diode_pw2nd_05v5 perim=40 area={area}\n.ends\n")
    return path


def test_open_junction_over_the_cell(diode_gds):
    fill = measure(Gds(diode_gds([DIODE], covers=[("m1", PAD)], cell_box=CELL)))
    assert fill.junction_um2 == pytest.approx(100)
    assert fill.open_um2 == pytest.approx(100 - 0.29 * 0.29)
    assert fill.cell_um2 == pytest.approx(400)
    assert fill.fill_factor == pytest.approx((100 - 0.0841) / 400)


@pytest.mark.parametrize("layer", ["poly", "li", "m1", "m2", "m3", "m4", "m5"])
def test_each_cover_layer_shades_the_junction(diode_gds, layer):
    fill = measure(Gds(diode_gds([DIODE], covers=[(layer, kdb.Box(910, 910, 1910, 1910))], cell_box=CELL)))
    assert fill.open_um2 == pytest.approx(99)


@pytest.mark.parametrize("layer", ["licon", "nsdm", "psdm"])
def test_other_layers_leave_it_open(diode_gds, layer):
    fill = measure(Gds(diode_gds([DIODE], covers=[(layer, kdb.Box(910, 910, 1910, 1910))], cell_box=CELL)))
    assert fill.open_um2 == pytest.approx(100)


def test_overlapping_covers_count_once(diode_gds):
    covers = [("li", PAD), ("m1", PAD), ("m2", PAD)]
    assert measure(Gds(diode_gds([DIODE], covers=covers, cell_box=CELL))).open_um2 == pytest.approx(100 - 0.0841)


def test_two_diodes_add_up(diode_gds):
    fill = measure(Gds(diode_gds([DIODE, {"x": 13000, "y": 910, "size": 5000}], cell_box=CELL)))
    assert fill.junction_um2 == pytest.approx(125)
    assert fill.fill_factor == pytest.approx(125 / 400)


def test_figures_are_printed(diode_gds, tmp_path, capsys):
    gds = diode_gds([DIODE], covers=[("m1", PAD)], cell_box=CELL)
    assert main([str(gds), str(netlist(tmp_path))]) == 0
    assert capsys.readouterr().out == "fill_factor = 0.249790\npd_open_um2 = 99.9159\n"


def test_the_signoff_netlist_is_read(diode_gds, tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist(tmp_path)))
    assert main([str(diode_gds([DIODE], cell_box=CELL))]) == 0
    assert "fill_factor = 0.250000" in capsys.readouterr().out


# JUNCTION AGAINST THE EXTRACTED DIODE


@pytest.mark.parametrize("area, code", [("98.1", 0), ("101.9", 0), ("97.9", 1), ("102.1", 1), ("25", 1), ("1e-10", 1)])
def test_extracted_area_within_two_percent(diode_gds, tmp_path, capsys, area, code):
    assert main([str(diode_gds([DIODE], cell_box=CELL)), str(netlist(tmp_path, area))]) == code
    out = capsys.readouterr()
    if code:
        assert out.out == ""
        assert "differ by more than 2%" in out.err


def test_extracted_diodes_add_up():
    text = ("X1 VSS N sky130_fd_pr__diode_pw2nd_05v5 area=60 perim=32\n"
            "X2 VSS M sky130_fd_pr__diode_pw2nd_05v5 perim=20 AREA=25\n"
            "X3 a b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n")
    assert diode_area(text) == pytest.approx(85)


@pytest.mark.parametrize("line, words", [
    ("X9 VSS N sky130_fd_pr__diode_pw2nd_05v5 perim=40", "without one area"),
    ("X9 VSS N sky130_fd_pr__diode_pw2nd_05v5 area=1e2x", "is not a photodiode area in um2"),
    ("X9 VSS N sky130_fd_pr__diode_pw2nd_05v5 area=-100", "is not a positive photodiode area"),
    ("X9 VSS N sky130_fd_pr__diode_pw2nd_05v5 area=nan", "is not a positive photodiode area"),
    ("X9 VSS N sky130_fd_pr__nfet_01v8 w=1 l=1", "no photodiode"),
])
def test_garbled_netlist_fails(line, words):
    with pytest.raises(NetlistError, match=words):
        diode_area(line + "\n")


# BAD INPUT


def test_missing_gds_fails(tmp_path, capsys):
    assert main([str(tmp_path / "pixel.gds"), str(netlist(tmp_path))]) == 2
    out = capsys.readouterr()
    assert out.out == "" and "no such GDS file" in out.err


def test_garbled_gds_fails(tmp_path, capsys):
    gds = tmp_path / "pixel.gds"
    gds.write_bytes(b"\x00\x06\x00\x02garbage")
    assert main([str(gds), str(netlist(tmp_path))]) == 2
    assert capsys.readouterr().out == ""


def test_missing_netlist_fails(diode_gds, tmp_path, capsys, monkeypatch):
    gds = diode_gds([DIODE], cell_box=CELL)
    assert main([str(gds), str(tmp_path / "cells.spice")]) == 2
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert main([str(gds)]) == 2
    assert capsys.readouterr().out == ""


def test_cell_without_photodiode_fails(diode_gds):
    with pytest.raises(GdsError, match="has no photodiode"):
        measure(Gds(diode_gds([], covers=[("m1", PAD)], cell_box=CELL)))
