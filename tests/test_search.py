# ==============================================================================
# tests/test_search.py
# Search's coordinates, objective, edges and optimisers
# ==============================================================================
from __future__ import annotations

import math

import numpy as np
import pytest

from aubra.sizing import search
from aubra.sizing.input_stage import SizingError
from aubra.sizing.budget import load_chosen
from aubra.sizing.lna_model import LnaSizing

RANGED, CHOSEN = search.space("boosted")
BOOSTED        = {"topology": "boosted"}


# ------------------------------------------------------------------------------
# Coordinates
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, u, expected", [
    ("m1_fingers", 0.0,    2),                       # int: the range's ends
    ("m1_fingers", 1.0,    48),
    ("m1_fingers", 0.5,    25),                      # 2 + 0.5 x 46
    ("i1_a",       0.0,    0.3e-3),                  # log: the ends and the geometric middle
    ("i1_a",       1.0,    4.0e-3),
    ("i1_a",       0.5,    math.sqrt(0.3e-3 * 4.0e-3)),
    ("mix1",       0.25,   0.5),                     # lin: 0 + 0.25 x 2
    ("vds_cs_v",   -0.5,   0.10),                    # outside the unit range: held at the end
    ("vds_cs_v",   1.5,    0.80),
])
def test_decode_maps_each_kind_by_its_rule(name, u, expected):
    coords = np.full(len(RANGED) + len(CHOSEN), 0.5)
    coords[RANGED.index(name)] = u
    got = getattr(search.decode(coords, RANGED, CHOSEN, BOOSTED), name)
    assert got == pytest.approx(expected, rel=1e-12)
    assert type(got) is type(expected)


@pytest.mark.parametrize("u, expected", [(0.0, "mirror"), (0.49, "mirror"), (0.51, "pullup"),
                                         (1.0, "pullup")])
def test_decode_picks_a_choice_by_its_share_of_the_unit_range(u, expected):
    coords = np.full(len(RANGED) + len(CHOSEN), 0.5)
    coords[len(RANGED) + CHOSEN.index("m1_gate")] = u
    assert search.decode(coords, RANGED, CHOSEN, BOOSTED).m1_gate == expected


def test_encode_inverts_decode():
    rng = np.random.default_rng(5)
    u = rng.uniform(0, 1, len(RANGED) + len(CHOSEN))
    sz = search.decode(u, RANGED, CHOSEN, BOOSTED)
    again = search.decode(search.encode(sz, RANGED, CHOSEN), RANGED, CHOSEN, BOOSTED)
    assert again == sz


def test_decode_refuses_the_wrong_count_of_coordinates():
    with pytest.raises(SizingError, match="3 coordinates"):
        search.decode([0.5, 0.5, 0.5], RANGED, CHOSEN, BOOSTED)


def test_the_plain_space_leaves_the_booster_out():
    ranged, chosen = search.space("plain")
    assert not set(ranged + chosen) & set(search.BOOSTER_ONLY)
    assert set(search.BOOSTER_ONLY) <= set(RANGED + CHOSEN)
    with pytest.raises(SizingError, match="'nokit'"):
        search.space("nokit")


@pytest.mark.parametrize("share, on_edge", [(0.0099, True), (0.0101, False), (0.9899, False),
                                            (0.9901, True)])
def test_a_parameter_is_on_an_edge_within_one_percent(share, on_edge):
    lo, hi, _ = search.RANGES["mix1"]
    sz = load_chosen().with_(mix1=lo + share * (hi - lo))
    assert ("mix1" in search.edges(sz, RANGED)) is on_edge


# ------------------------------------------------------------------------------
# Objective
# ------------------------------------------------------------------------------

def test_the_objective_puts_any_violation_above_any_nf():
    assert search.objective({"violation": 0.0, "nf_max_db": 9.0}) == 9.0
    assert search.objective({"violation": 0.5, "nf_max_db": 6.0}) == 6.0 + 0.5 * search.PENALTY_DB
    assert search.objective({"violation": math.inf, "nf_max_db": math.nan}) == search.INFEASIBLE


def test_m1_current_at_ff_cold_is_judged_just_either_side():
    rows = {"s21_min_db": 15.0, "s11_max_db": -10.0, "nf_max_db": 6.0, "p1db_min_dbm": -20.0,
            "idd_max_ma": 10.0, "headroom_min_v": 0.3, "gate_margin_min_v": 0.2,
            "s21_ripple_max_db": 1.0}
    assert search.failing({**rows, "m1_current_ff_cold_ma": 0.549}) == ["m1_current"]
    assert search.failing({**rows, "m1_current_ff_cold_ma": 0.551}) == []
    weight = search.violations({**rows, "m1_current_ff_cold_ma": 0.45})["m1_current"]
    assert weight == pytest.approx(0.10 / 0.05)


# ------------------------------------------------------------------------------
# Optimisers
# ------------------------------------------------------------------------------

def _stub(sz, devices, passives, points, targets=search.TARGETS):
    """NF falls to its least at rl1 = 300 ohm and m1_fingers = 20, and with more i1_a, while
    idd passes the search's 14 mA above i1_a = 2 mA; every other choice costs nothing."""
    nf = (1.0 + math.log(sz.rl1_ohm / 300.0) ** 2 + 0.01 * (sz.m1_fingers - 20) ** 2
          - 100 * sz.i1_a)
    rows = {"s21_min_db": 15.0, "s11_max_db": -10.0, "nf_max_db": nf, "p1db_min_dbm": -20.0,
            "idd_max_ma": 12.0 + 1000 * sz.i1_a, "headroom_min_v": 0.3,
            "gate_margin_min_v": 0.2, "m1_current_ff_cold_ma": 1.0, "s21_ripple_max_db": 1.0}
    per = {"ss_hot": {"nf_db": np.array([nf])}}
    return {"violation": sum(search.violations(rows, targets=targets).values()), "rows": rows,
            "corners": per, "nf_ss_hot_db": nf, "nf_max_db": nf}


def test_the_search_finds_a_stub_optimum_and_repeats_by_seed(monkeypatch):
    monkeypatch.setattr(search, "predict", _stub)
    a = search.search(None, None, seed=3, popsize=4, generations=30, polish_evaluations=400)
    b = search.search(None, None, seed=3, popsize=4, generations=30, polish_evaluations=400)
    assert a[0] == b[0] and a[2] == b[2]
    assert a[0].rl1_ohm == pytest.approx(300.0, rel=0.02)
    assert a[0].m1_fingers == 20
    assert a[0].i1_a == pytest.approx(2e-3, rel=0.02) and a[0].i1_a <= 2e-3 * 1.001
    assert a[2]["evaluated"] > 30 * 4 * (len(RANGED) + len(CHOSEN))


def test_a_search_with_no_feasible_sizing_is_refused(monkeypatch):
    monkeypatch.setattr(search, "predict",
                        lambda sz, d, p, n, targets: {"violation": math.inf,
                                                      "reason": "off the table"})
    with pytest.raises(SizingError, match="off the table"):
        search.search(None, None, seed=1, popsize=2, generations=1, polish_evaluations=10)


def test_polish_steps_whole_numbers_and_tries_every_choice():
    """From a start one finger off and on the worse gate bias, polish moves M1 by one finger
    and takes the pulled-up gate; Nelder-Mead brings rl1 to its best."""
    base = BOOSTED

    def cost(u):
        sz = search.decode(u, RANGED, CHOSEN, base)
        return (abs(sz.m1_fingers - 21) + (0.0 if sz.m1_gate == "pullup" else 5.0)
                + math.log(sz.rl1_ohm / 300.0) ** 2)
    start = search.encode(load_chosen().with_(m1_fingers=20, m1_gate="mirror", rl1_ohm=900.0),
                          RANGED, CHOSEN)
    u, best = search.polish(start, RANGED, CHOSEN, cost, rounds=1, evaluations=3000)
    sz = search.decode(u, RANGED, CHOSEN, base)
    assert (sz.m1_fingers, sz.m1_gate) == (21, "pullup")
    assert sz.rl1_ohm == pytest.approx(300.0, rel=0.01)
    assert best == pytest.approx(cost(u)) and best < 1e-3


# ------------------------------------------------------------------------------
# The sizing's fields
# ------------------------------------------------------------------------------

def test_a_sizing_that_leaves_out_a_searched_field_is_refused():
    values = search.as_dict(load_chosen())
    LnaSizing(**values)
    for name in ("i1_a", "rl3_ohm", "m1_flavour", "topology"):
        short = {k: v for k, v in values.items() if k != name}
        with pytest.raises(SizingError, match=f"must set {name}$"):
            LnaSizing(**short)


def test_a_plain_sizing_may_leave_out_the_booster_and_a_boosted_one_may_not():
    values = {k: v for k, v in search.as_dict(load_chosen()).items()
              if k not in search.BOOSTER_ONLY}
    assert LnaSizing(**{**values, "topology": "plain"}).ib_a is None
    with pytest.raises(SizingError, match="boosted topology must set mb_fingers, ib_a"):
        LnaSizing(**values)


def test_every_searched_field_is_one_that_every_sizing_sets():
    from dataclasses import fields
    unset = {f.name for f in fields(LnaSizing) if f.default is None}
    assert unset == set(search.RANGES) | set(search.CHOICES) | {"topology"}
