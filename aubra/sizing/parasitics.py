# ==============================================================================
# aubra/sizing/parasitics.py
# Layout capacitance of the LNA core by node
# ==============================================================================
from __future__ import annotations

import functools
from collections import defaultdict
from dataclasses import dataclass

from ..bench.characterise import SD_UM
from ..layout import wiring
from . import mim
from .input_stage import SizingError
from .passives import WIDTH_UM

GROUND = "0"
AF     = 1e-18
# The schematic gives each finger side half of the diffusion shared with the next gate, as
# the device table does; the drawn ends are wider
SCHEMATIC_DIFFUSION_UM = SD_UM / 2


# Read the tech file's coefficients once: the search evaluates thousands of floorplans
@functools.lru_cache(maxsize=None)
def coefficients(layer: str) -> tuple[float, float]:
    """Area (aF/um^2) and edge (aF/um) capacitance of a layer to substrate."""
    return wiring.read_coefficients(layer)


@functools.lru_cache(maxsize=None)
def overlap(layer: str, plane: str) -> tuple[float, float]:
    """Area (aF/um^2) and edge (aF/um) capacitance of a layer to a plane under it."""
    return wiring.read_overlap(layer, plane)


# ------------------------------------------------------------------------------
# Parts
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Part:
    node:  str          # a node of the hand model's chain
    other: str          # GROUND, or the node it couples to
    what:  str
    farad: float


@dataclass(frozen=True)
class Junction:
    """Drawn diffusion beyond the schematic's fingers, as a share of a device terminal's own
    junction capacitance in the schematic."""
    device:   str
    terminal: str       # "drain" or "source"
    node:     str
    share:    float


@dataclass(frozen=True)
class Parasitics:
    parts:     tuple[Part, ...] = ()
    junctions: tuple[Junction, ...] = ()

    def __add__(self, other: "Parasitics") -> "Parasitics":
        return Parasitics(self.parts + other.parts, self.junctions + other.junctions)

    def with_junctions(self, devices: dict) -> "Parasitics":
        """The junctions as capacitance to ground, from each device's junction capacitance
        at its bias (cdb, csb in F)."""
        parts = tuple(Part(j.node, GROUND, f"{NAMES[j.device]} {j.terminal} diffusion beyond "
                           "the schematic's", j.share * devices[j.device][
                               "cdb" if j.terminal == "drain" else "csb"])
                      for j in self.junctions)
        return Parasitics(self.parts + parts)

    def to_ground(self) -> dict[str, float]:
        out = defaultdict(float)
        for p in self.parts:
            if p.other == GROUND:
                out[p.node] += p.farad
        return dict(out)

    def couplings(self) -> dict[tuple[str, str], float]:
        out = defaultdict(float)
        for p in self.parts:
            if p.other != GROUND:
                out[tuple(sorted((p.node, p.other)))] += p.farad
        return dict(out)

    def at(self, node: str) -> float:
        """Everything that loads node, to ground and to other nodes, F."""
        return sum(p.farad for p in self.parts if node in (p.node, p.other))

    def nodes(self) -> set[str]:
        return {n for p in self.parts for n in (p.node, p.other) if n != GROUND}


NONE = Parasitics()


def _part(a: str, b: str, what: str, farad: float) -> list[Part]:
    """A capacitor between a and b; none where both are grounds, to ground where one is."""
    if a == GROUND and b == GROUND:
        return []
    if a == GROUND:
        a, b = b, a
    if a == b:
        return []
    return [Part(a, b, what, farad)]


# ------------------------------------------------------------------------------
# Devices: rf_nfet wiring from sign-off's extraction
# ------------------------------------------------------------------------------

# Each device's (drain, gate, source) in the chain: a gate bypassed to vss, a source on vss
# and vdd are AC grounds
TERMINALS = {
    "m1":  ("d1", "g1",   "s1"),
    "mcs": ("s1", GROUND, "cs"),
    "mb":  ("xb", "gb",   GROUND),
    "mbc": ("db", GROUND, "xb"),
    "m2":  ("x2", "g2",   GROUND),
    "m2c": ("d2", GROUND, "x2"),
    "m3":  ("x3", "g3",   GROUND),
    "m3c": ("d3", GROUND, "x3"),
}
NAMES = {"m1": "M1", "mcs": "Mcs", "mb": "booster", "mbc": "booster cascode", "m2": "M2",
         "m2c": "M2 cascode", "m3": "M3", "m3c": "M3 cascode"}
# the extraction's terminal pairs, as indices into TERMINALS (None: the body, vss)
PAIRS = {"d_s": (0, 2), "d_g": (0, 1), "g_s": (1, 2), "d_b": (0, None), "g_b": (1, None),
         "s_b": (2, None)}
PAIR_WORDS = {"d_s": "drain to source", "d_g": "drain to gate", "g_s": "gate to source",
              "d_b": "drain to vss", "g_b": "gate to vss", "s_b": "source to vss"}


def device_wiring(drawn: dict, boosted: bool) -> Parasitics:
    """Each device's wiring as sign-off extracts the drawn rf_nfet, and its diffusion beyond
    the schematic's fingers; drawn maps a device to (flavour, length um, fingers). Without
    the booster M1's gate is bypassed."""
    parts, junctions = [], []
    for name, (flavour, l_um, fingers) in drawn.items():
        if name not in TERMINALS:
            raise SizingError(f"no terminals of device {name!r} in the chain")
        nodes = TERMINALS[name]
        if name == "m1" and not boosted:
            nodes = ("d1", GROUND, "s1")
        for pair, farad in wiring.wiring(flavour, l_um, fingers).items():
            i, j = PAIRS[pair]
            parts += _part(nodes[i], GROUND if j is None else nodes[j],
                           f"{NAMES[name]} wiring, {PAIR_WORDS[pair]}", farad)
        diffusion = wiring.drawn_diffusion(flavour, l_um, fingers)
        schematic = fingers * SCHEMATIC_DIFFUSION_UM * wiring.W_UM
        for terminal, port, node in (("drain", "D", nodes[0]), ("source", "S", nodes[2])):
            share = diffusion[port][0] / schematic - 1
            # Leave out a share lost in rounding: an even device's drain holds no end
            if node != GROUND and share > 1e-9:
                junctions.append(Junction(name, terminal, node, share))
    return Parasitics(tuple(parts), tuple(junctions))


# ------------------------------------------------------------------------------
# MiM bottom plates: metal3 to substrate
# ------------------------------------------------------------------------------

# (sizing field, name, node of the bottom plate) of each signal MiM
BOTTOMS = (("cin_f", "Cin", "pad"), ("cbi_f", "Cbi", "gb"), ("cbo_f", "Cbo", "db"),
           ("cc_f", "Cc1", "d1"), ("cc_f", "Cc2", "d2"), ("cout_f", "Cout", "out"))
BOOSTER_MIMS = ("Cbi", "Cbo")


def plate_farad(farad: float) -> float:
    """Metal3 bottom plate to substrate of the array drawn for farad, F: each unit on a plate
    of its own."""
    c = mim.drawn(farad)
    area, edge = coefficients("metal3")
    side = c.plate_side_um
    return c.units * (side * side * area + 4 * side * edge) * AF


def bottom_plates(sz) -> Parasitics:
    parts = []
    for field, name, node in BOTTOMS:
        if name in BOOSTER_MIMS and not sz.boosted:
            continue
        parts += _part(node, GROUND, f"{name} bottom plate", plate_farad(getattr(sz, field)))
    return Parasitics(tuple(parts))


# ------------------------------------------------------------------------------
# Routes of the floorplan
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Route:
    node:      str
    words:     str
    layer:     str
    length_um: float
    width_um:  float
    plane:     str | None = None    # the grounded shield's layer under a shielded route


# Lengths from the floorplan of the core: the MiM arrays, up to 30 um squares, set the
# distances; every route from a device to its MiM crosses at most one square's side
ROUTES = (
    Route("pad", "rfin pin to Cin's bottom plate",                 "metal3", 10.0, 2.0, "metal1"),
    Route("s1",  "Cin's top plate to M1, Mcs and Cbi",              "metal3", 30.0, 2.0, "metal1"),
    Route("cs",  "Mcs's source to Rdeg",                            "metal1",  5.0, 1.0),
    Route("g1",  "M1's gate to Cbo and Rbg",                        "metal2", 30.0, 1.0),
    Route("gb",  "Cbi's bottom plate to the booster's gate and Rbb", "metal2", 20.0, 1.0),
    Route("xb",  "booster to its cascode",                          "metal1",  5.0, 1.0),
    Route("db",  "booster cascode to Rlb and Cbo",                  "metal2", 30.0, 1.0),
    Route("d1",  "M1's drain to Rl1 and Cc1",                       "metal2", 30.0, 1.0),
    Route("g2",  "Cc1 to M2's gate and Rb2",                        "metal2", 20.0, 1.0),
    Route("x2",  "M2 to its cascode",                               "metal1",  5.0, 1.0),
    Route("d2",  "M2's cascode to Rl2 and Cc2",                     "metal2", 30.0, 1.0),
    Route("g3",  "Cc2 to M3's gate and Rb3",                        "metal2", 20.0, 1.0),
    Route("x3",  "M3 to its cascode",                               "metal1",  5.0, 1.0),
    Route("d3",  "M3's cascode to Rl3 and Cout",                    "metal2", 30.0, 1.0),
    Route("out", "Cout's bottom plate to the rfout pin",            "metal3", 10.0, 2.0),
)
BOOSTER_NODES = ("g1", "gb", "xb", "db")


def route_farad(r: Route) -> float:
    """A route's capacitance to ground, F: its area and both edges, to substrate or, where
    shielded, to the plane under it; the ends are left out."""
    if r.length_um <= 0 or r.width_um <= 0:
        raise SizingError(f"route at {r.node} is {r.length_um} x {r.width_um} um")
    if r.plane is None:
        area, edge = coefficients(r.layer)
    else:
        area, edge = overlap(r.layer, r.plane)
    return r.length_um * (r.width_um * area + 2 * edge) * AF


def routes(sz) -> Parasitics:
    parts = []
    for r in ROUTES:
        if r.node in BOOSTER_NODES and not sz.boosted:
            continue
        parts += _part(r.node, GROUND, f"route, {r.words}", route_farad(r))
    return Parasitics(tuple(parts))


def floorplan(sz, drawn: dict) -> Parasitics:
    """Everything the layout adds to the schematic: devices' wiring, MiM bottom plates and
    routes."""
    return device_wiring(drawn, sz.boosted) + bottom_plates(sz) + routes(sz)


# ------------------------------------------------------------------------------
# Poly resistors: the kit model's own body capacitance
# ------------------------------------------------------------------------------

# The kit's poly resistor models, as sign-off's model header loads them, put half of the
# body and one head (2.08 um) on substrate at each end, at crpf_precision of
# sky130_fd_pr__model__parasitic__cap_p2ps times sw_fox_poly_cap of the corner's cap skew
HEAD_UM        = 2.08
POLY_F_PER_M2  = 1.06e-4
FOX_POLY       = {"typical": 1.00, "high": 1.19, "low": 0.81}
# (resistance field, family field or family, name, its signal end) of each resistor
RESISTORS = (("rl1_ohm",  "rl1_family",  "Rl1",  "d1"),
             ("rl2_ohm",  "load_family", "Rl2",  "d2"),
             ("rl3_ohm",  "load_family", "Rl3",  "d3"),
             ("rlb_ohm",  "load_family", "Rlb",  "db"),
             ("rdeg_ohm", "rdeg_family", "Rdeg", "cs"),
             ("rb_ohm",   "rb_family",   "Rbb",  "gb"),
             ("rb_ohm",   "rb_family",   "Rb2",  "g2"),
             ("rb_ohm",   "rb_family",   "Rb3",  "g3"),
             ("rbg_ohm",  "rb_family",   "Rbg",  "g1"))


def resistor_end_farad(width_um: float, length_um: float, skew: tuple[str, str]) -> float:
    """One leg's body capacitance at each end, F."""
    cap = skew[1]
    if cap not in FOX_POLY:
        raise SizingError(f"no poly capacitance at cap skew {cap!r} ({', '.join(FOX_POLY)})")
    return 0.5 * (length_um + HEAD_UM) * width_um * 1e-12 * POLY_F_PER_M2 * FOX_POLY[cap]


def resistor_bodies(sz, passives, skew: tuple[str, str], leg_min_um: float) -> Parasitics:
    """The signal end of each resistor of the chain; the other ends sit on AC grounds."""
    parts = []
    for ohm, family, name, node in RESISTORS:
        if node in BOOSTER_NODES and not sz.boosted:
            continue
        legs, length = passives.legs(getattr(sz, family), getattr(sz, ohm), leg_min_um)
        parts += _part(node, GROUND, f"{name} body",
                       legs * resistor_end_farad(WIDTH_UM, length, skew))
    return Parasitics(tuple(parts))
