from dataclasses import dataclass

from ..devices import Drawn, Pin, mcon_pad
from ..kit import Kit, RuleError, nm, ring_width
from ..layout import Box, Layout


@dataclass
class GuardRing:
    """A closed tap ring with contacts and li all round, drawn around an inner region.

    kind 'p' is p+ in the p-substrate, 'n' is n+ in an n-well drawn under the ring.
    """

    inner_width: float
    inner_height: float
    space: float = 0.3
    width: float = 0.41
    net: str = "VSS"
    kind: str = "p"

    def __post_init__(self):
        if self.kind not in ("p", "n"):
            raise RuleError(f"guard ring kind must be 'p' or 'n', got {self.kind!r}")

    def boxes(self, kit: Kit) -> tuple[Box, Box]:
        s, w = nm(self.space), nm(self.width)
        inner = Box(0, 0, nm(self.inner_width), nm(self.inner_height))
        return inner.grown(s), inner.grown(s + w)

    def draw(self, kit: Kit) -> Drawn:
        r = kit.rules
        w = kit.on_grid(self.width, "guard ring width")
        if w < ring_width(r):
            raise RuleError(f"guard ring of {self.width:g} um is too narrow for its contacts")
        if nm(self.space) < r["diff_space"]:
            raise RuleError(f"guard ring {self.space:g} um from its region is under the tap spacing rule of "
                            f"{r['diff_space'] / 1000:g} um")
        diff, contact = ("psubdiff", "psubdiffcont") if self.kind == "p" else ("nsubdiff", "nsubdiffcont")
        hole, outer = self.boxes(kit)
        out = Layout("guard_ring")
        sides = [Box(outer.x0, outer.y0, outer.x1, hole.y0), Box(outer.x0, hole.y1, outer.x1, outer.y1),
                 Box(outer.x0, hole.y0, hole.x0, hole.y1), Box(hole.x1, hole.y0, outer.x1, hole.y1)]
        for side in sides:
            out.paint(diff, side)
            out.paint("li", side, self.net)
        inset = (w - r["licon"]) // 2
        end = r["tap_licon_enclosure_end"]
        cuts = [Box(outer.x0 + end, outer.y0 + inset, outer.x1 - end, hole.y0 - inset),
                Box(outer.x0 + end, hole.y1 + inset, outer.x1 - end, outer.y1 - inset),
                Box(outer.x0 + inset, hole.y0 + end, hole.x0 - inset, hole.y1 - end),
                Box(hole.x1 + inset, hole.y0 + end, outer.x1 - inset, hole.y1 - end)]
        for cut in cuts:
            out.paint(contact, cut)
        if self.kind == "n":
            out.paint("nwell", outer.grown(r["nwell_ntap_enclosure"]))
        pins = []
        for x in (outer.x0 + w // 2, outer.x1 - w // 2):
            y = outer.y1 - w // 2
            mcon_pad(out, kit, x, y, self.net)
            pins.append(Pin(self.net, x, y, "tap"))
        return Drawn(out, pins)
