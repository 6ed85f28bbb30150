import re

import klayout.db as kdb
import pytest

from aralia.devices import Finger, MosStrip
from aralia.kit import RuleError
from aralia.layout import Box, Label, Layout, Shape, magic_script
from aralia.primitives import GuardRing, PowerSwitch

PAINT = re.compile(r"box values (\S+)um (\S+)um (\S+)um (\S+)um; paint (\w+)")


def painted(tcl: str) -> list[Shape]:
    out = []
    for line in tcl.splitlines():
        match = PAINT.fullmatch(line)
        if match:
            x0, y0, x1, y1 = (round(float(v) * 1000) for v in match.groups()[:4])
            out.append(Shape(match.group(5), Box(x0, y0, x1, y1)))
    return out


def database_box(box: Box) -> kdb.Box:
    return kdb.Box(box.x0, box.y0, box.x1, box.y1)


def spice_cards(text: str) -> dict[str, list[str]]:
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.startswith("X")}


# LAYOUT AND TCL


def test_magic_script_paints_each_shape_in_microns():
    layout = Layout("cell")
    layout.paint("ndiff", Box(0, 0, 420, 150))
    layout.paint("poly", Box(-85, -130, 85, 280))
    tcl = magic_script(layout)
    assert "cellname rename (UNNAMED) cell" in tcl
    assert "box values 0.000um 0.000um 0.420um 0.150um; paint ndiff" in tcl.splitlines()
    assert "box values -0.085um -0.130um 0.085um 0.280um; paint poly" in tcl.splitlines()
    assert painted(tcl) == [Shape("ndiff", Box(0, 0, 420, 150)), Shape("poly", Box(-85, -130, 85, 280))]


def test_magic_script_labels_ports():
    layout = Layout("cell")
    layout.paint("m2", Box(0, 0, 20000, 260))
    layout.labels.append(Label("VSS", "m2", Box(0, 0, 300, 260), 2))
    layout.labels.append(Label("N", "m2", Box(0, 0, 300, 260)))
    lines = magic_script(layout).splitlines()
    vss = lines.index("label VSS c m2")
    assert lines[vss - 1] == "box values 0.000um 0.000um 0.300um 0.260um"
    assert lines[vss + 1] == "port make 2"
    probe = lines.index("label N c m2")
    assert not any(line.startswith("port") for line in lines[probe + 1:])


def test_bbox_takes_the_extremes_in_either_order():
    low, high = Box(-500, 100, 200, 300), Box(0, -40, 900, 250)
    for shapes in ([low, high], [high, low]):
        layout = Layout("cell")
        for box in shapes:
            layout.paint("m1", box)
        assert layout.bbox() == Box(-500, -40, 900, 300)


def test_bbox_of_an_empty_layer_fails():
    layout = Layout("cell")
    layout.paint("m1", Box(0, 0, 10, 10))
    with pytest.raises(ValueError, match="nothing drawn on \\['m2'\\]"):
        layout.bbox({"m2"})


def test_inverted_box_fails():
    with pytest.raises(ValueError, match="inverted box"):
        Box(10, 0, 0, 10)


def test_gap_is_symmetric_and_diagonal():
    a, b = Box(0, 0, 100, 100), Box(400, 500, 600, 700)
    assert a.gap(b) == b.gap(a) == 500
    c = Box(250, 0, 300, 100)
    assert a.gap(c) == c.gap(a) == 150
    assert a.gap(Box(50, 50, 200, 200)) < 0


# POWER SWITCH


def test_power_switch_spice_is_a_series_stack(kit):
    cards = spice_cards(PowerSwitch(width=1.0, length=0.6).spice(kit))
    assert set(cards) == {"XM1A", "XM1B"}
    upper, lower = cards["XM1A"], cards["XM1B"]
    assert upper[:2] == ["VP", "PC"] and lower[1:4] == ["PC", "VDD", "VDD"]
    assert upper[2] == lower[0] and upper[2] not in ("VP", "PC", "VDD")
    assert upper[3] == "VDD"
    for card in (upper, lower):
        assert card[4:] == ["sky130_fd_pr__pfet_01v8", "W=1", "L=0.6"]


def test_power_switch_devices_carry_sizes(kit):
    devices = PowerSwitch(width=0.84, length=0.5).devices(kit)
    assert [(d["name"], d["w"], d["l"], d["b"]) for d in devices] == [("M1A", 0.84, 0.5, "VDD"), ("M1B", 0.84, 0.5, "VDD")]


def test_power_switch_stack_of_three_has_two_inner_nodes(kit):
    devices = PowerSwitch(stack=3, names=("MA", "MB", "MC")).devices(kit)
    chain = [devices[0]["d"]] + [d["s"] for d in devices]
    assert chain[0] == "VP" and chain[-1] == "VDD"
    assert len(set(chain)) == 4
    assert all(devices[i]["s"] == devices[i + 1]["d"] for i in range(2))


def test_power_switch_names_must_match_stack():
    with pytest.raises(RuleError, match="a stack of 3 needs 3 device names, got 2"):
        PowerSwitch(stack=3)


def test_power_switch_rejects_short_channel(kit):
    with pytest.raises(RuleError, match="L = 0.1 um is under the poly width rule"):
        PowerSwitch(length=0.1).spice(kit)


def test_power_switch_drawing(kit, region):
    width, length = 1000, 600
    drawn = PowerSwitch(width=1.0, length=0.6).draw(kit)
    shapes = painted(magic_script(drawn.layout))
    assert {"pdiff", "pdiffc", "poly", "pc", "nwell", "nsubdiff", "nsubdiffcont", "li", "m1"} <= {s.layer for s in shapes}

    # diffusion and gates
    pdiff = region(shapes, "pdiff")
    assert pdiff.count() == 1 and pdiff.bbox().height() == width
    gates = region(shapes, "poly") & pdiff
    assert gates.count() == 2
    assert sorted((g.bbox().width(), g.bbox().height()) for g in gates.each()) == [(length, width)] * 2

    # one poly net
    assert region(shapes, "poly").count() == 1
    assert region(shapes, "pc").count() == 1

    # well and tap
    rule = kit.rules["nwell_pdiff_enclosure"]
    nwell = region(shapes, "nwell")
    assert nwell.count() == 1
    assert (pdiff.sized(rule) - nwell).is_empty()
    assert not (pdiff.sized(rule + 5) - nwell).is_empty()
    tap = region(shapes, "nsubdiff", "nsubdiffcont")
    assert tap.count() == 1
    assert (tap.sized(kit.rules["nwell_ntap_enclosure"]) - nwell).is_empty()
    assert (tap & pdiff).is_empty()
    assert {p.net for p in drawn.pins if p.kind == "tap"} == {"VDD"}


def test_power_switch_series_node_has_no_contact(kit, region):
    drawn = PowerSwitch(width=0.84, length=0.5).draw(kit)
    contacts = region(drawn.layout.shapes, "pdiffc")
    assert contacts.count() == 2
    assert sorted(p.net for p in drawn.pins if p.kind == "diff") == ["VDD", "VP"]
    heights = {c.bbox().height() for c in contacts.each()}
    assert heights == {840 - 2 * kit.rules["diff_licon_enclosure_end"]}


# GUARD RING


def test_guard_ring_is_closed_round_the_region(kit, region):
    ring = GuardRing(4.0, 3.0, space=0.3, width=0.41)
    drawn = ring.draw(kit)
    diff = region(drawn.layout.shapes, "psubdiff")
    assert diff.count() == 1
    holes = diff.holes()
    assert holes.count() == 1
    assert holes.bbox() == database_box(Box(-300, -300, 4300, 3300))
    assert holes.area() == 4600 * 3600
    assert diff.bbox() == database_box(Box(-710, -710, 4710, 3710))
    li = [s for s in drawn.layout.shapes if s.layer == "li"]
    assert {s.net for s in li} == {"VSS"}
    assert (diff - region(li, "li")).is_empty()


def test_guard_ring_has_contacts_on_four_sides(kit, region):
    drawn = GuardRing(4.0, 3.0, space=0.3, width=0.41).draw(kit)
    shapes = painted(magic_script(drawn.layout))
    cuts = [s.box for s in shapes if s.layer == "psubdiffcont"]
    licon = kit.rules["licon"]
    below = [c for c in cuts if c.y1 <= -300]
    above = [c for c in cuts if c.y0 >= 3300]
    left = [c for c in cuts if c.x1 <= -300]
    right = [c for c in cuts if c.x0 >= 4300]
    assert len(below) == len(above) == len(left) == len(right) == 1
    assert below[0].height == above[0].height == left[0].width == right[0].width == licon
    assert below[0].width > 4000 and left[0].height > 3000
    assert (region(shapes, "psubdiffcont") - region(shapes, "psubdiff")).is_empty()


def test_n_ring_sits_in_an_nwell(kit, region):
    drawn = GuardRing(2.0, 2.0, net="VDD", kind="n").draw(kit)
    tap = region(drawn.layout.shapes, "nsubdiff")
    assert tap.count() == 1 and region(drawn.layout.shapes, "psubdiff").is_empty()
    assert (tap.sized(kit.rules["nwell_ntap_enclosure"]) - region(drawn.layout.shapes, "nwell")).is_empty()


@pytest.mark.parametrize("kind", ["x", "P", ""])
def test_guard_ring_kind(kind):
    with pytest.raises(RuleError, match="kind must be 'p' or 'n'"):
        GuardRing(2.0, 2.0, kind=kind)


def test_guard_ring_width_limit(kit):
    GuardRing(2.0, 2.0, width=0.29).draw(kit)
    with pytest.raises(RuleError, match="0.285 um is too narrow for its contacts"):
        GuardRing(2.0, 2.0, width=0.285).draw(kit)


def test_guard_ring_width_off_grid(kit):
    with pytest.raises(RuleError, match="off the 5 nm grid"):
        GuardRing(2.0, 2.0, width=0.413).draw(kit)


def test_guard_ring_at_diffusion_spacing_passes(kit):
    GuardRing(2.0, 2.0, space=0.27).draw(kit)


def test_guard_ring_far_under_spacing_fails(kit):
    with pytest.raises(RuleError, match="0.125 um from its region is under the tap spacing rule"):
        GuardRing(2.0, 2.0, space=0.125).draw(kit)


def test_guard_ring_just_under_spacing_fails(kit):
    with pytest.raises(RuleError, match="under the tap spacing rule"):
        GuardRing(2.0, 2.0, space=0.265).draw(kit)


# MOS STRIP


def strip(nodes, contacted=None, device="nfet_01v8"):
    fingers = [Finger("MA", "GA", 0.15), Finger("MB", "GB", 0.5, "bottom")]
    return MosStrip(device, 0.42, fingers, nodes, "VSS", contacted)


@pytest.mark.parametrize("nodes", [["A", "B"], ["A", "B", "C", "D"]])
def test_strip_needs_one_node_more_than_fingers(nodes):
    with pytest.raises(RuleError, match=f"2 fingers need 3 nodes, got {len(nodes)}"):
        strip(nodes)


@pytest.mark.parametrize("contacted", [[False, True, True], [True, True, False]])
def test_strip_needs_end_contacts(contacted):
    with pytest.raises(RuleError, match="end nodes of a strip need contacts"):
        strip(["A", "B", "C"], contacted)


def test_strip_contact_flags_match_nodes():
    with pytest.raises(RuleError):
        strip(["A", "B", "C"], [True, False, True, True])


def test_strip_unknown_device():
    with pytest.raises(RuleError, match="unknown device 'nodevice'"):
        strip(["A", "B", "C"], device="nodevice")


def test_strip_draws_fingers_and_contacts(kit, region):
    drawn = strip(["A", "B", "C"], [True, False, True]).draw(kit)
    shapes = painted(magic_script(drawn.layout))
    diff = region(shapes, "ndiff")
    assert diff.count() == 1 and diff.bbox().height() == 420
    gates = region(shapes, "poly") & diff
    assert sorted(g.bbox().width() for g in gates.each()) == [150, 500]
    assert region(shapes, "ndiffc").count() == 2
    assert sorted((p.net, p.kind) for p in drawn.pins) == [("A", "diff"), ("C", "diff"), ("GA", "gate"), ("GB", "gate")]
    pads = {p.net: p.y for p in drawn.pins if p.kind == "gate"}
    assert pads["GA"] > 420 and pads["GB"] < 0


def test_strip_devices(kit):
    devices = strip(["A", "B", "C"], [True, False, True]).devices(kit)
    assert [(d["name"], d["d"], d["g"], d["s"], d["w"], d["l"]) for d in devices] == [
        ("MA", "A", "GA", "B", 0.42, 0.15), ("MB", "B", "GB", "C", 0.42, 0.5)]


# JOINED GATES


def joined_strip(gates=("G", "G"), pads=("top", "top"), pad_at=0.5):
    fingers = [Finger(f"M{i}", gate, 1.0, pad) for i, (gate, pad) in enumerate(zip(gates, pads))]
    return MosStrip("nfet_01v8", 0.42, fingers, ["A", "m", "B"], "VSS", [True, False, True], joined=True, pad_at=pad_at)


def test_joined_strip_has_one_gate_contact(kit, region):
    drawn = joined_strip().draw(kit)
    gate_pins = [p for p in drawn.pins if p.kind == "gate"]
    assert [p.net for p in gate_pins] == ["G"]
    assert region(drawn.layout.shapes, "pc").count() == 1
    assert region(drawn.layout.shapes, "poly").count() == 1


def test_joined_pad_moves_along_the_bar(kit):
    left, right = (next(p.x for p in joined_strip(pad_at=a).draw(kit).pins if p.kind == "gate") for a in (0.0, 1.0))
    assert right - left > 1000


@pytest.mark.parametrize("gates, pads", [(("G", "H"), ("top", "top")), (("G", "G"), ("top", "bottom"))])
def test_joined_gates_need_one_net_and_side(gates, pads):
    with pytest.raises(RuleError, match="joined gates need one gate net"):
        joined_strip(gates, pads)


@pytest.mark.parametrize("pad_at", [-0.05, 1.05])
def test_joined_pad_outside_the_bar_fails(pad_at):
    with pytest.raises(RuleError, match="outside the gate bar"):
        joined_strip(pad_at=pad_at)
