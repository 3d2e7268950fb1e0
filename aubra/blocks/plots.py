# ==============================================================================
# aubra/blocks/plots.py
# Plots of the front end's figures on its schematics
# ==============================================================================
from __future__ import annotations

import io
import math
import os
import textwrap
from collections.abc import Mapping, Sequence
from pathlib import Path

import numpy as np
from matplotlib import colormaps
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.lines import Line2D
from matplotlib.ticker import NullFormatter

from ..bench.lna import BAND_START_HZ, BAND_STOP_HZ, MATCH_HZ
from ..bench.sp import WIDE_START_HZ, WIDE_STOP_HZ

ORDER      = ("tt", "ss_hot", "ff_cold")
COLOURS    = {"tt": "black", "ss_hot": "tab:red", "ff_cold": "tab:blue"}
SIZE_IN    = (7.2, 5.0)
DPI        = 120
S21_MIN_DB = 12.0
S11_MAX_DB = -8.0
S12_MAX_DB = -30.0
NF_MAX_DB  = 6.5
MU_MIN     = 1.0
P1DB_MIN   = -25.0
LIMIT      = {"color": "0.45", "linestyle": "--", "linewidth": 1.0}
NOTE_CHARS = 118             # footnote line at 7 pt across the figure
NOTE_LINE  = 0.028           # figure height per footnote line
WIDE_TICKS = (0.1, 0.2, 0.5, 1, 2, 5, 10, 20)
SUBJECT    = "the front end lna"
WORDS      = tuple(range(8))


class PlotError(ValueError):
    """Curves, a run or a target that cannot make a plot."""


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def sorted_by_first(first, *others) -> tuple[np.ndarray, ...]:
    """The arrays reordered together so that the first ascends; ties keep their order."""
    order = np.argsort(np.asarray(first, dtype=float), kind="stable")
    return tuple(np.asarray(values, dtype=float)[order] for values in (first, *others))


def _count(points: int) -> str:
    return f"{points} point" if points == 1 else f"{points} points"


def _run(run) -> str:
    if not isinstance(run, str) or not run.strip():
        raise PlotError(f"the run is {run!r}: each plot names the run that made it")
    return " ".join(run.split())


def _target(path) -> Path:
    path = Path(path)
    if path.is_dir():
        raise PlotError(f"{path} is a folder, not a PNG file")
    if not path.parent.is_dir():
        raise PlotError(f"{path.parent} is not a folder, so {path.name} cannot be written")
    return path


def _array(corner: str, name: str, values) -> np.ndarray:
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise PlotError(f"{corner}: {name} is not an array of numbers") from None
    if array.ndim != 1:
        raise PlotError(f"{corner}: {name} has {array.ndim} dimensions, not 1")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise PlotError(f"{corner}: {name}[{bad[0]}] is {array[bad[0]]}, not finite")
    return array


def _curves(curves, names: Sequence[str]) -> dict[str, tuple[np.ndarray, ...]]:
    """Each corner's arrays in corner order, checked, then sorted by the first."""
    if not isinstance(curves, Mapping):
        raise PlotError(f"curves {curves!r} is no mapping of corner to arrays")
    if not curves:
        raise PlotError("no curves to plot: the mapping of corner to arrays is empty")
    for corner in curves:
        if corner not in ORDER:
            raise PlotError(f"corner {corner!r} is not one of {', '.join(ORDER)}")
    checked = {}
    for corner in [name for name in ORDER if name in curves]:
        try:
            arrays = tuple(curves[corner])
        except TypeError:
            arrays = ()
        if len(arrays) != len(names):
            raise PlotError(f"{corner}: {len(arrays)} arrays, not the {len(names)} of "
                            f"({', '.join(names)})")
        arrays = tuple(_array(corner, name, values) for name, values in zip(names, arrays))
        for name, array in zip(names[1:], arrays[1:]):
            if array.size != arrays[0].size:
                raise PlotError(f"{corner}: {name} has {array.size} points, {names[0]} "
                                f"{arrays[0].size}")
        if arrays[0].size < 2:
            raise PlotError(f"{corner}: {_count(arrays[0].size)}, fewer than 2 to draw")
        checked[corner] = sorted_by_first(*arrays)
    return checked


def _within(curves: dict, start_hz: float, stop_hz: float) -> dict:
    """Each corner's points from start_hz to stop_hz, at least 2 of them."""
    inside = {}
    for corner, (hz, *values) in curves.items():
        # Take a point within 1 kHz of an edge: sweeps land off it by rounding
        keep = (hz >= start_hz - MATCH_HZ) & (hz <= stop_hz + MATCH_HZ)
        if np.count_nonzero(keep) < 2:
            raise PlotError(f"{corner}: {_count(np.count_nonzero(keep))} from "
                            f"{start_hz / 1e9:g} to {stop_hz / 1e9:g} GHz, fewer than 2 to draw")
        inside[corner] = (hz[keep], *(array[keep] for array in values))
    return inside


def _number(name: str, value) -> float:
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise PlotError(f"{name} = {value!r} is not a number") from None
    if not math.isfinite(number):
        raise PlotError(f"{name} = {number} is not finite")
    return number


def _points(points, curves: dict) -> dict[str, float]:
    """Each corner's 1 dB point, on a corner drawn and within its sweep."""
    if points is None:
        return {}
    if not isinstance(points, Mapping):
        raise PlotError(f"points {points!r} is no mapping of corner to P1dB")
    checked = {}
    for corner, value in points.items():
        if corner not in curves:
            raise PlotError(f"the 1 dB point of corner {corner!r} has no curve of its own "
                            f"({', '.join(curves)})")
        dbm = _number(f"{corner}: P1dB", value)
        levels = curves[corner][0]
        if not levels[0] <= dbm <= levels[-1]:
            raise PlotError(f"{corner}: P1dB {dbm:g} dBm lies off its sweep, {levels[0]:g} to "
                            f"{levels[-1]:g} dBm")
        checked[corner] = dbm
    return {corner: checked[corner] for corner in ORDER if corner in checked}


# ------------------------------------------------------------------------------
# Figure
# ------------------------------------------------------------------------------

def footnote(run: str, corners) -> str:
    """The run that made a plot, then the corners drawn, in corner order."""
    drawn = [corner for corner in ORDER if corner in corners]
    return "\n".join(textwrap.wrap(f"{_run(run)}; corners {', '.join(drawn)}", NOTE_CHARS))


def _figure(run: str, corners, panels: int = 1, heights=None, shared: bool = True,
            space: float = 0.12) -> tuple[Figure, list]:
    """A figure of fixed size with its panels above a footnote naming the run, the panels
    on one x axis where shared."""
    figure = Figure(figsize=SIZE_IN, dpi=DPI)
    FigureCanvasAgg(figure)
    note = footnote(run, corners)
    figure.text(0.012, 0.012, note, fontsize=7, ha="left", va="bottom", color="0.25")
    bottom = 0.10 + NOTE_LINE * (note.count("\n") + 1)
    figure.subplots_adjust(left=0.10, right=0.86, top=0.93, bottom=bottom, hspace=space)
    axes = figure.subplots(panels, 1, sharex=shared, squeeze=False, height_ratios=heights)[:, 0]
    for panel in axes:
        panel.grid(True, linewidth=0.3)
    return figure, list(axes)


def _limit(axes, value: float, words: str) -> None:
    """A dashed limit line across the axes, labelled in the margin at its right end."""
    axes.axhline(value, **LIMIT)
    axes.annotate(words, xy=(1, value), xycoords=("axes fraction", "data"), xytext=(4, 0),
                  textcoords="offset points", ha="left", va="center", fontsize=7,
                  color=LIMIT["color"], annotation_clip=False)


def _corner_handles(corners) -> list[Line2D]:
    return [Line2D([], [], color=COLOURS[corner], label=corner) for corner in corners]


def _limit_handle(label: str = "limit of the specification") -> Line2D:
    return Line2D([], [], label=label, **LIMIT)


def _save(figure: Figure, path: Path) -> Path:
    """The PNG written beside path, then renamed there: a failed write leaves no half file."""
    image = io.BytesIO()
    # Drop the Software key: it holds matplotlib's version
    figure.savefig(image, format="png", dpi=DPI, metadata={"Software": None})
    fresh = path.with_name(path.name + ".new")
    try:
        fresh.write_bytes(image.getvalue())
        os.replace(fresh, path)
    finally:
        fresh.unlink(missing_ok=True)
    return path


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def s_parameters(path, curves: Mapping[str, Sequence], run: str) -> Path:
    """|S21|, |S11| and |S12| in band at the corners, against their limits."""
    run = _run(run)
    curves = _within(_curves(curves, ("f_hz", "s21_db", "s11_db", "s12_db")),
                     BAND_START_HZ, BAND_STOP_HZ)
    path = _target(path)
    figure, (upper, lower) = _figure(run, curves, panels=2, heights=(2, 1))
    for corner, (hz, s21, s11, s12) in curves.items():
        ghz = hz / 1e9
        upper.plot(ghz, s21, color=COLOURS[corner], linestyle="-")
        upper.plot(ghz, s11, color=COLOURS[corner], linestyle="-.")
        lower.plot(ghz, s12, color=COLOURS[corner], linestyle=":")
    _limit(upper, S21_MIN_DB, f"|S21| \u2265 {S21_MIN_DB:g} dB")
    _limit(upper, S11_MAX_DB, f"|S11| \u2264 {S11_MAX_DB:g} dB")
    _limit(lower, S12_MAX_DB, f"|S12| \u2264 {S12_MAX_DB:g} dB")
    styles = [Line2D([], [], color="0.2", linestyle=style, label=label)
              for style, label in (("-", "|S21|"), ("-.", "|S11|"), (":", "|S12|"))]
    upper.legend(handles=_corner_handles(curves) + styles + [_limit_handle()],
                 loc="best", fontsize=7, ncol=2)
    upper.set_xlim(BAND_START_HZ / 1e9, BAND_STOP_HZ / 1e9)
    upper.set_ylabel("|S21|, |S11|, dB")
    lower.set_ylabel("|S12|, dB")
    lower.set_xlabel("frequency, GHz")
    upper.set_title(f"S-parameters of {SUBJECT} on its schematic", fontsize=10)
    return _save(figure, path)


def noise_figure(path, curves: Mapping[str, Sequence], run: str) -> Path:
    """Noise figure in band at the corners, against its limit."""
    run = _run(run)
    curves = _within(_curves(curves, ("f_hz", "nf_db")), BAND_START_HZ, BAND_STOP_HZ)
    path = _target(path)
    figure, (axes,) = _figure(run, curves)
    for corner, (hz, nf) in curves.items():
        axes.plot(hz / 1e9, nf, color=COLOURS[corner])
    _limit(axes, NF_MAX_DB, f"NF \u2264 {NF_MAX_DB:g} dB")
    axes.legend(handles=_corner_handles(curves) + [_limit_handle()], loc="best", fontsize=7)
    axes.set_xlim(BAND_START_HZ / 1e9, BAND_STOP_HZ / 1e9)
    axes.set_xlabel("frequency, GHz")
    axes.set_ylabel("NF, dB")
    axes.set_title(f"Noise figure of {SUBJECT} on its schematic", fontsize=10)
    return _save(figure, path)


def stability(path, curves: Mapping[str, Sequence], run: str) -> Path:
    """Edwards-Sinsky mu from 0.1 to 20 GHz at the corners, against its limit."""
    run = _run(run)
    curves = _within(_curves(curves, ("f_hz", "mu")), WIDE_START_HZ, WIDE_STOP_HZ)
    path = _target(path)
    figure, (axes,) = _figure(run, curves)
    for corner, (hz, mu) in curves.items():
        axes.plot(hz / 1e9, mu, color=COLOURS[corner])
    _limit(axes, MU_MIN, f"mu \u2265 {MU_MIN:g}")
    axes.legend(handles=_corner_handles(curves) + [_limit_handle()], loc="best", fontsize=7)
    axes.set_xscale("log")
    axes.set_xticks(WIDE_TICKS, labels=[f"{ghz:g}" for ghz in WIDE_TICKS])
    axes.xaxis.set_minor_formatter(NullFormatter())
    axes.set_xlim(WIDE_START_HZ / 1e9, WIDE_STOP_HZ / 1e9)
    axes.set_xlabel("frequency, GHz")
    axes.set_ylabel("mu (Edwards-Sinsky)")
    axes.set_title(f"Stability of {SUBJECT} on its schematic", fontsize=10)
    return _save(figure, path)


def compression(path, curves: Mapping[str, Sequence], run: str, limit_dbm: float = P1DB_MIN,
                points: Mapping[str, float] | None = None) -> Path:
    """Gain against available input power at the corners, with the least P1dB allowed."""
    run = _run(run)
    curves = _curves(curves, ("input_dbm", "gain_db"))
    limit_dbm = _number("limit_dbm", limit_dbm)
    points = _points(points, curves)
    path = _target(path)
    figure, (axes,) = _figure(run, curves)
    for corner, (dbm, gain) in curves.items():
        axes.plot(dbm, gain, color=COLOURS[corner], marker="o", markersize=3.5)
    for corner, dbm in points.items():
        levels, gain = curves[corner]
        axes.plot(dbm, np.interp(dbm, levels, gain), color=COLOURS[corner], marker="D",
                  markersize=7, markeredgecolor="white", linestyle="none")
    axes.axvline(limit_dbm, **LIMIT)
    handles = _corner_handles(curves)
    if points:
        handles.append(Line2D([], [], color="0.2", marker="D", linestyle="none",
                              label="1 dB point"))
    handles.append(_limit_handle(f"least P1dB of the specification, {limit_dbm:g} dBm"))
    axes.legend(handles=handles, loc="best", fontsize=7)
    axes.set_xlabel("available input power, dBm")
    axes.set_ylabel("gain, dB")
    axes.set_title(f"Gain compression of {SUBJECT} on its schematic", fontsize=10)
    return _save(figure, path)


def reference(path, curves: Mapping[str, Sequence], run: str, window_ua) -> Path:
    """The bias block's reference against temperature, one curve per corner's process."""
    drawn = _curves(curves, ("temp_c", "iref_ua"))
    figure, (axes,) = _figure(_run(run), drawn)
    for corner, (temps, iref) in drawn.items():
        axes.plot(temps, iref, color=COLOURS[corner], linewidth=1.2)
    for value in window_ua:
        _limit(axes, value, f"{value:g} uA")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("reference (uA)")
    axes.set_title("Reference of the bias block against temperature, each corner's process "
                   "and supply", fontsize=9)
    axes.legend(handles=_corner_handles(drawn) + [_limit_handle()], fontsize=7,
                loc="upper left")
    return _save(figure, _target(path))


def gain_words(path, bands: Mapping[int, Sequence], centre: Mapping[str, Sequence], run: str,
               corner: str = "tt") -> Path:
    """|S21| in band at each gain word at one corner, above S21 at 4 GHz against the word at
    each corner."""
    run = _run(run)
    if corner not in ORDER:
        raise PlotError(f"corner {corner!r} is not one of {', '.join(ORDER)}")
    given = sorted(bands) if isinstance(bands, Mapping) else bands
    if given != list(WORDS):
        raise PlotError(f"band curves given for words {given!r}, not 0 to 7")
    drawn = {word: _within(_curves({corner: bands[word]}, ("f_hz", "s21_db")),
                           BAND_START_HZ, BAND_STOP_HZ)[corner] for word in WORDS}
    words = {c: _array(c, "S21 at 4 GHz", values) for c, values in _mapping(centre).items()}
    for c, values in words.items():
        if values.size != len(WORDS):
            raise PlotError(f"{c}: S21 at 4 GHz at {values.size} words, not {len(WORDS)}")
    path = _target(path)
    figure, (upper, lower) = _figure(run, words, panels=2, heights=(3, 2), shared=False,
                                     space=0.38)
    for word, (hz, s21) in drawn.items():
        upper.plot(hz / 1e9, s21, color=colormaps["Blues"](0.3 + 0.7 * word / WORDS[-1]),
                   label=f"word {word}")
    _limit(upper, S21_MIN_DB, f"|S21| \u2265 {S21_MIN_DB:g} dB")
    upper.legend(loc="upper left", bbox_to_anchor=(1.0, 1.03), fontsize=7, frameon=False,
                 handlelength=1.5, labelspacing=0.3)
    upper.set_xlim(BAND_START_HZ / 1e9, BAND_STOP_HZ / 1e9)
    upper.set_xlabel("frequency, GHz")
    upper.set_ylabel(f"|S21| at {corner}, dB")
    for c, values in words.items():
        lower.plot(WORDS, values, color=COLOURS[c], marker="o", markersize=3.5, label=c)
    lower.set_xticks(WORDS)
    lower.set_xlabel("gain word (g2 g1 g0)")
    lower.set_ylabel("|S21| at 4 GHz, dB")
    lower.legend(loc="lower right", fontsize=7)
    upper.set_title(f"Gain words of {SUBJECT} on its schematic", fontsize=10)
    return _save(figure, path)


def _mapping(curves) -> dict:
    """A mapping of corner to values, in corner order, each corner known."""
    if not isinstance(curves, Mapping) or not curves:
        raise PlotError(f"curves {curves!r} is no mapping of corner to values")
    for corner in curves:
        if corner not in ORDER:
            raise PlotError(f"corner {corner!r} is not one of {', '.join(ORDER)}")
    return {corner: curves[corner] for corner in ORDER if corner in curves}


def start_up(path, curves: Mapping[str, Mapping[str, Sequence]], run: str, edge_s: float,
             ramps_s: Mapping[str, float]) -> Path:
    """Supply current after pd falls, above the supply current through the 1 us vdd ramp,
    at the corners."""
    run = _run(run)
    edge_s = _number("edge_s", edge_s)
    ramp_s = _number("ramps_s['fast']", dict(ramps_s).get("fast"))
    corners = _mapping(curves)
    drawn = {}
    for stem, words in (("startup_edge", "pd edge"), ("startup_ramp_fast", "1 us ramp")):
        wanted = {}
        for corner, tables in corners.items():
            if not isinstance(tables, Mapping) or stem not in tables:
                raise PlotError(f"{corner}: no {words} table {stem}")
            wanted[corner] = tables[stem]
        drawn[stem] = _curves(wanted, ("time_s", "idd_a"))
    path = _target(path)
    figure, (upper, lower) = _figure(run, corners, panels=2)
    for stem, axes, mark in (("startup_edge", upper, edge_s),
                             ("startup_ramp_fast", lower, ramp_s)):
        for corner, (time, idd) in drawn[stem].items():
            axes.plot(time * 1e6, idd * 1e3, color=COLOURS[corner], linewidth=1.2)
        axes.axvline(mark * 1e6, **LIMIT)
    upper.set_ylabel("supply current after\npd falls, mA", fontsize=8)
    lower.set_ylabel("supply current as vdd\nrises over 1 us, mA", fontsize=8)
    lower.set_xlabel("time, us")
    upper.legend(handles=_corner_handles(corners)
                 + [_limit_handle("pd edge, then the ramp's end")], loc="lower right",
                 fontsize=7)
    upper.set_title(f"Start-up of {SUBJECT} on its schematic", fontsize=10)
    return _save(figure, path)
