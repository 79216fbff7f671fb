"""Transient noise sources for a device card: a current across drain and source that follows its own id and vds."""
from __future__ import annotations

import functools
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from tubrik.devices.ngspice import NgspiceError, run_deck

Q_C = 1.602176634e-19
BOLTZMANN_J_K = 1.380649e-23
NOISE_STEP_S = 1e-9

# RC shaping network: one section a decade, sections of equal capacitance, the first nearest the source
SHAPING_BAND_HZ = (1e3, 1e8)
SHAPING_SECTIONS = 6
SHAPING_SECTION_F = 1e-12
SHAPING_POINTS = 201

# Floors in the B-source: sqrt has an infinite slope at 0, and 1 / tanh a pole, either of which stops Newton's
# steps where a device carries no current or sits at Vds = 0. Under |vds| = 2 Vt COTH_FLOOR (52 uV at 27 C) the
# white part is quieter than the coth law.
CURRENT_FLOOR_A = 1e-15
COTH_FLOOR = 1e-3

# .noise of one device, fitted with white plus flicker; above the band the kit's capacitances and gate noise enter
NOISE_BAND_HZ = (10.0, 1e9)
FIT_BAND_HZ = (10.0, 1e8)
FIT_TOLERANCE_DB = 0.5
# flicker over white at the band's low end, at least: a spectrum without it gives no K
FLICKER_LEAST_SHARE = 10.0


class SourceError(Exception):
    """A device card or operating point the sources cannot be sized for, or a .noise run that failed."""


def thermal_voltage_v(temp_c: float) -> float:
    return BOLTZMANN_J_K * (temp_c + 273.15) / Q_C


def unit_noise_na(step_s: float = NOISE_STEP_S) -> float:
    """The rms NA of samples held for NT that gives a one-sided PSD of 1 V^2/Hz: S = 2 NA^2 NT under 1 / NT."""
    if not step_s > 0:
        raise SourceError(f"noise step {step_s!r} s must be positive")
    return math.sqrt(1 / (2 * step_s))


def hold_gain(f_hz, step_s: float = NOISE_STEP_S):
    """|sinc(f NT)|^2: the PSD of samples held for NT, over its value at 0 Hz."""
    return np.sinc(np.asarray(f_hz, float) * step_s) ** 2


# ---------------------------------------------------------------------------------------------------------------
# SHAPING NETWORK


@dataclass(frozen=True)
class Shaping:
    """One RC ladder: section k is series_ohm[k] from the previous node, then shunt_ohm[k] and capacitance_f to
    ground. psd_gain is the mean of |H|^2 f^ef times the hold's sinc^2 over the band, so that the source's
    output PSD is psd_gain / f^ef V^2/Hz for a unit white input."""
    ef: float
    series_ohm: tuple
    shunt_ohm: tuple
    capacitance_f: float
    psd_gain: float


def ladder_gain(f_hz, series_ohm, shunt_ohm, capacitance_f: float):
    """The unloaded ladder's complex voltage gain, input to last node."""
    s = 2j * np.pi * np.asarray(f_hz, float)
    shunts = [r + 1 / (s * capacitance_f) for r in shunt_ohm]
    after, loads = None, []
    for k in reversed(range(len(series_ohm))):
        load = shunts[k] if after is None else shunts[k] * after / (shunts[k] + after)
        loads.append(load)
        after = series_ohm[k] + load
    gain = np.ones_like(s)
    for k, load in zip(range(len(series_ohm)), reversed(loads)):
        gain = gain * load / (series_ohm[k] + load)
    return gain


def _sections(x, sections: int):
    poles_hz, ratios = 10 ** x[:sections], 10 ** x[sections:]
    total = 1 / (2 * math.pi * poles_hz * SHAPING_SECTION_F)
    shunt = total / ratios
    return tuple(total - shunt), tuple(shunt)


@functools.lru_cache(maxsize=16)
def shaping(ef: float, step_s: float = NOISE_STEP_S) -> Shaping:
    """The ladder whose PSD, times the hold's sinc^2, follows 1/f^ef over SHAPING_BAND_HZ: pole and zero of each
    section fitted by least squares in dB, from a start of one pole a decade and a zero 10^(ef/2) above it."""
    if not 0.5 <= ef <= 1.5:
        raise SourceError(f"flicker exponent ef {ef!r} outside 0.5..1.5")
    low, high = (math.log10(f) for f in SHAPING_BAND_HZ)
    f_hz = np.logspace(low, high, SHAPING_POINTS)
    target_db = -10 * ef * np.log10(f_hz)
    hold_db = 10 * np.log10(hold_gain(f_hz, step_s))

    def residual(x):
        series, shunt = _sections(x, SHAPING_SECTIONS)
        error = 20 * np.log10(np.abs(ladder_gain(f_hz, series, shunt, SHAPING_SECTION_F))) + hold_db - target_db
        return error - error.mean()

    start = np.concatenate([np.linspace(high - 0.5, low + 0.5, SHAPING_SECTIONS), np.full(SHAPING_SECTIONS, ef / 2)])
    fit = least_squares(residual, start)
    series, shunt = _sections(fit.x, SHAPING_SECTIONS)
    if min(series) <= 0 or min(shunt) <= 0:
        raise SourceError(f"shaping fit for ef {ef:g} gave a negative resistor")
    psd = np.abs(ladder_gain(f_hz, series, shunt, SHAPING_SECTION_F)) ** 2 * hold_gain(f_hz, step_s)
    gain = float(np.exp(np.mean(np.log(psd * f_hz ** ef))))
    return Shaping(ef, series, shunt, SHAPING_SECTION_F, gain)


def shaping_psd(f_hz, network: Shaping, step_s: float = NOISE_STEP_S):
    """The one-sided PSD (V^2/Hz) at the ladder's last node for a unit white trrandom input held for step_s."""
    return (np.abs(ladder_gain(f_hz, network.series_ohm, network.shunt_ohm, network.capacitance_f)) ** 2
            * hold_gain(f_hz, step_s))


def shaping_lines(name: str, network: Shaping, first: str) -> tuple[list[str], str]:
    """The ladder's cards from node `first`; (lines, its last node)."""
    lines, node = [], first
    for k, (series, shunt) in enumerate(zip(network.series_ohm, network.shunt_ohm), start=1):
        lines += [f"Ra{k}{name} {node} f{k}_{name} {series:.6g}", f"Rb{k}{name} f{k}_{name} g{k}_{name} {shunt:.6g}",
                  f"Cf{k}{name} g{k}_{name} 0 {network.capacitance_f:g}"]
        node = f"f{k}_{name}"
    return lines, node


# ---------------------------------------------------------------------------------------------------------------
# ONE DEVICE'S SOURCES


@dataclass(frozen=True)
class Flicker:
    """A device's flicker current, K id^2 / f^ef (A^2/Hz), from .noise at id_a and its white PSD there."""
    k: float
    ef: float
    id_a: float
    white_a2_hz: float

    def corner_hz(self, current_a: float | None = None) -> float:
        """Where K id^2 / f^ef meets shot noise 2 q id, at current_a (by default the fit's own id)."""
        current = abs(current_a if current_a is not None else self.id_a)
        if not current > 0:
            raise SourceError(f"corner at a current of {current_a!r} A")
        return (self.k * current / (2 * Q_C)) ** (1 / self.ef)


def source_lines(name: str, drain: str, source: str, temp_c: float, flicker: Flicker | None,
                 step_s: float = NOISE_STEP_S, white_on: str = "1", flicker_on: str = "1") -> list[str]:
    """The noise current across drain and source of the device whose drain current is i(V{name}), a 0 V source in
    its drain: sqrt(2 q |id| coth(|vds| / 2 Vt)) v(w) + sqrt(K / G) |id| v(fl), with v(w) a trrandom of unit PSD
    and v(fl) another through the shaping ladder of PSD G / f^ef. white_on and flicker_on are expressions that
    multiply each part (a node voltage of 0 or 1, or 1).

    The white part is shot noise 2 q |id| once |vds| is several Vt and 4 kT gds at Vds = 0. id is the drain
    terminal's current, which also holds the device's capacitive currents: near Vds = 0 the coth multiplies them, and
    a settled node is noisier than kT/C.
    """
    na = unit_noise_na(step_s)
    vt2 = 2 * thermal_voltage_v(temp_c)
    current = f"sqrt(i(V{name}) * i(V{name}) + {CURRENT_FLOOR_A ** 2:g})"
    x = f"sqrt(v({drain}, {source}) * v({drain}, {source}) / {vt2 ** 2:.8g} + {COTH_FLOOR ** 2:g})"
    # Draw from trrandom, not trnoise: ngspice 45's trnoise is seeded by the process id and ignores setseed.
    # trrandom type 2: Gaussian, held for NT, no delay, rms NA, mean 0
    lines = [f"Vw{name} w_{name} 0 dc 0 trrandom(2 {step_s:g} 0 {na:.8g} 0)"]
    white = f"({white_on}) * sqrt({2 * Q_C:.10g} * {current} / tanh({x})) * v(w_{name})"
    if flicker is None:
        return lines + [f"Bn{name} {drain} {source} I = {white}"]
    network = shaping(round(flicker.ef, 4), step_s)
    lines.append(f"Vf{name} f0_{name} 0 dc 0 trrandom(2 {step_s:g} 0 {na:.8g} 0)")
    ladder, last = shaping_lines(name, network, f"f0_{name}")
    scale = math.sqrt(flicker.k / network.psd_gain)
    return lines + ladder + [f"Bn{name} {drain} {source} I = {white} + ({flicker_on}) * {scale:.8g} * {current} "
                             f"* v({last})"]


def noisy_cards(text: str, devices: dict, temp_c: float, step_s: float = NOISE_STEP_S, white_on: str = "1",
                flicker_on: str = "1") -> str:
    """The circuit text with, on every listed device card, a 0 V source V{name} in its drain and the sources
    across drain and source (outside the sense source, so that a source does not modulate itself). devices maps
    a subcircuit to {card name without its X: Flicker or None}; a listed card missing fails."""
    out, inside, made = [], None, set()
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            inside = fields[1]
        elif fields and fields[0].lower() == ".ends":
            inside = None
        name = fields[0][1:] if fields and fields[0].upper().startswith("X") else None
        if inside in devices and name in devices[inside]:
            if len(fields) < 5:
                raise SourceError(f"subcircuit {inside}: device card {fields[0]} has no drain, gate and source")
            drain, source = fields[1], fields[3]
            out += [f"V{name} {drain} d_{name} 0", " ".join([fields[0], f"d_{name}"] + fields[2:]),
                    *source_lines(name, drain, source, temp_c, devices[inside][name], step_s, white_on, flicker_on)]
            made.add((inside, name))
            continue
        out.append(line)
    missing = [f"{cell}.{name}" for cell, names in devices.items() for name in names if (cell, name) not in made]
    if missing:
        raise SourceError(f"device cards not found: {', '.join(missing)}")
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------------------------------------------------------
# FLICKER TERMS FROM THE KIT


def noise_deck(models: str, corner: str, temp_c: float, card: str, pfet: bool, vgs_v: float, vds_v: float) -> str:
    """.noise of one device card X1 d g 0 0 at |Vgs|, |Vds|: its drain current through a 0 V source, turned into
    the voltage of node out by a 1 ohm transresistance."""
    sign = -1 if pfet else 1
    return "\n".join([
        f"* flicker terms of one device card, {corner} {temp_c:g} C, |vgs| {vgs_v:g} V, |vds| {vds_v:g} V",
        f".lib {models} {corner}", f".temp {temp_c:g}",
        f"Vg g 0 dc {sign * vgs_v:.6g} ac 1", f"Vd dd 0 dc {sign * vds_v:.6g}", "Vsense dd d 0",
        card, "Hout out 0 Vsense 1",
        ".control", "set num_threads=1", "op", "let id = i(Vsense)", "echo id_a = $&id",
        f"noise v(out) Vg dec 10 {NOISE_BAND_HZ[0]:g} {NOISE_BAND_HZ[1]:g}", "setplot noise1",
        "wrdata noise.dat onoise_spectrum", "quit 0", ".endc", ".end", ""])


def flicker_terms(models: str, corner: str, temp_c: float, card: str, pfet: bool, vgs_v: float, vds_v: float,
                  folder: Path) -> Flicker:
    """K and ef of the card X1 d g 0 0 (drain d, gate g, source and body 0): its .noise fitted with W + K id^2 / f^ef
    over FIT_BAND_HZ, least squares in dB."""
    if not (vgs_v > 0 and vds_v > 0):
        raise SourceError(f"|vgs| {vgs_v!r} V and |vds| {vds_v!r} V must be positive")
    if card.split()[0].upper() != "X1" or card.split()[1:4] != ["d", "g", "0"]:
        raise SourceError(f"the card must be X1 d g 0 0 ...: {card!r}")
    try:
        log = run_deck(Path(folder), noise_deck(models, corner, temp_c, card, pfet, vgs_v, vds_v))
    except NgspiceError as error:
        raise SourceError(str(error)) from None
    return flicker_from_output(log, Path(folder) / "noise.dat")


def flicker_from_output(log: str, path: Path) -> Flicker:
    """The fit of one .noise run: its echoed id_a and its onoise spectrum; missing or garbled fails."""
    folder = path.parent
    current = [line.split("=")[1] for line in log.splitlines() if line.startswith("id_a =")]
    try:
        id_a = abs(float(current[-1]))
        text = path.read_text()
        if not text.strip():
            raise ValueError("no lines")
        data = np.loadtxt(text.splitlines(), ndmin=2)
    except (IndexError, ValueError, OSError, UnicodeDecodeError) as error:
        raise SourceError(f"{folder}: .noise output missing or garbled: {error}") from None
    if data.ndim != 2 or data.shape[1] != 2 or len(data) < 20 or not np.all(np.isfinite(data)) or not id_a > 0:
        raise SourceError(f"{folder}: .noise output of shape {data.shape}, id {id_a!r} A")
    band = (data[:, 0] >= FIT_BAND_HZ[0]) & (data[:, 0] <= FIT_BAND_HZ[1])
    f_hz, psd_db = data[band, 0], 20 * np.log10(data[band, 1])

    def residual(x):
        white, flicker, ef = 10 ** x[0], 10 ** x[1], x[2]
        return 10 * np.log10(white + flicker / f_hz ** ef) - psd_db

    start = [psd_db[-1] / 10, psd_db[0] / 10 + math.log10(f_hz[0]), 1.0]
    fit = least_squares(residual, start)
    white, flicker, ef = 10 ** fit.x[0], 10 ** fit.x[1], float(fit.x[2])
    worst_db = float(np.max(np.abs(fit.fun)))
    low_share = flicker / FIT_BAND_HZ[0] ** ef / white
    if not (0.5 <= ef <= 1.5 and worst_db <= FIT_TOLERANCE_DB and low_share >= FLICKER_LEAST_SHARE):
        raise SourceError(f"{folder}: ef {ef:.3g}, flicker {low_share:.3g} times white at {FIT_BAND_HZ[0]:g} Hz, the "
                          f"fit off by up to {worst_db:.2g} dB: not white and flicker")
    return Flicker(float(flicker / id_a ** 2), ef, id_a, float(white))
