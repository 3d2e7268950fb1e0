# ==============================================================================
# aubra/bench/p1db.py
# Single-tone compression of the LNA core at 4 GHz
# ==============================================================================
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..netlist import render
from . import BenchError, parse_figures, read_wrdata, run_ngspice, spice_number
from .lna import (CELLS, CORE_PATH, FRONT_END, FULL_GAIN, REFERENCE_OHM, BiasInputs,
                  add_bias_argument, add_cell_argument, add_word_argument, bias_inputs,
                  check_reference, deck_values, pad_capacitance)

HELP    = ("input 1 dB compression point of lna or lna_core at 4 GHz from single-tone "
           "transients")
FIGURES = ["p1db_in_dbm", "gain_db", "p1db_out_dbm", "drop_input_db", "drop_stage1_db",
           "drop_stage2_db", "drop_stage3_db", "transients"]

TONE_HZ           = 4e9
POINTS_PER_PERIOD = 32
# Discard 40 ns: the gain stages' gate bias (Rb against Cc and the gate) settles with about
# 16 ns after the tone starts
DISCARD_PERIODS   = 160
KEEP_PERIODS      = 8
# The first level is small-signal, 20 dB under the expected point
LEVELS_DBM        = (-45.0, -29.0, -26.0, -23.0, -20.0, -17.0, -14.0)
MAX_TRANSIENTS    = 8
DROP_DB           = 1.0
WAVEFORM          = "p1db_{}.dat"
# (probe, vector) of each node whose fundamental the bench takes, {core} the cell's core
PROBES            = (("src", "v(src)"), ("s1", "v({core}s1)"), ("d1", "v({core}d1)"),
                     ("d2", "v({core}d2)"), ("rfout", "v(rfout)"))
# (name, input node, output node, words) of each stage
STAGES            = (("input",  "src", "s1",    "source EMF to s1, the input match"),
                     ("stage1", "s1",  "d1",    "s1 to d1, the common-gate stage"),
                     ("stage2", "d1",  "d2",    "d1 to d2, stage 2"),
                     ("stage3", "d2",  "rfout", "d2 to rfout, the output stage"))
TIME_TOLERANCE    = 1e-3        # of a step, on the linearised grid
# Allow 0.05 dB between a level asked and the source's fundamental: linearize's
# interpolation takes about 0.03 dB off a tone of 32 points a period, and as much off
# every probe
LEVEL_TOLERANCE   = 0.05
_LEVEL_LINE       = re.compile(r"^level_(\d+)\s*=", re.MULTILINE)


def add_arguments(parser) -> None:
    add_cell_argument(parser)
    add_word_argument(parser)
    add_bias_argument(parser)


def probe_vectors(cell: str) -> list[str]:
    return [vector.format(core=CORE_PATH[cell]) for _, vector in PROBES]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def check_levels(levels) -> list[float]:
    """The coarse levels in dBm: two or more, finite, each above the one before."""
    levels = [float(level) for level in levels]
    if len(levels) < 2:
        raise BenchError(f"{len(levels)} coarse level given, at least 2 needed")
    for level in levels:
        if not math.isfinite(level):
            raise BenchError(f"coarse level {level} dBm is not finite")
    for before, after in zip(levels, levels[1:]):
        if not after > before:
            raise BenchError(f"coarse level {after:g} dBm follows {before:g} dBm: the levels "
                             f"do not increase")
    return levels


def amplitude_v(level_dbm: float) -> float:
    """EMF amplitude of a 50 ohm source whose available power is level_dbm."""
    return math.sqrt(8 * REFERENCE_OHM * 1e-3 * 10 ** (level_dbm / 10))


def level_dbm(amplitude: float) -> float:
    return 10 * math.log10(amplitude ** 2 / (8 * REFERENCE_OHM) / 1e-3)


def timing(discard: int = DISCARD_PERIODS, keep: int = KEEP_PERIODS) -> tuple[float, float,
                                                                             float]:
    """(step, start, stop) of the transient, s."""
    if discard < 0 or keep < 1:
        raise BenchError(f"{discard} periods discarded and {keep} kept: need at least 0 and 1")
    period = 1 / TONE_HZ
    return period / POINTS_PER_PERIOD, discard * period, (discard + keep) * period


def deck(env: dict, bias: BiasInputs, cpad_f: float, levels=LEVELS_DBM,
         discard: int = DISCARD_PERIODS, max_runs: int = MAX_TRANSIENTS,
         cell: str = FRONT_END, word: int = FULL_GAIN) -> str:
    levels = check_levels(levels)
    if max_runs < 1:
        raise BenchError(f"{max_runs} transients allowed, at least 1 needed")
    step, start, stop = timing(discard)
    return render("bench_p1db.sp.j2", **deck_values(env, bias, cpad_f, cell, word),
                  reference_ohm=spice_number(REFERENCE_OHM), tone_hz=spice_number(TONE_HZ),
                  first_amplitude_v=f"{amplitude_v(levels[0]):.6g}",
                  levels=[f"{level:g}" for level in levels], max_runs=max_runs,
                  discard_periods=discard, keep_periods=KEEP_PERIODS, drop_db=f"{DROP_DB:g}",
                  step_s=f"{step:.6g}", start_s=f"{start:.6g}", stop_s=f"{stop:.6g}",
                  probes=probe_vectors(cell))


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Level:
    level_dbm:  float                 # available power of the source, from its fundamental
    amplitudes: dict                  # probe -> fundamental amplitude, V

    def ratio_db(self, into: str, source: str, words: str) -> float:
        """The fundamental at into over that at source, dB."""
        a, b = self.amplitudes[into], self.amplitudes[source]
        value = 20 * math.log10(a / b) if a > 0 and b > 0 else -math.inf
        if not math.isfinite(value):
            raise BenchError(f"the {words} at {self.level_dbm:.2f} dBm is {value} dB, not finite")
        return value

    def gain_db(self) -> float:
        """Transducer gain into 50 ohm from a 50 ohm source: twice the output over the EMF."""
        return self.ratio_db("rfout", "src", "gain") + 20 * math.log10(2)


def fundamental(samples: np.ndarray, time: np.ndarray) -> float:
    """Amplitude of the tone in samples taken at time over whole periods, V."""
    phase = 2 * np.pi * TONE_HZ * time
    return float(2 * abs(np.mean(samples * np.exp(-1j * phase))))


def read_waveform(path: Path, discard: int = DISCARD_PERIODS) -> dict[str, float]:
    """The fundamental of each probe in one level's wrdata file, over the kept periods, of
    either cell."""
    path = Path(path)
    heads = [["time"] + probe_vectors(cell) for cell in CELLS]

    def check(found):
        if found not in heads:
            raise BenchError(f"{path.name} has no header line "
                             f"{' or '.join(' '.join(head) for head in heads)}")
    head, values = read_wrdata(path, check)
    rows = np.array(values).reshape(len(values), len(head))
    step, start, _ = timing(discard)
    points = KEEP_PERIODS * POINTS_PER_PERIOD
    if rows.shape[0] != points + 1:
        raise BenchError(f"{path.name} holds {rows.shape[0]} points, not {points + 1} on "
                         f"{KEEP_PERIODS} periods")
    if not np.all(np.isfinite(rows)):
        raise BenchError(f"{path.name} holds a value that is not finite")
    time = rows[:, 0]
    grid = start + step * np.arange(points + 1)
    if np.max(np.abs(time - grid)) > TIME_TOLERANCE * step:
        raise BenchError(f"{path.name} is not on the grid of {step * 1e12:.4g} ps from "
                         f"{start * 1e9:.4g} ns")
    return {probe: fundamental(rows[:points, k + 1], time[:points])
            for k, (probe, _) in enumerate(PROBES)}


def read_run(run_dir: Path, text: str | None = None,
             discard: int = DISCARD_PERIODS) -> list[Level]:
    """Every level of one run: the count and levels that ngspice printed (p1db.out unless
    text is given), each held to its waveform's source."""
    run_dir = Path(run_dir)
    if text is None:
        out = run_dir / "p1db.out"
        if not out.is_file():
            raise BenchError(f"{out} does not exist: the p1db bench left no output")
        text = out.read_text()
    count = parse_figures(text, ["transients"])["transients"]
    if count != int(count) or not 1 <= count <= MAX_TRANSIENTS:
        raise BenchError(f"ngspice ran {count:g} transients, not 1 to {MAX_TRANSIENTS}")
    count = int(count)
    numbers = sorted(int(k) for k in _LEVEL_LINE.findall(text))
    if numbers != list(range(1, count + 1)):
        raise BenchError(f"ngspice printed levels {numbers} for {count} transients")
    asked = parse_figures(text, [f"level_{k}" for k in range(1, count + 1)])
    levels = []
    for k in range(1, count + 1):
        amplitudes = read_waveform(run_dir / WAVEFORM.format(k), discard)
        if amplitudes["src"] <= 0:
            raise BenchError(f"{WAVEFORM.format(k)} holds no tone at the source")
        found = level_dbm(amplitudes["src"])
        if abs(found - asked[f"level_{k}"]) > LEVEL_TOLERANCE:
            raise BenchError(f"{WAVEFORM.format(k)}: the source is at {found:.3f} dBm, the "
                             f"level asked was {asked[f'level_{k}']:g} dBm")
        levels.append(Level(found, amplitudes))
    return levels


# ------------------------------------------------------------------------------
# Compression
# ------------------------------------------------------------------------------

def stage_gains(level: Level) -> dict[str, float]:
    return {name: level.ratio_db(into, source, f"gain of {name}")
            for name, source, into, _ in STAGES}


def compression(levels: list[Level]) -> dict[str, float]:
    """P1dB from the levels in order of power: the small-signal gain is the lowest level's,
    the point is interpolated between the last level short of 1 dB and the first past it."""
    if len(levels) < 2:
        raise BenchError(f"{len(levels)} level run, at least 2 needed")
    levels = sorted(levels, key=lambda level: level.level_dbm)
    for before, after in zip(levels, levels[1:]):
        if not after.level_dbm - before.level_dbm > LEVEL_TOLERANCE:
            raise BenchError(f"level {after.level_dbm:.3f} dBm was run twice")
    gains = [level.gain_db() for level in levels]
    stages = [stage_gains(level) for level in levels]
    small = gains[0]
    drops = [small - gain for gain in gains]
    past = next((k for k, drop in enumerate(drops) if drop >= DROP_DB), None)
    if past is None:
        raise BenchError(f"the sweep ended at {levels[-1].level_dbm:.2f} dBm with the gain "
                         f"{drops[-1]:.3f} dB under its small-signal value, short of "
                         f"{DROP_DB:g} dB")
    share = (DROP_DB - drops[past - 1]) / (drops[past] - drops[past - 1])
    p1db = levels[past - 1].level_dbm + share * (levels[past].level_dbm
                                                 - levels[past - 1].level_dbm)
    result = {"p1db_in_dbm": p1db, "gain_db": small, "p1db_out_dbm": p1db + small - DROP_DB}
    for name, *_ in STAGES:
        below = stages[0][name] - stages[past - 1][name]
        above = stages[0][name] - stages[past][name]
        result[f"drop_{name}_db"] = below + share * (above - below)
    result["transients"] = float(len(levels))
    return {name: result[name] for name in FIGURES}


def limiting_stage(figures: dict[str, float]) -> str:
    """The stage whose gain has fallen most at the 1 dB point."""
    return max((name for name, *_ in STAGES), key=lambda name: figures[f"drop_{name}_db"])


def run(env: dict, args) -> dict[str, float]:
    cpad_f = pad_capacitance()
    bias = bias_inputs(env, args)
    run_dir = Path(env["SIGNOFF_DIR"])
    for path in run_dir.glob(WAVEFORM.format("*")):
        path.unlink()
    text = run_ngspice(deck(env, bias, cpad_f, cell=args.cell, word=args.word), run_dir,
                       "p1db", env["SIGNOFF_TEMP"])
    check_reference(text, args.cell, env["SIGNOFF_VDD"])
    figures = compression(read_run(run_dir, text))
    words = dict((name, words) for name, _, _, words in STAGES)
    print(f"limiting stage: {limiting_stage(figures)} ({words[limiting_stage(figures)]})")
    return figures
