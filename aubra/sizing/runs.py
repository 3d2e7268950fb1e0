# ==============================================================================
# aubra/sizing/runs.py
# signoff sim runs and the tables written from them
# ==============================================================================
from __future__ import annotations

import re
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

ROOT      = Path(__file__).resolve().parents[2]
_RUNS_IN  = re.compile(r"runs in (\S+)$", re.MULTILINE)
_VARIABLE = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class RunError(RuntimeError):
    """A signoff sim run that did not give what it promised."""


@dataclass(frozen=True)
class Run:
    command: list[str]
    stdout:  str
    folder:  Path       # the bench's own folder at the corner
    start:   float
    seconds: float

    def fresh(self, name: str) -> Path:
        """A file the run wrote in its folder; an older one is a stale run's."""
        path = self.folder / name
        if not path.is_file() or path.stat().st_mtime < self.start - 1:
            raise RunError(f"{' '.join(self.command)} left no fresh {path}")
        return path


def signoff_version() -> str:
    """What `signoff --version` prints, e.g. 'signoff 1.6c'; a missing command is an error."""
    if shutil.which("signoff") is None:
        raise RunError("signoff is not on PATH")
    proc = subprocess.run(["signoff", "--version"], capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    out = proc.stdout.strip()
    if proc.returncode != 0 or not re.fullmatch(r"signoff \S+", out):
        raise RunError(f"signoff --version printed {out!r} (exit {proc.returncode}), not "
                       "'signoff VERSION'")
    return out


def shown(path: Path) -> str:
    """The path from the repository's root, or whole where it lies outside."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def banner_name(path: Path) -> str:
    """The path from the repository's root, or the file's own name where it lies outside, as
    a generated file's banner gives it."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else path.name


def signoff_sim(config: str, bench: str, corner: str | None, schematic: bool = True,
                out: Path | None = None, samples: int | None = None,
                variables: dict[str, str] | None = None, misses: bool = False,
                root: Path = ROOT) -> Run:
    """corner: None runs each row at its own corners, and the run's folder is the bench's; out:
    a run folder of the caller's own, so that two workers never share one; samples: the
    mismatch samples of rows that have any (0 leaves those rows out); variables: entries of
    the configuration's [vars] to set; misses: take a run whose rows miss their limits (signoff
    exits 1), for a caller that reads the bench's figures itself; root: the project to run in,
    this one or a copy of it."""
    if shutil.which("signoff") is None:
        raise RunError("signoff is not on PATH")
    command = ["signoff", "sim", config, bench] + (["--corner", corner] if corner else [])
    for name, value in (variables or {}).items():
        if not _VARIABLE.fullmatch(str(name)) or not str(value):
            raise RunError(f"cannot set [vars] entry {name!r} to {value!r}")
        command += ["-D", f"{name}={value}"]
    if schematic:
        command.append("--schematic")
    if samples is not None:
        command += ["--samples", str(samples)]
    if out is not None:
        command += ["--out", str(out)]
    start = time.time()
    proc = subprocess.run(command, cwd=root, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    seconds = time.time() - start
    where = _RUNS_IN.search(proc.stdout)
    if proc.returncode not in ((0, 1) if misses else (0,)) or not where:
        raise RunError(f"{' '.join(command)} failed (exit {proc.returncode}):\n"
                       f"{proc.stdout}{proc.stderr}")
    folder = (Path(root) / where.group(1)).resolve() / bench
    return Run(command, proc.stdout, folder / corner if corner else folder, start, seconds)


# ------------------------------------------------------------------------------
# Table files
# ------------------------------------------------------------------------------

def output_problem(path: Path) -> str | None:
    """Why a table cannot be written at path, or None."""
    path = Path(path)
    if path.is_dir():
        return f"{path} is a folder, not a file"
    if not path.parent.is_dir():
        return f"{path} is in a folder that does not exist"
    return None


def replace_checked(path: Path, text: str, check: Callable[[Path], object]) -> None:
    """Write text beside path, and let it replace path only once check reads it back."""
    path = Path(path)
    fresh = path.with_name(path.name + ".new")
    fresh.write_text(text)
    try:
        check(fresh)
    except BaseException:
        fresh.unlink()
        raise
    fresh.replace(path)
