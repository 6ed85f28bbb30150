import pytest

from aralia.blocks import TfsPixel, TfsPixelGen1
from test_tfs_pixel import connection_misses, edited, parse_subcircuit

# DEVICE TABLE
# The self-reset reference of the architecture, D G S B. The latch S/SB takes the place of PC/VP.
TABLE = {
    "M2": ("pfet", "N", "RSTB", "VDD", "VDD"),
    "M3": ("nfet", "N", "X", "F", "VSS"),
    "M4": ("nfet", "F", "RSTB", "E", "VSS"),
    "M4B": ("nfet", "E", "SB", "VSS", "VSS"),
    "M5": ("nfet", "R1", "ROWACKB", "VSS", "VSS"),
    "M6": ("pfet", "X", "N", "VDD", "VDD"),
    "M7": ("nfet", "X", "N", "VSS", "VSS"),
    "M9": ("nfet", "COLREQB", "ROWACK", "C1", "VSS"),
    "M10": ("nfet", "C1", "X", "VSS", "VSS"),
    "M11": ("nfet", "ROWREQB", "X", "R1", "VSS"),
    "M12": ("nfet", "X", "S", "VSS", "VSS"),
    "M13": ("pfet", "S", "ROWACKB", "P1", "VDD"),
    "M14": ("pfet", "P1", "COLREQB", "VDD", "VDD"),
    "M15A": ("nfet", "S", "RST", "VSS", "VSS"),
    "M15B": ("nfet", "S", "RST", "VSS", "VSS"),
    "M16": ("pfet", "S", "SB", "K1", "VDD"),
    "M17A": ("nfet", "S", "SB", "VSS", "VSS"),
    "M17B": ("nfet", "S", "SB", "VSS", "VSS"),
    "M19": ("pfet", "N", "SB", "VDD", "VDD"),
    "M20": ("pfet", "K1", "RST", "VDD", "VDD"),
    "M21A": ("pfet", "SB", "S", "VDD", "VDD"),
    "M21B": ("pfet", "SB", "S", "VDD", "VDD"),
    "M22": ("nfet", "SB", "S", "VSS", "VSS"),
}
STACKS = [("M15A", "M15B"), ("M17A", "M17B"), ("M21A", "M21B")]
SERIES = {"F": {"M3", "M4"}, "E": {"M4", "M4B"}, "R1": {"M5", "M11"}, "C1": {"M9", "M10"}, "P1": {"M13", "M14"},
          "K1": {"M16", "M20"}}

# Devices of the same role in both pixels, gen1 name first
SHARED = {name: name for name in ("M2", "M3", "M4", "M5", "M6", "M7", "M9", "M10", "M11", "M12", "M13", "M14",
                                  "M15A", "M15B", "M16", "M17A", "M17B", "M20")}
SHARED |= {"M21A": "M1A", "M21B": "M1B", "M22": "M18"}


@pytest.fixture(scope="module")
def netlist(kit) -> str:
    return TfsPixelGen1().spice(kit)


@pytest.fixture(scope="module")
def reference(kit) -> str:
    return TfsPixel().spice(kit)


def misses(text: str) -> list[str]:
    return connection_misses(text, TABLE, STACKS, SERIES)


def test_schematic_matches_device_table(netlist):
    assert misses(netlist) == []


def test_schematic_name(netlist):
    assert parse_subcircuit(netlist).name == "tfs_pixel_gen1"


def test_shared_devices_have_the_sizes_of_tfs_pixel(netlist, reference):
    gen1, gen2 = parse_subcircuit(netlist).instances, parse_subcircuit(reference).instances
    for name, twin in SHARED.items():
        assert (gen1[name].parameters["w"], gen1[name].parameters["l"]) == \
            (gen2[twin].parameters["w"], gen2[twin].parameters["l"]), name
    assert gen1["D1"].parameters == gen2["D1"].parameters


def test_self_reset_path_is_long_channel(netlist, reference):
    gen1, gen2 = parse_subcircuit(netlist).instances, parse_subcircuit(reference).instances
    assert gen1["M19"].parameters["l"] >= gen2["M2"].parameters["l"]
    assert gen1["M4B"].parameters["l"] >= gen2["M17A"].parameters["l"]


@pytest.mark.parametrize("fault, expected", [
    (lambda t: edited(t, "XM4B", 2, "S"), "M4B: G is S, table says SB"),
    (lambda t: edited(t, "XM12", 2, "SB"), "M12: G is SB, table says S"),
    (lambda t: edited(t, "XM19", 2, "RSTB"), "M19: G is RSTB, table says SB"),
    (lambda t: edited(t, "XM6", 4, "VSS"), "M6: B is VSS, table says VDD"),
    (lambda t: edited(t, "XM20", 2, "RSTB"), "M20: G is RSTB, table says RST"),
], ids=["m4b_gate", "m12_gate", "m19_gate", "m6_body", "m20_gate"])
def test_planted_fault_is_reported(netlist, fault, expected):
    copy = fault(netlist)
    assert copy != netlist
    assert any(expected in miss for miss in misses(copy)), misses(copy)
