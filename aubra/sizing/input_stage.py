"""The common-gate input stage: its input impedance, S11 at the pad, and its noise factor.

After *A Novel CMOS Low-Noise Amplifier Design for 3.1- to 10.6-GHz Ultra-Wide-Band Wireless
Receivers* (Lu et al.), Section III.A (input matching, eq. 2-7) and Section III.C (noise,
eq. 8-17), with the source inductor of the paper replaced by a degenerated nfet current source
(the plan, section 2) and the load a resistor. Units: hertz, siemens, ohms, farads, kelvin,
A^2/Hz for current noise densities.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, replace

import numpy as np

K_B = 1.380649e-23      # J/K
T0_K = 290.0            # the noise figure's reference temperature
Z0_OHM = 50.0
BAND_HZ = (3.1e9, 4.8e9)
BAND_POINTS = 18        # the specification's grid: at least 18 points across the band


class SizingError(ValueError):
    """A sizing input that cannot give a figure: a non-physical value or an empty sweep."""


def band(points: int = BAND_POINTS) -> np.ndarray:
    """The in-band frequency grid of the s11, s21 and nf rows, Hz."""
    if points < 2:
        raise SizingError("a band needs at least two points")
    return np.linspace(BAND_HZ[0], BAND_HZ[1], points)


def parallel(*z):
    """Impedances in parallel; an infinite one is an open."""
    y = sum(0 if np.all(np.isinf(zk)) else 1 / np.asarray(zk, dtype=complex) for zk in z)
    return 1 / y


def rc_load(f, r, c):
    """A resistor r in parallel with a capacitance c, ohms."""
    return r / (1 + 2j * np.pi * np.asarray(f) * r * c)


def input_impedance(f, gm, gmb, ro, cgs, csb, c_extra, zl, zin_next, g_extra=0.0):
    """Zin at the source s1 of the common-gate device, ohms (Lu et al., Section III.A, eq. 2):
    (ZL' + ro) / (1 + (gm + gmb) ro) with ZL' the load in parallel with the next stage's input,
    then in parallel with the shunt at s1: Cgs + Csb of the device, c_extra (the current
    source's drain, wiring) and g_extra (the current source's output conductance)."""
    for name, v in (("gm", gm), ("ro", ro)):
        if not np.all(np.asarray(v) > 0):
            raise SizingError(f"{name} must be positive, got {v}")
    w = 2 * np.pi * np.asarray(f)
    z_load = parallel(zl, zin_next)
    z_cg = (z_load + ro) / (1 + (gm + gmb) * ro)
    return 1 / (1 / z_cg + 1j * w * (cgs + csb + c_extra) + g_extra)


def pad_impedance(f, z_s1, cin, cpad):
    """What the 50 ohm port sees: cpad to ground at the pad, then the coupling capacitor Cin
    in series with the stage's input."""
    w = 2 * np.pi * np.asarray(f)
    return 1 / (1j * w * cpad + 1 / (z_s1 + 1 / (1j * w * cin)))


def s11_db(z, z0=Z0_OHM):
    """|S11| in dB of an impedance z against z0."""
    gamma = (np.asarray(z) - z0) / (np.asarray(z) + z0)
    return 20 * np.log10(np.abs(gamma))


def degenerated_source(gm, gds, sid, rdeg, temp_k):
    """Output conductance (S) and output noise current density (A^2/Hz) of an nfet current
    source with a degeneration resistor rdeg: the channel's noise and the resistor's both
    divided by (1 + gm rdeg)^2, the resistor's carried by gm."""
    loop = 1 + gm * rdeg
    g_out = gds / (1 + (gm + gds) * rdeg)
    s_out = (sid + gm ** 2 * 4 * K_B * temp_k * rdeg) / loop ** 2
    return g_out, s_out


@dataclass(frozen=True)
class CGStage:
    """The input stage as a small-signal circuit: pad (rs, cpad), Cin, s1, M1 to d1, Rl1 at d1.

    M1: gm, gmb, gds, cgs, csb (at s1), cgd + cdb (at d1, gate at AC ground), sid (its drain
    noise current density). At s1 also: c_s (current-source drain and wiring), g_s and s_s (the
    current source's output conductance and noise density). At d1: rl, c_d (next stage's
    input and wiring), r_b (next stage's gate-bias resistor, noise at temp_k; inf for none).
    """
    gm: float
    gmb: float
    gds: float
    cgs: float
    csb: float
    cgd: float
    cdb: float
    sid: float
    c_s: float
    g_s: float
    s_s: float
    rl: float
    c_d: float
    r_b: float
    cin: float
    cpad: float
    temp_k: float
    rs: float = Z0_OHM

    def with_(self, **kw) -> "CGStage":
        return replace(self, **kw)


def _solve(f, st: CGStage):
    """Node voltages (pad, s1, d1) for unit currents injected at each node: the 3x3 impedance
    matrix Z[k][i, j] = v_i for 1 A into node j, at each frequency k."""
    w = 2 * np.pi * np.asarray(f, dtype=float).reshape(-1)
    n = len(w)
    y = np.zeros((n, 3, 3), dtype=complex)
    g_in = 1 / st.rs
    g_m = st.gm + st.gmb
    y_cin = 1j * w * st.cin
    y_l = 1 / st.rl + (0 if np.isinf(st.r_b) else 1 / st.r_b) + 1j * w * (st.cgd + st.cdb + st.c_d)
    # pad
    y[:, 0, 0] = g_in + 1j * w * st.cpad + y_cin
    y[:, 0, 1] = -y_cin
    # s1: Cin, its shunt, and the channel current drain->source i = -g_m vs + gds (vd - vs)
    y[:, 1, 0] = -y_cin
    y[:, 1, 1] = y_cin + 1j * w * (st.cgs + st.csb + st.c_s) + st.g_s + g_m + st.gds
    y[:, 1, 2] = -st.gds
    # d1
    y[:, 2, 1] = -g_m - st.gds
    y[:, 2, 2] = y_l + st.gds
    return np.linalg.inv(y)


def cg_response(f, st: CGStage) -> dict:
    """The stage's transfer and noise at frequencies f.

    Returns: h (v(d1) per volt of source EMF), z_pad (impedance at the pad), z_s1, z_out
    (impedance at d1 with the source in place), and the output noise density at d1 (V^2/Hz)
    of each source: 'source' (rs at T0), 'm1', 'current_source', 'load' (Rl1 and Rb at temp_k).
    """
    z = _solve(f, st)
    kt = 4 * K_B * st.temp_k
    h = z[:, 2, 0] / st.rs                 # EMF e in series with rs = e/rs into the pad
    noise = {
        "source": np.abs(z[:, 2, 0]) ** 2 * 4 * K_B * T0_K / st.rs,
        # M1's channel noise flows d1 -> s1 inside the device: out of d1, into s1
        "m1": np.abs(z[:, 2, 1] - z[:, 2, 2]) ** 2 * st.sid,
        "current_source": np.abs(z[:, 2, 1]) ** 2 * st.s_s,
        "load": np.abs(z[:, 2, 2]) ** 2 * kt * (1 / st.rl + (0 if np.isinf(st.r_b) else 1 / st.r_b)),
    }
    # impedance into the pad with the source removed: 1/(1/Z00 - 1/rs)
    z_pad = 1 / (1 / z[:, 0, 0] - 1 / st.rs)
    w = 2 * np.pi * np.asarray(f, dtype=float).reshape(-1)
    z_s1_ext = 1 / (1 / z[:, 1, 1] - 1 / (1 / (1j * w * st.cin) + parallel(st.rs, 1 / (1j * w * st.cpad))))
    return {"h": h, "z_pad": z_pad, "z_s1": z_s1_ext, "z_out": z[:, 2, 2], "noise": noise}


def noise_factor_cg(f, st: CGStage) -> tuple[np.ndarray, dict]:
    """Noise factor of the input stage at d1 (Lu et al., Section III.C, eq. 11-17, with the
    current-source and load terms of the plan): total output noise over the source's part, the
    source at 290 K and every internal source at the stage's temperature. Returns F and each
    term's share of F (source 1, then m1, current_source, load), ratios."""
    r = cg_response(f, st)
    src = r["noise"]["source"]
    if not np.all(src > 0):
        raise SizingError("the source's noise does not reach d1: no gain from rfin to d1")
    shares = {k: v / src for k, v in r["noise"].items()}
    return sum(shares.values()), shares


def scaled_stages(st: CGStage, gms, scale_caps: bool = True) -> list[CGStage]:
    """The input device widened or narrowed at a fixed current density, so that gm takes each
    value of gms: gmb, gds, its noise and (when scale_caps) Cgs, Csb, Cgd and Cdb scale with gm."""
    out = []
    for g in np.asarray(gms, dtype=float):
        k = g / st.gm
        out.append(st.with_(gm=g, gmb=st.gmb * k, gds=st.gds * k, sid=st.sid * k,
                            **({"cgs": st.cgs * k, "csb": st.csb * k, "cgd": st.cgd * k,
                                "cdb": st.cdb * k} if scale_caps else {})))
    return out


def s11_versus_gm(f, stages, limit_db: float = -8.0) -> dict:
    """Lu et al., Section III.A, Fig. 5: the highest in-band |S11| against the input device's gm,
    over a sequence of stages in rising gm (from scaled_stages, or built from the device table
    at each width). Returns the sweep, the optimum gm (lowest worst-case |S11|), and the gm
    range whose worst case stays at or under limit_db (window_edges: -inf or +inf for an edge
    beyond the sweep, nan where no gm meets it; the outer edges where the window has holes)."""
    stages = list(stages)
    gms = np.array([s.gm for s in stages], dtype=float)
    if len(gms) < 3 or np.any(np.diff(gms) <= 0):
        raise SizingError("the gm sweep needs at least three stages in rising gm")
    worst = np.array([np.max(s11_db(cg_response(f, s)["z_pad"])) for s in stages])
    best = int(np.argmin(worst))
    lo, hi = window_edges(gms, worst, limit_db)
    return {"gm_s": gms, "s11_max_db": worst, "gm_opt_s": float(gms[best]),
            "s11_opt_db": float(worst[best]), "gm_low_s": lo, "gm_high_s": hi}


def window_edges(x, y, limit):
    """The lowest and highest x at which y <= limit, on straight lines between the points that
    straddle it: -inf or +inf for an edge that lies beyond the sweep, (nan, nan) where y
    never meets the limit."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    ok = y <= limit
    if not ok.any():
        return (float("nan"), float("nan"))
    i0 = int(np.argmax(ok))
    i1 = len(ok) - 1 - int(np.argmax(ok[::-1]))
    lo = -math.inf if i0 == 0 else float(np.interp(limit, [y[i0], y[i0 - 1]], [x[i0], x[i0 - 1]]))
    hi = math.inf if i1 == len(x) - 1 else float(
        np.interp(limit, [y[i1], y[i1 + 1]], [x[i1], x[i1 + 1]]))
    return (lo, hi)
