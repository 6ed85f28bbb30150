import klayout.db as kdb
import pytest

from aralia.gds import Gds, GdsError
from aralia.guard import check, main, widths
from aralia.kit import SKY130_GDS


def verdict(path) -> list[tuple[bool, float | None, str | None]]:
    return [(ring.ok, ring.width_um, ring.net) for ring in check(Gds(path))]


def test_closed_ring_on_vss_passes(diode_gds, capsys):
    path = diode_gds([{"x": 1000, "y": 1000}])
    assert verdict(path) == [(True, pytest.approx(0.41), "VSS")]
    assert main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "closed p+ ring 0.410 um wide on VSS" in out
    assert out.splitlines()[-1] == "guard ring check: PASS, 1 photodiodes"


def test_ring_with_a_one_grid_gap_fails(diode_gds, capsys):
    path = diode_gds([{"x": 1000, "y": 1000, "gap": 5}])
    [ring] = check(Gds(path))
    assert ring.problems == ["has no closed p+ tap ring around it"]
    assert main([str(path)]) == 1
    assert "photodiode at (1.000, 1.000) um has no closed p+ tap ring around it" in capsys.readouterr().out


def test_missing_ring_fails(diode_gds):
    path = diode_gds([{"x": 1000, "y": 1000, "width": 0}])
    assert main([str(path)]) == 1


def test_ring_just_wide_enough_passes(diode_gds):
    assert verdict(diode_gds([{"x": 1000, "y": 1000, "width": 290}])) == [(True, pytest.approx(0.29), "VSS")]


def test_ring_just_too_narrow_fails(diode_gds):
    [ring] = check(Gds(diode_gds([{"x": 1000, "y": 1000, "width": 285}])))
    assert ring.problems == ["has a ring only 0.285 um wide, under the 0.290 um that a row of contacts needs"]


def cut(path, box: kdb.Box, *layers: str):
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    for name in layers:
        index = layout.find_layer(*SKY130_GDS[name])
        kept = kdb.Region(top.shapes(index)) - kdb.Region(box)
        top.shapes(index).clear()
        top.shapes(index).insert(kept)
    layout.write(str(path))


def test_a_notch_narrows_the_ring_where_it_is(diode_gds):
    outer_top = 1000 + 10000 + 300 + 410
    path = diode_gds([{"x": 1000, "y": 1000}])
    cut(path, kdb.Box(6000, outer_top - 130, 6500, outer_top), "tap", "psdm")
    [ring] = check(Gds(path))
    assert ring.width_um == pytest.approx(0.28)
    assert not ring.ok


def test_a_jog_narrows_the_ring_to_the_overlap_of_its_two_parts(diode_gds):
    raised = kdb.Box(6000, 11710, 11710, 11910)
    path = diode_gds([{"x": 1000, "y": 1000}], covers=[("tap", raised), ("psdm", raised)])
    cut(path, kdb.Box(6000, 11300, 11300, 11500), "tap", "psdm")
    [ring] = check(Gds(path))
    assert ring.width_um == pytest.approx(0.21)
    assert ring.problems == ["has a ring only 0.210 um wide, under the 0.290 um that a row of contacts needs"]


def test_a_plain_ring_measures_only_its_sides():
    hole = kdb.Box(0, 0, 10600, 10600)
    [ring] = (kdb.Region(hole.enlarged(410, 410)) - kdb.Region(hole)).each()
    across = kdb.Region(ring).width_check(20000)
    assert 11420 in [pair.distance() for pair in across.each()]
    assert sorted(widths(ring)) == [410] * 4


def octagon(half: int, corner: int) -> kdb.Polygon:
    points = [(-half + corner, -half), (half - corner, -half), (half, -half + corner), (half, half - corner),
              (half - corner, half), (-half + corner, half), (-half, half - corner), (-half, -half + corner)]
    return kdb.Polygon([kdb.Point(x, y) for x, y in points])


@pytest.mark.parametrize("corner, ok", [(810, False), (809, True)])
def test_a_45_degree_side_keeps_its_width_off_the_grid(diode_gds, corner, ok):
    tap = kdb.Region(octagon(5710, corner)) - kdb.Region(octagon(5300, 400))
    path = diode_gds([{"x": -5000, "y": -5000, "width": 0, "net": None}], covers=[("tap", tap), ("psdm", tap)])
    [ring] = check(Gds(path))
    assert ring.width_um == pytest.approx((2 * 410 + 400 - corner) / 2 ** 0.5 / 1000, abs=1e-5)
    assert any("has a ring only 0.29" in problem for problem in ring.problems) != ok


def test_a_gap_in_the_p_implant_alone_opens_the_ring(diode_gds):
    path = diode_gds([{"x": 1000, "y": 1000}])
    cut(path, kdb.Box(6000, 11300, 6005, 11710), "psdm")
    [ring] = check(Gds(path))
    assert ring.problems == ["has no closed p+ tap ring around it"]


@pytest.mark.parametrize("inner, outer, ok", [(285, 410, False), (410, 285, True)])
def test_the_innermost_of_two_rings_is_judged(diode_gds, inner, outer, ok):
    hole = kdb.Box(1000, 1000, 11000, 11000).enlarged(300 + inner + 300, 300 + inner + 300)
    second = kdb.Region(hole.enlarged(outer, outer)) - kdb.Region(hole)
    path = diode_gds([{"x": 1000, "y": 1000, "width": inner}], covers=[("tap", second), ("psdm", second)])
    [ring] = check(Gds(path))
    assert ring.ok == ok
    assert ring.width_um == pytest.approx(inner / 1000)


def test_n_plus_ring_is_no_guard_ring(diode_gds):
    [ring] = check(Gds(diode_gds([{"x": 1000, "y": 1000, "implant": "nsdm"}])))
    assert ring.problems == ["has no closed p+ tap ring around it"]


def test_ring_on_another_net_fails(diode_gds):
    [ring] = check(Gds(diode_gds([{"x": 1000, "y": 1000, "net": "VDD"}])))
    assert ring.net == "VDD"
    assert ring.problems == ["has its ring on net VDD, not connected to VSS"]


def test_ring_without_contacts_fails(diode_gds):
    [ring] = check(Gds(diode_gds([{"x": 1000, "y": 1000, "net": None}])))
    assert ring.problems == ["has its ring on no labelled net, not connected to VSS"]


def test_other_net_can_be_asked_for(diode_gds):
    assert check(Gds(diode_gds([{"x": 1000, "y": 1000, "net": "GND"}])), net="GND")[0].ok


# TWO PHOTODIODES


@pytest.mark.parametrize("widths", [(410, 285), (285, 410)])
def test_two_diodes_fail_on_the_narrow_ring_in_either_order(diode_gds, capsys, widths):
    path = diode_gds([{"x": 1000, "y": 1000, "width": widths[0]}, {"x": 14000, "y": 1000, "width": widths[1]}])
    assert main([str(path)]) == 1
    out = capsys.readouterr().out
    narrow = "1.000" if widths[0] < widths[1] else "14.000"
    assert f"photodiode at ({narrow}, 1.000) um has a ring only 0.285 um wide" in out
    assert f"narrowest ring 0.285 um, around the photodiode at ({narrow}, 1.000) um of pixel" in out


@pytest.mark.parametrize("widths", [(410, 350), (350, 410)])
def test_two_good_rings_report_the_narrower_in_either_order(diode_gds, capsys, widths):
    path = diode_gds([{"x": 1000, "y": 1000, "width": widths[0]}, {"x": 14000, "y": 1000, "width": widths[1]}])
    assert main([str(path)]) == 0
    narrow = "1.000" if widths[0] < widths[1] else "14.000"
    assert f"narrowest ring 0.350 um, around the photodiode at ({narrow}, 1.000) um" in capsys.readouterr().out


@pytest.mark.parametrize("gaps", [(0, 5), (5, 0)])
def test_one_open_ring_of_two_fails_in_either_order(diode_gds, gaps):
    path = diode_gds([{"x": 1000, "y": 1000, "gap": gaps[0]}, {"x": 14000, "y": 1000, "gap": gaps[1]}])
    assert [ring.ok for ring in check(Gds(path))] == [g == 0 for g in gaps]
    assert main([str(path)]) == 1


def test_every_file_is_checked(diode_gds, tmp_path):
    good = diode_gds([{"x": 1000, "y": 1000}], name="good")
    bad = diode_gds([{"x": 1000, "y": 1000, "gap": 5}], name="bad")
    assert main([str(good), str(bad)]) == 1
    assert main([str(bad), str(good)]) == 1


# TWO PHOTODIODES IN ONE TAP POLYGON


def test_a_thin_bar_between_two_diodes_fails_both(diode_gds, capsys):
    path = diode_gds([], twins={"x": 1000, "y": 1000, "frame": 410, "bar": 100})
    rings = check(Gds(path))
    assert [ring.diode for ring in rings] == ["(1.000, 1.000) um", "(11.700, 1.000) um"]
    for ring in rings:
        assert ring.width_um == pytest.approx(0.1)
        assert ring.problems == ["has a ring only 0.100 um wide, under the 0.290 um that a row of contacts needs"]
    assert main([str(path)]) == 1
    assert "guard ring check: FAIL, 2 of 2 photodiodes" in capsys.readouterr().err


@pytest.mark.parametrize("bar, ok", [(285, False), (290, True)])
def test_a_shared_bar_fails_just_under_a_row_of_contacts(diode_gds, bar, ok):
    rings = check(Gds(diode_gds([], twins={"x": 1000, "y": 1000, "bar": bar})))
    assert [(ring.ok, ring.width_um, ring.net) for ring in rings] == [(ok, pytest.approx(bar / 1000), "VSS")] * 2


@pytest.mark.parametrize("left, right", [(285, 350), (350, 285)])
def test_a_narrow_frame_side_fails_both_diodes_whichever_side(diode_gds, capsys, left, right):
    path = diode_gds([], twins={"x": 1000, "y": 1000, "left": left, "right": right})
    rings = check(Gds(path))
    assert [ring.width_um for ring in rings] == [pytest.approx(0.285)] * 2
    assert not any(ring.ok for ring in rings)
    assert main([str(path)]) == 1
    assert "narrowest ring 0.285 um" in capsys.readouterr().out


@pytest.mark.parametrize("bottom, top", [(285, 350), (350, 285)])
def test_a_narrow_frame_bottom_or_top_fails_both_diodes(diode_gds, bottom, top):
    rings = check(Gds(diode_gds([], twins={"x": 1000, "y": 1000, "bottom": bottom, "top": top})))
    assert [(ring.ok, ring.width_um) for ring in rings] == [(False, pytest.approx(0.285))] * 2


@pytest.mark.parametrize("frame, bar", [(300, 350), (350, 300)])
def test_the_narrower_of_frame_and_bar_is_reported_in_either_order(diode_gds, capsys, frame, bar):
    path = diode_gds([], twins={"x": 1000, "y": 1000, "frame": frame, "bar": bar})
    assert [(ring.ok, ring.width_um) for ring in check(Gds(path))] == [(True, pytest.approx(0.3))] * 2
    assert main([str(path)]) == 0
    assert "closed p+ ring 0.300 um wide on VSS" in capsys.readouterr().out


@pytest.mark.parametrize("order", ["shared first", "shared second"])
def test_a_thin_shared_bar_fails_beside_a_good_ring_in_either_order(diode_gds, order):
    twins = {"x": 1000, "y": 1000, "bar": 100}
    single = {"x": 1000, "y": 1000}
    if order == "shared first":
        single["x"] = 25000
    else:
        twins["x"] = 14000
    rings = {ring.diode: ring for ring in check(Gds(diode_gds([single], twins=twins)))}
    assert rings[f"({single['x'] / 1000:.3f}, 1.000) um"].ok
    assert [ring.width_um for ring in rings.values() if not ring.ok] == [pytest.approx(0.1)] * 2


# BAD INPUT


def test_missing_gds_fails(tmp_path, capsys):
    assert main([str(tmp_path / "pixel.gds")]) == 2
    assert "no such GDS file" in capsys.readouterr().err


@pytest.mark.parametrize("content", [b"", b"not a layout\n", b"\x00\x06\x00\x02\x02\x58\x00"])
def test_garbled_gds_fails(tmp_path, capsys, content):
    path = tmp_path / "pixel.gds"
    path.write_bytes(content)
    assert main([str(path)]) == 2
    assert "not a readable GDS file" in capsys.readouterr().err


def test_truncated_gds_fails(diode_gds, capsys):
    path = diode_gds([{"x": 1000, "y": 1000}])
    path.write_bytes(path.read_bytes()[:200])
    assert main([str(path)]) == 2


def test_cell_without_photodiode_fails(diode_gds):
    path = diode_gds([], covers=[("m1", kdb.Box(0, 0, 1000, 1000))])
    with pytest.raises(GdsError, match="has no photodiode"):
        check(Gds(path))
    assert main([str(path)]) == 2
