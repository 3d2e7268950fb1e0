# ==============================================================================
# tests/test_spec_corners.py
# Hand model's corners and pad capacitance from the specification
# ==============================================================================
from __future__ import annotations

import tomllib

import numpy as np
import pytest

from aubra.sizing import budget, devices, lna_model, passives
from aubra.sizing.lna_model import CORNERS, LimitsError, evaluate, pad_capacitance, skew
from conftest import ROOT

SPEC = ROOT / "signoff" / "lna.limits.toml"


@pytest.fixture(scope="module")
def tables():
    return devices.load_table(), passives.load_table()


def _spec_corners() -> dict:
    return {row["name"]: row for row in tomllib.loads(SPEC.read_text())["corner"]}


def _limits_with(tmp_path, corner, old, new):
    """A copy of the limits file with old replaced by new in one corner's table."""
    head, *blocks = SPEC.read_text().split("[[corner]]")
    hits = [k for k, block in enumerate(blocks) if f'name = "{corner}"' in block]
    assert len(hits) == 1 and old in blocks[hits[0]], (corner, old)
    blocks[hits[0]] = blocks[hits[0]].replace(old, new, 1)
    path = tmp_path / "lna.limits.toml"
    path.write_text("[[corner]]".join([head, *blocks]))
    return path


# ------------------------------------------------------------------------------
# One source for the corners
# ------------------------------------------------------------------------------

def test_the_model_reads_the_modules_limits_path():
    assert lna_model.LIMITS == SPEC


def test_corners_and_pad_capacitance_are_the_specifications():
    spec = _spec_corners()
    assert list(CORNERS) == list(spec) == ["tt", "ss_hot", "ff_cold"]
    for name, row in spec.items():
        assert CORNERS[name] == (row["vdd"], row["temp"]), name
        assert pad_capacitance(name) == row["params"]["cpad"], name
    assert "nokit" not in CORNERS


def test_each_corners_res_and_cap_skew_is_the_specifications():
    for name, row in _spec_corners().items():
        assert skew(name) == (row.get("res", "typical"), row.get("cap", "typical")), name
    assert (skew("ss_hot"), skew("ff_cold")) == (("high", "high"), ("low", "low"))


def test_the_chain_places_each_corners_cpad_at_both_pads(tables):
    sz = budget.load_chosen()
    for name, row in _spec_corners().items():
        cpad = row["params"]["cpad"]
        r = evaluate(sz, name, *tables)
        assert r["point"]["cpad_f"] == cpad, name
        net = lna_model.chain(sz, r["point"])
        c = net.matrices()[1]
        pad, out = net.index["pad"], net.index["out"]
        layout = r["point"]["parasitics"].to_ground()
        mims = r["point"]["mims"]
        assert c[pad, pad] == pytest.approx(cpad + mims["cin"] + layout["pad"], rel=1e-12), name
        assert c[out, out] == pytest.approx(cpad + mims["cout"] + layout["out"], rel=1e-12), name


def test_a_changed_cpad_moves_s11_at_its_own_corner_only(tables, tmp_path, monkeypatch):
    """The mutation that doubled the pad capacitance: 200 fF at ss_hot alone raises that
    corner's worst S11 by about half a dB and leaves tt as it was."""
    sz = budget.load_chosen()
    before = {c: float(np.max(evaluate(sz, c, *tables)["s11_db"])) for c in ("tt", "ss_hot")}
    monkeypatch.setattr(lna_model, "LIMITS",
                        _limits_with(tmp_path, "ss_hot", "cpad = 100e-15", "cpad = 200e-15"))
    assert pad_capacitance("ss_hot") == 200e-15
    after = {c: float(np.max(evaluate(sz, c, *tables)["s11_db"])) for c in ("tt", "ss_hot")}
    assert after["tt"] == before["tt"]
    assert after["ss_hot"] > before["ss_hot"] + 0.3


# ------------------------------------------------------------------------------
# Missing and garbled limits
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("corner, old, new, words", [
    ("ss_hot",  "params = {cpad = 100e-15}", "",              "'ss_hot' has no cpad in its params"),
    ("ff_cold", "params = {cpad = 100e-15}", "params = {}",   "'ff_cold' has no cpad in its"),
    ("tt",      "cpad = 100e-15",            "cpad = 0.0",    "cpad = 0.0, not positive"),
    ("tt",      "cpad = 100e-15",            "cpad = -1e-15", "cpad = -1e-15, not positive"),
    ("tt",      "cpad = 100e-15",            'cpad = "100f"', "cpad = '100f', not a finite"),
    ("tt",      "cpad = 100e-15",            "cpad = nan",    "cpad = nan, not a finite"),
    ("tt",      "cpad = 100e-15",            "cpad = true",   "cpad = True, not a finite"),
    ("ss_hot",  "vdd = 1.62",                "",              "corner 'ss_hot' has no vdd"),
    ("ss_hot",  "vdd = 1.62",                "vdd = 0",       "vdd = 0, not positive"),
    ("ff_cold", "temp = -40",                "",              "corner 'ff_cold' has no temp"),
    ("ff_cold", 'name = "ff_cold"',          'name = "tt"',   "corner 'tt' is named twice"),
    ("tt",      'name = "tt"',               "",              "corner 1 has no name"),
    ("tt",      "vdd = 1.8",                 "vdd = = 1.8",   "not a limits file"),
    ("ss_hot",  'cap = "high"',              'cap = "hot"',   "res and cap \\('high', 'hot'\\)"),
])
def test_a_garbled_corner_is_refused_in_one_line(tmp_path, monkeypatch, corner, old, new, words):
    monkeypatch.setattr(lna_model, "LIMITS", _limits_with(tmp_path, corner, old, new))
    for ask in (lambda: pad_capacitance("tt"), lambda: CORNERS["tt"], lambda: list(CORNERS)):
        with pytest.raises(LimitsError, match=words) as e:
            ask()
        assert "\n" not in str(e.value)


def test_the_least_positive_cpad_is_taken(tmp_path, monkeypatch):
    monkeypatch.setattr(lna_model, "LIMITS",
                        _limits_with(tmp_path, "tt", "cpad = 100e-15", "cpad = 1e-18"))
    assert pad_capacitance("tt") == 1e-18


def test_a_missing_file_or_one_without_corners_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(lna_model, "LIMITS", tmp_path / "no_such_file.toml")
    with pytest.raises(LimitsError, match="no_such_file.toml does not exist"):
        CORNERS["tt"]
    path = tmp_path / "lna.limits.toml"
    path.write_text('kind = "analog"\n')
    monkeypatch.setattr(lna_model, "LIMITS", path)
    with pytest.raises(LimitsError, match=r"holds no \[\[corner\]\] tables"):
        pad_capacitance("tt")


def test_an_unknown_corner_has_no_pad_capacitance():
    with pytest.raises(LimitsError, match=r"no corner 'nokit' \(tt, ss_hot, ff_cold\)"):
        pad_capacitance("nokit")


def test_budget_names_a_missing_limits_file_in_one_line_and_exits_1(tmp_path, monkeypatch,
                                                                   capsys):
    monkeypatch.setattr(lna_model, "LIMITS", tmp_path / "no_such_file.toml")
    assert budget.main([]) == 1
    err = capsys.readouterr().err
    assert err.count("\n") == 1
    assert err.startswith("aubra.sizing.budget: ") and "no_such_file.toml does not exist" in err
