"""Monte Carlo lock of a ring stack under mismatch."""
from __future__ import annotations

import argparse
import math
import re
import statistics
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from tubrik.devices.ngspice import ERROR_LINE, NgspiceError, in_parallel, run_deck
from tubrik.kit import Kit, KitError
from tubrik.size.candidate import Inverter, Stack
from tubrik.size.stack import (TOPOLOGIES, BiasPoint, Coupling, StackError, bias_for_mhz, bottom_plate, corner_section,
                               deck_head, end_check, mim_side_um, stack_netlist, window_block)

COMMAND = "python -m tubrik.size.lock"
# Lock limit, % of the mean period
LOCK_PCT = 0.5
# Also hold node 1 of every ring within this of ring 1's at their last rising crossings: coupled rings have slow
# modes with equal periods and the rings opposed, which the spread alone reads as locked.
PHASE_LIMIT_DEG = 30
# Sample timing, by nominal period
SETTLE_PERIODS = 30
WINDOW_PERIODS = 100
POINTS_A_PERIOD = 400
# Least window periods of an oscillating ring
OSC_CYCLES = 10
# A printed spread and the one recomputed from the printed periods (6 digits each) may differ by this much, %.
SPREAD_ROUNDING_PCT = 2e-3
# A printed phase_deg and the greatest printed ring phase may differ by this much, degrees: ngspice prints 7 digits,
# and only 6 of a negative number (-1.79999e+02).
PHASE_ROUNDING_DEG = 2e-3


def full_cycles(window_periods: int) -> int:
    """Window periods a ring needs for locked = 1: half the window's nominal periods, rounded up, so that a ring
    slower than half the nominal frequency gives locked = 0."""
    return math.ceil(window_periods / 2)


FULL_CYCLES = full_cycles(WINDOW_PERIODS)


class LockError(Exception):
    """A sample's run failed, its output lacks or garbles a figure, or its figures contradict each other."""


@dataclass(frozen=True)
class Sample:
    """One Monte Carlo sample: its seed, each ring's period, later-half period (ns) and window periods, the rings
    that oscillate, the spread of the periods %, the phase of rings 2 .. n against ring 1 and the greatest of their
    sizes, degrees (spread and phases None where a ring does not oscillate), and locked."""
    seed: int
    period_ns: tuple[float, ...]
    late_ns: tuple[float, ...]
    cycles: tuple[int, ...]
    rings: int
    spread_pct: float | None
    spread_late_pct: float | None
    locked: bool
    seconds: float = 0.0
    phases_deg: tuple[float, ...] | None = None
    phase_deg: float | None = None

    @property
    def f_mhz(self) -> float | None:
        """Mean frequency of the rings, MHz (None where a ring does not oscillate)."""
        if self.spread_pct is None:
            return None
        return 1e3 * len(self.period_ns) / sum(self.period_ns)


@dataclass
class LockRun:
    """A Monte Carlo lock study: the samples, the bias and nominal frequency it ran at, its wall time."""
    bias_a: float
    f_mhz: float
    samples: list[Sample] = field(default_factory=list)
    seconds: float = 0.0

    @property
    def seeds(self) -> list[int]:
        return [sample.seed for sample in self.samples]

    @property
    def spreads_pct(self) -> list[float | None]:
        return [sample.spread_pct for sample in self.samples]

    @property
    def locked(self) -> int:
        return sum(sample.locked for sample in self.samples)

    @property
    def share_locked(self) -> float:
        return self.locked / len(self.samples)

    @property
    def rings_oscillating(self) -> list[int]:
        return [sample.rings for sample in self.samples]

    @property
    def phases_deg(self) -> list[float | None]:
        return [sample.phase_deg for sample in self.samples]

    def spread_stats_pct(self) -> tuple[float, float] | None:
        """(median, max) of the spreads of the samples whose rings all oscillate; None where none does."""
        spreads = [spread for spread in self.spreads_pct if spread is not None]
        if not spreads:
            return None
        return statistics.median(spreads), max(spreads)

    @property
    def sample_s(self) -> float:
        """Mean seconds of one sample's ngspice run."""
        return statistics.mean(sample.seconds for sample in self.samples)


def mc_corner(kit: Kit, corner: str) -> str:
    """The Monte Carlo section of a corner (tt -> tt_mm); it must exist in the kit's library."""
    section = f"{corner}_mm"
    try:
        corner_section(kit, section)
    except KitError as error:
        raise LockError(f"corner {corner!r} has no Monte Carlo section: {error}") from None
    return section


def check_periods(settle_periods: int, window_periods: int) -> None:
    if settle_periods != int(settle_periods) or settle_periods < 1:
        raise LockError(f"settle of {settle_periods!r} periods: a whole number, at least 1")
    if window_periods != int(window_periods) or window_periods < 2 * OSC_CYCLES:
        raise LockError(f"window of {window_periods!r} periods: a whole number, at least {2 * OSC_CYCLES}, so that "
                        f"half of it holds the {OSC_CYCLES} periods of an oscillating ring")


def sample_deck(stack: Stack, f_mhz: float, seed: int, *, settle_periods: int = SETTLE_PERIODS,
                window_periods: int = WINDOW_PERIODS, points_a_period: int = POINTS_A_PERIOD) -> str:
    """The deck of one sample: the seed, the circuit sourced after it, one transient, the window measure, figures."""
    check_periods(settle_periods, window_periods)
    period_s = 1 / (f_mhz * 1e6)
    count = stack.rings
    rings = range(1, count + 1)
    lines = [f"* lock sample, seed {seed}, written by tubrik.size.lock", ".control", "set num_threads=1",
             "* the AGAUSS draws are made while the netlist is read: the seed first",
             f"setseed {seed}", "source net.cir",
             f"let tstop = {(settle_periods + window_periods) * period_s:.6g}",
             f"let t0 = {settle_periods * period_s:.6g}",
             f"let dt = {period_s / points_a_period:.6g}",
             "tran $&dt $&tstop uic"]
    lines += end_check("lock sample")
    lines += window_block(stack, "t0")
    lines += ["let rings = 0", "let full = 0"]
    for ring in rings:
        lines += [f"if cyc_r{ring} > {OSC_CYCLES - 0.5}", "  let rings = rings + 1", "end",
                  f"if cyc_r{ring} > {full_cycles(window_periods) - 0.5}", "  let full = full + 1", "end"]
    lines += ["let spread_pct = -1", "let spread_late_pct = -1", "let phase_deg = -1", "let locked = 0"]
    lines += [f"let phase_r{ring}_deg = -1" for ring in rings[1:]]
    lines += [f"if rings > {count - 0.5}"]
    for name, part in (("spread_pct", "period"), ("spread_late_pct", "late")):
        lines += [f"  let pmax = {part}_r1_ns", f"  let pmin = {part}_r1_ns"]
        for ring in rings:
            lines += [f"  if {part}_r{ring}_ns > pmax", f"    let pmax = {part}_r{ring}_ns", "  end",
                      f"  if {part}_r{ring}_ns < pmin", f"    let pmin = {part}_r{ring}_ns", "  end"]
        lines += [f"  let {name} = 100 * (pmax - pmin) / pmin"]
    lines += ["  * phases of the last rising crossings against ring 1's, over the rings' mean period, in -180 .. 180",
              "  let tmean_ns = (" + " + ".join(f"period_r{ring}_ns" for ring in rings) + f") / {count}",
              "  let phase_deg = 0"]
    for ring in rings[1:]:
        phase = f"phase_r{ring}_deg"
        lines += [f"  let {phase} = 360 * 1e9 * (tb_r{ring} - tb_r1) / tmean_ns",
                  f"  let {phase} = {phase} - 360 * floor(({phase} + 180) / 360)",
                  f"  if abs({phase}) > phase_deg", f"    let phase_deg = abs({phase})", "  end"]
    lines += [f"  if full > {count - 0.5}", f"    if spread_pct le {LOCK_PCT}",
              f"      if phase_deg le {PHASE_LIMIT_DEG}", "        let locked = 1", "      end", "    end", "  end",
              "end"]
    lines += [f"print period_r{ring}_ns late_r{ring}_ns cyc_r{ring}" for ring in rings]
    if count > 1:
        lines += ["print " + " ".join(f"phase_r{ring}_deg" for ring in rings[1:])]
    lines += ["print rings spread_pct spread_late_pct phase_deg locked", "quit 0", ".endc", ".end", ""]
    return "\n".join(lines)


def number(log: str, name: str) -> float:
    """The one `name = number` line of a name; missing, doubled or not a finite number fails."""
    lines = re.findall(rf"^{re.escape(name)}\s*=(.*)$", log, re.M)
    if len(lines) != 1:
        raise LockError(f"figure {name} printed {len(lines)} times, not once")
    try:
        value = float(lines[0].strip())
    except ValueError:
        raise LockError(f"figure {name} is not a number: {lines[0].strip()!r}") from None
    if not math.isfinite(value):
        raise LockError(f"figure {name} is {value}")
    return value


def whole(value: float, name: str) -> int:
    if value != round(value) or value < 0:
        raise LockError(f"figure {name} = {value:g} is not a whole count")
    return int(value)


def spread_of(periods) -> float:
    """(max - min) / min of the periods, %: every period within it of every other."""
    return 100 * (max(periods) - min(periods)) / min(periods)


def phases_of(log: str, count: int, rings: int) -> tuple[tuple[float, ...] | None, float | None]:
    """The printed phases of rings 2 .. count and phase_deg, checked: all -1 where a ring does not oscillate, else
    each within -180 .. 180 and phase_deg the greatest of their sizes."""
    phases = tuple(number(log, f"phase_r{ring}_deg") for ring in range(2, count + 1))
    printed = number(log, "phase_deg")
    if rings < count:
        if printed != -1 or any(value != -1 for value in phases):
            raise LockError(f"phase_deg = {printed:g}, ring phases {phases} with {count - rings} rings not "
                            "oscillating: all -1")
        return None, None
    for ring, value in enumerate(phases, start=2):
        if not -180 <= value <= 180:
            raise LockError(f"phase_r{ring}_deg = {value:g} is outside -180 .. 180")
    worst = max((abs(value) for value in phases), default=0.0)
    if abs(printed - worst) > PHASE_ROUNDING_DEG:
        raise LockError(f"phase_deg = {printed:g}, but the printed ring phases give {worst:.7g}")
    return phases, printed


def sample_result(log: str, stack: Stack, seed: int, seconds: float = 0.0, *,
                  window_periods: int = WINDOW_PERIODS) -> Sample:
    """One sample's figures from its output, each checked against the others: the rings that oscillate against the
    window periods, the spreads against the periods, phase_deg against the ring phases, locked against its rule; a
    contradiction fails. window_periods is the deck's."""
    count = stack.rings
    period = tuple(number(log, f"period_r{ring}_ns") for ring in range(1, count + 1))
    late = tuple(number(log, f"late_r{ring}_ns") for ring in range(1, count + 1))
    cycles = tuple(whole(number(log, f"cyc_r{ring}"), f"cyc_r{ring}") for ring in range(1, count + 1))
    rings = whole(number(log, "rings"), "rings")
    printed = {name: number(log, name) for name in ("spread_pct", "spread_late_pct")}
    locked_printed = number(log, "locked")
    if locked_printed not in (0, 1):
        raise LockError(f"locked = {locked_printed:g} is neither 0 nor 1")
    # a ring of fewer than two window crossings has no period (0); one of more must have a positive one
    for ring, (cycle, value, later) in enumerate(zip(cycles, period, late), start=1):
        if (cycle >= 2) != (value > 0) or (cycle >= 2) != (later > 0) or value < 0 or later < 0:
            raise LockError(f"ring {ring}: {cycle} window periods but period {value:g} ns, later half {later:g} ns")
    oscillating = sum(cycle >= OSC_CYCLES for cycle in cycles)
    if oscillating != rings:
        raise LockError(f"rings = {rings}, but {oscillating} rings have {OSC_CYCLES} or more window periods")
    spreads = {}
    for name, values in (("spread_pct", period), ("spread_late_pct", late)):
        if rings < count:
            if printed[name] != -1:
                raise LockError(f"{name} = {printed[name]:g} with {count - rings} rings not oscillating")
            spreads[name] = None
            continue
        own = spread_of(values)
        if abs(own - printed[name]) > SPREAD_ROUNDING_PCT:
            raise LockError(f"{name} = {printed[name]:g}, but the printed periods give {own:.5g}")
        spreads[name] = own
    phases, phase = phases_of(log, count, rings)
    locked = (rings == count and all(cycle >= full_cycles(window_periods) for cycle in cycles)
              and spreads["spread_pct"] <= LOCK_PCT and phase <= PHASE_LIMIT_DEG)
    if locked != bool(locked_printed):
        raise LockError(f"locked = {locked_printed:g}, but the figures give {int(locked)} "
                        f"(spread {spreads['spread_pct']}, limit {LOCK_PCT} %; phase {phase}, limit "
                        f"{PHASE_LIMIT_DEG} deg; window periods {cycles}, {full_cycles(window_periods)} needed)")
    return Sample(seed, period, late, cycles, rings, spreads["spread_pct"], spreads["spread_late_pct"], locked,
                  seconds, phases, phase)


def kept_log(folder: Path, circuit: str, deck: str) -> str | None:
    """The output of an earlier run in the folder whose deck and circuit are these, byte for byte, and which printed
    no error; ngspice repeats a run with a fixed seed, so it stands for a new one. None where there is none."""
    try:
        if (folder / "net.cir").read_text() != circuit or (folder / "deck.sp").read_text() != deck:
            return None
        log = (folder / "run.log").read_text()
    except OSError:
        return None
    return None if ERROR_LINE.search(log) else log


def run_sample(folder: Path, circuit: str, stack: Stack, f_mhz: float, seed: int, *,
               settle_periods: int = SETTLE_PERIODS, window_periods: int = WINDOW_PERIODS,
               points_a_period: int = POINTS_A_PERIOD, reuse: bool = False) -> Sample:
    """One sample in its own run folder; a failed run or a garbled output fails. With `reuse`, an earlier run of the
    same deck and circuit in the folder is read again (its seconds 0)."""
    deck = sample_deck(stack, f_mhz, seed, settle_periods=settle_periods, window_periods=window_periods,
                       points_a_period=points_a_period)
    folder.mkdir(parents=True, exist_ok=True)
    kept = kept_log(folder, circuit, deck) if reuse else None
    if kept is not None:
        try:
            return sample_result(kept, stack, seed, 0.0, window_periods=window_periods)
        except LockError:
            pass
    (folder / "net.cir").write_text(circuit)
    began = time.monotonic()
    try:
        log = run_deck(folder, deck)
    except NgspiceError as error:
        raise LockError(str(error)) from None
    try:
        return sample_result(log, stack, seed, time.monotonic() - began, window_periods=window_periods)
    except LockError as error:
        raise LockError(f"{folder}: {error}") from None


def mc_lock(stack: Stack, coupling: Coupling | None, bias_a: float, corner: str = "tt", temp_c: float = 27,
            samples: int = 30, seed: int = 11, jobs: int = 2, out: Path = Path("build/size/lock/mc"), *,
            f_mhz: float, rail_v: tuple[float, ...] | None = None, start: str = "same", kit: Kit | None = None,
            progress=None, load: str = "", settle_periods: int = SETTLE_PERIODS,
            window_periods: int = WINDOW_PERIODS) -> LockRun:
    """samples Monte Carlo runs of the stack at bias_a (f_mhz its nominal frequency, which times the window), seeds
    seed .. seed + samples - 1, in out/s{seed}; any failed sample fails the study after all have run."""
    if samples < 1 or jobs < 1:
        raise LockError(f"{samples} samples on {jobs} jobs: at least one of each")
    check_periods(settle_periods, window_periods)
    if not (bias_a > 0 and f_mhz > 0):
        raise LockError(f"bias {bias_a!r} A and frequency {f_mhz!r} MHz must be positive")
    kit = kit or Kit()
    section = mc_corner(kit, corner)
    title = f"lock sample circuit: {section} {temp_c:g} C, bias {bias_a:.6g} A, written by tubrik.size.lock"
    try:
        circuit = "\n".join(deck_head(kit, section, temp_c, title)) + "\n" + \
            stack_netlist(stack, coupling, rail_v, bias_a, corner, kit, COMMAND, start, load) + ".end\n"
    except (StackError, KitError) as error:
        raise LockError(str(error)) from None
    run = LockRun(bias_a, f_mhz)
    seeds = [seed + k for k in range(samples)]
    failures = []
    began = time.monotonic()
    for done, point, result, error, seconds in in_parallel(
            lambda one: run_sample(Path(out) / f"s{one}", circuit, stack, f_mhz, one, settle_periods=settle_periods,
                                   window_periods=window_periods), seeds, jobs, LockError):
        if error:
            failures.append(f"seed {point}: {error}")
        else:
            run.samples.append(result)
        if progress:
            progress(done, len(seeds), point, result, error, seconds)
    run.seconds = time.monotonic() - began
    if failures:
        raise LockError(f"{len(failures)} of {samples} samples failed: " + "; ".join(failures))
    run.samples.sort(key=lambda sample: sample.seed)
    return run


# ---------------------------------------------------------------------------------------------------------------
# COMMAND LINE


def sizes(text: str) -> tuple[float, float]:
    """'2/1' -> (wp_um, wn_um)."""
    try:
        wp, wn = (float(part) for part in text.split("/"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"W must be wp/wn in um, e.g. 2/1, not {text!r}") from None
    if not (wp > 0 and wn > 0):
        raise argparse.ArgumentTypeError(f"widths must be positive: {text!r}")
    return wp, wn


def sample_line(sample: Sample) -> str:
    spread = "-" if sample.spread_pct is None else f"{sample.spread_pct:.4g}"
    late = "-" if sample.spread_late_pct is None else f"{sample.spread_late_pct:.4g}"
    phase = "-" if sample.phase_deg is None else f"{sample.phase_deg:.4g}"
    periods = ",".join(f"{value:.6g}" for value in sample.period_ns)
    cycles = ",".join(str(value) for value in sample.cycles)
    return "\t".join([str(sample.seed), str(int(sample.locked)), spread, late, phase, str(sample.rings), periods,
                      cycles, f"{sample.seconds:.1f}"])


def write_samples(path: Path, run: LockRun, command: str) -> None:
    lines = [f"# generated by tubrik.size.lock ({command})",
             "seed\tlocked\tspread_pct\tspread_late_pct\tphase_deg\trings\tperiod_ns\twindow_periods\tseconds"]
    path.write_text("\n".join(lines + [sample_line(sample) for sample in run.samples]) + "\n")


def summary(run: LockRun, point: BiasPoint, extra: dict[str, float]) -> list[str]:
    """The study's figures as `name = number` lines."""
    stats = run.spread_stats_pct()
    lines = [f"{name} = {value:.6g}" for name, value in extra.items()]
    lines += [f"bias_ua = {point.bias_ua:.6g}", f"f_mhz = {point.f_mhz:.6g}", f"search_s = {point.seconds:.1f}"]
    lines += [f"rail{level}_v = {value:.4f}" for level, value in enumerate(point.rail_v, start=1)]
    lines += [f"samples = {len(run.samples)}", f"locked = {run.locked}", f"share_locked = {run.share_locked:.4f}",
              f"all_oscillating = {sum(spread is not None for spread in run.spreads_pct)}"]
    if stats:
        lines += [f"spread_median_pct = {stats[0]:.4g}", f"spread_max_pct = {stats[1]:.4g}"]
    phases = [phase for phase in run.phases_deg if phase is not None]
    if phases:
        lines += [f"phase_max_deg = {max(phases):.4g}"]
    # a sample far off the nominal frequency runs in another mode of the coupled rings, locked or not
    f_mhz = [sample.f_mhz for sample in run.samples if sample.f_mhz is not None]
    if f_mhz:
        lines += [f"f_sample_min_mhz = {min(f_mhz):.4g}", f"f_sample_max_mhz = {max(f_mhz):.4g}"]
    lines += [f"sample_s = {run.sample_s:.2f}", f"wall_s = {run.seconds:.1f}"]
    return lines


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__.splitlines()[0])
    parser.add_argument("levels", type=int)
    parser.add_argument("columns", type=int)
    parser.add_argument("--w", type=sizes, default=(2.0, 1.0), help="wp/wn in um, one finger each")
    parser.add_argument("--l", type=float, default=0.15, help="gate length of both devices, um")
    parser.add_argument("--stages", type=int, default=3)
    parser.add_argument("--bodies", default="dnw", choices=("dnw", "substrate"))
    parser.add_argument("--cap-ff", type=float, default=0.0, help="coupling MIM, fF; 0 for none")
    parser.add_argument("--topology", default="chain", choices=TOPOLOGIES)
    parser.add_argument("--mhz", type=float, default=10.0, help="target of the nominal bias search")
    parser.add_argument("--start", default="same", choices=("same", "staggered"),
                        help="phases of the rings' kicks in the samples (the nominal search starts them alike)")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--seed", type=int, default=11)
    parser.add_argument("-j", "--jobs", type=int, default=2, help="ngspice runs at once (one core each)")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    if args.jobs < 1 or args.samples < 1:
        parser.error("-j and --samples need at least 1")
    command = " ".join([COMMAND, *(argv if argv is not None else sys.argv[1:])])
    stack = Stack(args.levels, args.columns, args.stages, Inverter(*args.w, args.l, args.l), args.bodies)
    coupling = Coupling.of(args.topology, args.cap_ff, stack) if args.cap_ff > 0 else None
    args.out.mkdir(parents=True, exist_ok=True)
    extra = {}
    try:
        if coupling:
            extra = {"cap_ff": coupling.cap_ff, "mim_side_um": mim_side_um(coupling.cap_ff, args.corner),
                     "bottom_plate_ff": bottom_plate(coupling.cap_ff, args.corner).ff}
        # the bias of the in-phase mode: coupled rings kicked at staggered phases may lock in a slower one
        point = bias_for_mhz(stack, coupling, args.mhz, args.corner, args.temp, args.out / "search", command=command,
                             start="same")
        print(f"nominal {args.corner} {args.temp:g} C: {point.bias_ua:.4g} uA for {point.f_mhz:.4g} MHz in "
              f"{point.seconds:.1f} s", flush=True)

        def progress(done, total, seed, result, error, seconds):
            what = f"FAILED: {error}" if error else (
                f"locked {int(result.locked)} spread {result.spread_pct if result.spread_pct is not None else '-'} "
                f"phase {result.phase_deg if result.phase_deg is not None else '-'} rings {result.rings}")
            print(f"[{done}/{total}] seed {seed}: {what} in {seconds:.1f} s", flush=True)

        run = mc_lock(stack, coupling, point.bias_a, args.corner, args.temp, args.samples, args.seed, args.jobs,
                      args.out / "mc", f_mhz=point.f_mhz, rail_v=point.rail_v, start=args.start, progress=progress)
    except (StackError, LockError, KitError) as error:
        print(f"lock study FAILED: {error}", file=sys.stderr)
        return 1
    write_samples(args.out / "samples.tsv", run, command)
    lines = summary(run, point, extra)
    (args.out / "summary.txt").write_text(f"# generated by tubrik.size.lock ({command})\n" + "\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
