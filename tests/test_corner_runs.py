# ==============================================================================
# tests/test_corner_runs.py
# Every corner run goes through signoff sim
# ==============================================================================
from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

import pytest

from aubra.sizing import devices, passives, runs
from conftest import CASES, ROOT, run

# A line that would load models on its own: .lib of any file, or an include of the kit's
# model tree.
_OWN_MODELS = re.compile(r"^\s*\.lib\b|^\s*\.inc\w*\s+\S*libs\.tech", re.IGNORECASE | re.MULTILINE)
DECK_SUFFIXES = (".sp", ".spice", ".cir", ".j2")


def own_model_loads(text: str) -> list[str]:
    return [m.group(0).strip() for m in _OWN_MODELS.finditer(text)]


def decks() -> list[Path]:
    roots = [ROOT / "aubra", CASES]
    return sorted(p for r in roots for p in r.rglob("*") if p.suffix in DECK_SUFFIXES)


def test_scanner_finds_a_planted_corner_header():
    assert own_model_loads(".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss\n")
    assert own_model_loads("* title\n.include /opt/pdk/sky130A/libs.tech/x.spice\n")
    assert not own_model_loads(".include {{ header }}\n.include {{ netlist }}\n")


def test_no_deck_or_template_loads_models_itself():
    found = decks()
    assert len(found) >= 5, "the scan found too few decks: it looks in the wrong place"
    offenders = {str(p.relative_to(ROOT)): own_model_loads(p.read_text()) for p in found}
    assert {k: v for k, v in offenders.items() if v} == {}


# ------------------------------------------------------------------------------
# The commands the table generators run
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("call, bench, error", [
    (devices.run_corner,   "characterise", devices.DeviceDataError),
    (passives._run_corner, "passives",     passives.PassivesDataError),
])
@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_device_tables_are_made_through_signoff_sim(monkeypatch, call, bench, error, corner):
    """Each run is one `signoff sim` of the bench on the schematic at the corner, from the
    project's root; a failed run is refused."""
    ran = []

    def fake(cmd, **kwargs):
        ran.append((cmd, kwargs))
        return subprocess.CompletedProcess(cmd, 1, stdout="", stderr="refused by the test")
    monkeypatch.setattr(runs.subprocess, "run", fake)
    monkeypatch.setattr(runs.shutil, "which", lambda name: f"/usr/bin/{name}")
    with pytest.raises(error, match="refused by the test"):
        call(corner)
    assert [cmd for cmd, _ in ran] == [
        ["signoff", "sim", "signoff/devices.toml", bench, "--corner", corner, "--schematic"]]
    assert Path(ran[0][1]["cwd"]) == ROOT


@pytest.mark.parametrize("module, runner, error", [
    (devices,  "run_corner",  devices.DeviceDataError),
    (passives, "_run_corner", passives.PassivesDataError),
])
@pytest.mark.parametrize("where, words", [
    ("absent/x.csv", "is in a folder that does not exist"),
    ("folder",       "is a folder, not a file"),
])
def test_a_table_generator_refuses_an_output_it_cannot_write_before_any_run(
        tmp_path, monkeypatch, capsys, module, runner, error, where, words):
    def no_run(corner):
        raise AssertionError(f"a simulation ran at {corner}")
    monkeypatch.setattr(module, runner, no_run)
    (tmp_path / "folder").mkdir()
    out = tmp_path / where
    before = sorted(tmp_path.rglob("*"))
    assert module.main(["--write", "--out", str(out)]) == 1
    assert capsys.readouterr().err == f"{module.__name__}: --out {out} {words}\n"
    with pytest.raises(error, match=words):
        module.write_table(out)
    assert sorted(tmp_path.rglob("*")) == before


@pytest.mark.parametrize("module", ["aubra.sizing.devices", "aubra.sizing.passives"])
def test_a_table_generator_into_an_absent_folder_exits_1_with_one_line(tmp_path, module):
    out = tmp_path / "absent" / "x.csv"
    proc = run([sys.executable, "-m", module, "--write", "--out", str(out)], check=False)
    assert proc.returncode == 1
    assert proc.stderr == f"{module}: --out {out} is in a folder that does not exist\n"
    assert proc.stdout == "" and not out.parent.exists()


# ------------------------------------------------------------------------------
# Entries of [vars] and runs whose rows miss
# ------------------------------------------------------------------------------

def _recording(monkeypatch, stdout: str, status: int = 0) -> list:
    ran = []

    def fake(cmd, **kwargs):
        ran.append(cmd)
        return subprocess.CompletedProcess(cmd, status, stdout=stdout, stderr="")
    monkeypatch.setattr(runs.subprocess, "run", fake)
    monkeypatch.setattr(runs.shutil, "which", lambda name: f"/usr/bin/{name}")
    return ran


def test_each_vars_entry_is_set_with_its_own_option(monkeypatch):
    ran = _recording(monkeypatch, "Not a sign-off. runs in build/x/spec\n")
    runs.signoff_sim("signoff/lna.toml", "sp", "tt", out=Path("build/x"), samples=0,
                     variables={"netlist": "build/study", "cell": "lna_core"})
    assert ran == [["signoff", "sim", "signoff/lna.toml", "sp", "--corner", "tt",
                    "-D", "netlist=build/study", "-D", "cell=lna_core", "--schematic",
                    "--samples", "0", "--out", "build/x"]]


@pytest.mark.parametrize("variables", [{"net list": "x"}, {"netlist=x": "y"}, {"": "x"},
                                       {"netlist": ""}])
def test_a_vars_entry_signoff_cannot_take_is_refused_before_any_run(monkeypatch, variables):
    ran = _recording(monkeypatch, "")
    with pytest.raises(runs.RunError, match=r"cannot set \[vars\] entry"):
        runs.signoff_sim("signoff/lna.toml", "sp", "tt", variables=variables)
    assert ran == []


@pytest.mark.parametrize("status, stdout, misses, taken", [
    (1, "row s21, missed\nruns in build/x/spec\n", True,  True),
    (1, "row s21, missed\nruns in build/x/spec\n", False, False),
    (2, "runs in build/x/spec\n",                   True,  False),
    (1, "SIGNOFF ERROR\n",                          True,  False),
])
def test_a_run_whose_rows_miss_is_taken_only_when_asked(monkeypatch, status, stdout, misses,
                                                        taken):
    _recording(monkeypatch, stdout, status)
    if taken:
        run = runs.signoff_sim("signoff/lna.toml", "sp", "tt", misses=misses)
        assert run.folder == ROOT / "build" / "x" / "spec" / "sp" / "tt"
    else:
        with pytest.raises(runs.RunError, match=f"failed \\(exit {status}\\)"):
            runs.signoff_sim("signoff/lna.toml", "sp", "tt", misses=misses)


@pytest.mark.signoff
def test_the_netlist_entry_points_signoff_at_another_folder(built, tmp_path):
    """A folder without the cell's netlist fails the run, naming that folder."""
    with pytest.raises(runs.RunError, match=re.escape(f"no file {tmp_path}/lna.spice")):
        runs.signoff_sim("signoff/lna.toml", "sp", "tt", out=tmp_path / "out", samples=0,
                         variables={"netlist": str(tmp_path)})


# ------------------------------------------------------------------------------
# The signoff version and the names of paths
# ------------------------------------------------------------------------------

def _fake_signoff(tmp_path, monkeypatch, text: str, code: int = 0) -> None:
    tool = tmp_path / "signoff"
    tool.write_text(f"#!/bin/sh\necho '{text}'\nexit {code}\n")
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", str(tmp_path))


def test_the_signoff_version_is_its_first_words(tmp_path, monkeypatch):
    _fake_signoff(tmp_path, monkeypatch, "signoff 9.9z")
    assert runs.signoff_version() == "signoff 9.9z"


@pytest.mark.parametrize("text, code", [("nokit 1.0", 0), ("signoff 9.9z", 1), ("", 0),
                                        ("signoff 9.9z extra", 0)])
def test_a_garbled_or_failed_signoff_version_is_refused(tmp_path, monkeypatch, text, code):
    _fake_signoff(tmp_path, monkeypatch, text, code)
    with pytest.raises(runs.RunError, match="not 'signoff VERSION'"):
        runs.signoff_version()


def test_a_missing_signoff_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(runs.RunError, match="signoff is not on PATH"):
        runs.signoff_version()


def test_a_path_is_named_from_the_root_inside_and_whole_or_by_name_outside(tmp_path):
    inside = ROOT / "signoff" / "lna.toml"
    assert runs.shown(inside) == runs.banner_name(inside) == "signoff/lna.toml"
    outside = tmp_path / "seeds.toml"
    assert runs.shown(outside) == str(outside.resolve())
    assert runs.banner_name(outside) == "seeds.toml"
