# ==============================================================================
# tests/test_sizing.py
# Sizing module's equations, judgements and inputs
# ==============================================================================
from __future__ import annotations

import math
import re

import numpy as np
import pytest

from aubra.sizing import bias, budget, lna_model, passives, search
from aubra.sizing.cascade import friis, stage_noise_factor
from aubra.sizing.input_stage import (K_B, T0_K, CGStage, SizingError, band, cg_response,
                                      degenerated_source, input_impedance, noise_factor_cg,
                                      rc_load, s11_versus_gm, scaled_stages, window_edges)
from aubra.sizing.lna_model import LnaSizing, evaluate
from conftest import CASES, ROOT


def _stage(**kw) -> CGStage:
    base = dict(gm=22e-3, gmb=4e-3, gds=1.5e-3, cgs=100e-15, csb=40e-15, cgd=25e-15,
                cdb=40e-15, sid=4 * K_B * 300 * 1.6 * 22e-3, c_s=30e-15, g_s=0.05e-3,
                s_s=4 * K_B * 300 / 250, rl=250.0, c_d=80e-15, r_b=20e3, cin=5e-12,
                cpad=100e-15, temp_k=300.0)
    base.update(kw)
    return CGStage(**base)


# ------------------------------------------------------------------------------
# Equations
# ------------------------------------------------------------------------------

def test_input_impedance_closed_form_equals_the_nodal_solution():
    st = _stage()
    f = np.array([3.1e9, 4e9, 4.8e9])
    zl = rc_load(f, st.rl, st.cgd + st.cdb + st.c_d)
    closed = input_impedance(f, st.gm, st.gmb, 1 / st.gds, st.cgs, st.csb, st.c_s,
                             zl, st.r_b, g_extra=st.g_s)
    assert np.allclose(closed, cg_response(f, st)["z_s1"], rtol=1e-9)


def test_input_impedance_is_one_over_gm_without_ro_load_or_capacitance():
    z = input_impedance(np.array([4e9]), 20e-3, 0.0, 1e12, 0, 0, 0, 300.0, np.inf)
    assert abs(z[0] - 50.0) < 1e-3


def test_matched_common_gate_noise_factor_is_one_plus_gamma():
    """Lu et al., Section III.C: a matched stage (gm Rs = 1), no ro, no capacitance, noiseless
    current source, a load too large to matter: F = 1 + gamma / alpha, here gamma 1.6."""
    st = _stage(gm=20e-3, gmb=0.0, gds=1e-12, cgs=0, csb=0, cgd=0, cdb=0, c_s=0, g_s=0,
                s_s=0, rl=1e12, c_d=0, r_b=np.inf, cin=1.0, cpad=1e-24,
                sid=4 * K_B * T0_K * 1.6 * 20e-3, temp_k=T0_K)
    f_cg, shares = noise_factor_cg(np.array([4e9]), st)
    assert f_cg[0] == pytest.approx(2.6, rel=1e-4)
    assert shares["m1"][0] == pytest.approx(1.6, rel=1e-4)


def test_current_source_and_load_terms_follow_rs_over_r():
    """With M1 noiseless: the degenerated source adds about Rs/Rdeg, the load 4 Rs/Rl."""
    st = _stage(gm=20e-3, gmb=0.0, gds=1e-12, cgs=0, csb=0, cgd=0, cdb=0, c_s=0, g_s=0,
                rl=500.0, c_d=0, r_b=np.inf, cin=1.0, cpad=1e-24, sid=0, temp_k=T0_K,
                s_s=4 * K_B * T0_K / 200.0)
    _, shares = noise_factor_cg(np.array([4e9]), st)
    assert shares["current_source"][0] == pytest.approx(50 / 200, rel=0.02)
    assert shares["load"][0] == pytest.approx(4 * 50 / 500, rel=0.02)


def test_degenerated_source_limits():
    kt = 4 * K_B * 300
    g, s = degenerated_source(10e-3, 1e-3, kt * 1.6 * 10e-3, 0.0, 300)
    assert (g, s) == pytest.approx((1e-3, kt * 1.6 * 10e-3))
    g, s = degenerated_source(10e-3, 1e-3, kt * 1.6 * 10e-3, 1e5, 300)
    assert s == pytest.approx(kt / 1e5, rel=0.01)
    assert g < 1e-6


def test_friis():
    assert friis([(2.0, 10.0), (3.0, 5.0), (11.0, 1.0)]) == pytest.approx(2 + 2 / 10 + 10 / 50)
    assert float(stage_noise_factor(4 * K_B * T0_K * 50, 50)) == pytest.approx(2.0)


@pytest.mark.parametrize("stages, words", [
    ([],                       "at least one stage"),
    ([(0.9, 10.0)],            "noise factor under 1"),
    ([(2.0, 0.0), (2.0, 1.0)], "not positive"),
    ([(2.0,)],                 "not a pair"),
])
def test_friis_refuses_bad_stages(stages, words):
    with pytest.raises(SizingError, match=words):
        friis(stages)


# ------------------------------------------------------------------------------
# Judgements just either side of each limit
# ------------------------------------------------------------------------------

def _rows(**kw):
    rows = {"s21_min_db": 15.0, "s11_max_db": -10.0, "nf_max_db": 6.0, "p1db_min_dbm": -20.0,
            "idd_max_ma": 10.0, "headroom_min_v": 0.3, "gate_margin_min_v": 0.2,
            "m1_current_ff_cold_ma": 1.0, "s21_ripple_max_db": 1.0}
    rows.update(kw)
    return rows


@pytest.mark.parametrize("key, bad, good, row", [
    ("s11_max_db",     -7.99,  -8.01,  "s11"),
    ("s21_min_db",     11.99,  12.01,  "s21"),
    ("nf_max_db",      6.51,   6.49,   "nf"),
    ("p1db_min_dbm",   -25.01, -24.99, "p1db"),
    ("idd_max_ma",     15.01,  14.99,  "idd"),
    ("headroom_min_v", -0.001, 0.001,  "headroom"),
    ("gate_margin_min_v", -0.001, 0.001, "gates"),
])
def test_each_limit_judged_just_either_side(key, bad, good, row):
    assert search.failing(_rows(**{key: bad})) == [row]
    assert search.failing(_rows(**{key: good})) == []


@pytest.mark.parametrize("key, value, row, weight, weight_on_targets", [
    ("s21_min_db",        11.0,   "s21",        1.0, 2.0),     # 1 dB under 12, 2 under 13
    ("s11_max_db",        -7.0,   "s11",        2.0, 3.0),     # 1 and 1.5 dB over, per 0.5 dB
    ("p1db_min_dbm",      -26.0,  "p1db",       1.0, 2.0),     # 1 dB under -25, 2 under -24
    ("idd_max_ma",        15.5,   "idd",        1.0, 3.0),     # 0.5 and 1.5 mA over, per 0.5 mA
    ("headroom_min_v",    -0.025, "headroom",   0.5, 2.5),     # 25 and 125 mV short, per 50 mV
    ("gate_margin_min_v", -0.030, "gates",      0.6, 0.6),     # 30 mV past, no margin either way
    ("nf_max_db",         7.0,    "nf",         0.5, None),    # the search never counts NF
    ("s21_ripple_max_db", 4.5,    "s21_ripple", None, 1.5),    # a target only, 1.5 dB over 3
])
def test_each_violation_has_its_weight(key, value, row, weight, weight_on_targets):
    for targets, expected in ((False, weight), (True, weight_on_targets)):
        got = search.violations(_rows(**{key: value}), targets=targets)
        names = ({"s21", "s11", "p1db", "idd", "headroom", "gates", "m1_current"}
                 | ({"s21_ripple"} if targets else {"nf"}))
        assert set(got) == names
        want = {k: 0.0 for k in names}
        if expected is not None:
            want[row] = expected
        assert got == pytest.approx(want, rel=1e-12, abs=1e-15), targets


def test_window_edges_just_either_side_of_minus_eight():
    gm = [10, 20, 30]
    assert all(math.isnan(x) for x in window_edges(gm, [-7.99, -7.99, -7.99], -8.0))
    assert window_edges(gm, [-8.01, -8.01, -8.01], -8.0) == (-math.inf, math.inf)
    lo, hi = window_edges(gm, [-7.0, -8.01, -7.0], -8.0)
    assert lo == pytest.approx(20 - 10 * 0.01 / 1.01) and hi == pytest.approx(20 + 10 * 0.01 / 1.01)
    assert all(math.isnan(x) for x in window_edges(gm, [-7.0, -7.5, -7.0], -8.0))
    assert window_edges(gm, [-9.0, -8.5, -7.0], -8.0)[0] == -math.inf


# ------------------------------------------------------------------------------
# Picks of a worst, least or optimum, in both orders
# ------------------------------------------------------------------------------

def _per(values):
    """Fake per-corner predictions: values maps corner -> (s21, s11, nf, p1db, idd, headroom,
    gate margin)."""
    out = {}
    for c, (s21, s11, nf, p1, idd, hr, gate) in values.items():
        ripple = 2.0 if s21 < 12 else 1.0      # the worse corner has the larger ripple too
        out[c] = {"s21_db": np.array([s21 + ripple, s21]), "s11_db": np.array([s11, s11 - 1]),
                  "nf_db": np.array([nf - 1, nf]), "p1db_dbm": p1, "idd_ma": idd,
                  "headroom_v": {"a": hr, "b": hr + 1},
                  "gate_margin_v": {"a": gate + 1, "b": gate}}
    return out


@pytest.mark.parametrize("first_worse", [True, False])
def test_worst_rows_picks_the_worst_corner_in_either_order(first_worse):
    bad = (11.0, -7.0, 8.0, -30.0, 16.0, -0.1, -0.05)
    good = (14.0, -9.0, 5.0, -20.0, 9.0, 0.4, 0.3)
    per = _per({"tt": bad, "ss_hot": good} if first_worse else {"tt": good, "ss_hot": bad})
    rows = search.worst_rows(per)
    assert rows == {"s21_min_db": 11.0, "s11_max_db": -7.0, "nf_max_db": 8.0,
                    "p1db_min_dbm": -30.0, "idd_max_ma": 16.0, "headroom_min_v": -0.1,
                    "gate_margin_min_v": -0.05, "m1_current_ff_cold_ma": math.inf,
                    "s21_ripple_max_db": 2.0}


def test_worst_rows_of_nothing_is_an_error():
    with pytest.raises(SizingError, match="no corner"):
        search.worst_rows({})


@pytest.mark.parametrize("scale, where", [(np.linspace(0.3, 0.6, 5), -1),
                                          (np.linspace(1.5, 3.0, 5), 0)])
def test_s11_optimum_found_at_either_end(scale, where):
    """Below the optimum the best point is the widest; above it, the narrowest."""
    st = _stage(gm=20e-3)
    sweep = s11_versus_gm(band(), scaled_stages(st, scale * st.gm))
    assert sweep["gm_opt_s"] == pytest.approx(sweep["gm_s"][where])


def test_s11_sweep_needs_rising_gm():
    st = _stage()
    with pytest.raises(SizingError, match="rising gm"):
        s11_versus_gm(band(), scaled_stages(st, [30e-3, 20e-3, 10e-3]))


def _synthetic_passives(ptat_flat: bool) -> passives.PassivesTable:
    """A table in which either delta VBE or VBE is flat in temperature (xhigh_po flat too)."""
    rows = []
    for corner in ("tt", "ss_hot", "ff_cold"):
        for t in (-40.0, 27.0, 125.0):
            row = {"corner": corner, "temp_c": t}
            for fam in passives.FAMILIES:
                row[f"r_{fam}_l10_ohm"], row[f"r_{fam}_l30_ohm"] = 1000.0, 3000.0
            row["dvbe_v"] = 0.054 if ptat_flat else 0.054 * (t + 273.15) / 300.15
            row["vbe_v"] = 0.74 - 1.8e-3 * (t - 27) if ptat_flat else 0.74
            rows.append(row)
    return passives.PassivesTable(tuple(rows))


@pytest.mark.parametrize("ptat_flat, weight", [(True, 1.0), (False, 0.0)])
def test_reference_weight_picks_the_flat_branch_in_either_order(ptat_flat, weight):
    ref = bias.reference_weight(_synthetic_passives(ptat_flat), steps=101)
    assert ref.weight_ptat == pytest.approx(weight)
    assert ref.var_pct == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("ptat_flat, weight", [(True, 1.0), (False, 0.0)])
def test_best_mix_picks_the_branch_that_follows_the_target(ptat_flat, weight):
    table = _synthetic_passives(ptat_flat)
    target = {c: bias.mixed(table, c, weight) for c in ("tt", "ss_hot", "ff_cold")}
    w, err = bias.best_mix(table, target, weights=np.linspace(0, 2, 201))
    assert w == pytest.approx(weight) and err == pytest.approx(0.0, abs=1e-9)


# ------------------------------------------------------------------------------
# Bias block from the passives table
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def pas():
    return passives.load_table()


def test_pnp_at_one_to_one_leaves_only_the_ctat_share(pas):
    p, c = bias.branches(pas, "tt", 27.0)
    assert (p, c) == pytest.approx((1.0, 1.0))
    assert bias.branches(pas, "ss_hot", pnp_ratio=1)[0] == 0.0
    ref = bias.reference_weight(pas)
    for corner in ("tt", "ss_hot", "ff_cold"):
        assert 37.5 <= bias.iref_ua(pas, ref, corner) <= 62.5
    assert bias.iref_ua(pas, ref, "tt", pnp_ratio=1) == pytest.approx(50 * (1 - ref.weight_ptat))


def _branches_by_hand(pas):
    """Temperatures at tt, and the PTAT and CTAT currents from the table's raw columns: delta
    VBE and VBE over the xhigh_po body (30 um less 10 um), each relative to 27 C."""
    rows = sorted((r for r in pas.rows if r["corner"] == "tt"), key=lambda r: r["temp_c"])
    temps = np.array([r["temp_c"] for r in rows])
    body = np.array([r["r_xhigh_po_l30_ohm"] - r["r_xhigh_po_l10_ohm"] for r in rows])
    ptat = np.array([r["dvbe_v"] for r in rows]) / body
    ctat = np.array([r["vbe_v"] for r in rows]) / body
    at_27 = int(np.flatnonzero(temps == 27.0)[0])
    return temps, ptat / ptat[at_27], ctat / ctat[at_27], at_27


def test_reference_weight_zeroes_the_temperature_slope(pas):
    """w P(T) + (1 - w) C(T) has least-squares slope w sP + (1 - w) sC, zero at
    w = sC / (sC - sP); the search's grid steps by 1/400 and must land within one step."""
    temps, ptat, ctat, at_27 = _branches_by_hand(pas)
    slope_p = np.polyfit(temps, ptat, 1)[0]
    slope_c = np.polyfit(temps, ctat, 1)[0]
    assert slope_p > 0 > slope_c
    weight = slope_c / (slope_c - slope_p)
    ref = bias.reference_weight(pas)
    assert ref.weight_ptat == pytest.approx(weight, abs=1 / 400)
    current = ref.weight_ptat * ptat + (1 - ref.weight_ptat) * ctat
    spread_pct = 100 * (current.max() - current.min()) / current[at_27]
    assert ref.var_pct == pytest.approx(spread_pct, rel=1e-9)


def test_delta_vbe_is_kt_over_q_ln8(pas):
    """A hand check of the passives bench: delta VBE of a 1:8 pair is (kT/q) ln 8 within 5 %."""
    for corner, t in (("tt", 27.0), ("ss_hot", 125.0), ("ff_cold", -40.0)):
        hand = 8.617333e-5 * (t + 273.15) * math.log(8)
        assert pas.at(corner, t)["dvbe_v"] == pytest.approx(hand, rel=0.05)


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, words", [
    ("no_such_file.csv",          "does not exist"),
    ("passives_no_comment.csv",   "first line must say what generated it"),
    ("passives_garbled.csv",      "is not a number"),
    ("passives_short_row.csv",    "fields, expected"),
    ("passives_wrong_header.csv", "header"),
])
def test_passives_table_refuses_bad_files(name, words):
    with pytest.raises(passives.PassivesDataError, match=words):
        passives.load_table(CASES / name)


def test_passives_table_refuses_unknown_corner_family_or_temperature(pas):
    with pytest.raises(passives.PassivesDataError, match="nokit"):
        pas.at("nokit", 27.0)
    with pytest.raises(passives.PassivesDataError, match="not characterised"):
        pas.sheet_ohm("tt", 27.0, "res_metal9")
    with pytest.raises(passives.PassivesDataError, match="no row at 26.0"):
        pas.at("tt", 26.0)


@pytest.mark.parametrize("name, words", [
    ("no_such_file.toml",         "does not exist"),
    ("chosen_no_comment.toml",    "first line must say what generated it"),
    ("chosen_garbled.toml",       "not a \\[lna\\] table"),
    ("chosen_missing_field.toml", "missing \\['rl1_ohm'\\]"),
])
def test_chosen_sizing_refuses_bad_files(name, words):
    with pytest.raises(budget.BudgetError, match=words):
        budget.load_chosen(CASES / name)


def _chosen_with(tmp_path, field, text):
    lines = budget.CHOSEN.read_text().splitlines()
    hits = [i for i, line in enumerate(lines) if line.split("=")[0].strip() == field]
    assert len(hits) == 1, field
    lines[hits[0]] = f"{field} = {text}"
    path = tmp_path / "chosen.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("field, text, words", [
    ("rl1_ohm",    '"143.6"', r"rl1_ohm = '143\.6' is not a number"),
    ("m1_fingers", '"21"',    r"m1_fingers = '21' is not a number"),
    ("m1_fingers", "21.0",    r"m1_fingers = 21\.0 is not a whole number"),
    ("m1_fingers", "true",    r"m1_fingers = True is not a number"),
    ("mix1",       "false",   r"mix1 = False is not a number"),
    ("i1_a",       "nan",     r"i1_a = nan is not finite"),
    ("rl2_ohm",    "inf",     r"rl2_ohm = inf is not finite"),
    ("rl3_ohm",    "-inf",    r"rl3_ohm = -inf is not finite"),
    ("rl1_family", "3",       r"rl1_family = 3 is not a string"),
])
def test_chosen_sizing_refuses_a_value_of_the_wrong_kind(tmp_path, field, text, words):
    with pytest.raises(budget.BudgetError, match=words):
        budget.load_chosen(_chosen_with(tmp_path, field, text))


def test_chosen_sizing_takes_a_whole_number_where_a_float_is_needed(tmp_path):
    sz = budget.load_chosen(_chosen_with(tmp_path, "rl2_ohm", "80"))
    assert sz.rl2_ohm == 80.0 and type(sz.rl2_ohm) is float
    assert sz == budget.load_chosen().with_(rl2_ohm=80.0)


def test_chosen_sizing_refuses_an_lna_that_is_not_a_table(tmp_path):
    path = tmp_path / "chosen.toml"
    path.write_text(budget.CHOSEN.read_text().splitlines()[0] + "\nlna = 3\n")
    with pytest.raises(budget.BudgetError, match="lna is not a table"):
        budget.load_chosen(path)


def test_budget_names_the_bad_field_in_one_line_and_exits_1(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(budget, "CHOSEN", _chosen_with(tmp_path, "rl1_ohm", '"143.6"'))
    assert budget.main([]) == 1
    err = capsys.readouterr().err
    assert err.count("\n") == 1
    assert err.startswith("aubra.sizing.budget: ") and "rl1_ohm = '143.6' is not a number" in err


def test_chosen_sizing_is_written_with_its_banner_and_read_back(tmp_path):
    sz = budget.load_chosen()
    path = tmp_path / "chosen.toml"
    budget.write_chosen(sz, budget._log_of_chosen(), path)
    lines = path.read_text().splitlines()
    assert lines[0] == budget.CHOSEN.read_text().splitlines()[0]
    assert lines[1] == lines[4] == "# " + "=" * 78
    assert lines[2:4] == ["# chosen.toml", "# Chosen sizing of the front end at tt"]
    assert budget.load_chosen(path) == sz
    committed = budget.CHOSEN.read_text().splitlines()
    assert committed[2] == "# aubra/sizing/chosen.toml"
    assert lines[5:] == committed[5:]


# ------------------------------------------------------------------------------
# Committed budget and search
# ------------------------------------------------------------------------------

def test_budget_page_matches_the_chosen_sizing(pas):
    from aubra.sizing import devices
    devs = devices.load_table()
    sz = budget.load_chosen()
    per = {c: evaluate(sz, c, devs, pas) for c in ("tt", "ss_hot", "ff_cold")}
    page = (ROOT / "doc" / "sizing" / "budget.md").read_text()

    def cells(label):
        m = re.search(r"^\| " + re.escape(label) + r" \|[^|]*\| (\S+) \| (\S+) \| (\S+) \|$",
                      page, re.MULTILINE)
        assert m, f"the budget page has no row {label!r}"
        return [float(x) for x in m.groups()]
    assert cells("nf, highest in band, dB") == pytest.approx(
        [per[c]["nf_db"].max() for c in ("tt", "ss_hot", "ff_cold")], abs=0.006)
    assert cells("s11, highest in band, dB") == pytest.approx(
        [per[c]["s11_db"].max() for c in ("tt", "ss_hot", "ff_cold")], abs=0.006)
    assert cells("s21, lowest in band, dB") == pytest.approx(
        [per[c]["s21_db"].min() for c in ("tt", "ss_hot", "ff_cold")], abs=0.006)


def test_budget_page_is_what_the_chosen_sizing_gives():
    page, _ = budget.budget_page(budget.load_chosen())
    assert page == (ROOT / "doc" / "sizing" / "budget.md").read_text()


def _searched_on_page(page: str) -> tuple[dict, dict]:
    """(ranges, choices) as the budget page's section 11 gives them."""
    m = re.search(r"^## 11\. Search ranges\n(.*?)(?=^## |\Z)", page, re.MULTILINE | re.DOTALL)
    if not m:
        raise ValueError("the budget page has no section 11, Search ranges")
    ranges, choices = {}, {}
    for line in m.group(1).splitlines():
        if not line.startswith("| ") or line.startswith("| parameter |"):
            continue
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        try:
            if len(cells) == 4:
                ranges[cells[0]] = (float(cells[1]), float(cells[2]), cells[3])
            elif len(cells) == 2:
                choices[cells[0]] = tuple(cells[1].split(", "))
            else:
                raise ValueError
        except ValueError:
            raise ValueError(f"the budget page's search row {line!r} is garbled") from None
    if not ranges or not choices:
        raise ValueError("the budget page's section 11 has no range or no choice table")
    return ranges, choices


def _unlike_the_code(ranges: dict, choices: dict) -> list[str]:
    """The names whose range or choices on the page differ from the search's own."""
    def same_range(shown, code):
        return shown[2] == code[2] and shown[:2] == pytest.approx(code[:2], rel=1e-9)

    def same_choices(shown, code):
        return len(shown) == len(code) and all(
            a == b if isinstance(b, str) else float(a) == pytest.approx(b, rel=1e-9)
            for a, b in zip(shown, code))
    out = []
    for page, code, same in ((ranges, search.RANGES, same_range),
                             (choices, search.CHOICES, same_choices)):
        out += [n for n in list(code) + [n for n in page if n not in code]
                if n not in page or n not in code or not same(page[n], code[n])]
    return out


def test_budget_page_gives_every_search_range_and_choice():
    page = (ROOT / "doc" / "sizing" / "budget.md").read_text()
    assert _unlike_the_code(*_searched_on_page(page)) == []


@pytest.mark.parametrize("table, name, value, unlike", [
    ("RANGES",  "rbg_ohm",  (2e3, 200e3, "log"),               ["rbg_ohm"]),
    ("RANGES",  "rbg_ohm",  (2e3, 100e3 * (1 + 1e-6), "log"),  ["rbg_ohm"]),
    ("RANGES",  "rbg_ohm",  (2e3, 100e3 * (1 + 1e-12), "log"), []),
    ("RANGES",  "i1_a",     (0.3e-3 * (1 - 1e-6), 4e-3, "log"), ["i1_a"]),
    ("RANGES",  "cc_f",     (0.5e-12, 5e-12, "lin"),           ["cc_f"]),
    ("RANGES",  "rb_ohm",   (5e3, 50e3, "log"),                ["rb_ohm"]),
    ("CHOICES", "mcs_l_um", (0.15, 0.5),                       ["mcs_l_um"]),
    ("CHOICES", "mcs_l_um", (0.15, 0.5, 1.01),                 ["mcs_l_um"]),
    ("CHOICES", "m1_gate",  ("pullup", "mirror"),              ["m1_gate"]),
])
def test_a_range_or_choice_changed_in_the_code_differs_from_the_page(monkeypatch, table, name,
                                                                     value, unlike):
    page = (ROOT / "doc" / "sizing" / "budget.md").read_text()
    monkeypatch.setitem(getattr(search, table), name, value)
    assert _unlike_the_code(*_searched_on_page(page)) == unlike


def test_a_page_short_of_a_row_differs_from_the_code():
    page = (ROOT / "doc" / "sizing" / "budget.md").read_text()
    row = "| rbg_ohm | 2000 | 100000 | log |\n"
    assert page.count(row) == 1
    assert _unlike_the_code(*_searched_on_page(page.replace(row, ""))) == ["rbg_ohm"]


def test_a_page_without_its_search_section_or_with_a_garbled_row_is_refused():
    page = (ROOT / "doc" / "sizing" / "budget.md").read_text()
    with pytest.raises(ValueError, match="no section 11, Search ranges"):
        _searched_on_page(page.replace("## 11. Search ranges", "## 11. Ranges"))
    with pytest.raises(ValueError, match=r"row '\| rbg_ohm \| 2000 \| 100k \| log \|'"):
        _searched_on_page(page.replace("| rbg_ohm | 2000 | 100000 |", "| rbg_ohm | 2000 | 100k |"))
    with pytest.raises(ValueError, match="no range or no choice table"):
        _searched_on_page(page[:page.index("The search picks each parameter")])


def test_capacitance_allowance_brings_s11_to_the_limit():
    st = _stage(gm=18e-3)
    f = band()
    from aubra.sizing.input_stage import s11_db
    worst = lambda c: float(np.max(s11_db(cg_response(f, st.with_(c_s=st.c_s + c))["z_pad"])))
    extra = budget.capacitance_allowance(worst)
    assert 0 < extra < 2e-12
    assert worst(extra) <= -8.0 < worst(extra + 1e-15)
    # a stage that already misses -8 dB has no allowance, one that never does all of 2 pF
    assert budget.capacitance_allowance(lambda c: worst(c + extra + 50e-15)) == 0.0
    assert budget.capacitance_allowance(lambda c: -20.0) == 2e-12


def test_the_chain_allowance_is_asked_at_s1_or_d1_only(pas):
    from aubra.sizing import devices
    r = evaluate(budget.load_chosen(), "tt", devices.load_table(), pas)
    with pytest.raises(SizingError, match="node 'x1'"):
        budget.chain_worst_s11(budget.load_chosen(), r["point"], "x1")
    worst = budget.chain_worst_s11(budget.load_chosen(), r["point"], "s1")
    assert worst(0.0) == pytest.approx(float(np.max(r["s11_db"])), abs=1e-9)
    assert worst(100e-15) > worst(0.0)


@pytest.mark.parametrize("family, nominal_ohm", [
    ("xhigh_po",   2000.0),
    ("high_po",    300.0),
    ("generic_po", 48.0),
])
def test_sheet_resistance_at_tt_is_the_family_nominal(pas, family, nominal_ohm):
    """A second source for the passives bench: the kit's model cards name these families
    2 kohm, 300 ohm and 48 ohm per square; the body sheet at tt, 27 C, lies within 15 %."""
    assert pas.sheet_ohm("tt", 27.0, family) == pytest.approx(nominal_ohm, rel=0.15)


def test_headroom_is_the_least_saturation_margin_of_a_stack(pas):
    """A device in triode is not hidden by room to spare on another of its stack: Mcs given
    only 0.26 V at ss_hot leaves M1 more Vds, yet the stack's headroom goes negative."""
    from aubra.sizing import devices
    from aubra.sizing.lna_model import vdsat
    devs = devices.load_table()
    sz = budget.load_chosen().with_(vds_cs_v=0.26, m1_gate="mirror")
    r = evaluate(sz, "ss_hot", devs, pas)
    i1 = r["currents_a"][1]
    margin_cs = 0.26 - vdsat(r["devices"]["mcs"], i1)
    assert margin_cs < 0
    assert r["headroom_v"]["input"] == pytest.approx(margin_cs)
    assert search.failing(search.worst_rows({"ss_hot": r})).count("headroom") == 1


# ------------------------------------------------------------------------------
# Compression of the chain
# ------------------------------------------------------------------------------

def test_a_sine_clipped_at_1_over_1_26_of_its_amplitude_is_1_db_down():
    theta = np.linspace(0, 2 * np.pi, 100000, endpoint=False)
    amplitude = lna_model.ONE_DB_OVER_CLIP
    clipped = np.clip(amplitude * np.cos(theta), -1.0, 1.0)
    fundamental = 2 * np.mean(clipped * np.cos(theta))
    assert 20 * np.log10(fundamental / amplitude) == pytest.approx(-1.0, abs=0.001)


@pytest.mark.parametrize("g_in_s, share", [(20e-3, 0.5), (60e-3, 0.25), (1e-9, 1.0)])
def test_the_match_returns_rs_over_rs_plus_rin_of_a_conductance_loss(g_in_s, share):
    assert lna_model.match_return(g_in_s) == pytest.approx(share, rel=1e-6)


@pytest.mark.parametrize("g_in_s", [0.0, -1e-3, math.nan])
def test_refuses_an_input_conductance_that_is_not_positive(g_in_s):
    with pytest.raises(SizingError, match="is not positive"):
        lna_model.match_return(g_in_s)


def test_two_equal_stages_compress_3_db_before_either():
    assert lna_model.cascade_p1db_dbm({"stage2": -20.0, "stage3": -20.0}, 0.5) == \
        pytest.approx(-20 - 10 * math.log10(2), abs=1e-9)


def test_a_stage_the_match_returns_counts_at_its_share():
    found = lna_model.cascade_p1db_dbm({"input_current": -20.0, "stage3": -20.0}, 0.5)
    assert found == pytest.approx(-20 - 10 * math.log10(1.5), abs=1e-9)


@pytest.mark.parametrize("stages", [{"stage2": -18.0, "stage3": -21.0},
                                    {"stage3": -21.0, "stage2": -18.0}])
def test_the_cascade_lies_under_its_weakest_stage_in_either_order(stages):
    found = lna_model.cascade_p1db_dbm(stages, 1.0)
    assert found == pytest.approx(-10 * math.log10(10 ** 1.8 + 10 ** 2.1), abs=1e-9)
    assert found < -21.0


def test_a_chain_of_no_stage_has_no_compression_point():
    with pytest.raises(SizingError, match="no stage compresses"):
        lna_model.cascade_p1db_dbm({}, 1.0)


def test_the_optimum_gm1_is_m1s_gm_at_the_sweeps_best_width(pas):
    from aubra.sizing import devices
    s = budget.s11_study(budget.load_chosen(), devices.load_table(), pas, points=12)["tt"]
    best = int(np.argmin(s["s11_max_db"]))
    assert s["gm1_opt_ms"] == pytest.approx(s["scales"][best] * s["chosen_gm1_ms"], rel=1e-9)
    # the conductance scales with M1's width about as gm1 does, within the booster's shift
    assert s["gm_opt_s"] * 1e3 / s["gm1_opt_ms"] == pytest.approx(
        s["chosen_g_in_ms"] / s["chosen_gm1_ms"], rel=0.2)
