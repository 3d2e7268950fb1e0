# ==============================================================================
# aubra/blocks/schematic.py
# The front end's figures on its schematic at the corners
# ==============================================================================
from __future__ import annotations

import argparse
import csv
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..bench import BenchError, parse_figures
from ..bench import gain, lna_startup, noise, op, p1db, sp
from ..bench.sp import BAND_FILE, WIDE_FILE, db, mu, read_touchstone
from ..sizing import devices as devices_mod
from ..sizing import passives as passives_mod
from ..sizing.budget import BudgetError
from ..sizing.lna_model import CORNERS, LimitsError, evaluate
from ..sizing.runs import ROOT, RunError, signoff_sim, signoff_version
from . import nf_trnoise, plots
from .lna import BlockError, core, schematic_hand

CONFIG    = "signoff/lna.toml"
LIMITS    = ROOT / "signoff" / "lna.limits.toml"
OWN_ROWS  = ROOT / CONFIG
PAGE      = ROOT / "doc" / "lna" / "schematic.md"
RUNS      = ROOT / "build" / "lna_schematic"
ORDER     = ("tt", "ss_hot", "ff_cold")
COMMAND   = "python3 -m aubra.blocks.schematic --write"
CELL      = "lna"
CORE_CELL = "lna_core"
# the RF benches, run on lna and on the core alone
FIGURES   = {"sp": sp.FIGURES, "noise": noise.FIGURES, "p1db": p1db.FIGURES}
# the benches of lna alone, at three corners
LNA_ONLY  = {"op": op.FIGURES + op.SPLIT, "startup": lna_startup.FIGURES,
             "gain": gain.FIGURES}
ALL       = FIGURES | LNA_ONLY | {"nf_trnoise": nf_trnoise.FIGURES}
TRNOISE   = ("nf_trnoise", "tt")
SAMPLED   = ("gain_spread", "s21_mismatch", "s11_mismatch", "idd_mismatch")
STAGE_WORDS = {name: words.split(", ", 1)[1] for name, _, _, words in p1db.STAGES}
VALUES    = "values.csv"
WORDS     = tuple(range(8))
# (file, words) of each plot, beside the page
PLOTS     = {"sparameters": ("schematic_sparameters.png", "S21, S11 and S12 in band"),
             "nf":          ("schematic_nf.png",          "NF in band"),
             "mu":          ("schematic_mu.png",          "mu from 0.1 to 20 GHz"),
             "p1db":        ("schematic_p1db.png",        "gain against input power at 4 GHz"),
             "gain":        ("schematic_gain.png",        "S21 at each gain word"),
             "startup":     ("schematic_startup.png",     "supply current at start-up")}
SHARES    = "noise_shares.csv"
SOURCE    = "rsrc"              # the share table's source row, which is no device
# Each figure's words and the hand model's key for it, None where the model has none
FIGURE_WORDS = {
    "sp.s21_min_db":          ("lowest S21 in band, dB",                         "s21_min"),
    "sp.s11_max_db":          ("highest S11 in band, dB",                        "s11_max"),
    "noise.nf_max_db":        ("highest NF in band, dB",                         "nf_max"),
    "sp.s12_max_db":          ("highest S12 in band, dB",                        None),
    "p1db.p1db_in_dbm":       ("input P1dB at 4 GHz, dBm",                       "p1db"),
    "sp.idd_ma":              ("supply current, mA",                             "idd"),
    "sp.mu_min":              ("least mu, 0.1 to 20 GHz",                        None),
    "startup.idd_off_ua":     ("supply current with pd high, uA",                None),
    "startup.settle_us":      ("settling after pd falls, us",                    None),
    "startup.ramp_settle_us": ("settling after the later vdd ramp, us",          None),
    "gain.gain_range_db":     ("S21 at 4 GHz, word 7 less word 0, dB",           None),
    "gain.s11_max_all_db":    ("highest S11 in band over the eight words, dB",   None),
    "sp.s21_4g_db":           ("S21 at 4 GHz, dB",                               "s21_4g"),
    "noise.nf_4g_db":         ("NF at 4 GHz, dB",                                "nf_4g"),
}
PRINTED   = ("sp.s21_4g_db", "noise.nf_4g_db")


class SchematicError(RuntimeError):
    """A schematic run that gave no figure, or a page that cannot be written."""


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class BenchRun:
    bench:   str
    corner:  str
    seconds: float
    figures: dict
    folder:  Path


def read_figures(folder: Path, bench: str) -> dict[str, float]:
    """The figures a command bench printed into its command.log in folder."""
    log = Path(folder) / "command.log"
    if not log.is_file():
        raise SchematicError(f"{log} does not exist: the {bench} bench left no log")
    try:
        return parse_figures(log.read_text(), ALL[bench])
    except BenchError as e:
        raise SchematicError(f"{log}: {e}") from None


def run_bench(bench: str, corner: str, runs: Path = RUNS, cell: str = CELL) -> BenchRun:
    """One bench at one corner on the schematic of cell, in a run folder of its own."""
    try:
        # Leave the mismatch row's samples out: this page is of the nominal schematic, and
        # it gives each row's verdict itself, a miss among them
        run = signoff_sim(CONFIG, bench, corner, schematic=True,
                          out=runs / f"{cell}_{bench}_{corner}", samples=0,
                          variables=None if cell == CELL else {"cell": cell}, misses=True)
    except RunError as e:
        raise SchematicError(str(e)) from None
    return BenchRun(bench, corner, run.seconds, read_figures(run.folder, bench), run.folder)


def read_shares(folder: Path) -> list[tuple[str, float]]:
    """(device, added noise factor) rows of the noise bench's share table, largest first."""
    path = Path(folder) / SHARES
    if not path.is_file():
        raise SchematicError(f"{path} does not exist: the noise bench wrote no share table")
    lines = [ln for ln in path.read_text().splitlines() if ln and not ln.startswith("#")]
    rows = []
    try:
        for row in csv.DictReader(lines):
            if row["instance"].startswith(SOURCE):
                continue
            rows.append((row["instance"], float(row["noise_factor"])))
    except (KeyError, ValueError, TypeError, AttributeError) as e:
        raise SchematicError(f"{path}: garbled share table ({e})") from None
    if not rows:
        raise SchematicError(f"{path}: the share table holds no device")
    return sorted(rows, key=lambda r: -r[1])


def stability(folder: Path) -> dict[str, float]:
    """Where mu is least on the sp bench's wide sweep, |S22| there, and mu's least in band."""
    try:
        wide = read_touchstone(Path(folder) / WIDE_FILE)
    except BenchError as e:
        raise SchematicError(str(e)) from None
    values = mu(wide.s)
    k = int(np.argmin(values))
    band = (wide.f >= 3.1e9 - 1e3) & (wide.f <= 4.8e9 + 1e3)
    return {"f_ghz": float(wide.f[k] / 1e9), "mu": float(values[k]),
            "s22": float(abs(wide.s[k, 1, 1])), "mu_band": float(values[band].min())}


# ------------------------------------------------------------------------------
# Hand figures and rows
# ------------------------------------------------------------------------------

def hand_figures(r: dict) -> dict[str, float]:
    return {"s21_min": float(np.min(r["s21_db"])), "s11_max": float(np.max(r["s11_db"])),
            "nf_max": float(np.max(r["nf_db"])), "idd": float(r["idd_ma"]),
            "s21_4g": float(r["s21_4g_db"]), "nf_4g": float(r["nf_4g_db"]),
            "p1db": float(r["p1db_dbm"])}


def _spec(path: Path) -> list[dict]:
    try:
        return tomllib.loads(Path(path).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise SchematicError(f"{path}: no rows ({e})") from None


def limits(path: Path = LIMITS) -> dict[str, tuple[float | None, float | None]]:
    """Figure (BENCH.NAME) to (min, max) of each binding row of the specification."""
    try:
        spec = tomllib.loads(Path(path).read_text())["spec"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as e:
        raise SchematicError(f"{path}: no specification rows ({e})") from None
    return {row["figure"]: (row.get("min"), row.get("max"))
            for row in spec if not row.get("stretch")}


def corner_rows(paths=(LIMITS, OWN_ROWS)) -> list[dict]:
    """Each row judged at the corners, not over samples, from the specification and the
    project's own rows, in their order: name, figure, bounds and whether it is a stretch."""
    rows = []
    for path in paths:
        for row in _spec(path):
            if row.get("samples"):
                continue
            if row["figure"] not in FIGURE_WORDS:
                raise SchematicError(f"{path}: row {row['name']} reads {row['figure']}, which "
                                     "this page has no words for")
            rows.append({"name": row["name"], "figure": row["figure"],
                         "bound": (row.get("min"), row.get("max")),
                         "stretch": bool(row.get("stretch"))})
    if not rows:
        raise SchematicError(f"no rows in {', '.join(str(p) for p in paths)}")
    return rows


def sampled_rows(paths=(LIMITS, OWN_ROWS)) -> dict[str, dict]:
    """Each row over mismatch samples, by name, from the specification and the project's own
    rows: its figure, bounds, statistic, corners and whether it is a stretch row."""
    found = {}
    for path in paths:
        for row in _spec(path):
            if row.get("samples"):
                found[row["name"]] = {"bound": (row.get("min"), row.get("max")),
                                      "statistic": row.get("statistic"),
                                      "corners": row.get("corners"),
                                      "stretch": bool(row.get("stretch")),
                                      "samples": row["samples"]}
    missing = [name for name in SAMPLED if name not in found]
    if missing:
        raise SchematicError(f"no sampled row named {', '.join(missing)} in "
                             f"{', '.join(str(p) for p in paths)}")
    return found


def read_values(path: Path) -> dict[str, list[tuple[str, float]]]:
    """Each row's (where, value) pairs from signoff's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise SchematicError(f"{path} does not exist: signoff wrote no values")
    rows: dict[str, list[tuple[str, float]]] = {}
    try:
        for row in csv.DictReader(path.read_text().splitlines()):
            value = float(row["value"])
            if not np.isfinite(value):
                raise ValueError(f"{row['row']} at {row['where']} is {value}")
            rows.setdefault(row["row"], []).append((row["where"], value))
    except (KeyError, ValueError, TypeError, AttributeError) as e:
        raise SchematicError(f"{path}: garbled values ({e})") from None
    if not rows:
        raise SchematicError(f"{path} holds no value")
    return rows


def mismatch(values: dict, rows: dict) -> list[tuple[str, str, int, str, float, str, str]]:
    """(row, statistic, samples read, where, figure, limit words, verdict) of each sampled row:
    a statistic's one value, or else the sample furthest past its bound."""
    out = []
    for name in SAMPLED:
        row = rows[name]
        found = values.get(name)
        if not found:
            raise SchematicError(f"the values hold no {name}")
        low, high = row["bound"]
        if row["statistic"]:
            if len(found) != 1:
                raise SchematicError(f"{name} gives {len(found)} values, not one "
                                     f"{row['statistic']}")
            where, value = found[0]
            count = row["samples"]
        else:
            count = len(found)
            if count != row["samples"]:
                raise SchematicError(f"{name} gives {count} samples, not {row['samples']}")
            pick = min if low is not None else max
            where, value = pick(found, key=lambda pair: pair[1])
        words = verdict(value, row["bound"])
        out.append((name, row["statistic"] or "every sample", count, where, value,
                    _limit_words(row["bound"]), words + (" (stretch)" if row["stretch"] else "")))
    return out


def run_mismatch(runs: Path = RUNS, cell: str = CELL) -> dict[str, list[tuple[str, float]]]:
    """Each row's values from the sp bench at every corner of its rows, with every sampled
    row's samples."""
    try:
        run = signoff_sim(CONFIG, "sp", None, schematic=True, out=runs / f"{cell}_sp_mismatch",
                          variables=None if cell == CELL else {"cell": cell}, misses=True)
    except RunError as e:
        raise SchematicError(str(e)) from None
    return read_values(run.folder.parent / VALUES)


def verdict(value: float, bound: tuple[float | None, float | None]) -> str:
    low, high = bound
    if low is not None and value < low:
        return "misses"
    if high is not None and value > high:
        return "misses"
    return "holds"


def _limit_words(bound) -> str:
    low, high = bound
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def _value(figure: str, value: float) -> str:
    return f"{value:.3f}" if figure == "sp.mu_min" else f"{value:.2f}"


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def figure_of(runs: dict, figure: str, corner: str) -> float | None:
    """A figure BENCH.NAME of the runs at corner, None where that bench was not run."""
    bench, name = figure.split(".", 1)
    found = runs.get((bench, corner))
    return None if found is None else found.figures[name]


def corner_table(corner: str, runs: dict, core_runs: dict, hand: dict, budget: dict,
                 rows: list[dict]) -> list[str]:
    lines = ["| row | figure | limit | lna | core with ideal bias | hand model of the "
             "schematic | corner budget | on the schematic |", "|---|---|---|---|---|---|---|---|"]
    listed = [(row["name"], row["figure"], row["bound"], row["stretch"]) for row in rows]
    listed += [("none", figure, None, False) for figure in PRINTED]
    for name, figure, bound, stretch in listed:
        words, key = FIGURE_WORDS[figure]
        value = figure_of(runs, figure, corner)
        if value is None:
            raise SchematicError(f"no {figure} at {corner}: its bench was not run")
        alone = figure_of(core_runs, figure, corner)
        judged = (verdict(value, bound) + (" (stretch)" if stretch else "")) if bound else \
            "printed only"
        lines.append("| " + " | ".join([
            name, words, _limit_words(bound) if bound else "none", _value(figure, value),
            "not run" if alone is None else _value(figure, alone),
            f"{hand[corner][key]:.2f}" if key else "not modelled",
            f"{budget[corner][key]:.2f}" if key else "not modelled", judged]) + " |")
    return lines


def tt_summary(runs: dict, hand: dict, bounds: dict) -> str:
    """The tt table that make prints."""
    lines = [f"{CELL} on its schematic at tt (signoff sim {CONFIG} sp noise p1db --schematic)",
             f"{'figure':34s} {'limit':>14s} {'schematic':>10s} {'hand model':>11s}"]
    for figure in ("sp.s21_min_db", "sp.s11_max_db", "noise.nf_max_db", "sp.s12_max_db",
                   "sp.mu_min", "sp.idd_ma", "sp.s21_4g_db", "noise.nf_4g_db",
                   "p1db.p1db_in_dbm"):
        words, key = FIGURE_WORDS[figure]
        value = figure_of(runs, figure, "tt")
        bound = bounds.get(figure)
        hand_words = f"{hand['tt'][key]:.2f}" if key else "none"
        lines.append(f"{words:34s} {_limit_words(bound) if bound else '':>14s} {value:10.2f} "
                     f"{hand_words:>11s}")
    return "\n".join(lines)


def compression_lines(runs: dict, hand: dict, budget: dict, limit_dbm: float) -> list[str]:
    lines = ["| corner | bench, dBm | hand model of the schematic, dBm | corner budget, dBm | "
             "margin to the limit, dB | limiting stage | small-signal gain, dB | S21 at 4 GHz, "
             "dB |", "|---|---|---|---|---|---|---|---|"]
    for c in ORDER:
        found = runs[("p1db", c)].figures
        lines.append(f"| {c} | {found['p1db_in_dbm']:.2f} | {hand[c]['p1db']:.2f} | "
                     f"{budget[c]['p1db']:.2f} | {found['p1db_in_dbm'] - limit_dbm:.2f} | "
                     f"{STAGE_WORDS[p1db.limiting_stage(found)]} | {found['gain_db']:.2f} | "
                     f"{runs[('sp', c)].figures['s21_4g_db']:.2f} |")
    return lines


def stage_lines(runs: dict) -> list[str]:
    lines = ["| stage | " + " | ".join(ORDER) + " |", "|---|" + "---|" * len(ORDER)]
    for name, _, _, words in p1db.STAGES:
        lines.append(f"| {words} | " + " | ".join(
            f"{runs[('p1db', c)].figures[f'drop_{name}_db']:.2f}" for c in ORDER) + " |")
    return lines


def word_lines(runs: dict) -> list[str]:
    lines = ["| word | " + " | ".join(f"S21 at 4 GHz, {c}" for c in ORDER) + " | "
             + " | ".join(f"highest S11, {c}" for c in ORDER) + " |",
             "|---|" + "---|" * (2 * len(ORDER))]
    for word in reversed(WORDS):
        found = [runs[("gain", c)].figures for c in ORDER]
        lines.append(f"| {word} | " + " | ".join(f"{f[f's21_4g_w{word}_db']:.2f}" for f in found)
                     + " | " + " | ".join(f"{f[f's11_max_w{word}_db']:.2f}" for f in found)
                     + " |")
    return lines


def startup_lines(runs: dict) -> list[str]:
    lines = ["| corner | with pd high, uA | after pd falls, us | after the 1 us ramp, us | "
             "after the 1 ms ramp, us | working current, mA |", "|---|---|---|---|---|---|"]
    for c in ORDER:
        f = runs[("startup", c)].figures
        lines.append(f"| {c} | {f['idd_off_ua']:.3f} | {f['settle_us']:.3f} | "
                     f"{f['ramp_fast_settle_us']:.3f} | {f['ramp_slow_settle_us']:.3f} | "
                     f"{f['idd_op_ma']:.3f} |")
    return lines


def supply_lines(runs: dict, core_runs: dict) -> list[str]:
    lines = ["| corner | lna, mA | core's own draw, mA | bias block, mA | core alone with "
             "ideal bias, mA |", "|---|---|---|---|---|"]
    for c in ORDER:
        f = runs[("op", c)].figures
        lines.append(f"| {c} | {f['idd_ma']:.3f} | {f['idd_core_ma']:.3f} | "
                     f"{f['idd_bias_ma']:.3f} | {core_runs[('sp', c)].figures['idd_ma']:.3f} |")
    return lines


def trnoise_lines(found: dict) -> list[str]:
    rows = (("NF from the transient, dB",                   f"{found['nf_trnoise_db']:.2f}"),
            ("NF from the plain ratio of the two runs, dB", f"{found['nf_ratio_db']:.2f}"),
            ("NF from .noise at 4 GHz, dB",                 f"{found['nf_noise_4g_db']:.2f}"),
            ("difference, dB",                              f"{found['nf_difference_db']:+.2f}"),
            ("NF of the kept generators by .noise, dB",     f"{found['nf_predicted_db']:.2f}"),
            ("added noise factor of the generators left out",
             f"{found['left_out_share']:.4f}"),
            ("explicit sources beside the source's EMF",    f"{found['kept_sources']:.0f}"),
            ("the source alone at the output over .noise's", f"{found['source_calibration']:.3f}"),
            ("output with every source off over all on, in band",
             f"{found['floor_ratio']:.2e}"),
            ("transient with all sources on, s",            f"{found['tran_all_s']:.1f}"),
            ("transient with the source resistor's alone, s", f"{found['tran_source_s']:.1f}"),
            ("transient with every source off, s",          f"{found['tran_none_s']:.1f}"))
    return ["| figure | tt |", "|---|---|"] + [f"| {words} | {value} |" for words, value in rows]


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def curves(runs: dict) -> tuple[dict, dict]:
    """What each plot draws, by corner, from the runs' own files."""
    found = {name: {} for name in PLOTS}
    points = {}
    try:
        for c in ORDER:
            band = read_touchstone(runs[("sp", c)].folder / BAND_FILE)
            found["sparameters"][c] = (band.f, db(band.s[:, 1, 0]), db(band.s[:, 0, 0]),
                                       db(band.s[:, 0, 1]))
            wide = read_touchstone(runs[("sp", c)].folder / WIDE_FILE)
            found["mu"][c] = (wide.f, mu(wide.s))
            frequencies, columns = noise.read_table(runs[("noise", c)].folder / noise.TABLE)
            factors = noise.factors(frequencies, columns, CORNERS[c][1] + noise.ZERO_C_K)
            found["nf"][c] = (frequencies, 10 * np.log10(factors))
            levels = p1db.read_run(runs[("p1db", c)].folder)
            found["p1db"][c] = ([level.level_dbm for level in levels],
                                [level.gain_db() for level in levels])
            points[c] = runs[("p1db", c)].figures["p1db_in_dbm"]
            found["startup"][c] = {stem: lna_startup.read_supply(
                runs[("startup", c)].folder / f"{stem}.dat") for stem in lna_startup.TABLES}
        for word in WORDS:
            band = read_touchstone(runs[("gain", "tt")].folder / gain.word_file(word))
            found["gain"][word] = (band.f, db(band.s[:, 1, 0]))
    except BenchError as e:
        raise SchematicError(str(e)) from None
    return found, points


def draw(found: dict, points: dict, runs: dict, where: Path, commit: str, version: str,
         limit_dbm: float) -> None:
    words = {bench: f"commit {commit}, {version}, signoff sim {CONFIG} {bench} --corner C "
                    f"--schematic --samples 0"
             for bench in ALL}
    centre = {c: [runs[("gain", c)].figures[f"s21_4g_w{word}_db"] for word in WORDS]
              for c in ORDER}
    try:
        plots.s_parameters(where / PLOTS["sparameters"][0], found["sparameters"], words["sp"])
        plots.noise_figure(where / PLOTS["nf"][0], found["nf"], words["noise"])
        plots.stability(where / PLOTS["mu"][0], found["mu"], words["sp"])
        plots.compression(where / PLOTS["p1db"][0], found["p1db"], words["p1db"],
                          limit_dbm=limit_dbm, points=points)
        plots.gain_words(where / PLOTS["gain"][0], found["gain"], centre, words["gain"])
        plots.start_up(where / PLOTS["startup"][0], found["startup"], words["startup"],
                       edge_s=lna_startup.EDGE_S + lna_startup.FALL_S,
                       ramps_s=lna_startup.RAMPS_S)
    except plots.PlotError as e:
        raise SchematicError(str(e)) from None


def _commit() -> str:
    try:
        out = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, text=True,
                             capture_output=True, check=True, stdin=subprocess.DEVNULL).stdout
    except (OSError, subprocess.CalledProcessError) as e:
        raise SchematicError(f"git describe failed: {e}") from None
    return out.strip()


# ------------------------------------------------------------------------------
# Page
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Results:
    runs:      dict     # (bench, corner) -> BenchRun of lna
    core_runs: dict     # (bench, corner) -> BenchRun of the core alone
    hand:      dict     # corner -> hand figures of the schematic
    budget:    dict     # corner -> the corner budget's figures
    sampled:   list     # mismatch() rows of lna
    core_sampled: list  # mismatch() rows of the core alone
    shares:    list     # (device, added noise factor) at the worst corner
    stable:    dict     # corner -> stability()
    trnoise:   BenchRun


def page(r: Results, rows: list[dict], bounds: dict, version: str, commit: str) -> str:
    runs = r.runs
    worst = max(ORDER, key=lambda c: runs[("noise", c)].figures["nf_max_db"])
    limit_dbm = bounds["p1db.p1db_in_dbm"][0]
    trnoise = r.trnoise.figures
    out = [f"<!-- generated by {COMMAND}; do not edit -->",
           "# The front end lna on its schematic", "",
           "## 1. Runs", "",
           f"Every simulated figure on this page comes from `signoff sim {CONFIG} BENCH "
           f"--corner C --schematic --samples 0`, one run for each bench and corner, at commit "
           f"{commit} with {version}. The cell is `lna` as `python3 -m aubra.build` writes it, "
           "the core `lna_core` with one instance of the bias block `bias` and nothing else. "
           "The figures of the core alone come from the same benches run with `-D "
           "cell=lna_core`, whose decks feed the core's six bias inputs from ideal current "
           "sources at the currents that the sizing's mixes give at the corner. The figures "
           f"over mismatch samples come from one run of `signoff sim {CONFIG} sp --schematic` "
           "for each cell, each row at its own corner. Every bench runs at gain word 7 but the "
           "gain bench, which runs all eight.", "",
           "Beside each simulated figure stand two hand figures. The hand model of the "
           "schematic is the sizing module's whole-chain model with the schematic's parts, "
           "each MiM at its kit value at the corner and each poly resistor's body "
           "capacitance, with no wiring and no MiM bottom plate. The corner budget is the "
           "same model with the capacitance that the floorplan adds at each node, the drawn "
           "devices' wiring and diffusion, the MiMs' bottom plates and the routes, as *Corner "
           "budget of the front end* gives it. Neither models S12, mu, start-up or the gain "
           "word. The hand supply current holds the six inputs at the sizing's currents and "
           "the bias block's own core at its allowance.", "",
           "## 2. The cell", "",
           "The ports of `lna` are given in the table below.", "",
           "| port | direction | what it carries |", "|---|---|---|",
           "| rfin | in | RF input, AC-coupled to the input device's source |",
           "| rfout | out | RF output, AC-coupled from the output stage |",
           "| vdd | supply | 1.8 V |", "| vss | ground | ground and substrate |",
           "| pd | in | power down, high turns every current off |",
           "| g0, g1, g2 | in | gain word, g0 the least significant bit, 7 full gain |", "",
           "The bias block feeds the core's six bias inputs inside the cell, and its "
           "reference's test output is tied to vdd, where it carries no current.", ""]
    for k, corner in enumerate(ORDER, start=3):
        out += [f"## {k}. Figures at {corner}", "",
                f"The table gives each row of the specification and each of the project's own "
                f"rows at {corner} against its limit, on `lna` and on the core alone.", ""]
        out += corner_table(corner, runs, r.core_runs, r.hand, r.budget, rows) + [""]
    out += ["## 6. Plots", "",
            "The plots below come from the same runs on `lna`. Each names its run and its "
            "corners.", ""]
    out += [f"![{words}]({name})" for name, words in PLOTS.values()] + [""]
    out += ["## 7. Compression", "",
            f"The p1db bench drives rfin with one 4 GHz tone from 50 ohm at coarse levels, "
            f"then bisects near the 1 dB point, {p1db.MAX_TRANSIENTS} transients at most in one "
            f"ngspice run. Each transient discards {p1db.DISCARD_PERIODS} periods while the "
            f"bias settles and takes the fundamental over the next {p1db.KEEP_PERIODS}. The "
            "table gives the input P1dB at each corner with its margin to the limit, the "
            "stage whose gain has fallen most there, and the lowest level's gain beside the sp "
            "bench's S21 at 4 GHz.", ""]
    out += compression_lines(runs, r.hand, r.budget, limit_dbm) + [""]
    out += ["Each stage's gain drop at the 1 dB point is given below in dB. The drops add to "
            "1 dB. A negative drop is a gain that rises, as at the input, where s1 rises as "
            "M1's transconductance falls.", ""]
    out += stage_lines(runs) + [""]
    out += ["## 8. Gain words", "",
            "The gain bench runs the sp bench's band sweep at each of the eight words in one "
            "ngspice run, the word's sources altered between analyses, so that a mismatch "
            "sample keeps its draw. Word 0 leaves the gain stages the base half of their "
            "mirror legs and moves no other current. The table gives S21 at 4 GHz and the "
            "highest S11 in band at each word, in dB.", ""]
    out += word_lines(runs) + [""]
    out += ["## 9. Start-up", "",
            "The start-up bench holds pd high, then lets it fall in "
            f"{lna_startup.FALL_S * 1e9:g} ns at {lna_startup.EDGE_S * 1e6:g} us, and times "
            "the supply current to within 2 % of the same deck's operating point with pd low. "
            "It then ramps vdd from 0 V with pd tied low over 1 us and over 1 ms and times "
            "the current after each ramp's end the same way. A run whose end lies more than "
            "2 % from the operating point fails. The table gives each time and the currents.",
            ""]
    out += startup_lines(runs) + [""]
    out += ["## 10. Mismatch", "",
            "Each row over fixed-seed mismatch samples is given below with its worst figure on "
            "`lna` and on the core alone. A statistic's row gives its one value. On `lna` each "
            "sample also draws the bias block's devices.", "",
            "| row | statistic | samples | lna, where | lna | core alone, where | core alone | "
            "limit | on the schematic |", "|---|---|---|---|---|---|---|---|---|"]
    for (name, statistic, count, where, value, limit, words), alone in zip(r.sampled,
                                                                          r.core_sampled):
        out.append(f"| {name} | {statistic} | {count} | {where} | {value:.4g} | {alone[3]} | "
                   f"{alone[4]:.4g} | {limit} | {words} |")
    out += ["", "## 11. Noise shares", "",
            f"The noise bench writes each device's added noise factor at the band's worst "
            f"point. At {worst}, the corner of the highest NF, the largest shares on `lna` are "
            "these. A device of the bias block is named by its path in `bias`.", "",
            "| device | added noise factor |", "|---|---|"]
    out += [f"| {name} | {value:.4f} |" for name, value in r.shares[:12]] + [""]
    out += ["## 12. NF against a transient with explicit noise sources", "",
            "The cross-check runs the noise bench's deck at 4 GHz at tt, keeps every generator "
            f"whose share of the added noise factor is above {100 * nf_trnoise.KEEP_SHARE:g} % "
            "and the source resistor, and sizes one explicit noise current source for each "
            "from the operating point. A resistor carries 4kT/R at the corner's temperature, "
            "a channel the drain noise that the project's device table gives at that device's "
            "own Id, Vds and Vsb, its Vgs held to the table's, and the source resistor's noise "
            "at 290 K comes as its EMF.", "",
            "The sources are not ngspice's `trnoise`. In ngspice 45 its draws follow the "
            "process, so that two runs with `setseed`, `.option seed` or `rndseed` set alike "
            "still draw apart, and the runs with every source on and with the source alone "
            "could not share their source noise. Each source is instead an XSPICE "
            "`filesource` of white Gaussian draws from one table of fixed seed "
            f"{nf_trnoise.SEED}, {nf_trnoise.HOLD_S * 1e12:g} ps apart and joined by straight "
            "lines, the waveform that `trnoise` makes. The transient steps once per draw and "
            f"records {nf_trnoise.POINTS} draws after {nf_trnoise.SETTLE_S * 1e9:g} ns.", "",
            f"The output's density is a Welch estimate of {nf_trnoise.SEGMENT}-point Hann "
            "segments, half overlapped, averaged from "
            f"{nf_trnoise.BAND_HZ[0] / 1e9:g} to {nf_trnoise.BAND_HZ[1] / 1e9:g} GHz, where "
            "the .noise run's NF averaged over the band lies within "
            f"{nf_trnoise.BAND_BIAS_DB:g} dB of its 4 GHz point. The noise factor is one plus "
            "the density of every source on less the source alone over the density of the "
            "source alone. Both runs draw the same source noise, so the difference drops "
            "their cross term. The plain ratio of the two densities is given beside it. A "
            "third run with every source off shows the noise that ngspice adds of its own. "
            "The table gives the figures of one run at tt.", ""]
    out += trnoise_lines(trnoise) + [""]
    out += ["## 13. Stability", "",
            "The least mu of each corner lies where the table below gives it, beside |S22| "
            "there and the least mu in band, from the sp bench's wide sweep on `lna`.", "",
            "| corner | least mu | at, GHz | abs S22 there | least mu in band |",
            "|---|---|---|---|---|"]
    out += [f"| {c} | {r.stable[c]['mu']:.4f} | {r.stable[c]['f_ghz']:.1f} | "
            f"{r.stable[c]['s22']:.4f} | {r.stable[c]['mu_band']:.3f} |" for c in ORDER]
    out += ["", "Where S12 is this small, mu is about 1 / abs S22. Its least value therefore "
            "lies at the sweep's low end, where Cout leaves the output port nearly unloaded "
            "and S22 nearly a lossless reflection, not in band.", ""]
    out += ["## 14. Supply current", "",
            "The op bench reads the core's own draw as the currents from vdd into the core's "
            "devices, its load resistors, and gives the rest of the supply current to the bias "
            "block, whose six outputs flow on into the core's mirrors. The table gives the "
            "split at each corner beside the core alone with ideal bias inputs, whose supply "
            "current holds those six inputs but not the bias block's own core.", ""]
    out += supply_lines(runs, r.core_runs) + [""]
    out += ["## 15. Run times", "",
            "Each run's wall time on `lna`, in seconds, is given below. Each bench runs "
            "ngspice with one thread. The p1db bench's time is that of all its transients, "
            "whose count the last row gives.", "",
            "| bench | " + " | ".join(ORDER) + " |", "|---|" + "---|" * len(ORDER)]
    for bench in (*FIGURES, *LNA_ONLY):
        out.append(f"| {bench} | " + " | ".join(f"{runs[(bench, c)].seconds:.1f}"
                                                 for c in ORDER) + " |")
    out.append(f"| nf_trnoise | {r.trnoise.seconds:.1f} | not run | not run |")
    out.append("| p1db transients | " + " | ".join(
        f"{runs[('p1db', c)].figures['transients']:.0f}" for c in ORDER) + " |")
    return "\n".join(out) + "\n"


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def collect(corners, runs_folder: Path = RUNS, benches=FIGURES) -> tuple[dict, dict, dict]:
    c = core()
    devices, passives = devices_mod.load_table(), passives_mod.load_table()
    runs = {(bench, corner): run_bench(bench, corner, runs_folder)
            for corner in corners for bench in benches}
    hand = {corner: hand_figures(schematic_hand(c, corner, devices, passives))
            for corner in corners}
    budget = {corner: hand_figures(evaluate(c.sizing, corner, devices, passives))
              for corner in corners}
    return runs, hand, budget


def results(runs_folder: Path = RUNS) -> Results:
    runs, hand, budget = collect(ORDER, runs_folder, {**FIGURES, **LNA_ONLY})
    core_runs = {(bench, corner): run_bench(bench, corner, runs_folder, CORE_CELL)
                 for corner in ORDER for bench in FIGURES}
    rows = sampled_rows()
    worst = max(ORDER, key=lambda c: runs[("noise", c)].figures["nf_max_db"])
    return Results(runs, core_runs, hand, budget,
                   mismatch(run_mismatch(runs_folder), rows),
                   mismatch(run_mismatch(runs_folder, CORE_CELL), rows),
                   read_shares(runs[("noise", worst)].folder),
                   {c: stability(runs[("sp", c)].folder) for c in ORDER},
                   run_bench(*TRNOISE, runs_folder))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m aubra.blocks.schematic",
                                 description="Run lna's benches on its schematic and print or "
                                             "write its figures.")
    ap.add_argument("--write", action="store_true",
                    help=f"run every bench at tt, ss_hot and ff_cold and write "
                         f"{PAGE.relative_to(ROOT)}")
    args = ap.parse_args(argv)
    try:
        bounds = limits()
        if not args.write:
            runs, hand, _ = collect(("tt",))
            print(tt_summary(runs, hand, bounds))
            return 0
        found = results()
        version, commit = signoff_version(), _commit()
        PAGE.parent.mkdir(parents=True, exist_ok=True)
        draw(*curves(found.runs), found.runs, PAGE.parent, commit, version,
             bounds["p1db.p1db_in_dbm"][0])
        PAGE.write_text(page(found, corner_rows(), bounds, version, commit))
    except (SchematicError, BlockError, BudgetError, LimitsError, RunError, OSError) as e:
        print(f"aubra.blocks.schematic: {e}", file=sys.stderr)
        return 1
    print(f"wrote {PAGE.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
