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


BENCHES = {
    "power_off": [("reset_ok", RESET_READINGS, reset_failures), ("state_ok", POWER_OFF_READINGS, power_off_failures)],
}


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2) or argv[0] not in BENCHES:
        print(f"usage: python -m aralia.state {{{','.join(BENCHES)}}} [LOG]", file=sys.stderr)
        return 2
    if len(argv) == 2:
        log = Path(argv[1])
    elif "SIGNOFF_DIR" in os.environ:
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print("aralia.state: no log given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        text = log.read_text()
        results = [(figure, check(readings(text, names))) for figure, names, check in BENCHES[argv[0]]]
    except (OSError, ReadingError) as error:
        print(f"aralia.state: {log}: {error}", file=sys.stderr)
        return 2
    for figure, failures in results:
        for what in failures:
            print(f"aralia.state: {figure} fails: {what}", file=sys.stderr)
        print(f"{figure} = {0 if failures else 1}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
