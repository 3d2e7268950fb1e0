# ==============================================================================
# aubra/sizing/lna_model.py
# Whole LNA by hand analysis at one corner
# ==============================================================================
from __future__ import annotations

import functools
import math
import tomllib
from collections.abc import Mapping
from dataclasses import dataclass, fields, replace
from pathlib import Path

import numpy as np

from . import bias, mim
from . import parasitics as layout_parts
from .devices import device_at
from .input_stage import SizingError, T0_K, Z0_OHM, band, s11_db
from .network import Network
from .runs import ROOT

# Take every corner's vdd, temperature and pad capacitance from the specification, as the
# benches do
LIMITS    = ROOT / "signoff" / "lna.limits.toml"
SKEWS     = ("typical", "high", "low")
FINGER_UM = 4.0
L_RF_UM   = 0.15
VDS_MIN_V = 0.05        # the device table's lowest Vds
VDS_MAX_V = 1.40        # and its highest
# A gate made by a pfet mirror into a diode sits this far under vdd at least
MIRROR_VDSAT_V = 0.20
GATE_BIASES    = ("mirror", "pullup")
TOPOLOGIES     = ("plain", "boosted")
MODELS         = {"standard": "nfet_01v8", "lvt": "nfet_01v8_lvt"}
# Draw each resistor as parallel legs of this least length: a short leg is mostly heads
LEG_MIN_UM     = 1.0
# Run the voltage-setting branches (M1's gate, the cascode gates) at this current at tt
SETTING_CURRENT_A = 50e-6
SETTING_BRANCHES  = 2
# Mirror each stage (1 the input, b the booster, 2 and 3 the gain stages) from a replica of
# this many of its own fingers
REPLICA_FINGERS   = {1: 1, "b": 1, 2: 1, 3: 1}
# A sine clipped at c has lost 1 dB of its fundamental at an amplitude of 1.26 c: take each
# stage's own 1 dB point there, from its DC current or its swing
ONE_DB_OVER_CLIP = 1.2595
NODES          = ("pad", "s1", "cs", "d1", "g2", "x2", "d2", "g3", "x3", "d3", "out")
BOOSTER_NODES  = ("g1", "gb", "xb", "db")
INPUT_PARTS    = ("source", "m1", "mcs", "rdeg", "rl1", "mb", "mbc", "rlb", "rbb", "rbg")
MIMS           = ("cin", "cbi", "cbo", "cc", "cout")


class LimitsError(ValueError):
    """The specification's limits file is missing or garbled, or a corner lacks a value."""


# ------------------------------------------------------------------------------
# Corners of the specification
# ------------------------------------------------------------------------------

def _number(path: Path, corner: str, name: str, value, positive: bool = False) -> float:
    # Refuse true and false by name: a Python bool is an int
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LimitsError(f"{path}: corner {corner!r} has {name} = {value!r}, not a finite number")
    if positive and value <= 0:
        raise LimitsError(f"{path}: corner {corner!r} has {name} = {value!r}, not positive")
    return float(value)


@functools.lru_cache(maxsize=8)
def _read_limits(path: Path) -> dict[str, tuple[float, float, float, tuple[str, str]]]:
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as e:
        raise LimitsError(f"{path}: not a limits file ({e})") from None
    rows = data.get("corner")
    if not isinstance(rows, list) or not rows or not all(isinstance(r, dict) for r in rows):
        raise LimitsError(f"{path}: holds no [[corner]] tables")
    out = {}
    for k, row in enumerate(rows, start=1):
        name = row.get("name")
        if not isinstance(name, str) or not name:
            raise LimitsError(f"{path}: corner {k} has no name")
        if name in out:
            raise LimitsError(f"{path}: corner {name!r} is named twice")
        for key in ("vdd", "temp"):
            if key not in row:
                raise LimitsError(f"{path}: corner {name!r} has no {key}")
        params = row.get("params", {})
        if not isinstance(params, dict) or "cpad" not in params:
            raise LimitsError(f"{path}: corner {name!r} has no cpad in its params")
        skew = tuple(row.get(key, "typical") for key in ("res", "cap"))
        if not all(k in SKEWS for k in skew):
            raise LimitsError(f"{path}: corner {name!r} has res and cap {skew}, not "
                              f"{' or '.join(SKEWS)}")
        out[name] = (_number(path, name, "vdd", row["vdd"], positive=True),
                     _number(path, name, "temp", row["temp"]),
                     _number(path, name, "cpad", params["cpad"], positive=True), skew)
    return out


def _limits() -> dict[str, tuple[float, float, float, tuple[str, str]]]:
    """(vdd, temp_c, cpad_f, (res, cap) skew) of each corner, read once from the
    specification."""
    path = Path(LIMITS)
    if not path.is_file():
        raise LimitsError(f"{path} does not exist; the corners come from it")
    return _read_limits(path)


class CornerTable(Mapping):
    """(vdd, temp_c) of each corner of the specification."""

    def __getitem__(self, corner: str) -> tuple[float, float]:
        vdd, temp_c, _, _ = _limits()[corner]
        return vdd, temp_c

    def __iter__(self):
        return iter(_limits())

    def __len__(self) -> int:
        return len(_limits())


CORNERS = CornerTable()


def pad_capacitance(corner: str) -> float:
    """The pad model's capacitance at a corner, F, the cpad that the benches place."""
    table = _limits()
    if corner not in table:
        raise LimitsError(f"{LIMITS}: no corner {corner!r} ({', '.join(table)})")
    return table[corner][2]


def skew(corner: str) -> tuple[str, str]:
    """The corner's (res, cap) skew, typical where the specification names none."""
    table = _limits()
    if corner not in table:
        raise LimitsError(f"{LIMITS}: no corner {corner!r} ({', '.join(table)})")
    return table[corner][3]


# ------------------------------------------------------------------------------
# The sizing
# ------------------------------------------------------------------------------
# A field that every sizing sets holds SET until it is given: a sizing that leaves one out is
# refused. A plain sizing may leave out the booster's.
SET            = None
BOOSTER_FIELDS = ("mb_fingers", "ib_a", "mixb", "rlb_ohm", "vxb_v", "cbi_f", "cbo_f",
                  "rbg_ohm", "booster_flavour")


@dataclass(frozen=True)
class LnaSizing:
    """One sizing of the front end at tt. Currents in A, resistors in ohms at tt, capacitors
    in F; each stage's current at a corner is its tt current times its PTAT/CTAT mix there."""
    topology:        str   = SET           # plain common gate, or gm-boosted
    # input stage
    m1_fingers:      int   = SET
    m1_l_um:         float = SET
    m1_flavour:      str   = SET           # nfet_01v8, or lvt for nfet_01v8_lvt
    i1_a:            float = SET
    mix1:            float = SET           # PTAT weight of the input stage's current
    rl1_ohm:         float = SET
    rl1_family:      str   = "high_po"
    mcs_l_um:        float = SET
    mcs_fingers:     int   = SET
    rdeg_ohm:        float = SET
    rdeg_family:     str   = "high_po"
    vds_cs_v:        float = SET           # Mcs drain-source voltage, held by M1's gate bias
    m1_gate:         str   = SET           # M1's gate from a mirror, or pulled up to vdd
    cin_f:           float = 5e-12
    # booster: cascoded common source from s1 to M1's gate
    mb_fingers:      int   = SET
    ib_a:            float = SET
    mixb:            float = SET
    rlb_ohm:         float = SET
    vxb_v:           float = SET           # the booster's cascode node
    booster_flavour: str   = SET           # the booster and its cascode
    cbi_f:           float = SET           # s1 to the booster's gate
    cbo_f:           float = SET           # the booster's drain to M1's gate
    rbg_ohm:         float = SET           # M1's gate-bias resistor
    # gain stages, cascoded common source: stage 2 and the output stage 3
    m2_fingers:      int   = SET
    i2_a:            float = SET
    mix2:            float = SET
    rl2_ohm:         float = SET
    m3_fingers:      int   = SET
    i3_a:            float = SET
    mix3:            float = SET
    rl3_ohm:         float = SET
    cascode_flavour: str   = SET           # the gain stages' cascodes
    load_family:     str   = "high_po"
    rb_ohm:          float = 20e3          # gate-bias resistors of the gain stages and booster
    rb_family:       str   = "xhigh_po"
    cc_f:            float = SET           # interstage coupling
    cout_f:          float = SET           # output coupling
    vx_v:            float = SET           # the cascode node, drain of a stage's input device
    # bias block's own core (PTAT pair, CTAT branch, summing mirror, start-up), beside the
    # currents it sources into the core's bias inputs
    i_bias_a:        float = 0.25e-3

    def __post_init__(self):
        unset = [f.name for f in fields(self) if getattr(self, f.name) is SET
                 and (self.topology == "boosted" or f.name not in BOOSTER_FIELDS)]
        if unset:
            raise SizingError(f"a sizing of the {self.topology or 'unnamed'} topology must "
                              f"set {', '.join(unset)}")

    def with_(self, **kw) -> "LnaSizing":
        return replace(self, **kw)

    @property
    def boosted(self) -> bool:
        return self.topology == "boosted"


# ------------------------------------------------------------------------------
# Parts at a corner
# ------------------------------------------------------------------------------

def resistor_at(passives, corner, value_tt, family):
    return passives.resistance(corner, CORNERS[corner][1], family, value_tt, LEG_MIN_UM)


def _dev(devices, corner, l_um, fingers, i_a, vds_v, vsb_v=0.0, flavour="standard"):
    if vds_v < VDS_MIN_V:
        raise SizingError(f"Vds {vds_v:.3f} V at {corner} is under the table's {VDS_MIN_V} V: "
                          "no headroom")
    # Cap Vds at the table's top, 1.4 V (a cascode at ff_cold goes past it): saturation
    # values barely move above it
    d = device_at(devices, corner, l_um, fingers * FINGER_UM, i_a, min(vds_v, VDS_MAX_V),
                  vsb_v=vsb_v, model=MODELS[flavour])
    return {"gm": d.gm_s, "gmb": d.gmb_s, "gds": d.gds_s, "cgg": d.cgg_f, "cgs": d.cgs_f,
            "cgd": d.cgd_f, "csb": d.csb_f, "cdb": d.cdb_f, "css": d.css_f, "cdd": d.cdd_f,
            "sid": d.sid_a2_hz, "vgs": d.vgs_v}


def vdsat(d, i_a):
    """Saturation voltage 2 Id/gm (square law), V, not under 0.1 V (about 4 kT/q)."""
    return max(2 * i_a / d["gm"], 0.1)


def pulled_up_source(devices, corner, sz, i1, v_d1, vdd, steps=40):
    """s1 and M1 with M1's gate at vdd: s1 = vdd - Vgs1, Vgs1 at M1's own Vds and Vsb."""
    v_s1 = vdd - 0.7
    for _ in range(steps):
        m1 = _dev(devices, corner, sz.m1_l_um, sz.m1_fingers, i1, v_d1 - v_s1, v_s1,
                  sz.m1_flavour)
        settled = vdd - m1["vgs"]
        if abs(settled - v_s1) < 1e-6:
            return settled, m1
        v_s1 = settled
    raise SizingError(f"M1's source with its gate at vdd did not settle in {steps} steps at "
                      f"{corner}")


def _check(sz: LnaSizing) -> None:
    for name, allowed in (("m1_gate", GATE_BIASES), ("topology", TOPOLOGIES),
                          ("m1_flavour", MODELS), ("booster_flavour", MODELS),
                          ("cascode_flavour", MODELS)):
        if name in BOOSTER_FIELDS and not sz.boosted:
            continue
        if getattr(sz, name) not in allowed:
            raise SizingError(f"{name} {getattr(sz, name)!r} is not one of {', '.join(allowed)}")


# ------------------------------------------------------------------------------
# Small-signal chain
# ------------------------------------------------------------------------------

def chain(sz: LnaSizing, point: dict, m1_scale: float = 1.0,
          extra_f: dict[str, float] | None = None) -> Network:
    """The whole chain at one bias point: its MiMs and parasitics are the point's; m1_scale
    widens M1 at its current density (every value of it scaled), extra_f adds capacitance at
    named nodes."""
    temp_k, devs, r, cpad, c = (point["temp_k"], point["devices"], point["resistors"],
                                point["cpad_f"], point["mims"])
    m1 = {k: (v if k == "vgs" else v * m1_scale) for k, v in devs["m1"].items()}
    net = Network(list(NODES) + (list(BOOSTER_NODES) if sz.boosted else []))
    net.resistor("source", "pad", "0", Z0_OHM, T0_K)
    net.capacitor("pad", "0", cpad)
    net.capacitor("pad", "s1", c["cin"])
    net.mos("mcs", "s1", "0", "cs", devs["mcs"])
    net.resistor("rdeg", "cs", "0", r["rdeg"], temp_k)
    if sz.boosted:
        # booster: s1 through Cbi to its gate, its cascoded drain through Cbo to M1's gate
        net.mos("m1", "d1", "g1", "s1", m1)
        net.capacitor("s1", "gb", c["cbi"])
        net.resistor("rbb", "gb", "0", r["rb"], temp_k)
        net.mos("mb", "xb", "gb", "0", devs["mb"])
        net.mos("mbc", "db", "0", "xb", devs["mbc"])
        net.resistor("rlb", "db", "0", r["rlb"], temp_k)
        net.capacitor("db", "g1", c["cbo"])
        net.resistor("rbg", "g1", "0", r["rbg"], temp_k)
    else:
        net.mos("m1", "d1", "0", "s1", m1)
    for k, (d, g, x) in enumerate((("d1", "g2", "x2"), ("d2", "g3", "x3")), start=1):
        net.resistor(f"rl{k}", d, "0", r[f"rl{k}"], temp_k)
        net.capacitor(d, g, c["cc"])
        net.resistor(f"rb{k + 1}", g, "0", r["rb"], temp_k)
        net.mos(f"m{k + 1}", x, g, "0", devs[f"m{k + 1}"])
        net.mos(f"m{k + 1}c", f"d{k + 1}", "0", x, devs[f"m{k + 1}c"])
    net.resistor("rl3", "d3", "0", r["rl3"], temp_k)
    net.capacitor("d3", "out", c["cout"])
    net.capacitor("out", "0", cpad)
    net.resistor("port", "out", "0", Z0_OHM, None)
    parasitic = point["parasitics"]
    for node, farad in parasitic.to_ground().items():
        net.capacitor(node, "0", farad)
    for (a, b), farad in parasitic.couplings().items():
        net.capacitor(a, b, farad)
    for node, farad in (extra_f or {}).items():
        net.capacitor(node, "0", farad)
    return net


def input_match_db(net: Network, f, z=None) -> np.ndarray:
    """|S11| in dB at the pad with the output port in place; z: the network's impedances at
    f, where already solved."""
    z = net.impedances(f) if z is None else z
    pad = net.index["pad"]
    return s11_db(1 / (1 / z[:, pad, pad] - 1 / Z0_OHM))


def amplifier_admittance(sz: LnaSizing, point: dict, net: Network, f, z=None) -> np.ndarray:
    """The admittance into s1 on the amplifier's side, S: the whole node's, less the branch
    through Cin to the pad and the source; point is the one that the chain was built at."""
    w = 2 * np.pi * np.asarray(f, dtype=float).reshape(-1)
    s1 = net.index["s1"]
    z = net.impedances(f) if z is None else z
    pad = point["cpad_f"] + point["parasitics"].to_ground().get("pad", 0.0)
    cin = point["mims"]["cin"]
    y_pad = 1 / Z0_OHM + 1j * w * pad
    y_branch = 1 / (1 / (1j * w * cin) + 1 / y_pad)
    return 1 / z[:, s1, s1] - y_branch


# ------------------------------------------------------------------------------
# Bias
# ------------------------------------------------------------------------------

def currents(sz: LnaSizing, corner: str, passives) -> dict:
    names = {1: ("i1_a", "mix1"), 2: ("i2_a", "mix2"), 3: ("i3_a", "mix3")}
    if sz.boosted:
        names["b"] = ("ib_a", "mixb")
    return {k: getattr(sz, i) * bias.mixed(passives, corner, getattr(sz, m))
            for k, (i, m) in names.items()}


def input_stack(sz, corner, devices, i1, rl1, rdeg, vdd, v_s1=None):
    """(v_s1, M1, Mcs, M1's gate) of the input stack at current i1; v_s1 given holds s1 there,
    else the gate bias sets it."""
    v_d1 = vdd - i1 * rl1
    v_cs = i1 * rdeg
    if v_s1 is None and sz.m1_gate == "pullup":
        v_s1, m1 = pulled_up_source(devices, corner, sz, i1, v_d1, vdd)
    else:
        v_s1 = v_cs + sz.vds_cs_v if v_s1 is None else v_s1
        m1 = _dev(devices, corner, sz.m1_l_um, sz.m1_fingers, i1, v_d1 - v_s1, v_s1,
                  sz.m1_flavour)
    mcs = _dev(devices, corner, sz.mcs_l_um, sz.mcs_fingers, i1, v_s1 - v_cs, v_cs)
    return v_s1, m1, mcs, v_s1 + m1["vgs"]


def bias_inputs(sz: LnaSizing, cur: dict, corner: str, passives) -> float:
    """The currents that the bias block sources into the core's inputs, A: each mirrored
    stage's replica of REPLICA_FINGERS and the two voltage-setting branches, these at the
    reference's mix (the core fits each branch's own mix, within a few percent of it)."""
    fingers = {1: sz.mcs_fingers, 2: sz.m2_fingers, 3: sz.m3_fingers, "b": sz.mb_fingers}
    mirrors = sum(cur[k] * REPLICA_FINGERS[k] / fingers[k] for k in cur)
    setting = SETTING_BRANCHES * SETTING_CURRENT_A * bias.mixed(
        passives, corner, reference(passives).weight_ptat)
    return mirrors + setting


def bias_core(sz: LnaSizing, corner: str, passives) -> float:
    """The bias block's own core at its allowance, A at corner, by the reference's mix."""
    return sz.i_bias_a * bias.mixed(passives, corner, reference(passives).weight_ptat)


def drawn_devices(sz: LnaSizing) -> dict[str, tuple[str, float, int]]:
    """(flavour, length um, fingers) of each signal device as the layout draws it."""
    drawn = {"m1":  (sz.m1_flavour, sz.m1_l_um, sz.m1_fingers),
             "mcs": ("standard", sz.mcs_l_um, sz.mcs_fingers),
             "m2":  ("standard", L_RF_UM, sz.m2_fingers),
             "m2c": (sz.cascode_flavour, L_RF_UM, sz.m2_fingers),
             "m3":  ("standard", L_RF_UM, sz.m3_fingers),
             "m3c": (sz.cascode_flavour, L_RF_UM, sz.m3_fingers)}
    if sz.boosted:
        drawn.update(mb=(sz.booster_flavour, L_RF_UM, sz.mb_fingers),
                     mbc=(sz.booster_flavour, L_RF_UM, sz.mb_fingers))
    return drawn


def floorplan(sz: LnaSizing) -> "layout_parts.Parasitics":
    """What the floorplan's layout adds to the sizing's schematic."""
    return layout_parts.floorplan(sz, drawn_devices(sz))


# ------------------------------------------------------------------------------
# The LNA at one corner
# ------------------------------------------------------------------------------

def evaluate(sz: LnaSizing, corner: str, devices, passives, points: int = 18,
             input_bias: tuple[float, float] | None = None,
             layout: "bool | layout_parts.Parasitics" = True,
             mims_at_corner: bool = True) -> dict:
    """Every predicted figure of one sizing at one corner; SizingError where a device leaves
    the table. input_bias (i1, v_s1) holds the input stack there, as a held bias makes it.
    layout: True adds what the floorplan's layout adds (devices' wiring, MiM bottom plates,
    routes), False nothing (the schematic), or the parasitics given. mims_at_corner takes
    each MiM at the kit's value of its drawn array at the corner, else at the sizing's."""
    _check(sz)
    vdd, temp_c = CORNERS[corner]
    temp_k = temp_c + 273.15
    f = band(points)
    cur = currents(sz, corner, passives)
    res = {name: resistor_at(passives, corner, getattr(sz, f"{name}_ohm"), family)
           for name, family in (("rl1", sz.rl1_family), ("rl2", sz.load_family),
                                ("rl3", sz.load_family), ("rdeg", sz.rdeg_family),
                                ("rb", sz.rb_family), ("rlb", sz.load_family),
                                ("rbg", sz.rb_family))
           if sz.boosted or f"{name}_ohm" not in BOOSTER_FIELDS}
    if input_bias is not None:
        cur[1] = input_bias[0]

    # input stack: vdd, Rl1, M1, Mcs, Rdeg, each device at its own Vsb
    v_d1 = vdd - cur[1] * res["rl1"]
    v_cs = cur[1] * res["rdeg"]
    v_s1, m1, mcs, vg1 = input_stack(sz, corner, devices, cur[1], res["rl1"], res["rdeg"], vdd,
                                     None if input_bias is None else input_bias[1])
    if sz.m1_gate == "pullup":
        vg1 = vdd
    # gain stages and booster: input device at its cascode node, cascode to the drain
    v_d2 = vdd - cur[2] * res["rl2"]
    v_d3 = vdd - cur[3] * res["rl3"]
    cf = sz.cascode_flavour
    devs = {"m1": m1, "mcs": mcs,
            "m2": _dev(devices, corner, L_RF_UM, sz.m2_fingers, cur[2], sz.vx_v),
            "m2c": _dev(devices, corner, L_RF_UM, sz.m2_fingers, cur[2], v_d2 - sz.vx_v,
                        sz.vx_v, cf),
            "m3": _dev(devices, corner, L_RF_UM, sz.m3_fingers, cur[3], sz.vx_v),
            "m3c": _dev(devices, corner, L_RF_UM, sz.m3_fingers, cur[3], v_d3 - sz.vx_v,
                        sz.vx_v, cf)}
    nodes = {"s1": v_s1, "cs": v_cs, "d1": v_d1, "x2": sz.vx_v, "d2": v_d2, "x3": sz.vx_v,
             "d3": v_d3}
    gates = {"m1": vg1, "mcs": v_cs + mcs["vgs"], "m2": devs["m2"]["vgs"],
             "m2c": sz.vx_v + devs["m2c"]["vgs"], "m3": devs["m3"]["vgs"],
             "m3c": sz.vx_v + devs["m3c"]["vgs"]}
    if sz.boosted:
        v_db = vdd - cur["b"] * res["rlb"]
        bf = sz.booster_flavour
        devs["mb"] = _dev(devices, corner, L_RF_UM, sz.mb_fingers, cur["b"], sz.vxb_v, 0.0, bf)
        devs["mbc"] = _dev(devices, corner, L_RF_UM, sz.mb_fingers, cur["b"], v_db - sz.vxb_v,
                           sz.vxb_v, bf)
        nodes.update(xb=sz.vxb_v, db=v_db)
        gates.update(mb=devs["mb"]["vgs"], mbc=sz.vxb_v + devs["mbc"]["vgs"])
    # gate voltages the bias block must make, and what its circuits can make
    ceiling = {k: vdd - MIRROR_VDSAT_V for k in gates}
    if sz.m1_gate == "pullup":
        ceiling["m1"] = vdd

    # small-signal chain: the schematic's parts with the resistors' own body capacitance,
    # and what the layout adds
    mims = {name: getattr(sz, f"{name}_f") for name in MIMS}
    if mims_at_corner:
        mims = {name: mim.value_at(value, corner) for name, value in mims.items()}
    added = (layout if isinstance(layout, layout_parts.Parasitics)
             else floorplan(sz) if layout else layout_parts.NONE)
    point = {"temp_k": temp_k, "devices": devs, "resistors": res,
             "cpad_f": pad_capacitance(corner), "mims": mims, "layout": added,
             "parasitics": (added + layout_parts.resistor_bodies(sz, passives, skew(corner),
                                                                 LEG_MIN_UM)).with_junctions(devs)}
    net = chain(sz, point)
    z = net.impedances(f)
    pad, out = net.index["pad"], net.index["out"]
    s21 = 2 * z[:, out, pad] / Z0_OHM
    noise = net.output_noise(z, "out")
    shares = {k: v / noise["source"] for k, v in noise.items()}
    f_total = sum(shares.values())
    f_input = sum(shares[k] for k in INPUT_PARTS if k in shares)
    worst = int(np.argmax(f_total))

    # at 4 GHz: S21 with its phase, NF, and the transfers that refer each clip to the input
    f4 = np.array([4e9])
    z4 = net.impedances(f4)
    noise4 = net.output_noise(z4, "out")
    s21_4g = complex(2 * z4[0, out, pad] / Z0_OHM)
    nf_4g = 10 * np.log10(sum(noise4.values())[0] / noise4["source"][0])

    def transfer(node):
        return z4[0, net.index[node], pad] / Z0_OHM if node != "0" else 0.0

    def load(node):
        return abs(z4[0, net.index[node], net.index[node]])

    # booster gain and the input conductance it makes
    g1 = "g1" if sz.boosted else "0"
    boost = -transfer(g1) / transfer("s1") if sz.boosted else 0.0
    g_in = float(amplifier_admittance(sz, point, net, f4, z4)[0].real)

    # compression: each stage's clip, as an EMF amplitude
    swing1 = v_d1 - v_s1 - vdsat(m1, cur[1])
    swing2 = v_d2 - sz.vx_v - vdsat(devs["m2c"], cur[2])
    swing3 = v_d3 - sz.vx_v - vdsat(devs["m3c"], cur[3])
    # M1's signal current, which Mcs's fixed current must carry
    i_m1 = abs(m1["gm"] * (transfer(g1) - transfer("s1")) - m1["gmb"] * transfer("s1")
               + m1["gds"] * (transfer("d1") - transfer("s1")))
    # each stage's own 1 dB point, as an EMF amplitude
    clip = {
        "input_current": ONE_DB_OVER_CLIP * cur[1] / i_m1,
        "stage1": ONE_DB_OVER_CLIP * swing1 / abs(transfer("d1")),
        "stage2": ONE_DB_OVER_CLIP * min(cur[2] * load("d2"), swing2) / abs(transfer("d2")),
        "stage3": ONE_DB_OVER_CLIP * min(cur[3] * load("d3"), swing3) / abs(transfer("d3")),
    }
    headroom = {
        "input": min(swing1, v_s1 - v_cs - vdsat(mcs, cur[1])),
        "stage2": min(sz.vx_v - vdsat(devs["m2"], cur[2]), swing2),
        "stage3": min(sz.vx_v - vdsat(devs["m3"], cur[3]), swing3),
    }
    if sz.boosted:
        swing_b = nodes["db"] - sz.vxb_v - vdsat(devs["mbc"], cur["b"])
        clip["booster"] = ONE_DB_OVER_CLIP * min(cur["b"] * load("db"), swing_b) / abs(
            transfer("db"))
        headroom["booster"] = min(sz.vxb_v - vdsat(devs["mb"], cur["b"]), swing_b)
    # available input power of an EMF amplitude e from 50 ohm: e^2 / (8 * 50)
    p1db = {k: 10 * np.log10(e ** 2 / (8 * Z0_OHM) / 1e-3) for k, e in clip.items()}
    returned = match_return(g_in)
    inputs = bias_inputs(sz, cur, corner, passives)
    idd = sum(cur.values()) + inputs + bias_core(sz, corner, passives)
    # Take each node's pole from its driving-point impedance at 4 GHz as one R || C:
    # R / (1 + j f / fp) gives fp = f Re Z / -Im Z
    poles = {}
    for node in ("d1", "d2", "d3"):
        zn = z4[0, net.index[node], net.index[node]]
        poles[node] = 4.0 * zn.real / -zn.imag

    return {
        "corner": corner, "f_hz": f, "currents_a": cur,
        "s21_db": 20 * np.log10(np.abs(s21)), "s11_db": input_match_db(net, f, z),
        "nf_db": 10 * np.log10(f_total), "nf_cg_db": 10 * np.log10(f_input),
        "nf_shares": {k: float(v[worst]) for k, v in shares.items() if k != "source"},
        "nf_following": float(np.max(f_total - f_input)),
        "nf_worst_hz": float(f[worst]),
        "p1db_dbm": cascade_p1db_dbm(p1db, returned), "p1db_by_stage_dbm": p1db,
        "s21_4g_db": float(20 * np.log10(abs(s21_4g))),
        "s21_4g_deg": float(np.degrees(np.angle(s21_4g))),
        "nf_4g_db": float(nf_4g),
        "zs1_4g_ohm": complex(z4[0, net.index["s1"], net.index["s1"]]),
        "boost_4g": complex(boost), "g_in_4g_ms": g_in * 1e3,
        "idd_ma": idd * 1e3, "bias_inputs_ma": inputs * 1e3, "headroom_v": headroom,
        "gates_v": gates, "gate_margin_v": {k: ceiling[k] - gates[k] for k in gates},
        "nodes_v": nodes,
        "gm1_ms": m1["gm"] * 1e3, "gm2_ms": devs["m2"]["gm"] * 1e3,
        "gm3_ms": devs["m3"]["gm"] * 1e3,
        "gmb_ms": devs["mb"]["gm"] * 1e3 if sz.boosted else 0.0,
        "poles_ghz": poles, "point": point, "devices": devs,
    }


# ------------------------------------------------------------------------------
# Compression of the chain
# ------------------------------------------------------------------------------

# Stages whose compression lowers M1's effective transconductance, and so the input
# conductance: the match returns part of their loss at s1
MATCHED_STAGES = ("input_current", "booster")


def match_return(g_in_s: float) -> float:
    """The share of a loss of the input conductance that reaches the output, Rin / (Rs + Rin):
    as the conductance falls, s1 rises by Rs / (Rs + Rin) of the loss."""
    if not (math.isfinite(g_in_s) and g_in_s > 0):
        raise SizingError(f"input conductance {g_in_s:.6g} S is not positive")
    return 1 / (1 + Z0_OHM * g_in_s)


def cascade_p1db_dbm(own_dbm: dict, returned: float) -> float:
    """The chain's 1 dB point from each stage's own, dBm: each stage's loss in dB grows in
    proportion to the input power, so the losses add as 1/P1dB = sum of share/P1dB_k."""
    total = 0.0
    for stage, p_dbm in own_dbm.items():
        share = returned if stage in MATCHED_STAGES else 1.0
        total += share * 10 ** (-p_dbm / 10)
    if not total > 0:
        raise SizingError("no stage compresses")
    return float(-10 * np.log10(total))


# Hold the table itself: an id() could be reused by another table once this one is freed
_REFERENCE: list = []      # (table, its reference)


def reference(passives) -> "bias.Reference":
    """The bias block's reference mix (flattest over temperature at tt), once per table."""
    for table, ref in _REFERENCE:
        if table is passives:
            return ref
    ref = bias.reference_weight(passives)
    _REFERENCE.append((passives, ref))
    return ref


def _amp_dbm(p_dbm):
    """Amplitude in 50 ohm of a power in dBm, V."""
    return float(np.sqrt(2 * Z0_OHM * 1e-3 * 10 ** (p_dbm / 10)))
