from dataclasses import dataclass, field, replace

from .devices import Pin
from .kit import Kit
from .layout import Box, Layout


class RoutingError(RuntimeError):
    pass


def lifted(pin: Pin) -> Pin:
    """The same pin, joined to its track on met3 instead of met1."""
    return replace(pin, stub="m3")


@dataclass
class Router:
    """Joins pins to one horizontal met2 track per net.

    A pin with a met1 stub runs on met1 to a via1 on the track. A pin with a met3 stub
    climbs to met3 where it sits and drops through via2 onto the track, so met1 and met3
    stubs of two rows never meet, whatever the order of the tracks.
    """

    kit: Kit
    layout: Layout
    blocked: list = field(default_factory=list)

    @property
    def track_pitch(self) -> int:
        r = self.kit.rules
        return r["via1"] // 2 + r["via2"] // 2 + r["m2_space"]

    @property
    def met3_pitch(self) -> int:
        r = self.kit.rules
        return self._met3_pad() + r["m3_space"]

    def _met3_pad(self) -> int:
        r = self.kit.rules
        return max(r["via2"] + 2 * r["m3_via2_enclosure"], r["m3_width"])

    def _blocker(self, layer: str, box: Box, net: str):
        space = self.kit.rules[f"{layer}_space"]
        for shape in self.layout.shapes:
            if shape.layer == layer and shape.net != net and shape.box.gap(box) < space:
                return shape
        return None

    def via1(self, x: int, y: int) -> list[tuple[str, Box]]:
        r = self.kit.rules
        v, e = r["via1"], r["via1_enclosure_end"]
        return [("via1", Box.centred(x, y, v, v)), ("m1", Box.centred(x, y, v, v + 2 * e)),
                ("m2", Box.centred(x, y, v + 2 * e, v))]

    def via2(self, x: int, y: int) -> list[tuple[str, Box]]:
        r = self.kit.rules
        v = r["via2"]
        pad = self._met3_pad()
        return [("via2", Box.centred(x, y, v, v)), ("m2", Box.centred(x, y, v + 2 * r["via2_enclosure_end"], v)),
                ("m3", Box.centred(x, y, pad, pad))]

    def plan(self, net: str, pins: list[Pin], y: int, x0: int | None = None, x1: int | None = None) -> list[tuple[str, Box]]:
        r = self.kit.rules
        v, e = r["via2"], r["via1_enclosure_end"]
        xs = [p.x for p in pins]
        left = min(xs) - v // 2 - e if x0 is None else x0
        right = max(xs) + v // 2 + e if x1 is None else x1
        shapes = [("m2", Box(left, y - r["via1"] // 2, right, y + r["via1"] // 2))]
        for p in pins:
            # Stubs are as wide as their pads, so a pin next to its track leaves no notch
            if p.stub == "m1":
                half = r["mcon"] // 2 + r["m1_mcon_enclosure_end"]
                shapes.append(("m1", Box(p.x - half, min(p.y, y), p.x + half, max(p.y, y))))
                shapes += self.via1(p.x, y)
            else:
                half = self._met3_pad() // 2
                shapes += self.via1(p.x, p.y) + self.via2(p.x, p.y) + self.via2(p.x, y)
                shapes.append(("m3", Box(p.x - half, min(p.y, y), p.x + half, max(p.y, y))))
        return shapes

    def route(self, net: str, pins: list[Pin], ys: list[int], x0: int | None = None, x1: int | None = None) -> int:
        self.blocked = []
        if not pins:
            raise RoutingError(f"net {net} has no pins to route")
        for y in ys:
            shapes = self.plan(net, pins, y, x0, x1)
            blockers = [(layer, self._blocker(layer, box, net)) for layer, box in shapes if layer in ("m1", "m2", "m3")]
            blockers = [(layer, b) for layer, b in blockers if b is not None]
            if not blockers:
                for layer, box in shapes:
                    self.layout.paint(layer, box, net)
                return y
            layer, shape = blockers[0]
            self.blocked.append(f"{y / 1000} um: {layer} of {shape.net} at {shape.box}")
        raise RoutingError(f"net {net}: no free track for pins at {[(p.x / 1000, p.y / 1000) for p in pins]}\n"
                           + "\n".join(self.blocked))
