"""Cells as flat geometry on Magic's sky130 layers, in integer nanometres.

Magic's internal grid for sky130A is 5 nm, so every coordinate must be a multiple of 5.
"""
from __future__ import annotations

from dataclasses import dataclass, field

GRID_NM = 5


class LayoutError(ValueError):
    """A cell that cannot be drawn as asked."""


def snap(v: float) -> int:
    """Round a length in nm up to the 5 nm manufacturing grid."""
    n = int(round(v))
    return -((-n) // GRID_NM) * GRID_NM


def um(v_nm: int) -> str:
    """A coordinate in um with the 5 nm grid's three decimals."""
    return f"{v_nm / 1000:.3f}"


@dataclass(frozen=True)
class Rect:
    x1: int
    y1: int
    x2: int
    y2: int

    def __post_init__(self):
        for v in (self.x1, self.y1, self.x2, self.y2):
            if not isinstance(v, int) or v % GRID_NM:
                raise LayoutError(f"coordinate {v!r} nm is off the {GRID_NM} nm grid")
        if self.x2 <= self.x1 or self.y2 <= self.y1:
            raise LayoutError(f"empty rectangle {self}")

    @property
    def width(self) -> int:
        return self.x2 - self.x1

    @property
    def height(self) -> int:
        return self.y2 - self.y1

    def grown(self, dx: int, dy: int | None = None) -> "Rect":
        dy = dx if dy is None else dy
        return Rect(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def moved(self, dx: int, dy: int) -> "Rect":
        return Rect(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def union(self, other: "Rect") -> "Rect":
        return Rect(min(self.x1, other.x1), min(self.y1, other.y1),
                    max(self.x2, other.x2), max(self.y2, other.y2))


@dataclass(frozen=True)
class Label:
    """A port label: text on a metal rectangle; index orders the ports as the schematic does."""
    name: str
    layer: str
    rect: Rect
    index: int


@dataclass
class Cell:
    name: str
    shapes: list[tuple[str, Rect]] = field(default_factory=list)
    labels: list[Label] = field(default_factory=list)
    # What the cell is, for its schematic template: filled by each primitive.
    params: dict = field(default_factory=dict)

    def paint(self, layer: str, rect: Rect) -> Rect:
        self.shapes.append((layer, rect))
        return rect

    def port(self, name: str, layer: str, rect: Rect) -> None:
        if any(lb.name == name for lb in self.labels):
            raise LayoutError(f"{self.name}: port {name} labelled twice")
        self.labels.append(Label(name, layer, rect, len(self.labels) + 1))

    def place(self, other: "Cell", dx: int = 0, dy: int = 0) -> None:
        """Copy another cell's shapes (not its labels) into this one, moved by (dx, dy)."""
        for layer, r in other.shapes:
            self.shapes.append((layer, r.moved(dx, dy)))

    def layer_shapes(self, layer: str) -> list[Rect]:
        return [r for lay, r in self.shapes if lay == layer]

    @property
    def bbox(self) -> Rect:
        if not self.shapes:
            raise LayoutError(f"{self.name}: cell has no shapes")
        box = self.shapes[0][1]
        for _, r in self.shapes[1:]:
            box = box.union(r)
        return box
