# ==============================================================================
# aubra/reference.py
# Reference cells through which sign-off judges each primitive
# ==============================================================================
from __future__ import annotations

from dataclasses import dataclass
from types import SimpleNamespace
from typing import Callable

from .layout import rules as R
from .layout.geometry import Cell, Rect
from .layout.guard_ring import WIDTH_MIN_UM, guard_ring
from .layout.rf_nfet import rf_nfet
from .netlist import device_view, render

RING_CLEARANCE_NM = 300     # diff/tap.3 (270 nm) from the diffusion, li.3 and m1.2 to spare
# Keep the n-tap ring's n-well 1 um from the p-tap ring, not diff/tap.11's 130 nm: n-well
# spacing and latch-up want more
NWELL_GAP_NM      = 1000
NTAP_RING_SIDE_NM = 3000    # n-tap ring's inner box, square
NTAP_RING_RISE_NM = 500     # n-tap ring's inner box above the p-tap ring's outer edge


@dataclass(frozen=True)
class Reference:
    name: str
    primitive: str
    about: str          # the netlist banner's description, under ten words
    build: Callable[[], tuple[Cell, str]]


def ringed_cell(name: str, about: str, size: dict, ring_width: float = WIDTH_MIN_UM,
                ntap_beside: bool = False,
                clearance_nm: int = RING_CLEARANCE_NM) -> tuple[Cell, str]:
    """Draw an rf_nfet inside a closed p-tap ring on VSS, its body; return the cell and its
    netlist."""
    device = rf_nfet(name=f"{name}_dev", **size)
    top = Cell(name)
    top.place(device)
    for lb in device.labels:
        top.port(lb.name, lb.layer, lb.rect)
    # Ring every rf_nfet: Magic's rules want a tap within 15 um of each n-diffusion (LU.2)
    ring = guard_ring(device.bbox.grown(clearance_nm), "ptap", ring_width)
    top.place(ring)
    top.port("VSS", "metal1", ring.labels[0].rect)
    ports = ["D", "G", "S", "VSS"]
    if ntap_beside:
        # Judge the n-tap ring here, on its own n-well and VDD, until the pfet blocks exist
        outer = ring.params["outer"]
        x1 = outer.x2 + NWELL_GAP_NM + R.NWELL_OVER_NTAP
        y1 = outer.y1 + NTAP_RING_RISE_NM
        ntap_ring = guard_ring(Rect(x1, y1, x1 + NTAP_RING_SIDE_NM, y1 + NTAP_RING_SIDE_NM), "ntap")
        top.place(ntap_ring)
        top.port("VDD", "metal1", ntap_ring.labels[0].rect)
        ports.append("VDD")
    spice = render("reference.spice.j2", name=name, about=about, ports=ports,
                   devices=[SimpleNamespace(f=device_view(device), prefix="", d="D", g="G",
                                            s="S", b="VSS")])
    return top, spice


INPUT  = dict(w_finger=4.0,  l=0.15, fingers=24, dummies=1)
MIN    = dict(w_finger=0.42, l=0.15, fingers=1,  dummies=0)
ODD    = dict(w_finger=1.0,  l=0.18, fingers=5,  dummies=2)
RINGED = dict(w_finger=2.0,  l=0.15, fingers=4,  dummies=1)
LVT    = dict(w_finger=4.0,  l=0.15, fingers=8,  dummies=1, flavour="lvt")


def _ref(name: str, primitive: str, size: dict, about: str, **ring) -> Reference:
    return Reference(name, primitive, about, lambda: ringed_cell(name, about, size, **ring))


REFERENCES = [
    _ref("ref_rf_nfet_input", "rf_nfet",    INPUT,  "Input-size rf_nfet in a p-tap ring"),
    _ref("ref_rf_nfet_min",   "rf_nfet",    MIN,    "Least-size rf_nfet in a p-tap ring"),
    _ref("ref_rf_nfet_odd",   "rf_nfet",    ODD,    "Odd-finger rf_nfet with two dummies each end"),
    # Judge the rings round a device: signoff's analog kind refuses a schematic without one
    _ref("ref_guard_ring",    "guard_ring", RINGED, "p-tap ring 0.6 um wide, an n-tap ring beside",
         ring_width=0.6, ntap_beside=True),
    _ref("ref_rf_nfet_lvt",   "rf_nfet",    LVT,    "Low-threshold rf_nfet in a p-tap ring"),
]
