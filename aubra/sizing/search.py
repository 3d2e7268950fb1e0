# ==============================================================================
# aubra/sizing/search.py
# Fixed-seed search for one sizing of the front end
# ==============================================================================
from __future__ import annotations

import math
from dataclasses import asdict, fields

import numpy as np

from .devices import DeviceDataError
from .input_stage import SizingError
from .lna_model import LnaSizing, evaluate

# limits of the binding rows, repeated only to judge predictions
S21_MIN_DB   = 12.0
S11_MAX_DB   = -8.0
NF_MAX_DB    = 6.5
P1DB_MIN_DBM = -25.0
IDD_MAX_MA   = 15.0

# Hold these margins: the hand model leaves out layout beyond the wiring allowances, the
# bias networks and mismatch
S21_TARGET_DB   = S21_MIN_DB + 1.0
S11_TARGET_DB   = S11_MAX_DB - 0.5
P1DB_TARGET_DBM = P1DB_MIN_DBM + 1.0
IDD_TARGET_MA   = IDD_MAX_MA - 1.0
HEADROOM_MIN_V  = 0.10
# Hold the in-band S21 ripple at every corner too: not a row, but the staggered poles of A
# Novel CMOS Low-Noise Amplifier Design for 3.1- to 10.6-GHz Ultra-Wide-Band Wireless
# Receivers, Section III.B, keep the gain flat
S21_RIPPLE_TARGET_DB = 3.0

# scale of each row's violation, in the row's unit
SCALE = {
    "s21":        1.0,     # dB
    "s11":        0.5,     # dB
    "p1db":       1.0,     # dB
    "idd":        0.5,     # mA
    "headroom":   0.05,    # V
    "gates":      0.05,    # V
    "s21_ripple": 1.0,     # dB
    "nf":         1.0,     # dB
}

# ranges searched, (low, high, kind); CHOICES one of a list
CHOICES = {"mcs_l_um": (0.15, 0.5), "m1_gate": ("mirror", "pullup")}
RANGES = {
    "m1_fingers":  (12,     48,     "int"),
    "i1_a":        (1.2e-3, 4.0e-3, "log"),
    "mix1":        (0.0,    2.0,    "lin"),
    "rl1_ohm":     (100.0,  600.0,  "log"),
    "mcs_fingers": (16,     128,    "int"),
    "rdeg_ohm":    (25.0,   400.0,  "log"),
    "vds_cs_v":    (0.25,   0.45,   "lin"),
    "m2_fingers":  (6,      40,     "int"),
    "i2_a":        (1.0e-3, 5.0e-3, "log"),
    "mix2":        (0.0,    2.0,    "lin"),
    "rl2_ohm":     (80.0,   500.0,  "log"),
    "m3_fingers":  (8,      48,     "int"),
    "i3_a":        (2.0e-3, 8.0e-3, "log"),
    "mix3":        (0.0,    2.0,    "lin"),
    "rl3_ohm":     (40.0,   400.0,  "log"),
    "vx_v":        (0.30,   0.55,   "lin"),
}

# ------------------------------------------------------------------------------
# Judging a sizing
# ------------------------------------------------------------------------------

def predict(sz: LnaSizing, devices, passives, points: int = 18) -> dict:
    """Per corner and at each row's worst corner; violation inf where a device leaves the
    device table (no headroom)."""
    per = {}
    try:
        for c in ("ss_hot", "tt", "ff_cold"):
            per[c] = evaluate(sz, c, devices, passives, points)
    except (SizingError, DeviceDataError) as e:
        return {"violation": math.inf, "reason": str(e), "corners": per}
    rows = worst_rows(per)
    v = sum(violations(rows, targets=True).values())
    return {"violation": v, "rows": rows, "corners": per,
            "nf_ss_hot_db": float(per["ss_hot"]["nf_db"].max())}


def worst_rows(per: dict) -> dict:
    """Each row at its worst corner and frequency: the least S21, P1dB, headroom and gate
    margin, the greatest S11, NF, idd and in-band S21 ripple."""
    if not per:
        raise SizingError("no corner to take a worst from")
    return {
        "s21_min_db": min(float(np.min(per[c]["s21_db"])) for c in per),
        "s11_max_db": max(float(np.max(per[c]["s11_db"])) for c in per),
        "nf_max_db": max(float(np.max(per[c]["nf_db"])) for c in per),
        "p1db_min_dbm": min(float(per[c]["p1db_dbm"]) for c in per),
        "idd_max_ma": max(float(per[c]["idd_ma"]) for c in per),
        "headroom_min_v": min(min(per[c]["headroom_v"].values()) for c in per),
        "gate_margin_min_v": min(min(per[c]["gate_margin_v"].values()) for c in per),
        "s21_ripple_max_db": max(float(np.max(per[c]["s21_db"]) - np.min(per[c]["s21_db"]))
                                 for c in per),
    }


def violations(rows: dict, targets: bool = False) -> dict:
    """Each row's excess over its limit (0 where it holds) over its SCALE; with targets, over
    the search's margins, and without NF, which the search minimises."""
    s21 = S21_TARGET_DB if targets else S21_MIN_DB
    s11 = S11_TARGET_DB if targets else S11_MAX_DB
    p1db = P1DB_TARGET_DBM if targets else P1DB_MIN_DBM
    idd = IDD_TARGET_MA if targets else IDD_MAX_MA
    headroom = HEADROOM_MIN_V if targets else 0.0
    out = {
        "s21":      max(0.0, s21 - rows["s21_min_db"]) / SCALE["s21"],
        "s11":      max(0.0, rows["s11_max_db"] - s11) / SCALE["s11"],
        "p1db":     max(0.0, p1db - rows["p1db_min_dbm"]) / SCALE["p1db"],
        "idd":      max(0.0, rows["idd_max_ma"] - idd) / SCALE["idd"],
        "headroom": max(0.0, headroom - rows["headroom_min_v"]) / SCALE["headroom"],
        # a gate its bias circuit cannot make: no margin, the ceiling is physical
        "gates":    max(0.0, -rows["gate_margin_min_v"]) / SCALE["gates"],
    }
    if targets:
        out["s21_ripple"] = (max(0.0, rows["s21_ripple_max_db"] - S21_RIPPLE_TARGET_DB)
                             / SCALE["s21_ripple"])
    else:
        out["nf"] = max(0.0, rows["nf_max_db"] - NF_MAX_DB) / SCALE["nf"]
    return out


def failing(rows: dict) -> list[str]:
    """The rows that a prediction misses at their limits, with no margin."""
    return [k for k, v in violations(rows).items() if v > 0]


def score(p: dict) -> tuple:
    """Lower is better: violations first, then NF at ss_hot."""
    if math.isinf(p["violation"]):
        return (math.inf, math.inf)
    return (round(p["violation"], 6), p["nf_ss_hot_db"])


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def _draw(rng, name):
    if name in CHOICES:
        return CHOICES[name][int(rng.integers(0, len(CHOICES[name])))]
    lo, hi, kind = RANGES[name]
    if kind == "int":
        return int(rng.integers(lo, hi + 1))
    if kind == "log":
        return float(math.exp(rng.uniform(math.log(lo), math.log(hi))))
    return float(rng.uniform(lo, hi))


def _step(value, name, factor):
    """value moved by factor: an int by at least 1, a log range times factor, a linear range
    by (factor - 1) / 2 of its span; held inside the range."""
    lo, hi, kind = RANGES[name]
    if kind == "int":
        new = int(round(value * factor)) if factor != 1 else value
        new = new if new != value else value + (1 if factor > 1 else -1)
    elif kind == "log":
        new = value * factor
    else:
        new = value + (hi - lo) * (factor - 1) / 2
    return min(max(new, lo), hi)


def refine(best: LnaSizing, best_p: dict, devices, passives, rounds: int, points: int):
    """(best, its prediction, sizings evaluated) after rounds of steps of each parameter up and
    down, then each choice; the factor's excess over 1 halves after a round without gain."""
    tried = 0
    factor = 1.25
    for _ in range(rounds):
        improved = False
        for name in RANGES:
            for f in (factor, 1 / factor):
                cand = best.with_(**{name: _step(getattr(best, name), name, f)})
                p = predict(cand, devices, passives, points)
                tried += 1
                if score(p) < score(best_p):
                    best, best_p, improved = cand, p, True
        for name, options in CHOICES.items():
            for o in options:
                cand = best.with_(**{name: o})
                p = predict(cand, devices, passives, points)
                tried += 1
                if score(p) < score(best_p):
                    best, best_p, improved = cand, p, True
        if not improved:
            factor = 1 + (factor - 1) / 2
    return best, best_p, tried


def search(devices, passives, samples: int = 3000, keep: int = 6, rounds: int = 10,
           seed: int = 130, points: int = 12) -> tuple[LnaSizing, dict, dict]:
    """(sizing, its prediction on the 18-point band, log of counts): fixed-seed draws, the keep
    best refined, the best of those."""
    rng = np.random.default_rng(seed)
    base = LnaSizing()
    drawn = []
    for _ in range(samples):
        cand = base.with_(**{k: _draw(rng, k) for k in (*RANGES, *CHOICES)})
        drawn.append((score(predict(cand, devices, passives, points)), len(drawn), cand))
    drawn.sort(key=lambda x: (x[0], x[1]))
    tried = samples
    results = []
    for sc, _, cand in drawn[:keep]:
        if math.isinf(sc[0]):
            break
        best, best_p, n = refine(cand, predict(cand, devices, passives, points), devices,
                                 passives, rounds, points)
        tried += n + 1
        results.append((score(best_p), len(results), best))
    if not results:
        raise SizingError(f"no drawn sizing of {samples} kept every device on the table")
    results.sort(key=lambda x: (x[0], x[1]))
    best = results[0][2]
    final = predict(best, devices, passives, 18)
    return best, final, {"evaluated": tried, "samples": samples, "keep": keep,
                         "rounds": rounds, "seed": seed}


def as_dict(sz: LnaSizing) -> dict:
    return asdict(sz)


def field_names() -> list[str]:
    return [f.name for f in fields(LnaSizing)]
