"""The stages after the input: cascoded common-source gain stages with resistor loads, the
Friis cascade of their noise, and the output stage's compression.

After *A Novel CMOS Low-Noise Amplifier Design for 3.1- to 10.6-GHz Ultra-Wide-Band Wireless
Receivers* (Lu et al.), Section III.B (gain stages, staggered load poles: here real RC poles,
no inductors) and Section III.C (the following stages' noise, eq. 16, by Friis). Units as in
aubra.sizing.input_stage.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .input_stage import K_B, T0_K, SizingError, rc_load


@dataclass(frozen=True)
class GainStage:
    """A cascoded common-source stage: input device gm, sid, gds; cascode gm_c, gmb_c, gds_c;
    c_x at the cascode node (the input device's drain, the cascode's source); load r_load in
    parallel with c_load at the drain (the cascode's drain, the next stage's input, wiring)."""
    gm: float
    gm_c: float
    cgs: float
    cgd: float
    sid: float
    r_load: float
    c_load: float
    temp_k: float
    gds: float = 0.0
    gmb_c: float = 0.0
    gds_c: float = 0.0
    c_x: float = 0.0

    def gain(self, f):
        """Voltage gain gate to drain: -gm (r_load || c_load) times the share of the input
        device's current that enters the cascode. The cascode's source admits
        (gm_c + gmb_c + gds_c) / (1 + gds_c Z_L); the input device's gds and c_x take the rest."""
        z_l = rc_load(f, self.r_load, self.c_load)
        y_c = (self.gm_c + self.gmb_c + self.gds_c) / (1 + self.gds_c * z_l)
        share = y_c / (y_c + self.gds + 2j * np.pi * np.asarray(f) * self.c_x)
        return -self.gm * share * z_l

    def input_capacitance(self) -> float:
        """Cgs plus Cgd multiplied by the gain to the cascode's source, 1 + gm/gm_c (Miller)."""
        return self.cgs + self.cgd * (1 + self.gm / self.gm_c)

    def noise_voltage(self) -> float:
        """Input-referred noise voltage density at the gate, V^2/Hz: the input device's drain
        noise and the load's, each over gm^2 (the cascode's own channel noise returns to its
        source and is neglected below its source pole)."""
        return (self.sid + 4 * K_B * self.temp_k / self.r_load) / self.gm ** 2

    def pole_hz(self) -> float:
        return 1 / (2 * np.pi * self.r_load * self.c_load)


def stage_noise_factor(s_e, r_source):
    """Noise factor of a stage with input-referred noise voltage density s_e (V^2/Hz) driven
    from a source resistance r_source at 290 K: 1 + s_e / (4 k T0 r_source)."""
    r_source = np.asarray(r_source, dtype=float)
    if np.any(r_source <= 0):
        raise SizingError("a stage's source resistance must be positive")
    return 1 + np.asarray(s_e) / (4 * K_B * T0_K * r_source)


def friis(stages):
    """Noise factor of a cascade (Friis; Lu et al., Section III.C, eq. 16): stages is a list of
    (F_i, G_i), F_i the stage's noise factor from the source it sees and G_i its available
    power gain, ratios (numbers or arrays over frequency). F = F1 + sum (F_i - 1)/(G1...G_i-1)."""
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
    """Available power gain of a stage from the EMF transfer h_emf (open-circuit output volts
    per volt of source EMF), the source resistance and the output impedance: |h|^2 Rs / Re Zout."""
    return np.abs(h_emf) ** 2 * r_source / np.real(z_out)


def class_a_output_1db_dbm(i_dc, r_ac, v_swing, z_load=50.0):
    """Output 1 dB compression of a class-A stage into z_load, dBm: the smaller of the current
    limit (the drain current swinging to zero, amplitude i_dc r_ac) and the voltage limit
    (the drain's room to the stack's saturation, v_swing), taken at 0.8 of the clipping
    amplitude, where a soft clip has lost about 1 dB."""
    amp = 0.8 * min(i_dc * r_ac, v_swing)
    if amp <= 0:
        raise SizingError("the output stage has no linear swing")
    return 10 * np.log10(amp ** 2 / (2 * z_load) / 1e-3)
