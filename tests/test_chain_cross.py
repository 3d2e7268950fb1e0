# ==============================================================================
# tests/test_chain_cross.py
# Hand model of the whole chain against ngspice
# ==============================================================================
from __future__ import annotations

import math
import re
import tomllib
from dataclasses import dataclass, fields
from pathlib import Path

import pytest

from aubra.bench import check_temperature, parse_figures
from aubra.sizing import bias, budget, devices, passives
from aubra.sizing.lna_model import LnaSizing, evaluate, floorplan
from aubra.sizing.lna_model import LEG_MIN_UM, MODELS, resistor_at
from aubra.sizing.parasitics import GROUND, TERMINALS, Junction, Part, Parasitics
from aubra.sizing.runs import signoff_sim
from conftest import CASES, ROOT, deck_params

CORNERS = ("tt", "ss_hot", "ff_cold")
KIT     = "sky130_fd_pr__"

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
ZIN_REL        = 0.10
# six significant digits
COPY_REL       = 1e-5

# the deck's net of a node of the hand model's chain, where the names differ
NETS = {"cs": "ncs"}
# each device's instance, by the hand model's name
INSTANCES = {"m1": "XM1", "mcs": "XMcs", "mb": "XMb", "mbc": "XMbc", "m2": "XM2",
             "m2c": "XM2c", "m3": "XM3", "m3c": "XM3c"}

# stage, its current in the configuration, and its mix in the deck
CURRENTS = {1: ("i1_a", "mix1"), 2: ("i2_a", "mix2"), 3: ("i3_a", "mix3"), "b": ("ib_a", "mixb")}


@dataclass(frozen=True)
class Deck:
    bench:     str
    topology:  str
    stages:    tuple            # keys of CURRENTS
    integers:  tuple            # the sizing's whole-number fields, as .param lines
    floats:    tuple            # and its other numeric fields
    fixed:     dict             # fields the deck has no .param of, with what it draws
    resistors: dict             # resistor: (the deck's instances of it, the sizing's family field)
    devices:   dict             # instance: (flavour field or None for nfet_01v8, length, fingers)
    gates:     dict             # device: the deck's figure of its gate
    currents:  dict             # the deck's current figure: its stage
    nodes:     dict             # the deck's figure of a node: the .param it is held to
    extra:     tuple            # further figures the deck prints

    @property
    def config(self) -> str:
        return f"tests/cases/{self.bench}.toml"

    @property
    def path(self) -> Path:
        return CASES / f"{self.bench}.sp"

    @property
    def names(self) -> list[str]:
        return (list(self.currents) + list(self.nodes) + list(self.extra)
                + list(self.gates.values()) + [f"r_{name}_ohm" for name in self.resistors])


BASE_NAMES = ("vs1_v", "vs_cs_v", "vd1_v", "vd2_v", "vd3_v", "temp_k", "f_4g_hz", "s21_4g_db",
              "s21_4g_deg", "s21_min_db", "s11_max_db", "nf_4g_db")
PLAIN = Deck(
    bench="lna_chain", topology="plain", stages=(1, 2, 3),
    integers=("m1_fingers", "mcs_fingers", "m2_fingers", "m3_fingers"),
    floats=("mcs_l_um", "rl1_ohm", "rdeg_ohm", "vds_cs_v", "cin_f", "rl2_ohm", "rl3_ohm",
            "rb_ohm", "cc_f", "vx_v", "cout_f", "mix1", "mix2", "mix3"),
    # Take M1's length as drawn: the plain deck predates it
    fixed={"m1_l_um": 0.15},
    resistors={
        "rl1":  (("XRl1",),                  "rl1_family"),
        "rdeg": (("XRdeg",),                 "rdeg_family"),
        "rl2":  (("XRl2",),                  "load_family"),
        "rl3":  (("XRl3",),                  "load_family"),
        "rb":   (("XRb2", "XRb3"),           "rb_family"),
    },
    devices={
        "XM1":  ("m1_flavour",      0.15,       "m1_fingers"),
        "XMcs": (None,              "mcs_l_um", "mcs_fingers"),
        "XM2":  (None,              0.15,       "m2_fingers"),
        "XM2c": ("cascode_flavour", 0.15,       "m2_fingers"),
        "XM3":  (None,              0.15,       "m3_fingers"),
        "XM3c": ("cascode_flavour", 0.15,       "m3_fingers"),
    },
    gates={
        "m1":  "vg1_v",
        "mcs": "vgcs_v",
        "m2":  "vg2_v",
        "m2c": "vc2_v",
        "m3":  "vg3_v",
        "m3c": "vc3_v",
    },
    currents={"id1_a": 1, "id_cs_a": 1, "id2_a": 2, "id3_a": 3},
    nodes={"vx2_v": "vx_v", "vx3_v": "vx_v"},
    extra=BASE_NAMES,
)
BOOSTED = Deck(
    bench="lna_boost_chain", topology="boosted", stages=(1, "b", 2, 3),
    integers=PLAIN.integers + ("mb_fingers",),
    floats=PLAIN.floats + ("m1_l_um", "rlb_ohm", "vxb_v", "cbi_f", "cbo_f", "rbg_ohm", "mixb"),
    fixed={},
    resistors={
        "rl1":  (("XRl1",),                  "rl1_family"),
        "rdeg": (("XRdeg",),                 "rdeg_family"),
        "rlb":  (("XRlb",),                  "load_family"),
        "rl2":  (("XRl2",),                  "load_family"),
        "rl3":  (("XRl3",),                  "load_family"),
        "rb":   (("XRb2", "XRb3", "XRbb"),   "rb_family"),
        "rbg":  (("XRbg",),                  "rb_family"),
    },
    devices={
        **PLAIN.devices,
        "XM1":  ("m1_flavour",      "m1_l_um",  "m1_fingers"),
        "XMb":  ("booster_flavour", 0.15,       "mb_fingers"),
        "XMbc": ("booster_flavour", 0.15,       "mb_fingers"),
    },
    gates={**PLAIN.gates, "mb": "vgb_v", "mbc": "vcb_v"},
    currents={**PLAIN.currents, "ib_a": "b"},
    nodes={**PLAIN.nodes, "vxb_v": "vxb_v"},
    extra=BASE_NAMES + ("vdb_v", "f_zs1_hz", "zs1_re_ohm", "zs1_im_ohm"),
)
DECKS      = (PLAIN, BOOSTED)
FLAVOURS   = ("m1_flavour", "booster_flavour", "cascode_flavour")
ON_DECKS   = pytest.mark.parametrize("deck", DECKS, ids=lambda d: d.bench)
AT_CORNERS = pytest.mark.parametrize("corner", CORNERS)

# ------------------------------------------------------------------------------
# The deck and its configuration
# ------------------------------------------------------------------------------

def deck_families(deck: Deck, path: Path | None = None) -> dict[str, str]:
    """Each resistor's kit family, from its instances' lines; all of one resistor's agree."""
    path = deck.path if path is None else Path(path)
    text = path.read_text()
    out = {}
    for name, (instances, _) in deck.resistors.items():
        found = set()
        for instance in instances:
            m = re.search(rf"^{instance} \S+ \S+ 0 {KIT}res_(\w+) ", text, re.MULTILINE)
            if not m:
                raise AssertionError(f"{path.name}: no kit resistor line {instance}")
            found.add(m.group(1))
        if len(found) != 1:
            raise AssertionError(f"{path.name}: {name} is drawn in {sorted(found)}")
        out[name] = found.pop()
    return out


def deck_devices(deck: Deck, path: Path | None = None) -> dict[str, dict]:
    """Each transistor's kit model, length (a number or a .param's name) and fingers (a
    .param's name), from its instance line."""
    path = deck.path if path is None else Path(path)
    text = path.read_text()
    out = {}
    for instance in deck.devices:
        m = re.search(rf"^{instance} \S+ \S+ \S+ 0 {KIT}(\w+) L=(\S+) .* m=\{{(\w+)\}}\s*$",
                      text, re.MULTILINE)
        if not m:
            raise AssertionError(f"{path.name}: no kit transistor line {instance}")
        model, length, fingers = m.groups()
        if model not in MODELS.values():
            raise AssertionError(f"{path.name}: {instance} is a {model}, not one of "
                                 f"{', '.join(MODELS.values())}")
        braced = re.fullmatch(r"\{(\w+)\}", length)
        out[instance] = {"model": model, "fingers": fingers,
                         "length": braced.group(1) if braced else float(length)}
    return out


def deck_flavours(deck: Deck, path: Path | None = None) -> dict[str, str]:
    """Each flavour field of the sizing, from the models of the devices that take it; all of
    one field's devices agree."""
    path = deck.path if path is None else Path(path)
    flavour_of = {model: flavour for flavour, model in MODELS.items()}
    found: dict[str, set] = {}
    for instance, d in deck_devices(deck, path).items():
        field = deck.devices[instance][0]
        if field is None and d["model"] != MODELS["standard"]:
            raise AssertionError(f"{path.name}: {instance} must be {MODELS['standard']}")
        if field is not None:
            found.setdefault(field, set()).add(flavour_of[d["model"]])
    out = {}
    for field, flavours in found.items():
        if len(flavours) != 1:
            raise AssertionError(f"{path.name}: the devices of {field} are drawn in "
                                 f"{sorted(flavours)}")
        out[field] = flavours.pop()
    return out


def config_currents(deck: Deck, path: Path | None = None) -> dict[str, dict]:
    """Each corner's stage currents (A) from the configuration's params."""
    path = ROOT / deck.config if path is None else Path(path)
    with open(path, "rb") as fh:
        corners = tomllib.load(fh)["corner"]
    out = {}
    for corner in corners:
        params = corner.get("params", {})
        missing = [CURRENTS[k][0] for k in deck.stages if CURRENTS[k][0] not in params]
        if missing:
            raise AssertionError(f"{path.name}: corner {corner['name']} lacks {', '.join(missing)}")
        out[corner["name"]] = {k: float(params[CURRENTS[k][0]]) for k in deck.stages}
    return out


def corner_temps(deck: Deck) -> dict[str, float]:
    with open(ROOT / deck.config, "rb") as fh:
        return {c["name"]: float(c["temp"]) for c in tomllib.load(fh)["corner"]}


def sizing(deck: Deck, p: dict[str, float], families: dict[str, str],
           flavours: dict[str, str], currents_tt: dict) -> LnaSizing:
    """The hand model's sizing of the deck's own values; each stage's tt current from the
    configuration, since the deck must not define it."""
    missing = [k for k in deck.integers + deck.floats + ("m1_pullup",) if k not in p]
    if missing:
        raise AssertionError(f"{deck.path.name}: no .param {', '.join(missing)}")
    for k in deck.integers:
        if not float(p[k]).is_integer():
            raise AssertionError(f"{deck.path.name}: {k} = {p[k]} is not a whole number of fingers")
    if p["m1_pullup"] not in (0, 1):
        raise AssertionError(f"{deck.path.name}: m1_pullup = {p['m1_pullup']} is neither 0 nor 1")
    values = {k: int(p[k]) for k in deck.integers}
    values.update({k: p[k] for k in deck.floats})
    values.update(deck.fixed)
    values.update({field: families[name] for name, (_, field) in deck.resistors.items()})
    values.update(flavours)
    values.update({CURRENTS[k][0]: currents_tt[k] for k in deck.stages})
    values["m1_gate"] = "pullup" if p["m1_pullup"] == 1 else "mirror"
    values["topology"] = deck.topology
    return LnaSizing(**values)


def deck_sizing(deck: Deck) -> LnaSizing:
    return sizing(deck, deck_params(deck.path), deck_families(deck), deck_flavours(deck),
                  config_currents(deck)["tt"])


def deck_layout(deck: Deck, path: Path | None = None) -> Parasitics:
    """The layout capacitance that the deck adds, by node: each .param layout_NODE_f or
    layout_NODE_NODE_f with its own capacitor line between those nodes."""
    path = deck.path if path is None else Path(path)
    text = path.read_text()
    parts = []
    for name, farad in deck_params(path).items():
        m = re.fullmatch(r"layout_((\w+?)(?:_(\w+))?)_f", name)
        if not m:
            continue
        key, a, b = m.groups()
        b = b or GROUND
        nets = f"{NETS.get(a, a)} {NETS.get(b, b)}"
        if not re.search(rf"^Clayout_{key} {nets} \{{{name}\}}\s*$", text, re.MULTILINE):
            raise AssertionError(f"{path.name}: no capacitor line Clayout_{key} {nets} "
                                 f"{{{name}}}")
        parts.append(Part(a, b, name, farad))
    if not parts:
        raise AssertionError(f"{path.name}: no layout_*_f .param")
    return Parasitics(tuple(parts), deck_junctions(deck, path))


def deck_junctions(deck: Deck, path: Path | None = None) -> tuple[Junction, ...]:
    """Each device's drawn diffusion beyond the schematic's, as a share of its own, from the
    .param DEVICE_ad_um2 and DEVICE_as_um2 that its instance line takes; none in a deck
    whose devices all take diffusion_um2."""
    path = deck.path if path is None else Path(path)
    text, params = path.read_text(), deck_params(path)
    out = []
    for device, instance in INSTANCES.items():
        drawn = [f"{device}_{k}" for k in ("ad_um2", "as_um2", "pd_um", "ps_um")]
        if not any(name in params for name in drawn):
            continue
        missing = [name for name in drawn if name not in params]
        if missing:
            raise AssertionError(f"{path.name}: no .param {', '.join(missing)}")
        given = "ad={%s} as={%s} pd={%s} ps={%s}" % tuple(drawn)
        if not re.search(rf"^{instance} .* {re.escape(given)} ", text, re.MULTILINE):
            raise AssertionError(f"{path.name}: {instance} does not take {given}")
        for terminal, key, node in (("drain", drawn[0], TERMINALS[device][0]),
                                    ("source", drawn[1], TERMINALS[device][2])):
            share = params[key] / params["diffusion_um2"] - 1
            if node != GROUND and share > 1e-9:
                out.append(Junction(device, terminal, node, share))
    return tuple(out)


def leg_um(p: dict[str, float], name: str, family: str) -> float:
    """One leg's drawn length, as the deck computes it from its head and sheet."""
    return ((p[f"{name}_ohm"] * p[f"{name}_legs"] - p[f"{family}_head_ohm"])
            * p["resistor_w_um"] / p[f"{family}_sheet_ohm"])


def degrees_apart(a: complex, b: complex) -> float:
    return abs(math.degrees(math.atan2((a / b).imag, (a / b).real)))


def db_apart(a: complex, b: complex) -> float:
    return abs(20 * math.log10(abs(a) / abs(b)))


def share_apart(a: complex, b: complex) -> float:
    """|a - b| as a share of |b|."""
    return abs(a - b) / abs(b)


def phasor(db: float, degrees: float) -> complex:
    return 10 ** (db / 20) * complex(math.cos(math.radians(degrees)), math.sin(math.radians(degrees)))


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def chain_sim(deck: Deck, corner: str, out: Path) -> tuple[dict[str, float], float]:
    """The deck's figures from the fresh ngspice log of one signoff sim on the schematic into
    out, and its wall time in s."""
    done = signoff_sim(deck.config, deck.bench, corner, out=out)
    # Read the log, not signoff's summary line: it shortens long lists
    text = done.fresh("run.log").read_text()
    check_temperature(text, corner_temps(deck)[corner])
    return parse_figures(text, deck.names), done.seconds


class Runs:
    """One signoff sim per deck and corner, made when first asked for; a failed run fails
    every test that asks for it, without a second run."""

    def __init__(self, folders):
        self.folders = folders
        self.done: dict = {}

    def __call__(self, deck: Deck, corner: str) -> dict[str, float]:
        key = (deck.bench, corner)
        if key not in self.done:
            try:
                out = self.folders.mktemp(f"{deck.bench}_{corner}")
                figures, seconds = chain_sim(deck, corner, out)
                print(f"{deck.bench} {corner}: signoff sim {seconds:.1f} s")
                self.done[key] = figures
            except Exception as e:
                self.done[key] = e
        if isinstance(self.done[key], Exception):
            raise self.done[key]
        return self.done[key]


@pytest.fixture(scope="module")
def chain(built, tmp_path_factory):
    return Runs(tmp_path_factory)


@pytest.fixture(scope="module")
def hand():
    device_table, passive_table = devices.load_table(), passives.load_table()
    evaluated = {}

    def at(deck: Deck, corner: str) -> dict:
        key = (deck.bench, corner)
        if key not in evaluated:
            evaluated[key] = evaluate(deck_sizing(deck), corner, device_table, passive_table,
                                      layout=deck_layout(deck), mims_at_corner=False)
        return evaluated[key]
    return at


# ------------------------------------------------------------------------------
# The deck's own inputs
# ------------------------------------------------------------------------------

@ON_DECKS
def test_the_corner_currents_follow_the_decks_mixes(deck):
    table = passives.load_table()
    params = deck_params(deck.path)
    currents = config_currents(deck)
    assert set(currents) == set(CORNERS)
    for corner in CORNERS:
        for k in deck.stages:
            expected = currents["tt"][k] * bias.mixed(table, corner, params[CURRENTS[k][1]])
            assert currents[corner][k] == pytest.approx(expected, rel=MIX_REL), (corner, k)


@ON_DECKS
def test_the_decks_heads_and_sheets_are_the_tables_at_tt(deck):
    table = passives.load_table()
    params = deck_params(deck.path)
    row = table.at("tt", 27.0)
    assert params["resistor_w_um"] == pytest.approx(passives.WIDTH_UM)
    for family in set(deck_families(deck).values()):
        sheet = table.sheet_ohm("tt", 27.0, family)
        head = row[f"r_{family}_l10_ohm"] - sheet * 10 / passives.WIDTH_UM
        assert params[f"{family}_sheet_ohm"] == pytest.approx(sheet, rel=1e-4), family
        assert params[f"{family}_head_ohm"] == pytest.approx(head, abs=0.01), family


@ON_DECKS
def test_every_resistor_leg_is_at_least_1_um(deck):
    params = deck_params(deck.path)
    for name, family in deck_families(deck).items():
        assert leg_um(params, name, family) >= LEG_MIN_UM, name


@ON_DECKS
def test_the_decks_legs_are_the_hand_models(deck):
    table = passives.load_table()
    params = deck_params(deck.path)
    for name, family in deck_families(deck).items():
        legs, length = table.legs(family, params[f"{name}_ohm"], LEG_MIN_UM)
        assert (params[f"{name}_legs"], leg_um(params, name, family)) == \
            pytest.approx((legs, length), rel=1e-4), name


@ON_DECKS
def test_each_device_is_drawn_in_its_sizings_flavour_length_and_fingers(deck):
    """The boosted deck's flavours are the chosen sizing's; the plain deck predates the
    flavours and draws nfet_01v8 throughout. A length is a number or the name of the
    sizing's field."""
    reference = budget.load_chosen()
    for instance, d in deck_devices(deck).items():
        flavour_field, length, fingers = deck.devices[instance]
        flavour = "standard" if flavour_field is None or deck is not BOOSTED else getattr(
            reference, flavour_field)
        assert (d["model"], d["length"], d["fingers"]) == (MODELS[flavour], length, fingers), \
            instance


def test_the_boosted_deck_is_the_chosen_sizing():
    chosen, drawn = budget.load_chosen(), deck_sizing(BOOSTED)
    assert chosen.topology == "boosted"
    for field in fields(LnaSizing):
        a, b = getattr(drawn, field.name), getattr(chosen, field.name)
        if isinstance(b, str):
            assert a == b, field.name
        else:
            assert a == pytest.approx(b, rel=COPY_REL), field.name


def test_the_boosted_decks_layout_is_the_chosen_floorplan():
    drawn, deck = floorplan(budget.load_chosen()), deck_layout(BOOSTED)
    assert deck.to_ground().keys() == drawn.to_ground().keys()
    for node, farad in drawn.to_ground().items():
        assert deck.to_ground()[node] == pytest.approx(farad, rel=COPY_REL), node
    assert deck.couplings().keys() == drawn.couplings().keys()
    for pair, farad in drawn.couplings().items():
        assert deck.couplings()[pair] == pytest.approx(farad, rel=COPY_REL), pair
    shares = {(j.device, j.terminal, j.node): j.share for j in deck.junctions}
    assert shares.keys() == {(j.device, j.terminal, j.node) for j in drawn.junctions}
    for j in drawn.junctions:
        assert shares[(j.device, j.terminal, j.node)] == pytest.approx(j.share, rel=COPY_REL), j


@pytest.mark.parametrize("old, new, refusal", [
    ("Clayout_s1_d1 s1 d1 {layout_s1_d1_f}", "Clayout_s1_d1 s1 d2 {layout_s1_d1_f}",
     "no capacitor line Clayout_s1_d1 s1 d1"),
    ("Clayout_cs ncs 0 {layout_cs_f}", "Clayout_cs cs 0 {layout_cs_f}",
     "no capacitor line Clayout_cs ncs 0"),
])
def test_the_layout_reader_refuses_a_param_without_its_capacitor(tmp_path, old, new, refusal):
    text = BOOSTED.path.read_text()
    assert old in text
    deck = tmp_path / "otherwise.sp"
    deck.write_text(text.replace(old, new, 1))
    with pytest.raises(AssertionError, match=refusal):
        deck_layout(BOOSTED, deck)


@pytest.mark.parametrize("old, new, refusal", [
    (".param m1_ps_um", "* .param m1_ps_um", "no .param m1_ps_um"),
    ("ad={m1_ad_um2} as={m1_as_um2}", "ad={m1_as_um2} as={m1_ad_um2}",
     "XM1 does not take ad={m1_ad_um2}"),
])
def test_the_junction_reader_refuses_a_device_half_drawn(tmp_path, old, new, refusal):
    text = BOOSTED.path.read_text()
    assert old in text
    deck = tmp_path / "otherwise.sp"
    deck.write_text(text.replace(old, new, 1))
    with pytest.raises(AssertionError, match=re.escape(refusal)):
        deck_junctions(BOOSTED, deck)


def test_the_junction_reader_finds_each_source_beyond_the_schematic():
    shares = {(j.device, j.terminal): j.share for j in deck_junctions(BOOSTED)}
    assert ("m1", "source") in shares and ("mb", "source") not in shares
    assert all(0 < share < 1 for share in shares.values())


def test_the_layout_reader_refuses_a_deck_without_layout(tmp_path):
    deck = tmp_path / "bare.sp"
    deck.write_text("* bare\n.param cin_f = 5e-12\n.end\n")
    with pytest.raises(AssertionError, match="no layout_"):
        deck_layout(BOOSTED, deck)


def test_the_deck_reader_refuses_a_garbled_param(tmp_path):
    deck = tmp_path / "garbled.sp"
    deck.write_text("* garbled\n.param rl1_ohm = 143.6 ohm\n.end\n")
    with pytest.raises(AssertionError, match="cannot read.*rl1_ohm"):
        deck_params(deck)


@ON_DECKS
def test_the_sizing_refuses_a_missing_field(deck):
    short = {k: v for k, v in deck_params(deck.path).items() if k != "cc_f"}
    with pytest.raises(AssertionError, match="no .param cc_f"):
        sizing(deck, short, deck_families(deck), deck_flavours(deck), config_currents(deck)["tt"])


def test_the_sizing_refuses_a_pull_up_flag_other_than_0_or_1():
    params = deck_params(PLAIN.path)
    with pytest.raises(AssertionError, match="m1_pullup = 2"):
        sizing(PLAIN, {**params, "m1_pullup": 2}, deck_families(PLAIN), deck_flavours(PLAIN),
               config_currents(PLAIN)["tt"])


def test_the_sizing_refuses_a_fraction_of_a_finger():
    params = deck_params(BOOSTED.path)
    with pytest.raises(AssertionError, match="mb_fingers = 36.5"):
        sizing(BOOSTED, {**params, "mb_fingers": 36.5}, deck_families(BOOSTED),
               deck_flavours(BOOSTED), config_currents(BOOSTED)["tt"])


@pytest.mark.parametrize("deck, dropped", [(PLAIN, "i2_a"), (BOOSTED, "ib_a")],
                         ids=["lna_chain", "lna_boost_chain"])
def test_the_configuration_reader_refuses_a_corner_without_its_currents(tmp_path, deck, dropped):
    currents = ", ".join(f"{CURRENTS[k][0]} = 1e-3" for k in deck.stages
                         if CURRENTS[k][0] != dropped)
    config = tmp_path / "short.toml"
    config.write_text(f'[[corner]]\nname = "tt"\nparams = {{{currents}}}\n')
    with pytest.raises(AssertionError, match=f"corner tt lacks {dropped}"):
        config_currents(deck, config)


@pytest.mark.parametrize("old, new, refusal", [
    ("XMbc db vcb xb 0 sky130_fd_pr__nfet_01v8_lvt", "XMbc db vcb xb 0 sky130_fd_pr__nfet_01v8",
     "booster_flavour are drawn in"),
    ("XM2 x2 g2 0 0 sky130_fd_pr__nfet_01v8 ", "XM2 x2 g2 0 0 sky130_fd_pr__nfet_01v8_lvt ",
     "XM2 must be nfet_01v8"),
    ("XM1 d1 g1 s1 0 sky130_fd_pr__nfet_01v8_lvt", "XM1 d1 g1 s1 0 sky130_fd_pr__nfet_03v3_nvt",
     "XM1 is a nfet_03v3_nvt"),
    ("XMb xb gb 0 0 ", "XMbooster xb gb 0 0 ", "no kit transistor line XMb"),
    ("XRbb gb vbb 0 sky130_fd_pr__res_xhigh_po", "XRbb gb vbb 0 sky130_fd_pr__res_high_po",
     r"rb is drawn in \['high_po', 'xhigh_po'\]"),
])
def test_the_deck_readers_refuse_a_device_drawn_otherwise(tmp_path, old, new, refusal):
    text = BOOSTED.path.read_text()
    assert old in text
    deck = tmp_path / "otherwise.sp"
    deck.write_text(text.replace(old, new, 1))
    with pytest.raises(AssertionError, match=refusal):
        deck_flavours(BOOSTED, deck)
        deck_families(BOOSTED, deck)


@pytest.mark.parametrize("a, b, apart", [
    (phasor(0, 170),  phasor(0, -170), 20.0),
    (phasor(0, -170), phasor(0, 170),  20.0),
    (phasor(6, 10),   phasor(0, 35),   25.0),
])
def test_phase_apart_wraps_through_180_degrees(a, b, apart):
    assert degrees_apart(a, b) == pytest.approx(apart)


@pytest.mark.parametrize("a, b, apart", [
    (20 + 0j,     20 - 2.02j,  0.10049),
    (20 - 2.02j,  20 + 0j,     0.101),
    (22 + 0j,     20 + 0j,     0.10),
    (20 + 0j,     22 + 0j,     0.090909),
])
def test_impedance_apart_is_a_share_of_the_decks(a, b, apart):
    assert share_apart(a, b) == pytest.approx(apart, rel=1e-4)


# ------------------------------------------------------------------------------
# Comparisons
# ------------------------------------------------------------------------------

@pytest.mark.signoff
@ON_DECKS
@AT_CORNERS
def test_the_deck_holds_its_bias_point(chain, deck, corner):
    f, params = chain(deck, corner), deck_params(deck.path)
    currents = config_currents(deck)[corner]
    for name, k in deck.currents.items():
        assert f[name] == pytest.approx(currents[k], rel=CURRENT_REL), name
    # A pulled-up M1 leaves Mcs's Vds to the circuit: the deck searches it only on a mirror
    if params["m1_pullup"] == 0:
        assert abs(f["vs1_v"] - f["vs_cs_v"] - params["vds_cs_v"]) <= NODE_V
    for name, held in deck.nodes.items():
        assert abs(f[name] - params[held]) <= NODE_V, name
    # the band's tenth point, which the deck reads as 4 GHz
    assert f["f_4g_hz"] == pytest.approx(4e9, abs=1.0)


@pytest.mark.signoff
@ON_DECKS
def test_the_decks_resistors_match_their_values_at_tt(chain, deck):
    f, params = chain(deck, "tt"), deck_params(deck.path)
    for name in deck.resistors:
        assert f[f"r_{name}_ohm"] == pytest.approx(params[f"{name}_ohm"], rel=RESISTANCE_REL), name


@pytest.mark.signoff
@ON_DECKS
@AT_CORNERS
def test_hand_resistances_at_each_corner_within_1_percent(chain, deck, corner):
    """Heads and body skew apart: scaling a whole leg by the sheet alone misses by 2 to 3 %."""
    table, params = passives.load_table(), deck_params(deck.path)
    for name, family in deck_families(deck).items():
        hand = resistor_at(table, corner, params[f"{name}_ohm"], family)
        assert hand == pytest.approx(chain(deck, corner)[f"r_{name}_ohm"], rel=0.01), name


@pytest.mark.signoff
@ON_DECKS
@AT_CORNERS
def test_hand_s21_at_4ghz_within_1_db_and_25_degrees(chain, hand, deck, corner):
    """A doubled S21 is 6 dB off. A conjugated one moves the phase by twice its angle of -84 to
    -125 degrees, 111 to 168 degrees apart once wrapped, past 25."""
    f, h = chain(deck, corner), hand(deck, corner)
    s_sim = phasor(f["s21_4g_db"], f["s21_4g_deg"])
    s_hand = phasor(h["s21_4g_db"], h["s21_4g_deg"])
    print(f"{deck.bench} S21 at 4 GHz, {corner}: hand {h['s21_4g_db']:.2f} dB "
          f"{h['s21_4g_deg']:.1f} deg, ngspice {f['s21_4g_db']:.2f} dB {f['s21_4g_deg']:.1f} deg")
    assert db_apart(s_hand, s_sim) <= S21_DB
    assert degrees_apart(s_hand, s_sim) <= S21_DEG
    assert db_apart(2 * s_hand, s_sim) > S21_DB
    assert degrees_apart(s_hand.conjugate(), s_sim) > S21_DEG


@pytest.mark.signoff
@ON_DECKS
@AT_CORNERS
def test_hand_nf_at_4ghz_within_half_a_db(chain, hand, deck, corner):
    """The chain's excess noise F - 1 is 2.1 to 6.4 on the two decks: doubled it moves NF 2.2
    to 2.7 dB, halved 1.8 to 2.5 dB, each past 0.5."""
    nf_sim, nf_hand = chain(deck, corner)["nf_4g_db"], hand(deck, corner)["nf_4g_db"]
    excess = 10 ** (nf_hand / 10) - 1
    print(f"{deck.bench} NF at 4 GHz, {corner}: hand {nf_hand:.2f} dB, ngspice {nf_sim:.2f} dB")
    assert abs(nf_hand - nf_sim) <= NF_DB
    assert abs(10 * math.log10(1 + 2 * excess) - nf_sim) > NF_DB
    assert abs(10 * math.log10(1 + excess / 2) - nf_sim) > NF_DB


@pytest.mark.signoff
@ON_DECKS
@AT_CORNERS
def test_hand_gate_voltages_within_25_mv(chain, hand, deck, corner):
    f, gates = chain(deck, corner), hand(deck, corner)["gates_v"]
    assert set(gates) == set(deck.gates)
    for device, name in deck.gates.items():
        print(f"{deck.bench} gate of {device}, {corner}: hand {gates[device]:.3f} V, "
              f"ngspice {f[name]:.3f} V")
        assert abs(gates[device] - f[name]) <= GATE_V, device


# ------------------------------------------------------------------------------
# The boosted input's impedance
# ------------------------------------------------------------------------------

def zin_pair(chain, hand, corner) -> tuple[complex, complex]:
    """(hand, deck) impedance at s1 at 4 GHz, ohms, with the pad, source and the whole chain
    in place."""
    f = chain(BOOSTED, corner)
    assert f["f_zs1_hz"] == pytest.approx(4e9, abs=1.0)
    z_sim = complex(f["zs1_re_ohm"], f["zs1_im_ohm"])
    z_hand = hand(BOOSTED, corner)["zs1_4g_ohm"]
    print(f"Zin at s1, 4 GHz, {corner}: hand {z_hand:.2f} ohm, ngspice {z_sim:.2f} ohm")
    return z_hand, z_sim


@pytest.mark.signoff
@AT_CORNERS
def test_hand_zin_at_s1_within_10_percent(chain, hand, corner):
    """A doubled or halved Zin is 100 or 50 % off, past 10."""
    z_hand, z_sim = zin_pair(chain, hand, corner)
    assert share_apart(z_hand, z_sim) <= ZIN_REL
    assert share_apart(2 * z_hand, z_sim) > ZIN_REL
    assert share_apart(z_hand / 2, z_sim) > ZIN_REL


@pytest.mark.signoff
@AT_CORNERS
def test_a_conjugated_hand_zin_at_s1_fails(chain, hand, corner):
    z_hand, z_sim = zin_pair(chain, hand, corner)
    assert share_apart(z_hand.conjugate(), z_sim) > ZIN_REL
