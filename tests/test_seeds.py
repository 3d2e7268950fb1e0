# ==============================================================================
# tests/test_seeds.py
# Search from several seeds, its files and targets
# ==============================================================================
from __future__ import annotations

import math
import sys
from dataclasses import asdict, fields
from pathlib import Path

import numpy as np
import pytest

from aubra.sizing import budget, devices, passives, search, seeds

COUNTS = {"topology": "boosted", "popsize": 2, "generations": 2, "polish_rounds": 1,
          "polish_evaluations": 50}
CHOSEN = budget.load_chosen()
HELD   = {"s21_min_db": 15.0, "s11_max_db": -10.0, "nf_max_db": 6.0, "p1db_min_dbm": -20.0,
          "idd_max_ma": 10.0, "headroom_min_v": 0.3, "gate_margin_min_v": 0.2,
          "m1_current_ff_cold_ma": 1.0, "s21_ripple_max_db": 1.0}


def _result(seed: int, violation: float = 0.0, nf: float = 7.0, **kw) -> seeds.SeedResult:
    values = dict(seed=seed, evaluated=1234, nf_ss_hot_db=nf - 0.2, nf_max_db=nf,
                  violation=violation, binding=("s21", "p1db"), edges=("rl1_ohm",),
                  rows={**HELD, "nf_max_db": nf}, sizing=CHOSEN, **COUNTS)
    values.update(kw)
    return seeds.SeedResult(**values)


def _cost(row: str, change: float = -0.1) -> seeds.CostResult:
    target, step, _ = seeds.STEPS.get(row, (seeds.CONTROL, 0.0, ""))
    return seeds.CostResult(row=row, target=target, step=step, seed=130, polish_rounds=1,
                            polish_evaluations=50, evaluated=77, start_nf_max_db=7.0,
                            nf_ss_hot_db=6.7 + change, nf_max_db=7.0 + change,
                            change_db=change, violation=0.0, rows=HELD,
                            sizing=CHOSEN)


# ------------------------------------------------------------------------------
# Targets
# ------------------------------------------------------------------------------

def test_the_targets_default_to_the_present_ones():
    assert search.Targets() == search.TARGETS == search.Targets(
        search.S21_TARGET_DB, search.S11_TARGET_DB, search.P1DB_TARGET_DBM,
        search.IDD_TARGET_MA, search.HEADROOM_MIN_V, 0.0, search.M1_CURRENT_MIN_FF_MA,
        search.S21_RIPPLE_TARGET_DB)


def test_the_present_targets_judge_as_before():
    """The violation of the present targets, written out with the module's constants as it
    was before the targets became a value."""
    rng = np.random.default_rng(11)
    for _ in range(50):
        rows = {k: v + rng.normal(0, 2.0) for k, v in HELD.items()}
        rows["headroom_min_v"] = rng.normal(0.1, 0.1)
        rows["gate_margin_min_v"] = rng.normal(0.0, 0.1)
        rows["m1_current_ff_cold_ma"] = rng.normal(0.55, 0.1)
        before = {
            "s21": max(0.0, search.S21_TARGET_DB - rows["s21_min_db"]) / 1.0,
            "s11": max(0.0, rows["s11_max_db"] - search.S11_TARGET_DB) / 0.5,
            "p1db": max(0.0, search.P1DB_TARGET_DBM - rows["p1db_min_dbm"]) / 1.0,
            "idd": max(0.0, rows["idd_max_ma"] - search.IDD_TARGET_MA) / 0.5,
            "headroom": max(0.0, search.HEADROOM_MIN_V - rows["headroom_min_v"]) / 0.05,
            "gates": max(0.0, -rows["gate_margin_min_v"]) / 0.05,
            "m1_current": max(0.0, 0.55 - rows["m1_current_ff_cold_ma"]) / 0.05,
            "s21_ripple": max(0.0, rows["s21_ripple_max_db"] - 3.0) / 1.0,
        }
        assert search.violations(rows, targets=True) == before
        assert search.violations(rows, targets=search.Targets()) == before


def test_the_present_targets_leave_the_chosen_prediction_unchanged():
    sz = budget.load_chosen()
    devs, pas = devices.load_table(), passives.load_table()
    plain = search.predict(sz, devs, pas)
    named = search.predict(sz, devs, pas, targets=search.Targets())
    assert named["violation"] == plain["violation"]
    assert named["nf_max_db"] == plain["nf_max_db"]
    assert plain["violation"] == sum(search.violations(plain["rows"], targets=True).values())


def test_a_loosened_target_moves_its_row_alone():
    rows = {**HELD, "s21_min_db": 12.6}
    present = search.violations(rows, targets=True)
    loose = search.violations(rows, targets=seeds.loosened("s21"))
    assert present["s21"] == pytest.approx(0.4)
    assert loose == {**present, "s21": 0.0}


def test_violations_refuse_targets_of_another_kind():
    with pytest.raises(search.SizingError, match="neither a flag nor a Targets"):
        search.violations(HELD, targets={"s21_db": 13.0})


def _recording_stub(seen):
    def predict(sz, devices, passives, points, targets=search.TARGETS):
        seen.add(targets)
        nf = 1.0 + math.log(sz.rl1_ohm / 300.0) ** 2
        rows = {**HELD, "nf_max_db": nf}
        return {"violation": sum(search.violations(rows, targets=targets).values()),
                "rows": rows, "corners": {}, "nf_ss_hot_db": nf, "nf_max_db": nf}
    return predict


def test_the_search_passes_its_targets_to_predict(monkeypatch):
    seen = set()
    monkeypatch.setattr(search, "predict", _recording_stub(seen))
    present = search.search(None, None, seed=3, popsize=2, generations=3,
                            polish_evaluations=50)
    again = search.search(None, None, seed=3, popsize=2, generations=3, polish_evaluations=50,
                          targets=search.Targets())
    assert present[0] == again[0] and present[2] == again[2] and seen == {search.TARGETS}
    loose = seeds.loosened("idd")
    search.search(None, None, seed=3, popsize=2, generations=1, polish_evaluations=10,
                  targets=loose)
    assert seen == {search.TARGETS, loose}


# ------------------------------------------------------------------------------
# Rows that bind, steps and the best seed
# ------------------------------------------------------------------------------

# each row's worst figure at its target, and the direction that holds it
AT_TARGET = {
    "s21":        ("s21_min_db",            search.TARGETS.s21_db,        +1),
    "s11":        ("s11_max_db",            search.TARGETS.s11_db,        -1),
    "p1db":       ("p1db_min_dbm",          search.TARGETS.p1db_dbm,      +1),
    "idd":        ("idd_max_ma",            search.TARGETS.idd_ma,        -1),
    "headroom":   ("headroom_min_v",        search.TARGETS.headroom_v,    +1),
    "gates":      ("gate_margin_min_v",     search.TARGETS.gate_margin_v, +1),
    "m1_current": ("m1_current_ff_cold_ma", search.TARGETS.m1_current_ma, +1),
    "s21_ripple": ("s21_ripple_max_db",     search.TARGETS.s21_ripple_db, -1),
}


@pytest.mark.parametrize("row", list(AT_TARGET))
@pytest.mark.parametrize("share, binds", [(0.99, True), (1.01, False), (-3.0, True)])
def test_a_row_binds_within_its_tolerance_of_its_target(row, share, binds):
    key, target, holds = AT_TARGET[row]
    rows = {**HELD, key: target + holds * share * search.TOLERANCE[row]}
    assert seeds.binding(rows) == ((row,) if binds else ())


def test_every_held_row_has_a_tolerance_and_a_step():
    assert set(search.TOLERANCE) == set(search.margins(HELD)) == set(seeds.STEPS)
    assert set(search.TOLERANCE) == set(search.violations(HELD, targets=True))
    names = {f.name for f in fields(search.Targets)}
    assert {target for target, _, _ in seeds.STEPS.values()} == names


@pytest.mark.parametrize("row", list(seeds.STEPS))
def test_each_step_loosens_its_own_target_alone(row):
    target, step, _ = seeds.STEPS[row]
    loose = seeds.loosened(row)
    assert asdict(loose) == {**asdict(search.TARGETS),
                             target: getattr(search.TARGETS, target) + step}
    key, _, holds = AT_TARGET[row]
    rows = {**HELD, key: getattr(search.TARGETS, target) - holds * 0.1 * abs(step)}
    assert search.violations(rows, targets=loose)[row] == 0.0
    assert search.violations(rows, targets=True)[row] > 0.0


def test_the_control_loosens_nothing_and_an_unknown_row_is_refused():
    assert seeds.loosened(seeds.CONTROL) == search.TARGETS
    with pytest.raises(seeds.SeedsError, match="'nf'"):
        seeds.loosened("nf")


@pytest.mark.parametrize("first", [True, False])
@pytest.mark.parametrize("better, worse", [
    ((231, 0.0, 7.4), (130, 0.2, 6.0)),            # the lesser violation, whatever its NF
    ((332, 0.0, 6.9), (130, 0.0, 7.1)),            # no violation: the lesser highest NF
    ((130, 0.0, 7.0), (433, 0.0, 7.0)),            # a tie: the lower seed
])
def test_the_best_seed_is_picked_in_either_order(first, better, worse):
    a, b = _result(*better), _result(*worse)
    assert seeds.best([a, b] if first else [b, a]) is a


def test_the_best_of_no_seed_is_refused():
    with pytest.raises(seeds.SeedsError, match="no seed"):
        seeds.best([])


# ------------------------------------------------------------------------------
# Cost of a binding row
# ------------------------------------------------------------------------------

def _idd_stub(sz, devices, passives, points, targets=search.TARGETS):
    """NF falls with i1_a, 0.1 dB per mA, and idd rises with it, 1 mA per mA from 12 mA."""
    nf = 7.0 + math.log(sz.rl1_ohm / 300.0) ** 2 - 100 * sz.i1_a
    rows = {**HELD, "nf_max_db": nf, "idd_max_ma": 12.0 + 1000 * sz.i1_a}
    return {"violation": sum(search.violations(rows, targets=targets).values()), "rows": rows,
            "corners": {}, "nf_ss_hot_db": nf, "nf_max_db": nf}


@pytest.mark.parametrize("row, change", [("idd", -0.1), (seeds.CONTROL, 0.0), ("s21", 0.0)])
def test_a_loosened_idd_buys_its_nf_and_nothing_else_does(monkeypatch, row, change):
    monkeypatch.setattr(search, "predict", _idd_stub)
    start = CHOSEN.with_(i1_a=2.0e-3, rl1_ohm=300.0)
    begin = _idd_stub(start, None, None, 18)["nf_max_db"]
    sz, final, evaluated = seeds.polish_from(start, None, None, seeds.loosened(row), rounds=2,
                                             evaluations=1500)
    assert final["nf_max_db"] - begin == pytest.approx(change, abs=2e-3)
    assert final["violation"] == pytest.approx(0.0, abs=2e-3 / search.PENALTY_DB)
    assert evaluated > 1500 and sz.topology == "boosted"


# ------------------------------------------------------------------------------
# Processes
# ------------------------------------------------------------------------------

def _task(folder, code: str, product: str = "result.toml"):
    return (folder, [sys.executable, "-c", code], product)


def test_a_failed_process_fails_the_run_with_its_seed_named(tmp_path):
    writes = "import pathlib; pathlib.Path('{}').write_text('x')"
    tasks = {"seed 130": _task(tmp_path / "a", writes.format(tmp_path / "a" / "result.toml")),
             "seed 231": _task(tmp_path / "b", "import sys; print('no sizing'); sys.exit(3)")}
    with pytest.raises(seeds.SeedsError, match=r"^seed 231 exited 3 \(no sizing; see ") as e:
        seeds.launch(tasks, jobs=2)
    assert "seed 130" not in str(e.value)


def test_a_process_that_leaves_no_result_fails_the_run_named(tmp_path):
    stale = tmp_path / "a" / "result.toml"
    stale.parent.mkdir()
    stale.write_text("from an earlier run")
    with pytest.raises(seeds.SeedsError, match="^seed 332 left no .*result.toml$"):
        seeds.launch({"seed 332": _task(tmp_path / "a", "pass")}, jobs=1)


def test_processes_that_each_leave_their_product_pass(tmp_path):
    writes = "import pathlib; pathlib.Path('{}').write_text('x')"
    tasks = {f"seed {n}": _task(tmp_path / str(n), writes.format(tmp_path / str(n) / "r"), "r")
             for n in (1, 2, 3)}
    seeds.launch(tasks, jobs=2)
    assert all((tmp_path / str(n) / "r").read_text() == "x" for n in (1, 2, 3))
    assert all((tmp_path / str(n) / seeds.LOG).is_file() for n in (1, 2, 3))


def test_two_seeds_run_end_to_end(tmp_path):
    """Two real searches at the least counts, in their own processes, then the costs."""
    table = tmp_path / "seeds.toml"
    code = seeds.main(["--seeds", "130,231", "-j", "2", "--out", str(tmp_path / "search"),
                       "--table", str(table), "--popsize", "2", "--generations", "2",
                       "--polish-rounds", "0", "--polish-evaluations", "1"])
    assert code == 0
    read = seeds.read_table(table)
    results = [seeds.read_result(tmp_path / "search" / f"seed_{n}" / seeds.RESULT)
               for n in (130, 231)]
    assert [s.seed for s in read.seeds] == [130, 231]
    assert read.best == seeds.best(results).seed
    assert {c.row for c in read.costs} == {seeds.CONTROL, *seeds.best(results).binding}
    assert all(c.change_db == pytest.approx(0.0, abs=1e-9) for c in read.costs)
    assert read.counts == {**COUNTS, "polish_rounds": 0,
                           "polish_evaluations": 1}


def test_start_goes_with_loosen_alone(tmp_path):
    with pytest.raises(SystemExit):
        seeds.main(["--seed", "130", "--start", str(tmp_path / "r"), "--out", str(tmp_path)])


# ------------------------------------------------------------------------------
# Result files
# ------------------------------------------------------------------------------

def _written(tmp_path, result=None) -> Path:
    path = tmp_path / "result.toml"
    seeds.write_result(result or _result(130), path, "python3 -m aubra.sizing.seeds --seed 130")
    return path


def test_a_result_file_is_written_with_its_banner_and_read_back(tmp_path):
    result = _result(130, violation=0.25, sizing=CHOSEN.with_(m1_fingers=31))
    path = _written(tmp_path, result)
    lines = path.read_text().splitlines()
    assert lines[0].startswith(seeds.GENERATED) and lines[0].endswith("; do not edit")
    assert lines[1] == lines[4] == seeds.RULE
    assert lines[2:4] == ["# result.toml", "# Search result of one seed"]
    assert seeds.read_result(path) == result


def _edited(path, old: str, new: str):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, words", [
    ("nf_max_db    = 7.0", "nf_max_db    = 7.0.1", "garbled"),
    ("[figures]", "[figure]", r"missing \['figures'\]"),
    ("evaluated          = 1234\n", "", r"search is missing \['evaluated'\]"),
    ("m1_fingers      = 8", "m1_fingers      = 8.0", "m1_fingers = 8.0 is not a whole"),
    ("violation    = 0.0", "violation    = nan", "not finite"),
    ("violation    = 0.0", "violation    = -0.5", "negative"),
    ("violation    = 0.0", "violation    = true", "not a number"),
    ('binding      = ["s21", "p1db"]', 'binding      = ["s21", "nf"]', "not a list of held"),
    ('edges        = ["rl1_ohm"]', 'edges        = ["rl9_ohm"]', "not a list of ranged"),
    ("# generated by", "# made by", "first line must say what generated it"),
])
def test_a_garbled_or_incomplete_result_file_is_refused(tmp_path, old, new, words):
    with pytest.raises(seeds.SeedsError, match=words):
        seeds.read_result(_edited(_written(tmp_path), old, new))


def test_a_missing_result_file_is_refused(tmp_path):
    with pytest.raises(seeds.SeedsError, match="does not exist"):
        seeds.read_result(tmp_path / "seed_130" / "result.toml")


def test_a_result_of_another_seed_or_count_is_refused(tmp_path):
    path = _written(tmp_path)
    assert seeds._checked_result(path, 130, COUNTS).seed == 130
    with pytest.raises(seeds.SeedsError, match="not the run's"):
        seeds._checked_result(path, 231, COUNTS)
    with pytest.raises(seeds.SeedsError, match="not the run's"):
        seeds._checked_result(path, 130, {**COUNTS, "generations": 3})


def test_a_cost_file_is_written_and_read_back(tmp_path):
    cost = _cost("p1db", change=-0.25)
    path = tmp_path / "cost.toml"
    seeds.write_cost(cost, path, "python3 -m aubra.sizing.seeds --loosen p1db")
    assert seeds.read_cost(path) == cost
    with pytest.raises(seeds.SeedsError, match="no row with a step"):
        seeds.read_cost(_edited(path, 'row                = "p1db"',
                                'row                = "nf"'))


# ------------------------------------------------------------------------------
# The seeds table
# ------------------------------------------------------------------------------

def _table(tmp_path) -> Path:
    path = tmp_path / "seeds.toml"
    results = [_result(231, nf=7.2), _result(130, nf=6.8, binding=("s21",)), _result(332, 0.1)]
    seeds.write_table(COUNTS, results, [_cost(seeds.CONTROL, 0.0), _cost("s21", -0.3)], path,
                      "python3 -m aubra.sizing.seeds --seeds 231,130,332")
    return path


def test_the_seeds_table_is_written_and_read_back(tmp_path):
    path = _table(tmp_path)
    lines = path.read_text().splitlines()
    assert lines[0].startswith(seeds.GENERATED)
    assert lines[2:4] == ["# seeds.toml", "# Boosted search from several fixed seeds"]
    read = seeds.read_table(path)
    assert read.counts == COUNTS and read.best == 130
    assert [s.seed for s in read.seeds] == [130, 231, 332]
    assert read.seeds[0] == _result(130, nf=6.8, binding=("s21",)).figures()
    assert read.costs == (_cost(seeds.CONTROL, 0.0).figures(), _cost("s21", -0.3).figures())


@pytest.mark.parametrize("old, new, words", [
    ("best               = 130", "best               = 231", "seed 130 scores lower"),
    ("best               = 130", "best               = 534", "534 has no line"),
    ("seed         = 332", "seed         = 231", "listed twice"),
    ('row          = "s21"', 'row          = "p1db"', "not of"),
    ("[[cost]]", "[[costs]]", r"unknown \['costs'\]"),
    ("popsize            = 2", "popsize            = 2.5", "not a whole number"),
    ("[search]", "[search", "garbled"),
])
def test_a_garbled_or_inconsistent_seeds_table_is_refused(tmp_path, old, new, words):
    with pytest.raises(seeds.SeedsError, match=words):
        seeds.read_table(_edited(_table(tmp_path), old, new))


def test_a_seeds_table_from_the_budgets_search_is_read_back(tmp_path):
    path = tmp_path / "seeds.toml"
    results = [_result(231, nf=7.2), _result(130, nf=6.8, binding=("s21",))]
    seeds.write_table(COUNTS, results, [_cost(seeds.CONTROL, 0.0), _cost("s21", -0.3)], path,
                      budget.COMMAND)
    assert budget.GENERATED in seeds.TABLE_WRITERS
    assert seeds.read_table(path).best == 130


def test_a_seeds_table_from_another_writer_is_refused(tmp_path):
    path = _edited(_table(tmp_path), "# generated by python3 -m aubra.sizing.seeds",
                   "# generated by python3 -m aubra.sizing.search")
    with pytest.raises(seeds.SeedsError, match="the first line must say what generated it"):
        seeds.read_table(path)


def test_a_missing_seeds_table_is_refused(tmp_path):
    with pytest.raises(seeds.SeedsError, match="does not exist"):
        seeds.read_table(tmp_path / "seeds.toml")
