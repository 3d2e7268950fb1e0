# ==============================================================================
# aubra/layout/rf_nfet.py
# Multi-finger nfet for RF use
# ==============================================================================
from __future__ import annotations

import math
from dataclasses import dataclass

from . import rules as R
from .geometry import GRID_NM, Cell, LayoutError, Rect, snap

# Diffusion edge to a gate bar's contact: keep the bar's li LI_SPACE clear of the region
# li, which reaches LI_CONT_END beyond contacts that start CONT_DIFF_END inside the diffusion
BAR_CONT_GAP = R.LI_CONT_END + R.LI_SPACE + R.LI_CONT_END - R.CONT_DIFF_END
STRAP_GAP    = 200    # gate bar's outer edge to a met2 strap
STRAP_WIDTH  = 520    # met2 source and drain straps
# Keep a dummy bar's contact this far from the gate bar's: Magic cuts licon squares anywhere
# along a contact and grows the nitride poly cut round each, which must keep its spacing
NPC_CLEAR    = R.NPC_SPACE + 2 * R.NPC_OVER_CONT
# Magic's gate layer and the kit's model of each flavour
FLAVOURS     = {"standard": ("nfet",    "sky130_fd_pr__nfet_01v8"),
                "lvt":      ("nfetlvt", "sky130_fd_pr__nfet_01v8_lvt")}


# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class RfNfetParams:
    w_finger_um: float
    l_um: float
    fingers: int
    dummies: int = 0
    flavour: str = "standard"

    @property
    def w_nm(self) -> int:
        return snap(self.w_finger_um * 1000)

    @property
    def l_nm(self) -> int:
        return snap(self.l_um * 1000)


def check_params(w_finger: float, l: float, fingers: int, dummies: int,
                 flavour: str = "standard") -> RfNfetParams:
    """Refuse sizes and flavours the model or the layout cannot take, with the reason."""
    if not isinstance(flavour, str) or flavour not in FLAVOURS:
        raise LayoutError(f"rf_nfet: flavour {flavour!r} is not one of "
                          f"{', '.join(sorted(FLAVOURS))}")
    for name, v in (("w_finger", w_finger), ("l", l)):
        if not isinstance(v, (int, float)) or isinstance(v, bool) or not math.isfinite(v * 1000):
            raise LayoutError(f"rf_nfet: {name} must be a finite number in um, got {v!r}")
    for name, v in (("fingers", fingers), ("dummies", dummies)):
        if not isinstance(v, int) or isinstance(v, bool):
            raise LayoutError(f"rf_nfet: {name} must be a whole number, got {v!r}")
    if l * 1000 < R.L_MIN - 1e-6:
        raise LayoutError(f"rf_nfet: L = {l} um is under the least length 0.15 um")
    if w_finger * 1000 < R.W_MIN - 1e-6:
        raise LayoutError(f"rf_nfet: W per finger = {w_finger} um is under the least width 0.42 um")
    if fingers < 1:
        raise LayoutError(f"rf_nfet: fingers = {fingers}; at least one finger is needed")
    if dummies < 0:
        raise LayoutError(f"rf_nfet: dummies = {dummies}; the dummy count cannot be negative")
    p = RfNfetParams(float(w_finger), float(l), fingers, dummies, flavour)
    for name, v, nm in (("w_finger", w_finger, p.w_nm), ("l", l, p.l_nm)):
        if abs(v * 1000 - nm) > 1e-6:
            raise LayoutError(f"rf_nfet: {name} = {v} um is off the 5 nm grid")
    return p


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def rf_nfet(w_finger: float, l: float, fingers: int, dummies: int = 0,
            name: str | None = None, flavour: str = "standard") -> Cell:
    """Draw the device. w_finger and l in um; dummies is the count at each end; flavour
    standard or lvt, dummies alike."""
    p = check_params(w_finger, l, fingers, dummies, flavour)
    w, lg = p.w_nm, p.l_nm
    name = name or rf_nfet_name(p)
    gate_layer, model = FLAVOURS[flavour]
    cell = Cell(name, params={"kind": "rf_nfet", "w_um": w / 1000, "l_um": lg / 1000,
                              "fingers": fingers, "dummies": dummies, "flavour": flavour,
                              "model": model})

    inner = R.CONT_GATE + R.CONT + R.CONT_GATE            # region between two gates
    outer = max(R.CONT_GATE + R.CONT + R.CONT_DIFF_END, R.DIFF_OVER_GATE)
    outer = snap(outer + 5)                               # region at a diffusion end

    # gate left edges, then regions as [x1, x2, net]
    n_all = fingers + 2 * dummies
    gates = []
    x = outer
    for i in range(n_all):
        gates.append(x)
        x += lg + inner
    x_end = gates[-1] + lg + outer
    regions = []
    for i in range(n_all + 1):
        x1 = 0 if i == 0 else gates[i - 1] + lg
        x2 = x_end if i == n_all else gates[i]
        regions.append([x1, x2, None])
    # source and drain in turn
    for k in range(fingers + 1):
        regions[dummies + k][2] = "S" if k % 2 == 0 else "D"
    # Give dummy regions their end region's net, so that each dummy is a shorted device
    for k in range(dummies):
        regions[k][2] = regions[dummies][2]
        regions[n_all - k][2] = regions[n_all - dummies][2]

    cell.paint("ndiff", Rect(0, 0, x_end, w))
    cell.params["finger_list"] = _finger_list(gates, regions, dummies, fingers, w)

    # region contacts up to met1
    ndc_y = (R.CONT_DIFF_END, w - R.CONT_DIFF_END)
    columns = {"S": [], "D": []}
    for i, (x1, x2, net) in enumerate(regions):
        if i == 0:
            cx1 = x2 - R.CONT_GATE - R.CONT
        else:
            cx1 = x1 + R.CONT_GATE
        cont = Rect(cx1, ndc_y[0], cx1 + R.CONT, ndc_y[1])
        cell.paint("ndc", cont)
        cell.paint("li", Rect(cont.x1, cont.y1 - R.LI_CONT_END, cont.x2, cont.y2 + R.LI_CONT_END))
        cell.paint("mcon", cont)
        columns[net].append(cont)

    # met1 fingers, via1 over each net's own part of the finger
    spans = via1_spans(w)
    m2_fingers = {"S": [], "D": []}
    for net, conts in columns.items():
        v1, v2 = spans[net]
        for cont in conts:
            mx1 = cont.x1 - (R.VIA1 - R.CONT) // 2       # 45 nm each side, on the grid
            # Narrow met1 to the mcon's margin off the via: less side coupling to the next net
            cell.paint("metal1", Rect(mx1, max(0, v1 - R.VIA1_END), mx1 + R.VIA1,
                                      min(w, v2 + R.VIA1_END)))
            cell.paint("metal1", Rect(cont.x1 - R.M1_MCON_SIDE, 0, cont.x2 + R.M1_MCON_SIDE, w))
            cell.paint("via1", Rect(mx1, v1, mx1 + R.VIA1, v2))
            m2_fingers[net].append((mx1, mx1 + R.VIA1))

    # gate bars above and below
    def bar(xa: int, xb: int, top: bool, outward: int, clear_of: Rect | None = None) -> Rect:
        """Paint a contacted poly bar over x in [xa, xb] and return its contact; a bar too
        short for a contact grows left (outward -1), right (+1) or both ways (0), and a
        dummy bar's contact moves outward until it is NPC_CLEAR from the contact clear_of."""
        need = R.CONT + 2 * R.PC_POLY_SIDE
        if xb - xa < need:
            short = need - (xb - xa)
            if outward < 0:
                xa -= short
            elif outward > 0:
                xb += short
            else:
                xa -= snap(short / 2)
                xb = xa + max(need, xb - xa)
        pc_x1, pc_x2 = xa + R.PC_POLY_SIDE, xb - R.PC_POLY_SIDE
        if clear_of is not None and outward < 0:
            pc_x2 = min(pc_x2, clear_of.x1 - NPC_CLEAR)
            pc_x1 = min(pc_x1, pc_x2 - R.CONT)
            xa = min(xa, pc_x1 - R.PC_POLY_SIDE)
        elif clear_of is not None and outward > 0:
            pc_x1 = max(pc_x1, clear_of.x2 + NPC_CLEAR)
            pc_x2 = max(pc_x2, pc_x1 + R.CONT)
            xb = max(xb, pc_x2 + R.PC_POLY_SIDE)
        pc_y1 = w + BAR_CONT_GAP if top else -BAR_CONT_GAP - R.CONT
        pc = Rect(pc_x1, pc_y1, pc_x2, pc_y1 + R.CONT)
        cell.paint("poly", Rect(xa, pc.y1 - R.PC_POLY_END, xb, pc.y2 + R.PC_POLY_END))
        cell.paint("pc", pc)
        cell.paint("li", Rect(pc.x1, pc.y1 - R.LI_CONT_END, pc.x2, pc.y2 + R.LI_CONT_END))
        return pc

    g0, g1 = gates[dummies], gates[dummies + fingers - 1] + lg
    for top in (True, False):
        pc = bar(g0, g1, top, 0)
        cell.paint("mcon", pc)
        m1 = pc.grown(R.M1_MCON_END, R.M1_MCON_SIDE)
        # Lengthen a one-finger bar's met1 to the least area of m1.6
        short = snap(R.M1_AREA / m1.height) - m1.width
        if short > 0:
            m1 = Rect(m1.x1 - snap(short / 2), m1.y1, m1.x1 - snap(short / 2) + snap(R.M1_AREA / m1.height), m1.y2)
        cell.paint("metal1", m1)
        if top:
            gate_m1 = m1
        else:
            gate_pc_below = pc
    bar_reach = BAR_CONT_GAP + R.CONT + R.LI_CONT_END   # beyond the diffusion edge

    # Stop dummies at the endcap above: the top bar joins only the real gates
    for i, gx in enumerate(gates):
        real = dummies <= i < dummies + fingers
        y_top = w + bar_reach if real else w + R.POLY_ENDCAP
        y_bot = -bar_reach
        cell.paint("poly", Rect(gx, y_bot, gx + lg, y_top))
        # Repaint an lvt gate: Magic makes poly over ndiff a standard nfet
        if gate_layer != "nfet":
            cell.paint(gate_layer, Rect(gx, 0, gx + lg, w))
    for side in (-1, 1):
        if dummies == 0:
            continue
        idx = range(dummies) if side < 0 else range(n_all - dummies, n_all)
        xa = min(gates[i] for i in idx)
        xb = max(gates[i] for i in idx) + lg
        pc = bar(xa, xb, False, side, clear_of=gate_pc_below)
        # dummy bar li to the end regions
        reg = range(dummies) if side < 0 else range(n_all - dummies + 1, n_all + 1)
        lis = [r for r in cell.layer_shapes("li") if r.y1 < w and r.y2 > 0]
        tie = Rect(pc.x1, pc.y1 - R.LI_CONT_END, pc.x2, pc.y2 + R.LI_CONT_END)
        for k in reg:
            x1, x2, _ = regions[k]
            for li in lis:
                if li.x1 >= x1 and li.x2 <= x2:
                    cell.paint("li", Rect(li.x1, tie.y1, li.x2, li.y1))
                    tie = tie.union(Rect(li.x1, tie.y1, li.x2, tie.y2))
        cell.paint("li", tie)

    # met2 fingers over their own via1 only, drain up and source down
    strap_top = w + bar_reach + STRAP_GAP
    strap_bot = -bar_reach - STRAP_GAP
    straps = {}
    for net, fingers_x in m2_fingers.items():
        xs1 = min(a for a, _ in fingers_x)
        xs2 = max(b for _, b in fingers_x)
        v1, v2 = spans[net]
        if net == "D":
            strap = Rect(xs1, strap_top, xs2, strap_top + STRAP_WIDTH)
            for a, b in fingers_x:
                cell.paint("metal2", Rect(a, v1 - R.VIA1_END, b, strap.y2))
        else:
            strap = Rect(xs1, strap_bot - STRAP_WIDTH, xs2, strap_bot)
            for a, b in fingers_x:
                cell.paint("metal2", Rect(a, strap.y1, b, v2 + R.VIA1_END))
        straps[net] = cell.paint("metal2", strap)
    cell.port("D", "metal2", straps["D"])
    cell.port("G", "metal1", gate_m1)
    cell.port("S", "metal2", straps["S"])
    return cell


def via1_spans(w: int) -> dict[str, tuple[int, int]]:
    """Each net's via1 span along a finger of width w (nm): the drain's upper part, the
    source's lower part, with the met2 spacing between their met2 ends."""
    # Keep each via at Magic's least via1 height: under 0.78 um a finger's two met2 ends
    # close in, and under 0.64 um they overlap, by 0.22 um at the least width
    height = max(R.VIA1, (w - 4 * R.VIA1_END - R.M2_SPACE) // 2 // GRID_NM * GRID_NM)
    return {"S": (R.VIA1_END, R.VIA1_END + height),
            "D": (w - R.VIA1_END - height, w - R.VIA1_END)}


# ------------------------------------------------------------------------------
# Schematic fingers
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Finger:
    """One finger of the schematic: terminals 'D', 'G', 'S', areas in um^2, perimeters in um."""
    d: str
    g: str
    s: str
    ad: float
    pd: float
    as_: float
    ps: float
    dummy: bool


def _finger_list(gates, regions, dummies, fingers, w) -> list[Finger]:
    # Split a shared region's area and perimeter between the two fingers on it
    users = [0] * len(regions)
    for i in range(len(gates)):
        users[i] += 1
        users[i + 1] += 1
    out = []
    for i in range(len(gates)):
        left, right = regions[i], regions[i + 1]

        def share(reg, k):
            width = (reg[1] - reg[0]) / 1000
            return width * w / 1000 / users[k], 2 * (width + w / 1000) / users[k]
        a_l, p_l = share(left, i)
        a_r, p_r = share(right, i + 1)
        real = dummies <= i < dummies + fingers
        if not real:
            net = left[2]
            out.append(Finger(net, net, net, a_r, p_r, a_l, p_l, True))
        elif left[2] == "D":
            out.append(Finger("D", "G", "S", a_l, p_l, a_r, p_r, False))
        else:
            out.append(Finger("D", "G", "S", a_r, p_r, a_l, p_l, False))
    return out


def rf_nfet_name(p: RfNfetParams) -> str:
    def t(v_nm: int) -> str:
        return f"{v_nm // 1000}p{v_nm % 1000:03d}".rstrip("0").rstrip("p")
    flavour = "" if p.flavour == "standard" else f"_{p.flavour}"
    return f"rf_nfet{flavour}_w{t(p.w_nm)}_l{t(p.l_nm)}_f{p.fingers}_d{p.dummies}"
