from dataclasses import dataclass, replace
from functools import lru_cache
from pathlib import Path

import pytest

from aralia.two_row import AIM_TOLERANCE_NS, CASES, COLUMNS, PC_LOW, VP_HIGH, main

VDD = 1.8
RELEASE = 1.44e-6
AIMS = {"2n": (-20, -4, -3, -2.5, -2, -1, 0, 5, 20), "5n": (-6, -5.5, -5, -4.5, -4, -3)}
GRID = 0.5e-9
END = 2.64e-6


@dataclass(frozen=True)
class StepRun:
    """One step's waveforms as edges. Row 1 is served for pixel 1a, row 2 for pixel 2a, and row 1
    again for pixel 1b, which requests its row once more."""
    aim_ns: float
    fired_off_ns: float = 0.0
    rowack1: tuple[tuple[float, float], ...] = ((1.24e-6, RELEASE), (1.66e-6, 1.86e-6))
    rowack2: tuple[tuple[float, float], ...] = ((1.45e-6, 1.65e-6),)
    seen_a: tuple[float, ...] = (1.25e-6, 1.46e-6)
    seen_b: tuple[float, ...] = (1.70e-6,)
    pc_dark_v: float = 0.03
    vp_dark_v: float = 1.76
    rst_falls: bool = True


def level(time: float, pulses) -> float:
    return VDD if any(rise <= time < fall for rise, fall in pulses) else 0.0


def write_step(path: Path, run: StepRun) -> None:
    path.write_text(step_text(run))


@lru_cache(maxsize=None)
def step_text(run: StepRun) -> str:
    fired = RELEASE + (run.aim_ns + run.fired_off_ns) * 1e-9
    lines = [" ".join(COLUMNS)]
    for index in range(int(round(END / GRID)) + 1):
        time = index * GRID
        after_two = time >= run.rowack2[0][0] if run.rowack2 else False
        values = [
            time,
            VDD if (time < 1.1e-6 or not run.rst_falls) and time >= 0.1e-6 else 0.0,
            level(time, run.rowack1),
            level(time, run.rowack2),
            VDD, VDD,
            level(time, [(rise, rise + 20e-9) for rise in run.seen_a]),
            level(time, [(rise, rise + 20e-9) for rise in run.seen_b]),
            VDD if time >= fired else 0.0,
            run.pc_dark_v if after_two and time >= 1.6e-6 else 0.0,
            run.vp_dark_v if after_two and time >= 1.6e-6 else VDD,
        ]
        lines.append(" ".join(f"{value:.10e}" for value in values))
    return "\n".join(lines) + "\n"


def write_folder(folder: Path, runs: dict[str, list[StepRun]], release: float = RELEASE,
                 latency: float = 9.4e-9) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    log = [f"supply_v = {VDD}"]
    for case, steps in runs.items():
        log += [f"release_reference_{case} = {release:e}", f"fired_reference_{case} = 2.2094e-06",
                f"latency_{case} = {latency:e}"]
        for step, run in enumerate(steps, start=1):
            log.append(f"aim_{case}_{step}_ns = {run.aim_ns:e}")
            write_step(folder / f"two_row_{case}_{step}.txt", run)
    (folder / "run.log").write_text("\n".join(log) + "\n")
    return folder


def good_runs() -> dict[str, list[StepRun]]:
    return {case: [StepRun(aim) for aim in aims] for case, aims in AIMS.items()}


def where(case: str, step: int) -> str:
    return f"release delay {case}s, step {step}, aimed at {AIMS[case][step - 1]:g} ns"


def figures(folder: Path, capsys) -> tuple[int, dict[str, float], str]:
    code = main([str(folder)])
    captured = capsys.readouterr()
    printed = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        printed[name] = float(value)
    return code, printed, captured.err


def changed(case: str, step: int, **fields) -> dict[str, list[StepRun]]:
    runs = good_runs()
    runs[case][step - 1] = replace(runs[case][step - 1], **fields)
    return runs


# The first step of the first case and the last step of the last
ENDS = [("2n", 1), ("5n", CASES["5n"])]


def test_every_step_kept_dark_gives_one(tmp_path, capsys):
    code, printed, error = figures(write_folder(tmp_path, good_runs()), capsys)
    assert code == 0 and error == ""
    assert printed["unfired_on"] == 1
    assert printed["duplicate_events"] == 0
    assert printed["offset_2n_1_ns"] == pytest.approx(-20, abs=GRID * 1e9)
    assert printed["offset_5n_6_ns"] == pytest.approx(-3, abs=GRID * 1e9)


@pytest.mark.parametrize("case, step", ENDS)
@pytest.mark.parametrize("pc, kept", [(PC_LOW * VDD * 0.99, 1), (PC_LOW * VDD * 1.01, 0)])
def test_pc_of_the_dark_pixel_just_either_side_of_its_limit(tmp_path, capsys, case, step, pc, kept):
    code, printed, error = figures(write_folder(tmp_path, changed(case, step, pc_dark_v=pc)), capsys)
    assert code == 0
    assert printed["unfired_on"] == kept
    assert printed["pc_dark_max_v"] == pytest.approx(pc)
    if not kept:
        assert f"{where(case, step)}: row 2's pixel b raised PC" in error


@pytest.mark.parametrize("case, step", ENDS)
@pytest.mark.parametrize("vp, kept", [(VP_HIGH * VDD * 1.01, 1), (VP_HIGH * VDD * 0.99, 0)])
def test_vp_of_the_dark_pixel_just_either_side_of_its_limit(tmp_path, capsys, case, step, vp, kept):
    _, printed, error = figures(write_folder(tmp_path, changed(case, step, vp_dark_v=vp)), capsys)
    assert printed["unfired_on"] == kept
    assert printed["vp_dark_min_v"] == pytest.approx(vp)
    if not kept:
        assert f"{where(case, step)}: row 2's pixel b let VP fall" in error


@pytest.mark.parametrize("first, last", [(0.05, 0.12), (0.12, 0.05)])
def test_worst_pc_and_vp_are_taken_whichever_step_has_them(tmp_path, capsys, first, last):
    runs = good_runs()
    runs["2n"][0] = replace(runs["2n"][0], pc_dark_v=first, vp_dark_v=VDD - first)
    runs["5n"][-1] = replace(runs["5n"][-1], pc_dark_v=last, vp_dark_v=VDD - last)
    _, printed, _ = figures(write_folder(tmp_path, runs), capsys)
    assert printed["pc_dark_max_v"] == pytest.approx(0.12)
    assert printed["vp_dark_min_v"] == pytest.approx(VDD - 0.12)


@pytest.mark.parametrize("case, step", ENDS)
def test_event_recorded_twice_is_a_duplicate_and_keeps_the_dark_pixel_figure(tmp_path, capsys, case, step):
    runs = changed(case, step, seen_b=(1.43e-6, 1.70e-6))
    _, printed, error = figures(write_folder(tmp_path, runs), capsys)
    assert printed["duplicate_events"] == 1
    assert printed[f"duplicate_events_{case}s"] == 1
    assert printed["unfired_on"] == 1
    assert f"{where(case, step)}: 1 duplicate events" in error


def test_column_b_seen_under_each_row_is_no_duplicate(tmp_path, capsys):
    _, printed, _ = figures(write_folder(tmp_path, changed("2n", 4, seen_b=(1.46e-6, 1.70e-6))), capsys)
    assert printed["duplicate_events"] == 0


@pytest.mark.parametrize("off, kept", [(AIM_TOLERANCE_NS - 0.5, 1), (AIM_TOLERANCE_NS + 0.5, 0),
                                       (-AIM_TOLERANCE_NS - 0.5, 0)])
def test_pixel_must_fire_within_its_tolerance_of_the_aim(tmp_path, capsys, off, kept):
    _, printed, error = figures(write_folder(tmp_path, changed("2n", 5, fired_off_ns=off)), capsys)
    assert printed["unfired_on"] == kept
    if not kept:
        assert f"{where('2n', 5)}: pixel 1b fired" in error


def test_row_two_never_acknowledged_fails(tmp_path, capsys):
    _, printed, error = figures(write_folder(tmp_path, changed("5n", 3, rowack2=())), capsys)
    assert printed["unfired_on"] == 0
    assert f"{where('5n', 3)}: ROWACK2 did not rise and fall after ROWACK1 fell" in error


def test_pixel_1a_recorded_twice_fails(tmp_path, capsys):
    _, printed, error = figures(write_folder(tmp_path, changed("2n", 3, seen_a=(1.25e-6, 1.30e-6, 1.46e-6))), capsys)
    assert printed["unfired_on"] == 0
    assert f"{where('2n', 3)}: pixel 1a was recorded 2 times, not once" in error


def test_reset_that_never_ends_fails(tmp_path, capsys):
    _, printed, error = figures(write_folder(tmp_path, changed("2n", 1, rst_falls=False)), capsys)
    assert printed["unfired_on"] == 0
    assert f"{where('2n', 1)}: RST did not fall" in error


@pytest.mark.parametrize("case", list(CASES))
def test_reference_without_a_fall_gives_zero_and_says_why(tmp_path, capsys, case):
    folder = write_folder(tmp_path, good_runs())
    log = folder / "run.log"
    log.write_text(log.read_text().replace(f"release_reference_{case} = {RELEASE:e}", f"release_reference_{case} = -1"))
    code, printed, error = figures(folder, capsys)
    assert code == 0
    assert printed["unfired_on"] == 0 and "duplicate_events" not in printed
    assert f"release delay {case}s: the reference run found no fall of ROWACK1" in error


def test_missing_step_file_fails(tmp_path, capsys):
    folder = write_folder(tmp_path, good_runs())
    (folder / "two_row_5n_6.txt").unlink()
    code, printed, _ = figures(folder, capsys)
    assert code == 2 and printed == {}


def test_missing_aim_fails(tmp_path, capsys):
    folder = write_folder(tmp_path, good_runs())
    log = folder / "run.log"
    log.write_text(log.read_text().replace("aim_2n_9_ns", "aim_2n_nine_ns"))
    code, printed, error = figures(folder, capsys)
    assert code == 2 and "not printed: aim_2n_9_ns" in error


@pytest.mark.parametrize("damage", ["header", "word", "short", "nan", "order"])
def test_garbled_step_file_fails(tmp_path, capsys, damage):
    folder = write_folder(tmp_path, good_runs())
    path = folder / "two_row_2n_4.txt"
    lines = path.read_text().splitlines()
    if damage == "header":
        lines[0] = lines[0].replace("v(x2b.vp)", "v(x2a.vp)")
    elif damage == "word":
        lines[100] = lines[100].replace(lines[100].split()[3], "high")
    elif damage == "short":
        lines[100] = " ".join(lines[100].split()[:-1])
    elif damage == "nan":
        lines[100] = lines[100].replace(lines[100].split()[9], "nan")
    else:
        lines[100], lines[101] = lines[101], lines[100]
    path.write_text("\n".join(lines) + "\n")
    code, printed, error = figures(folder, capsys)
    assert code == 2 and printed == {}
    assert "two_row_2n_4.txt" in error


def test_without_a_folder_or_signoff_dir_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main([]) == 2
