import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .matching import checked_readings  # noqa: E402
from .spike import SWEEP_CURRENTS, amps, figure_name  # noqa: E402
from .state import ReadingError  # noqa: E402

CORNERS = {"tt": "TT 1.8 V 27 C", "ss_cold": "SS 1.8 V -40 C", "ff_hot": "FF 1.8 V 85 C"}

# Text stays text and element ids come from a fixed salt, so that the same figures give the same file
# and a committed plot changes only when its data does.
STYLE = {"svg.fonttype": "none", "svg.hashsalt": "aralia", "font.size": 9, "figure.figsize": (5.0, 3.4)}


def save(figure: plt.Figure, path: Path, note: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, format="svg", metadata={"Date": None, "Creator": None, "Description": note})
    plt.close(figure)


# HISTOGRAM

def bin_count(samples: int) -> int:
    return min(40, max(5, round(np.sqrt(samples))))


def histogram(values: list[float]) -> tuple[list[int], list[float]]:
    counts, edges = np.histogram(values, bins=bin_count(len(values)))
    return [int(count) for count in counts], [float(edge) for edge in edges]


def histogram_figure(values: list[float], figure: str) -> plt.Figure:
    counts, edges = histogram(values)
    with plt.rc_context(STYLE):
        drawing, axes = plt.subplots()
        axes.bar(edges[:-1], counts, width=np.diff(edges), align="edge", color="steelblue", edgecolor="white")
        axes.set_title(f"{figure}, {len(values)} samples")
        axes.set_xlabel(figure)
        axes.set_ylabel("samples in bin")
        drawing.tight_layout()
    return drawing


def write_histogram(path: Path, values: list[float], figure: str, note: str) -> None:
    with plt.rc_context(STYLE):
        save(histogram_figure(values, figure), path, note)


# SPIKE TIME AGAINST PHOTOCURRENT

def sweep_times(spec: Path, corner: str) -> dict[float, float]:
    """Spike time in seconds at each photocurrent of one corner's sweep run."""
    names = [figure_name(current) for current in SWEEP_CURRENTS]
    found = checked_readings(spec / "sweep" / corner, "sweep", names)
    return {amps(current): found[figure_name(current)] * 1e-6 for current in SWEEP_CURRENTS}


def spike_curve_figure(corners: dict[str, dict[float, float]]) -> plt.Figure:
    with plt.rc_context(STYLE):
        drawing, axes = plt.subplots()
        for corner, times in corners.items():
            currents = sorted(times)
            axes.loglog(currents, [times[current] for current in currents], marker="o", markersize=3,
                        label=CORNERS.get(corner, corner))
        axes.set_xlabel("photocurrent (A)")
        axes.set_ylabel("spike time (s)")
        axes.grid(True, which="major", linewidth=0.4)
        axes.legend()
        drawing.tight_layout()
    return drawing


def write_spike_curve(path: Path, spec: Path, corners: list[str], note: str) -> None:
    times = {corner: sweep_times(spec, corner) for corner in corners}
    with plt.rc_context(STYLE):
        save(spike_curve_figure(times), path, note)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m aralia.plots")
    parser.add_argument("spec", type=Path, help="spec folder of a signoff run, holding sweep/CORNER")
    parser.add_argument("out", type=Path, help="SVG to write")
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot")
    parser.add_argument("--note", default="", help="the run that made the figures, kept in the SVG")
    args = parser.parse_args(argv)
    try:
        write_spike_curve(args.out, args.spec, args.corners.split(","), args.note)
    except ReadingError as error:
        print(f"aralia.plots: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
