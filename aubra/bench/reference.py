# ==============================================================================
# aubra/bench/reference.py
# Starts and false solutions of the bias reference
# ==============================================================================
from __future__ import annotations

from . import BenchError, parse_figures, spice_number

# Solution paths of an operating point: ngspice can stop on a false solution, where the
# pair's far side runs off to where the poly resistor's voltage coefficient opens it
PATHS         = ({"set": "gmin=1e-13",               "reset": "gmin=1e-12"},
                 {"set": "reltol=1e-5 gminsteps=20", "reset": "reltol=1e-4 gminsteps=10"})
RAIL_V        = 0.1         # beyond the rails by more than this is a false solution
# Rough starts of the reference's nets; the op only begins there
PAIR_GATE_V   = 1.2
GROUND_GATE_V = 0.6
PFET_DROP_V   = 0.5
EMITTER_V     = 0.74
DELTA_VBE_V   = 0.06


def reference_start(vdd_v: float, outer: str, inner_prefix: str) -> list[tuple[str, str]]:
    """Starts of the reference's lines: its ports under outer, its inner nets under
    inner_prefix."""
    ports = {"vptat": vdd_v - PFET_DROP_V, "vctat": vdd_v - PFET_DROP_V, "vsink": GROUND_GATE_V}
    inner = {"ptat_a": PAIR_GATE_V, "ctat_a": PAIR_GATE_V, "vptat_ground": GROUND_GATE_V,
             "ptat_e1": EMITTER_V, "ptat_r": EMITTER_V, "ptat_en": EMITTER_V - DELTA_VBE_V,
             "ctat_e": EMITTER_V, "ctat_r": EMITTER_V, "start": 0.0, "start_sense": 0.0}
    return ([(outer + net, f"{volt:.4f}") for net, volt in ports.items()]
            + [(inner_prefix + net, f"{volt:.4f}") for net, volt in inner.items()])


def rails(vdd_v: float) -> dict:
    """What the deck's solve macro needs: its paths and the rails it holds the pair to."""
    return dict(paths=PATHS, low_v=spice_number(-RAIL_V), high_v=spice_number(vdd_v + RAIL_V))


def physical(volts, vdd_v: float) -> bool:
    """Whether every voltage lies within the rails, with RAIL_V to spare."""
    return all(-RAIL_V <= v <= vdd_v + RAIL_V for v in volts)


def solved(text: str, names: list[str], vdd_v: float, what: str) -> dict[str, float]:
    """The figures of an operating point that the deck's solve macro left inside the rails."""
    found = parse_figures(text, names + ["far_v", "resistor_v"])
    if not physical([found["far_v"], found["resistor_v"]], vdd_v):
        raise BenchError(f"{what} is a false solution on every path: the pair's far side "
                         f"sits at {found['far_v']:.4g} V")
    return found
