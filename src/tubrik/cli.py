"""The `tub` command: a subcommand for each step of the flow; `compile` is the one built so far."""
from __future__ import annotations

import argparse
import sys

from tubrik.design import DesignError
from tubrik.kit import KitError
from tubrik.layout.mos import LayoutError


def joined(argv: list[str]) -> list[str]:
    """`--temps -40,27,85` as `--temps=-40,27,85`: argparse takes a value that starts with '-' for an option."""
    out, values = [], iter(argv)
    for arg in values:
        out.append(f"{arg}={next(values, '')}" if arg in ("--temps", "--corners") else arg)
    return out


def without_jobs(argv: list[str]) -> list[str]:
    """The arguments less the job count, which moves no figure: the command that generated files name."""
    out, values = [], iter(argv)
    for arg in values:
        if arg in ("-j", "--jobs"):
            next(values, None)
        elif not (arg.startswith("--jobs=") or (arg.startswith("-j") and arg[2:].isdigit())):
            out.append(arg)
    return out


def listed(text: str, kind, what: str) -> tuple:
    try:
        return tuple(kind(item) for item in text.split(",") if item != "")
    except ValueError:
        raise argparse.ArgumentTypeError(f"{what}: {text!r} is not a comma-separated list") from None


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="tub", description="tubrik: stacked ring oscillators on SKY130")
    steps = parser.add_subparsers(dest="step", required=True)
    build = steps.add_parser("compile", help="design point to SPICE and GDS of the cells built so far")
    build.add_argument("--design", default="designs/wakeclk.toml")
    build.add_argument("--out", default="build/wakeclk")
    size = steps.add_parser("size", help="the ring stack sized from the fitted models: design point and doc/sizing.md")
    size.add_argument("--spec", default="specs/wakeclk.toml")
    size.add_argument("--corners", type=lambda text: listed(text, str, "--corners"), default=None)
    size.add_argument("--temps", type=lambda text: listed(text, int, "--temps"), default=None)
    size.add_argument("--limits", default=None, help="the locked specification, if not the one the spec names")
    size.add_argument("--tables", default="build/tables")
    size.add_argument("--headroom", default="build/headroom/headroom.tsv", help="the single-ring study's table")
    size.add_argument("--junction", default=None, help="a junction table to use instead of running one")
    size.add_argument("--trials", type=int, default=None, help="instead of the spec's count (a short test run)")
    size.add_argument("--out", default="build/size")
    size.add_argument("--design", default="designs/wakeclk.toml")
    size.add_argument("--doc", default="doc")
    size.add_argument("-j", "--jobs", type=int, default=1, help="ngspice runs at once")
    argv = joined(list(sys.argv[1:] if argv is None else argv))
    args = parser.parse_args(argv)
    try:
        if args.step == "size":
            return size_step(args, argv)
        if args.step == "compile":
            from tubrik.compile import compile_cells
            for path in compile_cells(args.design, args.out):
                print(f"wrote {path}")
    except (DesignError, KitError, LayoutError) as error:
        print(f"tub {args.step}: {error}", file=sys.stderr)
        return 1
    return 0


def size_step(args, argv) -> int:
    from pathlib import Path

    from tubrik.devices.ngspice import NgspiceError
    from tubrik.devices.table import TableError
    from tubrik.size import sizing, spec
    command = "tub " + " ".join(without_jobs(argv))
    try:
        sizing_spec = spec.load(args.spec, args.corners, args.temps, args.limits)
        if args.trials is not None:
            sizing_spec.data["search"]["trials"] = args.trials
        result = sizing.run(sizing_spec, command, Path(args.tables), Path(args.headroom), Path(args.out), args.jobs,
                            log=lambda text: print(f"tub size: {text}", flush=True),
                            junction_table=Path(args.junction) if args.junction else None)
        for path in sizing.write_outputs(result, Path(args.design), Path(args.doc)):
            print(f"wrote {path}")
    except (spec.SpecError, TableError, NgspiceError, KitError, OSError, *sizing.ERRORS) as error:
        print(f"tub size: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
