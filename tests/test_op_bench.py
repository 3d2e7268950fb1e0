# ==============================================================================
# tests/test_op_bench.py
# Operating-point bench of the LNA core
# ==============================================================================
from __future__ import annotations

import math

import pytest

from aubra.bench import BenchError, op, parse_figures
from aubra.bench.lna import BiasInputs
from aubra.blocks import lna
from aubra.sizing.runs import signoff_sim

CORE = """.subckt lna_core rfin rfout vdd vss pd
Xmcs s1 ibias_source cs vss sky130_fd_pr__nfet_01v8 L=0.15 W=4.0 nf=1 mult=6 m=6
Xmb xb gb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4.0 nf=1 mult=40 m=40
Xm2 x2 g2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4.0 nf=1 mult=12 m=12
Xm3 x3 g3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4.0 nf=1 mult=20 m=20
Xmcs_mirror a b c vss sky130_fd_pr__nfet_01v8 L=0.15 W=4.0 nf=1 mult=1 m=1
Xmb_mirror a b vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4.0 nf=1 mult=1 m=1
Xm2_mirror a b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4.0 nf=1 mult=1 m=1
Xm3_mirror a b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4.0 nf=1 mult=1 m=1
Xrl3 vdd d3 vss sky130_fd_pr__res_high_po w=1.41 l=2.0 mult=2 m=2
.ends lna_core
"""
ENV   = {"SIGNOFF_HEADER": "/runs/tt/header.spice", "SIGNOFF_NETLIST": "/runs/tt/cells.spice",
         "SIGNOFF_VDD": 1.8}
PORTS = lna.BIAS_PORTS
BIAS  = BiasInputs(PORTS, {p: 1e-4 for p in PORTS}, {p: 0.7 for p in PORTS}, {})


# ------------------------------------------------------------------------------
# Devices and deck
# ------------------------------------------------------------------------------

def test_each_device_is_named_with_its_kit_model():
    found = dict(op.device_models(CORE))
    assert found["mb"] == "nfet_01v8_lvt" and found["mb_mirror"] == "nfet_01v8_lvt"
    assert found["m3"] == "nfet_01v8"
    assert list(found) == list(op.DEVICES)


def test_the_built_core_names_every_device(built):
    found = dict(op.device_models((built / "netlist" / "lna_core.spice").read_text()))
    core = lna.core()
    for name in op.DEVICES:
        assert found[name] == core.mos[name].model


@pytest.mark.parametrize("text, words", [
    (CORE.replace("Xm3 ", "Xm4 "),               "lna_core has no kit device named xm3"),
    (CORE.replace(".subckt lna_core", ".subckt other"), "no whole .subckt lna_core"),
    (CORE.replace(".ends lna_core\n", ""),       "no whole .subckt lna_core"),
    (CORE.replace("Xm2 x2 g2 vss vss sky130_fd_pr__nfet_01v8",
                  "Xm2 x2 g2 vss vss sky130_fd_pr__pfet_01v8"), "xm2 is a sky130_fd_pr__pfet"),
    ("",                                         "no whole .subckt lna_core"),
])
def test_a_netlist_short_of_a_device_is_refused(text, words):
    with pytest.raises(BenchError, match=words):
        op.device_models(text)


def test_the_deck_reads_each_device_by_its_path_and_model():
    text = op.deck(ENV, BIAS, 1e-13, op.device_models(CORE), "lna_core")
    assert "let id_mb_ma = @m.x1.xmb.msky130_fd_pr__nfet_01v8_lvt[id] * 1e3" in text
    assert "let gmb_m3_ms = @m.x1.xm3.msky130_fd_pr__nfet_01v8[gmbs] * 1e3" in text
    assert text.index("\nop\n") < text.index("let id_mcs_ma")
    assert "Rport1 rfin  0 50" in text


def test_the_supply_split_reads_each_device_tied_to_vdd():
    text = CORE.replace("Xrl3 vdd d3", "Xrl2 vdd d2 vss sky130_fd_pr__res_high_po w=1.41 "
                        "l=2.0 mult=1 m=1\nXrl1 d1 vdd").replace(
        "Xmcs s1 ibias_source", "Xmfollow vdd d1 gate vss sky130_fd_pr__nfet_01v8 L=0.15 W=4.0 "
        "nf=1 mult=1 m=1\nXmcs s1 ibias_source")
    assert op.supply_devices(text) == [("mfollow", "nfet", "nfet_01v8", 1),
                                       ("rl2", "res", "res_high_po", 1),
                                       ("rl1", "res", "res_high_po", -1)]


@pytest.mark.parametrize("text, words", [
    (CORE.replace("Xrl3 vdd d3", "Xrl3 d4 d3"),   "lna_core has no kit device tied to vdd"),
    (CORE.replace(".subckt lna_core", ".subckt other"), "holds no .subckt lna_core"),
    (CORE.replace("Xm2 x2 g2 vss vss sky130_fd_pr__nfet_01v8",
                  "Xm2 x2 g2 vdd vdd sky130_fd_pr__pfet_01v8"),
     "xm2, a sky130_fd_pr__pfet_01v8, ties vdd where the supply split cannot read"),
    (CORE.replace("Xm3 x3 g3 vss", "Xm3 x3 vdd vss"), "xm3, a sky130_fd_pr__nfet_01v8, ties vdd"),
])
def test_the_supply_split_refuses_a_device_it_cannot_read(text, words):
    with pytest.raises(BenchError, match=words):
        op.supply_devices(text)


def test_the_supply_split_reads_each_resistor_family_at_its_own_head():
    text = CORE.replace("Xrl3 vdd d3 vss sky130_fd_pr__res_high_po",
                        "Xrl3 vdd d3 vss sky130_fd_pr__res_xhigh_po")
    supplied = op.supply_devices(text)
    assert supplied == [("rl3", "res", "res_xhigh_po", 1)]
    deck = op.deck(ENV, BIAS, 1e-13, op.device_models(text), "lna", 7, supplied)
    assert "+ 1 * @r.x1.xcore.xrl3.rend1[i] * 1e3" in deck


def test_the_supply_split_refuses_a_resistor_family_whose_head_it_does_not_know():
    text = CORE.replace("Xrl3 vdd d3 vss sky130_fd_pr__res_high_po",
                        "Xrl3 vdd d3 vss sky130_fd_pr__res_generic_po")
    with pytest.raises(BenchError, match="xrl3, a sky130_fd_pr__res_generic_po, ties vdd"):
        op.supply_devices(text)


@pytest.mark.parametrize("name", ["idd_core_ma", "idd_bias_ma"])
def test_a_split_share_that_is_not_positive_is_refused(name):
    values = {name: 1.0 for name in op.FIGURES + op.SPLIT} | {name: -0.001}
    with pytest.raises(BenchError, match=f"{name} is -0.001, not positive"):
        op.figures(values, split=True)
    assert list(op.figures(values | {name: 0.5}, split=True))[-2:] == op.SPLIT


def test_lnas_deck_adds_the_cores_own_draw_and_leaves_the_rest_to_the_bias_block():
    text = op.deck(ENV, BIAS, 1e-13, op.device_models(CORE), "lna", 7, op.supply_devices(CORE))
    assert "let id_mb_ma = @m.x1.xcore.xmb.msky130_fd_pr__nfet_01v8_lvt[id] * 1e3" in text
    assert ("let idd_core_ma = idd_core_ma + 1 * @r.x1.xcore.xrl3.rhead[i] * 1e3\n"
            "let idd_bias_ma = idd_ma - idd_core_ma\n") in text
    assert "idd_core_ma" not in op.deck(ENV, BIAS, 1e-13, op.device_models(CORE), "lna_core", 7,
                                        op.supply_devices(CORE))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def _values(**change):
    values = {name: 1.0 for name in op.FIGURES}
    values.update(change)
    return values


def test_the_figures_are_the_printed_ones_in_order():
    assert list(op.figures(_values(gmb_mb_ms=0.0))) == op.FIGURES


@pytest.mark.parametrize("name", ["idd_ma", "id_m3_ma", "gm_mb_mirror_ms"])
def test_a_current_or_gm_that_is_not_positive_is_refused(name):
    with pytest.raises(BenchError, match=f"{name} is -0.001, not positive"):
        op.figures(_values(**{name: -0.001}))


def test_a_missing_figure_is_refused():
    text = "\n".join(f"{name} = 1" for name in op.FIGURES if name != "gm_m2_ms")
    with pytest.raises(BenchError, match="printed no gm_m2_ms"):
        parse_figures(text, op.FIGURES)


# ------------------------------------------------------------------------------
# On the schematic
# ------------------------------------------------------------------------------

def test_the_op_bench_draws_the_sp_benchs_supply_current_and_each_stage(built, tmp_path):
    from aubra.sizing import passives as passives_mod
    from aubra.sizing.lna_model import currents
    found = {}
    for bench in ("op", "sp"):
        run = signoff_sim("signoff/lna.toml", bench, "tt", out=tmp_path / bench, samples=0)
        names = op.FIGURES if bench == "op" else ["idd_ma"]
        found[bench] = parse_figures(run.fresh("command.log").read_text(), names)
    assert math.isclose(found["op"]["idd_ma"], found["sp"]["idd_ma"], rel_tol=1e-4)
    want = currents(lna.core().sizing, "tt", passives_mod.load_table())
    for device, key in lna.STAGE_KEYS.items():
        assert found["op"][f"id_{device}_ma"] == pytest.approx(want[key] * 1e3, rel=0.05)


def test_lnas_supply_split_gives_the_bias_block_what_its_own_bench_draws(built, tmp_path):
    """The bias block's iref bench feeds the core's schematic on its own supply and also
    sources the reference's test output, which lna ties to vdd: its draw less that output is
    lna's bias share, and the two shares add to the sp bench's supply current."""
    run = signoff_sim("signoff/lna.toml", "op", "tt", out=tmp_path / "op", samples=0)
    split = parse_figures(run.fresh("command.log").read_text(), ["idd_ma"] + op.SPLIT)
    run = signoff_sim("signoff/bias.toml", "iref", "tt", out=tmp_path / "iref", samples=0)
    block = parse_figures(run.fresh("command.log").read_text(), ["idd_bias_ua", "iref_ua"])
    assert split["idd_bias_ma"] == pytest.approx((block["idd_bias_ua"] - block["iref_ua"]) / 1e3,
                                                 rel=0.02)
    assert split["idd_core_ma"] + split["idd_bias_ma"] == pytest.approx(split["idd_ma"],
                                                                        rel=1e-5)
