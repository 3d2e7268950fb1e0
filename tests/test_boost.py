# ==============================================================================
# tests/test_boost.py
# Boosted input: its conductance, bias and held-bias DC solve
# ==============================================================================
from __future__ import annotations

import numpy as np
import pytest

from aubra.sizing import budget, dc, devices, passives
from aubra.sizing.input_stage import SizingError
from aubra.sizing.lna_model import CORNERS, MIRROR_VDSAT_V, evaluate


@pytest.fixture(scope="module")
def tables():
    return devices.load_table(), passives.load_table()


@pytest.fixture(scope="module")
def boosted():
    sz = budget.load_chosen()
    assert sz.boosted, "the chosen sizing is the boosted topology's"
    return sz


# ------------------------------------------------------------------------------
# Input conductance
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("corner", [
    pytest.param(c, marks=pytest.mark.xfail(
        strict=True, reason="34.87 mS by hand against the network's 31.05 mS (12 %): M1's gds "
                            "of 1.09 mS against its drain load, which the formula leaves out"))
    if c == "ff_cold" else c for c in CORNERS])
def test_the_input_conductance_is_one_plus_a_times_gm1_plus_gmb1(tables, boosted, corner):
    """By hand, (1 + Re A) gm1 + gmb1, with A the booster's gain from s1 to M1's gate: within
    10 % of the network's real part of the admittance into s1, which also holds M1's ro against
    its load. A doubled A, or A taken with its sign swapped, misses by far more."""
    r = evaluate(boosted, corner, *tables)
    m1, a = r["devices"]["m1"], r["boost_4g"]
    hand = ((1 + a.real) * m1["gm"] + m1["gmb"]) * 1e3
    assert hand == pytest.approx(r["g_in_4g_ms"], rel=0.10)
    assert abs(((1 + 2 * a.real) * m1["gm"] + m1["gmb"]) * 1e3 / r["g_in_4g_ms"] - 1) > 0.10
    assert abs(((1 - a.real) * m1["gm"] + m1["gmb"]) * 1e3 / r["g_in_4g_ms"] - 1) > 0.10


def test_the_booster_inverts_and_gains(tables, boosted):
    for corner in CORNERS:
        a = evaluate(boosted, corner, *tables)["boost_4g"]
        assert a.real > 0.5, corner       # M1's gate moves against s1


def test_the_plain_topology_has_no_booster(tables, boosted):
    r = evaluate(boosted.with_(topology="plain"), "tt", *tables)
    assert r["boost_4g"] == 0 and "mb" not in r["gates_v"] and "booster" not in r["headroom_v"]
    assert r["currents_a"].keys() == {1, 2, 3}


def test_the_booster_draws_its_current_and_has_its_gates(tables, boosted):
    r = evaluate(boosted, "ss_hot", *tables)
    plain = evaluate(boosted.with_(topology="plain"), "ss_hot", *tables)
    # the booster and the one finger of it that its bias input feeds
    drawn = r["currents_a"]["b"] * (1 + 1 / boosted.mb_fingers)
    assert r["idd_ma"] - plain["idd_ma"] == pytest.approx(drawn * 1e3, rel=1e-9)
    vdd = CORNERS["ss_hot"][0]
    for gate in ("mb", "mbc"):
        assert r["gate_margin_v"][gate] == pytest.approx(vdd - MIRROR_VDSAT_V - r["gates_v"][gate])
    assert r["gates_v"]["mbc"] == pytest.approx(boosted.vxb_v + r["devices"]["mbc"]["vgs"])


# ------------------------------------------------------------------------------
# Current at a gate voltage
# ------------------------------------------------------------------------------

def test_current_at_inverts_the_table(tables):
    table, _ = tables
    for i_a in (50e-6, 1e-3, 3e-3):
        vgs = devices.device_at(table, "tt", 0.15, 40.0, i_a, 0.6, vsb_v=0.3).vgs_v
        got = dc.current_at(table, "tt", 0.15, 10, vgs, 0.6, 0.3)
        assert got == pytest.approx(i_a, rel=0.01)


def test_current_at_reads_a_cut_off_gate_as_no_current_and_refuses_the_rest(tables):
    table, _ = tables
    assert dc.current_at(table, "tt", 0.15, 10, 0.05, 0.6, 0.0) == 0.0
    with pytest.raises(dc.AboveTable, match="above the table"):
        dc.current_at(table, "tt", 0.15, 10, 1.8, 0.6, 0.0)
    with pytest.raises(dc.UnderTable, match="under the table's"):
        dc.current_at(table, "tt", 0.15, 10, 0.8, 0.01, 0.0)


# ------------------------------------------------------------------------------
# Held bias
# ------------------------------------------------------------------------------

def _held(tables, sz, corner, reference):
    r = evaluate(reference, corner, *tables)
    res = r["point"]["resistors"]
    return r, dc.held_input_bias(sz, corner, tables[0], res["rl1"], res["rdeg"],
                                 r["gates_v"]["mcs"], r["gates_v"]["m1"],
                                 3 * r["currents_a"][1])


def test_the_held_bias_of_the_sizing_itself_is_its_own_bias(tables, boosted):
    r, (i1, v_s1) = _held(tables, boosted, "tt", boosted)
    assert i1 == pytest.approx(r["currents_a"][1], rel=2e-3)
    assert v_s1 == pytest.approx(r["nodes_v"]["s1"], abs=2e-3)


def test_half_width_m1_under_a_held_bias_takes_s1_down_and_current_off(tables, boosted):
    half = boosted.with_(m1_fingers=boosted.m1_fingers // 2)
    r, (i1, v_s1) = _held(tables, half, "tt", boosted)
    assert v_s1 < r["nodes_v"]["s1"] - 0.02
    assert i1 < r["currents_a"][1]


def test_gates_that_carry_no_current_are_refused(tables, boosted):
    r = evaluate(boosted, "tt", *tables)
    res = r["point"]["resistors"]
    with pytest.raises(SizingError, match="no s1 at tt"):
        dc.held_input_bias(boosted, "tt", tables[0], res["rl1"], res["rdeg"], 0.3, 0.3,
                           3 * r["currents_a"][1])
