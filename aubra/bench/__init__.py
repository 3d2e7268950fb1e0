# ==============================================================================
# aubra/bench/__init__.py
# Environment, ngspice runs and figures of the benches
# ==============================================================================
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
from pathlib import Path


class BenchError(RuntimeError):
    """A run that cannot give every figure it promises."""


# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

ENV = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD",
       "SIGNOFF_TEMP")


def corner_env(environ=None) -> dict:
    """The run's corner as signoff sets it: paths absolute, SIGNOFF_VDD and SIGNOFF_TEMP
    finite floats, the supply positive."""
    environ = os.environ if environ is None else environ
    missing = [name for name in ENV if not environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} not set "
                         "(run the bench through 'signoff sim' or 'signoff run')")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(environ[name]).is_file():
            raise BenchError(f"{name} names {environ[name]}, which does not exist")
    if not Path(environ["SIGNOFF_DIR"]).is_dir():
        raise BenchError(f"SIGNOFF_DIR {environ['SIGNOFF_DIR']} is not a folder")
    env = {name: environ[name] for name in ENV}
    # Make the paths absolute: ngspice runs in SIGNOFF_DIR, where a relative include is lost
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        env[name] = str(Path(env[name]).absolute())
    for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP"):
        try:
            env[name] = float(environ[name])
        except ValueError:
            raise BenchError(f"{name} = {environ[name]!r} is not a number") from None
        if not math.isfinite(env[name]):
            raise BenchError(f"{name} = {environ[name]!r} is not finite")
    if env["SIGNOFF_VDD"] <= 0:
        raise BenchError(f"SIGNOFF_VDD = {environ['SIGNOFF_VDD']!r} is not positive")
    return env


def check_positive(option: str, value: float) -> None:
    if not math.isfinite(value):
        raise BenchError(f"{option} {value:.10g} is not finite")
    if value <= 0:
        raise BenchError(f"{option} {value:.10g} is not positive")


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

# ngspice's own complaints, which void a run even when it exits 0
_NGSPICE_ERROR = re.compile(r"^\s*(Error|error)\b.*$|^.*\bcould not find\b.*$|"
                            r"^.*\bsingular matrix\b.*$|^.*\bTimestep too small\b.*$",
                            re.MULTILINE | re.IGNORECASE)
_TEMPERATURE   = re.compile(r"Doing analysis at TEMP\s*=\s*(\S+)")


def check_temperature(text: str, temp_c: float, sweep_c=()) -> None:
    """Raise unless ngspice reports its analyses, every one at temp_c or at one of the
    deck's own sweep_c."""
    temperatures = _TEMPERATURE.findall(text)
    if not temperatures:
        raise BenchError("ngspice printed no analysis temperature")
    for printed in sorted(set(temperatures)):
        try:
            value = float(printed)
        except ValueError:
            raise BenchError(f"ngspice's analysis temperature {printed!r} is garbled") from None
        if not any(math.isclose(value, t, rel_tol=0, abs_tol=1e-6) for t in (temp_c, *sweep_c)):
            where = f" or on its sweep of {len(sweep_c)} points" if sweep_c else ""
            raise BenchError(f"ngspice ran at {printed} C, the corner is at {temp_c} C{where}")


def run_ngspice(deck: str, run_dir: Path, stem: str, temp_c: float, sweep_c=()) -> str:
    """Write STEM.sp in run_dir, run ngspice -b on it there, and return what it printed once
    its analyses are known to have run at temp_c, or at the deck's own sweep_c."""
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
    check_temperature(text, temp_c, tuple(sweep_c))
    return text


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

_KIT_DEVICE = re.compile(r"^x(\S+)\s+(?:\S+\s+){4}sky130_fd_pr__(\S+)", re.IGNORECASE)


def kit_devices(text: str, cell: str) -> dict[str, tuple[str, str]]:
    """Each four-terminal kit device of .subckt cell, by its name less the x, lower case:
    (kit model less sky130_fd_pr__, its whole line)."""
    inside, found = False, {}
    for line in text.splitlines():
        tokens = line.split()
        if not tokens:
            continue
        head = tokens[0].lower()
        if head == ".subckt" and len(tokens) > 1 and tokens[1] == cell:
            inside = True
        elif head == ".ends" and inside:
            return found
        elif inside:
            match = _KIT_DEVICE.match(line.strip())
            if match:
                found[match.group(1).lower()] = (match.group(2).lower(), line.strip())
    raise BenchError(f"the netlist holds no whole .subckt {cell}")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)\s*$")


def parse_figures(text: str, names: list[str]) -> dict[str, float]:
    """Each named figure from 'name = value' lines, finite; one printed twice must agree."""
    if not text.strip():
        raise BenchError("the simulation printed nothing")
    found: dict[str, float] = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, raw = match.groups()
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
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the simulation printed no {', '.join(missing)}")
    return found


def read_wrdata(path: Path, head_check) -> tuple[list[str], list[list[float]]]:
    """The header of vector names and the rows of a table that ngspice's wrdata wrote with
    wr_vecnames; head_check raises unless the header is the one expected."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"ngspice wrote no {path.name}")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines()
             if line.strip()]
    if not lines:
        raise BenchError(f"{path.name} is empty")
    head = lines[0]
    head_check(head)
    rows = []
    for fields in lines[1:]:
        if len(fields) != len(head):
            raise BenchError(f"{path.name}: a row of {len(fields)} columns under {len(head)} "
                             f"names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise BenchError(f"{path.name}: garbled row {' '.join(fields)[:80]!r}") from None
    return head, rows


def write_whole(path: Path, text: str) -> None:
    """Write text beside path, then rename it there: a failed write leaves no half file."""
    fresh = path.with_name(path.name + ".new")
    try:
        fresh.write_text(text)
        os.replace(fresh, path)
    finally:
        fresh.unlink(missing_ok=True)


def spice_number(x: float) -> str:
    """A number as ngspice reads it and a designer writes it: 1e9, not 1e+09."""
    return f"{x:g}".replace("e+0", "e").replace("e+", "e")


def print_figures(figures: dict[str, float]) -> None:
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
