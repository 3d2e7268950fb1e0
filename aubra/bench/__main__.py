"""python3 -m aubra.bench NAME [options]: run one bench under signoff and print its figures."""
from __future__ import annotations

import argparse
import sys

from . import BenchError, corner_env, print_figures
from . import characterise, device, passives

BENCHES = {"device": device, "passives": passives, "characterise": characterise}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m aubra.bench")
    sub = ap.add_subparsers(dest="bench", required=True)
    for name, mod in BENCHES.items():
        mod.add_arguments(sub.add_parser(name, help=mod.__doc__.splitlines()[0]))
    args = ap.parse_args(argv)
    try:
        figures = BENCHES[args.bench].run(corner_env(), args)
    except BenchError as e:
        print(f"aubra.bench {args.bench}: {e}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
