from dataclasses import dataclass, field, replace
from itertools import product

from ..devices import PIN_PITCH, Drawn, Finger, MosStrip, Photodiode, Pin, Tap
from ..kit import Kit, nm
from ..layout import Box, Layout, magic_script
from ..primitives import GuardRing, PowerSwitch
from ..route import Router, RoutingError, lifted
from ..spice import render

PORTS = ("VDD", "VSS", "RST", "RSTB", "ROWACK", "ROWACKB", "ROWREQB", "COLREQB")
# Pin directions of the symbol and the LEF abstract, as in the Ports table of the design note
DIRECTIONS = {"VDD": "power", "VSS": "ground", "RST": "in", "RSTB": "in", "ROWACK": "in", "ROWACKB": "in",
              "ROWREQB": "open drain", "COLREQB": "open drain"}
PROBES = ("N", "VP", "X", "PC")


@dataclass(frozen=True)
class PixelSizes:
    """W and L in um of each device, as in the device table of the architecture."""

    power_gate: tuple[float, float] = (0.6, 3.5)
    reset: tuple[float, float] = (0.42, 1.0)
    feedback: tuple[float, float] = (0.42, 1.0)
    feedback_enable: tuple[float, float] = (0.42, 0.15)
    request: tuple[float, float] = (0.42, 0.15)
    event_p: tuple[float, float] = (1.0, 1.0)
    event_n: tuple[float, float] = (0.42, 1.0)
    pull_down: tuple[float, float] = (0.42, 0.15)
    power_off: tuple[float, float] = (1.5, 0.15)
    pc_reset: tuple[float, float] = (0.42, 3.0)
    keeper_p: tuple[float, float] = (0.42, 2.0)
    keeper_switch: tuple[float, float] = (0.42, 0.15)
    keeper_n: tuple[float, float] = (0.42, 3.0)
    self_reset: tuple[float, float] = (0.42, 2.0)
    latch_enable: tuple[float, float] = (0.42, 3.0)
    photodiode: tuple[float, float] = (10.0, 10.0)


@dataclass
class TfsPixel:
    sizes: PixelSizes = field(default_factory=PixelSizes)
    name: str = "tfs_pixel"
    cell_width: float = 20.0
    cell_height: float = 20.0

    ports = PORTS
    directions = DIRECTIONS
    probes = PROBES
    order = ("M1A", "M1B", "M2", "M3", "M4", "M5", "M6", "M7", "M9", "M10", "M11", "M12", "M13", "M14",
             "M15A", "M15B", "M16", "M17A", "M17B", "M18", "M20")
    nmos_row = ("feedback_row", "column_row")
    wells = ((("power_off", "keeper"), "VDD"), (("reset", "event"), "VP"))
    beside_photodiode = ("clear", "keeper_n")

    # NETLIST

    def power_switch(self) -> PowerSwitch:
        w, l = self.sizes.power_gate
        return PowerSwitch(w, l, 2, "PC", "VDD", "VP", ("M1A", "M1B"))

    def strips(self) -> dict[str, MosStrip]:
        s = self.sizes
        n, p = "nfet_01v8", "pfet_01v8"
        return {
            "feedback_row": MosStrip(n, s.feedback[0], [
                Finger("M3", "X", s.feedback[1], "top"), Finger("M4", "RSTB", s.feedback_enable[1], "bottom"),
                Finger("M5", "ROWACKB", s.request[1], "top", flip=True), Finger("M11", "X", s.request[1], "bottom", flip=True)],
                ["N", "F", "VSS", "R1", "ROWREQB"], "VSS", [True, False, True, False, True]),
            "column_row": MosStrip(n, s.request[0], [
                Finger("M9", "ROWACK", s.request[1], "top"), Finger("M10", "X", s.request[1], "bottom"),
                Finger("M7", "N", s.event_n[1], "top", flip=True), Finger("M12", "PC", s.pull_down[1], "bottom"),
                Finger("M18", "PC", s.pull_down[1], "top", flip=True)],
                ["COLREQB", "C1", "VSS", "X", "VSS", "VP"], "VSS", [True, False, True, True, True, True]),
            "clear": MosStrip(n, s.pc_reset[0], [
                Finger("M15A", "RST", s.pc_reset[1], "top"), Finger("M15B", "RST", s.pc_reset[1], "top")],
                ["PC", "m15_1", "VSS"], "VSS", [True, False, True], joined=True),
            "keeper_n": MosStrip(n, s.keeper_n[0], [
                Finger("M17A", "VP", s.keeper_n[1], "top"), Finger("M17B", "VP", s.keeper_n[1], "top")],
                ["PC", "m17_1", "VSS"], "VSS", [True, False, True], joined=True),
            "power_off": MosStrip(p, s.power_off[0], [
                Finger("M14", "COLREQB", s.power_off[1], "bottom", flip=True), Finger("M13", "ROWACKB", s.power_off[1], "top", flip=True)],
                ["VDD", "P1", "PC"], "VDD", [True, False, True]),
            "keeper": MosStrip(p, s.keeper_p[0], [
                Finger("M16", "VP", s.keeper_p[1], "top"), Finger("M20", "RST", s.keeper_switch[1], "bottom")],
                ["PC", "K1", "VDD"], "VDD", [True, False, True]),
            "reset": MosStrip(p, s.reset[0], [Finger("M2", "RSTB", s.reset[1], "bottom")], ["N", "VP"], "VP"),
            "event": MosStrip(p, s.event_p[0], [Finger("M6", "N", s.event_p[1], "top", flip=True)], ["VP", "X"], "VP"),
        }

    def photodiode(self) -> Photodiode:
        return Photodiode(*self.sizes.photodiode, cathode="N", anode="VSS")

    def devices(self, kit: Kit) -> list[dict]:
        found = self.power_switch().devices(kit)
        for strip in self.strips().values():
            found += strip.devices(kit)
        return sorted(found, key=lambda d: self.order.index(d["name"]))

    def spice(self, kit: Kit) -> str:
        return render("tfs_pixel.spice.j2", name=self.name, ports=PORTS, diode=self.photodiode().device_line(),
                      devices=self.devices(kit))

    # LAYOUT

    def layout(self, kit: Kit) -> Layout:
        r = kit.rules
        out = Layout(self.name)
        pins: list[Pin] = []
        width, height = nm(self.cell_width), nm(self.cell_height)
        router = Router(kit, out)
        met3_pitch = router.met3_pitch

        def place(drawn: Drawn, x: int, y: int) -> Drawn:
            box = drawn.bbox()
            moved = drawn.moved(x - box.x0, y - box.y0)
            out.extend(moved.layout)
            pins.extend(moved.pins)
            return moved

        # Two stubs of one net may share a column, but not come closer than the pitch
        def clear_of(drawn: Drawn, dx: int, taken: list[Pin], spread: int) -> bool:
            return all(abs(p.x + dx - q.x) >= spread or (p.net == q.net and p.x + dx == q.x)
                       for p in drawn.pins for q in taken)

        def place_row(pieces: list[Drawn], x: int, y_of, spread: int, avoid: list[Pin] = ()) -> list[Drawn]:
            placed = []
            for piece in pieces:
                box = piece.bbox()
                if placed:
                    last = max(p.x for p in placed[-1].pins)
                    first = min(p.x for p in piece.pins) - box.x0
                    x = max(placed[-1].bbox().x1 + 300, last + spread - first)
                while not clear_of(piece, x - box.x0, list(avoid), PIN_PITCH):
                    x += 50
                placed.append(place(piece, x, y_of(piece)))
            return placed

        def well(pieces: list[Drawn]) -> Box:
            boxes = [s.box for d in pieces for s in d.layout.shapes if s.layer in ("pdiff", "nsubdiff")]
            box = boxes[0]
            for b in boxes[1:]:
                box = box.union(b)
            return out.paint("nwell", box.grown(r["nwell_pdiff_enclosure"]))

        # Place the photodiode and its ring
        margin = 200
        diode = self.photodiode()
        ring = GuardRing(diode.width, diode.height, net="VSS")
        _, ring_outer = ring.boxes(kit)
        place(ring.draw(kit), margin, margin)
        pd = place(diode.draw(kit), margin - ring_outer.x0, margin - ring_outer.y0)
        ring_top = margin + ring_outer.height
        ring_right = margin + ring_outer.width

        # Place the NMOS row above the ring
        strips = self.strips()
        nmos = [strips[n].draw(kit) for n in self.nmos_row]
        nmos_y = ring_top + 250
        place_row(nmos, margin + 300, lambda d: nmos_y, PIN_PITCH, pd.pins)

        # Fit the long-channel stacks beside the photodiode
        # Their met1 stubs run straight up into the band, so no two of their pins may share a column.
        def mirrored(strip: MosStrip) -> MosStrip:
            return replace(strip, nodes=strip.nodes[::-1], fingers=strip.fingers[::-1], contacted=strip.contacted[::-1])

        def fit(pieces: list[Drawn]) -> list[int] | None:
            taken: list[Pin] = []
            xs = []
            for piece in pieces:
                box = piece.bbox()
                space = r["nwell_ptap_space"] if piece.layout.on("nwell") else r["diff_space"]
                x, last = ring_right + space, width + margin - space - box.width
                while x <= last and not clear_of(piece, x - box.x0, taken, PIN_PITCH):
                    x += 50
                if x > last:
                    return None
                xs.append(x)
                taken += [replace(p, x=p.x + x - box.x0) for p in piece.pins]
            return xs

        spots = (0.1, 0.3, 0.5, 0.7, 0.9)
        switches = [replace(self.power_switch(), pad_at=a, tap_at=b).draw(kit) for a in spots for b in spots]
        stacks = [[replace(strip, pad_at=a).draw(kit) for strip in (strips[name], mirrored(strips[name])) for a in spots]
                  for name in self.beside_photodiode]
        for region in product(switches, *stacks):
            xs = fit(list(region))
            if xs is not None:
                break
        else:
            raise RoutingError(f"{self.name}: the long-channel stacks find no free pin columns beside the photodiode")
        climbing = [replace(p, x=p.x + x - piece.bbox().x0) for piece, x in zip(region, xs) for p in piece.pins
                    if p.net == "VDD"]

        # Place the PMOS row under the VDD rail
        # The VDD stubs of the stacks climb through the row to the rail, so no PMOS pin takes their columns.
        vdd_y = height - 250
        top_pad = vdd_y - 420

        def pmos_y(d: Drawn) -> int:
            return top_pad - max(p.y for p in d.pins) + d.bbox().y0

        first_pmos = len(pins)
        x = margin + r["nwell_pdiff_enclosure"]
        for names, body in self.wells:
            pieces = [replace(strips[n], spread=met3_pitch).draw(kit) for n in names] + [Tap("n", 0.65, body).draw(kit)]
            x = well(place_row(pieces, x, pmos_y, met3_pitch, climbing)).x1 + r["nwell_space"] + r["nwell_pdiff_enclosure"]
        pins[first_pmos:] = [lifted(p) for p in pins[first_pmos:]]
        pmos_bottom = min(p.y for p in pins[first_pmos:])

        # Place the long-channel stacks beside the photodiode
        y = ring_top - 300
        for piece, x in zip(region, xs):
            placed = place(piece, x, y - piece.bbox().height)
            y = placed.bbox().y0 - 300

        # Route the rows
        pitch = router.track_pitch
        vss_y = ring_top - nm(ring.width) // 2
        channel = list(range(vss_y + pitch, pmos_bottom - pitch + 1, pitch))
        by_net: dict[str, list[Pin]] = {}
        for pin in pins:
            by_net.setdefault(pin.net, []).append(pin)
        router.route("VSS", by_net.pop("VSS"), [vss_y], 0, width)
        router.route("VDD", by_net.pop("VDD"), [vdd_y], 0, width)
        column_x = width - 500
        free = list(channel)
        for net in ("ROWREQB", "ROWACK", "ROWACKB", "RST", "RSTB"):
            y = router.route(net, by_net.pop(net), free, 0, width)
            free.remove(y)
        column_y = router.route("COLREQB", by_net.pop("COLREQB"), free, None, column_x + 200)
        for net in sorted(by_net, key=lambda n: -len(by_net[n])):
            router.route(net, by_net[net], free)

        # Run COLREQB on met3 across the full height
        for layer, box in router.via2(column_x, column_y):
            out.paint(layer, box, "COLREQB")
        out.paint("m3", Box(column_x - 200, 0, column_x + 200, height), "COLREQB")

        # Label ports and probes
        def left_end(box: Box) -> Box:
            return Box(box.x0, box.y0, box.x0 + 300, box.y1)

        for index, port in enumerate(PORTS):
            layer = "m3" if port == "COLREQB" else "m2"
            shape = next(s for s in out.shapes if s.layer == layer and s.net == port
                         and (s.box.width >= width or s.box.height >= height))
            box = shape.box
            tag = left_end(box) if layer == "m2" else Box(box.x0, box.y1 - 300, box.x1, box.y1)
            out.label(port, layer, tag, index + 1)
        # Magic's R/C extraction joined probe labels over the middle of their tracks to the wire
        # through 5 and 8 milliohm resistors. At 1.8 V ngspice resolves such a resistor's current only
        # in steps of 30 to 40 fA, so the labels sit at the track's end like the port tags.
        for probe in self.probes:
            box = next(s for s in out.shapes if s.layer == "m2" and s.net == probe).box
            out.label(probe, "m2", left_end(box))
        return out

    def tcl(self, kit: Kit) -> str:
        return magic_script(self.layout(kit))
