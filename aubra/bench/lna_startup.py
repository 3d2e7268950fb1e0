# ==============================================================================
# aubra/bench/lna_startup.py
# Start-up and power down of the front end
# ==============================================================================
from __future__ import annotations

from pathlib import Path

from ..netlist import render
from . import BenchError, parse_figures, read_wrdata, run_ngspice, spice_number
from .lna import (FRONT_END, REFERENCE_OHM, add_bias_argument, add_cell_argument, bias_inputs,
                  check_reference, deck_values, pad_capacitance)
from .reference import rails
from .startup import RAMPS_S, check_working, later, settle_after

HELP = ("start-up of lna from pd held high, then falling, and with vdd ramped from 0 V over "
        "1 us and over 1 ms with pd tied low; its supply current with pd high")

EDGE_S      = 0.1e-6        # pd falls here
FALL_S      = 1e-9          # pd's fall time
# Run 3 us past the edge or the ramp's end: a current that settles just inside the 2 us
# limit is then seen to stay for 1 us more
AFTER_S     = 3e-6
# Step 2 ns on the edge and the fast ramp: the settling reads to 0.1 % of its 2 us limit
STEP_S      = 2e-9
# Step 100 ns on the slow ramp, as the bias block's bench does: its 1 ms takes over half
# the bench's time, and the settling after it reads to 5 % of its limit
SLOW_STEP_S = 100e-9
# An operating point below this is not the working amplifier, which draws 12.5 to 14.5 mA
# over the corners: a start-up that stays off must not pass against an operating point that
# is off too
WORKING_A   = 10e-3
WHAT        = "supply current"
UNIT        = "mA"
HEADER      = ["time", "idd_a"]
# each run's supply current table, STEM.dat, beside its deck
TABLES      = ("startup_edge", "startup_ramp_fast", "startup_ramp_slow")
FIGURES     = ["idd_off_ua", "settle_us", "ramp_fast_settle_us", "ramp_slow_settle_us",
               "ramp_settle_us", "idd_op_ma"]


def add_arguments(parser) -> None:
    add_cell_argument(parser)
    add_bias_argument(parser)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def check_cell(cell: str) -> None:
    if cell != FRONT_END:
        raise BenchError(f"the start-up bench runs on {FRONT_END} only: {cell} alone has ideal "
                         "bias sources and no start-up of its own")


def common(env: dict, bias, cpad_f: float) -> dict:
    """What every run's deck takes: lna's deck parts, the reference's solve paths, the ports."""
    return (deck_values(env, bias, cpad_f, FRONT_END) | rails(env["SIGNOFF_VDD"])
            | dict(reference_ohm=spice_number(REFERENCE_OHM)))


def deck(parts: dict, case: str, stem: str, stop_s: float, step_s: float, **timing) -> str:
    """The deck of one run: case edge, pd falling at vdd, or ramp, vdd rising with pd low."""
    if case not in ("edge", "ramp"):
        raise BenchError(f"no start-up case {case!r} (edge, ramp)")
    return render("bench_lna_startup.sp.j2", **parts, case=case, stem=stem,
                  table=f"{stem}.dat", stop_s=spice_number(stop_s),
                  step_s=spice_number(step_s),
                  **{name: spice_number(time) for name, time in timing.items()})


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def read_supply(path: Path) -> tuple[list[float], list[float]]:
    """Times, s, and supply current, A, of a transient's table."""
    path = Path(path)

    def head_check(head):
        if head != HEADER:
            raise BenchError(f"{path.name} has header {' '.join(head)}, not "
                             f"{' '.join(HEADER)}")
    rows = read_wrdata(path, head_check)[1]
    return [row[0] for row in rows], [row[1] for row in rows]


def settle(path: Path, final_a: float, start_s: float, stem: str) -> float:
    """Time from start_s until the table's supply current stays within 2 % of final_a, s,
    once final_a is a working current."""
    check_working(final_a, stem, WORKING_A, WHAT, UNIT)
    return settle_after(*read_supply(path), final_a, start_s, WHAT, UNIT)


def figures(edge: dict[str, float], settle_s: float, ramps_s: dict[str, float]) -> dict:
    """The bench's figures from the edge run's printed currents, A, and the settling, s."""
    ramps = {name: after * 1e6 for name, after in ramps_s.items()}
    found = {"idd_off_ua": edge["idd_off_a"] * 1e6, "settle_us": settle_s * 1e6,
             "ramp_settle_us": later(ramps), "idd_op_ma": edge["idd_op_a"] * 1e3}
    found |= {f"ramp_{name}_settle_us": after for name, after in ramps.items()}
    return {name: found[name] for name in FIGURES}


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def _run(env: dict, deck_text: str, stem: str, start_s: float, names: list[str]):
    run_dir = Path(env["SIGNOFF_DIR"])
    (run_dir / f"{stem}.dat").unlink(missing_ok=True)
    text = run_ngspice(deck_text, run_dir, stem, env["SIGNOFF_TEMP"])
    check_reference(text, FRONT_END, env["SIGNOFF_VDD"])
    printed = parse_figures(text, ["idd_op_a", "tran_done"] + names)
    return printed, settle(run_dir / f"{stem}.dat", printed["idd_op_a"], start_s, stem)


def run(env: dict, args) -> dict[str, float]:
    check_cell(args.cell)
    parts = common(env, bias_inputs(env, args), pad_capacitance())
    edge_end = EDGE_S + FALL_S
    edge, settle_s = _run(env, deck(parts, "edge", "startup_edge", edge_end + AFTER_S, STEP_S,
                                    edge_s=EDGE_S, edge_end_s=edge_end),
                          "startup_edge", edge_end, ["idd_off_a"])
    ramps = {}
    for name, ramp in RAMPS_S.items():
        stem = f"startup_ramp_{name}"
        step = SLOW_STEP_S if name == "slow" else STEP_S
        _, ramps[name] = _run(env, deck(parts, "ramp", stem, ramp + AFTER_S, step,
                                        ramp_s=ramp), stem, ramp, [])
    return figures(edge, settle_s, ramps)
