# ==============================================================================
# aubra/bench/device.py
# Gate voltage, gm and ft of one cell
# ==============================================================================
from __future__ import annotations

from pathlib import Path

from ..netlist import render
from . import BenchError, check_positive, parse_figures, run_ngspice

HELP    = "gate voltage, gm, gate capacitance and ft of a cell in common source"
FIGURES = ["vgs_v", "gm_ms", "cgg_ff", "ft_ghz"]


def add_arguments(parser) -> None:
    parser.add_argument("--cell", required=True, help="cell with ports D G S VSS")
    parser.add_argument("--id-ma", type=float, default=2.0, help="drain current, mA (default 2)")
    parser.add_argument("--vds-v", type=float, default=0.6,
                        help="drain voltage, V, at most the supply (default 0.6)")
    parser.add_argument("--f-mhz", type=float, default=100.0,
                        help="frequency of the small-signal point, MHz (default 100)")


def check_arguments(args, env: dict) -> None:
    check_positive("--id-ma", args.id_ma)
    check_positive("--vds-v", args.vds_v)
    check_positive("--f-mhz", args.f_mhz)
    if args.vds_v > env["SIGNOFF_VDD"]:
        raise BenchError(f"--vds-v {args.vds_v:.10g} is above the corner's supply, "
                         f"{env['SIGNOFF_VDD']:.10g} V")


def run(env: dict, args) -> dict[str, float]:
    check_arguments(args, env)
    deck = render("bench_device.sp.j2", header=env["SIGNOFF_HEADER"],
                  netlist=env["SIGNOFF_NETLIST"], cell=args.cell,
                  id_a=f"{args.id_ma * 1e-3:.6g}", vds_v=f"{args.vds_v:.6g}",
                  f_hz=f"{args.f_mhz * 1e6:.6g}", vg_max_v=f"{env['SIGNOFF_VDD']:.4g}")
    text = run_ngspice(deck, Path(env["SIGNOFF_DIR"]), "device", env["SIGNOFF_TEMP"])
    return parse_figures(text, FIGURES)
