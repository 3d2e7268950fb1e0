"""Build every reference cell's layout (Magic) and schematic netlist, and print their sizes.

    python3 -m aubra.build [--build DIR] [CELL ...]
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .layout.geometry import LayoutError
from .layout.magic import MagicError, write_cell
from .reference import REFERENCES


def build(names: list[str], out: Path) -> list[tuple[str, str, float, float]]:
    known = {r.name: r for r in REFERENCES}
    unknown = [n for n in names if n not in known]
    if unknown:
        raise LayoutError(f"no reference cell named {', '.join(unknown)}; known: {', '.join(known)}")
    rows = []
    (out / "netlist").mkdir(parents=True, exist_ok=True)
    for ref in (known[n] for n in names) if names else REFERENCES:
        cell, spice = ref.build()
        write_cell(cell, out, origin=f" (aubra.reference: {ref.primitive})")
        (out / "netlist" / f"{cell.name}.spice").write_text(spice)
        box = cell.bbox
        rows.append((cell.name, ref.primitive, box.width / 1000, box.height / 1000))
    return rows


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m aubra.build", description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*", help="reference cells to build (default: all)")
    ap.add_argument("--build", default="build", help="build folder (default: build)")
    args = ap.parse_args(argv)
    try:
        rows = build(args.cells, Path(args.build))
    except (LayoutError, MagicError) as e:
        print(f"aubra.build: {e}", file=sys.stderr)
        return 1
    for name, prim, w, h in rows:
        print(f"{name:24s} {prim:12s} {w:8.3f} um x {h:8.3f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
