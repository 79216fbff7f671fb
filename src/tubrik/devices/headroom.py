"""Single-ring headroom: the voltage a current-fed three-inverter ring takes at 3 and at 10 MHz."""
from __future__ import annotations

import argparse
import itertools
import math
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from tubrik.design import Design
from tubrik.devices.ngspice import NgspiceError, in_parallel, run_deck
from tubrik.devices.table import CORNERS, TEMPS_C
from tubrik.kit import Kit
from tubrik.netlist.cells import tub_inv, tub_ring

TARGETS_MHZ = (10.0, 3.0)
COLUMNS = ("wp_um", "wn_um", "l_um", "corner", "temp_c", "target_mhz", "bias_ua", "f_mhz", "vring_v")
COMMAND = "python -m tubrik.devices.headroom"

# Search steps and tolerances a target
STEPS = 8
CONVERGED_PCT = 0.2
TOLERANCE_PCT = 1.0
# Transient timing
# A ring slower than (SETTLE_RISES + WINDOW_PERIODS + 1) / RUN_PERIODS of its target (0.775) has its current doubled.
SETTLE_RISES = 10
WINDOW_PERIODS = 20
RUN_PERIODS = 40
POINTS_A_PERIOD = 400
# Frequency or ring voltage of the window's two halves further apart than this: the ring had not settled.
DRIFT_LIMIT_PCT = 0.5

# First guess of the current, f = I / (3 C V): gate 5 fF/um2 (55 fF a node at W 7/6.8 L 0.8), overlap and junction a
# um of width, 0.9 V; within a factor 2 is enough.
GUESS_GATE_FF_UM2 = 5.0
GUESS_EDGE_FF_UM = 0.6
GUESS_VRING_V = 0.9
# d ln f / d ln I of the first step: one ring's 10/3 MHz at 4.22 times the current
GUESS_SLOPE = 0.84


class HeadroomError(Exception):
    """A run failed, printed an ngspice error, lacked a figure, missed its target, or a table is malformed."""


@dataclass(frozen=True)
class Size:
    """One ring inverter's sizes: total gate widths in um, one length for both devices, fingers each."""
    wp_um: float
    wn_um: float
    l_um: float
    fingers: int

    def design(self) -> Design:
        cells = {"tub_inv": {"wp_um": self.wp_um, "wn_um": self.wn_um, "lp_um": self.l_um, "ln_um": self.l_um,
                             "nfp": self.fingers, "nfn": self.fingers}}
        return Design(Path("<headroom>"), "wakeclk", "sky130A", 3, cells)

    @property
    def name(self) -> str:
        return f"w{self.wp_um:g}_{self.wn_um:g}_l{self.l_um:g}"


# The sizes of "A sub-uW 3-10 MHz Stacked Oscillator with a Duty-Cycle Calibrated Level Shifter", section III (two
# fingers each, as the committed design point has them), and a small ring of W 2/1 L 0.15.
SIZES = (Size(7.0, 6.8, 0.8, 2), Size(2.0, 1.0, 0.15, 1))


def tag(target_mhz: float) -> str:
    """The figure names' part for one target: 10 -> '10mhz'."""
    return f"{target_mhz:g}mhz".replace(".", "p")


def guess_a(size: Size, target_mhz: float) -> float:
    """First current of the search, A, from f = I / (3 C V) with a rough node capacitance."""
    width_um = size.wp_um + size.wn_um
    c_node_f = (GUESS_GATE_FF_UM2 * width_um * size.l_um + GUESS_EDGE_FF_UM * width_um) * 1e-15
    return 3 * c_node_f * GUESS_VRING_V * target_mhz * 1e6


def target_block(target_mhz: float, first_guess_a: float | None) -> list[str]:
    """The search for one target; the first target starts from a guess, a later one from the last target's answer."""
    t = tag(target_mhz)
    need = SETTLE_RISES + WINDOW_PERIODS + 1
    rise_a, rise_m, rise_b = SETTLE_RISES, SETTLE_RISES + WINDOW_PERIODS // 2, SETTLE_RISES + WINDOW_PERIODS
    lines = [f"* target {target_mhz:g} MHz", f"let ft = {target_mhz * 1e6:.6g}",
             f"let tstop = {RUN_PERIODS} / ft", f"let dt = 1 / ({POINTS_A_PERIOD} * ft)"]
    if first_guess_a is None:
        lines += ["* from the last target's answer along the last slope of ln f against ln I",
                  "let ib = ans_ib * exp(ln(ft / ans_f) / slope)"]
    else:
        lines += [f"let ib = {first_guess_a:.4g}", f"let slope = {GUESS_SLOPE}"]
    lines += [
        "let i0 = 0", "let f0 = 0", "let step = 0", "let ok = 0",
        f"while step < {STEPS}",
        "  alter Ib dc = $&ib",
        "  tran $&dt $&tstop uic",
        "  let tend = time[length(time) - 1]",
        "  * meas avg clips its window to a short run without an error; $&tstop gave tran 6 digits",
        "  if tend < tstop * (1 - 1e-5)",
        f'    echo "headroom: {t} step $&step at $&ib A ended at $&tend s, short of $&tstop s"',
        "    quit 1",
        "  end",
        "  let up = (v(n1) - v(n2)) gt 0",
        "  let rises = mean(up[1, length(up) - 1] gt up[0, length(up) - 2]) * (length(up) - 1)",
        "  let ok = 0",
        f"  if rises < {need - 0.5}",
        "    * too few periods for settle and window: the ring runs slow, or not at all, at this current",
        f'    echo "headroom: {t} step $&step at $&ib A gave $&rises rises, the current doubled"',
        "    let ib = 2 * ib",
        "    let i0 = 0",
        "  else",
        f"    meas tran ta when v(n1)=v(n2) rise={rise_a}",
        f"    meas tran tm when v(n1)=v(n2) rise={rise_m}",
        f"    meas tran tb when v(n1)=v(n2) rise={rise_b}",
        "    meas tran vw avg v(top) from=$&ta to=$&tb",
        "    meas tran va avg v(top) from=$&ta to=$&tm",
        "    meas tran vb avg v(top) from=$&tm to=$&tb",
        f"    let fw = {WINDOW_PERIODS} / (tb - ta)",
        f"    let fa = {WINDOW_PERIODS // 2} / (tm - ta)",
        f"    let fb = {WINDOW_PERIODS - WINDOW_PERIODS // 2} / (tb - tm)",
        "    let drift_f = 100 * abs(fa / fb - 1)",
        "    let drift_v = 100 * abs(va / vb - 1)",
        "    let ok = 1",
        f"    let bias_{t}_ua = 1e6 * ib",
        f"    let f_{t}_mhz = 1e-6 * fw",
        f"    let vring_{t}_v = vw",
        f"    let drift_{t}_pct = drift_f",
        "    if drift_v > drift_f",
        f"      let drift_{t}_pct = drift_v",
        "    end",
        f"    let steps_{t} = step + 1",
        f'    echo "headroom: {t} step $&step ib_a $&ib f_hz $&fw vring_v $&vw"',
        "    let ans_ib = ib",
        "    let ans_f = fw",
        "    * secant on ln I against ln f, its slope held to 0.3..3 and its step to a factor 4",
        "    if i0 > 0",
        "      if abs(ln(ib / i0)) > 1e-6",
        "        let slope = ln(fw / f0) / ln(ib / i0)",
        "      end",
        "    end",
        "    if slope < 0.3",
        "      let slope = 0.3",
        "    end",
        "    if slope > 3",
        "      let slope = 3",
        "    end",
        "    let ratio = exp(ln(ft / fw) / slope)",
        "    if ratio > 4",
        "      let ratio = 4",
        "    end",
        "    if ratio < 0.25",
        "      let ratio = 0.25",
        "    end",
        "    let i0 = ib",
        "    let f0 = fw",
        "    let ib = ib * ratio",
        f"    if abs(fw / ft - 1) < {CONVERGED_PCT / 100:g}",
        f"      let step = {STEPS}",
        "    end",
        "  end",
        "  destroy all",
        "  let step = step + 1",
        "end",
        "if ok > 0",
        f"  print bias_{t}_ua f_{t}_mhz vring_{t}_v drift_{t}_pct steps_{t}",
        "else",
        f'  echo "headroom: {t}: the last run gave no window"',
        "end",
    ]
    return lines


def deck(kit: Kit, size: Size, corner: str, temp_c: int, targets_mhz=TARGETS_MHZ, command: str = COMMAND) -> str:
    """One ngspice deck: the netlister's ring fed by a current source, a search for each target in turn."""
    design = size.design()
    lines = [f"* headroom run: ring {size.name} {corner} {temp_c} C, written by tubrik.devices.headroom ({command})",
             f".lib {kit.models} {corner}", f".temp {temp_c}",
             tub_inv(design, command), tub_ring(design, command),
             "* bodies on the ring's own rails: NB on the bottom rail (0), PB on the top rail",
             "Xring n1 n2 n3 top 0 0 top tub_ring",
             "* the bench's ideal current into the top rail; the bottom rail is ground",
             "Ib 0 top dc 1u",
             # uic starts n2 and n3 at 0: one edge travels from the start; with every node at 0 the ring
             # crossed 3-9 times in glitches before its period settled
             ".ic v(top)=0.9 v(n1)=0.9",
             ".control", "set num_threads=1",
             "* kept in the const plot, assigned in place, so that they outlive each destroyed tran plot"]
    names = ["ft", "tstop", "dt", "ib", "i0", "f0", "step", "ok", "slope", "ans_ib", "ans_f"]
    for target in targets_mhz:
        t = tag(target)
        names += [f"bias_{t}_ua", f"f_{t}_mhz", f"vring_{t}_v", f"drift_{t}_pct", f"steps_{t}"]
    lines += [f"let {name} = 0" for name in names]
    for index, target in enumerate(targets_mhz):
        lines += target_block(target, guess_a(size, target) if index == 0 else None)
    lines += ["quit 0", ".endc", ".end", ""]
    return "\n".join(lines)


def figures(log: str, names) -> dict[str, float]:
    """The named `name = number` figures of a run's output; a name missing, given twice or not a number fails."""
    found = {}
    for name in names:
        lines = re.findall(rf"^{re.escape(name)}\s*=(.*)$", log, re.M)
        if len(lines) != 1:
            raise HeadroomError(f"figure {name} printed {len(lines)} times, not once")
        try:
            value = float(lines[0].strip())
        except ValueError:
            raise HeadroomError(f"figure {name} is not a number: {lines[0].strip()!r}") from None
        if not math.isfinite(value):
            raise HeadroomError(f"figure {name} is {value}")
        found[name] = value
    return found


def point_rows(log: str, size: Size, corner: str, temp_c: int, targets_mhz=TARGETS_MHZ) -> list[dict]:
    """Table rows of one run's output, one a target; a target off by more than TOLERANCE_PCT fails the point."""
    if corner not in CORNERS:
        raise HeadroomError(f"unknown corner {corner!r} (known: {', '.join(CORNERS)})")
    rows = []
    for target in targets_mhz:
        t = tag(target)
        got = figures(log, [f"bias_{t}_ua", f"f_{t}_mhz", f"vring_{t}_v", f"drift_{t}_pct"])
        f_mhz = got[f"f_{t}_mhz"]
        off_pct = 100 * abs(f_mhz / target - 1)
        if off_pct > TOLERANCE_PCT:
            raise HeadroomError(f"{target:g} MHz: the search ended at {f_mhz:.5g} MHz, {off_pct:.2f} % off "
                                f"(tolerance {TOLERANCE_PCT} % after {STEPS} steps)")
        if got[f"drift_{t}_pct"] > DRIFT_LIMIT_PCT:
            raise HeadroomError(f"{target:g} MHz: window halves {got[f'drift_{t}_pct']:.3g} % apart "
                                f"(limit {DRIFT_LIMIT_PCT} %): not settled")
        if got[f"bias_{t}_ua"] <= 0 or got[f"vring_{t}_v"] <= 0:
            raise HeadroomError(f"{target:g} MHz: bias or ring voltage not positive")
        rows.append({"wp_um": size.wp_um, "wn_um": size.wn_um, "l_um": size.l_um, "corner": corner,
                     "temp_c": temp_c, "target_mhz": target, "bias_ua": got[f"bias_{t}_ua"], "f_mhz": f_mhz,
                     "vring_v": got[f"vring_{t}_v"]})
    return rows


def run_log(folder: Path, text: str) -> str:
    """Run the deck in its run folder and return ngspice's output; a failed run fails."""
    try:
        return run_deck(folder, text)
    except NgspiceError as error:
        raise HeadroomError(str(error)) from None


def run_point(kit: Kit, size: Size, corner: str, temp_c: int, out: Path, targets_mhz=TARGETS_MHZ,
              command: str = COMMAND) -> list[dict]:
    """Rows of one (size, corner, temperature), run in out/runs/{size}_{corner}_{temp}."""
    folder = out / "runs" / f"{size.name}_{corner}_{temp_c}"
    log = run_log(folder, deck(kit, size, corner, temp_c, targets_mhz, command))
    try:
        return point_rows(log, size, corner, temp_c, targets_mhz)
    except HeadroomError as error:
        raise HeadroomError(f"{folder}: {error}") from None


def row_line(row: dict) -> str:
    return "\t".join([f"{row['wp_um']:g}", f"{row['wn_um']:g}", f"{row['l_um']:g}", row["corner"],
                      f"{row['temp_c']:d}", f"{row['target_mhz']:g}", f"{row['bias_ua']:.5g}",
                      f"{row['f_mhz']:.5g}", f"{row['vring_v']:.4f}"])


def write_table(path: Path, rows: list[dict], command: str) -> Path:
    """The table, tab separated, its first line naming its generator and command."""
    text = [f"# generated by tubrik.devices.headroom ({command})", "\t".join(COLUMNS)]
    text += [row_line(row) for row in rows]
    path.write_text("\n".join(text) + "\n")
    return path


def read_table(path) -> list[dict]:
    """Rows of a headroom table; a missing file, a missing or extra column, or a garbled line fails."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise HeadroomError(f"headroom table unreadable: {error}") from None
    if len(lines) < 2 or not lines[0].startswith("#"):
        raise HeadroomError(f"{path}: no generator line and column line")
    header = lines[1].split()
    if tuple(header) != COLUMNS:
        raise HeadroomError(f"{path}: columns {' '.join(header)}, expected {' '.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise HeadroomError(f"{path}:{number}: {len(fields)} fields, expected {len(COLUMNS)}: {line!r}")
        row = dict(zip(COLUMNS, fields))
        if row["corner"] not in CORNERS:
            raise HeadroomError(f"{path}:{number}: unknown corner {row['corner']!r}")
        try:
            row["temp_c"] = int(row["temp_c"])
            for name in COLUMNS:
                if name not in ("corner", "temp_c"):
                    row[name] = float(row[name])
        except ValueError:
            raise HeadroomError(f"{path}:{number}: not a number in {line!r}") from None
        if not all(math.isfinite(row[name]) and row[name] > 0 for name in COLUMNS if name not in ("corner", "temp_c")):
            raise HeadroomError(f"{path}:{number}: a size or figure is not a positive number: {line!r}")
        rows.append(row)
    if not rows:
        raise HeadroomError(f"{path}: no rows")
    return rows


def run_all(out: Path, jobs: int, command: str, sizes=SIZES, corners=CORNERS, temps=TEMPS_C,
            kit: Kit | None = None) -> int:
    """Every point, at most `jobs` ngspice runs at once, a progress line each; the table is written only whole.

    Returns the count of failed points.
    """
    kit = kit or Kit()
    table = out / "headroom.tsv"
    table.unlink(missing_ok=True)
    points = list(itertools.product(sizes, corners, temps))
    start = time.monotonic()
    results, failed = {}, 0

    for done, (size, corner, temp_c), rows, error, seconds in in_parallel(
            lambda point: run_point(kit, *point, out, command=command), points, jobs, HeadroomError):
        label = f"[{done}/{len(points)}] {size.name} {corner} {temp_c} C"
        if error:
            failed += 1
            print(f"{label}: FAILED: {error}", flush=True)
            continue
        results[(size, corner, temp_c)] = rows
        summary = ", ".join(f"{row['target_mhz']:g} MHz {row['bias_ua']:.4g} uA {row['vring_v']:.3f} V"
                            for row in rows)
        print(f"{label}: {summary} in {seconds:.1f} s", flush=True)
    elapsed = time.monotonic() - start
    if failed:
        print(f"{failed} of {len(points)} points failed in {elapsed:.1f} s; no table written", flush=True)
        return failed
    rows = [row for point in points for row in sorted(results[point], key=lambda row: row["target_mhz"])]
    write_table(table, rows, command)
    print(f"{len(points)} points written to {table} in {elapsed:.1f} s", flush=True)
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/headroom", type=Path)
    parser.add_argument("-j", "--jobs", type=int, default=1, help="ngspice runs at once (one core each)")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("-j needs at least 1")
    args.out.mkdir(parents=True, exist_ok=True)
    command = f"{COMMAND} --out {args.out} -j {args.jobs}"
    return 1 if run_all(args.out, args.jobs, command) else 0


if __name__ == "__main__":
    sys.exit(main())
