# ==============================================================================
# aubra/build.py
# Build every reference cell's layout and netlist
# ==============================================================================
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .layout.geometry import LayoutError
from .layout.magic import FOLDERS, MagicError, blocking_file, write_cell
from .reference import REFERENCES


class BuildError(ValueError):
    """A build folder that cannot be written."""


def check_folder(out: Path) -> None:
    """Raise BuildError if out, a folder above it or one the build writes in it is a file."""
    if out.exists() and not out.is_dir():
        raise BuildError(f"--build {out} is a file, not a folder")
    blocker = blocking_file([out / "netlist", *(out / sub for sub in FOLDERS)])
    if blocker:
        raise BuildError(f"--build {out} needs {blocker} as a folder, but it is a file")


def build(names: list[str], out: Path) -> list[tuple[str, str, float, float]]:
    """Build the named reference cells (all if none) into out; return each one's name,
    primitive, width and height in um."""
    known = {r.name: r for r in REFERENCES}
    unknown = [n for n in names if n not in known]
    if unknown:
        raise LayoutError(f"no reference cell named {', '.join(unknown)}; known: {', '.join(known)}")
    check_folder(out)
    rows = []
    (out / "netlist").mkdir(parents=True, exist_ok=True)
    for ref in (known[n] for n in names) if names else REFERENCES:
        cell, spice = ref.build()
        write_cell(cell, out, origin=f" ({ref.primitive} reference)")
        (out / "netlist" / f"{cell.name}.spice").write_text(spice)
        box = cell.bbox
        rows.append((cell.name, ref.primitive, box.width / 1000, box.height / 1000))
    return rows


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m aubra.build",
                                 description="Build the reference cells' layouts and netlists")
    ap.add_argument("cells", nargs="*", help="reference cells to build (default: all)")
    ap.add_argument("--build", default="build", help="build folder (default: build)")
    args = ap.parse_args(argv)
    try:
        rows = build(args.cells, Path(args.build))
    except (LayoutError, MagicError, BuildError) as e:
        print(f"aubra.build: {e}", file=sys.stderr)
        return 1
    except OSError as e:
        where = f" {e.filename}" if e.filename else ""
        print(f"aubra.build: cannot write{where}: {e.strerror or e}", file=sys.stderr)
        return 1
    for name, prim, w, h in rows:
        print(f"{name:24s} {prim:12s} {w:8.3f} um x {h:8.3f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
