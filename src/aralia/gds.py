from pathlib import Path

import klayout.db as kdb

from .kit import SKY130_GDS


class GdsError(ValueError):
    pass


class Gds:
    """The top cell of a built GDS file, read flat by layer name."""

    def __init__(self, path: str | Path, layers: dict[str, tuple[int, int]] = SKY130_GDS):
        self.path = Path(path)
        self.layers = layers
        if not self.path.is_file():
            raise GdsError(f"{self.path}: no such GDS file")
        self.layout = kdb.Layout()
        try:
            self.layout.read(str(self.path))
        except RuntimeError as error:
            reason = str(error).split(" in Layout.read")[0]
            raise GdsError(f"{self.path}: not a readable GDS file ({reason})") from None
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise GdsError(f"{self.path}: {len(tops)} top cells, expected one")
        self.top = tops[0]

    @property
    def name(self) -> str:
        return self.top.name

    @property
    def dbu(self) -> float:
        return self.layout.dbu

    def index(self, layer: int, datatype: int) -> int | None:
        return self.layout.find_layer(layer, datatype)

    def region(self, *names: str) -> kdb.Region:
        out = kdb.Region()
        for name in names:
            index = self.index(*self.layers[name])
            if index is not None:
                out.insert(kdb.Region(self.top.begin_shapes_rec(index)))
        return out.merged()

    def junctions(self) -> kdb.Region:
        """Diode diffusion: diffusion under the diode marker."""
        return self.region("diff") & self.region("diode")

    def um2(self, region: kdb.Region) -> float:
        return region.area() * self.dbu ** 2

    def where(self, polygon: kdb.Polygon) -> str:
        box = polygon.bbox()
        return f"({box.left * self.dbu:.3f}, {box.bottom * self.dbu:.3f}) um"
