# ==============================================================================
# aubra/blocks/lna.py
# One sizing source of the LNA core
# ==============================================================================
from __future__ import annotations

import math
from dataclasses import dataclass
from functools import lru_cache

from ..netlist import render
from ..sizing import bias
from ..sizing.budget import load_chosen
from ..sizing.devices import load_table as load_devices
from ..sizing.input_stage import SizingError
from ..sizing import mim as mim_arrays
from ..sizing.parasitics import SCHEMATIC_DIFFUSION_UM
from ..sizing.lna_model import (CORNERS, FINGER_UM, LEG_MIN_UM, MODELS, REPLICA_FINGERS,
                                SETTING_CURRENT_A, _dev, evaluate, resistor_at)
from ..sizing.passives import WIDTH_UM
from ..sizing.passives import load_table as load_passives

PORTS      = ("rfin", "rfout", "vdd", "vss", "pd", "ibias_input", "ibias_source",
              "ibias_booster", "ibias_cascode", "ibias_stage2", "ibias_output")
BIAS_PORTS = PORTS[5:]
ORDER      = ("tt", "ss_hot", "ff_cold")

DIFFUSION_UM = SCHEMATIC_DIFFUSION_UM
SWITCH       = dict(w_um=4.0, l_um=0.15)
GATE_LINES   = ("booster_gate", "stage2_gate", "output_gate")     # of the held replicas

BYPASS_GATE_F      = 2e-12      # direct gates: current source and cascodes
BYPASS_FED_F       = 1e-12      # gates fed through a poly resistor
# Bypass the booster's cascode line with 4 pF. The line closes its replica's loop, and 2 pF
# leave that loop peaking with the bias block's output on the booster's input
BYPASS_BOOSTER_F   = 4e-12

# ------------------------------------------------------------------------------
# Held replicas
# ------------------------------------------------------------------------------
# A held replica's drain is its bias input, held near vdd by a pfet. The pfet takes the
# input's excess into the gate line, which returns it into the replica's cascode node
HOLD_UNIT           = dict(model="pfet_01v8_lvt", l_um=0.35, w_um=4.0)
HOLD_UNIT_A         = 4e-6      # each finger at tt
HOLD_SHARE          = 0.1       # of a held input, through its hold at tt
HEADROOM_V          = 0.3       # each held input under vdd at tt
# Draw the booster's hold three times wider. It feeds the cascode line, 0.27 V under vdd at
# ss_hot, and works in triode there, where its drop takes the bias block's headroom
BOOSTER_HOLD_WIDTHS = 3
# A finger's source-gate drop at HOLD_UNIT_A, roughly, as the mirror deck reads it at tt.
# It sets the drain line's divider and starts the held inputs
HOLD_DROP_V         = 0.4
DIVIDER_A           = 20e-6     # the drain line's divider at tt
DIVIDER_FAMILY      = "high_po"
# Set each fed line's bypass behind this zero to damp the line's loop. It is a fifth of the
# 20 kohm feed to the stage's gate
ZERO_OHM            = 4e3
HOLD_FAMILY         = "xhigh_po"


class BlockError(ValueError):
    """A sizing that the block cannot be drawn from."""


# ------------------------------------------------------------------------------
# Parts
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Mos:
    model:   str        # the kit's name less sky130_fd_pr__
    l_um:    float
    w_um:    float      # per finger
    fingers: int

    @property
    def diffusion_um2(self) -> float:
        return DIFFUSION_UM * self.w_um

    @property
    def diffusion_edge_um(self) -> float:
        return self.w_um + 2 * DIFFUSION_UM


@dataclass(frozen=True)
class Resistor:
    family:    str
    ohm:       float    # at tt, 27 C
    legs:      int      # in parallel
    length_um: float    # of each leg
    width_um:  float = WIDTH_UM


@dataclass(frozen=True)
class Replica:
    """The device that sets a stage's current: fingers of the stage's own, each scaled in
    width and length alike, so that its W/L stays the stage finger's."""
    fingers: int   = 1
    scale:   float = 1.0

    def __post_init__(self):
        if isinstance(self.fingers, bool) or not isinstance(self.fingers, int) \
                or self.fingers < 1:
            raise BlockError(f"a replica of {self.fingers!r} fingers cannot be drawn")
        if not (math.isfinite(self.scale) and self.scale >= 1):
            raise BlockError(f"a replica scaled by {self.scale!r} is not at least the "
                             "stage's finger")


# the stages by the sizing model's keys
STAGE_KEYS = {"mcs": 1, "mb": "b", "m2": 2, "m3": 3}
REPLICAS   = {name: Replica(REPLICA_FINGERS[key]) for name, key in STAGE_KEYS.items()}


@dataclass(frozen=True)
class BiasInput:
    port:      str
    current_a: float    # sourced into the port at tt
    mix:       float    # PTAT weight of the bias block's mix


@dataclass(frozen=True)
class LnaCore:
    sizing:    LnaSizing
    mos:       dict     # name -> Mos
    resistors: dict     # name -> Resistor
    mims:      dict     # name -> Mim
    inputs:    dict     # port -> BiasInput
    gates_v:   dict     # corner -> the hand model's gate voltages
    nodes_v:   dict     # corner -> the hand model's node voltages
    divider:   float    # the drain line over vdd

    def current_at(self, port: str, corner: str) -> float:
        """The current the bias block sources into port at corner, A."""
        if port not in self.inputs:
            raise BlockError(f"{port!r} is not a bias input of lna_core "
                             f"({', '.join(self.inputs)})")
        if corner not in CORNERS:
            raise BlockError(f"corner {corner!r} has no bias mix ({', '.join(CORNERS)})")
        i = self.inputs[port]
        return i.current_a * bias.mixed(_passives(), corner, i.mix)

    def currents_at(self, corner: str) -> dict[str, float]:
        return {port: self.current_at(port, corner) for port in self.inputs}

    def drain_line_at(self, corner: str) -> float:
        """The holds' gate line at corner, V, a share of vdd."""
        return self.divider * CORNERS[corner][0]

    def start_at(self, corner: str) -> dict[str, float]:
        """Each bias input's voltage in the hand model at corner, V: the gate it drives, or
        for a held replica its drain, a hold's drop over the drain line."""
        if corner not in self.gates_v:
            raise BlockError(f"corner {corner!r} has no hand model ({', '.join(self.gates_v)})")
        g = self.gates_v[corner]
        held = self.drain_line_at(corner) + HOLD_DROP_V
        return {"ibias_input":   g["m1"], "ibias_source": g["mcs"], "ibias_booster": held,
                "ibias_cascode": (g["m2c"] + g["m3c"]) / 2,
                "ibias_stage2":  held,    "ibias_output": held}

    def inner_start_at(self, corner: str) -> dict[str, float]:
        """Each signal node's and held replica's voltage in the hand model at corner, V, by
        its net name."""
        if corner not in self.nodes_v:
            raise BlockError(f"corner {corner!r} has no hand model ({', '.join(self.nodes_v)})")
        g, n = self.gates_v[corner], self.nodes_v[corner]
        return {"g1": g["m1"], "s1": n["s1"], "cs": n["cs"], "d1": n["d1"], "gb": g["mb"],
                "xb": n["xb"], "db": n["db"], "booster_cascode": g["mbc"], "g2": g["m2"],
                "x2": n["x2"], "d2": n["d2"], "g3": g["m3"], "x3": n["x3"], "d3": n["d3"],
                "booster_gate": g["mb"], "stage2_gate": g["m2"], "output_gate": g["m3"],
                "mirror_xb": n["xb"], "mirror_x2": n["x2"], "mirror_x3": n["x3"],
                "drain_gate": self.drain_line_at(corner)}


# ------------------------------------------------------------------------------
# Drawing rules of the parts
# ------------------------------------------------------------------------------

def resistor(family: str, ohm: float) -> Resistor:
    if not (math.isfinite(ohm) and ohm > 0):
        raise BlockError(f"a {family} resistor of {ohm} ohm cannot be drawn")
    legs, length = _passives().legs(family, ohm, LEG_MIN_UM)
    return Resistor(family, ohm, legs, length)


def mim(farad: float) -> mim_arrays.Mim:
    try:
        return mim_arrays.drawn(farad)
    except SizingError as e:
        raise BlockError(str(e)) from None


def finger(flavour: str, fingers: int = 1, l_um: float = 0.15) -> Mos:
    return Mos(MODELS[flavour], l_um, FINGER_UM, fingers)


def hold(fingers: int) -> Mos:
    return Mos(HOLD_UNIT["model"], HOLD_UNIT["l_um"], HOLD_UNIT["w_um"], fingers)


def replica(flavour: str, r: Replica, l_um: float = 0.15) -> Mos:
    return Mos(MODELS[flavour], round(l_um * r.scale, 4), round(FINGER_UM * r.scale, 4),
               r.fingers)


# ------------------------------------------------------------------------------
# Bias branches
# ------------------------------------------------------------------------------

def _diode_vgs(devices, corner, flavour, i_a, vsb_v):
    """Gate voltage of one diode-connected finger at i_a, its drain at its gate."""
    vgs = 0.8
    for _ in range(20):
        d = _dev(devices, corner, 0.15, 1, i_a, vgs, vsb_v, flavour)
        if abs(d["vgs"] - vgs) < 1e-5:
            return d["vgs"]
        vgs = d["vgs"]
    raise SizingError(f"the diode at {i_a * 1e6:.1f} uA did not settle at {corner}")


def _setting_branch(targets, flavour, family, devices, passives):
    """(mix, R to vss) of a branch that sources SETTING_CURRENT_A through a diode-connected
    finger into a resistor, so that its gate meets targets (corner to gate voltage)."""
    mix = bias.reference_weight(passives).weight_ptat
    for _ in range(4):
        low = {}
        for c, gate in targets.items():
            i = SETTING_CURRENT_A * bias.mixed(passives, c, mix)
            source = max(gate - 0.8, 0.05)
            for _ in range(20):
                vgs = _diode_vgs(devices, c, flavour, i, source)
                if abs(gate - vgs - source) < 1e-6:
                    break
                source = gate - vgs
            low[c] = source
        r_tt = low["tt"] / SETTING_CURRENT_A
        # each corner's current relative to tt that holds its low node, across its resistor
        want = {c: low[c] / (r_tt * _resistance_ratio(passives, c, family, r_tt)) /
                SETTING_CURRENT_A for c in targets}
        mix, _ = bias.best_mix(passives, want)
    return mix, r_tt


def midway(values) -> float:
    """Midway between the least and the greatest of values."""
    values = list(values)
    if not values:
        raise BlockError("no corner gives a value to take midway")
    return (max(values) + min(values)) / 2


def _fingers(current_a: float) -> int:
    return max(1, round(current_a / HOLD_UNIT_A))


def _resistance_ratio(passives, corner, family, ohm_tt):
    return resistor_at(passives, corner, ohm_tt, family) / ohm_tt


# ------------------------------------------------------------------------------
# The core
# ------------------------------------------------------------------------------

def core_from(sz: LnaSizing, devices, passives, replicas: dict | None = None) -> LnaCore:
    """The core of sz; replicas maps mcs, mb, m2 and m3 to the replica that sets each,
    the chosen drawing's where None."""
    replicas = REPLICAS if replicas is None else replicas
    if sorted(replicas) != sorted(STAGE_KEYS):
        raise BlockError(f"replicas given for {', '.join(sorted(replicas)) or 'no stage'}, "
                         f"the mirrored stages are {', '.join(STAGE_KEYS)}")
    if not sz.boosted or sz.m1_gate != "mirror":
        raise BlockError("lna_core draws the boosted input with M1's gate from a mirror; the "
                         f"sizing is {sz.topology} with M1's gate by {sz.m1_gate}")
    hand = {c: evaluate(sz, c, devices, passives) for c in ORDER}
    gates = {c: hand[c]["gates_v"] for c in ORDER}
    cf, bf, mf = sz.cascode_flavour, sz.booster_flavour, sz.m1_flavour
    # M1's gate: a diode into a resistor whose top sits at s1
    gate_mix, gate_ohm = _setting_branch({c: gates[c]["m1"] for c in ORDER}, mf, "high_po",
                                         devices, passives)
    # the stages' cascode gate: the mean of M2c's and M3c's
    cascode_mix, cascode_ohm = _setting_branch(
        {c: (gates[c]["m2c"] + gates[c]["m3c"]) / 2 for c in ORDER}, cf, "high_po", devices,
        passives)
    k = {stage: r.fingers for stage, r in replicas.items()}
    inputs = [
        BiasInput("ibias_input",   SETTING_CURRENT_A,                       gate_mix),
        BiasInput("ibias_source",  sz.i1_a * k["mcs"] / sz.mcs_fingers,     sz.mix1),
        BiasInput("ibias_booster", sz.ib_a * k["mb"] / sz.mb_fingers,       sz.mixb),
        BiasInput("ibias_cascode", SETTING_CURRENT_A,                       cascode_mix),
        BiasInput("ibias_stage2",  sz.i2_a * k["m2"] / sz.m2_fingers,       sz.mix2),
        BiasInput("ibias_output",  sz.i3_a * k["m3"] / sz.m3_fingers,       sz.mix3),
    ]
    held = {i.port: HOLD_SHARE * i.current_a for i in inputs}
    mos = {
        "m1":  finger(mf, sz.m1_fingers, sz.m1_l_um),
        "mcs": finger("standard", sz.mcs_fingers, sz.mcs_l_um),
        "mb":  finger(bf, sz.mb_fingers),
        "mbc": finger(bf, sz.mb_fingers),
        "m2":  finger("standard", sz.m2_fingers),
        "m2c": finger(cf, sz.m2_fingers),
        "m3":  finger("standard", sz.m3_fingers),
        "m3c": finger(cf, sz.m3_fingers),
        # each stage's replica, a mirror of it at its own drain voltage
        "mcs_mirror":         replica("standard", replicas["mcs"], sz.mcs_l_um),
        "mcs_mirror_cascode": finger(mf, replicas["mcs"].fingers, sz.m1_l_um),
        "mb_mirror":          replica(bf, replicas["mb"]),
        "mb_mirror_cascode":  finger(bf, replicas["mb"].fingers),
        "m2_mirror":          replica("standard", replicas["m2"]),
        "m2_mirror_cascode":  finger(cf, replicas["m2"].fingers),
        "m3_mirror":          replica("standard", replicas["m3"]),
        "m3_mirror_cascode":  finger(cf, replicas["m3"].fingers),
        # holds of the replicas' drains
        "mb_mirror_hold":     hold(BOOSTER_HOLD_WIDTHS * _fingers(held["ibias_booster"])),
        "m2_mirror_hold":     hold(_fingers(held["ibias_stage2"])),
        "m3_mirror_hold":     hold(_fingers(held["ibias_output"])),
        # voltage-setting diodes
        "m1_gate_diode":      finger(mf, 1, sz.m1_l_um),
        "cascode_diode":      finger(cf),
        "switch":             Mos(MODELS["standard"], SWITCH["l_um"], SWITCH["w_um"], 1),
    }
    # The booster's hold feeds its cascode line, and two resistors carry that current down
    # through the gate line into the replica's cascode node. The node then sits under the
    # gate line by a share of the cascode's gate-source voltage, which follows the booster's
    # density. Take the share midway between the corners' own
    share = midway((gates[c]["mb"] - sz.vxb_v) / (gates[c]["mbc"] - sz.vxb_v) for c in ORDER)
    lift_return = (gates["tt"]["mbc"] - sz.vxb_v) / held["ibias_booster"]
    divider = (CORNERS["tt"][0] - HEADROOM_V - HOLD_DROP_V) / CORNERS["tt"][0]
    divider_ohm = CORNERS["tt"][0] / DIVIDER_A
    resistors = {
        "rl1":  resistor(sz.rl1_family, sz.rl1_ohm),
        "rdeg": resistor(sz.rdeg_family, sz.rdeg_ohm),
        "rlb":  resistor(sz.load_family, sz.rlb_ohm),
        "rl2":  resistor(sz.load_family, sz.rl2_ohm),
        "rl3":  resistor(sz.load_family, sz.rl3_ohm),
        "rbg":  resistor(sz.rb_family, sz.rbg_ohm),
        "rb":   resistor(sz.rb_family, sz.rb_ohm),
        "rdeg_mirror":   resistor(sz.rdeg_family,
                                  sz.rdeg_ohm * sz.mcs_fingers / replicas["mcs"].fingers),
        "m1_gate":       resistor("high_po", gate_ohm),
        "cascode":       resistor("high_po", cascode_ohm),
        # holds' returns into the cascode nodes, and the drain line
        "mb_mirror_lift":   resistor(HOLD_FAMILY, (1 - share) * lift_return),
        "mb_mirror_return": resistor(HOLD_FAMILY, share * lift_return),
        "m2_mirror_return": resistor(HOLD_FAMILY, (gates["tt"]["m2"] - sz.vx_v)
                                     / held["ibias_stage2"]),
        "m3_mirror_return": resistor(HOLD_FAMILY, (gates["tt"]["m3"] - sz.vx_v)
                                     / held["ibias_output"]),
        "zero":             resistor("high_po", ZERO_OHM),
        "drain_top":        resistor(DIVIDER_FAMILY, (1 - divider) * divider_ohm),
        "drain_bottom":     resistor(DIVIDER_FAMILY, divider * divider_ohm),
    }
    mims = {name: mim(f) for name, f in (
        ("cin", sz.cin_f), ("cbi", sz.cbi_f), ("cbo", sz.cbo_f), ("cc", sz.cc_f),
        ("cout", sz.cout_f), ("bypass_gate", BYPASS_GATE_F), ("bypass_fed", BYPASS_FED_F),
        ("bypass_booster", BYPASS_BOOSTER_F))}
    return LnaCore(sz, mos, resistors, mims, {i.port: i for i in inputs}, gates,
                   {c: hand[c]["nodes_v"] for c in ORDER}, divider)


# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

def netlist(c: LnaCore) -> str:
    return render("lna_core.spice.j2", core=c, ports=PORTS, bias_ports=BIAS_PORTS,
                  gate_lines=GATE_LINES)


def bias_file(c: LnaCore) -> str:
    """The bias inputs at each corner, which the benches read beside the netlist."""
    lines = ["# generated by python3 -m aubra.build from the chosen sizing; do not edit",
             "# " + "=" * 78, "# lna_core.bias.toml", "# Bias inputs of lna_core at each corner",
             "# " + "=" * 78,
             "ports = [" + ", ".join(f'"{p}"' for p in BIAS_PORTS) + "]",
             "nodes = [" + ", ".join(f'"{n}"' for n in c.inner_start_at(ORDER[0])) + "]", ""]
    for corner in ORDER:
        currents, ports = c.currents_at(corner), c.start_at(corner)
        inner = c.inner_start_at(corner)
        lines += [f"[corner.{corner}]",
                  "current_a = [" + ", ".join(f"{currents[p]:.6e}" for p in BIAS_PORTS) + "]",
                  "port_v    = [" + ", ".join(f"{ports[p]:.4f}" for p in BIAS_PORTS) + "]",
                  "node_v    = [" + ", ".join(f"{v:.4f}" for v in inner.values()) + "]", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Hand model of the schematic
# ------------------------------------------------------------------------------

def schematic_hand(c: LnaCore, corner: str, devices, passives) -> dict:
    """The hand model of the schematic at corner: each MiM at the kit's value of its drawn
    array, no layout."""
    return evaluate(c.sizing, corner, devices, passives, layout=False)


@lru_cache(maxsize=1)
def _passives():
    return load_passives()


@lru_cache(maxsize=1)
def core() -> LnaCore:
    """The core of the chosen sizing."""
    return core_from(load_chosen(), load_devices(), _passives())
