"""Passives bench: resistor families (head and body) and the pnp_05v5 unit over temperature at
the corner's process, for the bias block's PTAT/CTAT weights (aubra.sizing.passives)."""
from __future__ import annotations

import math
from pathlib import Path

from ..netlist import render
from . import BenchError, parse_figures, run_ngspice

# Each family at one width and two lengths, so that the head (contacts) and the body part.
RESISTORS = [
    {"family": "res_xhigh_po", "model": "sky130_fd_pr__res_xhigh_po", "w_um": 1.41, "body": True},
    {"family": "res_high_po", "model": "sky130_fd_pr__res_high_po", "w_um": 1.41, "body": True},
    {"family": "res_generic_po", "model": "sky130_fd_pr__res_generic_po", "w_um": 1.41,
     "body": False},
    {"family": "res_generic_nd", "model": "sky130_fd_pr__res_generic_nd", "w_um": 1.41,
     "body": True},
]
LENGTHS_UM = (10.0, 30.0)
I_UNIT_A = 10e-6
TEMPS_C = [-40 + k for k in range(166)]


def resistors() -> list[dict]:
    out = []
    for r in RESISTORS:
        for l_um in LENGTHS_UM:
            out.append(dict(r, l_um=l_um, name=f"{r['family'].replace('res_', '')}_l{int(l_um)}"))
    return out


def add_arguments(ap) -> None:
    ap.add_argument("--i-unit-ua", type=float, default=I_UNIT_A * 1e6,
                    help="emitter current of each pnp branch, uA (default 10)")


def read_table(path: Path, names: list[str]) -> list[dict]:
    """wrdata's table: one header line of vector names, then one row per temperature."""
    if not path.is_file():
        raise BenchError(f"ngspice wrote no {path.name}")
    lines = [ln.split() for ln in path.read_text().splitlines() if ln.strip()]
    if not lines or lines[0][0] != "temp-sweep" and lines[0][0] != "temp":
        raise BenchError(f"{path.name} has no header line of vector names")
    head = lines[0]
    missing = [n for n in names if n not in head]
    if missing:
        raise BenchError(f"{path.name} lacks {', '.join(missing)}")
    rows = []
    for ln in lines[1:]:
        if len(ln) != len(head):
            raise BenchError(f"{path.name}: a row of {len(ln)} columns under {len(head)} names")
        try:
            vals = [float(x) for x in ln]
        except ValueError:
            raise BenchError(f"{path.name}: garbled row {' '.join(ln)!r}") from None
        if not all(math.isfinite(v) for v in vals):
            raise BenchError(f"{path.name}: a value is not finite in {' '.join(ln)!r}")
        rows.append(dict(zip(head, vals)))
    if len(rows) != len(TEMPS_C):
        raise BenchError(f"{path.name}: {len(rows)} temperatures, expected {len(TEMPS_C)}")
    return rows


def run(env: dict, args) -> dict[str, float]:
    rs = resistors()
    run_dir = Path(env["SIGNOFF_DIR"])
    deck = render("bench_passives.sp.j2", header=env["SIGNOFF_HEADER"],
                  netlist=env["SIGNOFF_NETLIST"], resistors=rs,
                  i_unit_a=f"{args.i_unit_ua * 1e-6:.6g}")
    text = run_ngspice(deck, run_dir, "passives")
    parse_figures(text, ["passives_done"])
    names = [f"r_{r['name']}_ohm" for r in rs] + ["vbe_v", "dvbe_v"]
    rows = read_table(run_dir / "passives.dat", names)
    temp_key = "temp-sweep" if "temp-sweep" in rows[0] else "temp"
    at = [row for row in rows if abs(row[temp_key] - env["SIGNOFF_TEMP"]) < 1e-6]
    if len(at) != 1:
        raise BenchError(f"the sweep holds no row at the corner's {env['SIGNOFF_TEMP']} C")
    row = at[0]
    figures = {"vbe_mv": row["vbe_v"] * 1e3, "dvbe_mv": row["dvbe_v"] * 1e3}
    for r in RESISTORS:
        short, longer = (f"r_{r['family'].replace('res_', '')}_l{int(l)}_ohm" for l in LENGTHS_UM)
        squares = (LENGTHS_UM[1] - LENGTHS_UM[0]) / r["w_um"]
        figures[f"rsq_{r['family'].replace('res_', '')}_ohm"] = (row[longer] - row[short]) / squares
    return figures
