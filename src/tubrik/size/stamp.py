"""The hashes of tub size's inputs, so that make runs it again only when their content changed."""
from __future__ import annotations

import argparse
import hashlib
import sys
from pathlib import Path

FIRST_LINE = "# written by tubrik.size.stamp after tub size: sha256 of each input the design point was sized from"


class StampError(Exception):
    """An input is missing or the stamp is garbled."""


def digests(paths: list[Path]) -> dict[str, str]:
    found = {}
    for path in sorted(set(paths)):
        try:
            found[path.as_posix()] = hashlib.sha256(path.read_bytes()).hexdigest()
        except OSError as error:
            raise StampError(f"input {path}: {error.strerror or error}") from None
    if not found:
        raise StampError("no inputs to stamp")
    return found


def text(found: dict[str, str]) -> str:
    return "\n".join([FIRST_LINE] + [f"{digest}  {name}" for name, digest in found.items()]) + "\n"


def read(stamp: Path) -> dict[str, str]:
    """The stamp's inputs and digests; a missing stamp reads as none, a garbled line fails."""
    if not stamp.exists():
        return {}
    lines = stamp.read_text().splitlines()
    if not lines or lines[0] != FIRST_LINE:
        raise StampError(f"{stamp}: first line is not the stamp's own")
    found = {}
    for number, line in enumerate(lines[1:], start=2):
        digest, _, name = line.partition("  ")
        if len(digest) != 64 or any(c not in "0123456789abcdef" for c in digest) or not name:
            raise StampError(f"{stamp} line {number}: not 'SHA256  PATH': {line!r}")
        found[name] = digest
    return found


def changed(stamp: Path, paths: list[Path]) -> list[str]:
    """The inputs whose content differs from the stamp's, or that it lacks or no longer has."""
    kept, now = read(stamp), digests(paths)
    return sorted(name for name in set(kept) | set(now) if kept.get(name) != now.get(name))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m tubrik.size.stamp", description=__doc__)
    parser.add_argument("action", choices=("check", "write"))
    parser.add_argument("stamp")
    parser.add_argument("inputs", nargs="+")
    args = parser.parse_args(argv)
    stamp, paths = Path(args.stamp), [Path(name) for name in args.inputs]
    try:
        if args.action == "write":
            stamp.write_text(text(digests(paths)))
            return 0
        if not stamp.exists():
            digests(paths)
            print(f"stamp: no {stamp}, so tub size runs")
            return 1
        moved = changed(stamp, paths)
    except StampError as error:
        print(f"stamp: {error}", file=sys.stderr)
        return 2
    if moved:
        print(f"stamp: tub size's inputs changed since {stamp}: {', '.join(moved)}")
        return 1
    print(f"stamp: tub size's inputs are those of {stamp}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
