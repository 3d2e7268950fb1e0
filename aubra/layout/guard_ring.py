# ==============================================================================
# aubra/layout/guard_ring.py
# Closed tap ring, contacted all round
# ==============================================================================
from __future__ import annotations

import math

from . import rules as R
from .geometry import Cell, LayoutError, Rect, snap

KINDS = {"ptap": ("psd", "psc", "VSS"),
         "ntap": ("nsd", "nsc", "VDD")}
# li and met1 lie on the tap, so the tap's margin round a contact must give licon.7 (120 nm)
# and li.5 (80 nm)
WIDTH_MIN_UM = (R.CONT + 2 * R.TAP_CONT_END) / 1000


def _length_nm(v, what: str) -> int:
    """A length in um as nm; raise LayoutError unless it is a finite number on the 5 nm grid."""
    if not isinstance(v, (int, float)) or isinstance(v, bool) or not math.isfinite(v * 1000):
        raise LayoutError(f"guard_ring: {what} must be a finite number in um, got {v!r}")
    nm = snap(v * 1000)
    if abs(v * 1000 - nm) > 1e-6:
        raise LayoutError(f"guard_ring: {what} = {v} um is off the 5 nm grid")
    return nm


def _box_nm(box) -> Rect:
    if isinstance(box, Rect):
        return box
    try:
        coordinates = tuple(box)
    except TypeError:
        coordinates = ()
    if len(coordinates) != 4:
        raise LayoutError(f"guard_ring: box must be (x1, y1, x2, y2) in um, got {box!r}")
    x1, y1, x2, y2 = (_length_nm(v, "box coordinate") for v in coordinates)
    if x2 <= x1 or y2 <= y1:
        raise LayoutError(f"guard_ring: box {box!r} is empty")
    return Rect(x1, y1, x2, y2)


def guard_ring(box, kind: str = "ptap", width: float = WIDTH_MIN_UM, net: str | None = None,
               name: str | None = None) -> Cell:
    """A closed ring of the given tap kind and width (um) whose inner edge lies on box (um, or
    a Rect in nm); the caller leaves the clearance that the contents need."""
    if not isinstance(kind, str) or kind not in KINDS:
        raise LayoutError(f"guard_ring: kind {kind!r} is not one of {sorted(KINDS)}")
    w = _length_nm(width, "width")
    if w < round(WIDTH_MIN_UM * 1000):
        raise LayoutError(f"guard_ring: width {width} um is under {WIDTH_MIN_UM} um, the least "
                          "that holds a contact with its tap, li and met1 margins")
    inner = _box_nm(box)
    tap, cont, default_net = KINDS[kind]
    net = net or default_net
    outer = inner.grown(w)
    cell = Cell(name or f"guard_ring_{kind}", params={
        "kind": "guard_ring", "ring": kind, "width_um": w / 1000, "net": net,
        "inner": inner, "outer": outer})
    if kind == "ntap":
        # n-well over the ring and everything inside it
        cell.paint("nwell", outer.grown(R.NWELL_OVER_NTAP))
    # contacts centred on each side, on the grid
    inset = (w - R.CONT) // 2
    inset -= inset % 5
    sides = [Rect(outer.x1, outer.y1, inner.x1, outer.y2),      # left
             Rect(inner.x2, outer.y1, outer.x2, outer.y2),      # right
             Rect(outer.x1, outer.y1, outer.x2, inner.y1),      # bottom
             Rect(outer.x1, inner.y2, outer.x2, outer.y2)]      # top
    contacts = [Rect(outer.x1 + inset, outer.y1 + inset, outer.x1 + inset + R.CONT, outer.y2 - inset),
                Rect(outer.x2 - inset - R.CONT, outer.y1 + inset, outer.x2 - inset, outer.y2 - inset),
                Rect(outer.x1 + inset, outer.y1 + inset, outer.x2 - inset, outer.y1 + inset + R.CONT),
                Rect(outer.x1 + inset, outer.y2 - inset - R.CONT, outer.x2 - inset, outer.y2 - inset)]
    for r in sides:
        cell.paint(tap, r)
    for r in contacts:
        cell.paint(cont, r)
    for r in sides:
        cell.paint("li", r)
    for r in contacts:
        cell.paint("mcon", r)
    for r in sides:
        cell.paint("metal1", r)
    cell.port(net, "metal1", sides[2])
    return cell
