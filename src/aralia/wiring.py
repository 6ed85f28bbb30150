import os
import sys
from pathlib import Path

from .spice import NetlistError, positive


def wire_resistors(text: str) -> dict[str, float]:
    """Each resistor of an extracted netlist with its value in ohm."""
    found: dict[str, float] = {}
    for number, line in enumerate(text.splitlines(), 1):
        if line[:1] not in ("R", "r"):
            continue
        fields = line.split()
        if len(fields) < 4:
            raise NetlistError(f"line {number}: a resistor without a value: '{line}'")
        found[fields[0]] = positive(fields[3], number, "resistance", "ohm")
    if not found:
        raise NetlistError("no resistors, so this is not an R/C extraction")
    return found


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: python -m aralia.wiring [NETLIST]", file=sys.stderr)
        return 2
    path = argv[0] if argv else os.environ.get("SIGNOFF_NETLIST")
    if not path:
        print("aralia.wiring: no netlist given and SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 2
    try:
        resistors = wire_resistors(Path(path).read_text())
    except (OSError, NetlistError) as error:
        print(f"aralia.wiring: {path}: {error}", file=sys.stderr)
        return 2
    smallest = min(resistors, key=resistors.get)
    print(f"aralia.wiring: the smallest of {len(resistors)} resistors is {smallest}", file=sys.stderr)
    print(f"smallest_resistor_ohm = {resistors[smallest]:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
