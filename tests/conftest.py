# ==============================================================================
# tests/conftest.py
# Project root, the built cells and command runs
# ==============================================================================
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
           "g": 1e9}
_PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*(?:([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)"
                    r"(meg|[fpnumkg])?|\{[^{}]+\})\s*$", re.IGNORECASE)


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


def ideal_core_env(tmp_path: Path, monkeypatch, netlist: Path) -> Path:
    """The variables signoff sets at tt for a command bench of the LNA core on netlist, a
    header of .temp alone, and a bias file without inner nets; returns the run folder."""
    from aubra.bench import lna
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    for name in [name for name in os.environ if name.startswith("SIGNOFF_")]:
        monkeypatch.delenv(name)
    for name, value in {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                        "SIGNOFF_DIR": str(run_dir), "SIGNOFF_CORNER": "tt",
                        "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27",
                        "SIGNOFF_CPAD": "1e-13"}.items():
        monkeypatch.setenv(name, value)
    bias = tmp_path / "bias.toml"
    bias.write_text((CASES / "lna_core_bias_inputs.toml").read_text()
                    .replace('nodes = ["s1", "d1"]', "nodes = []")
                    .replace("node_v    = [0.53, 1.47]", "node_v    = []"))
    monkeypatch.setattr(lna, "BIAS_FILE", str(bias))
    return run_dir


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


def deck_params(path: Path) -> dict[str, float]:
    """The deck's numeric .param lines; a line in braces is an expression and is passed over,
    any other form is refused."""
    out = {}
    for line in Path(path).read_text().splitlines():
        if not line.lower().startswith(".param"):
            continue
        m = _PARAM.match(line.strip())
        if not m:
            raise AssertionError(f"{Path(path).name}: a .param line the test cannot read: {line!r}")
        name, number, suffix = m.groups()
        if number is not None:
            out[name.lower()] = float(number) * (_SUFFIX[suffix.lower()] if suffix else 1.0)
    return out
