from dataclasses import dataclass, field, replace

from .kit import DIODE_DEVICES, MOS_DEVICES, Kit, RuleError, nm
from .layout import Box, Layout

# Centre spacing of two met1 stubs that each carry a via1 pad, plus margin.
PIN_PITCH = 430


@dataclass(frozen=True)
class Pin:
    net: str
    x: int
    y: int
    kind: str = "diff"
    stub: str = "m1"


@dataclass
class Drawn:
    """A placed piece: its shapes and the met1 pins that the router joins."""

    layout: Layout
    pins: list[Pin] = field(default_factory=list)

    def moved(self, dx: int, dy: int) -> "Drawn":
        out = Layout(self.layout.name)
        out.extend(self.layout, dx, dy)
        return Drawn(out, [replace(p, x=p.x + dx, y=p.y + dy) for p in self.pins])

    def bbox(self) -> Box:
        return self.layout.bbox()


def mcon_pad(layout: Layout, kit: Kit, x: int, y: int, net: str | None = None) -> None:
    r = kit.rules
    layout.paint("mcon", Box.centred(x, y, r["mcon"], r["mcon"]), net)
    side = r["mcon"] + 2 * r["m1_mcon_enclosure_end"]
    layout.paint("m1", Box.centred(x, y, side, side), net)


def gate_contact(layout: Layout, kit: Kit, x: int, y: int, net: str) -> Pin:
    r = kit.rules
    layout.paint("pc", Box.centred(x, y, r["licon"], r["licon"]))
    layout.paint("li", Box.centred(x, y, r["licon"] + 60, r["licon"] + 2 * r["li_licon_enclosure_end"]), net)
    mcon_pad(layout, kit, x, y, net)
    return Pin(net, x, y, "gate")


@dataclass
class Finger:
    name: str
    gate: str
    length: float
    pad: str = "top"
    flip: bool = False


@dataclass
class MosStrip:
    """Devices in series on one diffusion, each finger a gate, every node a net.

    Nodes whose flag in `contacted` is False are series nodes with no contact.
    Gate pads go above ("top") or below ("bottom") the diffusion. With `joined`, every
    gate runs into one poly bar on the first finger's side, contacted once at `pad_at`
    (a fraction of the bar's length).
    """

    device: str
    width: float
    fingers: list[Finger]
    nodes: list[str]
    body: str
    contacted: list[bool] | None = None
    spread: int = PIN_PITCH
    joined: bool = False
    pad_at: float = 0.5

    def __post_init__(self):
        if self.device not in MOS_DEVICES:
            raise RuleError(f"unknown device {self.device!r}")
        if len(self.nodes) != len(self.fingers) + 1:
            raise RuleError(f"{len(self.fingers)} fingers need {len(self.fingers) + 1} nodes, got {len(self.nodes)}")
        if self.contacted is None:
            self.contacted = [True] * len(self.nodes)
        if len(self.contacted) != len(self.nodes):
            raise RuleError(f"{len(self.nodes)} nodes need {len(self.nodes)} contact flags, got {len(self.contacted)}")
        if not (self.contacted[0] and self.contacted[-1]):
            raise RuleError("the end nodes of a strip need contacts")
        if self.joined and len({(f.gate, f.pad) for f in self.fingers}) != 1:
            raise RuleError("joined gates need one gate net and one pad side")
        if not 0 <= self.pad_at <= 1:
            raise RuleError(f"pad_at = {self.pad_at:g} lies outside the gate bar")

    def devices(self, kit: Kit) -> list[dict]:
        out = []
        for i, f in enumerate(self.fingers):
            w, l = kit.check_mos(self.device, self.width, f.length)
            drain, source = self.nodes[i + 1], self.nodes[i]
            if not f.flip:
                drain, source = source, drain
            out.append({"name": f.name, "d": drain, "g": f.gate, "s": source, "b": self.body,
                        "model": MOS_DEVICES[self.device]["subckt"], "w": w / 1000, "l": l / 1000})
        return out

    def draw(self, kit: Kit) -> Drawn:
        r = kit.rules
        spec = MOS_DEVICES[self.device]
        w = kit.check_mos(self.device, self.width, self.fingers[0].length)[0]
        lengths = [kit.check_mos(self.device, self.width, f.length)[1] for f in self.fingers]
        out = Layout(f"strip_{self.fingers[0].name}")
        pins = []
        licon = r["licon"]
        contact_side = r["licon_gate_space"] + licon // 2
        end_room = licon // 2 + r["diff_licon_enclosure_end"]
        pad_w = licon + 2 * r["poly_licon_enclosure"]
        pad_h = licon + 2 * r["poly_licon_enclosure_end"]
        pad_y_top = w + r["polycont_diff_space"] + licon // 2
        pad_y_bottom = -pad_y_top + w
        overhang = [max(0, (pad_w - l) // 2) for l in lengths]

        # Walk the diffusion from left to right: node regions alternate with gates.
        x = 0
        centres = []
        gates = []
        for i, node in enumerate(self.nodes):
            previous = lengths[i - 1] if i > 0 else None
            following = lengths[i] if i < len(lengths) else None
            if not self.contacted[i]:
                centres.append(None)
                x += max(r["poly_space"] + overhang[i - 1] + overhang[i], self.spread - (previous + following) // 2)
            else:
                left = end_room if previous is None else max(contact_side, self.spread - previous // 2)
                right = end_room if following is None else max(contact_side, self.spread - following // 2)
                centres.append(x + left)
                x += left + right
            if following is not None:
                gates.append((x, x + following))
                x += following
        length = x
        out.paint(spec["diff"], Box(0, 0, length, w))

        # Contacts and their li, mcon and met1 stack
        contact_height = w - 2 * r["diff_licon_enclosure_end"]
        if contact_height < licon:
            raise RuleError(f"{self.device} W = {self.width:g} um is too narrow for a contact")
        for node, cx in zip(self.nodes, centres):
            if cx is None:
                continue
            out.paint(spec["contact"], Box(cx - licon // 2, r["diff_licon_enclosure_end"], cx + licon // 2, w - r["diff_licon_enclosure_end"]))
            out.paint("li", Box(cx - licon // 2, r["diff_licon_enclosure_end"] - r["li_licon_enclosure_end"],
                                cx + licon // 2, w - r["diff_licon_enclosure_end"] + r["li_licon_enclosure_end"]), node)
            mcon_pad(out, kit, cx, w // 2, node)
            pins.append(Pin(node, cx, w // 2))

        # Gates joined by one poly bar
        if self.joined:
            finger = self.fingers[0]
            py = pad_y_top if finger.pad == "top" else pad_y_bottom
            for g0, g1 in gates:
                out.paint("poly", Box(g0, min(-r["poly_endcap"], py), g1, max(w + r["poly_endcap"], py)))
            left = gates[0][0] + pad_w // 2
            right = gates[-1][1] - pad_w // 2
            gx = left + round((right - left) * self.pad_at / 5) * 5 if right > left else (gates[0][0] + gates[-1][1]) // 2
            out.paint("poly", Box(min(gates[0][0], gx - pad_w // 2), py - pad_h // 2, max(gates[-1][1], gx + pad_w // 2), py + pad_h // 2))
            pins.append(gate_contact(out, kit, gx, py, finger.gate))
            return Drawn(out, pins)

        # Gates with a poly contact pad on the chosen side
        for finger, (g0, g1) in zip(self.fingers, gates):
            gx = (g0 + g1) // 2
            py = pad_y_top if finger.pad == "top" else pad_y_bottom
            top = max(w + r["poly_endcap"], py + pad_h // 2) if finger.pad == "top" else w + r["poly_endcap"]
            bottom = min(-r["poly_endcap"], py - pad_h // 2) if finger.pad == "bottom" else -r["poly_endcap"]
            out.paint("poly", Box(g0, bottom, g1, top))
            out.paint("poly", Box(min(g0, gx - pad_w // 2), py - pad_h // 2, max(g1, gx + pad_w // 2), py + pad_h // 2))
            pins.append(gate_contact(out, kit, gx, py, finger.gate))
        return Drawn(out, pins)


@dataclass
class Tap:
    """A row of substrate or well contacts: 'p' ties the p-substrate, 'n' an n-well."""

    kind: str
    length: float
    net: str
    pitch: int = PIN_PITCH

    def draw(self, kit: Kit) -> Drawn:
        r = kit.rules
        if self.kind not in ("p", "n"):
            raise RuleError(f"tap kind must be 'p' or 'n', got {self.kind!r}")
        diff, contact = ("psubdiff", "psubdiffcont") if self.kind == "p" else ("nsubdiff", "nsubdiffcont")
        length = nm(self.length)
        licon = r["licon"]
        end = r["tap_licon_enclosure_end"]
        height = licon + 2 * r["diff_licon_enclosure_end"]
        if length < licon + 2 * end:
            raise RuleError(f"tap of {self.length:g} um is shorter than one contact")
        out = Layout(f"tap_{self.net}")
        out.paint(diff, Box(0, 0, length, height))
        out.paint(contact, Box(end, r["diff_licon_enclosure_end"], length - end, height - r["diff_licon_enclosure_end"]))
        out.paint("li", Box(end, r["diff_licon_enclosure_end"] - r["li_licon_enclosure_end"],
                            length - end, height - r["diff_licon_enclosure_end"] + r["li_licon_enclosure_end"]), self.net)
        pins = []
        x = end + licon // 2
        mcon_pad(out, kit, x, height // 2, self.net)
        pins.append(Pin(self.net, x, height // 2, "tap"))
        return Drawn(out, pins)


@dataclass
class Photodiode:
    """An n+ diffusion diode in the p-substrate with one contact at its top right corner."""

    width: float
    height: float
    cathode: str = "N"
    anode: str = "VSS"
    device: str = "diode_pw2nd_05v5"

    def __post_init__(self):
        if self.device not in DIODE_DEVICES:
            raise RuleError(f"unknown diode {self.device!r}")
        if self.width < 1 or self.height < 1:
            raise RuleError(f"photodiode of {self.width:g} x {self.height:g} um is too small to contact")

    @property
    def area_um2(self) -> float:
        return self.width * self.height

    @property
    def perimeter_um(self) -> float:
        return 2 * (self.width + self.height)

    def device_line(self) -> dict:
        return {"name": "D1", "anode": self.anode, "cathode": self.cathode, "model": DIODE_DEVICES[self.device]["subckt"],
                "area": round(self.area_um2, 4), "perimeter": round(self.perimeter_um, 4)}

    def contact_centre(self, kit: Kit) -> tuple[int, int]:
        r = kit.rules
        offset = r["diff_licon_enclosure_end"] + r["licon"] // 2
        return nm(self.width) - offset, nm(self.height) - offset

    def draw(self, kit: Kit) -> Drawn:
        r = kit.rules
        spec = DIODE_DEVICES[self.device]
        w, h = kit.on_grid(self.width, "photodiode width"), kit.on_grid(self.height, "photodiode height")
        out = Layout("photodiode")
        out.paint(spec["diff"], Box(0, 0, w, h))
        cx, cy = self.contact_centre(kit)
        out.paint(spec["contact"], Box.centred(cx, cy, r["licon"], r["licon"]))
        out.paint("li", Box.centred(cx, cy, r["licon"], r["licon"] + 2 * r["li_licon_enclosure_end"]), self.cathode)
        mcon_pad(out, kit, cx, cy, self.cathode)
        return Drawn(out, [Pin(self.cathode, cx, cy, "diode")])
