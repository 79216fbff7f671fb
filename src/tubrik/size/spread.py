"""The lock model: the rings' free-running frequency spread under Vth mismatch, and lock yield."""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from tubrik.devices.mismatch import sigma_vth_mv
from tubrik.kit import NFET, PFET
from tubrik.size.candidate import Stack
from tubrik.size.ring import DeviceModels, on_currents_a, ring_hz

# Lock limit: periods within 0.5 %
LOCK_SPREAD = 0.005
# Draws of the model's own Monte Carlo: fixed count and seed, so the same candidate gives the same yield.
DRAWS = 4000
DRAW_SEED = 11


class SpreadError(Exception):
    """A calibration or yield asked of inputs that cannot give one."""


@dataclass(frozen=True)
class Sensitivity:
    """The mismatch figures of one ring at one operating point."""
    sigma_eps: float     # sigma of d ln f of one ring at a fixed voltage
    s: float             # d ln f / d ln V of the ring
    sigma_n_mv: float
    sigma_p_mv: float
    gm_id_n: float
    gm_id_p: float


def sensitivity(models: DeviceModels, stack: Stack, corner: str, temp_c: int, ring_v: float,
                vsb_n_v: float = 0.0, extra_f: float = 0.0) -> Sensitivity:
    """sigma_eps and s of the stack's ring at a ring voltage (the tt Monte Carlo's corner: tt)."""
    inverter = stack.inverter
    # one draw a device over its whole gate area: the netlister's cards carry the kit's mult = nf
    sigma_n = sigma_vth_mv(NFET, inverter.wn_um, inverter.ln_um)
    sigma_p = sigma_vth_mv(PFET, inverter.wp_um, inverter.lp_um)
    table_n, table_p = models.table(NFET, corner, temp_c), models.table(PFET, corner, temp_c)
    gm_id_n = (table_n.value("gm_s_um", inverter.ln_um, ring_v, ring_v, vsb_n_v)
               / table_n.value("id_a_um", inverter.ln_um, ring_v, ring_v, vsb_n_v))
    gm_id_p = (table_p.value("gm_s_um", inverter.lp_um, ring_v, ring_v)
               / table_p.value("id_a_um", inverter.lp_um, ring_v, ring_v))
    i_n, i_p = on_currents_a(models, inverter, corner, temp_c, ring_v, vsb_n_v)
    share_n, share_p = (1 / i_n) / (1 / i_n + 1 / i_p), (1 / i_p) / (1 / i_n + 1 / i_p)
    stages = stack.stages
    # an edge's delay moves by -(gm/ID) dVth; it is 1 / stages of its kind's share of the period
    sigma_eps = math.sqrt(stages * ((share_n / stages * gm_id_n * sigma_n * 1e-3) ** 2
                                    + (share_p / stages * gm_id_p * sigma_p * 1e-3) ** 2))
    step = 0.01
    up = ring_hz(models, inverter, stages, corner, temp_c, ring_v * (1 + step), vsb_n_v, extra_f)[0]
    down = ring_hz(models, inverter, stages, corner, temp_c, ring_v * (1 - step), vsb_n_v, extra_f)[0]
    s = math.log(up / down) / math.log((1 + step) / (1 - step))
    return Sensitivity(sigma_eps, s, sigma_n, sigma_p, gm_id_n, gm_id_p)


def free_spreads(levels: int, columns: int, sigma_eps: float, s: float, draws: int = DRAWS,
                 seed: int = DRAW_SEED, offsets=None) -> np.ndarray:
    """Each draw's spread (max - min of d ln f over the rings) of free-running rings in a levels x columns stack;
    offsets (levels x columns, ring i at [(i - 1) // columns, (i - 1) % columns]) are d ln f that every draw of a
    ring carries, such as the level shifter's load on one ring."""
    if levels < 1 or columns < 1 or levels * columns < 2:
        raise SpreadError(f"a {levels} x {columns} stack has fewer than two rings to compare")
    if not (sigma_eps >= 0 and s > -1):
        raise SpreadError(f"sigma_eps {sigma_eps} and s {s} do not make a spread")
    eps = np.random.default_rng(seed).normal(0.0, sigma_eps, size=(draws, levels, columns))
    if offsets is not None:
        offsets = np.asarray(offsets, dtype=float)
        if offsets.shape != (levels, columns):
            raise SpreadError(f"offsets of shape {offsets.shape} for a {levels} x {columns} stack")
        eps = eps + offsets
    # a level's rings share one voltage, set by their current (I ~ f V): it takes up s / (s + 1) of their mean
    shift = eps - s / (s + 1) * eps.mean(axis=2, keepdims=True)
    flat = shift.reshape(draws, -1)
    return flat.max(axis=1) - flat.min(axis=1)


def locked_share(spreads: np.ndarray, lock_range: float) -> float:
    """The share of draws whose rings lock (spread inside the lock range) or lie within the lock row's 0.5 %."""
    if len(spreads) == 0:
        raise SpreadError("no draws")
    return float(np.mean(spreads <= max(lock_range, LOCK_SPREAD)))


def fitted_lock_range(spreads: np.ndarray, share: float, samples: int) -> float:
    """The lock range K at which the model's share equals a simulated share of `samples` samples.

    A share of 0 or 1 bounds K only; it is taken half a sample inside, so that 30 of 30 gives the 59/60 quantile.
    """
    if not 0 <= share <= 1 or samples < 1:
        raise SpreadError(f"share {share} of {samples} samples")
    inside = min(max(share, 0.5 / samples), 1 - 0.5 / samples)
    return float(np.quantile(spreads, inside))


def coupling_range(beta: float, cap_ff: float, node_cap_f: float) -> float:
    """K_c = beta Cc / (Cc + C_node): the lock range that a coupling capacitor adds."""
    if cap_ff < 0 or node_cap_f <= 0:
        raise SpreadError(f"coupling {cap_ff} fF against a node of {node_cap_f} F")
    cap_f = cap_ff * 1e-15
    return beta * cap_f / (cap_f + node_cap_f)


def fitted_beta(lock_range: float, intrinsic_range: float, cap_ff: float, node_cap_f: float) -> float:
    """beta from a coupled case's fitted lock range, its intrinsic part taken off."""
    unit = coupling_range(1.0, cap_ff, node_cap_f)
    if unit <= 0:
        raise SpreadError("a coupled case with no coupling capacitance")
    return max(lock_range - intrinsic_range, 0.0) / unit


def load_offset(load_f: float, node_cap_f: float, stages: int) -> float:
    """d ln f of a ring one of whose nodes carries load_f more: that node's two edges slow in proportion."""
    if load_f < 0 or node_cap_f <= 0 or stages < 1:
        raise SpreadError(f"a load of {load_f} F on a node of {node_cap_f} F in {stages} stages")
    return -load_f / (stages * node_cap_f)
