# ==============================================================================
# aubra/bench/passives.py
# Resistor families and pnp_05v5 over temperature
# ==============================================================================
from __future__ import annotations

import math
from pathlib import Path

from ..netlist import render
from . import BenchError, check_positive, parse_figures, run_ngspice

HELP = "sheet resistance of the resistor families and VBE of the pnp_05v5 unit"

# Draw each family at two lengths, so that the heads (contacts) and the body part
RESISTORS = [
    {"family": "res_xhigh_po",   "w_um": 1.41, "body": True},     # body: a third terminal
    {"family": "res_high_po",    "w_um": 1.41, "body": True},
    {"family": "res_generic_po", "w_um": 1.41, "body": False},
    {"family": "res_generic_nd", "w_um": 1.41, "body": True},
]
LENGTHS_UM = (10.0, 30.0)
I_UNIT_A   = 10e-6
TEMPS_C    = [-40 + k for k in range(166)]
TABLE      = "passives.dat"


def resistors() -> list[dict]:
    return [dict(family, l_um=l_um, model=f"sky130_fd_pr__{family['family']}",
                 name=f"{family['family'].replace('res_', '')}_l{int(l_um)}")
            for family in RESISTORS for l_um in LENGTHS_UM]


def add_arguments(parser) -> None:
    parser.add_argument("--i-unit-ua", type=float, default=I_UNIT_A * 1e6,
                        help="emitter current of each pnp branch, uA (default 10)")


def check_arguments(args, env: dict) -> None:
    check_positive("--i-unit-ua", args.i_unit_ua)
    if not any(math.isclose(t, env["SIGNOFF_TEMP"], abs_tol=1e-6) for t in TEMPS_C):
        raise BenchError(f"SIGNOFF_TEMP {env['SIGNOFF_TEMP']:g} C is off the sweep, "
                         f"{TEMPS_C[0]} to {TEMPS_C[-1]} C in 1 C steps")


def read_table(path: Path, names: list[str]) -> list[dict]:
    """wrdata's table: one header line of vector names, then one row per temperature."""
    if not path.is_file():
        raise BenchError(f"ngspice wrote no {path.name}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0][0] not in ("temp-sweep", "temp"):
        raise BenchError(f"{path.name} has no header line of vector names")
    head = lines[0]
    missing = [name for name in names if name not in head]
    if missing:
        raise BenchError(f"{path.name} lacks {', '.join(missing)}")
    rows = []
    for fields in lines[1:]:
        if len(fields) != len(head):
            raise BenchError(f"{path.name}: a row of {len(fields)} columns under {len(head)} names")
        try:
            values = [float(x) for x in fields]
        except ValueError:
            raise BenchError(f"{path.name}: garbled row {' '.join(fields)!r}") from None
        if not all(math.isfinite(v) for v in values):
            raise BenchError(f"{path.name}: a value is not finite in {' '.join(fields)!r}")
        rows.append(dict(zip(head, values)))
    if len(rows) != len(TEMPS_C):
        raise BenchError(f"{path.name}: {len(rows)} temperatures, expected {len(TEMPS_C)}")
    return rows


def run(env: dict, args) -> dict[str, float]:
    check_arguments(args, env)
    parts = resistors()
    run_dir = Path(env["SIGNOFF_DIR"])
    deck = render("bench_passives.sp.j2", header=env["SIGNOFF_HEADER"],
                  netlist=env["SIGNOFF_NETLIST"], resistors=parts,
                  i_unit_a=f"{args.i_unit_ua * 1e-6:.6g}", temp_first_c=TEMPS_C[0],
                  temp_last_c=TEMPS_C[-1], table=TABLE)
    text = run_ngspice(deck, run_dir, "passives", env["SIGNOFF_TEMP"])
    parse_figures(text, ["passives_done"])
    names = [f"r_{part['name']}_ohm" for part in parts] + ["vbe_v", "dvbe_v"]
    rows = read_table(run_dir / TABLE, names)
    temp_key = "temp-sweep" if "temp-sweep" in rows[0] else "temp"
    at = [row for row in rows if abs(row[temp_key] - env["SIGNOFF_TEMP"]) < 1e-6]
    if len(at) != 1:
        raise BenchError(f"the sweep holds no row at the corner's {env['SIGNOFF_TEMP']} C")
    row = at[0]
    figures = {"vbe_mv": row["vbe_v"] * 1e3, "dvbe_mv": row["dvbe_v"] * 1e3}
    for family in RESISTORS:
        stem = family["family"].replace("res_", "")
        shorter, longer = (row[f"r_{stem}_l{int(l_um)}_ohm"] for l_um in LENGTHS_UM)
        squares = (LENGTHS_UM[1] - LENGTHS_UM[0]) / family["w_um"]
        figures[f"rsq_{stem}_ohm"] = (longer - shorter) / squares
    return figures
