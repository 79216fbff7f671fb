"""Drain junction capacitance of the ring's devices, which the device tables do not hold."""
from __future__ import annotations

import argparse
import itertools
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tubrik.devices.ngspice import NgspiceError, in_parallel, run_deck
from tubrik.devices.table import CORNERS, TEMPS_C
from tubrik.kit import DEVICES, NFET, PFET, Kit
from tubrik.netlist.cells import device, diffusion

# Reverse biases of the drain junction, V: a ring node swings between its rails, so 0 to the ring voltage.
REVERSE_V = (0.0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6, 1.8)
# Two widths of one finger at the short length: area and perimeter differ in ratio, so both constants solve.
WIDTHS_UM = (1.0, 5.0)
L_UM = 0.15
VDD_V = 1.8
COMMAND = "python -m tubrik.size.junction"
COLUMNS = ("device", "corner", "temp_c", "reverse_v", "area_f_um2", "perimeter_f_um")


class JunctionError(Exception):
    """A run failed or its output lacks a capacitance; a table is missing, garbled or short."""


def tag(model: str, width_um: float, reverse_v: float) -> str:
    return f"{'n' if model == NFET else 'p'}{width_um:g}_{round(reverse_v * 1000)}"


def deck(kit: Kit, corner: str, temp_c: int) -> str:
    """One .op: each device at each width and reverse bias, gate and source on the body, the drain biased."""
    lines = [f"* junction run {corner} {temp_c} C, written by tubrik.size.junction ({COMMAND})",
             f".lib {kit.models} {corner}", f".temp {temp_c}", f"Vdd vdd 0 {VDD_V}"]
    prints = []
    for model, width_um, reverse_v in itertools.product(DEVICES, WIDTHS_UM, REVERSE_V):
        name = tag(model, width_um, reverse_v)
        rail, drain_v = ("0", reverse_v) if model == NFET else ("vdd", VDD_V - reverse_v)
        lines += [device(f"M{name}", f"d{name}", rail, rail, rail, model, width_um, L_UM, 1),
                  f"V{name} d{name} 0 {drain_v:g}"]
        prints.append(f"@m.xm{name}.m{model}[capbd]")
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print {probe}" for probe in prints]
    lines += ["quit 0", ".endc", ".end", ""]
    return "\n".join(lines)


def capacitances(log: str) -> dict[str, float]:
    """capbd in farads by tag, from the run's output; a missing or doubled value fails."""
    found = {}
    for line in log.splitlines():
        if not line.startswith("@m.xm") or "[capbd]" not in line:
            continue
        name = line.split(".", 2)[1][2:]
        try:
            value = float(line.split("=", 1)[1])
        except (IndexError, ValueError):
            raise JunctionError(f"unparsed line: {line!r}") from None
        if name in found:
            raise JunctionError(f"capbd of {name} given twice")
        found[name] = value
    return found


@dataclass(frozen=True)
class Junction:
    """Area (F/um2) and perimeter (F/um) drain capacitance against reverse bias, of one device, corner, temp."""
    device: str
    corner: str
    temp_c: int
    reverse_v: tuple
    area_f_um2: tuple
    perimeter_f_um: tuple

    def drain_f(self, w_um: float, nf: int, reverse_v: float) -> float:
        """Drain capacitance of a device as the netlister writes it (nf fingers) at one reverse bias."""
        area_um2, perimeter_um = diffusion(w_um, nf, True)
        if not self.reverse_v[0] - 1e-9 <= reverse_v <= self.reverse_v[-1] + 1e-9:
            raise JunctionError(f"reverse bias {reverse_v} V outside {self.reverse_v[0]}..{self.reverse_v[-1]} V")
        area = np.interp(reverse_v, self.reverse_v, self.area_f_um2)
        perimeter = np.interp(reverse_v, self.reverse_v, self.perimeter_f_um)
        return nf * float(area * area_um2 + perimeter * perimeter_um)

    def mean_drain_f(self, w_um: float, nf: int, swing_v: float) -> float:
        """The drain capacitance averaged over a swing of reverse bias from 0 to swing_v (charge over swing)."""
        points = np.linspace(0.0, swing_v, 9)
        return float(np.mean([self.drain_f(w_um, nf, v) for v in points]))


def solve(values: dict[str, float], model: str, corner: str, temp_c: int) -> Junction:
    """Area and perimeter constants at each bias from the two widths' capbd."""
    areas, perimeters = [], []
    for reverse_v in REVERSE_V:
        rows, right = [], []
        for width_um in WIDTHS_UM:
            name = tag(model, width_um, reverse_v)
            if name not in values:
                raise JunctionError(f"no capbd of {name} in the run ({model} {corner} {temp_c} C)")
            rows.append(diffusion(width_um, 1, True))
            right.append(values[name])
        area, perimeter = np.linalg.solve(np.array(rows), np.array(right))
        if not (area > 0 and perimeter >= 0):
            raise JunctionError(f"{model} {corner} {temp_c} C at {reverse_v} V: area {area:.3g} F/um2, "
                                f"perimeter {perimeter:.3g} F/um do not make a junction")
        areas.append(float(area))
        perimeters.append(float(perimeter))
    return Junction(model, corner, temp_c, REVERSE_V, tuple(areas), tuple(perimeters))


def run_point(kit: Kit, corner: str, temp_c: int, out: Path) -> list[Junction]:
    log = run_deck(out / "runs" / f"{corner}.{temp_c}", deck(kit, corner, temp_c))
    values = capacitances(log)
    return [solve(values, model, corner, temp_c) for model in DEVICES]


def write_table(path: Path, junctions: list[Junction], command: str) -> None:
    lines = [f"# generated by tubrik.size.junction ({command})", "\t".join(COLUMNS)]
    for junction in sorted(junctions, key=lambda j: (j.device, j.corner, j.temp_c)):
        for reverse_v, area, perimeter in zip(junction.reverse_v, junction.area_f_um2, junction.perimeter_f_um):
            lines.append(f"{junction.device}\t{junction.corner}\t{junction.temp_c}\t{reverse_v:g}\t{area:.5g}\t"
                         f"{perimeter:.5g}")
    tmp = path.with_suffix(".tmp")
    tmp.write_text("\n".join(lines) + "\n")
    tmp.rename(path)


def read_table(path) -> dict[tuple[str, str, int], Junction]:
    """The junction table, keyed (device, corner, temp_c); a garbled line or a short set fails."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise JunctionError(f"junction table {path} unreadable: {error}") from None
    lines = text.splitlines()
    if not lines or not lines[0].startswith("# generated by tubrik.size.junction"):
        raise JunctionError(f"{path}: no generator line")
    if len(lines) < 2 or tuple(lines[1].split("\t")) != COLUMNS:
        raise JunctionError(f"{path}: header is not {' '.join(COLUMNS)}")
    rows: dict = {}
    for number, line in enumerate(lines[2:], start=3):
        cells = line.split("\t")
        try:
            if len(cells) != len(COLUMNS):
                raise ValueError(f"{len(cells)} fields")
            key = (cells[0], cells[1], int(cells[2]))
            if key[0] not in DEVICES:
                raise ValueError(f"unknown device {key[0]}")
            values = tuple(float(cell) for cell in cells[3:])
            if not all(math.isfinite(value) for value in values):
                raise ValueError("not finite")
        except ValueError as error:
            raise JunctionError(f"{path}:{number}: {error}: {line!r}") from None
        rows.setdefault(key, []).append(values)
    table = {}
    for key, values in rows.items():
        values.sort()
        if tuple(v[0] for v in values) != REVERSE_V:
            raise JunctionError(f"{path}: {key} has biases {[v[0] for v in values]}, not {list(REVERSE_V)}")
        table[key] = Junction(*key, tuple(v[0] for v in values), tuple(v[1] for v in values),
                              tuple(v[2] for v in values))
    return table


def run_all(out: Path, jobs: int, command: str, corners=CORNERS, temps=TEMPS_C) -> Path:
    kit = Kit()
    out.mkdir(parents=True, exist_ok=True)
    points = list(itertools.product(corners, temps))
    found, failed = [], []
    for done, (corner, temp_c), result, error, seconds in in_parallel(
            lambda point: run_point(kit, *point, out), points, jobs, (NgspiceError, JunctionError)):
        print(f"junction: {done}/{len(points)} {corner} {temp_c} C "
              f"{'failed: ' + str(error) if error else 'done'} ({seconds:.1f} s)", flush=True)
        if error:
            failed.append(error)
        else:
            found += result
    if failed:
        raise JunctionError(f"{len(failed)} junction runs failed; the first: {failed[0]}")
    path = out / "junction.tsv"
    write_table(path, found, command)
    return path


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__.split("\n")[0])
    parser.add_argument("--out", type=Path, default=Path("build/size/junction"))
    parser.add_argument("-j", "--jobs", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        path = run_all(args.out, args.jobs, f"{COMMAND} --out {args.out} -j {args.jobs}")
    except (JunctionError, NgspiceError) as error:
        print(f"junction: {error}", file=sys.stderr)
        return 1
    print(f"junction: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
