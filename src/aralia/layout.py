from dataclasses import dataclass, field


@dataclass(frozen=True)
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 < self.x0 or self.y1 < self.y0:
            raise ValueError(f"inverted box {self}")

    @classmethod
    def centred(cls, x: int, y: int, width: int, height: int) -> "Box":
        return cls(x - width // 2, y - height // 2, x - width // 2 + width, y - height // 2 + height)

    @property
    def width(self) -> int:
        return self.x1 - self.x0

    @property
    def height(self) -> int:
        return self.y1 - self.y0

    @property
    def centre(self) -> tuple[int, int]:
        return (self.x0 + self.x1) // 2, (self.y0 + self.y1) // 2

    def moved(self, dx: int, dy: int) -> "Box":
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def grown(self, dx: int, dy: int | None = None) -> "Box":
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def union(self, other: "Box") -> "Box":
        return Box(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))

    def gap(self, other: "Box") -> int:
        """Edge distance; zero or negative where the boxes touch or overlap."""
        dx = max(other.x0 - self.x1, self.x0 - other.x1)
        dy = max(other.y0 - self.y1, self.y0 - other.y1)
        if dx > 0 and dy > 0:
            return int((dx * dx + dy * dy) ** 0.5)
        return max(dx, dy)


@dataclass
class Shape:
    layer: str
    box: Box
    net: str | None = None


@dataclass
class Label:
    text: str
    layer: str
    box: Box
    port: int | None = None


@dataclass
class Layout:
    """Flat drawing of one cell in Magic layer names, in nanometres."""

    name: str
    shapes: list[Shape] = field(default_factory=list)
    labels: list[Label] = field(default_factory=list)

    def paint(self, layer: str, box: Box, net: str | None = None) -> Box:
        self.shapes.append(Shape(layer, box, net))
        return box

    def label(self, text: str, layer: str, box: Box, port: int | None = None) -> None:
        self.labels.append(Label(text, layer, box, port))

    def extend(self, other: "Layout", dx: int = 0, dy: int = 0) -> None:
        for shape in other.shapes:
            self.shapes.append(Shape(shape.layer, shape.box.moved(dx, dy), shape.net))
        for label in other.labels:
            self.labels.append(Label(label.text, label.layer, label.box.moved(dx, dy), label.port))

    def bbox(self, layers: set[str] | None = None) -> Box:
        boxes = [s.box for s in self.shapes if layers is None or s.layer in layers]
        if not boxes:
            raise ValueError(f"{self.name}: nothing drawn on {sorted(layers or [])}")
        out = boxes[0]
        for box in boxes[1:]:
            out = out.union(box)
        return out

    def on(self, layer: str) -> list[Shape]:
        return [s for s in self.shapes if s.layer == layer]

    def tcl(self) -> str:
        return magic_script(self)


def um(value: int) -> str:
    return f"{value / 1000:.3f}um"


def magic_script(layout: Layout) -> str:
    lines = ["drc off", "snap internal", f"cellname rename (UNNAMED) {layout.name}", ""]
    return "\n".join(lines) + "\n" + magic_drawing(layout)


def magic_drawing(layout: Layout) -> str:
    """The paint and labels of a layout, drawn into Magic's current cell."""
    lines = ["# PAINT"]
    for shape in layout.shapes:
        b = shape.box
        lines.append(f"box values {um(b.x0)} {um(b.y0)} {um(b.x1)} {um(b.y1)}; paint {shape.layer}")
    lines += ["", "# LABELS"]
    for label in layout.labels:
        b = label.box
        lines.append(f"box values {um(b.x0)} {um(b.y0)} {um(b.x1)} {um(b.y1)}")
        lines.append(f"label {label.text} c {label.layer}")
        if label.port is not None:
            lines.append(f"port make {label.port}")
            lines.append("port use signal; port class bidirectional")
    return "\n".join(lines) + "\n"
