# ==============================================================================
# aubra/build.py
# Build the reference cells and the blocks' schematics
# ==============================================================================
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .blocks import bias, front_end, lna
from .blocks.bias import LegsDataError
from .blocks.lna import BlockError
from .layout.geometry import LayoutError
from .sizing.budget import BudgetError
from .sizing.devices import DeviceDataError
from .sizing.input_stage import SizingError
from .sizing.lna_model import LimitsError
from .sizing.passives import PassivesDataError
from .layout.magic import FOLDERS, MagicError, blocking_file, write_cell
from .reference import REFERENCES

# Schematics of the blocks and the files beside them, drawn from their sizing sources;
# their layouts come later
BLOCKS = {"lna_core": lambda: {"lna_core.spice":     lna.netlist(lna.core()),
                               "lna_core.bias.toml": lna.bias_file(lna.core())},
          "bias":     lambda: {"bias.spice":         bias.netlist(bias.block())},
          "lna":      lambda: {"lna.spice":          front_end.netlist(lna.core(),
                                                                       bias.block())}}


class BuildError(ValueError):
    """A build folder that cannot be written."""


def check_folder(out: Path) -> None:
    """Raise BuildError if out, a folder above it or one the build writes in it is a file."""
    if out.exists() and not out.is_dir():
        raise BuildError(f"--build {out} is a file, not a folder")
    blocker = blocking_file([out / "netlist", *(out / sub for sub in FOLDERS)])
    if blocker:
        raise BuildError(f"--build {out} needs {blocker} as a folder, but it is a file")


def build(names: list[str], out: Path) -> list[tuple[str, str]]:
    """Build the named reference cells and block schematics (all if none) into out; return
    each one's name and a line on what was built."""
    known = {r.name: r for r in REFERENCES}
    unknown = [n for n in names if n not in known and n not in BLOCKS]
    if unknown:
        raise LayoutError(f"no reference cell or block named {', '.join(unknown)}; known: "
                          f"{', '.join([*known, *BLOCKS])}")
    check_folder(out)
    rows = []
    (out / "netlist").mkdir(parents=True, exist_ok=True)
    for ref in (known[n] for n in names if n in known) if names else REFERENCES:
        cell, spice = ref.build()
        write_cell(cell, out, origin=f" ({ref.primitive} reference)")
        (out / "netlist" / f"{cell.name}.spice").write_text(spice)
        box = cell.bbox
        rows.append((cell.name, f"{ref.primitive:12s} {box.width / 1000:8.3f} um x "
                                f"{box.height / 1000:8.3f} um"))
    for name in (n for n in names if n in BLOCKS) if names else BLOCKS:
        views = BLOCKS[name]()
        for file, text in views.items():
            (out / "netlist" / file).write_text(text)
        devices = sum(1 for line in views[f"{name}.spice"].splitlines() if line.startswith("X"))
        rows.append((name, f"{'schematic':12s} {devices} device lines"))
    return rows


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m aubra.build",
                                 description="Build the reference cells' layouts and netlists")
    ap.add_argument("cells", nargs="*",
                    help="reference cells and block schematics to build (default: all)")
    ap.add_argument("--build", default="build", help="build folder (default: build)")
    args = ap.parse_args(argv)
    try:
        rows = build(args.cells, Path(args.build))
    except (LayoutError, MagicError, BuildError, BlockError, SizingError, BudgetError,
            DeviceDataError, PassivesDataError, LimitsError, LegsDataError) as e:
        print(f"aubra.build: {e}", file=sys.stderr)
        return 1
    except OSError as e:
        where = f" {e.filename}" if e.filename else ""
        print(f"aubra.build: cannot write{where}: {e.strerror or e}", file=sys.stderr)
        return 1
    for name, line in rows:
        print(f"{name:24s} {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
