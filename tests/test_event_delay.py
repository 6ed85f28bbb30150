import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "studies/event_delay"))

from event_delay import compare, main
from sample_runs import WINDOW_S, write_run

from aralia.state import ReadingError


def write_corner(spec: Path, corner: str, bench_ns: float = 65.0, fine_ns: float = 65.5, step_ns: float = 8.0,
                 fine_step_ns: float = 0.43, t_spike_us: float = 1337.7, event_ok: int = 1) -> Path:
    run = spec / "spike" / corner
    write_run(run, f"window_100pa = {WINDOW_S:e}\nfine_delay_100pa = {fine_ns * 1e-9:e}\n"
                   f"fine_step_100pa = {fine_step_ns * 1e-9:e}\n",
              f"t_spike_us = {t_spike_us}\nevent_delay_ns = {bench_ns}\nevent_step_ns = {step_ns}\n"
              f"event_ok = {event_ok}\n")
    return run


@pytest.mark.parametrize("bench, passes", [(65.5 * 1.099, True), (65.5 * 1.101, False), (65.5 * 0.901, True),
                                           (65.5 * 0.899, False)])
def test_tolerance_on_each_side(tmp_path, bench, passes):
    figures, failures = compare(write_corner(tmp_path, "ss_cold", bench_ns=bench))
    assert figures["difference"] == pytest.approx(bench / 65.5 - 1)
    assert (failures == []) == passes


def test_factor_two_is_caught_either_way(tmp_path):
    assert compare(write_corner(tmp_path / "a", "tt", bench_ns=32.0, fine_ns=64.0))[1]
    assert compare(write_corner(tmp_path / "b", "tt", bench_ns=64.0, fine_ns=32.0))[1]


@pytest.mark.parametrize("fine_step, passes", [(0.8, True), (0.81, False), (-1.0, False)])
def test_rerun_must_step_at_a_tenth_inside_its_corners(tmp_path, fine_step, passes):
    _, failures = compare(write_corner(tmp_path, "ff_hot", fine_step_ns=fine_step))
    assert (failures == []) == passes


def test_rerun_without_an_event_fails(tmp_path):
    _, failures = compare(write_corner(tmp_path, "tt", fine_ns=-1e9))
    assert failures == ["the rerun's event lies inside its corners, with steps of at most a tenth of the bench's"]


def test_bench_delay_that_did_not_count_fails(tmp_path):
    _, failures = compare(write_corner(tmp_path, "ss_cold", bench_ns=WINDOW_S * 1e9, step_ns=WINDOW_S * 1e9,
                                       event_ok=0))
    assert failures == ["the bench counted its event delay"]


def test_bench_run_that_failed_its_own_check_fails(tmp_path):
    with pytest.raises(ReadingError, match="the sample failed its own check: t_spike_us"):
        compare(write_corner(tmp_path, "tt", t_spike_us=WINDOW_S * 1e6))


def test_command_reports_every_corner(tmp_path, capsys):
    for corner in ("tt", "ss_cold", "ff_hot"):
        write_corner(tmp_path, corner)
    assert main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert [line.split(":")[0] for line in out.splitlines()] == ["tt", "ss_cold", "ff_hot"]


def test_command_fails_on_a_missing_corner(tmp_path, capsys):
    write_corner(tmp_path, "tt")
    write_corner(tmp_path, "ff_hot")
    assert main([str(tmp_path)]) == 2
    assert "ss_cold/run.log: not found" in capsys.readouterr().err


def test_command_fails_on_a_garbled_reading(tmp_path, capsys):
    for corner in ("tt", "ss_cold", "ff_hot"):
        write_corner(tmp_path, corner)
    log = tmp_path / "spike" / "tt" / "run.log"
    log.write_text(log.read_text().replace("fine_step_100pa = 4.3", "fine_step_100pa = 4.3x"))
    assert main([str(tmp_path)]) == 2
    assert "fine_step_100pa: '4.3" in capsys.readouterr().err
