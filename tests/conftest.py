from pathlib import Path

import klayout.db as kdb
import pytest

from aralia.kit import LABEL_DATATYPE, SKY130_GDS, load_kit


@pytest.fixture(scope="session")
def kit():
    return load_kit()


@pytest.fixture(scope="session")
def region():
    def build(shapes, *layers) -> kdb.Region:
        out = kdb.Region()
        for shape in shapes:
            if shape.layer in layers:
                box = shape.box
                out.insert(kdb.Box(box.x0, box.y0, box.x1, box.y1))
        return out.merged()

    return build


@pytest.fixture
def diode_gds(tmp_path):
    """Write a GDS cell of photodiodes, each in its own p+ tap ring, and return its path.

    Each ring is a dict of: x, y, size (the diode's side), width, space, gap (a slit through the ring's
    top side), implant ("psdm" or "nsdm"), net (the label on its met1 pad, or None for no contact).
    Distances in nm. covers lists (layer, shape) pairs painted on top.
    """
    def build(rings, covers=(), cell_box=None, name="pixel") -> Path:
        layout = kdb.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(name)

        def paint(layer, shape):
            top.shapes(layout.layer(*SKY130_GDS[layer])).insert(shape)

        for ring in rings:
            ring = {"width": 410, "space": 300, "gap": 0, "implant": "psdm", "net": "VSS", "size": 10000} | ring
            x, y, size = ring["x"], ring["y"], ring["size"]
            diode = kdb.Box(x, y, x + size, y + size)
            for layer in ("diff", "diode", "nsdm"):
                paint(layer, diode)
            hole = diode.enlarged(ring["space"], ring["space"])
            outer = hole.enlarged(ring["width"], ring["width"])
            shape = kdb.Region(outer) - kdb.Region(hole)
            if ring["gap"]:
                middle = (outer.left + outer.right) // 2
                shape -= kdb.Region(kdb.Box(middle, hole.top, middle + ring["gap"], outer.top))
            for layer in ("tap", ring["implant"], "li"):
                paint(layer, shape)
            if ring["net"]:
                centre = kdb.Point(outer.left + ring["width"] // 2, outer.bottom + ring["width"] // 2)
                cut = kdb.Box(centre.x - 85, centre.y - 85, centre.x + 85, centre.y + 85)
                for layer in ("licon", "mcon"):
                    paint(layer, cut)
                paint("m1", cut.enlarged(60, 60))
                top.shapes(layout.layer(SKY130_GDS["m1"][0], LABEL_DATATYPE)).insert(
                    kdb.Text(ring["net"], kdb.Trans(centre)))
        for layer, shape in covers:
            paint(layer, shape)
        if cell_box is not None:
            top.shapes(layout.layer(235, 4)).insert(cell_box)
        path = tmp_path / f"{name}.gds"
        layout.write(str(path))
        return path

    return build
