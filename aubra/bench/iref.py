# ==============================================================================
# aubra/bench/iref.py
# Reference and outputs of the bias block
# ==============================================================================
from __future__ import annotations

import math
import re
from pathlib import Path

from ..netlist import render
from . import BenchError, kit_devices, run_ngspice, spice_number
from .legs import (IREF_DROP_V, OUTPUTS, add_arguments as add_core_arguments, core_values,
                   physical, rails, reference_start, solved)

HELP = ("reference current of the bias block at the corner and over -40 to 125 C, and its "
        "six outputs into the LNA core against the sizing's currents")

PORTS       = OUTPUTS[:-1]
TEMPS_C     = [-40 + k for k in range(166)]
NOMINAL_C   = 27
JUMP        = 0.02          # a lone point this far off its neighbours is a solver's slip
AGREE       = 0.01          # the op with the core on against the sweep with it off
FIGURES     = (["iref_ua", "iref_var_pct", "idd_bias_ua", "idd_own_ua", "dvbe_mv",
                "error_max_pct"]
               + [f"out_{port}_ua" for port in PORTS] + [f"error_{port}_pct" for port in PORTS]
               + [f"port_{port}_v" for port in PORTS]
               + [f"word0_{port}_ua" for port in PORTS])
MARGINS     = [f"margin_{port}_mv" for port in PORTS] + ["margin_min_mv"]


def add_arguments(parser) -> None:
    add_core_arguments(parser)
    parser.add_argument("--margins", action="store_true",
                        help="also print each output's least saturation margin, which names "
                             "the block's devices and so needs the schematic")


# ------------------------------------------------------------------------------
# The output devices in the netlist
# ------------------------------------------------------------------------------

def output_devices(text: str) -> dict[str, list[tuple[str, str]]]:
    """Each output's leg devices of .subckt bias, (name, kit model), word switches left out."""
    found = {port: [] for port in PORTS}
    for name, (model, _) in kit_devices(text, "bias").items():
        for port in PORTS:
            if name.startswith(f"m{port}_"):
                found[port].append((name, model))
    empty = [port for port, devices in found.items() if not devices]
    if empty:
        raise BenchError(f"bias has no leg devices for {', '.join(empty)}")
    return found


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def errors(outputs: dict[str, float], targets: dict[str, float]) -> dict[str, float]:
    """Each output's error against its target, percent, and the greatest in magnitude."""
    if sorted(outputs) != sorted(targets):
        raise BenchError(f"outputs {', '.join(outputs)} and targets {', '.join(targets)} differ")
    out = {}
    for port, value in outputs.items():
        if not targets[port] > 0:
            raise BenchError(f"the target of {port} is {targets[port]:.6g} A, not positive")
        out[f"error_{port}_pct"] = 100 * (value / targets[port] - 1)
    out["error_max_pct"] = max((abs(v) for v in out.values()), default=None)
    if out["error_max_pct"] is None:
        raise BenchError("no output to judge")
    return out


def check_sweep(temps: list[float]) -> None:
    if len(temps) != len(TEMPS_C) or any(abs(t - k) > 1e-6 for t, k in zip(temps, TEMPS_C)):
        raise BenchError(f"the sweep holds {len(temps)} temperatures, not {TEMPS_C[0]} to "
                         f"{TEMPS_C[-1]} C in 1 C steps")


def slips(iref: list[float]) -> list[int]:
    """Indices of lone points that lie off the curve of their two neighbours, or at either
    end, off the line through the next two."""
    nominal = iref[TEMPS_C.index(NOMINAL_C)]
    inner = [k for k in range(1, len(iref) - 1)
             if abs(iref[k + 1] - iref[k - 1]) < JUMP * nominal
             and abs(iref[k] - (iref[k - 1] + iref[k + 1]) / 2) > JUMP * nominal]
    ends = [k for k, a, b in ((0, 1, 2), (len(iref) - 1, len(iref) - 2, len(iref) - 3))
            if abs(iref[k] - (2 * iref[a] - iref[b])) > JUMP * nominal]
    return sorted(set(inner + ends))


def variation(temps: list[float], iref: list[float]) -> float:
    """(greatest less least reference) over its value at 27 C, percent."""
    check_sweep(temps)
    if len(iref) != len(temps):
        raise BenchError(f"the sweep holds {len(iref)} currents for {len(temps)} "
                         "temperatures")
    if not min(iref) > 0:
        raise BenchError(f"the reference reaches {min(iref) * 1e6:.6g} uA in the sweep, not "
                         "a positive current")
    slipped = slips(iref)
    if slipped:
        k = slipped[0]
        raise BenchError(f"the sweep jumps off its curve at {temps[k]:g} C "
                         f"({iref[k] * 1e6:.4g} uA)")
    nominal = iref[TEMPS_C.index(NOMINAL_C)]
    return 100 * (max(iref) - min(iref)) / nominal


def margins(values: dict[str, float], devices: dict[str, list]) -> dict[str, float]:
    """Each output's least drain voltage over saturation voltage among its legs, mV."""
    out = {}
    for port, legs in devices.items():
        out[f"margin_{port}_mv"] = min(values[f"vds_{name}_mv"] - values[f"vdsat_{name}_mv"]
                                       for name, _ in legs)
    out["margin_min_mv"] = min(out.values())
    return out


_POINT = re.compile(r"^sweep_point\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)


def sweep_points(text: str, vdd_v: float) -> tuple[list[float], list[float]]:
    """(temperatures, reference A) of the sweep's printed points, each checked no false
    solution."""
    temps, iref = [], []
    for fields in _POINT.findall(text):
        try:
            t, value, far, res = map(float, fields)
        except ValueError:
            raise BenchError(f"garbled sweep point {' '.join(fields)}") from None
        if not (math.isfinite(t) and math.isfinite(value)):
            raise BenchError(f"the point at {t:g} C is not finite")
        if not physical([far, res], vdd_v):
            raise BenchError(f"the point at {t:g} C is a false solution on every path, the "
                             f"pair's far side at {far:.4g} V")
        temps.append(t)
        iref.append(value)
    check_sweep(temps)
    return temps, iref


def check_agrees(op_a: float, temps: list[float], iref: list[float], temp_c: float) -> None:
    """Raise unless the operating point's reference is the sweep's at the corner."""
    near = [k for k, t in enumerate(temps) if abs(t - temp_c) < 1e-6]
    if not near:
        raise BenchError(f"the sweep holds no point at the corner's {temp_c:g} C")
    swept = iref[near[0]]
    if not swept > 0:
        raise BenchError(f"the sweep's reference at {temp_c:g} C is {swept * 1e6:.4g} uA, "
                         "not positive")
    if abs(op_a / swept - 1) > AGREE:
        raise BenchError(f"the operating point's reference, {op_a * 1e6:.4g} uA, is not the "
                         f"sweep's {swept * 1e6:.4g} uA at {temp_c:g} C")


def run(env: dict, args) -> dict[str, float]:
    run_dir, vdd = Path(env["SIGNOFF_DIR"]), env["SIGNOFF_VDD"]
    values = core_values(env, args)
    text = Path(values["netlist"]).read_text()
    legs = output_devices(text) if args.margins else {}
    devices = [device for port in legs for device in legs[port]]
    values.update(iref_hold_v=spice_number(round(vdd - IREF_DROP_V, 6)), temps=TEMPS_C,
                  devices=devices, **rails(vdd),
                  reference_start=reference_start(float(values["vdd_v"]), "x1.",
                                                  "x1.xreference."))
    names = (["iref_ua", "idd_bias_ua", "dvbe_mv"]
             + [f"out_{port}_ua" for port in PORTS] + [f"port_{port}_v" for port in PORTS]
             + [f"word0_{port}_ua" for port in PORTS]
             + [f"{q}_{name}_mv" for name, _ in devices for q in ("vds", "vdsat")])
    out = run_ngspice(render("bench_iref.sp.j2", **values, stem="iref"), run_dir, "iref",
                      env["SIGNOFF_TEMP"], sweep_c=TEMPS_C)
    printed = solved(out, names, vdd, "the operating point")
    temps, iref = sweep_points(out, vdd)
    check_agrees(printed["iref_ua"] * 1e-6, temps, iref, env["SIGNOFF_TEMP"])
    outputs = {port: printed[f"out_{port}_ua"] * 1e-6 for port in PORTS}
    for port, value in [("iref", printed["iref_ua"] * 1e-6), *outputs.items()]:
        if not value > 0:
            raise BenchError(f"{port} delivers {value * 1e6:.6g} uA, not a positive current")
    figures = {"iref_ua": printed["iref_ua"], "iref_var_pct": variation(temps, iref),
               "idd_bias_ua": printed["idd_bias_ua"],
               "idd_own_ua": printed["idd_bias_ua"] - printed["iref_ua"]
               - sum(printed[f"out_{port}_ua"] for port in PORTS),
               "dvbe_mv": printed["dvbe_mv"]}
    figures |= errors(outputs, {port: values["targets"][port] for port in PORTS})
    figures |= {f"out_{port}_ua": printed[f"out_{port}_ua"] for port in PORTS}
    figures |= {f"port_{port}_v": printed[f"port_{port}_v"] for port in PORTS}
    figures |= {f"word0_{port}_ua": printed[f"word0_{port}_ua"] for port in PORTS}
    if args.margins:
        figures |= margins(printed, legs)
    return {name: figures[name] for name in FIGURES + (MARGINS if args.margins else [])}
