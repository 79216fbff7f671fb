"""The bias mirror's phase-noise term, its sizing, its DC without the gate filter and the stack's power-up."""
from __future__ import annotations

import argparse
import itertools
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tubrik.devices.fit import vt_v
from tubrik.devices.ngspice import NgspiceError, in_parallel, run_deck
from tubrik.devices.sweep import OPTIONS
from tubrik.kit import NFET, PFET, Kit
from tubrik.netlist import noise_sources
from tubrik.netlist.cells import POLY_RES, device, tub_mirror
from tubrik.size.stack import Mirror, StackError

COMMAND = "tubrik.size.mirror"
Q_C = noise_sources.Q_C
BOLTZMANN_J_K = noise_sources.BOLTZMANN_J_K
OFFSETS_HZ = (1e5, 1e6)
CHECK_HZ = (1e4, 1e5, 1e6)
# the mirror's term at least this far under the rings' own, at every offset
UNDER_RINGS_DB = 3.0
# the model against .noise at every check frequency
CHECK_DB = 1.5
# the gate filter may move the mirror's output current by at most this at any corner point
RATIO_LIMIT_PCT = 2.0
# the power-up ends where the stack current stays within this of its final value
SETTLE_PCT = 1.0
# its final value: the mean over this last share of the run's periods; the run must be at least twice the settle
FINAL_SHARE = 0.1
# transient steps a nominal period of the power-up: its figure is a mean current over each period
POWER_UP_POINTS_A_PERIOD = 100
# lengths of the two reference bars that give an xhigh_po bar's resistance against its length
BAR_REFERENCE_UM = (2.0, 50.0)
# inner device of the kit's subcircuit, and the BSIM4 figures read at the operating point
INNER = {PFET: f"m{PFET}", NFET: f"m{NFET}"}
DEVICE_FIGURES = ("id", "vgs", "vds", "gm", "gmbs", "gds", "cgg", "cgs", "cgso", "cgdo", "cgbo")


class MirrorError(Exception):
    """A mirror that can't be written, a run that failed, or output missing or garbled."""


# ---------------------------------------------------------------------------------------------------------------
# OPERATING POINT


@dataclass(frozen=True)
class DeviceOp:
    """One transistor at its operating point, magnitudes: current A, voltages V, conductances S, capacitances F.
    cgg_f is the whole gate's (intrinsic and overlaps), cgs_f its gate-source part."""
    id_a: float
    vgs_v: float
    vds_v: float
    gm_s: float
    gmb_s: float
    gds_s: float
    cgg_f: float
    cgs_f: float

    @classmethod
    def of(cls, values: dict) -> DeviceOp:
        """From BSIM4's figures: cgg, cgs intrinsic (cgs negative as a transcapacitance), overlaps apart."""
        return cls(abs(values["id"]), abs(values["vgs"]), abs(values["vds"]), abs(values["gm"]), abs(values["gmbs"]),
                   abs(values["gds"]), values["cgg"] + values["cgso"] + values["cgdo"] + values["cgbo"],
                   values["cgso"] - values["cgs"])

    @property
    def saturation_v(self) -> float:
        """2 / (gm/ID), the gm/ID methodology's saturation voltage."""
        return 2 * self.id_a / self.gm_s


@dataclass(frozen=True)
class MirrorOp:
    """tub_mirror at one operating point: P1, P2, the MOSCAP and the filter's nfets (None and () where absent),
    the degeneration strings' resistances (0 where absent), vbp, vbp_lpf and P2's source and output."""
    temp_c: float
    p1: DeviceOp
    p2: DeviceOp
    moscap: DeviceOp | None
    filters: tuple
    r1_ohm: float
    r2_ohm: float
    vbp_v: float
    vbp_lpf_v: float
    out_a: float
    vsd_p2_v: float


@dataclass(frozen=True)
class Instance:
    """One mirror of an operating-point deck: the bias sunk from vbp and the output held at out_v, by temperature;
    tie_gate puts P2's gate on vbp (the same mirror without its filter)."""
    name: str
    mirror: Mirror
    bias_a: dict
    out_v: dict
    tie_gate: bool = False


def subckt_text(mirror: Mirror, name: str, command: str) -> str:
    """tub_mirror of the netlister, renamed so that several sizes share one deck."""
    try:
        text = tub_mirror(mirror.design(), command)
    except (KeyError, StackError) as error:
        raise MirrorError(f"mirror {mirror}: {error}") from None
    return re.sub(r"^(\.subckt|\.ends) tub_mirror\b", rf"\1 tub_mirror_{name}", text, flags=re.M)


def check_mirror(mirror: Mirror) -> None:
    if mirror.ratio < 1 or not (mirror.unit_w_um > 0 and mirror.l_um > 0):
        raise MirrorError(f"mirror {mirror} has no unit or ratio")
    if mirror.filtered and not (mirror.filter_w_um > 0 and mirror.filter_l_um > 0 and mirror.moscap_w_um > 0
                                and mirror.moscap_l_um > 0 and mirror.moscap_count > 0):
        raise MirrorError(f"mirror {mirror}: a filter needs its nfets' and MOSCAP's sizes")
    if mirror.degenerated and not mirror.degeneration_w_um > 0:
        raise MirrorError(f"mirror {mirror}: a degeneration bar needs its width")


def instance_lines(instance: Instance) -> list[str]:
    name, mirror = instance.name, instance.mirror
    gate = f"vbp_{name}" if instance.tie_gate or not mirror.filtered else f"lpf_{name}"
    return [f"Ib_{name} vbp_{name} 0 dc 0", f"X{name} vbp_{name} {gate} out_{name} vdd 0 tub_mirror_{name}",
            f"Vo_{name} o_{name} 0 dc 0", f"Vs_{name} o_{name} out_{name} 0"]


def figure_lines(instance: Instance, temp_c: float) -> list[str]:
    """Control lines that echo `mirror: NAME TEMP QUANTITY = VALUE` for every figure of the mirror."""
    name, mirror = instance.name, instance.mirror
    filtered = mirror.filtered and not instance.tie_gate
    # echo gives six digits: the filter's drop is echoed as itself
    values = {"out_a": f"-i(Vs_{name})", "vbp_v": f"v(vbp_{name})",
              "lpf_drop_v": f"v(lpf_{name}) - v(vbp_{name})" if filtered else "0",
              "s1_v": f"v(x{name}.s1)" if mirror.degenerated else "v(vdd)",
              "s2_v": f"v(x{name}.s2)" if mirror.degenerated else "v(vdd)",
              "vdd_v": "v(vdd)", "out_v": f"v(out_{name})"}
    devices = [("p1", "xp1", PFET), ("p2", "xp2", PFET)]
    if mirror.filtered:
        devices += [("c", "xc", PFET)] + [(f"f{index}", f"xf{index}", NFET)
                                          for index in range(1, mirror.filter_count + 1)]
    for label, card, model in devices:
        for figure in DEVICE_FIGURES:
            values[f"{label}_{figure}"] = f"@m.x{name}.{card}.{INNER[model]}[{figure}]"
    lines = []
    for quantity, vector in values.items():
        lines += [f"let m_value = {vector}", f'echo "mirror: {name} {temp_c:g} {quantity} = $&m_value"']
    return lines


def op_deck(kit: Kit, corner: str, instances: list, temps_c: tuple, title: str, command: str = COMMAND) -> str:
    """One ngspice deck: every instance's mirror on one VDD, then at each temperature the bias and output of each set
    and an .op, its figures echoed. Tight tolerances and a small gmin, so that the kit's junction leakage, and not
    ngspice's conductance across each junction, moves a node held by a filter."""
    names = [instance.name for instance in instances]
    if len(set(names)) != len(names) or not instances:
        raise MirrorError(f"instances {names}: none, or a name given twice")
    lines = [f"* {title}, written by {COMMAND} ({command})", f".lib {kit.models} {corner}",
             f".temp {temps_c[0]:g}", f".option {OPTIONS}", "Vdd vdd 0 dc 1.8"]
    for instance in instances:
        check_mirror(instance.mirror)
        lines += [subckt_text(instance.mirror, instance.name, command), *instance_lines(instance)]
    lines += [".control", "set num_threads=1"]
    for temp_c in temps_c:
        lines.append(f"option temp={temp_c:g}")
        for instance in instances:
            try:
                bias_a, out_v = instance.bias_a[temp_c], instance.out_v[temp_c]
            except KeyError:
                raise MirrorError(f"instance {instance.name} has no bias or output at {temp_c:g} C") from None
            if not (bias_a > 0 and 0 < out_v < 1.8):
                raise MirrorError(f"instance {instance.name} at {temp_c:g} C: bias {bias_a!r} A, output {out_v!r} V")
            lines += [f"alter Ib_{instance.name} dc = {bias_a:.6g}", f"alter Vo_{instance.name} dc = {out_v:.6g}"]
        lines.append("op")
        for instance in instances:
            lines += figure_lines(instance, temp_c)
        lines.append("destroy all")
    return "\n".join(lines + ["quit 0", ".endc", ".end", ""])


FIGURE_LINE = re.compile(r"^mirror: (\S+) (\S+) (\S+) = (.*)$", re.M)


def op_figures(log: str) -> dict:
    """{(name, temperature): {quantity: value}} from a deck's echoed lines; a value that is not a number fails."""
    found: dict = {}
    for name, temp, quantity, value in FIGURE_LINE.findall(log):
        try:
            number = float(value)
            temp_c = float(temp)
        except ValueError:
            raise MirrorError(f"mirror figure {name} {temp} {quantity} = {value!r} is not a number") from None
        if not math.isfinite(number):
            raise MirrorError(f"mirror figure {name} {temp} {quantity} = {value!r} is not a number")
        found.setdefault((name, temp_c), {})[quantity] = number
    return found


def mirror_op(figures: dict, instance: Instance, temp_c: float) -> MirrorOp:
    """The operating point of one instance at one temperature; a figure missing fails."""
    values = figures.get((instance.name, float(temp_c)))
    if values is None:
        raise MirrorError(f"no figures of mirror {instance.name} at {temp_c:g} C")
    mirror = instance.mirror

    def one(label: str) -> DeviceOp:
        try:
            return DeviceOp.of({figure: values[f"{label}_{figure}"] for figure in DEVICE_FIGURES})
        except KeyError as error:
            raise MirrorError(f"mirror {instance.name} at {temp_c:g} C: figure {error.args[0]} missing") from None

    try:
        vdd, s1, s2, out = values["vdd_v"], values["s1_v"], values["s2_v"], values["out_v"]
        p1, p2 = one("p1"), one("p2")
        filtered = mirror.filtered
        op = MirrorOp(temp_c, p1, p2, one("c") if filtered else None,
                      tuple(one(f"f{index}") for index in range(1, mirror.filter_count + 1)) if filtered else (),
                      (vdd - s1) / p1.id_a if mirror.degenerated else 0.0,
                      (vdd - s2) / p2.id_a if mirror.degenerated else 0.0,
                      values["vbp_v"], values["vbp_v"] + values["lpf_drop_v"], values["out_a"], s2 - out)
    except KeyError as error:
        raise MirrorError(f"mirror {instance.name} at {temp_c:g} C: figure {error.args[0]} missing") from None
    except ZeroDivisionError:
        raise MirrorError(f"mirror {instance.name} at {temp_c:g} C carries no current") from None
    if not (p1.id_a > 0 and p2.id_a > 0 and p1.gm_s > 0 and p2.gm_s > 0):
        raise MirrorError(f"mirror {instance.name} at {temp_c:g} C: a device without current or gm")
    return op


def run_ops(kit: Kit, corner: str, instances: list, temps_c: tuple, folder: Path, title: str,
            command: str = COMMAND) -> dict:
    """{(name, temperature): MirrorOp} of one deck."""
    try:
        log = run_deck(Path(folder), op_deck(kit, corner, instances, temps_c, title, command))
    except NgspiceError as error:
        raise MirrorError(str(error)) from None
    figures = op_figures(log)
    return {(instance.name, temp_c): mirror_op(figures, instance, temp_c) for instance in instances
            for temp_c in temps_c}


# ---------------------------------------------------------------------------------------------------------------
# NOISE MODEL


def white_a2_hz(device: DeviceOp, temp_c: float) -> float:
    """The coth law of the noise sources: 2 q |id| coth(|vds| / 2 Vt); 4 kT gds at Vds = 0."""
    vt2 = 2 * vt_v(temp_c)
    if device.vds_v < 1e-9 * vt2 or device.id_a == 0:
        return 2 * Q_C * vt2 * device.gds_s
    return 2 * Q_C * device.id_a / math.tanh(device.vds_v / vt2)


def flicker_a2_hz(terms: noise_sources.Flicker, current_a: float, f_hz: float) -> float:
    return terms.k * current_a ** 2 / f_hz ** terms.ef


# The coth law gives a device in strong inversion more white noise than BSIM4, so the term errs on the noisy side
# there. ngspice gives the kit's xhigh_po body no noise, so each bar carries 4 kT / R here and beside it in the
# .noise check.
def psd_parts(op: MirrorOp, flicker: dict, f_hz: float) -> dict:
    """The output current noise PSD (A^2/Hz) at f_hz, by source: p1, r1, filter, p2, r2. flicker holds the P1
    and P2 cards' flicker terms (noise_sources.Flicker)."""
    if not f_hz > 0:
        raise MirrorError(f"frequency {f_hz!r} Hz must be positive")
    four_kt = 4 * BOLTZMANN_J_K * (op.temp_c + 273.15)
    p1, p2 = op.p1, op.p2
    a1, a2 = p1.gm_s + p1.gmb_s + p1.gds_s, p2.gm_s + p2.gmb_s + p2.gds_s
    # P1's diode: open-circuit voltage noise and source impedance
    diode_s = p1.gm_s + p1.gds_s
    source_ohm = (1 + a1 * op.r1_ohm) / diode_s
    p1_v2 = (white_a2_hz(p1, op.temp_c) + flicker_a2_hz(flicker["P1"], p1.id_a, f_hz)) / diode_s ** 2
    r1_v2 = four_kt * a1 ** 2 * op.r1_ohm / diode_s ** 2
    # P2's gate: its gate-source part follows the source by gm2 R2 / (1 + a2 R2)
    following = p2.gm_s * op.r2_ohm / (1 + a2 * op.r2_ohm)
    gate_f = p2.cgg_f - p2.cgs_f * following
    chain_f = sum(device.cgg_f for device in op.filters)
    omega = 2 * math.pi * f_hz
    series_ohm = sum(1 / device.gds_s for device in op.filters)
    filter_v2 = sum(white_a2_hz(device, op.temp_c) / device.gds_s ** 2 for device in op.filters)
    node_b = p1.cgg_f + chain_f / 2
    node_lpf = gate_f + chain_f / 2 + (op.moscap.cgg_f if op.moscap is not None else 0.0)
    if not op.filters:
        node_b, node_lpf = 0.0, node_b + node_lpf
    # vbp: the diode's source impedance in parallel with vbp's own capacitance, then the filter into vbp_lpf's
    divider_b, source_b, to_lpf = 1.0, source_ohm, 1.0
    if node_b > 0:
        z_b = 1 / (1j * omega * node_b)
        divider_b, source_b = z_b / (source_ohm + z_b), source_ohm * z_b / (source_ohm + z_b)
    if node_lpf > 0:
        z_lpf = 1 / (1j * omega * node_lpf)
        to_lpf = z_lpf / (source_b + series_ohm + z_lpf)
    gain_b, gain_f = abs(divider_b * to_lpf) ** 2, abs(to_lpf) ** 2
    out_gain = p2.gm_s / (1 + a2 * op.r2_ohm)
    return {"p1": out_gain ** 2 * gain_b * p1_v2,
            "r1": out_gain ** 2 * gain_b * r1_v2,
            "filter": out_gain ** 2 * gain_f * filter_v2,
            "p2": ((white_a2_hz(p2, op.temp_c) + flicker_a2_hz(flicker["P2"], p2.id_a, f_hz))
                   / (1 + a2 * op.r2_ohm) ** 2),
            "r2": four_kt / op.r2_ohm * (a2 * op.r2_ohm / (1 + a2 * op.r2_ohm)) ** 2 if op.r2_ohm > 0 else 0.0}


def psd_a2_hz(op: MirrorOp, flicker: dict, f_hz: float) -> float:
    return sum(psd_parts(op, flicker, f_hz).values())


def sensitivity(bias_low_a: float, bias_high_a: float, f_low_mhz: float, f_high_mhz: float) -> float:
    """s = d ln f / d ln I from the biases of the two targets."""
    if not (0 < bias_low_a < bias_high_a and 0 < f_low_mhz < f_high_mhz):
        raise MirrorError(f"biases {bias_low_a!r} and {bias_high_a!r} A for {f_low_mhz!r} and {f_high_mhz!r} MHz "
                          "do not rise together")
    return math.log(f_high_mhz / f_low_mhz) / math.log(bias_high_a / bias_low_a)


def pn_dbc(f0_hz: float, sensitivity_value: float, current_a: float, psd: float, offset_hz: float) -> float:
    """The mirror's term of the phase noise: L(df) = (f0 s / df)^2 S_I / (2 I^2), dBc/Hz."""
    if not (f0_hz > 0 and sensitivity_value > 0 and current_a > 0 and psd > 0 and offset_hz > 0):
        raise MirrorError(f"f0 {f0_hz!r}, s {sensitivity_value!r}, I {current_a!r}, S_I {psd!r} and offset "
                          f"{offset_hz!r} must be positive")
    return 10 * math.log10((f0_hz * sensitivity_value / offset_hz) ** 2 * psd / (2 * current_a ** 2))


def flicker_of(kit: Kit, mirror: Mirror, op: MirrorOp, corner: str, folder: Path) -> dict:
    """The flicker terms of P1's and P2's cards (one unit, ratio units) by their .noise at their own |Vgs|, |Vds|."""
    cards = {"P1": (device("1", "d", "g", "0", "0", PFET, mirror.unit_w_um, mirror.l_um, 1), op.p1),
             "P2": (device("1", "d", "g", "0", "0", PFET, mirror.unit_w_um * mirror.ratio, mirror.l_um,
                           mirror.ratio), op.p2)}
    found = {}
    for name, (card, at) in cards.items():
        try:
            found[name] = noise_sources.flicker_terms(str(kit.models), corner, op.temp_c, card, True, at.vgs_v,
                                                      at.vds_v, Path(folder) / f"flicker_{name.lower()}")
        except noise_sources.SourceError as error:
            raise MirrorError(str(error)) from None
    return found


# ---------------------------------------------------------------------------------------------------------------
# THE MODEL AGAINST .noise


def noise_deck(kit: Kit, mirror: Mirror, op: MirrorOp, bias_a: float, out_v: float, corner: str,
               command: str = COMMAND) -> str:
    """.noise of the mirror's output current, its drain held at out_v through a 0 V sense source read by a 1 ohm
    transresistance. Each degeneration string carries its 4 kT / R as an ideal resistor of its resistance at the
    operating point beside a VCCS of minus its conductance, which adds noise and no current: ngspice gives the kit's
    xhigh_po body none."""
    check_mirror(mirror)
    lines = [f"* the mirror's output noise, {corner} {op.temp_c:g} C, written by {COMMAND} ({command})",
             f".lib {kit.models} {corner}", f".temp {op.temp_c:g}", f".option {OPTIONS}", "Vdd vdd 0 dc 1.8",
             subckt_text(mirror, "n", command), f"Ib vbp 0 dc {bias_a:.6g}",
             f"Xn vbp {'lpf' if mirror.filtered else 'vbp'} out vdd 0 tub_mirror_n",
             f"Vo o 0 dc {out_v:.6g} ac 1", "Vs o out 0", "Hout hout 0 Vs 1"]
    if mirror.degenerated:
        for label, ohm in (("1", op.r1_ohm), ("2", op.r2_ohm)):
            lines += [f"* the thermal noise of degeneration string {label}",
                      f"Rth{label} vdd xn.s{label} {ohm:.6g}",
                      f"Gth{label} vdd xn.s{label} vdd xn.s{label} {-1 / ohm:.6g}"]
    lines += [".control", "set num_threads=1", "op", "noise v(hout) Vo dec 20 1e3 1e7", "setplot noise1",
              "wrdata noise.dat onoise_spectrum", "quit 0", ".endc", ".end", ""]
    return "\n".join(lines)


def read_noise(path: Path) -> tuple[np.ndarray, np.ndarray]:
    """(f Hz, S A^2/Hz) of a wrdata file of onoise_spectrum; missing or garbled fails."""
    try:
        text = Path(path).read_text()
        data = np.loadtxt(text.splitlines(), ndmin=2) if text.strip() else np.empty((0, 2))
    except (OSError, ValueError, UnicodeDecodeError) as error:
        raise MirrorError(f"{path}: .noise output unreadable: {error}") from None
    if data.shape[1] != 2 or len(data) < 10 or not np.all(np.isfinite(data)) or np.any(data[:, 0] <= 0) \
            or np.any(np.diff(data[:, 0]) <= 0):
        raise MirrorError(f"{path}: .noise output of shape {data.shape} is not a spectrum")
    return data[:, 0], data[:, 1] ** 2


def spectrum_at(f_hz: np.ndarray, psd: np.ndarray, at_hz: float) -> float:
    if not f_hz[0] <= at_hz <= f_hz[-1]:
        raise MirrorError(f"{at_hz:g} Hz outside the spectrum's {f_hz[0]:g}..{f_hz[-1]:g} Hz")
    return float(np.exp(np.interp(math.log(at_hz), np.log(f_hz), np.log(psd))))


@dataclass(frozen=True)
class Check:
    """The model's S_I and the .noise's at each check frequency, A^2/Hz, and the run folder."""
    model: dict
    simulated: dict
    folder: Path

    def off_db(self, f_hz: float) -> float:
        return 10 * math.log10(self.model[f_hz] / self.simulated[f_hz])

    @property
    def worst_db(self) -> float:
        """The check frequency where model and .noise lie furthest apart, in either sense."""
        return max((self.off_db(f_hz) for f_hz in self.model), key=abs)

    @property
    def agrees(self) -> bool:
        return all(abs(self.off_db(f_hz)) <= CHECK_DB for f_hz in self.model)


def check(kit: Kit, mirror: Mirror, bias_a: float, out_v: float, corner: str, temp_c: float, folder: Path,
          command: str = COMMAND, flicker: dict | None = None, op: MirrorOp | None = None) -> Check:
    """The model's S_I against .noise of the same mirror at one point, at CHECK_HZ."""
    folder = Path(folder)
    instance = Instance("n", mirror, {temp_c: bias_a}, {temp_c: out_v})
    if op is None:
        op = run_ops(kit, corner, [instance], (temp_c,), folder / "op", "the mirror's operating point",
                     command)[("n", temp_c)]
    if flicker is None:
        flicker = flicker_of(kit, mirror, op, corner, folder)
    (folder / "noise" / "noise.dat").unlink(missing_ok=True)
    try:
        run_deck(folder / "noise", noise_deck(kit, mirror, op, bias_a, out_v, corner, command))
    except NgspiceError as error:
        raise MirrorError(str(error)) from None
    f_hz, psd = read_noise(folder / "noise" / "noise.dat")
    return Check({at: psd_a2_hz(op, flicker, at) for at in CHECK_HZ},
                 {at: spectrum_at(f_hz, psd, at) for at in CHECK_HZ}, folder)


# ---------------------------------------------------------------------------------------------------------------
# SIZING


def bar_deck(kit: Kit, w_um: float, current_a: float, command: str = COMMAND) -> str:
    """The two reference bars at tt 27 C, each carrying current_a, their voltages echoed."""
    lines = [f"* xhigh_po bars against their length, written by {COMMAND} ({command})", f".lib {kit.models} tt",
             ".temp 27", f".option {OPTIONS}"]
    for index, l_um in enumerate(BAR_REFERENCE_UM):
        lines += [f"Ib{index} 0 b{index} dc {current_a:.6g}",
                  f"XR{index} b{index} 0 0 {POLY_RES} w={w_um:g} l={l_um:g}"]
    lines += [".control", "set num_threads=1", "op"]
    for index in range(len(BAR_REFERENCE_UM)):
        lines += [f"let m_bar = v(b{index})", f'echo "bar: {index} = $&m_bar"']
    return "\n".join(lines + ["quit 0", ".endc", ".end", ""])


BAR_LINE = re.compile(r"^bar: (\d) = (\S+)$", re.M)


def bar_lengths_um(log: str, w_um: float, current_a: float, targets_ohm: dict) -> dict:
    """The length of a bar for each target resistance, from the reference bars' voltages: R = a + b l between them,
    to the nearest 0.01 um; a target under the shorter reference bar's resistance, or a garbled line, fails."""
    found = {}
    for index, value in BAR_LINE.findall(log):
        try:
            found[int(index)] = float(value) / current_a
        except ValueError:
            raise MirrorError(f"bar voltage {value!r} is not a number") from None
    if sorted(found) != [0, 1] or not 0 < found[0] < found[1]:
        raise MirrorError(f"reference bars gave {found} ohm, not two rising resistances")
    slope = (found[1] - found[0]) / (BAR_REFERENCE_UM[1] - BAR_REFERENCE_UM[0])
    lengths = {}
    for key, ohm in targets_ohm.items():
        if ohm < found[0]:
            raise MirrorError(f"{ohm:.4g} ohm is under the {BAR_REFERENCE_UM[0]:g} um bar's {found[0]:.4g} ohm")
        lengths[key] = round(BAR_REFERENCE_UM[0] + (ohm - found[0]) / slope, 2)
    return lengths


@dataclass(frozen=True)
class Candidate:
    """P2's unit length and width (its inversion level) and the degeneration drop aimed at, tt 27 C, high target."""
    l_um: float
    unit_w_um: float
    degeneration_mv: float

    @property
    def name(self) -> str:
        return f"l{self.l_um:g}_w{self.unit_w_um:g}_d{self.degeneration_mv:g}"


@dataclass
class Judged:
    """A candidate's mirror, its operating points at the noise point and at the headroom's edge, its term and the
    rings' at each offset (dBc/Hz), and whether it fits the headroom and keeps the margin under the rings."""
    candidate: Candidate
    mirror: Mirror
    op: MirrorOp
    edge: MirrorOp
    flicker: dict
    pn: dict
    rings: dict
    four_vt_v: float

    @property
    def need_v(self) -> float:
        """P2's Vsd at the edge: its saturation voltage and 4 Vt."""
        return self.edge.p2.saturation_v + self.four_vt_v

    @property
    def fits(self) -> bool:
        return self.edge.vsd_p2_v >= self.need_v

    @property
    def under_db(self) -> float:
        """How far the term lies under the rings' at the offset where it lies least."""
        return min(self.rings[offset] - self.pn[offset] for offset in self.pn)

    @property
    def meets(self) -> bool:
        return self.under_db >= UNDER_RINGS_DB

    @property
    def gate_um2(self) -> float:
        return self.mirror.unit_w_um * self.mirror.l_um * self.mirror.ratio


def chosen(judged: list) -> Judged | None:
    """The least P2 gate, then the least degeneration, then the least term, among those that fit the headroom and lie
    far enough under the rings; None if none does. P2's gate is most of what the bias current discharges at a
    power-up, and the headroom check already holds the degeneration."""
    good = [one for one in judged if one.fits and one.meets]
    if not good:
        return None
    return min(good, key=lambda one: (one.gate_um2, one.candidate.degeneration_mv, -one.under_db, one.candidate.name))


def best_fitting(judged: list) -> Judged | None:
    """Where none meets the margin: the one furthest under the rings among those that fit the headroom."""
    fitting = [one for one in judged if one.fits]
    return max(fitting, key=lambda one: (one.under_db, one.candidate.name)) if fitting else None


def limit_text(judged: list, pick: Judged) -> str:
    """What keeps the pick from the margin."""
    quieter = [one for one in judged if one.meets]
    if quieter and not any(one.fits for one in quieter):
        return (f"{len(quieter)} candidates lie {UNDER_RINGS_DB:g} dB under the rings, and none of them fits the "
                "headroom at the edge: the headroom limits it")
    return (f"no candidate of the grid lies {UNDER_RINGS_DB:g} dB under the rings: the grid's greatest "
            "degeneration, length and width limit it")


@dataclass
class Sizing:
    """The mirror's sizing: every candidate judged, the pick, whether it met the margin, the check against .noise,
    the stack current, s and f0 it was judged at, and the headroom's edge."""
    judged: list
    pick: Judged
    met: bool
    limit: str
    check: Check
    current_a: float
    sensitivity: float
    f0_hz: float
    edge: tuple
    edge_current_a: float
    edge_out_v: float
    out_v: float
    folder: Path


def size(kit: Kit, spec_mirror: dict, ratio: int, current_a: float, out_v: float, edge: tuple, edge_current_a: float,
         edge_out_v: float, sensitivity_value: float, f0_hz: float, rings: dict, folder: Path, jobs: int,
         command: str = COMMAND, log=print) -> Sizing:
    """Every candidate of the sizing file's [mirror] grid at the stack current for the high target, tt 27 C (out_v
    its top rail), and at the headroom's edge (corner, temperature) with its current and top rail; the pick; the
    model against .noise at the pick."""
    folder = Path(folder)
    candidates = [Candidate(l_um, w_um, mv) for l_um, w_um, mv in itertools.product(
        spec_mirror["lengths_um"], spec_mirror["widths_um"], spec_mirror["degeneration_mv"])]
    bar_w_um = spec_mirror["degeneration_w_um"]
    targets = {mv: mv / 1000 / current_a for mv in spec_mirror["degeneration_mv"] if mv > 0}
    lengths = {}
    if targets:
        try:
            bars = run_deck(folder / "bars", bar_deck(kit, bar_w_um, current_a, command))
        except NgspiceError as error:
            raise MirrorError(str(error)) from None
        lengths = bar_lengths_um(bars, bar_w_um, current_a, targets)
    filter_sizes = {key: spec_mirror[key] for key in ("filter_w_um", "filter_l_um", "filter_count", "moscap_w_um",
                                                      "moscap_l_um", "moscap_count")}
    mirrors = {}
    for candidate in candidates:
        bar_l_um = lengths.get(candidate.degeneration_mv, 0.0)
        mirrors[candidate] = Mirror(candidate.unit_w_um, candidate.l_um, ratio,
                                    bar_w_um if bar_l_um else 0.0, bar_l_um, **filter_sizes)
    log(f"mirror: {len(candidates)} candidates at tt 27 C and {edge[0]} {edge[1]} C")
    instances = {candidate: Instance(f"c{index}", mirrors[candidate], {27.0: current_a / ratio},
                                     {27.0: out_v}) for index, candidate in enumerate(candidates)}
    at_edge = {candidate: Instance(f"c{index}", mirrors[candidate], {float(edge[1]): edge_current_a / ratio},
                                   {float(edge[1]): edge_out_v}) for index, candidate in enumerate(candidates)}
    nominal = run_ops(kit, "tt", list(instances.values()), (27.0,), folder / "op_tt27",
                      "mirror candidates at the noise point", command)
    edges = run_ops(kit, edge[0], list(at_edge.values()), (float(edge[1]),), folder / f"op_{edge[0]}{edge[1]}",
                    "mirror candidates at the headroom's edge", command)
    flickers, failures = {}, []
    for _, candidate, found, error, _ in in_parallel(
            lambda one: flicker_of(kit, mirrors[one], nominal[(instances[one].name, 27.0)], "tt",
                                   folder / "flicker" / one.name), candidates, jobs, MirrorError):
        if error:
            failures.append(f"{candidate.name}: {error}")
        flickers[candidate] = found
    if failures:
        raise MirrorError("; ".join(failures))
    judged = []
    for candidate in candidates:
        op = nominal[(instances[candidate].name, 27.0)]
        pn = {offset: pn_dbc(f0_hz, sensitivity_value, current_a, psd_a2_hz(op, flickers[candidate], offset), offset)
              for offset in OFFSETS_HZ}
        judged.append(Judged(candidate, mirrors[candidate], op, edges[(at_edge[candidate].name, float(edge[1]))],
                             flickers[candidate], pn, dict(rings), 4 * vt_v(edge[1])))
    pick = chosen(judged)
    met, limit = pick is not None, ""
    if pick is None:
        pick = best_fitting(judged)
        if pick is None:
            raise MirrorError(f"no mirror candidate fits the headroom at {edge[0]} {edge[1]} C")
        limit = limit_text(judged, pick)
    log(f"mirror: {pick.candidate.name}, {pick.under_db:.2f} dB under the rings")
    found = check(kit, pick.mirror, current_a / ratio, out_v, "tt", 27.0, folder / "check", command, pick.flicker,
                  pick.op)
    return Sizing(judged, pick, met, limit, found, current_a, sensitivity_value, f0_hz, edge, edge_current_a,
                  edge_out_v, out_v, folder)


def total_dbc(*terms_dbc: float) -> float:
    """Terms of independent noise added as powers."""
    return 10 * math.log10(sum(10 ** (term / 10) for term in terms_dbc))


# ---------------------------------------------------------------------------------------------------------------
# DC AGAINST THE SAME MIRROR WITHOUT ITS FILTER


@dataclass(frozen=True)
class RatioRow:
    corner: str
    temp_c: int
    bias_a: float
    out_v: float
    filtered_a: float
    plain_a: float
    vbp_v: float
    vbp_lpf_v: float

    @property
    def off_pct(self) -> float:
        return 100 * (self.filtered_a / self.plain_a - 1)

    @property
    def within(self) -> bool:
        return abs(self.off_pct) <= RATIO_LIMIT_PCT


def worst_ratio(rows: list) -> RatioRow:
    """The corner point where the filter moves the current most, in either sense."""
    if not rows:
        raise MirrorError("no corner point to judge")
    return max(rows, key=lambda row: abs(row.off_pct))


def dc_ratio(kit: Kit, mirror: Mirror, points: dict, folder: Path, jobs: int, command: str = COMMAND,
             extra: str = "") -> list:
    """The mirror's output current at each (corner, temperature) of points, {point: (bias A, output V)}, against the
    same mirror with P2's gate on vbp; one deck a corner with every temperature. extra is more circuit for the
    filtered instance (a test's leak)."""
    if not mirror.filtered:
        raise MirrorError("the mirror has no filter to hold its DC against")
    corners = sorted({corner for corner, _ in points})
    rows = []

    def one(corner):
        temps = tuple(sorted(float(temp) for c, temp in points if c == corner))
        biases = {float(temp): points[(corner, temp)][0] for c, temp in points if c == corner}
        outs = {float(temp): points[(corner, temp)][1] for c, temp in points if c == corner}
        instances = [Instance("f", mirror, biases, outs), Instance("p", mirror, biases, outs, tie_gate=True)]
        text = op_deck(kit, corner, instances, temps, f"the mirror against itself without its filter, {corner}",
                       command)
        if extra:
            text = text.replace("\n.control\n", f"\n{extra}\n.control\n", 1)
        try:
            log = run_deck(Path(folder) / corner, text)
        except NgspiceError as error:
            raise MirrorError(str(error)) from None
        figures = op_figures(log)
        return [(temp_c, mirror_op(figures, instances[0], temp_c), mirror_op(figures, instances[1], temp_c))
                for temp_c in temps]

    failures = []
    for _, corner, found, error, _ in in_parallel(one, corners, jobs, MirrorError):
        if error:
            failures.append(f"{corner}: {error}")
            continue
        for temp_c, filtered, plain in found:
            bias_a, out_v = points[(corner, int(temp_c))]
            rows.append(RatioRow(corner, int(temp_c), bias_a, out_v, filtered.out_a, plain.out_a, filtered.vbp_v,
                                 filtered.vbp_lpf_v))
    if failures:
        raise MirrorError("; ".join(failures))
    return sorted(rows, key=lambda row: (row.corner, row.temp_c))


# ---------------------------------------------------------------------------------------------------------------
# POWER-UP


@dataclass(frozen=True)
class PowerUp:
    """A power-up's stack current: its final value (mean over the run's last FINAL_SHARE of periods), the time after
    which every period's mean stays within SETTLE_PCT of it (None where the run was not twice that long), the run's
    length and folder."""
    corner: str
    temp_c: int
    bias_a: float
    final_a: float
    settle_s: float | None
    run_s: float
    folder: Path

    @property
    def settled(self) -> bool:
        return self.settle_s is not None

    def periods(self, f_hz: float) -> int:
        """The settle as a count of periods at f_hz, rounded up."""
        if self.settle_s is None:
            raise MirrorError(f"the power-up at {self.corner} {self.temp_c} C did not settle within its run")
        # rounded first: 20e-6 s * 10e6 Hz is 200.00000000000003 in floats, not 201 periods
        return math.ceil(round(self.settle_s * f_hz, 9))


def settle_s(time_s, current_a, period_s: float) -> tuple[float, float | None]:
    """(final current, settle time) of a power-up's record: each whole period's mean, the final value the mean of
    the last FINAL_SHARE of them, the settle the end of the last period whose mean lies off it by more than
    SETTLE_PCT; None where that is past half the record. Too short or garbled fails."""
    time_s, current_a = np.asarray(time_s, float), np.asarray(current_a, float)
    if time_s.shape != current_a.shape or time_s.ndim != 1 or not np.all(np.isfinite(current_a)) \
            or np.any(np.diff(time_s) <= 0):
        raise MirrorError("power-up record garbled: times not rising, or a current not a number")
    count = int(time_s[-1] / period_s)
    if count < 2 / FINAL_SHARE:
        raise MirrorError(f"power-up record of {count} periods, too short")
    edges = np.arange(count + 1) * period_s
    cumulative = np.concatenate([[0.0], np.cumsum(np.diff(time_s) * (current_a[1:] + current_a[:-1]) / 2)])
    means = np.diff(np.interp(edges, time_s, cumulative)) / period_s
    final = float(np.mean(means[-max(1, int(count * FINAL_SHARE)):]))
    if not final > 0:
        raise MirrorError(f"power-up final current {final!r} A")
    off = np.nonzero(np.abs(means / final - 1) > SETTLE_PCT / 100)[0]
    settle = float(edges[off[-1] + 1]) if len(off) else 0.0
    return final, (settle if settle <= edges[-1] / 2 else None)


def read_record(path: Path) -> tuple[np.ndarray, np.ndarray]:
    """(time, current) of a wrdata file of one vector; missing or garbled fails."""
    try:
        text = Path(path).read_text()
        data = np.loadtxt(text.splitlines(), ndmin=2) if text.strip() else np.empty((0, 2))
    except (OSError, ValueError, UnicodeDecodeError) as error:
        raise MirrorError(f"{path}: power-up record unreadable: {error}") from None
    if data.shape[1] != 2 or len(data) < 3:
        raise MirrorError(f"{path}: power-up record of shape {data.shape}")
    keep = np.concatenate([[True], np.diff(data[:, 0]) > 0])
    return data[keep, 0], data[keep, 1]


def power_up_deck(circuit: str, f_hz: float, periods: int) -> str:
    """The circuit from a power-up, `periods` nominal periods, the stack current i(Vfeed) into pu.dat."""
    step_s = 1 / (POWER_UP_POINTS_A_PERIOD * f_hz)
    stop_s = periods / f_hz
    return "\n".join([circuit.rstrip().removesuffix(".end").rstrip(), ".control", "set num_threads=1",
                      f"tran {step_s:.6g} {stop_s:.6g} 0 {step_s:.6g} uic",
                      "let tend = time[length(time) - 1]", f"if tend < {stop_s:.6g} * (1 - 1e-5)",
                      '  echo "power-up: the run ended at $&tend s"', "  quit 1", "end",
                      "wrdata pu.dat i(Vfeed)", "quit 0", ".endc", ".end", ""])


def power_up(circuit: str, corner: str, temp_c: int, bias_a: float, f_hz: float, periods: int,
             folder: Path) -> PowerUp:
    """One power-up of the stack fed by the mirror (the circuit carries Vfeed in the feed) and its settle."""
    if "Vfeed " not in circuit:
        raise MirrorError("the power-up's circuit has no sense source Vfeed in the stack's feed")
    folder = Path(folder)
    (folder / "pu.dat").unlink(missing_ok=True)
    try:
        run_deck(folder, power_up_deck(circuit, f_hz, periods))
    except NgspiceError as error:
        raise MirrorError(str(error)) from None
    time_s, current = read_record(folder / "pu.dat")
    # Vfeed's current runs from the mirror into the stack
    final, settle = settle_s(time_s, current, 1 / f_hz)
    return PowerUp(corner, temp_c, bias_a, final, settle, periods / f_hz, folder)


# ---------------------------------------------------------------------------------------------------------------
# THE CHECK AT ONE POINT, FROM THE COMMAND LINE


def read_point(path: Path) -> dict:
    """A mirror and its point from a TOML file: [cell.tub_mirror] and [point] bias_ua, out_v, corner, temp_c."""
    import tomllib
    try:
        data = tomllib.loads(Path(path).read_text())
        cell, point = data["cell"]["tub_mirror"], data["point"]
        mirror = Mirror.of(cell, f"{path}: [cell.tub_mirror]")
        return {"mirror": mirror, "bias_a": float(point["bias_ua"]) * 1e-6, "out_v": float(point["out_v"]),
                "corner": str(point["corner"]), "temp_c": float(point["temp_c"])}
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError,
            StackError) as error:
        raise MirrorError(f"mirror point {path} unreadable: {error!r}") from None


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=f"python -m {COMMAND}", description=__doc__.splitlines()[0])
    parser.add_argument("point", type=Path, help="a TOML file with [cell.tub_mirror] and [point]")
    parser.add_argument("--out", type=Path, default=Path("build/size/mirror_check"))
    args = parser.parse_args(argv)
    command = " ".join([f"python -m {COMMAND}", *(argv if argv is not None else sys.argv[1:])])
    try:
        point = read_point(args.point)
        found = check(Kit(), point["mirror"], point["bias_a"], point["out_v"], point["corner"], point["temp_c"],
                      args.out, command)
    except MirrorError as error:
        print(f"mirror: FAILED: {error}", file=sys.stderr)
        return 1
    print(f"* {command}")
    for f_hz in CHECK_HZ:
        tag = f"{f_hz / 1e3:g}k" if f_hz < 1e6 else f"{f_hz / 1e6:g}m"
        print(f"model_{tag}_a2_hz = {found.model[f_hz]:.4g}")
        print(f"noise_{tag}_a2_hz = {found.simulated[f_hz]:.4g}")
        print(f"off_{tag}_db = {found.off_db(f_hz):.3g}")
    return 0 if found.agrees else 1


if __name__ == "__main__":
    sys.exit(main())
