import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from aralia.state import ReadingError, readings

# TWO-ROW BENCH
# Two rows and two columns of tfs_pixel under the row AER rule (tfs_pixel design note, Row AER rule).
# For each release delay of the AER, pixel 1b fires at stepped offsets from the fall of ROWACK1 in a
# reference run. Row 2's pixel b is dark and must keep PC low and VP high from the rise of ROWACK2
# to the end of each step's run.

CASES = {"2n": 9, "5n": 6}
COLUMNS = ("time", "v(rst)", "v(rowack1)", "v(rowack2)", "v(colreqb_a)", "v(colreqb_b)",
           "v(xcolumn_a.xbuffer.seen)", "v(xcolumn_b.xbuffer.seen)", "v(x1b.x)", "v(x2b.pc)", "v(x2b.vp)")
PC_LOW = 0.1
VP_HIGH = 0.9
AIM_TOLERANCE_NS = 1.0
SETTLED_S = 0.5e-6


@dataclass
class Waveforms:
    time: list[float]
    nodes: dict[str, list[float]]


def read_waveforms(path: Path) -> Waveforms:
    """The columns that the deck's wrdata wrote, with each name checked and each value a finite number."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ReadingError(f"{path.name}: {error.strerror}") from None
    if not lines or tuple(lines[0].split()) != COLUMNS:
        raise ReadingError(f"{path.name}: the header is not {' '.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ReadingError(f"{path.name}: line {number} is not a row of numbers") from None
        if len(values) != len(COLUMNS) or not all(math.isfinite(value) for value in values):
            raise ReadingError(f"{path.name}: line {number} does not hold {len(COLUMNS)} finite numbers")
        rows.append(values)
    if len(rows) < 2:
        raise ReadingError(f"{path.name}: fewer than two time points")
    time = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise ReadingError(f"{path.name}: time does not rise from row to row")
    return Waveforms(time, {name: [row[index] for row in rows] for index, name in enumerate(COLUMNS) if index})


def crossings(w: Waveforms, node: str, level: float, rising: bool) -> list[float]:
    """Times at which a node crosses a level in one direction, interpolated between time points."""
    values, found = w.nodes[node], []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before > level >= after):
            fraction = (level - before) / (after - before)
            found.append(w.time[index - 1] + fraction * (w.time[index] - w.time[index - 1]))
    return found


def first_after(times: list[float], moment: float) -> float | None:
    return next((time for time in times if time > moment), None)


def events(w: Waveforms, vdd: float) -> dict[tuple[int, str], int]:
    """Events that the periphery records: each time a column buffer sees its bus low, with the row
    whose ROWACK rose last before it."""
    rises = sorted((time, row) for row in (1, 2) for time in crossings(w, f"v(rowack{row})", vdd / 2, True))
    counted: dict[tuple[int, str], int] = {}
    for column in ("a", "b"):
        for seen in crossings(w, f"v(xcolumn_{column}.xbuffer.seen)", vdd / 2, True):
            granted = [row for time, row in rises if time < seen]
            if granted:
                counted[(granted[-1], column)] = counted.get((granted[-1], column), 0) + 1
    return counted


@dataclass
class Step:
    offset_ns: float | None
    pc_max_v: float | None
    vp_min_v: float | None
    duplicates: int
    failures: list[str]


def check_step(w: Waveforms, vdd: float, release_reference: float, aim_ns: float) -> Step:
    failures = []
    half = vdd / 2
    reset_end = first_after(crossings(w, "v(rst)", half, False), 0.0)
    if reset_end is None:
        return Step(None, None, None, 0, ["RST did not fall"])
    fired = first_after(crossings(w, "v(x1b.x)", half, True), reset_end)
    offset_ns = None
    if fired is None:
        failures.append("pixel 1b did not fire after RST fell")
    else:
        offset_ns = (fired - release_reference) * 1e9
        if abs(offset_ns - aim_ns) > AIM_TOLERANCE_NS:
            failures.append(f"pixel 1b fired {offset_ns:.2f} ns from the reference fall of ROWACK1, "
                            f"more than {AIM_TOLERANCE_NS:g} ns from its aim of {aim_ns:g} ns")
    first_rise = first_after(crossings(w, "v(rowack1)", half, True), reset_end)
    first_fall = first_after(crossings(w, "v(rowack1)", half, False), first_rise) if first_rise else None
    counted = events(w, vdd)
    if first_fall is None:
        failures.append("ROWACK1 did not rise and fall after RST fell")
    if counted.get((1, "a"), 0) != 1:
        failures.append(f"pixel 1a was recorded {counted.get((1, 'a'), 0)} times, not once")
    second_rise = first_after(crossings(w, "v(rowack2)", half, True), first_fall) if first_fall else None
    second_fall = first_after(crossings(w, "v(rowack2)", half, False), second_rise) if second_rise else None
    if second_fall is None:
        failures.append("ROWACK2 did not rise and fall after ROWACK1 fell")
    elif w.time[-1] < second_fall + SETTLED_S:
        failures.append(f"the run ended less than {SETTLED_S * 1e6:g} us after ROWACK2 fell")
    pc_max = vp_min = None
    if second_rise is not None:
        after = [index for index, time in enumerate(w.time) if time >= second_rise]
        pc_max = max(w.nodes["v(x2b.pc)"][index] for index in after)
        vp_min = min(w.nodes["v(x2b.vp)"][index] for index in after)
        if pc_max >= PC_LOW * vdd:
            failures.append(f"row 2's pixel b raised PC to {pc_max:.4g} V after ROWACK2 rose, "
                            f"not below {PC_LOW:g} VDD")
        if vp_min <= VP_HIGH * vdd:
            failures.append(f"row 2's pixel b let VP fall to {vp_min:.4g} V after ROWACK2 rose, "
                            f"not above {VP_HIGH:g} VDD")
    duplicates = sum(count - 1 for count in counted.values() if count > 1)
    return Step(offset_ns, pc_max, vp_min, duplicates, failures)


def reference_names(case: str) -> list[str]:
    return [f"release_reference_{case}", f"fired_reference_{case}", f"latency_{case}"]


def aim_names(case: str) -> list[str]:
    return [f"aim_{case}_{step}_ns" for step in range(1, CASES[case] + 1)]


def placed(r: dict[str, float], case: str) -> bool:
    return r[f"release_reference_{case}"] > 0 and r[f"latency_{case}"] > 0


def figures(r: dict[str, float], steps: dict[str, dict[int, Waveforms]]) -> tuple[dict[str, float], list[str]]:
    """Figures over both release delays. steps holds the waveforms of each case whose reference placed
    its steps."""
    vdd = r["supply_v"]
    failures: list[str] = []
    result: dict[str, float] = {}
    checked: list[Step] = []
    for case in CASES:
        if not placed(r, case):
            failures.append(f"release delay {case}s: the reference run found no fall of ROWACK1 or no firing "
                            "of pixel 1b, so no step was placed")
            continue
        outcomes = {step: check_step(steps[case][step], vdd, r[f"release_reference_{case}"],
                                     r[f"aim_{case}_{step}_ns"]) for step in sorted(steps[case])}
        for step, outcome in outcomes.items():
            where = f"release delay {case}s, step {step}, aimed at {r[f'aim_{case}_{step}_ns']:g} ns"
            failures += [f"{where}: {what}" for what in outcome.failures]
            if outcome.duplicates:
                failures.append(f"{where}: {outcome.duplicates} duplicate events")
            if outcome.offset_ns is not None:
                result[f"offset_{case}_{step}_ns"] = outcome.offset_ns
        result[f"duplicate_events_{case}s"] = sum(outcome.duplicates for outcome in outcomes.values())
        checked += outcomes.values()
    whole = all(placed(r, case) for case in CASES)
    result["unfired_on"] = 1 if whole and not any(outcome.failures for outcome in checked) else 0
    if whole:
        result["duplicate_events"] = sum(outcome.duplicates for outcome in checked)
    pcs = [outcome.pc_max_v for outcome in checked if outcome.pc_max_v is not None]
    vps = [outcome.vp_min_v for outcome in checked if outcome.vp_min_v is not None]
    if pcs:
        result["pc_dark_max_v"] = max(pcs)
        result["vp_dark_min_v"] = min(vps)
    return result, failures


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) == 1:
        folder = Path(argv[0])
    elif not argv and "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        print("usage: python -m aralia.two_row [RUN_FOLDER], or with SIGNOFF_DIR set", file=sys.stderr)
        return 2
    try:
        log = (folder / "run.log").read_text()
        r = readings(log, ["supply_v"] + [name for case in CASES for name in reference_names(case)])
        steps: dict[str, dict[int, Waveforms]] = {}
        for case, count in CASES.items():
            if placed(r, case):
                r |= readings(log, aim_names(case))
                steps[case] = {step: read_waveforms(folder / f"two_row_{case}_{step}.txt")
                               for step in range(1, count + 1)}
        result, failures = figures(r, steps)
    except OSError as error:
        print(f"aralia.two_row: {folder}: {error.strerror}", file=sys.stderr)
        return 2
    except ReadingError as error:
        print(f"aralia.two_row: {folder}: {error}", file=sys.stderr)
        return 2
    for what in failures:
        print(f"aralia.two_row: {what}", file=sys.stderr)
    for name, value in result.items():
        print(f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
