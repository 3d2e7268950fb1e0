# ==============================================================================
# tests/test_gain_bench.py
# Gain-word bench of the front end
# ==============================================================================
from __future__ import annotations

import math
import re
import shutil
from pathlib import Path

import pytest

from aubra.bench import BenchError, gain, parse_figures
from aubra.bench.__main__ import main
from aubra.bench.lna import BiasInputs
from conftest import CASES, ROOT, ideal_core_env

BAND    = [3.1e9 + k * 1e8 for k in range(18)]
CENTRE  = 9
WORDS   = range(8)
PORTS   = ("ibias_input", "ibias_source", "ibias_booster", "ibias_cascode", "ibias_stage2",
           "ibias_output")
BIAS    = BiasInputs(PORTS, {port: 1e-4 for port in PORTS}, {port: 0.9 for port in PORTS}, {})
ENV     = {"SIGNOFF_HEADER": "/runs/tt/header.spice", "SIGNOFF_NETLIST": "/runs/tt/cells.spice",
           "SIGNOFF_VDD": 1.62}
# word 0 over word 7 of each gain stage's current (doc/bias/schematic.md, section 3)
STAGE2_RATIO = 0.516
OUTPUT_RATIO = 0.508


def _linear(value_db: float) -> float:
    return 10 ** (value_db / 20)


# ------------------------------------------------------------------------------
# Word files
# ------------------------------------------------------------------------------

def _word_file(path: Path, s21_4g_db: float, s11_db: float, s21_min_db: float,
               frequencies=BAND) -> Path:
    """S21 of s21_4g_db at 4 GHz, s21_min_db at 4.8 GHz and 1 dB over s21_4g_db elsewhere;
    S11 of s11_db at 3.6 GHz and 6 dB under it elsewhere."""
    lines = ["!2-port S-parameter file", "# Hz S RI R 50"]
    for k, f_hz in enumerate(frequencies):
        s21 = {CENTRE: s21_4g_db, 17: s21_min_db}.get(k, s21_4g_db + 1)
        s11 = s11_db if k == 5 else s11_db - 6
        values = (_linear(s11), _linear(s21), 0.001, 0.2)
        lines.append(f" {f_hz:.9e} " + " ".join(f"{v: .9e} {0.0: .9e}" for v in values))
    path.write_text("\n".join(lines) + "\n")
    return path


def _plain(word: int) -> dict[str, float]:
    return {"s21_4g": 8.0 + word, "s11": -12.0 + 0.1 * word, "s21_min": 6.0 + word}


def _write_words(folder: Path, change: dict[int, dict] | None = None, skip=()) -> Path:
    for word in WORDS:
        if word in skip:
            continue
        at = _plain(word) | (change or {}).get(word, {})
        _word_file(folder / gain.word_file(word), at["s21_4g"], at["s11"], at["s21_min"])
    return folder


def _figures(tmp_path, change=None) -> dict[str, float]:
    return gain.figures(gain.read_words(_write_words(tmp_path, change)))


def test_reads_each_words_band_figures(tmp_path):
    found = _figures(tmp_path)
    assert list(found) == gain.FIGURES
    assert found["gain_range_db"] == pytest.approx(7.0, abs=1e-6)
    assert found["s11_max_all_db"] == pytest.approx(-11.3, abs=1e-6)
    assert found["s11_max_word"] == 7
    for word in WORDS:
        assert found[f"s21_4g_w{word}_db"] == pytest.approx(8.0 + word, abs=1e-6)
        assert found[f"s11_max_w{word}_db"] == pytest.approx(-12.0 + 0.1 * word, abs=1e-6)
        assert found[f"s21_min_w{word}_db"] == pytest.approx(6.0 + word, abs=1e-6)


@pytest.mark.parametrize("first, second", [(2, 5), (5, 2)])
def test_greatest_s11_is_picked_over_the_words_in_either_order(tmp_path, first, second):
    found = _figures(tmp_path, {first: {"s11": -7.99}, second: {"s11": -8.01}})
    assert found["s11_max_all_db"] == pytest.approx(-7.99, abs=1e-6)
    assert found["s11_max_word"] == first


def test_equal_s11_at_two_words_names_the_lower():
    bands = {word: {"s21_4g_db": 10.0, "s11_max_db": -8.5 if word in (3, 6) else -10.0,
                    "s21_min_db": 9.0} for word in WORDS}
    assert gain.figures(bands)["s11_max_word"] == 3


@pytest.mark.parametrize("word0_db, range_db", [(8.01, 5.99), (7.99, 6.01)])
def test_gain_range_just_under_and_just_over_6_db(tmp_path, word0_db, range_db):
    found = _figures(tmp_path, {7: {"s21_4g": 14.0}, 0: {"s21_4g": word0_db}})
    assert found["gain_range_db"] == pytest.approx(range_db, abs=1e-6)


def test_word_0_above_word_7_is_a_negative_range(tmp_path):
    found = _figures(tmp_path, {7: {"s21_4g": 12.0}, 0: {"s21_4g": 15.0}})
    assert found["gain_range_db"] == pytest.approx(-3.0, abs=1e-6)


def test_range_is_read_at_4_ghz_not_at_the_bands_least(tmp_path):
    found = _figures(tmp_path, {7: {"s21_4g": 14.0, "s21_min": 5.0},
                                0: {"s21_4g": 7.0, "s21_min": 6.0}})
    assert found["gain_range_db"] == pytest.approx(7.0, abs=1e-6)


def test_refuses_a_missing_word_file(tmp_path):
    _write_words(tmp_path, skip=(3,))
    with pytest.raises(BenchError, match=re.escape("ngspice wrote no gain_w3.s2p")):
        gain.read_words(tmp_path)


def test_refuses_a_garbled_word_file(tmp_path):
    path = _write_words(tmp_path) / gain.word_file(3)
    path.write_text(path.read_text().replace("4.000000000e+09", "4.0O0000000e+09"))
    with pytest.raises(BenchError, match=re.escape("gain_w3.s2p is garbled: could not convert")):
        gain.read_words(tmp_path)


def test_refuses_a_word_file_short_of_the_band(tmp_path):
    _write_words(tmp_path)
    _word_file(tmp_path / gain.word_file(5), 10, -10, 9, BAND[:17])
    with pytest.raises(BenchError, match=re.escape("gain_w5.s2p holds 17 points from 3.1 GHz "
                                                   "to 4.8 GHz, fewer than 18")):
        gain.read_words(tmp_path)


@pytest.mark.parametrize("words, message", [
    ([0, 1, 2, 3, 5, 6, 7],       "no band figures of word 4"),
    ([1, 2, 3, 4, 5, 6],          "no band figures of word 0, 7"),
    ([0, 1, 2, 3, 4, 5, 6, 7, 8], "band figures of word 8, which lna does not have"),
])
def test_figures_refuse_words_other_than_0_to_7(words, message):
    bands = {word: {"s21_4g_db": 10.0, "s11_max_db": -10.0, "s21_min_db": 9.0}
             for word in words}
    with pytest.raises(BenchError, match=re.escape(message)):
        gain.figures(bands)


# ------------------------------------------------------------------------------
# Operating points
# ------------------------------------------------------------------------------

def _references(change: dict[str, float] | None = None, drop=()) -> str:
    values = {f"{name}_w{word}": volt for word in WORDS
              for name, volt in (("far_v", 0.70), ("resistor_v", 0.75))}
    values |= change or {}
    return "\n".join(f"{name} = {value}" for name, value in values.items() if name not in drop)


@pytest.mark.parametrize("volt", [-0.099, 1.719])
def test_takes_a_reference_just_inside_the_rails_at_every_word(volt):
    gain.check_references(_references({"far_v_w3": volt}), 1.62)


@pytest.mark.parametrize("name, volt, words", [
    ("far_v_w3",      -0.101, "at word 3 is a false solution: the pair's far side sits at "
                              "-0.101 V"),
    ("resistor_v_w0", 1.721,  "at word 0 is a false solution: the pair's far side sits at "
                              "0.7 V and its resistor at 1.721 V"),
])
def test_refuses_a_false_reference_at_one_word(name, volt, words):
    with pytest.raises(BenchError, match=re.escape(words)):
        gain.check_references(_references({name: volt}), 1.62)


def test_refuses_a_word_whose_reference_was_not_printed():
    with pytest.raises(BenchError, match="printed no far_v_w5"):
        gain.check_references(_references(drop=("far_v_w5",)), 1.62)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def _analyses(text: str) -> dict[int, str]:
    control = text[text.index(".control"):]
    parts = re.split(r"^\* word (\d)$", control, flags=re.MULTILINE)
    return {int(number): body for number, body in zip(parts[1::2], parts[2::2])}


def test_deck_runs_eight_analyses_in_one_run():
    text = gain.deck(ENV, BIAS, 1e-13)
    assert list(_analyses(text)) == [7, 6, 5, 4, 3, 2, 1, 0]
    assert text.count("\nop\n") == 8
    assert text.count("\nsp lin 18 3.1e9 4.8e9\nlet Rbase = 50\nwrs2p gain_w") == 8
    assert re.findall(r"^wrs2p (\S+)$", text, re.MULTILINE) == [
        f"gain_w{word}.s2p" for word in gain.WORDS]
    assert text.count(".control") == 1 and text.rstrip().endswith("quit\n.endc\n.end")
    assert not re.search(r"^(reset|alterparam)\b", text, re.MULTILINE)


def test_deck_holds_lna_with_its_word_sources_at_full_gain():
    text = gain.deck(ENV, BIAS, 1e-13)
    assert [line for line in text.splitlines() if line.startswith("X")] == [
        "X1 rfin rfout vdd 0 pd g0 g1 g2 lna"]
    assert re.findall(r"^(Vg\d)\s+(g\d)\s+0 dc (\S+)$", text, re.MULTILINE) == [
        ("Vg0", "g0", "1.62"), ("Vg1", "g1", "1.62"), ("Vg2", "g2", "1.62")]
    assert re.findall(r"^V\w+\s+(\w+)\s+0\s+dc 0 portnum (\d) z0 (\S+)$", text,
                      re.MULTILINE) == [("rfin", "1", "50"), ("rfout", "2", "50")]


@pytest.mark.parametrize("word", WORDS)
def test_each_analysis_sets_its_words_levels_and_checks_the_reference(word):
    body = _analyses(gain.deck(ENV, BIAS, 1e-13))[word]
    levels = [(bit, "1.62" if word >> k & 1 else "0") for k, bit in enumerate(("g0", "g1", "g2"))]
    assert re.findall(r"^alter v(g\d) dc = (\S+)$", body, re.MULTILINE) == levels
    assert body.index("\nop\n") < body.index(f'echo "far_v_w{word} = $&far_v"') \
        < body.index(f'echo "resistor_v_w{word} = $&resistor_v"') < body.index("\nsp lin 18")
    assert f"\nlet Rbase = 50\nwrs2p gain_w{word}.s2p\n" in body


def test_deck_refuses_lna_core():
    with pytest.raises(BenchError, match="runs on lna only: lna_core has no gain word"):
        gain.deck(ENV, BIAS, 1e-13, "lna_core")


# ------------------------------------------------------------------------------
# Through the command
# ------------------------------------------------------------------------------

@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    return ideal_core_env(tmp_path, monkeypatch, CASES / "lna_core_ideal.spice")


def _fake_ngspice(folder: Path, skip=(), text: str | None = None):
    """A stand-in for run_ngspice that leaves the word files of folder in the run folder."""
    def run(deck, run_dir, stem, temp_c):
        (Path(run_dir) / f"{stem}.sp").write_text(deck)
        for word in WORDS:
            if word not in skip:
                shutil.copy(folder / gain.word_file(word), Path(run_dir) / gain.word_file(word))
        return _references() if text is None else text
    return run


def _printed(out: str) -> dict[str, float]:
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", out, re.M)}


def test_command_prints_every_figure(signoff_env, monkeypatch, capsys, tmp_path):
    (tmp_path / "words").mkdir()
    words = _write_words(tmp_path / "words")
    monkeypatch.setattr(gain, "run_ngspice", _fake_ngspice(words))
    assert main(["gain"]) == 0
    printed = _printed(capsys.readouterr().out)
    assert list(printed) == gain.FIGURES
    assert printed["gain_range_db"] == pytest.approx(7.0)
    assert printed["s11_max_word"] == 7


def test_command_refuses_a_word_the_run_did_not_write(signoff_env, monkeypatch, capsys,
                                                      tmp_path):
    (tmp_path / "words").mkdir()
    words = _write_words(tmp_path / "words")
    shutil.copy(words / gain.word_file(4), signoff_env / gain.word_file(4))
    monkeypatch.setattr(gain, "run_ngspice", _fake_ngspice(words, skip=(4,)))
    assert main(["gain"]) == 1
    assert capsys.readouterr().err == "aubra.bench gain: ngspice wrote no gain_w4.s2p\n"


def test_command_refuses_a_false_reference(signoff_env, monkeypatch, capsys, tmp_path):
    (tmp_path / "words").mkdir()
    words = _write_words(tmp_path / "words")
    monkeypatch.setattr(gain, "run_ngspice",
                        _fake_ngspice(words, text=_references({"far_v_w2": 2.5})))
    assert main(["gain"]) == 1
    assert "at word 2 is a false solution" in capsys.readouterr().err


def test_command_refuses_lna_core_before_any_run(signoff_env, monkeypatch, capsys):
    def no_run(*args):
        raise AssertionError("ngspice ran")
    monkeypatch.setattr(gain, "run_ngspice", no_run)
    assert main(["gain", "--cell", "lna_core"]) == 1
    assert capsys.readouterr().err == ("aubra.bench gain: the gain bench runs on lna only: "
                                       "lna_core has no gain word\n")
    assert list(signoff_env.iterdir()) == []


# ------------------------------------------------------------------------------
# On the schematic
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def tt_runs(built, tmp_path_factory):
    """The gain bench and the sp bench at word 7 and at word 0, each at tt."""
    from aubra.sizing.runs import signoff_sim
    folder = tmp_path_factory.mktemp("gain_tt")
    names = {"gain": gain.FIGURES, "sp": ["s21_4g_db"]}
    found = {}
    for bench, word, key in (("gain", "7", "gain"), ("sp", "7", "sp_w7"), ("sp", "0", "sp_w0")):
        run = signoff_sim("signoff/lna.toml", bench, "tt", out=folder / key, samples=0,
                          variables={"word": word}, misses=True)
        found[key] = parse_figures(run.fresh("command.log").read_text(), names[bench])
    return found


def test_word_7_is_the_sp_benchs_s21_at_4_ghz(tt_runs):
    assert tt_runs["gain"]["s21_4g_w7_db"] == pytest.approx(tt_runs["sp_w7"]["s21_4g_db"],
                                                            abs=0.01)


def test_word_0_is_the_sp_benchs_s21_at_4_ghz_at_word_0(tt_runs):
    assert tt_runs["gain"]["s21_4g_w0_db"] == pytest.approx(tt_runs["sp_w0"]["s21_4g_db"],
                                                            abs=0.01)


@pytest.mark.xfail(strict=True, reason="the range at tt is 4.11 dB, under the square law's "
                                       "5.81 dB: the L = 0.15 gain stages' gm goes as about "
                                       "I^0.34 and I^0.44 (op bench at words 7 and 0), not "
                                       "I^0.5")
def test_range_lies_within_the_hand_range_of_the_stage_currents(tt_runs):
    """Word 0 leaves stage 2 and the output stage 0.516 and 0.508 of their currents; each
    stage's gain goes with its gm, which falls as the square root of the current in square
    law and as the current itself in weak inversion: 5.81 to 11.63 dB. Hold within 0.5 dB."""
    ratio = STAGE2_RATIO * OUTPUT_RATIO
    low, high = -10 * math.log10(ratio), -20 * math.log10(ratio)
    assert (low, high) == pytest.approx((5.81, 11.63), abs=0.005)
    assert low - 0.5 <= tt_runs["gain"]["gain_range_db"] <= high + 0.5


def word0_share(port: str, corner: str = "tt") -> float:
    """The share of a gain output's word-7 current that word 0 leaves it: its base legs'
    units over all its units, each weighted by its line's characterised unit current."""
    from aubra.blocks import bias
    ptat, ctat, _ = bias.load_legs().units[corner][port]
    unit = {"ptat": ptat, "ctat": ctat}
    legs = [leg for leg in bias.block().legs if leg.port == port]
    whole = sum(leg.units * unit[leg.line] for leg in legs)
    return sum(leg.units * unit[leg.line] for leg in legs if leg.bit == "base") / whole


def test_range_is_the_hand_models_at_the_word_0_currents(tt_runs):
    """The hand model of the schematic with stage 2 and the output stage at their word-0
    share of the current. Hold within 1 dB, the hand model's bar on S21 elsewhere: a range
    read at the wrong word or in power dB is 2 dB or more away."""
    from aubra.blocks import lna
    from aubra.sizing import devices, passives
    from aubra.sizing.lna_model import evaluate
    c = lna.core()
    tables = devices.load_table(), passives.load_table()
    shares = word0_share("ibias_stage2"), word0_share("ibias_output")
    assert all(0.45 < share < 0.55 for share in shares)
    word0 = c.sizing.with_(i2_a=c.sizing.i2_a * shares[0], i3_a=c.sizing.i3_a * shares[1])
    hand = (lna.schematic_hand(c, "tt", *tables)["s21_4g_db"]
            - evaluate(word0, "tt", *tables, layout=False)["s21_4g_db"])
    assert tt_runs["gain"]["gain_range_db"] == pytest.approx(hand, abs=1.0)