"""Command benches for signoff: each renders one ngspice deck per run from a template, runs it
in $SIGNOFF_DIR with one thread, and prints its figures as 'name = value'.

    python3 -m aubra.bench NAME [options]

A run that cannot give every figure it promises exits non-zero with the reason: a missing
environment variable or file, an ngspice error, a figure missing, doubled, garbled or not finite.
"""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
from pathlib import Path


class BenchError(RuntimeError):
    """A bench run that did not give its figures."""


ENV = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD",
       "SIGNOFF_TEMP")


def corner_env(environ=None) -> dict:
    """The run's corner as signoff sets it; a missing variable or file is an error."""
    environ = os.environ if environ is None else environ
    missing = [k for k in ENV if not environ.get(k)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} not set "
                         "(run the bench through 'signoff sim' or 'signoff run')")
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(environ[k]).is_file():
            raise BenchError(f"{k} names {environ[k]}, which does not exist")
    if not Path(environ["SIGNOFF_DIR"]).is_dir():
        raise BenchError(f"SIGNOFF_DIR {environ['SIGNOFF_DIR']} is not a folder")
    env = {k: environ[k] for k in ENV}
    for k in ("SIGNOFF_VDD", "SIGNOFF_TEMP"):
        try:
            env[k] = float(env[k])
        except ValueError as e:
            raise BenchError(f"{k} = {environ[k]!r} is not a number") from e
    return env


# ngspice's own complaints, which void a run even when it exits 0.
_NGSPICE_ERROR = re.compile(r"^\s*(Error|error)\b.*$|^.*\bcould not find\b.*$|"
                            r"^.*\bsingular matrix\b.*$|^.*\bTimestep too small\b.*$",
                            re.MULTILINE | re.IGNORECASE)


def run_ngspice(deck: str, run_dir: Path, stem: str) -> str:
    """Write STEM.sp in run_dir, run ngspice -b on it there, and return what it printed."""
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on PATH")
    run_dir = Path(run_dir)
    path = run_dir / f"{stem}.sp"
    path.write_text(deck)
    proc = subprocess.run(["ngspice", "-b", path.name], cwd=run_dir, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)
    text = proc.stdout + proc.stderr
    (run_dir / f"{stem}.out").write_text(text)
    if proc.returncode != 0:
        raise BenchError(f"ngspice exited {proc.returncode} on {path}; see {stem}.out")
    bad = _NGSPICE_ERROR.search(text)
    if bad:
        raise BenchError(f"ngspice reported '{bad.group(0).strip()}' on {path}")
    return text


_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)\s*$")


def parse_figures(text: str, names: list[str]) -> dict[str, float]:
    """Take each named figure from 'name = value' lines; every one must appear with a finite
    number, and a figure printed twice must agree with itself."""
    if not text.strip():
        raise BenchError("the simulation printed nothing")
    found: dict[str, float] = {}
    for line in text.splitlines():
        m = _FIGURE.match(line)
        if not m or m.group(1) not in names:
            continue
        name, raw = m.groups()
        try:
            value = float(raw)
        except ValueError:
            raise BenchError(f"figure {name} is garbled: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"figure {name} is not finite: {line.strip()!r}")
        if name in found and not math.isclose(found[name], value, rel_tol=1e-5):
            raise BenchError(f"figure {name} printed twice with different values: "
                             f"{found[name]} and {value}")
        found[name] = value
    missing = [n for n in names if n not in found]
    if missing:
        raise BenchError(f"the simulation printed no {', '.join(missing)}")
    return found


def print_figures(figures: dict[str, float]) -> None:
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
