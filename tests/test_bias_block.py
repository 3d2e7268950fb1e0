# ==============================================================================
# tests/test_bias_block.py
# Bias block's sizing source and its schematic
# ==============================================================================
from __future__ import annotations

import re

import pytest

from aubra.blocks import bias, lna

KIT_LINE = re.compile(r"^X(\S+)\s.*\bsky130_fd_pr__(\S+)")
# the hand model's unit against the characterised one at each port: it leaves out each
# unit's drain voltage, which lifts the booster's unit 17 % at ff_cold, and the loops' offsets
UNIT_HAND = 0.20


@pytest.fixture(scope="module")
def block():
    return bias.block()


@pytest.fixture(scope="module")
def text(block):
    return bias.netlist(block)


def subckt(text: str, name: str) -> list[str]:
    lines = text.splitlines()
    start = lines.index(next(l for l in lines if l.startswith(f".subckt {name} ")))
    end = lines.index(f".ends {name}")
    return lines[start + 1:end]


# ------------------------------------------------------------------------------
# Characterisation
# ------------------------------------------------------------------------------

def test_the_bench_characterises_the_blocks_outputs():
    from aubra.bench import legs
    assert legs.OUTPUTS == bias.OUTPUTS


def test_the_characterisation_is_of_the_reference_and_core_as_built(block):
    core = lna.core()
    assert bias.load_legs().digest == bias.digest(block, lna.netlist(core),
                                                  lna.bias_file(core)), \
        "regenerate aubra/blocks/bias_legs.toml with python3 -m aubra.blocks.bias --write"


@pytest.mark.parametrize("corner", bias.ORDER)
def test_the_hand_model_meets_the_characterised_units(block, corner):
    hand = bias.hand_units(block.resistors, corner, bias._passives())
    for port, units in bias.load_legs().units[corner].items():
        for line, got, want in zip(("ptat", "ctat"), units[:2], hand[port][:2]):
            assert abs(got / want - 1) < UNIT_HAND, (port, line, got, want)


def test_each_loop_resistor_is_drawn_to_its_value_in_its_own_legs(block):
    passives = bias._passives()
    for name, part in block.resistors.items():
        assert part.legs == bias.RESISTOR_LEGS[name]
        assert passives.drawn("tt", 27.0, part.family, part.legs, part.length_um) == \
            pytest.approx(part.ohm, rel=1e-9)
        one_leg = passives.drawn("tt", 27.0, part.family, 1, part.length_um)
        assert one_leg == pytest.approx(part.ohm * part.legs, rel=1e-9)


@pytest.mark.parametrize("legs, length", [(0, 10.0), (2, 0.0), (2, -1.0)])
def test_a_resistor_that_cannot_be_drawn_is_refused(legs, length):
    from aubra.sizing.passives import PassivesDataError
    with pytest.raises(PassivesDataError, match="cannot be drawn"):
        bias._passives().drawn("tt", 27.0, "xhigh_po", legs, length)


# ------------------------------------------------------------------------------
# Mixes
# ------------------------------------------------------------------------------

def test_every_output_is_fitted_within_three_percent(block):
    for port in bias.OUTPUTS[:-1]:
        assert block.mixes[port].error_pct < 3, (port, block.mixes[port])


def test_the_reference_keeps_its_margin_at_every_corner(block):
    low, high = (x * 1e-6 for x in bias.bias_model.IREF_WINDOW_UA)
    units = bias.load_legs().units
    mix = block.mixes["iref"]
    for corner in bias.ORDER:
        value = bias.output_current(mix, units[corner]["iref"])
        assert low + bias.IREF_MARGIN_A <= value <= high - bias.IREF_MARGIN_A, corner


def test_only_the_booster_sinks_ctat_current(block):
    sinking = [port for port, mix in block.mixes.items() if mix.ctat < 0]
    assert sinking == ["ibias_booster"]


def test_the_gain_word_splits_only_the_gain_stages(block):
    for port in bias.OUTPUTS:
        bits = {leg.bit for leg in block.legs if leg.port == port}
        assert bits == ({"base", "g0", "g1", "g2"} if port in bias.GAIN_PORTS else {"base"})
    assert sorted({s.port for s in block.switches}) == sorted(bias.GAIN_PORTS)


def test_word_seven_carries_every_unit_of_each_mix(block):
    for port, mix in block.mixes.items():
        for line, units in (("ptat", mix.ptat), ("ctat", max(mix.ctat, 0)),
                            ("sink", max(-mix.ctat, 0))):
            drawn = sum(leg.units for leg in block.legs if leg.port == port and leg.line == line)
            assert drawn == units, (port, line)


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

def test_every_device_is_a_kit_device(text):
    for name in ("bias_reference", "bias"):
        for line in subckt(text, name):
            if line.startswith("X") and not line.startswith("Xreference "):
                assert KIT_LINE.match(line), line


def test_the_reference_is_one_instance_without_m(text):
    lines = [l for l in subckt(text, "bias") if l.startswith("Xreference ")]
    assert len(lines) == 1
    assert " m=" not in lines[0] and " mult=" not in lines[0]


def test_the_pair_holds_one_unit_and_its_ratio(text, block):
    units = [l for l in subckt(text, "bias_reference") if f"sky130_fd_pr__{bias.PNP}" in l]
    near = [l for l in units if l.split()[3] == "ptat_e1"]
    far = [l for l in units if l.split()[3] == "ptat_en"]
    assert len(near) == 1 and len(far) == block.pnp_ratio == 8


def test_the_ports_are_the_blocks(text):
    head = next(l for l in text.splitlines() if l.startswith(".subckt bias "))
    assert head.split()[2:] == list(bias.PORTS)


def test_the_start_up_pulls_both_lines_and_the_power_down_every_line(text):
    reference = subckt(text, "bias_reference")
    drains = {l.split()[0][1:]: l.split()[1] for l in reference if l.startswith("X")}
    assert drains["mstart_ptat"] == "vptat" and drains["mstart_ctat"] == "vctat"
    downs = {drains[name] for name in drains if name.startswith("mpd_")}
    assert downs == {"vptat", "vctat", "ptat_a", "ctat_a", "vptat_ground", "vsink", "start"}


def test_every_mirror_line_is_bypassed(text):
    reference = subckt(text, "bias_reference")
    tops = {l.split()[1] for l in reference if "cap_mim_m3_1" in l}
    assert tops == {"vptat", "vctat", "vsink"}
