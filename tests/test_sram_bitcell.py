import re
import tomllib
from pathlib import Path

import pytest

from aralia.blocks import BitcellSizes, SramBitcell
from aralia.blocks.sram_bitcell import MIRRORED, PORTS
from aralia.kit import Kit, KitError, RuleError, load_kit
from aralia.layout import Box
from aralia.margins import MarginError, n_curve, read_sweep
from aralia.primitives import Tiler
from magic_run import DRC, drc_counts, run_magic
from spice_run import run_ngspice

# Special-rule bitcell of the kit, 1.2 um x 1.58 um, quoted only as a peer
KIT_CELL_UM2 = 1.2 * 1.58


@pytest.fixture(scope="module")
def block():
    return SramBitcell()


@pytest.fixture(scope="module")
def devices(block, kit):
    return {d["name"]: d for d in block.devices(kit)}


@pytest.fixture(scope="module")
def layout(block, kit):
    return block.layout(kit)


# NETLIST


def test_six_devices_in_two_equal_halves(devices):
    assert sorted(devices) == ["PD1", "PD2", "PG1", "PG2", "PU1", "PU2"]
    for kind in ("PG", "PD", "PU"):
        one, two = devices[f"{kind}1"], devices[f"{kind}2"]
        assert (one["w"], one["l"], one["model"]) == (two["w"], two["l"], two["model"])


def test_cross_coupled_nets(devices):
    wiring = {name: (d["d"], d["g"], d["s"], d["b"]) for name, d in devices.items()}
    assert wiring == {
        "PG1": ("BL", "WL", "Q", "VSS"), "PD1": ("Q", "QB", "VSS", "VSS"), "PU1": ("Q", "QB", "VDD", "VDD"),
        "PG2": ("BLB", "WL", "QB", "VSS"), "PD2": ("QB", "Q", "VSS", "VSS"), "PU2": ("QB", "Q", "VDD", "VDD")}


def test_sized_for_read_stability(devices):
    def strength(d):
        return d["w"] / d["l"]

    assert strength(devices["PD1"]) / strength(devices["PG1"]) == pytest.approx(2)
    assert strength(devices["PU1"]) <= strength(devices["PG1"])


def test_schematic_ports_in_order(block, kit):
    lines = block.spice(kit).splitlines()
    assert lines[0] == ".subckt sram_bitcell BL BLB WL VDD VSS"
    assert lines[-1] == ".ends sram_bitcell"
    assert len([line for line in lines if line.startswith("X")]) == 6


@pytest.mark.parametrize("sizes, message", [
    (BitcellSizes(pass_gate=(1.0, 0.15)), "may not be wider"),
    (BitcellSizes(pull_up=(0.42, 0.18)), "L must be equal"),
    (BitcellSizes(pull_down=(0.1, 0.15)), "under the diffusion width rule"),
    (BitcellSizes(pass_gate=(0.42, 0.1)), "under the poly width rule"),
])
def test_bad_sizes_fail_before_drawing(kit, sizes, message):
    with pytest.raises(RuleError, match=message):
        SramBitcell(sizes).tcl(kit)


def test_unknown_kit_fails():
    with pytest.raises(KitError, match="nokit"):
        load_kit("nokit")


# FLOORPLAN


def test_pitch_and_area_against_the_kit_cell(block, kit):
    plan = block.plan(kit)
    assert (plan.width, plan.height) == (5670, 1070)
    area = plan.width * plan.height / 1e6
    assert area == pytest.approx(6.0669)
    assert 3.1 < area / KIT_CELL_UM2 < 3.3


def test_a_wider_tap_space_widens_the_cell(block, kit):
    rules = dict(kit.rules, diff_space=kit.rules["diff_space"] + 100)
    wider = block.plan(Kit(kit.name, kit.root, rules))
    assert wider.width > block.plan(kit).width
    assert wider.height == block.plan(kit).height


def test_rows_line_up_under_the_turn(block, kit):
    plan = block.plan(kit)
    assert plan.height - plan.row_a == plan.row_b
    assert plan.width % 10 == 0 and plan.height % 10 == 0


# LAYOUT


def test_right_half_is_the_left_half_turned(block, kit, layout):
    plan = block.plan(kit)
    drawn = {(s.layer, s.box, s.net) for s in layout.shapes}
    for shape in block.half(kit, plan).shapes:
        b = shape.box
        turned = Box(plan.width - b.x1, plan.height - b.y1, plan.width - b.x0, plan.height - b.y0)
        assert (shape.layer, turned, MIRRORED.get(shape.net, shape.net)) in drawn


def test_ports_labelled_on_metal_in_order(layout):
    ports = sorted((label.port, label.text, label.layer) for label in layout.labels if label.port)
    assert [text for _, text, _ in ports] == list(PORTS)
    assert all(layer in ("m1", "m2", "m3") for _, _, layer in ports)


def test_bit_lines_run_vertical_and_word_line_horizontal(block, kit, layout):
    plan = block.plan(kit)
    for net in ("BL", "BLB", "VDD"):
        [line] = [s.box for s in layout.on("m2") if s.net == net and s.box.height > plan.height]
        assert line.width < line.height
    [word] = [s.box for s in layout.on("m1") if s.net == "WL" and s.box.width > plan.width]
    [rail] = [s.box for s in layout.on("m3") if s.net == "VSS" and s.box.width > plan.width]
    assert rail.height < rail.width and word.height < word.width


def test_probes_on_the_storage_nodes(layout):
    assert sorted(label.text for label in layout.labels if label.port is None) == ["Q", "QB"]


# MAGIC


def test_cell_and_mirrored_array_pass_magic_drc(block, kit, tmp_path):
    plan = block.plan(kit)
    tcl = block.tcl(kit)
    assert re.search(r"^cellname rename \(UNNAMED\) sram_bitcell$", tcl, re.MULTILINE)
    script = tcl + DRC + "save sram_bitcell\n"
    # Three by three puts every edge against both its mirror and its copy
    tiler = Tiler("sram_bitcell", PORTS, (plan.width, plan.height), lambda r, c: {p: f"{p}_{r}_{c}" for p in PORTS},
                  3, 3, mirror_rows=True, mirror_columns=True)
    script += "load array\n" + tiler.tcl() + DRC + "save array\n"
    counts = drc_counts(run_magic(kit, tmp_path, script))
    assert counts == {"sram_bitcell": "", "array": ""}


def test_array_without_mirroring_fails_magic_drc(block, kit, tmp_path):
    plan = block.plan(kit)
    script = block.tcl(kit) + "save sram_bitcell\n"
    tiler = Tiler("sram_bitcell", PORTS, (plan.width, plan.height), lambda r, c: {p: p for p in PORTS}, 2, 2)
    script += "load plain\n" + tiler.tcl() + DRC
    assert drc_counts(run_magic(kit, tmp_path, script))["plain"] != ""


# N-CURVE CURRENTS
# SINM and WTI come from the N-curve alone, so the schematic at TT is checked against a second
# simulation. A steady current into Q just under SINM must leave a stored zero, and one just over must
# flip it, and the same for WTI drawn out of a stored one. The N-curve lines are the bench's own, so the
# sign of its current is checked as signoff runs it.

BENCH = Path(__file__).parents[1] / "benches" / "ncurve.sp"
SECTION = "* N-CURVE"
CONTROL = ["dc vsweep", "let current", "wrdata ncurve.txt"]
SUPPLY = {"{vdd}": "1.8", "$&supply": "1.8"}


def n_curve_lines(text: str, name: str = BENCH.name) -> tuple[list[str], list[str]]:
    """The netlist lines of the bench's N-curve section and its N-curve control lines, at a 1.8 V supply."""
    lines = [line.strip() for line in text.splitlines()]
    if SECTION not in lines:
        pytest.fail(f"{name}: no '{SECTION}' section")
    netlist = []
    for line in lines[lines.index(SECTION) + 1:]:
        if not line:
            break
        if not line.startswith("*"):
            netlist.append(line)
    if not netlist:
        pytest.fail(f"{name}: the '{SECTION}' section holds no netlist line")
    control = []
    for start in CONTROL:
        found = [line for line in lines if line.split()[:len(start.split())] == start.split()]
        if len(found) != 1:
            pytest.fail(f"{name}: {len(found)} lines start with '{start}', one expected")
        control += found
    for word, value in SUPPLY.items():
        netlist, control = ([line.replace(word, value) for line in part] for part in (netlist, control))
    for line in netlist + control:
        if "{" in line or "$&" in line:
            pytest.fail(f"{name}: '{line}' holds a parameter other than {' and '.join(SUPPLY)}")
    return netlist, control


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("* N-CURVE\n", "* N CURVE\n"), "no '* N-CURVE' section"),
    (lambda text: text.replace("let current = -i(vread)\n", ""), "0 lines start with 'let current'"),
    (lambda text: text.replace("wrdata ncurve.txt current\n", "wrdata ncurve.txt current\n" * 2),
     "2 lines start with 'wrdata ncurve.txt'"),
    (lambda text: text.replace("Vsweep force 0 0", "Vsweep force 0 {vsweep}"), "'Vsweep force 0 {vsweep}' holds"),
])
def test_damaged_bench_fails_the_n_curve_lines(damage, message):
    n_curve_lines(BENCH.read_text())
    with pytest.raises(pytest.fail.Exception, match=re.escape(message)):
        n_curve_lines(damage(BENCH.read_text()))


def deck(kit, schematic: str, body: str) -> str:
    return (f"bitcell at tt\n.lib {kit.models} tt\n{schematic}\n.option gmin=1e-15 abstol=1e-15\n"
            "Vdd vdd 0 1.8\nVss vss 0 0\n" + body + "\n.end\n")


def n_curve_sweep(block, kit, directory, bench: str):
    netlist, control = n_curve_lines(bench)
    run_ngspice(directory, deck(kit, block.spice(kit), "\n".join(
        netlist + [".control", "set wr_singlescale", "set wr_vecnames"] + control + [".endc"])))
    return read_sweep(directory / "ncurve.txt")


@pytest.fixture(scope="module")
def currents(block, kit, tmp_path_factory):
    svnm, sinm, wtv, wti = n_curve(*n_curve_sweep(block, kit, tmp_path_factory.mktemp("ncurve"), BENCH.read_text()))
    assert svnm > 0 and wtv > 0
    return {"sinm": sinm, "wti": wti}


def test_bench_current_of_the_wrong_sign_fails_the_n_curve(block, kit, tmp_path):
    # Deliberate test bug: the copy of the bench measures the current out of Q instead of into it.
    bench = BENCH.read_text().replace("let current = -i(vread)", "let current = i(vread)")
    assert bench != BENCH.read_text()
    with pytest.raises(MarginError, match=re.escape("crosses zero 3 times (falling at")):
        n_curve(*n_curve_sweep(block, kit, tmp_path, bench))


CASES = {"sinm_under": ("sinm", 0, 0.9, False), "sinm_over": ("sinm", 0, 1.1, True),
         "wti_under": ("wti", 1.8, 0.9, False), "wti_over": ("wti", 1.8, 1.1, True)}


@pytest.fixture(scope="module")
def injected(block, kit, tmp_path_factory, currents) -> dict[str, float]:
    cells = []
    for name, (figure, stored, scale, _) in CASES.items():
        into_q = f"0 x{name}.q" if figure == "sinm" else f"x{name}.q 0"
        cells.append(f"X{name} vdd vdd vdd vdd vss sram_bitcell\n"
                     f"I{name} {into_q} pwl(0 0 10n 0 20n {scale * currents[figure]:.6g})\n"
                     f".ic v(x{name}.q)={stored} v(x{name}.qb)={1.8 - stored}")
    measures = "\n".join(f"meas tran {name} find v(x{name}.q) at=300n" for name in CASES)
    out = run_ngspice(tmp_path_factory.mktemp("inject"), deck(kit, block.spice(kit), "\n".join(cells) + f"""
.control
tran 0.1n 300n
{measures}
.endc"""))
    return {name: float(re.search(rf"^{name}\s*=\s*(\S+)", out, re.MULTILINE).group(1)) for name in CASES}


@pytest.mark.parametrize("case", CASES)
def test_steady_current_against_the_n_curve(injected, case):
    _, stored, _, flips = CASES[case]
    assert (abs(injected[case] - stored) > 0.9) == flips


# BENCH MEASURES
# A measure in may_fail leaves its variable unset when it fails, and the run goes on. Only a search
# for a crossing may fail in a sound run, so a fixed-time measure that fails must void the run.
def may_fail_measures(config: Path) -> list[tuple[str, str]]:
    found = []
    for bench in tomllib.loads(config.read_text())["bench"]:
        if "deck" not in bench:
            continue
        deck = (config.parent.parent / bench["deck"]).read_text()
        for name in bench.get("may_fail", []):
            lines = [line for line in deck.splitlines() if re.match(rf"\s*meas\s+\w+\s+{name}\s", line)]
            if not lines:
                raise AssertionError(f"{bench['name']}: may_fail names {name}, which the deck does not measure")
            found += [(name, line) for line in lines]
    return found


def test_sram_benches_may_fail_only_their_crossing_searches():
    measures = may_fail_measures(Path(__file__).parent.parent / "signoff" / "ts_sram.toml")
    assert measures
    fixed = [name for name, line in measures if not re.search(r"\swhen\s", line)]
    assert not fixed, f"fixed-time measures in may_fail: {fixed}"


def test_a_fixed_time_measure_in_may_fail_is_found(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "deck.sp").write_text("t\n.control\nmeas tran q_v find v(q) at=310n\n"
                                      "meas tran t_q when v(q)=0.9 fall=1\n.endc\n.end\n")
    config = tmp_path / "signoff" / "ts_sram.toml"
    config.write_text('[[bench]]\nname = "b"\ndeck = "deck.sp"\nmay_fail = ["t_q", "q_v"]\n')
    assert [name for name, _ in may_fail_measures(config)] == ["t_q", "q_v"]
    config.write_text('[[bench]]\nname = "b"\ndeck = "deck.sp"\nmay_fail = ["q_missing"]\n')
    with pytest.raises(AssertionError, match="does not measure"):
        may_fail_measures(config)
