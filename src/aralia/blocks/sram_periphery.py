from dataclasses import dataclass

from ..devices import Finger, MosStrip
from ..kit import Kit
from ..primitives import MatchedPair
from ..spice import render

NMOS, PMOS = "nfet_01v8", "pfet_01v8"


def single(device: str, name: str, width: float, drain: str, gate: str, source: str, body: str,
           length: float = 0.15) -> MosStrip:
    return MosStrip(device, width, [Finger(name, gate, length)], [drain, source], body)


def stack(device: str, width: float, fingers: list[tuple[str, str]], nodes: list[str], body: str) -> MosStrip:
    """Devices in series on one diffusion, from the first node to the last."""
    return MosStrip(device, width, [Finger(name, gate, 0.15) for name, gate in fingers], nodes, body,
                    [True] + [False] * (len(fingers) - 1) + [True])


def subckt(kit: Kit, name: str, ports: tuple[str, ...], parts: list) -> str:
    devices = [d for part in parts for d in part.devices(kit)]
    return render("subckt.spice.j2", name=name, ports=ports, devices=devices)


@dataclass
class Precharge:
    """Pulls both bit lines to the supply and equalises them while PCB is low."""

    width: float = 1.0
    equaliser_width: float = 0.5
    name: str = "sram_precharge"
    ports = ("BL", "BLB", "PCB", "VDD")

    def spice(self, kit: Kit) -> str:
        pair = MatchedPair(PMOS, self.width, 0.15, 1, "interdigitated", "A", "BL", "BLB", "PCB", "PCB", "VDD", "VDD", "MP")
        equaliser = single(PMOS, "MEQ", self.equaliser_width, "BL", "PCB", "BLB", "VDD")
        return subckt(kit, self.name, self.ports, [pair, equaliser])


@dataclass
class WriteDriver:
    """While WE is high, pulls BLB low to write a 1 on D and BL low to write a 0."""

    width: float = 1.0
    name: str = "sram_write_driver"
    ports = ("BL", "BLB", "D", "WE", "VDD", "VSS")

    def spice(self, kit: Kit) -> str:
        inverter = [single(PMOS, "MIP", 0.84, "DB", "D", "VDD", "VDD"), single(NMOS, "MIN", 0.42, "DB", "D", "VSS", "VSS")]
        low = stack(NMOS, self.width, [("MWL", "WE"), ("MDL", "DB")], ["BL", "low_bl", "VSS"], "VSS")
        high = stack(NMOS, self.width, [("MWH", "WE"), ("MDH", "D")], ["BLB", "low_blb", "VSS"], "VSS")
        return subckt(kit, self.name, self.ports, [*inverter, low, high])


@dataclass
class SenseAmplifier:
    """A latch that follows the bit lines through PMOS isolation gates and resolves when SAE rises.

    SO follows BL and SOB follows BLB, so a cell holding a 1 (Q high) leaves SO high.
    """

    width: float = 1.0
    tail_width: float = 2.0
    name: str = "sram_sense"
    ports = ("BL", "BLB", "SAE", "SO", "SOB", "VDD", "VSS")

    def spice(self, kit: Kit) -> str:
        down = MatchedPair(NMOS, self.width, 0.15, 2, "common_centroid", "A", "SO", "SOB", "SOB", "SO", "TAIL", "VSS", "MN")
        up = MatchedPair(PMOS, self.width, 0.15, 2, "common_centroid", "A", "SO", "SOB", "SOB", "SO", "VDD", "VDD", "MU")
        tail = single(NMOS, "MT", self.tail_width, "TAIL", "SAE", "VSS", "VSS")
        isolation = [single(PMOS, "MIA", self.width, "BL", "SAE", "SO", "VDD"),
                     single(PMOS, "MIB", self.width, "BLB", "SAE", "SOB", "VDD")]
        return subckt(kit, self.name, self.ports, [down, up, tail, *isolation])


@dataclass
class WordLineDriver:
    """Two inverters from the decoded select input to the word line."""

    width: float = 1.0
    name: str = "sram_word_driver"
    ports = ("IN", "WL", "VDD", "VSS")

    def spice(self, kit: Kit) -> str:
        first = [single(PMOS, "MP1", 0.84, "INB", "IN", "VDD", "VDD"), single(NMOS, "MN1", 0.42, "INB", "IN", "VSS", "VSS")]
        last = [single(PMOS, "MP2", 2 * self.width, "WL", "INB", "VDD", "VDD"),
                single(NMOS, "MN2", self.width, "WL", "INB", "VSS", "VSS")]
        return subckt(kit, self.name, self.ports, [*first, *last])


PERIPHERY = (Precharge(), WriteDriver(), SenseAmplifier(), WordLineDriver())


def periphery_spice(kit: Kit) -> str:
    return "\n".join(part.spice(kit) for part in PERIPHERY)
