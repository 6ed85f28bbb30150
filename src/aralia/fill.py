import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from .gds import Gds, GdsError
from .kit import DIODE_DEVICES
from .spice import NetlistError, positive

COVERS = ("poly", "li", "m1", "m2", "m3", "m4", "m5")
AREA_TOLERANCE = 0.02


@dataclass
class Fill:
    junction_um2: float
    open_um2: float
    cell_um2: float

    @property
    def fill_factor(self) -> float:
        return self.open_um2 / self.cell_um2


def measure(gds: Gds) -> Fill:
    """Photodiode junction left open by poly, li and metal, against the cell's bounding box."""
    junction = gds.junctions()
    if junction.is_empty():
        raise GdsError(f"{gds.path}: cell {gds.name} has no photodiode (diffusion under the diode marker)")
    box = gds.top.dbbox()
    if box.empty() or box.area() <= 0:
        raise GdsError(f"{gds.path}: cell {gds.name} is empty")
    open_area = junction - gds.region(*COVERS)
    return Fill(gds.um2(junction), gds.um2(open_area), box.area())


def diode_area(text: str, models: tuple[str, ...] = tuple(d["subckt"] for d in DIODE_DEVICES.values())) -> float:
    """Sum of the area parameters, in um2, of the photodiode devices of a netlist."""
    total = 0.0
    found = 0
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0][:1] in ("*", "."):
            continue
        if not any(field.lower() in models for field in fields):
            continue
        values = [f.split("=", 1)[1] for f in fields if f.lower().startswith("area=")]
        if len(values) != 1:
            raise NetlistError(f"line {number}: a photodiode without one area: '{line}'")
        total += positive(values[0], number, "photodiode area", "um2")
        found += 1
    if not found:
        raise NetlistError("no photodiode in the netlist")
    return total


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m aralia.fill",
                                     description="fill factor of a pixel from its GDS, held against its extracted diode")
    parser.add_argument("gds")
    parser.add_argument("netlist", nargs="?", default=os.environ.get("SIGNOFF_NETLIST"))
    args = parser.parse_args(argv)
    if not args.netlist:
        print("aralia.fill: no netlist given and SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 2
    try:
        fill = measure(Gds(args.gds))
        extracted = diode_area(Path(args.netlist).read_text())
    except (OSError, GdsError, NetlistError) as error:
        print(f"aralia.fill: {error}", file=sys.stderr)
        return 2
    print(f"aralia.fill: junction {fill.junction_um2:.4f} um2 in the GDS, {extracted:.4f} um2 in {args.netlist}",
          file=sys.stderr)
    if abs(fill.junction_um2 - extracted) > AREA_TOLERANCE * extracted:
        print(f"aralia.fill: the GDS junction and the extracted diode differ by more than "
              f"{AREA_TOLERANCE:.0%}", file=sys.stderr)
        return 1
    print(f"fill_factor = {fill.fill_factor:.6f}")
    print(f"pd_open_um2 = {fill.open_um2:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
