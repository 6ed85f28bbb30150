import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from aralia.matching import checked_readings  # noqa: E402
from aralia.state import ReadingError  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
READINGS = ["event_ok", "event_delay_ns", "event_step_ns", "fine_delay_100pa", "fine_step_100pa"]

# The bench's event delay must lie this close to that of the rerun at a tenth of its step
TOLERANCE = 0.10


def compare(run: Path) -> tuple[dict[str, float], list[str]]:
    r = checked_readings(run, "spike", READINGS)
    bench, step = r["event_delay_ns"], r["event_step_ns"]
    fine, fine_step = r["fine_delay_100pa"] * 1e9, r["fine_step_100pa"] * 1e9
    figures = {"bench_delay_ns": bench, "bench_step_ns": step, "fine_delay_ns": fine, "fine_step_ns": fine_step}
    if r["event_ok"] != 1:
        return figures, ["the bench counted its event delay"]
    if not (fine > 0 and 0 < fine_step <= step / 10 * (1 + 1e-6)):
        return figures, ["the rerun's event lies inside its corners, with steps of at most a tenth of the bench's"]
    figures["difference"] = bench / fine - 1
    if abs(figures["difference"]) > TOLERANCE:
        return figures, [f"the bench's event delay is {figures['difference']:+.1%} off the rerun's, "
                         f"beyond {TOLERANCE:.0%}"]
    return figures, []


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="event_delay.py")
    parser.add_argument("spec", type=Path, help="spec folder of signoff sim on the patched copy")
    args = parser.parse_args(argv)
    status = 0
    for corner in CORNERS:
        try:
            figures, failures = compare(args.spec / "spike" / corner)
        except ReadingError as error:
            print(f"event_delay.py: {error}", file=sys.stderr)
            status = 2
            continue
        print(f"{corner}: " + ", ".join(f"{name} = {value:.4g}" for name, value in figures.items()))
        for failure in failures:
            print(f"event_delay.py: {corner}: {failure}", file=sys.stderr)
            status = max(status, 1)
    return status


if __name__ == "__main__":
    sys.exit(main())
