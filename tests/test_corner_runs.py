"""Design review, finding 6: every corner run goes through signoff sim, so no deck or template
of the project loads a process section or a corner file of the kit itself."""
from __future__ import annotations

import re
from pathlib import Path

from conftest import CASES, ROOT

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


def test_device_tables_are_made_through_signoff_sim():
    for module in ("devices.py", "passives.py"):
        src = (ROOT / "aubra" / "sizing" / module).read_text()
        assert '"signoff", "sim"' in src, module
        assert "ngspice" not in src.replace("ngspice's", ""), module
