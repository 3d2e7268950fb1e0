# ==============================================================================
# tests/test_sensitivity.py
# Layout sensitivity study of the LNA core
# ==============================================================================
from __future__ import annotations

import re
import threading
import time
import tomllib

import pytest

from aubra.blocks import lna
from aubra.blocks import sensitivity as study_mod
from aubra.blocks.schematic import SchematicError, limits
from aubra.blocks.sensitivity import (CASES, LADDER_F, STATED_F, Crossing, Result, Study,
                                      StudyError, budget, built_netlist, check_table,
                                      find_crossing, hand_s21_change, least, most_sensitive, page,
                                      row_words, study, study_copy, subcircuit_nets, table,
                                      unloaded_past)
from aubra.sizing.runs import Run

FEMTO      = 1e-15
NETLIST    = """* Generated for the test
.subckt other a b
R1 a b 1k
.ends other
.subckt lna_core rfin rfout vss
Xm1 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=4
Xrl1 vdd d1 vss sky130_fd_pr__res_high_po w=1 l=2 m=1
Xcin_0 s1 rfin sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xcout_0 d1
+ rfout sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends lna_core
"""
BOUNDS     = {"sp.s21_min_db": (12, None), "sp.s11_max_db": (None, -8),
              "noise.nf_max_db": (None, 6.5)}
TEST_CASES = (("d1", "d1", "vss"), ("s1", "s1", "vss"), ("d1_s1", "d1", "s1"))
SLOPES     = {"d1": 0.4, "s1": 0.05, "d1_s1": 0.1}      # dB per 10 fF
SP_LOG     = ("s21_min_db = 16.1\ns11_max_db = -8.84\ns12_max_db = -45.2\ns21_4g_db = 17.08\n"
              "mu_min = 3.2\nidd_ma = 13.2\n")


# ------------------------------------------------------------------------------
# Study copy
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [("d1", "vss"), ("d1", "s1"), ("rfout", "vss")])
def test_the_capacitor_lies_inside_the_subcircuit_and_nothing_else_changes(first, second):
    lines = study_copy(NETLIST, first, second, STATED_F).splitlines()
    added = [k for k, line in enumerate(lines) if line.startswith("Cstudy")]
    assert len(added) == 1
    assert lines[added[0]].split() == ["Cstudy", first, second, "1.000000e-14"]
    assert lines.index(".subckt lna_core rfin rfout vss") < added[0] < lines.index(".ends lna_core")
    assert [line for k, line in enumerate(lines) if k not in (added[0], added[0] - 1)] \
        == NETLIST.splitlines()


def test_no_capacitor_leaves_the_netlist_as_it_is():
    assert study_copy(NETLIST, "d1", "vss", 0.0) == NETLIST


def test_each_case_is_between_nets_of_the_chosen_sizings_core():
    nets, _ = subcircuit_nets(lna.netlist(lna.core()))
    assert {node for _, first, second in CASES for node in (first, second)} <= nets


@pytest.mark.parametrize("first, second, farad, words", [
    ("d9",  "vss", STATED_F,     "'d9' is not a net of lna_core"),
    ("a",   "vss", STATED_F,     "'a' is not a net of lna_core"),
    ("d1",  "d9",  STATED_F,     "'d9' is not a net of lna_core"),
    ("d1",  "d1",  STATED_F,     "from d1 to itself"),
    ("d1",  "vss", -STATED_F,    "cannot be added"),
    ("d1",  "vss", float("nan"), "cannot be added"),
])
def test_a_capacitor_the_core_cannot_take_is_refused(first, second, farad, words):
    with pytest.raises(StudyError, match=re.escape(words)):
        study_copy(NETLIST, first, second, farad)


@pytest.mark.parametrize("text, words", [
    (NETLIST.replace(".ends lna_core\n", ""),            "no .ends closes .subckt lna_core"),
    (NETLIST.replace("lna_core", "lna_cores"),          "holds no .subckt lna_core"),
    ("",                                                 "holds no .subckt lna_core"),
    (NETLIST.replace("Xm1", "Q1"),                       "cannot read the nets of the line"),
    (NETLIST.replace("Xm1", "Cstudy s1 vss 1f\nXm1"),   "already holds a Cstudy"),
])
def test_a_netlist_without_the_subcircuit_is_refused(text, words):
    with pytest.raises(StudyError, match=re.escape(words)):
        study_copy(text, "d1", "vss", STATED_F)


def test_a_stale_build_is_refused(tmp_path):
    (tmp_path / "lna_core.spice").write_text(lna.netlist(lna.core()) + "* changed\n")
    (tmp_path / "lna_core.bias.toml").write_text(lna.bias_file(lna.core()))
    with pytest.raises(StudyError, match="is not the chosen sizing's"):
        built_netlist(tmp_path)
    (tmp_path / "lna_core.spice").unlink()
    with pytest.raises(StudyError, match="does not exist"):
        built_netlist(tmp_path)


# ------------------------------------------------------------------------------
# Crossing finder
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("bound, unloaded, slope", [
    ((None, -8), -10.0,  1.0),      # a max row, S11 rising 1 dB per 10 fF
    ((12, None),  14.0, -1.0),      # a min row, S21 falling
])
@pytest.mark.parametrize("crossing_ff", [20.0, 20.001, 3.7, 0.4, 999.0])
def test_the_crossing_is_found_within_5_percent_just_past_each_limit(bound, unloaded, slope,
                                                                     crossing_ff):
    limit = bound[0] if bound[0] is not None else bound[1]
    scale = (limit - unloaded) / crossing_ff

    def measure(farad):
        return unloaded + scale * farad / FEMTO

    found = find_crossing(measure, bound)
    assert found.state == "crossed"
    assert found.held <= crossing_ff * FEMTO < found.past
    assert found.past - found.held <= 0.05 * found.past
    # the figure at held holds, a hair past the limit misses
    assert measure(found.held) <= limit if bound[1] is not None else measure(found.held) >= limit


@pytest.mark.parametrize("bound, just_past", [((None, -8), -7.999), ((12, None), 11.999)])
def test_a_row_already_past_its_limit_unloaded_is_said_so(bound, just_past):
    found = find_crossing(lambda farad: just_past, bound)
    assert found == Crossing("unloaded", 0.0)
    assert found.words() == "past unloaded"


@pytest.mark.parametrize("bound, at_limit", [((None, -8), -8.0), ((12, None), 12.0)])
def test_a_ladder_that_never_crosses_is_over_its_top(bound, at_limit):
    ran = []
    found = find_crossing(lambda farad: ran.append(farad) or at_limit, bound)
    assert found == Crossing("over", LADDER_F[-1])
    assert found.words() == "over 1000 fF"
    assert ran == [0.0] + list(LADDER_F)


def test_a_bracket_that_does_not_settle_is_refused():
    with pytest.raises(StudyError, match="after 3 bisections"):
        find_crossing(lambda farad: -7.0 if farad >= 1e-30 else -9.0, (None, -8), steps=3)


# ------------------------------------------------------------------------------
# Least over corners and rows
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [("tt", "ss_hot", "ff_cold"), ("ff_cold", "ss_hot", "tt")])
def test_the_least_over_corners_is_picked_in_either_order(order):
    values = {"tt": Crossing("crossed", 30 * FEMTO, 31 * FEMTO),
              "ss_hot": Crossing("crossed", 20 * FEMTO, 21 * FEMTO),
              "ff_cold": Crossing("over", LADDER_F[-1])}
    assert least({c: values[c] for c in order}) == ("ss_hot", values["ss_hot"])


OVER     = Crossing("over", LADDER_F[-1])
OVER_ROW = {"tt": OVER, "ss_hot": OVER, "ff_cold": OVER}


def _result(crossings: dict) -> Result:
    return Result((("d1", "d1", "vss"),), {}, {}, crossings, 0, 0.0)


def _rows(s21: dict, s11: dict, nf: dict) -> dict:
    return {("d1", "s21"): s21, ("d1", "s11"): s11, ("d1", "nf"): nf}


@pytest.mark.parametrize("swap", [False, True])
def test_the_budget_is_the_least_over_rows_and_corners_in_either_order(swap):
    small = {"tt": OVER, "ss_hot": Crossing("crossed", 36 * FEMTO, 37 * FEMTO), "ff_cold": OVER}
    large = {"tt": Crossing("crossed", 70 * FEMTO, 72 * FEMTO), "ss_hot": OVER, "ff_cold": OVER}
    result = _result(_rows(large, OVER_ROW, small) if not swap else _rows(small, OVER_ROW, large))
    crossing, row, corner = budget(result, "d1")
    assert (crossing.held, row, corner) == (36 * FEMTO, "s21" if swap else "nf", "ss_hot")


def test_a_row_past_unloaded_takes_no_part_in_the_budget_and_is_named():
    past = {"tt": OVER, "ss_hot": Crossing("unloaded", 0.0), "ff_cold": OVER}
    result = _result(_rows(OVER_ROW, OVER_ROW, past))
    assert budget(result, "d1") == (OVER, None, None)
    assert unloaded_past(result) == [("nf", "ss_hot")]
    assert row_words(result, "d1", "nf") == "over 1000 fF, past unloaded at ss_hot"
    assert "0 fF" not in row_words(result, "d1", "nf").replace("1000 fF", "")


@pytest.mark.parametrize("order", [(40, 30, 20, 50, 60, 30), (30, 60, 50, 20, 30, 40)])
def test_the_most_sensitive_are_named_from_the_least_up_with_their_ties(order):
    names = ("s1", "g1", "d1", "gb", "db", "g2")
    cases = tuple((name, name, "vss") for name in names)
    crossings = {}
    for name, femto in zip(names, order):
        at = {"tt": OVER, "ss_hot": Crossing("crossed", femto * FEMTO, femto * 1.04 * FEMTO),
              "ff_cold": OVER}
        crossings.update({(name, "s21"): at, (name, "s11"): OVER_ROW, (name, "nf"): OVER_ROW})
    result = Result(cases, {}, {}, crossings, 0, 0.0)
    # equal budgets keep the table's order
    words = [f"{name} to vss" for _, _, name in sorted(zip(order, range(len(names)), names))]
    assert most_sensitive(result, count=4) == (
        f"The four most sensitive, those of least budget from the least up, are {words[0]}, "
        f"{words[1]}, {words[2]} and {words[3]}.")
    assert most_sensitive(result, count=2).endswith(f"{words[2]} has the same budget as "
                                                    f"{words[1]}.")


def test_no_crossing_names_no_node():
    result = _result(_rows(OVER_ROW, OVER_ROW, OVER_ROW))
    assert most_sensitive(result) == "No row crosses its limit below 1000 fF in any case."


# ------------------------------------------------------------------------------
# Runs and their logs
# ------------------------------------------------------------------------------

def _faked_runs(monkeypatch, log: str | None) -> list:
    ran = []

    def fake(config, bench, corner, schematic=True, out=None, samples=None, variables=None,
             misses=False):
        ran.append((bench, corner, variables, misses))
        folder = out / "spec" / bench / corner
        folder.mkdir(parents=True, exist_ok=True)
        if log is not None:
            (folder / "command.log").write_text(log)
        return Run([], "", folder, time.time(), 0.0)
    monkeypatch.setattr(study_mod, "signoff_sim", fake)
    return ran


def test_a_run_points_signoff_at_the_workers_copy(monkeypatch, tmp_path):
    ran = _faked_runs(monkeypatch, SP_LOG)
    s = Study(NETLIST, BOUNDS, tmp_path, cases=TEST_CASES)
    figures = s.measure("d1", "tt", "sp", STATED_F, tmp_path / "w")
    assert figures["s21_min_db"] == 16.1
    assert ran == [("sp", "tt", {"netlist": str((tmp_path / "w" / "netlist").resolve()),
                                 "cell": "lna_core"}, True)]
    assert "Cstudy d1 vss" in (tmp_path / "w" / "netlist" / "lna_core.spice").read_text()


@pytest.mark.parametrize("log, words", [
    (None,                                            "the sp bench left no log"),
    (SP_LOG.replace("s21_min_db = 16.1", "s21_min_db = x"), "figure s21_min_db is garbled"),
    (SP_LOG.replace("s11_max_db = -8.84\n", ""),      "printed no s11_max_db"),
    ("",                                              "printed nothing"),
])
def test_a_missing_or_garbled_run_log_is_an_error_never_a_zero(monkeypatch, tmp_path, log,
                                                               words):
    _faked_runs(monkeypatch, log)
    s = Study(NETLIST, BOUNDS, tmp_path, cases=TEST_CASES)
    unloaded = {"s21_min_db": 16.0, "s11_max_db": -9.0}
    with pytest.raises(SchematicError, match=words):
        s.walk(study_mod.Task("d1", "tt", "sp"), unloaded, tmp_path / "w")


def test_too_few_workers_are_refused(tmp_path):
    with pytest.raises(StudyError, match="at least one worker"):
        Study(NETLIST, BOUNDS, tmp_path, jobs=0, cases=TEST_CASES)


# ------------------------------------------------------------------------------
# Workers
# ------------------------------------------------------------------------------



def _fake_benches(monkeypatch):
    """Figures falling or rising linearly with the capacitance; records the folders in use."""
    busy, lock, seen = set(), threading.Lock(), {"most": 0, "shared": False}

    def measure(self, case, corner, bench, farad, folder):
        with lock:
            seen["shared"] |= folder in busy
            busy.add(folder)
            seen["most"] = max(seen["most"], len(busy))
        time.sleep(0.001)
        with lock:
            busy.discard(folder)
        k = (SLOPES[case] if case else 0.0) * farad / (10 * FEMTO)
        skew = {"tt": 0.0, "ss_hot": 0.5, "ff_cold": -0.3}[corner]
        if bench == "sp":
            return {"s21_min_db": 16.0 - skew - k, "s11_max_db": -9.0 + 0.5 * (skew + k)}
        return {"nf_max_db": 5.0 + skew + 0.2 * k}
    monkeypatch.setattr(Study, "measure", measure)
    return seen


@pytest.mark.parametrize("jobs", [1, 3])
def test_the_results_are_those_of_one_worker_at_most_jobs_at_once(monkeypatch, tmp_path, jobs):
    seen = _fake_benches(monkeypatch)
    one = study(NETLIST, BOUNDS, 1, tmp_path, cases=TEST_CASES)
    assert seen["most"] == 1
    many = study(NETLIST, BOUNDS, jobs, tmp_path, cases=TEST_CASES)
    assert seen["most"] <= jobs and not seen["shared"]
    assert (many.crossings, many.stated, many.unloaded, many.runs) == \
        (one.crossings, one.stated, one.unloaded, one.runs)


def test_the_page_and_table_hold_each_case(monkeypatch, tmp_path):
    _fake_benches(monkeypatch)
    result = study(NETLIST, BOUNDS, 2, tmp_path, cases=TEST_CASES)
    text = page(result, BOUNDS, 2, "abc1234", "signoff 0.0")
    assert text.splitlines()[0] == f"<!-- {study_mod.GENERATED} -->"
    assert [line for line in text.splitlines() if line.startswith("## ")] == [
        "## 1. Runs", "## 2. Unloaded figures", "## 3. Change per 10 fF", "## 4. Budgets",
        "## 5. What the figures leave out"]
    assert "are d1 to vss, d1 to s1 and s1 to vss." in text
    path = tmp_path / "sensitivity.toml"
    path.write_text(table(result, "abc1234", "signoff 0.0"))
    check_table(path, [name for name, _, _ in TEST_CASES])
    cases = tomllib.loads(path.read_text())["case"]
    assert cases["d1"]["row"] == "s11" and cases["d1"]["corner"] == "ss_hot"
    assert cases["d1"]["budget_f"] == budget(result, "d1")[0].held
    with pytest.raises(StudyError, match="does not read back"):
        check_table(path, ["d1", "g9"])


# ------------------------------------------------------------------------------
# Hand comparison
# ------------------------------------------------------------------------------

@pytest.mark.signoff
def test_the_s21_change_at_d1_is_the_hand_models_within_a_third(built, tmp_path):
    """Two sp runs at tt, with and without the stated capacitance at d1."""
    s = Study(built_netlist(), limits(), tmp_path)
    unloaded = s.measure(None, "tt", "sp", 0.0, tmp_path / "worker")
    loaded = s.measure("d1", "tt", "sp", STATED_F, tmp_path / "worker")
    simulated = loaded["s21_min_db"] - unloaded["s21_min_db"]
    hand = hand_s21_change("tt", "d1", STATED_F)
    assert simulated < 0 and hand < 0
    assert 0.75 < simulated / hand < 1.33
