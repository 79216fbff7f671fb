"""Subthreshold fits of the device tables: I0, Vth, n and eta per device, length, corner and temperature."""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from tubrik.devices.table import DeviceTable, TableError

BOLTZMANN_V_K = 8.617333262e-5  # k/q
# The fit's Vds range: the rings of the stack and the level shifter's devices sit under 0.9 V.
FIT_VDS_MAX_V = 0.9
# The fit's window in Vgs - vth (the kit's threshold at each point): weak inversion to the edge of moderate.
WINDOW_V = (-0.3, 0.1)


def vt_v(temp_c: float) -> float:
    """Thermal voltage kT/q."""
    return BOLTZMANN_V_K * (temp_c + 273.15)


def ekv_factor(x):
    """ln^2(1 + exp(x / 2)): exp(x) in weak inversion, (x / 2)^2 in strong inversion."""
    return np.logaddexp(0, np.asarray(x) / 2) ** 2


@dataclass
class Fit:
    device: str
    corner: str
    temp_c: int
    l_um: float
    vsb_v: float
    i0_a: float
    vth_v: float
    n: float
    eta: float
    rms_pct: float
    max_pct: float
    points: int

    def _x(self, vgs_v, vds_v):
        return (np.asarray(vgs_v) - self.vth_v + self.eta * np.asarray(vds_v)) / (self.n * vt_v(self.temp_c))

    def _vds_factor(self, vds_v):
        return -np.expm1(-np.asarray(vds_v) / vt_v(self.temp_c))

    def id_a_um(self, vgs_v, vds_v):
        """Drain current a um of width by the fitted interpolation (weak to moderate inversion), the EKV form
        I0 (W/L) [F(x) - F(x - Vds / Vt)]. The fit runs on it because below threshold alone the data fix only
        I0 exp(-Vth / (n Vt)), not I0 and Vth apart."""
        x = self._x(vgs_v, vds_v)
        return self.i0_a / self.l_um * (ekv_factor(x) - ekv_factor(x - np.asarray(vds_v) / vt_v(self.temp_c)))

    def subthreshold_id_a_um(self, vgs_v, vds_v):
        """Drain current a um of width by the subthreshold model I0 (W/L) exp(x) (1 - exp(-Vds / Vt)), the
        weak-inversion limit of the fitted form with the same four parameters."""
        return self.i0_a / self.l_um * np.exp(self._x(vgs_v, vds_v)) * self._vds_factor(vds_v)


def fit_points(table: DeviceTable, l_um: float, vsb_v: float) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """(vgs_v, vds_v, id_a_um) of the points the fit runs on."""
    vgs_all = table.grid["vgs_v"]
    vgs, vds, ids = [], [], []
    for vds_v in table.grid["vds_v"]:
        if vds_v > FIT_VDS_MAX_V + 1e-9:
            continue
        overdrive = vgs_all - table._slice("vth_v", l_um, vds_v, vsb_v)
        inside = (overdrive >= WINDOW_V[0]) & (overdrive <= WINDOW_V[1])
        vgs.append(vgs_all[inside])
        vds.append(np.full(inside.sum(), vds_v))
        ids.append(table._slice("id_a_um", l_um, vds_v, vsb_v)[inside])
    vgs, vds, ids = (np.concatenate(part) for part in (vgs, vds, ids))
    if len(vgs) < 8:
        raise TableError(f"{table.path}: only {len(vgs)} points to fit at L {l_um} um, Vsb {vsb_v} V")
    return vgs, vds, ids


def fit_table(table: DeviceTable, l_um: float, vsb_v: float = 0.0) -> Fit:
    """The fit of one length of a table, with its residuals over the fitted points."""
    vgs, vds, ids = fit_points(table, l_um, vsb_v)
    vt = vt_v(table.temp_c)
    vds0 = float(vds.min())
    vth0 = table.value("vth_v", l_um, float(vgs.mean()), vds0, vsb_v)
    # start: the kit's threshold, n from the best gm/ID, I0 from the current at threshold (F(0) = ln^2 2)
    n0 = min(max(1 / (vt * table.gm_id_curve(l_um, vds0, vsb_v)[1][0]), 1.05), 3.5)
    i00 = table.value("id_a_um", l_um, vth0, vds0, vsb_v) * l_um / (math.log(2) ** 2 * -math.expm1(-vds0 / vt))
    probe = Fit(table.device, table.corner, table.temp_c, l_um, vsb_v, 1.0, 0.0, 1.0, 0.0, 0, 0, 0)

    def residual(p):
        probe.i0_a, probe.vth_v, probe.n, probe.eta = math.exp(p[0]), p[1], p[2], p[3]
        return np.log(probe.id_a_um(vgs, vds)) - np.log(ids)

    start = [math.log(i00), vth0, n0, 0.02]
    solved = least_squares(residual, start, bounds=([-80, -1.0, 0.8, -0.5], [0, 3.0, 4.0, 0.5]), x_scale="jac")
    if not solved.success:
        raise TableError(f"{table.path}: the fit at L {l_um} um did not converge: {solved.message}")
    error = np.expm1(residual(solved.x))
    return Fit(table.device, table.corner, table.temp_c, l_um, vsb_v, math.exp(solved.x[0]), float(solved.x[1]),
               float(solved.x[2]), float(solved.x[3]), float(100 * np.sqrt(np.mean(error ** 2))),
               float(100 * np.max(np.abs(error))), len(vgs))


def fit_all(tables) -> list[Fit]:
    """Every device, length, corner and temperature of a table set, at Vsb = 0."""
    return [fit_table(table, float(l_um)) for table in tables.tables.values() for l_um in table.grid["l_um"]]
