# ==============================================================================
# tests/test_chain_cross.py
# Hand model of the whole chain against ngspice
# ==============================================================================
from __future__ import annotations

import math
import re
import tomllib
from pathlib import Path

import pytest

from aubra.bench import check_temperature, parse_figures
from aubra.sizing import bias, devices, passives
from aubra.sizing.lna_model import LnaSizing, evaluate
from aubra.sizing.lna_model import LEG_MIN_UM, resistor_at
from aubra.sizing.runs import signoff_sim
from conftest import CASES, ROOT, deck_params

CONFIG  = "tests/cases/lna_chain.toml"
DECK    = CASES / "lna_chain.sp"
BENCH   = "lna_chain"
CORNERS = ("tt", "ss_hot", "ff_cold")
STAGES  = (1, 2, 3)

# Hold a hand value with a factor of 2 or a swapped sense in it to the same tolerance too,
# and require it to fail: a tolerance that cannot tell those apart guards nothing
CURRENT_REL    = 0.01
NODE_V         = 0.020
RESISTANCE_REL = 0.03
MIX_REL        = 0.002
S21_DB         = 1.0
S21_DEG        = 25.0
NF_DB          = 0.5
GATE_V         = 0.025

SIZING_INTEGERS = ("m1_fingers", "mcs_fingers", "m2_fingers", "m3_fingers")
SIZING_FLOATS   = ("mcs_l_um", "rl1_ohm", "rdeg_ohm", "vds_cs_v", "cin_f", "c_s1_wire_f",
                   "rl2_ohm", "rl3_ohm", "rb_ohm", "cc_f", "c_wire_f", "vx_v", "cout_f",
                   "mix1", "mix2", "mix3")
# resistor, the deck's instances of it, and the sizing's family field
RESISTORS = {
    "rl1":  (("XRl1",),          "rl1_family"),
    "rdeg": (("XRdeg",),         "rdeg_family"),
    "rl2":  (("XRl2",),          "load_family"),
    "rl3":  (("XRl3",),          "load_family"),
    "rb":   (("XRb2", "XRb3"),   "rb_family"),
}
GATES = {
    "m1":  "vg1_v",
    "mcs": "vgcs_v",
    "m2":  "vg2_v",
    "m2c": "vc2_v",
    "m3":  "vg3_v",
    "m3c": "vc3_v",
}
NAMES = (["id1_a", "id_cs_a", "id2_a", "id3_a", "vs1_v", "vs_cs_v", "vd1_v", "vx2_v", "vd2_v",
          "vx3_v", "vd3_v", "temp_k", "f_4g_hz", "s21_4g_db", "s21_4g_deg", "s21_min_db",
          "s11_max_db", "nf_4g_db"]
         + list(GATES.values()) + [f"r_{name}_ohm" for name in RESISTORS])

# ------------------------------------------------------------------------------
# The deck and its configuration
# ------------------------------------------------------------------------------

def deck_families(path: Path) -> dict[str, str]:
    """Each resistor's kit family, from its instances' lines; all of one resistor's agree."""
    text = Path(path).read_text()
    out = {}
    for name, (instances, _) in RESISTORS.items():
        found = set()
        for instance in instances:
            m = re.search(rf"^{instance} \S+ \S+ 0 sky130_fd_pr__res_(\w+) ", text, re.MULTILINE)
            if not m:
                raise AssertionError(f"{Path(path).name}: no kit resistor line {instance}")
            found.add(m.group(1))
        if len(found) != 1:
            raise AssertionError(f"{Path(path).name}: {name} is drawn in {sorted(found)}")
        out[name] = found.pop()
    return out


def config_currents(path: Path = ROOT / CONFIG) -> dict[str, dict[int, float]]:
    """Each corner's stage currents (A) from the configuration's params."""
    with open(path, "rb") as fh:
        corners = tomllib.load(fh)["corner"]
    out = {}
    for corner in corners:
        params = corner.get("params", {})
        missing = [f"i{k}_a" for k in STAGES if f"i{k}_a" not in params]
        if missing:
            raise AssertionError(f"{path.name}: corner {corner['name']} lacks {', '.join(missing)}")
        out[corner["name"]] = {k: float(params[f"i{k}_a"]) for k in STAGES}
    return out


def corner_temps() -> dict[str, float]:
    with open(ROOT / CONFIG, "rb") as fh:
        return {c["name"]: float(c["temp"]) for c in tomllib.load(fh)["corner"]}


def sizing(p: dict[str, float], families: dict[str, str],
           currents_tt: dict[int, float]) -> LnaSizing:
    """The hand model's sizing of the deck's own values; each stage's tt current from the
    configuration, since the deck must not define it."""
    missing = [k for k in SIZING_INTEGERS + SIZING_FLOATS + ("m1_pullup",) if k not in p]
    if missing:
        raise AssertionError(f"{DECK.name}: no .param {', '.join(missing)}")
    for k in SIZING_INTEGERS:
        if not float(p[k]).is_integer():
            raise AssertionError(f"{DECK.name}: {k} = {p[k]} is not a whole number of fingers")
    if p["m1_pullup"] not in (0, 1):
        raise AssertionError(f"{DECK.name}: m1_pullup = {p['m1_pullup']} is neither 0 nor 1")
    fields = {k: int(p[k]) for k in SIZING_INTEGERS}
    fields.update({k: p[k] for k in SIZING_FLOATS})
    fields.update({field: families[name] for name, (_, field) in RESISTORS.items()})
    fields.update({f"i{k}_a": currents_tt[k] for k in STAGES})
    fields["m1_gate"] = "pullup" if p["m1_pullup"] == 1 else "mirror"
    return LnaSizing(**fields)


def leg_um(p: dict[str, float], name: str, family: str) -> float:
    """One leg's drawn length, as the deck computes it from its head and sheet."""
    return ((p[f"{name}_ohm"] * p[f"{name}_legs"] - p[f"{family}_head_ohm"])
            * p["resistor_w_um"] / p[f"{family}_sheet_ohm"])


def degrees_apart(a: complex, b: complex) -> float:
    return abs(math.degrees(math.atan2((a / b).imag, (a / b).real)))


def db_apart(a: complex, b: complex) -> float:
    return abs(20 * math.log10(abs(a) / abs(b)))


def phasor(db: float, degrees: float) -> complex:
    return 10 ** (db / 20) * complex(math.cos(math.radians(degrees)), math.sin(math.radians(degrees)))


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def chain_sim(corner: str, out: Path) -> tuple[dict[str, float], float]:
    """The deck's figures from the fresh ngspice log of one signoff sim on the schematic into
    out, and its wall time in s."""
    done = signoff_sim(CONFIG, BENCH, corner, out=out)
    # Read the log, not signoff's summary line: it shortens long lists
    text = done.fresh("run.log").read_text()
    check_temperature(text, corner_temps()[corner])
    return parse_figures(text, NAMES), done.seconds


@pytest.fixture(scope="module")
def chain(built, tmp_path_factory):
    out = {}
    for corner in CORNERS:
        out[corner], seconds = chain_sim(corner, tmp_path_factory.mktemp(f"chain_{corner}"))
        print(f"lna_chain {corner}: signoff sim {seconds:.1f} s")
    return out


@pytest.fixture(scope="module")
def params():
    return deck_params(DECK)


@pytest.fixture(scope="module")
def hand(params):
    sz = sizing(params, deck_families(DECK), config_currents()["tt"])
    device_table, passive_table = devices.load_table(), passives.load_table()
    return {c: evaluate(sz, c, device_table, passive_table) for c in CORNERS}


# ------------------------------------------------------------------------------
# The deck's own inputs
# ------------------------------------------------------------------------------

def test_the_corner_currents_follow_the_decks_mixes(params):
    table = passives.load_table()
    currents = config_currents()
    assert set(currents) == set(CORNERS)
    for corner in CORNERS:
        for k in STAGES:
            expected = currents["tt"][k] * bias.mixed(table, corner, params[f"mix{k}"])
            assert currents[corner][k] == pytest.approx(expected, rel=MIX_REL), (corner, k)


def test_the_decks_heads_and_sheets_are_the_tables_at_tt(params):
    table = passives.load_table()
    row = table.at("tt", 27.0)
    assert params["resistor_w_um"] == pytest.approx(passives.WIDTH_UM)
    for family in set(deck_families(DECK).values()):
        sheet = table.sheet_ohm("tt", 27.0, family)
        head = row[f"r_{family}_l10_ohm"] - sheet * 10 / passives.WIDTH_UM
        assert params[f"{family}_sheet_ohm"] == pytest.approx(sheet, rel=1e-4), family
        assert params[f"{family}_head_ohm"] == pytest.approx(head, abs=0.01), family


def test_every_resistor_leg_is_at_least_1_um(params):
    for name, family in deck_families(DECK).items():
        assert leg_um(params, name, family) >= LEG_MIN_UM, name


def test_the_decks_legs_are_the_hand_models(params):
    table = passives.load_table()
    for name, family in deck_families(DECK).items():
        legs, length = table.legs(family, params[f"{name}_ohm"], LEG_MIN_UM)
        assert (params[f"{name}_legs"], leg_um(params, name, family)) == \
            pytest.approx((legs, length), rel=1e-4), name


def test_the_deck_reader_refuses_a_garbled_param(tmp_path):
    deck = tmp_path / "garbled.sp"
    deck.write_text("* garbled\n.param rl1_ohm = 143.6 ohm\n.end\n")
    with pytest.raises(AssertionError, match="cannot read.*rl1_ohm"):
        deck_params(deck)


def test_the_sizing_refuses_a_missing_field(params):
    short = {k: v for k, v in params.items() if k != "cc_f"}
    with pytest.raises(AssertionError, match="no .param cc_f"):
        sizing(short, deck_families(DECK), config_currents()["tt"])


def test_the_sizing_refuses_a_pull_up_flag_other_than_0_or_1(params):
    with pytest.raises(AssertionError, match="m1_pullup = 2"):
        sizing({**params, "m1_pullup": 2}, deck_families(DECK), config_currents()["tt"])


def test_the_sizing_refuses_a_fraction_of_a_finger(params):
    with pytest.raises(AssertionError, match="m2_fingers = 36.5"):
        sizing({**params, "m2_fingers": 36.5}, deck_families(DECK), config_currents()["tt"])


def test_the_configuration_reader_refuses_a_corner_without_its_currents(tmp_path):
    config = tmp_path / "short.toml"
    config.write_text('[[corner]]\nname = "tt"\nparams = {i1_a = 1e-3, i3_a = 1e-3}\n')
    with pytest.raises(AssertionError, match="corner tt lacks i2_a"):
        config_currents(config)


@pytest.mark.parametrize("a, b, apart", [
    (phasor(0, 170),  phasor(0, -170), 20.0),
    (phasor(0, -170), phasor(0, 170),  20.0),
    (phasor(6, 10),   phasor(0, 35),   25.0),
])
def test_phase_apart_wraps_through_180_degrees(a, b, apart):
    assert degrees_apart(a, b) == pytest.approx(apart)


# ------------------------------------------------------------------------------
# Comparisons
# ------------------------------------------------------------------------------

@pytest.mark.signoff
@pytest.mark.parametrize("corner", CORNERS)
def test_the_deck_holds_its_bias_point(chain, params, corner):
    f = chain[corner]
    currents = config_currents()[corner]
    for name, k in (("id1_a", 1), ("id_cs_a", 1), ("id2_a", 2), ("id3_a", 3)):
        assert f[name] == pytest.approx(currents[k], rel=CURRENT_REL), name
    # A pulled-up M1 leaves Mcs's Vds to the circuit: the deck searches it only on a mirror
    if params["m1_pullup"] == 0:
        assert abs(f["vs1_v"] - f["vs_cs_v"] - params["vds_cs_v"]) <= NODE_V
    assert abs(f["vx2_v"] - params["vx_v"]) <= NODE_V
    assert abs(f["vx3_v"] - params["vx_v"]) <= NODE_V
    # the band's tenth point, which the deck reads as 4 GHz
    assert f["f_4g_hz"] == pytest.approx(4e9, abs=1.0)


@pytest.mark.signoff
def test_the_decks_resistors_match_their_values_at_tt(chain, params):
    f = chain["tt"]
    for name in RESISTORS:
        assert f[f"r_{name}_ohm"] == pytest.approx(params[f"{name}_ohm"], rel=RESISTANCE_REL), name


@pytest.mark.signoff
@pytest.mark.parametrize("corner", CORNERS)
def test_hand_resistances_at_each_corner_within_1_percent(chain, params, corner):
    """Heads and body skew apart: scaling a whole leg by the sheet alone misses by 2 to 3 %."""
    table = passives.load_table()
    for name, family in deck_families(DECK).items():
        hand = resistor_at(table, corner, params[f"{name}_ohm"], family)
        assert hand == pytest.approx(chain[corner][f"r_{name}_ohm"], rel=0.01), name


@pytest.mark.signoff
@pytest.mark.parametrize("corner", CORNERS)
def test_hand_s21_at_4ghz_within_1_db_and_25_degrees(chain, hand, corner):
    """A doubled S21 is 6 dB off. A conjugated one moves the phase by twice its angle of -96 to
    -128 degrees, 104 to 168 degrees apart once wrapped, past 25."""
    f, h = chain[corner], hand[corner]
    s_sim = phasor(f["s21_4g_db"], f["s21_4g_deg"])
    s_hand = phasor(h["s21_4g_db"], h["s21_4g_deg"])
    print(f"S21 at 4 GHz, {corner}: hand {h['s21_4g_db']:.2f} dB {h['s21_4g_deg']:.1f} deg, "
          f"ngspice {f['s21_4g_db']:.2f} dB {f['s21_4g_deg']:.1f} deg")
    assert db_apart(s_hand, s_sim) <= S21_DB
    assert degrees_apart(s_hand, s_sim) <= S21_DEG
    assert db_apart(2 * s_hand, s_sim) > S21_DB
    assert degrees_apart(s_hand.conjugate(), s_sim) > S21_DEG


@pytest.mark.signoff
@pytest.mark.parametrize("corner", CORNERS)
def test_hand_nf_at_4ghz_within_half_a_db(chain, hand, corner):
    """The chain's excess noise F - 1 is 3.5 to 6.3 here: doubled it moves NF 2.5 to 2.7 dB,
    halved 2.1 to 2.5 dB, both past 0.5."""
    nf_sim, nf_hand = chain[corner]["nf_4g_db"], hand[corner]["nf_4g_db"]
    excess = 10 ** (nf_hand / 10) - 1
    print(f"NF at 4 GHz, {corner}: hand {nf_hand:.2f} dB, ngspice {nf_sim:.2f} dB")
    assert abs(nf_hand - nf_sim) <= NF_DB
    assert abs(10 * math.log10(1 + 2 * excess) - nf_sim) > NF_DB
    assert abs(10 * math.log10(1 + excess / 2) - nf_sim) > NF_DB


@pytest.mark.signoff
@pytest.mark.parametrize("corner", CORNERS)
def test_hand_gate_voltages_within_25_mv(chain, hand, corner):
    f, gates = chain[corner], hand[corner]["gates_v"]
    for device, name in GATES.items():
        print(f"gate of {device}, {corner}: hand {gates[device]:.3f} V, ngspice {f[name]:.3f} V")
        assert abs(gates[device] - f[name]) <= GATE_V, device
