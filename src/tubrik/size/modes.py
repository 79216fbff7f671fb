"""The start-mode study of tub size: the ring stack's coupling chosen by random starts and power-ups."""
from __future__ import annotations

import math
import random
import statistics
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

from tubrik.devices.ngspice import in_parallel
from tubrik.kit import NFET, PFET, Kit, KitError
from tubrik.size import lock
from tubrik.size.allowance import check_load, layout_of, load_lines, uniform_ff
from tubrik.size.candidate import Inverter, Stack
from tubrik.size.ring import node_parts_f
from tubrik.size.lock import LockError, Sample
from tubrik.size.spec import Spec, SpecError
from tubrik.size.stack import (BiasPoint, Coupling, Injection, Mirror, StackError, Tie, bias_for_mhz, bottom_plate,
                               check_coupling, deck_head,
                               injecting_input, injections, mim_rules_um, mim_side_um, node, rail, ring_number,
                               rings, shape_misfit, stack_netlist)

COMMAND = "tubrik.size.modes"
MIM_TOPOLOGIES = ("none", "grid", "tree", "levels", "loop")
STAGGERED = ("columns", "levels", "quarter")
# a run whose rings share a frequency within this share of the nominal one is in the nominal mode
NEAR_NOMINAL = 0.2
# the supply on the ties' gates in the load estimate
VDD_V = 1.8
# VDD's ramp at a power-up, from every node at 0 V
RAMP_S = 1e-6
# transient steps a nominal period; crossings are interpolated, so 200 keep the phase within a degree
POINTS_A_PERIOD = 200


class ModesError(Exception):
    """A candidate that can't be written, a run that failed, or a study with nothing to choose from."""


@dataclass(frozen=True)
class Candidate:
    """A coupling of the chosen ring sizing, on its bodies."""
    name: str
    bodies: str
    coupling: Coupling

    def stack(self, base: Stack) -> Stack:
        return replace(base, bodies=self.bodies)


def mims_misfit(stack: Stack, topology: str) -> str | None:
    """Why the stack's shape cannot carry a MIM topology, or None."""
    if topology == "loop" and (stack.levels != 1 or stack.columns < 3):
        return (f"a loop closes the chain of one level's rings, three or more of them: a {stack.levels} x "
                f"{stack.columns} stack has no such level")
    return None


def mim_pairs(stack: Stack, topology: str) -> tuple[tuple[int, int], ...]:
    """The ring pairs a MIM joins: every neighbour in a level and in a column (grid), the grid without the
    closing pair (tree), the rings of one column in neighbouring levels only (levels), or the rings of one level
    in a closed ring, the last back to the first (loop)."""
    grid = Coupling.grid(1.0, stack).pairs
    if topology == "none":
        return ()
    misfit = mims_misfit(stack, topology)
    if misfit:
        raise ModesError(misfit)
    if topology == "loop":
        # the closing MIM's bottom plate on ring 1, so that every ring carries one plate
        return (*grid, (stack.columns, 1))
    if topology == "grid":
        return grid
    if topology == "levels":
        return tuple((a, b) for a, b in grid if b - a == stack.columns)
    if topology == "tree":
        return tuple((a, b) for a, b in grid if b - a != stack.columns or (a - 1) % stack.columns == 0)
    raise ModesError(f"MIM topology {topology!r} unknown (known: {', '.join(MIM_TOPOLOGIES)})")


def candidate_of(entry: dict, base: Stack, where: str) -> Candidate:
    """One [[modes.candidate]] of the sizing file: its name, bodies, MIMs, tie and injection."""
    def need(table: dict, key: str, kind, label: str):
        value = table.get(key)
        if kind is float and isinstance(value, int) and not isinstance(value, bool):
            value = float(value)
        if not isinstance(value, kind) or isinstance(value, bool):
            raise ModesError(f"{where}: {label} '{key}' missing or not a {kind.__name__} (found {value!r})")
        if kind is float and not (value > 0 and math.isfinite(value)):
            raise ModesError(f"{where}: {label} '{key}' = {value!r} is not positive")
        return value

    name = need(entry, "name", str, "candidate")
    label = f"candidate {name}"
    bodies = entry.get("bodies", base.bodies)
    if bodies not in ("dnw", "substrate"):
        raise ModesError(f"{where}: {label} bodies {bodies!r} is neither dnw nor substrate")
    topology = entry.get("mims", "none")
    pairs = mim_pairs(base, topology)
    cap_ff = need(entry, "mim_ff", float, label) if pairs else 0.0
    tie = None
    if "tie" in entry:
        table = entry["tie"]
        if not isinstance(table, dict):
            raise ModesError(f"{where}: {label} tie must be a table")
        tie = Tie(need(table, "kind", str, label + " tie"), need(table, "w_um", float, label + " tie"),
                  need(table, "l_um", float, label + " tie"), table.get("nodes", "every"))
    injection = None
    if "injection" in entry:
        table = entry["injection"]
        if not isinstance(table, dict):
            raise ModesError(f"{where}: {label} injection must be a table")
        injection = Injection(need(table, "stages", str, label + " injection"),
                              need(table, "direction", str, label + " injection"),
                              need(table, "scale", float, label + " injection"),
                              need(table, "cap_ff", float, label + " injection"),
                              need(table, "dc", str, label + " injection"),
                              need(table, "dc_w_um", float, label + " injection"),
                              need(table, "dc_l_um", float, label + " injection"))
    unknown = set(entry) - {"name", "bodies", "mims", "mim_ff", "tie", "injection"}
    if unknown:
        raise ModesError(f"{where}: {label} has keys the study does not know: {', '.join(sorted(unknown))}")
    coupling = Coupling(cap_ff, pairs, topology, tie, injection)
    try:
        check_coupling(replace(base, bodies=bodies), coupling)
    except StackError as error:
        raise ModesError(f"{where}: {label}: {error}") from None
    return Candidate(name, bodies, coupling)


def candidates(spec: Spec, base: Stack, log=print) -> list[Candidate]:
    """The sizing file's candidates that the stack's shape can carry; those it cannot are passed over and said."""
    entries = spec.section("modes").get("candidate")
    if not isinstance(entries, list) or not entries:
        raise SpecError(f"{spec.path} [modes]: no [[modes.candidate]]")
    found, passed = [], []
    for n, entry in enumerate(entries, 1):
        reason = isinstance(entry, dict) and (shape_misfit(base, "tie" in entry, "injection" in entry)
                                              or mims_misfit(base, entry.get("mims", "none")))
        if reason:
            passed.append(f"{entry.get('name', n)} ({reason})")
            continue
        found.append(candidate_of(entry, base, f"{spec.path} [[modes.candidate]] {n}"))
    if passed:
        log(f"start modes: a {base.levels} x {base.columns} stack cannot carry " + ", ".join(passed))
    if not found:
        raise ModesError(f"{spec.path} [[modes.candidate]]: none fits a {base.levels} x {base.columns} stack")
    names = [candidate.name for candidate in found]
    if len(set(names)) != len(names):
        raise ModesError(f"{spec.path} [[modes.candidate]]: names repeat")
    return found


# ---------------------------------------------------------------------------------------------------------------
# STARTS


def level_span(rail_v: tuple[float, ...], level: int) -> tuple[float, float]:
    levels_v = (0.0, *rail_v)
    return levels_v[level - 1], levels_v[level]


def random_start(stack: Stack, coupling: Coupling | None, rail_v: tuple[float, ...], seed: int) -> dict[str, float]:
    """Node 1 of every ring and every injecting input at a level drawn between its rails from the seed; node 2 at
    its complement and the other nodes at mid-rail, so that no ring starts at its trip point; rails at rail_v."""
    draw = random.Random(seed)
    start = {rail(level): rail_v[level - 1] for level in range(1, stack.levels + 1)}
    for ring, level, _ in rings(stack):
        low, high = level_span(rail_v, level)
        first = low + (high - low) * draw.random()
        start[node(ring, 1)] = first
        start[node(ring, 2)] = low + high - first
        for stage in range(3, stack.stages + 1):
            start[node(ring, stage)] = (low + high) / 2
    if coupling is not None and coupling.injection is not None:
        for _, target, stage in injections(stack, coupling.injection):
            low, high = level_span(rail_v, (target - 1) // stack.columns + 1)
            start[injecting_input(target, stage)] = low + (high - low) * draw.random()
    return start


def turns(stack: Stack, kind: str) -> dict[int, float]:
    """Each ring's phase in turns for a staggered start: the last column opposed to the others (columns), every
    level above the first opposed to it (levels), or ring i a quarter turn after ring i - 1 (quarter)."""
    phases = {}
    for ring, level, column in rings(stack):
        if kind == "columns":
            phases[ring] = 0.5 if column == stack.columns else 0.0
        elif kind == "levels":
            phases[ring] = 0.5 if level > 1 else 0.0
        elif kind == "quarter":
            phases[ring] = (ring - 1) / 4
        else:
            raise ModesError(f"staggered start {kind!r} unknown (known: {', '.join(STAGGERED)})")
    return phases


def staggered_start(stack: Stack, coupling: Coupling | None, rail_v: tuple[float, ...], kind: str) -> dict:
    """Every node of ring i on a sinusoid of its phase: node j + 1 of a ring trails node j by 240 degrees (an
    inversion and a stage's delay); injecting inputs at mid-rail. "inputs_low": every ring in phase and every
    injecting input a level low, at the middle of the level below its own, as a glitch can leave it."""
    start = {rail(level): rail_v[level - 1] for level in range(1, stack.levels + 1)}
    phases = ({ring: 0.0 for ring, _, _ in rings(stack)} if kind == "inputs_low" else turns(stack, kind))
    for ring, phase in phases.items():
        low, high = level_span(rail_v, (ring - 1) // stack.columns + 1)
        for stage in range(1, stack.stages + 1):
            angle = 2 * math.pi * (phase - (stage - 1) * (0.5 + 0.5 / stack.stages))
            start[node(ring, stage)] = (low + high) / 2 + 0.45 * (high - low) * math.cos(angle)
    if coupling is not None and coupling.injection is not None:
        for _, target, stage in injections(stack, coupling.injection):
            level = (target - 1) // stack.columns + 1
            low, high = level_span(rail_v, level - 1 if kind == "inputs_low" else level)
            start[injecting_input(target, stage)] = (low + high) / 2
    return start


# ---------------------------------------------------------------------------------------------------------------
# RUNS


@dataclass(frozen=True)
class Point:
    """Where a run is: corner, temperature, target frequency."""
    corner: str
    temp_c: int
    target_mhz: float

    @property
    def label(self) -> str:
        return f"{self.corner} {self.temp_c} C {self.target_mhz:g} MHz"

    @property
    def folder(self) -> str:
        return f"{self.corner}{self.temp_c}_{self.target_mhz:g}mhz"


@dataclass
class Setup:
    """What every run of the study shares: the feed, the level shifter's load, the settle and window, the corners
    of the power-ups (nominal devices) and of the random starts (with mismatch), and the layout allowance on every
    ring node, fF (none where 0, as in the budget probe's runs)."""
    base: Stack
    mirror: Mirror
    load: str
    settle_periods: int
    window_periods: int
    out: Path
    kit: Kit
    vdd_v: float = 1.8
    power_ups: tuple = (("tt", 27), ("ss", -40), ("ff", 85))
    random: tuple = (("tt", 27), ("ss", -40), ("ff", 85))
    staggered: tuple = STAGGERED
    allowance_ff: float = 0.0


def study_load(setup: Setup, stack: Stack) -> str:
    """The load on the study's ring nodes: ls_in's, then the allowance on every ring node."""
    if not setup.allowance_ff:
        return setup.load
    return "\n".join([setup.load, load_lines(uniform_ff(stack, setup.allowance_ff),
                                             f"the search model's layout allowance, {setup.allowance_ff:.4g} fF "
                                             f"a ring node")])


def corner_list(spec: Spec, key: str) -> tuple:
    """[modes] key: a list of [corner, temperature] pairs among the sizing's corners and temperatures."""
    values = spec.section("modes").get(key)
    if not isinstance(values, list) or not values:
        raise SpecError(f"{spec.path} [modes]: '{key}' must be a list of [corner, temperature] pairs")
    pairs = []
    for value in values:
        if (not isinstance(value, list) or len(value) != 2 or value[0] not in spec.corners
                or value[1] not in spec.temps_c):
            raise SpecError(f"{spec.path} [modes]: '{key}' holds {value!r}, not a [corner, temperature] of "
                            f"{', '.join(spec.corners)} and {', '.join(map(str, spec.temps_c))}")
        pairs.append((value[0], value[1]))
    return tuple(pairs)


def devices(stack: Stack, coupling: Coupling) -> dict[str, int]:
    """Transistors, MIMs and resistors that the coupling adds to the stack."""
    count = {"fets": 0, "mims": 0, "resistors": 0}
    count["mims"] += len(coupling.pairs) * stack.stages
    if coupling.tie is not None:
        ties = (stack.stages if coupling.tie.nodes == "every" else 1) * stack.levels * (stack.columns - 1)
        count["fets"] += 2 * ties
    if coupling.injection is not None:
        for _ in injections(stack, coupling.injection):
            count["fets"] += 2 + (coupling.injection.dc != "poly")
            count["mims"] += 1
            count["resistors"] += coupling.injection.dc == "poly"
    return count


def area_um2(stack: Stack, coupling: Coupling, kit: Kit) -> float:
    """Gate and plate area of the coupling: each MIM's met3 plate (its side and capm.3 each way), each device's
    W L; no spacing or wiring."""
    enclosure = mim_rules_um(kit)["capm.3"]
    total = 0.0
    if coupling.pairs:
        total += len(coupling.pairs) * stack.stages * (mim_side_um(coupling.cap_ff, "tt", kit) + 2 * enclosure) ** 2
    tie = coupling.tie
    if tie is not None:
        ties = (stack.stages if tie.nodes == "every" else 1) * stack.levels * (stack.columns - 1)
        total += 2 * ties * tie.w_um * tie.l_um
    injection = coupling.injection
    if injection is not None:
        inv = stack.inverter
        each = ((mim_side_um(injection.cap_ff, "tt", kit) + 2 * enclosure) ** 2
                + injection.scale * (inv.wp_um * inv.lp_um + inv.wn_um * inv.ln_um)
                + injection.dc_w_um * injection.dc_l_um)
        total += each * sum(1 for _ in injections(stack, injection))
    return total


def coupling_load_f(models, stack: Stack, coupling: Coupling, corner: str = "tt", temp_c: int = 27,
                    ring_v: float = 0.6) -> float:
    """The ties' and the injection's capacitance, averaged over the nodes of a level's rings, F, for the level that
    carries more of it: each tie's two channels' junctions on both nodes it joins; each injecting inverter's
    output load (twice its gate-drain capacitance and its drain junctions) on its ring node, its input (its gate
    in series with its MIM) and the MIM's bottom plate on the driving node, and the DC device's junction on the
    stage's input node. Ties share a level's rings, so the level's load is spread over all of them."""
    per_level = [0.0] * (stack.levels + 1)
    junction_n = models.junction(NFET, corner, temp_c)
    junction_p = models.junction(PFET, corner, temp_c)
    tie = coupling.tie
    if tie is not None:
        ties = (stack.stages if tie.nodes == "every" else 1) * (stack.columns - 1)
        each = 2 * (junction_n.mean_drain_f(tie.w_um, 1, ring_v) + junction_p.mean_drain_f(tie.w_um, 1, ring_v))
        if tie.kind == "tgate":
            # the nfet's channel, on with its gate on VDD, hangs its gate capacitance on the two nodes it joins
            table = models.table(NFET, corner, temp_c)
            vgs_v = min(VDD_V - ring_v / 2, table.grid["vgs_v"][-1])
            each += table.value("cgg_f_um", tie.l_um, vgs_v, table.grid["vds_v"][0]) * tie.w_um
        for level in range(1, stack.levels + 1):
            per_level[level] += ties * each
    injection = coupling.injection
    if injection is not None:
        inv = stack.inverter
        scaled = Inverter(inv.wp_um * injection.scale, inv.wn_um * injection.scale, inv.lp_um, inv.ln_um)
        gate, overlap, junctions = node_parts_f(models, scaled, corner, temp_c, ring_v, 0.0)
        output = 2 * overlap + junctions
        # the input swings against the output: its gate-drain capacitance counts once more (Miller)
        gate += overlap
        mim = injection.cap_ff * 1e-15
        plate = bottom_plate(injection.cap_ff, corner).ff * 1e-15
        dc = (junction_p if injection.dc == "pfet" else junction_n).mean_drain_f(injection.dc_w_um, 1, ring_v)
        for source, target, _ in injections(stack, injection):
            per_level[(target - 1) // stack.columns + 1] += output + dc
            per_level[(source - 1) // stack.columns + 1] += gate * mim / (gate + mim) + plate
    return max(per_level) / (stack.columns * stack.stages)


def sample_circuit(setup: Setup, stack: Stack, coupling: Coupling, point: Point, bias: BiasPoint, mc: bool,
                   start: dict | None, ring3_least: bool = False) -> str:
    """The circuit of one run: the stack fed by the block's mirror from VDD, at the corner's Monte Carlo section
    where mc, started from `start` or, where None, from a power-up."""
    section = f"{point.corner}_mm" if mc else point.corner
    title = (f"start-mode run: {section} {point.temp_c} C at {bias.bias_ua:.5g} uA for {point.target_mhz:g} MHz, "
             f"written by {COMMAND}")
    try:
        head = deck_head(setup.kit, section, point.temp_c, title)
        body = stack_netlist(stack, coupling, bias.rail_v, bias.bias_a, point.corner, setup.kit, COMMAND, "same",
                             study_load(setup, stack), mirror=setup.mirror, vdd_v=setup.vdd_v,
                             ramp_s=RAMP_S if start is None else 0.0, ic=start if start is not None else {},
                             ring3_least=ring3_least)
    except (StackError, KitError) as error:
        raise ModesError(str(error)) from None
    return "\n".join(head) + "\n" + body + ".end\n"


def run_one(setup: Setup, folder: Path, circuit: str, stack: Stack, bias: BiasPoint, seed: int) -> Sample:
    try:
        return lock.run_sample(folder, circuit, stack, bias.f_mhz, seed, settle_periods=setup.settle_periods,
                               window_periods=setup.window_periods, points_a_period=POINTS_A_PERIOD, reuse=True)
    except LockError as error:
        raise ModesError(str(error)) from None


# ---------------------------------------------------------------------------------------------------------------
# RESULTS


@dataclass
class Outcome:
    """One candidate's runs: biases by point, random samples by point and seed, power-ups and fault runs by point,
    staggered starts by (point, kind)."""
    candidate: Candidate
    stack: Stack
    biases: dict = field(default_factory=dict)
    random: dict = field(default_factory=dict)
    power_ups: dict = field(default_factory=dict)
    faults: dict = field(default_factory=dict)
    staggered: dict = field(default_factory=dict)
    devices: dict = field(default_factory=dict)
    area_um2: float = 0.0
    failed: str = ""

    def seeds_in_phase(self, corner: str, temp_c: int, targets: tuple[float, ...]) -> tuple[int, int]:
        """(samples in phase at every target, samples run at every target) at one corner."""
        runs = [self.random.get(Point(corner, temp_c, target), {}) for target in targets]
        seeds = set(runs[0])
        for run in runs[1:]:
            seeds &= set(run)
        return sum(all(run[seed].locked for run in runs) for seed in seeds), len(seeds)

    def share(self, corner: str, temp_c: int, targets: tuple[float, ...]) -> float | None:
        locked, count = self.seeds_in_phase(corner, temp_c, targets)
        return locked / count if count else None

    def power_ups_in_phase(self) -> tuple[int, int]:
        return sum(sample.locked for sample in self.power_ups.values()), len(self.power_ups)

    @property
    def device_count(self) -> int:
        return sum(self.devices.values())


@dataclass
class SlowMode:
    """A run that did not end in phase: lagging where its rings share the nominal frequency within the lock limit
    but a ring sits beyond the phase limit, else slow (another frequency, rings apart, or rings stopped)."""
    candidate: str
    point: Point
    start: str
    sample: Sample
    nominal_mhz: float

    @property
    def f_mhz(self) -> float | None:
        """Mean frequency of the rings that gave a period in the window, MHz."""
        periods = [value for value in self.sample.period_ns if value > 0]
        return 1e3 * len(periods) / sum(periods) if periods else None

    @property
    def lagging(self) -> bool:
        spread = self.sample.spread_pct
        return (spread is not None and spread <= lock.LOCK_PCT and self.f_mhz is not None
                and abs(self.f_mhz / self.nominal_mhz - 1) <= NEAR_NOMINAL)


@dataclass
class Attempt:
    outcome: Outcome
    out_of_phase: dict          # (corner, temp) -> (in phase, samples)
    power_ups: tuple[int, int]
    met: bool


@dataclass
class ModesResult:
    outcomes: list
    finalists: list
    attempts: list
    chosen: Outcome
    met: bool
    targets: tuple
    samples: dict
    seconds: float = 0.0
    setup: Setup | None = None

    def slow_modes(self) -> list[SlowMode]:
        """Every run of every candidate that did not end in phase."""
        found = []
        for outcome in self.outcomes:
            name = outcome.candidate.name

            def mode(point, start, sample):
                return SlowMode(name, point, start, sample, outcome.biases[point].f_mhz)
            for point, runs in sorted(outcome.random.items(), key=lambda item: item[0].label):
                found += [mode(point, f"random, seed {seed}", sample)
                          for seed, sample in sorted(runs.items()) if not sample.locked]
            found += [mode(point, "power-up", sample) for point, sample in outcome.power_ups.items()
                      if not sample.locked]
            found += [mode(point, f"staggered, {kind}", sample)
                      for (point, kind), sample in outcome.staggered.items() if not sample.locked]
        return found

    def runs(self) -> tuple[int, int]:
        """(runs of the study, those read again from an identical earlier run in their folder)."""
        samples = []
        for outcome in self.outcomes:
            samples += [sample for runs in outcome.random.values() for sample in runs.values()]
            samples += [*outcome.power_ups.values(), *outcome.faults.values(), *outcome.staggered.values()]
        return len(samples), sum(sample.seconds == 0.0 for sample in samples)


def centre_deg(outcome: Outcome, point: Point) -> float:
    """How far level 2 sits from level 1 at a point: the median phase's magnitude over the samples in phase."""
    summary = phase_summary(outcome, point)
    return abs(summary[0]) if summary else 180.0


def ranking_key(outcome: Outcome, corners: tuple, targets: tuple) -> tuple:
    """The least in-phase share of the random corners at both biases, then their sum, then power-ups in phase,
    level 2's phase nearest level 1's, the least stack current for the high target at the first random corner,
    the least gate and plate area, fewest devices."""
    shares = [outcome.share(corner, temp, targets) or 0.0 for corner, temp in corners]
    ups, total = outcome.power_ups_in_phase()
    first = Point(*corners[0], targets[-1])
    bias = outcome.biases.get(first)
    return (-min(shares), -sum(shares), -(ups / total if total else 0.0), round(centre_deg(outcome, first)),
            math.inf if bias is None else round(bias.bias_ua, 6), round(outcome.area_um2, 3), outcome.device_count,
            outcome.candidate.name)


# ---------------------------------------------------------------------------------------------------------------
# THE STUDY


class Runner:
    """Runs the study's ngspice jobs, at most `jobs` at once, and keeps what they give."""

    def __init__(self, setup: Setup, jobs: int, log):
        self.setup, self.jobs, self.log = setup, jobs, log

    def biases(self, outcomes: list, points: list) -> None:
        work = [(outcome, point) for outcome in outcomes for point in points if point not in outcome.biases]

        def one(item):
            outcome, point = item
            folder = self.setup.out / outcome.candidate.name / point.folder / "bias"
            try:
                found = bias_for_mhz(outcome.stack, outcome.candidate.coupling, point.target_mhz, point.corner,
                                     point.temp_c, folder, kit=self.setup.kit, command=COMMAND,
                                     load=study_load(self.setup, outcome.stack))
            except StackError as error:
                raise ModesError(str(error)) from None
            self.check((folder / "deck.sp").read_text(), outcome.stack, str(folder / "deck.sp"))
            return found

        for done, item, result, error, seconds in in_parallel(one, work, self.jobs, ModesError):
            outcome, point = item
            if error:
                # a coupling that keeps the stack from its target is a result of the study, not a crash
                outcome.failed = outcome.failed or f"no bias for {point.label}: {error}"
            else:
                outcome.biases[point] = result
            self.log(f"bias {done}/{len(work)}: {outcome.candidate.name} {point.label} "
                     f"{'FAILED' if error else f'{result.bias_ua:.4g} uA'} in {seconds:.0f} s")
        if not any(not outcome.failed for outcome in outcomes):
            raise ModesError("no candidate reached its biases: " + "; ".join(
                f"{outcome.candidate.name}: {outcome.failed}" for outcome in outcomes))

    def check(self, text: str, stack: Stack, where: str) -> None:
        """A deck of the study carries the allowance on every ring node; a bare node stops the study
        (AllowanceError, which in_parallel does not take for a failed run)."""
        if self.setup.allowance_ff:
            check_load(text, stack, self.setup.allowance_ff, where)

    def runs(self, work: list, what: str) -> None:
        """work: (outcome, kind, point, key, start, mc, ring3_least); kind random, power_up, fault or staggered."""
        def one(item):
            outcome, kind, point, key, start, mc, least = item
            bias = outcome.biases[point]
            folder = self.setup.out / outcome.candidate.name / point.folder / f"{kind}_{key}"
            circuit = sample_circuit(self.setup, outcome.stack, outcome.candidate.coupling, point, bias, mc, start,
                                     least)
            seed = key if kind == "random" else 1
            self.check(circuit, outcome.stack, str(folder))
            return run_one(self.setup, folder, circuit, outcome.stack, bias, seed)

        failures = []
        for done, item, sample, error, seconds in in_parallel(one, work, self.jobs, ModesError):
            outcome, kind, point, key, *_ = item
            name = f"{outcome.candidate.name} {point.label} {kind} {key}"
            if error:
                failures.append(f"{name}: {error}")
            elif kind == "random":
                outcome.random.setdefault(point, {})[key] = sample
            elif kind == "power_up":
                outcome.power_ups[point] = sample
            elif kind == "fault":
                outcome.faults[point] = sample
            else:
                outcome.staggered[(point, key)] = sample
            state = "FAILED" if error else (f"locked {int(sample.locked)} phase {sample.phase_deg}" if
                                            sample.spread_pct is not None else f"rings {sample.rings}")
            self.log(f"{what} {done}/{len(work)}: {name} {state} in {seconds:.0f} s")
        if failures:
            raise ModesError(f"{len(failures)} runs of {what} failed: " + "; ".join(failures[:5]))

    def random_work(self, outcomes: list, points: list, seeds: range) -> list:
        work = []
        for outcome in outcomes:
            if outcome.failed:
                continue
            for point in points:
                done = outcome.random.get(point, {})
                rail_v = outcome.biases[point].rail_v
                for seed in seeds:
                    if seed not in done:
                        start = random_start(outcome.stack, outcome.candidate.coupling, rail_v, seed)
                        work.append((outcome, "random", point, seed, start, True, False))
        return work


def study(spec: Spec, base: Stack, mirror: Mirror, load: str, out: Path, jobs: int, log=print,
          kit: Kit | None = None) -> ModesResult:
    """Screen every candidate on random starts at every random corner and both biases, check the finalists in
    turn on the full count until one has no sample out of phase and every power-up in phase, then the staggered
    starts on it. Every deck carries on each ring node the search model's layout allowance for the base's inverter
    beside ls_in's load."""
    began = time.monotonic()
    kit = kit or Kit()
    screen = spec.number("modes", "screen_samples", int, 1)
    full = spec.number("modes", "chosen_samples", int, screen)
    seed0 = spec.number("modes", "seed", int, 0)
    finalists_n = spec.number("modes", "finalists", int, 1)
    attempts_n = spec.number("modes", "attempts", int, 1)
    allowance_ff = layout_of(spec).model_ff(base.inverter)
    if not allowance_ff > 0:
        raise ModesError(f"{spec.path} [layout]: an allowance of {allowance_ff:g} fF a ring node leaves the study's "
                         f"nodes bare")
    setup = Setup(base, mirror, load, spec.number("modes", "settle_periods", int, 1),
                  spec.number("modes", "window_periods", int, 20), Path(out), kit, spec.limits.vdd_v,
                  corner_list(spec, "power_ups"), corner_list(spec, "random"),
                  spec.choices("modes", "staggered", str, STAGGERED), allowance_ff)
    targets = (spec.number("targets", "f_low_mhz"), spec.number("targets", "f_high_mhz"))
    high = targets[-1]
    outcomes = []
    for candidate in candidates(spec, base, log):
        stack = candidate.stack(base)
        try:
            outcomes.append(Outcome(candidate, stack, devices=devices(stack, candidate.coupling),
                                    area_um2=area_um2(stack, candidate.coupling, kit)))
        except (StackError, KitError) as error:
            raise ModesError(f"candidate {candidate.name}: {error}") from None
    runner = Runner(setup, jobs, log)
    random_points = [Point(corner, temp, target) for corner, temp in setup.random for target in targets]

    # SCREEN: random starts at every random corner at both biases, power-ups at the high target, the ring-3 fault
    up_points = [Point(corner, temp, high) for corner, temp in setup.power_ups]
    log(f"start modes: screening {len(outcomes)} candidates, {allowance_ff:.4g} fF of allowance on every ring node")
    runner.biases(outcomes, list(dict.fromkeys([*random_points, *up_points])))
    work = runner.random_work(outcomes, random_points, range(seed0, seed0 + screen))
    for outcome in outcomes:
        if outcome.failed:
            continue
        work += [(outcome, "power_up", point, "0", None, False, False) for point in up_points]
        work.append((outcome, "fault", Point("tt", 27, high), "ring3", None, False, True))
    runner.runs(work, "screen")

    # FINALISTS: power-ups and the fault at both biases
    ranked = sorted((outcome for outcome in outcomes if not outcome.failed),
                    key=lambda outcome: ranking_key(outcome, setup.random, targets))
    finalists = ranked[:finalists_n]
    log("start modes: finalists " + ", ".join(outcome.candidate.name for outcome in finalists))
    up_points = [Point(corner, temp, target) for corner, temp in setup.power_ups for target in targets]
    runner.biases(finalists, up_points)
    work = []
    for outcome in finalists:
        if outcome.failed:
            continue
        work += [(outcome, "power_up", point, "0", None, False, False) for point in up_points
                 if point not in outcome.power_ups]
        work += [(outcome, "fault", Point("tt", 27, target), "ring3", None, False, True) for target in targets
                 if Point("tt", 27, target) not in outcome.faults]
    runner.runs(work, "finalists")

    # THE CHOSEN POINT: the full count at every random corner and both biases, finalists in turn
    order = sorted((outcome for outcome in finalists if not outcome.failed),
                   key=lambda outcome: ranking_key(outcome, setup.random, targets))
    if not order:
        raise ModesError("no finalist reached its biases: " + "; ".join(
            f"{outcome.candidate.name}: {outcome.failed}" for outcome in finalists))
    attempts = []
    for outcome in order[:attempts_n]:
        log(f"start modes: attempt {len(attempts) + 1}, {outcome.candidate.name} on {full} samples")
        runner.runs(runner.random_work([outcome], random_points, range(seed0, seed0 + full)), "chosen")
        counts = {(corner, temp): outcome.seeds_in_phase(corner, temp, targets) for corner, temp in setup.random}
        ups = outcome.power_ups_in_phase()
        met = all(locked == count for locked, count in counts.values()) and ups[0] == ups[1]
        attempts.append(Attempt(outcome, counts, ups, met))
        if met:
            break
    best = next((attempt for attempt in attempts if attempt.met), None)
    if best is None:
        best = min(attempts, key=lambda attempt: (sum(count - locked for locked, count in attempt.out_of_phase.values())
                                                 + attempt.power_ups[1] - attempt.power_ups[0]))
    chosen = best.outcome

    # STAGGERED STARTS on the chosen point, nominal devices; injecting inputs a level low at every power-up corner
    work = []
    for point in random_points:
        rail_v = chosen.biases[point].rail_v
        work += [(chosen, "staggered", point, kind,
                  staggered_start(chosen.stack, chosen.candidate.coupling, rail_v, kind), False, False)
                 for kind in setup.staggered]
    if chosen.candidate.coupling.injection is not None:
        for point in up_points:
            rail_v = chosen.biases[point].rail_v
            work.append((chosen, "staggered", point, "inputs_low",
                         staggered_start(chosen.stack, chosen.candidate.coupling, rail_v, "inputs_low"), False, False))
    runner.runs(work, "staggered starts")
    return ModesResult(outcomes, finalists, attempts, chosen, best.met, targets,
                       {"screen": screen, "chosen": full, "seed": seed0}, time.monotonic() - began, setup)


def level_phases(outcome: Outcome, point: Point) -> list[float]:
    """Ring phases of the first ring of each level above the first, against ring 1, over the random samples in
    phase at a point (the first column's rings)."""
    stack = outcome.stack
    values = []
    for sample in outcome.random.get(point, {}).values():
        if sample.locked and sample.phases_deg:
            for level in range(2, stack.levels + 1):
                values.append(sample.phases_deg[ring_number(stack, level, 1) - 2])
    return values


def phase_summary(outcome: Outcome, point: Point) -> tuple[float, float, float] | None:
    """(median, least, greatest) of level 2's phase against level 1 over the samples in phase at a point."""
    values = level_phases(outcome, point)
    if not values:
        return None
    return statistics.median(values), min(values), max(values)
