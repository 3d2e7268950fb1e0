# ==============================================================================
# aubra/sizing/bias.py
# Bias block's PTAT and CTAT currents over corners
# ==============================================================================
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .input_stage import SizingError
from .passives import PassivesTable

CORNER_TEMP_C   = {"tt": 27.0, "ss_hot": 125.0, "ff_cold": -40.0}
IREF_NOMINAL_UA = 50.0
IREF_WINDOW_UA  = (37.5, 62.5)
PTAT_FAMILY     = "xhigh_po"


# ------------------------------------------------------------------------------
# Branches and mixes
# ------------------------------------------------------------------------------

def branches(table: PassivesTable, corner: str, temp_c: float | None = None,
             ctat_family: str = PTAT_FAMILY, pnp_ratio: int = 8) -> tuple[float, float]:
    """(PTAT, CTAT) currents, delta VBE over the xhigh_po sheet and VBE over the CTAT family's,
    each relative to itself at tt, 27 C."""
    t = CORNER_TEMP_C[corner] if temp_c is None else temp_c
    ref = table.at("tt", 27.0)
    row = table.at(corner, t)
    if pnp_ratio not in (1, 8):
        raise SizingError("the table holds delta VBE for the 1:8 pair only (and 1:1 is zero)")
    p_ref = ref["dvbe_v"] / table.sheet_ohm("tt", 27.0, PTAT_FAMILY)
    # a 1:1 pair has no delta VBE: the PTAT branch carries nothing
    p = 0.0 if pnp_ratio == 1 else row["dvbe_v"] / table.sheet_ohm(corner, t, PTAT_FAMILY)
    c_ref = ref["vbe_v"] / table.sheet_ohm("tt", 27.0, ctat_family)
    c = row["vbe_v"] / table.sheet_ohm(corner, t, ctat_family)
    return p / p_ref, c / c_ref


def mixed(table, corner, weight_ptat, temp_c=None, ctat_family=PTAT_FAMILY, pnp_ratio=8):
    """weight_ptat parts PTAT and (1 - weight_ptat) parts CTAT, relative to tt, 27 C."""
    p, c = branches(table, corner, temp_c, ctat_family, pnp_ratio)
    # a weight above 1 subtracts CTAT current: a mirror leg that sinks it
    return weight_ptat * p + (1 - weight_ptat) * c


# ------------------------------------------------------------------------------
# Reference
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Reference:
    ctat_family: str
    weight_ptat: float
    var_pct:     float     # (max - min) / I(27 C) over -40..125 C at tt, percent


def reference_weight(table: PassivesTable, ctat_family: str = PTAT_FAMILY,
                     steps: int = 401) -> Reference:
    """The PTAT weight, on a grid of steps from 0 to 1, that makes the reference flattest over
    temperature at tt."""
    temps = table.temps("tt")
    best = None
    for w in np.linspace(0.0, 1.0, steps):
        i = np.array([mixed(table, "tt", w, t, ctat_family) for t in temps])
        var = (i.max() - i.min()) / mixed(table, "tt", w, 27.0, ctat_family)
        if best is None or var < best[1]:
            best = (float(w), float(var))
    return Reference(ctat_family, best[0], 100 * best[1])


def iref_ua(table, ref: Reference, corner: str, pnp_ratio: int = 8) -> float:
    """The reference at the corner's own temperature, uA, for 50 uA at tt, 27 C."""
    return IREF_NOMINAL_UA * mixed(table, corner, ref.weight_ptat, None, ref.ctat_family, pnp_ratio)


# ------------------------------------------------------------------------------
# Stage mixes
# ------------------------------------------------------------------------------

def best_mix(table, targets: dict, ctat_family: str = PTAT_FAMILY,
             weights=np.linspace(0.0, 2.0, 401)) -> tuple[float, float]:
    """(weight, largest error in dB of current) of the mix that best follows targets (corner to
    current relative to tt), least largest error in log."""
    if "tt" not in targets or len(targets) < 2:
        raise SizingError("a mix needs the tt target and at least one other corner")
    best = None
    for w in weights:
        err = max(abs(20 * np.log10(max(mixed(table, c, w, None, ctat_family), 1e-12) / t))
                  for c, t in targets.items())
        if best is None or err < best[1]:
            best = (float(w), float(err))
    return best
