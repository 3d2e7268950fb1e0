# ==============================================================================
# aubra/layout/geometry.py
# Cells as flat geometry in integer nanometres
# ==============================================================================
from __future__ import annotations

import re
from dataclasses import dataclass, field

GRID_NM = 5    # Magic's internal grid for sky130A: every coordinate a multiple of it
# Keep names to plain words: Magic reads a slash as a path, SPICE a space as a name's end
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


class LayoutError(ValueError):
    """A cell that cannot be drawn as asked."""


def snap(v: float) -> int:
    """Round a length in nm up to the 5 nm manufacturing grid."""
    n = int(round(v))
    return -((-n) // GRID_NM) * GRID_NM


def um(v_nm: int) -> str:
    """A coordinate in um with the 5 nm grid's three decimals."""
    return f"{v_nm / 1000:.3f}"


def check_name(name, what: str) -> str:
    """Return name if Magic and SPICE can both take it; raise LayoutError naming it if not."""
    if not isinstance(name, str) or not NAME.fullmatch(name):
        raise LayoutError(f"{what} name {name!r} is not a letter followed by letters, digits "
                          "or underscores")
    return name


# ------------------------------------------------------------------------------
# Rectangles and labels
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Rect:
    x1: int
    y1: int
    x2: int
    y2: int

    def __post_init__(self):
        for v in (self.x1, self.y1, self.x2, self.y2):
            if not isinstance(v, int) or isinstance(v, bool):
                raise LayoutError(f"coordinate {v!r} is not a whole number of nm")
            if v % GRID_NM:
                raise LayoutError(f"coordinate {v!r} nm is off the {GRID_NM} nm grid")
        if self.x2 <= self.x1:
            raise LayoutError(f"empty rectangle {self}: no width")
        if self.y2 <= self.y1:
            raise LayoutError(f"empty rectangle {self}: no height")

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


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

@dataclass
class Cell:
    name: str
    shapes: list[tuple[str, Rect]] = field(default_factory=list)
    labels: list[Label] = field(default_factory=list)
    # schematic values, set by each primitive
    params: dict = field(default_factory=dict)

    def __post_init__(self):
        check_name(self.name, "cell")

    def paint(self, layer: str, rect: Rect) -> Rect:
        self.shapes.append((layer, rect))
        return rect

    def port(self, name: str, layer: str, rect: Rect) -> None:
        check_name(name, f"{self.name}: port")
        # Compare without case: SPICE folds it, so D and d are one net
        if any(lb.name.lower() == name.lower() for lb in self.labels):
            raise LayoutError(f"{self.name}: port {name} labelled twice")
        self.labels.append(Label(name, layer, rect, len(self.labels) + 1))

    def place(self, other: "Cell", dx: int = 0, dy: int = 0) -> None:
        """Copy another cell's shapes (not its labels) into this one, moved by (dx, dy) nm."""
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
