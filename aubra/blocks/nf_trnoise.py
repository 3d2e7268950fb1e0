# ==============================================================================
# aubra/blocks/nf_trnoise.py
# NF cross-check by a transient of explicit noise sources
# ==============================================================================
from __future__ import annotations

import argparse
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import signal

from ..bench import (BenchError, corner_env, parse_figures, print_figures, read_wrdata,
                     run_ngspice, spice_number, write_whole)
from ..bench import noise
from ..bench.lna import (CENTRE_HZ, REFERENCE_OHM, add_bias_argument, add_cell_argument,
                         add_word_argument, bias_inputs, check_reference, deck_values, ghz,
                         pad_capacitance, point_at)
from ..netlist import render
from ..sizing.devices import DeviceDataError, device_at, load_table

HELP    = ("noise figure of lna at 4 GHz from a transient in which each generator that matters "
           "is an explicit noise source sized from the operating point")
FIGURES = ["nf_trnoise_db", "nf_noise_4g_db", "nf_difference_db", "nf_ratio_db",
           "nf_predicted_db", "floor_ratio", "left_out_share", "kept_sources",
           "source_calibration", "band_bias_db", "tran_all_s", "tran_source_s",
           "tran_none_s"]

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

KEEP_SHARE     = 0.01           # of the added noise factor, at 4 GHz
HOLD_S         = 20e-12         # between draws, and the transient's largest step
SETTLE_S       = 10e-9          # run before the record starts
POINTS         = 60_000         # record, in draws
# Shorter for the run with every source off, which has nothing to average
FLOOR_POINTS   = 5_000
SEED           = 1
SEGMENT        = 500            # Welch segment, points of the record
BAND_HZ        = (3.2e9, 4.8e9)
BAND_BIAS_DB   = 0.05           # the .noise run's band average against its 4 GHz point
# The table's 50 mV Vgs grid, read along log Id, lands up to about 7 mV off the op's Vgs
VGS_AGREEMENT  = 0.015          # V
CURRENT_MIN_A  = 1e-9           # a resistor read as V/I must carry this
ELEMENTS_AGREE = 1e-6           # relative, the currents of one resistor's elements
EMF_AGREEMENT  = 1e-4           # of the source's rms, its EMF read back against the draws
CASES          = ("all", "source", "none")
DRAWS          = "nf_trnoise_draws.txt"
LINE_MAX       = 500            # filesource reads 512 characters a line
SOURCES        = "nf_trnoise_sources.csv"
LEFT_OUT       = "nf_trnoise_left_out.csv"
BOLTZMANN      = noise.BOLTZMANN
T0_K           = noise.T0_K

# kit terminals by kind in netlist order, and the pair a source spans
KIT   = "sky130_fd_pr__"
KINDS = {"mos":      (("d", "g", "s", "b"), ("d", "s")),
         "resistor": (("r0", "r1", "b"),    ("r0", "r1"))}


def add_arguments(parser) -> None:
    add_cell_argument(parser)
    add_word_argument(parser)
    add_bias_argument(parser)


def kind_of(model: str) -> str | None:
    if model.startswith(KIT + "nfet_"):
        return "mos"
    if model.startswith(KIT + "res_"):
        return "resistor"
    return None


# ------------------------------------------------------------------------------
# Shares
# ------------------------------------------------------------------------------

def added_factors(columns, index: int, temp_k: float) -> dict[str, float]:
    """Each instance's added noise factor at index, the source resistor's noise referred to
    290 K."""
    found = noise.shares(columns, index)
    reference = found.pop(noise.SOURCE) * T0_K / temp_k
    if not reference > 0:
        raise BenchError(f"the source resistor's output noise is {reference:.6g} V^2/Hz")
    return {name: power / reference for name, power in found.items()}


def keep(factors: dict[str, float], floor: float = KEEP_SHARE):
    """(kept, left out, summed share left out): each instance whose share of the added
    noise factor is above floor, the largest first, then the rest."""
    total = sum(factors.values())
    if not factors or not total > 0:
        raise BenchError("the noise table gives no added noise to share out")
    order = sorted(factors, key=lambda name: (-factors[name], name))
    kept = [name for name in order if factors[name] / total > floor]
    left = [name for name in order if name not in kept]
    if not kept:
        raise BenchError(f"no instance carries more than {floor:.0%} of the added noise")
    return kept, left, sum(factors[name] for name in left) / total


def instance_devices(columns) -> dict[str, list[str]]:
    """The noise keys of each instance's kit elements (m.x1.xcore.xm1.msky130..., or
    r.x1.xcore.xrl1.rbody), by instance name as noise.instance gives it."""
    found: dict[str, list[str]] = {}
    for key in noise.devices(columns):
        found.setdefault(noise.instance(key), []).append(key)
    return found


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Instance:
    nets:   tuple[str, ...]
    model:  str
    params: dict[str, str]


@dataclass(frozen=True)
class Subcircuit:
    ports:     tuple[str, ...]
    instances: dict[str, Instance]


def read_cells(text: str) -> dict[str, Subcircuit]:
    """Each .subckt of a netlist: its ports and its X instances, names lower case."""
    lines: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    cells: dict[str, Subcircuit] = {}
    name = None
    for line in lines:
        tokens = line.lower().split()
        if tokens[0] == ".subckt":
            if len(tokens) < 2:
                raise BenchError(f"the netlist's line {line!r} names no subcircuit")
            if name is not None:
                raise BenchError(f"the netlist opens .subckt {tokens[1]} inside {name}")
            name = tokens[1]
            cells[name] = Subcircuit(tuple(t for t in tokens[2:] if "=" not in t), {})
        elif tokens[0] == ".ends":
            name = None
        elif name is not None and tokens[0].startswith("x"):
            fields = [t for t in tokens[1:] if "=" not in t]
            if len(fields) < 2:
                raise BenchError(f"{name}: instance line {line!r} names no nets and model")
            params = dict(t.split("=", 1) for t in tokens[1:] if "=" in t)
            cells[name].instances[tokens[0]] = Instance(tuple(fields[:-1]), fields[-1],
                                                        params)
    if name is not None:
        raise BenchError(f"the netlist leaves .subckt {name} open")
    return cells


def top_nets(cells: dict[str, Subcircuit], cell: str) -> dict[str, str]:
    """The deck's net at each port of cell, as the bench decks wire X1: vss on ground, every
    other port on the net of its own name."""
    if cell not in cells:
        raise BenchError(f"the netlist holds no .subckt {cell}")
    return {port: "0" if port == "vss" else port for port in cells[cell].ports}


@dataclass(frozen=True)
class KitDevice:
    path:   str                 # x1.xcore.xm1
    model:  str                 # less sky130_fd_pr__
    kind:   str
    nets:   dict[str, str]      # each terminal's net in the deck
    params: dict[str, str]


def locate(cells: dict[str, Subcircuit], cell: str, path: str) -> KitDevice:
    """The kit device at path (x1.xcore.xm1) under the bench's X1, an instance of cell."""
    parts = path.split(".")
    if parts[0] != "x1" or len(parts) < 2:
        raise BenchError(f"{path} is not a device under the bench's cell X1")
    nets, here = top_nets(cells, cell), cell
    for depth, part in enumerate(parts[1:], start=1):
        inside = cells[here]
        if part not in inside.instances:
            raise BenchError(f"{here} has no instance {part} (on the way to {path})")
        found = inside.instances[part]
        prefix = ".".join(parts[:depth]) + "."
        outer = [nets[net] if net in inside.ports else prefix + net for net in found.nets]
        if found.model in cells:
            inner = cells[found.model]
            if len(inner.ports) != len(outer):
                raise BenchError(f"{part} gives {len(outer)} nets to {found.model}, which "
                                 f"has {len(inner.ports)} ports")
            nets, here = dict(zip(inner.ports, outer)), found.model
            continue
        if depth != len(parts) - 1:
            raise BenchError(f"{path} passes through {part}, a {found.model}")
        kind = kind_of(found.model)
        if kind is None:
            raise BenchError(f"{path} is a {found.model}: no noise source is sized for it")
        terminals = KINDS[kind][0]
        if len(outer) != len(terminals):
            raise BenchError(f"{path} has {len(outer)} nets, a {kind} has {len(terminals)}")
        return KitDevice(path, found.model[len(KIT):], kind, dict(zip(terminals, outer)),
                         found.params)
    raise BenchError(f"{path} ends in a subcircuit, not a kit device")


# ------------------------------------------------------------------------------
# Generators
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Generator:
    index:  int
    name:   str                 # as noise.instance gives it
    share:  float               # of the added noise factor
    device: KitDevice
    keys:   tuple[str, ...]     # its elements' noise keys

    @property
    def kind(self) -> str:
        return self.device.kind

    @property
    def plus(self) -> str:
        return self.device.nets[KINDS[self.kind][1][0]]

    @property
    def minus(self) -> str:
        return self.device.nets[KINDS[self.kind][1][1]]

    @property
    def across(self) -> str:
        """The voltage across the source's nets as ngspice reads it: ground is no vector."""
        plus, minus = (f"v({net})" if net != "0" else "" for net in (self.plus, self.minus))
        if not (plus or minus):
            raise BenchError(f"{self.name} has both ends on ground")
        return f"{plus or 0} - {minus}" if minus else plus


def generators(columns, index: int, temp_k: float, cells, cell: str):
    """The kept generators, the left-out instances with their added noise factors, and the
    summed share left out."""
    factors = added_factors(columns, index, temp_k)
    kept, left, left_share = keep(factors)
    keys = instance_devices(columns)
    total = sum(factors.values())
    found = []
    for k, name in enumerate(kept, start=1):
        paths = sorted({".".join(key.split(".")[1:-1]) for key in keys[name]})
        if len(paths) != 1:
            raise BenchError(f"the noise of {name} comes from {len(paths)} devices, "
                             f"{', '.join(paths)}")
        device = locate(cells, cell, paths[0])
        prefix = {"mos": "m.", "resistor": "r."}[device.kind]
        odd = [key for key in keys[name] if not key.startswith(prefix)]
        if odd or (device.kind == "mos" and len(keys[name]) != 1):
            raise BenchError(f"{name} is a {device.kind} with noise elements "
                             f"{', '.join(keys[name])}")
        found.append(Generator(k, name, factors[name] / total, device,
                               tuple(sorted(keys[name]))))
    return found, [(name, factors[name] / total) for name in left], left_share


def mos_size(device: KitDevice) -> tuple[float, float]:
    """(L, total W) of a kit nfet line in um: W per finger, m fingers, nf 1."""
    p = device.params
    try:
        l_um, w_um = float(p["l"]), float(p["w"])
        fingers, per = int(p.get("m", "1")), int(p.get("nf", "1"))
    except (KeyError, ValueError):
        raise BenchError(f"{device.path}: no readable l, w, m and nf in its netlist "
                         f"line") from None
    if per != 1:
        raise BenchError(f"{device.path} has nf={per}: the table holds one-finger devices")
    return l_um, w_um * fingers


# ------------------------------------------------------------------------------
# Source densities
# ------------------------------------------------------------------------------

def op_names(found) -> list[str]:
    names = ["temp_k", "transfer_source"]
    for g in found:
        if g.kind == "mos":
            names += [f"{q}_{g.index}" for q in ("vgs", "vds", "vbs", "id")]
        else:
            names += [f"volt_{g.index}"] + [f"current_{g.index}_{k}"
                                            for k in range(1, len(g.keys) + 1)]
        names.append(f"transfer_{g.index}")
    return names


@dataclass(frozen=True)
class Sized:
    """One kept generator's one-sided density and what it was read from."""
    density:   float            # A^2/Hz
    vgs_op:    float = math.nan
    vgs_table: float = math.nan
    vds:       float = math.nan
    vsb:       float = math.nan
    id_a:      float = math.nan
    ohm:       float = math.nan


def resistance(g: Generator, printed: dict[str, float]) -> float:
    """A kit resistor's resistance at the op, ohm: the voltage across its terminals over the
    current of its elements in series, all its parallel copies together."""
    volt = printed[f"volt_{g.index}"]
    currents = [printed[f"current_{g.index}_{k}"] for k in range(1, len(g.keys) + 1)]
    if not abs(currents[0]) >= CURRENT_MIN_A:
        raise BenchError(f"{g.name} carries {currents[0]:.3g} A, too little to read its "
                         f"resistance as V/I")
    for current in currents[1:]:
        if not math.isclose(current, currents[0], rel_tol=ELEMENTS_AGREE):
            raise BenchError(f"{g.name}: its elements carry {currents[0]:.6g} A and "
                             f"{current:.6g} A, not one series current")
    ohm = volt / currents[0]
    if not ohm > 0:
        raise BenchError(f"{g.name} reads {ohm:.6g} ohm at its operating point")
    return ohm


def channel_density(table, corner: str, g: Generator, printed: dict[str, float]) -> Sized:
    """The table's drain noise of a kept nfet at the op's Id, Vds and Vsb; the table's Vgs
    at that Id is held to the op's."""
    l_um, w_um = mos_size(g.device)
    vgs, vds = printed[f"vgs_{g.index}"], printed[f"vds_{g.index}"]
    vsb, id_a = -printed[f"vbs_{g.index}"], printed[f"id_{g.index}"]
    if not (id_a > 0 and vds > 0):
        raise BenchError(f"{g.name} carries {id_a:.4g} A at Vds {vds:.4g} V: not an nfet "
                         f"conducting from drain to source")
    try:
        device = device_at(table, corner, l_um, w_um, id_a, vds, vsb, g.device.model)
    except DeviceDataError as e:
        raise BenchError(f"{g.name} is off the device table: {e}") from None
    if abs(device.vgs_v - vgs) > VGS_AGREEMENT:
        raise BenchError(f"{g.name}: the table gives Vgs {device.vgs_v:.4f} V at "
                         f"{id_a * 1e3:.4g} mA, the op {vgs:.4f} V")
    return Sized(device.sid_a2_hz, vgs, device.vgs_v, vds, vsb, id_a)


def resistor_density(g: Generator, printed: dict[str, float], temp_k: float) -> Sized:
    ohm = resistance(g, printed)
    return Sized(4 * BOLTZMANN * temp_k / ohm, ohm=ohm)


def source_density(ohm: float = REFERENCE_OHM) -> float:
    """The source resistor's EMF at 290 K, V^2/Hz."""
    return 4 * BOLTZMANN * T0_K * ohm


def rms(density: float, hold_s: float = HOLD_S) -> float:
    """The rms of draws hold_s apart whose one-sided density is density: S = 2 rms^2 hold,
    as a transient that steps once a draw sees them."""
    if not (density >= 0 and hold_s > 0):
        raise BenchError(f"no source of density {density:.4g} with draws {hold_s:.4g} s "
                         f"apart")
    return math.sqrt(density / (2 * hold_s))


def own_density(columns, index: int, g: Generator, transfer: float) -> float:
    """The .noise run's own density of a kept generator, A^2/Hz: a mos's id generator, a
    resistor's elements, over the generator's transfer to the output."""
    if g.kind == "mos":
        name = f"{noise.OUTPUT_PREFIX}.{g.keys[0]}.id"
        if name not in columns:
            raise BenchError(f"the noise table holds no {name}")
        power = columns[name][index] ** 2
    else:
        power = sum(columns[f"{noise.OUTPUT_PREFIX}_{key}"][index] ** 2 for key in g.keys)
    return power / transfer


# ------------------------------------------------------------------------------
# Draws and records
# ------------------------------------------------------------------------------

def draws(rows: int, columns: int, seed: int = SEED) -> np.ndarray:
    """Unit Gaussian draws, a column per source, the first row zero so that the op and the
    transient's start see no noise."""
    values = np.random.default_rng(seed).standard_normal((rows, columns))
    values[0] = 0.0
    return values


def write_draws(path: Path, values: np.ndarray, hold_s: float = HOLD_S) -> None:
    """The draws as filesource reads them: a time column, then one column per source."""
    times = hold_s * np.arange(len(values))
    lines = [" ".join([f"{t:.7e}"] + [f"{v:.6e}" for v in row])
             for t, row in zip(times, values)]
    if max(len(line) for line in lines) > LINE_MAX:
        raise BenchError(f"{values.shape[1]} sources make a line of the draws longer than "
                         f"filesource's {LINE_MAX} characters")
    write_whole(path, "\n".join(lines) + "\n")


def read_record(path: Path) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """The time points of a transient table, its output and the source's EMF."""
    def check(head):
        if head != ["time", "v(rfout)", "v(src)"]:
            raise BenchError(f"{path.name} has header {' '.join(head)}, not time v(rfout) "
                             f"v(src)")
    _, rows = read_wrdata(path, check)
    if len(rows) < 4:
        raise BenchError(f"{path.name} holds {len(rows)} points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name} holds a value that is not finite")
    if not np.all(np.diff(data[:, 0]) > 0):
        raise BenchError(f"{path.name}: the times do not rise")
    return data[:, 0], data[:, 1], data[:, 2]


def uniform(times: np.ndarray, values: np.ndarray, points: int, start: float = SETTLE_S,
            hold_s: float = HOLD_S) -> tuple[np.ndarray, float]:
    """points values of the record from start on, and where they sit between two draws as
    a fraction of hold_s: the transient must step once a draw, so that they stand evenly."""
    first = int(np.searchsorted(times, start - 1e-6 * hold_s))
    kept = times[first:first + points]
    if len(kept) < points:
        raise BenchError(f"the transient holds {len(kept)} points from {start:.4g} s, not "
                         f"{points}")
    if np.max(np.abs(np.diff(kept) - hold_s)) > 1e-6 * hold_s:
        raise BenchError(f"the transient stepped off {hold_s:g} s inside the record: its "
                         f"points no longer stand evenly between the draws")
    return values[first:first + points], float(kept[0] / hold_s % 1)


def check_emf(times: np.ndarray, emf: np.ndarray, column: np.ndarray, case: str,
              hold_s: float = HOLD_S) -> None:
    """Raise unless the run's source EMF is the draws' column, interpolated as filesource
    does, within EMF_AGREEMENT of the column's rms."""
    expected = np.interp(times, hold_s * np.arange(len(column)), column)
    scale = float(np.sqrt(np.mean(column ** 2)))
    error = float(np.max(np.abs(emf - expected)))
    if not error <= EMF_AGREEMENT * scale:
        raise BenchError(f"the {case} run's source EMF strays {error:.3g} V from its draws "
                         f"(rms {scale:.3g} V): ngspice did not read the table as written")


def band_density(values, step_s: float, band=BAND_HZ, offset: float = 0.0,
                 segment: int = SEGMENT) -> float:
    """The one-sided density of a record sampled every step_s, averaged over band: Welch's
    estimate over Hann segments of segment points overlapping by half. The transient's
    points sit offset of a step past the draws and see the chord between two: each bin is
    divided by that chord's 1 - 2u(1 - u)(1 - cos 2 pi f step)."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2 * segment:
        raise BenchError(f"a record of {values.size} points is shorter than two segments "
                         f"of {segment}")
    if not np.all(np.isfinite(values)):
        raise BenchError("the record holds a value that is not finite")
    low, high = band
    if not 0 < low < high <= 0.5 / step_s:
        raise BenchError(f"band {ghz(low)} to {ghz(high)} does not lie below the record's "
                         f"Nyquist frequency {ghz(0.5 / step_s)}")
    frequencies, density = signal.welch(values, fs=1 / step_s, window="hann",
                                        nperseg=segment, noverlap=segment // 2,
                                        detrend="constant", scaling="density")
    inside = (frequencies >= low) & (frequencies <= high)
    if inside.sum() < 2:
        raise BenchError(f"segments of {segment} points put fewer than two bins in "
                         f"{ghz(low)} to {ghz(high)}")
    phase = 2 * np.pi * frequencies[inside] * step_s
    chord = 1 - 2 * offset * (1 - offset) * (1 - np.cos(phase))
    return float(np.mean(density[inside] / chord))


def band_factor(frequencies, columns, temp_k: float, band=BAND_HZ) -> float:
    """The .noise run's F from its output and source noise summed over band's points."""
    inside = [k for k, f in enumerate(frequencies) if band[0] - 1e3 <= f <= band[1] + 1e3]
    if len(inside) < 2:
        raise BenchError(f"the noise table holds {len(inside)} points from {ghz(band[0])} "
                         f"to {ghz(band[1])}")
    output = sum(columns[noise.OUTPUT_TOTAL][k] ** 2 for k in inside)
    source = sum(noise.shares(columns, k)[noise.SOURCE] for k in inside)
    return noise.noise_factor_at_output(output, source, temp_k)


def channels(every, source) -> np.ndarray:
    """The channels' part of the output, the run with every source on less the run with the
    source's alone, point by point: both drew the source's same values."""
    (on, on_offset), (alone, alone_offset) = every, source
    if len(on) != len(alone) or not math.isclose(on_offset, alone_offset, abs_tol=1e-6):
        raise BenchError("the runs with every source on and with the source's alone stepped "
                         "differently: their points do not stand at the same times")
    return np.asarray(on) - np.asarray(alone)


def check_band_bias(bias_db: float) -> float:
    """bias_db, the .noise run's NF over the band less its NF at 4 GHz, unless the band is
    too wide for the NF's curvature."""
    if not abs(bias_db) <= BAND_BIAS_DB:
        raise BenchError(f"the .noise run's NF over {ghz(BAND_HZ[0])} to {ghz(BAND_HZ[1])} "
                         f"lies {bias_db:+.3f} dB from its 4 GHz point: the band is too "
                         f"wide for the NF's curvature")
    return bias_db


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def _noise_run(env: dict, args, bias, cpad_f: float):
    run_dir = Path(env["SIGNOFF_DIR"])
    (run_dir / noise.TABLE).unlink(missing_ok=True)
    text = run_ngspice(noise.deck(env, bias, cpad_f, args.cell, args.word), run_dir,
                       "nf_trnoise_noise", env["SIGNOFF_TEMP"])
    check_reference(text, args.cell, env["SIGNOFF_VDD"])
    temp_k = parse_figures(text, ["temp_k"])["temp_k"]
    noise.check_temperature_k(temp_k, env["SIGNOFF_TEMP"])
    frequencies, columns = noise.read_table(run_dir / noise.TABLE)
    return frequencies, columns, temp_k


def _op_run(env: dict, values: dict, found) -> dict[str, float]:
    text = run_ngspice(render("bench_nf_trnoise_op.sp.j2", **values, stem="nf_trnoise_op",
                              generators=found, frequency_hz=spice_number(CENTRE_HZ)),
                       Path(env["SIGNOFF_DIR"]), "nf_trnoise_op", env["SIGNOFF_TEMP"])
    check_reference(text, values["cell"], env["SIGNOFF_VDD"])
    printed = parse_figures(text, op_names(found))
    noise.check_temperature_k(printed["temp_k"], env["SIGNOFF_TEMP"])
    for name in ["transfer_source"] + [f"transfer_{g.index}" for g in found]:
        if not printed[name] > 0:
            raise BenchError(f"{name} is {printed[name]:.4g}: the generator does not reach "
                             f"the output")
    return printed


def _tran_run(env: dict, values: dict, found, scales: list[float], case: str,
              points: int) -> tuple[np.ndarray, np.ndarray, np.ndarray, float]:
    """The time points, output and source EMF of one case, and its wall time, s."""
    run_dir = Path(env["SIGNOFF_DIR"])
    stem = f"nf_trnoise_{case}"
    table = f"{stem}.dat"
    (run_dir / table).unlink(missing_ok=True)
    on = {"all": (1, 1), "source": (1, 0), "none": (0, 0)}[case]
    gains = [scales[0] * on[0]] + [scale * on[1] for scale in scales[1:]]
    deck = render("bench_nf_trnoise.sp.j2", **values, stem=stem, table=table,
                  generators=found, draws=DRAWS, hold_s=spice_number(HOLD_S),
                  offsets=" ".join("0" for _ in gains),
                  scales=" ".join(f"{gain:.6e}" for gain in gains),
                  step_s=spice_number(HOLD_S), start_s=spice_number(SETTLE_S - 2 * HOLD_S),
                  stop_s=spice_number(SETTLE_S + (points + 2) * HOLD_S))
    start = time.monotonic()
    text = run_ngspice(deck, run_dir, stem, env["SIGNOFF_TEMP"])
    seconds = time.monotonic() - start
    check_reference(text, values["cell"], env["SIGNOFF_VDD"])
    return (*read_record(run_dir / table), seconds)


def write_sources(path: Path, corner: str, found, sized, own, scales) -> None:
    lines = [f"# generated by python3 -m aubra.blocks.nf_trnoise under signoff, corner "
             f"{corner}, at {ghz(CENTRE_HZ)}; do not edit",
             "instance,kind,share,vgs_op_v,vgs_table_v,vds_v,vsb_v,id_a,ohm,"
             "density_a2_hz,noise_density_a2_hz,rms_a"]
    for g, s, other, scale in zip(found, sized, own, scales):
        row = [g.share, s.vgs_op, s.vgs_table, s.vds, s.vsb, s.id_a, s.ohm, s.density,
               other, scale]
        lines.append(f"{g.name},{g.kind}," + ",".join(f"{v:.6g}" for v in row))
    write_whole(path, "\n".join(lines) + "\n")


def write_left_out(path: Path, corner: str, left) -> None:
    lines = [f"# generated by python3 -m aubra.blocks.nf_trnoise under signoff, corner "
             f"{corner}, at {ghz(CENTRE_HZ)}; do not edit", "instance,share"]
    lines += [f"{name},{share:.6g}" for name, share in left]
    write_whole(path, "\n".join(lines) + "\n")


def run(env: dict, args) -> dict[str, float]:
    cpad_f = pad_capacitance()
    bias = bias_inputs(env, args)
    corner, run_dir = env["SIGNOFF_CORNER"], Path(env["SIGNOFF_DIR"])
    frequencies, columns, temp_k = _noise_run(env, args, bias, cpad_f)
    centre = point_at(frequencies, CENTRE_HZ, noise.TABLE)
    nf_noise = noise.figures(frequencies, columns, temp_k)[0]["nf_4g_db"]
    band_bias = check_band_bias(10 * math.log10(band_factor(frequencies, columns, temp_k))
                                - nf_noise)
    cells = read_cells(Path(env["SIGNOFF_NETLIST"]).read_text())
    found, left, left_share = generators(columns, centre, temp_k, cells, args.cell)
    write_left_out(run_dir / LEFT_OUT, corner, left)

    values = deck_values(env, bias, cpad_f, args.cell, args.word) | {
        "reference_ohm": spice_number(REFERENCE_OHM)}
    printed = _op_run(env, values, found)
    try:
        table = load_table()
    except DeviceDataError as e:
        raise BenchError(str(e)) from None
    sized = [channel_density(table, corner, g, printed) if g.kind == "mos"
             else resistor_density(g, printed, printed["temp_k"]) for g in found]
    scales = [rms(source_density())] + [rms(s.density) for s in sized]
    own = [own_density(columns, centre, g, printed[f"transfer_{g.index}"]) for g in found]
    write_sources(run_dir / SOURCES, corner, found, sized, own, scales[1:])
    by_source = printed["transfer_source"] * source_density()
    predicted = (by_source + sum(printed[f"transfer_{g.index}"] * s.density
                                 for g, s in zip(found, sized))) / by_source

    first = int(round(SETTLE_S / HOLD_S))
    unit = draws(first + POINTS + 5, len(scales))
    write_draws(run_dir / DRAWS, unit)
    records, seconds = {}, {}
    for case in CASES:
        points = FLOOR_POINTS if case == "none" else POINTS
        times, output, emf, seconds[case] = _tran_run(env, values, found, scales, case,
                                                      points)
        gain = 0.0 if case == "none" else scales[0]
        check_emf(times, emf, gain * unit[:, 0], case)
        records[case] = uniform(times, output, points)
    density = {case: band_density(record, HOLD_S, offset=offset)
               for case, (record, offset) in records.items()}
    density["channels"] = band_density(channels(records["all"], records["source"]), HOLD_S,
                                       offset=records["all"][1])
    if not density["source"] > 0:
        raise BenchError("the run with the source's alone gives no output noise")
    nf_trnoise = 10 * math.log10(1 + density["channels"] / density["source"])
    largest = ", ".join(f"{name} {share:.4f}" for name, share in left[:3])
    print(f"left out {len(left)} instances, summed share {left_share:.4f}, the largest "
          f"{largest or 'none'}")
    return {"nf_trnoise_db":      nf_trnoise,
            "nf_noise_4g_db":     nf_noise,
            "nf_difference_db":   nf_trnoise - nf_noise,
            "nf_ratio_db":        10 * math.log10(density["all"] / density["source"]),
            "nf_predicted_db":    10 * math.log10(predicted),
            "floor_ratio":        density["none"] / density["all"],
            "left_out_share":     left_share,
            "kept_sources":       float(len(found)),
            "source_calibration": density["source"] / by_source,
            "band_bias_db":       band_bias,
            "tran_all_s":         seconds["all"],
            "tran_source_s":      seconds["source"],
            "tran_none_s":        seconds["none"]}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m aubra.blocks.nf_trnoise",
                                     description=HELP)
    add_arguments(parser)
    args = parser.parse_args(argv)
    try:
        figures = run(corner_env(), args)
    except (BenchError, OSError) as error:
        print(f"aubra.blocks.nf_trnoise: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
