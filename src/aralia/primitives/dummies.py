from dataclasses import dataclass

from ..devices import Drawn, Finger, MosStrip
from ..kit import Kit, RuleError
from ..spice import render
from .matched_pair import draw_row


@dataclass
class Dummies:
    """A row of fingers with a tied-off device at each end, on the row's diffusion.

    Each dummy has its gate and both of its nodes on the rail, so the row must start and end on the rail.
    A dummy length of None takes the length of the finger beside it.
    """

    row: MosStrip
    rail: str = "VSS"
    length: float | None = None
    pad: str = "top"
    names: tuple[str, str] = ("MDUMMY1", "MDUMMY2")

    def __post_init__(self):
        ends = {"starts": self.row.nodes[0], "ends": self.row.nodes[-1]}
        for where, node in ends.items():
            if node != self.rail:
                raise RuleError(f"the row {where} on {node}, not on the rail {self.rail}, "
                                f"and a dummy there would be a real off device")
        if self.row.joined:
            raise RuleError("a row with joined gates has one gate net and cannot take dummies")
        if self.pad not in ("top", "bottom"):
            raise RuleError(f"dummy gate pads go 'top' or 'bottom', got {self.pad!r}")
        taken = {f.name for f in self.row.fingers}
        if len(set(self.names)) != 2 or taken & set(self.names):
            raise RuleError(f"dummy names {', '.join(self.names)} must be two names that the row does not use")

    @property
    def strip(self) -> MosStrip:
        row = self.row
        left = Finger(self.names[0], self.rail, self.length or row.fingers[0].length, self.pad)
        right = Finger(self.names[1], self.rail, self.length or row.fingers[-1].length, self.pad)
        return MosStrip(row.device, row.width, [left, *row.fingers, right], [self.rail, *row.nodes, self.rail],
                        row.body, [True, *row.contacted, True], row.spread)

    def devices(self, kit: Kit) -> list[dict]:
        return self.strip.devices(kit)

    def spice(self, kit: Kit) -> str:
        return render("devices.spice.j2", devices=self.devices(kit))

    def draw(self, kit: Kit) -> Drawn:
        return draw_row(self.strip, kit, f"dummies_{self.row.fingers[0].name}")
