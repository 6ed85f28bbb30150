import re
import subprocess
from pathlib import Path

import pytest

from aralia.blocks import TsSram
from aralia.pattern import Timing, bench, figures, readback, schedule, wrong
from spice_run import run_ngspice

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests/cases/pattern/open_pull_down.patch"
INCLUDE = ".include $ROOT/build/spice/ts_sram_pattern.cir"
BROKEN_ROW, BROKEN_COLUMN = 5, 2
VDD = 1.8

# SECOND SIMULATION
# The pattern bench's deck runs here on the schematic at tt, once as built and once on a copy of the array
# netlist whose bit_r5_c2 has lost its pull-down to ground. The copy must give wrong bits in word 5 only.


def run_deck(kit, directory: Path, netlist: str, measures: str = "") -> tuple[Path, str]:
    deck = (ROOT / "benches/pattern.sp").read_text()
    assert INCLUDE in deck
    (directory / "pattern.cir").write_text(bench(kit))
    (directory / "array.spice").write_text(netlist)
    title, body = deck.split("\n", 1)
    assert "\nlinearize" in body
    body = body.replace(INCLUDE, ".include pattern.cir").replace("\nlinearize", f"\n{measures}linearize")
    header = f".lib {kit.models} tt\n.param vdd={VDD}\n.temp 27\n.include array.spice\n"
    out = run_ngspice(directory, f"{title}\n{header}{body}", timeout=900)
    return directory / "pattern.txt", out


@pytest.fixture(scope="module")
def netlist(kit):
    return TsSram().spice(kit)


@pytest.fixture(scope="module")
def first_read():
    return next(op for op in schedule() if op.kind == "read")


@pytest.fixture(scope="module")
def clean(kit, netlist, tmp_path_factory, first_read):
    # ngspice measures the first read of column 0 itself, to be set against the read-back of the same run
    t = Timing()
    begin = t.start + first_read.index * t.period
    measures = ("let split_raw = v(bl0) - v(blb0)\nlet latch_raw = v(so0) - v(sob0)\n"
                f"meas tran split_first find split_raw at={begin + t.sense_at:g}n\n"
                f"meas tran latch_first find latch_raw at={begin + t.sample_at:g}n\n")
    path, out = run_deck(kit, tmp_path_factory.mktemp("clean"), netlist, measures)
    measured = {name: float(re.search(rf"^{name}\s*=\s*(\S+)", out, re.MULTILINE).group(1))
                for name in ("split_first", "latch_first")}
    return readback(path, VDD), measured


@pytest.fixture(scope="module")
def broken(kit, netlist, tmp_path_factory):
    directory = tmp_path_factory.mktemp("open_pull_down")
    copy = directory / "ts_sram8x8.spice"
    copy.write_text(netlist)
    run = subprocess.run(["patch", "--silent", str(copy), str(PATCH)], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return readback(run_deck(kit, directory, copy.read_text())[0], VDD)


def test_clean_schematic_reads_every_bit(clean):
    assert figures(clean[0], VDD)["errors"] == 0


def test_read_back_samples_the_edges_that_ngspice_measures(clean, first_read):
    reads, measured = clean
    read = next(r for r in reads if r.operation == first_read and r.column == 0)
    assert read.expected == 0
    assert read.split_v == pytest.approx(measured["split_first"], abs=1e-3)
    assert read.latch_v == pytest.approx(measured["latch_first"], abs=1e-3)
    assert read.split_v < -0.5 and read.latch_v < -0.5 * VDD


def test_open_pull_down_errs_on_its_own_word_only(broken):
    bad = wrong(broken, VDD)
    assert bad, "the cell without its pull-down read back right"
    assert {(r.operation.row, r.column) for r in bad} == {(BROKEN_ROW, BROKEN_COLUMN)}


def test_open_pull_down_loses_each_stored_zero(broken):
    # The cell still holds a 1 on its other pull-down, so each 0 written into it reads back wrong.
    zeros = {op.pattern for op in schedule() if op.kind == "read" and op.row == BROKEN_ROW and not op.bits[BROKEN_COLUMN]}
    assert zeros == {"inverse_checkerboard", "zeros"}
    assert {r.operation.pattern for r in wrong(broken, VDD)} == zeros


def test_patch_says_it_is_a_test_bug():
    assert PATCH.read_text().startswith("Deliberate test bug")

