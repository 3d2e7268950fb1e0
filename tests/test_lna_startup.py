# ==============================================================================
# tests/test_lna_startup.py
# Start-up bench of the front end
# ==============================================================================
from __future__ import annotations

import argparse
import math
import re

import pytest

from aubra.bench import BenchError, lna_startup, parse_figures
from aubra.bench.lna import BiasInputs
from aubra.sizing.runs import signoff_sim

FINAL    = 12.5e-3
STEP_S   = 0.05e-6
TIMES    = [k * STEP_S for k in range(63)]
START_S  = 0.1e-6
VDD_V    = 1.62
ENV      = {"SIGNOFF_HEADER": "/runs/tt/header.spice", "SIGNOFF_NETLIST": "/runs/tt/cells.spice",
            "SIGNOFF_VDD": VDD_V}
CURRENTS = {"ibias_input":   50e-6, "ibias_source":  184e-6, "ibias_booster": 84e-6,
            "ibias_cascode": 50e-6, "ibias_stage2":  265e-6, "ibias_output":  194e-6}
START    = {"ibias_input":   1.36, "ibias_source":  1.07, "ibias_booster": 0.74,
            "ibias_cascode": 1.37, "ibias_stage2":  0.99, "ibias_output":  0.94}
BIAS     = BiasInputs(tuple(CURRENTS), CURRENTS, START, {"s1": 0.55})


def _table(path, times, current):
    """A table as ngspice's wrdata writes it with wr_vecnames and wr_singlescale."""
    rows = [f" {t:.10e} {i: .10e}" for t, i in zip(times, current)]
    path.write_text("\n".join([" time idd_a"] + rows) + "\n")
    return path


def _settle(tmp_path, current, final=FINAL):
    return lna_startup.settle(_table(tmp_path / "startup_edge.dat", TIMES, current), final,
                              START_S, "startup_edge")


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ratio, words", [
    (1.021, "the run ends +2.1 % from its operating point (12.76 against 12.5 mA)"),
    (0.979, "the run ends -2.1 % from its operating point (12.24 against 12.5 mA)"),
])
def test_settling_refuses_a_run_that_ends_just_off_its_operating_point(tmp_path, ratio, words):
    with pytest.raises(BenchError, match=re.escape(words)):
        _settle(tmp_path, [FINAL] * 62 + [FINAL * ratio])


@pytest.mark.parametrize("ratio", [1.019, 0.981])
def test_settling_takes_a_run_that_ends_just_inside_the_band(tmp_path, ratio):
    assert _settle(tmp_path, [FINAL] * 62 + [FINAL * ratio]) == 0.0


@pytest.mark.parametrize("ratio", [1.021, 0.979])
def test_settling_runs_to_the_last_point_just_off_the_band(tmp_path, ratio):
    current = [FINAL * (ratio if k <= 14 else 1.0) for k in range(len(TIMES))]
    assert _settle(tmp_path, current) == pytest.approx(0.6e-6)


def test_settling_refuses_a_front_end_that_stays_in_the_zero_state(tmp_path):
    with pytest.raises(BenchError, match=re.escape("the run ends -100.0 % from its operating "
                                                   "point (0 against 12.5 mA)")):
        _settle(tmp_path, [0.0] * len(TIMES))


def test_settling_refuses_a_zero_state_against_an_operating_point_that_is_off(tmp_path):
    with pytest.raises(BenchError, match=re.escape("startup_edge: the operating point carries "
                                                   "4e-05 mA, no working supply current")):
        _settle(tmp_path, [4e-8] * len(TIMES), final=4e-8)


def test_settling_refuses_a_run_that_settles_off_its_operating_point(tmp_path):
    current = [0.0] * 3 + [12.83e-3] * 60
    with pytest.raises(BenchError, match=re.escape("the run ends +2.1 % from its operating "
                                                   "point (12.83 against 12.56 mA)")):
        _settle(tmp_path, current, final=12.56e-3)


def test_settling_refuses_a_current_that_is_not_finite(tmp_path):
    with pytest.raises(BenchError, match="the transient's supply current is not finite"):
        _settle(tmp_path, [FINAL] * 62 + [math.nan])


# ------------------------------------------------------------------------------
# Working floor
# ------------------------------------------------------------------------------

def test_an_operating_point_just_under_the_working_floor_is_refused(tmp_path):
    floor = lna_startup.WORKING_A
    with pytest.raises(BenchError, match="no working supply current"):
        _settle(tmp_path, [floor * 0.999] * len(TIMES), final=floor * 0.999)


def test_an_operating_point_just_over_the_working_floor_is_taken(tmp_path):
    floor = lna_startup.WORKING_A
    assert _settle(tmp_path, [floor * 1.001] * len(TIMES), final=floor * 1.001) == 0.0


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def test_reads_a_table_as_wrdata_writes_it(tmp_path):
    path = _table(tmp_path / "startup_edge.dat", TIMES[:2], [4e-8, 1.25e-2])
    assert lna_startup.read_supply(path) == ([0.0, STEP_S], [4e-8, 1.25e-2])


@pytest.mark.parametrize("text, words", [
    ("",                                     "startup_edge.dat is empty"),
    (" time iref_a\n 0 1\n 1e-9 1\n",        "startup_edge.dat has header time iref_a, not "
                                             "time idd_a"),
    (" time idd_a v_a\n 0 1 2\n",            "has header time idd_a v_a, not time idd_a"),
    (" time idd_a\n 0 1\n 1e-9\n",           "startup_edge.dat: a row of 1 columns under 2 "
                                             "names"),
    (" time idd_a\n 0 1\n 1e-9 1.2.3e-3\n",  "startup_edge.dat: garbled row '1e-9 1.2.3e-3'"),
])
def test_refuses_an_empty_or_garbled_table(tmp_path, text, words):
    path = tmp_path / "startup_edge.dat"
    path.write_text(text)
    with pytest.raises(BenchError, match=re.escape(words)):
        lna_startup.settle(path, FINAL, START_S, "startup_edge")


def test_refuses_a_missing_table(tmp_path):
    with pytest.raises(BenchError, match="ngspice wrote no startup_ramp_slow.dat"):
        lna_startup.settle(tmp_path / "startup_ramp_slow.dat", FINAL, 1e-3, "startup_ramp_slow")


def test_refuses_a_table_of_one_point(tmp_path):
    with pytest.raises(BenchError, match="the transient holds 1 points"):
        lna_startup.settle(_table(tmp_path / "a.dat", TIMES[:1], [FINAL]), FINAL, 0.0, "a")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

EDGE = {"idd_off_a": 4.06e-8, "idd_op_a": 12.59e-3}


@pytest.mark.parametrize("fast, slow", [(0.7e-6, 0.2e-6), (0.2e-6, 0.7e-6)])
def test_the_later_ramp_is_the_ramps_figure_in_either_order(fast, slow):
    found = lna_startup.figures(EDGE, 0.48e-6, {"fast": fast, "slow": slow})
    assert list(found) == lna_startup.FIGURES
    assert found == pytest.approx({"idd_off_ua": 0.0406, "settle_us": 0.48,
                                   "ramp_fast_settle_us": fast * 1e6,
                                   "ramp_slow_settle_us": slow * 1e6, "ramp_settle_us": 0.7,
                                   "idd_op_ma": 12.59})


def test_the_figures_refuse_a_missing_ramp():
    with pytest.raises(BenchError, match="settling given for ramps fast, not fast, slow"):
        lna_startup.figures(EDGE, 0.48e-6, {"fast": 0.2e-6})


# ------------------------------------------------------------------------------
# Cell and deck
# ------------------------------------------------------------------------------

def test_refuses_the_core_alone():
    args = argparse.Namespace(cell="lna_core", bias="build/netlist/lna_core.bias.toml")
    with pytest.raises(BenchError, match=re.escape("the start-up bench runs on lna only: "
                                                   "lna_core alone has ideal bias sources and "
                                                   "no start-up of its own")):
        lna_startup.run({}, args)


def _deck(case: str, stem: str, stop_s: float, step_s: float, **timing) -> str:
    return lna_startup.deck(lna_startup.common(ENV, BIAS, 1e-13), case, stem, stop_s, step_s,
                            **timing)


def _edge() -> str:
    end = lna_startup.EDGE_S + lna_startup.FALL_S
    return _deck("edge", "startup_edge", end + lna_startup.AFTER_S, lna_startup.STEP_S,
                 edge_s=lna_startup.EDGE_S, edge_end_s=end)


def _ramp(name: str, ramp_s: float, step_s: float) -> str:
    return _deck("ramp", f"startup_ramp_{name}", ramp_s + lna_startup.AFTER_S, step_s,
                 ramp_s=ramp_s)


def test_every_deck_holds_lna_at_word_7_its_ports_and_the_references_solve():
    for text in (_edge(), _ramp("fast", 1e-6, 2e-9)):
        lines = text.splitlines()
        assert lines[0] == "* Generated by aubra.bench from bench_lna_startup.sp.j2; do not edit"
        assert [line for line in lines if line.startswith("X")] == [
            "X1 rfin rfout vdd 0 pd vdd vdd vdd lna"]
        assert re.findall(r"^[RC]\w+\s+(\w+)\s+0\s+(\S+)$", text, re.MULTILINE) == [
            ("rfin", "50"), ("rfout", "50"), ("rfin", "1e-13"), ("rfout", "1e-13")]
        nodesets = re.findall(r"^\.nodeset v\((\S+)\)=", text, re.MULTILINE)
        assert nodesets[:7] == ["x1." + port for port in CURRENTS] + ["x1.xcore.s1"]
        assert "x1.xbias.xreference.ptat_en" in nodesets
        assert "\n.option reltol=1e-4\n" in text
        assert "let far_v = v(x1.xbias.xreference.ptat_en)" in text
        assert '\necho "far_v = $&far_v"\necho "resistor_v = $&resistor_v"\n' in text
        assert '\nlet idd_op_a = -i(vdd)\necho "idd_op_a = $&idd_op_a"\n' in text
        assert not [line for line in lines if "uic" in line and not line.startswith("*")]
        assert text.rstrip().endswith('echo "tran_done = 1"\nquit\n.endc\n.end')


def test_edge_deck_holds_pd_high_then_falling_from_its_power_down_point():
    text = _edge()
    assert "\nVdd vdd 0 dc 1.62\n" in text
    assert "\nVpd pd 0 dc 0 pwl(0 1.62 1e-07 1.62 1.01e-07 0)\n" in text
    assert ("\nalter vpd dc = 1.62\nop\nlet idd_off_a = -i(vdd)\n"
            'echo "idd_off_a = $&idd_off_a"\n') in text
    assert text.index("echo \"idd_op_a") < text.index("alter vpd") < text.index("\ntran ")
    assert "\ntran 2e-09 3.101e-06 0 2e-09\nlet idd_a = -i(vdd)\n" in text
    assert "\nwrdata startup_edge.dat idd_a\n" in text


@pytest.mark.parametrize("name, ramp_s, step_s, ramp, tran", [
    ("fast", 1e-6, 2e-9,   "pwl(0 0 1e-06 1.62)", "tran 2e-09 4e-06 0 2e-09"),
    ("slow", 1e-3, 100e-9, "pwl(0 0 0.001 1.62)", "tran 1e-07 0.001003 0 1e-07"),
])
def test_ramp_decks_raise_vdd_from_0_v_with_pd_tied_low(name, ramp_s, step_s, ramp, tran):
    text = _ramp(name, ramp_s, step_s)
    assert f"\nVdd vdd 0 dc 1.62 {ramp}\n" in text
    assert "\nVpd pd 0 dc 0\n" in text
    assert "alter" not in text and "idd_off" not in text
    assert f"\n{tran}\n" in text
    assert f"\nwrdata startup_ramp_{name}.dat idd_a\n" in text


def test_deck_refuses_an_unknown_case():
    with pytest.raises(BenchError, match="no start-up case 'step' \\(edge, ramp\\)"):
        _deck("step", "startup_step", 1e-6, 2e-9)


# ------------------------------------------------------------------------------
# The front end on its schematic
# ------------------------------------------------------------------------------

# About 11 s on one core at tt, 6 s of it the 1 ms ramp
@pytest.mark.signoff
def test_startup_at_tt_settles_from_the_edge_and_both_ramps(built, tmp_path):
    result = signoff_sim("signoff/lna.toml", "startup", "tt", samples=0, misses=True,
                         out=tmp_path)
    f = parse_figures(result.fresh("command.log").read_text(), lna_startup.FIGURES)
    assert f["idd_off_ua"] < 10
    assert f["settle_us"] <= 2
    assert f["ramp_settle_us"] <= 2
    assert 12 <= f["idd_op_ma"] <= 14.5
    for stem in lna_startup.TABLES:
        times, current = lna_startup.read_supply(result.fresh(f"{stem}.dat"))
        assert times[0] == 0 and abs(current[-1] / (f["idd_op_ma"] * 1e-3) - 1) <= 0.02
