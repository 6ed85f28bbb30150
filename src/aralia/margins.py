import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT_TWO = math.sqrt(2)
LEAST_ROWS = 10
CORNERS = 1001
REFINEMENTS = 3
BISECTIONS = 32
SLACK = 1e-9


class MarginError(ValueError):
    def __init__(self, message: str, figures: dict[str, float] | None = None):
        super().__init__(message)
        self.figures = figures or {}


# SWEEP FILES
def is_number(text: str) -> bool:
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path, width: int | None = None, error: type[Exception] = MarginError):
    """The vector names (None without that line), the rows and their line numbers of an ngspice wrdata file.

    Every row must hold `width` numbers, or as many as there are names, or as the first row where neither is given.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as problem:
        raise error(f"{path}: cannot be read ({problem.strerror})") from None
    names, rows, numbers = None, [], []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if not rows and names is None and not any(is_number(field) for field in fields):
            names = fields
            continue
        expected = width or (len(names) if names else len(rows[0]) if rows else len(fields))
        if len(fields) != expected:
            raise error(f"{path}: line {number}: {len(fields)} columns where {expected} are expected")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise error(f"{path}: line {number}: '{line.strip()}' is not {expected} numbers") from None
        if not all(math.isfinite(value) for value in row):
            raise error(f"{path}: line {number}: '{line.strip()}' is not finite")
        rows.append(row)
        numbers.append(number)
    return names, rows, numbers


def read_sweep(path) -> tuple[np.ndarray, np.ndarray]:
    """The swept and measured columns of an ngspice wrdata file, with or without its line of vector names."""
    path = Path(path)
    names, rows, numbers = read_wrdata(path, 2)
    if not rows and names is None:
        raise MarginError(f"{path}: the file is empty")
    if len(rows) < LEAST_ROWS:
        last = numbers[-1] if numbers else 1
        raise MarginError(f"{path}: line {last}: the sweep ends after {len(rows)} rows, we need at least {LEAST_ROWS}")
    x, y = np.array(rows).T
    order = np.argsort(x, kind="stable")
    for first, second in zip(order[:-1], order[1:]):
        if x[first] == x[second]:
            raise MarginError(f"{path}: line {numbers[second]}: the swept value {x[first]:g} comes twice")
    return x, y


def ascending(x: np.ndarray, y: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    order = np.argsort(x)
    return x[order], y[order]


def crossings(x: np.ndarray, y: np.ndarray) -> list[tuple[float, int]]:
    """Where y changes sign along ascending x, with +1 for a rise and -1 for a fall."""
    nonzero = np.flatnonzero(y)
    if not len(nonzero):
        return []
    found = []
    if nonzero[0] > 0:
        found.append((float(x[:nonzero[0]].mean()), int(np.sign(y[nonzero[0]]))))
    for before, after in zip(nonzero[:-1], nonzero[1:]):
        if np.sign(y[before]) == np.sign(y[after]):
            continue
        if after == before + 1:
            at = x[before] - y[before] * (x[after] - x[before]) / (y[after] - y[before])
        else:
            at = x[before + 1:after].mean()
        found.append((float(at), int(np.sign(y[after]))))
    if nonzero[-1] < len(y) - 1:
        found.append((float(x[nonzero[-1] + 1:].mean()), -int(np.sign(y[nonzero[-1]]))))
    return found


# LARGEST SQUARE
# A lobe is the region below the curve "top" (y of x) and right of the curve "side" (x of y), up and left of the
# metastable point. The other lobe is the same problem with the axes swapped.
def range_table(values: np.ndarray) -> np.ndarray:
    table = [values]
    while 2 ** len(table) <= len(values):
        last, step = table[-1], 2 ** (len(table) - 1)
        table.append(np.r_[np.minimum(last[:-step], last[step:]), np.full(step, np.inf)])
    return np.array(table)


def lowest(xs, ys, table, start, end):
    """The least value of the interpolated curve over each interval from start to end."""
    first, stop = np.searchsorted(xs, start, "right"), np.searchsorted(xs, end, "left")
    count = stop - first
    inside = count > 0
    level = np.floor(np.log2(np.maximum(count, 1))).astype(int)
    vertices = np.where(inside, np.minimum(table[level, np.minimum(first, len(xs) - 1)],
                                           table[level, np.clip(stop - 2 ** level, 0, len(xs) - 1)]), np.inf)
    return np.minimum(vertices, np.minimum(np.interp(start, xs, ys), np.interp(end, xs, ys)))


def largest_square(top_x, top_y, side_y, side_x, x_limit, y_limit) -> float:
    top_table, side_table = range_table(top_y), range_table(-side_x)

    def sides(corner_y):
        corner_x = np.interp(corner_y, side_y, side_x)
        fits_low, fails_high = np.zeros_like(corner_y), np.maximum(x_limit - corner_x, 0.0)
        for _ in range(BISECTIONS):
            side = (fits_low + fails_high) / 2
            under_top = lowest(top_x, top_y, top_table, corner_x, corner_x + side) >= corner_y + side - SLACK
            right_of_side = -lowest(side_y, -side_x, side_table, corner_y, corner_y + side) <= corner_x + SLACK
            fits = under_top & right_of_side
            fits_low, fails_high = np.where(fits, side, fits_low), np.where(fits, fails_high, side)
        return fits_low

    corners = np.union1d(side_y, np.linspace(y_limit, side_y[-1], CORNERS))
    corners = corners[corners >= y_limit]
    best = 0.0
    for _ in range(REFINEMENTS):
        found = sides(corners)
        peak = int(np.argmax(found))
        best = max(best, float(found[peak]))
        corners = np.linspace(corners[max(peak - 1, 0)], corners[min(peak + 1, len(corners) - 1)], CORNERS)
    return best


def loop_crossings(curve_q, curve_qb) -> list[tuple[float, int]]:
    """Values of Q where the two halves close the loop, with +1 where the loop rises through Q (metastable)."""
    q, qb_of_q = ascending(*curve_q)
    qb, q_of_qb = ascending(*curve_qb)
    grid = np.union1d(q, q_of_qb)
    grid = grid[(grid >= q[0]) & (grid <= q[-1])]
    return crossings(grid, np.interp(np.interp(grid, q, qb_of_q), qb, q_of_qb) - grid)


def square_lobes(curve_q, curve_qb) -> tuple[float, float]:
    """Sides in volts of the largest squares in the Q-low and Q-high lobes, 0 for a lobe that is missing."""
    q, qb_of_q = ascending(*curve_q)
    qb, q_of_qb = ascending(*curve_qb)
    best = (0.0, 0.0)
    for at, direction in loop_crossings(curve_q, curve_qb):
        if direction < 0:
            continue
        metastable_qb = float(np.interp(at, q, qb_of_q))
        lobes = (largest_square(q, qb_of_q, qb, q_of_qb, at, metastable_qb),
                 largest_square(qb, q_of_qb, q, qb_of_q, metastable_qb, at))
        if min(lobes) > min(best):
            best = lobes
    return best


# ROTATED AXES
def rotate(x: np.ndarray, y: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    u, v = (x - y) / ROOT_TWO, (x + y) / ROOT_TWO
    step = np.diff(u)
    if np.all(step < 0):
        return u[::-1], v[::-1]
    if not np.all(step > 0):
        raise MarginError("a transfer curve folds back across the 45 degree axis, so it has no single separation")
    return u, v


def rotated_lobes(curve_q, curve_qb) -> tuple[float, float]:
    """Seevinck's figure for the Q-low and Q-high lobes in volts, 0 for a lobe that is missing."""
    u_a, v_a = rotate(*ascending(*curve_q))
    qb, q_of_qb = ascending(*curve_qb)
    u_b, v_b = rotate(q_of_qb, qb)
    # We resample on the union of both sets of vertices, so the separation is exact between them.
    grid = np.union1d(u_a, u_b)
    grid = grid[(grid >= max(u_a[0], u_b[0])) & (grid <= min(u_a[-1], u_b[-1]))]
    gap = np.interp(grid, u_a, v_a) - np.interp(grid, u_b, v_b)
    gap = gap[gap != 0]
    if not len(gap):
        return 0.0, 0.0
    signs = np.sign(gap)
    starts = np.flatnonzero(np.r_[True, signs[1:] != signs[:-1]])
    peaks = np.maximum.reduceat(np.abs(gap), starts) / ROOT_TWO
    best = (0.0, 0.0)
    for run in range(len(starts) - 1):
        lobes = (float(peaks[run]), float(peaks[run + 1]))
        if signs[starts[run]] > 0 > signs[starts[run + 1]] and min(lobes) > min(best):
            best = lobes
    return best


# N-CURVE AND WRITE TRIP
def n_curve(q, current) -> tuple[float, float, float, float]:
    """SVNM and WTV in volts, SINM and WTI in amperes, from the stable, metastable and stable states in read.

    The current must cross zero exactly three times, rising, falling and rising, or the curve is refused.
    """
    q, current = ascending(q, current)
    found = crossings(q, current)
    count = {"ncurve_crossings": len(found)}
    times = "once" if len(found) == 1 else f"{len(found)} times"
    where = ", ".join(f"{'rising' if direction > 0 else 'falling'} at {at:.4g} V" for at, direction in found)
    directions = [direction for _, direction in found]
    if not found:
        raise MarginError("the current never crosses zero, so the sweep holds no state of the cell in read", count)
    if len(found) > 3 and len(found) % 2 and directions[0] > 0:
        raise MarginError(f"the current crosses zero {times} ({where}), so the cell has {(len(found) + 1) // 2} "
                          "stable states in read and no two-state margins", count)
    if directions != [1, -1, 1]:
        raise MarginError(f"the current crosses zero {times} ({where}), where a cell with two states in read "
                          "crosses three times, rising, falling and rising", count)
    a, b, c = (at for at, _ in found)
    sinm = float(np.max(current[(q >= a) & (q <= b)], initial=0.0))
    wti = float(np.max(-current[(q >= b) & (q <= c)], initial=0.0))
    return b - a, sinm, c - b, wti


def write_trip(bl, q, vdd: float) -> float:
    """The BL level in volts where Q first falls through VDD/2 as BL comes down, 0 when Q never falls."""
    order = np.argsort(bl)[::-1]
    bl, q = bl[order], q[order]
    if q[0] < vdd / 2:
        raise MarginError(f"Q is {q[0]:.4g} V with BL at {bl[0]:.4g} V, so the bench stored no one")
    below = np.flatnonzero(q < vdd / 2)
    if not len(below):
        return 0.0
    after, before = below[0], below[0] - 1
    return float(bl[before] + (vdd / 2 - q[before]) * (bl[after] - bl[before]) / (q[after] - q[before]))


# BENCHES
def sweep(path: Path, vdd: float) -> tuple[np.ndarray, np.ndarray]:
    x, y = read_sweep(path)
    if x.min() > 0.01 * vdd or x.max() < 0.99 * vdd:
        raise MarginError(f"{path}: the sweep runs from {x.min():.4g} V to {x.max():.4g} V, "
                          f"not over the {vdd:g} V supply")
    return x, y


def butterfly_figures(folder: Path, vdd: float) -> dict[str, float]:
    square, rotated = {}, {}
    for condition in ("hold", "read"):
        paths = [folder / f"{condition}_{node}.txt" for node in ("q", "qb")]
        curves = [sweep(path, vdd) for path in paths]
        try:
            square[condition], rotated[condition] = min(square_lobes(*curves)), min(rotated_lobes(*curves))
        except MarginError as error:
            raise MarginError(f"{paths[0]} and {paths[1].name}: {error}") from None
    figures = {f"{condition}_snm_mv": 1e3 * side for condition, side in square.items()}
    figures |= {f"{condition}_snm_rotated_mv": 1e3 * side for condition, side in rotated.items()}
    figures["snm_method_difference_mv"] = 1e3 * max(abs(square[name] - rotated[name]) for name in square)
    return figures


def ncurve_figures(folder: Path, vdd: float) -> dict[str, float]:
    path = folder / "write.txt"
    bl, q = sweep(path, vdd)
    try:
        trip = write_trip(bl, q, vdd)
    except MarginError as error:
        raise MarginError(f"{path}: {error}") from None
    path = folder / "ncurve.txt"
    q, current = sweep(path, vdd)
    try:
        svnm, sinm, wtv, wti = n_curve(q, current)
    except MarginError as error:
        raise MarginError(f"{path}: {error}", error.figures) from None
    return {"ncurve_crossings": 3, "write_trip_mv": 1e3 * trip, "svnm_mv": 1e3 * svnm, "sinm_ua": 1e6 * sinm,
            "wtv_mv": 1e3 * wtv, "wti_ua": 1e6 * wti}


BENCHES = {"butterfly": butterfly_figures, "ncurve": ncurve_figures}


def environment() -> tuple[Path, float]:
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MarginError("SIGNOFF_DIR is not set")
    text = os.environ.get("SIGNOFF_VDD", "")
    vdd = float(text) if is_number(text) else math.nan
    if not (math.isfinite(vdd) and vdd > 0):
        raise MarginError(f"SIGNOFF_VDD '{text}' is not a supply in volts" if text else "SIGNOFF_VDD is not set")
    return Path(folder), vdd


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python -m aralia.margins {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[0]](*environment())
    except MarginError as error:
        for name, value in error.figures.items():
            print(f"{name} = {value:.6g}")
        print(f"aralia.margins: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
