# ==============================================================================
# tests/test_reports.py
# Sign-off report of the primitives, read after the stage
# ==============================================================================
from __future__ import annotations

import json
import tomllib

import pytest

from aubra.reference import REFERENCES
from conftest import ROOT

REPORT = ROOT / "build" / "signoff" / "primitives" / "report.json"
pytestmark = pytest.mark.reports


def load_report() -> dict:
    if not REPORT.is_file():
        pytest.fail(f"{REPORT} is missing: the sign-off stage did not run or wrote no report")
    try:
        return json.loads(REPORT.read_text())
    except json.JSONDecodeError as e:
        pytest.fail(f"{REPORT} is not JSON: {e}")


def test_the_configuration_lists_every_reference_cell():
    cfg = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    assert sorted(cfg["library"]["cells"]) == sorted(r.name for r in REFERENCES)


@pytest.mark.parametrize("check", ["drc", "lvs", "pex"])
def test_every_reference_cell_was_judged(check):
    report = load_report()
    if check not in report.get("checks", {}):
        pytest.fail(f"the report has no {check} section")
    items = {i["name"]: i["status"] for i in report["checks"][check]["items"]}
    for ref in REFERENCES:
        assert items.get(ref.name) == "pass", f"{check} on {ref.name}: {items.get(ref.name)}"
