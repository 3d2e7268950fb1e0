"""The reference cells through which sign-off judges each primitive (signoff/primitives.toml).

Signoff's analog kind refuses a cell whose schematic holds no device, so the guard rings are
judged around the device they guard. Every rf_nfet is drawn inside a p-tap ring, whose net
VSS is the device's body, as in the blocks.
"""
from __future__ import annotations

from dataclasses import dataclass
from types import SimpleNamespace
from typing import Callable

from .layout.geometry import Cell
from .layout.guard_ring import WIDTH_MIN_UM, guard_ring
from .layout.rf_nfet import rf_nfet
from .netlist import device_view, render

# Clearance from a device's outline to a ring's inner edge: diff/tap.3 (270 nm) from the
# diffusion, and li.3 and m1.2 from the bars and straps, with room to spare.
RING_CLEARANCE_NM = 300
# Between the p-tap ring and the n-well of the n-tap ring beside it: nwell to p-tap 130 nm
# (diff/tap.11); n-well spacing and latch-up keep more in practice.
NWELL_GAP_NM = 1000


@dataclass(frozen=True)
class Reference:
    name: str
    primitive: str
    about: str
    build: Callable[[], tuple[Cell, str]]


def _ringed_cell(name: str, about: str, size: dict, ring_width: float = WIDTH_MIN_UM,
                 ntap_beside: bool = False,
                 clearance_nm: int = RING_CLEARANCE_NM) -> tuple[Cell, str]:
    """An rf_nfet inside a closed p-tap ring tied to VSS, which is also the device's body:
    Magic's rules want a tap within 15 um of every n-diffusion (LU.2)."""
    dev = rf_nfet(name=f"{name}_dev", **size)
    top = Cell(name)
    top.place(dev)
    for lb in dev.labels:
        top.port(lb.name, lb.layer, lb.rect)
    ring = guard_ring(dev.bbox.grown(clearance_nm), "ptap", ring_width)
    top.place(ring)
    top.port("VSS", "metal1", ring.labels[0].rect)
    ports = ["D", "G", "S", "VSS"]
    if ntap_beside:
        # An n-tap ring on its own n-well, tied to VDD: judged for DRC and LVS here until
        # the pfet blocks that it will guard exist.
        outer = ring.params["outer"]
        x0 = outer.x2 + NWELL_GAP_NM + 180
        nring = guard_ring((x0 / 1000, outer.y1 / 1000 + 0.5, x0 / 1000 + 3.0,
                            outer.y1 / 1000 + 3.5), "ntap")
        top.place(nring)
        top.port("VDD", "metal1", nring.labels[0].rect)
        ports.append("VDD")
    spice = render("reference.spice.j2", name=name, about=about, ports=ports,
                   devices=[SimpleNamespace(f=device_view(dev), prefix="", d="D", g="G", s="S",
                                            b="VSS")])
    return top, spice


INPUT = dict(w_finger=4.0, l=0.15, fingers=24, dummies=1)
MIN = dict(w_finger=0.42, l=0.15, fingers=1, dummies=0)
ODD = dict(w_finger=1.0, l=0.18, fingers=5, dummies=2)
RINGED = dict(w_finger=2.0, l=0.15, fingers=4, dummies=1)


def _ref(name: str, primitive: str, about: str, size: dict, **ring) -> Reference:
    return Reference(name, primitive, about, lambda: _ringed_cell(name, about, size, **ring))


REFERENCES = [
    _ref("ref_rf_nfet_input", "rf_nfet",
         "rf_nfet at the input device's likely size, 24 x 4 um / 0.15 um, a dummy each end, in a p-tap ring",
         INPUT),
    _ref("ref_rf_nfet_min", "rf_nfet",
         "rf_nfet of one finger at the least size, 0.42 um / 0.15 um, in a p-tap ring", MIN),
    _ref("ref_rf_nfet_odd", "rf_nfet",
         "rf_nfet of an odd finger count, 5 x 1 um / 0.18 um, two dummies each end, in a p-tap ring",
         ODD),
    _ref("ref_guard_ring", "guard_ring",
         "p-tap ring 0.6 um wide around a 4 x 2 um / 0.15 um rf_nfet; an n-tap ring on its n-well beside it",
         RINGED, ring_width=0.6, ntap_beside=True),
]
