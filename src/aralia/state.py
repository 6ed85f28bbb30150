import math
import os
import re
import sys
from pathlib import Path

READING = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class ReadingError(ValueError):
    pass


def readings(text: str, names: list[str]) -> dict[str, float]:
    """The last value printed as 'name = value' for each of the names."""
    found: dict[str, float] = {}
    for line in text.splitlines():
        match = READING.match(line)
        if not match or match.group(1) not in names:
            continue
        name, printed = match.groups()
        try:
            value = float(printed)
        except ValueError:
            raise ReadingError(f"{name}: '{printed}' is not a number") from None
        if not math.isfinite(value):
            raise ReadingError(f"{name}: '{printed}' is not a finite number")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ReadingError(f"not printed: {', '.join(missing)}")
    return found


# STATE CHECKS
# Each check gives the conditions that failed, in words, and an empty list when the state holds.

RESET_READINGS = ["supply_v", "reset_pc_v", "reset_vp_v", "reset_n_v", "reset_rowreqb_v", "reset_colreqb_v"]
POWER_OFF_READINGS = ["supply_v", "t_request", "t_acknowledge", "t_release", "after_pc_v", "after_vp_v",
                      "after_rowreqb_min_v"]


def reset_failures(r: dict[str, float]) -> list[str]:
    vdd = r["supply_v"]
    held = {
        "PC below 0.1 VDD when RST falls": r["reset_pc_v"] < 0.1 * vdd,
        "VP above 0.9 VDD when RST falls": r["reset_vp_v"] > 0.9 * vdd,
        "N above 0.9 VDD when RST falls": r["reset_n_v"] > 0.9 * vdd,
        "ROWREQB released when RST falls": r["reset_rowreqb_v"] > 0.9 * vdd,
        "COLREQB released when RST falls": r["reset_colreqb_v"] > 0.9 * vdd,
    }
    return [what for what, ok in held.items() if not ok]


def power_off_failures(r: dict[str, float]) -> list[str]:
    vdd = r["supply_v"]
    held = {
        "ROWREQB fell, then ROWACK rose and fell": 0 < r["t_request"] <= r["t_acknowledge"] < r["t_release"],
        "PC above 0.9 VDD 1 us after ROWACK falls": r["after_pc_v"] > 0.9 * vdd,
        "VP below 0.1 V 1 us after ROWACK falls": r["after_vp_v"] < 0.1,
        "no second row request after ROWACK falls": r["after_rowreqb_min_v"] > 0.9 * vdd,
    }
    return [what for what, ok in held.items() if not ok]


def flag(failures: list[str]) -> int:
    return 0 if failures else 1


def power_off_figures(r: dict[str, float]) -> tuple[dict[str, float], list[str]]:
    reset, state = reset_failures(r), power_off_failures(r)
    return ({"reset_ok": flag(reset), "state_ok": flag(state)},
            [f"reset_ok fails: {what}" for what in reset] + [f"state_ok fails: {what}" for what in state])


# STANDBY
# Both pixels are checked at the end of the dark, in the operating point and in the operating point at
# ten times lower gmin and abstol.

STANDBY_WHEN = {"tran": "at the end of the dark", "op": "in the operating point",
                "low": "in the operating point at lower tolerances"}
PIXELS = {"gen2": "tfs_pixel", "gen1": "tfs_pixel_gen1"}
STANDBY_NODES = ["gen2_pc_v", "gen2_vp_v", "gen1_s_v", "gen1_n_v", "gen1_x_v"] + [
    f"{pixel}_{bus}_v" for pixel in PIXELS for bus in ("rowack", "rowreqb", "colreqb")]
STANDBY_READINGS = (["supply_v", "gen2_acknowledge", "gen2_release", "gen1_acknowledge", "gen1_release",
                     "op_gen2_pa", "op_gen1_pa", "low_gen2_pa", "low_gen1_pa"]
                    + [f"hold_{pixel}_{sample}_pa" for pixel in PIXELS for sample in ("early", "late")]
                    + [f"{when}_{node}" for when in STANDBY_WHEN for node in STANDBY_NODES])
HOLD_LIMIT = 0.05


def standby_state_failures(r: dict[str, float], when: str) -> list[str]:
    vdd = r["supply_v"]
    held = {
        "tfs_pixel PC above 0.9 VDD": r[f"{when}_gen2_pc_v"] > 0.9 * vdd,
        "tfs_pixel VP below 0.1 V": r[f"{when}_gen2_vp_v"] < 0.1,
        "tfs_pixel_gen1 S above 0.9 VDD": r[f"{when}_gen1_s_v"] > 0.9 * vdd,
        "tfs_pixel_gen1 N above 0.95 VDD": r[f"{when}_gen1_n_v"] > 0.95 * vdd,
        "tfs_pixel_gen1 X below 0.1 V": r[f"{when}_gen1_x_v"] < 0.1,
    }
    for pixel, cell in PIXELS.items():
        held[f"ROWACK of {cell} below 0.1 V"] = r[f"{when}_{pixel}_rowack_v"] < 0.1
        held[f"ROWREQB of {cell} above 0.9 VDD"] = r[f"{when}_{pixel}_rowreqb_v"] > 0.9 * vdd
        held[f"COLREQB of {cell} above 0.9 VDD"] = r[f"{when}_{pixel}_colreqb_v"] > 0.9 * vdd
    return [f"{what} {STANDBY_WHEN[when]}" for what, ok in held.items() if not ok]


def hold_shift(early: float, late: float) -> float:
    return abs(late / early - 1) if early > 0 else math.inf


def standby_failures(r: dict[str, float]) -> list[str]:
    failures = []
    for pixel, cell in PIXELS.items():
        if not 0 < r[f"{pixel}_acknowledge"] < r[f"{pixel}_release"]:
            failures.append(f"ROWACK of {cell} rose and fell")
    failures += standby_state_failures(r, "tran") + standby_state_failures(r, "op")
    for pixel, cell in PIXELS.items():
        if not r[f"op_{pixel}_pa"] > 0:
            failures.append(f"{cell} draws current in the operating point")
        if not hold_shift(r[f"hold_{pixel}_early_pa"], r[f"hold_{pixel}_late_pa"]) < HOLD_LIMIT:
            failures.append(f"{cell} current of the hold samples within 5 %")
    return failures


def standby_figures(r: dict[str, float]) -> tuple[dict[str, float], list[str]]:
    failures = standby_failures(r)
    gen2, gen1 = r["op_gen2_pa"], r["op_gen1_pa"]
    shifts = [abs(r[f"low_{pixel}_pa"] / r[f"op_{pixel}_pa"] - 1) if r[f"op_{pixel}_pa"] > 0 else 1.0
              for pixel in PIXELS]
    low = standby_state_failures(r, "low")
    figures = {"i_gen2_pa": gen2, "i_gen1_pa": gen1, "state_ok": flag(failures),
               "ratio": 0 if failures else gen1 / gen2, "tolerance_shift": max(shifts) + (1 if low else 0)}
    return figures, [f"state_ok fails: {what}" for what in failures] + [f"tolerance_shift: {what}" for what in low]


# HANDSHAKE
# t_off is printed as the window length when a crossing is missing or a check fails (design review, R6).

CURRENTS = ("1pa", "10na")
HANDSHAKE_READINGS = ["supply_v"] + [name.format(current) for current in CURRENTS for name in (
    "rowreqb_open_{}_v", "t_acknowledge_{}", "t_release_{}", "t_gate_off_{}", "pc_after_{}_v", "vp_after_{}_v",
    "rowreqb_min_{}_v")]
T_OFF_FAILING_NS = 1000


def handshake_failures(r: dict[str, float], current: str) -> list[str]:
    vdd = r["supply_v"]
    held = {
        "ROWREQB low as the AER opens": r[f"rowreqb_open_{current}_v"] < vdd / 2,
        "ROWACK rose and fell": 0 < r[f"t_acknowledge_{current}"] < r[f"t_release_{current}"],
        "PC crossed 0.9 VDD after ROWACK rose": r[f"t_gate_off_{current}"] > 0,
        "PC above 0.9 VDD 1 us after ROWACK falls": r[f"pc_after_{current}_v"] > 0.9 * vdd,
        "VP below 0.1 V 1 us after ROWACK falls": r[f"vp_after_{current}_v"] < 0.1,
        "no second row request after ROWACK falls": r[f"rowreqb_min_{current}_v"] > 0.9 * vdd,
    }
    return [f"{what} at {current}" for what, ok in held.items() if not ok]


def handshake_figures(r: dict[str, float]) -> tuple[dict[str, float], list[str]]:
    figures: dict[str, float] = {}
    failures: list[str] = []
    for current in CURRENTS:
        missed = handshake_failures(r, current)
        interval = r[f"t_gate_off_{current}"]
        figures[f"t_off_{current}_ns"] = interval * 1e9 if interval > 0 else T_OFF_FAILING_NS
        figures[f"state_{current}"] = flag(missed)
        failures += missed
    worst = max(figures[f"t_off_{current}_ns"] for current in CURRENTS)
    figures["t_off_ns"] = T_OFF_FAILING_NS if failures else worst
    figures["state_ok"] = flag(failures)
    return figures, [f"state_ok fails: {what}" for what in failures]


BENCHES = {
    "power_off": (list(dict.fromkeys(RESET_READINGS + POWER_OFF_READINGS)), power_off_figures),
    "standby": (STANDBY_READINGS, standby_figures),
    "handshake": (HANDSHAKE_READINGS, handshake_figures),
}


def main(argv: list[str] | None = None, benches: dict | None = None, program: str = "aralia.state") -> int:
    argv = sys.argv[1:] if argv is None else argv
    benches = BENCHES if benches is None else benches
    if len(argv) not in (1, 2) or argv[0] not in benches:
        print(f"usage: python -m {program} {{{','.join(benches)}}} [LOG]", file=sys.stderr)
        return 2
    if len(argv) == 2:
        log = Path(argv[1])
    elif "SIGNOFF_DIR" in os.environ:
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print(f"{program}: no log given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    names, compute = benches[argv[0]]
    try:
        figures, failures = compute(readings(log.read_text(), names))
    except (OSError, ReadingError) as error:
        print(f"{program}: {log}: {error}", file=sys.stderr)
        return 2
    for what in failures:
        print(f"{program}: {what}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
