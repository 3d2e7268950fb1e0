# ==============================================================================
# tests/test_parasitics.py
# Layout capacitance by node of the LNA core
# ==============================================================================
from __future__ import annotations

import pytest

from aubra.layout import wiring
from aubra.sizing import budget, mim, parasitics
from aubra.sizing.input_stage import SizingError
from aubra.sizing.lna_model import drawn_devices, floorplan
from aubra.sizing.parasitics import GROUND, Junction, Parasitics, Part, Route

AF = 1e-18


@pytest.fixture(scope="module")
def chosen():
    return budget.load_chosen()


# ------------------------------------------------------------------------------
# Parts by hand
# ------------------------------------------------------------------------------

def test_a_bottom_plate_is_its_units_area_and_edges_on_substrate():
    c = mim.drawn(1e-12)
    side = c.plate_side_um
    hand = c.units * (side * side * 12.37 + 4 * side * 40.99) * AF
    assert parasitics.plate_farad(1e-12) == pytest.approx(hand, rel=1e-9)
    # about 1 % of the MiM: a plate counted twice or its edges dropped misses this
    assert 9.0e-15 < parasitics.plate_farad(1e-12) < 11.0e-15


def test_a_route_is_its_area_and_both_edges_to_substrate_or_to_its_shield():
    plain = Route("d1", "test", "metal2", 30.0, 1.0)
    shielded = Route("s1", "test", "metal3", 30.0, 2.0, "metal1")
    assert parasitics.route_farad(plain) == pytest.approx(30 * (1 * 17.5 + 2 * 37.76) * AF)
    assert parasitics.route_farad(shielded) == pytest.approx(30 * (2 * 34.54 + 2 * 54.81) * AF)


@pytest.mark.parametrize("length, width", [(0.0, 1.0), (30.0, -1.0)])
def test_a_route_without_length_or_width_is_refused(length, width):
    with pytest.raises(SizingError, match="route at d1 is"):
        parasitics.route_farad(Route("d1", "test", "metal2", length, width))


def test_a_resistor_end_takes_half_its_body_and_one_head_at_the_cap_skew():
    typical = 0.5 * (10.0 + 2.08) * 1.41 * 1e-12 * 1.06e-4
    assert parasitics.resistor_end_farad(1.41, 10.0, ("ss", "typical")) == pytest.approx(typical)
    assert parasitics.resistor_end_farad(1.41, 10.0, ("ss", "high")) == pytest.approx(
        1.19 * typical)
    assert parasitics.resistor_end_farad(1.41, 10.0, ("ff", "low")) == pytest.approx(
        0.81 * typical)


def test_the_kit_models_poly_body_is_the_tech_files_poly_area_coefficient():
    area, _ = wiring.read_coefficients("poly")
    assert parasitics.POLY_F_PER_M2 * 1e6 == pytest.approx(area, rel=0.01)


def test_a_resistor_end_at_an_unknown_cap_skew_is_refused():
    with pytest.raises(SizingError, match="no poly capacitance at cap skew 'nokit'"):
        parasitics.resistor_end_farad(1.41, 10.0, ("tt", "nokit"))


@pytest.mark.parametrize("a, b, found", [
    (GROUND, GROUND, []),
    ("d1", "d1", []),
    (GROUND, "d1", [Part("d1", GROUND, "x", 1.0)]),
    ("d1", GROUND, [Part("d1", GROUND, "x", 1.0)]),
    ("d1", "s1", [Part("d1", "s1", "x", 1.0)]),
])
def test_a_part_on_grounds_lands_on_its_signal_node(a, b, found):
    assert parasitics._part(a, b, "x", 1.0) == found


# ------------------------------------------------------------------------------
# Devices on the chain's nodes
# ------------------------------------------------------------------------------

def test_m1s_drain_to_source_couples_d1_to_s1(chosen):
    layout = floorplan(chosen)
    flavour, l_um, fingers = drawn_devices(chosen)["m1"]
    assert layout.couplings()[("d1", "s1")] == pytest.approx(
        wiring.wiring(flavour, l_um, fingers)["d_s"])


def test_without_the_booster_m1s_gate_pairs_go_to_vss(chosen):
    plain = parasitics.device_wiring({"m1": ("lvt", 0.15, 8)}, boosted=False)
    boosted = parasitics.device_wiring({"m1": ("lvt", 0.15, 8)}, boosted=True)
    assert "g1" not in plain.nodes() and "g1" in boosted.nodes()
    assert sum(p.farad for p in plain.parts) == pytest.approx(
        sum(p.farad for p in boosted.parts))


def test_a_device_the_chain_does_not_hold_is_refused():
    with pytest.raises(SizingError, match="no terminals of device 'm9'"):
        parasitics.device_wiring({"m9": ("lvt", 0.15, 8)}, boosted=True)


def test_an_even_device_holds_extra_diffusion_on_its_source_only():
    found = parasitics.device_wiring({"m1": ("lvt", 0.15, 8)}, boosted=True).junctions
    # 5.68 um^2 of source against 8 x 0.56 um^2 in the schematic
    assert found == (Junction("m1", "source", "s1", pytest.approx(5.68 / 4.48 - 1)),)


def test_a_junction_share_becomes_that_share_of_the_devices_own_junction():
    layout = Parasitics((), (Junction("m1", "source", "s1", 0.25),
                             Junction("m2c", "drain", "d2", 0.5)))
    parts = layout.with_junctions({"m1": {"csb": 8e-15, "cdb": 1.0},
                                   "m2c": {"csb": 1.0, "cdb": 6e-15}}).to_ground()
    assert parts == {"s1": pytest.approx(2e-15), "d2": pytest.approx(3e-15)}


def test_the_plain_floorplan_holds_no_booster_node_or_mim(chosen):
    plain = floorplan(chosen.with_(topology="plain"))
    assert not {"gb", "xb", "db", "g1"} & plain.nodes()
    assert not [p for p in plain.parts if p.what.startswith(("Cbi", "Cbo"))]
