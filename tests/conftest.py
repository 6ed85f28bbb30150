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

    twins, if given, draws two more diodes side by side in one p+ tap polygon: a frame round both and a
    bar between them. It is a dict of: x, y (the first diode), size, space, frame (the frame's width),
    left, bottom, right, top (one side's width, the frame's if not given), bar (the bar's width), net.
    """
    def build(rings, covers=(), cell_box=None, name="pixel", twins=None) -> Path:
        layout = kdb.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(name)

        def paint(layer, shape):
            top.shapes(layout.layer(*SKY130_GDS[layer])).insert(shape)

        def photodiode(x, y, size) -> kdb.Box:
            diode = kdb.Box(x, y, x + size, y + size)
            for layer in ("diff", "diode", "nsdm"):
                paint(layer, diode)
            return diode

        def contact(centre, net):
            cut = kdb.Box(centre.x - 85, centre.y - 85, centre.x + 85, centre.y + 85)
            for layer in ("licon", "mcon"):
                paint(layer, cut)
            paint("m1", cut.enlarged(60, 60))
            top.shapes(layout.layer(SKY130_GDS["m1"][0], LABEL_DATATYPE)).insert(kdb.Text(net, kdb.Trans(centre)))

        for ring in rings:
            ring = {"width": 410, "space": 300, "gap": 0, "implant": "psdm", "net": "VSS", "size": 10000} | ring
            diode = photodiode(ring["x"], ring["y"], ring["size"])
            hole = diode.enlarged(ring["space"], ring["space"])
            outer = hole.enlarged(ring["width"], ring["width"])
            shape = kdb.Region(outer) - kdb.Region(hole)
            if ring["gap"]:
                middle = (outer.left + outer.right) // 2
                shape -= kdb.Region(kdb.Box(middle, hole.top, middle + ring["gap"], outer.top))
            for layer in ("tap", ring["implant"], "li"):
                paint(layer, shape)
            if ring["net"]:
                contact(kdb.Point(outer.left + ring["width"] // 2, outer.bottom + ring["width"] // 2), ring["net"])
        if twins is not None:
            twins = {"frame": 410, "bar": 410, "space": 300, "net": "VSS", "size": 10000} | twins
            side = {name: twins.get(name, twins["frame"]) for name in ("left", "bottom", "right", "top")}
            x, y, size, space = twins["x"], twins["y"], twins["size"], twins["space"]
            first = photodiode(x, y, size).enlarged(space, space)
            second = photodiode(first.right + twins["bar"] + space, y, size).enlarged(space, space)
            outer = kdb.Box(first.left - side["left"], first.bottom - side["bottom"],
                            second.right + side["right"], first.top + side["top"])
            shape = kdb.Region(outer) - kdb.Region(first) - kdb.Region(second)
            for layer in ("tap", "psdm", "li"):
                paint(layer, shape)
            if twins["net"]:
                contact(kdb.Point(first.right + twins["bar"] // 2, outer.bottom + side["bottom"] // 2), twins["net"])
        for layer, shape in covers:
            paint(layer, shape)
        if cell_box is not None:
            top.shapes(layout.layer(235, 4)).insert(cell_box)
        path = tmp_path / f"{name}.gds"
        layout.write(str(path))
        return path

    return build
