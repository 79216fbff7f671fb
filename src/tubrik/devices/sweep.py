"""Device tables: ngspice DC sweeps of the kit's nfet_01v8 and pfet_01v8 over Vgs, Vds and Vsb."""
from __future__ import annotations

import argparse
import itertools
import sys
import time
from pathlib import Path

import numpy as np

from tubrik.devices.ngspice import NgspiceError, in_parallel, run_deck
from tubrik.devices.table import COLUMNS, CORNERS, TEMPS_C, TableError, table_name, write_table
from tubrik.kit import DEVICES, PFET, Kit

# Lengths from the kit's minimum (read from the kit, checked in lengths_um) to 4 um; 0.8 is the paper's.
LENGTHS_UM = (0.15, 0.18, 0.25, 0.5, 0.8, 1.0, 2.0, 4.0)
# One width for every table: the figures are per um of it; narrow devices bin differently (doc/devices.md).
W_UM = 5.0
VGS_STEP_V = 0.025
VGS_MAX_V = 1.8
# Fine steps at low Vds, where the subthreshold factor (1 - exp(-Vds / Vt)) changes.
VDS_V = (0.025, 0.05, 0.075, 0.1, 0.15, 0.2, 0.3, 0.45, 0.6, 0.9, 1.2, 1.5, 1.8)
# Upper-level nfets on the substrate see their ring's lower rail as source-to-body voltage.
VSB_V = (0.0, 0.3, 0.6, 0.9)
# Solver options of every table run and of the tests' second simulation.
OPTIONS = "gmin=1e-15 abstol=1e-18 reltol=1e-6"
# BSIM4 operating-point values read from the inner device of the kit's subcircuit, in this order.
PARAMS = ("gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cgso", "cgdo", "cgbo", "vth")

class SweepError(Exception):
    """A sweep run failed, printed an ngspice error, or gave output of the wrong shape."""


def vgs_v() -> np.ndarray:
    steps = round(VGS_MAX_V / VGS_STEP_V)
    return np.round(np.arange(steps + 1) * VGS_STEP_V, 6)


def lengths_um(kit: Kit, device: str) -> tuple[float, ...]:
    """The sweep's lengths, after checking the first is the kit's minimum for the device."""
    lmin = kit.minima_um(device)[1]
    if abs(LENGTHS_UM[0] - lmin) > 1e-9:
        raise SweepError(f"first length {LENGTHS_UM[0]} um is not the kit's minimum {lmin} um of {device}")
    return LENGTHS_UM


def inner(index: int, device: str) -> str:
    """The BSIM4 instance inside the kit's subcircuit of device instance XM{index}."""
    return f"@m.xm{index}.m{device}"


def deck(kit: Kit, device: str, corner: str, temp_c: int, lengths: tuple[float, ...]) -> str:
    """One ngspice deck: every length on shared sources, a DC sweep of Vgs for each (Vsb, Vds), written to out.txt."""
    # a pfet is swept with every voltage of the nfet's sign turned over; its table holds magnitudes
    sign = -1 if device == PFET else 1
    lines = [f"* device table run: {device} {corner} {temp_c} C, written by tubrik.devices.sweep",
             f".lib {kit.models} {corner}", f".temp {temp_c}",
             # default gmin (1e-12 S) across the junctions adds pA to fA-level drain currents, and at the default
             # abstol (1 pA) a sweep step stops with currents below 1 pA up to 2 times off (ss -40 C pfet)
             f".option {OPTIONS}",
             "Vg g 0 0", "Vd d 0 0", "Vb b 0 0"]
    for index, length in enumerate(lengths):
        lines += [f"Vi{index} d d{index} 0", f"XM{index} d{index} g 0 b {device} w={W_UM:g} l={length:g}"]
    vectors = [f"i(Vi{index})" for index in range(len(lengths))]
    vectors += [f"{inner(index, device)}[{param}]" for index in range(len(lengths)) for param in PARAMS]
    lines += [".control", "set num_threads=1", "set appendwrite", "set wr_singlescale",
              "save " + " ".join(vectors)]
    for vsb, vds in itertools.product(VSB_V, VDS_V):
        lines += [f"alter Vb dc = {-sign * vsb:g}", f"alter Vd dc = {sign * vds:g}",
                  f"dc Vg 0 {sign * VGS_MAX_V:g} {sign * VGS_STEP_V:g}",
                  "wrdata out.txt " + " ".join(vectors), "destroy all"]
    lines += ["quit 0", ".endc", ".end", ""]
    return "\n".join(lines)


def table_rows(raw: np.ndarray, device: str, lengths: tuple[float, ...]) -> np.ndarray:
    """Rows of the table (COLUMNS) from the run's out.txt, per um of width, voltages and values as magnitudes."""
    vgs = vgs_v()
    points = len(VSB_V) * len(VDS_V) * len(vgs)
    width = 1 + len(lengths) * (1 + len(PARAMS))
    if raw.ndim != 2 or raw.shape != (points, width):
        raise SweepError(f"sweep output has shape {raw.shape}, expected ({points}, {width})")
    if not np.allclose(np.abs(raw[:, 0]), np.tile(vgs, len(VSB_V) * len(VDS_V)), atol=1e-9):
        raise SweepError("sweep output's Vgs column is not the swept grid in order")
    if not np.all(np.isfinite(raw)):
        raise SweepError("sweep output holds a value that is not a number")
    grid = np.array([(vsb, vds, vg) for vsb, vds in itertools.product(VSB_V, VDS_V) for vg in vgs])
    rows = []
    for index, length in enumerate(lengths):
        base = 1 + len(lengths) + index * len(PARAMS)
        value = dict(zip(PARAMS, raw[:, base:base + len(PARAMS)].T))
        figures = {
            "l_um": np.full(points, length), "vgs_v": grid[:, 2], "vds_v": grid[:, 1], "vsb_v": grid[:, 0],
            "id_a_um": np.abs(raw[:, 1 + index]) / W_UM,
            "gm_s_um": value["gm"] / W_UM, "gds_s_um": value["gds"] / W_UM, "gmb_s_um": value["gmbs"] / W_UM,
            # BSIM4's cgg, cgs and cgd are the intrinsic transcapacitances; the overlaps come apart
            "cgg_f_um": (value["cgg"] + value["cgso"] + value["cgdo"] + value["cgbo"]) / W_UM,
            "cgs_f_um": (value["cgso"] - value["cgs"]) / W_UM,
            "cgd_f_um": (value["cgdo"] - value["cgd"]) / W_UM,
            "vth_v": np.abs(value["vth"]),
        }
        rows.append(np.column_stack([figures[name] for name in COLUMNS]))
    return np.vstack(rows)


def run_one(kit: Kit, device: str, corner: str, temp_c: int, out: Path) -> Path:
    """Run one (device, corner, temperature) in its own folder; returns the table file it wrote."""
    lengths = lengths_um(kit, device)
    folder = out / "runs" / table_name(device, corner, temp_c).removesuffix(".tbl")
    (folder / "out.txt").unlink(missing_ok=True)
    try:
        run_deck(folder, deck(kit, device, corner, temp_c, lengths))
    except NgspiceError as error:
        raise SweepError(str(error)) from None
    try:
        raw = np.loadtxt(folder / "out.txt", ndmin=2)
    except (OSError, ValueError) as error:
        raise SweepError(f"{folder}: sweep output unreadable: {error}") from None
    rows = table_rows(raw, device, lengths)
    command = "python -m tubrik.devices.sweep"
    return write_table(out / table_name(device, corner, temp_c), rows, device, corner, temp_c, W_UM, command)


def run_all(out: Path, jobs: int, devices=DEVICES, corners=CORNERS, temps=TEMPS_C, kit: Kit | None = None) -> int:
    """Every run, at most `jobs` at once, a progress line each; returns the count of failed runs."""
    kit = kit or Kit()
    points = list(itertools.product(devices, corners, temps))
    start = time.monotonic()
    failed = 0

    for done, (device, corner, temp_c), path, error, seconds in in_parallel(
            lambda point: run_one(kit, *point, out), points, jobs, (SweepError, TableError)):
        if error:
            failed += 1
            print(f"[{done}/{len(points)}] {device} {corner} {temp_c} C: FAILED: {error}", flush=True)
        else:
            print(f"[{done}/{len(points)}] {device} {corner} {temp_c} C: {path.name} in {seconds:.1f} s", flush=True)
    print(f"{len(points) - failed} of {len(points)} runs written to {out} in {time.monotonic() - start:.1f} s")
    return failed


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m tubrik.devices.sweep", description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/tables", type=Path)
    parser.add_argument("-j", "--jobs", type=int, default=1, help="ngspice runs at once (one core each)")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("-j needs at least 1")
    args.out.mkdir(parents=True, exist_ok=True)
    return 1 if run_all(args.out, args.jobs) else 0


if __name__ == "__main__":
    sys.exit(main())
