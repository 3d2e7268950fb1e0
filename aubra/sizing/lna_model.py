# ==============================================================================
# aubra/sizing/lna_model.py
# Whole LNA by hand analysis at one corner
# ==============================================================================
from __future__ import annotations

from dataclasses import dataclass, replace

import numpy as np

from . import bias
from .cascade import (GainStage, available_gain, class_a_output_1db_dbm, friis,
                      stage_noise_factor)
from .devices import device_at
from .input_stage import (CGStage, SizingError, Z0_OHM, band, cg_response,
                          degenerated_source, noise_factor_cg, s11_db)

CORNERS   = {"tt": (1.8, 27.0), "ss_hot": (1.62, 125.0), "ff_cold": (1.98, -40.0)}
FINGER_UM = 4.0
L_RF_UM   = 0.15
CPAD_F    = 100e-15
VDS_MIN_V = 0.25        # the device table's lowest Vds
VDS_MAX_V = 1.40        # and its highest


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
    vds_cs_v:    float = 0.30         # Mcs drain-source voltage at tt (its gate bias sets it)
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
    c_wire_f:    float = 20e-15       # wiring at each of d1, d2, d3
    vx_v:        float = 0.45         # the cascode node, drain of a stage's input device
    # bias block's own supply current (core, CTAT branch, mirror references)
    i_bias_a:    float = 0.5e-3

    def with_(self, **kw) -> "LnaSizing":
        return replace(self, **kw)


# ------------------------------------------------------------------------------
# Parts at a corner
# ------------------------------------------------------------------------------

def _res(passives, corner, value_tt, family):
    temp = CORNERS[corner][1]
    return value_tt * passives.sheet_ohm(corner, temp, family) / passives.sheet_ohm("tt", 27.0, family)


def _dev(devices, corner, l_um, fingers, i_a, vds_v):
    if vds_v < VDS_MIN_V:
        raise SizingError(f"Vds {vds_v:.3f} V at {corner} is under the table's {VDS_MIN_V} V: "
                          "no headroom")
    # Cap Vds at the table's top, 1.4 V (a cascode at ff_cold goes past it): saturation
    # values barely move above it
    d = device_at(devices, corner, l_um, fingers * FINGER_UM, i_a, min(vds_v, VDS_MAX_V))
    return {"gm": d.gm_s, "gmb": d.gmb_s, "gds": d.gds_s, "cgs": d.cgs_f, "cgd": d.cgd_f,
            "css": d.css_f, "cdd": d.cdd_f, "sid": d.sid_a2_hz, "vgs": d.vgs_v}


def vdsat(d, i_a):
    """Saturation voltage 2 Id/gm (square law), V, not under 0.1 V (about 4 kT/q)."""
    return max(2 * i_a / d["gm"], 0.1)


# ------------------------------------------------------------------------------
# The LNA at one corner
# ------------------------------------------------------------------------------

def evaluate(sz: LnaSizing, corner: str, devices, passives, points: int = 18) -> dict:
    """Every predicted figure of one sizing at one corner; SizingError where a device leaves
    the table (no headroom)."""
    vdd, temp_c = CORNERS[corner]
    temp_k = temp_c + 273.15
    f = band(points)
    cur = {k: getattr(sz, f"i{k}_a") * bias.mixed(passives, corner, getattr(sz, f"mix{k}"))
           for k in (1, 2, 3)}
    rl1 = _res(passives, corner, sz.rl1_ohm, sz.rl1_family)
    rl2 = _res(passives, corner, sz.rl2_ohm, sz.load_family)
    rl3 = _res(passives, corner, sz.rl3_ohm, sz.load_family)
    rdeg = _res(passives, corner, sz.rdeg_ohm, sz.rdeg_family)
    rb = _res(passives, corner, sz.rb_ohm, sz.rb_family)
    # input stack: vdd, Rl1, M1, Mcs, Rdeg
    v_d1 = vdd - cur[1] * rl1
    v_s1 = cur[1] * rdeg + sz.vds_cs_v
    mcs = _dev(devices, corner, sz.mcs_l_um, sz.mcs_fingers, cur[1], sz.vds_cs_v)
    m1 = _dev(devices, corner, L_RF_UM, sz.m1_fingers, cur[1], v_d1 - v_s1)
    # gain stages: input device at vx, cascode from vx to the drain
    v_d2 = vdd - cur[2] * rl2
    v_d3 = vdd - cur[3] * rl3
    m2 = _dev(devices, corner, L_RF_UM, sz.m2_fingers, cur[2], sz.vx_v)
    m2c = _dev(devices, corner, L_RF_UM, sz.m2_fingers, cur[2], v_d2 - sz.vx_v)
    m3 = _dev(devices, corner, L_RF_UM, sz.m3_fingers, cur[3], sz.vx_v)
    m3c = _dev(devices, corner, L_RF_UM, sz.m3_fingers, cur[3], v_d3 - sz.vx_v)
    # stages
    g3 = GainStage(gm=m3["gm"], gm_c=m3c["gm"], cgs=m3["cgs"], cgd=m3["cgd"], sid=m3["sid"],
                   r_load=1 / (1 / rl3 + 1 / Z0_OHM), c_load=m3c["cdd"] + CPAD_F + sz.c_wire_f,
                   temp_k=temp_k, gds=m3["gds"], gmb_c=m3c["gmb"], gds_c=m3c["gds"],
                   c_x=m3["cdd"] + m3c["css"])
    c_in3 = _series(g3.input_capacitance(), sz.cc_f)
    g2 = GainStage(gm=m2["gm"], gm_c=m2c["gm"], cgs=m2["cgs"], cgd=m2["cgd"], sid=m2["sid"],
                   r_load=1 / (1 / rl2 + 1 / rb), c_load=m2c["cdd"] + c_in3 + sz.c_wire_f,
                   temp_k=temp_k, gds=m2["gds"], gmb_c=m2c["gmb"], gds_c=m2c["gds"],
                   c_x=m2["cdd"] + m2c["css"])
    c_in2 = _series(g2.input_capacitance(), sz.cc_f)
    g_s, s_s = degenerated_source(mcs["gm"], mcs["gds"], mcs["sid"], rdeg, temp_k)
    # Put all of M1's Css at s1 and its Cdd at d1, not csb and cdb: the model's charges are
    # not reciprocal
    st = CGStage(gm=m1["gm"], gmb=m1["gmb"], gds=m1["gds"], cgs=m1["cgs"],
                 csb=m1["css"] - m1["cgs"], cgd=m1["cgd"], cdb=m1["cdd"] - m1["cgd"],
                 sid=m1["sid"], c_s=mcs["cdd"] + sz.c_s1_wire_f,
                 g_s=g_s, s_s=s_s, rl=rl1, c_d=c_in2 + sz.c_wire_f, r_b=rb, cin=sz.cin_f,
                 cpad=CPAD_F, temp_k=temp_k)
    r1 = cg_response(f, st)
    f_cg, shares = noise_factor_cg(f, st)
    a2 = g2.gain(f)
    a3 = g3.gain(f)
    s21 = 2 * r1["h"] * a2 * a3
    # noise: Friis from the input stage's output
    r_out1 = np.real(r1["z_out"])
    gain1 = available_gain(r1["h"], st.rs, r1["z_out"])
    f2 = stage_noise_factor(g2.noise_voltage(), r_out1)
    z_out2 = g2.r_load / (1 + 2j * np.pi * f * g2.r_load * g2.c_load)
    gain2 = np.abs(a2) ** 2 * r_out1 / np.real(z_out2)
    f3 = stage_noise_factor(g3.noise_voltage(), np.real(z_out2))
    f_total = friis([(f_cg, gain1), (f2, gain2), (f3, np.ones_like(f))])
    # compression: each stage's clip referred to the available input power
    i4 = int(np.argmin(np.abs(f - 4e9)))
    f4 = np.array([4e9])
    h1_4 = abs(cg_response(f4, st)["h"][0])
    a2_4 = abs(g2.gain(f4)[0])
    a3_4 = abs(g3.gain(f4)[0])
    swing3 = v_d3 - sz.vx_v - vdsat(m3c, cur[3])
    swing2 = v_d2 - sz.vx_v - vdsat(m2c, cur[2])
    swing1 = v_d1 - v_s1 - vdsat(m1, cur[1])
    p_out3 = class_a_output_1db_dbm(cur[3], g3.r_load, swing3)
    clip = {
        "stage3": _amp_dbm(p_out3) / (h1_4 * a2_4 * a3_4),
        "stage2": 0.8 * min(cur[2] * g2.r_load, swing2) / (h1_4 * a2_4),
        "stage1": 0.8 * min(cur[1] * rl1, swing1) / h1_4,
    }
    # available input power of an EMF amplitude e from 50 ohm: e^2 / (8 * 50)
    p1db = {k: 10 * np.log10(e ** 2 / (8 * Z0_OHM) / 1e-3) for k, e in clip.items()}
    ref = reference(passives)
    idd = cur[1] + cur[2] + cur[3] + sz.i_bias_a * bias.mixed(passives, corner, ref.weight_ptat)
    # Take each stack's least saturation margin: a sum would hide a device in triode
    headroom = {
        "input": min(v_d1 - v_s1 - vdsat(m1, cur[1]), sz.vds_cs_v - vdsat(mcs, cur[1])),
        "stage2": min(sz.vx_v - vdsat(m2, cur[2]), v_d2 - sz.vx_v - vdsat(m2c, cur[2])),
        "stage3": min(sz.vx_v - vdsat(m3, cur[3]), v_d3 - sz.vx_v - vdsat(m3c, cur[3])),
    }
    return {
        "corner": corner, "f_hz": f, "currents_a": cur,
        "s21_db": 20 * np.log10(np.abs(s21)), "s11_db": s11_db(r1["z_pad"]),
        "nf_db": 10 * np.log10(f_total), "nf_cg_db": 10 * np.log10(f_cg),
        "nf_shares": {k: float(np.max(v)) for k, v in shares.items()},
        "nf_following": float(np.max(f_total - f_cg)),
        "p1db_dbm": min(p1db.values()), "p1db_by_stage_dbm": p1db,
        "s21_4g_db": float(20 * np.log10(2 * h1_4 * a2_4 * a3_4)),
        "idd_ma": idd * 1e3, "headroom_v": headroom,
        "gm1_ms": m1["gm"] * 1e3, "gm2_ms": m2["gm"] * 1e3, "gm3_ms": m3["gm"] * 1e3,
        "poles_ghz": {"d1": 1 / (2 * np.pi * np.real(r1["z_out"][i4]) *
                                 (st.cgd + st.cdb + st.c_d)) / 1e9,
                      "d2": g2.pole_hz() / 1e9, "d3": g3.pole_hz() / 1e9},
        "stage": st, "g2": g2, "g3": g3,
        "devices": {"m1": m1, "mcs": mcs, "m2": m2, "m2c": m2c, "m3": m3, "m3c": m3c},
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


def _series(c1, c2):
    return c1 * c2 / (c1 + c2)


def _amp_dbm(p_dbm):
    """Amplitude in 50 ohm of a power in dBm, V."""
    return float(np.sqrt(2 * Z0_OHM * 1e-3 * 10 ** (p_dbm / 10)))
