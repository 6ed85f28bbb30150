import klayout.db as kdb
import pytest

from aralia.kit import load_kit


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
