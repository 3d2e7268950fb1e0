# ==============================================================================
# aubra/bench/op.py
# Operating point of the LNA core's stages
# ==============================================================================
from __future__ import annotations

from pathlib import Path

from ..netlist import render
from . import BenchError, kit_devices, parse_figures, run_ngspice, spice_number
from .lna import (CELL, FRONT_END, FULL_GAIN, REFERENCE_OHM, BiasInputs, add_bias_argument,
                  add_cell_argument, add_word_argument, bias_inputs, check_reference,
                  deck_values, pad_capacitance)

HELP = ("supply current of lna or lna_core and the current, gm and gmb of each stage device "
        "and of its replica, on the schematic")

# Read these by instance name: an extracted layout renumbers its devices
DEVICES  = ("mcs", "mb", "m2", "m3", "mcs_mirror", "mb_mirror", "m2_mirror", "m3_mirror")
QUANTITY = (("id", "ma"), ("gm", "ms"), ("gmb", "ms"))
FIGURES  = ["idd_ma"] + [f"{q}_{d}_{unit}" for d in DEVICES for q, unit in QUANTITY]
# lna's supply current split between the core's own draw and the bias block's
SPLIT    = ["idd_core_ma", "idd_bias_ma"]
SUPPLY   = "vdd"
# the element that carries a kit resistor's whole current, first from its r0 terminal
RESISTOR_HEAD = {"res_high_po": "rhead", "res_xhigh_po": "rend1"}



def add_arguments(parser) -> None:
    add_cell_argument(parser)
    add_word_argument(parser)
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


def supply_devices(text: str, cell: str = CELL) -> list[tuple[str, str, str, int]]:
    """(name, kind, model, sense) of each kit device of cell tied to vdd, whose currents add to
    the cell's own supply current: a resistor read by its head, +1 where vdd is its first
    terminal, an nfet by its drain."""
    found, inside = [], False
    for line in text.splitlines():
        tokens = line.split()
        if tokens[:2] == [".subckt", cell]:
            inside = True
        elif inside and tokens[:1] == [".ends"]:
            break
        elif inside and tokens and tokens[0][0] in "Xx":
            kit = next((k for k, t in enumerate(tokens) if t.startswith("sky130_fd_pr__")), None)
            if kit is None or SUPPLY not in tokens[1:kit]:
                continue
            name, nodes, model = tokens[0][1:].lower(), tokens[1:kit], tokens[kit][14:]
            if model in RESISTOR_HEAD and SUPPLY in nodes[:2]:
                found.append((name, "res", model, 1 if nodes[0] == SUPPLY else -1))
            elif model.startswith("nfet_") and nodes[0] == SUPPLY:
                found.append((name, "nfet", model, 1))
            else:
                raise BenchError(f"x{name}, a sky130_fd_pr__{model}, ties vdd where the "
                                 "supply split cannot read its current")
    if not inside:
        raise BenchError(f"the netlist holds no .subckt {cell}")
    if not found:
        raise BenchError(f"{cell} has no kit device tied to vdd")
    return found


def deck(env: dict, bias: BiasInputs, cpad_f: float, devices, cell: str = FRONT_END,
         word: int = FULL_GAIN, supplied=()) -> str:
    return render("bench_op.sp.j2", **deck_values(env, bias, cpad_f, cell, word),
                  devices=devices, heads=RESISTOR_HEAD,
                  supplied=list(supplied) if cell == FRONT_END else [],
                  reference_ohm=spice_number(REFERENCE_OHM))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(values: dict[str, float], split: bool = False) -> dict[str, float]:
    extra = SPLIT if split else []
    for name in (["idd_ma"] + [f"id_{d}_ma" for d in DEVICES] + [f"gm_{d}_ms" for d in DEVICES]
                 + extra):
        if not values[name] > 0:
            raise BenchError(f"{name} is {values[name]:.6g}, not positive")
    return {name: values[name] for name in FIGURES + extra}


def run(env: dict, args) -> dict[str, float]:
    cpad_f = pad_capacitance()
    bias = bias_inputs(env, args)
    path = Path(env["SIGNOFF_NETLIST"])
    if not path.is_file():
        raise BenchError(f"no netlist {path}")
    text = path.read_text()
    split = args.cell == FRONT_END
    supplied = supply_devices(text) if split else []
    printed = run_ngspice(deck(env, bias, cpad_f, device_models(text), args.cell, args.word,
                               supplied), Path(env["SIGNOFF_DIR"]), "op", env["SIGNOFF_TEMP"])
    check_reference(printed, args.cell, env["SIGNOFF_VDD"])
    return figures(parse_figures(printed, FIGURES + (SPLIT if split else [])), split)
