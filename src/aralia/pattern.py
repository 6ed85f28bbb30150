import sys
from dataclasses import dataclass
from pathlib import Path

from .blocks.sram_periphery import periphery_spice
from .kit import KitError, load_kit
from .margins import MarginError, environment, read_wrdata

ROWS = 8
COLUMNS = 8
PATTERNS = ("checkerboard", "inverse_checkerboard", "zeros", "ones", "address")
# A read has resolved once the latch outputs stand this fraction of the supply apart
RESOLVED = 0.5
READBACK = "pattern.txt"


class PatternError(ValueError):
    pass


# PATTERNS
def word(pattern: str, row: int, columns: int = COLUMNS) -> tuple[int, ...]:
    """The bits that a pattern writes into one word, column 0 first."""
    if pattern == "checkerboard":
        return tuple((row + c) % 2 for c in range(columns))
    if pattern == "inverse_checkerboard":
        return tuple(1 - (row + c) % 2 for c in range(columns))
    if pattern == "zeros":
        return (0,) * columns
    if pattern == "ones":
        return (1,) * columns
    if pattern == "address":
        return tuple((row >> c) & 1 for c in range(columns))
    raise PatternError(f"unknown pattern {pattern!r}; the bench writes {', '.join(PATTERNS)}")


@dataclass(frozen=True)
class Timing:
    """Times in ns within one cycle, which starts with precharge and ends with the latch still set."""

    period: float = 4.0
    edge: float = 0.05
    start: float = 2.0
    data_at: float = 0.1
    precharge_at: float = 0.1
    precharge: float = 1.0
    word_at: float = 1.3
    word: float = 1.5
    write_at: float = 1.2
    write: float = 1.7
    sense_at: float = 1.9
    sense: float = 1.9
    sample_at: float = 3.6
    step: float = 0.05

    def __post_init__(self):
        # The read-back takes its samples from the output grid, so every time has to lie on it
        samples = {"period": self.period, "start": self.start, "edge": self.edge, "write_at": self.write_at,
                   "word_at": self.word_at, "sense_at": self.sense_at, "sample_at": self.sample_at,
                   "the word line's end": self.word_at + self.word}
        for name, value in samples.items():
            steps = value / self.step
            if abs(steps - round(steps)) > 1e-6:
                raise PatternError(f"{name} = {value:g} ns is off the {self.step:g} ns output grid")
        if not self.precharge_at + self.precharge + self.edge <= min(self.word_at, self.write_at):
            raise PatternError("the precharge must end before the word line and the write enable rise")
        if not self.word_at < self.sense_at < self.sample_at < self.sense_at + self.sense:
            raise PatternError("the latch must fire after the word line rises and hold until it is sampled")
        if not self.sense_at + self.sense + self.edge <= self.period:
            raise PatternError("the sense enable must fall within its cycle")
        if not (self.write_at <= self.word_at and self.word_at + self.word <= self.write_at + self.write):
            raise PatternError("the write enable must cover the word-line pulse")
        if not self.write_at + self.write + self.edge <= self.period:
            raise PatternError("the write enable must fall within its cycle")


@dataclass(frozen=True)
class Operation:
    index: int
    pattern: str
    kind: str
    row: int
    bits: tuple[int, ...]


def schedule(rows: int = ROWS, columns: int = COLUMNS) -> list[Operation]:
    """Each pattern writes every word in address order and then reads every word back."""
    out = []
    for pattern in PATTERNS:
        for kind in ("write", "read"):
            for row in range(rows):
                out.append(Operation(len(out), pattern, kind, row, word(pattern, row, columns)))
    return out


# STIMULUS
def picoseconds(ns: float) -> int:
    return round(ns * 1000)


def pwl(name: str, node: str, levels: list[tuple[float, int]], edge: float, end: float) -> str:
    """A source that starts at the first level and moves to each later one at its time, in ns."""
    points = [(0.0, levels[0][1])]
    for at, level in levels[1:]:
        if level != points[-1][1]:
            points += [(at, points[-1][1]), (at + edge, level)]
    points.append((end, points[-1][1]))
    values = [f"{picoseconds(t)}p {'{vdd}' if level else '0'}" for t, level in points]
    lines = [f"{name} {node} 0 PWL("]
    for i in range(0, len(values), 6):
        lines.append("+ " + " ".join(values[i:i + 6]))
    lines[-1] += ")"
    return "\n".join(lines)


def pulses(operations: list[Operation], timing: Timing, at: float, width: float, when) -> list[tuple[float, int]]:
    levels = [(0.0, 0)]
    for op in operations:
        if when(op):
            begin = timing.start + op.index * timing.period + at
            levels += [(begin, 1), (begin + width, 0)]
    return levels


def stop_time(operations: list[Operation], timing: Timing) -> float:
    return timing.start + len(operations) * timing.period


def stimulus(rows: int, columns: int, timing: Timing) -> str:
    ops = schedule(rows, columns)
    end = stop_time(ops, timing)
    t = timing
    lines = ["* SOURCES",
             f"* Cycle {t.period:g} ns, edges {t.edge:g} ns. Precharge {t.precharge:g} ns from {t.precharge_at:g} ns, "
             f"word line {t.word:g} ns from {t.word_at:g} ns,",
             f"* write enable {t.write:g} ns from {t.write_at:g} ns, sense enable {t.sense:g} ns from {t.sense_at:g} ns, "
             f"latch sampled at {t.sample_at:g} ns."]
    first = t.start + t.precharge_at
    times = [picoseconds(x) for x in (first, t.edge, t.edge, t.precharge - t.edge, t.period)]
    lines.append("Vpcb pcb 0 PULSE({vdd} 0 " + " ".join(f"{x}p" for x in times) + ")")
    lines.append(pwl("Vwe", "we", pulses(ops, t, t.write_at, t.write, lambda op: op.kind == "write"), t.edge, end))
    lines.append(pwl("Vsae", "sae", pulses(ops, t, t.sense_at, t.sense, lambda op: op.kind == "read"), t.edge, end))
    for row in range(rows):
        levels = pulses(ops, t, t.word_at, t.word, lambda op: op.row == row)
        lines.append(pwl(f"Vword{row}", f"wlin{row}", levels, t.edge, end))
    for column in range(columns):
        levels = [(0.0, 0)]
        for op in ops:
            if op.kind == "write":
                levels.append((t.start + op.index * t.period + t.data_at, op.bits[column]))
        lines.append(pwl(f"Vdata{column}", f"d{column}", levels, t.edge, end))
    return "\n".join(lines) + "\n"


def bench(kit, rows: int = ROWS, columns: int = COLUMNS, timing: Timing | None = None) -> str:
    timing = timing or Timing()
    ops = schedule(rows, columns)
    lines = ["* Generated by python -m aralia.pattern bench from src/aralia/pattern.py and "
             "src/aralia/blocks/sram_periphery.py; do not edit.",
             f"* {len(ops)} operations", f".csparam pattern_stop = {stop_time(ops, timing) * 1e-9:.6g}",
             f".csparam pattern_step = {timing.step * 1e-9:.6g}", "", periphery_spice(kit), "* PERIPHERY"]
    for column in range(columns):
        lines += [f"Xprecharge{column} bl{column} blb{column} pcb vdd sram_precharge",
                  f"Xwrite{column} bl{column} blb{column} d{column} we vdd vss sram_write_driver",
                  f"Xsense{column} bl{column} blb{column} sae so{column} sob{column} vdd vss sram_sense"]
    for row in range(rows):
        lines.append(f"Xword{row} wlin{row} wl{row} vdd vss sram_word_driver")
    lines += ["", stimulus(rows, columns, timing)]
    return "\n".join(lines)


# READ-BACK
@dataclass(frozen=True)
class Read:
    operation: Operation
    column: int
    expected: int
    latch_v: float
    split_v: float

    def value(self, vdd: float) -> int | None:
        """The bit read, or None where the latch has not resolved."""
        if abs(self.latch_v) < RESOLVED * vdd:
            return None
        return 1 if self.latch_v > 0 else 0

    def signed_split_v(self) -> float:
        """The bit-line split at the latch's firing, positive when it points at the written bit."""
        return self.split_v if self.expected else -self.split_v


def read_table(path: Path) -> tuple[list[str], list[list[float]]]:
    names, rows, numbers = read_wrdata(path, error=PatternError)
    if names is None and rows:
        raise PatternError(f"{path}: line {numbers[0]}: vector names expected, found numbers")
    if not rows:
        raise PatternError(f"{path}: no read-back data")
    return names, rows


def value_at(times: list[float], values: list[float], at: float, step: float, path: Path, name: str) -> float:
    """The value on the output grid at a time, which must lie on it."""
    index = round((at - times[0]) / step)
    if not 0 <= index < len(times) or abs(times[index] - at) > step / 100:
        raise PatternError(f"{path}: {name} has no point at {at * 1e9:.4g} ns; the run may have stopped early")
    return values[index]


def readback(path: Path, vdd: float, rows: int = ROWS, columns: int = COLUMNS, timing: Timing | None = None) -> list[Read]:
    timing = timing or Timing()
    names, table = read_table(path)
    controls = ["sense_enable", "write_enable"] + [f"word_select{r}" for r in range(rows)]
    controls += [f"write_data{c}" for c in range(columns)]
    wanted = [f"latch{c}" for c in range(columns)] + [f"split{c}" for c in range(columns)] + controls
    if names[0] != "time":
        raise PatternError(f"{path}: the first column is {names[0]!r}, not time")
    missing = [n for n in wanted if n not in names]
    if missing:
        raise PatternError(f"{path}: no column {', '.join(missing)}")
    times = [row[0] for row in table]
    column_of = {name: [row[names.index(name)] for row in table] for name in wanted}
    step = timing.step * 1e-9
    t = {name: picoseconds(getattr(timing, name)) for name in ("period", "edge", "step", "write_at", "word_at",
                                                               "sense_at", "sample_at")}
    word_end = picoseconds(timing.word_at + timing.word)
    cycle = range(0, t["period"], t["step"])

    def value(name: str, ps: int) -> float:
        return value_at(times, column_of[name], ps * 1e-12, step, path, name)

    def high(name: str, ps: int) -> bool:
        return value(name, ps) > vdd / 2

    def grid(first: int, last: int) -> range:
        return range(first, last + 1, t["step"])

    out = []
    for op in schedule(rows, columns):
        begin = picoseconds(timing.start + op.index * timing.period)
        where = f"{path}: in cycle {op.index}, a {op.kind} of word {op.row}"

        def hold(name: str, label: str, span: range, wanted: bool) -> None:
            for ps in span:
                if high(name, begin + ps) != wanted:
                    raise PatternError(f"{where}, the {label} reads {'low' if wanted else 'high'} at {ps / 1000:g} ns "
                                       f"into the cycle, where the schedule has it {'high' if wanted else 'low'}")

        # The deck's sources must follow this schedule at every point of the grid, or the samples below
        # would be taken at the wrong moments. Points on an edge of the word line are left out.
        for ps in cycle:
            if t["word_at"] < ps < t["word_at"] + t["edge"] or word_end < ps < word_end + t["edge"]:
                continue
            wanted = [op.row] if t["word_at"] + t["edge"] <= ps <= word_end else []
            selected = [r for r in range(rows) if high(f"word_select{r}", begin + ps)]
            if selected != wanted:
                raise PatternError(f"{where}, the deck selects words {selected} at {ps / 1000:g} ns into the cycle, "
                                   f"where the schedule selects {wanted}; the sources do not follow the read-back's "
                                   f"schedule")
        # A write enable high in a read rewrites the word with the data on the drivers and hides a read fault
        if op.kind == "read":
            hold("write_enable", "write enable", cycle, False)
            hold("sense_enable", "sense enable", grid(0, t["sense_at"]), False)
            hold("sense_enable", "sense enable", grid(t["sense_at"] + t["edge"], t["sample_at"]), True)
            for c in range(columns):
                latch, split = value(f"latch{c}", begin + t["sample_at"]), value(f"split{c}", begin + t["sense_at"])
                out.append(Read(op, c, op.bits[c], latch, split))
            continue
        hold("write_enable", "write enable", grid(0, t["write_at"]), False)
        hold("write_enable", "write enable", grid(t["word_at"], word_end), True)
        hold("sense_enable", "sense enable", grid(0, t["sample_at"]), False)
        for ps in grid(t["word_at"], word_end):
            data = tuple(int(high(f"write_data{c}", begin + ps)) for c in range(columns))
            if data != op.bits:
                raise PatternError(f"{where}, the write data read {data} at {ps / 1000:g} ns into the cycle, "
                                   f"where the schedule writes {op.bits}")
    return out


def wrong(reads: list[Read], vdd: float) -> list[Read]:
    return [r for r in reads if r.value(vdd) != r.expected]


def figures(reads: list[Read], vdd: float) -> dict[str, float]:
    if not reads:
        raise PatternError("no reads to judge")
    bad = wrong(reads, vdd)
    out = {"errors": len(bad), "unresolved": sum(r.value(vdd) is None for r in reads), "reads": len(reads)}
    for pattern in PATTERNS:
        out[f"errors_{pattern}"] = sum(r.operation.pattern == pattern for r in bad)
    out["bitline_split_mv"] = 1e3 * min(r.signed_split_v() for r in reads)
    out["latch_least_v"] = min(abs(r.latch_v) for r in reads)
    return out


def report(reads: list[Read], vdd: float) -> list[str]:
    lines = []
    for r in wrong(reads, vdd):
        read = r.value(vdd)
        shown = "unresolved" if read is None else str(read)
        lines.append(f"wrong bit: {r.operation.pattern} word {r.operation.row} bit {r.column} "
                     f"wrote {r.expected} read {shown} (latch {r.latch_v:.3f} V)")
    return lines


# COMMAND
def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) == 2 and argv[0] == "bench":
        try:
            text = bench(load_kit("sky130A"))
        except KitError as error:
            print(f"aralia.pattern: {error}", file=sys.stderr)
            return 2
        out = Path(argv[1])
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
        print(f"wrote {out}")
        return 0
    if argv != ["decode"]:
        print("usage: python -m aralia.pattern {bench OUT,decode}", file=sys.stderr)
        return 2
    try:
        folder, vdd = environment()
        reads = readback(folder / READBACK, vdd)
        found = figures(reads, vdd)
    except (PatternError, MarginError) as error:
        print(f"aralia.pattern: {error}", file=sys.stderr)
        return 2
    for line in report(reads, vdd):
        print(line)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
