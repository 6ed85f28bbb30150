from dataclasses import dataclass

from ..devices import Finger, MosStrip
from ..primitives import PowerSwitch
from .tfs_pixel import TfsPixel


@dataclass
class TfsPixelGen1(TfsPixel):
    """The self-reset reference: the event generator of tfs_pixel on VDD, with a self-reset latch."""

    name: str = "tfs_pixel_gen1"

    probes = ("N", "X", "S", "SB")
    order = ("M2", "M3", "M4", "M4B", "M5", "M6", "M7", "M9", "M10", "M11", "M12", "M13", "M14",
             "M15A", "M15B", "M16", "M17A", "M17B", "M19", "M20", "M21A", "M21B", "M22")
    nmos_row = ("feedback_row", "request_row", "column_row")
    wells = ((("power_off", "keeper", "reset", "event"), "VDD"),)
    beside_photodiode = ("clear", "keeper_n", "enable")

    # NETLIST

    # The latch inverter is the power gate's stack, driving only SB
    def power_switch(self) -> PowerSwitch:
        w, l = self.sizes.power_gate
        return PowerSwitch(w, l, 2, "S", "VDD", "SB", ("M21A", "M21B"))

    def strips(self) -> dict[str, MosStrip]:
        s = self.sizes
        n, p = "nfet_01v8", "pfet_01v8"
        return {
            "feedback_row": MosStrip(n, s.feedback[0], [
                Finger("M3", "X", s.feedback[1], "top"), Finger("M4", "RSTB", s.feedback_enable[1], "bottom")],
                ["N", "F", "E"], "VSS", [True, False, True]),
            "request_row": MosStrip(n, s.request[0], [
                Finger("M5", "ROWACKB", s.request[1], "top", flip=True), Finger("M11", "X", s.request[1], "bottom", flip=True)],
                ["VSS", "R1", "ROWREQB"], "VSS", [True, False, True]),
            "column_row": MosStrip(n, s.request[0], [
                Finger("M9", "ROWACK", s.request[1], "top"), Finger("M10", "X", s.request[1], "bottom"),
                Finger("M7", "N", s.event_n[1], "top", flip=True), Finger("M12", "S", s.pull_down[1], "bottom"),
                Finger("M22", "S", s.pull_down[1], "top", flip=True)],
                ["COLREQB", "C1", "VSS", "X", "VSS", "SB"], "VSS", [True, False, True, True, True, True]),
            "clear": MosStrip(n, s.pc_reset[0], [
                Finger("M15A", "RST", s.pc_reset[1], "top"), Finger("M15B", "RST", s.pc_reset[1], "top")],
                ["S", "m15_1", "VSS"], "VSS", [True, False, True], joined=True),
            "keeper_n": MosStrip(n, s.keeper_n[0], [
                Finger("M17A", "SB", s.keeper_n[1], "top"), Finger("M17B", "SB", s.keeper_n[1], "top")],
                ["S", "m17_1", "VSS"], "VSS", [True, False, True], joined=True),
            "enable": MosStrip(n, s.latch_enable[0], [
                Finger("M4B", "SB", s.latch_enable[1], "top", flip=True)], ["VSS", "E"], "VSS", joined=True),
            "power_off": MosStrip(p, s.power_off[0], [
                Finger("M14", "COLREQB", s.power_off[1], "bottom", flip=True), Finger("M13", "ROWACKB", s.power_off[1], "top", flip=True)],
                ["VDD", "P1", "S"], "VDD", [True, False, True]),
            "keeper": MosStrip(p, s.keeper_p[0], [
                Finger("M16", "SB", s.keeper_p[1], "top"), Finger("M20", "RST", s.keeper_switch[1], "bottom")],
                ["S", "K1", "VDD"], "VDD", [True, False, True]),
            "reset": MosStrip(p, s.reset[0], [
                Finger("M2", "RSTB", s.reset[1], "bottom", flip=True), Finger("M19", "SB", s.self_reset[1], "top")],
                ["VDD", "N", "VDD"], "VDD"),
            "event": MosStrip(p, s.event_p[0], [Finger("M6", "N", s.event_p[1], "top", flip=True)], ["VDD", "X"], "VDD"),
        }
