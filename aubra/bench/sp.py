# ==============================================================================
# aubra/bench/sp.py
# S-parameters, stability and supply current of the LNA core
# ==============================================================================
from __future__ import annotations

import math
from pathlib import Path

import numpy as np
import skrf

from ..netlist import render
from . import BenchError, parse_figures, run_ngspice, spice_number
from .lna import (BAND_POINTS, BAND_START_HZ, BAND_STOP_HZ, CENTRE_HZ, FRONT_END, FULL_GAIN,
                  MATCH_HZ, REFERENCE_OHM, BiasInputs, add_bias_argument, add_cell_argument,
                  add_word_argument, band_indices, bias_inputs, check_increasing,
                  check_reference, deck_values, ghz, pad_capacitance, point_at)

HELP    = "S-parameters in band, mu to 20 GHz and supply current of lna or lna_core"
FIGURES = ["s21_min_db", "s11_max_db", "s12_max_db", "s21_4g_db", "mu_min", "idd_ma"]

WIDE_START_HZ = 1e8
WIDE_STOP_HZ  = 2e10
WIDE_POINTS   = 200           # 0.1 GHz steps
BAND_FILE     = "sp_band.s2p"
WIDE_FILE     = "sp_wide.s2p"


def add_arguments(parser) -> None:
    add_cell_argument(parser)
    add_word_argument(parser)
    add_bias_argument(parser)


def deck(env: dict, bias: BiasInputs, cpad_f: float, cell: str = FRONT_END,
         word: int = FULL_GAIN) -> str:
    return render("bench_sp.sp.j2", **deck_values(env, bias, cpad_f, cell, word),
                  reference_ohm=spice_number(REFERENCE_OHM), band_points=BAND_POINTS,
                  band_start_hz=spice_number(BAND_START_HZ),
                  band_stop_hz=spice_number(BAND_STOP_HZ), band_file=BAND_FILE,
                  wide_points=WIDE_POINTS, wide_start_hz=spice_number(WIDE_START_HZ),
                  wide_stop_hz=spice_number(WIDE_STOP_HZ), wide_file=WIDE_FILE)


# ------------------------------------------------------------------------------
# Touchstone
# ------------------------------------------------------------------------------

def read_touchstone(path: Path) -> skrf.Network:
    """A 2-port at 50 ohm, its frequencies increasing and every value finite."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"ngspice wrote no {path.name}")
    if not path.read_bytes().strip():
        raise BenchError(f"{path.name} is empty")
    # Catch any error: scikit-rf raises many kinds on a garbled file
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        reason = str(error).splitlines()[0] if str(error) else type(error).__name__
        raise BenchError(f"{path.name} is garbled: {reason}") from None
    if network.nports != 2:
        raise BenchError(f"{path.name} is a {network.nports}-port file, not a 2-port")
    if len(network.f) == 0:
        raise BenchError(f"{path.name} holds no frequency point")
    # Hold each point to one line: scikit-rf reads the numbers as one stream, so a short row
    # and a long one would pass
    fields = 1 + 2 * network.nports ** 2
    rows = [line.split() for line in path.read_text(errors="replace").splitlines()
            if line.strip() and line.strip()[0] not in "!#"]
    for row in rows:
        if len(row) != fields:
            raise BenchError(f"{path.name}: a row of {len(row)} numbers, not {fields}: "
                             f"{' '.join(row)[:60]!r}")
    if len(rows) != len(network.f):
        raise BenchError(f"{path.name}: {len(rows)} rows for {len(network.f)} points")
    if not (np.all(np.isfinite(network.f)) and np.all(np.isfinite(network.s))):
        raise BenchError(f"{path.name} holds a value that is not finite")
    if not np.allclose(network.z0, REFERENCE_OHM, rtol=0, atol=1e-9):
        raise BenchError(f"{path.name} is referred to {network.z0.real.flat[0]:g} ohm, not "
                         f"{REFERENCE_OHM:g} ohm")
    check_increasing(list(network.f), path.name)
    return network


def db(values) -> np.ndarray:
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(values))


def finite(name: str, value: float) -> float:
    if not math.isfinite(value):
        raise BenchError(f"{name} is {value}, not finite")
    return float(value)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def band_figures(network: skrf.Network, source: str = BAND_FILE) -> dict[str, float]:
    """Worst |S21|, |S11| and |S12| from 3.1 to 4.8 GHz, and |S21| at 4 GHz, dB."""
    frequencies = list(network.f)
    inside = band_indices(frequencies, source)
    centre = point_at(frequencies, CENTRE_HZ, source)
    s = network.s
    return {"s21_min_db": finite("s21_min_db", float(np.min(db(s[inside, 1, 0])))),
            "s11_max_db": finite("s11_max_db", float(np.max(db(s[inside, 0, 0])))),
            "s12_max_db": finite("s12_max_db", float(np.max(db(s[inside, 0, 1])))),
            "s21_4g_db":  finite("s21_4g_db", float(db(s[centre, 1, 0])))}


def mu(s: np.ndarray) -> np.ndarray:
    """Edwards-Sinsky mu of each 2x2 S matrix in s, shape (points, 2, 2)."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore", invalid="ignore"):
        return (1 - np.abs(s11) ** 2) / (np.abs(s22 - np.conj(s11) * delta)
                                         + np.abs(s12 * s21))


def mu_min(network: skrf.Network, source: str = WIDE_FILE) -> float:
    """Least mu from 0.1 to 20 GHz."""
    frequencies = network.f
    if (frequencies[0] > WIDE_START_HZ + MATCH_HZ
            or frequencies[-1] < WIDE_STOP_HZ - MATCH_HZ):
        raise BenchError(f"{source} spans {ghz(frequencies[0])} to {ghz(frequencies[-1])}, "
                         f"not {ghz(WIDE_START_HZ)} to {ghz(WIDE_STOP_HZ)}")
    inside = [k for k, f in enumerate(frequencies)
              if WIDE_START_HZ - MATCH_HZ <= f <= WIDE_STOP_HZ + MATCH_HZ]
    if len(inside) < WIDE_POINTS:
        raise BenchError(f"{source} holds {len(inside)} points from {ghz(WIDE_START_HZ)} to "
                         f"{ghz(WIDE_STOP_HZ)}, fewer than {WIDE_POINTS}")
    values = mu(network.s[inside])
    for k, value in zip(inside, values):
        if not math.isfinite(value):
            raise BenchError(f"{source}: mu is {value} at {ghz(frequencies[k])}, not finite")
    return float(np.min(values))


def figures(band: skrf.Network, wide: skrf.Network, idd_ma: float) -> dict[str, float]:
    if not idd_ma > 0:
        raise BenchError(f"the core draws {idd_ma:.6g} mA from vdd, not a positive current")
    result = band_figures(band)
    result["mu_min"] = mu_min(wide)
    result["idd_ma"] = idd_ma
    return {name: result[name] for name in FIGURES}


def run(env: dict, args) -> dict[str, float]:
    cpad_f = pad_capacitance()
    bias = bias_inputs(env, args)
    run_dir = Path(env["SIGNOFF_DIR"])
    for name in (BAND_FILE, WIDE_FILE):
        (run_dir / name).unlink(missing_ok=True)
    text = run_ngspice(deck(env, bias, cpad_f, args.cell, args.word), run_dir, "sp",
                       env["SIGNOFF_TEMP"])
    check_reference(text, args.cell, env["SIGNOFF_VDD"])
    idd_ma = parse_figures(text, ["idd_ma"])["idd_ma"]
    band = read_touchstone(run_dir / BAND_FILE)
    wide = read_touchstone(run_dir / WIDE_FILE)
    return figures(band, wide, idd_ma)
