"""The ring model: equations (1) and (2) of "A sub-uW 3-10 MHz Stacked Oscillator with a Duty-Cycle Calibrated
Level Shifter", section I, on the fitted device models."""
from __future__ import annotations

import math
from dataclasses import dataclass
from functools import lru_cache

import numpy as np
from scipy.optimize import brentq

from tubrik.devices.fit import Fit, fit_table, vt_v
from tubrik.devices.table import TableError, Tables
from tubrik.kit import NFET, PFET
from tubrik.size.candidate import Inverter, Stack
from tubrik.size.junction import Junction

# The search for the ring voltage: between these (V); a ring that needs more does not fit under any supply here.
V_LOW_V, V_HIGH_V = 0.12, 1.75
# Points over the swing at which the gate capacitance is averaged.
SWING_POINTS = 9
# Vsb of the fits is rounded to this step (V), so that a few fits serve every level.
VSB_STEP_V = 0.025


class RingModelError(Exception):
    """The model cannot give a figure: a length off the tables, a voltage outside the search, a bad input."""


@dataclass(frozen=True)
class RingPoint:
    """One ring at one corner, temperature and frequency."""
    corner: str
    temp_c: int
    f_hz: float
    ring_v: float
    current_a: float
    node_cap_f: float
    vsb_n_v: float


class DeviceModels:
    """The tables, the junction table and the fits made from them, each fit made once."""

    def __init__(self, tables: Tables, junctions: dict[tuple[str, str, int], Junction]):
        self.tables = tables
        self.junctions = junctions

    def table(self, device: str, corner: str, temp_c: int):
        return self.tables.get(device, corner, temp_c)

    def junction(self, device: str, corner: str, temp_c: int) -> Junction:
        try:
            return self.junctions[(device, corner, temp_c)]
        except KeyError:
            raise RingModelError(f"no junction capacitance of {device} at {corner} {temp_c} C") from None

    def fit(self, device: str, corner: str, temp_c: int, l_um: float, vsb_v: float) -> Fit:
        return self._fit(device, corner, temp_c, round(l_um, 4), round(vsb_v / VSB_STEP_V) * VSB_STEP_V)

    @lru_cache(maxsize=None)
    def _fit(self, device: str, corner: str, temp_c: int, l_um: float, vsb_v: float) -> Fit:
        try:
            return fit_table(self.table(device, corner, temp_c), l_um, vsb_v)
        except TableError as error:
            raise RingModelError(str(error)) from None


def on_currents_a(models: DeviceModels, inverter: Inverter, corner: str, temp_c: int, ring_v: float,
                  vsb_n_v: float) -> tuple[float, float]:
    """(nfet, pfet) drain current at |Vgs| = |Vds| = ring voltage, by the fit, for the inverter's widths."""
    fit_n = models.fit(NFET, corner, temp_c, inverter.ln_um, vsb_n_v)
    fit_p = models.fit(PFET, corner, temp_c, inverter.lp_um, 0.0)
    return (float(fit_n.id_a_um(ring_v, ring_v)) * inverter.wn_um,
            float(fit_p.id_a_um(ring_v, ring_v)) * inverter.wp_um)


def node_parts_f(models: DeviceModels, inverter: Inverter, corner: str, temp_c: int, ring_v: float,
                 vsb_n_v: float) -> tuple[float, float, float]:
    """(gate, gate-drain, drain junctions) of an inverter over a ring's swing, F: what it hangs on the node that
    drives it (gate) and on the node it drives (gate-drain twice, junctions)."""
    table_n = models.table(NFET, corner, temp_c)
    table_p = models.table(PFET, corner, temp_c)
    # the input at v: the nfet sees Vgs = v, the pfet Vsg = V - v; the output sits mid-way through the edge
    inputs = np.linspace(0.0, ring_v, SWING_POINTS)
    vgs = table_n.grid["vgs_v"]
    # the output mid-way; clipped into the table's Vds grid, on which the gate capacitance hardly depends
    vds = min(max(ring_v / 2, table_n.grid["vds_v"][0]), table_n.grid["vds_v"][-1])

    def mean(table, name, l_um, vsb_v, at):
        return float(np.mean(np.interp(at, vgs, table._slice(name, l_um, vds, vsb_v))))

    gate = (mean(table_n, "cgg_f_um", inverter.ln_um, vsb_n_v, inputs) * inverter.wn_um
            + mean(table_p, "cgg_f_um", inverter.lp_um, 0.0, ring_v - inputs) * inverter.wp_um)
    overlap = (mean(table_n, "cgd_f_um", inverter.ln_um, vsb_n_v, inputs) * inverter.wn_um
               + mean(table_p, "cgd_f_um", inverter.lp_um, 0.0, ring_v - inputs) * inverter.wp_um)
    junctions = (models.junction(NFET, corner, temp_c).mean_drain_f(inverter.wn_um, inverter.nfn, ring_v)
                 + models.junction(PFET, corner, temp_c).mean_drain_f(inverter.wp_um, inverter.nfp, ring_v))
    return gate, overlap, junctions


def node_cap_f(models: DeviceModels, inverter: Inverter, corner: str, temp_c: int, ring_v: float,
               vsb_n_v: float, extra_f: float = 0.0) -> float:
    """The capacitance of one ring node, F: next gate, own gate-drain twice (it swings both ways), own drain
    junctions, and extra_f."""
    gate, overlap, junctions = node_parts_f(models, inverter, corner, temp_c, ring_v, vsb_n_v)
    return gate + 2 * overlap + junctions + extra_f


def ring_hz(models: DeviceModels, inverter: Inverter, stages: int, corner: str, temp_c: int, ring_v: float,
            vsb_n_v: float = 0.0, extra_f: float = 0.0) -> tuple[float, float]:
    """(frequency, node capacitance) of a ring at a voltage: equation (1) with t_d = C V / (2 I) an edge."""
    cap = node_cap_f(models, inverter, corner, temp_c, ring_v, vsb_n_v, extra_f)
    i_n, i_p = on_currents_a(models, inverter, corner, temp_c, ring_v, vsb_n_v)
    t_d = (cap * ring_v / (2 * i_n) + cap * ring_v / (2 * i_p)) / 2
    return 1 / (2 * stages * t_d), cap


def ring_point(models: DeviceModels, inverter: Inverter, stages: int, corner: str, temp_c: int, f_hz: float,
               vsb_n_v: float = 0.0, extra_f: float = 0.0) -> RingPoint:
    """The self-biased ring at a target frequency: its voltage from equation (1), its current from equation (2)."""
    if not f_hz > 0:
        raise RingModelError(f"target frequency {f_hz} Hz is not positive")

    def gap(v):
        try:
            return math.log(ring_hz(models, inverter, stages, corner, temp_c, v, vsb_n_v, extra_f)[0] / f_hz)
        except TableError as error:
            raise RingModelError(str(error)) from None

    low, high = gap(V_LOW_V), gap(V_HIGH_V)
    if low > 0 or high < 0:
        raise RingModelError(f"{inverter.name} {corner} {temp_c} C: {f_hz / 1e6:g} MHz needs a ring voltage outside "
                             f"{V_LOW_V}..{V_HIGH_V} V")
    ring_v = brentq(gap, V_LOW_V, V_HIGH_V, xtol=1e-5)
    freq, cap = ring_hz(models, inverter, stages, corner, temp_c, ring_v, vsb_n_v, extra_f)
    return RingPoint(corner, temp_c, freq, ring_v, freq * stages * cap * ring_v, cap, vsb_n_v)


@dataclass(frozen=True)
class StackPoint:
    """A stack at one corner, temperature and frequency: each level's ring, the column current, the voltages."""
    corner: str
    temp_c: int
    f_hz: float
    levels: tuple            # RingPoint of each level, from the bottom
    column_a: float          # one column's current: the mean of its levels' (they share one current)
    ring_sum_v: float        # the voltage across the rings of one column

    @property
    def top_v(self) -> float:
        return self.ring_sum_v


def stack_point(models: DeviceModels, stack: Stack, corner: str, temp_c: int, f_hz: float,
                extra_f: float = 0.0) -> StackPoint:
    """Each level of the stack at the target frequency; nfet bodies on their own lower rail ('dnw') or on VSS."""
    points = []
    below_v = 0.0
    for _ in range(stack.levels):
        vsb = 0.0 if stack.bodies == "dnw" else below_v
        point = ring_point(models, stack.inverter, stack.stages, corner, temp_c, f_hz, vsb, extra_f)
        points.append(point)
        below_v += point.ring_v
    column = sum(point.current_a for point in points) / len(points)
    return StackPoint(corner, temp_c, f_hz, tuple(points), column, below_v)


def mirror_vsd_sat_v(models: DeviceModels, corner: str, temp_c: int, current_a: float, w_um: float,
                     l_um: float) -> float:
    """The mirror output device's saturation voltage 2 / (gm/ID) at its current (gm/ID methodology), at |Vds| 0.9 V.

    In weak inversion this is 2 n Vt, where (1 - exp(-Vds / Vt)) is within 2 % of its end.
    """
    table = models.table(PFET, corner, temp_c)
    density = current_a / w_um
    vgs, ids = table.grid["vgs_v"], table._slice("id_a_um", l_um, 0.9, 0.0)
    if not ids[1] <= density <= ids[-1]:
        raise RingModelError(f"mirror current density {density:.3g} A/um outside the table at L {l_um} um")
    vsg = float(np.interp(math.log(density), np.log(ids[1:]), vgs[1:]))
    gm_id = table.value("gm_s_um", l_um, vsg, 0.9) / table.value("id_a_um", l_um, vsg, 0.9)
    return max(2 / gm_id, 4 * vt_v(temp_c))
