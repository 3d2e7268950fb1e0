# ==============================================================================
# aubra/bench/__main__.py
# Command line of the benches signoff runs
# ==============================================================================
from __future__ import annotations

import argparse
import sys

from . import BenchError, corner_env, print_figures
from . import (characterise, device, gain, iref, legs, lna_startup, noise, op, p1db,
               passives, sp, startup)

BENCHES = {"device": device, "passives": passives, "characterise": characterise, "sp": sp,
           "gain": gain, "noise": noise, "p1db": p1db, "op": op, "legs": legs,
           "iref": iref, "startup": startup, "lna_startup": lna_startup}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m aubra.bench",
                                     description="Run one bench under signoff and print its "
                                                 "figures.")
    benches = parser.add_subparsers(dest="bench", required=True)
    for name, module in BENCHES.items():
        module.add_arguments(benches.add_parser(name, help=module.HELP))
    args = parser.parse_args(argv)
    try:
        figures = BENCHES[args.bench].run(corner_env(), args)
    except (BenchError, OSError) as error:
        print(f"aubra.bench {args.bench}: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
