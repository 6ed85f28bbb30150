import argparse
import sys
from dataclasses import dataclass, field

import klayout.db as kdb

from .gds import Gds, GdsError
from .kit import LABEL_DATATYPE, METALS, SKY130_RULES, ring_width

# Vertical stack from tap diffusion to the top metal, each cut joining the layers beside it
STACK = ("tap", "licon", "li", "mcon", "m1", "via1", "m2", "via2", "m3", "via3", "m4", "via4", "m5")

MAGNIFICATION = 100


@dataclass
class Ring:
    cell: str
    diode: str
    width_um: float | None = None
    net: str | None = None
    problems: list[str] = field(default_factory=list)

    @property
    def ok(self) -> bool:
        return not self.problems


def nets(gds: Gds) -> tuple[kdb.LayoutToNetlist, kdb.Region]:
    """Extract the tap-to-metal connectivity, with nets named by the metal labels."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(gds.layout, gds.top, []))
    layers = {}
    for name in STACK:
        index = gds.index(*gds.layers[name])
        layers[name] = l2n.make_layer(index, name) if index is not None else l2n.make_layer(name)
        l2n.connect(layers[name])
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(layers[lower], layers[upper])
    for metal in METALS:
        layer, _ = gds.layers[metal]
        index = gds.index(layer, LABEL_DATATYPE)
        if index is not None:
            text = l2n.make_text_layer(index, f"{metal}_label")
            l2n.connect(layers[metal], text)
    l2n.extract_netlist()
    return l2n, layers["tap"]


def inside_point(polygon: kdb.Polygon) -> kdb.Point:
    piece = next(kdb.Region(polygon).decompose_convex_to_region().each())
    points = list(piece.each_point_hull())
    return kdb.Point(sum(p.x for p in points) // len(points), sum(p.y for p in points) // len(points))


def enclosing_ring(diode: kdb.Polygon, taps: kdb.Region) -> kdb.Polygon | None:
    """The innermost tap polygon with a hole that holds the whole diode."""
    found = []
    for polygon in taps.each():
        for index in range(polygon.holes()):
            hole = kdb.Region(kdb.Polygon(list(polygon.each_point_hole(index))))
            if (kdb.Region(diode) - hole).is_empty():
                found.append((hole.area(), polygon))
    if not found:
        return None
    return min(found, key=lambda f: f[0])[1]


def widths(polygon: kdb.Polygon) -> list[float]:
    """Every width of the polygon, in database units: facing edges with tap all the way between them."""
    # Measure a hundredfold copy, since edge pairs give whole-unit distances and a 45 degree
    # side on the grid is a fraction of a unit off.
    shape = kdb.Region(polygon.transformed(kdb.ICplxTrans(MAGNIFICATION)))
    box = shape.bbox()
    pairs = shape.width_check(max(box.width(), box.height()) + 1)
    # Shielding keeps a pair whose strip only partly crosses other edges, so a plain ring also
    # pairs its outer sides across the hole. Drop any pair whose strip leaves the tap, after
    # shrinking the strip by one grid step so that rounding at angled edges keeps a true width.
    return [pair.distance() / MAGNIFICATION for pair in pairs.each()
            if (kdb.Region(pair.polygon(0)).sized(-MAGNIFICATION) - shape).is_empty()]


def narrowest(polygon: kdb.Polygon) -> float:
    """Least width anywhere in the ring polygon, in database units."""
    found = widths(polygon)
    if not found:
        raise GdsError("the ring's width could not be measured")
    return min(found)


def check(gds: Gds, net: str = "VSS", least_width: int = ring_width(SKY130_RULES)) -> list[Ring]:
    """One Ring per photodiode: a closed p+ tap ring, at least least_width nm wide, on the named net."""
    diodes = sorted(gds.junctions().each(), key=lambda p: (p.bbox().bottom, p.bbox().left))
    if not diodes:
        raise GdsError(f"{gds.path}: cell {gds.name} has no photodiode (diffusion under the diode marker)")
    taps = gds.region("tap") & gds.region("psdm")
    l2n, tap_layer = nets(gds)
    least = least_width * 1e-3 / gds.dbu
    out = []
    for diode in diodes:
        ring = Ring(gds.name, gds.where(diode))
        out.append(ring)
        polygon = enclosing_ring(diode, taps)
        if polygon is None:
            ring.problems.append("has no closed p+ tap ring around it")
            continue
        width = narrowest(polygon)
        ring.width_um = width * gds.dbu
        if width < least:
            ring.problems.append(f"has a ring only {ring.width_um:.3f} um wide, under the "
                                 f"{least_width / 1000:.3f} um that a row of contacts needs")
        probed = l2n.probe_net(tap_layer, inside_point(polygon))
        ring.net = (probed.name or None) if probed is not None else None
        if ring.net != net:
            found = f"on net {ring.net}" if ring.net else "on no labelled net"
            ring.problems.append(f"has its ring {found}, not connected to {net}")
    return out


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m aralia.guard",
                                     description="closed p+ tap ring on the ground net around every photodiode")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--net", default="VSS")
    args = parser.parse_args(argv)
    rings = []
    try:
        for path in args.gds:
            rings += check(Gds(path), args.net)
    except GdsError as error:
        print(f"guard ring check: {error}", file=sys.stderr)
        return 2
    for ring in rings:
        if ring.ok:
            print(f"guard ring: {ring.cell}: photodiode at {ring.diode}: closed p+ ring {ring.width_um:.3f} um wide on {ring.net}")
        for problem in ring.problems:
            print(f"guard ring check: {ring.cell}: photodiode at {ring.diode} {problem}")
    measured = [r for r in rings if r.width_um is not None]
    if measured:
        worst = min(measured, key=lambda r: r.width_um)
        print(f"guard ring: narrowest ring {worst.width_um:.3f} um, around the photodiode at {worst.diode} of {worst.cell}")
    failed = [r for r in rings if not r.ok]
    if failed:
        print(f"guard ring check: FAIL, {len(failed)} of {len(rings)} photodiodes", file=sys.stderr)
        return 1
    print(f"guard ring check: PASS, {len(rings)} photodiodes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
