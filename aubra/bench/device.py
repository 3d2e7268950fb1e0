"""rf_nfet bench: the gate voltage for a set drain current, gm, gate capacitance and transit
frequency of an extracted reference cell in common source (ports D G S VSS)."""
from __future__ import annotations

from pathlib import Path

from ..netlist import render
from . import parse_figures, run_ngspice

FIGURES = ["vgs_v", "gm_ms", "cgg_ff", "ft_ghz"]


def add_arguments(ap) -> None:
    ap.add_argument("--cell", required=True, help="reference cell with ports D G S VSS")
    ap.add_argument("--id-ma", type=float, default=2.0, help="drain current, mA (default 2)")
    ap.add_argument("--vds-v", type=float, default=0.6, help="drain voltage, V (default 0.6)")
    ap.add_argument("--f-mhz", type=float, default=100.0,
                    help="frequency of the small-signal point, MHz (default 100)")


def run(env: dict, args) -> dict[str, float]:
    deck = render("bench_device.sp.j2", header=env["SIGNOFF_HEADER"],
                  netlist=env["SIGNOFF_NETLIST"], cell=args.cell,
                  id_a=f"{args.id_ma * 1e-3:.6g}", vds_v=f"{args.vds_v:.6g}",
                  f_hz=f"{args.f_mhz * 1e6:.6g}", vg_max_v=f"{env['SIGNOFF_VDD']:.4g}")
    text = run_ngspice(deck, Path(env["SIGNOFF_DIR"]), "device")
    return parse_figures(text, FIGURES)
