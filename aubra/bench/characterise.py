"""characterise bench: drain current, Y-parameter conductances and capacitances at 1 GHz and
short-circuit drain noise at 4 GHz of one 4 um finger of sky130_fd_pr__nfet_01v8 at L 0.15, 0.5
and 1.0 um over a fixed Vds x Vgs grid, in one ngspice run; the table goes to
$SIGNOFF_DIR/characterise.csv, a few figures to the output. The library cell signoff names
(ports D G S VSS, fingers of the same W and L) is held against the unit finger at one point:
its gm and cgg over the finger count times the unit's, ratios near 1 in its schematic."""
from __future__ import annotations

import math
import re
from pathlib import Path
from types import SimpleNamespace

from ..netlist import render
from . import BenchError, parse_figures, run_ngspice

# Input and gain devices at the minimum length; current sources at 0.5 and 1.0 um.
L_UM = (0.15, 0.5, 1.0)
W_UM = 4.0
# Each side of the finger is half of a 0.28 um diffusion shared with the next gate
# (aubra/layout/rf_nfet.py): ad = as = W * 0.14 um, pd = ps = W + 0.28 um.
SD_UM = 0.28
AD_UM2 = round(W_UM * SD_UM / 2, 6)
PD_UM = round(W_UM + SD_UM, 6)
VDS_V = (0.25, 0.45, 0.70, 1.00, 1.40)
VGS_V = tuple(round(0.35 + 0.05 * i, 2) for i in range(17))     # 0.35 to 1.15 V
F_Y_HZ = 1e9
F_NOISE_HZ = 4e9

# What each printed row holds, and the table's columns (corner and supply from signoff).
ROW_KEYS = ("l_um", "vds_v", "vgs_v", "id_a", "gm_s", "gmb_s", "gds_s", "cgg_f", "cgs_f",
            "cgd_f", "csb_f", "cdb_f", "css_f", "cdd_f", "sid_a2_hz")
COLUMNS = ("corner", "temp_c", "vdd_v", "l_um", "w_um") + ROW_KEYS[1:]
CSV_NAME = "characterise.csv"
_GRID = [(l, vds, vgs) for l in L_UM for vds in VDS_V for vgs in VGS_V]

# The point whose figures are printed for signoff, and where the library cell is checked:
# the input device's length, Vds 0.45 V, Vgs 0.7 V.
SUMMARY_AT = (0.15, 0.45, 0.70)
SUMMARY = {"id_ua_l0p15_vgs0p7": ("id_a", 1e6), "gm_ms_l0p15_vgs0p7": ("gm_s", 1e3),
           "cgg_ff_l0p15_vgs0p7": ("cgg_f", 1e15)}
CELL_FIGURES = ["cell_id_ratio", "cell_gm_ratio", "cell_cgg_ratio", "cell_gm_ms", "cell_cgg_ff"]
MODEL = "sky130_fd_pr__nfet_01v8"


def add_arguments(ap) -> None:
    ap.add_argument("--cell", default="ref_rf_nfet_input",
                    help="library cell held against the unit finger (default ref_rf_nfet_input)")
    ap.add_argument("--csv", default=CSV_NAME,
                    help=f"table written in $SIGNOFF_DIR (default {CSV_NAME})")


def cell_fingers(netlist: Path, cell: str) -> int:
    """The cell's working fingers (gate on G) in signoff's netlist; each must be the unit
    finger's W at the check's L, else the comparison would mean nothing."""
    lines, inside = [], False
    for line in Path(netlist).read_text().splitlines():
        tok = line.split()
        if tok[:2] == [".subckt", cell]:
            inside = True
        elif inside and tok[:1] == [".ends"]:
            break
        elif inside and tok and tok[0][0] in "XxMm" and MODEL in tok:
            lines.append(tok)
    if not inside:
        raise BenchError(f"{netlist} holds no subcircuit {cell}")
    fingers = 0
    for tok in lines:
        if tok[2] != "G":
            continue
        p = {k.lower(): v for k, _, v in (t.partition("=") for t in tok[6:])}
        try:
            w, l = float(p["w"]), float(p["l"])
        except (KeyError, ValueError):
            raise BenchError(f"{cell}: no readable w and l in {' '.join(tok)!r}") from None
        if not (math.isclose(w, W_UM) and math.isclose(l, SUMMARY_AT[0])):
            raise BenchError(f"{cell}: finger {tok[0]} is W {w} um L {l} um, not the unit "
                             f"{W_UM:g} um x {SUMMARY_AT[0]} um")
        fingers += 1
    if not fingers:
        raise BenchError(f"{cell} in {netlist} has no {MODEL} finger with its gate on G")
    return fingers


def _spice(x: float) -> str:
    """A frequency as ngspice reads it and a designer writes it: 1e9, not 1e+09."""
    return f"{x:g}".replace("e+0", "e").replace("e+", "e")


def deck(header: str, netlist: str, cell: str, fingers: int) -> str:
    devices = [SimpleNamespace(k=k + 1, l_um=l) for k, l in enumerate(L_UM)]
    l_um, vds_v, vgs_v = SUMMARY_AT
    check = SimpleNamespace(k=L_UM.index(l_um) + 1, l_um=l_um, vds_v=f"{vds_v:.2f}",
                            vgs_v=f"{vgs_v:.2f}")
    return render("bench_characterise.sp.j2", header=header, netlist=netlist, cell=cell,
                  cell_fingers=fingers, check=check, devices=devices, w_um=W_UM,
                  sd_um=SD_UM, ad_um2=AD_UM2, pd_um=PD_UM,
                  vds_list=[f"{v:.2f}" for v in VDS_V], vgs_list=[f"{v:.2f}" for v in VGS_V],
                  f_y_hz=_spice(F_Y_HZ), f_noise_hz=_spice(F_NOISE_HZ))


_ROW = re.compile(r"^row\s+(.*)$", re.MULTILINE)
_TEMP = re.compile(r"Doing analysis at TEMP\s*=\s*(\S+)")


def parse_rows(text: str, temp_c: float) -> list[dict[str, float]]:
    """Every row of the grid, exactly once, each with every value finite; and ngspice's
    analysis temperature equal to the corner's."""
    temps = _TEMP.findall(text)
    if not temps:
        raise BenchError("ngspice printed no analysis temperature")
    for t in set(temps):
        if not math.isclose(float(t), temp_c, abs_tol=1e-6):
            raise BenchError(f"ngspice ran at {t} C, the corner is at {temp_c} C")
    rows: dict[tuple, dict[str, float]] = {}
    for m in _ROW.finditer(text):
        line = m.group(0).strip()
        row: dict[str, float] = {}
        for tok in m.group(1).split():
            key, sep, raw = tok.partition("=")
            if not sep or key not in ROW_KEYS or key in row:
                raise BenchError(f"row garbled at {tok!r}: {line!r}")
            try:
                value = float(raw)
            except ValueError:
                raise BenchError(f"row value {key} is garbled: {line!r}") from None
            if not math.isfinite(value):
                raise BenchError(f"row value {key} is not finite: {line!r}")
            row[key] = value
        missing = [k for k in ROW_KEYS if k not in row]
        if missing:
            raise BenchError(f"row lacks {', '.join(missing)}: {line!r}")
        point = (row["l_um"], row["vds_v"], row["vgs_v"])
        if point not in _GRID:
            raise BenchError(f"row off the grid (L {point[0]} um, Vds {point[1]} V, "
                             f"Vgs {point[2]} V): {line!r}")
        if point in rows:
            raise BenchError(f"row printed twice: L {point[0]} um, Vds {point[1]} V, "
                             f"Vgs {point[2]} V")
        rows[point] = row
    missing = [p for p in _GRID if p not in rows]
    if missing:
        l, vds, vgs = missing[0]
        raise BenchError(f"{len(missing)} of {len(_GRID)} rows missing, the first at "
                         f"L {l} um, Vds {vds} V, Vgs {vgs} V")
    return [rows[p] for p in _GRID]


def write_csv(path: Path, rows: list[dict[str, float]], env: dict) -> None:
    lines = [f"# generated by python3 -m aubra.bench characterise under signoff, corner "
             f"{env['SIGNOFF_CORNER']}; do not edit", ",".join(COLUMNS)]
    for r in rows:
        fixed = [env["SIGNOFF_CORNER"], f"{env['SIGNOFF_TEMP']:g}", f"{env['SIGNOFF_VDD']:g}",
                 f"{r['l_um']:g}", f"{W_UM:g}"]
        lines.append(",".join(fixed + [f"{r[k]:.6g}" for k in ROW_KEYS[1:]]))
    path.write_text("\n".join(lines) + "\n")


def run(env: dict, args) -> dict[str, float]:
    run_dir = Path(env["SIGNOFF_DIR"])
    fingers = cell_fingers(Path(env["SIGNOFF_NETLIST"]), args.cell)
    text = run_ngspice(deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], args.cell, fingers),
                       run_dir, "characterise")
    rows = parse_rows(text, env["SIGNOFF_TEMP"])
    write_csv(run_dir / args.csv, rows, env)
    at = next(r for r in rows if (r["l_um"], r["vds_v"], r["vgs_v"]) == SUMMARY_AT)
    figures = {"rows": float(len(rows))}
    figures.update({name: at[key] * scale for name, (key, scale) in SUMMARY.items()})
    figures["cell_fingers"] = float(fingers)
    figures.update(parse_figures(text, CELL_FIGURES))
    return figures
