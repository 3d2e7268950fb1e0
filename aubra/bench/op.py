# ==============================================================================
# aubra/bench/op.py
# Operating point of the LNA core's stages
# ==============================================================================
from __future__ import annotations

from pathlib import Path

from ..netlist import render
from . import BenchError, kit_devices, parse_figures, run_ngspice, spice_number
from .lna import (CELL, REFERENCE_OHM, BiasInputs, add_bias_argument, bias_inputs,
                  deck_values, pad_capacitance)

HELP = ("supply current of lna_core and the current, gm and gmb of each stage device and "
        "of its replica, on the schematic")

# Read these by instance name: an extracted layout renumbers its devices
DEVICES  = ("mcs", "mb", "m2", "m3", "mcs_mirror", "mb_mirror", "m2_mirror", "m3_mirror")
QUANTITY = (("id", "ma"), ("gm", "ms"), ("gmb", "ms"))
FIGURES  = ["idd_ma"] + [f"{q}_{d}_{unit}" for d in DEVICES for q, unit in QUANTITY]



def add_arguments(parser) -> None:
    add_bias_argument(parser)


# ------------------------------------------------------------------------------
# The devices in the netlist
# ------------------------------------------------------------------------------

def device_models(text: str, names=DEVICES, cell: str = CELL) -> list[tuple[str, str]]:
    """(name, kit model) of each named device of cell, as the netlist instantiates it."""
    found = {name: model for name, (model, _) in kit_devices(text, cell).items()}
    missing = [n for n in names if n not in found]
    if missing:
        raise BenchError(f"{cell} has no kit device named {', '.join('x' + n for n in missing)}")
    for name in names:
        if not found[name].startswith("nfet_"):
            raise BenchError(f"x{name} is a sky130_fd_pr__{found[name]}, not an nfet")
    return [(name, found[name]) for name in names]


def deck(env: dict, bias: BiasInputs, cpad_f: float, devices) -> str:
    return render("bench_op.sp.j2", **deck_values(env, bias, cpad_f), devices=devices,
                  reference_ohm=spice_number(REFERENCE_OHM))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(values: dict[str, float]) -> dict[str, float]:
    for name in ["idd_ma"] + [f"id_{d}_ma" for d in DEVICES] + [f"gm_{d}_ms" for d in DEVICES]:
        if not values[name] > 0:
            raise BenchError(f"{name} is {values[name]:.6g}, not positive")
    return {name: values[name] for name in FIGURES}


def run(env: dict, args) -> dict[str, float]:
    cpad_f = pad_capacitance()
    bias = bias_inputs(env, args)
    path = Path(env["SIGNOFF_NETLIST"])
    if not path.is_file():
        raise BenchError(f"no netlist {path}")
    devices = device_models(path.read_text())
    text = run_ngspice(deck(env, bias, cpad_f, devices), Path(env["SIGNOFF_DIR"]), "op",
                       env["SIGNOFF_TEMP"])
    return figures(parse_figures(text, FIGURES))
