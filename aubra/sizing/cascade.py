# ==============================================================================
# aubra/sizing/cascade.py
# Gain stages and their Friis cascade
# ==============================================================================
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .input_stage import K_B, T0_K, SizingError, rc_load

# ------------------------------------------------------------------------------
# Cascoded common-source stage
# ------------------------------------------------------------------------------
# A Novel CMOS Low-Noise Amplifier Design for 3.1- to 10.6-GHz Ultra-Wide-Band
# Wireless Receivers, Section III.B

# Take the paper's staggered load poles as real RC poles: the loads are resistors
@dataclass(frozen=True)
class GainStage:
    gm:     float
    gm_c:   float              # the cascode's
    cgs:    float
    cgd:    float
    sid:    float
    r_load: float              # at the cascode's drain
    c_load: float              # with the next stage's input and wiring
    temp_k: float
    gds:    float = 0.0
    gmb_c:  float = 0.0
    gds_c:  float = 0.0
    c_x:    float = 0.0        # at the cascode node

    def gain(self, f):
        """Gate to drain: -gm (r_load || c_load) times the share of the input device's current
        that enters the cascode's source, (gm_c + gmb_c + gds_c) / (1 + gds_c Z_L)."""
        z_l = rc_load(f, self.r_load, self.c_load)
        y_c = (self.gm_c + self.gmb_c + self.gds_c) / (1 + self.gds_c * z_l)
        share = y_c / (y_c + self.gds + 2j * np.pi * np.asarray(f) * self.c_x)
        return -self.gm * share * z_l

    def input_capacitance(self) -> float:
        # Miller: Cgd times the gain to the cascode's source, 1 + gm/gm_c
        return self.cgs + self.cgd * (1 + self.gm / self.gm_c)

    def noise_voltage(self) -> float:
        """Input-referred noise density at the gate, V^2/Hz, of the input device and the load."""
        # the cascode's own channel noise returns to its source: neglected below its source pole
        return (self.sid + 4 * K_B * self.temp_k / self.r_load) / self.gm ** 2

    def pole_hz(self) -> float:
        return 1 / (2 * np.pi * self.r_load * self.c_load)


# ------------------------------------------------------------------------------
# Noise of the cascade
# ------------------------------------------------------------------------------
# Section III.C, eq. 16

def stage_noise_factor(s_e, r_source):
    """1 + s_e / (4 k T0 r_source), s_e the input-referred noise density in V^2/Hz."""
    r_source = np.asarray(r_source, dtype=float)
    if np.any(r_source <= 0):
        raise SizingError("a stage's source resistance must be positive")
    return 1 + np.asarray(s_e) / (4 * K_B * T0_K * r_source)


def friis(stages):
    """F of a cascade of (F_i, G_i) pairs, G_i the available power gain, ratios (numbers or
    arrays over frequency): F1 + sum (F_i - 1)/(G1...G_i-1)."""
    if not stages:
        raise SizingError("friis needs at least one stage")
    total = None
    gain = 1.0
    for i, st in enumerate(stages):
        if len(st) != 2:
            raise SizingError(f"stage {i + 1} is not a pair (F, G)")
        f_i, g_i = (np.asarray(x, dtype=float) for x in st)
        if np.any(f_i < 1):
            raise SizingError(f"stage {i + 1} has a noise factor under 1: {f_i}")
        if np.any(g_i <= 0):
            raise SizingError(f"stage {i + 1} has an available gain that is not positive: {g_i}")
        total = f_i if total is None else total + (f_i - 1) / gain
        gain = gain * g_i
    return total


def available_gain(h_emf, r_source, z_out):
    """|h|^2 Rs / Re Zout, h the open-circuit output volts per volt of source EMF."""
    return np.abs(h_emf) ** 2 * r_source / np.real(z_out)
