import re

import klayout.db as kdb
import pytest

from aralia.devices import Finger, MosStrip, Tap
from aralia.kit import KitError, RuleError, load_kit
from aralia.layout import Box, Layout, magic_script
from aralia.primitives import Dummies, MatchedPair, Tiler
from magic_run import DRC, drc_counts, run_magic

CARD = re.compile(r"X(\w+) (\w+) (\w+) (\w+) (\w+) (sky130_fd_pr__[np]fet_01v8) W=([\d.]+) L=([\d.]+)")


def cards(text: str) -> list[tuple]:
    lines = [line for line in text.splitlines() if line.strip()]
    matches = [CARD.fullmatch(line) for line in lines]
    assert all(matches), text
    return [m.groups() for m in matches]


def gate_centroids(drawn, region) -> dict[str, float]:
    """Mean x of each gate net's channels, taken from the drawn poly over the diffusion."""
    shapes = drawn.layout.shapes
    diff = region(shapes, "ndiff", "pdiff")
    poly = region(shapes, "poly")
    out = {}
    for pin in (p for p in drawn.pins if p.kind == "gate"):
        [finger] = [f for f in poly.each() if f.inside(kdb.Point(pin.x, pin.y))]
        channel = (kdb.Region(finger) & diff).bbox()
        out.setdefault(pin.net, []).append(channel.center().x)
    return {net: sum(xs) / len(xs) for net, xs in out.items()}


# MATCHED PAIR


def test_pair_devices(kit):
    devices = MatchedPair(width=1.0, length=0.5, fingers=2).devices(kit)
    assert [(d["name"], d["d"], d["g"], d["s"], d["b"], d["w"], d["l"]) for d in devices] == [
        ("MA1", "DA", "GA", "S", "VSS", 1.0, 0.5), ("MB1", "DB", "GB", "S", "VSS", 1.0, 0.5),
        ("MB2", "DB", "GB", "S", "VSS", 1.0, 0.5), ("MA2", "DA", "GA", "S", "VSS", 1.0, 0.5)]


def test_pair_spice_parses(kit):
    pair = MatchedPair("pfet_01v8", 0.84, 0.15, 3, "interdigitated", body="VDD", prefix="MP")
    lines = cards(pair.spice(kit))
    assert sorted(line[0] for line in lines) == ["MPA1", "MPA2", "MPA3", "MPB1", "MPB2", "MPB3"]
    assert {line[5:] for line in lines} == {("sky130_fd_pr__pfet_01v8", "0.84", "0.15")}
    assert {line[4] for line in lines} == {"VDD"}


@pytest.mark.parametrize("arrangement, fingers, lead, order", [
    ("interdigitated", 1, "A", "AB"),
    ("interdigitated", 2, "A", "AABB"),
    ("interdigitated", 3, "A", "ABBAAB"),
    ("interdigitated", 4, "B", "BBAABBAA"),
    ("common_centroid", 2, "A", "ABBA"),
    ("common_centroid", 2, "B", "BAAB"),
    ("common_centroid", 4, "A", "ABBAABBA"),
])
def test_pair_finger_order_shares_every_node(kit, region, arrangement, fingers, lead, order):
    pair = MatchedPair(fingers=fingers, arrangement=arrangement, lead=lead)
    assert pair.order == order
    devices = pair.devices(kit)
    assert "".join(d["name"][1] for d in devices) == order
    for left, right in zip(devices, devices[1:]):
        assert {left["d"], left["s"]} & {right["d"], right["s"]}

    shapes = pair.draw(kit).layout.shapes
    diff = region(shapes, "ndiff")
    assert diff.count() == 1
    assert (region(shapes, "poly") & diff).count() == 2 * fingers
    assert region(shapes, "ndiffc").count() == 2 * fingers + 1


@pytest.mark.parametrize("fingers", [2, 4])
@pytest.mark.parametrize("lead", ["A", "B"])
def test_common_centroid_from_the_poly(kit, region, fingers, lead):
    drawn = MatchedPair(fingers=fingers, lead=lead).draw(kit)
    centroids = gate_centroids(drawn, region)
    assert centroids["GA"] == centroids["GB"]


def test_interdigitated_centroids_differ(kit, region):
    centroids = gate_centroids(MatchedPair(fingers=2, arrangement="interdigitated").draw(kit), region)
    assert centroids["GA"] != centroids["GB"]


def test_pmos_pair_sits_in_a_well(kit, region):
    shapes = MatchedPair("pfet_01v8", body="VDD").draw(kit).layout.shapes
    pdiff = region(shapes, "pdiff")
    assert (pdiff.sized(kit.rules["nwell_pdiff_enclosure"]) - region(shapes, "nwell")).is_empty()


@pytest.mark.parametrize("change, error, message", [
    ({"width": 0.1}, RuleError, "under the diffusion width rule"),
    ({"length": 25.0}, RuleError, "has no model bin"),
    ({"device": "nodevice"}, RuleError, "unknown device 'nodevice'"),
    ({"arrangement": "spiral"}, RuleError, "arrangement must be one of"),
    ({"fingers": 3}, RuleError, "even finger count"),
    ({"fingers": 0, "arrangement": "interdigitated"}, RuleError, "at least one finger"),
    ({"drain_b": "DA"}, RuleError, "must be three nets"),
])
def test_pair_rejects(kit, change, error, message):
    with pytest.raises(error, match=message):
        MatchedPair(**change).spice(kit)


def test_pair_in_an_unknown_kit():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        MatchedPair().spice(load_kit("nokit"))


# DUMMIES


def grounded_pair(**change) -> MatchedPair:
    return MatchedPair(**{"arrangement": "interdigitated", "source": "VSS"} | change)


def test_dummies_tie_every_terminal_to_the_rail(kit, region):
    dummies = Dummies(grounded_pair(length=0.5).strip)
    devices = dummies.devices(kit)
    assert [d["name"] for d in devices] == ["MDUMMY1", "MA1", "MA2", "MB1", "MB2", "MDUMMY2"]
    for end in (devices[0], devices[-1]):
        assert (end["d"], end["g"], end["s"], end["b"]) == ("VSS", "VSS", "VSS", "VSS")
        assert (end["w"], end["l"]) == (0.84, 0.5)
    assert [line[0] for line in cards(dummies.spice(kit))] == [d["name"] for d in devices]

    drawn = dummies.draw(kit)
    nodes = [p.net for p in sorted(drawn.pins, key=lambda p: p.x) if p.kind == "diff"]
    assert nodes == ["VSS", "VSS", "DA", "VSS", "DB", "VSS", "VSS"]
    shapes = drawn.layout.shapes
    diff = region(shapes, "ndiff")
    assert diff.count() == 1
    assert (region(shapes, "poly") & diff).count() == 6


def test_pmos_dummies_on_the_supply(kit):
    pair = grounded_pair(device="pfet_01v8", source="VDD", body="VDD")
    ends = Dummies(pair.strip, rail="VDD").devices(kit)[::5]
    assert {(d["d"], d["g"], d["s"]) for d in ends} == {("VDD", "VDD", "VDD")}


@pytest.mark.parametrize("nodes, message", [
    (["A", "VSS", "VSS"], "starts on A"),
    (["VSS", "VSS", "B"], "ends on B"),
])
def test_dummies_need_the_rail_at_both_ends(nodes, message):
    row = MosStrip("nfet_01v8", 0.42, [Finger("M1", "G", 0.15), Finger("M2", "G", 0.15)], nodes, "VSS")
    with pytest.raises(RuleError, match=f"{message}, not on the rail VSS"):
        Dummies(row)


def test_dummies_beside_a_common_centroid_fail():
    with pytest.raises(RuleError, match="starts on DA"):
        Dummies(MatchedPair(source="VSS").strip)


# TILER

PORTS = ("BL", "BLB", "WL", "VDD", "VSS")


def bit_nets(row: int, column: int) -> dict[str, str]:
    return {"BL": f"BL{column}", "BLB": f"BLB{column}", "WL": f"WL{row}", "VDD": "VDD", "VSS": "VSS"}


def test_tiler_names_and_orientations():
    tiler = Tiler("bitcell", PORTS, (1200, 1600), bit_nets, rows=2, columns=3, mirror_rows=True, mirror_columns=True)
    assert [(p.name, p.orientation, p.x, p.y) for p in tiler.placements()] == [
        ("bit_r0_c0", "0", 0, 0), ("bit_r0_c1", "h", 2400, 0), ("bit_r0_c2", "0", 2400, 0),
        ("bit_r1_c0", "v", 0, 3200), ("bit_r1_c1", "180", 2400, 3200), ("bit_r1_c2", "v", 2400, 3200)]
    assert tiler.tcl().splitlines()[2] == ("box values 2.400um 0.000um 2.400um 0.000um; "
                                           "getcell bitcell h child 0 0; identify bit_r0_c1")


def test_tiler_spice_follows_the_tcl():
    tiler = Tiler("bitcell", PORTS, (1200, 1600), bit_nets, rows=2, columns=3, mirror_rows=True)
    ports = [f"{n}{c}" for c in range(3) for n in ("BL", "BLB")] + ["WL0", "WL1", "VDD", "VSS"]
    text = tiler.spice("array", ports)
    placed = re.findall(r"identify (\w+)", tiler.tcl())
    lines = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert [line[0] for line in lines] == [f"X{name}" for name in placed]
    assert lines[5] == ["Xbit_r1_c2", "BL2", "BLB2", "WL1", "VDD", "VSS", "bitcell"]
    assert text.splitlines()[0] == ".subckt array"
    assert " ".join(line[2:] for line in text.splitlines() if line.startswith("+")).split() == ports
    assert text.rstrip().endswith(".ends array")


def test_tiler_takes_a_mapping():
    nets = {(0, c): {"A": f"N{c}"} for c in range(2)}
    tiler = Tiler("unit", ("A",), (500, 500), nets, columns=2, prefix="cell")
    assert "Xcell_r0_c1 N1 unit" in tiler.spice("row", ["N0", "N1"])


@pytest.mark.parametrize("change, message", [
    ({"rows": 0}, "at least one row and one column"),
    ({"columns": -1}, "at least one row and one column"),
    ({"pitch": (0, 1600)}, "pitch must be two positive"),
    ({"pitch": (1200, -5)}, "pitch must be two positive"),
    ({"nets": lambda r, c: {k: v for k, v in bit_nets(r, c).items() if k != "WL"}}, "bit_r0_c0 misses port WL"),
    ({"nets": lambda r, c: bit_nets(r, c) | {"BODY": "VSS"}}, "names BODY, which bitcell does not have"),
    ({"nets": {(0, 0): bit_nets(0, 0)}}, "no net map for bit_r0_c1"),
])
def test_tiler_rejects(change, message):
    with pytest.raises(RuleError, match=message):
        fields = {"cell": "bitcell", "cell_ports": PORTS, "pitch": (1200, 1600), "nets": bit_nets, "columns": 2}
        Tiler(**fields | change)


def test_tiler_port_on_no_instance_fails():
    with pytest.raises(RuleError, match="port BL7 meets no instance"):
        Tiler("bitcell", PORTS, (1200, 1600), bit_nets).spice("array", ["BL0", "BL7"])


# MAGIC


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_pair_with_dummies_passes_magic_drc(kit, tmp_path, device):
    r = kit.rules
    rail, kind = ("VSS", "p") if device == "nfet_01v8" else ("VDD", "n")
    row = Dummies(grounded_pair(device=device, source=rail, body=rail, fingers=2).strip, rail=rail).draw(kit)
    body = row.bbox()
    tap = Tap(kind, body.width / 1000, rail).draw(kit)
    tap = tap.moved(body.x0, body.y0 - r["diff_space"] - tap.bbox().y1)
    cell = Layout("pair")
    cell.extend(row.layout)
    cell.extend(tap.layout)
    if kind == "n":
        cell.paint("nwell", cell.bbox({"pdiff"}).union(tap.bbox()).grown(r["nwell_ntap_enclosure"]))
    stdout = run_magic(kit, tmp_path, magic_script(cell) + DRC)
    assert drc_counts(stdout) == {"pair": ""}


def test_tiler_mirrors_in_magic(kit, tmp_path):
    # The rails straddle the top and right edges and the pads sit near the bottom and left edges, so
    # only the mirrored array keeps each pad clear of its neighbour's rail.
    width, height = 2000, 1500
    unit = Layout("unit")
    unit.paint("m1", Box(0, height - 150, width, height + 150))
    unit.paint("m1", Box(400, 200, 700, 500))
    unit.paint("m2", Box(width - 150, 0, width + 150, height))
    unit.paint("m2", Box(200, 400, 500, 700))
    script = magic_script(unit) + "save unit\n"
    for name, mirror in (("tiles", True), ("plain", False)):
        tiler = Tiler("unit", ("A",), (width, height), lambda r, c: {"A": "A"}, 2, 2, mirror, mirror, "u")
        script += f"load {name}\n" + tiler.tcl() + DRC + f"save {name}\n"
    counts = drc_counts(run_magic(kit, tmp_path, script))
    assert counts["tiles"] == ""
    assert counts["plain"] != ""

    text = (tmp_path / "tiles.mag").read_text()
    scale = 10
    if found := re.search(r"^magscale (\d+) (\d+)", text, re.MULTILINE):
        scale = 10 * int(found[1]) / int(found[2])
    uses = re.findall(r"^use unit +(\w+)\n.*\ntransform (.+)$", text, re.MULTILINE)
    placed = {name: tuple(int(v) for v in transform.split()) for name, transform in uses}
    assert sorted(placed) == ["u_r0_c0", "u_r0_c1", "u_r1_c0", "u_r1_c1"]
    for name, (a, b, c, d, e, f) in placed.items():
        row, column = int(name[3]), int(name[6])
        slot = Box(column * width, row * height, (column + 1) * width, (row + 1) * height)
        corners = [(a * x + b * y + c * scale, d * x + e * y + f * scale) for x, y in ((0, 0), (width, height))]
        xs, ys = sorted(x for x, _ in corners), sorted(y for _, y in corners)
        assert Box(xs[0], ys[0], xs[1], ys[1]) == slot, name
