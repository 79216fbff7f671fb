"""The noise model of tub size: first-order phase noise of a current-fed ring, corrected by one simulated point.

"tubrik: architecture", section 4 ("Noise and lock models") and section 6 ("Noise", "Phase noise from period
jitter"). Derivation of the model, white (1/f^2) region only:

- A current-fed ring of n stages draws I = n f0 C V ("A sub-uW 3-10 MHz Stacked Oscillator with a Duty-Cycle
  Calibrated Level Shifter", section I, equation (2) a node): each node's C is charged by V once a period.
- An edge is one device (the pfet of a rising node, the nfet of a falling one) moving the charge C V / 2 to the
  crossing at the ring's current I, in t_x = C V / (2 I). Its shot noise, one-sided PSD 2 q I, integrates to a
  charge variance q I t_x; over the slope I / C that is a crossing-time variance q t_x / I.
- Edges are independent; 2 n of them make a period: sigma_T^2 = 2 n q t_x / I = n q C V / I^2 = q T / I. The
  period's relative jitter is one over the square root of the electrons that pass the ring in a period, and the
  stage count drops out at a given current and frequency.
- L(df) = f0^3 sigma_T^2 / df^2 (architecture, section 6, the period-variance estimate), so
  L(df) = q f0^2 / (I df^2) for one ring; N locked rings average their independent noise: L / N, about 3 dB a
  doubling (the stacked-oscillator paper, section III, Table I). alpha multiplies the linear L: it is the ratio of
  one simulated point to the model there, and corrects whatever the first order leaves out.
- Assumed: every device in subthreshold with |Vds| several Vt while it conducts (noise 2 q |Id|; near Vds = 0 the
  full 2 q (If + Ir) is larger); no short-circuit current (both devices conducting adds noise and no charge); a
  noiseless ideal feed (the mirror's noise is not in it); no flicker noise (the 1/f^3 region is left out of this
  first order); the settled node's kT/C noise left out (2 Vt / V of the edge noise at the model's slope, 0.4 dB at
  V = 0.6 V; about 0.1 dB at the simulated ring's faster slopes).
- Table I's single ring (225 mV, 94.7 nW, 10 MHz, so I = 421 nA) gives -84.2 dBc/Hz at 100 kHz against the paper's
  -82.6 (the model 1.6 dB low) and -104.2 at 1 MHz against -103.7 (0.5 dB low); pn_table_i_dbc() reproduces it.
- Coupling capacitors between corresponding nodes of locked rings carry no current while the rings run in phase:
  the model counts only their bottom-plate parasitic, as extra capacitance on the node it hangs on. At a given f0
  and V that raises the ring current by (C + Cp) / C (equation (2)), which the current budget pays and which lowers
  L by the same ratio (ring_current_loaded_a()).

The simulated point (simulated_pn) is the netlister's ring (tub_ring of tub_inv from an Inverter of the
candidates) fed by an ideal bench current into its top rail, as tubrik.devices.headroom feeds it. ngspice devices
make no noise in transient, so each device's drain gets a 0 V sense source, and a B source across drain and source
carries sqrt(2 q |i_d(t)|) times a white voltage of unit one-sided PSD. The convention: a source of Gaussian samples
of rms NA every NT has the one-sided PSD S = 2 NA^2 NT below 1 / NT, whether it holds them (trrandom) or
interpolates linearly between them (trnoise), so the unit source has NA = sqrt(1 / (2 NT)); the module's test proves
both against 2 q I on a constant current. The source is trrandom(2 NT 0 NA 0), not trnoise: ngspice 45's trnoise
draws from a pool seeded by the process id that `setseed` does not reseed, so its runs never repeat, while
trrandom's draws follow `setseed`. One ngspice run: a noiseless run (noise_on = 0) of FLOOR_PERIODS gives f0 and the
numerical jitter floor, then the noisy run of SETTLE_PERIODS + the asked periods; periods are read from rising
mid-rail crossings of ring node 1, sigma_T is their standard deviation after a linear trend is taken out.

The correction (ALPHA): at W 2/1 and W 4/2 L 0.15, 3 stages, 10 MHz, tt 27 C the simulation reads 3.3-3.8 dB under
the model (alpha 0.41-0.47, five runs). The first order's edge is too slow: in the noiseless runs of both sizes the
node's slope at its mid-rail crossing is 2.4 (rising) and 1.6 (falling) times the mean ramp 3 V / T, since the top
rail's capacitance buffers the feed and an edge draws more than I while it lasts. A crossing-time variance goes as
one over the square of that current, which alone would put the simulation 5.5 dB under the model: the leading term,
not the whole story. Both devices count: pfet noise alone gave alpha 0.26, nfet noise alone 0.17, both 0.47 (W 2/1,
seed 1, 1000 periods; copies of the deck with one device kind's B sources multiplied by 0, not kept).

    python -m tubrik.size.noise --wp 2 --wn 1 --l 0.15 --bias-ua 0.090364 --corner tt --temp 27 --seed 1 \
        --periods 1000 --out build/size/noise
"""
from __future__ import annotations

import argparse
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tubrik.devices.ngspice import NgspiceError, run_deck
from tubrik.devices.table import CORNERS
from tubrik.kit import Kit
from tubrik.netlist.cells import tub_inv, tub_ring
from tubrik.size.candidate import Inverter, Stack

COMMAND = "python -m tubrik.size.noise"
Q_C = 1.602176634e-19
OFFSETS_HZ = (1e5, 1e6)

# The paper's Table I single ring ("A sub-uW 3-10 MHz Stacked Oscillator ...", section III): 225 mV, 94.7 nW, 10 MHz.
TABLE_I_V, TABLE_I_W, TABLE_I_HZ = 0.225, 94.7e-9, 10e6
TABLE_I_DBC = {1e5: -82.6, 1e6: -103.7}

# The model's correction, simulated L over modelled L (linear), from five runs of 1000 periods at 10 MHz, tt 27 C,
# 3 stages, L 0.15, one finger (python -m tubrik.size.noise --wp W --wn W/2 --bias-ua B --seed S --periods 1000):
# W 2/1 at 0.090364 uA, seeds 1, 2, 3: 0.470, 0.442, 0.462; W 4/2 at 0.1792795 uA, seeds 1, 2: 0.428, 0.414; a mean
# of -3.54 dB. Held only at that corner, temperature, stage count and frequency.
ALPHA = 0.44

# Noise sample step: about 1 ns ("tubrik: architecture", section 7, "Budget"), well under an edge of 10-50 ns.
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
# Lag (periods) of the accumulated-jitter check: sqrt(var(t[k+m] - t[k]) / m) equals sigma_T for white period jitter.
LAG_PERIODS = 10


class NoiseError(Exception):
    """A run failed or its output is missing, garbled or too short; or a model input is not physical."""


# ---------------------------------------------------------------------------------------------------------- model

def period_variance_s2(f0_hz: float, ring_current_a: float, locked_rings: int = 1) -> float:
    """sigma_T^2 (s^2) of N locked rings of current I each: q T / (I N), the shot noise of a period's charge."""
    if not (f0_hz > 0 and ring_current_a > 0 and math.isfinite(f0_hz) and math.isfinite(ring_current_a)):
        raise NoiseError(f"f0 {f0_hz!r} Hz and current {ring_current_a!r} A must be positive")
    if not (isinstance(locked_rings, int) and locked_rings >= 1):
        raise NoiseError(f"locked rings must be a whole number of at least 1, not {locked_rings!r}")
    return Q_C / (ring_current_a * f0_hz) / locked_rings


def pn_from_jitter_dbc(f0_hz: float, sigma_t_s: float, offset_hz: float) -> float:
    """L(df) = f0^3 sigma_T^2 / df^2 in dBc/Hz ("tubrik: architecture", section 6, the period-variance estimate)."""
    if not (f0_hz > 0 and sigma_t_s > 0 and offset_hz > 0):
        raise NoiseError(f"f0 {f0_hz!r}, sigma_T {sigma_t_s!r} and offset {offset_hz!r} must be positive")
    return 10 * math.log10(f0_hz ** 3 * sigma_t_s ** 2 / offset_hz ** 2)


def pn_dbc(f0_hz: float, offset_hz: float, ring_current_a: float, locked_rings: int = 1, alpha: float = 1.0) -> float:
    """Phase noise (dBc/Hz) at offset_hz of N locked rings at f0, each carrying the current I (a column's, in a
    stack): alpha q f0^2 / (I N df^2). alpha 1 is the first order; ALPHA is its correction by the simulated point."""
    if not (alpha > 0 and math.isfinite(alpha)):
        raise NoiseError(f"alpha must be a positive number, not {alpha!r}")
    sigma2 = alpha * period_variance_s2(f0_hz, ring_current_a, locked_rings)
    return pn_from_jitter_dbc(f0_hz, math.sqrt(sigma2), offset_hz)


def ring_current_loaded_a(ring_current_a: float, node_cap_f: float, ccap_parasitic_f: float) -> float:
    """The ring's current at the same f0 and V once each node also carries its coupling capacitors' bottom-plate
    parasitic: equation (2) scales it by (C + Cp) / C. In-phase lock moves no charge through the capacitors."""
    if not (ring_current_a > 0 and node_cap_f > 0 and ccap_parasitic_f >= 0):
        raise NoiseError(f"current {ring_current_a!r} A and node capacitance {node_cap_f!r} F must be positive, "
                         f"the parasitic {ccap_parasitic_f!r} F not negative")
    return ring_current_a * (node_cap_f + ccap_parasitic_f) / node_cap_f


def pn_table_i_dbc(offset_hz: float) -> float:
    """The model at the paper's Table I single ring: I = 94.7 nW / 225 mV at 10 MHz."""
    return pn_dbc(TABLE_I_HZ, offset_hz, TABLE_I_W / TABLE_I_V)


# ------------------------------------------------------------------------------------------------ period jitter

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


# --------------------------------------------------------------------------------------------- simulated point

def unit_noise_na(step_s: float = NOISE_STEP_S) -> float:
    """The rms NA of samples every NT for a one-sided PSD of 1 V^2/Hz: S = 2 NA^2 NT."""
    if not step_s > 0:
        raise NoiseError(f"noise step {step_s!r} s must be positive")
    return math.sqrt(1 / (2 * step_s))


def shot_noise_lines(name: str, drain: str, source: str, step_s: float = NOISE_STEP_S) -> list[str]:
    """A current across drain and source of one-sided PSD 2 q |i(V{name})|: sqrt(2 q |i|) times a trrandom voltage
    z_{name} of unit one-sided PSD; v(noise_on) (0 or 1) switches it."""
    # trrandom type 2: Gaussian, held for NT, after no delay, rms NA, mean 0; its draws follow setseed
    return [f"Vz{name} z_{name} 0 dc 0 trrandom(2 {step_s:g} 0 {unit_noise_na(step_s):.8g} 0)",
            f"Bn{name} {drain} {source} I = v(noise_on) * sqrt(2 * {Q_C:.10g} * abs(i(V{name}))) * v(z_{name})"]


def noisy_inv(inverter_text: str, step_s: float = NOISE_STEP_S) -> str:
    """The netlister's tub_inv with a 0 V sense source V{device} in each device's drain and its shot noise across
    drain and source (outside the sense source, so the noise does not modulate itself)."""
    out, devices = [], 0
    for line in inverter_text.splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("XM"):
            name, drain, source = fields[0][1:], fields[1], fields[3]
            sense = f"d_{name}"
            out += [f"* {name}: drain current sensed in V{name}, its shot noise across drain and source",
                    f"V{name} {drain} {sense} 0", " ".join([fields[0], sense] + fields[2:]),
                    *shot_noise_lines(name, drain, source, step_s)]
            devices += 1
        else:
            out.append(line)
    if devices != 2:
        raise NoiseError(f"tub_inv has {devices} device cards, not 2")
    return "\n".join(out)


def deck(kit: Kit, inverter: Inverter, stages: int, bias_a: float, corner: str, temp_c: float, seed: int,
         periods: int, f_guess_hz: float, noise_step_s: float = NOISE_STEP_S, command: str = COMMAND) -> str:
    """One ngspice deck: the noiseless run of FLOOR_PERIODS at the guessed f0 (from which f0 is measured), then
    the noisy run of SETTLE_PERIODS + periods at that f0; each writes node 1 less half the top rail, and the rail."""
    design = Stack(1, 1, stages, inverter).design()
    floor_stop_s = (SETTLE_PERIODS + FLOOR_PERIODS + 5) / f_guess_hz
    step_s = 1 / (POINTS_A_PERIOD * f_guess_hz)
    noisy_periods = SETTLE_PERIODS + periods + 5
    lines = [
        f"* noise run: ring {inverter.name} x{stages}, {bias_a:.6g} A, {corner} {temp_c:g} C, seed {seed}; "
        f"written by tubrik.size.noise ({command})",
        f".lib {kit.models} {corner}", f".temp {temp_c:g}",
        "* noise_on: 0 for the noiseless floor run, 1 for the noisy run",
        ".global noise_on", "Vnoise_on noise_on 0 dc 0",
        noisy_inv(tub_inv(design, command), noise_step_s), tub_ring(design, command),
        "* bodies on the ring's own rails: NB on the bottom rail (0), PB on the top rail",
        f"Xring {' '.join(f'n{k}' for k in range(1, stages + 1))} top 0 0 top tub_ring",
        "* the bench's ideal, noiseless current into the top rail; the bottom rail is ground",
        f"Ib 0 top dc {bias_a:.8g}",
        # a kick on one node (uic): an edge travels from the start ("tubrik: architecture", section 6, Start-up)
        ".ic v(top)=0.9 v(n1)=0.9",
        ".control", "set num_threads=1", f"setseed {seed}",
        "* kept in the const plot, assigned in place, so that they outlive the destroyed floor plot",
        "let tend = 0", "let tper = 0", "let tstop = 0", "let dt = 0",
        f"tran {step_s:.6g} {floor_stop_s:.6g} 0 {step_s:.6g} uic",
        "let tend = time[length(time) - 1]",
        f"if tend < {floor_stop_s:.6g} * (1 - 1e-5)",
        '  echo "noise: the floor run ended at $&tend s"', "  quit 1", "end",
        "let mid = v(n1) - 0.5 * v(top)",
        "wrdata floor.dat mid v(top)",
        f"meas tran ta when mid=0 rise={SETTLE_PERIODS}",
        f"meas tran tb when mid=0 rise={SETTLE_PERIODS + FLOOR_PERIODS}",
        f"let tper = (tb - ta) / {FLOOR_PERIODS}",
        f"let tstop = {RUN_MARGIN} * {noisy_periods} * tper",
        f"let dt = tper / {POINTS_A_PERIOD}",
        "echo noise: floor period $&tper s, noisy run to $&tstop s",
        "destroy all",
        "alter Vnoise_on dc = 1",
        "tran $&dt $&tstop 0 $&dt uic",
        "let tend = time[length(time) - 1]",
        "if tend < tstop * (1 - 1e-5)",
        '  echo "noise: the noisy run ended at $&tend s, short of $&tstop s"', "  quit 1", "end",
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
    """The simulated point and the model at it."""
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

    def lines(self) -> list[str]:
        """`name = number` lines."""
        out = [f"bias_ua = {self.bias_a * 1e6:.6g}", f"f0_mhz = {self.f0_hz * 1e-6:.6g}",
               f"vring_v = {self.vring_v:.5g}", f"periods = {self.periods}",
               f"sigma_t_ps = {self.sigma_t_s * 1e12:.5g}", f"sigma_t_lag_ps = {self.sigma_t_lag_s * 1e12:.5g}",
               f"sigma_t_floor_ps = {self.sigma_t_floor_s * 1e12:.5g}"]
        for offset_hz in OFFSETS_HZ:
            tag = offset_tag(offset_hz)
            out += [f"pn_{tag}_dbc = {self.pn_dbc[offset_hz]:.4g}",
                    f"model_pn_{tag}_dbc = {self.model_dbc[offset_hz]:.4g}"]
        out += [f"alpha = {self.alpha:.4g}", f"alpha_db = {10 * math.log10(self.alpha):.3g}",
                f"seconds = {self.seconds:.1f}"]
        return out


def offset_tag(offset_hz: float) -> str:
    """1e5 -> '100k', 1e6 -> '1m'."""
    return f"{offset_hz / 1e3:g}k" if offset_hz < 1e6 else f"{offset_hz / 1e6:g}m"


def point_from_files(folder: Path, bias_a: float, periods: int, seconds: float = 0.0) -> NoisePoint:
    """The figures of a finished run folder: floor.dat and noisy.dat."""
    t_floor, mid_floor, _ = read_waveform(folder / "floor.dat")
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
    return NoisePoint(bias_a, jitter.f0_hz, vring_v, jitter.sigma_t_s, jitter.sigma_t_lag_s, floor.sigma_t_s,
                      jitter.periods, simulated, model, alpha, seconds)


def simulated_pn(inverter: Inverter, stages: int, bias_a: float, corner: str, temp_c: float, out: Path, seed: int,
                 periods: int = MIN_PERIODS, f_guess_hz: float = 10e6, noise_step_s: float = NOISE_STEP_S,
                 kit: Kit | None = None, command: str = COMMAND) -> NoisePoint:
    """The simulated phase noise of one current-fed ring, the model at the same f0 and current, and alpha."""
    if corner not in CORNERS:
        raise NoiseError(f"unknown corner {corner!r} (known: {', '.join(CORNERS)})")
    if periods < MIN_PERIODS:
        raise NoiseError(f"{periods} periods asked for, fewer than {MIN_PERIODS}")
    if not (bias_a > 0 and f_guess_hz > 0):
        raise NoiseError("bias and guessed frequency must be positive")
    kit = kit or Kit()
    folder = Path(out) / "runs" / (f"{inverter.name}_x{stages}_{bias_a * 1e9:.5g}na_{corner}_{temp_c:g}_s{seed}"
                                   f"_p{periods}_nt{noise_step_s * 1e12:.0f}ps")
    for name in ("floor.dat", "noisy.dat"):
        (folder / name).unlink(missing_ok=True)
    began = time.monotonic()
    try:
        run_deck(folder, deck(kit, inverter, stages, bias_a, corner, temp_c, seed, periods, f_guess_hz, noise_step_s,
                              command))
    except NgspiceError as error:
        raise NoiseError(str(error)) from None
    try:
        return point_from_files(folder, bias_a, periods, time.monotonic() - began)
    except NoiseError as error:
        raise NoiseError(f"{folder}: {error}") from None


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__.splitlines()[0])
    parser.add_argument("--wp", type=float, default=2.0, help="pfet width, um")
    parser.add_argument("--wn", type=float, default=1.0, help="nfet width, um")
    parser.add_argument("--l", type=float, default=0.15, help="length of both, um")
    parser.add_argument("--fingers", type=int, default=1)
    parser.add_argument("--stages", type=int, default=3)
    parser.add_argument("--bias-ua", type=float, required=True, help="the ring's feed current, uA")
    parser.add_argument("--f-guess-mhz", type=float, default=10.0, help="sets the noiseless run's length")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--periods", type=int, default=MIN_PERIODS)
    parser.add_argument("--noise-step-ns", type=float, default=NOISE_STEP_S * 1e9, help="noise sample step, ns")
    parser.add_argument("--out", type=Path, default=Path("build/size/noise"))
    args = parser.parse_args(argv)
    command = (f"{COMMAND} --wp {args.wp:g} --wn {args.wn:g} --l {args.l:g} --fingers {args.fingers} "
               f"--stages {args.stages} --bias-ua {args.bias_ua:.7g} --f-guess-mhz {args.f_guess_mhz:g} "
               f"--corner {args.corner} --temp {args.temp:g} --seed {args.seed} --periods {args.periods} "
               f"--noise-step-ns {args.noise_step_ns:g} --out {args.out}")
    inverter = Inverter(args.wp, args.wn, args.l, args.l, args.fingers, args.fingers)
    try:
        point = simulated_pn(inverter, args.stages, args.bias_ua * 1e-6, args.corner, args.temp, args.out, args.seed,
                             args.periods, args.f_guess_mhz * 1e6, args.noise_step_ns * 1e-9, command=command)
    except NoiseError as error:
        print(f"noise: FAILED: {error}", file=sys.stderr)
        return 1
    print(f"* {command}")
    print("\n".join(point.lines()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
