import pytest

from aralia.devices import Pin
from aralia.layout import Layout
from aralia.route import Router, RoutingError, lifted

TRACK = 5000


def pins(net: str, *xs: int, y: int = 0) -> list[Pin]:
    return [Pin(net, x, y) for x in xs]


@pytest.fixture
def router(kit) -> Router:
    out = Router(kit, Layout("route"))
    assert out.route("A", pins("A", 0, 3000), [TRACK]) == TRACK
    return out


def tracks(router: Router, net: str) -> list[int]:
    return sorted({s.box.centre[1] for s in router.layout.shapes if s.layer == "m2" and s.net == net})


# COLLISIONS


def test_same_track_for_two_nets_fails(router):
    with pytest.raises(RoutingError, match="net B: no free track"):
        router.route("B", pins("B", 1000, 2000), [TRACK])
    assert "m2 of A" in router.blocked[0]
    assert tracks(router, "B") == []


def test_track_spacing_limit(router, kit):
    clear = kit.rules["via1"] + kit.rules["m2_space"]
    with pytest.raises(RoutingError):
        router.route("B", pins("B", 1000, 2000), [TRACK + clear - kit.rules["grid"]])
    assert router.route("B", pins("B", 1000, 2000), [TRACK + clear]) == TRACK + clear


def test_track_pitch_is_clear(router):
    assert router.route("B", pins("B", 1000, 2000), [TRACK + router.track_pitch]) == TRACK + router.track_pitch


def test_same_net_may_share_a_track(router):
    assert router.route("A", pins("A", 1000, 2000), [TRACK]) == TRACK


def test_crossing_met3_stubs_collide(kit):
    router = Router(kit, Layout("route"))
    router.route("A", [lifted(Pin("A", 1000, 0))], [TRACK])
    with pytest.raises(RoutingError, match="m3 of A"):
        router.route("B", [lifted(Pin("B", 1200, 9000)), Pin("B", 3000, 9000)], [2000])


# FREE TRACKS


def test_free_track_is_taken_after_a_blocked_one(router):
    free = TRACK + 2 * router.track_pitch
    assert router.route("B", pins("B", 1000, 2000), [TRACK, free]) == free
    assert tracks(router, "B") == [free]
    assert len(router.blocked) == 1


@pytest.mark.parametrize("order", [[7000, 9000], [9000, 7000]])
def test_first_free_track_in_the_given_order(router, order):
    assert router.route("B", pins("B", 1000, 2000), order) == order[0]
    assert tracks(router, "B") == [order[0]]


def test_track_spans_the_given_edges(router):
    router.route("B", pins("B", 1000, 2000), [9000], 0, 20000)
    spans = [(s.box.x0, s.box.x1) for s in router.layout.shapes if s.layer == "m2" and s.net == "B"]
    assert (0, 20000) in spans


def test_no_tracks_fails(router):
    with pytest.raises(RoutingError):
        router.route("B", pins("B", 1000), [])


@pytest.mark.parametrize("edges", [(None, None), (0, 20000)])
def test_net_without_pins_fails(router, edges):
    with pytest.raises(RoutingError):
        router.route("B", [], [9000], *edges)
