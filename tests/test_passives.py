# ==============================================================================
# tests/test_passives.py
# Passives table's writer and its run through signoff sim
# ==============================================================================
from __future__ import annotations

import math
import sys

import pytest

from aubra.sizing import passives
from aubra.sizing.passives import DEFAULT, KEPT_TEMPS_C, PassivesDataError, load_table
from conftest import run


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


@pytest.mark.parametrize("where, words", [
    ("absent/x.csv", "is in a folder that does not exist"),
    ("folder",       "is a folder, not a file"),
])
def test_write_refuses_an_output_it_cannot_write_before_any_run(tmp_path, monkeypatch, capsys,
                                                                 where, words):
    def no_run(corner):
        raise AssertionError(f"a simulation ran at {corner}")
    monkeypatch.setattr(passives, "_run_corner", no_run)
    (tmp_path / "folder").mkdir()
    out = tmp_path / where
    before = sorted(tmp_path.rglob("*"))
    assert passives.main(["--write", "--out", str(out)]) == 1
    assert capsys.readouterr().err == f"aubra.sizing.passives: --out {out} {words}\n"
    with pytest.raises(PassivesDataError, match=words):
        passives.write_table(out)
    assert sorted(tmp_path.rglob("*")) == before


def test_write_into_an_absent_folder_exits_1_with_one_line(tmp_path):
    out = tmp_path / "absent" / "x.csv"
    proc = run([sys.executable, "-m", "aubra.sizing.passives", "--write", "--out", str(out)],
               check=False)
    assert proc.returncode == 1
    assert proc.stderr == f"aubra.sizing.passives: --out {out} is in a folder that does not exist\n"
    assert proc.stdout == "" and not out.parent.exists()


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
