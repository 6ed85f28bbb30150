import math
import subprocess
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

from aralia.matching import sigma_vth, spread
from aralia.mc import main
from sample_runs import WINDOW_US, spike_run, sweep_run, write_run

SVG = "{http://www.w3.org/2000/svg}"
SPIKE_TIMES = [1200.0, 1205.0, 1210.0, 1215.0, 1220.0]
STANDBY = [(6.4, 0.070, 0.45), (6.9, 0.066, 0.46), (6.1, 0.074, 0.45), (6.6, 0.068, 0.45), (6.3, 0.072, 0.45)]


def standby_run(folder: Path, ratio: float, gen2: float, gen1: float, state_ok: int = 1) -> None:
    write_run(folder, f"op_gen2_pa = {gen2}\nop_gen1_pa = {gen1}\n",
              f"i_gen2_pa = {gen2}\ni_gen1_pa = {gen1}\nstate_ok = {state_ok}\nratio = {ratio}\n")


def write_runs(root: Path, spike=SPIKE_TIMES, standby=STANDBY, ratio: float = 1.0, first: int = 1,
               failed: tuple[str, ...] = ()) -> None:
    for number, value in enumerate(spike, first):
        spike_run(root / "spike" / "spec" / "spike" / f"tt_sample_{number}", value)
    for number, (gen1_over_gen2, gen2, gen1) in enumerate(standby, first):
        standby_run(root / "standby" / "spec" / "standby" / f"tt_sample_{number}", gen1_over_gen2, gen2, gen1)
    sigma_trip = math.hypot(0.8 * sigma_vth("nfet_01v8", 0.42, 1.0), 0.3 * sigma_vth("pfet_01v8", 1.0, 1.0))
    swing = ratio * sigma_trip / spread(spike).spread
    sweep_run(root / "sweep" / "spec" / "sweep" / "tt", swing, 0.8, 0.3, failed)


# REPORT

def test_report_prints_each_figure_and_writes_its_plot(tmp_path, capsys):
    write_runs(tmp_path)
    assert main([str(tmp_path), "--samples", "5"]) == 0
    out = capsys.readouterr().out
    for figure in ("spike.t_spike_us", "standby.ratio", "standby.i_gen2_pa", "standby.i_gen1_pa"):
        assert any(line.split()[:2] == [figure, "5"] for line in out.splitlines())
        plot = tmp_path / f"{figure.replace('.', '_')}.svg"
        assert ElementTree.parse(plot).getroot().tag == f"{SVG}svg"
    row = next(line for line in out.splitlines() if line.startswith("standby.ratio"))
    assert row.split()[-2:] == ["6.1", "6.9"]
    assert "ratio = 1" in out


def test_report_reads_a_draw_of_another_seed_with_that_seed(tmp_path, capsys):
    write_runs(tmp_path, first=904170001)
    assert main([str(tmp_path), "--samples", "5", "--seed", "90417"]) == 0
    printed = capsys.readouterr()
    assert any(line.split()[:2] == ["spike.t_spike_us", "5"] for line in printed.out.splitlines())
    assert "ratio = 1" in printed.out and printed.err == ""


def test_report_of_a_draw_of_another_seed_fails_without_it(tmp_path, capsys):
    write_runs(tmp_path, first=904170001)
    assert main([str(tmp_path), "--samples", "5"]) == 1
    err = capsys.readouterr().err
    for figure in ("spike.t_spike_us", "standby.ratio", "Pelgrom estimate"):
        assert f"{figure}: " in err
    assert "tt_sample_1 missing among 5 samples, which start at tt_sample_904170001" in err


def make_commands(target: str, *settings: str) -> list[str]:
    run = subprocess.run(["make", "-n", "-o", "all", target, *settings], cwd=Path(__file__).resolve().parent.parent,
                         capture_output=True, text=True, timeout=60, check=True)
    return [line for line in run.stdout.splitlines() if "--samples" in line]


def test_make_mc_passes_its_seed_to_each_draw_and_to_the_report():
    seeded = make_commands("mc", "MC_SEED=90417", "MC_SAMPLES=40")
    assert len(seeded) == 4
    for line in seeded:
        assert ("--seed 90417" in line) == ("--samples 0" not in line), line
    assert seeded[-1].split()[-4:] == ["--samples", "40", "--seed", "90417"]
    assert not any("--seed" in line for line in make_commands("mc"))


def test_make_sram_mc_passes_its_seed_to_each_draw_and_to_the_report():
    seeded = make_commands("sram-mc", "MC_SEED=90417")
    assert len(seeded) == 3 and all("--seed 90417" in line for line in seeded)
    assert not any("--seed" in line for line in make_commands("sram-mc"))


def test_missing_folder_fails(tmp_path, capsys):
    assert main([str(tmp_path / "absent")]) == 2
    assert "absent: no such folder" in capsys.readouterr().err


def test_missing_bench_fails_and_the_rest_is_reported(tmp_path, capsys):
    write_runs(tmp_path)
    for log in (tmp_path / "standby").rglob("run.log"):
        log.unlink()
    assert main([str(tmp_path)]) == 1
    printed = capsys.readouterr()
    assert "spike.t_spike_us" in printed.out and (tmp_path / "spike_t_spike_us.svg").is_file()
    assert "standby.ratio: " in printed.err and "run.log: not found" in printed.err


def test_spike_without_its_figure_fails(tmp_path, capsys):
    write_runs(tmp_path)
    for post in (tmp_path / "spike").rglob("post.log"):
        post.unlink()
    (tmp_path / "spike_t_spike_us.svg").write_text("<svg/>")
    assert main([str(tmp_path)]) == 1
    err = capsys.readouterr().err
    assert "spike.t_spike_us: " in err and "not printed: t_spike_us" in err
    assert "Pelgrom estimate: " in err
    assert not (tmp_path / "spike_t_spike_us.svg").exists()
    assert (tmp_path / "standby_ratio.svg").is_file()


def test_fewer_samples_than_asked_fail(tmp_path, capsys):
    write_runs(tmp_path)
    assert main([str(tmp_path), "--samples", "6"]) == 1
    assert "5 mismatch samples at tt, 6 expected" in capsys.readouterr().err


def test_disagreement_with_the_estimate_fails(tmp_path, capsys):
    write_runs(tmp_path, ratio=2.0)
    assert main([str(tmp_path)]) == 1
    assert "outside a factor of 1.5" in capsys.readouterr().err


# BITCELL

BITCELL = {"butterfly": [("hold_snm_mv", [700.0, 650.0, 710.0]), ("read_snm_mv", [380.0, 341.0, 430.0]),
                         ("snm_method_difference_mv", [3e-7, 2e-7, 4e-7])],
           "ncurve": [("write_trip_mv", [650.0, 640.0, 660.0]), ("write_check", [1, 1, 1]),
                      ("svnm_mv", [620.0, 600.0, 640.0]), ("sinm_ua", [220.0, 210.0, 230.0]),
                      ("wtv_mv", [960.0, 950.0, 970.0]), ("wti_ua", [27.0, 26.0, 28.0])]}


def write_bitcell_runs(root: Path, drop: str | None = None, replace: dict | None = None) -> None:
    replace = replace or {}
    for bench, figures in BITCELL.items():
        for number in range(1, 4):
            write_run(root / bench / "spec" / bench / f"tt_sample_{number}", "supply_v = 1.8\n",
                      "".join(f"{name} = {replace.get(name, values)[number - 1]}\n"
                              for name, values in figures if name != drop))


def test_bitcell_report_gives_least_and_greatest_of_each_figure(tmp_path, capsys):
    write_bitcell_runs(tmp_path)
    assert main([str(tmp_path), "--samples", "3", "--figures", "sram"]) == 0
    out = capsys.readouterr().out
    read = next(line for line in out.splitlines() if line.startswith("butterfly.read_snm_mv"))
    assert read.split()[1] == "3" and read.split()[-2:] == ["341", "430"]
    assert "Pelgrom" not in out


def test_bitcell_report_fails_on_a_missing_figure(tmp_path, capsys):
    write_bitcell_runs(tmp_path, drop="wti_ua")
    assert main([str(tmp_path), "--samples", "3", "--figures", "sram"]) == 1
    assert "ncurve.wti_ua" in capsys.readouterr().err


@pytest.mark.parametrize("values", [[0.0, 0.0, 0.0], [-1.0, 0.0, 1.0], [-3e-7, -2e-7, -4e-7]])
def test_bitcell_figure_of_no_positive_mean_has_its_spread_not_defined(tmp_path, capsys, values):
    write_bitcell_runs(tmp_path, replace={"snm_method_difference_mv": values})
    assert main([str(tmp_path), "--samples", "3", "--figures", "sram"]) == 0
    printed = capsys.readouterr()
    line = next(line for line in printed.out.splitlines() if line.startswith("butterfly.snm_method_difference_mv"))
    assert line.split()[1] == "3" and line.count("not defined") == 2
    assert [float(value) for value in line.split()[-2:]] == [min(values), max(values)]
    assert (tmp_path / "butterfly_snm_method_difference_mv.svg").is_file()
    assert printed.err == ""


def test_bitcell_figure_of_a_mean_just_over_zero_has_a_spread(tmp_path, capsys):
    write_bitcell_runs(tmp_path, replace={"snm_method_difference_mv": [-1.0, 0.0, 1.03]})
    assert main([str(tmp_path), "--samples", "3", "--figures", "sram"]) == 0
    line = next(line for line in capsys.readouterr().out.splitlines()
                if line.startswith("butterfly.snm_method_difference_mv"))
    assert "not defined" not in line
    assert float(line.split()[3]) == pytest.approx(100 * math.sqrt((1.01**2 + 0.01**2 + 1.02**2) / 2) / 0.01)


@pytest.mark.parametrize("printed, message", [("0.0x", "'0.0x' is not a number"), ("nan", "'nan' is not a finite")])
def test_bitcell_report_fails_on_a_garbled_figure(tmp_path, capsys, printed, message):
    write_bitcell_runs(tmp_path, replace={"snm_method_difference_mv": [0.0, printed, 0.0]})
    assert main([str(tmp_path), "--samples", "3", "--figures", "sram"]) == 1
    report = capsys.readouterr()
    assert "butterfly.snm_method_difference_mv: " in report.err and message in report.err
    assert "butterfly.snm_method_difference_mv" not in report.out


def test_spike_times_of_no_positive_mean_fail_the_row_and_the_estimate(tmp_path, capsys):
    write_runs(tmp_path, ratio=1.0)
    for post in (tmp_path / "spike").rglob("post.log"):
        post.write_text("t_spike_us = 0\n")
    assert main([str(tmp_path), "--samples", "5"]) == 1
    printed = capsys.readouterr()
    assert any(line.startswith("spike.t_spike_us") and "not defined" in line for line in printed.out.splitlines())
    assert "spike.t_spike_us: mean 0 is not positive" in printed.err
    assert "Pelgrom estimate: mean 0 is not positive" in printed.err


# FAILED SAMPLES

def test_standby_samples_that_failed_their_state_check_fail(tmp_path, capsys):
    write_runs(tmp_path)
    for number in range(1, 6):
        standby_run(tmp_path / "standby" / "spec" / "standby" / f"tt_sample_{number}", 0, 0.07, 0.45, state_ok=0)
    assert main([str(tmp_path), "--samples", "5"]) == 1
    err = capsys.readouterr().err
    for figure in ("standby.ratio", "standby.i_gen2_pa", "standby.i_gen1_pa"):
        assert f"{figure}: " in err
    assert "tt_sample_1: the sample failed its own check: state_ok = 0" in err
    assert not (tmp_path / "standby_ratio.svg").exists()


@pytest.mark.parametrize("failed", [1, 17, 40])
def test_one_failed_sample_among_good_ones_fails_and_is_named(tmp_path, capsys, failed):
    standby = [(6.0 + 0.01 * k, 0.07, 0.42 + 0.0007 * k) for k in range(40)]
    spike = [1200.0 + k for k in range(40)]
    write_runs(tmp_path, spike=spike, standby=standby)
    standby_run(tmp_path / "standby" / "spec" / "standby" / f"tt_sample_{failed}", 0, 0.07, 0.45, state_ok=0)
    assert main([str(tmp_path), "--samples", "40"]) == 1
    err = capsys.readouterr().err
    assert f"tt_sample_{failed}: the sample failed its own check: state_ok = 0" in err
    assert "spike.t_spike_us" not in err


def test_unfired_spike_sample_fails_and_is_named(tmp_path, capsys):
    write_runs(tmp_path, spike=[1200.0, 1205.0, WINDOW_US, 1215.0, 1220.0])
    assert main([str(tmp_path), "--samples", "5"]) == 1
    err = capsys.readouterr().err
    assert "spike.t_spike_us: " in err and "tt_sample_3: the sample failed its own check: t_spike_us = 2001.2" in err


def test_sweep_point_printed_as_its_window_fails_the_estimate(tmp_path, capsys):
    write_runs(tmp_path, failed=("20p",))
    assert main([str(tmp_path), "--samples", "5"]) == 1
    assert "Pelgrom estimate: " in (err := capsys.readouterr().err) and "t_20pa_us" in err


def test_bitcell_samples_that_failed_their_write_check_fail(tmp_path, capsys):
    write_bitcell_runs(tmp_path, replace={"write_check": [0, 0, 0], "write_trip_mv": [0.0, 0.0, 0.0]})
    assert main([str(tmp_path), "--samples", "3", "--figures", "sram"]) == 1
    err = capsys.readouterr().err
    assert "ncurve.write_trip_mv: " in err and "the sample failed its own check: write_check = 0" in err


@pytest.mark.parametrize("values, passes", [([0.0, 0.0, 0.0], False), ([-1.0, 0.0, 1.0], False),
                                            ([-1.0, 0.0, 1.03], True)])
def test_figure_that_is_no_difference_must_have_a_positive_mean(tmp_path, capsys, values, passes):
    write_bitcell_runs(tmp_path, replace={"svnm_mv": values})
    assert main([str(tmp_path), "--samples", "3", "--figures", "sram"]) == (0 if passes else 1)
    assert ("ncurve.svnm_mv: mean " in capsys.readouterr().err) != passes
