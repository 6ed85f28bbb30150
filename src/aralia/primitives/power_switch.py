from dataclasses import dataclass

from ..devices import PIN_PITCH, Drawn, Finger, MosStrip, Tap
from ..kit import Kit, RuleError, nm
from ..layout import Box
from ..spice import render


@dataclass
class PowerSwitch:
    """A stack of long-channel PMOS in one n-well, with a shared poly gate and a well tap."""

    width: float = 0.84
    length: float = 0.5
    stack: int = 2
    gate: str = "PC"
    supply: str = "VDD"
    output: str = "VP"
    names: tuple[str, ...] = ("M1A", "M1B")
    spread: int = PIN_PITCH

    def __post_init__(self):
        if self.stack < 1 or len(self.names) != self.stack:
            raise RuleError(f"a stack of {self.stack} needs {self.stack} device names, got {len(self.names)}")

    @property
    def strip(self) -> MosStrip:
        inner = [f"{self.names[0].lower()}_{i}" for i in range(1, self.stack)]
        return MosStrip("pfet_01v8", self.width, [Finger(n, self.gate, self.length, "top") for n in self.names],
                        [self.output, *inner, self.supply], self.supply,
                        [True] + [False] * (self.stack - 1) + [True], self.spread)

    def devices(self, kit: Kit) -> list[dict]:
        return self.strip.devices(kit)

    def spice(self, kit: Kit) -> str:
        return render("devices.spice.j2", devices=self.devices(kit))

    def draw(self, kit: Kit) -> Drawn:
        r = kit.rules
        drawn = self.strip.draw(kit)
        out = drawn.layout
        gate_pins = [p for p in drawn.pins if p.kind == "gate"]
        pads = [s.box for s in out.shapes if s.layer == "poly" and s.box.y0 > nm(self.width)]
        if len(pads) > 1:
            out.paint("poly", Box(min(b.x0 for b in pads), pads[0].y0, max(b.x1 for b in pads), pads[0].y1))
        pins = [p for p in drawn.pins if p.kind != "gate"] + gate_pins[:1]
        strip_box = out.bbox({"pdiff"})
        tap = Tap("n", 0.65, self.supply).draw(kit)
        tap_box = tap.bbox()
        last = max(p.x for p in pins)
        dx = max(strip_box.x1 + r["diff_space"] - tap_box.x0, last + self.spread - tap.pins[0].x)
        dy = strip_box.y0 + (strip_box.height - tap_box.height) // 2
        tap = tap.moved(dx, dy)
        out.extend(tap.layout)
        pins += tap.pins
        diff = strip_box.union(tap.bbox())
        out.paint("nwell", diff.grown(r["nwell_pdiff_enclosure"]))
        return Drawn(out, pins)
