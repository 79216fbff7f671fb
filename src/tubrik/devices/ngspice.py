"""ngspice batch runs, each in its own run folder with its output kept, a failed run refused; many at once."""
from __future__ import annotations

import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

# Lines of ngspice's output that mean the run cannot be trusted, though it may still exit 0.
ERROR_LINE = re.compile(r"^(.*\berror\b.*|.*simulation\(s\) aborted.*|.*singular matrix.*|.*timestep too small.*)$",
                        re.I | re.M)


class NgspiceError(Exception):
    """ngspice did not run, exited nonzero, or printed an error."""


def run_deck(folder: Path, text: str) -> str:
    """Write deck.sp into the folder, run `ngspice -b` there, keep its output in run.log and return it."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").unlink(missing_ok=True)
    (folder / "deck.sp").write_text(text)
    try:
        run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise NgspiceError(f"{folder}: ngspice did not run: {error}") from None
    log = run.stdout + run.stderr
    (folder / "run.log").write_text(log)
    if run.returncode != 0:
        raise NgspiceError(f"{folder}: ngspice exit code {run.returncode}")
    found = ERROR_LINE.search(log)
    if found:
        raise NgspiceError(f"{folder}: ngspice printed: {found[0].strip()}")
    return log


def in_parallel(work, points, jobs: int, errors):
    """work(point) for every point, at most `jobs` at once (one ngspice run each); yields, as each run finishes,
    (runs finished, point, result, error, seconds), the error one of `errors` or None."""
    def one(point):
        began = time.monotonic()
        try:
            return point, work(point), None, time.monotonic() - began
        except errors as error:
            return point, None, error, time.monotonic() - began

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(one, point) for point in points]
        for done, future in enumerate(as_completed(futures), start=1):
            yield (done, *future.result())
