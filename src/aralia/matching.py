import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path
from statistics import NormalDist, fmean, stdev

from .blocks.tfs_pixel import PixelSizes
from .kit import KitError, load_kit
from .state import ReadingError, readings

SPIKE_FIGURE = "t_spike_us"
SWEEP_READINGS = ["v_trip_v", "swing_v", "sensitivity_n", "sensitivity_p"]
SAMPLE = re.compile(r"^tt_sample_(\d+)$")
CONFIDENCE = 0.95

# The measured spread may lie within this factor of the Pelgrom estimate either way.
TOLERANCE = 1.5

DEFAULT_KIT = "sky130A"
MODELS = "libs.ref/sky130_fd_pr/spice/sky130_fd_pr__{device}.pm3.spice"
INVARIANT = "libs.tech/ngspice/parameters/invariant.spice"


# SAMPLES
# A run folder holds the deck's output in run.log and that of the bench's post script, which
# prints the figures, in post.log. The post runs last, so its values come after the deck's.

def run_readings(run: Path, names: list[str]) -> dict[str, float]:
    try:
        text = (run / "run.log").read_text()
    except OSError:
        raise ReadingError(f"{run / 'run.log'}: not found") from None
    post = run / "post.log"
    if post.is_file():
        text += "\n" + post.read_text()
    try:
        return readings(text, names)
    except ReadingError as error:
        raise ReadingError(f"{run}: {error}") from None


def sample_runs(spec: Path, bench: str) -> list[Path]:
    folder = spec / bench
    if not folder.is_dir():
        raise ReadingError(f"{folder}: no such folder")
    numbers = sorted(int(match.group(1)) for path in folder.iterdir() if (match := SAMPLE.match(path.name)))
    gaps = sorted(set(range(1, len(numbers) + 1)) - set(numbers))
    if gaps:
        raise ReadingError(f"{folder}: tt_sample_{gaps[0]} missing among {len(numbers)} samples")
    return [folder / f"tt_sample_{number}" for number in numbers]


def samples(spec: Path, bench: str, name: str) -> list[float]:
    values = [run_readings(run, [name])[name] for run in sample_runs(spec, bench)]
    if len(values) < 2:
        raise ReadingError(f"{spec / bench}: {len(values)} mismatch samples, at least two needed")
    return values


# STATISTICS

def chi_square_quantile(p: float, freedom: int) -> float:
    # Wilson-Hilferty goes negative in the lower tail at one degree of freedom, so one and two
    # take their exact forms.
    if freedom == 1:
        return NormalDist().inv_cdf((1 + p) / 2) ** 2
    if freedom == 2:
        return -2 * math.log(1 - p)
    k = 2 / (9 * freedom)
    return freedom * (1 - k + NormalDist().inv_cdf(p) * math.sqrt(k)) ** 3


@dataclass(frozen=True)
class Spread:
    count: int
    mean: float
    sigma: float
    low: float
    high: float
    smallest: float
    largest: float

    @property
    def spread(self) -> float:
        return self.sigma / self.mean


def spread(values: list[float]) -> Spread:
    if len(values) < 2:
        raise ReadingError(f"{len(values)} values, at least two needed")
    mean, sigma = fmean(values), stdev(values)
    if mean <= 0:
        raise ReadingError(f"mean {mean:.6g} is not positive, so sigma/mean means nothing")
    # The interval covers sigma alone. The mean's relative error is sqrt(2) sigma/mean times that
    # of sigma, under a twentieth at spreads up to 3 %, so it is left out.
    freedom = len(values) - 1
    tail = (1 - CONFIDENCE) / 2
    scale_low = math.sqrt(freedom / chi_square_quantile(1 - tail, freedom))
    scale_high = math.sqrt(freedom / chi_square_quantile(tail, freedom))
    return Spread(len(values), mean, sigma, sigma * scale_low / mean, sigma * scale_high / mean,
                  min(values), max(values))


# KIT MATCHING CONSTANTS
# The netlists give W and L in um under the kit's scale option of 1u. The bins are compared in
# metres after that scale, but the l and w in the mismatch term are the subcircuit's own
# parameters, still in um, so the slopes are in V um.
# The decks that signoff writes include the kit's continuous models, which hold one constant per
# device. It equals the vth0_slope of the binned models, so the estimate holds for bins that use
# vth0_slope, as both event inverter devices do, but not for the short-channel pfet bins on vth0_slope1.

@dataclass(frozen=True)
class Bin:
    model: str
    length: tuple[float, float]
    width: tuple[float, float]
    slope: str


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
BOUND = re.compile(rf"(?<![\w.])(lmin|lmax|wmin|wmax)\s*=\s*({NUMBER})(?![\w.])")
VTH0 = re.compile(r"^\+\s*vth0\s*=")
VTH0_SLOPE = re.compile(r"AGAUSS\(0,1\.0,1\)\*\((\w+__vth0_slope\w*)/sqrt\(l\*w\*mult\)\)")
PARAMETER = re.compile(rf"^\+\s*(\w+)\s*=\s*({NUMBER})\s*$")

# A bin holds both of its ends, with 1 nm to spare for rounding. The kit's bins are 10 nm
# windows with gaps between them, so an edge never lies in two.
BIN_SLACK = 1e-9


def kit_file(kit: str, relative: str, pdk_root: str | os.PathLike | None = None) -> Path:
    found = load_kit(kit, pdk_root)
    path = found.root / found.name / relative
    if not path.is_file():
        raise KitError(f"kit {kit}: {path} not found")
    return path


def model_bins(path: Path) -> list[Bin]:
    bins: list[Bin] = []
    model, bounds, slope = None, {}, None

    def close():
        if model is None:
            return
        missing = [name for name in ("lmin", "lmax", "wmin", "wmax") if name not in bounds]
        if missing or slope is None:
            what = ", ".join(missing + ([] if slope else ["vth0 slope"]))
            raise KitError(f"{path}: {model} has no {what}")
        bins.append(Bin(model, (bounds["lmin"], bounds["lmax"]), (bounds["wmin"], bounds["wmax"]), slope))

    for line in path.read_text().splitlines():
        if line.startswith(".model"):
            close()
            model, bounds, slope = line.split()[1], {}, None
        elif model is None:
            continue
        elif VTH0.match(line):
            match = VTH0_SLOPE.search(line.replace(" ", ""))
            if not match:
                raise KitError(f"{path}: {model}: vth0 slope not parsed from '{line.strip()}'")
            slope = match.group(1)
        else:
            for name, value in BOUND.findall(line):
                bounds.setdefault(name, float(value))
    close()
    if not bins:
        raise KitError(f"{path}: no model bins")
    return bins


def inside(value: float, bounds: tuple[float, float]) -> bool:
    return bounds[0] - BIN_SLACK <= value <= bounds[1] + BIN_SLACK


def find_bin(bins: list[Bin], width_um: float, length_um: float, device: str = "device") -> Bin:
    width, length = width_um * 1e-6, length_um * 1e-6
    found = [b for b in bins if inside(width, b.width) and inside(length, b.length)]
    if len(found) != 1:
        what = "no model bin" if not found else f"{len(found)} model bins, {' and '.join(b.model for b in found)}"
        raise KitError(f"{device} W = {width_um:g} um L = {length_um:g} um has {what}")
    return found[0]


def parameters(path: Path) -> dict[str, float]:
    return {match.group(1): float(match.group(2))
            for line in path.read_text().splitlines() if (match := PARAMETER.match(line))}


def sigma_vth(device: str, width_um: float, length_um: float, kit: str = DEFAULT_KIT,
              pdk_root: str | os.PathLike | None = None) -> float:
    """Threshold-voltage sigma in V of one device, from its model bin's slope."""
    models = kit_file(kit, MODELS.format(device=device), pdk_root)
    chosen = find_bin(model_bins(models), width_um, length_um, device)
    constants = parameters(kit_file(kit, INVARIANT, pdk_root))
    if chosen.slope not in constants:
        raise KitError(f"{chosen.model}: {chosen.slope} not found in {INVARIANT}")
    return constants[chosen.slope] / math.sqrt(width_um * length_um)


# PELGROM ESTIMATE
# The spike time is C (VDD - v_trip) / I, so a shift of the inverter threshold moves it by
# the shift over the swing.

def pelgrom_spread(sweep: dict[str, float], sigma_n: float, sigma_p: float) -> float:
    if sweep["swing_v"] <= 0:
        raise ReadingError(f"swing_v {sweep['swing_v']:.6g} is not positive")
    sigma_trip = math.hypot(sweep["sensitivity_n"] * sigma_n, sweep["sensitivity_p"] * sigma_p)
    if sigma_trip <= 0:
        raise ReadingError("sensitivity_n and sensitivity_p are both zero")
    return sigma_trip / sweep["swing_v"]


def agrees(ratio: float) -> bool:
    return 1 / TOLERANCE <= ratio <= TOLERANCE


@dataclass(frozen=True)
class Comparison:
    measured: Spread
    sigma_n: float
    sigma_p: float
    estimate: float

    @property
    def ratio(self) -> float:
        return self.measured.spread / self.estimate

    def figures(self) -> dict[str, float]:
        m = self.measured
        return {"samples": m.count, "mean_us": m.mean, "sigma_us": m.sigma, "spread": m.spread,
                "spread_low": m.low, "spread_high": m.high, "sigma_n_mv": self.sigma_n * 1e3,
                "sigma_p_mv": self.sigma_p * 1e3, "pelgrom_spread": self.estimate, "ratio": self.ratio}


def compare(spike_spec: Path, sweep_spec: Path, sizes: PixelSizes = PixelSizes(), kit: str = DEFAULT_KIT,
            pdk_root: str | os.PathLike | None = None) -> Comparison:
    measured = spread(samples(spike_spec, "spike", SPIKE_FIGURE))
    sweep = run_readings(sweep_spec / "sweep" / "tt", SWEEP_READINGS)
    sigma_n = sigma_vth("nfet_01v8", *sizes.event_n, kit=kit, pdk_root=pdk_root)
    sigma_p = sigma_vth("pfet_01v8", *sizes.event_p, kit=kit, pdk_root=pdk_root)
    return Comparison(measured, sigma_n, sigma_p, pelgrom_spread(sweep, sigma_n, sigma_p))


def disagreement(comparison: Comparison) -> str | None:
    if agrees(comparison.ratio):
        return None
    return (f"measured spread {comparison.measured.spread:.4g} is {comparison.ratio:.3g} times the Pelgrom "
            f"estimate {comparison.estimate:.4g}, outside a factor of {TOLERANCE:g}")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m aralia.matching")
    parser.add_argument("spec", type=Path, help="spec folder with the spike samples")
    parser.add_argument("--sweep", type=Path, help="spec folder with the sweep run at tt, if not the same")
    parser.add_argument("--kit", default=DEFAULT_KIT)
    args = parser.parse_args(argv)
    try:
        comparison = compare(args.spec, args.sweep or args.spec, kit=args.kit)
    except (ReadingError, KitError) as error:
        print(f"aralia.matching: {error}", file=sys.stderr)
        return 2
    for name, value in comparison.figures().items():
        print(f"{name} = {value:.6g}")
    message = disagreement(comparison)
    if message:
        print(f"aralia.matching: {message}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
