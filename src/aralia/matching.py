import argparse
import ast
import math
import operator
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path
from statistics import NormalDist, fmean, stdev

from .blocks.tfs_pixel import PixelSizes
from .kit import KitError, load_kit
from .spike import SPIKE_CURRENT, SWEEP_CURRENTS, figure_name
from .state import ReadingError, readings

SPIKE_FIGURE = "t_spike_us"
SWEEP_READINGS = ["v_trip_v", "swing_v", "sensitivity_n", "sensitivity_p"]
CONFIDENCE = 0.95

# The measured spread may lie within this factor of the Pelgrom estimate either way.
TOLERANCE = 1.5

DEFAULT_KIT = "sky130A"
DEFAULT_CONFIG = Path("signoff/tfs_pixel.toml")
MODELS = "libs.tech/combined/continuous/models_fet.spice"
GLOBALS = "libs.tech/combined/continuous/models_global.spice"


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


# signoff sim numbers the samples of its default draw from 1, and those of --seed S from S * 10000 + 1.
def first_sample(seed: int | None) -> int:
    return 1 if seed is None else seed * 10000 + 1


def sample_runs(spec: Path, bench: str, corner: str = "tt", seed: int | None = None) -> list[Path]:
    folder = spec / bench
    if not folder.is_dir():
        raise ReadingError(f"{folder}: no such folder")
    first = first_sample(seed)
    pattern = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
    numbers = sorted(int(match.group(1)) for path in folder.iterdir() if (match := pattern.match(path.name)))
    gaps = sorted(set(range(first, first + len(numbers))) - set(numbers))
    if gaps:
        message = f"{folder}: {corner}_sample_{gaps[0]} missing among {len(numbers)} samples"
        if numbers[0] != first:
            message += f", which start at {corner}_sample_{numbers[0]}"
        raise ReadingError(message)
    return [folder / f"{corner}_sample_{number}" for number in numbers]


# OWN CHECKS
# A bench whose own check fails prints a failing figure instead of stopping (design review, R6), so a
# run is read only once that check is seen to have passed. A spike or sweep point that did not fire
# and get answered prints the window as its time.

FLAGS = {"standby": "state_ok", "ncurve": "write_check"}
POINTS = {"spike": [(SPIKE_CURRENT, "t_spike_us")],
          "sweep": [(current, figure_name(current)) for current in SWEEP_CURRENTS]}


def check_failures(run: Path, bench: str) -> list[str]:
    if bench in FLAGS:
        flag = FLAGS[bench]
        value = run_readings(run, [flag])[flag]
        return [] if value == 1 else [f"{flag} = {value:g}"]
    failures = []
    for current, figure in POINTS.get(bench, []):
        window = f"window_{current}a"
        found = run_readings(run, [window, figure])
        if math.isclose(found[figure], found[window] * 1e6, rel_tol=1e-9):
            failures.append(f"{figure} = {found[figure]:.7g} is the window, so the point at {current}A failed")
    return failures


def checked_readings(run: Path, bench: str, names: list[str]) -> dict[str, float]:
    failures = check_failures(run, bench)
    if failures:
        raise ReadingError(f"{run}: the sample failed its own check: {'; '.join(failures)}")
    return run_readings(run, names)


def samples(spec: Path, bench: str, name: str, corner: str = "tt", seed: int | None = None,
            expected: int | None = None) -> list[float]:
    values = [checked_readings(run, bench, [name])[name] for run in sample_runs(spec, bench, corner, seed)]
    if len(values) < 2:
        raise ReadingError(f"{spec / bench}: {len(values)} mismatch samples, at least two needed")
    if expected is not None and len(values) != expected:
        raise ReadingError(f"{spec / bench}: {len(values)} mismatch samples at {corner}, {expected} expected")
    return values


# CONFIGURATION
# A configuration lives in signoff/ under the project's root, and its includes are named from that
# root. A row with samples and no corners is judged at the typical corner alone.

def configuration_rows(config: Path) -> list[dict]:
    rows: list[dict] = []
    try:
        text = config.read_text()
    except OSError:
        raise ReadingError(f"{config}: not found") from None
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ReadingError(f"{config}: {error}") from None
    includes = table.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        rows += configuration_rows(config.resolve().parent.parent / include)
    return rows + table.get("spec", [])


def spread_samples(config: Path, figure: str, corner: str) -> int:
    """The sample count of the configuration's sigma/mean row of a figure at a corner."""
    counts = {row["samples"] for row in configuration_rows(config)
              if row.get("figure") == figure and row.get("statistic") == "sigma/mean" and "samples" in row
              and corner in row.get("corners", ["tt"])}
    if len(counts) != 1:
        raise ReadingError(f"{config}: {len(counts)} sample counts for the sigma/mean of {figure} at {corner}, "
                           f"one expected")
    return counts.pop()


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
    smallest: float
    largest: float

    @property
    def defined(self) -> bool:
        return self.mean > 0

    def with_spread(self) -> "Spread":
        if not self.defined:
            raise ReadingError(f"mean {self.mean:.6g} is not positive, so sigma/mean means nothing")
        return self

    @property
    def spread(self) -> float:
        return self.with_spread().sigma / self.mean

    # The interval covers sigma alone. The mean's relative error is sqrt(2) sigma/mean times that
    # of sigma, under a twentieth at spreads up to 3 %, so it is left out.
    @property
    def low(self) -> float:
        freedom = self.count - 1
        return self.spread * math.sqrt(freedom / chi_square_quantile(1 - (1 - CONFIDENCE) / 2, freedom))

    @property
    def high(self) -> float:
        freedom = self.count - 1
        return self.spread * math.sqrt(freedom / chi_square_quantile((1 - CONFIDENCE) / 2, freedom))


def statistics(values: list[float]) -> Spread:
    """Count, mean, sigma, least and greatest of the values, whatever the sign of their mean."""
    if len(values) < 2:
        raise ReadingError(f"{len(values)} values, at least two needed")
    return Spread(len(values), fmean(values), stdev(values), min(values), max(values))


def spread(values: list[float]) -> Spread:
    """The statistics of values whose sigma/mean is wanted, failing on a mean of 0 or below."""
    return statistics(values).with_spread()


# KIT MATCHING CONSTANTS
# signoff's decks include the kit's continuous models. Each device is a subcircuit whose MOSFET
# takes a delvto expression, and that expression carries the mismatch term
# sw_mm_vth0_<device> * mismatch_factor * MC_MM_SWITCH * AGAUSS(0,1.0,1) / sqrt(l*w*mult), in V
# with l and w in um. For nfet_01v8 the whole threshold term is then scaled by factors of l and w,
# which make the sigma of a 0.42 um x 1 um device 1.85 times the bare Pelgrom constant. So the
# sigma is taken as delvto with the Gaussian at one less delvto with it at zero.

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
GAUSSIAN = "AGAUSS(0,1.0,1)"
SETTINGS = {"mismatch_factor": 1.0, "MC_MM_SWITCH": 1.0, "mult": 1.0}
GLOBAL = re.compile(rf"^\+\s*(\w+)\s*=\s*({NUMBER})")
ASSIGNMENT = re.compile(r"^\+\s*(\w+)\s*=\s*\{([^{}]*)\}\s*$")
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow}


def evaluate(expression: str, names: dict[str, float]) -> float:
    """Value of an arithmetic expression of the model files, with + - * / ** and sqrt only."""

    def walk(node: ast.AST) -> float:
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in names:
                raise KitError(f"'{node.id}' has no value in '{expression}'")
            return names[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = walk(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id == "sqrt"
                and len(node.args) == 1):
            return math.sqrt(walk(node.args[0]))
        raise KitError(f"cannot evaluate '{expression}'")

    try:
        return walk(ast.parse(expression.replace(GAUSSIAN, "gaussian"), mode="eval"))
    except (SyntaxError, ValueError, ZeroDivisionError) as error:
        raise KitError(f"cannot evaluate '{expression}': {error}") from None


def kit_file(kit: str, relative: str, pdk_root: str | os.PathLike | None = None) -> Path:
    found = load_kit(kit, pdk_root)
    path = found.root / found.name / relative
    if not path.is_file():
        raise KitError(f"kit {kit}: {path} not found")
    return path


def global_parameters(path: Path) -> dict[str, float]:
    return {match.group(1): float(match.group(2))
            for line in path.read_text().splitlines() if (match := GLOBAL.match(line))}


def device_expressions(path: Path, device: str) -> dict[str, str]:
    """The brace expressions of a device's subcircuit, by name, with comment lines left out."""
    name = f"sky130_fd_pr__{device}"
    expressions: dict[str, str] = {}
    inside_device = False
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside_device = True
            continue
        if not inside_device:
            continue
        if words[:1] in ([".ends"], [".subckt"], [".model"]):
            break
        if (match := ASSIGNMENT.match(line)):
            expressions[match.group(1)] = match.group(2)
    if not inside_device:
        raise KitError(f"{path}: no subcircuit {name}")
    if "delvto" not in expressions:
        raise KitError(f"{path}: {name} has no delvto")
    if GAUSSIAN not in "".join(expressions.values()):
        raise KitError(f"{path}: {name} has no mismatch term")
    return expressions


def sigma_vth(device: str, width_um: float, length_um: float, kit: str = DEFAULT_KIT,
              pdk_root: str | os.PathLike | None = None) -> float:
    """Threshold-voltage sigma in V of one device, as the kit's continuous model draws it."""
    expressions = device_expressions(kit_file(kit, MODELS, pdk_root), device)
    constants = global_parameters(kit_file(kit, GLOBALS, pdk_root))

    def delvto(gaussian: float) -> float:
        # Corner and process terms other than the mismatch cancel in the difference, so any name the
        # global file does not hold counts as zero.
        names = {"l": length_um, "w": width_um, "gaussian": gaussian} | SETTINGS
        for expression in expressions.values():
            for word in re.findall(r"[A-Za-z_]\w*", expression):
                names.setdefault(word, constants.get(word, 0.0))
        for key, expression in expressions.items():
            if key != "delvto":
                names[key] = evaluate(expression, names)
        return evaluate(expressions["delvto"], names)

    sigma = delvto(1.0) - delvto(0.0)
    if not sigma > 0:
        raise KitError(f"{device}: mismatch term gives a sigma of {sigma:.4g} V")
    return sigma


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


def compare(spike_spec: Path, sweep_spec: Path, expected: int | None, sizes: PixelSizes = PixelSizes(),
            kit: str = DEFAULT_KIT, pdk_root: str | os.PathLike | None = None, seed: int | None = None) -> Comparison:
    measured = spread(samples(spike_spec, "spike", SPIKE_FIGURE, seed=seed, expected=expected))
    sweep = checked_readings(sweep_spec / "sweep" / "tt", "sweep", SWEEP_READINGS)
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
    parser.add_argument("--config", type=Path, default=DEFAULT_CONFIG,
                        help="sign-off configuration whose spike_spread row gives the sample count")
    args = parser.parse_args(argv)
    try:
        expected = spread_samples(args.config, f"spike.{SPIKE_FIGURE}", "tt")
        comparison = compare(args.spec, args.sweep or args.spec, expected, kit=args.kit)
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
