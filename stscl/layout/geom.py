"""Rectangles and a cell under construction (layout-tool neutral, nm units)."""
from __future__ import annotations

from dataclasses import replace, dataclass, field


class LayoutError(ValueError):
    """A generator found no layout that fits (the message names the cell and what did not fit)."""


@dataclass(frozen=True)
class Rect:
    x1: int
    y1: int
    x2: int
    y2: int

    def __post_init__(self):
        if self.x2 < self.x1 or self.y2 < self.y1:
            raise ValueError(f"inverted rect {self}")

    @property
    def w(self) -> int:
        return self.x2 - self.x1

    @property
    def h(self) -> int:
        return self.y2 - self.y1

    @property
    def cx(self) -> int:
        return (self.x1 + self.x2) // 2

    @property
    def cy(self) -> int:
        return (self.y1 + self.y2) // 2

    def grow(self, dx: int, dy: int | None = None) -> "Rect":
        dy = dx if dy is None else dy
        return Rect(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def union(self, o: "Rect") -> "Rect":
        return Rect(min(self.x1, o.x1), min(self.y1, o.y1), max(self.x2, o.x2), max(self.y2, o.y2))

    def overlaps(self, o: "Rect") -> bool:
        return self.x1 < o.x2 and o.x1 < self.x2 and self.y1 < o.y2 and o.y1 < self.y2

    def mirror_x(self, w: int) -> "Rect":
        """Mirror about the vertical line x = w/2."""
        return Rect(w - self.x2, self.y1, w - self.x1, self.y2)


def box(x1: int, y1: int, x2: int, y2: int) -> Rect:
    return Rect(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def centred(cx: int, cy: int, w: int, h: int) -> Rect:
    if w % 2 or h % 2:
        # keep on the 5 nm grid: odd sizes are placed from their lower-left corner
        x1, y1 = cx - w // 2, cy - h // 2
        return Rect(x1, y1, x1 + w, y1 + h)
    return Rect(cx - w // 2, cy - h // 2, cx + w // 2, cy + h // 2)


@dataclass
class Port:
    name: str
    layer: str
    rect: Rect
    index: int
    cls: str  # input / output / bidirectional
    use: str  # signal / power / ground
    abutment: bool = False


@dataclass(frozen=True)
class Label:
    """A text label on a shape that is not a port (e.g. a net name on a macro's wire)."""
    layer: str
    rect: Rect
    text: str


@dataclass(frozen=True)
class Instance:
    """A placed copy of another cell, occupying x..x+w, y..y+h in the parent:
    mirror_x mirrors it left-right, flip_y turns it upside down (both: 180)."""
    cell: str  # the child cell's name
    name: str  # the instance name
    x: int
    y: int
    w: int  # the child's width and height
    h: int
    mirror_x: bool = False
    flip_y: bool = False

    def transform(self) -> tuple[int, int, int, int, int, int]:
        """(a, b, c, d, e, f): child (u, v) lands on parent (a u + b v + c, d u + e v + f)."""
        a, c = (-1, self.x + self.w) if self.mirror_x else (1, self.x)
        e, f = (-1, self.y + self.h) if self.flip_y else (1, self.y)
        return a, 0, c, 0, e, f


@dataclass
class Cell:
    """A cell under construction: shapes, ports, implant hints, properties, and
    instances of other cells and plain labels (macros).  Its bounding box is
    x0..x0+width, y0..y0+height (x0 = y0 = 0 for a standard cell)."""
    name: str
    width: int
    height: int
    shapes: list[tuple[str, Rect]] = field(default_factory=list)
    ports: list[Port] = field(default_factory=list)
    hints: dict[str, list[Rect]] = field(default_factory=dict)
    props: dict[str, str] = field(default_factory=dict)
    instances: list[Instance] = field(default_factory=list)
    labels: list[Label] = field(default_factory=list)
    x0: int = 0
    y0: int = 0

    @property
    def bbox(self) -> Rect:
        return Rect(self.x0, self.y0, self.x0 + self.width, self.y0 + self.height)

    def use(self, cell: str, name: str, x: int, y: int, w: int, h: int,
            mirror_x: bool = False, flip_y: bool = False) -> Instance:
        """Place cell `cell` (w x h) as instance `name` at x..x+w, y..y+h."""
        inst = Instance(cell, name, x, y, w, h, mirror_x, flip_y)
        self.instances.append(inst)
        return inst

    def label(self, layer: str, r: Rect, text: str) -> None:
        self.labels.append(Label(layer, r, text))

    def paint(self, layer: str, r: Rect) -> Rect:
        if r.w <= 0 or r.h <= 0:
            raise ValueError(f"{self.name}: empty {layer} rect {r}")
        self.shapes.append((layer, r))
        return r

    def hint(self, layer: str, r: Rect) -> None:
        self.hints.setdefault(layer, []).append(r)

    def port(self, name, layer, r, cls, use, abutment=False) -> None:
        idx = next((p.index for p in self.ports if p.name == name), None)
        if idx is None:
            idx = 1 + max((p.index for p in self.ports), default=0)
        self.ports.append(Port(name, layer, r, idx, cls, use, abutment))

    def order_ports(self, order) -> "Cell":
        """Number the ports (Magic's port index: the order of the extracted ``.subckt`` line
        and of the LEF pins) by their place in ``order``; a port not in it, or a name of it
        with no port, is an error."""
        names = {p.name for p in self.ports}
        if names != set(order):
            raise ValueError(f"{self.name}: ports {sorted(names)} differ from the port order {list(order)}")
        self.ports = [replace(p, index=list(order).index(p.name) + 1) for p in self.ports]
        return self

    def rects(self, layer: str) -> list[Rect]:
        return [r for l, r in self.shapes if l == layer]
