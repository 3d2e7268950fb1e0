# ==============================================================================
# aubra/sizing/network.py
# Nodal small-signal network with its noise sources
# ==============================================================================
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from .input_stage import K_B, SizingError

GROUND = "0"


@dataclass
class Network:
    """Linear network on named nodes; each noise source is a current density between two
    nodes, A^2/Hz, kept under the name of the part that makes it."""
    nodes:  list[str]
    _stamps: list = field(default_factory=list)
    noises: list = field(default_factory=list)       # (part, a, b, psd)

    def __post_init__(self):
        if GROUND in self.nodes or len(set(self.nodes)) != len(self.nodes):
            raise SizingError(f"nodes {self.nodes} repeat a name or hold the ground {GROUND!r}")
        self.index = {n: i for i, n in enumerate(self.nodes)}

    def _at(self, node: str) -> int | None:
        if node == GROUND:
            return None
        if node not in self.index:
            raise SizingError(f"node {node!r} is not in the network")
        return self.index[node]

    # ------------------------------------------------------------------------------
    # Parts
    # ------------------------------------------------------------------------------

    def entry(self, row: str, column: str, g: float, c: float = 0.0) -> None:
        """Add g + jwc to the admittance matrix at (row, column)."""
        self._stamps.append((self._at(row), self._at(column), g, c))

    def admittance(self, a: str, b: str, g: float = 0.0, c: float = 0.0) -> None:
        for row, column, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            self.entry(row, column, sign * g, sign * c)

    def capacitor(self, a: str, b: str, c: float) -> None:
        if not c >= 0:
            raise SizingError(f"capacitor {a}-{b} of {c} F is negative")
        self.admittance(a, b, c=c)

    def resistor(self, part: str, a: str, b: str, r: float, temp_k: float | None) -> None:
        """temp_k None: a noiseless resistor, such as the output port's termination."""
        if not r > 0:
            raise SizingError(f"resistor {part} of {r} ohm is not positive")
        self.admittance(a, b, g=1 / r)
        if temp_k is not None:
            self.noise(part, a, b, 4 * K_B * temp_k / r)

    def transconductance(self, out_from: str, out_to: str, control_p: str, control_n: str,
                         g: float) -> None:
        """Current g v(control_p, control_n) leaving out_from and entering out_to."""
        for row, sign_row in ((out_from, 1), (out_to, -1)):
            self.entry(row, control_p, sign_row * g)
            self.entry(row, control_n, -sign_row * g)

    def noise(self, part: str, a: str, b: str, psd: float) -> None:
        if not psd >= 0:
            raise SizingError(f"noise of {part} is negative: {psd} A^2/Hz")
        self.noises.append((part, self._at(a), self._at(b), psd))

    def mos(self, part: str, d: str, g: str, s: str, dev: dict) -> None:
        """An nfet with its body at ground, from the device table's values at its bias. Its
        channel noise flows from drain to source."""
        self.transconductance(d, s, g, s, dev["gm"])
        self.transconductance(d, s, GROUND, s, dev["gmb"])
        self.transconductance(d, s, d, s, dev["gds"])
        # Take cdg as cgd and csg as cgs: the table keeps the gate's row of the charge
        # matrix and the drain's and source's own totals, not their gate terms
        cds = dev["cdd"] - dev["cgd"] - dev["cdb"]
        csd = dev["css"] - dev["cgs"] - dev["csb"]
        for row, column, c in ((g, g, dev["cgg"]), (g, d, -dev["cgd"]), (g, s, -dev["cgs"]),
                               (d, g, -dev["cgd"]), (d, d, dev["cdd"]), (d, s, -cds),
                               (s, g, -dev["cgs"]), (s, d, -csd), (s, s, dev["css"])):
            self.entry(row, column, 0.0, c)
        self.noise(part, d, s, dev["sid"])

    # ------------------------------------------------------------------------------
    # Solution
    # ------------------------------------------------------------------------------

    def matrices(self) -> tuple[np.ndarray, np.ndarray]:
        """(G, C): Y = G + jwC."""
        n = len(self.nodes)
        g, c = np.zeros((n, n)), np.zeros((n, n))
        for row, column, gv, cv in self._stamps:
            if row is not None and column is not None:
                g[row, column] += gv
                c[row, column] += cv
        return g, c

    def admittances(self, f) -> np.ndarray:
        """Y[k, i, j] at each frequency f[k]."""
        w = 2 * np.pi * np.asarray(f, dtype=float).reshape(-1)
        g, c = self.matrices()
        return g[None, :, :] + 1j * w[:, None, None] * c[None, :, :]

    def impedances(self, f) -> np.ndarray:
        """Z[k, i, j]: voltage at node i for 1 A into node j, at each frequency f[k]."""
        try:
            return np.linalg.inv(self.admittances(f))
        except np.linalg.LinAlgError:
            raise SizingError("the network is singular: a node has no path to ground") from None

    def output_noise(self, z: np.ndarray, out: str) -> dict[str, np.ndarray]:
        """Noise density at node out, V^2/Hz, summed by part."""
        k = self.index[out]
        shares: dict[str, np.ndarray] = {}
        for part, a, b, psd in self.noises:
            za = z[:, k, a] if a is not None else 0
            zb = z[:, k, b] if b is not None else 0
            shares[part] = shares.get(part, 0) + np.abs(za - zb) ** 2 * psd
        return shares

