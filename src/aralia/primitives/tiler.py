from collections.abc import Callable, Mapping
from dataclasses import dataclass

from ..kit import RuleError
from ..layout import um
from ..spice import render

NetMap = Callable[[int, int], Mapping[str, str]] | Mapping[tuple[int, int], Mapping[str, str]]

# Magic orientation by (flipped left to right, flipped upside down)
ORIENTATIONS = {(False, False): "0", (True, False): "h", (False, True): "v", (True, True): "180"}


@dataclass(frozen=True)
class Placement:
    name: str
    row: int
    column: int
    orientation: str
    x: int
    y: int
    nets: dict[str, str]


@dataclass
class Tiler:
    """An array of one cell by abutment, row 0 at the bottom and column 0 at the left.

    The cell's origin is the lower-left corner of its abutment box, and the pitch may be smaller than its
    bounding box where shapes straddle the edge. A mirrored instance is placed by its origin so that it
    still fills its own slot, and rails on a shared edge coincide. `nets` gives each instance's port-to-net
    map, as a function of (row, column) or a mapping keyed by (row, column).
    """

    cell: str
    cell_ports: tuple[str, ...]
    pitch: tuple[int, int]
    nets: NetMap
    rows: int = 1
    columns: int = 1
    mirror_rows: bool = False
    mirror_columns: bool = False
    prefix: str = "bit"

    def __post_init__(self):
        if self.rows < 1 or self.columns < 1:
            raise RuleError(f"an array needs at least one row and one column, got {self.rows} x {self.columns}")
        if len(self.pitch) != 2 or not all(isinstance(p, int) and p > 0 for p in self.pitch):
            raise RuleError(f"pitch must be two positive whole numbers of nm, got {self.pitch}")
        if len(set(self.cell_ports)) != len(self.cell_ports):
            raise RuleError(f"cell {self.cell} lists a port twice: {' '.join(self.cell_ports)}")
        self.placements()

    def name(self, row: int, column: int) -> str:
        return f"{self.prefix}_r{row}_c{column}"

    def net_map(self, row: int, column: int) -> dict[str, str]:
        name = self.name(row, column)
        if callable(self.nets):
            given = self.nets(row, column)
        elif (row, column) in self.nets:
            given = self.nets[row, column]
        else:
            raise RuleError(f"no net map for {name}")
        missing = [p for p in self.cell_ports if p not in given]
        if missing:
            raise RuleError(f"net map for {name} misses port {', '.join(missing)}")
        unknown = sorted(set(given) - set(self.cell_ports))
        if unknown:
            raise RuleError(f"net map for {name} names {', '.join(unknown)}, which {self.cell} does not have")
        return {p: given[p] for p in self.cell_ports}

    def placements(self) -> list[Placement]:
        width, height = self.pitch
        out = []
        for row in range(self.rows):
            for column in range(self.columns):
                flip_x = self.mirror_columns and column % 2 == 1
                flip_y = self.mirror_rows and row % 2 == 1
                out.append(Placement(self.name(row, column), row, column, ORIENTATIONS[flip_x, flip_y],
                                     (column + flip_x) * width, (row + flip_y) * height, self.net_map(row, column)))
        return out

    def tcl(self) -> str:
        lines = ["# INSTANCES"]
        for p in self.placements():
            point = f"{um(p.x)} {um(p.y)}"
            place = f"getcell {self.cell} {p.orientation} child 0 0"
            lines.append(f"box values {point} {point}; {place}; identify {p.name}")
        return "\n".join(lines) + "\n"

    def spice(self, name: str, ports: list[str] | tuple[str, ...]) -> str:
        placements = self.placements()
        if len(set(ports)) != len(ports):
            raise RuleError(f"{name} lists a port twice: {' '.join(ports)}")
        used = {net for p in placements for net in p.nets.values()}
        loose = [port for port in ports if port not in used]
        if loose:
            raise RuleError(f"{name} port {', '.join(loose)} meets no instance")
        return render("tiler.spice.j2", name=name, ports=list(ports), placements=placements, cell=self.cell,
                      cell_ports=self.cell_ports)
