# ==============================================================================
# tests/test_lna_benches.py
# The LNA core's sp and noise benches, readers and decks
# ==============================================================================
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from aubra.bench import BenchError
from aubra.bench import lna, noise, sp
from aubra.bench.__main__ import main
from aubra.bench.lna import BiasInputs
from conftest import CASES, ROOT, ideal_core_env

BOLTZMANN  = 1.380649e-23
BAND       = [3.1e9 + k * 1e8 for k in range(18)]
WIDE       = [1e8 * (k + 1) for k in range(200)]
CURRENTS   = {"ibias_input":   50e-6, "ibias_source":  143.65e-6, "ibias_booster": 85e-6,
              "ibias_cascode": 50e-6, "ibias_stage2":  152.6e-6,  "ibias_output":  178.4e-6}
BIAS_PORTS = tuple(CURRENTS)
START      = {"ibias_input":   1.30, "ibias_source":  1.02, "ibias_booster": 0.74,
              "ibias_cascode": 1.37, "ibias_stage2":  0.90, "ibias_output":  0.92}
INNER      = {"s1": 0.53, "d1": 1.47}
BIAS       = BiasInputs(BIAS_PORTS, dict(CURRENTS), dict(START), dict(INNER))
BIAS_FILE  = CASES / "lna_core_bias_inputs.toml"
IDEAL      = CASES / "lna_core_ideal.spice"
IDEAL_BACK = CASES / "lna_core_ideal_feedback.spice"
MOS        = "m.x1.xm1.msky130_fd_pr__nfet_01v8"
BODY       = "r.x1.xrl.rbody"
HEAD       = "r.x1.xrl.rhead"
SOURCE     = "rsrc"


def _linear(value_db: float) -> float:
    return 10 ** (value_db / 20)


# ------------------------------------------------------------------------------
# Corner inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("raw, words", [
    (None,       "SIGNOFF_CPAD is not set (the corner's params need cpad"),
    ("",         "SIGNOFF_CPAD is not set"),
    ("100f",     "SIGNOFF_CPAD = '100f' is not a number"),
    ("nan",      "SIGNOFF_CPAD = 'nan' is not finite"),
    ("inf",      "SIGNOFF_CPAD = 'inf' is not finite"),
    ("0",        "SIGNOFF_CPAD = '0' is not positive"),
    ("-1e-13",   "SIGNOFF_CPAD = '-1e-13' is not positive"),
])
def test_refuses_a_pad_capacitance_that_is_missing_or_not_positive(raw, words):
    environ = {} if raw is None else {"SIGNOFF_CPAD": raw}
    with pytest.raises(BenchError, match=re.escape(words)):
        lna.pad_capacitance(environ)


@pytest.mark.parametrize("raw, farad", [("1e-13", 1e-13), ("1e-18", 1e-18)])
def test_takes_a_pad_capacitance(raw, farad):
    assert lna.pad_capacitance({"SIGNOFF_CPAD": raw}) == farad


def test_reads_the_bias_inputs_at_a_corner():
    bias = lna.read_bias(BIAS_FILE, "ss_hot", 1.62)
    assert bias.ports == BIAS_PORTS
    assert bias.currents == {port: 2 * value for port, value in CURRENTS.items()}
    assert bias.start == START and bias.inner == {"s1": 0.56, "d1": 1.16}


def test_reads_a_bias_file_without_inner_nets(tmp_path):
    path = tmp_path / "bias.toml"
    path.write_text(BIAS_FILE.read_text().replace('nodes = ["s1", "d1"]', "nodes = []")
                    .replace("node_v    = [0.53, 1.47]", "node_v    = []"))
    assert lna.read_bias(path, "tt", 1.8).inner == {}


def _bias_case(tmp_path, old, new):
    text = BIAS_FILE.read_text()
    assert old in text
    path = tmp_path / "bias.toml"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, words", [
    ("[corner.tt]",          "[corner.fs]",        "holds no bias inputs at corner 'tt'"),
    ('"ibias_output"]',      '"ibias_input"]',     "names no list of distinct ports"),
    ('nodes = ["s1", "d1"]', 'nodes = "s1"',       "names no list of distinct nodes"),
    ("0.00014365, ",         "",                   "corner tt gives no current_a for each"),
    ("port_v    = [1.30",    'port_v    = ["1.30"', "corner tt has a port_v that is not a"),
    ("node_v    = [0.53",    "node_v    = [1.81",  "the start of s1 at tt is 1.81 V, not "
                                                   "between 0 and vdd (1.8 V)"),
    ("node_v    = [0.53",    "node_v    = [-0.01", "the start of s1 at tt is -0.01 V"),
    ("5e-05, 0.000143",      "0.0, 0.000143",      "bias current into ibias_input is 0 A"),
    ("ports = [",            "ports = [[",         "is garbled"),
])
def test_refuses_a_garbled_bias_file(tmp_path, old, new, words):
    with pytest.raises(BenchError, match=re.escape(words)):
        lna.read_bias(_bias_case(tmp_path, old, new), "tt", 1.8)


def test_takes_starts_at_0_v_and_at_vdd(tmp_path):
    path = _bias_case(tmp_path, "node_v    = [0.53, 1.47]", "node_v    = [0, 1.8]")
    assert lna.read_bias(path, "tt", 1.8).inner == {"s1": 0.0, "d1": 1.8}


def test_refuses_a_missing_bias_file(tmp_path):
    with pytest.raises(BenchError, match=re.escape(f"no bias file {tmp_path / 'none.toml'} "
                                                   "(python3 -m aubra.build writes it)")):
        lna.read_bias(tmp_path / "none.toml", "tt", 1.8)


@pytest.mark.parametrize("change, words", [
    ({"ibias_output": 0.0},      "bias current into ibias_output is 0 A, not a positive"),
    ({"ibias_input": -50e-6},    "bias current into ibias_input is -5e-05 A"),
    ({"ibias_input": math.nan},  "bias current into ibias_input is nan A"),
    ({"ibias_extra": 1e-6},      "the core's bias inputs are ibias_input, ibias_source"),
])
def test_refuses_bias_currents_that_miss_a_port_or_are_not_positive(change, words):
    with pytest.raises(BenchError, match=re.escape(words)):
        lna.check_currents(dict(CURRENTS, **change), BIAS_PORTS)


def test_refuses_bias_currents_without_a_port():
    currents = {port: value for port, value in CURRENTS.items() if port != "ibias_stage2"}
    with pytest.raises(BenchError, match="bias currents given for ibias_input, ibias_source, "
                                         "ibias_booster, ibias_cascode, ibias_output, the"):
        lna.check_currents(currents, BIAS_PORTS)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

ENV = {"SIGNOFF_HEADER": "/runs/tt/header.spice", "SIGNOFF_NETLIST": "/runs/tt/cells.spice",
       "SIGNOFF_VDD": 1.62}


@pytest.mark.parametrize("module", [sp, noise])
def test_deck_holds_the_core_its_supply_bias_inputs_and_pads(module):
    text = module.deck(ENV, BIAS, 1e-13, "lna_core")
    lines = text.splitlines()
    assert lines[0].startswith("* Generated by aubra.bench from bench_")
    assert "\n.include /runs/tt/header.spice\n.include /runs/tt/cells.spice\n" in text
    assert lines.count("X1 rfin rfout vdd 0 pd ibias_input ibias_source ibias_booster "
                       "ibias_cascode ibias_stage2 ibias_output lna_core") == 1
    assert [line for line in lines if line.startswith("X")] == [
        "X1 rfin rfout vdd 0 pd ibias_input ibias_source ibias_booster ibias_cascode "
        "ibias_stage2 ibias_output lna_core"]
    assert "\nVdd vdd 0 dc 1.62\n" in text
    assert "\nVpd pd 0 dc 0\n" in text
    sources = re.findall(r"^I(\w+)\s+(\w+)\s+(\w+)\s+dc\s+(\S+)$", text, re.MULTILINE)
    assert [(name, plus, minus) for name, plus, minus, _ in sources] == [
        (port, "vdd", port) for port in BIAS_PORTS]
    assert [float(value) for *_, value in sources] == [CURRENTS[port] for port in BIAS_PORTS]
    assert "stand in for the bias block, for the core alone, and sit in this\n* bench deck only" \
        in text
    assert re.findall(r"^\.nodeset v\((\S+)\)=(\S+)$", text, re.MULTILINE) == [
        (port, f"{START[port]:.4f}") for port in BIAS_PORTS] + [("x1.s1", "0.5300"),
                                                                ("x1.d1", "1.4700")]
    assert re.findall(r"^C\w+\s+(\w+)\s+0\s+(\S+)$", text, re.MULTILINE) == [
        ("rfin", "1e-13"), ("rfout", "1e-13")]
    assert text.count("\n.control\nset num_threads=1\nop\n") == 1
    assert text.count(".control") == 1 and text.rstrip().endswith("quit\n.endc\n.end")


@pytest.mark.parametrize("module", [sp, noise])
def test_deck_holds_lna_its_gain_word_and_every_block_start(module):
    text = module.deck(ENV, BIAS, 1e-13)
    lines = text.splitlines()
    assert [line for line in lines if line.startswith("X")] == [
        "X1 rfin rfout vdd 0 pd g0 g1 g2 lna"]
    assert re.findall(r"^V(g\d)\s+(g\d)\s+0 dc (\S+)$", text, re.MULTILINE) == [
        ("g0", "g0", "1.62"), ("g1", "g1", "1.62"), ("g2", "g2", "1.62")]
    assert not re.findall(r"^I\w+", text, re.MULTILINE)
    starts = dict(re.findall(r"^\.nodeset v\((\S+)\)=(\S+)$", text, re.MULTILINE))
    assert [starts[f"x1.{port}"] for port in BIAS_PORTS] == [f"{START[port]:.4f}"
                                                             for port in BIAS_PORTS]
    assert (starts["x1.xcore.s1"], starts["x1.xcore.d1"]) == ("0.5300", "1.4700")
    assert starts["x1.xbias.vptat"] == "1.1200"
    assert "x1.xbias.xreference.ptat_en" in starts and "x1.s1" not in starts
    assert ("\nop\nlet far_v = v(x1.xbias.xreference.ptat_en)\nlet resistor_v = "
            "v(x1.xbias.xreference.ptat_r)\n") in text


def test_deck_of_the_core_alone_checks_no_reference():
    assert "far_v" not in sp.deck(ENV, BIAS, 1e-13, "lna_core")


@pytest.mark.parametrize("word, levels", [
    (7, ["1.62", "1.62", "1.62"]), (0, ["0", "0", "0"]), (5, ["1.62", "0", "1.62"]),
    (6, ["0", "1.62", "1.62"]),
])
def test_each_word_bit_drives_its_own_source(word, levels):
    text = sp.deck(ENV, BIAS, 1e-13, "lna", word)
    assert re.findall(r"^Vg\d\s+g\d\s+0 dc (\S+)$", text, re.MULTILINE) == levels


@pytest.mark.parametrize("word", [8, -1, True, 2.0])
def test_refuses_a_word_outside_three_bits(word):
    with pytest.raises(BenchError, match="is not a whole number from 0 to 7"):
        lna.word_levels(word, 1.8)


def test_refuses_a_cell_it_has_no_deck_for():
    with pytest.raises(BenchError, match="no bench cell 'bias' \\(lna, lna_core\\)"):
        lna.deck_values(ENV, BIAS, 1e-13, "bias")


@pytest.mark.parametrize("far, holds", [(0.68, True), (1.62 + 0.1 - 1e-3, True),
                                        (1.62 + 0.1 + 1e-3, False), (-3.4e8, False)])
def test_lnas_reference_is_held_off_its_false_solution(far, holds):
    text = f"far_v = {far}\nresistor_v = 0.7\n"
    if holds:
        lna.check_reference(text, "lna", 1.62)
    else:
        with pytest.raises(BenchError, match="is a false solution on every path"):
            lna.check_reference(text, "lna", 1.62)


def test_the_core_alone_has_no_reference_to_hold():
    lna.check_reference("", "lna_core", 1.62)


def test_lnas_run_without_its_reference_print_is_refused():
    with pytest.raises(BenchError, match="printed no far_v, resistor_v"):
        lna.check_reference("idd_ma = 12\n", "lna", 1.62)


def test_sp_deck_has_its_ports_sweeps_and_touchstone_files():
    text = sp.deck(ENV, BIAS, 1e-13, "lna_core")
    assert re.findall(r"^V\w+\s+(\w+)\s+0\s+dc 0 portnum (\d) z0 (\S+)$", text,
                      re.MULTILINE) == [("rfin", "1", "50"), ("rfout", "2", "50")]
    assert ("\nsp lin 18 3.1e9 4.8e9\n* Set Rbase in each sp plot: wrs2p writes nothing "
            "without it\nlet Rbase = 50\nwrs2p sp_band.s2p\n") in text
    assert "\nsp lin 200 1e8 2e10\nlet Rbase = 50\nwrs2p sp_wide.s2p\n" in text
    assert text.index("\nop\n") < text.index("\nsp lin 18")
    assert "\nlet idd_ma = -i(vdd) * 1e3\necho \"idd_ma = $&idd_ma\"\n" in text


def test_noise_deck_has_its_source_quiet_load_and_noise_run():
    text = noise.deck(ENV, BIAS, 1e-13, "lna_core")
    assert "\nVsrc  src   0    dc 0 ac 1\nRsrc  src   rfin 50\n" in text
    assert "\nRload rfout 0    50 noisy=0\n" in text
    assert "\nnoise v(rfout) vsrc lin 18 3.1e9 4.8e9 1\nsetplot noise1\n" in text
    assert text.index("\nop\n") < text.index("\nnoise v(rfout)")
    assert text.rstrip().endswith("wrdata noise.dat all\nquit\n.endc\n.end")


@pytest.mark.parametrize("module", [sp, noise])
def test_deck_refuses_bias_currents_that_miss_a_port(module):
    currents = {port: value for port, value in CURRENTS.items() if port != "ibias_output"}
    with pytest.raises(BenchError, match="the core's bias inputs are"):
        module.deck(ENV, BiasInputs(BIAS_PORTS, currents, START, INNER), 1e-13, "lna_core")


# ------------------------------------------------------------------------------
# Touchstone
# ------------------------------------------------------------------------------

def _touchstone(path: Path, frequencies, matrices) -> Path:
    lines = ["!2-port S-parameter file", "# Hz S RI R 50"]
    for f_hz, m in zip(frequencies, matrices):
        values = (m[0][0], m[1][0], m[0][1], m[1][1])
        lines.append(f" {f_hz:.9e} " + " ".join(f"{complex(v).real: .9e} {complex(v).imag: .9e}"
                                                for v in values))
    path.write_text("\n".join(lines) + "\n")
    return path


def _matrix(s11=0.1, s21=_linear(15), s12=0.01, s22=0.2):
    return [[s11, s12], [s21, s22]]


def _network(tmp_path, frequencies, matrices, name="sp_band.s2p"):
    return sp.read_touchstone(_touchstone(tmp_path / name, frequencies, matrices))


def test_reads_a_band_in_ngspices_layout():
    figures = sp.band_figures(sp.read_touchstone(CASES / "lna_sp_band.s2p"))
    assert figures == pytest.approx({"s21_min_db": 20 * math.log10(3.3), "s11_max_db": -20.0,
                                     "s12_max_db": -40.0, "s21_4g_db": 20 * math.log10(4.1)})


@pytest.mark.parametrize("path, words", [
    (CASES / "absent.s2p",             "ngspice wrote no absent.s2p"),
    (CASES / "lna_sp_empty.s2p",       "lna_sp_empty.s2p is empty"),
    (CASES / "lna_sp_garbled.s2p",     "lna_sp_garbled.s2p is garbled: could not convert"),
    (CASES / "lna_sp_short_row.s2p",   "lna_sp_short_row.s2p is garbled"),
    (CASES / "lna_sp_wrapped_row.s2p", "lna_sp_wrapped_row.s2p: a row of 5 numbers, not 9"),
    (CASES / "lna_sp_nan.s2p",         "lna_sp_nan.s2p holds a value that is not finite"),
    (CASES / "lna_sp_one_port.s1p",    "lna_sp_one_port.s1p is a 1-port file, not a 2-port"),
    (CASES / "lna_sp_75_ohm.s2p",      "lna_sp_75_ohm.s2p is referred to 75 ohm, not 50 ohm"),
])
def test_refuses_a_missing_empty_or_garbled_touchstone_file(path, words):
    with pytest.raises(BenchError, match=re.escape(words)):
        sp.read_touchstone(path)


def test_refuses_a_touchstone_file_of_only_its_option_line(tmp_path):
    (tmp_path / "sp_band.s2p").write_text("# Hz S RI R 50\n")
    with pytest.raises(BenchError, match="sp_band.s2p holds no frequency point"):
        sp.read_touchstone(tmp_path / "sp_band.s2p")


@pytest.mark.filterwarnings("ignore::skrf.frequency.InvalidFrequencyWarning")
def test_refuses_frequencies_that_do_not_increase(tmp_path):
    frequencies = BAND[:5] + [BAND[4]] + BAND[6:]
    with pytest.raises(BenchError, match="sp_band.s2p: frequency 3.5 GHz follows 3.5 GHz"):
        _network(tmp_path, frequencies, [_matrix()] * 18)


# ------------------------------------------------------------------------------
# Band figures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("figure, entry, worst_db, other_db, base_db", [
    ("s21_min_db", (1, 0), 11.99,  12.01,  15.0),
    ("s11_max_db", (0, 0), -7.99,  -8.01,  -20.0),
    ("s12_max_db", (0, 1), -29.99, -30.01, -40.0),
])
@pytest.mark.parametrize("first, second", [(3, 14), (14, 3)])
def test_band_figure_is_the_worst_point_in_band(tmp_path, figure, entry, worst_db, other_db,
                                                base_db, first, second):
    matrices = []
    for k in range(18):
        m = _matrix(s11=_linear(-20), s21=_linear(15), s12=_linear(-40))
        m[entry[0]][entry[1]] = _linear({first: worst_db, second: other_db}.get(k, base_db))
        matrices.append(m)
    assert sp.band_figures(_network(tmp_path, BAND, matrices))[figure] == pytest.approx(
        worst_db, abs=1e-6)


def test_band_figures_leave_out_points_beyond_the_band(tmp_path):
    frequencies = [3.0e9] + BAND + [4.9e9]
    matrices = [_matrix(s11=0.9, s21=0.1, s12=0.9)] + [_matrix()] * 18 + [
        _matrix(s11=0.9, s21=0.1, s12=0.9)]
    figures = sp.band_figures(_network(tmp_path, frequencies, matrices))
    assert figures == pytest.approx({"s21_min_db": 15.0, "s11_max_db": -20.0,
                                     "s12_max_db": -40.0, "s21_4g_db": 15.0})


def test_s21_at_4_ghz_is_the_tenth_point_not_interpolated(tmp_path):
    matrices = [_matrix(s21=_linear(14 if k in (8, 10) else 16)) for k in range(18)]
    matrices[9] = _matrix(s21=_linear(13))
    assert BAND[9] == 4e9
    assert sp.band_figures(_network(tmp_path, BAND, matrices))["s21_4g_db"] == pytest.approx(13)


@pytest.mark.parametrize("offset_hz", [500.0, -500.0, 1000.0])
def test_takes_a_point_within_1_khz_of_4_ghz(tmp_path, offset_hz):
    frequencies = BAND[:9] + [4e9 + offset_hz] + BAND[10:]
    matrices = [_matrix()] * 9 + [_matrix(s21=_linear(13))] + [_matrix()] * 8
    assert sp.band_figures(_network(tmp_path, frequencies, matrices))["s21_4g_db"] == \
        pytest.approx(13)


@pytest.mark.parametrize("frequencies, words", [
    (BAND[:9] + [4e9 + 1500] + BAND[10:],
     "sp_band.s2p has no point within 1 kHz of 4 GHz"),
    (BAND[:9] + [4e9 - 1500] + BAND[10:],
     "sp_band.s2p has no point within 1 kHz of 4 GHz"),
    (BAND[:5] + BAND[6:],
     "sp_band.s2p holds 17 points from 3.1 GHz to 4.8 GHz, fewer than 18"),
    ([3.0e9] + BAND[:-1],
     "sp_band.s2p holds 17 points from 3.1 GHz to 4.8 GHz, fewer than 18"),
    ([3.1e9 + 1500] + BAND[1:],
     "sp_band.s2p spans 3.1000015 GHz to 4.8 GHz, not 3.1 GHz to 4.8 GHz"),
    (BAND[:-1] + [4.8e9 - 1500],
     "sp_band.s2p spans 3.1 GHz to 4.7999985 GHz, not 3.1 GHz to 4.8 GHz"),
    ([3.2e9 + k * 0.08e9 for k in range(20)],
     "sp_band.s2p spans 3.2 GHz to 4.72 GHz, not 3.1 GHz to 4.8 GHz"),
])
def test_refuses_a_band_short_of_points_or_span(tmp_path, frequencies, words):
    network = _network(tmp_path, frequencies, [_matrix()] * len(frequencies))
    with pytest.raises(BenchError, match=re.escape(words)):
        sp.band_figures(network)


def test_refuses_a_band_figure_of_a_zero_parameter(tmp_path):
    matrices = [_matrix(s21=0.0 if k == 5 else _linear(15)) for k in range(18)]
    with pytest.raises(BenchError, match="s21_min_db is -inf, not finite"):
        sp.band_figures(_network(tmp_path, BAND, matrices))
    matrices = [_matrix(s12=0.0) for k in range(18)]
    with pytest.raises(BenchError, match="s12_max_db is -inf, not finite"):
        sp.band_figures(_network(tmp_path, BAND, matrices))


# ------------------------------------------------------------------------------
# Stability
# ------------------------------------------------------------------------------

def _mu(m) -> float:
    return float(sp.mu(np.array([m], dtype=complex))[0])


def test_mu_of_a_matched_6_db_attenuator_is_4():
    """S11 = S22 = 0, S21 = S12 = 1/2: mu = (1 - 0) / (0 + 1/4) = 4."""
    assert _mu([[0, 0.5], [0.5, 0]]) == pytest.approx(4)


def test_mu_of_a_mismatched_one_way_network_is_2():
    """S11 = S22 = S21 = 1/2, S12 = 0: Delta = 1/4, mu = (1 - 1/4) / |1/2 - 1/8| = 2."""
    assert _mu([[0.5, 0], [0.5, 0.5]]) == pytest.approx(2)


def test_mu_takes_the_conjugate_of_s11():
    """S11 = 0.6j, S22 = 0.3, S12 = 0.1, S21 = 2: Delta = 0.18j - 0.2, S22 - conj(S11) Delta =
    0.192 - 0.12j, mu = 0.64 / (0.226416 + 0.2) = 1.50088 (1.0235 without the conjugate)."""
    assert _mu([[0.6j, 0.1], [2, 0.3]]) == pytest.approx(0.64 / (math.hypot(0.192, 0.12) + 0.2))
    assert _mu([[0.6j, 0.1], [2, 0.3]]) == pytest.approx(1.50088, abs=1e-5)


def _wide_file(path: Path, points: dict[int, float], frequencies=WIDE) -> Path:
    """A matched attenuator of mu 4, mu = 1 / S21^2 at the given points."""
    gains = [1 / math.sqrt(points.get(k, 4.0)) for k in range(len(frequencies))]
    return _touchstone(path, frequencies, [[[0, gain], [gain, 0]] for gain in gains])


def _wide(tmp_path, points: dict[int, float], frequencies=WIDE):
    return sp.read_touchstone(_wide_file(tmp_path / "sp_wide.s2p", points, frequencies))


@pytest.mark.parametrize("first, second", [(50, 150), (150, 50)])
def test_mu_min_is_the_least_over_the_wide_sweep(tmp_path, first, second):
    network = _wide(tmp_path, {first: 0.999, second: 1.001})
    assert sp.mu_min(network) == pytest.approx(0.999, rel=1e-7)


def test_mu_min_takes_the_sweeps_ends(tmp_path):
    assert sp.mu_min(_wide(tmp_path, {0: 0.999})) == pytest.approx(0.999, rel=1e-7)
    assert sp.mu_min(_wide(tmp_path, {199: 0.998})) == pytest.approx(0.998, rel=1e-7)


@pytest.mark.parametrize("frequencies, words", [
    (WIDE[:-1],
     "sp_wide.s2p spans 0.1 GHz to 19.9 GHz, not 0.1 GHz to 20 GHz"),
    (WIDE[:-1] + [2e10 - 1500],
     "sp_wide.s2p spans 0.1 GHz to 19.9999985 GHz, not 0.1 GHz to 20 GHz"),
    ([1e8 + 1500] + WIDE[1:],
     "sp_wide.s2p spans 0.1000015 GHz to 20 GHz, not 0.1 GHz to 20 GHz"),
    (WIDE[:100] + WIDE[101:],
     "sp_wide.s2p holds 199 points from 0.1 GHz to 20 GHz, fewer than 200"),
])
def test_refuses_a_wide_sweep_short_of_span_or_points(tmp_path, frequencies, words):
    with pytest.raises(BenchError, match=re.escape(words)):
        sp.mu_min(_wide(tmp_path, {}, frequencies))


def test_takes_a_wide_sweep_within_1_khz_of_its_ends(tmp_path):
    frequencies = [1e8 + 500] + WIDE[1:-1] + [2e10 - 500]
    assert sp.mu_min(_wide(tmp_path, {}, frequencies)) == pytest.approx(4)


def test_refuses_a_mu_that_is_not_finite(tmp_path):
    matrices = [[[0, 0], [2, 0]]] + [[[0, 0.5], [0.5, 0]]] * 199
    network = _network(tmp_path, WIDE, matrices, "sp_wide.s2p")
    with pytest.raises(BenchError, match=re.escape("sp_wide.s2p: mu is inf at 0.1 GHz, not "
                                                   "finite")):
        sp.mu_min(network)


# ------------------------------------------------------------------------------
# Supply current
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("idd_ma", [0.0, -1.72, math.nan])
def test_refuses_a_supply_current_that_is_not_positive(tmp_path, idd_ma):
    band = _network(tmp_path, BAND, [_matrix()] * 18)
    with pytest.raises(BenchError, match="from vdd, not a positive current"):
        sp.figures(band, _wide(tmp_path, {}), idd_ma)


@pytest.mark.parametrize("idd_ma", [15.01, 1e-6])
def test_supply_current_passes_as_drawn(tmp_path, idd_ma):
    band = _network(tmp_path, BAND, [_matrix()] * 18)
    figures = sp.figures(band, _wide(tmp_path, {}), idd_ma)
    assert list(figures) == sp.FIGURES
    assert figures["idd_ma"] == idd_ma and figures["mu_min"] == pytest.approx(4)


# ------------------------------------------------------------------------------
# Noise table
# ------------------------------------------------------------------------------

def _columns(frequencies, powers, temp_k: float) -> dict[str, list[float]]:
    """wrdata's vectors from each device's output noise, V^2/Hz at each point: a MOSFET's
    noise split over .id and .1overf, a resistor's over _thermal and _1overf."""
    columns: dict[str, list[float]] = {}
    for device in powers[0]:
        if device.startswith("m."):
            parts = {f"onoise.{device}": 1.0, f"onoise.{device}.1overf": 0.2,
                     f"onoise.{device}.id": 0.8, f"onoise.{device}.rg": 0.0}
        else:
            parts = {f"onoise_{device}": 1.0, f"onoise_{device}_1overf": 0.0,
                     f"onoise_{device}_thermal": 1.0}
        for name, part in parts.items():
            columns[name] = [math.sqrt(part * point[device]) for point in powers]
    output = [sum(point.values()) for point in powers]
    columns["onoise_spectrum"] = [math.sqrt(value) for value in output]
    # the source's 4kT Rs at the input, brought out by the gain its output noise implies
    columns["inoise_spectrum"] = [
        math.sqrt(value * 4 * BOLTZMANN * temp_k * 50 / point[SOURCE])
        for value, point in zip(output, powers)]
    return columns


def _table(path: Path, frequencies, columns) -> Path:
    names = ["frequency", "frequency"] + sorted(columns)
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    for k, f_hz in enumerate(frequencies):
        values = [f_hz, f_hz] + [columns[name][k] for name in sorted(columns)]
        lines.append(" " + "  ".join(f"{value:.8e}" for value in values) + "  ")
    path.write_text("\n".join(lines) + "\n")
    return path


def _powers(factors: dict[int, float], temp_k: float, count: int = 18):
    """Source 1e-16 V^2/Hz at the output; xm1 adds F - 1 of it at 290 K; the load's two
    resistors add a tenth of it between them."""
    reference = 1e-16 * 290 / temp_k
    return [{SOURCE: 1e-16, MOS: reference * (factors.get(k, 2.0) - 1) - 0.1 * reference,
             BODY: 0.06 * reference, HEAD: 0.04 * reference} for k in range(count)]


def test_reads_a_noise_table_as_wrdata_writes_it(tmp_path):
    columns = _columns(BAND, _powers({}, 300.15), 300.15)
    frequencies, read = noise.read_table(_table(tmp_path / "noise.dat", BAND, columns))
    assert frequencies == BAND
    assert sorted(read) == sorted(columns)
    for name in columns:
        assert read[name] == pytest.approx(columns[name], rel=1e-8)


@pytest.mark.parametrize("path, words", [
    (CASES / "absent.dat",              "ngspice wrote no absent.dat"),
    (CASES / "lna_noise_empty.dat",     "lna_noise_empty.dat is empty"),
    (CASES / "lna_noise_no_header.dat", "lna_noise_no_header.dat has no header line of vector"),
    (CASES / "lna_noise_garbled.dat",   "lna_noise_garbled.dat: garbled row '3.20000000e+09"),
    (CASES / "lna_noise_short_row.dat", "lna_noise_short_row.dat: a row of 6 columns under 7"),
    (CASES / "lna_noise_nan.dat",       "lna_noise_nan.dat: onoise_spectrum is nan at 3.2 GHz"),
])
def test_refuses_a_missing_empty_or_garbled_noise_table(path, words):
    with pytest.raises(BenchError, match=re.escape(words)):
        noise.read_table(path)


@pytest.mark.parametrize("change, words", [
    ("drop inoise",   "noise.dat holds no inoise_spectrum"),
    ("drop onoise",   "noise.dat holds no onoise_spectrum"),
    ("twice",         "noise.dat: vector onoise_rsrc comes twice"),
    ("frequency",     "noise.dat: two frequency columns differ"),
    ("header only",   "noise.dat holds no frequency point"),
])
def test_refuses_a_noise_table_short_of_vectors_or_points(tmp_path, change, words):
    path = _table(tmp_path / "noise.dat", BAND, _columns(BAND, _powers({}, 300.15), 300.15))
    lines = path.read_text().splitlines()
    if change == "drop inoise":
        lines[0] = lines[0].replace("inoise_spectrum", "inoise_spectra ")
    elif change == "drop onoise":
        lines[0] = lines[0].replace("onoise_spectrum", "onoise_spectra ")
    elif change == "twice":
        lines[0] = lines[0].replace("onoise_rsrc_1overf", "onoise_rsrc       ")
    elif change == "frequency":
        fields = lines[3].split()
        lines[3] = " ".join([fields[0], "3.30000100e+09"] + fields[2:])
    else:
        lines = lines[:1]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError, match=re.escape(words)):
        noise.read_table(path)


# ------------------------------------------------------------------------------
# Noise factor
# ------------------------------------------------------------------------------

def test_noise_factor_refers_a_398_k_source_to_290_k():
    """S_in = 4k(398.15)Rs + 4k(290)Rs: less 4kT Rs, plus 4kT0 Rs, over 4kT0 Rs, F = 2 (the
    unreferred S_in / 4kT Rs would be 1 + 290/398.15 = 1.728)."""
    s_in = 4 * BOLTZMANN * 398.15 * 50 + 4 * BOLTZMANN * 290 * 50
    assert noise.noise_factor(s_in, 398.15) == pytest.approx(2, rel=1e-12)


def test_noise_factor_at_the_output_refers_a_398_k_source_to_290_k():
    """Source 1e-16 at 398.15 K is 1e-16 x 290/398.15 at 290 K; the amplifier adds as much:
    F = 2."""
    added = 1e-16 * 290 / 398.15
    assert noise.noise_factor_at_output(1e-16 + added, 1e-16, 398.15) == pytest.approx(2)


def test_noise_figure_of_a_398_k_corner_is_3_db(tmp_path):
    columns = _columns(BAND, _powers({}, 398.15), 398.15)
    frequencies, read = noise.read_table(_table(tmp_path / "noise.dat", BAND, columns))
    figures, _ = noise.figures(frequencies, read, 398.15)
    assert figures == pytest.approx({"nf_max_db": 10 * math.log10(2),
                                     "nf_4g_db":  10 * math.log10(2)}, abs=1e-6)


@pytest.mark.parametrize("first, second", [(3, 14), (14, 3)])
def test_noise_figure_is_the_worst_point_in_band(tmp_path, first, second):
    factors = {first: 10 ** 0.651, second: 10 ** 0.649, 9: 10 ** 0.4}
    columns = _columns(BAND, _powers(factors, 398.15), 398.15)
    figures, worst = noise.figures(BAND, columns, 398.15)
    assert figures == pytest.approx({"nf_max_db": 6.51, "nf_4g_db": 4.0}, abs=1e-6)
    assert worst == first


def test_noise_figure_leaves_out_points_beyond_the_band(tmp_path):
    frequencies = [3.0e9] + BAND + [4.9e9]
    columns = _columns(frequencies, _powers({0: 100.0, 19: 100.0}, 300.15, 20), 300.15)
    figures, worst = noise.figures(frequencies, columns, 300.15)
    assert figures["nf_max_db"] == pytest.approx(10 * math.log10(2), abs=1e-6)
    assert 1 <= worst <= 18


@pytest.mark.parametrize("frequencies, words", [
    (BAND[:9] + [4e9 + 1500] + BAND[10:], "noise.dat has no point within 1 kHz of 4 GHz"),
    (BAND[:5] + BAND[6:],                 "noise.dat holds 17 points from 3.1 GHz to 4.8 GHz"),
    ([3.1e9 + 1500] + BAND[1:],           "noise.dat spans 3.1000015 GHz to 4.8 GHz, not"),
])
def test_noise_figure_refuses_a_missing_frequency_point(frequencies, words):
    columns = _columns(frequencies, _powers({}, 300.15, len(frequencies)), 300.15)
    with pytest.raises(BenchError, match=re.escape(words)):
        noise.figures(frequencies, columns, 300.15)


def test_noise_figure_refuses_a_temperature_the_table_was_not_run_at():
    """A table of F = 2 at 290 K run at 300.15 K holds S_in = 4k(300.15 + 290)Rs: read at
    398.15 K, (590.15 - 398.15 + 290) / 290 = 1.66207 against 1 + (290/300.15) / (290/398.15)
    = 2.3265 at the output."""
    columns = _columns(BAND, _powers({}, 300.15), 300.15)
    with pytest.raises(BenchError, match=re.escape("at 3.1 GHz the noise factor is 1.66207 "
                                                   "from the input noise and 2.3265 from the "
                                                   "output noise: the source's noise is not 4kT "
                                                   "Rs at 398.15 K")):
        noise.figures(BAND, columns, 398.15)


@pytest.mark.parametrize("temp_k, temp_c", [(300.15, 27.0), (300.1505, 27.0), (398.15, 125.0),
                                            (233.15, -40.0)])
def test_takes_ngspices_temper_at_the_corners_temperature(temp_k, temp_c):
    noise.check_temperature_k(temp_k, temp_c)


@pytest.mark.parametrize("temp_k, temp_c, words", [
    (300.152, 27.0,  "ngspice's temper gives 300.152 K, the corner is at 300.15 K"),
    (27.0,    27.0,  "ngspice's temper gives 27 K, the corner is at 300.15 K"),
    (300.15,  125.0, "ngspice's temper gives 300.15 K, the corner is at 398.15 K"),
])
def test_refuses_ngspices_temper_off_the_corners_temperature(temp_k, temp_c, words):
    with pytest.raises(BenchError, match=re.escape(words)):
        noise.check_temperature_k(temp_k, temp_c)


# ------------------------------------------------------------------------------
# Noise shares
# ------------------------------------------------------------------------------

def test_groups_each_devices_generators_under_it():
    columns = _columns(BAND, _powers({}, 300.15), 300.15)
    assert noise.devices(columns) == {
        MOS:    [f"onoise.{MOS}", f"onoise.{MOS}.1overf", f"onoise.{MOS}.id",
                 f"onoise.{MOS}.rg"],
        BODY:   [f"onoise_{BODY}", f"onoise_{BODY}_1overf", f"onoise_{BODY}_thermal"],
        HEAD:   [f"onoise_{HEAD}", f"onoise_{HEAD}_1overf", f"onoise_{HEAD}_thermal"],
        SOURCE: [f"onoise_{SOURCE}", f"onoise_{SOURCE}_1overf", f"onoise_{SOURCE}_thermal"]}


@pytest.mark.parametrize("device, name", [
    ("m.x1.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt",                 "xm1"),
    ("r.x1.xcore.xrl1.rhead",                                       "xrl1"),
    ("m.x1.xbias.xmibias_booster_ptat.msky130_fd_pr__pfet_01v8_lvt", "xbias.xmibias_booster_ptat"),
    ("m.x1.xbias.xreference.xmptat_a.msky130_fd_pr__pfet_01v8_lvt", "xbias.xreference.xmptat_a"),
    (MOS,                 "xm1"),
    (BODY,                "xrl"),
    ("r.x1.rdirect",      "rdirect"),
    ("m.x1.m1",           "m1"),
    (SOURCE,              "rsrc"),
])
def test_names_each_device_by_its_instance_in_the_core(device, name):
    assert noise.instance(device) == name


def test_refuses_a_device_outside_the_bench_and_its_core():
    with pytest.raises(BenchError, match="noise of m.x2.m1 belongs to neither the bench nor its"):
        noise.instance("m.x2.m1")


def test_share_rows_put_the_source_first_then_the_largest():
    """At 300.15 K: the source, 1e-16 at the output, is 9.6618e-17 at 290 K; xm1 adds 0.9 of
    that, the load's body and head 0.06 and 0.04, one row of 0.1."""
    rows = noise.share_rows(_columns(BAND, _powers({}, 300.15), 300.15), 9, 300.15)
    reference = 1e-16 * 290 / 300.15
    assert [row[0] for row in rows] == ["rsrc at 290 K", "xm1", "xrl"]
    assert [row[1] for row in rows] == pytest.approx([reference, 0.9 * reference,
                                                      0.1 * reference], rel=1e-7)
    assert [row[2] for row in rows] == pytest.approx([1.0, 0.9, 0.1], rel=1e-7)


def test_share_rows_sort_the_other_way_round():
    powers = _powers({}, 300.15)
    for point in powers:
        point[MOS], point[BODY] = point[BODY], point[MOS] + 0.04e-16
    rows = noise.share_rows(_columns(BAND, powers, 300.15), 9, 300.15)
    assert [row[0] for row in rows] == ["rsrc at 290 K", "xrl", "xm1"]


def test_writes_the_shares_with_a_generated_file_line(tmp_path):
    rows = [("rsrc at 290 K", 9.66e-17, 1.0), ("xm1", 8.7e-17, 0.9), ("xrl", 9.66e-18, 0.1)]
    noise.write_shares(tmp_path / "noise_shares.csv", rows, "ss_hot", 4.8e9, 3.0103)
    assert (tmp_path / "noise_shares.csv").read_text().splitlines() == [
        "# generated by python3 -m aubra.bench noise under signoff, corner ss_hot, at 4.8 GHz, "
        "the band's worst noise figure, 3.01 dB; do not edit",
        "instance,output_noise_v2_hz,noise_factor",
        "rsrc at 290 K,9.66e-17,1", "xm1,8.7e-17,0.9", "xrl,9.66e-18,0.1"]
    assert _names(tmp_path) == ["noise_shares.csv"]


def _tamper(columns, name, scale):
    columns = dict(columns)
    columns[name] = [value * scale for value in columns[name]]
    return columns


@pytest.mark.parametrize("change, words", [
    ("no source",    "the noise table holds no noise of the source resistor rsrc"),
    ("generator",    f"noise of {MOS}: its generators sum to"),
    ("output",       "the devices' noise sums to"),
    ("stray",        "noise vector onoisex is not named onoise.DEVICE or onoise_DEVICE"),
    ("nested",       f"noise vector onoise_{BODY}_thermal_x reads as a generator of "
                     f"onoise_{BODY}_thermal, itself a generator"),
])
def test_shares_refuse_noise_that_does_not_add_up(change, words):
    columns = _columns(BAND, _powers({}, 300.15), 300.15)
    if change == "no source":
        columns = {name: values for name, values in columns.items() if "rsrc" not in name}
    elif change == "generator":
        columns = _tamper(columns, f"onoise.{MOS}.id", 1.001)
    elif change == "output":
        columns = _tamper(columns, "onoise_spectrum", 1.001)
    elif change == "stray":
        columns["onoisex"] = columns["onoise_spectrum"]
    else:
        columns[f"onoise_{BODY}_thermal_x"] = [0.0] * 18
    with pytest.raises(BenchError, match=re.escape(words)):
        noise.shares(columns, 9)


# ------------------------------------------------------------------------------
# Runs on an ideal core
# ------------------------------------------------------------------------------

def _names(folder: Path) -> list[str]:
    return sorted(path.name for path in folder.iterdir())


@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    return ideal_core_env(tmp_path, monkeypatch, IDEAL_BACK)


def _ideal_s(frequencies, reverse_s: float) -> np.ndarray:
    """S of the ideal core with its pads: Y = [[1/50 + jwC, g_r], [40 mS, 1/50 + jwC]]."""
    omega = 2 * np.pi * np.asarray(frequencies)
    y = np.zeros((len(omega), 2, 2), dtype=complex)
    y[:, 0, 0] = y[:, 1, 1] = 1 / 50 + 1j * omega * 1e-13
    y[:, 0, 1], y[:, 1, 0] = reverse_s, 40e-3
    return skrf.network.y2s(y, z0=50)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
def test_sp_bench_gives_an_ideal_cores_s_parameters_and_current(signoff_env, capsys):
    assert main(["sp", "--cell", "lna_core"]) == 0
    printed = {name: float(value) for name, value in
               re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.MULTILINE)}
    band, wide = _ideal_s(BAND, 1e-4), _ideal_s(WIDE, 1e-4)
    db = sp.db
    assert list(printed) == sp.FIGURES
    assert printed == pytest.approx({
        "s21_min_db": db(band[:, 1, 0]).min(), "s11_max_db": db(band[:, 0, 0]).max(),
        "s12_max_db": db(band[:, 0, 1]).max(), "s21_4g_db":  db(band[9, 1, 0]),
        "mu_min":     sp.mu(wide).min(),
        "idd_ma":     sum(CURRENTS.values()) * 1e3}, rel=1e-4)
    assert _names(signoff_env) == ["sp.out", "sp.sp", "sp_band.s2p", "sp_wide.s2p"]


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
def test_sp_bench_refuses_a_one_way_core(signoff_env, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(IDEAL))
    assert main(["sp", "--cell", "lna_core"]) == 1
    assert capsys.readouterr().err == "aubra.bench sp: s12_max_db is -inf, not finite\n"


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
def test_noise_bench_gives_an_ideal_cores_noise_figure_and_shares(signoff_env, monkeypatch,
                                                                  capsys):
    """Rin, matched, adds Rs/Rin = 1; Rout adds Rs / (Rout gm^2 |Z|^2), Z = Rs || Rin || Cpad;
    both at 300.15 K against the source at 290 K."""
    monkeypatch.setenv("SIGNOFF_NETLIST", str(IDEAL))
    assert main(["noise", "--cell", "lna_core"]) == 0
    printed = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.MULTILINE))
    ratio = 300.15 / 290
    z = 1 / (1 / 50 + 1 / 50 + 1j * 2 * np.pi * np.array(BAND) * 1e-13)
    output = 50 / (50 * 40e-3 ** 2 * np.abs(z) ** 2)
    factor = 1 + (1 + output) * ratio
    assert list(printed) == noise.FIGURES
    assert float(printed["nf_max_db"]) == pytest.approx(10 * np.log10(factor.max()), abs=1e-4)
    assert float(printed["nf_4g_db"]) == pytest.approx(10 * np.log10(factor[9]), abs=1e-4)
    lines = (signoff_env / "noise_shares.csv").read_text().splitlines()
    assert lines[0].startswith("# generated by python3 -m aubra.bench noise under signoff, "
                               "corner tt, at 4.8 GHz")
    rows = {name: (float(power), float(share)) for name, power, share in
            (line.split(",") for line in lines[2:])}
    assert lines[2].startswith("rsrc at 290 K,") and rows["rsrc at 290 K"][1] == 1
    assert [line.split(",")[0] for line in lines[3:5]] == ["rout", "rin"]
    assert rows["rin"][1] == pytest.approx(ratio, rel=1e-5)
    assert rows["rout"][1] == pytest.approx(output[-1] * ratio, rel=1e-5)
    assert sorted(lines[5:]) == [f"{name},0,0" for name in
                                 ("rbooster", "rcascode", "rinput", "routput", "rsource",
                                  "rstage2")]
    assert _names(signoff_env) == ["noise.dat", "noise.out", "noise.sp", "noise_shares.csv"]


# ------------------------------------------------------------------------------
# Refusals through the command
# ------------------------------------------------------------------------------

def _fake_ngspice(files: dict[str, Path | None], text: str = "idd_ma = 1.5\n"):
    """A stand-in for run_ngspice that leaves the given files in the run folder."""
    def run(deck, run_dir, stem, temp_c):
        (Path(run_dir) / f"{stem}.sp").write_text(deck)
        for name, source in files.items():
            if source is not None:
                shutil.copy(source, Path(run_dir) / name)
        return text
    return run


@pytest.mark.parametrize("band, wide, message", [
    (None,                   WIDE,      "ngspice wrote no sp_band.s2p"),
    ("lna_sp_empty.s2p",     WIDE,      "sp_band.s2p is empty"),
    ("lna_sp_garbled.s2p",   WIDE,      "sp_band.s2p is garbled: could not convert string to "
                                        "float: '4.0O0000e+09'"),
    ("lna_sp_short_row.s2p", WIDE,      "sp_band.s2p is garbled: "),
    ("lna_sp_one_port.s1p",  WIDE,      "sp_band.s2p: a row of 3 numbers, not 9"),
    ("lna_sp_nan.s2p",       WIDE,      "sp_band.s2p holds a value that is not finite"),
    ("lna_sp_band.s2p",      None,      "ngspice wrote no sp_wide.s2p"),
    ("lna_sp_band.s2p",      WIDE[:-1], "sp_wide.s2p spans 0.1 GHz to 19.9 GHz, not 0.1 GHz "
                                        "to 20 GHz"),
])
def test_sp_command_refuses_a_bad_touchstone_file(signoff_env, monkeypatch, capsys, tmp_path,
                                                  band, wide, message):
    files = {"sp_band.s2p": None if band is None else CASES / band,
             "sp_wide.s2p": None if wide is None else _wide_file(tmp_path / "wide.s2p", {},
                                                                 wide)}
    monkeypatch.setattr(sp, "run_ngspice", _fake_ngspice(files))
    assert main(["sp", "--cell", "lna_core"]) == 1
    err = capsys.readouterr().err
    assert err.startswith(f"aubra.bench sp: {message}") and err.count("\n") == 1, err


def test_sp_command_refuses_a_stale_touchstone_file(signoff_env, monkeypatch, capsys):
    for name in ("sp_band.s2p", "sp_wide.s2p"):
        shutil.copy(CASES / "lna_sp_band.s2p", signoff_env / name)
    monkeypatch.setattr(sp, "run_ngspice", _fake_ngspice({}))
    assert main(["sp", "--cell", "lna_core"]) == 1
    assert capsys.readouterr().err == "aubra.bench sp: ngspice wrote no sp_band.s2p\n"


@pytest.mark.parametrize("table, text, message", [
    (None,                      "temp_k = 300.15\n", "ngspice wrote no noise.dat"),
    ("lna_noise_empty.dat",     "temp_k = 300.15\n", "noise.dat is empty"),
    ("lna_noise_garbled.dat",   "temp_k = 300.15\n", "noise.dat: garbled row '3.20000000e+09 "
                                                     "3.20000000e+09 1.30000000e-09 "
                                                     "6.4O000000e-10 4.50000000e-10 "
                                                     "0.000'"),
    ("lna_noise_nan.dat",       "temp_k = 300.15\n", "noise.dat: onoise_spectrum is nan at "
                                                     "3.2 GHz, not finite"),
    ("lna_noise_no_header.dat", "temp_k = 300.15\n", "noise.dat has no header line of vector "
                                                     "names"),
    ("lna_noise_empty.dat",     "temp_k = 398.15\n", "ngspice's temper gives 398.15 K, the "
                                                     "corner is at 300.15 K"),
    ("lna_noise_empty.dat",     "",                  "the simulation printed nothing"),
])
def test_noise_command_refuses_a_bad_noise_table(signoff_env, monkeypatch, capsys, table, text,
                                                 message):
    files = {"noise.dat": None if table is None else CASES / table}
    monkeypatch.setattr(noise, "run_ngspice", _fake_ngspice(files, text))
    assert main(["noise", "--cell", "lna_core"]) == 1
    assert capsys.readouterr().err == f"aubra.bench noise: {message}\n"
    assert not (signoff_env / "noise_shares.csv").exists()


def test_noise_command_refuses_a_stale_noise_table(signoff_env, monkeypatch, capsys):
    shutil.copy(CASES / "lna_noise_garbled.dat", signoff_env / "noise.dat")
    monkeypatch.setattr(noise, "run_ngspice", _fake_ngspice({}, "temp_k = 300.15\n"))
    assert main(["noise", "--cell", "lna_core"]) == 1
    assert capsys.readouterr().err == "aubra.bench noise: ngspice wrote no noise.dat\n"


@pytest.mark.parametrize("bench", ["sp", "noise"])
def test_command_without_a_pad_capacitance_exits_non_zero(signoff_env, tmp_path, bench):
    env = {name: value for name, value in os.environ.items()
           if name != "SIGNOFF_CPAD"}
    proc = subprocess.run([sys.executable, "-m", "aubra.bench", bench, "--cell", "lna_core"],
                          cwd=ROOT, env=env,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert (proc.returncode, proc.stdout) == (1, "")
    assert proc.stderr == (f"aubra.bench {bench}: SIGNOFF_CPAD is not set (the corner's params "
                           f"need cpad, the pad capacitance in F)\n")
    assert _names(signoff_env) == []


# ------------------------------------------------------------------------------
# Mismatch samples on the schematic
# ------------------------------------------------------------------------------

@pytest.mark.skipif(shutil.which("signoff") is None, reason="signoff is not on PATH")
def test_mismatch_sample_25_runs_to_the_end_without_gmin_stepping(tmp_path):
    """Sample 25 at tt once stopped in a dynamic gmin step ('2.81041e+167, 2 out of range
    for ^' in x1.xrb2's body); from the hand model's start no sample needs that step."""
    subprocess.run([sys.executable, "-m", "aubra.build", "lna_core"], cwd=ROOT, check=True,
                   capture_output=True)
    proc = subprocess.run(["signoff", "sim", "signoff/lna.toml", "sp", "--corner", "tt",
                           "-D", "cell=lna_core", "--schematic", "--samples", "25", "-j", "2",
                           "--out",
                           str(tmp_path)], cwd=ROOT, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert "runs failed" not in proc.stdout and "gave no value" not in proc.stdout
    runs = tmp_path / "spec" / "sp"
    log = (runs / "tt_sample_25" / "command.log").read_text()
    assert re.search(r"^s21_4g_db = \S+$", log, re.MULTILINE), log
    outputs = sorted(runs.glob("tt*/sp.out"))
    assert len(outputs) == 26
    assert [path.parent.name for path in outputs if "gmin" in path.read_text()] == []
