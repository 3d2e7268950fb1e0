# ==============================================================================
# tests/test_sizing_cross.py
# Hand figures of the sizing module against ngspice
# ==============================================================================
from __future__ import annotations

import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from aubra.bench import check_temperature, parse_figures
from aubra.sizing import passives
from aubra.sizing.cascade import GainStage
from aubra.sizing.devices import device_at, load_table
from aubra.sizing.runs import signoff_sim
from aubra.sizing.input_stage import (CGStage, band, cg_response, degenerated_source,
                                      input_impedance, noise_factor_cg, rc_load, s11_versus_gm)
from conftest import CASES, ROOT, deck_params

CONFIG          = "tests/cases/sizing_cross.toml"
CG_DECK         = CASES / "cg_stage.sp"
GAIN_DECK       = CASES / "gain_stage.sp"
CORNERS         = ("tt", "ss_hot", "ff_cold")
F_4G            = np.array([4e9])
L_UM            = 0.15             # every device of both decks
SWEEP_FINGERS   = (8, 12, 16, 20, 24, 28, 32, 36, 40, 44, 48)
NOMINAL_FINGERS = 24
LOAD_FAMILY     = "high_po"

# Hold a hand value with a factor of 2 or a swapped sense in it to the same tolerance too,
# and require it to fail: a tolerance that cannot tell those apart guards nothing
ZIN_REL    = 0.10
NF_DB      = 1.0
GM_OPT_REL = 0.15
GAIN_DB    = 1.0
# Hold the gain stage's phase too: the dB figure cannot see the sense of the gain or of its
# load pole (the hand model leaves out the cascode node, about 10 degrees at 4 GHz)
GAIN_DEG   = 20.0

def _corner_temps() -> dict[str, float]:
    with open(ROOT / CONFIG, "rb") as fh:
        return {c["name"]: float(c["temp"]) for c in tomllib.load(fh)["corner"]}


def sim(bench: str, corner: str, names: list[str]) -> tuple[dict[str, float], float]:
    """The named figures from the fresh ngspice log of one signoff sim on the schematic, and
    its wall time in s."""
    done = signoff_sim(CONFIG, bench, corner)
    # Read the log, not signoff's summary line: it shortens long lists
    text = done.fresh("run.log").read_text()
    check_temperature(text, _corner_temps()[corner])
    return parse_figures(text, names), done.seconds


def vertex(x, y) -> float:
    """The x of the lowest y, refined by the parabola through the lowest point and its two
    neighbours; the lowest point must lie inside the sweep, else the optimum is not in it."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    i = int(np.argmin(y))
    assert 0 < i < len(x) - 1, f"the lowest point lies at the sweep's end (x = {x[i]:.4g})"
    a, b, _ = np.polyfit(x[i - 1:i + 2], y[i - 1:i + 2], 2)
    assert a > 0, "the three lowest points do not make a minimum"
    return float(-b / (2 * a))


def db_ratio(a, b) -> float:
    return float(20 * np.log10(abs(a) / abs(b)))


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

CG_NAMES = (["id1_a", "id_cs_a", "vds1_v", "vds_cs_v", "vs1_v", "gm1_ms", "temp_k",
             "s11_max_db", "s11_4g_db", "zin_re_ohm", "zin_im_ohm", "nf_4g_db"]
            + [f"{k}_nf{n}" for n in SWEEP_FINGERS
               for k in ("id1_a", "vds1_v", "vds_cs_v", "gm1_ms", "s11_max_db")])
GAIN_NAMES = ["id2_a", "vx_v", "vds2c_v", "vd2_v", "r_load_ohm", "gm2_ms", "gm2c_ms",
              "av_4g_db", "av_4g_deg"]


@pytest.fixture(scope="module")
def table():
    return load_table()


@pytest.fixture(scope="module")
def cg(built):
    figures, seconds = sim("cg_stage", "tt", CG_NAMES)
    print(f"cg_stage tt: signoff sim {seconds:.1f} s")
    return figures


@pytest.fixture(scope="module")
def gain(built):
    out = {}
    for corner in CORNERS:
        out[corner], seconds = sim("gain_stage", corner, GAIN_NAMES)
        print(f"gain_stage {corner}: signoff sim {seconds:.1f} s")
    return out


# ------------------------------------------------------------------------------
# Hand models at the printed operating points
# ------------------------------------------------------------------------------

def cg_stage(table, corner: str, fingers: int, id1_a: float, vds1_v: float, id_cs_a: float,
             vds_cs_v: float, temp_k: float) -> CGStage:
    """The input stage as the LNA model builds it, M1's Css at s1 and Cdd at d1 and Mcs's Cdd
    at s1, with the deck's passives."""
    p = deck_params(CG_DECK)
    finger_um = p["w_finger"]
    # each device at its own Vsb: Mcs's source on Rdeg, M1's on s1
    v_cs = id_cs_a * p["rdeg"]
    m1 = device_at(table, corner, L_UM, fingers * finger_um, id1_a, vds1_v,
                   vsb_v=v_cs + vds_cs_v)
    mcs = device_at(table, corner, L_UM, p["nf_cs"] * finger_um, id_cs_a, vds_cs_v,
                    vsb_v=v_cs)
    g_s, s_s = degenerated_source(mcs.gm_s, mcs.gds_s, mcs.sid_a2_hz, p["rdeg"], temp_k)
    return CGStage(gm=m1.gm_s, gmb=m1.gmb_s, gds=m1.gds_s, cgs=m1.cgs_f,
                   csb=m1.css_f - m1.cgs_f, cgd=m1.cgd_f, cdb=m1.cdd_f - m1.cgd_f,
                   sid=m1.sid_a2_hz, c_s=mcs.cdd_f, g_s=g_s, s_s=s_s, rl=p["rl1"],
                   c_d=p["c_next"], r_b=p["r_bias"], cin=p["cin"], cpad=p["cpad"],
                   temp_k=temp_k, rs=p["rsrc"])


def nominal_stage(table, cg) -> CGStage:
    assert int(deck_params(CG_DECK)["nf1"]) == NOMINAL_FINGERS
    return cg_stage(table, "tt", NOMINAL_FINGERS, cg["id1_a"], cg["vds1_v"], cg["id_cs_a"],
                    cg["vds_cs_v"], cg["temp_k"])


def load_ohm(corner: str) -> float:
    """The load from the passives table: legs in parallel, each the table's 10 um resistor
    with the body of the length it differs by added."""
    p = deck_params(GAIN_DECK)
    legs = re.findall(r"^XRl\d+ vdd nl 0 sky130_fd_pr__res_high_po w=\{w_load\} l=\{l_load\}$",
                      GAIN_DECK.read_text(), re.MULTILINE)
    assert legs, f"{GAIN_DECK.name}: no load legs of the form the test reads"
    assert math.isclose(p["w_load"], passives.WIDTH_UM), "the table holds another width"
    pt = passives.load_table()
    temp = _corner_temps()[corner]
    row = pt.at(corner, temp)
    l_ref = passives.LENGTHS_UM[0]
    leg = (row[f"r_{LOAD_FAMILY}_l{l_ref}_ohm"]
           + (p["l_load"] - l_ref) * pt.sheet_ohm(corner, temp, LOAD_FAMILY) / p["w_load"])
    return leg / len(legs)


def gain_stage(table, corner: str, g: dict) -> GainStage:
    p = deck_params(GAIN_DECK)
    w_um = p["nf2"] * p["w_finger"]
    m2 = device_at(table, corner, L_UM, w_um, g["id2_a"], g["vx_v"])
    m2c = device_at(table, corner, L_UM, w_um, g["id2_a"], g["vds2c_v"], vsb_v=g["vx_v"])
    return GainStage(gm=m2.gm_s, gm_c=m2c.gm_s, cgs=m2.cgs_f, cgd=m2.cgd_f, sid=m2.sid_a2_hz,
                     r_load=load_ohm(corner), c_load=m2c.cdd_f + p["c_next"],
                     temp_k=_corner_temps()[corner] + 273.15, gds=m2.gds_s,
                     gmb_c=m2c.gmb_s, gds_c=m2c.gds_s, c_x=m2.cdd_f + m2c.css_f)


# ------------------------------------------------------------------------------
# Comparisons
# ------------------------------------------------------------------------------
# A Novel CMOS Low-Noise Amplifier Design for 3.1- to 10.6-GHz Ultra-Wide-Band Wireless
# Receivers

@pytest.mark.signoff
def test_the_decks_hold_their_bias_points(cg, gain):
    p = deck_params(CG_DECK)
    assert cg["id1_a"] == pytest.approx(p["i_stage"], rel=0.01)
    assert cg["id_cs_a"] == pytest.approx(cg["id1_a"], rel=0.001)
    assert 0.25 <= cg["vds_cs_v"] <= 0.30
    for n in SWEEP_FINGERS:
        assert cg[f"id1_a_nf{n}"] == pytest.approx(p["i_stage"], rel=0.01), n
    q = deck_params(GAIN_DECK)
    for corner in CORNERS:
        assert abs(gain[corner]["vx_v"] - q["vx_set"]) <= 0.02, corner


@pytest.mark.signoff
def test_zin_into_s1_at_4ghz_within_10_percent(table, cg):
    """Section III.A, eq. 2. A factor of 2 is 50 % or 100 % off and a swapped reactance about
    70 % (2 |Im| / |Z|), so both must fail the tolerance."""
    st = nominal_stage(table, cg)
    z_load = rc_load(F_4G, st.rl, st.cgd + st.cdb + st.c_d)
    z_hand = input_impedance(F_4G, st.gm, st.gmb, 1 / st.gds, st.cgs, st.csb, st.c_s, z_load,
                             st.r_b, g_extra=st.g_s)[0]
    # the closed form and the stage's nodal solution are one model
    assert z_hand == pytest.approx(cg_response(F_4G, st)["z_s1"][0], rel=1e-9)
    z_sim = complex(cg["zin_re_ohm"], cg["zin_im_ohm"])

    def miss(z):
        return abs(z - z_sim) / abs(z_sim)

    print(f"Zin at 4 GHz: hand {z_hand:.2f} ohm, ngspice {z_sim:.2f} ohm, "
          f"{100 * miss(z_hand):.1f} % apart")
    assert miss(z_hand) <= ZIN_REL
    assert miss(z_hand.conjugate()) > ZIN_REL
    assert miss(2 * z_hand) > ZIN_REL and miss(z_hand / 2) > ZIN_REL


@pytest.mark.signoff
def test_cg_stage_nf_at_4ghz_within_1_db(table, cg):
    """Section III.C. M1's gm doubled moves the hand NF about 1.8 dB and a doubled excess
    noise F - 1 about 2.3 dB, so both must fail 1 dB."""
    st = nominal_stage(table, cg)
    f_hand = float(noise_factor_cg(F_4G, st)[0][0])
    nf_hand = 10 * math.log10(f_hand)
    nf_sim = cg["nf_4g_db"]
    print(f"NF at 4 GHz: hand {nf_hand:.2f} dB, ngspice {nf_sim:.2f} dB")
    assert abs(nf_hand - nf_sim) <= NF_DB
    nf_gm_doubled = 10 * math.log10(float(noise_factor_cg(F_4G, st.with_(gm=2 * st.gm))[0][0]))
    assert abs(nf_gm_doubled - nf_sim) > NF_DB
    assert abs(10 * math.log10(1 + 2 * (f_hand - 1)) - nf_sim) > NF_DB


@pytest.mark.signoff
def test_s11_optimum_gm_within_15_percent(table, cg):
    """Section III.A, Fig. 5, each optimum the vertex of the parabola through a sweep's
    lowest three points. A factor of 2 is 50 % or 100 % off."""
    f = band()
    stages = [cg_stage(table, "tt", n, cg[f"id1_a_nf{n}"], cg[f"vds1_v_nf{n}"],
                       cg[f"id1_a_nf{n}"], cg[f"vds_cs_v_nf{n}"], cg["temp_k"])
              for n in SWEEP_FINGERS]
    hand = s11_versus_gm(f, stages)
    gm_hand = vertex(hand["gm_s"], hand["s11_max_db"])
    gm_sim = vertex([cg[f"gm1_ms_nf{n}"] * 1e-3 for n in SWEEP_FINGERS],
                    [cg[f"s11_max_db_nf{n}"] for n in SWEEP_FINGERS])
    print(f"S11-optimum gm: hand {gm_hand * 1e3:.2f} mS, ngspice {gm_sim * 1e3:.2f} mS")
    assert abs(gm_hand - gm_sim) / gm_sim <= GM_OPT_REL
    assert abs(2 * gm_hand - gm_sim) / gm_sim > GM_OPT_REL
    assert abs(gm_hand / 2 - gm_sim) / gm_sim > GM_OPT_REL


@pytest.mark.signoff
@pytest.mark.parametrize("corner", CORNERS)
def test_gain_stage_gain_at_4ghz_within_1_db(table, gain, corner):
    """Section III.B. gm doubled is 6 dB off. A swapped pole moves the phase by 2 atan(wRC),
    58 to 80 degrees here, and a swapped sign by 180, both past 20 degrees."""
    g = gain[corner]
    r_hand = load_ohm(corner)
    # the resistor first: the table's lengths are 10 and 30 um, the legs' shorter
    assert r_hand == pytest.approx(g["r_load_ohm"], rel=0.03)
    a_hand = complex(gain_stage(table, corner, g).gain(F_4G)[0])
    a_sim = 10 ** (g["av_4g_db"] / 20) * np.exp(1j * math.radians(g["av_4g_deg"]))

    def degrees_apart(a):
        return abs(math.degrees(np.angle(a / a_sim)))

    print(f"gain at 4 GHz, {corner}: hand {db_ratio(a_hand, 1):.2f} dB "
          f"{math.degrees(np.angle(a_hand)):.1f} deg, ngspice {g['av_4g_db']:.2f} dB "
          f"{g['av_4g_deg']:.1f} deg")
    assert abs(db_ratio(a_hand, a_sim)) <= GAIN_DB
    assert degrees_apart(a_hand) <= GAIN_DEG
    assert abs(db_ratio(2 * a_hand, a_sim)) > GAIN_DB
    assert degrees_apart(a_hand.conjugate()) > GAIN_DEG
    assert degrees_apart(-a_hand) > GAIN_DEG
