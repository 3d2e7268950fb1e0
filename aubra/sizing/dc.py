# ==============================================================================
# aubra/sizing/dc.py
# Input stack's DC point with its gate voltages held
# ==============================================================================
from __future__ import annotations

import math

import numpy as np
from scipy.optimize import brentq

from .devices import DeviceDataError
from .input_stage import SizingError
from .lna_model import CORNERS, FINGER_UM, MODELS, VDS_MAX_V, VDS_MIN_V, device_at

DENSITIES_A_PER_UM = np.geomspace(1e-9, 3e-4, 96)
VGS_STEPS          = 40


class UnderTable(SizingError):
    """A drain voltage under the table's lowest: the device is deeper in triode than it holds."""


class AboveTable(SizingError):
    """A gate voltage above the table's highest current at the device's Vds and Vsb."""


def current_at(devices, corner, l_um, fingers, vgs_v, vds_v, vsb_v, flavour="standard"):
    """Drain current, A, of a device at a gate voltage: the table read the other way, log Id
    against Vgs at the device's Vds and Vsb. Under the table's lowest Vgs the device is cut
    off (0 A); SizingError above its highest."""
    w_um = fingers * FINGER_UM
    if not VDS_MIN_V <= vds_v:
        raise UnderTable(f"Vds {vds_v:.3f} V at {corner} is under the table's {VDS_MIN_V} V")
    vds_v = min(vds_v, VDS_MAX_V)
    points = []
    for density in DENSITIES_A_PER_UM:
        try:
            d = device_at(devices, corner, l_um, w_um, density * w_um, vds_v, vsb_v=vsb_v,
                          model=MODELS[flavour])
        except DeviceDataError:
            continue
        points.append((d.vgs_v, math.log(density * w_um)))
    if len(points) < 2:
        raise SizingError(f"no current of the table meets Vds {vds_v:.3f} V, Vsb {vsb_v:.3f} V "
                          f"at {corner}")
    vgs, log_i = (np.array(x) for x in zip(*points))
    if vgs_v < vgs[0]:
        return 0.0
    if vgs_v > vgs[-1]:
        raise AboveTable(f"Vgs {vgs_v:.3f} V lies above the table's {vgs[-1]:.3f} V at "
                          f"{corner}")
    return float(math.exp(np.interp(vgs_v, vgs, log_i)))


def _self_consistent(current_of, i_max):
    """The current i with i = current_of(i), current_of falling in i, between 1 nA and i_max.
    A current that would take the device under the table counts as one it cannot carry, one
    whose gate lies above the table as one it carries with room to spare."""
    def gap(i):
        try:
            return current_of(i) - i
        except UnderTable:
            return -i
        except AboveTable:
            return 1.0
    lo, hi = 1e-9, i_max
    if gap(lo) < 0:
        raise SizingError("the stack carries no current")
    if gap(hi) > 0:
        raise SizingError(f"the stack carries more than {i_max * 1e3:.2f} mA")
    return brentq(gap, lo, hi, xtol=1e-10, rtol=1e-9)


def held_input_bias(sz, corner, devices, rl1, rdeg, vg_cs, vg1, i_max, steps=VGS_STEPS):
    """(i1, v_s1) of the input stack with Mcs's gate at vg_cs and M1's at vg1, held as the
    bias block holds them: Mcs and M1 must carry one current, Mcs in triode included."""
    vdd = CORNERS[corner][0]

    def mcs_current(v_s1):
        def at(i):
            v_cs = i * rdeg
            return current_at(devices, corner, sz.mcs_l_um, sz.mcs_fingers, vg_cs - v_cs,
                              v_s1 - v_cs, v_cs)
        return _self_consistent(at, i_max)

    def m1_current(v_s1):
        def at(i):
            return current_at(devices, corner, sz.m1_l_um, sz.m1_fingers, vg1 - v_s1,
                              vdd - i * rl1 - v_s1, v_s1, sz.m1_flavour)
        return _self_consistent(at, i_max)

    # scan s1 for the crossing, then close on it
    gaps = []
    for v_s1 in np.linspace(0.05, vg1 - 0.2, steps):
        try:
            gaps.append((v_s1, mcs_current(v_s1) - m1_current(v_s1)))
        except SizingError:
            continue
    for (a, ga), (b, gb) in zip(gaps, gaps[1:]):
        if ga <= 0 <= gb:
            v_s1 = brentq(lambda v: mcs_current(v) - m1_current(v), a, b, xtol=1e-6)
            return m1_current(v_s1), v_s1
    raise SizingError(f"no s1 at {corner} lets Mcs and M1 carry one current with their gates "
                      f"at {vg_cs:.3f} and {vg1:.3f} V")

