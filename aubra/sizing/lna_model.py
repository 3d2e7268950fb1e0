# ==============================================================================
# aubra/sizing/lna_model.py
# Whole LNA by hand analysis at one corner
# ==============================================================================
from __future__ import annotations

from dataclasses import dataclass, replace

import numpy as np

from . import bias
from .cascade import class_a_output_1db_dbm
from .devices import device_at
from .input_stage import SizingError, T0_K, Z0_OHM, band, s11_db
from .network import Network

CORNERS   = {"tt": (1.8, 27.0), "ss_hot": (1.62, 125.0), "ff_cold": (1.98, -40.0)}
FINGER_UM = 4.0
L_RF_UM   = 0.15
CPAD_F    = 100e-15
VDS_MIN_V = 0.25        # the device table's lowest Vds
VDS_MAX_V = 1.40        # and its highest
# Bottom plate to substrate per farad of MiM, metal3 in Magic's extraction rules
MIM_BOTTOM     = 8.5e-3
# A gate made by a pfet mirror into a diode sits this far under vdd at least
MIRROR_VDSAT_V = 0.20
GATE_BIASES    = ("mirror", "pullup")
# Draw each resistor as parallel legs of this least length: a short leg is mostly heads
LEG_MIN_UM     = 1.0
NODES          = ("pad", "s1", "cs", "d1", "g2", "x2", "d2", "g3", "x3", "d3", "out")
INPUT_PARTS    = ("source", "m1", "mcs", "rdeg", "rl1")


# ------------------------------------------------------------------------------
# The sizing
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class LnaSizing:
    """One sizing of the front end at tt. Currents in A, resistors in ohms at tt (their
    family's sheet scales them at other corners), capacitors in F."""
    # input stage; each stage's current at a corner is its tt current times its mix there
    m1_fingers:  int   = 24
    i1_a:        float = 2.0e-3
    mix1:        float = 1.0          # PTAT weight of the input stage's current
    rl1_ohm:     float = 300.0
    rl1_family:  str   = "high_po"
    mcs_l_um:    float = 0.5
    mcs_fingers: int   = 16
    rdeg_ohm:    float = 150.0
    rdeg_family: str   = "high_po"
    vds_cs_v:    float = 0.30         # Mcs drain-source voltage, held by M1's gate bias
    m1_gate:     str   = "mirror"     # M1's gate from a mirror, or pulled up to vdd
    cin_f:       float = 5e-12
    c_s1_wire_f: float = 30e-15       # wiring and Cin's bottom plate at s1
    # gain stages, cascoded common source: stage 2 and the output stage 3
    m2_fingers:  int   = 16
    i2_a:        float = 2.5e-3
    mix2:        float = 1.0
    rl2_ohm:     float = 300.0
    m3_fingers:  int   = 24
    i3_a:        float = 5.0e-3
    mix3:        float = 1.0
    rl3_ohm:     float = 150.0
    load_family: str   = "high_po"
    rb_ohm:      float = 20e3         # gate-bias resistors of the gain stages
    rb_family:   str   = "xhigh_po"
    cc_f:        float = 2e-12        # interstage coupling
    cout_f:      float = 5e-12        # output coupling
    c_wire_f:    float = 20e-15       # wiring at each of d1, d2, d3
    vx_v:        float = 0.45         # the cascode node, drain of a stage's input device
    # bias block's own supply current (core, CTAT branch, mirror references)
    i_bias_a:    float = 0.5e-3

    def with_(self, **kw) -> "LnaSizing":
        return replace(self, **kw)


# ------------------------------------------------------------------------------
# Parts at a corner
# ------------------------------------------------------------------------------

def resistor_at(passives, corner, value_tt, family):
    return passives.resistance(corner, CORNERS[corner][1], family, value_tt, LEG_MIN_UM)


def _dev(devices, corner, l_um, fingers, i_a, vds_v, vsb_v=0.0):
    if vds_v < VDS_MIN_V:
        raise SizingError(f"Vds {vds_v:.3f} V at {corner} is under the table's {VDS_MIN_V} V: "
                          "no headroom")
    # Cap Vds at the table's top, 1.4 V (a cascode at ff_cold goes past it): saturation
    # values barely move above it
    d = device_at(devices, corner, l_um, fingers * FINGER_UM, i_a, min(vds_v, VDS_MAX_V),
                  vsb_v=vsb_v)
    return {"gm": d.gm_s, "gmb": d.gmb_s, "gds": d.gds_s, "cgg": d.cgg_f, "cgs": d.cgs_f,
            "cgd": d.cgd_f, "csb": d.csb_f, "cdb": d.cdb_f, "css": d.css_f, "cdd": d.cdd_f,
            "sid": d.sid_a2_hz, "vgs": d.vgs_v}


def vdsat(d, i_a):
    """Saturation voltage 2 Id/gm (square law), V, not under 0.1 V (about 4 kT/q)."""
    return max(2 * i_a / d["gm"], 0.1)


def pulled_up_source(devices, corner, sz, i1, v_d1, vdd, steps=40):
    """s1 and M1 with M1's gate at vdd: s1 = vdd - Vgs1, Vgs1 at M1's own Vds and Vsb."""
    v_s1 = vdd - 0.7
    for _ in range(steps):
        m1 = _dev(devices, corner, L_RF_UM, sz.m1_fingers, i1, v_d1 - v_s1, v_s1)
        settled = vdd - m1["vgs"]
        if abs(settled - v_s1) < 1e-6:
            return settled, m1
        v_s1 = settled
    raise SizingError(f"M1's source with its gate at vdd did not settle in {steps} steps at "
                      f"{corner}")


def _check(sz: LnaSizing) -> None:
    if sz.m1_gate not in GATE_BIASES:
        raise SizingError(f"m1_gate {sz.m1_gate!r} is not one of {', '.join(GATE_BIASES)}")


# ------------------------------------------------------------------------------
# Small-signal chain
# ------------------------------------------------------------------------------

def chain(sz: LnaSizing, point: dict, m1_scale: float = 1.0,
          extra_f: dict[str, float] | None = None) -> Network:
    """The whole chain at one bias point; m1_scale widens M1 at its current density (every
    value of it scaled), extra_f adds capacitance at named nodes."""
    temp_k, devs, r = point["temp_k"], point["devices"], point["resistors"]
    m1 = {k: (v if k == "vgs" else v * m1_scale) for k, v in devs["m1"].items()}
    net = Network(list(NODES))
    net.resistor("source", "pad", "0", Z0_OHM, T0_K)
    net.capacitor("pad", "0", CPAD_F + MIM_BOTTOM * sz.cin_f)
    net.capacitor("pad", "s1", sz.cin_f)
    net.capacitor("s1", "0", sz.c_s1_wire_f)
    net.mos("mcs", "s1", "0", "cs", devs["mcs"])
    net.resistor("rdeg", "cs", "0", r["rdeg"], temp_k)
    net.mos("m1", "d1", "0", "s1", m1)
    for k, (d, g, x) in enumerate((("d1", "g2", "x2"), ("d2", "g3", "x3")), start=1):
        net.resistor(f"rl{k}", d, "0", r[f"rl{k}"], temp_k)
        net.capacitor(d, "0", sz.c_wire_f + MIM_BOTTOM * sz.cc_f)
        net.capacitor(d, g, sz.cc_f)
        net.resistor(f"rb{k + 1}", g, "0", r["rb"], temp_k)
        net.mos(f"m{k + 1}", x, g, "0", devs[f"m{k + 1}"])
        net.mos(f"m{k + 1}c", f"d{k + 1}", "0", x, devs[f"m{k + 1}c"])
    net.resistor("rl3", "d3", "0", r["rl3"], temp_k)
    net.capacitor("d3", "0", sz.c_wire_f)
    net.capacitor("d3", "out", sz.cout_f)
    net.capacitor("out", "0", CPAD_F + MIM_BOTTOM * sz.cout_f)
    net.resistor("port", "out", "0", Z0_OHM, None)
    for node, c in (extra_f or {}).items():
        net.capacitor(node, "0", c)
    return net


def input_match_db(net: Network, f) -> np.ndarray:
    """|S11| in dB at the pad with the output port in place."""
    z = net.impedances(f)
    pad = net.index["pad"]
    return s11_db(1 / (1 / z[:, pad, pad] - 1 / Z0_OHM))


# ------------------------------------------------------------------------------
# The LNA at one corner
# ------------------------------------------------------------------------------

def evaluate(sz: LnaSizing, corner: str, devices, passives, points: int = 18) -> dict:
    """Every predicted figure of one sizing at one corner; SizingError where a device leaves
    the table (no headroom, or a Vsb past its axis)."""
    _check(sz)
    vdd, temp_c = CORNERS[corner]
    temp_k = temp_c + 273.15
    f = band(points)
    cur = {k: getattr(sz, f"i{k}_a") * bias.mixed(passives, corner, getattr(sz, f"mix{k}"))
           for k in (1, 2, 3)}
    rl1 = resistor_at(passives, corner, sz.rl1_ohm, sz.rl1_family)
    rl2 = resistor_at(passives, corner, sz.rl2_ohm, sz.load_family)
    rl3 = resistor_at(passives, corner, sz.rl3_ohm, sz.load_family)
    rdeg = resistor_at(passives, corner, sz.rdeg_ohm, sz.rdeg_family)
    rb = resistor_at(passives, corner, sz.rb_ohm, sz.rb_family)

    # input stack: vdd, Rl1, M1, Mcs, Rdeg, each device at its own Vsb
    v_d1 = vdd - cur[1] * rl1
    v_cs = cur[1] * rdeg
    if sz.m1_gate == "mirror":
        v_s1 = v_cs + sz.vds_cs_v
        m1 = _dev(devices, corner, L_RF_UM, sz.m1_fingers, cur[1], v_d1 - v_s1, v_s1)
        vg1 = v_s1 + m1["vgs"]
    else:
        v_s1, m1 = pulled_up_source(devices, corner, sz, cur[1], v_d1, vdd)
        vg1 = vdd
    mcs = _dev(devices, corner, sz.mcs_l_um, sz.mcs_fingers, cur[1], v_s1 - v_cs, v_cs)
    # gain stages: input device at vx, cascode from vx to the drain
    v_d2 = vdd - cur[2] * rl2
    v_d3 = vdd - cur[3] * rl3
    m2 = _dev(devices, corner, L_RF_UM, sz.m2_fingers, cur[2], sz.vx_v)
    m2c = _dev(devices, corner, L_RF_UM, sz.m2_fingers, cur[2], v_d2 - sz.vx_v, sz.vx_v)
    m3 = _dev(devices, corner, L_RF_UM, sz.m3_fingers, cur[3], sz.vx_v)
    m3c = _dev(devices, corner, L_RF_UM, sz.m3_fingers, cur[3], v_d3 - sz.vx_v, sz.vx_v)
    devs = {"m1": m1, "mcs": mcs, "m2": m2, "m2c": m2c, "m3": m3, "m3c": m3c}

    # gate voltages the bias block must make
    gates = {"m1": vg1, "mcs": v_cs + mcs["vgs"], "m2": m2["vgs"], "m2c": sz.vx_v + m2c["vgs"],
             "m3": m3["vgs"], "m3c": sz.vx_v + m3c["vgs"]}
    ceiling = {k: vdd - MIRROR_VDSAT_V for k in gates}
    if sz.m1_gate == "pullup":
        ceiling["m1"] = vdd

    # small-signal chain
    point = {"temp_k": temp_k, "devices": devs,
             "resistors": {"rl1": rl1, "rl2": rl2, "rl3": rl3, "rdeg": rdeg, "rb": rb}}
    net = chain(sz, point)
    z = net.impedances(f)
    pad, out = net.index["pad"], net.index["out"]
    s21 = 2 * z[:, out, pad] / Z0_OHM
    noise = net.output_noise(z, "out")
    shares = {k: v / noise["source"] for k, v in noise.items()}
    f_total = sum(shares.values())
    f_input = sum(shares[k] for k in INPUT_PARTS)
    worst = int(np.argmax(f_total))

    # at 4 GHz: S21 with its phase, NF, and the transfers that refer each clip to the input
    z4 = net.impedances([4e9])
    noise4 = net.output_noise(z4, "out")
    s21_4g = complex(2 * z4[0, out, pad] / Z0_OHM)
    nf_4g = 10 * np.log10(sum(noise4.values())[0] / noise4["source"][0])

    def transfer(node):
        return abs(z4[0, net.index[node], pad]) / Z0_OHM

    def load(node):
        return abs(z4[0, net.index[node], net.index[node]])

    # compression: each stage's clip, as an EMF amplitude
    swing1 = v_d1 - v_s1 - vdsat(m1, cur[1])
    swing2 = v_d2 - sz.vx_v - vdsat(m2c, cur[2])
    swing3 = v_d3 - sz.vx_v - vdsat(m3c, cur[3])
    p_out3 = class_a_output_1db_dbm(cur[3], load("d3"), swing3)
    clip = {
        "stage1": 0.8 * min(cur[1] * load("d1"), swing1) / transfer("d1"),
        "stage2": 0.8 * min(cur[2] * load("d2"), swing2) / transfer("d2"),
        "stage3": _amp_dbm(p_out3) / transfer("d3"),
    }
    # available input power of an EMF amplitude e from 50 ohm: e^2 / (8 * 50)
    p1db = {k: 10 * np.log10(e ** 2 / (8 * Z0_OHM) / 1e-3) for k, e in clip.items()}
    ref = reference(passives)
    idd = cur[1] + cur[2] + cur[3] + sz.i_bias_a * bias.mixed(passives, corner, ref.weight_ptat)
    # Take each stack's least saturation margin: a sum would hide a device in triode
    headroom = {
        "input": min(swing1, v_s1 - v_cs - vdsat(mcs, cur[1])),
        "stage2": min(sz.vx_v - vdsat(m2, cur[2]), swing2),
        "stage3": min(sz.vx_v - vdsat(m3, cur[3]), swing3),
    }
    # Take each node's pole from its driving-point impedance at 4 GHz as one R || C:
    # R / (1 + j f / fp) gives fp = f Re Z / -Im Z
    poles = {}
    for node in ("d1", "d2", "d3"):
        zn = z4[0, net.index[node], net.index[node]]
        poles[node] = 4.0 * zn.real / -zn.imag

    return {
        "corner": corner, "f_hz": f, "currents_a": cur,
        "s21_db": 20 * np.log10(np.abs(s21)), "s11_db": input_match_db(net, f),
        "nf_db": 10 * np.log10(f_total), "nf_cg_db": 10 * np.log10(f_input),
        "nf_shares": {k: float(v[worst]) for k, v in shares.items() if k != "source"},
        "nf_following": float(np.max(f_total - f_input)),
        "nf_worst_hz": float(f[worst]),
        "p1db_dbm": min(p1db.values()), "p1db_by_stage_dbm": p1db,
        "s21_4g_db": float(20 * np.log10(abs(s21_4g))),
        "s21_4g_deg": float(np.degrees(np.angle(s21_4g))),
        "nf_4g_db": float(nf_4g),
        "idd_ma": idd * 1e3, "headroom_v": headroom,
        "gates_v": gates, "gate_margin_v": {k: ceiling[k] - gates[k] for k in gates},
        "nodes_v": {"s1": v_s1, "cs": v_cs, "d1": v_d1, "x2": sz.vx_v, "d2": v_d2,
                    "x3": sz.vx_v, "d3": v_d3},
        "gm1_ms": m1["gm"] * 1e3, "gm2_ms": m2["gm"] * 1e3, "gm3_ms": m3["gm"] * 1e3,
        "poles_ghz": poles, "point": point, "devices": devs,
    }


# Hold the table itself: an id() could be reused by another table once this one is freed
_REFERENCE: list = []      # (table, its reference)


def reference(passives) -> "bias.Reference":
    """The bias block's reference mix (flattest over temperature at tt), once per table."""
    for table, ref in _REFERENCE:
        if table is passives:
            return ref
    ref = bias.reference_weight(passives)
    _REFERENCE.append((passives, ref))
    return ref


def _amp_dbm(p_dbm):
    """Amplitude in 50 ohm of a power in dBm, V."""
    return float(np.sqrt(2 * Z0_OHM * 1e-3 * 10 ** (p_dbm / 10)))
