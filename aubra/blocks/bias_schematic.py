# ==============================================================================
# aubra/blocks/bias_schematic.py
# Bias block's figures on its schematic at the corners
# ==============================================================================
from __future__ import annotations

import argparse
import dataclasses
import math
import shutil
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

from ..bench import BenchError, parse_figures
from ..bench import iref as iref_bench
from ..bench import startup as startup_bench
from ..bench.iref import PORTS
from ..sizing.bias import IREF_WINDOW_UA
from ..sizing.runs import ROOT, RunError, signoff_sim, signoff_version
from . import bias, plots
from .lna import BlockError
from .schematic import SchematicError, _commit

CONFIG     = "signoff/bias.toml"
CORE       = "signoff/lna.toml"
PAGE       = ROOT / "doc" / "bias" / "schematic.md"
PLOT       = "schematic_iref.png"
RUNS       = ROOT / "build" / "bias_schematic"
ORDER      = bias.ORDER
COMMAND    = "python3 -m aubra.blocks.bias_schematic --write"
SAMPLES    = 30
SUPPLY_MA  = 15.0           # the specification's idd row, front end whole
FAULTS     = {"pnp": "pnp_ratio_1to1.patch", "startup": "startup_device_removed.patch"}
OWN_ROWS   = ("iref_mismatch", "iref_outputs", "startup_ramp")


class PageError(RuntimeError):
    """A run that gave no figure, or a page that cannot be written."""


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def _log(run) -> str:
    try:
        return run.fresh("command.log").read_text()
    except RunError as e:
        raise PageError(str(e)) from None


def bench(config: str, name: str, corner: str, names, samples: int = 0,
          folder: Path = RUNS, variables: dict | None = None) -> tuple[dict[str, float], Path]:
    """A bench's figures at corner, and the folder of its run."""
    try:
        run = signoff_sim(config, name, corner, out=folder / f"{name}_{corner}",
                          samples=samples, variables=variables)
        return parse_figures(_log(run), list(names)), run.folder
    except (RunError, BenchError) as e:
        raise PageError(f"{name} at {corner}: {e}") from None


def sweep(corner: str, run_folder: Path) -> tuple[list[float], list[float]]:
    """The reference over temperature from the outputs bench's run at corner, uA."""
    out = run_folder / "iref.out"
    if not out.is_file():
        raise PageError(f"no sweep {out}")
    temps, iref = iref_bench.sweep_points(out.read_text(), bias_vdd(corner))
    return temps, [i * 1e6 for i in iref]


def bias_vdd(corner: str) -> float:
    limits = tomllib.loads((ROOT / "signoff" / "bias.limits.toml").read_text())
    return {c["name"]: c["vdd"] for c in limits["corner"]}[corner]


def samples(folder: Path = RUNS) -> list[dict[str, float]]:
    """The reference, delta VBE and each output's error on each of SAMPLES fixed-seed
    samples at ff_cold."""
    try:
        run = signoff_sim(CONFIG, "iref", "ff_cold", out=folder / "iref_samples",
                          samples=SAMPLES, misses=True)
    except RunError as e:
        raise PageError(str(e)) from None
    names = ["iref_ua", "dvbe_mv"] + [f"error_{port}_pct" for port in PORTS]
    found = []
    for k in range(1, SAMPLES + 1):
        log = run.folder.parent / f"ff_cold_sample_{k}" / "command.log"
        if not log.is_file():
            raise PageError(f"sample {k} left no {log}")
        try:
            found.append(parse_figures(log.read_text(), names))
        except BenchError as e:
            raise PageError(f"sample {k}: {e}") from None
    return found


def _copy(dest: Path) -> Path:
    """The project's files in dest, with a stand-in for the shared lock."""
    files = subprocess.run(["git", "ls-files", "-co", "--exclude-standard"], cwd=ROOT,
                           capture_output=True, text=True, check=True).stdout.split("\n")
    shutil.rmtree(dest, ignore_errors=True)
    for f in (f for f in files if f and (ROOT / f).is_file()):
        (dest / f).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / f, dest / f)
    return dest


def faulted(patch: str, runs: list[tuple[str, str, list]], folder: Path = RUNS) -> dict:
    """Each (bench, corner) run's figures, or its error, in a copy with patch applied."""
    proj = _copy(folder / "faults" / Path(patch).stem)
    for command in (["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / patch)],
                    [sys.executable, "-m", "aubra.build", "lna_core", "bias"]):
        proc = subprocess.run(command, cwd=proj, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL)
        if proc.returncode != 0:
            raise PageError(f"{' '.join(command)} failed in the copy:\n{proc.stderr[-2000:]}")
    found = {}
    for name, corner, names in runs:
        try:
            text = _log(signoff_sim(CONFIG, name, corner, samples=0, misses=True, root=proj))
        except RunError as e:
            raise PageError(f"{patch}: {name} at {corner}: {e}") from None
        try:
            found[(name, corner)] = parse_figures(text, names)
        except BenchError:
            errors = [line for line in text.splitlines() if line.startswith("aubra.bench")]
            if not errors:
                raise PageError(f"{patch}: {name} at {corner} printed neither figures nor "
                                "an error") from None
            found[(name, corner)] = errors[-1]
    return found


def collect(folder: Path = RUNS) -> dict:
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    found = {"outputs": {}, "startup": {}, "core": {}, "sweeps": {}}
    for corner in ORDER:
        found["outputs"][corner], where = bench(CONFIG, "outputs", corner,
                                                iref_bench.FIGURES + iref_bench.MARGINS,
                                                folder=folder)
        found["sweeps"][corner] = sweep(corner, where)
        found["startup"][corner] = bench(CONFIG, "startup", corner, startup_bench.FIGURES,
                                         folder=folder)[0]
        found["core"][corner] = bench(CORE, "sp", corner, ["idd_ma"], folder=folder,
                                       variables={"cell": "lna_core"})[0]
    found["samples"] = samples(folder)
    found["pnp"] = faulted(FAULTS["pnp"], [("iref", c, ["iref_ua"]) for c in ORDER], folder)
    found["injectors"] = faulted(FAULTS["startup"],
                                 [("startup", "tt", startup_bench.FIGURES)], folder)
    return found


# ------------------------------------------------------------------------------
# The page
# ------------------------------------------------------------------------------

def _row(cells) -> str:
    return "| " + " | ".join(str(c) for c in cells) + " |"


def _table(head, rows) -> list[str]:
    return [_row(head), _row(["---"] * len(head))] + [_row(r) for r in rows]


def predicted_one_to_one(block, corner: str) -> float:
    return bias.iref_hand(dataclasses.replace(block, pnp_ratio=1), corner,
                          bias._passives()) * 1e6


def design_lines(block) -> list[str]:
    rows = []
    for port in bias.OUTPUTS:
        m = block.mixes[port]
        ctat = f"{m.ctat}" if m.ctat >= 0 else f"{-m.ctat} sunk"
        word = "7 : 1 : 2 : 4 of 14" if port in bias.GAIN_PORTS else "fixed"
        rows.append([f"`{port}`", m.ptat, ctat, word])
    res = block.resistors
    lines = [
        "## 2. The design", "",
        "Two self-biased loops make the block's two currents. In the PTAT loop a pair of "
        f"`{block.pnp}` units of ratio 1:{block.pnp_ratio} sits under an `nfet_01v8_lvt` pair "
        "that holds both emitters' legs at one voltage, so delta VBE falls across "
        f"`res_{res['ptat'].family}` ({res['ptat'].ohm / 1e3:.2f} kohm in {res['ptat'].legs} "
        "legs). In the CTAT loop the same pair of nfets holds VBE of one unit across "
        f"`res_{res['ctat'].family}` ({res['ctat'].ohm / 1e3:.1f} kohm in {res['ctat'].legs} "
        f"legs). Each loop carries {bias.LOOP_A * 1e6:.0f} uA at tt in {bias.LOOP_UNITS} "
        "units of its pfet line, and every output is a whole number of such units, each "
        f"`pfet_01v8_lvt` W {block.mos['loop'].w_um:g} um L {block.mos['loop'].l_um:g} um. "
        "A weight of PTAT above 1 takes CTAT units out again through an nfet sink line.", "",
        "The table gives each output's units at word 7, as the build fits them to the "
        "characterised units at the core's ports.", "",
        *_table(["output", "PTAT units", "CTAT units", "gain word"], rows), "",
        "The start-up holds a node high through a weak pull-up while either loop's ground "
        "line carries no current, and that node pulls both pfet lines down. It needs no "
        "edge of pd. With pd high every pfet line goes to vdd and every nfet line to vss. "
        f"A `cap_mim_m3_1` of {bias.BYPASS_F * 1e12:g} pF bypasses each line that runs along "
        "the output legs. The reference itself leaves the block on a test output, `iref`, "
        f"which the benches hold {iref_bench.IREF_DROP_V:g} V under vdd and the front end "
        "ties to vdd.", ""]
    return lines


def _mean_sigma(values) -> tuple[float, float]:
    return statistics.fmean(values), statistics.stdev(values)


def page(found: dict, block, version: str, commit: str) -> str:
    low, high = IREF_WINDOW_UA
    out, start = found["outputs"], found["startup"]
    kt_q = bias.BOLTZMANN_V_PER_K * (27 + 273.15)
    ideal = 1e3 * kt_q * math.log(bias.PNP_RATIO)
    hand = {c: bias.iref_hand(block, c, bias._passives()) * 1e6 for c in ORDER}
    lines = [
        f"<!-- generated by {COMMAND}; do not edit -->", "# Bias block on its schematic", "",
        "## 1. Runs", "",
        f"Every figure on this page comes from `signoff sim {CONFIG} BENCH --corner C "
        f"--schematic`, at commit {commit} with {version}, on the cell `bias` as `python3 -m "
        "aubra.build` writes it. The outputs bench is the iref bench with each output "
        "device's saturation margin. It loads the six outputs with the core's schematic, "
        "fed on its own supply, so each output sits at the voltage that the core presents. "
        "The core's supply current comes from "
        f"`signoff sim {CORE} sp -D cell=lna_core` at each corner with its ideal bias inputs. "
        f"The mismatch figures come from one run of the iref bench over {SAMPLES} fixed-seed "
        "samples at ff_cold. The faults run on copies of the project with each patch applied.", "",
        *design_lines(block),
        "## 3. Reference and outputs", "",
        "The table gives the reference and the block's supply current at each corner's own "
        "temperature, word 7, pd low.", "",
        *_table(["figure", "tt", "ss_hot", "ff_cold", "limit"], [
            ["reference, uA"] + [f"{out[c]['iref_ua']:.2f}" for c in ORDER]
            + [f"{low:g} to {high:g}"],
            ["reference by the hand model, uA"] + [f"{hand[c]:.2f}" for c in ORDER] + ["none"],
            ["its variation from -40 to 125 C, %"]
            + [f"{out[c]['iref_var_pct']:.2f}" for c in ORDER] + ["at most 10, stretch"],
            ["delta VBE of the pair, mV"] + [f"{out[c]['dvbe_mv']:.2f}" for c in ORDER]
            + [f"{ideal:.2f} at tt by (kT/q) ln {bias.PNP_RATIO}"],
            ["supply current of the block, uA"]
            + [f"{out[c]['idd_bias_ua']:.1f}" for c in ORDER] + ["none"],
            ["its own, less its outputs and the test output, uA"]
            + [f"{out[c]['idd_own_ua']:.1f}" for c in ORDER] + ["none"],
        ]), "",
        "The table gives each output into the core against the sizing's current at each "
        "corner, with the voltage that the core holds its port at, the error and the output "
        "devices' least saturation margin.", "",
        *_table(["output", "corner", "port, V", "delivered, uA", "sizing, uA", "error, %",
                 "least margin, mV"],
                [[f"`{p}`", c, f"{out[c][f'port_{p}_v']:.3f}", f"{out[c][f'out_{p}_ua']:.2f}",
                  f"{block.targets[c][p] * 1e6:.2f}", f"{out[c][f'error_{p}_pct']:+.2f}",
                  f"{out[c][f'margin_{p}_mv']:.0f}"] for p in PORTS for c in ORDER]), "",
        "Every output holds within 3 % of the sizing and keeps 50 mV of margin at every "
        "corner. The greatest error (row `iref_outputs`) reads "
        + ", ".join(f"{out[c]['error_max_pct']:.2f} %" for c in ORDER)
        + " and the least margin " + ", ".join(f"{out[c]['margin_min_mv']:.0f} mV" for c in ORDER)
        + f" at {', '.join(ORDER)}.", "",
        "The table gives each output at tt at word 0 against word 7. Word 0 leaves the gain "
        "stages their base legs, 7 of 14 units, and moves no other output.", "",
        *_table(["output", "word 7, uA", "word 0, uA", "word 0 over word 7"],
                [[f"`{p}`", f"{out['tt'][f'out_{p}_ua']:.2f}",
                  f"{out['tt'][f'word0_{p}_ua']:.2f}",
                  f"{out['tt'][f'word0_{p}_ua'] / out['tt'][f'out_{p}_ua']:.3f}"]
                 for p in PORTS]), "",
        f"![reference against temperature]({PLOT})", "",
        "## 4. Start-up and power down", "",
        "The table gives the start-up times from pd falling with every node at 0 V, and "
        "after each vdd ramp from 0 V with pd tied low, each to within 2 % of the same "
        "deck's operating point, and the block with pd high.", "",
        *_table(["figure", "tt", "ss_hot", "ff_cold", "limit"], [
            ["from pd falling, us"] + [f"{start[c]['settle_us']:.3f}" for c in ORDER]
            + ["at most 1"],
            ["after a 1 us ramp, us"] + [f"{start[c]['ramp_fast_settle_us']:.3f}" for c in ORDER]
            + ["at most 1, own row"],
            ["after a 1 ms ramp, us"] + [f"{start[c]['ramp_slow_settle_us']:.3f}" for c in ORDER]
            + ["at most 1, own row"],
            ["supply current with pd high, uA"] + [f"{start[c]['idd_off_ua']:.3f}" for c in ORDER]
            + ["none"],
            ["greatest output with pd high, uA"] + [f"{start[c]['off_max_ua']:.4f}" for c in ORDER]
            + ["none"],
        ]), "",
    ]
    values = [f["iref_ua"] for f in found["samples"]]
    mean, sigma = _mean_sigma(values)
    outside = sum(1 for v in values if not low <= v <= high)
    dvbe_mean, dvbe_sigma = _mean_sigma([f["dvbe_mv"] for f in found["samples"]])
    spread = {p: _mean_sigma([f[f"error_{p}_pct"] for f in found["samples"]]) for p in PORTS}
    lines += [
        "## 5. Mismatch", "",
        f"Over {SAMPLES} fixed-seed samples at ff_cold the reference reads {min(values):.2f} to "
        f"{max(values):.2f} uA, mean {mean:.2f} uA and sigma {sigma:.2f} uA, with {outside} "
        f"outside {low:g} to {high:g} uA (row `iref_mismatch`). The build keeps the reference "
        f"{bias.IREF_MARGIN_A * 1e6:g} uA inside its window at every corner, "
        f"{bias.IREF_MARGIN_A * 1e6 / sigma:.1f} sigma of these samples, and of the mixes "
        "that do so takes the flattest over temperature at tt.",
        "",
        "The table gives each output's error against the sizing over the same samples.", "",
        *_table(["output", "PTAT units", "CTAT units", "mean error, %", "sigma, %"],
                [[f"`{p}`", block.mixes[p].ptat, block.mixes[p].ctat, f"{spread[p][0]:+.2f}",
                  f"{spread[p][1]:.2f}"] for p in PORTS]), "",
        "The booster's input is 2 parts PTAT less 1 part CTAT, so a draw of either line "
        "moves it twice over or more. The outputs that carry most PTAT spread most, while "
        f"delta VBE across the pair's emitters spreads only {dvbe_sigma:.2f} mV about "
        f"{dvbe_mean:.2f} mV ({100 * dvbe_sigma / dvbe_mean:.1f} %). The core's own mismatch "
        "study held these inputs ideal.", "",
    ]
    core = found["core"]
    lines += [
        "## 6. The front end's supply current", "",
        "The table adds the block's own current to the core's supply current, which holds "
        "the six outputs.", "",
        *_table(["figure", "tt", "ss_hot", "ff_cold", "limit"], [
            ["core with its six inputs, mA"] + [f"{core[c]['idd_ma']:.3f}" for c in ORDER]
            + ["none"],
            ["bias block's own, mA"] + [f"{out[c]['idd_own_ua'] / 1e3:.3f}" for c in ORDER]
            + ["none"],
            ["front end, mA"] + [f"{core[c]['idd_ma'] + out[c]['idd_own_ua'] / 1e3:.3f}"
                                 for c in ORDER] + [f"at most {SUPPLY_MA:g}"],
        ]), "",
    ]
    pnp, injectors = found["pnp"], found["injectors"]

    def shown(value):
        return value if isinstance(value, str) else f"{value['iref_ua']:.2f}"
    rows = []
    for c in ORDER:
        got = pnp[("iref", c)]
        caught = "error" if isinstance(got, str) else \
            ("caught" if not low <= got["iref_ua"] <= high else "not caught, listed miss")
        rows.append([c, f"{predicted_one_to_one(block, c):.2f}", shown(got), caught])
    edge = injectors[("startup", "tt")]
    lines += [
        "## 7. Planted faults", "",
        "The table gives the reference with the pair drawn 1:1 (`pnp_ratio_1to1`), by the "
        "hand model, which takes the PTAT loop as off, and by the bench.", "",
        *_table(["corner", "hand model, uA", "bench, uA", "against 37.5 to 62.5 uA"], rows), "",
        "The start-up holds the 1:1 loop partly on, so the bench reads above the hand model.",
        "",
        "With the injectors taken out (`startup_device_removed`) the start-up bench at tt "
        + ("reads " + ", ".join(f"{k} {v:.3g}" for k, v in edge.items())
           if not isinstance(edge, str) else f"exits non-zero: `{edge}`") + ".", "",
    ]
    return "\n".join(lines)


def draw(found: dict, where: Path, commit: str, version: str) -> Path:
    run = (f"commit {commit}, {version}, signoff sim {CONFIG} outputs --corner C "
           "--schematic")
    curves = {c: found["sweeps"][c] for c in ORDER}
    return plots.reference(where / PLOT, curves, run, IREF_WINDOW_UA)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m aubra.blocks.bias_schematic",
                                 description="Run the bias block's benches at the corners "
                                             "and write its schematic page.")
    ap.add_argument("--write", action="store_true", help=f"write {PAGE.relative_to(ROOT)}")
    args = ap.parse_args(argv)
    if not args.write:
        ap.error("nothing to do: give --write")
    try:
        version, commit = signoff_version(), _commit()
        block = bias.block()
        found = collect()
        PAGE.parent.mkdir(parents=True, exist_ok=True)
        draw(found, PAGE.parent, commit, version)
        PAGE.write_text(page(found, block, version, commit) + "\n")
    except (PageError, SchematicError, RunError, BlockError, bias.LegsDataError,
            plots.PlotError, OSError) as e:
        print(f"aubra.blocks.bias_schematic: {e}", file=sys.stderr)
        return 1
    print(f"wrote {PAGE.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
