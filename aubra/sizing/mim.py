# ==============================================================================
# aubra/sizing/mim.py
# MiM capacitor arrays by value and corner
# ==============================================================================
from __future__ import annotations

import math
from dataclasses import dataclass

from .input_stage import SizingError

# Take the MiM's area and edge capacitance and its width bias from the kit's typical values
AREA_F_PER_UM2 = 2.00e-15
EDGE_F_PER_UM  = 0.19e-15
WIDTH_BIAS_UM  = -0.025
SIDE_MAX_UM    = 30.0
# and at each corner's cap skew: (area F/um^2, edge F/um)
AT_CORNER      = {"tt":      (2.000e-15, 0.19e-15),
                  "ss_hot":  (2.231e-15, 0.35e-15),
                  "ff_cold": (1.778e-15, 0.03e-15)}
# Metal3 bottom plate beyond the capm square on each side (capm.3)
PLATE_OVER_UM  = 0.14


@dataclass(frozen=True)
class Mim:
    farad:   float      # at tt
    units:   int        # equal squares in parallel
    side_um: float

    @property
    def plate_side_um(self) -> float:
        """Side of each unit's metal3 bottom plate."""
        return self.side_um + 2 * PLATE_OVER_UM


def unit_farad(side_um: float, corner: str = "tt") -> float:
    if corner not in AT_CORNER:
        raise SizingError(f"corner {corner!r} has no MiM skew ({', '.join(AT_CORNER)})")
    area, edge = AT_CORNER[corner]
    side = side_um + WIDTH_BIAS_UM
    return area * side * side + edge * 4 * side


def drawn(farad: float) -> Mim:
    """The fewest equal squares of at most SIDE_MAX_UM that make farad at tt."""
    if not (math.isfinite(farad) and farad > 0):
        raise SizingError(f"a MiM of {farad} F cannot be drawn")
    units = math.ceil(farad / unit_farad(SIDE_MAX_UM))
    per_unit = farad / units
    # area a s^2 + edge b s = per unit, for the drawn side s less its bias
    a, b = AREA_F_PER_UM2, 4 * EDGE_F_PER_UM
    side = (-b + math.sqrt(b * b + 4 * a * per_unit)) / (2 * a) - WIDTH_BIAS_UM
    return Mim(farad, units, round(side, 3))


def at_corner(c: Mim, corner: str) -> float:
    """The kit's capacitance of a drawn array at a corner, F."""
    return c.units * unit_farad(c.side_um, corner)


def value_at(farad: float, corner: str) -> float:
    """The kit's capacitance at corner of the array drawn for farad at tt, F."""
    return at_corner(drawn(farad), corner)
