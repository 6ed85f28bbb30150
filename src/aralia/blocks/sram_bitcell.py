from dataclasses import dataclass, field

from ..kit import MOS_DEVICES, Kit, RuleError
from ..layout import Box, Layout, magic_script
from ..route import Router
from ..spice import render

PORTS = ("BL", "BLB", "WL", "VDD", "VSS")
PROBES = ("Q", "QB")
MIRRORED = {"Q": "QB", "QB": "Q", "BL": "BLB", "BLB": "BL"}


@dataclass(frozen=True)
class BitcellSizes:
    """W and L in um of each device of one half; the other half is the same."""

    pass_gate: tuple[float, float] = (0.42, 0.15)
    pull_down: tuple[float, float] = (0.84, 0.15)
    pull_up: tuple[float, float] = (0.42, 0.15)


@dataclass(frozen=True)
class Plan:
    """Rows, columns and pitch of the cell in nm, all taken from the rule table."""

    width: int
    height: int
    row_b: int
    row_a: int
    nmos: Box
    pass_column: Box
    pmos: Box
    nwell_left: int
    ptap: Box
    ntap: Box
    cross_a: int
    node_x: int

    @property
    def middle(self) -> int:
        return self.height // 2

    @property
    def centre_x(self) -> int:
        return self.width // 2


@dataclass
class SramBitcell:
    """A 6T cell under the logic rules, drawn as one half and the same half turned about the centre.

    Each half is a vertical NMOS column (pull-down below the pass gate, on one diffusion), a vertical
    PMOS column in the shared n-well and the cross-coupling poly contacts between the two PMOS columns.
    The cell abuts its mirror images on all four sides, which share the bit line, supply and tap contacts
    on the edges.
    """

    sizes: BitcellSizes = field(default_factory=BitcellSizes)
    name: str = "sram_bitcell"

    probes = PROBES

    # NETLIST

    def devices(self, kit: Kit) -> list[dict]:
        s = self.sizes
        nfet, pfet = MOS_DEVICES["nfet_01v8"]["subckt"], MOS_DEVICES["pfet_01v8"]["subckt"]
        out = []
        for side, (node, other, line) in enumerate((("Q", "QB", "BL"), ("QB", "Q", "BLB")), 1):
            for name, model, device, (w, l), d, g, src, b in (
                    (f"PG{side}", nfet, "nfet_01v8", s.pass_gate, line, "WL", node, "VSS"),
                    (f"PD{side}", nfet, "nfet_01v8", s.pull_down, node, other, "VSS", "VSS"),
                    (f"PU{side}", pfet, "pfet_01v8", s.pull_up, node, other, "VDD", "VDD")):
                wn, ln = kit.check_mos(device, w, l)
                out.append({"name": name, "d": d, "g": g, "s": src, "b": b, "model": model, "w": wn / 1000, "l": ln / 1000})
        return out

    def spice(self, kit: Kit) -> str:
        return render("subckt.spice.j2", name=self.name, ports=PORTS, devices=self.devices(kit))

    # FLOORPLAN

    def plan(self, kit: Kit) -> Plan:
        r = kit.rules
        pass_w, pass_l = kit.check_mos("nfet_01v8", *self.sizes.pass_gate)
        down_w, down_l = kit.check_mos("nfet_01v8", *self.sizes.pull_down)
        up_w, up_l = kit.check_mos("pfet_01v8", *self.sizes.pull_up)
        if down_l != up_l:
            raise RuleError("the pull-down and pull-up of one inverter share a gate, so their L must be equal")
        if pass_w > down_w:
            raise RuleError("the pass gate sits on the pull-down's diffusion and may not be wider than it")
        c = r["licon"]
        tap_half = c // 2 + r["diff_licon_enclosure_end"]
        tap_long = c + 2 * r["tap_licon_enclosure_end"]
        pad_short = c + 2 * r["poly_licon_enclosure"]

        # Rows: the edge contacts and taps, gate row B, the storage contacts, gate row A
        row_b = max(c // 2 + r["licon_gate_space"], tap_half + r["poly_diff_space"]) + down_l // 2
        row_a = row_b + max(down_l // 2 + 2 * r["licon_gate_space"] + c + pass_l // 2, pad_short + r["poly_space"])
        height = row_a + row_b

        # Columns: tap at the edge, NMOS column, n-well, PMOS column, its tap, cross-coupling contact
        # Neither tap may butt its column, because a gate must stay a full diffusion space from a tap.
        ptap = Box(-tap_half, -tap_long // 2, tap_half, tap_long // 2)
        left = max(c // 2 + r["polycont_ndiff_space"], ptap.x1 + r["diff_space"])
        nmos = Box(left, -tap_half, left + down_w, row_b + down_l // 2 + r["diff_gate_overhang"])
        pass_column = Box(nmos.x1 - pass_w, nmos.y1, nmos.x1, height + tap_half)
        if row_a - pass_l // 2 - nmos.y1 < r["poly_diff_space"]:
            raise RuleError("the pass gate comes too close to the pull-down's diffusion")
        nwell_left = nmos.x1 + r["nwell_ndiff_space"]
        pmos_x = nwell_left + r["nwell_pdiff_enclosure"]
        pmos = Box(pmos_x, -tap_half, pmos_x + up_w, height // 2 + c // 2 + r["diff_licon_enclosure_end"])
        ntap = Box(pmos.x1 + r["diff_space"], -tap_half, pmos.x1 + r["diff_space"] + tap_long, tap_half)
        cross_a = pmos.x1 + r["polycont_diff_space"] + c // 2
        cross_b = max(ntap.x1 + r["polycont_ndiff_space"] + c // 2, cross_a + r["li_width"] + r["li_space"])
        width = cross_a + cross_b
        width += -width % (2 * r["grid"])
        return Plan(width, height, row_b, row_a, nmos, pass_column, pmos, nwell_left, ptap, ntap, cross_a,
                    pass_column.centre[0])

    # LAYOUT

    def half(self, kit: Kit, p: Plan) -> Layout:
        r = kit.rules
        c = r["licon"]
        down_l = kit.check_mos("nfet_01v8", *self.sizes.pull_down)[1]
        pass_l = kit.check_mos("nfet_01v8", *self.sizes.pass_gate)[1]
        li_end = r["li_licon_enclosure_end"]
        out = Layout("half")

        def contact(layer: str, x: int, y: int) -> Box:
            return out.paint(layer, Box.centred(x, y, c, c))

        def mcon(x: int, y: int, net: str) -> None:
            out.paint("mcon", Box.centred(x, y, r["mcon"], r["mcon"]), net)

        def via1(x: int, y: int, net: str) -> None:
            for layer, box in Router(kit, out).via1(x, y):
                out.paint(layer, box, net)

        middle, top = p.middle, p.height

        # NMOS column and its edge tap
        out.paint("ndiff", p.nmos)
        out.paint("ndiff", p.pass_column)
        vss_x = p.nmos.x0 + r["diff_licon_enclosure_end"] + c // 2
        contact("ndiffc", vss_x, 0)
        contact("ndiffc", p.node_x, middle)
        contact("ndiffc", p.node_x, top)
        out.paint("psubdiff", p.ptap)
        contact("psubdiffcont", 0, 0)
        out.paint("li", Box(-c // 2 - li_end, -c // 2, vss_x + c // 2 + li_end, c // 2), "VSS")
        mcon(0, 0, "VSS")
        via1(0, 0, "VSS")

        # PMOS column and its n-tap
        pmos_x = p.pmos.centre[0]
        out.paint("pdiff", p.pmos)
        contact("pdiffc", pmos_x, 0)
        contact("pdiffc", pmos_x, middle)
        out.paint("nsubdiff", p.ntap)
        ntap_x = p.ntap.centre[0]
        contact("nsubdiffcont", ntap_x, 0)
        out.paint("li", Box(pmos_x - c // 2 - li_end, -c // 2, ntap_x + c // 2 + li_end, c // 2), "VDD")
        mcon(ntap_x, 0, "VDD")
        m1_half = r["mcon"] // 2 + r["m1_mcon_enclosure"]
        m1_end = r["mcon"] // 2 + r["m1_mcon_enclosure_end"]
        out.paint("m1", Box(ntap_x - m1_end, -m1_half, p.centre_x, m1_half), "VDD")
        via1(p.centre_x, 0, "VDD")

        # Inverter gate across both columns to its contact beyond the PMOS column
        cross_b = p.width - p.cross_a
        pad_long = c + 2 * r["poly_licon_enclosure_end"]
        pad_short = c + 2 * r["poly_licon_enclosure"]
        out.paint("poly", Box(p.nmos.x0 - r["poly_endcap"], p.row_b - down_l // 2, cross_b, p.row_b + down_l // 2), "QB")
        out.paint("poly", Box.centred(cross_b, p.row_b, pad_long, pad_short), "QB")
        contact("pc", cross_b, p.row_b)
        out.paint("li", Box.centred(cross_b, p.row_b, c, c + 2 * li_end), "QB")

        # Pass gate and its word line contact on the edge
        out.paint("poly", Box(-pad_short // 2, p.row_a - pass_l // 2, p.pass_column.x1 + r["poly_endcap"], p.row_a + pass_l // 2), "WL")
        out.paint("poly", Box.centred(0, p.row_a, pad_short, pad_long), "WL")
        contact("pc", 0, p.row_a)
        out.paint("li", Box(-c // 2, middle - c // 2, c // 2, p.row_a + c // 2 + li_end), "WL")
        mcon(0, middle, "WL")

        # Storage node from both columns to the other inverter's gate contact
        out.paint("li", Box(p.node_x - c // 2 - li_end, middle - c // 2, p.cross_a + c // 2, middle + c // 2), "Q")
        out.paint("li", Box(p.cross_a - c // 2, middle - c // 2, p.cross_a + c // 2, p.row_a + c // 2 + li_end), "Q")

        # Bit line contact on the edge
        out.paint("li", Box(p.node_x - c // 2, top - c // 2 - li_end, p.node_x + c // 2, top + c // 2 + li_end), "BL")
        mcon(p.node_x, top, "BL")
        via1(p.node_x, top, "BL")
        return out

    def layout(self, kit: Kit) -> Layout:
        r = kit.rules
        p = self.plan(kit)
        out = Layout(self.name)

        # Left half and its turned copy
        half = self.half(kit, p)
        out.extend(half)
        for shape in half.shapes:
            b = shape.box
            turned = Box(p.width - b.x1, p.height - b.y1, p.width - b.x0, p.height - b.y0)
            out.paint(shape.layer, turned, MIRRORED.get(shape.net, shape.net))

        # Shared n-well
        tap_half = p.ntap.height // 2
        well_margin = tap_half + r["nwell_ntap_enclosure"]
        out.paint("nwell", Box(p.nwell_left, -well_margin, p.width - p.nwell_left, p.height + well_margin))

        # Word line on met1, bit lines, supply and ground on met2
        m1_half = r["mcon"] // 2 + r["m1_mcon_enclosure"]
        m1_end = r["mcon"] // 2 + r["m1_mcon_enclosure_end"]
        out.paint("m1", Box(-m1_end, p.middle - m1_half, p.width + m1_end, p.middle + m1_half), "WL")
        line_half = r["via1"] // 2 + r["via1_enclosure_end"]
        reach = r["via1"] // 2
        lines = {"VSS": 0, "BL": p.node_x, "VDD": p.centre_x, "BLB": p.width - p.node_x}
        for net, x in lines.items():
            out.paint("m2", Box(x - line_half, -reach, x + line_half, p.height + reach), net)
        out.paint("m2", Box(p.width - line_half, -reach, p.width + line_half, p.height + reach), "VSS")

        # Ground rail on met3 joining the two ground lines, which meet only in the substrate otherwise
        rail = p.middle
        for x in (0, p.width):
            for layer, box in Router(kit, out).via2(x, rail):
                out.paint(layer, box, "VSS")
        rail_half = max(r["via2"] // 2 + r["m3_via2_enclosure"], r["m3_width"] // 2)
        out.paint("m3", Box(-rail_half, rail - rail_half, p.width + rail_half, rail + rail_half), "VSS")

        # Ports and probes
        for index, port in enumerate(PORTS):
            if port == "WL":
                out.label(port, "m1", Box(0, p.middle - m1_half, 300, p.middle + m1_half), index + 1)
            elif port == "VSS":
                # Clear of the word line's label, which Magic would otherwise take into the same port
                out.label(port, "m3", Box(350, rail - rail_half, 650, rail + rail_half), index + 1)
            else:
                x = lines[port]
                out.label(port, "m2", Box(x - line_half, p.middle - 150, x + line_half, p.middle + 150), index + 1)
        c = r["licon"]
        q_x = (p.node_x + p.pmos.centre[0]) // 2
        out.label("Q", "li", Box(q_x - c // 2, p.middle - c // 2, q_x + c // 2, p.middle + c // 2))
        out.label("QB", "li", Box(p.width - q_x - c // 2, p.middle - c // 2, p.width - q_x + c // 2, p.middle + c // 2))
        return out

    def tcl(self, kit: Kit) -> str:
        return magic_script(self.layout(kit))
