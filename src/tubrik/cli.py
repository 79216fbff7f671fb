"""The `tub` command: a subcommand for each step of the flow; `compile` is the one built so far."""
from __future__ import annotations

import argparse
import sys

from tubrik.design import DesignError
from tubrik.kit import KitError
from tubrik.layout.mos import LayoutError


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="tub", description="tubrik: stacked ring oscillators on SKY130")
    steps = parser.add_subparsers(dest="step", required=True)
    build = steps.add_parser("compile", help="design point to SPICE and GDS of the cells built so far")
    build.add_argument("--design", default="designs/wakeclk.toml")
    build.add_argument("--out", default="build/wakeclk")
    args = parser.parse_args(argv)
    try:
        if args.step == "compile":
            from tubrik.compile import compile_cells
            for path in compile_cells(args.design, args.out):
                print(f"wrote {path}")
    except (DesignError, KitError, LayoutError) as error:
        print(f"tub {args.step}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
