# ==============================================================================
# tests/test_device_bench.py
# Bench runner, and the device bench against a second simulation
# ==============================================================================
from __future__ import annotations

import math
import re
from types import SimpleNamespace

import pytest

from aubra.bench import (BenchError, check_positive, check_temperature, corner_env,
                         parse_figures, run_ngspice)
from aubra.bench.device import check_arguments
from conftest import run

NAMES = ["gm_ms", "ft_ghz"]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_takes_every_figure():
    got = parse_figures("junk\ngm_ms = 21.6\nft_ghz = 26.3\n", NAMES)
    assert got == {"gm_ms": 21.6, "ft_ghz": 26.3}


def test_takes_ngspice_meas_layout():
    got = parse_figures("gm_ms               =  2.16e+01\nft_ghz = 2.63e1\n", NAMES)
    assert got["gm_ms"] == pytest.approx(21.6)


@pytest.mark.parametrize("text, words", [
    ("",                                          "printed nothing"),
    ("gm_ms = 21.6\n",                            "printed no ft_ghz"),
    ("gm_ms = 21.6\nft_ghz = \n",                 "garbled"),
    ("gm_ms = 21.6\nft_ghz = 2x6\n",              "garbled"),
    ("gm_ms = nan\nft_ghz = 26\n",                "not finite"),
    ("gm_ms = 21.6\nft_ghz = inf\n",              "not finite"),
    ("gm_ms = 21.6\nft_ghz = 26\ngm_ms = 20.6\n", "twice with different values"),
    ("gm_ms = 20.6\nft_ghz = 26\ngm_ms = 21.6\n", "twice with different values"),
])
def test_refuses_missing_garbled_or_doubled_figures(text, words):
    with pytest.raises(BenchError, match=words):
        parse_figures(text, NAMES)


# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

def _environment(tmp_path, **changes) -> dict:
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    env = {"SIGNOFF_HEADER": str(tmp_path / "header.spice"),
           "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_DIR": str(tmp_path),
           "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"}
    env.update(changes)
    return env


def test_refuses_a_run_outside_signoff(tmp_path):
    with pytest.raises(BenchError, match="not run by signoff"):
        corner_env({})
    with pytest.raises(BenchError, match="does not exist"):
        corner_env(_environment(tmp_path, SIGNOFF_HEADER=str(tmp_path / "absent.spice")))


def test_takes_the_corner_with_paths_made_absolute(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    env = corner_env(_environment(tmp_path, SIGNOFF_HEADER="header.spice", SIGNOFF_DIR="."))
    assert env["SIGNOFF_HEADER"] == str(tmp_path / "header.spice")
    assert env["SIGNOFF_DIR"] == str(tmp_path)
    assert (env["SIGNOFF_VDD"], env["SIGNOFF_TEMP"]) == (1.8, 27.0)


@pytest.mark.parametrize("name, value, words", [
    ("SIGNOFF_TEMP", "nan",  "SIGNOFF_TEMP = 'nan' is not finite"),
    ("SIGNOFF_TEMP", "inf",  "SIGNOFF_TEMP = 'inf' is not finite"),
    ("SIGNOFF_TEMP", "-inf", "SIGNOFF_TEMP = '-inf' is not finite"),
    ("SIGNOFF_TEMP", "27C",  "SIGNOFF_TEMP = '27C' is not a number"),
    ("SIGNOFF_VDD",  "nan",  "SIGNOFF_VDD = 'nan' is not finite"),
    ("SIGNOFF_VDD",  "inf",  "SIGNOFF_VDD = 'inf' is not finite"),
    ("SIGNOFF_VDD",  "0",    "SIGNOFF_VDD = '0' is not positive"),
    ("SIGNOFF_VDD",  "-1.8", "SIGNOFF_VDD = '-1.8' is not positive"),
])
def test_refuses_a_corner_that_is_not_a_finite_number(tmp_path, name, value, words):
    with pytest.raises(BenchError, match=re.escape(words)):
        corner_env(_environment(tmp_path, **{name: value}))


def test_takes_a_small_supply_and_a_cold_corner(tmp_path):
    env = corner_env(_environment(tmp_path, SIGNOFF_VDD="1e-3", SIGNOFF_TEMP="-40"))
    assert (env["SIGNOFF_VDD"], env["SIGNOFF_TEMP"]) == (1e-3, -40.0)


@pytest.mark.parametrize("value, words", [
    (0.0,           "--id-ma 0 is not positive"),
    (-5.0,          "--id-ma -5 is not positive"),
    (math.nan,      "--id-ma nan is not finite"),
    (math.inf,      "--id-ma inf is not finite"),
])
def test_refuses_a_value_that_is_not_positive_and_finite(value, words):
    with pytest.raises(BenchError, match=re.escape(words)):
        check_positive("--id-ma", value)


def test_takes_a_small_positive_value():
    check_positive("--id-ma", 1e-9)


# ------------------------------------------------------------------------------
# Analysis temperature
# ------------------------------------------------------------------------------

def _analyses(*temperatures: str) -> str:
    return "".join(f"Doing analysis at TEMP = {t} and TNOM = 27.000000\n" for t in temperatures)


@pytest.mark.parametrize("text, temp_c", [
    (_analyses("27.000000"),               27.0),
    (_analyses("27.000000", "27.000000"),  27.0),
    (_analyses("27.000000"),               27.0000005),
    (_analyses("-40.000000"),              -40.0),
])
def test_takes_analyses_at_the_corners_temperature(text, temp_c):
    check_temperature(text, temp_c)


@pytest.mark.parametrize("text, temp_c, words", [
    ("",                                   27.0,  "printed no analysis temperature"),
    ("TEMP = 27\n",                        27.0,  "printed no analysis temperature"),
    (_analyses("125.000000"),              27.0,  "ran at 125.000000 C, the corner is at 27.0 C"),
    (_analyses("27.000000"),               125.0, "ran at 27.000000 C, the corner is at 125.0 C"),
    (_analyses("27.000002"),               27.0,  "ran at 27.000002 C"),
    (_analyses("27.000000", "125.000000"), 27.0,  "ran at 125.000000 C"),
    (_analyses("125.000000", "27.000000"), 27.0,  "ran at 125.000000 C"),
    (_analyses("hot"),                     27.0,  "temperature 'hot' is garbled"),
])
def test_refuses_analyses_off_the_corners_temperature(text, temp_c, words):
    with pytest.raises(BenchError, match=re.escape(words)):
        check_temperature(text, temp_c)


_WARM_DECK = ("* warm\n.temp 50\nR1 a 0 1k\nV1 a 0 1\n"
              ".control\nop\necho \"x = 1\"\nquit\n.endc\n.end\n")


def test_a_run_at_its_corners_temperature_gives_its_figures(tmp_path):
    assert parse_figures(run_ngspice(_WARM_DECK, tmp_path, "warm", 50.0), ["x"]) == {"x": 1.0}


def test_a_run_at_another_temperature_is_refused(tmp_path):
    with pytest.raises(BenchError, match="ran at 50.000000 C, the corner is at 27.0 C"):
        run_ngspice(_WARM_DECK, tmp_path, "warm", 27.0)


def test_a_run_without_an_analysis_is_refused(tmp_path):
    deck = "* no analysis\n.control\necho \"x = 1\"\nquit\n.endc\n.end\n"
    with pytest.raises(BenchError, match="no analysis temperature"):
        run_ngspice(deck, tmp_path, "idle", 27.0)


def test_an_ngspice_error_voids_the_run(tmp_path):
    deck = "* bad deck\nR1 a 0 1k\nX1 a nosuchcell\n.control\nop\nquit\n.endc\n.end\n"
    with pytest.raises(BenchError, match="ngspice"):
        run_ngspice(deck, tmp_path, "bad", 27.0)


# ------------------------------------------------------------------------------
# Device bench arguments
# ------------------------------------------------------------------------------

def _device(id_ma=2.0, vds_v=0.6, f_mhz=100.0):
    return SimpleNamespace(cell="bench_nfet", id_ma=id_ma, vds_v=vds_v, f_mhz=f_mhz)


@pytest.mark.parametrize("args, words", [
    (_device(vds_v=9.0),      "--vds-v 9 is above the corner's supply, 1.8 V"),
    (_device(vds_v=1.800001), "--vds-v 1.800001 is above the corner's supply, 1.8 V"),
    (_device(vds_v=0.0),      "--vds-v 0 is not positive"),
    (_device(vds_v=-0.6),     "--vds-v -0.6 is not positive"),
    (_device(id_ma=0.0),      "--id-ma 0 is not positive"),
    (_device(id_ma=-2.0),     "--id-ma -2 is not positive"),
    (_device(id_ma=math.nan), "--id-ma nan is not finite"),
    (_device(f_mhz=0.0),      "--f-mhz 0 is not positive"),
    (_device(f_mhz=-100.0),   "--f-mhz -100 is not positive"),
    (_device(f_mhz=math.inf), "--f-mhz inf is not finite"),
])
def test_device_bench_refuses_its_bad_arguments(args, words):
    with pytest.raises(BenchError, match=re.escape(words)):
        check_arguments(args, {"SIGNOFF_VDD": 1.8})


def test_device_bench_takes_a_drain_at_the_supply():
    check_arguments(_device(vds_v=1.8), {"SIGNOFF_VDD": 1.8})


# ------------------------------------------------------------------------------
# Device bench against a second simulation
# ------------------------------------------------------------------------------

def _figures(text: str) -> dict[str, float]:
    return {m.group(1): float(m.group(2))
            for m in re.finditer(r"(\w+)=(-?[\d.e+-]+)", text)}


@pytest.mark.signoff
def test_gm_and_gate_capacitance_agree_with_a_second_simulation(built):
    bench = run(["signoff", "sim", "signoff/primitives.toml", "device", "--corner", "tt"])
    cross = run(["signoff", "sim", "tests/cases/device_cross.toml", "device_cross",
                 "--corner", "tt"])
    b, c = _figures(bench.stdout), _figures(cross.stdout)
    # Allow 5 %: a factor of 2, a lost 2*pi or a wrong sense is far outside
    assert b["gm_ms"] == pytest.approx(c["gm_dc_ms"], rel=0.05)
    assert b["cgg_ff"] == pytest.approx(c["cgg_tran_ff"], rel=0.05)
    ft_ghz = c["gm_dc_ms"] * 1e-3 / (2 * math.pi * c["cgg_tran_ff"] * 1e-15) / 1e9
    assert b["ft_ghz"] == pytest.approx(ft_ghz, rel=0.07)
