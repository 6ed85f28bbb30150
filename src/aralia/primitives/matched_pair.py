from dataclasses import dataclass

from ..devices import PIN_PITCH, Drawn, Finger, MosStrip
from ..kit import MOS_DEVICES, Kit, RuleError
from ..spice import render

ARRANGEMENTS = ("interdigitated", "common_centroid")
SIDES = {"A": "top", "B": "bottom"}


def draw_row(strip: MosStrip, kit: Kit, name: str) -> Drawn:
    """Draw a strip and, for a PMOS strip, the n-well round its diffusion."""
    r = kit.rules
    drawn = strip.draw(kit)
    drawn.layout.name = name
    spec = MOS_DEVICES[strip.device]
    if spec["diff"] == "pdiff":
        drawn.layout.paint("nwell", drawn.layout.bbox({"pdiff"}).grown(r["nwell_pdiff_enclosure"]))
    return drawn


@dataclass
class MatchedPair:
    """Two devices of one type, A and B, with their own drains and gates and one source, on one diffusion.

    Interdigitated draws pairs of fingers around a shared drain, alternating A and B (AABBAABB with the source
    at both ends, or ABBAAB ending on the drains when the finger count is odd). Common centroid draws ABBA
    repeated, ending on the lead device's drain. Every node is then shared by its two fingers and the
    diffusion is never broken. `lead` names the device that takes the first finger, and `width` is the W of
    each finger.
    """

    device: str = "nfet_01v8"
    width: float = 0.84
    length: float = 0.15
    fingers: int = 2
    arrangement: str = "common_centroid"
    lead: str = "A"
    drain_a: str = "DA"
    drain_b: str = "DB"
    gate_a: str = "GA"
    gate_b: str = "GB"
    source: str = "S"
    body: str = "VSS"
    prefix: str = "M"
    spread: int = PIN_PITCH

    def __post_init__(self):
        if self.device not in MOS_DEVICES:
            raise RuleError(f"unknown device {self.device!r}; a matched pair takes {', '.join(sorted(MOS_DEVICES))}")
        if self.arrangement not in ARRANGEMENTS:
            raise RuleError(f"arrangement must be one of {', '.join(ARRANGEMENTS)}, got {self.arrangement!r}")
        if self.lead not in SIDES:
            raise RuleError(f"lead must be 'A' or 'B', got {self.lead!r}")
        if self.fingers < 1:
            raise RuleError(f"a matched pair needs at least one finger per device, got {self.fingers}")
        if self.arrangement == "common_centroid" and self.fingers % 2:
            raise RuleError(f"a common centroid needs an even finger count per device, got {self.fingers}")
        if len({self.drain_a, self.drain_b, self.source}) != 3:
            raise RuleError(f"drains {self.drain_a}, {self.drain_b} and source {self.source} must be three nets")

    @property
    def order(self) -> str:
        """The device of each finger from left to right, as a string of A and B."""
        first = self.lead
        second = "B" if first == "A" else "A"
        half = self.fingers // 2
        if self.arrangement == "common_centroid":
            return (first + second * 2 + first) * half
        if self.fingers % 2 == 0:
            return (first * 2 + second * 2) * half
        return first + (second * 2 + first * 2) * half + second

    @property
    def nodes(self) -> list[str]:
        order = self.order
        drains = {"A": self.drain_a, "B": self.drain_b}
        starts_on_source = order[0] == order[1]
        out = []
        for i in range(len(order) + 1):
            if (i % 2 == 0) == starts_on_source:
                out.append(self.source)
            else:
                out.append(drains[order[max(i - 1, 0)]])
        return out

    @property
    def strip(self) -> MosStrip:
        gates = {"A": self.gate_a, "B": self.gate_b}
        nodes = self.nodes
        counts = {"A": 0, "B": 0}
        fingers = []
        for i, device in enumerate(self.order):
            counts[device] += 1
            fingers.append(Finger(f"{self.prefix}{device}{counts[device]}", gates[device], self.length,
                                  SIDES[device], flip=nodes[i] == self.source))
        return MosStrip(self.device, self.width, fingers, nodes, self.body, spread=self.spread)

    def devices(self, kit: Kit) -> list[dict]:
        return self.strip.devices(kit)

    def spice(self, kit: Kit) -> str:
        return render("devices.spice.j2", devices=self.devices(kit))

    def draw(self, kit: Kit) -> Drawn:
        return draw_row(self.strip, kit, f"pair_{self.prefix}")
