# ==============================================================================
# tests/test_bias_benches.py
# Readers and checks of the bias block's benches
# ==============================================================================
from __future__ import annotations

import math
import re

import pytest

from aubra.bench import BenchError, check_temperature, iref, legs, startup
from aubra.blocks import bias
from aubra.blocks.bias import BlockError, LegsDataError, Mix
from conftest import CASES

FINAL    = 50e-6
STEP_S   = 0.05e-6
TIMES    = [k * STEP_S for k in range(61)]
NETLIST  = CASES / "bias_block.spice"
VDD_V    = 1.8
DIGEST   = "0123456789abcdef"
PFET     = "pfet_01v8_lvt"
AT_50_C  = iref.TEMPS_C.index(50)


def _flat(value: float = FINAL) -> list[float]:
    return [value] * len(iref.TEMPS_C)


def _linear(slope: float = 0.001) -> list[float]:
    return [FINAL * (1 + slope * (temp - iref.NOMINAL_C)) for temp in iref.TEMPS_C]


def _points(currents, far=0.5, resistor=0.6, temps=iref.TEMPS_C) -> str:
    return "\n".join(f"sweep_point {temp} {current:.9g} {far} {resistor}"
                     for temp, current in zip(temps, currents))


# ------------------------------------------------------------------------------
# Start-up settling
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ratio, words", [
    (1.021, "the run ends +2.1 % from its operating point (51.05 against 50 uA)"),
    (0.979, "the run ends -2.1 % from its operating point (48.95 against 50 uA)"),
])
def test_settling_refuses_a_run_that_ends_off_its_operating_point(ratio, words):
    with pytest.raises(BenchError, match=re.escape(words)):
        startup.settle_after(TIMES, [FINAL] * 60 + [FINAL * ratio], FINAL, 0.1e-6)


@pytest.mark.parametrize("ratio", [1.019, 0.981])
def test_settling_takes_a_run_that_ends_inside_the_band(ratio):
    assert startup.settle_after(TIMES, [FINAL] * 60 + [FINAL * ratio], FINAL, 0.1e-6) == 0.0


def test_settling_is_measured_from_the_start():
    current = [FINAL * (1.1 if k <= 14 else 1.0) for k in range(len(TIMES))]
    assert startup.settle_after(TIMES, current, FINAL, 0.1e-6) == pytest.approx(0.6e-6)


def test_settling_of_a_run_settled_before_its_start_is_zero():
    current = [FINAL * (0.5 if k <= 1 else 1.0) for k in range(len(TIMES))]
    assert startup.settle_after(TIMES, current, FINAL, 0.1e-6) == 0.0


def test_settling_refuses_a_start_up_that_stays_off():
    with pytest.raises(BenchError, match=re.escape("the run ends -100.0 % from its operating")):
        startup.settle_after(TIMES, [0.0] * len(TIMES), FINAL, 0.1e-6)


@pytest.mark.parametrize("times, current, final, start, words", [
    (TIMES[:1],                    [FINAL],                FINAL, 0.0,    "holds 1 points"),
    (TIMES,                        [FINAL] * 60,           FINAL, 0.1e-6, "holds 61 points"),
    (TIMES[:5] + TIMES[4:],        [FINAL] * 62,           FINAL, 0.1e-6, "times do not rise"),
    (TIMES[:5] + TIMES[3:4],       [FINAL] * 6,            FINAL, 0.1e-6, "times do not rise"),
    (TIMES,                        [FINAL] * 61,           0.0,   0.1e-6, "reference is 0 uA"),
    (TIMES,                        [FINAL] * 61,           -FINAL, 0.1e-6, "reference is -50 uA"),
    (TIMES,                        [FINAL] * 61,           FINAL, 3.1e-6, "not hold its start"),
    (TIMES,                        [FINAL] * 61,           FINAL, -1e-9,  "not hold its start"),
])
def test_settling_refuses_a_transient_it_cannot_judge(times, current, final, start, words):
    with pytest.raises(BenchError, match=re.escape(words)):
        startup.settle_after(times, current, final, start)


def test_settling_refuses_a_run_that_ends_in_nan():
    with pytest.raises(BenchError):
        startup.settle_after(TIMES, [FINAL] * 60 + [math.nan], FINAL, 0.1e-6)


# ------------------------------------------------------------------------------
# Output errors
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("outputs", [
    {"ibias_input": 1.031 * FINAL, "ibias_source": 0.971 * FINAL},
    {"ibias_source": 0.971 * FINAL, "ibias_input": 1.031 * FINAL},
])
def test_errors_give_the_greatest_in_magnitude_in_either_order(outputs):
    found = iref.errors(outputs, {"ibias_input": FINAL, "ibias_source": FINAL})
    assert found == pytest.approx({"error_ibias_input_pct": 3.1, "error_ibias_source_pct": -2.9,
                                   "error_max_pct": 3.1})


@pytest.mark.parametrize("outputs", [
    {"ibias_input": 0.969 * FINAL, "ibias_source": 1.029 * FINAL},
    {"ibias_source": 1.029 * FINAL, "ibias_input": 0.969 * FINAL},
])
def test_errors_judge_an_output_under_its_target_by_magnitude(outputs):
    found = iref.errors(outputs, {"ibias_input": FINAL, "ibias_source": FINAL})
    assert found["error_max_pct"] == pytest.approx(3.1)


@pytest.mark.parametrize("outputs, targets, words", [
    ({"ibias_input": FINAL}, {"ibias_input": 0.0},      "the target of ibias_input is 0 A"),
    ({"ibias_input": FINAL}, {"ibias_input": -FINAL},   "the target of ibias_input is -5e-05 A"),
    ({"ibias_input": FINAL}, {"ibias_input": math.nan}, "the target of ibias_input is nan A"),
    ({"ibias_input": FINAL}, {"ibias_source": FINAL},   "outputs ibias_input and targets "
                                                        "ibias_source differ"),
    ({"ibias_input": FINAL}, {},                        "outputs ibias_input and targets  differ"),
    ({},                     {},                        "no output to judge"),
])
def test_errors_refuse_a_target_that_is_missing_or_not_positive(outputs, targets, words):
    with pytest.raises(BenchError, match=re.escape(words)):
        iref.errors(outputs, targets)


# ------------------------------------------------------------------------------
# Sweep over temperature
# ------------------------------------------------------------------------------

def test_variation_of_a_line_is_its_span_over_the_nominal():
    assert iref.variation(iref.TEMPS_C, _linear()) == pytest.approx(100 * 0.001 * 165)


def test_variation_of_a_curve_peaked_inside_the_sweep():
    current = [FINAL * (1 - 1e-5 * (temp - 50) ** 2) for temp in iref.TEMPS_C]
    low, nominal = 1 - 1e-5 * 90 ** 2, 1 - 1e-5 * 23 ** 2
    assert iref.variation(iref.TEMPS_C, current) == pytest.approx(100 * (1 - low) / nominal)


@pytest.mark.parametrize("ratio", [1.03, 0.97])
def test_variation_refuses_a_lone_point_off_its_curve(ratio):
    current = _flat()
    current[AT_50_C] *= ratio
    assert iref.slips(current) == [AT_50_C]
    with pytest.raises(BenchError, match=re.escape("the sweep jumps off its curve at 50 C")):
        iref.variation(iref.TEMPS_C, current)


@pytest.mark.parametrize("ratio", [1.01, 0.99])
def test_variation_takes_a_point_near_its_curve(ratio):
    current = _flat()
    current[AT_50_C] *= ratio
    assert iref.slips(current) == []
    assert iref.variation(iref.TEMPS_C, current) == pytest.approx(1.0)


def test_a_step_between_points_is_no_slip():
    current = [FINAL * (1.0 if temp < 50 else 1.05) for temp in iref.TEMPS_C]
    assert iref.slips(current) == []


@pytest.mark.parametrize("temps, count", [
    ([half / 2 for half in range(-80, 252)], 332),
    (iref.TEMPS_C[:-1],                      165),
    ([temp + 0.5 for temp in iref.TEMPS_C],  166),
    (iref.TEMPS_C[::-1],                     166),
])
def test_variation_refuses_another_temperature_grid(temps, count):
    with pytest.raises(BenchError, match=re.escape(f"the sweep holds {count} temperatures, "
                                                   "not -40 to 125 C in 1 C steps")):
        iref.variation(temps, [FINAL] * len(temps))


@pytest.mark.parametrize("value, words", [
    (0.0,    "the reference reaches 0 uA in the sweep"),
    (-1e-6,  "the reference reaches -1 uA in the sweep"),
])
def test_variation_refuses_a_current_that_is_not_positive(value, words):
    current = _flat()
    current[AT_50_C] = value
    with pytest.raises(BenchError, match=re.escape(words)):
        iref.variation(iref.TEMPS_C, current)


def test_variation_refuses_fewer_currents_than_temperatures():
    with pytest.raises(BenchError):
        iref.variation(iref.TEMPS_C, _flat()[:100])


# ------------------------------------------------------------------------------
# Saturation margins
# ------------------------------------------------------------------------------

VALUES = {"vds_mibias_input_ptat_mv":  300.0, "vdsat_mibias_input_ptat_mv":  120.0,
          "vds_mibias_input_ctat_mv":  250.0, "vdsat_mibias_input_ctat_mv":  150.0,
          "vds_mibias_source_ptat_mv": 400.0, "vdsat_mibias_source_ptat_mv": 330.0}


@pytest.mark.parametrize("devices", [
    {"ibias_input":  [("mibias_input_ptat", PFET), ("mibias_input_ctat", PFET)],
     "ibias_source": [("mibias_source_ptat", PFET)]},
    {"ibias_source": [("mibias_source_ptat", PFET)],
     "ibias_input":  [("mibias_input_ctat", PFET), ("mibias_input_ptat", PFET)]},
])
def test_margins_are_each_outputs_least_and_the_least_of_all(devices):
    assert iref.margins(VALUES, devices) == pytest.approx(
        {"margin_ibias_input_mv": 100.0, "margin_ibias_source_mv": 70.0, "margin_min_mv": 70.0})


@pytest.mark.parametrize("source_vds, least", [(500.0, 100.0), (420.0, 90.0)])
def test_margin_min_follows_the_least_output(source_vds, least):
    values = dict(VALUES, vds_mibias_source_ptat_mv=source_vds)
    devices = {"ibias_input":  [("mibias_input_ptat", PFET), ("mibias_input_ctat", PFET)],
               "ibias_source": [("mibias_source_ptat", PFET)]}
    assert iref.margins(values, devices)["margin_min_mv"] == pytest.approx(least)


# ------------------------------------------------------------------------------
# Operating point against the sweep
# ------------------------------------------------------------------------------

def _peaked_at_85_c() -> list[float]:
    current = _flat()
    current[iref.TEMPS_C.index(85)] = 60e-6
    return current


@pytest.mark.parametrize("ratio", [1.011, 0.989])
def test_agreement_refuses_an_operating_point_off_the_sweep(ratio):
    with pytest.raises(BenchError, match=re.escape("is not the sweep's 60 uA at 85 C")):
        iref.check_agrees(60e-6 * ratio, iref.TEMPS_C, _peaked_at_85_c(), 85.0)


@pytest.mark.parametrize("ratio", [1.009, 0.991])
def test_agreement_takes_an_operating_point_near_the_sweep(ratio):
    iref.check_agrees(60e-6 * ratio, iref.TEMPS_C, _peaked_at_85_c(), 85.0)


def test_agreement_reads_the_sweep_at_the_corners_temperature():
    with pytest.raises(BenchError, match=re.escape("is not the sweep's 50 uA at 27 C")):
        iref.check_agrees(60e-6, iref.TEMPS_C, _peaked_at_85_c(), 27.0)


def test_agreement_refuses_a_corner_off_the_sweep():
    with pytest.raises(BenchError, match=re.escape("the sweep holds no point at the corner's "
                                                   "27.5 C")):
        iref.check_agrees(FINAL, iref.TEMPS_C, _flat(), 27.5)


def test_agreement_refuses_a_sweep_point_of_zero():
    current = _flat()
    current[iref.TEMPS_C.index(27)] = 0.0
    with pytest.raises(BenchError):
        iref.check_agrees(FINAL, iref.TEMPS_C, current, 27.0)


# ------------------------------------------------------------------------------
# Sweep points
# ------------------------------------------------------------------------------

def test_reads_the_sweeps_points_among_other_lines():
    text = "Doing analysis at TEMP = -40.000000\n" + _points(_linear()) + "\nfar_v = 0.5\n"
    temps, current = iref.sweep_points(text, VDD_V)
    assert temps == iref.TEMPS_C
    assert current == pytest.approx(_linear(), rel=1e-8)


@pytest.mark.parametrize("far, resistor", [
    (VDD_V + legs.RAIL_V + 0.01, 0.6),
    (-legs.RAIL_V - 0.01,        0.6),
    (0.5,                        VDD_V + legs.RAIL_V + 0.01),
])
def test_sweep_points_refuse_a_false_solution(far, resistor):
    lines = _points(_flat()).splitlines()
    lines[AT_50_C] = f"sweep_point 50 5e-05 {far} {resistor}"
    with pytest.raises(BenchError, match=re.escape(f"the point at 50 C is a false solution on "
                                                   f"every path, the pair's far side at "
                                                   f"{far:.4g} V")):
        iref.sweep_points("\n".join(lines), VDD_V)


@pytest.mark.parametrize("line", [
    "sweep_point 50 5e-05x 0.5 0.6",
    "sweep_point 50C 5e-05 0.5 0.6",
    "sweep_point 50 5e-05 0.5 -",
])
def test_sweep_points_refuse_a_garbled_field(line):
    lines = _points(_flat()).splitlines()
    lines[AT_50_C] = line
    with pytest.raises(BenchError, match=re.escape(f"garbled sweep point {line[12:]}")):
        iref.sweep_points("\n".join(lines), VDD_V)


def test_sweep_points_refuse_a_sweep_cut_short():
    with pytest.raises(BenchError, match=re.escape("the sweep holds 100 temperatures")):
        iref.sweep_points(_points(_flat()[:100]), VDD_V)


def test_sweep_points_refuse_a_current_that_is_not_finite():
    lines = _points(_flat()).splitlines()
    lines[AT_50_C] = "sweep_point 50 nan 0.5 0.6"
    with pytest.raises(BenchError):
        iref.sweep_points("\n".join(lines), VDD_V)


# ------------------------------------------------------------------------------
# Netlist readers
# ------------------------------------------------------------------------------

def test_reads_each_outputs_leg_devices_without_switches():
    nfet = "nfet_01v8"
    assert iref.output_devices(NETLIST.read_text()) == {
        "ibias_input":   [("mibias_input_ptat", PFET), ("mibias_input_ctat", PFET)],
        "ibias_source":  [("mibias_source_ptat", PFET)],
        "ibias_booster": [("mibias_booster_sink", nfet)],
        "ibias_cascode": [("mibias_cascode_ptat", PFET)],
        "ibias_stage2":  [("mibias_stage2_ptat_base", PFET), ("mibias_stage2_ptat_g0", PFET)],
        "ibias_output":  [("mibias_output_ctat_base", PFET)]}


def _netlist_without(old: str) -> str:
    text = NETLIST.read_text()
    assert old in text
    return text.replace(old, "", 1)


@pytest.mark.parametrize("old, words", [
    ("Xmibias_cascode_ptat ",         "bias has no leg devices for ibias_cascode"),
    (".ends bias\n",                  "the netlist holds no whole .subckt bias"),
    (".subckt bias vdd",              "the netlist holds no whole .subckt bias"),
])
def test_output_devices_refuse_a_port_without_legs_or_a_broken_subckt(old, words):
    with pytest.raises(BenchError, match=re.escape(words)):
        iref.output_devices(_netlist_without(old))


@pytest.mark.parametrize("name, model", [
    ("mptat_a",      "sky130_fd_pr__pfet_01v8_lvt L=1.0 W=8.0 nf=1 ad=1.12 as=1.12 pd=8.28 "
                     "ps=8.28 mult=1 m=1"),
    ("mctat_ground", "sky130_fd_pr__nfet_01v8 L=4.0 W=2.0 nf=1 ad=0.28 as=0.28 pd=2.28 "
                     "ps=2.28 mult=1 m=1"),
])
def test_unit_is_one_finger_of_the_references_device(name, model):
    assert legs.unit(NETLIST.read_text(), name) == model


@pytest.mark.parametrize("text, name, words", [
    (NETLIST.read_text(),                  "mptat_b",           "the netlist holds no device "
                                                                "xmptat_b in a whole"),
    (NETLIST.read_text(),                  "mibias_input_ptat", "the netlist holds no device "
                                                                "xmibias_input_ptat"),
    (_netlist_without(" mult=16 m=16"),    "mptat_a",           "xmptat_a of bias_reference "
                                                                "gives no mult"),
    (NETLIST.read_text(),                  "rptat",             "the netlist holds no device "
                                                                "xrptat in a whole"),
    (_netlist_without(".subckt bias_ref"), "mptat_a",           "the netlist holds no whole "
                                                                ".subckt bias_reference"),
])
def test_unit_refuses_a_device_it_cannot_take(text, name, words):
    with pytest.raises(BenchError, match=re.escape(words)):
        legs.unit(text, name)


# ------------------------------------------------------------------------------
# Rails and temperatures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("volt, inside", [
    (-legs.RAIL_V + 1e-4,         True),
    (-legs.RAIL_V - 1e-4,         False),
    (VDD_V + legs.RAIL_V - 1e-4,  True),
    (VDD_V + legs.RAIL_V + 1e-4,  False),
    (math.nan,                    False),
])
def test_physical_within_the_rails_and_their_spare(volt, inside):
    assert legs.physical([0.9, volt], VDD_V) is inside


ANALYSES = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
            "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n")


def test_temperature_takes_analyses_on_the_decks_sweep():
    check_temperature(ANALYSES, 27.0, tuple(iref.TEMPS_C))


@pytest.mark.parametrize("sweep, words", [
    ((0.0, 125.0), "ngspice ran at -40.000000 C, the corner is at 27.0 C or on its sweep of 2 "
                   "points"),
    ((),           "ngspice ran at -40.000000 C, the corner is at 27.0 C"),
])
def test_temperature_refuses_an_analysis_off_the_sweep(sweep, words):
    with pytest.raises(BenchError, match=re.escape(words)):
        check_temperature(ANALYSES, 27.0, sweep)


# ------------------------------------------------------------------------------
# Mixes of the outputs
# ------------------------------------------------------------------------------

UNITS = {"tt":      (1.0e-6, 2.0e-6, 2.0e-6),
         "ss_hot":  (1.5e-6, 1.0e-6, 1.2e-6),
         "ff_cold": (0.8e-6, 2.5e-6, 2.6e-6)}


def test_fit_finds_integer_units_that_reach_the_targets():
    targets = {corner: 3 * ptat + 4 * ctat for corner, (ptat, ctat, _) in UNITS.items()}
    mix = bias.fit(targets, UNITS)
    assert (mix.ptat, mix.ctat) == (3, 4)
    assert mix.error_pct == pytest.approx(0, abs=1e-9)


def test_fit_sinks_ctat_units_for_a_negative_weight():
    units = {"tt":      (2.0e-6, 1.0e-6, 1.2e-6),
             "ss_hot":  (2.5e-6, 0.8e-6, 1.0e-6),
             "ff_cold": (1.8e-6, 1.3e-6, 1.5e-6)}
    targets = {corner: 5 * ptat - 2 * sink for corner, (ptat, _, sink) in units.items()}
    mix = bias.fit(targets, units)
    assert (mix.ptat, mix.ctat) == (5, -2)
    assert mix.error_pct == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("targets, units, words", [
    ({"tt": 1e-5, "ss_hot": 1e-5}, {"tt": UNITS["tt"], "ff_cold": UNITS["ff_cold"]},
     "targets at tt, ss_hot and unit currents at tt, ff_cold do not match"),
    ({},                           {},
     "targets at no corner and unit currents at no corner do not match"),
    ({"tt": 0.0},                  {"tt": UNITS["tt"]},            "a target current is not"),
    ({"tt": -1e-5},                {"tt": UNITS["tt"]},            "a target current is not"),
    ({"tt": 1e-5},                 {"tt": (0.0, 2e-6, 2e-6)},      "a ptat unit current is not"),
    ({"tt": 1e-5},                 {"tt": (1e-6, -2e-6, 2e-6)},    "a ctat unit current is not"),
    ({"tt": 1e-5},                 {"tt": (1e-6, 2e-6, math.nan)}, "a sink unit current is not"),
])
def test_fit_refuses_mismatched_corners_or_currents_not_positive(targets, units, words):
    with pytest.raises(BlockError, match=re.escape(words)):
        bias.fit(targets, units)


@pytest.mark.parametrize("units, parts", [
    (14, {"base": 7, "g0": 1, "g1": 2, "g2": 4}),
    (0,  {"base": 0, "g0": 0, "g1": 0, "g2": 0}),
    (9,  {"base": 4, "g0": 1, "g1": 1, "g2": 3}),
    (1,  {"base": 1, "g0": 0, "g1": 0, "g2": 0}),
])
def test_split_shares_units_by_word_bit(units, parts):
    assert bias.split(units) == parts


def test_split_of_the_words_shares_never_leaves_a_negative_base():
    for units in range(200):
        parts = bias.split(units)
        assert sum(parts.values()) == units
        assert min(parts.values()) >= 0


@pytest.mark.parametrize("units, bits", [
    (2,   {"base": 0, "g0": 1, "g1": 1, "g2": 1}),
    (-14, bias.WORD_SHARES),
])
def test_split_refuses_a_base_that_would_go_negative(units, bits):
    with pytest.raises(BlockError, match=re.escape(f"{units} units cannot be split by the word")):
        bias.split(units, bits)


# ------------------------------------------------------------------------------
# Flat reference
# ------------------------------------------------------------------------------

# at tt only 50 units reach the reference; a ptat units give 70 - 0.3 a uA at ss_hot
REFERENCE_UNITS = {"tt":      {"iref": (1.0e-6, 1.0e-6, 1.0e-6)},
                   "ss_hot":  {"iref": (1.1e-6, 1.4e-6, 1.0e-6)},
                   "ff_cold": {"iref": (1.0e-6, 1.0e-6, 1.0e-6)}}
# flattest at 25 ptat units: 60 - 0.4 a uA cold, 35 + 0.6 a uA hot
REFERENCE_ENDS = {corner: {"cold": (0.8e-6, 1.2e-6), "hot": (1.3e-6, 0.7e-6)}
                  for corner in bias.ORDER}


@pytest.mark.parametrize("margin_a, ptat, variation", [
    (-1.0,                 25, 0.0),
    (bias.IREF_MARGIN_A,   36, 22.0),
    (6.1e-6,               46, 42.0),
])
def test_flat_reference_is_the_flattest_mix_that_keeps_the_margin(margin_a, ptat, variation):
    mix = bias.flat_reference(REFERENCE_UNITS, REFERENCE_ENDS, margin_a)
    assert (mix.ptat, mix.ctat) == (ptat, 50 - ptat)
    assert mix.error_pct == pytest.approx(variation, abs=1e-6)


def test_flat_reference_refuses_a_margin_no_mix_holds():
    with pytest.raises(BlockError, match=re.escape("no mix holds the reference 13 uA inside its "
                                                   "window at every corner")):
        bias.flat_reference(REFERENCE_UNITS, REFERENCE_ENDS, 13e-6)


def test_mix_holds_its_units_and_error():
    assert Mix(3, -4, 1.5) == Mix(ptat=3, ctat=-4, error_pct=1.5)


# ------------------------------------------------------------------------------
# Characterisation file
# ------------------------------------------------------------------------------

def _figures() -> dict[str, dict[str, float]]:
    names = bias.FIGURES + bias.END_FIGURES
    return {corner: {name: round(1 + rank / 10 + place / 100, 4)
                     for place, name in enumerate(names)}
            for rank, corner in enumerate(bias.ORDER)}


def _legs_file(tmp_path, old: str = "", new: str = ""):
    text = bias.legs_text(DIGEST, _figures())
    assert old in text
    path = tmp_path / "bias_legs.toml"
    path.write_text(text.replace(old, new, 1) if old else text)
    return path


def test_reads_back_the_characterisation_it_writes(tmp_path):
    data = bias.load_legs(_legs_file(tmp_path))
    figures = _figures()
    assert data.digest == DIGEST
    assert sorted(data.units) == sorted(bias.ORDER) and sorted(data.ends) == sorted(bias.ORDER)
    for corner in bias.ORDER:
        written = figures[corner]
        assert list(data.units[corner]) == list(bias.OUTPUTS)
        for port in bias.OUTPUTS:
            assert data.units[corner][port] == pytest.approx(
                tuple(written[f"{line}_{port}_ua"] * 1e-6 for line in legs.LINES))
        assert list(data.ends[corner]) == ["cold", "hot"]
        for end in ("cold", "hot"):
            assert data.ends[corner][end] == pytest.approx(
                (written[f"ptat_iref_{end}_ua"] * 1e-6, written[f"ctat_iref_{end}_ua"] * 1e-6))


def test_refuses_a_missing_characterisation(tmp_path):
    words = f"no characterisation {tmp_path / 'no.toml'}; make it with python3 -m aubra.blocks"
    with pytest.raises(LegsDataError, match=re.escape(words)):
        bias.load_legs(tmp_path / "no.toml")


@pytest.mark.parametrize("old, new, words", [
    ("# generated by",                   "# written by",      "the first line must say what "
                                                              "generated it"),
    (f'digest = "{DIGEST}"',             f'digest = "{DIGEST}', "is garbled"),
    (f'digest = "{DIGEST}"\n',           "",                  "gives no digest, or its ports"),
    (', "iref"]',                        "]",                 "its ports are not ['ibias_input'"),
    ('"ibias_source", "ibias_booster"',  '"ibias_booster", "ibias_source"', "its ports are not"),
    ("[corner.ss_hot]",                  "[corner.fs]",       "holds no corner ss_hot"),
    ("ptat_ua = [1, ",                   "ptat_ua = [",       "tt ptat_ua is not 7 positive"),
    ("ptat_ua = [1, ",                   "ptat_ua = [1, 1, ", "tt ptat_ua is not 7 positive"),
    ("ctat_ua = [1.11",                  "ctat_ua = [0",      "ss_hot ctat_ua is not 7 positive"),
    ("sink_ua = [1.22",                  "sink_ua = [-1.22",  "ff_cold sink_ua is not 7 positive"),
    ("ctat_ua = [1.01",                  'ctat_ua = ["1.01"', "tt ctat_ua is not 7 positive"),
    ("ctat_ua = [1.01",                  "ctat_ua = [true",   "tt ctat_ua is not 7 positive"),
    ("ctat_ua = [1.01",                  "ctat_ua = [nan",    "tt ctat_ua is not 7 positive"),
    ("sink_ua = [1.02, 1.05, 1.08, 1.11, 1.14, 1.17, 1.2]\n", "",
                                                              "tt sink_ua is not 7 positive"),
    ("ends_ua = [1.31, ",                "ends_ua = [",       "ss_hot ends_ua is not 4 positive"),
    ("ends_ua = [1.41, 1.42, 1.43, 1.44]\n", "",              "ff_cold ends_ua is not 4 positive"),
    ("ends_ua = [1.21",                  "ends_ua = [0",      "tt ends_ua is not 4 positive"),
])
def test_refuses_a_garbled_characterisation(tmp_path, old, new, words):
    with pytest.raises(LegsDataError, match=re.escape(words)):
        bias.load_legs(_legs_file(tmp_path, old, new))


def test_the_committed_characterisation_reads():
    data = bias.load_legs()
    assert sorted(data.units) == sorted(bias.ORDER)
    assert all(len(data.units[corner]) == len(bias.OUTPUTS) for corner in bias.ORDER)


# ------------------------------------------------------------------------------
# Solved operating points and their figures
# ------------------------------------------------------------------------------

def _printed(far: float, resistor: float = 0.7, **more) -> str:
    lines = [f"far_v = {far}", f"resistor_v = {resistor}"]
    return "\n".join(lines + [f"{name} = {value}" for name, value in more.items()])


@pytest.mark.parametrize("far", [-legs.RAIL_V + 0.001, VDD_V + legs.RAIL_V - 0.001])
def test_solved_takes_a_point_inside_the_rails(far):
    found = legs.solved(_printed(far, iref_ua=50), ["iref_ua"], VDD_V, "the op")
    assert found["iref_ua"] == 50


@pytest.mark.parametrize("far", [-legs.RAIL_V - 0.001, VDD_V + legs.RAIL_V + 0.001, -7e8])
def test_solved_refuses_a_false_solution(far):
    with pytest.raises(BenchError, match="the op is a false solution on every path"):
        legs.solved(_printed(far, iref_ua=50), ["iref_ua"], VDD_V, "the op")


@pytest.mark.parametrize("text, words", [
    ("iref_ua = 50",                         "printed no far_v, resistor_v"),
    (_printed(0.7),                          "printed no iref_ua"),
    (_printed(0.7, iref_ua="5o"),            "figure iref_ua is garbled"),
    ("",                                     "printed nothing"),
])
def test_solved_refuses_a_missing_or_garbled_figure(text, words):
    with pytest.raises(BenchError, match=words):
        legs.solved(text, ["iref_ua"], VDD_V, "the op")


def test_the_legs_figures_refuse_a_unit_that_carries_nothing():
    values = {name: 1.2 for name in legs.FIGURES + legs.END_FIGURES}
    assert legs.figures(values) == values
    values[legs.FIGURES[4]] = 0.0
    with pytest.raises(BenchError, match=f"{legs.FIGURES[4]} is 0, not positive"):
        legs.figures(values)


# ------------------------------------------------------------------------------
# Start-up's working point and its worst figures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("iref_a", [startup.WORKING_A * 0.999, 0.0, float("nan")])
def test_an_operating_point_short_of_a_working_reference_is_refused(iref_a):
    with pytest.raises(BenchError, match="no working reference"):
        startup.check_working(iref_a, "startup_edge")


def test_an_operating_point_just_over_the_working_floor_is_taken():
    startup.check_working(startup.WORKING_A * 1.001, "startup_edge")


@pytest.mark.parametrize("fast, slow", [(0.7, 0.2), (0.2, 0.7)])
def test_the_later_ramp_is_the_ramps_figure_in_either_order(fast, slow):
    found = startup.worst({"a": 1e-9, "b": -3e-9}, {"fast": fast, "slow": slow}, ["a", "b"])
    assert found["ramp_settle_us"] == 0.7


@pytest.mark.parametrize("first, second", [(2e-7, -5e-7), (-5e-7, 2e-7)])
def test_the_greatest_output_off_is_taken_by_magnitude_in_either_order(first, second):
    found = startup.worst({"a": first, "b": second}, {"fast": 0, "slow": 0}, ["a", "b"])
    assert found["off_max_ua"] == pytest.approx(0.5)


def test_the_worst_figures_refuse_a_missing_ramp_or_output():
    with pytest.raises(BenchError, match="settling given for ramps fast"):
        startup.worst({"a": 0}, {"fast": 0.1}, ["a"])
    with pytest.raises(BenchError, match="the edge run gives no b"):
        startup.worst({"a": 0}, {"fast": 0.1, "slow": 0.1}, ["a", "b"])


# ------------------------------------------------------------------------------
# Kit devices of a subcircuit
# ------------------------------------------------------------------------------

def test_kit_devices_holds_each_four_terminal_device_of_its_cell():
    from aubra.bench import kit_devices
    found = kit_devices(NETLIST.read_text(), "bias_reference")
    assert found["mptat_a"][0] == PFET
    assert "rptat" not in found


@pytest.mark.parametrize("text", ["", ".subckt bias_reference a b\nXm1 a b a a "
                                      "sky130_fd_pr__nfet_01v8 L=1 W=1\n"])
def test_kit_devices_refuses_a_netlist_without_the_whole_cell(text):
    from aubra.bench import kit_devices
    with pytest.raises(BenchError, match="no whole .subckt bias_reference"):
        kit_devices(text, "bias_reference")
