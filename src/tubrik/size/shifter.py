"""The level shifter's first cut and its supply current, for the current budget of `tub size`."""
from __future__ import annotations

import argparse
import math
import re
import sys
import time
from dataclasses import dataclass, fields
from pathlib import Path

from tubrik.devices.headroom import HeadroomError, figures as headroom_figures
from tubrik.devices.ngspice import NgspiceError, in_parallel, run_deck
from tubrik.devices.table import CORNERS
from tubrik.kit import NFET, PFET, Kit
from tubrik.netlist.cells import device, tub_inv, tub_ring
from tubrik.size.candidate import Inverter, Stack

COMMAND = "python -m tubrik.size.shifter"
VDD_V = 1.8
# CLK's bench load
CLK_LOAD_F = 10e-15
# Settling, then a window of at least 20 periods
SETTLE_RISES = 10
WINDOW_PERIODS = 20
# The first run lasts FIRST_PERIODS periods of the guessed frequency, doubled at most FIRST_TRIES - 1 times while
# the ring gives too few rises; later runs last RUN_PERIODS periods of the ring's measured frequency.
FIRST_PERIODS = 40
FIRST_TRIES = 4
RUN_PERIODS = 40
POINTS_A_PERIOD = 400
# The last step's run, which gives the currents, on a finer grid: at 400 points a period the buffer's mean current
# read 2.5 % above its value at 2000 points or more (0.2977 against 0.2905 uA; option mid, tt 27 C, vref forced at
# the search's answer with tran steps of 0.24, 0.2, 0.1, 0.05 and 0.02 ns), the starved inverter's within 0.01 %.
FINAL_POINTS_A_PERIOD = 2000
F_GUESS_HZ = 10e6
# Search: vref at both rails, then BISECTION_STEPS halvings of the bracket (to 1.8 V / 2**10 = 1.76 mV), then
# SECANT_STEPS regula falsi steps (Illinois: an end kept twice has its duty error halved); the last step's run gives
# the figures. The slope is taken between the bisection's two last bracket ends: the regula falsi's own points end
# microvolts apart, where the duty measure's own scatter (a few thousandths of a point) would set it.
BISECTION_STEPS = 10
SECANT_STEPS = 2
DUTY_LOW_PCT, DUTY_HIGH_PCT = 45.0, 55.0
# Window halves further apart than these: the ring or the shifter had not settled.
F_DRIFT_LIMIT_PCT = 0.5
DUTY_DRIFT_LIMIT_PCT = 1.0
# Bias trials for a target frequency (the ring loaded by the shifter runs slower than the ring alone): a trial whose
# ring ends within F_TOLERANCE_PCT of the target ends them; the first rescale follows d ln f / d ln I = F_SLOPE
# (tubrik.devices.headroom's first step), later ones the secant of the last two trials, held to 0.3..3.
F_TOLERANCE_PCT = 2.0
F_SLOPE = 0.84
TRIALS = 3

FIGURES = ("sinv_ua", "buf_ua", "vref_v", "duty_pct", "f_mhz", "slope_pct_mv", "ls_min_v", "ls_max_v",
           "duty_drift_pct", "f_drift_pct")
STEP_LINE = re.compile(r"^shifter: step (\d+) vref_v (\S+) duty_pct (\S+) f_hz (\S+)\s*$", re.M)
TABLE_COLUMNS = ("option", "corner", "temp_c", "sinv_ua", "buf_ua", "vref_v", "duty_pct", "f_mhz", "slope_pct_mv",
                 "ls_min_v", "ls_max_v", "bias_ua", "trials", "seconds")


class ShifterError(Exception):
    """A run failed, printed an ngspice error, lacked or garbled a figure, or its vref search found no 50 % duty."""


@dataclass(frozen=True)
class Shifter:
    """The starved inverter (input pair P10/N3, starving P11/N4 with gates on vref) and the two-inverter buffer that
    drives CLK; total gate widths and lengths in um, one finger each ("A sub-uW 3-10 MHz Stacked Oscillator with a
    Duty-Cycle Calibrated Level Shifter", sections IV-C and IV-D)."""
    wp_in_um: float
    wn_in_um: float
    l_in_um: float
    wp_starve_um: float
    wn_starve_um: float
    l_starve_um: float
    wp_buf1_um: float
    wn_buf1_um: float
    l_buf1_um: float
    wp_buf2_um: float
    wn_buf2_um: float
    l_buf2_um: float

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value <= 0:
                raise ShifterError(f"shifter size {field.name} must be a positive number of um, not {value!r}")

    def devices(self) -> list[tuple[str, str, float, float]]:
        """(device name, kit model, w_um, l_um) of every device, in the order the cards are written."""
        return [("P11", PFET, self.wp_starve_um, self.l_starve_um), ("P10", PFET, self.wp_in_um, self.l_in_um),
                ("N3", NFET, self.wn_in_um, self.l_in_um), ("N4", NFET, self.wn_starve_um, self.l_starve_um),
                ("PB1", PFET, self.wp_buf1_um, self.l_buf1_um), ("NB1", NFET, self.wn_buf1_um, self.l_buf1_um),
                ("PB2", PFET, self.wp_buf2_um, self.l_buf2_um), ("NB2", NFET, self.wn_buf2_um, self.l_buf2_um)]


# First cuts for the search to choose among, from small and long (the crowbar cut by long starving devices and a
# long-channel buffer first stage) to faster ones. The ring node ls_in never falls below about 0.57 V at tt
# (0.57-0.60 V in this module's runs), so N3 conducts through its low half and the crowbar is the n side's:
# "long_input" also lengthens the input pair, at the price of a larger load on ls_in.
OPTIONS: dict[str, Shifter] = {
    "long_input": Shifter(0.42, 0.42, 0.5, 0.42, 0.42, 1.0, 0.42, 0.42, 1.0, 0.84, 0.42, 0.15),
    "long": Shifter(0.42, 0.42, 0.15, 0.42, 0.42, 2.0, 0.42, 0.42, 1.0, 0.84, 0.42, 0.15),
    "mid": Shifter(0.42, 0.42, 0.15, 0.42, 0.42, 1.0, 0.42, 0.42, 0.5, 0.84, 0.42, 0.15),
    "fast": Shifter(0.84, 0.42, 0.15, 0.84, 0.42, 0.15, 0.84, 0.42, 0.15, 1.68, 0.84, 0.15),
}


def check_minima(shifter: Shifter, kit: Kit) -> None:
    """Every device at or above the kit's minimum width and length (from the kit's Magic device generator)."""
    for name, model, w_um, l_um in shifter.devices():
        wmin_um, lmin_um = kit.minima_um(model)
        if w_um < wmin_um - 1e-9 or l_um < lmin_um - 1e-9:
            raise ShifterError(f"{name} ({model}) w={w_um:g} l={l_um:g} um is under the kit's minimum "
                               f"w={wmin_um:g} l={lmin_um:g} um")


def shifter_cells(shifter: Shifter, command: str = COMMAND) -> str:
    """SPICE subcircuits of the starved inverter and the buffer, each device card written by the netlister's device().

    Bench cells of this module, not the netlister's tub_sinv and tub_buf: VDD is a port so that each has its own
    supply source.
    """
    cards = {name: (model, w_um, l_um) for name, model, w_um, l_um in shifter.devices()}

    def card(name, drain, gate, source, body):
        model, w_um, l_um = cards[name]
        return device(name, drain, gate, source, body, model, w_um, l_um, 1)

    return "\n".join([
        f"* level-shifter first cut, written by tubrik.size.shifter ({command})",
        "* starved inverter: P11 and N4 starve the input pair P10/N3 from vref",
        ".subckt shifter_sinv A Y VREF VDD VSS",
        card("P11", "pm", "VREF", "VDD", "VDD"),
        card("P10", "Y", "A", "pm", "VDD"),
        card("N3", "Y", "A", "nm", "VSS"),
        card("N4", "nm", "VREF", "VSS", "VSS"),
        ".ends shifter_sinv",
        "* buffer: first inverter, then the one that drives CLK",
        ".subckt shifter_buf A Y VDD VSS",
        card("PB1", "mid", "A", "VDD", "VDD"),
        card("NB1", "mid", "A", "VSS", "VSS"),
        card("PB2", "Y", "mid", "VDD", "VDD"),
        card("NB2", "Y", "mid", "VSS", "VSS"),
        ".ends shifter_buf", ""])


def drive_lines(inverter: Inverter, v_low_v: float, bias_a: float, bodies: str = "dnw", stages: int = 3,
                command: str = COMMAND) -> list[str]:
    """Level 2 of a 2-level stack: the netlister's ring, bottom rail held at v_low, top rail fed by bias_a."""
    if bodies not in ("dnw", "substrate"):
        raise ShifterError(f"bodies must be 'dnw' or 'substrate', not {bodies!r}")
    if not (math.isfinite(v_low_v) and 0 <= v_low_v <= 2 * VDD_V):
        raise ShifterError(f"v_low {v_low_v!r} V is not a voltage of the stack")
    if not (math.isfinite(bias_a) and 0 < bias_a < 1e-4):
        raise ShifterError(f"bias {bias_a!r} A is not a positive current under 100 uA")
    design = Stack(2, 1, stages, inverter, bodies).design()
    nodes = ["ls_in"] + [f"n{stage}" for stage in range(2, stages + 1)]
    nb = "bot" if bodies == "dnw" else "0"
    # a kick: ls_in high, n2 low, the rest mid-rail, the top rail at a first guess of the ring's voltage
    top_v, mid_v = v_low_v + 0.6, v_low_v + 0.3
    kick = [f"v(top)={top_v:.4g}", f"v(ls_in)={top_v:.4g}", f"v(n2)={v_low_v:.4g}"]
    kick += [f"v(n{stage})={mid_v:.4g}" for stage in range(3, stages + 1)]
    return [tub_inv(design, command), tub_ring(design, command),
            f"* level 2 of a 2-level stack ({bodies} bodies); ls_in is its node n1",
            f"Xring {' '.join(nodes)} top bot {nb} top tub_ring",
            "* level 1 and the mirror replaced by the bench: the bottom rail held, the top rail fed",
            f"Vlow bot 0 dc {v_low_v:.6g}",
            f"Ib 0 top dc {bias_a:.6g}",
            ".ic " + " ".join(kick)]


def bench_lines() -> list[str]:
    """The shifter on its own supply sources (so that its two terms are apart), vref forced, CLK loaded."""
    return [f"Vsinv vdd_sinv 0 dc {VDD_V}", f"Vbuf vdd_buf 0 dc {VDD_V}", "Vref vref 0 dc 0",
            "Xsinv ls_in sinv_out vref vdd_sinv 0 shifter_sinv",
            "Xbuf sinv_out clk vdd_buf 0 shifter_buf",
            f"Cclk clk 0 {CLK_LOAD_F:.4g}"]


def duty_lines(name: str, node: str, ta: str, tb: str) -> list[str]:
    """Control lines: `name` = 100 x the time node spends above VDD/2 over [ta, tb], over tb - ta.

    Each time step's share above VDD/2 from the linear trace between its two points, so a crossing inside a step
    counts its part; steps clipped to the window.
    """
    return [
        f"let q_x = v({node}) - {VDD_V / 2:g}",
        "let q_n = length(q_x)",
        "let q_xa = q_x[0, q_n - 2]",
        "let q_xb = q_x[1, q_n - 1]",
        "let q_ta = time[0, q_n - 2]",
        "let q_tb = time[1, q_n - 1]",
        "let q_fr = ((q_xa + abs(q_xa)) + (q_xb + abs(q_xb))) / (2 * (abs(q_xa) + abs(q_xb)) + 1e-30)",
        f"let q_lo = (q_ta + {ta} + abs(q_ta - {ta})) / 2",
        f"let q_hi = (q_tb + {tb} - abs(q_tb - {tb})) / 2",
        "let q_ov = ((q_hi - q_lo) + abs(q_hi - q_lo)) / 2",
        f"let {name} = 100 * mean(q_ov * q_fr) * (q_n - 1) / ({tb} - {ta})",
    ]


def window_lines(first_rise: int, periods: int) -> list[str]:
    """Control lines: ta, tm, tb at rises of ls_in through n2, and fw, fa, fb the frequency over the window's whole
    and halves."""
    half = periods // 2
    return [f"meas tran ta when v(ls_in)=v(n2) rise={first_rise}",
            f"meas tran tm when v(ls_in)=v(n2) rise={first_rise + half}",
            f"meas tran tb when v(ls_in)=v(n2) rise={first_rise + periods}",
            f"let fw = {periods} / (tb - ta)",
            f"let fa = {half} / (tm - ta)",
            f"let fb = {periods - half} / (tb - tm)"]


def current_lines(name: str, source: str) -> list[str]:
    """Control lines: `name` = the mean current in uA that the source delivers over [ta, tb] (ngspice's i(V) is the
    current into its + node, so a supply reads negative)."""
    return [f"meas tran q_{name} avg i({source}) from=$&ta to=$&tb", f"let {name} = -1e6 * q_{name}"]


def control_lines(f_guess_hz: float = F_GUESS_HZ) -> list[str]:
    """The vref search and the final measures, on a circuit with nodes ls_in, n2, clk and sources Vref, Vsinv, Vbuf."""
    need = SETTLE_RISES + WINDOW_PERIODS + 1
    first_secant = 2 + BISECTION_STEPS
    last = first_secant + SECANT_STEPS - 1
    persistent = ["vr", "vlo", "vhi", "dlo", "dhi", "flo", "fhi", "side", "step", "tries", "advance", "bracketed",
                  "final", "tstop", "dt", *FIGURES]
    lines = [".control", "set num_threads=1",
             "* kept in the const plot, assigned in place, so that they outlive each destroyed tran plot"]
    lines += [f"let {name} = 0" for name in persistent]
    lines += [
        f"let tstop = {FIRST_PERIODS} / {f_guess_hz:.6g}",
        f"let dt = 1 / ({POINTS_A_PERIOD} * {f_guess_hz:.6g})",
        f"* step 0: vref at 0, step 1: at VDD, steps 2..{first_secant - 1}: bisection, steps {first_secant}..{last}: "
        f"regula falsi; step {last} gives the figures",
        f"while step le {last}",
        "  if step eq 0",
        "    let vr = 0",
        "  end",
        "  if step eq 1",
        f"    let vr = {VDD_V}",
        "  end",
        "  if step ge 2",
        "    let vr = (vlo + vhi) / 2",
        "  end",
        f"  if step eq {first_secant}",
        "    * the slope between the bisection's last bracket ends, either side of 50 %",
        "    let slope_pct_mv = (dhi - dlo) / (1000 * (vhi - vlo))",
        "  end",
        f"  if step ge {first_secant}",
        "    let vr = vlo - flo * (vhi - vlo) / (fhi - flo)",
        "  end",
        f"  if step eq {last}",
        f"    let dt = dt * {POINTS_A_PERIOD / FINAL_POINTS_A_PERIOD:g}",
        "  end",
        "  alter Vref dc = $&vr",
        "  tran $&dt $&tstop uic",
        "  let tend = time[length(time) - 1]",
        "  * meas avg clips its window to a short run without an error; $&tstop gave tran 6 digits",
        "  if tend < tstop * (1 - 1e-5)",
        '    echo "shifter: step $&step at vref $&vr V ended at $&tend s, short of $&tstop s"',
        "    quit 1",
        "  end",
        "  let up = (v(ls_in) - v(n2)) gt 0",
        "  let rises = mean(up[1, length(up) - 1] gt up[0, length(up) - 2]) * (length(up) - 1)",
        "  let advance = 1",
        f"  if rises < {need - 0.5}",
        "    let advance = 0",
        "    let tries = tries + 1",
        "    if step gt 0",
        f"      let tries = {FIRST_TRIES}",
        "    end",
        f"    if tries ge {FIRST_TRIES}",
        f'      echo "shifter: step $&step at vref $&vr V: the ring gave $&rises rises in $&tstop s, {need} needed"',
        "      quit 1",
        "    end",
        '    echo "shifter: the ring gave $&rises rises in $&tstop s, the first run lengthened"',
        "    let tstop = 2 * tstop",
        "  end",
        "  if advance eq 1",
        *["    " + line for line in window_lines(SETTLE_RISES, WINDOW_PERIODS)],
        *["    " + line for line in duty_lines("dw", "clk", "ta", "tb")],
        '    echo "shifter: step $&step vref_v $&vr duty_pct $&dw f_hz $&fw"',
        "    if step eq 0",
        "      let vlo = vr",
        "      let dlo = dw",
        "      let flo = dw - 50",
        f"      let tstop = {RUN_PERIODS} / fw",
        f"      let dt = 1 / ({POINTS_A_PERIOD} * fw)",
        "    end",
        "    if step eq 1",
        "      let vhi = vr",
        "      let dhi = dw",
        "      let fhi = dw - 50",
        "      if (dlo - 50) * (dhi - 50) < 0",
        "        let bracketed = 1",
        "      else",
        '        echo "shifter: the duty at both rails lies on one side of 50 %"',
        f"        let step = {last + 1}",
        "      end",
        "    end",
        "    if step ge 2",
        f"      if step le {last}",
        "        if (dw - 50) * (dlo - 50) > 0",
        "          let vlo = vr",
        "          let dlo = dw",
        "          let flo = dw - 50",
        f"          if step ge {first_secant}",
        "            if side eq -1",
        "              let fhi = fhi / 2",
        "            end",
        "            let side = -1",
        "          end",
        "        else",
        "          let vhi = vr",
        "          let dhi = dw",
        "          let fhi = dw - 50",
        f"          if step ge {first_secant}",
        "            if side eq 1",
        "              let flo = flo / 2",
        "            end",
        "            let side = 1",
        "          end",
        "        end",
        "      end",
        "    end",
        f"    if step eq {last}",
        *["      " + line for line in duty_lines("da", "clk", "ta", "tm")],
        *["      " + line for line in duty_lines("db", "clk", "tm", "tb")],
        *["      " + line for line in current_lines("sinv_ua", "Vsinv")],
        *["      " + line for line in current_lines("buf_ua", "Vbuf")],
        "      meas tran q_lsmin min v(ls_in) from=$&ta to=$&tb",
        "      meas tran q_lsmax max v(ls_in) from=$&ta to=$&tb",
        "      let ls_min_v = q_lsmin",
        "      let ls_max_v = q_lsmax",
        "      let vref_v = vr",
        "      let duty_pct = dw",
        "      let f_mhz = 1e-6 * fw",
        "      let duty_drift_pct = abs(da - db)",
        "      let f_drift_pct = 100 * abs(fa / fb - 1)",
        "      let final = 1",
        "    end",
        "    let step = step + 1",
        "  end",
        "  destroy all",
        "end",
        "print bracketed",
        "if final eq 1",
        *[f"  print {name}" for name in FIGURES],
        "end",
        "quit 0", ".endc"]
    return lines


def deck(shifter: Shifter, inverter: Inverter, v_low_v: float, bias_a: float, corner: str, temp_c: float,
         kit: Kit | None = None, bodies: str = "dnw", command: str = COMMAND) -> str:
    """One ngspice deck: the ring, the shifter on its own supplies, the vref search and the final measures."""
    if corner not in CORNERS:
        raise ShifterError(f"unknown corner {corner!r} (known: {', '.join(CORNERS)})")
    kit = kit or Kit()
    check_minima(shifter, kit)
    lines = [f"* shifter point: {corner} {temp_c:g} C, ring {inverter.name}, v_low {v_low_v:g} V, "
             f"bias {bias_a:.4g} A; written by tubrik.size.shifter ({command})",
             f".lib {kit.models} {corner}", f".temp {temp_c:g}",
             *drive_lines(inverter, v_low_v, bias_a, bodies, command=command),
             shifter_cells(shifter, command), *bench_lines(),
             *control_lines(), ".end", ""]
    return "\n".join(lines)


def search_steps(log: str) -> list[tuple[float, float, float]]:
    """(vref_v, duty_pct, f_hz) of every search step; a garbled step line fails."""
    steps = []
    for line in re.findall(r"^shifter: step \d+ vref_v.*$", log, re.M):
        found = STEP_LINE.match(line)
        if not found:
            raise ShifterError(f"garbled step line: {line!r}")
        try:
            values = tuple(float(found[index]) for index in (2, 3, 4))
        except ValueError:
            raise ShifterError(f"garbled step line: {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ShifterError(f"step line with a value that is not finite: {line!r}")
        steps.append(values)
    return steps


def duty_range(steps) -> tuple[float, float]:
    """The least and the greatest duty the search saw."""
    if not steps:
        raise ShifterError("the search printed no step")
    duties = [duty for _, duty, _ in steps]
    return min(duties), max(duties)


def point_figures(log: str, corner: str) -> dict[str, float]:
    """The figures of one run's output, judged: a vref search that left CLK's duty outside 45-55 % fails, naming the
    corner and the range of duty it saw; a figure missing or garbled, or unsettled window halves, fail."""
    steps = search_steps(log)
    low, high = duty_range(steps)
    seen = (f"{corner}: the vref search over 0-{VDD_V:g} V saw CLK's duty from {low:.3g} to {high:.3g} % "
            f"in {len(steps)} runs")
    bracketed = figure_values(log, ["bracketed"])["bracketed"]
    if bracketed != 1:
        raise ShifterError(f"{seen}: both rails on one side of 50 %, no duty within "
                           f"{DUTY_LOW_PCT:g}-{DUTY_HIGH_PCT:g} %")
    got = figure_values(log, FIGURES)
    if not DUTY_LOW_PCT <= got["duty_pct"] <= DUTY_HIGH_PCT:
        raise ShifterError(f"{seen}; it ended at {got['duty_pct']:.4g} % (vref {got['vref_v']:.4g} V), outside "
                           f"{DUTY_LOW_PCT:g}-{DUTY_HIGH_PCT:g} %")
    if got["f_drift_pct"] > F_DRIFT_LIMIT_PCT or got["duty_drift_pct"] > DUTY_DRIFT_LIMIT_PCT:
        raise ShifterError(f"{corner}: window halves {got['f_drift_pct']:.3g} % apart in frequency (limit "
                           f"{F_DRIFT_LIMIT_PCT:g} %), {got['duty_drift_pct']:.3g} points in duty (limit "
                           f"{DUTY_DRIFT_LIMIT_PCT:g}): not settled")
    if got["f_mhz"] <= 0:
        raise ShifterError(f"{corner}: ring frequency {got['f_mhz']} MHz is not positive")
    return got


def figure_values(log: str, names) -> dict[str, float]:
    """The named `name = number` figures, each printed once; otherwise ShifterError."""
    try:
        return headroom_figures(log, names)
    except HeadroomError as error:
        raise ShifterError(str(error)) from None


def run_log(folder: Path, text: str) -> str:
    """Run the deck in its run folder; a failed run fails, with the search's own last words where it printed any."""
    try:
        return run_deck(folder, text)
    except NgspiceError as error:
        said = []
        log = folder / "run.log"
        if log.is_file():
            said = re.findall(r"^shifter: .*$", log.read_text(errors="replace"), re.M)
        raise ShifterError(f"{error}" + (f"; last said: {said[-1]}" if said else "")) from None


def shifter_point(shifter: Shifter, inverter: Inverter, v_low_v: float, bias_a: float, corner: str, temp_c: float,
                  out, kit: Kit | None = None, bodies: str = "dnw", command: str = COMMAND,
                  echo: bool = True) -> dict[str, float]:
    """The level shifter's figures at one corner from one ngspice process in the run folder `out`: sinv_ua, buf_ua,
    vref_v, duty_pct, f_mhz, slope_pct_mv (and ls_min_v, ls_max_v, the drive's swing over the window)."""
    folder = Path(out)
    text = deck(shifter, inverter, v_low_v, bias_a, corner, temp_c, kit, bodies, command)
    try:
        got = point_figures(run_log(folder, text), corner)
    except ShifterError as error:
        raise ShifterError(f"{folder}: {error}") from None
    if echo:
        for name in FIGURES:
            print(f"{name} = {got[name]:.6g}")
    return got


def point_at_frequency(shifter: Shifter, inverter: Inverter, v_low_v: float, bias_a: float, corner: str,
                       temp_c: float, out, f_target_mhz: float | None = None, trials: int = TRIALS,
                       kit: Kit | None = None, bodies: str = "dnw", command: str = COMMAND) -> dict[str, float]:
    """shifter_point's figures with bias_ua and trials beside them; with a target frequency, the bias rescaled in at
    most `trials` runs (out/trial{n}) until the ring ends within F_TOLERANCE_PCT of it, else ShifterError."""
    if f_target_mhz is None:
        got = shifter_point(shifter, inverter, v_low_v, bias_a, corner, temp_c, out, kit, bodies, command, False)
        return {**got, "bias_ua": 1e6 * bias_a, "trials": 1}
    last = None
    for trial in range(trials):
        got = shifter_point(shifter, inverter, v_low_v, bias_a, corner, temp_c, Path(out) / f"trial{trial}", kit,
                            bodies, command, False)
        f_mhz = got["f_mhz"]
        if abs(f_mhz / f_target_mhz - 1) <= F_TOLERANCE_PCT / 100:
            return {**got, "bias_ua": 1e6 * bias_a, "trials": trial + 1}
        slope = F_SLOPE
        if last is not None and abs(math.log(bias_a / last[0])) > 1e-6:
            slope = min(3.0, max(0.3, math.log(f_mhz / last[1]) / math.log(bias_a / last[0])))
        last = (bias_a, f_mhz)
        bias_a *= (f_target_mhz / f_mhz) ** (1 / slope)
    raise ShifterError(f"{out}: {corner}: the ring ended at {last[1]:.4g} MHz after {trials} bias trials, more than "
                       f"{F_TOLERANCE_PCT:g} % off {f_target_mhz:g} MHz")


def per_corner(value, corners, name: str) -> dict[str, float]:
    """A figure given for all corners (a number) or per corner (a dict); a corner without one fails."""
    if isinstance(value, dict):
        missing = [corner for corner in corners if corner not in value]
        if missing:
            raise ShifterError(f"{name} not given for {', '.join(missing)}")
        return {corner: float(value[corner]) for corner in corners}
    return {corner: float(value) for corner in corners}


def shifter_currents(shifter: Shifter, inverter: Inverter, v_low_v, bias_a, corners=("tt", "ss", "ff"),
                     temp_c: float = 27, jobs: int = 2, out="build/size/shifter", kit: Kit | None = None,
                     bodies: str = "dnw", f_target_mhz: float | None = None,
                     trials: int = TRIALS) -> dict[str, dict]:
    """corner -> figures, one point a corner, each in its own run folder out/{corner}_{temp}, at most `jobs` at once.

    v_low_v and bias_a are numbers or dicts corner -> number. Any failed corner fails the whole, naming each.
    """
    kit = kit or Kit()
    v_low = per_corner(v_low_v, corners, "v_low")
    bias = per_corner(bias_a, corners, "bias")
    results, failures = {}, []
    for _, corner, got, error, seconds in in_parallel(
            lambda corner: point_at_frequency(shifter, inverter, v_low[corner], bias[corner], corner, temp_c,
                                              Path(out) / f"{corner}_{temp_c:g}", f_target_mhz, trials, kit, bodies),
            list(corners), jobs, ShifterError):
        if error:
            failures.append(str(error))
        else:
            results[corner] = {**got, "seconds": seconds}
    if failures:
        raise ShifterError("; ".join(failures))
    return {corner: results[corner] for corner in corners}


def table_line(row: dict) -> str:
    return "\t".join([row["option"], row["corner"], f"{row['temp_c']:g}"] +
                     [f"{row[name]:.4g}" for name in TABLE_COLUMNS[3:]])


def parse_per_corner(text: str, corners) -> dict[str, float] | float:
    """'0.6' for every corner, or 'tt=0.6,ss=0.75,ff=0.5'."""
    if "=" not in text:
        return float(text)
    given = {}
    for part in text.split(","):
        corner, _, value = part.partition("=")
        given[corner.strip()] = float(value)
    return per_corner(given, corners, text)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__.splitlines()[0])
    parser.add_argument("--options", default=",".join(OPTIONS), help="names of OPTIONS, comma separated")
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--temp", type=float, default=27.0, help="C")
    parser.add_argument("--wp", type=float, default=2.0, help="ring pfet width, um")
    parser.add_argument("--wn", type=float, default=1.0, help="ring nfet width, um")
    parser.add_argument("--l", type=float, default=0.15, help="ring length, um")
    parser.add_argument("--v-low", default="tt=0.6,ss=0.75,ff=0.5", help="V, one number or corner=V,...")
    parser.add_argument("--bias-ua", required=True, help="top-rail current, uA, one number or corner=uA,...")
    parser.add_argument("--f-mhz", type=float, default=None,
                        help="target ring frequency: the bias rescaled in at most --trials runs to reach it")
    parser.add_argument("--trials", type=int, default=TRIALS)
    parser.add_argument("--bodies", default="dnw", choices=("dnw", "substrate"))
    parser.add_argument("-j", "--jobs", type=int, default=1, help="ngspice runs at once (one core each)")
    parser.add_argument("--out", default="build/size/shifter", type=Path)
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("-j needs at least 1")
    if args.trials < 1:
        parser.error("--trials needs at least 1")
    corners = [corner for corner in args.corners.split(",") if corner]
    names = [name for name in args.options.split(",") if name]
    unknown = [name for name in names if name not in OPTIONS]
    if unknown or not names:
        parser.error(f"unknown options {unknown} (known: {', '.join(OPTIONS)})")
    try:
        v_low = per_corner(parse_per_corner(args.v_low, corners), corners, "v_low")
        bias_ua = per_corner(parse_per_corner(args.bias_ua, corners), corners, "bias")
    except (ValueError, ShifterError) as error:
        parser.error(str(error))
    command = " ".join([COMMAND, *(argv if argv is not None else sys.argv[1:])])
    inverter = Inverter(args.wp, args.wn, args.l, args.l)
    kit = Kit()
    points = [(name, corner) for name in names for corner in corners]
    rows, failed = [], 0
    began = time.monotonic()
    for done, (name, corner), got, error, seconds in in_parallel(
            lambda point: point_at_frequency(OPTIONS[point[0]], inverter, v_low[point[1]], 1e-6 * bias_ua[point[1]],
                                             point[1], args.temp,
                                             args.out / "runs" / f"{point[0]}_{point[1]}_{args.temp:g}", args.f_mhz,
                                             args.trials, kit, args.bodies, command),
            points, args.jobs, ShifterError):
        label = f"[{done}/{len(points)}] {name} {corner} {args.temp:g} C"
        if error:
            failed += 1
            print(f"{label}: FAILED: {error}", flush=True)
            continue
        rows.append({"option": name, "corner": corner, "temp_c": args.temp, **got, "seconds": seconds})
        print(f"{label}: sinv {got['sinv_ua']:.4g} uA, buf {got['buf_ua']:.4g} uA, vref {got['vref_v']:.4g} V, "
              f"duty {got['duty_pct']:.4g} %, {got['f_mhz']:.4g} MHz at {got['bias_ua']:.4g} uA ({got['trials']} runs) "
              f"in {seconds:.1f} s", flush=True)
    rows.sort(key=lambda row: (names.index(row["option"]), corners.index(row["corner"])))
    header = [f"# generated by tubrik.size.shifter ({command}); ring W {args.wp:g}/{args.wn:g} L {args.l:g}, "
              f"v_low_v {v_low}, first bias_ua {bias_ua}, target {args.f_mhz} MHz", "\t".join(TABLE_COLUMNS)]
    text = "\n".join(header + [table_line(row) for row in rows]) + "\n"
    print(text, end="")
    table = args.out / "shifter.tsv"
    table.unlink(missing_ok=True)
    if failed:
        print(f"{failed} of {len(points)} points failed in {time.monotonic() - began:.1f} s; no table written")
        return 1
    table.write_text(text)
    print(f"{len(points)} points written to {table} in {time.monotonic() - began:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
