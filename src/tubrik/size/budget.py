"""The CI budget's cost probe: ngspice CPU seconds a simulated microsecond of the design point's stack."""
from __future__ import annotations

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from tubrik.devices.ngspice import ERROR_LINE, in_parallel
from tubrik.kit import Kit, KitError
from tubrik.size import lock, modes, noise, shifter, sizing
from tubrik.size.allowance import AllowanceError, layout_of
from tubrik.size import spec as sizing_spec
from tubrik.size.candidate import Inverter, Stack
from tubrik.size.stack import RUN_PERIODS as SEARCH_PERIODS
from tubrik.size.stack import (BiasPoint, Mirror, StackError, bias_for_mhz, end_check, mim_side_um, node, rail,
                               ring_number, rings)

COMMAND = "python -m tubrik.size.budget"
CORNER, TEMP_C = "tt", 27
# Seeds of the lock-style runs: the random start's draw and the Monte Carlo draw (setseed)
SEEDS = 3
# The lock bench: settle up to SETTLE_PERIODS, ended early by count, then WINDOW_PERIODS of every ring
SETTLE_PERIODS = 200
WINDOW_PERIODS = 100
AGREE_PERIODS = 20
AWAY_PCT = 20.0
LOCK_SAMPLES = 30
# A cut in points a period holds only where every seed's window spread reads within this of the finer run's, and
# its locked verdict is the same.
SPREAD_TOLERANCE_PCT = 0.05
# A transient of this many steps and a half stands for the load of a run: parse, models, setup. The half keeps its
# end off the noise sources' breakpoints (a run that ended on one stopped on "timestep too small").
LOAD_STEPS = 2

# THE NOISE STAND-IN
# A cost stand-in for the pn bench's sources, with their structure and device count. Its amplitudes are not the
# noise model: no figure of noise is read from it.
PN_PERIODS = 1000
PN_PROBE_PERIODS = 100
NOISE_STEP_S = noise.NOISE_STEP_S
VT2_V = 0.0517                  # 2 kT/q at 27 C
FLICKER_KF = 1e-22              # stand-in only, A V^-2 a unit of |i|
FLICKER_POLES_HZ = (1e7, 1e6, 1e5, 1e4, 1e3)
FLICKER_SECTION_F = 1e-12
# A floor under |i| in the square roots: sqrt has an infinite slope at 0, which stops Newton's steps where a device
# carries no current (the buffer at uic gave "timestep too small" without it)
CURRENT_FLOOR_A = 1e-15
# vref of the level shifter's first cut for 50 % duty at tt 27 C (tub size's shifter table, long_input)
VREF_V = 0.66
# Devices that carry noise sources: the ring inverters, the injecting inverters (not their DC device), the starved
# inverter and the buffer. Ties and DC devices carry none.
NOISY = {"tub_inv": ("MP", "MN"), "tub_inj": ("MP", "MN"), "shifter_sinv": ("P11", "P10", "N3", "N4"),
         "shifter_buf": ("PB1", "NB1", "PB2", "NB2")}

# THE BUDGET TABLE
# lines the probe does not measure stay at their targets
TARGET_LINES = {"tune": 110, "duty": 770, "duty step": 240, "duty_mc": 600, "lock": 800, "current": 60, "pn": 400,
                "noisecheck": 500, "faults": 1000, "DRC, LVS and extraction": 300}
BUDGET_CORE_S = 4800
TUNE_POINTS = 9


class BudgetError(Exception):
    """A run failed, its output is missing or garbled, or the design point lacks what the probe needs."""


# ---------------------------------------------------------------------------------------------------------------
# LINE ARITHMETIC


def run_core_s(simulated_us: float, s_per_us: float, load_s: float) -> float:
    """One ngspice process: its simulated microseconds at s_per_us, and its model load."""
    if simulated_us < 0 or s_per_us < 0 or load_s < 0:
        raise BudgetError(f"a run of {simulated_us!r} us at {s_per_us!r} s/us and {load_s!r} s of load")
    return simulated_us * s_per_us + load_s


def line_core_s(runs: int, simulated_us: float, s_per_us: float, load_s: float) -> float:
    """core-seconds = runs x (simulated microseconds x seconds a microsecond + model load)."""
    if runs < 0 or runs != int(runs):
        raise BudgetError(f"{runs!r} runs: a whole number")
    return runs * run_core_s(simulated_us, s_per_us, load_s)


def periods_us(periods: float, f_mhz: float) -> float:
    if not f_mhz > 0:
        raise BudgetError(f"frequency {f_mhz!r} MHz")
    return periods / f_mhz


def lock_line_core_s(samples: int, biases) -> float:
    """The lock bench: samples at each bias, each (settle_periods, window_periods, f_mhz, s_per_us, load_s)."""
    return sum(line_core_s(samples, periods_us(settle + window, f_mhz), s_per_us, load_s)
               for settle, window, f_mhz, s_per_us, load_s in biases)


def greatest(values):
    """The greatest of the seeds' figures: the line is costed at the worst seed measured."""
    values = list(values)
    if not values:
        raise BudgetError("no figure to pick from")
    return max(values)


def two_core_minutes(core_s: float) -> float:
    return core_s / 2 / 60


# ---------------------------------------------------------------------------------------------------------------
# THE DESIGN POINT


@dataclass
class DesignPoint:
    path: Path
    stack: Stack
    coupling: object
    mirror: Mirror
    ls_level: int
    shifter: shifter.Shifter
    predict: dict                   # (corner, temp_c) -> the [[predict]] table


def read_design(path: Path, kit: Kit) -> DesignPoint:
    """The stack, its chosen coupling (built as the start-mode study builds a candidate), the mirror, the level
    shifter's cells and the predictions of a design point."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise BudgetError(f"design point {path} unreadable: {error}") from None
    try:
        top, cells = data["stack"], data["cell"]
        inv = cells["tub_inv"]
        stack = Stack(top["levels"], top["columns"], top["stages"],
                      Inverter(inv["wp_um"], inv["wn_um"], inv["lp_um"], inv["ln_um"], inv["nfp"], inv["nfn"]),
                      top["bodies"])
        mirror = Mirror.of(cells["tub_mirror"], "[cell.tub_mirror]")
        entry = {"name": "design", "bodies": stack.bodies}
        if "tub_tie" in cells:
            entry["tie"] = cells["tub_tie"]
        if "tub_inj" in cells:
            entry["injection"] = cells["tub_inj"]
        if "tub_ccap" in cells:
            entry["mims"], entry["mim_ff"] = cells["tub_ccap"]["topology"], cells["tub_ccap"]["cap_ff"]
        sizes = shifter.Shifter(**cells["tub_sinv"], **cells["tub_buf"])
        predict = {(row["corner"], row["temp_c"]): row for row in data.get("predict", [])}
        ls_level = top["ls_level"]
    except (KeyError, TypeError) as error:
        raise BudgetError(f"design point {path}: {error!r} missing or not a table") from None
    except (shifter.ShifterError, StackError) as error:
        raise BudgetError(f"design point {path}: {error}") from None
    try:
        candidate = modes.candidate_of(entry, stack, str(path))
    except modes.ModesError as error:
        raise BudgetError(str(error)) from None
    if candidate.coupling.injection is not None:
        side_um = round(mim_side_um(candidate.coupling.injection.cap_ff, CORNER, kit), 3)
        if abs(side_um - cells["tub_inj"]["side_um"]) > 1e-9:
            raise BudgetError(f"design point {path}: tub_inj side {cells['tub_inj']['side_um']} um, the kit gives "
                              f"{side_um} um for {candidate.coupling.injection.cap_ff:g} fF")
    return DesignPoint(Path(path), stack, candidate.coupling, mirror, ls_level, sizes, predict)


def probe_setup(point: DesignPoint, spec, out: Path, kit: Kit) -> modes.Setup:
    """The probe's runs as the start-mode study's, with ls_in's load and on every ring node the extracted block's
    own wiring: the layout allowance over its factor."""
    layout = layout_of(spec)
    return modes.Setup(point.stack, point.mirror, shifter_load(point, spec), SETTLE_PERIODS, WINDOW_PERIODS, out, kit,
                       allowance_ff=layout.model_ff(point.stack.inverter) / layout.factor)


def shifter_option(point: DesignPoint) -> str:
    """The first cut of tub size whose cells the design point holds."""
    found = [name for name, sizes in shifter.OPTIONS.items() if sizes == point.shifter]
    if len(found) != 1:
        raise BudgetError(f"{point.path}: the level shifter's cells are {len(found)} of tub size's first cuts")
    return found[0]


def shifter_load(point: DesignPoint, spec) -> str:
    """tub size's level-shifter input load on ls_in. sizing.shifter_load reads only the candidate's first cut and
    stack and the tt 27 C ring voltages at the high target, which the design point's prediction gives."""
    high = spec.number("targets", "f_high_mhz")
    row = point.predict.get((CORNER, TEMP_C))
    if row is None or f"stack_{high:g}mhz_v" not in row:
        raise BudgetError(f"{point.path}: no [[predict]] stack voltage at {CORNER} {TEMP_C} C, {high:g} MHz")
    ring_v = [row[f"stack_{high:g}mhz_v"] / point.stack.levels] * point.stack.levels
    evaluation = SimpleNamespace(candidate=SimpleNamespace(shifter=shifter_option(point), stack=point.stack),
                                 points={(CORNER, TEMP_C, high): {"ring_v": ring_v}})
    level = sizing.ls_level(evaluation, spec.limits.vdd_v, high)
    if level != point.ls_level:
        raise BudgetError(f"{point.path}: ls_level {point.ls_level}, but the predicted ring voltages give {level}")
    return sizing.shifter_load(evaluation, spec)


def ls_node(point: DesignPoint) -> str:
    return node(ring_number(point.stack, point.ls_level, 1), 1)


# ---------------------------------------------------------------------------------------------------------------
# NOISE STAND-IN


def noise_lines(name: str, drain: str, source: str, step_s: float = NOISE_STEP_S) -> list[str]:
    """A current across drain and source that follows the device's current i(V{name}) and its vds: a white part
    from one trrandom source and a flicker part from one trrandom source through one lag section a decade
    (FLICKER_POLES_HZ, each zero half a decade above its pole). A cost stand-in: its amplitudes are not the noise
    model."""
    na = noise.unit_noise_na(step_s)
    lines = [f"Vw{name} w_{name} 0 dc 0 trrandom(2 {step_s:g} 0 {na:.8g} 0)",
             f"Vf{name} f0_{name} 0 dc 0 trrandom(2 {step_s:g} 0 {na:.8g} 0)"]
    for k, pole_hz in enumerate(FLICKER_POLES_HZ, start=1):
        total = 1 / (2 * math.pi * pole_hz * FLICKER_SECTION_F)
        shunt = total / math.sqrt(10)
        lines += [f"Ra{k}{name} f{k - 1}_{name} f{k}_{name} {total - shunt:.6g}",
                  f"Rb{k}{name} f{k}_{name} g{k}_{name} {shunt:.6g}",
                  f"Cf{k}{name} g{k}_{name} 0 {FLICKER_SECTION_F:g}"]
    last = len(FLICKER_POLES_HZ)
    # smooth forms of |i| and of coth(vds / 2 Vt) (bounded at 1 / tanh(0.1)): a kink or a pole stops Newton's steps
    current = f"sqrt(i(V{name}) * i(V{name}) + {CURRENT_FLOOR_A ** 2:g})"
    coth = f"1 / tanh(sqrt(v({drain}, {source}) * v({drain}, {source}) / {VT2_V ** 2:.6g} + 0.01))"
    lines.append(f"Bn{name} {drain} {source} I = sqrt(2 * {noise.Q_C:.10g} * {current} * {coth}) * v(w_{name}) + "
                 f"sqrt({FLICKER_KF:g} * {current}) * v(f{last}_{name})")
    return lines


def noisy_circuit(text: str, step_s: float = NOISE_STEP_S) -> tuple[str, dict[str, int]]:
    """The circuit with a sense source in the drain and the stand-in's sources on every NOISY device card of each
    subcircuit; (the text, device cards made noisy a subcircuit)."""
    out, inside, made, defined = [], None, {}, set()
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            inside = fields[1]
            defined.add(inside)
        elif fields and fields[0].lower() == ".ends":
            inside = None
        name = fields[0][1:] if fields and fields[0].upper().startswith("X") else None
        if inside in NOISY and name in NOISY[inside]:
            drain, source = fields[1], fields[3]
            out += [f"V{name} {drain} d_{name} 0", " ".join([fields[0], f"d_{name}"] + fields[2:]),
                    *noise_lines(name, drain, source, step_s)]
            made[inside] = made.get(inside, 0) + 1
            continue
        out.append(line)
    # tub_inj is in the circuit only where the coupling injects
    for cell, names in NOISY.items():
        if cell == "tub_inj" and cell not in defined:
            continue
        if made.get(cell, 0) != len(names):
            raise BudgetError(f"subcircuit {cell}: {made.get(cell, 0)} noisy device cards, not {len(names)}")
    return "\n".join(out) + "\n", made


def noisy_devices(text: str, made: dict[str, int]) -> int:
    """Device instances with sources: each subcircuit's noisy cards times its instances, through tub_ring."""
    counts = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("X") and len(fields) > 1:
            cell = fields[-1] if "=" not in fields[-1] else None
            if cell is not None:
                counts[cell] = counts.get(cell, 0) + 1
    ring_inverters = counts.get("tub_ring", 0) * counts.get("tub_inv", 0)
    return (ring_inverters * made.get("tub_inv", 0) + counts.get("tub_inj", 0) * made.get("tub_inj", 0)
            + counts.get("shifter_sinv", 0) * made.get("shifter_sinv", 0)
            + counts.get("shifter_buf", 0) * made.get("shifter_buf", 0))


def shifter_lines(point: DesignPoint) -> str:
    """The starved inverter and the buffer of the design point on ls_in, on their own supplies, CLK loaded."""
    return "\n".join([shifter.shifter_cells(point.shifter, COMMAND),
                      f"* ls_in is {ls_node(point)}", f"Vls_in {ls_node(point)} ls_in 0", *shifter.bench_lines()])


# ---------------------------------------------------------------------------------------------------------------
# DECKS AND RUNS


def probe_deck(title: str, seed: int, f_mhz: float, periods: int, step_s: float, probes: list[str],
               extra: tuple[str, ...] = ()) -> str:
    """The deck of a run: the seed, the circuit sourced after it (its draws are made while it is read), one
    transient of `periods` nominal periods at step_s, the node waveforms."""
    lines = [f"* {title}, written by tubrik.size.budget", ".control", "set num_threads=1", f"setseed {seed}",
             "source net.cir", *extra,
             f"let tstop = {periods / (f_mhz * 1e6):.6g}", f"let dt = {step_s:.6g}", "tran $&dt $&tstop uic",
             "rusage trantime tranpoints", *end_check("budget probe"),
             "set wr_singlescale", "set wr_vecnames", "wrdata wave.dat " + " ".join(probes),
             "quit 0", ".endc", ".end", ""]
    return "\n".join(lines)


@dataclass
class Timed:
    log: str
    cpu_s: float
    wall_s: float


def run_timed(folder: Path, circuit: str, deck: str) -> Timed:
    """net.cir and deck.sp in the folder, `ngspice -b deck.sp` there, its output in run.log; its CPU time from
    wait4. A nonzero exit or an error line fails."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "net.cir").write_text(circuit)
    (folder / "deck.sp").write_text(deck)
    (folder / "wave.dat").unlink(missing_ok=True)
    began = time.monotonic()
    with open(folder / "run.log", "w") as out:
        try:
            process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=out,
                                       stderr=subprocess.STDOUT)
        except OSError as error:
            raise BudgetError(f"{folder}: ngspice did not run: {error}") from None
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    log = (folder / "run.log").read_text()
    if process.returncode != 0:
        raise BudgetError(f"{folder}: ngspice exit code {process.returncode}")
    found = ERROR_LINE.search(log)
    if found:
        raise BudgetError(f"{folder}: ngspice printed: {found[0].strip()}")
    return Timed(log, usage.ru_utime + usage.ru_stime, time.monotonic() - began)


def rusage_figures(log: str) -> dict[str, float]:
    """ngspice's `rusage trantime tranpoints`: its transient wall seconds and time points, each printed once.

    The wall seconds are kept in the log only: two copies of a deck on one core each read twice their CPU time.
    """
    names = {"tran_wall_s": "Transient analysis time", "points": "Transient timepoints"}
    found = {}
    for key, label in names.items():
        lines = re.findall(rf"^{label}\s*=\s*(\S+)\s*$", log, re.M)
        if len(lines) != 1:
            raise BudgetError(f"'{label}' printed {len(lines)} times, not once")
        try:
            found[key] = float(lines[0])
        except ValueError:
            raise BudgetError(f"'{label}' is not a number: {lines[0]!r}") from None
        if not (math.isfinite(found[key]) and found[key] >= 0):
            raise BudgetError(f"'{label}' is {found[key]}")
    return found


def read_wave(path: Path) -> tuple[list[str], np.ndarray]:
    """(vector names, columns) of a wrdata file written with one time column and the names first."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise BudgetError(f"waveform unreadable: {error}") from None
    if len(lines) < 4:
        raise BudgetError(f"{path}: {len(lines)} lines, no waveform")
    names = lines[0].split()
    try:
        data = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    except ValueError:
        raise BudgetError(f"{path}: not a number in the waveform") from None
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise BudgetError(f"{path}: rows of {data.shape[-1] if data.ndim == 2 else '?'} values for "
                          f"{len(names)} names")
    if np.any(np.diff(data[:, 0]) < 0):
        raise BudgetError(f"{path}: time goes back")
    return names, data


def ring_crossings(stack: Stack, names: list[str], data: np.ndarray) -> list[np.ndarray]:
    """Rising crossings of node 1 of every ring through the mean of its two rails."""
    column = {name.lower(): index for index, name in enumerate(names)}
    time_s = data[:, 0]
    found = []
    for ring, level, _ in rings(stack):
        def trace(net):
            return np.zeros_like(time_s) if net == "0" else data[:, column[f"v({net})"]]
        try:
            mid = (trace(rail(level - 1)) + trace(rail(level))) / 2
            found.append(noise.rising_crossings_s(time_s, trace(node(ring, 1)) - mid))
        except KeyError as error:
            raise BudgetError(f"the waveform has no {error}") from None
    return found


def window_figures(crossings: list[np.ndarray], t0_s: float) -> tuple[float, float] | None:
    """(spread %, greatest phase against ring 1 in degrees) over the crossings after t0_s, as the lock deck measures
    them; None where a ring has fewer than two crossings there."""
    periods, last = [], []
    for times in crossings:
        inside = times[times >= t0_s]
        if len(inside) < 2:
            return None
        periods.append((inside[-1] - inside[0]) / (len(inside) - 1))
        last.append(inside[-1])
    mean = sum(periods) / len(periods)
    spread = lock.spread_of(periods)
    phases = [(360 * (t - last[0]) / mean + 180) % 360 - 180 for t in last[1:]]
    return spread, max((abs(value) for value in phases), default=0.0)


def settle_end_periods(crossings: list[np.ndarray], f_mhz: float, settle_periods: int = SETTLE_PERIODS) -> float:
    """Nominal periods after which the lock bench's settle ends by count: at each rising crossing of ring 1, every
    ring's latest period and phase; AGREE_PERIODS checks in a row with the periods within LOCK_PCT and every ring
    within PHASE_LIMIT_DEG of ring 1 end it, as do AGREE_PERIODS checks in a row with a ring AWAY_PCT from the mean
    of the others. Otherwise the whole settle."""
    period_s = 1 / (f_mhz * 1e6)
    in_phase = away = 0
    for t in crossings[0]:
        if t > settle_periods * period_s:
            break
        latest, last = [], []
        for times in crossings:
            seen = times[times <= t + 1e-15]
            if len(seen) < 2:
                break
            latest.append(seen[-1] - seen[-2])
            last.append(seen[-1])
        else:
            mean = sum(latest) / len(latest)
            spread = lock.spread_of(latest)
            phase = max((abs((360 * (x - t) / mean + 180) % 360 - 180) for x in last[1:]), default=0.0)
            in_phase = in_phase + 1 if spread <= lock.LOCK_PCT and phase <= lock.PHASE_LIMIT_DEG else 0
            apart = any(abs(value / ((sum(latest) - value) / (len(latest) - 1)) - 1) > AWAY_PCT / 100
                        for value in latest) if len(latest) > 1 else False
            away = away + 1 if apart else 0
            if in_phase >= AGREE_PERIODS or away >= AGREE_PERIODS:
                return t / period_s
            continue
        in_phase = away = 0
    return float(settle_periods)


@dataclass
class Probe:
    """One measured run: its circuit, deck, simulated length, and the load run beside it."""
    name: str
    circuit: str
    f_mhz: float
    periods: int
    step_s: float
    seed: int
    probes: list[str]
    extra: tuple[str, ...] = ()
    noisy: int = 0

    @property
    def simulated_us(self) -> float:
        return periods_us(self.periods, self.f_mhz)

    def deck(self, load: bool) -> str:
        periods = self.periods if not load else (LOAD_STEPS + 0.5) * self.step_s * self.f_mhz * 1e6
        return probe_deck(f"budget probe {self.name}{' (load)' if load else ''}", self.seed, self.f_mhz, periods,
                          self.step_s, self.probes, self.extra)


def wave_probes(stack: Stack) -> list[str]:
    return ([f"v({node(ring, 1)})" for ring, _, _ in rings(stack)]
            + [f"v({rail(level)})" for level in range(1, stack.levels + 1)])


def lock_probe(name: str, setup: modes.Setup, stack: Stack, coupling, bias: BiasPoint, target_mhz: float, seed: int,
               points_a_period: int = lock.POINTS_A_PERIOD, ring3_least: bool = False,
               window_periods: int = WINDOW_PERIODS) -> Probe:
    """A lock-style run: Monte Carlo devices, a random start as the lock bench draws it, the lock deck's step, the
    whole settle and a window of window_periods."""
    start = modes.random_start(stack, coupling, bias.rail_v, seed)
    circuit = modes.sample_circuit(setup, stack, coupling, modes.Point(CORNER, TEMP_C, target_mhz), bias, True,
                                   start, ring3_least)
    return Probe(name, circuit, bias.f_mhz, SETTLE_PERIODS + window_periods, 1 / (bias.f_mhz * 1e6 * points_a_period),
                 seed, wave_probes(stack))


def pn_probe(setup: modes.Setup, point: DesignPoint, bias: BiasPoint, seed: int) -> Probe:
    """The pn-style run: nominal devices, the starved inverter and the buffer on ls_in, the stand-in's sources on
    the design point's noisy devices, a step of NOISE_STEP_S."""
    pn_setup = modes.Setup(setup.base, setup.mirror, shifter_lines(point), setup.settle_periods,
                           setup.window_periods, setup.out, setup.kit, setup.vdd_v, allowance_ff=setup.allowance_ff)
    start = modes.random_start(point.stack, point.coupling, bias.rail_v, seed)
    circuit = modes.sample_circuit(pn_setup, point.stack, point.coupling, modes.Point(CORNER, TEMP_C, 10.0), bias,
                                   False, start)
    circuit, made = noisy_circuit(circuit)
    return Probe("pn_10mhz", circuit, bias.f_mhz, PN_PROBE_PERIODS, NOISE_STEP_S, seed, wave_probes(point.stack),
                 (f"alter Vref dc = {VREF_V:g}",), noisy_devices(circuit, made))


def measure(probe: Probe, folder: Path, stack: Stack) -> dict:
    """The probe's run and its load run; CPU seconds a simulated microsecond, the load, and the window figures."""
    load = run_timed(folder / "load", probe.circuit, probe.deck(True))
    full = run_timed(folder / "run", probe.circuit, probe.deck(False))
    figures = rusage_figures(full.log)
    names, data = read_wave(folder / "run" / "wave.dat")
    crossings = ring_crossings(stack, names, data)
    period_s = 1 / (probe.f_mhz * 1e6)
    window = window_figures(crossings, (probe.periods - min(WINDOW_PERIODS, probe.periods // 2)) * period_s)
    short = window_figures(crossings, (probe.periods - WINDOW_PERIODS // 2) * period_s)
    counts = [len(times) for times in crossings]
    result = {"cpu_s": full.cpu_s, "wall_s": full.wall_s, "load_s": load.cpu_s,
              "s_per_us": max(full.cpu_s - load.cpu_s, 0.0) / probe.simulated_us, "points": figures["points"],
              "tran_wall_s": figures["tran_wall_s"], "simulated_us": probe.simulated_us,
              "f_run_mhz": 1e-6 * min(counts) / (data[-1, 0] - data[0, 0]) if min(counts) else 0.0,
              "settle_end_periods": settle_end_periods(crossings, probe.f_mhz)}
    if window is not None:
        result["spread_pct"], result["phase_deg"] = window
    if short is not None:
        result["spread_half_pct"], result["phase_half_deg"] = short
    return result


# ---------------------------------------------------------------------------------------------------------------
# THE PROBE


def biases(point: DesignPoint, load: str, out: Path, jobs: int, kit: Kit) -> tuple[dict, float]:
    """The bias for 3 and 10 MHz with the coupling and for 10 MHz without it, tt 27 C, each search started from the
    design point's prediction; (points by name, CPU seconds of the searches together)."""
    row = point.predict.get((CORNER, TEMP_C), {})
    work = [("coupled_3mhz", point.coupling, 3.0), ("coupled_10mhz", point.coupling, 10.0),
            ("bare_10mhz", None, 10.0)]

    def one(item):
        name, coupling, target = item
        guess = row.get(f"bias_{target:g}mhz_ua")
        guess_a = guess * 1e-6 * point.mirror.ratio if guess else None
        try:
            return bias_for_mhz(point.stack, coupling, target, CORNER, TEMP_C, out / "bias" / name, guess_a=guess_a,
                                kit=kit, command=COMMAND, load=load)
        except StackError as error:
            raise BudgetError(str(error)) from None

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    found, failures = {}, []
    for _, item, result, error, _ in in_parallel(one, work, jobs, BudgetError):
        if error:
            failures.append(f"{item[0]}: {error}")
        else:
            found[item[0]] = result
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if failures:
        raise BudgetError("; ".join(failures))
    cpu_s = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return found, cpu_s


def probes_of(point: DesignPoint, setup: modes.Setup, found: dict, seeds: int) -> list[Probe]:
    stack, coupling = point.stack, point.coupling
    work = []
    for seed in range(1, seeds + 1):
        for target in (3, 10):
            bias = found[f"coupled_{target}mhz"]
            work.append(lock_probe(f"lock_{target}mhz_s{seed}", setup, stack, coupling, bias, target, seed))
            work.append(lock_probe(f"lock_{target}mhz_s{seed}_p200", setup, stack, coupling, bias, target, seed,
                                   points_a_period=lock.POINTS_A_PERIOD // 2))
    for target in (3, 10):
        work.append(lock_probe(f"ring3_{target}mhz", setup, stack, coupling, found[f"coupled_{target}mhz"], target, 1,
                               ring3_least=True))
        # the fault's copy with the lock line's two cuts, run at that length
        work.append(lock_probe(f"ring3_{target}mhz_p200_w50", setup, stack, coupling, found[f"coupled_{target}mhz"],
                               target, 1, points_a_period=lock.POINTS_A_PERIOD // 2, ring3_least=True,
                               window_periods=WINDOW_PERIODS // 2))
    work.append(lock_probe("bare_10mhz", setup, stack, None, found["bare_10mhz"], 10, 1))
    work.append(pn_probe(setup, point, found["coupled_10mhz"], 1))
    return work


def summary(results: dict, found: dict, search_cpu_s: float, seeds: int, noisy: int) -> list[str]:
    """The probe's figures and the budget lines they give, as `name = number` lines."""
    lines = []
    for name, point in found.items():
        lines += [f"bias_{name}_ua = {point.bias_ua:.6g}", f"bias_{name}_f_mhz = {point.f_mhz:.6g}",
                  f"bias_{name}_steps = {point.steps}"]
    lines.append(f"bias_search_cpu_s = {search_cpu_s:.1f}")
    for name, result in sorted(results.items()):
        for key in ("s_per_us", "load_s", "cpu_s", "simulated_us", "f_run_mhz", "settle_end_periods", "spread_pct",
                    "spread_half_pct", "phase_deg"):
            if key in result:
                lines.append(f"{name}_{key} = {result[key]:.4g}")
    rate = {}
    for target in (3, 10):
        for tag, suffix in (("", ""), ("_p200", "_p200")):
            runs = [results[f"lock_{target}mhz_s{seed}{suffix}"] for seed in range(1, seeds + 1)]
            rate[(target, tag)] = (greatest(run["s_per_us"] for run in runs), greatest(run["load_s"] for run in runs),
                                   greatest(run["settle_end_periods"] for run in runs))
            lines += [f"lock_{target}mhz{tag}_s_per_us = {rate[(target, tag)][0]:.4g}",
                      f"lock_{target}mhz{tag}_load_s = {rate[(target, tag)][1]:.4g}",
                      f"lock_{target}mhz{tag}_settle_end_periods = {rate[(target, tag)][2]:.4g}"]
            spreads = [abs(results[f"lock_{target}mhz_s{seed}{suffix}"].get("spread_pct", 100)
                           - results[f"lock_{target}mhz_s{seed}"].get("spread_pct", 100)) for seed in range(1, seeds + 1)]
            if tag:
                lines.append(f"lock_{target}mhz_p200_spread_change_pct = {greatest(spreads):.4g}")
    f = {3: found["coupled_3mhz"].f_mhz, 10: found["coupled_10mhz"].f_mhz}

    def lock_line(tag, window=WINDOW_PERIODS, settle=None):
        return lock_line_core_s(LOCK_SAMPLES, [(rate[(t, tag)][2] if settle is None else settle, window, f[t],
                                                rate[(t, tag)][0], rate[(t, tag)][1]) for t in (3, 10)])

    ring3 = [(SETTLE_PERIODS, WINDOW_PERIODS, f[t], results[f"ring3_{t}mhz"]["s_per_us"],
              results[f"ring3_{t}mhz"]["load_s"]) for t in (3, 10)]
    ring3_cut = [(SETTLE_PERIODS, WINDOW_PERIODS // 2, f[t], results[f"ring3_{t}mhz_p200_w50"]["s_per_us"],
                  results[f"ring3_{t}mhz_p200_w50"]["load_s"]) for t in (3, 10)]
    pn = results["pn_10mhz"]
    steps = greatest(point.steps for name, point in found.items() if name.startswith("coupled"))
    tune = sum(line_core_s(TUNE_POINTS, steps * periods_us(SEARCH_PERIODS, f[t]), rate[(t, "")][0], rate[(t, "")][1])
               for t in (3, 10))
    lines += [f"coupling_ratio_10mhz = {results['lock_10mhz_s1']['s_per_us'] / results['bare_10mhz']['s_per_us']:.4g}",
              f"pn_noisy_devices = {noisy}",
              f"tune_core_s = {tune:.0f}",
              f"lock_core_s = {lock_line(''):.0f}",
              f"lock_full_settle_core_s = {lock_line('', WINDOW_PERIODS, SETTLE_PERIODS):.0f}",
              f"lock_p200_core_s = {lock_line('_p200', WINDOW_PERIODS):.0f}",
              f"lock_p200_window50_core_s = {lock_line('_p200', WINDOW_PERIODS // 2):.0f}",
              f"pn_core_s = {line_core_s(1, periods_us(PN_PERIODS, f[10]), pn['s_per_us'], pn['load_s']):.0f}",
              f"ring3_copy_core_s = {lock_line_core_s(LOCK_SAMPLES, ring3):.0f}",
              f"ring3_copy_p200_window50_core_s = {lock_line_core_s(LOCK_SAMPLES, ring3_cut):.0f}"]
    return lines


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__.splitlines()[0])
    parser.add_argument("--design", type=Path, default=Path("designs/wakeclk.toml"))
    parser.add_argument("--spec", type=Path, default=Path("specs/wakeclk.toml"))
    parser.add_argument("--seeds", type=int, default=SEEDS, help="lock-style runs at each bias")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="ngspice runs at once (one core each)")
    parser.add_argument("--out", type=Path, default=Path("build/budget"))
    args = parser.parse_args(argv)
    if args.jobs < 1 or args.seeds < 1:
        parser.error("-j and --seeds need at least 1")
    command = " ".join([COMMAND, *(argv if argv is not None else sys.argv[1:])])
    began = time.monotonic()
    try:
        kit = Kit()
        spec = sizing_spec.load(args.spec)
        point = read_design(args.design, kit)
        setup = probe_setup(point, spec, args.out, kit)
        found, search_cpu_s = biases(point, modes.study_load(setup, point.stack), args.out, args.jobs, kit)
        print(f"biases in {time.monotonic() - began:.0f} s: " + ", ".join(
            f"{name} {value.bias_ua:.4g} uA" for name, value in found.items()), flush=True)
        work = probes_of(point, setup, found, args.seeds)
        results, failures = {}, []
        for done, probe, result, error, seconds in in_parallel(
                lambda one: measure(one, args.out / "runs" / one.name, point.stack), work, args.jobs, BudgetError):
            if error:
                failures.append(f"{probe.name}: {error}")
            else:
                results[probe.name] = result
            print(f"[{done}/{len(work)}] {probe.name}: "
                  + (f"FAILED {error}" if error else f"{result['s_per_us']:.3g} s/us, load {result['load_s']:.1f} s")
                  + f" in {seconds:.0f} s", flush=True)
        if failures:
            raise BudgetError(f"{len(failures)} runs failed: " + "; ".join(failures))
        noisy = next(probe.noisy for probe in work if probe.name == "pn_10mhz")
        lines = summary(results, found, search_cpu_s, args.seeds, noisy)
    except (AllowanceError, BudgetError, StackError, KitError, modes.ModesError, sizing_spec.SpecError) as error:
        print(f"budget probe FAILED: {error}", file=sys.stderr)
        return 1
    lines.append(f"probe_wall_s = {time.monotonic() - began:.0f}")
    text = "\n".join(lines) + "\n"
    (args.out / "budget.txt").write_text(f"# generated by tubrik.size.budget ({command})\n" + text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
