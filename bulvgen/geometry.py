from dataclasses import dataclass, field

from bulvgen.errors import InputError
from bulvgen.template import GRID, LAYERS


@dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        for value in (self.x0, self.y0, self.x1, self.y1):
            if not isinstance(value, int):
                raise InputError(f"coordinate {value!r} is not a whole number of nanometres")
            if value % GRID:
                raise InputError(f"coordinate {value} nm is off the {GRID} nm grid")
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise InputError(f"rectangle {self} has no area")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def centre(self):
        return ((self.x0 + self.x1) // 2, (self.y0 + self.y1) // 2)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))


def centred(x, y, width, height):
    return Rect(x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2)


@dataclass
class Label:
    layer: str
    text: str
    x: int
    y: int


@dataclass
class Drawing:
    name: str
    width: int
    height: int
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)
    routing: object = None

    def add(self, layer, rect):
        if layer not in LAYERS:
            raise InputError(f"{self.name}: unknown layer {layer}")
        self.shapes.append((layer, rect))
        return rect

    def extend(self, shapes):
        for layer, rect in shapes:
            self.add(layer, rect)

    def label(self, layer, text, x, y):
        self.labels.append(Label(layer, text, x, y))

    def pin(self, name, layer, rect, use="SIGNAL", direction="INPUT"):
        self.pins.setdefault(name, {"use": use, "direction": direction, "shapes": []})["shapes"].append((layer, rect))

    def on(self, layer):
        return [rect for name, rect in self.shapes if name == layer]

    def diffusion_spans(self):
        return sorted((rect.x0, rect.x1) for rect in self.on("diff") + self.on("tap"))
