# ==============================================================================
# tests/conftest.py
# Project root, the built cells and command runs
# ==============================================================================
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run(cmd: list[str], cwd: Path = ROOT, check: bool = True) -> subprocess.CompletedProcess:
    proc = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if check and proc.returncode != 0:
        raise AssertionError(f"{' '.join(cmd)} exited {proc.returncode}:\n{proc.stdout[-3000:]}\n"
                             f"{proc.stderr[-3000:]}")
    return proc


@pytest.fixture(scope="session")
def built() -> Path:
    """Every reference cell built into the project's build/ folder, where signoff reads it."""
    run([sys.executable, "-m", "aubra.build"])
    return ROOT / "build"


def extracted_devices(path: Path) -> list[dict]:
    """The transistors of a flat extracted SPICE netlist: terminals, model, w and l."""
    devices = []
    for line in path.read_text().splitlines():
        tok = line.split()
        if not tok or not tok[0].upper().startswith(("X", "M")) or len(tok) < 6:
            continue
        if "nfet" not in tok[5] and "pfet" not in tok[5]:
            continue
        params = dict(t.split("=", 1) for t in tok[6:] if "=" in t)
        devices.append({"d": tok[1], "g": tok[2], "s": tok[3], "b": tok[4], "model": tok[5],
                        "w": float(params["w"]), "l": float(params["l"])})
    return devices
