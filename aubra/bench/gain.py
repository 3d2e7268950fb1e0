# ==============================================================================
# aubra/bench/gain.py
# S-parameters of the front end at each gain word
# ==============================================================================
from __future__ import annotations

from pathlib import Path

from ..netlist import render
from . import BenchError, parse_figures, run_ngspice, spice_number
from .lna import (BAND_POINTS, BAND_START_HZ, BAND_STOP_HZ, FRONT_END, FULL_GAIN,
                  REFERENCE_OHM, BiasInputs, add_bias_argument, add_cell_argument,
                  bias_inputs, deck_values, pad_capacitance, word_levels)
from .reference import physical
from .sp import band_figures, read_touchstone

HELP    = "S-parameters in band of lna at each of its eight gain words, in one run"
# full gain first, from the same start as the sp bench
WORDS   = tuple(range(FULL_GAIN, -1, -1))
FIGURES = (["gain_range_db", "s11_max_all_db", "s11_max_word"]
           + [f"{name}_w{word}_db" for word in sorted(WORDS)
              for name in ("s21_4g", "s11_max", "s21_min")])


def add_arguments(parser) -> None:
    add_cell_argument(parser)
    add_bias_argument(parser)


def word_file(word: int) -> str:
    return f"gain_w{word}.s2p"


def check_cell(cell: str) -> None:
    if cell != FRONT_END:
        raise BenchError(f"the gain bench runs on {FRONT_END} only: {cell} has no gain word")


def deck(env: dict, bias: BiasInputs, cpad_f: float, cell: str = FRONT_END) -> str:
    check_cell(cell)
    vdd = env["SIGNOFF_VDD"]
    words = [(word, word_levels(word, vdd), word_file(word)) for word in WORDS]
    return render("bench_gain.sp.j2", **deck_values(env, bias, cpad_f, cell, WORDS[0]),
                  words=words, reference_ohm=spice_number(REFERENCE_OHM),
                  band_points=BAND_POINTS, band_start_hz=spice_number(BAND_START_HZ),
                  band_stop_hz=spice_number(BAND_STOP_HZ))


# ------------------------------------------------------------------------------
# Operating points
# ------------------------------------------------------------------------------

def check_references(text: str, vdd_v: float) -> None:
    """Raise unless the operating point at each word holds the bias reference inside the
    rails."""
    names = [f"{name}_w{word}" for word in WORDS for name in ("far_v", "resistor_v")]
    found = parse_figures(text, names)
    for word in WORDS:
        far, resistor = found[f"far_v_w{word}"], found[f"resistor_v_w{word}"]
        if not physical([far, resistor], vdd_v):
            raise BenchError(f"the operating point of lna's bias reference at word {word} is "
                             f"a false solution: the pair's far side sits at {far:.4g} V and "
                             f"its resistor at {resistor:.4g} V")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def read_words(run_dir: Path) -> dict[int, dict[str, float]]:
    """Each word's band figures from the Touchstone file the run wrote for it."""
    return {word: band_figures(read_touchstone(Path(run_dir) / word_file(word)),
                               word_file(word))
            for word in WORDS}


def figures(bands: dict[int, dict[str, float]]) -> dict[str, float]:
    """The range of S21 at 4 GHz from word 0 to word 7, as it falls, and the highest S11
    over the words, a tie going to the lower word."""
    missing = [word for word in sorted(WORDS) if word not in bands]
    if missing:
        raise BenchError(f"no band figures of word {', '.join(map(str, missing))}")
    extra = [word for word in bands if word not in WORDS]
    if extra:
        raise BenchError(f"band figures of word {', '.join(map(str, extra))}, which lna does "
                         f"not have")
    result = {"gain_range_db": bands[FULL_GAIN]["s21_4g_db"] - bands[0]["s21_4g_db"]}
    worst = max(sorted(WORDS), key=lambda word: bands[word]["s11_max_db"])
    result["s11_max_all_db"] = bands[worst]["s11_max_db"]
    result["s11_max_word"] = worst
    for word in WORDS:
        for name in ("s21_4g", "s11_max", "s21_min"):
            result[f"{name}_w{word}_db"] = bands[word][f"{name}_db"]
    return {name: result[name] for name in FIGURES}


def run(env: dict, args) -> dict[str, float]:
    check_cell(args.cell)
    cpad_f = pad_capacitance()
    bias = bias_inputs(env, args)
    run_dir = Path(env["SIGNOFF_DIR"])
    for word in WORDS:
        (run_dir / word_file(word)).unlink(missing_ok=True)
    text = run_ngspice(deck(env, bias, cpad_f, args.cell), run_dir, "gain",
                       env["SIGNOFF_TEMP"])
    check_references(text, env["SIGNOFF_VDD"])
    return figures(read_words(run_dir))
