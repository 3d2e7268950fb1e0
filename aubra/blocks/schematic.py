# ==============================================================================
# aubra/blocks/schematic.py
# LNA core's figures on its schematic at the corners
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
from ..bench import noise, p1db, sp
from ..bench.sp import BAND_FILE, WIDE_FILE, db, mu, read_touchstone
from ..sizing import devices as devices_mod
from ..sizing import passives as passives_mod
from ..sizing.budget import BudgetError
from ..sizing.lna_model import CORNERS, LimitsError, evaluate
from ..sizing.runs import ROOT, RunError, signoff_sim, signoff_version
from . import plots
from .lna import BlockError, core, schematic_hand

CONFIG    = "signoff/lna.toml"
LIMITS    = ROOT / "signoff" / "lna.limits.toml"
OWN_ROWS  = ROOT / CONFIG
PAGE      = ROOT / "doc" / "lna" / "schematic.md"
RUNS      = ROOT / "build" / "lna_schematic"
ORDER     = ("tt", "ss_hot", "ff_cold")
COMMAND   = "python3 -m aubra.blocks.schematic --write"
FIGURES   = {"sp": sp.FIGURES, "noise": noise.FIGURES, "p1db": p1db.FIGURES}
SAMPLED   = ("gain_spread", "s21_mismatch", "s11_mismatch", "idd_mismatch")
STAGE_WORDS = {name: words.split(", ", 1)[1] for name, _, _, words in p1db.STAGES}
VALUES    = "values.csv"
# (file, words) of each plot, beside the page
PLOTS     = {"sparameters": ("schematic_sparameters.png", "S21, S11 and S12 in band"),
             "nf":          ("schematic_nf.png",          "NF in band"),
             "mu":          ("schematic_mu.png",          "mu from 0.1 to 20 GHz"),
             "p1db":        ("schematic_p1db.png",        "gain against input power at 4 GHz")}
SHARES    = "noise_shares.csv"
SOURCE    = "rsrc"              # the share table's source row, which is no device
# (bench, figure, words, key of the hand model's figure or None)
ROWS      = (("sp",    "s21_min_db", "lowest S21 in band, dB",         "s21_min"),
             ("sp",    "s11_max_db", "highest S11 in band, dB",        "s11_max"),
             ("noise", "nf_max_db",  "highest NF in band, dB",         "nf_max"),
             ("sp",    "s12_max_db", "highest S12 in band, dB",        None),
             ("sp",    "mu_min",     "least mu, 0.1 to 20 GHz",        None),
             ("sp",    "idd_ma",     "supply current, mA",             "idd"),
             ("sp",    "s21_4g_db",  "S21 at 4 GHz, dB",               "s21_4g"),
             ("noise", "nf_4g_db",   "NF at 4 GHz, dB",                "nf_4g"),
             ("p1db",  "p1db_in_dbm", "input P1dB at 4 GHz, dBm",      "p1db"))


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
        return parse_figures(log.read_text(), FIGURES[bench])
    except BenchError as e:
        raise SchematicError(f"{log}: {e}") from None


def run_bench(bench: str, corner: str, runs: Path = RUNS) -> BenchRun:
    """One bench at one corner on the schematic, in a run folder of its own."""
    try:
        # Leave the mismatch row's samples out: this page is of the nominal schematic, and
        # it gives each row's verdict itself, a miss among them
        run = signoff_sim(CONFIG, bench, corner, schematic=True, out=runs / f"{bench}_{corner}",
                          samples=0, misses=True)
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
# Hand figures and limits
# ------------------------------------------------------------------------------

def hand_figures(r: dict) -> dict[str, float]:
    return {"s21_min": float(np.min(r["s21_db"])), "s11_max": float(np.max(r["s11_db"])),
            "nf_max": float(np.max(r["nf_db"])), "idd": float(r["idd_ma"]),
            "s21_4g": float(r["s21_4g_db"]), "nf_4g": float(r["nf_4g_db"]),
            "p1db": float(r["p1db_dbm"])}


def limits(path: Path = LIMITS) -> dict[str, tuple[float | None, float | None]]:
    """Figure (BENCH.NAME) to (min, max) of each binding row of the specification."""
    try:
        spec = tomllib.loads(Path(path).read_text())["spec"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as e:
        raise SchematicError(f"{path}: no specification rows ({e})") from None
    return {row["figure"]: (row.get("min"), row.get("max"))
            for row in spec if not row.get("stretch")}


def sampled_rows(paths=(LIMITS, OWN_ROWS)) -> dict[str, dict]:
    """Each row over mismatch samples, by name, from the specification and the project's own
    rows: its figure, bounds, statistic, corners and whether it is a stretch row."""
    found = {}
    for path in paths:
        try:
            spec = tomllib.loads(Path(path).read_text()).get("spec", [])
        except (OSError, tomllib.TOMLDecodeError) as e:
            raise SchematicError(f"{path}: no rows ({e})") from None
        for row in spec:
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


def run_mismatch(runs: Path = RUNS) -> dict[str, list[tuple[str, float]]]:
    """Each row's values from the sp bench at every corner of its rows, with every sampled
    row's samples."""
    try:
        run = signoff_sim(CONFIG, "sp", None, schematic=True, out=runs / "sp_mismatch",
                          misses=True)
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
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def corner_table(corner: str, runs: dict, hand: dict, budget: dict, bounds: dict) -> list[str]:
    lines = ["| figure | limit | schematic | hand model of the schematic | corner budget | "
             "on the schematic |", "|---|---|---|---|---|---|"]
    for bench, name, words, key in ROWS:
        value = runs[(bench, corner)].figures[name]
        bound = bounds.get(f"{bench}.{name}")
        lines.append("| " + " | ".join([
            words, _limit_words(bound) if bound else "none",
            f"{value:.3f}" if name == "mu_min" else f"{value:.2f}",
            f"{hand[corner][key]:.2f}" if key else "not modelled",
            f"{budget[corner][key]:.2f}" if key else "not modelled",
            verdict(value, bound) if bound else "printed only"]) + " |")
    return lines


def tt_summary(runs: dict, hand: dict, bounds: dict) -> str:
    """The tt table that make prints."""
    lines = ["LNA core on its schematic at tt (signoff sim signoff/lna.toml sp noise p1db "
             "--schematic)",
             f"{'figure':34s} {'limit':>14s} {'schematic':>10s} {'hand model':>11s}"]
    for bench, name, words, key in ROWS:
        value = runs[(bench, "tt")].figures[name]
        bound = bounds.get(f"{bench}.{name}")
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


def curves(runs: dict) -> dict:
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
    except BenchError as e:
        raise SchematicError(str(e)) from None
    return found, points


def draw(found: dict, points: dict, where: Path, commit: str, version: str,
         limit_dbm: float) -> None:
    words = {bench: f"commit {commit}, {version}, signoff sim {CONFIG} {bench} --corner C "
                    f"--schematic --samples 0"
             for bench in FIGURES}
    try:
        plots.s_parameters(where / PLOTS["sparameters"][0], found["sparameters"], words["sp"])
        plots.noise_figure(where / PLOTS["nf"][0], found["nf"], words["noise"])
        plots.stability(where / PLOTS["mu"][0], found["mu"], words["sp"])
        plots.compression(where / PLOTS["p1db"][0], found["p1db"], words["p1db"],
                          limit_dbm=limit_dbm, points=points)
    except plots.PlotError as e:
        raise SchematicError(str(e)) from None


def _commit() -> str:
    try:
        out = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, text=True,
                             capture_output=True, check=True, stdin=subprocess.DEVNULL).stdout
    except (OSError, subprocess.CalledProcessError) as e:
        raise SchematicError(f"git describe failed: {e}") from None
    return out.strip()


def page(runs: dict, hand: dict, budget: dict, bounds: dict, shares: list, currents: dict,
         stable: dict, sampled: list, version: str, commit: str) -> str:
    worst = max(ORDER, key=lambda c: runs[("noise", c)].figures["nf_max_db"])
    limit_dbm = bounds["p1db.p1db_in_dbm"][0]
    out = [f"<!-- generated by {COMMAND}; do not edit -->",
           "# LNA core on its schematic", "",
           "## 1. Runs", "",
           f"Every simulated figure on this page comes from `signoff sim {CONFIG} BENCH --corner "
           f"C --schematic --samples 0`, one run for each bench and corner, at commit {commit} with "
           f"{version}. The figures over mismatch samples come from one run of `signoff sim "
           f"{CONFIG} sp --schematic`, each row at its own corner. The cell is `lna_core` as "
           "`python3 -m aubra.build` writes it. The bench feeds the six bias inputs from ideal "
           "current sources at the currents that the sizing's mixes give at the corner, until "
           "the bias block exists, so the supply current holds those inputs but not the bias "
           "block's own core.", "",
           "Beside each simulated figure stand two hand figures. The hand model of the "
           "schematic is the sizing module's whole-chain model with the schematic's parts, "
           "each MiM at its kit value at the corner and each poly resistor's body "
           "capacitance, with no wiring and no MiM bottom plate. The corner budget is the "
           "same model with the capacitance that the floorplan adds at each node, the drawn "
           "devices' wiring and diffusion, the MiMs' bottom plates and the routes, as *Corner "
           "budget of the front end* gives it. Neither models S12 or mu. The hand supply "
           "current holds the six inputs at the sizing's currents and the bias block's own "
           "core at its allowance.", ""]
    for k, corner in enumerate(ORDER, start=2):
        out += [f"## {k}. Figures at {corner}", "",
                f"The table gives each figure at {corner} against its limit.", ""]
        out += corner_table(corner, runs, hand, budget, bounds) + [""]
    out += ["## 5. Plots", "",
            "The plots below come from the same runs. Each names its run and its corners.", ""]
    out += [f"![{words}]({name})" for name, words in PLOTS.values()] + [""]
    out += ["## 6. Compression", "",
            f"The p1db bench drives rfin with one 4 GHz tone from 50 ohm at coarse levels, "
            f"then bisects near the 1 dB point, {p1db.MAX_TRANSIENTS} transients at most in one "
            f"ngspice run. Each transient discards {p1db.DISCARD_PERIODS} periods while the "
            f"bias settles and takes the fundamental over the next {p1db.KEEP_PERIODS}. The "
            "table gives the input P1dB at each corner with its margin to the limit, the "
            "stage whose gain has fallen most there, and the lowest level's gain beside the sp "
            "bench's S21 at 4 GHz.", ""]
    out += compression_lines(runs, hand, budget, limit_dbm) + [""]
    out += ["Each stage's gain drop at the 1 dB point is given below in dB. The drops add to "
            "1 dB. A negative drop is a gain that rises, as at the input, where s1 rises as "
            "M1's transconductance falls.", ""]
    out += stage_lines(runs) + [""]
    out += ["The hand model takes each stage's own 1 dB point at 1.26 times the amplitude at "
            "which it clips, where a clipped sine has lost 1 dB of its fundamental, and adds "
            "the stages' losses in power. The match returns part of the loss of M1's current "
            "and of the booster. *Corner budget of the front end* gives the stages' own points.",
            ""]
    out += ["## 7. Mismatch", "",
            "Each row over fixed-seed mismatch samples is given below with its worst figure. "
            "A statistic's row gives its one value.", "",
            "| row | statistic | samples | where | figure | limit | on the schematic |",
            "|---|---|---|---|---|---|---|"]
    out += [f"| {name} | {statistic} | {count} | {where} | {value:.4g} | {limit} | {words} |"
            for name, statistic, count, where, value, limit, words in sampled] + [""]
    out += ["## 8. Noise shares", "",
            f"The noise bench writes each device's added noise factor at the band's worst "
            f"point. At {worst}, the corner of the highest NF, the largest shares are these.", "",
            "| device | added noise factor |", "|---|---|"]
    out += [f"| {name} | {value:.4f} |" for name, value in shares[:10]] + [""]
    out += ["## 9. Stability", "",
            "The least mu of each corner lies where the table below gives it, beside |S22| "
            "there and the least mu in band, from the sp bench's wide sweep.", "",
            "| corner | least mu | at, GHz | abs S22 there | least mu in band |",
            "|---|---|---|---|---|"]
    out += [f"| {c} | {stable[c]['mu']:.4f} | {stable[c]['f_ghz']:.1f} | "
            f"{stable[c]['s22']:.4f} | {stable[c]['mu_band']:.3f} |" for c in ORDER]
    out += ["", "Where S12 is this small, mu is about 1 / abs S22. Its least value therefore "
            "lies at the sweep's low end, where Cout leaves the output port nearly unloaded "
            "and S22 nearly a lossless reflection, not in band.", ""]
    out += ["## 10. Bias inputs", "",
            "The bench sources these currents into the bias inputs, in uA.", "",
            "| input | " + " | ".join(ORDER) + " |", "|---|" + "---|" * len(ORDER)]
    for port in currents[ORDER[0]]:
        out.append(f"| {port} | " + " | ".join(f"{currents[c][port] * 1e6:.1f}" for c in ORDER)
                   + " |")
    out += ["", "## 11. Run times", "",
            "Each run's wall time, in seconds, is given below. Each bench runs ngspice once "
            "with one thread. The p1db bench's time is that of all its transients, whose count "
            "the last row gives.", "",
            "| bench | " + " | ".join(ORDER) + " |", "|---|" + "---|" * len(ORDER)]
    for bench in FIGURES:
        out.append(f"| {bench} | " + " | ".join(f"{runs[(bench, c)].seconds:.1f}"
                                                 for c in ORDER) + " |")
    out.append("| p1db transients | " + " | ".join(
        f"{runs[('p1db', c)].figures['transients']:.0f}" for c in ORDER) + " |")
    return "\n".join(out) + "\n"


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def collect(corners, runs_folder: Path = RUNS) -> tuple[dict, dict, dict]:
    c = core()
    devices, passives = devices_mod.load_table(), passives_mod.load_table()
    runs = {(bench, corner): run_bench(bench, corner, runs_folder)
            for corner in corners for bench in FIGURES}
    hand = {corner: hand_figures(schematic_hand(c, corner, devices, passives))
            for corner in corners}
    budget = {corner: hand_figures(evaluate(c.sizing, corner, devices, passives))
              for corner in corners}
    return runs, hand, budget


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m aubra.blocks.schematic",
                                 description="Run the LNA core's sp, noise and p1db benches on "
                                             "its schematic and print or write its figures.")
    ap.add_argument("--write", action="store_true",
                    help=f"run tt, ss_hot and ff_cold and write {PAGE.relative_to(ROOT)}")
    args = ap.parse_args(argv)
    corners = ORDER if args.write else ("tt",)
    try:
        runs, hand, budget = collect(corners)
        bounds = limits()
        if not args.write:
            print(tt_summary(runs, hand, bounds))
            return 0
        worst = max(ORDER, key=lambda c: runs[("noise", c)].figures["nf_max_db"])
        shares = read_shares(runs[("noise", worst)].folder)
        currents = {c: core().currents_at(c) for c in ORDER}
        stable = {c: stability(runs[("sp", c)].folder) for c in ORDER}
        values = run_mismatch()
        sampled = mismatch(values, sampled_rows())
        version, commit = signoff_version(), _commit()
        PAGE.parent.mkdir(parents=True, exist_ok=True)
        draw(*curves(runs), PAGE.parent, commit, version, bounds["p1db.p1db_in_dbm"][0])
        PAGE.write_text(page(runs, hand, budget, bounds, shares, currents, stable, sampled,
                             version, commit))
    except (SchematicError, BlockError, BudgetError, LimitsError, RunError, OSError) as e:
        print(f"aubra.blocks.schematic: {e}", file=sys.stderr)
        return 1
    print(f"wrote {PAGE.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
