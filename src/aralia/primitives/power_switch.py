from dataclasses import dataclass

from ..devices import PIN_PITCH, Drawn, Finger, MosStrip, Tap
from ..kit import Kit, RuleError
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
    pad_at: float = 0.5
    tap_length: float = 1.0
    tap_at: float = 0.0

    def __post_init__(self):
        if self.stack < 1 or len(self.names) != self.stack:
            raise RuleError(f"a stack of {self.stack} needs {self.stack} device names, got {len(self.names)}")

    @property
    def strip(self) -> MosStrip:
        inner = [f"{self.names[0].lower()}_{i}" for i in range(1, self.stack)]
        return MosStrip("pfet_01v8", self.width, [Finger(n, self.gate, self.length, "top") for n in self.names],
                        [self.output, *inner, self.supply], self.supply,
                        [True] + [False] * (self.stack - 1) + [True], self.spread, joined=True, pad_at=self.pad_at)

    def devices(self, kit: Kit) -> list[dict]:
        return self.strip.devices(kit)

    def spice(self, kit: Kit) -> str:
        return render("devices.spice.j2", devices=self.devices(kit))

    def draw(self, kit: Kit) -> Drawn:
        r = kit.rules
        drawn = self.strip.draw(kit)
        out = drawn.layout
        pins = list(drawn.pins)
        strip_box = out.bbox({"pdiff"})
        # Put the n-tap under the strip so that the switch is no wider than its stack
        tap = Tap("n", self.tap_length, self.supply).draw(kit)
        tap_box = tap.bbox()
        x = strip_box.x0 + round(self.tap_at * (strip_box.width - tap_box.width) / 5) * 5
        tap = tap.moved(x - tap_box.x0, strip_box.y0 - r["poly_endcap"] - r["poly_diff_space"] - r["diff_space"] - tap_box.y1)
        out.extend(tap.layout)
        pins += tap.pins
        out.paint("nwell", strip_box.union(tap.bbox()).grown(r["nwell_pdiff_enclosure"]))
        return Drawn(out, pins)
