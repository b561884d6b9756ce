# ============================================================================
# model.py
# Typed description of cells, devices and drawn shapes
# ============================================================================

from dataclasses import dataclass, field


@dataclass(frozen=True)
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty box {self}")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def centre(self):
        return (self.x0 + self.x1) // 2, (self.y0 + self.y1) // 2


@dataclass(frozen=True)
class Net:
    name: str


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: Net
    gate: Net
    source: Net
    bulk: Net
    width: float      # um, all fingers together
    length: float     # um
    fingers: int = 1

    @property
    def finger_width(self):
        return self.width / self.fingers


@dataclass(frozen=True)
class Shape:
    layer: str
    box: Box
    net: Net | None = None


@dataclass(frozen=True)
class Pin:
    net: Net
    layer: str
    box: Box


@dataclass(frozen=True)
class Instance:
    name: str
    cell: "Cell"
    nets: tuple


@dataclass
class Cell:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    shapes: list = field(default_factory=list)
    pins: list = field(default_factory=list)

    def add(self, layer, box, net=None):
        self.shapes.append(Shape(layer, box, net))
        return box

    def pin(self, net, layer, box):
        self.pins.append(Pin(net, layer, box))

    def bbox(self):
        boxes = [shape.box for shape in self.shapes]
        if not boxes:
            raise ValueError(f"{self.name} has no shapes")
        return Box(min(b.x0 for b in boxes), min(b.y0 for b in boxes),
                   max(b.x1 for b in boxes), max(b.y1 for b in boxes))

    def moved(self, dx, dy):
        """The same cell with every shape and pin moved by (dx, dy)."""
        def shift(box):
            return Box(box.x0 + dx, box.y0 + dy, box.x1 + dx, box.y1 + dy)
        self.shapes = [Shape(s.layer, shift(s.box), s.net) for s in self.shapes]
        self.pins = [Pin(p.net, p.layer, shift(p.box)) for p in self.pins]
        return self
