from dataclasses import dataclass, field

from ..kit import Kit, RuleError
from ..layout import Box, Layout, magic_drawing
from ..primitives import Tiler
from ..route import Router
from ..spice import render
from .sram_bitcell import PORTS as CELL_PORTS
from .sram_bitcell import SramBitcell

# Port stubs and straps reach this far beyond the abutment box, clear of the cells' tap and well halves
STRAP_REACH = 700
LABEL_REACH = 1400


@dataclass
class TsSram:
    """The timestamp array: sram_bitcell tiled by abutment, mirrored in both directions.

    A row is a word on its own word line, and a column is a bit on its own pair of bit lines. The cells
    already tie the substrate and the n-wells and share their edge contacts, so the array adds only port
    stubs, a met3 supply strap below the array and a met3 ground strap above it.
    """

    rows: int = 8
    columns: int = 8
    bitcell: SramBitcell = field(default_factory=SramBitcell)

    def __post_init__(self):
        if self.rows < 1 or self.columns < 1:
            raise RuleError(f"an array needs at least one word and one bit, got {self.rows} x {self.columns}")

    @property
    def name(self) -> str:
        return f"ts_sram{self.rows}x{self.columns}"

    @property
    def ports(self) -> tuple[str, ...]:
        words = tuple(f"WL{r}" for r in range(self.rows))
        bits = tuple(f"BL{c}" for c in range(self.columns))
        complements = tuple(f"BLB{c}" for c in range(self.columns))
        return words + bits + complements + ("VDD", "VSS")

    def nets(self, row: int, column: int) -> dict[str, str]:
        return {"BL": f"BL{column}", "BLB": f"BLB{column}", "WL": f"WL{row}", "VDD": "VDD", "VSS": "VSS"}

    def tiler(self, kit: Kit) -> Tiler:
        plan = self.bitcell.plan(kit)
        return Tiler(self.bitcell.name, CELL_PORTS, (plan.width, plan.height), self.nets, self.rows, self.columns,
                     mirror_rows=True, mirror_columns=True)

    # NETLIST

    def spice(self, kit: Kit) -> str:
        return self.bitcell.spice(kit) + "\n" + self.tiler(kit).spice(self.name, self.ports)

    # LAYOUT

    def line_x(self, kit: Kit, column: int) -> dict[str, int]:
        """x of each vertical met2 line of one column; odd columns are flipped left to right."""
        p = self.bitcell.plan(kit)
        left = column * p.width
        near, far = left + p.node_x, left + p.width - p.node_x
        bit, complement = (far, near) if column % 2 else (near, far)
        return {"BL": bit, "BLB": complement, "VDD": left + p.centre_x}

    def edges(self, kit: Kit) -> Layout:
        r = kit.rules
        p = self.bitcell.plan(kit)
        width, height = self.columns * p.width, self.rows * p.height
        router = Router(kit, Layout("edges"))
        out = Layout(self.name)
        line_half = r["via1"] // 2 + r["via1_enclosure_end"]
        strap_half = (router.met3_pitch - r["m3_space"]) // 2
        m1_half = r["mcon"] // 2 + r["m1_mcon_enclosure"]

        def via2(x: int, y: int, net: str) -> None:
            for layer, box in router.via2(x, y):
                out.paint(layer, box, net)

        # Bit line stubs and the supply strap below the array
        supply_y = -STRAP_REACH
        for column in range(self.columns):
            lines = self.line_x(kit, column)
            for net in ("BL", "BLB"):
                x = lines[net]
                out.paint("m2", Box(x - line_half, -LABEL_REACH, x + line_half, 0), f"{net}{column}")
            x = lines["VDD"]
            out.paint("m2", Box(x - line_half, supply_y, x + line_half, 0), "VDD")
            via2(x, supply_y, "VDD")
        first, last = self.line_x(kit, 0)["VDD"], self.line_x(kit, self.columns - 1)["VDD"]
        out.paint("m3", Box(first - strap_half, supply_y - strap_half, last + strap_half, supply_y + strap_half), "VDD")

        # Ground strap above the array on the ground lines of the column edges
        ground_y = height + STRAP_REACH
        for edge in range(self.columns + 1):
            x = edge * p.width
            out.paint("m2", Box(x - line_half, height, x + line_half, ground_y), "VSS")
            via2(x, ground_y, "VSS")
        out.paint("m3", Box(-strap_half, ground_y - strap_half, width + strap_half, ground_y + strap_half), "VSS")

        # Word line stubs to the left
        for row in range(self.rows):
            y = row * p.height + p.middle
            out.paint("m1", Box(-LABEL_REACH, y - m1_half, 0, y + m1_half), f"WL{row}")

        # Ports in the schematic's order
        label = 300
        for index, port in enumerate(self.ports, 1):
            if port.startswith("WL"):
                y = int(port[2:]) * p.height + p.middle
                out.label(port, "m1", Box(-LABEL_REACH, y - m1_half, -LABEL_REACH + label, y + m1_half), index)
            elif port.startswith("BL"):
                net, column = ("BLB", port[3:]) if port.startswith("BLB") else ("BL", port[2:])
                x = self.line_x(kit, int(column))[net]
                out.label(port, "m2", Box(x - line_half, -LABEL_REACH, x + line_half, -LABEL_REACH + label), index)
            elif port == "VDD":
                out.label(port, "m3", Box(first - label // 2, supply_y - strap_half, first + label // 2, supply_y + strap_half), index)
            else:
                out.label(port, "m3", Box(-label // 2, ground_y - strap_half, label // 2, ground_y + strap_half), index)
        return out

    def tcl(self, kit: Kit) -> str:
        parts = [self.bitcell.tcl(kit), f"load {self.name}", self.tiler(kit).tcl(), magic_drawing(self.edges(kit))]
        return "\n".join(parts)
