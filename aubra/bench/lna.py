# ==============================================================================
# aubra/bench/lna.py
# Deck parts and band grid of the LNA core's benches
# ==============================================================================
from __future__ import annotations

import math
import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import BenchError, spice_number
from .reference import reference_start, solved

CELL           = "lna_core"
FRONT_END      = "lna"
CELLS          = (FRONT_END, CELL)
# each cell's core, as a deck's probes reach it
CORE_PATH      = {FRONT_END: "x1.xcore.", CELL: "x1."}
WORD_BITS      = ("g0", "g1", "g2")
FULL_GAIN      = 7
BAND_START_HZ  = 3.1e9
BAND_STOP_HZ   = 4.8e9
BAND_POINTS    = 18           # 0.1 GHz steps
CENTRE_HZ      = 4.0e9        # the band's tenth point
MATCH_HZ       = 1e3          # a point within this of a frequency stands at it
REFERENCE_OHM  = 50.0
BIAS_FILE      = "build/netlist/lna_core.bias.toml"


# ------------------------------------------------------------------------------
# Corner inputs
# ------------------------------------------------------------------------------

def pad_capacitance(environ=None) -> float:
    """SIGNOFF_CPAD, the pad model's capacitance in F, finite and positive."""
    environ = os.environ if environ is None else environ
    raw = environ.get("SIGNOFF_CPAD")
    if not raw:
        raise BenchError("SIGNOFF_CPAD is not set (the corner's params need cpad, the pad "
                         "capacitance in F)")
    try:
        farad = float(raw)
    except ValueError:
        raise BenchError(f"SIGNOFF_CPAD = {raw!r} is not a number") from None
    if not math.isfinite(farad):
        raise BenchError(f"SIGNOFF_CPAD = {raw!r} is not finite")
    if farad <= 0:
        raise BenchError(f"SIGNOFF_CPAD = {raw!r} is not positive")
    return farad


@dataclass(frozen=True)
class BiasInputs:
    """The core's bias inputs at one corner: port order, the current sourced into each, A,
    and the voltages its operating point starts from, V, at each port and at inner nets."""
    ports:    tuple[str, ...]
    currents: dict[str, float]
    start:    dict[str, float]
    inner:    dict[str, float]


def add_cell_argument(parser) -> None:
    parser.add_argument("--cell", choices=CELLS, default=FRONT_END,
                        help=f"{FRONT_END}, the front end with its bias block (the default), or "
                             f"{CELL} alone, its bias inputs fed from ideal sources in the deck")


def add_word_argument(parser) -> None:
    parser.add_argument("--word", type=int, default=FULL_GAIN,
                        help=f"the gain word g2 g1 g0 of {FRONT_END}, 0 to 7 (default "
                             f"{FULL_GAIN}, full gain)")


def word_levels(word: int, vdd_v: float) -> list[tuple[str, str]]:
    """Each word bit's source level, V: g0 is the least significant."""
    if isinstance(word, bool) or not isinstance(word, int) or not 0 <= word <= FULL_GAIN:
        raise BenchError(f"gain word {word!r} is not a whole number from 0 to {FULL_GAIN}")
    return [(bit, spice_number(vdd_v if word >> k & 1 else 0.0))
            for k, bit in enumerate(WORD_BITS)]


def add_bias_argument(parser) -> None:
    parser.add_argument("--bias", default=BIAS_FILE,
                        help=f"the core's bias inputs by corner, as python3 -m aubra.build "
                             f"writes them (default {BIAS_FILE})")


def _names(data: dict, key: str, path: Path, empty: bool = False) -> list[str]:
    names = data.get(key)
    if (not isinstance(names, list) or not (names or empty)
            or not all(isinstance(n, str) and n for n in names) or len(set(names)) != len(names)):
        raise BenchError(f"{path} names no list of distinct {key}")
    return names


def _column(at: dict, key: str, names: list[str], corner: str, path: Path) -> dict[str, float]:
    column = at.get(key)
    if not isinstance(column, list) or len(column) != len(names):
        raise BenchError(f"{path}: corner {corner} gives no {key} for each of its "
                         f"{len(names)} names")
    if not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in column):
        raise BenchError(f"{path}: corner {corner} has a {key} that is not a number")
    return dict(zip(names, map(float, column)))


def read_bias(path, corner: str, vdd_v: float) -> BiasInputs:
    """The bias inputs at corner from the file that the build writes beside the netlist."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no bias file {path} (python3 -m aubra.build writes it)")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as e:
        raise BenchError(f"{path} is garbled: {e}") from None
    ports, nodes = _names(data, "ports", path), _names(data, "nodes", path, empty=True)
    corners = data.get("corner")
    at = corners.get(corner) if isinstance(corners, dict) else None
    if not isinstance(at, dict):
        raise BenchError(f"{path} holds no bias inputs at corner {corner!r}")
    currents = check_currents(_column(at, "current_a", ports, corner, path), ports)
    start = _column(at, "port_v", ports, corner, path)
    inner = _column(at, "node_v", nodes, corner, path)
    for name, volt in (start | inner).items():
        if not (math.isfinite(volt) and 0 <= volt <= vdd_v):
            raise BenchError(f"{path}: the start of {name} at {corner} is {volt:.6g} V, not "
                             f"between 0 and vdd ({vdd_v:g} V)")
    return BiasInputs(tuple(ports), currents, start, inner)


def check_currents(currents: dict[str, float], ports) -> dict[str, float]:
    if sorted(currents) != sorted(ports):
        raise BenchError(f"bias currents given for {', '.join(currents) or 'no port'}, "
                         f"the core's bias inputs are {', '.join(ports)}")
    for port in ports:
        value = currents[port]
        if not math.isfinite(value) or value <= 0:
            raise BenchError(f"bias current into {port} is {value:.6g} A, not a positive "
                             f"finite current")
    return {port: currents[port] for port in ports}


def deck_values(env: dict, bias: BiasInputs, cpad_f: float, cell: str = FRONT_END,
                word: int = FULL_GAIN) -> dict:
    """What the deck parts need: paths, supply, pad, the gain word of lna or the ideal bias
    inputs of lna_core, and where the operating point starts."""
    if cell not in CELLS:
        raise BenchError(f"no bench cell {cell!r} ({', '.join(CELLS)})")
    currents = check_currents(bias.currents, bias.ports)
    vdd = env["SIGNOFF_VDD"]
    core = CORE_PATH[cell]
    ports = "x1." if cell == FRONT_END else ""
    start = ([(ports + port, f"{bias.start[port]:.4f}") for port in bias.ports]
             + [(core + net, f"{volt:.4f}") for net, volt in bias.inner.items()])
    if cell == FRONT_END:
        start += reference_start(vdd, "x1.xbias.", "x1.xbias.xreference.")
    return dict(header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], cell=cell,
                vdd_v=spice_number(vdd), cpad_f=spice_number(cpad_f), start=start,
                bias=[] if cell == FRONT_END else
                [(port, spice_number(currents[port])) for port in bias.ports],
                word=word_levels(word, vdd) if cell == FRONT_END else [], core=core)


def check_reference(text: str, cell: str, vdd_v: float) -> None:
    """Raise unless lna's operating point holds its bias reference inside the rails; the
    core alone has none."""
    if cell == FRONT_END:
        solved(text, [], vdd_v, "the operating point of lna's bias reference")


def bias_inputs(env: dict, args) -> BiasInputs:
    return read_bias(args.bias, env["SIGNOFF_CORNER"], env["SIGNOFF_VDD"])


# ------------------------------------------------------------------------------
# Band grid
# ------------------------------------------------------------------------------

def ghz(hz: float) -> str:
    return f"{hz / 1e9:.10g} GHz"


def band_indices(frequencies, source: str) -> list[int]:
    """Indices of the points from 3.1 to 4.8 GHz; at least 18, spanning the band."""
    inside = [k for k, f in enumerate(frequencies)
              if BAND_START_HZ - MATCH_HZ <= f <= BAND_STOP_HZ + MATCH_HZ]
    if len(inside) < BAND_POINTS:
        raise BenchError(f"{source} holds {len(inside)} points from {ghz(BAND_START_HZ)} to "
                         f"{ghz(BAND_STOP_HZ)}, fewer than {BAND_POINTS}")
    first, last = frequencies[inside[0]], frequencies[inside[-1]]
    if first > BAND_START_HZ + MATCH_HZ or last < BAND_STOP_HZ - MATCH_HZ:
        raise BenchError(f"{source} spans {ghz(first)} to {ghz(last)}, not "
                         f"{ghz(BAND_START_HZ)} to {ghz(BAND_STOP_HZ)}")
    return inside


def point_at(frequencies, hz: float, source: str) -> int:
    """Index of the point within 1 kHz of hz."""
    near = [k for k, f in enumerate(frequencies) if abs(f - hz) <= MATCH_HZ]
    if not near:
        raise BenchError(f"{source} has no point within 1 kHz of {ghz(hz)}")
    return min(near, key=lambda k: abs(frequencies[k] - hz))


def check_increasing(frequencies, source: str) -> None:
    for before, after in zip(frequencies, frequencies[1:]):
        if not after > before:
            raise BenchError(f"{source}: frequency {ghz(after)} follows {ghz(before)}")
