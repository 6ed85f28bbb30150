import subprocess
import sys

import pytest

from aralia.blocks import TfsPixel
from aralia.lef import block_abstract
from aralia.symbol import block_symbol


def aralia(*arguments: str) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "aralia", *arguments], capture_output=True, text=True, timeout=60)


def written(root) -> list:
    return sorted(p for p in root.rglob("*") if p.is_file())


def test_netlist_is_written(tmp_path, kit):
    run = aralia("netlist", "tfs_pixel", "--out", str(tmp_path))
    assert run.returncode == 0, run.stderr
    target = tmp_path / "spice/tfs_pixel.spice"
    assert written(tmp_path) == [target]
    assert target.read_text() == TfsPixel().spice(kit)
    assert f"wrote {target}" in run.stdout


def test_layout_is_written(tmp_path):
    run = aralia("layout", "tfs_pixel", "--out", str(tmp_path))
    assert run.returncode == 0, run.stderr
    target = tmp_path / "tcl/tfs_pixel.tcl"
    assert written(tmp_path) == [target]
    assert "cellname rename (UNNAMED) tfs_pixel" in target.read_text()
    assert "port make 8" in target.read_text()


def test_symbol_is_written(tmp_path):
    run = aralia("symbol", "tfs_pixel", "--out", str(tmp_path))
    assert run.returncode == 0, run.stderr
    target = tmp_path / "sym/tfs_pixel.sym"
    assert written(tmp_path) == [target]
    assert target.read_text() == block_symbol(TfsPixel())
    assert f"wrote {target}" in run.stdout


def test_abstract_script_is_written(tmp_path, kit):
    run = aralia("abstract", "tfs_pixel", "--out", str(tmp_path))
    assert run.returncode == 0, run.stderr
    target = tmp_path / "lef/tfs_pixel.tcl"
    assert written(tmp_path) == [target]
    assert target.read_text() == block_abstract(TfsPixel(), kit)
    assert "lef write ../lef/tfs_pixel.magic.lef -hide" in target.read_text()


@pytest.mark.parametrize("view", ["symbol", "abstract"])
def test_cell_without_pin_directions_stops_the_others(tmp_path, view):
    run = aralia(view, "tfs_pixel", "sram_bitcell", "--out", str(tmp_path))
    assert run.returncode == 2
    assert "aralia: sram_bitcell: its block defines no pin directions" in run.stderr
    assert written(tmp_path) == []


def test_unknown_kit_writes_nothing(tmp_path):
    run = aralia("netlist", "tfs_pixel", "--kit", "nokit", "--out", str(tmp_path))
    assert run.returncode == 2
    assert "unknown kit 'nokit'" in run.stderr
    assert written(tmp_path) == []


def test_unknown_cell_writes_nothing(tmp_path):
    run = aralia("netlist", "nocell", "--out", str(tmp_path))
    assert run.returncode == 2
    assert "unknown cell nocell" in run.stderr
    assert written(tmp_path) == []


def test_one_unknown_cell_stops_the_others(tmp_path):
    run = aralia("netlist", "tfs_pixel", "nocell", "--out", str(tmp_path))
    assert run.returncode == 2
    assert "nocell" in run.stderr
    assert written(tmp_path) == []


def test_missing_pdk_root_writes_nothing(tmp_path):
    empty = tmp_path / "pdk"
    empty.mkdir()
    run = subprocess.run([sys.executable, "-m", "aralia", "netlist", "tfs_pixel", "--out", str(tmp_path / "out")],
                         capture_output=True, text=True, timeout=60, env={"PDK_ROOT": str(empty), "PATH": "/usr/bin:/bin"})
    assert run.returncode == 2
    assert f"sky130A not found under PDK_ROOT={empty}" in run.stderr
    assert not (tmp_path / "out").exists()


def test_unknown_view_fails(tmp_path):
    run = aralia("schematic", "tfs_pixel", "--out", str(tmp_path))
    assert run.returncode == 2
    assert "invalid choice: 'schematic'" in run.stderr
    assert written(tmp_path) == []
