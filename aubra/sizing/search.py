# ==============================================================================
# aubra/sizing/search.py
# Fixed-seed search for one sizing of the front end
# ==============================================================================
from __future__ import annotations

import math
from dataclasses import asdict, dataclass, fields

import numpy as np
from scipy.optimize import differential_evolution, minimize

from .devices import DeviceDataError
from .input_stage import SizingError
from .lna_model import BOOSTER_FIELDS, LnaSizing, evaluate

# limits of the binding rows, repeated only to judge predictions
S21_MIN_DB   = 12.0
S11_MAX_DB   = -8.0
NF_MAX_DB    = 6.5
P1DB_MIN_DBM = -25.0
IDD_MAX_MA   = 15.0

# Hold these margins: the hand model leaves out what the floorplan does not foresee, the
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

# The search's counts, and the fixed seeds it runs from, one process each
SEARCH = {"topology": "boosted", "popsize": 12, "generations": 300, "polish_rounds": 3,
          "polish_evaluations": 4000}
SEEDS  = (130, 231, 332, 433, 534, 635)

# scale of each row's violation, and the margin to its target within which it binds, in the
# row's unit
SCALE = {
    "s21":        1.0,     # dB
    "s11":        0.5,     # dB
    "p1db":       1.0,     # dB
    "idd":        0.5,     # mA
    "headroom":   0.05,    # V
    "gates":      0.05,    # V
    "m1_current": 0.05,    # mA
    "s21_ripple": 1.0,     # dB
    "nf":         1.0,     # dB
}
TOLERANCE = {
    "s21":        0.05,    # dB
    "s11":        0.05,    # dB
    "p1db":       0.05,    # dB
    "idd":        0.05,    # mA
    "headroom":   0.005,   # V
    "gates":      0.005,   # V
    "m1_current": 0.005,   # mA
    "s21_ripple": 0.05,    # dB
}

# Hold M1's DC current at ff_cold well above the signal current of a matched input at
# -25 dBm (0.36 mA peak), which Mcs's fixed current must carry
M1_CURRENT_MIN_FF_MA = 0.55


@dataclass(frozen=True)
class Targets:
    """The search's target for each row it holds, in the row's unit."""
    s21_db:        float = S21_TARGET_DB
    s11_db:        float = S11_TARGET_DB
    p1db_dbm:      float = P1DB_TARGET_DBM
    idd_ma:        float = IDD_TARGET_MA
    headroom_v:    float = HEADROOM_MIN_V
    gate_margin_v: float = 0.0
    m1_current_ma: float = M1_CURRENT_MIN_FF_MA
    s21_ripple_db: float = S21_RIPPLE_TARGET_DB


TARGETS = Targets()

# Ranges searched, (low, high, kind): each bound is a physical limit (the supply, the table's
# current densities, idd, a MiM's area), never a guess; CHOICES one of a list
CHOICES = {
    "mcs_l_um":        (0.15, 0.5, 1.0),
    "m1_gate":         ("mirror", "pullup"),
    "m1_l_um":         (0.15, 0.25),
    "m1_flavour":      ("standard", "lvt"),
    "booster_flavour": ("standard", "lvt"),
    "cascode_flavour": ("standard", "lvt"),
}
RANGES = {
    "m1_fingers":  (2,       48,      "int"),
    "i1_a":        (0.3e-3,  4.0e-3,  "log"),
    "mix1":        (0.0,     2.0,     "lin"),
    "rl1_ohm":     (50.0,    2000.0,  "log"),
    "mcs_fingers": (2,       200,     "int"),
    "rdeg_ohm":    (10.0,    1000.0,  "log"),
    "vds_cs_v":    (0.10,    0.80,    "lin"),
    "mb_fingers":  (4,       100,     "int"),
    "ib_a":        (0.5e-3,  8.0e-3,  "log"),
    "mixb":        (0.0,     2.0,     "lin"),
    "rlb_ohm":     (50.0,    2000.0,  "log"),
    "vxb_v":       (0.15,    0.90,    "lin"),
    "cbi_f":       (0.2e-12, 5e-12,   "log"),
    "cbo_f":       (0.2e-12, 5e-12,   "log"),
    "rbg_ohm":     (2e3,     100e3,   "log"),
    "m2_fingers":  (2,       60,      "int"),
    "i2_a":        (0.5e-3,  8.0e-3,  "log"),
    "mix2":        (0.0,     2.0,     "lin"),
    "rl2_ohm":     (40.0,    2000.0,  "log"),
    "m3_fingers":  (2,       60,      "int"),
    "i3_a":        (1.0e-3,  10.0e-3, "log"),
    "mix3":        (0.0,     2.0,     "lin"),
    "rl3_ohm":     (40.0,    2000.0,  "log"),
    "vx_v":        (0.15,    0.90,    "lin"),
    "cc_f":        (0.5e-12, 5e-12,   "log"),
    "cout_f":      (1e-12,   10e-12,  "log"),
}
BOOSTER_ONLY = BOOSTER_FIELDS
# Name a parameter on its range's edge within this share of the range
EDGE = 0.01
# Weigh a unit of violation as this many dB of NF: a sizing that holds every row wins
PENALTY_DB  = 10.0
INFEASIBLE  = 1e3

# ------------------------------------------------------------------------------
# Judging a sizing
# ------------------------------------------------------------------------------

def predict(sz: LnaSizing, devices, passives, points: int = 18,
            targets: Targets = TARGETS) -> dict:
    """Per corner and at each row's worst corner, with the violation of targets; violation
    inf where a device leaves the device table (no headroom)."""
    per = {}
    try:
        for c in ("ss_hot", "tt", "ff_cold"):
            per[c] = evaluate(sz, c, devices, passives, points)
    except (SizingError, DeviceDataError) as e:
        return {"violation": math.inf, "reason": str(e), "corners": per}
    rows = worst_rows(per)
    v = sum(violations(rows, targets=targets).values())
    return {"violation": v, "rows": rows, "corners": per,
            "nf_ss_hot_db": float(per["ss_hot"]["nf_db"].max()),
            "nf_max_db": rows["nf_max_db"]}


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
        "m1_current_ff_cold_ma": (per["ff_cold"]["currents_a"][1] * 1e3 if "ff_cold" in per
                                  else math.inf),
        "s21_ripple_max_db": max(float(np.max(per[c]["s21_db"]) - np.min(per[c]["s21_db"]))
                                 for c in per),
    }


def violations(rows: dict, targets: bool | Targets = False) -> dict:
    """Each row's excess over its limit (0 where it holds) over its SCALE; with targets (True
    for TARGETS), over the search's targets, and without NF, which the search minimises."""
    if not isinstance(targets, (bool, Targets)):
        raise SizingError(f"targets {targets!r} are neither a flag nor a Targets")
    on = targets is not False
    held = TARGETS if targets is True else targets
    s21 = held.s21_db if on else S21_MIN_DB
    s11 = held.s11_db if on else S11_MAX_DB
    p1db = held.p1db_dbm if on else P1DB_MIN_DBM
    idd = held.idd_ma if on else IDD_MAX_MA
    headroom = held.headroom_v if on else 0.0
    # a gate its bias circuit cannot make: no margin at the limit, the ceiling is physical
    gate = held.gate_margin_v if on else 0.0
    m1_current = held.m1_current_ma if on else M1_CURRENT_MIN_FF_MA
    out = {
        "s21":      max(0.0, s21 - rows["s21_min_db"]) / SCALE["s21"],
        "s11":      max(0.0, rows["s11_max_db"] - s11) / SCALE["s11"],
        "p1db":     max(0.0, p1db - rows["p1db_min_dbm"]) / SCALE["p1db"],
        "idd":      max(0.0, rows["idd_max_ma"] - idd) / SCALE["idd"],
        "headroom": max(0.0, headroom - rows["headroom_min_v"]) / SCALE["headroom"],
        "gates":    max(0.0, gate - rows["gate_margin_min_v"]) / SCALE["gates"],
        "m1_current": (max(0.0, m1_current - rows["m1_current_ff_cold_ma"])
                       / SCALE["m1_current"]),
    }
    if on:
        out["s21_ripple"] = (max(0.0, rows["s21_ripple_max_db"] - held.s21_ripple_db)
                             / SCALE["s21_ripple"])
    else:
        out["nf"] = max(0.0, rows["nf_max_db"] - NF_MAX_DB) / SCALE["nf"]
    return out


def margins(rows: dict, targets: Targets = TARGETS) -> dict:
    """Each held row's distance inside its target, in the row's unit; negative where missed."""
    return {
        "s21":        rows["s21_min_db"] - targets.s21_db,
        "s11":        targets.s11_db - rows["s11_max_db"],
        "p1db":       rows["p1db_min_dbm"] - targets.p1db_dbm,
        "idd":        targets.idd_ma - rows["idd_max_ma"],
        "headroom":   rows["headroom_min_v"] - targets.headroom_v,
        "gates":      rows["gate_margin_min_v"] - targets.gate_margin_v,
        "m1_current": rows["m1_current_ff_cold_ma"] - targets.m1_current_ma,
        "s21_ripple": targets.s21_ripple_db - rows["s21_ripple_max_db"],
    }


def failing(rows: dict) -> list[str]:
    """The rows that a prediction misses at their limits, with no margin."""
    return [k for k, v in violations(rows).items() if v > 0]


def score(p: dict) -> tuple:
    """Lower is better: violations first, then the highest NF over the corners."""
    if math.isinf(p["violation"]):
        return (math.inf, math.inf)
    return (round(p["violation"], 6), p["nf_max_db"])


def objective(p: dict) -> float:
    """One number for the optimisers: the highest NF, dB, plus PENALTY_DB per unit of
    violation; INFEASIBLE where a device leaves the table."""
    if math.isinf(p["violation"]):
        return INFEASIBLE
    return p["nf_max_db"] + PENALTY_DB * p["violation"]


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def space(topology: str) -> tuple[list[str], list[str]]:
    """(ranged names, choice names) searched for a topology."""
    if topology not in ("plain", "boosted"):
        raise SizingError(f"no search space for topology {topology!r}")
    keep = (lambda n: True) if topology == "boosted" else (lambda n: n not in BOOSTER_ONLY)
    return [n for n in RANGES if keep(n)], [n for n in CHOICES if keep(n)]


def decode(u, ranged: list[str], chosen: list[str], base: dict) -> LnaSizing:
    """The sizing at unit coordinates u, ranged names first, then choices, on base's fields."""
    u = np.clip(np.asarray(u, dtype=float), 0.0, 1.0)
    if len(u) != len(ranged) + len(chosen):
        raise SizingError(f"{len(u)} coordinates for {len(ranged) + len(chosen)} parameters")
    values = {}
    for x, name in zip(u, ranged):
        lo, hi, kind = RANGES[name]
        if kind == "int":
            values[name] = int(round(lo + x * (hi - lo)))
        elif kind == "log":
            values[name] = float(math.exp(math.log(lo) + x * (math.log(hi) - math.log(lo))))
        else:
            values[name] = float(lo + x * (hi - lo))
    for x, name in zip(u[len(ranged):], chosen):
        options = CHOICES[name]
        values[name] = options[min(int(x * len(options)), len(options) - 1)]
    return LnaSizing(**{**base, **values})


def encode(sz: LnaSizing, ranged: list[str], chosen: list[str]) -> np.ndarray:
    """Unit coordinates of a sizing, the inverse of decode at its grid points."""
    u = []
    for name in ranged:
        lo, hi, kind = RANGES[name]
        v = getattr(sz, name)
        u.append((math.log(v) - math.log(lo)) / (math.log(hi) - math.log(lo)) if kind == "log"
                 else (v - lo) / (hi - lo))
    for name in chosen:
        options = CHOICES[name]
        u.append((options.index(getattr(sz, name)) + 0.5) / len(options))
    return np.clip(np.array(u, dtype=float), 0.0, 1.0)


def edges(sz: LnaSizing, ranged: list[str]) -> list[str]:
    """The ranged parameters that sit within EDGE of either end of their range."""
    u = encode(sz, ranged, [])
    return [name for name, x in zip(ranged, u) if x < EDGE or x > 1 - EDGE]


def polish(u, ranged: list[str], chosen: list[str], cost, rounds: int, evaluations: int):
    """(u, its cost) after rounds of: Nelder-Mead over the continuous parameters with the rest
    held, then each whole number one step up and down, then each choice in turn."""
    u = np.array(u, dtype=float)
    best = cost(u)
    continuous = [i for i, name in enumerate(ranged) if RANGES[name][2] != "int"]
    whole = [i for i, name in enumerate(ranged) if RANGES[name][2] == "int"]
    for _ in range(rounds):
        def partial(x):
            trial = u.copy()
            trial[continuous] = x
            return cost(trial)
        found = minimize(partial, u[continuous], method="Nelder-Mead",
                         bounds=[(0.0, 1.0)] * len(continuous),
                         options={"maxfev": evaluations, "xatol": 1e-6, "fatol": 1e-7,
                                  "adaptive": True})
        if found.fun < best:
            u[continuous], best = found.x, found.fun
        for i in whole:
            lo, hi, _ = RANGES[ranged[i]]
            for step in (1 / (hi - lo), -1 / (hi - lo)):
                trial = u.copy()
                trial[i] = min(max(trial[i] + step, 0.0), 1.0)
                c = cost(trial)
                if c < best:
                    u, best = trial, c
        for j, name in enumerate(chosen):
            for k in range(len(CHOICES[name])):
                trial = u.copy()
                trial[len(ranged) + j] = (k + 0.5) / len(CHOICES[name])
                c = cost(trial)
                if c < best:
                    u, best = trial, c
    return u, best


def search(devices, passives, topology: str = "boosted", seed: int = 130, popsize: int = 12,
           generations: int = 300, polish_rounds: int = 3, polish_evaluations: int = 4000,
           points: int = 12, targets: Targets = TARGETS) -> tuple[LnaSizing, dict, dict]:
    """(sizing, its prediction on the 18-point band, log): scipy's differential evolution
    from a fixed seed over the ranges and choices, then polish. Counts, never seconds, end
    both."""
    base = {"topology": topology}
    ranged, chosen = space(topology)
    evaluated = [0]

    def cost(u):
        evaluated[0] += 1
        return objective(predict(decode(u, ranged, chosen, base), devices, passives, points,
                                 targets=targets))

    found = differential_evolution(cost, [(0.0, 1.0)] * (len(ranged) + len(chosen)), seed=seed,
                                   popsize=popsize, maxiter=generations, tol=0.0, atol=0.0,
                                   polish=False, init="latinhypercube", updating="deferred")
    best_u, _ = polish(found.x, ranged, chosen, cost, polish_rounds, polish_evaluations)
    best = decode(best_u, ranged, chosen, base)
    final = predict(best, devices, passives, 18, targets=targets)
    if math.isinf(final["violation"]):
        raise SizingError(f"no sizing of {evaluated[0]} evaluated kept every device on the "
                          f"table: {final['reason']}")
    return best, final, {"evaluated": evaluated[0], "seed": seed, "popsize": popsize,
                         "generations": generations, "polish_rounds": polish_rounds,
                         "polish": polish_evaluations, "edges": edges(best, ranged),
                         "topology": topology}


def as_dict(sz: LnaSizing) -> dict:
    return asdict(sz)


def field_names() -> list[str]:
    return [f.name for f in fields(LnaSizing)]
