import argparse
import sys
from pathlib import Path

from .kit import KitError
from .matching import DEFAULT_KIT, Spread, compare, disagreement, samples, statistics
from .plots import write_histogram
from .state import ReadingError

FIGURES = {
    "pixel": {"spike": ["t_spike_us"], "standby": ["ratio", "i_gen2_pa", "i_gen1_pa"]},
    "sram": {"butterfly": ["hold_snm_mv", "read_snm_mv", "snm_method_difference_mv"],
             "ncurve": ["write_trip_mv", "write_check", "svnm_mv", "sinm_ua", "wtv_mv", "wti_ua"]},
}
# Only these figures are differences by nature, whose mean may be 0 or below
DIFFERENCES = {"butterfly.snm_method_difference_mv"}


def spec(root: Path, bench: str) -> Path:
    return root / bench / "spec"


# TABLE

HEADER = f"{'figure':<20} {'count':>5} {'mean':>11} {'sigma/mean':>11} {'95 % interval':>19} {'min':>11} {'max':>11}"
UNDEFINED = "not defined"


# A figure whose mean is 0 or below has no sigma/mean, and its row says so. The report fails on it
# unless the figure is a difference.
def row(figure: str, s: Spread) -> str:
    if s.defined:
        relative = f"{100 * s.spread:>9.3f} %"
        interval = f"{100 * s.low:.3f} to {100 * s.high:.3f} %"
    else:
        relative, interval = UNDEFINED, UNDEFINED
    return (f"{figure:<20} {s.count:>5} {s.mean:>11.5g} {relative:>11} {interval:>19} "
            f"{s.smallest:>11.5g} {s.largest:>11.5g}")


# REPORT
# Every figure is reported that can be, and any that cannot fails the report at the end. A plot
# left from an earlier run is removed first, so that no figure that failed keeps an old histogram.

def report(root: Path, expected: int | None = None, kit: str = DEFAULT_KIT, figures: str = "pixel",
           seed: int | None = None, note: str | None = None) -> list[str]:
    failures = []
    print(HEADER)
    for bench, names in FIGURES[figures].items():
        for name in names:
            figure = f"{bench}.{name}"
            plot = root / f"{bench}_{name}.svg"
            plot.unlink(missing_ok=True)
            try:
                values = samples(spec(root, bench), bench, name, seed=seed, expected=expected)
                found = statistics(values)
            except ReadingError as error:
                failures.append(f"{figure}: {error}")
                continue
            print(row(figure, found))
            write_histogram(plot, values, figure, note or f"python -m aralia.mc {root}, {len(values)} samples")
            if not found.defined and figure not in DIFFERENCES:
                failures.append(f"{figure}: mean {found.mean:.6g} is not positive")
    if figures != "pixel":
        return failures

    print()
    print("Pelgrom estimate of spike.t_spike_us")
    try:
        comparison = compare(spec(root, "spike"), spec(root, "sweep"), expected, kit=kit, seed=seed)
    except (ReadingError, KitError) as error:
        failures.append(f"Pelgrom estimate: {error}")
    else:
        for name, value in comparison.figures().items():
            print(f"{name} = {value:.6g}")
        message = disagreement(comparison)
        if message:
            failures.append(message)
    return failures


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m aralia.mc")
    parser.add_argument("root", type=Path, help="folder holding one folder per bench as signoff sim --out left them")
    parser.add_argument("--samples", type=int, help="samples each bench must hold")
    parser.add_argument("--kit", default=DEFAULT_KIT)
    parser.add_argument("--seed", type=int, help="the seed that signoff sim drew the samples with, if not its default")
    parser.add_argument("--figures", choices=sorted(FIGURES), default="pixel",
                        help="pixel: spike, standby and the Pelgrom estimate; sram: butterfly and ncurve")
    parser.add_argument("--note", help="the run that made the samples, kept in each histogram")
    args = parser.parse_args(argv)
    if not args.root.is_dir():
        print(f"aralia.mc: {args.root}: no such folder", file=sys.stderr)
        return 2
    failures = report(args.root, args.samples, args.kit, args.figures, args.seed, args.note)
    for what in failures:
        print(f"aralia.mc: {what}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
