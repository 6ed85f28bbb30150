import subprocess
from pathlib import Path

import pytest

from aralia.state import ReadingError
from aralia.verilog_model import (SPIKE_FIGURES, TOLERANCE, ModelError, bench_figures, parameter_failures, parse,
                                  run_testbench, spike_errors, spike_failures)

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "views/tfs_pixel.v"
TESTBENCH = ROOT / "tests/cases/tfs_pixel_tb.v"
SWEEP_LOG = ROOT / "tests/cases/sweep_tt_run.txt"
BUGS = ROOT / "tests/cases/verilog"
PASSING = ("tfs_pixel_tb: t_1pa_us = 90548.189885\ntfs_pixel_tb: t_100pa_us = 1180.158423\n"
           "tfs_pixel_tb: t_10na_us = 11.837493\ntfs_pixel_tb: PASS\n")


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return run_testbench(MODEL, TESTBENCH, tmp_path_factory.mktemp("clean"))


@pytest.fixture(scope="module")
def bench():
    return bench_figures(SWEEP_LOG)


def patched(folder: Path, bug: str) -> Path:
    copy = folder / "tfs_pixel.v"
    copy.write_text(MODEL.read_text())
    done = subprocess.run(["patch", "--silent", str(copy), str(BUGS / bug)], capture_output=True, text=True,
                          timeout=30)
    assert done.returncode == 0, done.stdout + done.stderr
    return copy


# MODEL AND TESTBENCH

def test_model_passes_the_testbench(clean):
    assert clean.passed, clean.verdict
    assert set(clean.spike_us) == set(SPIKE_FIGURES)


def test_model_spike_times_are_within_ten_percent_of_the_sweep_bench(clean, bench):
    assert spike_failures(clean.spike_us, bench) == []


def test_model_parameters_equal_the_sweep_log(bench):
    assert parameter_failures(MODEL.read_text(), bench) == []


BUG_MESSAGES = {
    "power_off_at_spike.patch": "FAIL 1pa: PC rose before ROWACK rose, a power-off without acknowledge",
    "column_never_falls.patch": "FAIL 1pa: COLREQB did not fall after ROWACK rose",
    "reset_request_held.patch": "FAIL 1pa: the row request during reset was not dropped before RST fell",
    "never_fires.patch": "FAIL 1pa: ROWREQB did not fall after RST fell",
}


@pytest.mark.parametrize("bug, message", BUG_MESSAGES.items())
def test_planted_bug_fails_the_testbench(tmp_path, bug, message):
    run = run_testbench(patched(tmp_path, bug), TESTBENCH, tmp_path)
    assert not run.passed
    assert run.verdict == message


@pytest.mark.parametrize("bug", BUG_MESSAGES)
def test_bug_patch_says_it_is_a_test_bug(bug):
    assert (BUGS / bug).read_text().startswith("Deliberate test bug")


def test_model_that_does_not_compile_fails(tmp_path):
    broken = tmp_path / "tfs_pixel.v"
    broken.write_text(MODEL.read_text().replace("endmodule", ""))
    with pytest.raises(ModelError, match="iverilog exited"):
        run_testbench(broken, TESTBENCH, tmp_path)


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ModelError, match="iverilog is not on PATH"):
        run_testbench(MODEL, TESTBENCH, tmp_path)


def test_run_past_its_time_out_fails(tmp_path):
    with pytest.raises(ModelError, match="time-out"):
        run_testbench(MODEL, TESTBENCH, tmp_path, timeout=1e-4)


# TESTBENCH OUTPUT

def test_passing_output_gives_each_spike_time():
    run = parse(PASSING)
    assert run.passed
    assert run.spike_us["t_100pa_us"] == pytest.approx(1180.158423)


def test_failing_output_keeps_its_message():
    run = parse("tfs_pixel_tb: t_1pa_us = 90548.189885\ntfs_pixel_tb: FAIL 100pa: COLREQB was not restored\n")
    assert not run.passed
    assert run.verdict == "FAIL 100pa: COLREQB was not restored"


@pytest.mark.parametrize("output", ["", PASSING.replace("tfs_pixel_tb: PASS\n", "")])
def test_output_without_a_verdict_fails(output):
    with pytest.raises(ModelError, match="0 verdict lines"):
        parse(output)


def test_output_with_two_verdicts_fails():
    with pytest.raises(ModelError, match="2 verdict lines"):
        parse(PASSING + "tfs_pixel_tb: FAIL 1pa: no row request during reset\n")


@pytest.mark.parametrize("line", ["tfs_pixel_tb: t_100pa_us = 1180.1x", "tfs_pixel_tb: t_100pa_us = nan",
                                  "tfs_pixel_tb: t_100pa_us = -1180.158423", "tfs_pixel_tb: t_100pa_us 1180.158423",
                                  "tfs_pixel_tb: FAIL"])
def test_garbled_testbench_line_fails(line):
    with pytest.raises(ModelError, match="garbled"):
        parse(PASSING.replace("tfs_pixel_tb: t_100pa_us = 1180.158423", line))


def test_pass_without_a_spike_time_fails():
    with pytest.raises(ModelError, match="without the spike times t_10na_us"):
        parse(PASSING.replace("tfs_pixel_tb: t_10na_us = 11.837493\n", ""))


# SPIKE TIMES AGAINST THE BENCH

BENCH_US = {"t_1pa_us": 92075.449475, "t_100pa_us": 1220.767475, "t_10na_us": 12.388845}


@pytest.mark.parametrize("figure", SPIKE_FIGURES)
@pytest.mark.parametrize("error, held", [(TOLERANCE - 0.001, True), (TOLERANCE + 0.001, False),
                                         (-TOLERANCE + 0.001, True), (-TOLERANCE - 0.001, False)])
def test_spike_time_just_either_side_of_ten_percent(figure, error, held):
    model = dict(BENCH_US, **{figure: BENCH_US[figure] * (1 + error)})
    failures = spike_failures(model, BENCH_US)
    assert (failures == []) == held
    if not held:
        assert failures[0].startswith(f"{figure}: ")


@pytest.mark.parametrize("factor", [2, 0.5])
def test_spike_time_a_factor_of_two_off_fails(factor):
    assert len(spike_failures({name: value * factor for name, value in BENCH_US.items()}, BENCH_US)) == 3


def test_spike_errors_against_a_hand_figure():
    errors = spike_errors(dict(BENCH_US, t_1pa_us=101.0), dict(BENCH_US, t_1pa_us=100.0))
    assert errors["t_1pa_us"] == pytest.approx(0.01)
    assert errors["t_10na_us"] == 0


def test_missing_spike_time_fails():
    with pytest.raises(ModelError, match="t_100pa_us"):
        spike_errors({"t_1pa_us": 1.0, "t_10na_us": 1.0}, BENCH_US)


def test_sweep_log_gives_the_bench_figures(bench):
    assert {name: bench[name] for name in BENCH_US} == pytest.approx(BENCH_US, rel=1e-9)


def test_sweep_log_with_a_missing_point_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(SWEEP_LOG.read_text().replace("window_2na", "window_other"))
    with pytest.raises(ReadingError, match="window_2na"):
        bench_figures(log)


# MODEL PARAMETERS

@pytest.mark.parametrize("parameter, written, wrong", [("C_N_FF", "104.5488087", "104.5488088"),
                                                       ("SWING_V", "1.1352167", "1.1352166"),
                                                       ("I_DARK_PA", "0.3080073591", "0.3080073601")])
def test_parameter_off_in_its_last_digit_fails(bench, parameter, written, wrong):
    text = MODEL.read_text()
    assert f"parameter real {parameter} = {written};" in text
    failures = parameter_failures(text.replace(f"{parameter} = {written};", f"{parameter} = {wrong};"), bench)
    assert len(failures) == 1 and failures[0].startswith(f"{parameter} = {wrong} is not")


def test_parameter_rounded_to_fewer_digits_holds(bench):
    text = MODEL.read_text().replace("C_N_FF = 104.5488087;", "C_N_FF = 104.55;")
    assert parameter_failures(text, bench) == []


def test_missing_parameter_fails(bench):
    text = MODEL.read_text().replace("parameter real SWING_V", "parameter real SWING")
    assert parameter_failures(text, bench) == ["the model has no parameter real SWING_V"]
