# ==============================================================================
# tests/test_network.py
# Nodal network, resistor legs and the chain model's new parts
# ==============================================================================
from __future__ import annotations

import math

import numpy as np
import pytest

from aubra.sizing import budget, devices, lna_model, passives
from aubra.sizing.input_stage import K_B, CGStage, SizingError, cg_response, s11_db
from aubra.sizing.lna_model import (CORNERS, LEG_MIN_UM, MIRROR_VDSAT_V, evaluate,
                                    pulled_up_source)
from aubra.sizing.network import Network

F = np.array([3.1e9, 4e9, 4.8e9])
DEVICE = dict(gm=22e-3, gmb=4e-3, gds=1.5e-3, cgg=120e-15, cgs=100e-15, cgd=25e-15,
              csb=40e-15, cdb=40e-15, css=150e-15, cdd=70e-15, sid=4 * K_B * 300 * 1.6 * 22e-3)


@pytest.fixture(scope="module")
def tables():
    return devices.load_table(), passives.load_table()


# ------------------------------------------------------------------------------
# Closed forms
# ------------------------------------------------------------------------------

def test_a_resistor_and_capacitor_give_their_impedance_and_noise():
    net = Network(["a"])
    net.resistor("r", "a", "0", 200.0, 300.0)
    net.capacitor("a", "0", 1e-12)
    z = net.impedances(F)[:, 0, 0]
    assert z == pytest.approx(200 / (1 + 2j * np.pi * F * 200 * 1e-12), rel=1e-12)
    # the resistor's own noise at its node: 4 k T Re Z
    noise = net.output_noise(net.impedances(F), "a")["r"]
    assert noise == pytest.approx(4 * K_B * 300 * z.real, rel=1e-12)


def test_a_common_source_stage_inverts_with_gain_gm_r():
    net = Network(["g", "d"])
    net.resistor("source", "g", "0", 50.0, None)
    net.resistor("load", "d", "0", 500.0, None)
    net.transconductance("d", "0", "g", "0", 20e-3)
    z = net.impedances([1e6])
    gain = z[0, 1, 0] / z[0, 0, 0]
    assert gain == pytest.approx(-10.0, rel=1e-12)


def test_the_common_gate_stage_equals_the_input_stage_model():
    """Two implementations of one circuit: the network's MOS stamp in common gate against
    the input stage's own nodal solution, with cds and csd at zero."""
    dev = dict(DEVICE, cdb=DEVICE["cdd"] - DEVICE["cgd"], csb=DEVICE["css"] - DEVICE["cgs"])
    st = CGStage(gm=dev["gm"], gmb=dev["gmb"], gds=dev["gds"], cgs=dev["cgs"],
                 csb=dev["csb"], cgd=dev["cgd"], cdb=dev["cdb"], sid=dev["sid"], c_s=30e-15,
                 g_s=0.05e-3, s_s=4 * K_B * 300 / 250, rl=250.0, c_d=80e-15, r_b=math.inf,
                 cin=5e-12, cpad=100e-15, temp_k=300.0)
    net = Network(["pad", "s1", "d1"])
    net.resistor("source", "pad", "0", 50.0, 290.0)
    net.capacitor("pad", "0", st.cpad)
    net.capacitor("pad", "s1", st.cin)
    net.capacitor("s1", "0", st.c_s)
    net.admittance("s1", "0", g=st.g_s)
    net.noise("current_source", "s1", "0", st.s_s)
    net.mos("m1", "d1", "0", "s1", dev)
    net.resistor("load", "d1", "0", st.rl, 300.0)
    net.capacitor("d1", "0", st.c_d)
    z = net.impedances(F)
    hand = cg_response(F, st)
    assert z[:, 2, 0] / 50.0 == pytest.approx(hand["h"], rel=1e-9)
    noise = net.output_noise(z, "d1")
    for part in ("source", "m1", "current_source", "load"):
        assert noise[part] == pytest.approx(hand["noise"][part], rel=1e-9), part


def test_a_transconductance_flows_from_its_first_node_to_its_second():
    # 1 mA/V out of a into b, from a 1 V control: a falls and b rises through 1 kohm each
    net = Network(["c", "a", "b"])
    net.resistor("control", "c", "0", 1.0, None)
    net.resistor("ra", "a", "0", 1e3, None)
    net.resistor("rb", "b", "0", 1e3, None)
    net.transconductance("a", "b", "c", "0", 1e-3)
    z = net.impedances([1e3])[0]
    assert (z[1, 0] / z[0, 0], z[2, 0] / z[0, 0]) == pytest.approx((-1.0, 1.0), rel=1e-12)


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("nodes, words", [
    (["a", "a"], "repeat a name"),
    (["a", "0"], "hold the ground"),
])
def test_a_network_refuses_bad_nodes(nodes, words):
    with pytest.raises(SizingError, match=words):
        Network(nodes)


@pytest.mark.parametrize("call, words", [
    (lambda n: n.resistor("r", "a", "0", 0.0, 300.0),   "not positive"),
    (lambda n: n.resistor("r", "a", "0", -1.0, 300.0),  "not positive"),
    (lambda n: n.capacitor("a", "0", -1e-15),           "negative"),
    (lambda n: n.noise("x", "a", "0", -1e-24),          "negative"),
    (lambda n: n.capacitor("a", "nowhere", 1e-15),      "not in the network"),
])
def test_a_network_refuses_bad_parts(call, words):
    with pytest.raises(SizingError, match=words):
        call(Network(["a"]))


def test_a_floating_node_is_refused():
    net = Network(["a", "b"])
    net.resistor("r", "a", "0", 50.0, None)
    with pytest.raises(SizingError, match="singular"):
        net.impedances(F)


# ------------------------------------------------------------------------------
# Resistor legs
# ------------------------------------------------------------------------------

def test_a_resistor_gets_the_fewest_legs_of_the_least_length(tables):
    _, table = tables
    head = table.head_ohm("tt", 27.0, "high_po")
    sheet = table.sheet_ohm("tt", 27.0, "high_po")
    one_leg = head + sheet * LEG_MIN_UM / passives.WIDTH_UM
    # just long enough for one leg, then just short of it
    assert table.legs("high_po", one_leg * 1.001, LEG_MIN_UM)[0] == 1
    assert table.legs("high_po", one_leg * 0.999, LEG_MIN_UM)[0] == 2
    for ohm in (72.17, 143.6, 20e3):
        legs, length = table.legs("high_po", ohm, LEG_MIN_UM)
        assert length >= LEG_MIN_UM - 1e-9
        assert (head + sheet * length / passives.WIDTH_UM) / legs == pytest.approx(ohm)
        assert table.resistance("tt", 27.0, "high_po", ohm, LEG_MIN_UM) == pytest.approx(ohm)


def test_a_resistor_of_no_value_is_refused(tables):
    with pytest.raises(passives.PassivesDataError, match="cannot be drawn"):
        tables[1].legs("high_po", 0.0, LEG_MIN_UM)


def test_heads_and_body_take_their_own_skew(tables):
    """A short leg is mostly heads: its skew lies between the heads' and the body's."""
    _, table = tables
    legs, length = table.legs("high_po", 80.0, LEG_MIN_UM)
    r = table.resistance("ss_hot", 125.0, "high_po", 80.0, LEG_MIN_UM) / 80.0
    heads = table.head_ohm("ss_hot", 125.0, "high_po") / table.head_ohm("tt", 27.0, "high_po")
    body = table.sheet_ohm("ss_hot", 125.0, "high_po") / table.sheet_ohm("tt", 27.0, "high_po")
    assert min(heads, body) < r < max(heads, body)


# ------------------------------------------------------------------------------
# The chain model's bias
# ------------------------------------------------------------------------------

def test_a_pulled_up_gate_sits_at_vdd_with_s1_one_vgs_under_it(tables):
    devs, pas = tables
    sz = budget.load_chosen().with_(m1_gate="pullup")
    r = evaluate(sz, "ss_hot", devs, pas)
    vdd = CORNERS["ss_hot"][0]
    assert r["gates_v"]["m1"] == vdd and r["gate_margin_v"]["m1"] == 0.0
    assert r["nodes_v"]["s1"] + r["devices"]["m1"]["vgs"] == pytest.approx(vdd, abs=1e-5)


def test_a_pulled_up_source_that_leaves_the_table_is_refused(tables):
    devs, _ = tables
    with pytest.raises((SizingError, devices.DeviceDataError)):
        pulled_up_source(devs, "ff_cold", budget.load_chosen(), 2e-3, 0.9, 1.98)


def test_a_mirror_gate_has_its_ceiling_under_vdd(tables):
    devs, pas = tables
    r = evaluate(budget.load_chosen().with_(m1_gate="mirror"), "tt", devs, pas)
    for gate, margin in r["gate_margin_v"].items():
        assert margin == pytest.approx(CORNERS["tt"][0] - MIRROR_VDSAT_V - r["gates_v"][gate])


def test_an_unknown_gate_bias_is_refused(tables):
    with pytest.raises(SizingError, match="m1_gate 'floating'"):
        evaluate(budget.load_chosen().with_(m1_gate="floating"), "tt", *tables)


def test_m1s_gate_takes_the_body_effect(tables):
    """At Vsb = s1 M1 needs more Vgs for its current than at Vsb = 0."""
    devs, pas = tables
    sz = budget.load_chosen().with_(m1_gate="mirror")
    r = evaluate(sz, "ss_hot", devs, pas)
    i1, v_s1 = r["currents_a"][1], r["nodes_v"]["s1"]
    vds = r["nodes_v"]["d1"] - v_s1
    at_zero = devices.device_at(devs, "ss_hot", sz.m1_l_um, sz.m1_fingers * 4.0, i1, vds,
                                model=lna_model.MODELS[sz.m1_flavour]).vgs_v
    assert r["devices"]["m1"]["vgs"] > at_zero + 0.05


def test_the_chain_rebuilt_from_its_point_gives_the_same_match(tables):
    devs, pas = tables
    sz = budget.load_chosen()
    for corner in CORNERS:
        r = evaluate(sz, corner, devs, pas)
        again = lna_model.input_match_db(lna_model.chain(sz, r["point"]), r["f_hz"])
        assert again == pytest.approx(r["s11_db"], abs=1e-9), corner
        # a wider M1 at its current density takes more gm and a larger input conductance
        wider = lna_model.input_match_db(lna_model.chain(sz, r["point"], m1_scale=3.0), r["f_hz"])
        assert np.max(wider) > np.max(r["s11_db"]), corner


def test_the_noise_shares_are_taken_at_the_highest_nf(tables):
    devs, pas = tables
    for corner in CORNERS:
        r = evaluate(budget.load_chosen(), corner, devs, pas)
        total = 1 + sum(r["nf_shares"].values())
        assert 10 * math.log10(total) == pytest.approx(float(np.max(r["nf_db"])), abs=1e-9)
        assert r["nf_worst_hz"] == r["f_hz"][int(np.argmax(r["nf_db"]))]
