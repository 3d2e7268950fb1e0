# ==============================================================================
# aubra/bench/lna.py
# Deck parts and band grid of the LNA core's benches
# ==============================================================================
from __future__ import annotations

import math
import os

from ..blocks.lna import BIAS_PORTS, BlockError, core
from . import BenchError
from .characterise import spice_number

CELL           = "lna_core"
BAND_START_HZ  = 3.1e9
BAND_STOP_HZ   = 4.8e9
BAND_POINTS    = 18           # 0.1 GHz steps
CENTRE_HZ      = 4.0e9        # the band's tenth point
MATCH_HZ       = 1e3          # a point within this of a frequency stands at it
REFERENCE_OHM  = 50.0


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


def bias_currents(corner: str) -> dict[str, float]:
    """The current sourced into each bias input of the core at corner, A."""
    try:
        currents = core().currents_at(corner)
    except BlockError as error:
        raise BenchError(f"no bias currents at corner {corner!r}: {error}") from None
    return check_currents(currents, BIAS_PORTS)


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


def deck_values(env: dict, currents: dict[str, float], cpad_f: float) -> dict:
    """What the core's deck parts need: paths, supply, pad and bias inputs."""
    currents = check_currents(currents, BIAS_PORTS)
    return dict(header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], cell=CELL,
                vdd_v=spice_number(env["SIGNOFF_VDD"]), cpad_f=spice_number(cpad_f),
                bias=[(port, spice_number(currents[port])) for port in BIAS_PORTS])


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
