"""guard_ring: a closed tap ring, contacted all round (tap, licon, li, mcon, met1).

The ring's inner edge lies on the box it is given; the caller leaves the clearance its
contents need. The p-tap kind sits on the substrate and ties it to its net (vss in the
blocks). The n-tap kind, for the pfets to come, sits in an n-well that covers the ring and
everything inside it.
"""
from __future__ import annotations

from . import rules as R
from .geometry import Cell, LayoutError, Rect, snap

KINDS = {"ptap": ("psd", "psc", "VSS"), "ntap": ("nsd", "nsc", "VDD")}
# li and met1 lie on the tap ring; their surround of the contact is the tap's margin,
# which must give li.5 (80 nm) and licon.7 (120 nm) on every side.
WIDTH_MIN_UM = (R.CONT + 2 * R.TAP_CONT_END) / 1000


def _box_nm(box) -> Rect:
    if isinstance(box, Rect):
        return box
    try:
        x1, y1, x2, y2 = (snap(float(v) * 1000) for v in box)
    except (TypeError, ValueError) as e:
        raise LayoutError(f"guard_ring: box must be (x1, y1, x2, y2) in um, got {box!r}") from e
    if x2 <= x1 or y2 <= y1:
        raise LayoutError(f"guard_ring: box {box!r} is empty")
    return Rect(x1, y1, x2, y2)


def guard_ring(box, kind: str = "ptap", width: float = WIDTH_MIN_UM, net: str | None = None,
               name: str | None = None) -> Cell:
    """A closed ring of the given tap kind and width (um) whose inner edge is box."""
    if kind not in KINDS:
        raise LayoutError(f"guard_ring: kind {kind!r} is not one of {sorted(KINDS)}")
    if not isinstance(width, (int, float)) or isinstance(width, bool) or width != width:
        raise LayoutError(f"guard_ring: width must be a number in um, got {width!r}")
    if width * 1000 < WIDTH_MIN_UM * 1000 - 1e-6:
        raise LayoutError(f"guard_ring: width {width} um is under {WIDTH_MIN_UM} um, the least "
                          "that holds a contact with its tap, li and met1 margins")
    inner = _box_nm(box)
    w = snap(width * 1000)
    tap, cont, default_net = KINDS[kind]
    net = net or default_net
    outer = inner.grown(w)
    cell = Cell(name or f"guard_ring_{kind}", params={
        "kind": "guard_ring", "ring": kind, "width_um": w / 1000, "net": net,
        "inner": inner, "outer": outer})
    if kind == "ntap":
        cell.paint("nwell", outer.grown(R.NWELL_OVER_NTAP))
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
