# ==============================================================================
# tests/test_bias_signoff.py
# Bias block's benches and faults through signoff sim
# ==============================================================================
from __future__ import annotations

import math
import sys
from pathlib import Path

import pytest

from conftest import ROOT, run
from test_signoff_stage import copy_project

from aubra.bench import parse_figures
from aubra.bench.iref import FIGURES as IREF_FIGURES, MARGINS
from aubra.bench.startup import FIGURES as STARTUP_FIGURES
from aubra.blocks import bias
from aubra.sizing.bias import IREF_WINDOW_UA
from aubra.sizing.runs import signoff_sim

CONFIG   = "signoff/bias.toml"
FAULTS   = ROOT / "tests" / "faults"
HAND     = 0.10         # hand against bench: a factor of 2 or a wrong ratio lies far outside
# The hand model takes the 1:1 pair's PTAT loop as off; the start-up holds it partly on, so
# the bench reads above the prediction
FAULT_HAND = 0.25


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate(bench: str, corner: str, cwd: Path = ROOT) -> tuple[str, Path]:
    """What the bench printed at corner through signoff sim, and its run folder."""
    run = signoff_sim(CONFIG, bench, corner, samples=0, misses=True, root=cwd)
    return run.fresh("command.log").read_text(), run.folder


def figures(bench: str, corner: str, names, cwd: Path = ROOT) -> dict[str, float]:
    return parse_figures(simulate(bench, corner, cwd)[0], list(names))


@pytest.fixture(scope="module")
def schematic():
    run([sys.executable, "-m", "aubra.build", "lna_core", "bias"])
    return ROOT / "build" / "netlist" / "bias.spice"


# ------------------------------------------------------------------------------
# The block on its schematic
# ------------------------------------------------------------------------------

@pytest.mark.signoff
def test_iref_at_tt_holds_its_rows_and_meets_the_hand_model(schematic):
    f = figures("outputs", "tt", IREF_FIGURES + MARGINS)
    low, high = IREF_WINDOW_UA
    assert low <= f["iref_ua"] <= high
    assert f["error_max_pct"] <= 3
    assert f["margin_min_mv"] >= 50
    hand = bias.iref_hand(bias.block(), "tt", bias._passives()) * 1e6
    assert abs(hand / f["iref_ua"] - 1) < HAND, (hand, f["iref_ua"])
    kt_q = bias.BOLTZMANN_V_PER_K * (27 + 273.15)
    ideal = 1e3 * kt_q * math.log(bias.PNP_RATIO)
    assert abs(f["dvbe_mv"] / ideal - 1) < HAND, (f["dvbe_mv"], ideal)


@pytest.fixture(scope="module")
def outputs(schematic):
    return {corner: figures("outputs", corner, IREF_FIGURES + MARGINS)
            for corner in bias.ORDER}


# M1's gate and the cascode gates sit 0.2 V under vdd at ss_hot, where the plan allowed a
# pfet mirror 0.2 V: the block's own outputs must work there
@pytest.mark.signoff
@pytest.mark.parametrize("corner", bias.ORDER)
@pytest.mark.parametrize("port", ["ibias_input", "ibias_cascode"])
def test_the_outputs_into_the_highest_gates_work_at_the_cores_voltage(outputs, corner, port):
    f = outputs[corner]
    assert f[f"margin_{port}_mv"] >= 50
    assert abs(f[f"error_{port}_pct"]) <= 3


# the word switches drop a few mV under the gain stages' bit legs, which the units left out
PREDICTED = 0.01


@pytest.mark.signoff
@pytest.mark.parametrize("corner", bias.ORDER)
def test_each_output_is_what_its_characterised_units_predict(outputs, corner):
    units = bias.load_legs().units[corner]
    block = bias.block()
    for port in iref_ports():
        predicted = bias.output_current(block.mixes[port], units[port]) * 1e6
        assert abs(outputs[corner][f"out_{port}_ua"] / predicted - 1) < PREDICTED, port


@pytest.mark.signoff
@pytest.mark.parametrize("corner", bias.ORDER)
def test_the_blocks_own_current_is_its_loops_and_the_boosters_sink(outputs, corner):
    block = bias.block()
    ptat, ctat = bias.loop_currents(block.resistors, corner, bias._passives())
    sunk = -block.mixes["ibias_booster"].ctat
    sink = bias.load_legs().units[corner]["ibias_booster"][2]
    # two legs and a ground copy of each loop, and the booster's CTAT units sunk to vss
    hand = (3 * ptat + 3 * ctat + sunk * sink) * 1e6
    assert abs(outputs[corner]["idd_own_ua"] / hand - 1) < HAND, (outputs[corner], hand)


@pytest.mark.signoff
def test_word_zero_halves_the_gain_stages_and_leaves_the_rest(outputs):
    f = outputs["tt"]
    for port in iref_ports():
        ratio = f[f"word0_{port}_ua"] / f[f"out_{port}_ua"]
        if port in bias.GAIN_PORTS:
            assert ratio == pytest.approx(bias.WORD_SHARES["base"] / sum(
                bias.WORD_SHARES.values()), abs=0.03), port
        else:
            assert ratio == pytest.approx(1, abs=1e-3), port


def iref_ports():
    from aubra.bench.iref import PORTS
    return PORTS


@pytest.mark.signoff
def test_startup_at_tt_settles_from_the_edge_and_both_ramps(schematic):
    f = figures("startup", "tt", STARTUP_FIGURES)
    assert f["settle_us"] <= 1
    assert f["ramp_settle_us"] <= 1
    assert f["idd_off_ua"] < 10
    assert f["off_max_ua"] < 0.1
    assert f["iref_op_ua"] > 37.5


# ------------------------------------------------------------------------------
# Planted faults
# ------------------------------------------------------------------------------

def patched(tmp_path: Path, patch: str) -> Path:
    text = (FAULTS / patch).read_text()
    assert "deliberate test bug" in text.splitlines()[0].lower()
    proj = copy_project(tmp_path)
    run(["patch", "-p1", "-i", str(FAULTS / patch)], cwd=proj)
    run([sys.executable, "-m", "aubra.build", "lna_core", "bias"], cwd=proj)
    return proj


@pytest.fixture(scope="module")
def one_to_one(tmp_path_factory):
    return patched(tmp_path_factory.mktemp("pnp"), "pnp_ratio_1to1.patch")


def predicted_one_to_one(corner: str) -> float:
    """The reference with the 1:1 pair by the sizing module's hand model, uA."""
    import dataclasses
    block = dataclasses.replace(bias.block(), pnp_ratio=1)
    return bias.iref_hand(block, corner, bias._passives()) * 1e6


@pytest.mark.signoff
@pytest.mark.parametrize("corner", [
    "tt",
    "ss_hot",
    pytest.param("ff_cold", marks=pytest.mark.xfail(
        strict=True, reason="listed miss miss:bias:pnp_ratio_1to1_ff_cold: the 1:1 pair "
                            "leaves the CTAT share, inside the window at ff_cold")),
])
def test_a_one_to_one_pair_takes_iref_out_of_its_window(one_to_one, corner):
    low, high = IREF_WINDOW_UA
    predicted = predicted_one_to_one(corner)
    f = figures("iref", corner, ["iref_ua"], cwd=one_to_one)
    assert predicted <= f["iref_ua"] <= predicted * (1 + FAULT_HAND), (f["iref_ua"], predicted)
    assert not low <= f["iref_ua"] <= high, f["iref_ua"]


@pytest.mark.signoff
def test_the_prediction_names_the_corners_where_the_pair_fault_is_caught():
    low, high = IREF_WINDOW_UA
    inside = [c for c in bias.ORDER if low <= predicted_one_to_one(c) <= high]
    assert inside == ["ff_cold"]


@pytest.mark.signoff
def test_a_block_without_its_injectors_fails_the_startup_bench(tmp_path):
    proj = patched(tmp_path, "startup_device_removed.patch")
    log = simulate("startup", "tt", cwd=proj)[0]
    assert "aubra.bench startup:" in log, log[-2000:]
    assert "from its operating point" in log, log[-2000:]
    assert "settle_us =" not in log
