"""tub size: the whole sizing step, from the device tables to designs/wakeclk.toml and doc/sizing.md."""
from __future__ import annotations

import math
import re
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

from tubrik.devices.fit import vt_v
from tubrik.devices.ngspice import in_parallel
from tubrik.devices.headroom import read_table as read_headroom
from tubrik.devices.table import Tables
from tubrik.kit import NFET, PFET, Kit
from tubrik.netlist.cells import device
from tubrik.size import allowance, junction, lock, mirror, modes, noise, shifter, spread
from tubrik.size import stack as stack_deck
from tubrik.size.candidate import Inverter, Stack
from tubrik.size.ring import DeviceModels, RingModelError, mirror_vsd_sat_v, ring_point, stack_point
from tubrik.size.search import Calibration, Judge, chosen, least_breach, pareto, run_search
from tubrik.size.search import ls_level as search_ls_level
from tubrik.size.spec import Spec

MHZ = 1e6


class SizingError(Exception):
    """A step of the sizing could not give its figures."""


# Every way a step of the sizing can fail; tub size reports it and exits 1.
ERRORS = (SizingError, RingModelError, spread.SpreadError, junction.JunctionError, shifter.ShifterError,
          noise.NoiseError, lock.LockError, stack_deck.StackError, modes.ModesError, allowance.AllowanceError,
          mirror.MirrorError)


@dataclass
class LockCase:
    """One simulated Monte Carlo lock case and what the model made of it."""
    name: str
    stack: Stack
    coupling_ff: float
    topology: str
    target_mhz: float
    bias_ua: float
    share: float
    samples: int
    spreads_pct: list
    model_free_share: float
    fitted_range: float | None = None
    seconds: float = 0.0


@dataclass
class Result:
    spec: Spec
    command: str
    evaluations: list
    front: list
    chosen: object
    calibration: Calibration
    lock_cases: list
    modes: object                 # the start-mode study on the chosen ring sizing (tubrik.size.modes)
    shifter_rows: dict            # option -> corner -> figures
    noise_point: object
    model_check: dict
    headroom_check: list
    timings: dict = field(default_factory=dict)
    four_rings: str = ""
    judge: object = None
    noise_white: object = None    # the noise point's white-only run beside noise_point's run with flicker
    mirror: object = None         # the bias mirror's sizing, DC against itself unfiltered, power-ups (MirrorStep)


def reference_inverter(spec: Spec, section: str) -> Inverter:
    l_um = spec.number(section, "ref_l_um", low=0.0)
    return Inverter(spec.number(section, "ref_wp_um", low=0.0), spec.number(section, "ref_wn_um", low=0.0),
                    l_um, l_um, 1, 1)


def lock_samples(spec: Spec) -> int:
    given = spec.section("lock").get("samples")
    return spec.number("lock", "samples", int, 1) if given is not None else spec.limits.lock_samples


def simulated_lock(models: DeviceModels, spec: Spec, name: str, stack: Stack, coupling_ff: float, topology: str,
                   target_mhz: float, out: Path, jobs: int, load: str = "", log=None) -> LockCase:
    """The stack's bias for the target on the nominal schematic, then its Monte Carlo lock share."""
    coupling = stack_deck.Coupling.of(topology, coupling_ff, stack) if coupling_ff else None
    began = time.monotonic()
    predicted = stack_point(models, stack, "tt", 27, target_mhz * MHZ)
    found = stack_deck.bias_for_mhz(stack, coupling, target_mhz, "tt", 27, out / name / "bias",
                                    guess_a=predicted.column_a * stack.columns, load=load)
    run = lock.mc_lock(stack, coupling, found.bias_a, corner="tt", temp_c=27, samples=lock_samples(spec),
                       seed=spec.number("lock", "seed", int, 0), jobs=jobs, out=out / name / "mc",
                       f_mhz=found.f_mhz, rail_v=found.rail_v, load=load, progress=lock_progress(name, log))
    at = ring_point(models, stack.inverter, stack.stages, "tt", 27, target_mhz * MHZ)
    sens = spread.sensitivity(models, stack, "tt", 27, at.ring_v)
    free = spread.free_spreads(stack.levels, stack.columns, sens.sigma_eps, sens.s)
    samples = len(run.samples)
    # a sample whose rings do not all oscillate has no spread: it counts as unlocked, shown as 100 %
    spreads = [value if value is not None else 100.0 for value in run.spreads_pct]
    return LockCase(name, stack, coupling_ff, topology, target_mhz, found.bias_a * 1e6, run.share_locked,
                    samples, spreads, spread.locked_share(free, 0.0),
                    spread.fitted_lock_range(free, run.share_locked, samples), time.monotonic() - began)


def lock_progress(name: str, log):
    """A line a finished sample of a lock case: its count, seed and verdict."""
    if log is None:
        return None

    def line(done, total, seed, sample, error, seconds):
        state = f"failed ({error})" if error else f"locked {int(sample.locked)}"
        log(f"lock case {name}: sample {done} of {total}, seed {seed}, {state} in {seconds:.0f} s")
    return line


def calibrate(models: DeviceModels, spec: Spec, out: Path, jobs: int, log) -> tuple[Calibration, dict, object, list]:
    """The simulated points that the models need: shifter currents, the noise correction, the lock ranges."""
    corners = spec.corners
    high = spec.number("targets", "f_high_mhz", low=0.0)
    # the level shifter's first cuts, driven by level 2's ring of the reference inverter at about 10 MHz
    ref = reference_inverter(spec, "shifter")
    v_low, bias = {}, {}
    for corner in corners:
        at = ring_point(models, ref, 3, corner, 27, high * MHZ)
        v_low[corner], bias[corner] = at.ring_v, at.current_a
    shifter_rows = {}
    for option in spec.choices("search", "shifter", str, tuple(shifter.OPTIONS)):
        log(f"shifter first cut {option} at {', '.join(corners)}")
        shifter_rows[option] = shifter.shifter_currents(shifter.OPTIONS[option], ref, v_low, bias, corners=corners,
                                                        temp_c=27, jobs=jobs, out=out / "shifter" / option)
    # the noise model's one simulated point
    ref = reference_inverter(spec, "noise")
    at = ring_point(models, ref, 3, "tt", 27, high * MHZ)
    # the ring's own current for the target on the schematic, so that the noisy run's window fits its periods
    found = stack_deck.bias_for_mhz(Stack(1, 1, 3, ref), None, high, "tt", 27, out / "noise" / "bias",
                                    guess_a=at.current_a)
    log(f"noise point: {ref.name} at {found.bias_a * 1e9:.4g} nA ({found.f_mhz:.3f} MHz), tt 27 C, white only and "
        "with flicker")
    seed, periods = spec.number("noise", "seed", int, 0), spec.number("noise", "periods", int, 1)
    points, failures = {}, []
    for _, flicker, point, error, _ in in_parallel(
            lambda flicker: noise.simulated_pn(ref, 3, found.bias_a, "tt", 27, out / "noise", seed, periods,
                                               f_guess_hz=found.f_mhz * MHZ, flicker=flicker,
                                               vring_v=found.rail_v[0]),
            (False, True), jobs, noise.NoiseError):
        if error:
            failures.append(str(error))
        points[flicker] = point
    if failures:
        raise noise.NoiseError("; ".join(failures))
    noise_point, white_point = points[True], points[False]
    # lock cases: rings in series, rings on shared rails, then coupled
    ref = reference_inverter(spec, "lock")
    cases = []
    for name, levels, columns in (("series", 2, 1), ("shared", 1, 2)):
        log(f"lock case {name}: {levels} x {columns} of {ref.name}, {lock_samples(spec)} samples")
        cases.append(simulated_lock(models, spec, name, Stack(levels, columns, 3, ref), 0.0, "chain", high,
                                    out / "lock", jobs, log=log))
    series, shared = cases[0].fitted_range, cases[1].fitted_range
    cap_ff = spec.number("lock", "ref_coupling_ff", low=0.0)
    beta = {}
    for topology in spec.choices("search", "topology", str):
        log(f"lock case coupled {topology} {cap_ff:g} fF: 2 x 2 of {ref.name}")
        case = simulated_lock(models, spec, f"coupled_{topology}", Stack(2, 2, 3, ref), cap_ff, topology, high,
                              out / "lock", jobs, log=log)
        cases.append(case)
        at = ring_point(models, ref, 3, "tt", 27, high * MHZ)
        beta[topology] = spread.fitted_beta(case.fitted_range, shared, cap_ff, at.node_cap_f)
    divider_ua = divider_current_ua(models, spec)
    calibration = Calibration(series, shared, beta, noise_point.alpha,
                              {option: {corner: {"sinv_ua": row["sinv_ua"], "buf_ua": row["buf_ua"]}
                                        for corner, row in rows.items()} for option, rows in shifter_rows.items()},
                              divider_ua, spec.number("budget", "ea_na", low=0.0) / 1e3,
                              noise_point.flicker_model)
    return calibration, shifter_rows, (noise_point, white_point), cases


def divider_current_ua(models: DeviceModels, spec: Spec) -> float:
    """tub_div's current at tt 27 C: a diode-connected pfet with 0.9 V across it."""
    table = models.table("sky130_fd_pr__pfet_01v8", "tt", 27)
    half = spec.limits.vdd_v / 2
    return table.value("id_a_um", spec.number("budget", "divider_l_um", low=0.0), half, half) \
        * spec.number("budget", "divider_w_um", low=0.0) * 1e6


def mirror_of(spec: Spec, evaluation) -> stack_deck.Mirror:
    return stack_deck.Mirror(spec.number("mirror", "unit_w_um", low=0.0), spec.number("mirror", "l_um", low=0.0),
                             evaluation.candidate.k)


def chosen_coupling(result) -> stack_deck.Coupling:
    return result.modes.chosen.candidate.coupling


# Model against the schematic's transient: a factor of 2 in frequency or current, or a ring voltage off by a third,
# must fail.
CHECK_RATIO = 1.4
CHECK_RING_V = 0.1
STEP_ZERO = re.compile(r"^stack search: step 0 ib_a (\S+) f_hz (\S+)", re.M)


def check_agrees(model: dict) -> dict:
    """Which of the model's figures agree with the transient's, by CHECK_RATIO and CHECK_RING_V."""
    def within(a, b):
        return a > 0 and b > 0 and abs(math.log(a / b)) <= math.log(CHECK_RATIO)
    return {"f": within(model["f_model_mhz"], model["f_sim_mhz"]),
            "current": within(model["stack_current_model_ua"], model["bias_sim_ua"]),
            "ring_v": len(model["ring_sim_v"]) == len(model["ring_model_v"]) and all(
                abs(a - b) <= CHECK_RING_V for a, b in zip(model["ring_sim_v"], model["ring_model_v"]))}


def model_check(models: DeviceModels, spec: Spec, evaluation, out: Path, coupling: stack_deck.Coupling | None = None,
                layout: allowance.Layout | None = None, wiring: list | None = None) -> dict:
    """The model at the chosen point against one transient of the schematic, tt 27 C, the high target: the
    frequency that the model's current gives (the search's first step runs at it), the current that the target
    needs, and each level's ring voltage there; the schematic carries the model's layout allowance. Then the
    headroom where the model leaves the least, on the bare schematic and with the layout allowance of the extracted
    cells on every ring node."""
    candidate = evaluation.candidate
    stack = candidate.stack
    high = spec.number("targets", "f_high_mhz")
    load = shifter_load(evaluation, spec)
    model_load = load
    if layout is not None:
        model_ff = layout.model_ff(stack.inverter)
        model_load = "\n".join([load, allowance.load_lines(allowance.uniform_ff(stack, model_ff),
                                                             f"the search model's layout allowance, "
                                                             f"{model_ff:.4g} fF a ring node")])
    predicted = evaluation.points[("tt", 27, high)]
    model_a = predicted["column_ua"] * stack.columns * 1e-6
    found = stack_deck.bias_for_mhz(stack, coupling, high, "tt", 27, out / "check", guess_a=model_a,
                                    load=model_load)
    first = STEP_ZERO.search((Path(found.folder) / "run.log").read_text())
    if first is None:
        raise SizingError(f"{found.folder}: the transient at the model's current gave no frequency (too few periods)")
    ring_v = [b - a for a, b in zip((0.0,) + tuple(found.rail_v[:-1]), found.rail_v)]
    figures = {"f_model_mhz": high, "f_sim_mhz": float(first[2]) / 1e6, "bias_model_ua": model_a * 1e6,
               "bias_sim_ua": found.bias_a * 1e6, "stack_current_model_ua": model_a * 1e6, "ring_sim_v": ring_v,
               "ring_model_v": predicted["ring_v"], "f_final_mhz": found.f_mhz, "folder": str(found.folder),
               "model_allowance_ff": layout.model_ff(stack.inverter) if layout is not None else 0.0}
    figures["agrees"] = check_agrees(figures)
    # the headroom on the schematic at the point where the model leaves the least: the stack's top rail at the high
    # target, the mirror's Vsd left under the supply against its saturation voltage at the simulated current
    (corner, temp_c, _), worst = min(((key, row) for key, row in evaluation.points.items() if key[2] == high),
                                     key=lambda item: spec.limits.vdd_v - item[1]["stack_v"] - item[1]["margin_v"])
    mirror = mirror_of(spec, evaluation)
    # the model's top rail without the allowance, for the bare schematic
    bare_f = evaluation.figures["extra_ff"] * 1e-15 - figures["model_allowance_ff"] * 1e-15
    bare = stack_point(models, stack, corner, temp_c, high * MHZ, bare_f)
    guess = bare.column_a * stack.columns
    edge = stack_deck.bias_for_mhz(stack, coupling, high, corner, temp_c, out / "headroom", guess_a=guess, load=load)
    figures["headroom"] = headroom_row(models, spec, mirror, edge, corner, temp_c, bare.top_v)
    if layout is not None:
        per_node = allowance.node_allowance_ff(layout, stack, wiring)
        lines = allowance.load_lines(per_node, f"layout allowance: {layout.factor:g} times the extracted wiring of "
                                               "each ring node")
        # from the bare run's bias, raised as the model's current rises with the allowance
        guess = edge.bias_a * worst["column_ua"] * 1e-6 / bare.column_a
        laid = stack_deck.bias_for_mhz(stack, coupling, high, corner, temp_c, out / "headroom_layout",
                                       guess_a=guess, load="\n".join([load, lines]))
        figures["layout"] = {**headroom_row(models, spec, mirror, laid, corner, temp_c,
                                            worst["stack_v"] - worst["mirror_v"]),
                             "factor": layout.factor, "node_ff": per_node,
                             "cells": [(str(cell.netlist), cell.run, cell.per) for cell in layout.cells]}
    return figures


def mirror_fits(vsd_v: float, vsat_v: float) -> bool:
    """The mirror's output in saturation: its Vsd at least its saturation voltage, max(2 / (gm/ID), 4 Vt)."""
    return vsd_v >= vsat_v


def headroom_row(models: DeviceModels, spec: Spec, mirror: stack_deck.Mirror, found: stack_deck.BiasPoint, corner: str,
                 temp_c: int, top_model_v: float) -> dict:
    """One headroom run's figures: the top rail, the mirror's Vsd under the supply, 4 Vt, the mirror's saturation
    voltage at the simulated stack current (tubrik.size.ring.mirror_vsd_sat_v) and whether it fits."""
    top_v = found.rail_v[-1]
    vsd_v = spec.limits.vdd_v - top_v
    vsat_v = mirror_vsd_sat_v(models, corner, temp_c, found.bias_a, mirror.unit_w_um * mirror.ratio, mirror.l_um)
    return {"corner": corner, "temp_c": temp_c, "top_sim_v": top_v, "top_model_v": top_model_v, "vsd_v": vsd_v,
            "four_vt_v": 4 * vt_v(temp_c), "mirror_v": vsat_v, "bias_sim_ua": found.bias_a * 1e6,
            "f_mhz": found.f_mhz, "folder": str(found.folder), "fits": mirror_fits(vsd_v, vsat_v)}


def headroom_check(models: DeviceModels, path: Path) -> list:
    """The ring model against every point of the single-ring study (tubrik.devices.headroom)."""
    rows = []
    for row in read_headroom(path):
        inverter = Inverter(row["wp_um"], row["wn_um"], row["l_um"], row["l_um"], 1, 1)
        at = ring_point(models, inverter, 3, row["corner"], row["temp_c"], row["f_mhz"] * MHZ)
        rows.append({**row, "model_v": at.ring_v, "model_ua": at.current_a * 1e6})
    return rows


def run(spec: Spec, command: str, tables: Path, headroom: Path, out: Path, jobs: int, log=print,
        junction_table: Path | None = None) -> Result:
    timings = {}
    # the extracted cells first: a missing or garbled one fails before the hour of runs
    layout = allowance.layout_of(spec)
    wiring = allowance.cell_wiring_ff(layout)
    began = time.monotonic()
    if junction_table is None:
        junction_table = junction.run_all(out / "junction", jobs, f"{command} (its junction step)",
                                          spec.corners, spec.temps_c)
    models = DeviceModels(Tables(tables, corners=spec.corners, temps_c=spec.temps_c),
                          junction.read_table(junction_table))
    checks = headroom_check(models, headroom)
    timings["junction and model check"] = time.monotonic() - began
    began = time.monotonic()
    calibration, shifter_rows, (noise_point, white_point), cases = calibrate(models, spec, out, jobs, log)
    timings["simulated points"] = time.monotonic() - began
    began = time.monotonic()
    margin_v = max(0.0, max(row["vring_v"] - row["model_v"] for row in checks))
    judge = Judge(spec, models, calibration, margin_v)
    result = run_search(spec, judge)
    front = pareto(result.evaluations)
    timings["search"] = time.monotonic() - began
    began = time.monotonic()
    pick = chosen_with_own_flicker(judge, front, spec, out / "noise" / "chosen", log)
    timings["the chosen point's flicker"] = time.monotonic() - began
    if pick is None:
        # no feasible candidate keeps the margin: the best block by its breaches, written down as unmet
        pick = least_breach(result.evaluations)
        if pick is None:
            raise SizingError(f"the models gave no figures for any of {len(result.evaluations)} trials")
        if judge.calibration.noise_flicker is not None:
            pick = own_flicker(judge, pick, spec, out / "noise" / "chosen")
        log(f"no feasible candidate keeps the phase-noise margin; the least breach: {pick.candidate.name}")
    # the extracted cells must cover the chosen stack's ring nodes, and the model's allowance at the drawn
    # inverter their worst ring
    allowance.check_model_covers(layout, allowance.node_allowance_ff(layout, pick.candidate.stack, wiring),
                                 pick.candidate.stack, allowance.drawn_inverter(layout))
    began = time.monotonic()
    found = modes.study(spec, pick.candidate.stack, mirror_of(spec, pick), shifter_load(pick, spec), out / "modes",
                        jobs, log)
    timings["start modes"] = time.monotonic() - began
    # the chosen point's models again with the chosen coupling: its bodies, its MIMs, its ties' and injection's load
    coupling = found.chosen.candidate.coupling
    stack = replace(pick.candidate.stack, bodies=found.chosen.candidate.bodies)
    ring_v = pick.points[("tt", 27, spec.number("targets", "f_high_mhz"))]["ring_v"][0]
    load_f = modes.coupling_load_f(models, stack, coupling, "tt", 27, ring_v)
    log(f"the chosen coupling {found.chosen.candidate.name}: bodies {stack.bodies}, {load_f * 1e15:.3g} fF a node")
    shares = [found.chosen.share(corner, temp_c, found.targets) for corner, temp_c in found.setup.random]
    topology = coupling.topology if coupling.pairs else pick.candidate.topology
    if topology == "loop":
        # the search's models know no loop: it is judged as the chain it closes, which carries the same one bottom
        # plate a ring and the smaller lock range; the simulated share stands for the lock yield
        topology = "chain"
    if coupling.pairs and topology not in judge.calibration.beta:
        raise SizingError(f"the chosen coupling {found.chosen.candidate.name} is judged as a {topology} of MIMs, and "
                          f"the sizing file's [search] topology calibrated none ({', '.join(judge.calibration.beta)})")
    pick = judge.evaluate(replace(pick.candidate, stack=stack, coupling_ff=coupling.cap_ff if coupling.pairs else 0.0,
                                  topology=topology, load_f=load_f, lock_share=min(shares)))
    began = time.monotonic()
    check = model_check(models, spec, pick, out, found.chosen.candidate.coupling, layout, wiring)
    timings["model check"] = time.monotonic() - began
    began = time.monotonic()
    sized = mirror_step(spec, judge, pick, found, check, out / "mirror", jobs, log)
    timings["bias mirror"] = time.monotonic() - began
    outcome = Result(spec, command, result.evaluations, front, pick, calibration, cases, found, shifter_rows,
                     noise_point, check, checks, timings, "met" if found.met else "unmet")
    outcome.judge = judge
    outcome.mirror = sized
    outcome.noise_white = white_point
    outcome.four_rings = four_rings_text(outcome)
    return outcome


@dataclass
class MirrorStep:
    """The bias mirror's step: its sizing, its DC against itself without the filter at every corner point (the
    model's bias and top rail for the high target there), and the power-ups of the chosen stack through it."""
    sizing: mirror.Sizing
    ratio_rows: list
    power_ups: list
    power_up_periods: int
    rings: dict
    total: dict


# The sizing file's [mirror] keys of the sized mirror, with their kind and least value
MIRROR_GRID = {"lengths_um": float, "widths_um": float, "degeneration_mv": float}
MIRROR_SIZES = {"degeneration_w_um": (float, 0.0), "filter_w_um": (float, 0.0), "filter_l_um": (float, 0.0),
                "filter_count": (int, 1), "moscap_w_um": (float, 0.0), "moscap_l_um": (float, 0.0),
                "moscap_count": (int, 1)}


def mirror_spec(spec: Spec) -> dict:
    """The sized mirror's grid and fixed sizes from [mirror]; a missing or garbled one fails."""
    values = {key: spec.choices("mirror", key, kind) for key, kind in MIRROR_GRID.items()}
    for key, values_of in values.items():
        if any(value < 0 or (key != "degeneration_mv" and value == 0) for value in values_of):
            raise SizingError(f"{spec.path} [mirror]: '{key}' holds {list(values_of)}, a size not positive")
    for key, (kind, low) in MIRROR_SIZES.items():
        values[key] = spec.number("mirror", key, kind, low)
        if kind is float and not values[key] > 0:
            raise SizingError(f"{spec.path} [mirror]: '{key}' must be positive")
    values["power_up_periods"] = spec.number("mirror", "power_up_periods", int, 1)
    return values


def mirror_step(spec: Spec, judge: Judge, pick, found, check: dict, out: Path, jobs: int, log) -> MirrorStep:
    """The mirror sized at the start-mode study's biases at tt 27 C (its stack current for the high target and s from
    the two targets) and at the headroom's edge with the layout allowance; its DC at every corner point; the
    power-ups of the chosen stack through it at the sizing file's [mirror] power_ups."""
    grid = mirror_spec(spec)
    low, high = judge.targets_mhz
    biases = found.chosen.biases
    try:
        at_low, at_high = biases[modes.Point("tt", 27, low)], biases[modes.Point("tt", 27, high)]
    except KeyError:
        raise SizingError("the start-mode study has no bias of the chosen coupling at tt 27 C for both targets") \
            from None
    edge_row = check.get("layout") or check["headroom"]
    rings = {offset: judge.rings_pn_dbc(pick, offset) for offset in mirror.OFFSETS_HZ}
    sensitivity = mirror.sensitivity(at_low.bias_a, at_high.bias_a, low, high)
    kit = Kit()
    sized = mirror.size(kit, grid, pick.candidate.k, at_high.bias_a, at_high.rail_v[-1],
                        (edge_row["corner"], edge_row["temp_c"]), edge_row["bias_sim_ua"] * 1e-6,
                        edge_row["top_sim_v"], sensitivity, high * MHZ, rings, out, jobs, log=log)
    chosen_mirror = sized.pick.mirror
    points = {(corner, temp_c): (pick.points[(corner, temp_c, high)]["bias_ua"] * 1e-6,
                                 sum(pick.points[(corner, temp_c, high)]["ring_v"]))
              for corner in spec.corners for temp_c in spec.temps_c}
    log(f"mirror: DC against itself without the filter at {len(points)} corner points")
    ratio_rows = mirror.dc_ratio(kit, chosen_mirror, points, out / "ratio", jobs)
    setup = replace(found.setup, mirror=chosen_mirror)
    ups = mirror_corners(spec)
    work = []
    for corner, temp_c in ups:
        point = modes.Point(corner, temp_c, high)
        if point not in biases:
            raise SizingError(f"the start-mode study has no bias of the chosen coupling at {point.label}")
        circuit = modes.sample_circuit(setup, found.chosen.stack, found.chosen.candidate.coupling, point,
                                       biases[point], False, None)
        work.append((corner, temp_c, biases[point].bias_a, circuit))
    log(f"mirror: power-ups at {', '.join(f'{corner} {temp} C' for corner, temp in ups)}, "
        f"{grid['power_up_periods']} periods each")
    power_ups, failures = [], []
    for _, one, result, error, _ in in_parallel(
            lambda one: mirror.power_up(one[3], one[0], one[1], one[2], high * MHZ, grid["power_up_periods"],
                                        out / "power_up" / f"{one[0]}{one[1]}"), work, jobs, mirror.MirrorError):
        if error:
            failures.append(f"{one[0]} {one[1]} C: {error}")
        power_ups.append(result)
    if failures:
        raise mirror.MirrorError("; ".join(failures))
    power_ups.sort(key=lambda row: ups.index((row.corner, row.temp_c)))
    total = {offset: mirror.total_dbc(rings[offset], sized.pick.pn[offset]) for offset in mirror.OFFSETS_HZ}
    return MirrorStep(sized, ratio_rows, power_ups, grid["power_up_periods"], rings, total)


def mirror_corners(spec: Spec) -> tuple:
    """[mirror] power_ups: [corner, temperature] pairs among the sizing's corners and temperatures."""
    values = spec.section("mirror").get("power_ups")
    if not isinstance(values, list) or not values or not all(
            isinstance(value, list) and len(value) == 2 and value[0] in spec.corners and value[1] in spec.temps_c
            for value in values):
        raise SizingError(f"{spec.path} [mirror]: 'power_ups' must be a list of [corner, temperature] pairs among "
                          f"{', '.join(spec.corners)} and {', '.join(map(str, spec.temps_c))}, not {values!r}")
    return tuple((corner, temp_c) for corner, temp_c in values)


def own_flicker(judge: Judge, evaluation, spec: Spec, out: Path):
    """The evaluation again with its own devices' flicker in place of the search's, which is scaled from the
    reference devices by gate area: their .noise at its ring's voltage, at the current row's corner and the high
    target (folder out / the inverter's name)."""
    key = (spec.limits.current_corner, spec.limits.current_temp_c, spec.number("targets", "f_high_mhz"))
    inverter = evaluation.candidate.stack.inverter
    if inverter not in judge.own_flicker:
        devices = noise.flicker_of(Kit(), inverter, key[0], key[1], evaluation.points[key]["ring_v"][0],
                                   out / inverter.name)
        judge.own_flicker[inverter] = judge.calibration.noise_flicker.with_devices(devices, inverter)
    return judge.evaluate(evaluation.candidate)


def chosen_with_own_flicker(judge: Judge, front: list, spec: Spec, out: Path, log):
    """The least current on the front that keeps the phase-noise margin with its own devices' flicker (own_flicker),
    the front's candidates in turn; None if none keeps it."""
    limit, margin = spec.limits.pn_100k_max_dbc, spec.number("targets", "pn_margin_db", low=0.0)
    left = list(front)
    while True:
        pick = chosen(left, limit, margin)
        if pick is None or judge.calibration.noise_flicker is None:
            return pick
        again = own_flicker(judge, pick, spec, out)
        log(f"{pick.candidate.name}: its own devices' flicker gives pn_100k {again.figures['pn_100k_dbc']:.2f} "
            f"dBc/Hz, scaled {pick.figures['pn_100k_dbc']:.2f}")
        if again.figures["pn_100k_dbc"] <= limit - margin:
            return again
        left.remove(pick)


def ls_level(evaluation, vdd_v: float, high_mhz: float) -> int:
    """The level shifter's input level: its ring swings about the point nearest VDD/2 at tt 27 C."""
    rings = evaluation.points[("tt", 27, high_mhz)]["ring_v"]
    return search_ls_level(rings[0], len(rings), vdd_v)


def shifter_load(evaluation, spec: Spec) -> str:
    """The level shifter's input on ls_in (node 1 of the first ring of its level) in the study decks: the first
    cut's input pair P10 and N3 with their gates on the node, sources and drains on their own rails (their drains
    swing on sinv_out in the block, so this leaves out the Miller part of the gate-drain capacitance)."""
    candidate = evaluation.candidate
    sizes = shifter.OPTIONS[candidate.shifter]
    level = ls_level(evaluation, spec.limits.vdd_v, spec.number("targets", "f_high_mhz"))
    node = stack_deck.node(stack_deck.ring_number(candidate.stack, level, 1), 1)
    return "\n".join([
        f"* the level shifter's input pair on ls_in = {node} (first cut {candidate.shifter}), tubrik.size.sizing",
        f"Vls_vdd ls_vdd 0 {spec.limits.vdd_v:g}",
        device("LS_P10", "ls_vdd", node, "ls_vdd", "ls_vdd", PFET, sizes.wp_in_um, sizes.l_in_um, 1),
        device("LS_N3", "0", node, "0", "0", NFET, sizes.wn_in_um, sizes.l_in_um, 1)])


def four_rings_text(result) -> str:
    """The four-ring decision, stated with the run's own figures."""
    pick, limits = result.chosen, result.spec.limits
    stack = pick.candidate.stack
    found = result.modes
    figures = "; ".join(
        f"attempt {n}: {attempt.outcome.candidate.name}, in phase at both biases "
        + ", ".join(f"{locked} of {count} at {corner} {temp} C" for (corner, temp), (locked, count)
                    in attempt.out_of_phase.items())
        + f", power-ups {attempt.power_ups[0]} of {attempt.power_ups[1]} in phase"
        for n, attempt in enumerate(found.attempts, 1))
    judged = [e for e in result.evaluations if e.violations["model"] <= 0]
    four = [e for e in judged if e.feasible and e.candidate.stack.rings >= limits.rings_min]
    tall = [e for e in judged if e.candidate.stack.levels >= 3]
    tall_fit = [e for e in tall if e.figures["headroom_v"] >= 0]
    context = (f"{len(four)} of {len(result.evaluations)} trials met every constraint in the models with at least "
               f"{limits.rings_min} rings; of the {len(tall)} trials with three or four levels, {len(tall_fit)} fit "
               f"under {limits.vdd_v:g} V at every corner and temperature.")
    breached = [name for name, value in pick.violations.items() if value > 0]
    if breached:
        context += (f" The design point breaches {', '.join(breached)} in the models.")
    edge = result.model_check["headroom"]
    if not edge["fits"]:
        context += (f" On the schematic at {edge['corner']} {edge['temp_c']} C the stack and mirror take "
                    f"{edge['top_sim_v'] + edge['mirror_v']:.3f} V, over the supply: the headroom is unmet there.")
    context += layout_text(result.model_check)
    context += one_level_text(result)
    coupling = f"the coupling {found.chosen.candidate.name} ({found.chosen.candidate.coupling.name})"
    if result.four_rings == "met" and stack.rings >= limits.rings_min and edge["fits"]:
        return (f"Four rings: **{stack.levels} level{'s' if stack.levels != 1 else ''} x {stack.columns} columns** ({stack.rings} rings), bodies "
                f"{stack.bodies}, with {coupling}. {context} The start-mode study's check of it: {figures}.")
    return (f"The chosen point ({stack.levels} x {stack.columns}, bodies {stack.bodies}, {coupling}) did not end in "
            f"phase from every start: {figures}. {context} These are recorded attempts of the rings and lock rows, "
            f"which stay unmet with these figures.")


def one_level_text(result) -> str:
    """Why a point of one level is one level: two levels of its sizing against the supply where they fit worst, in
    the models with the layout allowance; what one level costs; what ties make of its rings. None for more levels."""
    pick, limits = result.chosen.candidate, result.spec.limits
    if pick.stack.levels != 1 or result.judge is None:
        return ""
    high = result.judge.targets_mhz[1]
    two = result.judge.evaluate(replace(pick, stack=replace(pick.stack, levels=2)))
    if "model_error" in two.figures:
        return f" Two levels of this sizing have no model figure ({two.figures['model_error']})."
    one = result.judge.evaluate(pick)
    worst = min(two.points, key=lambda key: limits.vdd_v - two.points[key]["stack_v"] - two.points[key]["margin_v"]
                if key[2] == high else math.inf)
    top = two.points[worst]
    ring_v = max(one.points[worst]["ring_v"])
    over_mv = 1000 * (top["stack_v"] + top["margin_v"] - limits.vdd_v)
    text = (f" The block is one level of {pick.stack.columns} rings side by side. With the layout allowance a ring "
            f"needs {ring_v:.3f} V for {high:g} MHz at {worst[0]} {worst[1]} C in the model, and two levels of this "
            f"sizing with the mirror and the model's margin take {top['stack_v'] + top['margin_v']:.3f} V there, ")
    text += (f"{over_mv:.0f} mV over {limits.vdd_v:g} V (Feasibility above), so two levels and the mirror do not "
             "fit." if over_mv > 0 else f"{-over_mv:.0f} mV under {limits.vdd_v:g} V, and the search still chose one "
             "level.")
    text += (f" One level gives up the current reuse of a stack: the {pick.stack.columns} rings share one rail and "
             f"draw {pick.stack.columns} times the current of one ring.")
    if result.modes.chosen.candidate.coupling.tie is not None:
        text += (f" Its ties join corresponding nodes of neighbouring rings, so the {pick.stack.columns} tied rings "
                 f"act as one ring of {pick.stack.columns} times the width.")
    return text


def layout_text(check: dict) -> str:
    """A sentence where the headroom with the layout allowance is unmet; none where it fits."""
    laid = check.get("layout")
    if laid is None or laid["fits"]:
        return ""
    return (f" With the layout allowance ({laid['factor']:g} times the extracted wiring on every ring node) at "
            f"{laid['corner']} {laid['temp_c']} C the mirror keeps {1000 * laid['vsd_v']:.0f} mV of Vsd against its "
            f"saturation voltage of {1000 * laid['mirror_v']:.0f} mV: the headroom for layout is unmet there, and "
            "the point must move.")


def shifter_cells(option: str) -> dict:
    """tub_sinv and tub_buf of a level-shifter first cut, as design-point cells."""
    sizes = shifter.OPTIONS[option]
    sinv = {name: getattr(sizes, name) for name in ("wp_in_um", "wn_in_um", "l_in_um", "wp_starve_um", "wn_starve_um",
                                                     "l_starve_um")}
    buf = {name: getattr(sizes, name) for name in ("wp_buf1_um", "wn_buf1_um", "l_buf1_um", "wp_buf2_um",
                                                    "wn_buf2_um", "l_buf2_um")}
    return {"tub_sinv": sinv, "tub_buf": buf}


def write_outputs(result: Result, design: Path, doc: Path) -> list[Path]:
    """designs/wakeclk.toml and doc/sizing.md with its plot."""
    from tubrik.size import point, report
    spec, pick = result.spec, result.chosen
    targets = (spec.number("targets", "f_low_mhz"), spec.number("targets", "f_high_mhz"))
    step = result.mirror
    noise_table = {"alpha": result.calibration.noise_alpha, "pn_100k_dbc": pick.figures["pn_100k_dbc"],
                   "pn_white_100k_dbc": pick.figures["pn_white_100k_dbc"],
                   "flicker_corner_khz": pick.figures["flicker_corner_khz"],
                   "mirror_pn_100k_dbc": step.sizing.pick.pn[1e5], "mirror_pn_1m_dbc": step.sizing.pick.pn[1e6],
                   "total_pn_100k_dbc": step.total[1e5]}
    power_ups = [{"corner": row.corner, "temp_c": row.temp_c, "settle_us": row.settle_s * 1e6,
                  **{f"settle_{target:g}mhz_periods": row.periods(target * MHZ) for target in targets}}
                 for row in step.power_ups if row.settled]
    text = point.text(pick, result.command, ls_level(pick, spec.limits.vdd_v, targets[1]),
                      shifter_cells(pick.candidate.shifter), chosen_coupling(result), targets,
                      step.sizing.pick.mirror.cell(), noise=noise_table, power_ups=power_ups)
    return [point.write(design, text), *report.write(result, result.judge, doc)]
