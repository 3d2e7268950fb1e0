# ==============================================================================
# tests/test_plots.py
# Plots of the front end, their files and refusals
# ==============================================================================
from __future__ import annotations

import re
import tomllib

import matplotlib.image
import numpy as np
import pytest

from aubra.blocks import plots
from aubra.blocks.plots import PlotError
from conftest import ROOT

PNG        = b"\x89PNG\r\n\x1a\n"
PIXELS     = (600, 864, 4)
RUN        = "commit 1a2b3c4, signoff 1.6c, signoff sim signoff/lna.toml sp --schematic"
BAND_HZ    = np.linspace(3.1e9, 4.8e9, 18)
WIDE_HZ    = np.linspace(1e8, 2e10, 200)
LEVELS_DBM = np.arange(-40.0, -9.0, 2.0)
SHIFT      = {"tt": 0.0, "ss_hot": -2.0, "ff_cold": 1.5}


def s_curves(hz=BAND_HZ) -> dict:
    return {corner: (hz, 15 + shift - (hz / 1e9 - 4) ** 2, -12 + shift - (hz / 1e9 - 4),
                     np.full(hz.size, -90 + shift))
            for corner, shift in SHIFT.items()}


def nf_curves(hz=BAND_HZ) -> dict:
    return {corner: (hz, 5 - shift / 2 + (hz / 1e9 - 3.1)) for corner, shift in SHIFT.items()}


def mu_curves(hz=WIDE_HZ) -> dict:
    return {corner: (hz, 1.5 + shift / 10 + 20 / (hz / 1e9 + 0.5))
            for corner, shift in SHIFT.items()}


def gain_curves(levels=LEVELS_DBM) -> dict:
    return {corner: (levels, 15 + shift - np.log1p(np.exp(levels + 20 - shift)))
            for corner, shift in SHIFT.items()}


PLOTS = {"s_parameters": (plots.s_parameters, s_curves),
         "noise_figure": (plots.noise_figure, nf_curves),
         "stability":    (plots.stability,    mu_curves),
         "compression":  (plots.compression,  gain_curves)}


def draw(name: str, path, curves=None, run: str = RUN, **options):
    function, curves_of = PLOTS[name]
    return function(path, curves_of() if curves is None else curves, run, **options)


def refused(tmp_path, words: str, name: str, curves=None, run: str = RUN, **options) -> None:
    """The plot refuses with words, and leaves the folder empty."""
    with pytest.raises(PlotError, match=re.escape(words)):
        draw(name, tmp_path / "plot.png", curves, run, **options)
    assert list(tmp_path.iterdir()) == []


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", PLOTS)
def test_each_plot_writes_a_png_that_matplotlib_reads_back(tmp_path, name):
    target = tmp_path / f"{name}.png"
    assert draw(name, target) == target
    assert target.read_bytes()[:8] == PNG
    assert matplotlib.image.imread(target).shape == PIXELS
    assert [p.name for p in tmp_path.iterdir()] == [target.name]


@pytest.mark.parametrize("name", PLOTS)
def test_the_same_data_gives_byte_identical_files(tmp_path, name):
    first, second = draw(name, tmp_path / "first.png"), draw(name, tmp_path / "second.png")
    assert first.read_bytes() == second.read_bytes()


def test_a_plot_of_one_corner_is_drawn(tmp_path):
    target = draw("noise_figure", tmp_path / "nf.png", {"ss_hot": nf_curves()["ss_hot"]})
    assert target.read_bytes()[:8] == PNG


def test_the_compression_plot_marks_each_corners_1db_point(tmp_path):
    target = draw("compression", tmp_path / "p1db.png", limit_dbm=-25.0,
                  points={"tt": -19.5, "ss_hot": -21.5, "ff_cold": -18.0})
    assert matplotlib.image.imread(target).shape == PIXELS
    assert target.read_bytes() != draw("compression", tmp_path / "bare.png").read_bytes()


def test_a_failed_rename_leaves_no_file(tmp_path, monkeypatch):
    def broken(source, target):
        raise OSError("disk full")
    monkeypatch.setattr(plots.os, "replace", broken)
    with pytest.raises(OSError, match="disk full"):
        draw("stability", tmp_path / "mu.png")
    assert list(tmp_path.iterdir()) == []


def test_a_refusal_keeps_the_file_already_there(tmp_path):
    target = tmp_path / "plot.png"
    target.write_bytes(b"kept")
    with pytest.raises(PlotError):
        draw("stability", target, run="")
    assert target.read_bytes() == b"kept"


# ------------------------------------------------------------------------------
# Order
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("levels", [[-30.0, -20.0, -25.0], [-20.0, -25.0, -30.0],
                                    [-30.0, -25.0, -20.0]])
def test_the_levels_come_sorted_with_their_gains(levels):
    gains = {-30.0: 15.0, -25.0: 14.6, -20.0: 13.1}
    ordered, paired = plots.sorted_by_first(levels, [gains[level] for level in levels])
    assert ordered.tolist() == [-30.0, -25.0, -20.0]
    assert paired.tolist() == [15.0, 14.6, 13.1]


@pytest.mark.parametrize("order", [np.arange(15, -1, -1), np.array([3, 0, 15, 7, 1, 12, 2, 9,
                                                                  4, 14, 5, 11, 6, 13, 8, 10])])
def test_levels_out_of_order_draw_the_plot_of_the_sorted_levels(tmp_path, order):
    """Descending, then shuffled: a shuffled line unsorted would zigzag."""
    points = {"tt": -19.5, "ss_hot": -21.5, "ff_cold": -18.0}
    mixed = {corner: (levels[order], gains[order])
             for corner, (levels, gains) in gain_curves().items()}
    target = draw("compression", tmp_path / "mixed.png", mixed, points=points)
    sorted_plot = draw("compression", tmp_path / "sorted.png", points=points)
    assert target.read_bytes() == sorted_plot.read_bytes()


def test_the_footnote_names_the_run_then_the_corners_drawn_in_order():
    assert plots.footnote(RUN, {"ff_cold": 1, "tt": 1}) == f"{RUN}; corners tt, ff_cold"
    assert plots.footnote(f"  {RUN}\n", plots.ORDER).endswith("; corners tt, ss_hot, ff_cold")


def test_the_corners_and_limits_drawn_are_the_specifications():
    spec = tomllib.loads((ROOT / "signoff" / "lna.limits.toml").read_text())
    assert tuple(corner["name"] for corner in spec["corner"]) == plots.ORDER
    bound = {row["figure"]: row.get("min", row.get("max")) for row in spec["spec"]}
    assert bound["sp.s21_min_db"]     == plots.S21_MIN_DB
    assert bound["sp.s11_max_db"]     == plots.S11_MAX_DB
    assert bound["sp.s12_max_db"]     == plots.S12_MAX_DB
    assert bound["noise.nf_max_db"]   == plots.NF_MAX_DB
    assert bound["sp.mu_min"]         == plots.MU_MIN
    assert bound["p1db.p1db_in_dbm"]  == plots.P1DB_MIN
    assert len(set(plots.COLOURS[corner] for corner in plots.ORDER)) == 3


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", PLOTS)
@pytest.mark.parametrize("run, words", [
    ("",      "the run is '': each plot names the run that made it"),
    ("  \n ", "the run is '  \\n ': each plot names the run that made it"),
    (None,    "the run is None: each plot names the run that made it"),
])
def test_an_empty_run_is_refused(tmp_path, name, run, words):
    refused(tmp_path, words, name, run=run)


@pytest.mark.parametrize("name", PLOTS)
def test_no_curves_are_refused(tmp_path, name):
    refused(tmp_path, "no curves to plot: the mapping of corner to arrays is empty", name, {})


def test_curves_that_are_no_mapping_are_refused(tmp_path):
    refused(tmp_path, "curves [1, 2] is no mapping of corner to arrays", "stability", [1, 2])


@pytest.mark.parametrize("corner", ["sf", "TT", "ss", ""])
def test_a_corner_not_among_the_three_is_refused(tmp_path, corner):
    curves = {**nf_curves(), corner: nf_curves()["tt"]}
    refused(tmp_path, f"corner {corner!r} is not one of tt, ss_hot, ff_cold", "noise_figure",
            curves)


def test_a_corner_short_of_an_array_is_refused(tmp_path):
    curves = s_curves()
    curves["ss_hot"] = curves["ss_hot"][:3]
    refused(tmp_path, "ss_hot: 3 arrays, not the 4 of (f_hz, s21_db, s11_db, s12_db)",
            "s_parameters", curves)


def test_a_corner_of_one_number_is_refused(tmp_path):
    refused(tmp_path, "tt: 0 arrays, not the 2 of (f_hz, mu)", "stability", {"tt": 1.0})


@pytest.mark.parametrize("name, column, words", [
    ("s_parameters", 1, "tt: s21_db has 17 points, f_hz 18"),
    ("s_parameters", 3, "tt: s12_db has 17 points, f_hz 18"),
    ("noise_figure", 1, "tt: nf_db has 17 points, f_hz 18"),
    ("stability",    1, "tt: mu has 199 points, f_hz 200"),
    ("compression",  1, "tt: gain_db has 15 points, input_dbm 16"),
    ("compression",  0, "tt: gain_db has 16 points, input_dbm 15"),
])
def test_arrays_of_unequal_length_are_refused(tmp_path, name, column, words):
    curves = PLOTS[name][1]()
    arrays = list(curves["tt"])
    arrays[column] = arrays[column][:-1]
    curves["tt"] = tuple(arrays)
    refused(tmp_path, words, name, curves)


@pytest.mark.parametrize("name, curves, words", [
    ("noise_figure", {"tt": ([4e9], [5.0])},         "tt: 1 point, fewer than 2 to draw"),
    ("compression",  {"ff_cold": ([-30.0], [15.0])}, "ff_cold: 1 point, fewer than 2 to draw"),
    ("compression",  {"tt": ([], [])},               "tt: 0 points, fewer than 2 to draw"),
])
def test_fewer_than_two_points_are_refused(tmp_path, name, curves, words):
    refused(tmp_path, words, name, curves)


@pytest.mark.parametrize("name, curves", [
    ("noise_figure", {"tt": ([3.1e9, 4.8e9], [5.0, 5.5])}),
    ("compression",  {"tt": ([-30.0, -20.0], [15.0, 14.0])}),
])
def test_two_points_are_drawn(tmp_path, name, curves):
    assert draw(name, tmp_path / "plot.png", curves).read_bytes()[:8] == PNG


@pytest.mark.parametrize("name, column, value, words", [
    ("s_parameters", 2, np.nan,  "tt: s11_db[3] is nan, not finite"),
    ("s_parameters", 0, np.inf,  "tt: f_hz[3] is inf, not finite"),
    ("noise_figure", 1, -np.inf, "tt: nf_db[3] is -inf, not finite"),
    ("stability",    1, np.nan,  "tt: mu[3] is nan, not finite"),
    ("compression",  0, np.nan,  "tt: input_dbm[3] is nan, not finite"),
    ("compression",  1, None,    "tt: gain_db[3] is nan, not finite"),
])
def test_a_value_that_is_not_finite_is_refused(tmp_path, name, column, value, words):
    curves = PLOTS[name][1]()
    arrays = [list(array) for array in curves["tt"]]
    arrays[column][3] = value
    curves["tt"] = tuple(arrays)
    refused(tmp_path, words, name, curves)


@pytest.mark.parametrize("values, words", [
    (["3.1 GHz", "4.8 GHz"],           "tt: f_hz is not an array of numbers"),
    ([[3.1e9, 4.8e9], [3.2e9, 4.0e9]], "tt: f_hz has 2 dimensions, not 1"),
    (4e9,                              "tt: f_hz has 0 dimensions, not 1"),
])
def test_a_garbled_array_is_refused(tmp_path, values, words):
    refused(tmp_path, words, "noise_figure", {"tt": (values, [5.0, 5.5])})


@pytest.mark.parametrize("name, hz, words", [
    ("noise_figure", [3.1e9 - 2e3, 4.8e9 + 2e3], "tt: 0 points from 3.1 to 4.8 GHz, fewer than 2"),
    ("noise_figure", [3.0e9, 4.0e9],             "tt: 1 point from 3.1 to 4.8 GHz, fewer than 2"),
    ("s_parameters", [5e9, 6e9],                 "tt: 0 points from 3.1 to 4.8 GHz, fewer than 2"),
    ("stability",    [1e8 - 2e3, 2e10 + 2e3],    "tt: 0 points from 0.1 to 20 GHz, fewer than 2"),
])
def test_a_sweep_off_the_plotted_span_is_refused(tmp_path, name, hz, words):
    columns = len(PLOTS[name][1]()["tt"])
    curves  = {"tt": (hz, *[[-5.0, -6.0]] * (columns - 1))}
    refused(tmp_path, words, name, curves)


@pytest.mark.parametrize("name, hz", [
    ("noise_figure", [3.1e9 - 1e3, 4.8e9 + 1e3]),
    ("stability",    [1e8 - 1e3, 2e10 + 1e3]),
    ("stability",    [1e7, 1e8, 2e10, 3e10]),
])
def test_a_sweep_to_the_edges_of_the_span_is_drawn(tmp_path, name, hz):
    curves = {"tt": (hz, [5.0] * len(hz))}
    assert draw(name, tmp_path / "plot.png", curves).read_bytes()[:8] == PNG


@pytest.mark.parametrize("options, words", [
    ({"limit_dbm": np.nan},                "limit_dbm = nan is not finite"),
    ({"limit_dbm": "-25 dBm"},             "limit_dbm = '-25 dBm' is not a number"),
    ({"points": {"tt": -9.999}},           "tt: P1dB -9.999 dBm lies off its sweep, -40 to -10"),
    ({"points": {"ff_cold": -40.001}},     "ff_cold: P1dB -40.001 dBm lies off its sweep"),
    ({"points": {"tt": np.inf}},           "tt: P1dB = inf is not finite"),
    ({"points": {"sf": -20.0}},            "the 1 dB point of corner 'sf' has no curve of its own"),
    ({"points": [-20.0]},                  "points [-20.0] is no mapping of corner to P1dB"),
])
def test_a_garbled_limit_or_1db_point_is_refused(tmp_path, options, words):
    refused(tmp_path, words, "compression", **options)


def test_a_1db_point_of_a_corner_not_drawn_is_refused(tmp_path):
    refused(tmp_path, "the 1 dB point of corner 'ss_hot' has no curve of its own (tt)",
            "compression", {"tt": gain_curves()["tt"]}, points={"ss_hot": -20.0})


@pytest.mark.parametrize("dbm", [-40.0, -10.0])
def test_a_1db_point_at_the_end_of_its_sweep_is_drawn(tmp_path, dbm):
    target = draw("compression", tmp_path / "p1db.png", points={"tt": dbm})
    assert target.read_bytes()[:8] == PNG


def test_a_target_in_a_missing_folder_is_refused(tmp_path):
    with pytest.raises(PlotError, match=f"{re.escape(str(tmp_path / 'missing'))} is not a "
                                        "folder, so mu.png cannot be written"):
        draw("stability", tmp_path / "missing" / "mu.png")
    assert list(tmp_path.iterdir()) == []


def test_a_folder_as_the_target_is_refused(tmp_path):
    (tmp_path / "mu.png").mkdir()
    with pytest.raises(PlotError, match="mu.png is a folder, not a PNG file"):
        draw("stability", tmp_path / "mu.png")
    assert [p.name for p in tmp_path.iterdir()] == ["mu.png"]


# ------------------------------------------------------------------------------
# Gain words and start-up
# ------------------------------------------------------------------------------

def word_bands(hz=BAND_HZ) -> dict:
    return {word: (hz, 13 + 0.6 * word - (hz / 1e9 - 3.1)) for word in range(8)}


def word_centres() -> dict:
    return {corner: [13 + 0.6 * word + shift for word in range(8)]
            for corner, shift in SHIFT.items()}


def start_tables() -> dict:
    time = np.linspace(0, 3e-6, 301)
    return {corner: {stem: (time, 12e-3 * (1 - np.exp(-time / 0.3e-6)) + shift * 1e-4)
                     for stem in ("startup_edge", "startup_ramp_fast", "startup_ramp_slow")}
            for corner, shift in SHIFT.items()}


def test_the_gain_word_plot_writes_a_png(tmp_path):
    path = plots.gain_words(tmp_path / "gain.png", word_bands(), word_centres(), RUN)
    assert path.read_bytes().startswith(PNG)
    assert matplotlib.image.imread(path).shape == PIXELS


@pytest.mark.parametrize("bands, words", [
    ({word: curve for word, curve in word_bands().items() if word != 3},
     "band curves given for words [0, 1, 2, 4, 5, 6, 7], not 0 to 7"),
    ({**word_bands(), 8: word_bands()[0]}, "not 0 to 7"),
])
def test_the_gain_word_plot_refuses_a_word_short_or_over(tmp_path, bands, words):
    with pytest.raises(PlotError, match=re.escape(words)):
        plots.gain_words(tmp_path / "gain.png", bands, word_centres(), RUN)
    assert list(tmp_path.iterdir()) == []


def test_the_gain_word_plot_refuses_a_corner_short_of_a_word(tmp_path):
    centres = word_centres() | {"ss_hot": list(range(7))}
    with pytest.raises(PlotError, match="ss_hot: S21 at 4 GHz at 7 words, not 8"):
        plots.gain_words(tmp_path / "gain.png", word_bands(), centres, RUN)


def test_the_start_up_plot_writes_a_png(tmp_path):
    path = plots.start_up(tmp_path / "startup.png", start_tables(), RUN, edge_s=0.101e-6,
                          ramps_s={"fast": 1e-6, "slow": 1e-3})
    assert path.read_bytes().startswith(PNG)
    assert matplotlib.image.imread(path).shape == PIXELS


def test_the_start_up_plot_refuses_a_corner_without_its_edge_run(tmp_path):
    tables = start_tables()
    del tables["ff_cold"]["startup_edge"]
    with pytest.raises(PlotError, match="ff_cold: no pd edge table startup_edge"):
        plots.start_up(tmp_path / "startup.png", tables, RUN, edge_s=0.101e-6,
                       ramps_s={"fast": 1e-6, "slow": 1e-3})
    assert list(tmp_path.iterdir()) == []


def test_the_start_up_plot_refuses_ramps_without_the_fast_one(tmp_path):
    with pytest.raises(PlotError, match="ramps_s\\['fast'\\] = None is not a number"):
        plots.start_up(tmp_path / "startup.png", start_tables(), RUN, edge_s=0.101e-6,
                       ramps_s={"slow": 1e-3})
