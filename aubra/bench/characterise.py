# ==============================================================================
# aubra/bench/characterise.py
# Table of unit nfet fingers over bias
# ==============================================================================
from __future__ import annotations

import math
import re
from pathlib import Path
from types import SimpleNamespace

from ..netlist import render
from . import (BenchError, check_temperature, parse_figures, run_ngspice, spice_number,
               write_whole)

HELP = ("table of unit nfet_01v8 and nfet_01v8_lvt fingers over bias, and a library cell "
        "against it")

# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------

KIT_PREFIX = "sky130_fd_pr__"
MODEL      = KIT_PREFIX + "nfet_01v8"      # the library cell's
LENGTHS_UM = {
    "nfet_01v8":     (0.15, 0.25, 0.5, 1.0),    # input and gain devices, then current sources
    "nfet_01v8_lvt": (0.15,),                   # booster and its cascode
}
DEVICES    = [(model, l_um) for model, lengths in LENGTHS_UM.items() for l_um in lengths]
W_UM       = 4.0
# Give each side half of a 0.28 um diffusion shared with the next gate, as a finger has it
SD_UM      = 0.28
AD_UM2     = round(W_UM * SD_UM / 2, 6)
PD_UM      = round(W_UM + SD_UM, 6)
VSB_V      = (0.0, 0.25, 0.5, 0.75, 1.0)    # source above body, as the input and cascodes see
# Start Vds at 0.05 V: a DC solve follows a current source into triode
VDS_V      = (0.05, 0.10, 0.15, 0.25, 0.45, 0.70, 1.00, 1.40)
VGS_V      = tuple(round(0.35 + 0.05 * i, 2) for i in range(17))     # 0.35 to 1.15 V
F_Y_HZ     = 1e9
F_NOISE_HZ = 4e9
GRID       = [(model, l_um, vsb, vds, vgs)
              for model, l_um in DEVICES for vsb in VSB_V for vds in VDS_V for vgs in VGS_V]
ON_GRID    = frozenset(GRID)

ROW_KEYS = ("model", "l_um", "vsb_v", "vds_v", "vgs_v", "id_a", "gm_s", "gmb_s", "gds_s",
            "cgg_f", "cgs_f", "cgd_f", "csb_f", "cdb_f", "css_f", "cdd_f", "sid_a2_hz")
COLUMNS  = ("corner", "model", "temp_c", "vdd_v", "l_um", "vsb_v", "w_um") + ROW_KEYS[3:]
CSV_NAME = "characterise.csv"
DIGITS   = 6                           # significant digits of each value in the table

# summary point, where the library cell is checked
SUMMARY_AT   = ("nfet_01v8", 0.15, 0.0, 0.45, 0.70)     # model, L um, Vsb V, Vds V, Vgs V
SUMMARY      = {
    "id_ua_l0p15_vgs0p7":  ("id_a",  1e6),
    "gm_ms_l0p15_vgs0p7":  ("gm_s",  1e3),
    "cgg_ff_l0p15_vgs0p7": ("cgg_f", 1e15),
}
CELL_FIGURES = ["cell_id_ratio", "cell_gm_ratio", "cell_cgg_ratio", "cell_gm_ms", "cell_cgg_ff"]


def add_arguments(parser) -> None:
    parser.add_argument("--cell", default="ref_rf_nfet_input",
                        help="library cell held against the unit finger "
                             "(default ref_rf_nfet_input)")
    parser.add_argument("--csv", default=CSV_NAME,
                        help=f"table written in $SIGNOFF_DIR (default {CSV_NAME})")


# ------------------------------------------------------------------------------
# Library cell
# ------------------------------------------------------------------------------

def cell_fingers(netlist: Path, cell: str) -> int:
    """The cell's fingers with their gate on G; each must be the unit finger, W_UM at the
    summary's L, else the comparison would mean nothing."""
    devices, inside = [], False
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", cell]:
            inside = True
        elif inside and fields[:1] == [".ends"]:
            break
        elif inside and fields and fields[0][0] in "XxMm" and MODEL in fields:
            devices.append(fields)
    if not inside:
        raise BenchError(f"{netlist} holds no subcircuit {cell}")
    fingers = 0
    for fields in devices:
        if len(fields) < 6 or fields[5] != MODEL:
            raise BenchError(f"{cell}: device line {' '.join(fields)!r} is not four terminals "
                             f"then {MODEL}")
        if fields[2] != "G":
            continue
        values = {key.lower(): value for key, _, value in (f.partition("=") for f in fields[6:])}
        try:
            w_um, l_um = float(values["w"]), float(values["l"])
        except (KeyError, ValueError):
            raise BenchError(f"{cell}: no readable w and l in {' '.join(fields)!r}") from None
        if not (math.isclose(w_um, W_UM) and math.isclose(l_um, SUMMARY_AT[1])):
            raise BenchError(f"{cell}: finger {fields[0]} is W {w_um} um L {l_um} um, not the "
                             f"unit {W_UM:g} um x {SUMMARY_AT[1]} um")
        fingers += 1
    if not fingers:
        raise BenchError(f"{cell} in {netlist} has no {MODEL} finger with its gate on G")
    return fingers


# ------------------------------------------------------------------------------
# Deck and rows
# ------------------------------------------------------------------------------

def deck(header: str, netlist: str, cell: str, fingers: int) -> str:
    devices = [SimpleNamespace(k=k + 1, model=model, kit_model=KIT_PREFIX + model, l_um=l_um)
               for k, (model, l_um) in enumerate(DEVICES)]
    model, l_um, vsb_v, vds_v, vgs_v = SUMMARY_AT
    check = SimpleNamespace(k=DEVICES.index((model, l_um)) + 1, model=model, l_um=l_um,
                            vsb_v=f"{vsb_v:.2f}", vds_v=f"{vds_v:.2f}", vgs_v=f"{vgs_v:.2f}")
    return render("bench_characterise.sp.j2", header=header, netlist=netlist, cell=cell,
                  cell_fingers=fingers, check=check, devices=devices, w_um=W_UM,
                  sd_um=SD_UM, ad_um2=AD_UM2, pd_um=PD_UM,
                  vsb_list=[f"{v:.2f}" for v in VSB_V], vds_list=[f"{v:.2f}" for v in VDS_V],
                  vgs_list=[f"{v:.2f}" for v in VGS_V],
                  f_y_hz=spice_number(F_Y_HZ), f_noise_hz=spice_number(F_NOISE_HZ))


_ROW = re.compile(r"^row\s+(.*)$", re.MULTILINE)


def describe(point: tuple) -> str:
    model, l_um, vsb, vds, vgs = point
    return f"{model} L {l_um} um, Vsb {vsb} V, Vds {vds} V, Vgs {vgs} V"


def parse_rows(text: str, temp_c: float) -> list[dict]:
    """Every row of the grid, exactly once, each value finite, ngspice at temp_c."""
    check_temperature(text, temp_c)
    rows: dict[tuple, dict] = {}
    for match in _ROW.finditer(text):
        line = match.group(0).strip()
        row: dict = {}
        for field in match.group(1).split():
            key, sep, raw = field.partition("=")
            if not sep or key not in ROW_KEYS or key in row:
                raise BenchError(f"row garbled at {field!r}: {line!r}")
            if key == "model":
                if raw not in LENGTHS_UM:
                    raise BenchError(f"row model {raw!r} is not one the bench characterises: "
                                     f"{line!r}")
                row[key] = raw
                continue
            try:
                value = float(raw)
            except ValueError:
                raise BenchError(f"row value {key} is garbled: {line!r}") from None
            if not math.isfinite(value):
                raise BenchError(f"row value {key} is not finite: {line!r}")
            row[key] = value
        missing = [key for key in ROW_KEYS if key not in row]
        if missing:
            raise BenchError(f"row lacks {', '.join(missing)}: {line!r}")
        point = (row["model"], row["l_um"], row["vsb_v"], row["vds_v"], row["vgs_v"])
        if point not in ON_GRID:
            raise BenchError(f"row off the grid ({describe(point)}): {line!r}")
        if point in rows:
            raise BenchError(f"row printed twice: {describe(point)}")
        rows[point] = row
    missing = [point for point in GRID if point not in rows]
    if missing:
        raise BenchError(f"{len(missing)} of {len(GRID)} rows missing, the first at "
                         f"{describe(missing[0])}")
    return [rows[point] for point in GRID]


# ------------------------------------------------------------------------------
# Table and run
# ------------------------------------------------------------------------------

def table_path(run_dir: Path, name: str) -> Path:
    """Where --csv NAME puts the table; its folder must exist before any simulation."""
    path = Path(run_dir) / name
    if path.is_dir():
        raise BenchError(f"--csv {name} is a folder, not a file")
    if not path.parent.is_dir():
        raise BenchError(f"--csv {name}: no folder {path.parent}")
    return path


def write_csv(path: Path, rows: list[dict], env: dict) -> None:
    lines = [f"# generated by python3 -m aubra.bench characterise under signoff, corner "
             f"{env['SIGNOFF_CORNER']}; do not edit", ",".join(COLUMNS)]
    for row in rows:
        fixed = [env["SIGNOFF_CORNER"], row["model"], f"{env['SIGNOFF_TEMP']:g}",
                 f"{env['SIGNOFF_VDD']:g}", f"{row['l_um']:g}", f"{row['vsb_v']:g}", f"{W_UM:g}"]
        lines.append(",".join(fixed + [f"{row[key]:.{DIGITS}g}" for key in ROW_KEYS[3:]]))
    write_whole(path, "\n".join(lines) + "\n")


def run(env: dict, args) -> dict[str, float]:
    run_dir = Path(env["SIGNOFF_DIR"])
    table = table_path(run_dir, args.csv)
    fingers = cell_fingers(Path(env["SIGNOFF_NETLIST"]), args.cell)
    text = run_ngspice(deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], args.cell, fingers),
                       run_dir, "characterise", env["SIGNOFF_TEMP"])
    rows = parse_rows(text, env["SIGNOFF_TEMP"])
    cell = parse_figures(text, CELL_FIGURES)
    write_csv(table, rows, env)
    at = rows[GRID.index(SUMMARY_AT)]
    figures = {"rows": float(len(rows))}
    figures.update({name: at[key] * scale for name, (key, scale) in SUMMARY.items()})
    figures["cell_fingers"] = float(fingers)
    figures.update(cell)
    return figures
