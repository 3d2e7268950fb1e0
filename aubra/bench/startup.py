# ==============================================================================
# aubra/bench/startup.py
# Start-up and power down of the bias block
# ==============================================================================
from __future__ import annotations

import math
from pathlib import Path

from ..netlist import render
from . import BenchError, read_wrdata, run_ngspice, spice_number
from .legs import IREF_DROP_V, OUTPUTS, rails, reference_start, solved
from .lna import add_bias_argument, bias_inputs

HELP = ("start-up of the bias block from every node at 0 V with pd falling, and with vdd "
        "ramped from 0 V over 1 us and over 1 ms with pd tied low; its supply current and "
        "outputs with pd high")

PORTS     = OUTPUTS[:-1]
SETTLE    = 0.02            # of the same deck's operating point
EDGE_S    = 0.1e-6          # pd falls here
FALL_S    = 1e-9
AFTER_S   = 3e-6            # run on past the edge or the ramp's end
STEP_S    = 2e-9
RAMPS_S   = {"fast": 1e-6, "slow": 1e-3}
SLOW_STEP_S = 100e-9
# An operating point below this carries no working reference: a start-up that stays off
# must not pass against it
WORKING_A = 10e-6
IREF_A    = 50e-6           # the reference's nominal, which sets its test load
SCALES    = {"uA": 1e6, "mA": 1e3}
FIGURES   = ["settle_us", "ramp_fast_settle_us", "ramp_slow_settle_us", "ramp_settle_us",
             "idd_off_ua", "off_max_ua", "iref_op_ua"]


def add_arguments(parser) -> None:
    add_bias_argument(parser)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def settle_after(times: list[float], values: list[float], final: float, start: float,
                 what: str = "reference", unit: str = "uA") -> float:
    """Time from start until values stay within SETTLE of final, s; raise unless the run
    ends there. what and unit name the quantity in the errors."""
    scale = SCALES[unit]
    if len(times) < 2 or len(times) != len(values):
        raise BenchError(f"the transient holds {len(times)} points")
    if any(b <= a for a, b in zip(times, times[1:])):
        raise BenchError("the transient's times do not rise")
    if not all(math.isfinite(v) for v in values):
        raise BenchError(f"the transient's {what} is not finite")
    if not final > 0:
        raise BenchError(f"the operating point's {what} is {final * scale:.4g} {unit}")
    if not times[0] <= start <= times[-1]:
        raise BenchError(f"the transient from {times[0]:g} to {times[-1]:g} s does not hold "
                         f"its start at {start:g} s")
    off = [t for t, v in zip(times, values) if abs(v / final - 1) > SETTLE]
    if abs(values[-1] / final - 1) > SETTLE:
        raise BenchError(f"the run ends {100 * (values[-1] / final - 1):+.1f} % from its "
                         f"operating point ({values[-1] * scale:.4g} against "
                         f"{final * scale:.4g} {unit})")
    return max(0.0, (off[-1] if off else times[0]) - start)


def check_working(value: float, stem: str, floor: float = WORKING_A, what: str = "reference",
                  unit: str = "uA") -> None:
    """Raise unless an operating point carries a working value, floor or more."""
    if not value >= floor:
        raise BenchError(f"{stem}: the operating point carries {value * SCALES[unit]:.4g} "
                         f"{unit}, no working {what}")


def later(ramps: dict[str, float]) -> float:
    """The later of the ramps' settling, from each ramp's name to its settling."""
    if sorted(ramps) != sorted(RAMPS_S):
        raise BenchError(f"settling given for ramps {', '.join(ramps)}, not "
                         f"{', '.join(RAMPS_S)}")
    return max(ramps.values())


def worst(edge: dict[str, float], ramps: dict[str, float], off: list[str]) -> dict[str, float]:
    """The later ramp's settling, us, the greatest output with pd high, uA, from the ramps'
    settling (name to us) and the edge run's off currents (A) under the names off."""
    settle = later(ramps)
    missing = [name for name in off if name not in edge]
    if missing:
        raise BenchError(f"the edge run gives no {', '.join(missing)}")
    return {"ramp_settle_us": settle,
            "off_max_ua": max(abs(edge[name]) for name in off) * 1e6}


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def _values(env: dict, args) -> dict:
    bias = bias_inputs(env, args)
    loads = [(port, spice_number(round(bias.start[port] / bias.currents[port], 1)))
             for port in PORTS]
    vdd = env["SIGNOFF_VDD"]
    return dict(header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"],
                vdd_v=spice_number(vdd), loads=loads,
                iref_ohm=spice_number(round((vdd - IREF_DROP_V) / IREF_A, 1)),
                reference_start=reference_start(vdd, "x1.", "x1.xreference."), **rails(vdd))


def _run(env: dict, values: dict, case: str, stem: str, start: float, stop: float,
         step: float, names: list[str], **extra) -> tuple[dict, float]:
    run_dir = Path(env["SIGNOFF_DIR"])
    table = f"{stem}.dat"
    text = run_ngspice(render("bench_startup.sp.j2", **values, case=case, stem=stem,
                              table=table, step_s=spice_number(step),
                              stop_s=spice_number(stop), **extra),
                       run_dir, stem, env["SIGNOFF_TEMP"])
    printed = solved(text, ["iref_op_a"] + names, env["SIGNOFF_VDD"],
                     f"the operating point of {stem}")
    check_working(printed["iref_op_a"], stem)

    def head_check(head):
        if head[1:] != ["iref_a"] or head[0] != "time":
            raise BenchError(f"{table} has header {' '.join(head)}, not time iref_a")
    rows = read_wrdata(run_dir / table, head_check)[1]
    settle = settle_after([r[0] for r in rows], [r[1] for r in rows], printed["iref_op_a"],
                          start)
    return printed, settle


def run(env: dict, args) -> dict[str, float]:
    values = _values(env, args)
    off = [f"off_{port}_a" for port in PORTS] + ["off_iref_a", "idd_off_a"]
    edge, settle = _run(env, values, "edge", "startup_edge", EDGE_S + FALL_S,
                        EDGE_S + FALL_S + AFTER_S, STEP_S, off,
                        edge_s=spice_number(EDGE_S), edge_end_s=spice_number(EDGE_S + FALL_S))
    figures = {"settle_us": settle * 1e6}
    ramps = {}
    for name, ramp in RAMPS_S.items():
        step = STEP_S if name == "fast" else SLOW_STEP_S
        _, after = _run(env, values, "ramp", f"startup_ramp_{name}", ramp, ramp + AFTER_S,
                        step, [], ramp_s=spice_number(ramp))
        ramps[name] = figures[f"ramp_{name}_settle_us"] = after * 1e6
    figures |= worst(edge, ramps, off[:-1])
    figures["idd_off_ua"] = edge["idd_off_a"] * 1e6
    figures["iref_op_ua"] = edge["iref_op_a"] * 1e6
    return {name: figures[name] for name in FIGURES}
