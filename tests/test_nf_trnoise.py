# ==============================================================================
# tests/test_nf_trnoise.py
# Tests of the NF cross-check by transient noise
# ==============================================================================
from __future__ import annotations

import math
import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from aubra.bench import BenchError, parse_figures, read_wrdata, run_ngspice
from aubra.bench import noise
from aubra.blocks import nf_trnoise as nf
from aubra.sizing.devices import load_table
from aubra.sizing.runs import signoff_sim
from conftest import CASES, ROOT, run
from test_signoff_stage import copy_project

NGSPICE     = pytest.mark.skipif(shutil.which("ngspice") is None,
                                 reason="ngspice is not on PATH")
CONFIG      = "signoff/lna.toml"
FAULT       = ROOT / "tests" / "faults" / "nf_trnoise_channels_doubled.patch"
TEMP_K      = 300.15
SOURCE_W    = 1e-17             # the source resistor's output noise in the tables, V^2/Hz
LVT         = "sky130_fd_pr__nfet_01v8_lvt"
TOLERANCE   = 0.5               # dB, the transient's NF against the .noise run's
# Bar the floor 60 dB under the output, where the devices' own noise would stand near 0 dB
FLOOR       = 1e-6
CALIBRATION = 0.1               # the source-alone output against its AC transfer
LEFT_OUT    = 0.05              # of the added noise factor, left out of the transient


# ------------------------------------------------------------------------------
# Noise tables
# ------------------------------------------------------------------------------

def columns(powers: dict[str, float], source: float = SOURCE_W) -> dict[str, list[float]]:
    """A one-point noise table: each instance's output noise (V^2/Hz) as one kit element's
    vectors, a mos (xm...) by its id generator, a resistor (xr...) by one element."""
    table = {noise.INPUT_TOTAL: [1.0], f"{noise.OUTPUT_PREFIX}_rsrc": [math.sqrt(source)]}
    for name, power in powers.items():
        if name.startswith("xm"):
            key = f"m.x1.xcore.{name}.m{LVT}"
            table[f"{noise.OUTPUT_PREFIX}.{key}"] = [math.sqrt(power)]
            table[f"{noise.OUTPUT_PREFIX}.{key}.id"] = [math.sqrt(power)]
        else:
            key = f"r.x1.xcore.{name}.rbody"
            table[f"{noise.OUTPUT_PREFIX}_{key}"] = [math.sqrt(power)]
    table[noise.OUTPUT_TOTAL] = [math.sqrt(source + sum(powers.values()))]
    return table


def test_added_factors_refer_the_source_to_290_k():
    found = nf.added_factors(columns({"xm1": 2e-17, "xrl1": 1e-18}), 0, TEMP_K)
    reference = SOURCE_W * 290 / TEMP_K
    assert found == pytest.approx({"xm1": 2e-17 / reference, "xrl1": 1e-18 / reference})


def test_added_factors_refuse_a_table_without_the_source():
    table = columns({"xm1": 2e-17})
    del table[f"{noise.OUTPUT_PREFIX}_rsrc"]
    table[noise.OUTPUT_TOTAL] = [math.sqrt(2e-17)]
    with pytest.raises(BenchError, match="no noise of the source resistor rsrc"):
        nf.added_factors(table, 0, TEMP_K)


def test_added_factors_refuse_generators_that_miss_the_total():
    table = columns({"xm1": 2e-17})
    table[noise.OUTPUT_TOTAL] = [math.sqrt(4e-17)]
    with pytest.raises(BenchError, match="the output noise is 4e-17 V"):
        nf.added_factors(table, 0, TEMP_K)


def test_refuses_a_garbled_noise_table():
    with pytest.raises(BenchError, match="garbled row"):
        noise.read_table(CASES / "lna_noise_garbled.dat")


# ------------------------------------------------------------------------------
# Kept generators
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("factors", [
    {"xm1": 0.98, "xrl1": 0.0101, "xm2c": 0.0099},
    {"xm2c": 0.0099, "xrl1": 0.0101, "xm1": 0.98},
])
def test_keeps_each_share_just_above_1_percent_in_either_order(factors):
    kept, left, share = nf.keep(factors)
    assert kept == ["xm1", "xrl1"]
    assert left == ["xm2c"]
    assert share == pytest.approx(0.0099)


@pytest.mark.parametrize("factors", [
    {"xm1": 1.0, "xmb": 3.0},
    {"xmb": 3.0, "xm1": 1.0},
])
def test_keeps_the_largest_first_in_either_order(factors):
    assert nf.keep(factors) == (["xmb", "xm1"], [], 0.0)


def test_leaves_out_a_share_of_exactly_1_percent():
    kept, left, share = nf.keep({"xm1": 0.99, "xm2c": 0.01})
    assert (kept, left) == (["xm1"], ["xm2c"])


@pytest.mark.parametrize("factors, words", [
    ({},                         "gives no added noise"),
    ({"xm1": 0.0, "xm2": 0.0},   "gives no added noise"),
])
def test_refuses_a_table_with_no_added_noise(factors, words):
    with pytest.raises(BenchError, match=words):
        nf.keep(factors)


def test_refuses_when_no_instance_carries_more_than_the_floor():
    with pytest.raises(BenchError, match="no instance carries more than 50%"):
        nf.keep({"xm1": 1.0, "xm2": 1.0}, floor=0.5)


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

NETLIST = f"""\
* front end of two levels
.subckt lna_core rfin rfout vdd vss pd
Xm1 d1 g1 s1 vss {LVT} L=0.15 W=4.0 nf=1 mult=8 m=8
Xrl1 vdd d1 vss sky130_fd_pr__res_high_po w=1.41 l=2.6750 mult=2 m=2
Xmcs s1 g1 vss
+ vss sky130_fd_pr__nfet_01v8 L=0.15 W=4.0 nf=1 mult=6 m=6
Xcin_0 s1 rfin sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
Xm4 d4 g1 s1 vss {LVT} L=0.15 W=4.0 nf=2 m=1
.ends lna_core
.subckt lna rfin rfout vdd vss pd
Xcore rfin rfout vdd vss pd lna_core
.ends lna
"""


@pytest.fixture
def cells():
    return nf.read_cells(NETLIST)


def test_locates_a_core_device_and_its_nets_through_lna(cells):
    device = nf.locate(cells, "lna", "x1.xcore.xm1")
    assert (device.model, device.kind) == ("nfet_01v8_lvt", "mos")
    assert device.nets == {"d": "x1.xcore.d1", "g": "x1.xcore.g1", "s": "x1.xcore.s1",
                           "b": "0"}
    assert nf.mos_size(device) == (0.15, 32.0)


def test_locates_a_device_on_a_continued_line_and_a_resistor_on_a_port(cells):
    assert nf.locate(cells, "lna", "x1.xcore.xmcs").nets["s"] == "0"
    resistor = nf.locate(cells, "lna", "x1.xcore.xrl1")
    assert (resistor.kind, resistor.nets["r0"], resistor.nets["r1"]) == (
        "resistor", "vdd", "x1.xcore.d1")


def test_locates_a_core_device_of_the_core_alone(cells):
    assert nf.locate(cells, "lna_core", "x1.xm1").nets["d"] == "x1.d1"


@pytest.mark.parametrize("path, words", [
    ("x1.xcore.xm9",       "lna_core has no instance xm9"),
    ("x1.xcore.xcin_0",    "is a sky130_fd_pr__cap_mim_m3_1: no noise source is sized"),
    ("x1.xcore",           "ends in a subcircuit"),
    ("x2.xcore.xm1",       "not a device under the bench's cell X1"),
    ("x1.xcore.xm1.xm2",   "passes through xm1"),
])
def test_refuses_a_path_to_no_sized_kit_device(cells, path, words):
    with pytest.raises(BenchError, match=re.escape(words)):
        nf.locate(cells, "lna", path)


def test_refuses_a_cell_the_netlist_does_not_hold(cells):
    with pytest.raises(BenchError, match="holds no .subckt front_end"):
        nf.locate(cells, "front_end", "x1.xm1")


def test_refuses_a_device_of_more_than_one_finger_per_instance(cells):
    with pytest.raises(BenchError, match="has nf=2: the table holds one-finger devices"):
        nf.mos_size(nf.locate(cells, "lna", "x1.xcore.xm4"))


def test_refuses_a_subcircuit_left_open():
    with pytest.raises(BenchError, match="leaves .subckt lna open"):
        nf.read_cells(".subckt lna a b\nXm1 a b a b sky130_fd_pr__nfet_01v8 l=0.15 w=4\n")


def test_generators_carry_their_nets_shares_and_the_left_out_ones(cells):
    table = columns({"xm1": 4e-17, "xrl1": 1e-17, "xmcs": 1e-19})
    found, left, share = nf.generators(table, 0, TEMP_K, cells, "lna")
    assert [(g.index, g.name, g.plus, g.minus) for g in found] == [
        (1, "xm1", "x1.xcore.d1", "x1.xcore.s1"), (2, "xrl1", "vdd", "x1.xcore.d1")]
    assert found[0].share == pytest.approx(4e-17 / (5e-17 + 1e-19))
    assert left == [("xmcs", pytest.approx(1e-19 / (5e-17 + 1e-19)))]
    assert share == pytest.approx(1e-19 / (5e-17 + 1e-19))
    assert found[1].across == "v(vdd) - v(x1.xcore.d1)"
    assert found[0].keys == (f"m.x1.xcore.xm1.m{LVT}",)


# ------------------------------------------------------------------------------
# Operating point and densities
# ------------------------------------------------------------------------------

# M1 of lna at tt, as the op deck printed it
M1_OP = {"vgs_1": 0.810554, "vds_1": 0.762042, "vbs_1": -0.540949, "id_1": 0.00110688}


@pytest.fixture(scope="module")
def table():
    return load_table()


@pytest.fixture
def m1(cells):
    return nf.Generator(1, "xm1", 0.5, nf.locate(cells, "lna", "x1.xcore.xm1"),
                        (f"m.x1.xcore.xm1.m{LVT}",))


def test_sizes_a_channel_from_the_table_at_its_own_op(table, m1):
    sized = nf.channel_density(table, "tt", m1, M1_OP)
    assert sized.density == pytest.approx(2.753e-22, rel=0.01)
    assert sized.vsb == pytest.approx(0.540949)
    assert abs(sized.vgs_table - sized.vgs_op) < nf.VGS_AGREEMENT


@pytest.mark.parametrize("offset, holds", [(-0.0149, True), (0.0149, True), (-0.0151, False),
                                           (0.0151, False)])
def test_holds_the_tables_vgs_to_the_ops_within_15_mv(table, m1, offset, holds):
    vgs = nf.channel_density(table, "tt", m1, M1_OP).vgs_table
    printed = M1_OP | {"vgs_1": vgs + offset}
    if holds:
        nf.channel_density(table, "tt", m1, printed)
    else:
        with pytest.raises(BenchError, match="the table gives Vgs"):
            nf.channel_density(table, "tt", m1, printed)


@pytest.mark.parametrize("change, words", [
    ({"vds_1": 1.6},         "off the device table: Vds 1.6 V is outside"),
    ({"vbs_1": -1.2},        "off the device table: Vsb 1.2 V is outside"),
    ({"id_1": 1.0},          "off the device table"),
    ({"id_1": -1e-3},        "not an nfet conducting from drain to source"),
    ({"vds_1": -0.2},        "not an nfet conducting from drain to source"),
])
def test_refuses_a_device_off_the_tables_grid(table, m1, change, words):
    with pytest.raises(BenchError, match=re.escape(words)):
        nf.channel_density(table, "tt", m1, M1_OP | change)


def test_refuses_a_corner_the_table_does_not_hold(table, m1):
    with pytest.raises(BenchError, match="off the device table: corner 'fs'"):
        nf.channel_density(table, "fs", m1, M1_OP)


@pytest.fixture
def rl1(cells):
    return nf.Generator(2, "xrl1", 0.1, nf.locate(cells, "lna", "x1.xcore.xrl1"),
                        ("r.x1.xcore.xrl1.rbody", "r.x1.xcore.xrl1.rhead"))


def test_sizes_a_resistor_as_4kt_over_its_v_over_i(rl1):
    printed = {"volt_2": 0.494754, "current_2_1": 0.00110688, "current_2_2": 0.00110688}
    sized = nf.resistor_density(rl1, printed, TEMP_K)
    assert sized.ohm == pytest.approx(446.98, rel=1e-4)
    assert sized.density == pytest.approx(4 * nf.BOLTZMANN * TEMP_K / 446.98, rel=1e-4)


@pytest.mark.parametrize("printed, ohm", [
    ({"volt_2": 0.49, "current_2_1": 1e-3, "current_2_2": 1e-3 * (1 + 0.9e-6)}, 490.0),
    ({"volt_2": 1e-6, "current_2_1": 1e-9, "current_2_2": 1e-9},                1000.0),
])
def test_reads_a_resistor_just_inside_its_limits(rl1, printed, ohm):
    assert nf.resistance(rl1, printed) == pytest.approx(ohm)


@pytest.mark.parametrize("printed, words", [
    ({"volt_2": 0.49, "current_2_1": 1e-3, "current_2_2": 1e-3 * (1 + 1.1e-6)},
     "not one series current"),
    ({"volt_2": 0.49, "current_2_1": 0.99e-9, "current_2_2": 0.99e-9}, "too little to read"),
    ({"volt_2": -0.49, "current_2_1": 1e-3, "current_2_2": 1e-3},    "reads -490 ohm"),
])
def test_refuses_a_resistor_it_cannot_read(rl1, printed, words):
    with pytest.raises(BenchError, match=words):
        nf.resistance(rl1, printed)


def test_op_names_ask_every_value_the_sizing_reads(m1, rl1):
    assert nf.op_names([m1, rl1]) == [
        "temp_k", "transfer_source", "vgs_1", "vds_1", "vbs_1", "id_1", "transfer_1",
        "volt_2", "current_2_1", "current_2_2", "transfer_2"]


@pytest.mark.parametrize("text, words", [
    ("temp_k = 300.15\ntransfer_source = 14.5\nvgs_1 = 0.81\n", "printed no vds_1"),
    ("temp_k = 300.15\ntransfer_source = 14.5\nvgs_1 = 0.8x1\n", "figure vgs_1 is garbled"),
    ("",                                                      "the simulation printed nothing"),
])
def test_refuses_a_missing_or_garbled_op_print(m1, text, words):
    with pytest.raises(BenchError, match=words):
        parse_figures(text, nf.op_names([m1]))


def test_the_noise_runs_own_density_is_its_output_over_its_transfer(m1):
    table = columns({"xm1": 4e-17})
    assert nf.own_density(table, 0, m1, 2e5) == pytest.approx(2e-22)
    del table[f"{noise.OUTPUT_PREFIX}.m.x1.xcore.xm1.m{LVT}.id"]
    with pytest.raises(BenchError, match="holds no onoise.m.x1.xcore.xm1"):
        nf.own_density(table, 0, m1, 2e5)


def test_rms_of_the_draws_gives_the_density_asked():
    assert nf.rms(4e-22, 20e-12) == pytest.approx(math.sqrt(4e-22 / 40e-12))
    with pytest.raises(BenchError, match="no source of density -1e-22"):
        nf.rms(-1e-22)


# ------------------------------------------------------------------------------
# Draws and records
# ------------------------------------------------------------------------------

def test_draws_start_at_zero_and_repeat_with_their_seed():
    first, again = nf.draws(1000, 3), nf.draws(1000, 3)
    assert np.all(first[0] == 0) and np.array_equal(first, again)
    assert not np.array_equal(first, nf.draws(1000, 3, seed=2))
    assert np.std(first[1:]) == pytest.approx(1, abs=0.05)


def test_refuses_draws_too_wide_for_filesource(tmp_path):
    with pytest.raises(BenchError, match="longer than filesource's 500 characters"):
        nf.write_draws(tmp_path / "draws.txt", nf.draws(3, 40))


def _record(path: Path, rows: list[str], head: str = "time v(rfout) v(src)") -> Path:
    path.write_text(head + "\n" + "\n".join(rows) + "\n")
    return path


ROWS = [f"{k * 2e-11:.6e} {0.1 * k:.6e} {0.01 * k:.6e}" for k in range(6)]


def test_reads_a_record(tmp_path):
    times, output, emf = nf.read_record(_record(tmp_path / "a.dat", ROWS))
    assert list(output) == pytest.approx([0.1 * k for k in range(6)])


@pytest.mark.parametrize("head, rows, words", [
    ("time v(rfout)",        [r.rsplit(" ", 1)[0] for r in ROWS], "not time v(rfout) v(src)"),
    ("time v(rfout) v(src)", ROWS[:3],                            "holds 3 points"),
    ("time v(rfout) v(src)", ROWS[:3] + ["6e-11 1x 0"] + ROWS[4:], "garbled row"),
    ("time v(rfout) v(src)", ROWS[:3] + ROWS[2:],                 "the times do not rise"),
    ("time v(rfout) v(src)", ROWS[:3] + ["6e-11 nan 0"] + ROWS[4:], "not finite"),
])
def test_refuses_a_garbled_record(tmp_path, head, rows, words):
    with pytest.raises(BenchError, match=re.escape(words)):
        nf.read_record(_record(tmp_path / "a.dat", rows, head))


def test_refuses_a_missing_record(tmp_path):
    with pytest.raises(BenchError, match="ngspice wrote no a.dat"):
        nf.read_record(tmp_path / "a.dat")


def test_takes_the_records_even_points_and_their_offset_from_the_draws():
    times = 2e-11 * (np.arange(20) + 0.25)
    values, offset = nf.uniform(times, np.arange(20.0), 10, start=1e-10)
    assert list(values) == list(np.arange(5.0, 15.0))
    assert offset == pytest.approx(0.25)


@pytest.mark.parametrize("times, start, words", [
    (2e-11 * (np.arange(20) + 0.25),                       3e-10, "holds 5 points from 3e-10 s"),
    (np.r_[2e-11 * np.arange(5), 0.9e-10, 2e-11 * np.arange(6, 20)],
                                                            0.0,   "stepped off 2e-11 s inside"),
])
def test_refuses_a_record_short_or_off_its_step(times, start, words):
    with pytest.raises(BenchError, match=words):
        nf.uniform(times, np.zeros(len(times)), 10, start=start)


def test_the_emf_check_takes_the_draws_and_refuses_a_stray():
    column = np.array([0.0, 1.0, -1.0, 0.5, 0.2])
    times = np.array([0.0, 1e-11, 3e-11, 5e-11, 7e-11])
    emf = np.interp(times, 2e-11 * np.arange(5), column)
    scale = math.sqrt(np.mean(column ** 2))
    nf.check_emf(times, emf, column, "all")
    nf.check_emf(times, emf + 0.9e-4 * scale, column, "all")
    nf.check_emf(times, 0 * emf, 0 * column, "none")
    with pytest.raises(BenchError, match="the source run's source EMF strays"):
        nf.check_emf(times, emf + 1.1e-4 * scale, column, "source")
    with pytest.raises(BenchError, match="the none run's source EMF strays"):
        nf.check_emf(times, emf, 0 * column, "none")


# ------------------------------------------------------------------------------
# Estimator
# ------------------------------------------------------------------------------

STEP_S = 20e-12


def test_band_density_of_white_noise_is_its_density():
    values = np.random.default_rng(7).standard_normal(400_000)
    assert nf.band_density(values, STEP_S) == pytest.approx(2 * STEP_S, rel=0.02)


@pytest.mark.parametrize("offset", [0.0, 0.3, 0.5])
def test_band_density_takes_out_the_chord_of_points_between_draws(offset):
    draws = np.random.default_rng(8).standard_normal(400_001)
    between = (1 - offset) * draws[:-1] + offset * draws[1:]
    found = nf.band_density(between, STEP_S, band=(1e9, 20e9), offset=offset)
    assert found == pytest.approx(2 * STEP_S, rel=0.02)


def test_band_density_of_a_sloped_spectrum_is_its_mean_over_the_band():
    white = np.random.default_rng(9).standard_normal(400_001)
    sloped = white[1:] - 0.9 * white[:-1]
    f = np.arange(nf.SEGMENT // 2 + 1) / (nf.SEGMENT * STEP_S)
    inside = f[(f >= nf.BAND_HZ[0]) & (f <= nf.BAND_HZ[1])]
    shape = 1.81 - 1.8 * np.cos(2 * np.pi * inside * STEP_S)
    assert shape[-1] / shape[0] > 2
    found = nf.band_density(sloped, STEP_S)
    assert found == pytest.approx(2 * STEP_S * np.mean(shape), rel=0.02)


@pytest.mark.parametrize("values, band, words", [
    (np.ones(999),                    nf.BAND_HZ,    "shorter than two segments of 500"),
    (np.r_[np.ones(1999), np.nan],    nf.BAND_HZ,    "not finite"),
    (np.ones(2000),                   (20e9, 30e9),  "Nyquist frequency 25 GHz"),
    (np.ones(2000),                   (4e9, 4.05e9), "fewer than two bins"),
])
def test_band_density_refuses_what_it_cannot_judge(values, band, words):
    with pytest.raises(BenchError, match=words):
        nf.band_density(values, STEP_S, band=band)


def test_the_channels_part_is_every_source_less_the_source_alone():
    part = nf.channels((np.array([3.0, 1.0]), 0.28), (np.array([1.0, 2.0]), 0.28))
    assert list(part) == [2.0, -1.0]


@pytest.mark.parametrize("every, source", [
    ((np.zeros(4), 0.28), (np.zeros(3), 0.28)),
    ((np.zeros(4), 0.28), (np.zeros(4), 0.31)),
])
def test_refuses_runs_that_stepped_differently(every, source):
    with pytest.raises(BenchError, match="stepped differently"):
        nf.channels(every, source)


@pytest.mark.parametrize("bias_db, holds", [(0.049, True), (-0.049, True), (0.051, False),
                                            (-0.051, False)])
def test_holds_the_band_to_within_0_05_db_of_the_4_ghz_nf(bias_db, holds):
    if holds:
        assert nf.check_band_bias(bias_db) == bias_db
    else:
        with pytest.raises(BenchError, match="the band is too wide"):
            nf.check_band_bias(bias_db)


def test_band_factor_sums_the_noise_runs_band():
    table = {name: values * 2 for name, values in columns({"xm1": 2e-17}).items()}
    frequencies = [3.2e9, 4.8e9]
    assert nf.band_factor(frequencies, table, 290.0) == pytest.approx(3.0)
    with pytest.raises(BenchError, match="holds 1 points"):
        nf.band_factor(frequencies, table, 290.0, band=(4.0e9, 4.8e9))


# ------------------------------------------------------------------------------
# A lone resistor
# ------------------------------------------------------------------------------

@NGSPICE
def test_draws_scaled_by_rms_give_a_resistor_its_4kt_r(tmp_path):
    points = 50_000
    density = 4 * nf.BOLTZMANN * TEMP_K / 50
    unit = nf.draws(points + 5, 1)
    nf.write_draws(tmp_path / nf.DRAWS, unit)
    deck = (CASES / "nf_trnoise_resistor.sp").read_text().format(
        scale=f"{nf.rms(density):.6e}", hold=f"{nf.HOLD_S:g}",
        stop=f"{(points + 2) * nf.HOLD_S:g}")
    run_ngspice(deck, tmp_path, "resistor", 27.0)

    def head(names):
        if names != ["time", "v(top)"]:
            raise BenchError(f"header {names}")
    rows = np.array(read_wrdata(tmp_path / "resistor.dat", head)[1])
    drawn = np.interp(rows[:, 0], nf.HOLD_S * np.arange(len(unit)), unit[:, 0])
    # the draws carry six digits
    assert rows[:, 1] == pytest.approx(50 * nf.rms(density) * drawn, rel=0,
                                       abs=1e-5 * 50 * nf.rms(density))
    top, offset = nf.uniform(rows[:, 0], rows[:, 1], points, start=nf.HOLD_S)
    found = nf.band_density(top, nf.HOLD_S, band=(0.5e9, 12e9), offset=offset)
    assert found == pytest.approx(density * 50 ** 2, rel=0.04)


# ------------------------------------------------------------------------------
# Through signoff sim
# ------------------------------------------------------------------------------

def figures(cwd: Path = ROOT) -> dict[str, float]:
    ran = signoff_sim(CONFIG, "nf_trnoise", "tt", samples=0, misses=True, root=cwd)
    return parse_figures(ran.fresh("command.log").read_text(), nf.FIGURES)


def build(cwd: Path) -> None:
    run([sys.executable, "-m", "aubra.build", "lna_core", "bias", "lna"], cwd=cwd)


@pytest.fixture(scope="module")
def at_tt(built):
    return figures()


@pytest.mark.signoff
def test_the_transients_nf_at_tt_holds_the_noise_benchs_within_half_a_db(at_tt):
    assert abs(at_tt["nf_difference_db"]) <= TOLERANCE, at_tt
    # the plain ratio of every source on to the source alone, as the plan states the check
    assert abs(at_tt["nf_ratio_db"] - at_tt["nf_noise_4g_db"]) <= TOLERANCE, at_tt
    assert at_tt["floor_ratio"] <= FLOOR, at_tt
    assert at_tt["left_out_share"] < LEFT_OUT, at_tt
    assert abs(at_tt["source_calibration"] - 1) < CALIBRATION, at_tt
    assert at_tt["kept_sources"] >= 1


@pytest.mark.signoff
def test_every_channel_source_doubled_moves_the_nf_past_the_tolerance(at_tt, tmp_path):
    assert "deliberate test bug" in FAULT.read_text().splitlines()[0].lower()
    proj = copy_project(tmp_path)
    run(["patch", "-p1", "-i", str(FAULT)], cwd=proj)
    build(proj)
    doubled = figures(proj)
    assert doubled["nf_trnoise_db"] - at_tt["nf_trnoise_db"] > TOLERANCE, (doubled, at_tt)
    assert doubled["nf_difference_db"] > TOLERANCE, doubled
