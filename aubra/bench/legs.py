# ==============================================================================
# aubra/bench/legs.py
# One unit of each bias line at the core's ports
# ==============================================================================
from __future__ import annotations

import re
from pathlib import Path

from ..netlist import render
from . import BenchError, kit_devices, parse_figures, run_ngspice, spice_number
from .lna import add_bias_argument, bias_inputs, check_currents
from .reference import PATHS, RAIL_V, physical, rails, reference_start, solved

HELP = ("current of one unit of the bias block's PTAT, CTAT and sink lines at each of the "
        "core's bias ports and at the reference's test output, on the schematic")

OUTPUTS     = ("ibias_input", "ibias_source", "ibias_booster", "ibias_cascode",
               "ibias_stage2", "ibias_output", "iref")
LINES       = ("ptat", "ctat", "sink")
FIGURES     = [f"{line}_{port}_ua" for port in OUTPUTS for line in LINES]
# the reference's units at the sweep's ends, for a reference flat over temperature
ENDS_C      = (-40, 125)
END_FIGURES = [f"{line}_iref_{end}_ua" for end in ("cold", "hot") for line in ("ptat", "ctat")]
CORE        = "build/netlist/lna_core.spice"
IREF_DROP_V = 0.6           # the reference's test output is held this far under vdd


# ------------------------------------------------------------------------------
# Deck parts
# ------------------------------------------------------------------------------

def add_arguments(parser) -> None:
    add_core_argument(parser)
    add_bias_argument(parser)


def add_core_argument(parser) -> None:
    parser.add_argument("--core", default=CORE,
                        help=f"the core's netlist, the load of the outputs (default {CORE})")


def core_netlist(args) -> Path:
    path = Path(args.core).absolute()
    if not path.is_file():
        raise BenchError(f"no core netlist {path} (python3 -m aubra.build writes it)")
    return path


def core_values(env: dict, args) -> dict:
    bias = bias_inputs(env, args)
    currents = check_currents(bias.currents, bias.ports)
    return dict(header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"],
                core_netlist=str(core_netlist(args)), vdd_v=spice_number(env["SIGNOFF_VDD"]),
                currents=[(port, spice_number(currents[port])) for port in bias.ports],
                targets=currents,
                start=[(port, f"{bias.start[port]:.4f}") for port in bias.ports],
                inner=[(net, f"{volt:.4f}") for net, volt in bias.inner.items()])


_MULT = re.compile(r"\b(mult|m)=\d+\b")


def unit(text: str, name: str) -> str:
    """The kit model and parameters of one unit of device xNAME of bias_reference, as the
    netlist draws it: every unit of a line is that line's own device, one finger."""
    found = kit_devices(text, "bias_reference")
    if name not in found:
        raise BenchError(f"the netlist holds no device x{name} in a whole bias_reference")
    line = found[name][1]
    if not _MULT.search(line):
        raise BenchError(f"x{name} of bias_reference gives no mult")
    return _MULT.sub(lambda m: f"{m.group(1)}=1", " ".join(line.split()[5:]))


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def deck(values: dict, point=None) -> str:
    held = spice_number(round(float(values["vdd_v"]) - IREF_DROP_V, 6))
    holds = [(port, None) for port in OUTPUTS[:-1]] + [("iref", held)]
    if point is not None:
        holds = holds[-1:]
    text = Path(values["netlist"]).read_text()
    return render("bench_legs.sp.j2", **values, holds=holds, point=point,
                  **rails(float(values["vdd_v"])),
                  reference_start=reference_start(float(values["vdd_v"]), "", "xreference."),
                  loop_unit=unit(text, "mptat_a"), sink_unit=unit(text, "mctat_ground"))


def figures(values: dict[str, float]) -> dict[str, float]:
    for name in FIGURES + END_FIGURES:
        if not values[name] > 0:
            raise BenchError(f"{name} is {values[name]:.6g}, not positive")
    return {name: values[name] for name in FIGURES + END_FIGURES}


def run(env: dict, args) -> dict[str, float]:
    run_dir, vdd = Path(env["SIGNOFF_DIR"]), env["SIGNOFF_VDD"]
    values = core_values(env, args)
    found = solved(run_ngspice(deck(values), run_dir, "legs", env["SIGNOFF_TEMP"]), FIGURES,
                   vdd, "the operating point")
    for end, temp_c in zip(("cold", "hot"), ENDS_C):
        at = solved(run_ngspice(deck(values, temp_c), run_dir, f"legs_{end}", float(temp_c)),
                    ["ptat_iref_ua", "ctat_iref_ua"], vdd, f"the operating point at {temp_c} C")
        found[f"ptat_iref_{end}_ua"] = at["ptat_iref_ua"]
        found[f"ctat_iref_{end}_ua"] = at["ctat_iref_ua"]
    return figures(found)
