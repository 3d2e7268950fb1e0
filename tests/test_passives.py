# ==============================================================================
# tests/test_passives.py
# Passives table's writer and its run through signoff sim
# ==============================================================================
from __future__ import annotations

import math

import pytest

from aubra.sizing import passives
from aubra.sizing.passives import DEFAULT, KEPT_TEMPS_C, PassivesDataError, load_table


def _fixture_rows(corner):
    return [r for r in load_table().rows if r["corner"] == corner]


# ------------------------------------------------------------------------------
# The table's writer
# ------------------------------------------------------------------------------

def test_write_table_writes_what_the_runs_gave(tmp_path, monkeypatch):
    monkeypatch.setattr(passives, "_run_corner", _fixture_rows)
    out = tmp_path / "table.csv"
    assert passives.write_table(out) == out
    assert out.read_text() == DEFAULT.read_text()
    assert sorted(p.name for p in tmp_path.iterdir()) == ["table.csv"]


def test_write_table_keeps_the_old_table_when_the_new_does_not_load(tmp_path, monkeypatch):
    def garbled(corner):
        rows = _fixture_rows(corner)
        return rows[:1] + [dict(rows[1], vbe_v=math.nan)] + rows[2:]
    monkeypatch.setattr(passives, "_run_corner", garbled)
    out = tmp_path / "table.csv"
    out.write_text("the old table\n")
    with pytest.raises(PassivesDataError, match="vbe_v is not finite"):
        passives.write_table(out)
    assert out.read_text() == "the old table\n"
    assert sorted(p.name for p in tmp_path.iterdir()) == ["table.csv"]


# ------------------------------------------------------------------------------
# A run through signoff sim
# ------------------------------------------------------------------------------

@pytest.mark.signoff
def test_fixture_is_what_signoff_sim_gives_now(built):
    """The same simulation as the committed table's: only its 6 significant figures differ."""
    rows = passives._run_corner("tt")
    fixture = _fixture_rows("tt")
    assert [r["temp_c"] for r in rows] == [float(t) for t in KEPT_TEMPS_C]
    assert len(rows) == len(fixture)
    for new, old in zip(rows, fixture):
        assert new.keys() == old.keys()
        assert new["corner"] == old["corner"] == "tt"
        for key in passives.COLUMNS[1:]:
            assert math.isclose(new[key], old[key], rel_tol=1e-5, abs_tol=1e-12), (key, old)
