"""Phase noise of a current-fed ring: the first-order model, corrected by one simulated point."""
from __future__ import annotations

import argparse
import math
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from tubrik.devices.ngspice import NgspiceError, in_parallel, run_deck
from tubrik.devices.table import CORNERS
from tubrik.kit import NFET, PFET, Kit
from tubrik.netlist import noise_sources
from tubrik.netlist.cells import device, tub_inv, tub_ring
from tubrik.size.candidate import Inverter, Stack
from tubrik.size.stack import StackError, bias_for_mhz

COMMAND = "python -m tubrik.size.noise"
Q_C = 1.602176634e-19
OFFSETS_HZ = (1e5, 1e6)

# The paper's Table I single ring ("A sub-uW 3-10 MHz Stacked Oscillator ...", section III): 225 mV, 94.7 nW, 10 MHz.
TABLE_I_V, TABLE_I_W, TABLE_I_HZ = 0.225, 94.7e-9, 10e6
TABLE_I_DBC = {1e5: -82.6, 1e6: -103.7}

# The model's correction, simulated L over modelled L (linear), from runs of 1000 periods at 10 MHz, tt 27 C,
# 3 stages, L 0.15, one finger, white and flicker (python -m tubrik.size.noise --wp W --wn W/2 --bias-ua B --seed S
# --periods 1000 --vring-v 0.59 --pair, its run with flicker): W 2/1 at 0.090364 uA, seeds 1, 2, 3: 0.981, 0.992,
# 1.052; W 4/2 at 0.1792795 uA, seeds 1, 2: 0.877, 0.962; a mean of 0.973. White only (the pair's other run):
# 0.950, 1.026, 0.993, 0.925, 0.931. Held only at that corner, temperature, stage count and frequency. alpha takes in
# what the first order leaves out (the coth law's noise near Vds = 0, both devices conducting, the settled node's
# kT/C); the ideal feed's noise is in neither.
ALPHA = 0.97

# The first simulated point, for comparison: shot-noise sources 2 q |id| without the coth law or flicker, from the run
# that chose W 1.78/1.42 L 0.18 (its doc/sizing.md, commit a34e6b9)
FIRST_POINT = {"alpha": 0.476, "pn_100k_dbc": -80.7, "sigma_t_ps": 290.2, "periods": 417,
               "run": "tub size --spec specs/wakeclk.toml --corners=tt,ss,ff --temps=-40,27,85 -j 6, commit a34e6b9"}

# Noise sample step: well under an edge of 10-50 ns, and no finer, for the CI budget
NOISE_STEP_S = 1e-9
# Output steps a period: the crossings are interpolated between points this far apart.
POINTS_A_PERIOD = 500
# Periods: SETTLE_PERIODS dropped at the start of each run; at least MIN_PERIODS measured (sigma_T^2 then within
# about 8 %, 0.35 dB, one sigma); FLOOR_PERIODS in the noiseless run. A period outside 0.5..1.5 of the median is a
# glitch and voids the run.
SETTLE_PERIODS = 20
MIN_PERIODS = 300
FLOOR_PERIODS = 100
GLITCH_RATIO = 0.5
# The noisy run is RUN_MARGIN times longer than its periods at the noiseless f0, so that jitter never shortens it.
RUN_MARGIN = 1.03
# The ring's voltage at which the devices' flicker terms are read, where no bias search gave it
VRING_GUESS_V = 0.6
# Relative change of every pfet's or every nfet's current in the sensitivity runs, and their measured periods
SENSITIVITY_STEP = 0.02
SENSITIVITY_PERIODS = 40
# The modulated run that holds the static sensitivity to a modulation at an offset: settle, then whole cycles
MODULATION_SETTLE_S = 10e-6
MODULATION_CYCLES = 2
# Lag (periods) of the accumulated-jitter check: sqrt(var(t[k+m] - t[k]) / m) equals sigma_T for white period jitter.
LAG_PERIODS = 10


class NoiseError(Exception):
    """A run failed or its output is missing, garbled or too short; or a model input is not physical."""


# ---------------------------------------------------------------------------------------------------------- MODEL

def period_variance_s2(f0_hz: float, ring_current_a: float, locked_rings: int = 1) -> float:
    """sigma_T^2 (s^2) of N locked rings of current I each: q T / (I N), the shot noise of a period's charge.

    Each of a period's 2 n edges moves C V / 2 at I with shot noise 2 q I, so the stage count drops out.
    """
    if not (f0_hz > 0 and ring_current_a > 0 and math.isfinite(f0_hz) and math.isfinite(ring_current_a)):
        raise NoiseError(f"f0 {f0_hz!r} Hz and current {ring_current_a!r} A must be positive")
    if not (isinstance(locked_rings, int) and locked_rings >= 1):
        raise NoiseError(f"locked rings must be a whole number of at least 1, not {locked_rings!r}")
    return Q_C / (ring_current_a * f0_hz) / locked_rings


def pn_from_jitter_dbc(f0_hz: float, sigma_t_s: float, offset_hz: float) -> float:
    """L(df) = f0^3 sigma_T^2 / df^2 in dBc/Hz, the period-variance estimate."""
    if not (f0_hz > 0 and sigma_t_s > 0 and offset_hz > 0):
        raise NoiseError(f"f0 {f0_hz!r}, sigma_T {sigma_t_s!r} and offset {offset_hz!r} must be positive")
    return 10 * math.log10(f0_hz ** 3 * sigma_t_s ** 2 / offset_hz ** 2)


def pn_dbc(f0_hz: float, offset_hz: float, ring_current_a: float, locked_rings: int = 1, alpha: float = 1.0,
           flicker: tuple = ()) -> float:
    """Phase noise (dBc/Hz) at offset_hz of N locked rings at f0, each carrying the current I (a column's, in a
    stack): alpha q f0^2 / (I N df^2), plus f0^2 / (2 N df^2) times the sum of c / df^ef over the flicker terms
    (c, ef) of FlickerModel.terms. alpha 1 is the first order; ALPHA is its correction by the simulated point."""
    if not (alpha > 0 and math.isfinite(alpha)):
        raise NoiseError(f"alpha must be a positive number, not {alpha!r}")
    if not offset_hz > 0:
        raise NoiseError(f"offset {offset_hz!r} Hz must be positive")
    white = alpha * period_variance_s2(f0_hz, ring_current_a, locked_rings) * f0_hz ** 3 / offset_hz ** 2
    return 10 * math.log10(white + flicker_l(f0_hz, offset_hz, locked_rings, flicker))


def flicker_l(f0_hz: float, offset_hz: float, locked_rings: int, terms: tuple) -> float:
    """The flicker part of L(df), linear: S_y = sum of c / df^ef, L = f0^2 S_y / (2 N df^2)."""
    if not (f0_hz > 0 and offset_hz > 0):
        raise NoiseError(f"f0 {f0_hz!r} and offset {offset_hz!r} must be positive")
    for c, ef in terms:
        if not (c >= 0 and 0 < ef < 2):
            raise NoiseError(f"flicker term c {c!r}, ef {ef!r}")
    return f0_hz ** 2 / (2 * locked_rings * offset_hz ** 2) * sum(c / offset_hz ** ef for c, ef in terms)


@dataclass(frozen=True)
class FlickerModel:
    """The flicker part of the model, from the simulated point: d ln f / d ln id of all pfets (all nfets) of the
    ring at the feed's fixed current, and each device kind's flicker K id^2 / f^ef from its .noise, K scaled to
    one um^2 of gate (K W L)."""
    sensitivity_p: float
    sensitivity_n: float
    k_p_um2: float
    k_n_um2: float
    ef_p: float
    ef_n: float

    def with_devices(self, devices: dict, inverter: Inverter) -> FlickerModel:
        """The same sensitivities with the flicker terms of an inverter's own devices (MP and MN), K to 1 um^2."""
        p, n = devices["MP"], devices["MN"]
        return FlickerModel(self.sensitivity_p, self.sensitivity_n, p.k * inverter.wp_um * inverter.lp_um,
                            n.k * inverter.wn_um * inverter.ln_um, p.ef, n.ef)

    def terms(self, inverter: Inverter, stages: int) -> tuple:
        """(c, ef) of each device kind for a ring of this inverter: each of the n devices of a kind moves ln f by
        s / n for its relative current, so S_y = s^2 K / n / f^ef; K scales as one over the gate area.

        The kit's K W L grows with L (the nfet's 1.2 times at L 0.18 and 1.8 times at L 0.5 against L 0.15), so the
        chosen point's own devices are read again (with_devices)."""
        k_p = self.k_p_um2 / (inverter.wp_um * inverter.lp_um)
        k_n = self.k_n_um2 / (inverter.wn_um * inverter.ln_um)
        return ((self.sensitivity_p ** 2 * k_p / stages, self.ef_p), (self.sensitivity_n ** 2 * k_n / stages,
                                                                       self.ef_n))


def flicker_corner_hz(f0_hz: float, offset_hz: float, ring_current_a: float, alpha: float, terms: tuple) -> float:
    """The corner of a 1/f^3 term that, beside the white 1/f^2 term, gives the model's flicker share at offset_hz:
    the ratio of flicker to white L there, times offset_hz. The stage count, N and f0 drop out of the ratio."""
    white = alpha * period_variance_s2(f0_hz, ring_current_a) * f0_hz ** 3 / offset_hz ** 2
    return flicker_l(f0_hz, offset_hz, 1, terms) / white * offset_hz


def ring_current_loaded_a(ring_current_a: float, node_cap_f: float, ccap_parasitic_f: float) -> float:
    """The ring's current at the same f0 and V once each node also carries its coupling capacitors' bottom-plate
    parasitic: I = f C V scales it by (C + Cp) / C. In-phase lock moves no charge through the capacitors."""
    if not (ring_current_a > 0 and node_cap_f > 0 and ccap_parasitic_f >= 0):
        raise NoiseError(f"current {ring_current_a!r} A and node capacitance {node_cap_f!r} F must be positive, "
                         f"the parasitic {ccap_parasitic_f!r} F not negative")
    return ring_current_a * (node_cap_f + ccap_parasitic_f) / node_cap_f


def pn_table_i_dbc(offset_hz: float) -> float:
    """The model at the paper's Table I single ring: I = 94.7 nW / 225 mV at 10 MHz."""
    return pn_dbc(TABLE_I_HZ, offset_hz, TABLE_I_W / TABLE_I_V)


# ------------------------------------------------------------------------------------------------ PERIOD JITTER

def rising_crossings_s(time_s, v) -> np.ndarray:
    """Times where v rises through 0, linearly interpolated between the two points around each."""
    time_s, v = np.asarray(time_s, float), np.asarray(v, float)
    k = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    return time_s[k] - v[k] * (time_s[k + 1] - time_s[k]) / (v[k + 1] - v[k])


@dataclass(frozen=True)
class Jitter:
    f0_hz: float
    sigma_t_s: float
    sigma_t_lag_s: float
    periods: int


def period_jitter(crossings_s, settle: int = SETTLE_PERIODS, min_periods: int = MIN_PERIODS) -> Jitter:
    """f0 and sigma_T from crossing times: the first `settle` periods dropped, a linear trend of the periods taken
    out (a slow settling drift is not jitter); too few periods or a glitch (a period off the median by more than
    GLITCH_RATIO) fails."""
    periods_s = np.diff(np.asarray(crossings_s, float))[settle:]
    if len(periods_s) < min_periods:
        raise NoiseError(f"{len(periods_s)} periods after {settle} settling ones, fewer than {min_periods}")
    median = float(np.median(periods_s))
    if not (median > 0) or np.any(np.abs(periods_s / median - 1) > GLITCH_RATIO):
        raise NoiseError(f"a period off the median {median:.4g} s by more than {GLITCH_RATIO:.0%}: a glitch")
    index = np.arange(len(periods_s))
    trend = np.polyval(np.polyfit(index, periods_s, 1), index)
    sigma = float(np.std(periods_s - trend, ddof=2))
    # accumulated over LAG_PERIODS periods, the same trend taken out: equal to sigma for white period jitter
    edges = np.concatenate([[0.0], np.cumsum(periods_s - trend)])
    lag = edges[LAG_PERIODS:] - edges[:-LAG_PERIODS]
    sigma_lag = float(np.sqrt(np.mean(lag ** 2) / LAG_PERIODS))
    return Jitter(1 / float(np.mean(periods_s)), sigma, sigma_lag, len(periods_s))


# --------------------------------------------------------------------------------------------- SIMULATED POINT

def unit_noise_na(step_s: float = NOISE_STEP_S) -> float:
    """The rms NA of samples every NT for a one-sided PSD of 1 V^2/Hz: S = 2 NA^2 NT."""
    try:
        return noise_sources.unit_noise_na(step_s)
    except noise_sources.SourceError as error:
        raise NoiseError(str(error)) from None


def inverter_cards(inverter_text: str) -> list[list[str]]:
    cards = [line.split() for line in inverter_text.splitlines() if line.upper().startswith("XM")]
    if sorted(fields[0].upper() for fields in cards) != ["XMN", "XMP"]:
        raise NoiseError(f"tub_inv has {len(cards)} device cards, not XMP and XMN")
    return cards


def noisy_inv(inverter_text: str, flicker: dict, temp_c: float, step_s: float = NOISE_STEP_S) -> str:
    """The netlister's tub_inv with a 0 V sense source V{device} in each device's drain and its noise sources
    across drain and source, the flicker part switched by v(flicker_on)."""
    inverter_cards(inverter_text)
    try:
        return noise_sources.noisy_cards(inverter_text, {"tub_inv": {"MP": flicker["MP"], "MN": flicker["MN"]}},
                                         temp_c, step_s, "1", "v(flicker_on)")
    except noise_sources.SourceError as error:
        raise NoiseError(str(error)) from None


def modulated_inv(inverter_text: str) -> str:
    """The netlister's tub_inv with a 0 V sense source V{device} in each device's drain and, across drain and
    source, v(dmod_p) or v(dmod_n) times its own drain current: a relative change of that device's current."""
    cards, out = inverter_cards(inverter_text), []
    for line in inverter_text.splitlines():
        fields = line.split()
        if fields in cards:
            name = fields[0][1:]
            out += [f"V{name} {fields[1]} d_{name} 0", " ".join([fields[0], f"d_{name}"] + fields[2:]),
                    f"Bs{name} {fields[1]} {fields[3]} I = v(dmod_{name[1].lower()}) * i(V{name})"]
        else:
            out.append(line)
    return "\n".join(out)


def device_cards(inverter: Inverter) -> dict:
    """The ring inverter's pfet and nfet as single cards X1 d g 0 0, for their .noise."""
    return {"MP": device("1", "d", "g", "0", "0", PFET, inverter.wp_um, inverter.lp_um, inverter.nfp),
            "MN": device("1", "d", "g", "0", "0", NFET, inverter.wn_um, inverter.ln_um, inverter.nfn)}


def flicker_of(kit: Kit, inverter: Inverter, corner: str, temp_c: float, vring_v: float, folder: Path) -> dict:
    """Each device's flicker terms from its .noise at a ring's mid-transition point: |Vgs| the ring's voltage,
    |Vds| half of it."""
    found = {}
    for name, card in device_cards(inverter).items():
        try:
            found[name] = noise_sources.flicker_terms(str(kit.models), corner, temp_c, card, name == "MP", vring_v,
                                                      vring_v / 2, folder / f"flicker_{name.lower()}")
        except noise_sources.SourceError as error:
            raise NoiseError(str(error)) from None
    return found


def ring_lines(kit: Kit, inverter_text: str, ring_text: str, stages: int, bias_a: float, corner: str,
               temp_c: float) -> list[str]:
    return [f".lib {kit.models} {corner}", f".temp {temp_c:g}", inverter_text, ring_text,
            "* bodies on the ring's own rails: NB on the bottom rail (0), PB on the top rail",
            f"Xring {' '.join(f'n{k}' for k in range(1, stages + 1))} top 0 0 top tub_ring",
            "* the bench's ideal, noiseless current into the top rail; the bottom rail is ground",
            f"Ib 0 top dc {bias_a:.8g}",
            # a kick on one node (uic): an edge travels from the start
            ".ic v(top)=0.9 v(n1)=0.9"]


def floor_deck(kit: Kit, inverter: Inverter, stages: int, bias_a: float, corner: str, temp_c: float,
               f_guess_hz: float, command: str = COMMAND, kinds: tuple = ("p", "n")) -> str:
    """The noiseless deck: a run of FLOOR_PERIODS at the guessed f0, which gives f0 and the numerical jitter
    floor, then four runs with every pfet's or every nfet's current raised or lowered by SENSITIVITY_STEP, each
    echoing its period as `noise: sens_{p|n}_{up|down}_period_s = T`."""
    design = Stack(1, 1, stages, inverter).design()
    floor_stop_s = (SETTLE_PERIODS + FLOOR_PERIODS + 5) / f_guess_hz
    sens_stop_s = (SETTLE_PERIODS + SENSITIVITY_PERIODS + 5) / f_guess_hz
    step_s = 1 / (POINTS_A_PERIOD * f_guess_hz)
    lines = [f"* noise point, noiseless runs: ring {inverter.name} x{stages}, {bias_a:.6g} A, {corner} {temp_c:g} C; "
             f"written by tubrik.size.noise ({command})",
             ".global dmod_p dmod_n", "* a relative change of every pfet's or every nfet's current",
             "Vdmod_p dmod_p 0 dc 0", "Vdmod_n dmod_n 0 dc 0",
             *ring_lines(kit, modulated_inv(tub_inv(design, command)), tub_ring(design, command), stages, bias_a,
                         corner, temp_c),
             ".control", "set num_threads=1",
             f"tran {step_s:.6g} {floor_stop_s:.6g} 0 {step_s:.6g} uic",
             "let tend = time[length(time) - 1]",
             f"if tend < {floor_stop_s:.6g} * (1 - 1e-5)",
             '  echo "noise: the floor run ended at $&tend s"', "  quit 1", "end",
             "let mid = v(n1) - 0.5 * v(top)",
             "wrdata floor.dat mid v(top)"]
    for kind in kinds:
        for sense, value in (("up", SENSITIVITY_STEP), ("down", -SENSITIVITY_STEP)):
            lines += ["destroy all", f"alter Vdmod_{kind} dc = {value:g}",
                      f"tran {step_s:.6g} {sens_stop_s:.6g} 0 {step_s:.6g} uic",
                      "let mid = v(n1) - 0.5 * v(top)",
                      f"meas tran ta when mid=0 rise={SETTLE_PERIODS}",
                      f"meas tran tb when mid=0 rise={SETTLE_PERIODS + SENSITIVITY_PERIODS}",
                      f"let sens = (tb - ta) / {SENSITIVITY_PERIODS}",
                      f"echo noise: sens_{kind}_{sense}_period_s = $&sens",
                      f"alter Vdmod_{kind} dc = 0"]
    return "\n".join(lines + ["quit 0", ".endc", ".end", ""])


def modulation_deck(kit: Kit, inverter: Inverter, stages: int, bias_a: float, corner: str, temp_c: float,
                    f_guess_hz: float, kind: str, offset_hz: float, command: str = COMMAND) -> str:
    """The noiseless ring with every pfet's (kind p) or nfet's (n) current modulated by SENSITIVITY_STEP
    sin(2 pi df t): MODULATION_SETTLE_S, then MODULATION_CYCLES of df; node 1 less half the rail into mod.dat."""
    design = Stack(1, 1, stages, inverter).design()
    step_s = 1 / (POINTS_A_PERIOD * f_guess_hz)
    stop_s = MODULATION_SETTLE_S + MODULATION_CYCLES / offset_hz
    sources = {k: f"Vdmod_{k} dmod_{k} 0 dc 0" + (f" sin(0 {SENSITIVITY_STEP:g} {offset_hz:g})" if k == kind else "")
               for k in ("p", "n")}
    return "\n".join([
        f"* noise point, modulated run: ring {inverter.name} x{stages}, {bias_a:.6g} A, {corner} {temp_c:g} C, "
        f"{kind}fets at {offset_hz:g} Hz; written by tubrik.size.noise ({command})",
        ".global dmod_p dmod_n", *sources.values(),
        *ring_lines(kit, modulated_inv(tub_inv(design, command)), tub_ring(design, command), stages, bias_a,
                    corner, temp_c),
        ".control", "set num_threads=1", f"tran {step_s:.6g} {stop_s:.6g} 0 {step_s:.6g} uic",
        "let mid = v(n1) - 0.5 * v(top)", "wrdata mod.dat mid v(top)", "quit 0", ".endc", ".end", ""])


def modulation_sensitivity(folder: Path, offset_hz: float) -> float:
    """|d ln f / d ln id| at df from a modulated run: the crossings after MODULATION_SETTLE_S, a line and a sine
    of df fitted to them; a time amplitude A is a phase amplitude 2 pi f0 A = s SENSITIVITY_STEP f0 / df."""
    time_s, mid, _ = read_waveform(Path(folder) / "mod.dat")
    crossings = rising_crossings_s(time_s, mid)
    crossings = crossings[crossings > MODULATION_SETTLE_S]
    if len(crossings) < 10 or crossings[-1] - crossings[0] < (MODULATION_CYCLES - 0.5) / offset_hz:
        raise NoiseError(f"{len(crossings)} crossings over the modulated run: too few")
    index = np.arange(len(crossings))
    fit = np.column_stack([np.sin(2 * math.pi * offset_hz * crossings), np.cos(2 * math.pi * offset_hz * crossings),
                           np.ones_like(crossings), index])
    coefficients = np.linalg.lstsq(fit, crossings, rcond=None)[0]
    return 2 * math.pi * math.hypot(coefficients[0], coefficients[1]) * offset_hz / SENSITIVITY_STEP


def deck(kit: Kit, inverter: Inverter, stages: int, bias_a: float, corner: str, temp_c: float, seed: int,
         periods: int, period_s: float, flicker_terms: dict, flicker: bool, noise_step_s: float = NOISE_STEP_S,
         command: str = COMMAND) -> str:
    """The noisy deck: SETTLE_PERIODS + periods at the floor run's period, its flicker part on or off. The
    flicker sources are in the deck either way, so that one seed draws the same white samples with and without
    flicker."""
    design = Stack(1, 1, stages, inverter).design()
    step_s = period_s / POINTS_A_PERIOD
    stop_s = RUN_MARGIN * (SETTLE_PERIODS + periods + 5) * period_s
    lines = [
        f"* noise point, noisy run: ring {inverter.name} x{stages}, {bias_a:.6g} A, {corner} {temp_c:g} C, seed "
        f"{seed}, {'white and flicker' if flicker else 'white only'}; written by tubrik.size.noise ({command})",
        ".global flicker_on", f"Vflicker_on flicker_on 0 dc {1 if flicker else 0}",
        *ring_lines(kit, noisy_inv(tub_inv(design, command), flicker_terms, temp_c, noise_step_s),
                    tub_ring(design, command), stages, bias_a, corner, temp_c),
        ".control", "set num_threads=1", f"setseed {seed}",
        f"tran {step_s:.6g} {stop_s:.6g} 0 {step_s:.6g} uic",
        "let tend = time[length(time) - 1]",
        f"if tend < {stop_s:.6g} * (1 - 1e-5)",
        '  echo "noise: the noisy run ended at $&tend s"', "  quit 1", "end",
        "let mid = v(n1) - 0.5 * v(top)",
        "wrdata noisy.dat mid v(top)",
        "quit 0", ".endc", ".end", ""]
    return "\n".join(lines)


def read_waveform(path: Path) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """(time, mid, top) of a wrdata file of two vectors (time mid time top a line); missing or garbled fails."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NoiseError(f"run output unreadable: {error}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise NoiseError(f"{path}:{number}: not a number in {line!r}") from None
        if len(values) != 4 or not all(math.isfinite(value) for value in values) or values[0] != values[2]:
            raise NoiseError(f"{path}:{number}: expected time, mid, time, top: {line!r}")
        rows.append(values)
    if len(rows) < 3:
        raise NoiseError(f"{path}: {len(rows)} points")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise NoiseError(f"{path}: time goes back")
    # ngspice writes its last time point more than once
    data = data[np.concatenate([[True], np.diff(data[:, 0]) > 0])]
    return data[:, 0], data[:, 1], data[:, 3]


@dataclass(frozen=True)
class NoisePoint:
    """The simulated point and the model at it; with the run's sensitivities and the devices' flicker terms, the
    flicker model and its share."""
    bias_a: float
    f0_hz: float
    vring_v: float
    sigma_t_s: float
    sigma_t_lag_s: float
    sigma_t_floor_s: float
    periods: int
    pn_dbc: dict
    model_dbc: dict
    alpha: float
    seconds: float
    flicker_on: bool = False
    sensitivity: dict = field(default_factory=dict)
    devices: dict = field(default_factory=dict)
    inverter: Inverter | None = None
    stages: int = 3
    folder: Path | None = None

    @property
    def flicker_model(self) -> FlickerModel | None:
        if not self.sensitivity or not self.devices or self.inverter is None:
            return None
        return FlickerModel(self.sensitivity["p"], self.sensitivity["n"], 0.0, 0.0, 1.0, 1.0).with_devices(
            self.devices, self.inverter)

    def flicker_corner_hz(self, offset_hz: float = OFFSETS_HZ[0]) -> float:
        model = self.flicker_model
        if model is None:
            raise NoiseError("the point has no sensitivities or flicker terms")
        return flicker_corner_hz(self.f0_hz, offset_hz, self.bias_a, self.alpha, model.terms(self.inverter,
                                                                                             self.stages))

    def lines(self) -> list[str]:
        """`name = number` lines."""
        out = [f"flicker_on = {int(self.flicker_on)}", f"bias_ua = {self.bias_a * 1e6:.6g}",
               f"f0_mhz = {self.f0_hz * 1e-6:.6g}",
               f"vring_v = {self.vring_v:.5g}", f"periods = {self.periods}",
               f"sigma_t_ps = {self.sigma_t_s * 1e12:.5g}", f"sigma_t_lag_ps = {self.sigma_t_lag_s * 1e12:.5g}",
               f"sigma_t_floor_ps = {self.sigma_t_floor_s * 1e12:.5g}"]
        for offset_hz in OFFSETS_HZ:
            tag = offset_tag(offset_hz)
            out += [f"pn_{tag}_dbc = {self.pn_dbc[offset_hz]:.4g}",
                    f"model_pn_{tag}_dbc = {self.model_dbc[offset_hz]:.4g}"]
        out += [f"alpha = {self.alpha:.4g}", f"alpha_db = {10 * math.log10(self.alpha):.3g}"]
        model = self.flicker_model
        if model is not None:
            out += [f"sensitivity_p = {model.sensitivity_p:.4g}", f"sensitivity_n = {model.sensitivity_n:.4g}"]
            for name, terms in self.devices.items():
                kind = name[1].lower()
                out += [f"flicker_k_{kind} = {terms.k:.4g}", f"flicker_ef_{kind} = {terms.ef:.4g}",
                        f"flicker_id_{kind}_na = {terms.id_a * 1e9:.4g}",
                        f"device_corner_{kind}_khz = {terms.corner_hz() / 1e3:.4g}",
                        f"device_corner_{kind}_at_bias_khz = {terms.corner_hz(self.bias_a) / 1e3:.4g}"]
            flicker = model.terms(self.inverter, self.stages)
            out.append(f"flicker_corner_khz = {self.flicker_corner_hz() / 1e3:.4g}")
            for offset_hz in OFFSETS_HZ:
                total = 10 ** (self.pn_dbc[offset_hz] / 10) + flicker_l(self.f0_hz, offset_hz, 1, flicker)
                out.append(f"pn_{offset_tag(offset_hz)}_with_model_flicker_dbc = {10 * math.log10(total):.4g}")
        return out + [f"seconds = {self.seconds:.1f}"]


def offset_tag(offset_hz: float) -> str:
    """1e5 -> '100k', 1e6 -> '1m'."""
    return f"{offset_hz / 1e3:g}k" if offset_hz < 1e6 else f"{offset_hz / 1e6:g}m"


SENSITIVITY_LINE = re.compile(r"^noise: sens_([pn])_(up|down)_period_s = (\S+)\s*$", re.M)


def sensitivities(log: str, kinds: tuple = ("p", "n")) -> dict:
    """d ln f / d ln id of the pfets and of the nfets from the run's echoed periods, two a kind; missing or garbled
    fails."""
    found = {}
    for kind, sense, value in SENSITIVITY_LINE.findall(log):
        try:
            found[(kind, sense)] = float(value)
        except ValueError:
            raise NoiseError(f"sensitivity period {value!r} is not a number") from None
    if len(found) != 2 * len(kinds) or not all(value > 0 and math.isfinite(value) for value in found.values()):
        raise NoiseError(f"{len(found)} of the {2 * len(kinds)} sensitivity periods, or one not positive: {found}")
    return {kind: -math.log(found[(kind, "up")] / found[(kind, "down")]) / math.log((1 + SENSITIVITY_STEP)
                                                                                    / (1 - SENSITIVITY_STEP))
            for kind in kinds}


def point_from_files(folder: Path, bias_a: float, periods: int, seconds: float = 0.0, flicker_on: bool = False,
                     devices: dict | None = None, inverter: Inverter | None = None, stages: int = 3) -> NoisePoint:
    """The figures of a finished run folder: floor/floor.dat and noisy.dat, and the sensitivities in floor/run.log
    where the devices' flicker terms are given."""
    t_floor, mid_floor, _ = read_waveform(folder / "floor" / "floor.dat")
    floor = period_jitter(rising_crossings_s(t_floor, mid_floor), min_periods=FLOOR_PERIODS - 5)
    time_s, mid, top = read_waveform(folder / "noisy.dat")
    crossings = rising_crossings_s(time_s, mid)
    jitter = period_jitter(crossings, min_periods=periods)
    # the ring's voltage: the top rail's time-average over the measured periods
    window = (time_s >= crossings[SETTLE_PERIODS]) & (time_s <= crossings[-1])
    vring_v = float(np.trapezoid(top[window], time_s[window]) / (time_s[window][-1] - time_s[window][0]))
    simulated = {df: pn_from_jitter_dbc(jitter.f0_hz, jitter.sigma_t_s, df) for df in OFFSETS_HZ}
    model = {df: pn_dbc(jitter.f0_hz, df, bias_a) for df in OFFSETS_HZ}
    alpha = jitter.sigma_t_s ** 2 / period_variance_s2(jitter.f0_hz, bias_a)
    sensitivity = {}
    if devices:
        try:
            log = (folder / "floor" / "run.log").read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise NoiseError(f"run log unreadable: {error}") from None
        sensitivity = sensitivities(log)
    return NoisePoint(bias_a, jitter.f0_hz, vring_v, jitter.sigma_t_s, jitter.sigma_t_lag_s, floor.sigma_t_s,
                      jitter.periods, simulated, model, alpha, seconds, flicker_on, sensitivity, devices or {},
                      inverter, stages, Path(folder))


def simulated_pn(inverter: Inverter, stages: int, bias_a: float, corner: str, temp_c: float, out: Path, seed: int,
                 periods: int = MIN_PERIODS, f_guess_hz: float = 10e6, noise_step_s: float = NOISE_STEP_S,
                 kit: Kit | None = None, command: str = COMMAND, flicker: bool = False,
                 vring_v: float = VRING_GUESS_V) -> NoisePoint:
    """The simulated phase noise of one current-fed ring, the model at the same f0 and current, alpha, and the
    flicker model's terms (devices' .noise at vring_v, the run's sensitivities)."""
    if corner not in CORNERS:
        raise NoiseError(f"unknown corner {corner!r} (known: {', '.join(CORNERS)})")
    if periods < MIN_PERIODS:
        raise NoiseError(f"{periods} periods asked for, fewer than {MIN_PERIODS}")
    if not (bias_a > 0 and f_guess_hz > 0 and vring_v > 0):
        raise NoiseError("bias, guessed frequency and ring voltage must be positive")
    kit = kit or Kit()
    folder = Path(out) / "runs" / (f"{inverter.name}_x{stages}_{bias_a * 1e9:.5g}na_{corner}_{temp_c:g}_s{seed}"
                                   f"_p{periods}_nt{noise_step_s * 1e12:.0f}ps_{'fl' if flicker else 'w'}")
    for name in ("floor/floor.dat", "floor/run.log", "noisy.dat"):
        (folder / name).unlink(missing_ok=True)
    began = time.monotonic()
    devices = flicker_of(kit, inverter, corner, temp_c, vring_v, folder)
    try:
        run_deck(folder / "floor", floor_deck(kit, inverter, stages, bias_a, corner, temp_c, f_guess_hz, command))
        t_floor, mid_floor, _ = read_waveform(folder / "floor" / "floor.dat")
        floor = period_jitter(rising_crossings_s(t_floor, mid_floor), min_periods=FLOOR_PERIODS - 5)
        run_deck(folder, deck(kit, inverter, stages, bias_a, corner, temp_c, seed, periods, 1 / floor.f0_hz,
                              devices, flicker, noise_step_s, command))
    except NgspiceError as error:
        raise NoiseError(str(error)) from None
    except NoiseError as error:
        raise NoiseError(f"{folder / 'floor'}: {error}") from None
    try:
        return point_from_files(folder, bias_a, periods, time.monotonic() - began, flicker, devices, inverter, stages)
    except NoiseError as error:
        raise NoiseError(f"{folder}: {error}") from None


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__.splitlines()[0])
    parser.add_argument("--wp", type=float, default=2.0, help="pfet width, um")
    parser.add_argument("--wn", type=float, default=1.0, help="nfet width, um")
    parser.add_argument("--l", type=float, default=0.15, help="length of both, um")
    parser.add_argument("--fingers", type=int, default=1)
    parser.add_argument("--stages", type=int, default=3)
    parser.add_argument("--bias-ua", type=float, help="the ring's feed current, uA (by default searched for the "
                        "guessed frequency, with the ring voltage)")
    parser.add_argument("--f-guess-mhz", type=float, default=10.0, help="sets the noiseless run's length")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--periods", type=int, default=MIN_PERIODS)
    parser.add_argument("--noise-step-ns", type=float, default=NOISE_STEP_S * 1e9, help="noise sample step, ns")
    parser.add_argument("--flicker", action="store_true", help="the noisy run with flicker (white only without)")
    parser.add_argument("--pair", action="store_true", help="both runs of the seed, white only and with flicker")
    parser.add_argument("--vring-v", type=float, help="ring voltage for the flicker terms")
    parser.add_argument("-j", "--jobs", type=int, default=1, help="ngspice runs at once with --pair")
    parser.add_argument("--out", type=Path, default=Path("build/size/noise"))
    args = parser.parse_args(argv)
    command = " ".join([COMMAND, *(argv if argv is not None else sys.argv[1:])])
    inverter = Inverter(args.wp, args.wn, args.l, args.l, args.fingers, args.fingers)
    try:
        bias_a, vring_v = (args.bias_ua * 1e-6 if args.bias_ua else None), args.vring_v
        if bias_a is None:
            found = bias_for_mhz(Stack(1, 1, args.stages, inverter), None, args.f_guess_mhz, args.corner, args.temp,
                                 args.out / "bias" / inverter.name, command=command)
            bias_a, vring_v = found.bias_a, vring_v or found.rail_v[0]
            print(f"* bias search: {bias_a * 1e6:.7g} uA for {found.f_mhz:.4g} MHz, ring {found.rail_v[0]:.4g} V")
        kinds = (False, True) if args.pair else (args.flicker,)
        points, failures = {}, []
        for _, flicker, point, error, _ in in_parallel(
                lambda flicker: simulated_pn(inverter, args.stages, bias_a, args.corner, args.temp, args.out,
                                             args.seed, args.periods, args.f_guess_mhz * 1e6,
                                             args.noise_step_ns * 1e-9, command=command, flicker=flicker,
                                             vring_v=vring_v or VRING_GUESS_V),
                kinds, args.jobs, NoiseError):
            if error:
                failures.append(str(error))
            points[flicker] = point
        if failures:
            raise NoiseError("; ".join(failures))
    except (NoiseError, StackError) as error:
        print(f"noise: FAILED: {error}", file=sys.stderr)
        return 1
    print(f"* {command}")
    for flicker in kinds:
        print("\n".join(points[flicker].lines()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
