"""Rectangles and a cell under construction (layout-tool neutral, nm units)."""
from __future__ import annotations

from dataclasses import dataclass, field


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


@dataclass
class Cell:
    name: str
    width: int
    height: int
    shapes: list[tuple[str, Rect]] = field(default_factory=list)
    ports: list[Port] = field(default_factory=list)
    hints: dict[str, list[Rect]] = field(default_factory=dict)
    props: dict[str, str] = field(default_factory=dict)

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

    def rects(self, layer: str) -> list[Rect]:
        return [r for l, r in self.shapes if l == layer]
