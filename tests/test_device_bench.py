"""The bench runner: figures taken strictly from ngspice's output, runs refused outside signoff,
ngspice errors caught; and the device bench's gm and gate capacitance against a second
simulation by other means (DC slope, gate ramp) at the typical corner."""
from __future__ import annotations

import re

import pytest

from aubra.bench import BenchError, corner_env, parse_figures, run_ngspice
from conftest import run

NAMES = ["gm_ms", "ft_ghz"]


def test_takes_every_figure():
    got = parse_figures("junk\ngm_ms = 21.6\nft_ghz = 26.3\n", NAMES)
    assert got == {"gm_ms": 21.6, "ft_ghz": 26.3}


def test_takes_ngspice_meas_layout():
    got = parse_figures("gm_ms               =  2.16e+01\nft_ghz = 2.63e1\n", NAMES)
    assert got["gm_ms"] == pytest.approx(21.6)


@pytest.mark.parametrize("text, words", [
    ("", "printed nothing"),
    ("gm_ms = 21.6\n", "printed no ft_ghz"),
    ("gm_ms = 21.6\nft_ghz = \n", "garbled"),
    ("gm_ms = 21.6\nft_ghz = 2x6\n", "garbled"),
    ("gm_ms = nan\nft_ghz = 26\n", "not finite"),
    ("gm_ms = 21.6\nft_ghz = inf\n", "not finite"),
    ("gm_ms = 21.6\nft_ghz = 26\ngm_ms = 20.6\n", "twice with different values"),
    ("gm_ms = 20.6\nft_ghz = 26\ngm_ms = 21.6\n", "twice with different values"),
])
def test_refuses_missing_garbled_or_doubled_figures(text, words):
    with pytest.raises(BenchError, match=words):
        parse_figures(text, NAMES)


def test_refuses_a_run_outside_signoff(tmp_path):
    with pytest.raises(BenchError, match="not run by signoff"):
        corner_env({})
    env = {"SIGNOFF_HEADER": str(tmp_path / "absent.spice"), "SIGNOFF_NETLIST": str(tmp_path),
           "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8",
           "SIGNOFF_TEMP": "27"}
    with pytest.raises(BenchError, match="does not exist"):
        corner_env(env)


def test_an_ngspice_error_voids_the_run(tmp_path):
    deck = "* bad deck\nR1 a 0 1k\nX1 a nosuchcell\n.control\nop\nquit\n.endc\n.end\n"
    with pytest.raises(BenchError, match="ngspice"):
        run_ngspice(deck, tmp_path, "bad")


def _figures(text: str) -> dict[str, float]:
    return {m.group(1): float(m.group(2))
            for m in re.finditer(r"(\w+)=(-?[\d.e+-]+)", text)}


@pytest.mark.signoff
def test_gm_and_gate_capacitance_agree_with_a_second_simulation(built):
    bench = run(["signoff", "sim", "signoff/primitives.toml", "device", "--corner", "tt"])
    cross = run(["signoff", "sim", "tests/cases/device_cross.toml", "device_cross",
                 "--corner", "tt"])
    b, c = _figures(bench.stdout), _figures(cross.stdout)
    # within 5 %: a factor of 2, a lost 2*pi or a wrong sense is far outside
    assert b["gm_ms"] == pytest.approx(c["gm_dc_ms"], rel=0.05)
    assert b["cgg_ff"] == pytest.approx(c["cgg_tran_ff"], rel=0.05)
    assert b["ft_ghz"] == pytest.approx(c["gm_dc_ms"] * 1e-3 / (2 * 3.14159265 * c["cgg_tran_ff"] * 1e-15) / 1e9,
                                        rel=0.07)
