import sys
from pathlib import Path

from aralia.state import ReadingError, readings

CROSSINGS = {
    "fs_cold": "fs 1.8 V -40 C", "fs_hot": "fs 1.8 V 85 C", "sf_cold": "sf 1.8 V -40 C", "sf_hot": "sf 1.8 V 85 C",
    "ff_low_hot": "ff 1.62 V 85 C", "ss_low_cold": "ss 1.62 V -40 C", "ss_high_cold": "ss 1.98 V -40 C",
    "hl": "tt 1.8 V 27 C, resistors high, capacitors low", "lh": "tt 1.8 V 27 C, resistors low, capacitors high",
}
COLUMNS = [
    ("power_off", "state_ok", "state_ok", "{:g}"),
    ("power_off", "reset_ok", "reset_ok", "{:g}"),
    ("handshake", "t_off_ns", "t_off_ns", "{:.3f}"),
    ("handshake", "state_ok", "handshake state_ok", "{:g}"),
    ("spike", "t_spike_us", "t_spike_us", "{:.2f}"),
    ("spike", "event_delay_ns", "event_delay_ns", "{:.1f}"),
    ("standby", "i_gen2_pa", "i_gen2_pa", "{:.4g}"),
    ("standby", "i_gen1_pa", "i_gen1_pa", "{:.4g}"),
    ("standby", "ratio", "ratio", "{:.2f}"),
    ("standby", "tolerance_shift", "standby tolerance_shift", "{:.4f}"),
    ("sweep", "monotonic", "sweep monotonic", "{:g}"),
]
PASSIVES = [("power_off", "state_ok", "{:g}"), ("power_off", "reset_ok", "{:g}"),
            ("spike", "t_spike_us", "{:.2f}"), ("spike", "event_delay_ns", "{:.1f}")]
CORNERS = {"ss_cold": "ss 1.8 V -40 C", "ff_hot": "ff 1.8 V 85 C"}
FACTORS = ("0.8", "1", "1.2")


def figures(folder: Path, names: list[str]) -> dict[str, float]:
    try:
        text = (folder / "post.log").read_text()
    except OSError as error:
        raise ReadingError(f"{folder}: {error.strerror}") from None
    try:
        return readings(text, names)
    except ReadingError as error:
        raise ReadingError(f"{folder}: {error}") from None


def crossings_table(spec: Path) -> list[str]:
    lines = ["| Crossing | " + " | ".join(title for _, _, title, _ in COLUMNS) + " |",
             "|---" * (len(COLUMNS) + 1) + "|"]
    for corner, words in CROSSINGS.items():
        cells = []
        for bench, name, _, form in COLUMNS:
            cells.append(form.format(figures(spec / bench / corner, [name])[name]))
        lines.append(f"| {words} | " + " | ".join(cells) + " |")
    return lines


def passives_table(passives: Path) -> list[str]:
    lines = ["| Corner | Wiring capacitance | " + " | ".join(f"{bench} {name}" for bench, name, _ in PASSIVES) + " |",
             "|---" * (len(PASSIVES) + 2) + "|"]
    for corner, words in CORNERS.items():
        for factor in FACTORS:
            cells = [form.format(figures(passives / bench / f"{corner}_{factor}", [name])[name])
                     for bench, name, form in PASSIVES]
            lines.append(f"| {words} | x{factor} | " + " | ".join(cells) + " |")
    return lines


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: table.py SPEC_FOLDER PASSIVES_FOLDER", file=sys.stderr)
        return 2
    try:
        lines = crossings_table(Path(argv[0])) + [""] + passives_table(Path(argv[1]))
    except ReadingError as error:
        print(f"table.py: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
