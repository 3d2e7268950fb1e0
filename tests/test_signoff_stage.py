# ==============================================================================
# tests/test_signoff_stage.py
# Sign-off stage on a copy with one planted bug
# ==============================================================================
from __future__ import annotations

import json
import shutil
import subprocess

import pytest

from conftest import ROOT, run

PATCH = ROOT / "tests" / "faults" / "ring_too_close.patch"


def project_files() -> list[str]:
    out = run(["git", "ls-files", "-co", "--exclude-standard"]).stdout.split("\n")
    return [f for f in out if f and (ROOT / f).is_file()]


def copy_project(dest):
    """Copy the project's files, and beside them a stand-in for the shared lock made from the
    project's own copies of the locked files, so that only the planted bug can fail."""
    proj = dest / "proj"
    for f in project_files():
        (proj / f).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / f, proj / f)
    lock = dest / "shared" / "lock" / "signoff"
    lock.mkdir(parents=True)
    for f in (ROOT / "signoff").glob("*.limits.toml"):
        shutil.copy2(f, lock / f.name)
    shutil.copy2(ROOT / "signoff" / "pending", lock / "pending")
    return proj


@pytest.mark.signoff
def test_a_broken_cell_fails_the_stage_and_pending_is_still_printed(tmp_path):
    first = PATCH.read_text().splitlines()[0]
    assert "deliberate test bug" in first.lower()
    proj = copy_project(tmp_path)
    run(["patch", "-p1", "-i", str(PATCH)], cwd=proj)
    proc = subprocess.run(["make", "signoff"], cwd=proj, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    out = proc.stdout + proc.stderr
    assert proc.returncode != 0, out[-2000:]
    assert "== open items (signoff/pending) ==" in out
    assert "unbuilt:primitive:mirror" in out.split("== open items (signoff/pending) ==")[1]
    report = json.loads((proj / "build" / "signoff" / "primitives" / "report.json").read_text())
    failed = {i["name"].split("/")[0] for i in report["checks"]["drc"]["items"]
              if i["status"] == "fail"}
    assert failed == {"ref_rf_nfet_min"}, failed
    assert report["checks"]["lock"]["status"] == "pass"
    assert report["verdict"] == "FAIL"
