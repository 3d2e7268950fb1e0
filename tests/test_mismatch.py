# ==============================================================================
# tests/test_mismatch.py
# Stage currents of the LNA core over mismatch samples
# ==============================================================================
from __future__ import annotations

import math
import os
import re
from pathlib import Path

import numpy as np
import pytest

from aubra.blocks import lna, mismatch
from aubra.blocks.lna import BlockError, Replica
from aubra.blocks.mismatch import CaseResult, MismatchError
from aubra.sizing import devices as devices_mod
from aubra.sizing import passives as passives_mod
from aubra.sizing.budget import load_chosen

STAGE_NAMES = [s[0] for s in mismatch.STAGES]
DEVICE_OF   = {s[0]: s[2] for s in mismatch.STAGES}
BOUNDS      = {"sp.s21_min_db": (12, None), "sp.s11_max_db": (None, -8),
               "noise.nf_max_db": (None, 6.5), "p1db.p1db_in_dbm": (-25, None),
               "sp.mu_min": (1, None), "sp.idd_ma": (None, 15)}


@pytest.fixture(scope="module")
def tables():
    return devices_mod.load_table(), passives_mod.load_table()


# ------------------------------------------------------------------------------
# The kit's draw
# ------------------------------------------------------------------------------

def _kit(name: str) -> str:
    return (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
            / "continuous" / name).read_text()


def test_the_matching_constants_are_the_kits():
    text = _kit("models_global.spice")
    for model, volt_um in mismatch.MATCHING.items():
        assert re.search(rf"sw_mm_vth0_sky130_fd_pr__{model} = {volt_um:.3e}\s", text), model


def test_the_size_factor_is_the_kits_and_the_draw_divides_by_mult():
    text = _kit("models_fet.spice")
    assert ("delvto = {swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}"
            in text)
    assert "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)" \
           "/sqrt(l*w*mult)" in text


def test_one_finger_draws_as_the_hand_reckons_it():
    one = lna.Mos("nfet_01v8", 0.15, 4.0, 1)
    # 3.356 mV um over the root of 0.6 um^2, times 1.419 * 1.026 * 1.092
    assert mismatch.sigma_vth(one) == pytest.approx(6.89e-3, rel=0.005)
    assert mismatch.sigma_vth(lna.Mos("nfet_01v8_lvt", 0.15, 4.0, 1)) == pytest.approx(
        5.456e-3 / math.sqrt(0.6))
    assert mismatch.sigma_vth(lna.Mos("nfet_01v8", 0.15, 4.0, 4)) == pytest.approx(
        mismatch.sigma_vth(one) / 2)


def test_a_model_without_a_matching_constant_is_refused():
    with pytest.raises(MismatchError, match="no matching constant for 'pfet_01v8'"):
        mismatch.geometry_factor("pfet_01v8", 0.15, 4.0)


def _point(**change):
    point = {}
    for device in DEVICE_OF.values():
        point.update({f"id_{device}_ma": 1.0, f"gm_{device}_ms": 10.0,
                      f"gmb_{device}_ms": 1.0})
    point.update(change)
    return point


def test_hand_sigma_gives_the_stage_one_fingers_draw_without_mult():
    core = lna.core()
    apart = mismatch.hand_sigma(core, _point())
    one = mismatch.hand_sigma(core, _point(), one_finger=True)
    n = core.mos["mb"].fingers
    assert one["booster"] / apart["booster"] == pytest.approx(math.sqrt(2 / (1 + 1 / n)))
    # 10 /V times the root sum of two one-finger lvt draws
    assert one["booster"] == pytest.approx(100 * 10 * math.sqrt(2) * 5.456e-3 / math.sqrt(0.6))


def test_degeneration_lowers_the_input_stages_hand_sigma():
    core = lna.core()
    found = mismatch.hand_sigma(core, _point())
    r = core.resistors["rdeg"].ohm / 1e3
    draws = math.hypot(mismatch.sigma_vth(core.mos["mcs_mirror"]),
                       mismatch.sigma_vth(core.mos["mcs"]))
    # 10 mS over 1 mA, less the loop gain of 11 mS through Rdeg
    assert found["input"] == pytest.approx(100 * 10 / (1 + 11 * r) * draws)


def test_a_stage_with_no_current_is_refused():
    with pytest.raises(MismatchError, match="m2 carries 0.0 mA"):
        mismatch.hand_sigma(lna.core(), _point(id_m2_ma=0.0))


# ------------------------------------------------------------------------------
# Netlists of the cases
# ------------------------------------------------------------------------------

def test_one_draw_takes_every_mult_out_and_nothing_else():
    text = lna.netlist(lna.core())
    plain = mismatch.one_draw(text)
    assert "mult=" not in plain
    assert plain.count("\n") == text.count("\n")
    with pytest.raises(MismatchError, match="gives no device a mult="):
        mismatch.one_draw(plain)


def test_a_replica_of_k_fingers_takes_k_times_the_current(tables):
    case = mismatch.Case("x", "x", mismatch._replicas(m3=Replica(2)))
    core = lna.core_from(load_chosen(), *tables, case.replicas)
    base = lna.core()
    assert core.mos["m3_mirror"].fingers == 2 and core.mos["m3_mirror_cascode"].fingers == 2
    assert core.inputs["ibias_output"].current_a == pytest.approx(
        2 * base.inputs["ibias_output"].current_a)
    assert core.inputs["ibias_stage2"] == base.inputs["ibias_stage2"]


def test_a_scaled_replica_keeps_its_width_over_length(tables):
    core = lna.core_from(load_chosen(), *tables,
                         mismatch._replicas(mb=Replica(1, 2.0)))
    rep = core.mos["mb_mirror"]
    assert (rep.l_um, rep.w_um, rep.fingers) == (0.3, 8.0, 1)
    assert core.inputs["ibias_booster"] == lna.core().inputs["ibias_booster"]


@pytest.mark.parametrize("replica, words", [
    (dict(fingers=0),             "a replica of 0 fingers"),
    (dict(fingers=True),          "a replica of True fingers"),
    (dict(fingers=1, scale=0.5),  "scaled by 0.5 is not at least"),
    (dict(fingers=1, scale=math.nan), "scaled by nan"),
])
def test_a_replica_that_cannot_be_drawn_is_refused(replica, words):
    with pytest.raises(BlockError, match=words):
        Replica(**replica)


def test_replicas_for_too_few_stages_are_refused(tables):
    with pytest.raises(BlockError, match="replicas given for mb, the mirrored stages"):
        lna.core_from(load_chosen(), *tables, {"mb": Replica()})


# ------------------------------------------------------------------------------
# Samples
# ------------------------------------------------------------------------------

def _op(currents, idd=None):
    out = _point(**{f"id_{DEVICE_OF[s]}_ma": i for s, i in zip(STAGE_NAMES, currents)})
    out["idd_ma"] = sum(currents) if idd is None else idd
    return out


def _sp(s21=17.0, idd=10.0, s21_min=16.0, s11_max=-9.0):
    return {"s21_min_db": s21_min, "s11_max_db": s11_max, "s12_max_db": -90.0,
            "s21_4g_db": s21, "mu_min": 1.01, "idd_ma": idd}


def test_sample_figures_reads_each_sample_in_order(tmp_path):
    for k, idd in ((1, 12.5), (2, 13.5)):
        folder = tmp_path / f"tt_sample_{k}"
        folder.mkdir()
        (folder / "command.log").write_text("\n".join(
            f"{name} = {idd if name == 'idd_ma' else 1.0}" for name in mismatch.FIGURES["sp"]))
    found = mismatch.sample_figures(tmp_path, "sp", "tt", 2)
    assert [f["idd_ma"] for f in found] == [12.5, 13.5]


def test_a_missing_or_garbled_sample_log_is_refused(tmp_path):
    with pytest.raises(MismatchError, match="sample 1 left no log"):
        mismatch.sample_figures(tmp_path, "op", "tt", 1)
    (tmp_path / "tt_sample_1").mkdir()
    (tmp_path / "tt_sample_1" / "command.log").write_text("idd_ma = lots\n")
    with pytest.raises(MismatchError, match="figure idd_ma is garbled"):
        mismatch.sample_figures(tmp_path, "op", "tt", 1)


def test_two_benches_that_drew_apart_are_refused():
    ops = [_op([1, 3, 3, 4], idd=11.0), _op([1, 3.1, 3, 4], idd=11.1)]
    mismatch.check_draws(ops, [_sp(idd=11.0), _sp(idd=11.1)])
    with pytest.raises(MismatchError, match="sample 2 draws 11.1 mA in the op bench and 11.2"):
        mismatch.check_draws(ops, [_sp(idd=11.0), _sp(idd=11.2)])
    with pytest.raises(MismatchError, match="2 op samples against 1 sp samples"):
        mismatch.check_draws(ops, [_sp(idd=11.0)])


def _draws(n=30, seed=7):
    rng = np.random.default_rng(seed)
    base = np.array([1.1, 3.5, 3.2, 3.9])
    sigma = np.array([0.01, 0.08, 0.03, 0.05])
    rel = rng.standard_normal((n, 4)) * sigma
    currents = base * (1 + rel)
    return currents, rel


def test_the_spread_and_shares_of_known_draws():
    currents, rel = _draws()
    # S21 follows the output stage alone, 0.1 dB per percent
    ops = [_op(c) for c in currents]
    sps = [_sp(s21=17.0 + 10.0 * r[3], idd=sum(c)) for c, r in zip(currents, rel)]
    spread = mismatch.stage_spread(ops)
    assert spread["booster"][1] == pytest.approx(
        100 * np.std(currents[:, 1], ddof=1) / currents[:, 1].mean())
    share = mismatch.shares(ops, sps)
    assert share["slope_db"]["booster"] == pytest.approx(0.0, abs=1e-9)
    assert share["slope_db"]["output"] == pytest.approx(0.1 * currents[:, 3].mean() / 3.9,
                                                        rel=0.05)
    assert share["explained"] == pytest.approx(1.0)
    assert sum(share["idd"].values()) == pytest.approx(1.0, abs=0.3)
    assert max(share["idd"], key=share["idd"].get) == "booster"


@pytest.mark.parametrize("count", [0, 2])
def test_too_few_samples_are_refused(count):
    with pytest.raises(MismatchError, match=f"{count} samples are too few"):
        mismatch.spread([1.0] * count)


def test_a_fit_of_too_few_samples_is_refused():
    currents, _ = _draws(5)
    ops = [_op(c) for c in currents]
    with pytest.raises(MismatchError, match="5 samples cannot fit 4 stages"):
        mismatch.shares(ops, [_sp(idd=sum(c)) for c in currents])


def _rows(order):
    s21 = [16.5, 15.9, 16.2][::order]
    s11 = [-9.0, -8.5, -8.8][::order]
    idd = [14.1, 14.6, 14.3][::order]
    return {"tt": [_sp(s21=17.0 + d) for d in (0.1, -0.1, 0.0)],
            "ss_hot": [_sp(idd=i) for i in idd],
            "ff_cold": [_sp(s21_min=a, s11_max=b) for a, b in zip(s21, s11)]}


@pytest.mark.parametrize("order", [1, -1])
def test_sample_rows_take_the_worst_in_either_order(order):
    rows = mismatch.sample_rows(_rows(order))
    assert rows["s21_mismatch"][1] == 15.9
    assert rows["s11_mismatch"][1] == -8.5
    assert rows["idd_mismatch"][1] == 14.6
    assert rows["idd_mismatch"][0] == "ss_hot sample 2"
    assert rows["gain_spread"][1] == pytest.approx(0.1)


# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------

def _result(name, idd_hot=13.85, worst_idd=14.5, error=0.0, s21_min=15.8, one_draw=False,
            s11_worst=-8.7):
    nominal = {}
    for c in mismatch.ORDER:
        nominal[("sp", c)] = _sp(idd=idd_hot if c == "ss_hot" else 12.6, s21_min=s21_min)
        nominal[("sp", c)]["mu_min"] = 1.005
        nominal[("noise", c)] = {"nf_max_db": 6.1, "nf_4g_db": 5.8}
        nominal[("p1db", c)] = {"p1db_in_dbm": -24.5}
    samples = {("sp", "tt"): [_sp(s21=17.0 + d) for d in (0.1, -0.1, 0.0)],
               ("sp", "ss_hot"): [_sp(idd=i) for i in (worst_idd - 0.2, worst_idd, 14.0)],
               ("sp", "ff_cold"): [_sp(s21_min=16.0, s11_max=s11_worst)] * 3}
    errors = {c: {s: error for s in STAGE_NAMES} for c in mismatch.ORDER}
    return CaseResult(mismatch.Case(name, name, mismatch._replicas(), one_draw), nominal,
                      samples, {}, errors, {c: 0.2 for c in mismatch.ORDER})


def test_a_case_just_past_each_limit_is_judged_out():
    base = _result("one_finger")
    assert mismatch.judged(base, base, BOUNDS) == []
    assert mismatch.judged(_result("a", worst_idd=14.8), base, BOUNDS) == []
    assert "passes its limit" in mismatch.judged(_result("a", worst_idd=14.801), base, BOUNDS)[0]
    assert mismatch.judged(_result("a", error=5.0), base, BOUNDS) == []
    assert "booster +5.1 % off" in " ".join(mismatch.judged(_result("a", error=5.1), base,
                                                              BOUNDS))
    assert "S11 over the samples" in mismatch.judged(_result("a", s11_worst=-7.99), base,
                                                     BOUNDS)[0]
    assert "lowest S21 in band, dB misses at tt" in mismatch.judged(
        _result("a", s21_min=11.99), base, BOUNDS)


def test_a_row_that_the_base_misses_does_not_count():
    base = _result("one_finger", s21_min=11.9)
    assert mismatch.judged(_result("a", s21_min=11.5), base, BOUNDS) == []


@pytest.mark.parametrize("order", [1, -1])
def test_the_choice_spends_least_in_either_order(order):
    cases = [_result("one_finger", idd_hot=13.85), _result("cheap", idd_hot=13.70),
             _result("dear", idd_hot=14.2), _result("before", idd_hot=13.0, one_draw=True),
             _result("out", idd_hot=12.0, worst_idd=15.5)][::order]
    assert mismatch.choose(cases, BOUNDS).case.name == "cheap"


def test_no_kept_case_or_no_base_is_refused():
    with pytest.raises(MismatchError, match="no case 'one_finger'"):
        mismatch.choose([_result("a")], BOUNDS)
    with pytest.raises(MismatchError, match="no case keeps every row"):
        mismatch.choose([_result("one_finger", worst_idd=15.5)], BOUNDS)


def _slope(fitted, stepped):
    return {"tt": {mismatch.CHECKED: {"fitted": fitted, "stepped": stepped}}}


@pytest.mark.parametrize("fitted, stepped, agrees", [
    (0.0130, 0.0100, True), (0.0131, 0.0100, False), (0.0100, 0.0130, True),
    (0.0100, 0.0131, False), (0.0200, 0.0100, False), (-0.0100, 0.0100, False)])
def test_the_fit_is_held_to_the_stepped_slope_in_either_order(fitted, stepped, agrees):
    assert mismatch.slope_agrees(_slope(fitted, stepped)) is agrees


def _stepped_base():
    currents, rel = _draws()
    ops = [_op(c) for c in currents]
    sps = [_sp(s21=17.0 + 10.0 * r[3], idd=sum(c)) for c, r in zip(currents, rel)]
    base = _result("one_finger")
    for c in mismatch.SAMPLED:
        base.samples[("op", c)], base.samples[("sp", c)] = ops, sps
        base.nominal[("sp", c)]["s21_4g_db"] = 17.0
        base.nominal[("op", c)] = _op([1.1, 3.5, 3.2, 3.9])
    return base, ops, sps


def test_slopes_take_each_stepped_run_per_percent_of_its_current():
    base, ops, sps = _stepped_base()
    # the output current 4 % up moves S21 0.4 dB; the others move nothing
    stepped = {(c, s): (17.0, {"output": 3.9 * 1.04}.get(s, 1.05 * n))
               for c in mismatch.SAMPLED for s, n in zip(STAGE_NAMES, (1.1, 3.5, 3.2, 3.9))}
    for c in mismatch.SAMPLED:
        stepped[(c, "output")] = (17.4, 3.9 * 1.04)
    found = mismatch.slopes([base], stepped)
    assert found["tt"]["output"]["stepped"] == pytest.approx(0.1)
    assert found["tt"]["booster"]["stepped"] == pytest.approx(0.0)
    share = mismatch.current_shares(ops, sps, found["tt"])
    assert share["output"] == pytest.approx(1.0, rel=0.01)
    assert mismatch.slope_agrees(found)


def test_a_missing_stepped_run_or_base_is_refused():
    base, _, _ = _stepped_base()
    with pytest.raises(MismatchError, match="no stepped run of input at tt"):
        mismatch.slopes([base], {})
    with pytest.raises(MismatchError, match="no case 'one_finger' to take the slopes on"):
        mismatch.slopes([_result("a")], {})


# ------------------------------------------------------------------------------
# The committed study
# ------------------------------------------------------------------------------

def test_hand_sigma_agrees_with_the_samples_within_one_and_a_half():
    data = mismatch.read_table()
    for name, case in data["case"].items():
        for corner in mismatch.SAMPLED:
            for stage, hand, sampled in zip(STAGE_NAMES, case[f"hand_{corner}_pct"],
                                            case[f"sigma_{corner}_pct"]):
                ratio = hand / sampled
                assert 1 / mismatch.HAND_SPAN <= ratio <= mismatch.HAND_SPAN, \
                    (name, corner, stage, ratio)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="the fit over the samples reads the output stage's S21 slope at tt "
                   "1.44 times the stepped run's: it takes in other draws that move S21 along "
                   "with that current")
def test_the_fitted_slope_agrees_with_the_stepped_run():
    data = mismatch.read_table()
    k = STAGE_NAMES.index(mismatch.CHECKED)
    found = {"tt": {mismatch.CHECKED: {"fitted": data["slope"]["tt"]["fitted_db"][k],
                                       "stepped": data["slope"]["tt"]["stepped_db"][k]}}}
    assert mismatch.slope_agrees(found)


def test_the_drawing_is_the_chosen_case():
    chosen = mismatch.read_table()["chosen"]
    case = {c.name: c for c in mismatch.CASES}[chosen]
    assert case.replicas == lna.REPLICAS
    assert not case.one_draw


@pytest.mark.parametrize("text, words", [
    (None,                                     "does not exist"),
    ("chosen = 'x'\n",                         "the first line must say what generated it"),
    (f"# {mismatch.GENERATED}\nchosen = \n",   "is garbled"),
    (f"# {mismatch.GENERATED}\nchosen = 'x'\n", "names no chosen case"),
    (f"# {mismatch.GENERATED}\nchosen = 'a'\n[case.a]\nsigma_tt_pct = [1, 2]\n",
     "case a gives no sigma_tt_pct for each stage"),
    (f"# {mismatch.GENERATED}\nchosen = 'a'\n[case.a]\n" + "".join(
        f"{k}_{c}_pct = [1, 2, 3, 4]\n" for k in ("sigma", "hand") for c in mismatch.SAMPLED)
     + "[slope.tt]\nstepped_db = [0.1, 0.2]\n", "no stepped_db slope of each stage at tt"),
])
def test_a_missing_or_garbled_table_is_refused(tmp_path, text, words):
    path = tmp_path / "mismatch.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MismatchError, match=words):
        mismatch.read_table(path)
