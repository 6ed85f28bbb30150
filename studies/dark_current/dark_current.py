import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE.parent / "standby_contributors"))
sys.path.insert(0, str(ROOT / "src"))

from contributors import MappingError, map_devices, read_subcircuit, sensed_netlist  # noqa: E402

from aralia.devices import Photodiode  # noqa: E402
from aralia.kit import DIODE_DEVICES, KitError  # noqa: E402
from aralia.margins import MarginError, read_wrdata  # noqa: E402
from aralia.matching import (TOLERANCE, Spread, agrees, checked_readings, samples, sigma_vth,  # noqa: E402
                            spread, spread_samples)
from aralia.state import ReadingError  # noqa: E402

CELL = "tfs_pixel"
PHOTODIODE = DIODE_DEVICES[Photodiode.device]["subckt"]
CONFIG = ROOT / "signoff/tfs_pixel.toml"
SUPPLY = 1.8
PHOTOCURRENT = 100e-12
GMIN, ABSTOL = 1e-16, 1e-16
CORNERS = {"tt": ("tt", 27, "tt"), "ss": ("ss", -40, "ss_cold"), "ff": ("ff", 85, "ff_hot")}

# The devices whose thresholds move the dark current or the event threshold. M4 carries M3's
# leakage to VSS, and M6 and M7 set the threshold.
SHIFTED = ("m2", "m3", "m4", "m6", "m7")
SHIFT = 0.002
# N falls in 5 mV steps to 0.75 V and in 0.5 mV steps below, where M3 turns on as X rises and the
# current grows a hundredfold within 20 mV.
SWEEPS = (("coarse", SUPPLY, 0.75, -0.005), ("fine", 0.75, 0.5, -0.0005))

# Within about 50 mV of the threshold the admittance at N is ruled by the loop through X and M3, not by
# charge, and reads up to nanofarads at 1 MHz. The capacitance is measured down to 0.7 V and held there.
CAPACITANCE_LEVELS = [round(SUPPLY - 0.05 * k, 3) for k in range(23)]

# The model's spike time must lie this close to the spike bench's nominal.
MODEL_TOLERANCE = 0.10


class StudyError(Exception):
    pass


# DECK

def control(output: Path, senses: list[str], polarity: dict[str, str]) -> str:
    vectors = ["v(xdut.x)", "v(xdut.pc)", "v(xdut.vp)", "total"] + senses
    lets = ["let total = -vforce#branch"] + [f"let {s} = v.xdut.v{s}#branch" for s in senses]

    def run(name: str) -> list[str]:
        out = []
        for part, start, stop, step in SWEEPS:
            out += [f"dc vforce {start:g} {stop:g} {step:g}", *lets,
                    f"wrdata {output / name}_{part}.txt {' '.join(vectors)}"]
        return out

    out = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", "", "* NOMINAL", *run("nominal")]
    out += ["", "* CAPACITANCE AT N", "foreach level " + " ".join(f"{v:g}" for v in CAPACITANCE_LEVELS),
            "  alter vforce dc = $level", "  ac lin 1 1meg 1meg",
            "  let c = -imag(vforce#branch) / (2 * pi * 1meg)", "  echo \"c_n_f at $level = $&c\"", "end"]
    for device in SHIFTED:
        # A higher threshold is a lower gate drive, so the NMOS gate sits below its net and the PMOS gate above
        sign = 1 if polarity[device] == "nmos" else -1
        out += ["", f"* {device.upper()} THRESHOLD SHIFTED"]
        for direction, value in (("up", SHIFT), ("down", -SHIFT)):
            out += [f"alter v.xdut.vshift_{device} dc = {sign * value:g}", *run(f"{device}_{direction}")]
        out.append(f"alter v.xdut.vshift_{device} dc = 0")
    out += ["", ".endc"]
    return "\n".join(out) + "\n"


# The kit's photodiode has a series resistance of about 1 nanoohm, so its inner node hangs on 1e9 S. A
# rounding error of 1e-17 V there read as 13 nA out of N at one point of a DC sweep at SS -40 C, so the
# deck draws the photodiode without it.
def without_series_resistance(text: str) -> str:
    lines = [line + " rs_int=0" if PHOTODIODE in line.split() else line for line in text.splitlines()]
    return "\n".join(lines) + "\n"


def deck(corner: str, extracted: Path, schematic: Path, output: Path) -> tuple[str, list[str]]:
    model, temperature, _ = CORNERS[corner]
    layout = read_subcircuit(extracted, CELL)
    mapped = map_devices(layout, read_subcircuit(schematic, CELL))
    names = {m.schematic.name[1:].lower(): m for m in mapped}
    missing = [d for d in SHIFTED if d not in names]
    if missing:
        raise MappingError(f"{extracted}: no device {', '.join(missing)} to shift")
    text, found = sensed_netlist(layout, mapped, sensed=("n",), shifted=SHIFTED)
    text = without_series_resistance(text)
    senses = [s.name for s in found]
    if not any(s.role == "cathode" for s in found):
        raise MappingError(f"{extracted}: no photodiode on N")
    polarity = {d: ("pmos" if "pfet" in names[d].schematic.model else "nmos") for d in SHIFTED}
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    lines = [f"dark current at N of the extracted {CELL} while integrating, {model} {temperature} C",
             f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice {model}", f".temp {temperature}",
             f".option gmin={GMIN:g} abstol={ABSTOL:g} itl1=20000", "", text,
             f".include {HERE / 'integration.cir'}", "", control(output, senses, polarity), ".end"]
    return "\n".join(lines), senses


# READING

@dataclass
class Sweep:
    """One DC sweep of N: the voltages falling from the reset level, X, PC and VP, and each current out of N."""

    levels: list[float]
    x: list[float]
    pc: list[float]
    vp: list[float]
    currents: dict[str, list[float]]


def read_part(path: Path) -> Sweep:
    names, rows, _ = read_wrdata(path, error=StudyError)
    if names is None or len(names) < 6 or names[1:5] != ["v(xdut.x)", "v(xdut.pc)", "v(xdut.vp)", "total"]:
        raise StudyError(f"{path}: header {names} is not the sweep, X, PC, VP, total and the senses")
    if len(rows) < 3:
        raise StudyError(f"{path}: {len(rows)} rows, a sweep needs at least three")
    levels = [row[0] for row in rows]
    if any(b >= a for a, b in zip(levels, levels[1:])):
        raise StudyError(f"{path}: N does not fall from row to row")
    return Sweep(levels, [row[1] for row in rows], [row[2] for row in rows], [row[3] for row in rows],
                 {name: [row[k] for row in rows] for k, name in enumerate(names[4:], 4)})


def read_sweep(folder: Path, name: str) -> Sweep:
    """The coarse and the fine sweep of one run, joined where the fine one starts."""
    coarse, fine = (read_part(folder / f"{name}_{part}.txt") for part, *_ in SWEEPS)
    if coarse.currents.keys() != fine.currents.keys():
        raise StudyError(f"{folder}: the sweeps of {name} sense different terminals")
    if abs(coarse.levels[-1] - fine.levels[0]) > 1e-9:
        raise StudyError(f"{folder}: the coarse sweep of {name} ends at {coarse.levels[-1]:g} V, "
                         f"the fine one starts at {fine.levels[0]:g} V")
    return Sweep(coarse.levels + fine.levels[1:], coarse.x + fine.x[1:], coarse.pc + fine.pc[1:], coarse.vp + fine.vp[1:],
                 {k: coarse.currents[k] + fine.currents[k][1:] for k in coarse.currents})


CAPACITANCE = re.compile(r"^c_n_f at (\S+) = (\S+)$")


def read_capacitance(log: str) -> list[tuple[float, float]]:
    points = []
    for line in log.splitlines():
        if line.startswith("c_n_f at"):
            match = CAPACITANCE.match(line.strip())
            try:
                level, value = float(match.group(1)), float(match.group(2))
            except (AttributeError, ValueError):
                raise StudyError(f"cannot read '{line.strip()}'") from None
            if not (math.isfinite(value) and value > 0):
                raise StudyError(f"capacitance {value:g} F at {level:g} V is not positive")
            if any(abs(level - other) < 1e-9 for other, _ in points):
                raise StudyError(f"capacitance at {level:g} V is printed twice")
            points.append((level, value))
    if len(points) != len(CAPACITANCE_LEVELS):
        raise StudyError(f"{len(points)} capacitance points in the log, {len(CAPACITANCE_LEVELS)} expected")
    return sorted(points)


# MODEL OF THE SPIKE TIME
# N falls from the reset level to the event threshold under the photocurrent and the dark current,
# t = integral of C(V) dV / (I + I_dark(V)).

def capacitance_at(points: list[tuple[float, float]], level: float) -> float:
    """C at a level, held at its lowest point below it."""
    if level > points[-1][0]:
        raise StudyError(f"{level:g} V lies above the capacitance points, which end at {points[-1][0]:g} V")
    if level <= points[0][0]:
        return points[0][1]
    for (a, fa), (b, fb) in zip(points, points[1:]):
        if a <= level <= b:
            return fa + (fb - fa) * (level - a) / (b - a)
    raise StudyError(f"{level:g} V not found among the capacitance points")


def threshold(sweep: Sweep, half: float = SUPPLY / 2) -> float:
    for k in range(1, len(sweep.levels)):
        if sweep.x[k - 1] < half <= sweep.x[k]:
            a, b = sweep.levels[k - 1], sweep.levels[k]
            return a + (b - a) * (half - sweep.x[k - 1]) / (sweep.x[k] - sweep.x[k - 1])
    raise StudyError("X never rises through VDD/2 as N falls")


# Where the DC sweep falls back to gmin stepping, which ignores the nodesets, the PC latch may land in
# standby. Every point down to the threshold must hold the integrating state.
def check_state(sweep: Sweep, below: int) -> None:
    for k in range(below + 1):
        if not (sweep.pc[k] < 0.1 * SUPPLY and sweep.vp[k] > 0.9 * SUPPLY):
            raise StudyError(f"at N = {sweep.levels[k]:g} V the pixel is not integrating "
                             f"(PC {sweep.pc[k]:.4g} V, VP {sweep.vp[k]:.4g} V)")


def profile(sweep: Sweep) -> tuple[list[float], dict[str, list[float]]]:
    """The levels from the reset level down to the threshold, with the currents at each."""
    trip = threshold(sweep)
    below = next(k for k, level in enumerate(sweep.levels) if level <= trip)
    check_state(sweep, below)
    levels = sweep.levels[:below] + [trip]
    fraction = (trip - sweep.levels[below - 1]) / (sweep.levels[below] - sweep.levels[below - 1])
    currents = {name: values[:below] + [values[below - 1] + fraction * (values[below] - values[below - 1])]
                for name, values in sweep.currents.items()}
    return levels, currents


def weights(sweep: Sweep, capacitance: list[tuple[float, float]], light: float) -> tuple[list[float], list[float]]:
    levels, currents = profile(sweep)
    out = []
    for level, total in zip(levels, currents["total"]):
        if light + total <= 0:
            raise StudyError(f"the current that discharges N is {light + total:g} A at {level:g} V")
        out.append(capacitance_at(capacitance, level) / (light + total))
    return levels, out


def spike_time(sweep: Sweep, capacitance: list[tuple[float, float]], light: float = PHOTOCURRENT) -> float:
    levels, rates = weights(sweep, capacitance, light)
    return sum((a - b) * (ra + rb) / 2 for a, b, ra, rb in zip(levels, levels[1:], rates, rates[1:]))


def average_current(sweep: Sweep, name: str, capacitance: list[tuple[float, float]],
                    light: float = PHOTOCURRENT) -> float:
    """The current of one path averaged over the time N takes from the reset level to the threshold."""
    levels, rates = weights(sweep, capacitance, light)
    values = profile(sweep)[1][name]
    charge = sum((a - b) * (ra * ia + rb * ib) / 2
                 for a, b, ra, rb, ia, ib in zip(levels, levels[1:], rates, rates[1:], values, values[1:]))
    return charge / spike_time(sweep, capacitance, light)


# PREDICTED SPREAD

@dataclass
class Device:
    name: str
    width: float
    length: float
    kind: str

    @property
    def sigma(self) -> float:
        return sigma_vth(self.kind, self.width, self.length)


@dataclass
class Contribution:
    device: str
    sigma_v: float
    time_up: float
    time_down: float
    trip_up: float
    trip_down: float

    @property
    def slope(self) -> float:
        """Change of the spike time per volt of threshold rise."""
        return (self.time_up - self.time_down) / (2 * SHIFT)

    @property
    def trip_slope(self) -> float:
        return (self.trip_up - self.trip_down) / (2 * SHIFT)


def linear_spread(nominal: float, contributions: list[Contribution]) -> float:
    if nominal <= 0:
        raise StudyError(f"nominal spike time {nominal:g} s is not positive")
    return math.sqrt(sum((c.slope * c.sigma_v) ** 2 for c in contributions)) / nominal


# The linear prediction treats each leakage as straight in its threshold. A leakage below threshold
# is exponential in it instead, and with a sigma of 55 mV at 85 C a draw two sigma low leaks about
# ten times the nominal. So the model is also drawn. A device with a leakage at N (M2, M3) scales
# it as exp(-k dVth), with k from its shifted sweeps at every level. A device without one (M4, and M6
# and M7, whose gates carry no current) moves the time by its linear slope, which for M6 and M7 holds
# the shift of the event threshold and of the turn-on of M3 with it. The draws are fixed by the seed.
DRAWS = 4000
SEED = 24
FLOOR = 1e-15


def sampled_spread(nominal: Sweep, shifted: dict[str, tuple[Sweep, Sweep]], sigmas: dict[str, float],
                   slopes: dict[str, float], capacitance: list[tuple[float, float]], light: float = PHOTOCURRENT,
                   draws: int = DRAWS, seed: int = SEED) -> float:
    levels, currents = profile(nominal)
    levels = numpy.array(levels)
    offsets = numpy.random.default_rng(seed).standard_normal((draws, len(shifted)))
    total = numpy.tile(numpy.array(currents["total"]), (draws, 1))
    moves = numpy.zeros(draws)
    for column, (device, (up, down)) in enumerate(shifted.items()):
        delta = offsets[:, column:column + 1] * sigmas[device]
        leaks = [n for n in currents if n.startswith(f"{device}_") and max(map(abs, currents[n])) > FLOOR]
        if not leaks:
            moves += slopes[device] * delta[:, 0]
            continue
        high_currents, low_currents = profile_at(up, list(levels)), profile_at(down, list(levels))
        for name in leaks:
            middle = numpy.array(currents[name])
            high, low = numpy.array(high_currents[name]), numpy.array(low_currents[name])
            exponential = (high * low > 0) & (high * middle > 0) & (numpy.abs(middle) > FLOOR)
            ratio = numpy.where(exponential, low, 1.0) / numpy.where(exponential, high, 1.0)
            rate = numpy.log(ratio) / (2 * SHIFT)
            slope = (high - low) / (2 * SHIFT)
            changed = numpy.where(exponential, middle * numpy.exp(-rate * delta), middle + slope * delta)
            total += changed - middle
    current = light + total
    if (current <= 0).any():
        raise StudyError("a draw discharges N with a current of zero or less")
    capacitances = numpy.array([capacitance_at(capacitance, level) for level in levels])
    rates = capacitances / current
    times = ((levels[:-1] - levels[1:]) * (rates[:, :-1] + rates[:, 1:]) / 2).sum(axis=1) + moves
    return float(times.std(ddof=1) / times.mean())


def profile_at(sweep: Sweep, levels: list[float]) -> dict[str, list[float]]:
    """The currents of a sweep at given levels within it, interpolated."""
    out: dict[str, list[float]] = {name: [] for name in sweep.currents}
    k = 1
    for level in levels:
        while k < len(sweep.levels) - 1 and sweep.levels[k] > level:
            k += 1
        a, b = sweep.levels[k - 1], sweep.levels[k]
        if not b <= level <= a:
            raise StudyError(f"{level:g} V lies outside the sweep")
        fraction = (level - a) / (b - a)
        for name, values in sweep.currents.items():
            out[name].append(values[k - 1] + fraction * (values[k] - values[k - 1]))
    return out


def sized_devices(deck_path: Path) -> dict[str, Device]:
    """The sizes of the shifted devices, as the deck's netlist draws them."""
    found = {}
    for element in read_subcircuit(deck_path, CELL).elements:
        name = element.name[1:].lower()
        if name in SHIFTED:
            kind = element.model.removeprefix("sky130_fd_pr__")
            found[name] = Device(name, element.number("w"), element.number("l"), kind)
    missing = [d for d in SHIFTED if d not in found]
    if missing:
        raise StudyError(f"{deck_path}: no {', '.join(missing)}")
    return found


# JUDGEMENTS

def sum_error(total: float, senses: float) -> str | None:
    """The senses must add up to the current of the forcing source within 1 % or 1 fA."""
    if abs(senses - total) <= max(0.01 * abs(total), 1e-15):
        return None
    return f"the sensed terminals carry {senses * 1e12:.4g} pA on average, the source at N {total * 1e12:.4g} pA"


def model_error(model: float, bench: float) -> str | None:
    if bench <= 0:
        return f"the bench's spike time {bench * 1e6:.6g} us is not positive"
    error = model / bench - 1
    if abs(error) <= MODEL_TOLERANCE:
        return None
    return f"the model's spike time is {error:+.1%} off the bench's, beyond {MODEL_TOLERANCE:.0%}"


def spread_error(measured: float, predicted: float) -> str | None:
    if predicted <= 0:
        return f"predicted spread {predicted:.4g} is not positive"
    ratio = measured / predicted
    if agrees(ratio):
        return None
    return (f"measured spread {measured:.4g} is {ratio:.3g} times the prediction {predicted:.4g}, "
            f"outside a factor of {TOLERANCE:g}")


# REPORT

def measured_spread(spec: Path, corner: str, config: Path) -> Spread:
    """The spike spread of a signoff run at a corner, over as many samples as the configuration's row asks."""
    name = CORNERS[corner][2]
    count = spread_samples(config, "spike.t_spike_us", name)
    return spread(samples(spec, "spike", "t_spike_us", name, expected=count))


def report(folder: Path, spec: Path | None, corner: str, config: Path = CONFIG) -> tuple[list[str], list[str]]:
    log = folder / "deck.log"
    try:
        text = log.read_text()
    except OSError:
        raise StudyError(f"{log}: not found") from None
    capacitance = read_capacitance(text)
    nominal = read_sweep(folder, "nominal")
    time = spike_time(nominal, capacitance)
    devices = sized_devices(folder / "deck.sp")
    lines = [f"corner = {CORNERS[corner][0]} {CORNERS[corner][1]} C", f"v_trip_v = {threshold(nominal):.6g}",
             f"c_n_ff_at_supply = {capacitance_at(capacitance, SUPPLY) * 1e15:.6g}",
             f"model_t_spike_us = {time * 1e6:.6g}"]
    paths = [name for name in nominal.currents if name != "total"]
    senses = 0.0
    for name in paths:
        average = average_current(nominal, name, capacitance)
        senses += average
        lines += [f"{name}.at_supply_pa = {nominal.currents[name][0] * 1e12:.6g}",
                  f"{name}.average_pa = {average * 1e12:.6g}"]
    total = average_current(nominal, "total", capacitance)
    lines += [f"dark_average_pa = {total * 1e12:.6g}", f"senses_average_pa = {senses * 1e12:.6g}"]
    errors = [e for e in [sum_error(total, senses)] if e]
    contributions = []
    shifted = {}
    for device in SHIFTED:
        up, down = read_sweep(folder, f"{device}_up"), read_sweep(folder, f"{device}_down")
        shifted[device] = (up, down)
        c = Contribution(device, devices[device].sigma, spike_time(up, capacitance), spike_time(down, capacitance),
                         threshold(up), threshold(down))
        contributions.append(c)
        for name in (p for p in paths if p.startswith(f"{device}_")):
            slope = (average_current(up, name, capacitance) - average_current(down, name, capacitance)) / (2 * SHIFT)
            lines.append(f"{name}.slope_pa_per_mv = {slope * 1e12 / 1e3:.6g}")
        lines += [f"{device}.sigma_vth_mv = {c.sigma_v * 1e3:.6g}",
                  f"{device}.trip_slope = {c.trip_slope:.6g}",
                  f"{device}.time_slope_us_per_mv = {c.slope * 1e6 / 1e3:.6g}",
                  f"{device}.spread = {abs(c.slope) * c.sigma_v / time:.6g}"]
    lines.append(f"linear_spread = {linear_spread(time, contributions):.6g}")
    estimate = sampled_spread(nominal, shifted, {d: devices[d].sigma for d in SHIFTED},
                              {c.device: c.slope for c in contributions}, capacitance)
    lines.append(f"predicted_spread = {estimate:.6g}")
    if spec is not None:
        bench = checked_readings(spec / "spike" / CORNERS[corner][2], "spike", ["t_spike_us"])["t_spike_us"] * 1e-6
        lines += [f"bench_t_spike_us = {bench * 1e6:.6g}", f"model_error = {time / bench - 1:.6g}"]
        measured = measured_spread(spec, corner, config)
        lines += [f"measured_samples = {measured.count}", f"measured_spread = {measured.spread:.6g}",
                  f"measured_spread_low = {measured.low:.6g}", f"measured_spread_high = {measured.high:.6g}",
                  f"measured_over_predicted = {measured.spread / estimate:.6g}"]
        errors += [e for e in (model_error(time, bench), spread_error(measured.spread, estimate)) if e]
    return lines, errors


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="dark_current.py")
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("deck", help="write the deck of one corner")
    write.add_argument("corner", choices=sorted(CORNERS))
    write.add_argument("folder", type=Path, help="run folder for the deck and its sweeps")
    write.add_argument("--extracted", type=Path, default=ROOT / "build/extracted/tfs_pixel.spice")
    write.add_argument("--schematic", type=Path, default=ROOT / "build/spice/tfs_pixel.spice")
    read = commands.add_parser("report", help="read a corner's run and print the figures")
    read.add_argument("corner", choices=sorted(CORNERS))
    read.add_argument("folder", type=Path)
    read.add_argument("--spec", type=Path, help="spec folder of a signoff run with the corner's spike samples")
    read.add_argument("--config", type=Path, default=CONFIG,
                      help="sign-off configuration whose spike spread row gives the sample count")
    args = parser.parse_args(argv)
    try:
        if args.command == "deck":
            folder = args.folder.resolve()
            text, senses = deck(args.corner, args.extracted, args.schematic, folder)
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "deck.sp").write_text(text)
            print(f"{len(senses)} terminals on N sensed: {', '.join(senses)}")
            return 0
        lines, errors = report(args.folder, args.spec, args.corner, args.config)
    except (MappingError, StudyError, ReadingError, KitError, MarginError) as error:
        print(f"dark_current.py: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    for error in errors:
        print(f"dark_current.py: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
