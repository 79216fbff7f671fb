"""The sizing search: candidates judged by the models at every corner and temperature."""
from __future__ import annotations

from dataclasses import dataclass, field
from functools import lru_cache

import optuna

from tubrik.devices.table import TableError
from tubrik.kit import NFET, PFET
from tubrik.size.allowance import layout_of
from tubrik.size.candidate import Inverter, Stack
from tubrik.size.ring import DeviceModels, RingModelError, StackPoint, mirror_vsd_sat_v, stack_point
from tubrik.size.spec import BODIES, TOPOLOGIES, Spec
from tubrik.size.stack import Coupling, bottom_plate
from tubrik.size import noise as noise_model
from tubrik.size import spread

# Constraint names, in the order optuna receives them (a value above 0 breaks the constraint by that much).
CONSTRAINTS = ("tune", "bias_floor", "headroom", "current", "rings", "lock", "pn_100k", "model")
# Least bias in the tune bench's bracket
BIAS_FLOOR_UA = 0.001
MHZ = 1e6


@dataclass(frozen=True)
class Candidate:
    stack: Stack
    k: int                  # mirror ratio: the stack carries k times the bias
    coupling_ff: float      # drawn coupling capacitor between corresponding nodes (0: none)
    topology: str           # which rings the capacitors couple (tubrik.size.stack)
    shifter: str            # the level shifter's first-cut option (tubrik.size.shifter)
    load_f: float = 0.0     # ties' and injection's load a ring node, F (tubrik.size.modes.coupling_load_f)
    lock_share: float | None = None     # a simulated share in phase that stands for the lock model's yield

    @property
    def name(self) -> str:
        s = self.stack
        return (f"{s.levels}x{s.columns} n{s.stages} {s.inverter.name} {s.bodies} k{self.k} "
                f"cc{self.coupling_ff:g}{self.topology[0] if self.coupling_ff else ''} {self.shifter}"
                + (f" load{self.load_f * 1e15:.2f}f" if self.load_f else ""))


@dataclass(frozen=True)
class Calibration:
    """What the simulated points give the models: lock ranges, the noise model's correction, shifter currents."""
    series_range: float                 # lock range of rings in series (current reuse alone)
    shared_range: float                 # lock range of rings of one level on shared rails
    beta: dict                          # topology -> beta of the coupling capacitor's lock range
    noise_alpha: float
    shifter_ua: dict                    # option -> corner -> {"sinv_ua", "buf_ua"}
    divider_ua: float
    ea_ua: float
    noise_flicker: object = None        # noise.FlickerModel, or None for white noise alone


@dataclass
class Evaluation:
    candidate: Candidate
    violations: dict
    figures: dict
    points: dict = field(default_factory=dict)   # (corner, temp_c, target_mhz) -> row of figures

    @property
    def feasible(self) -> bool:
        return all(value <= 0 for value in self.violations.values())


class Judge:
    """The models and the limits: judges one candidate at every corner, temperature and target frequency."""

    def __init__(self, spec: Spec, models: DeviceModels, calibration: Calibration, ring_margin_v: float = 0.0):
        self.spec = spec
        # the ring model's largest under-estimate of a ring's voltage against the single-ring study's transients,
        # added a level to the stack voltage before it is held under the supply
        self.ring_margin_v = ring_margin_v
        self.models = models
        self.calibration = calibration
        self.limits = spec.limits
        self.targets_mhz = (spec.number("targets", "f_low_mhz", low=0.0), spec.number("targets", "f_high_mhz",
                                                                                      low=0.0))
        self.offset_hz = spec.number("targets", "pn_offset_khz", low=0.0) * 1e3
        self.mirror_w_um = spec.number("mirror", "unit_w_um", low=0.0)
        self.mirror_l_um = spec.number("mirror", "l_um", low=0.0)
        # room for layout on every ring node (tubrik.size.allowance)
        self.layout = layout_of(spec)
        # flicker models from an inverter's own devices, in place of the calibration's scaled one
        self.own_flicker: dict = {}

    @lru_cache(maxsize=256)
    def extra_f(self, candidate: Candidate) -> float:
        """The load that coupling capacitors add to the most loaded ring node: their met3 bottom plates to the
        substrate (tubrik.size.stack), one a pair on the pair's second ring; in-phase lock moves no charge through
        the capacitors themselves (tubrik.size.noise). The layout allowance comes on top."""
        allowance_f = self.layout.model_ff(candidate.stack.inverter) * 1e-15
        if not candidate.coupling_ff:
            return candidate.load_f + allowance_f
        coupling = Coupling.of(candidate.topology, candidate.coupling_ff, candidate.stack)
        plates = max(sum(1 for _, b in coupling.pairs if b == ring) for ring in range(1, candidate.stack.rings + 1))
        return plates * bottom_plate(candidate.coupling_ff).ff * 1e-15 + candidate.load_f + allowance_f

    @lru_cache(maxsize=4096)
    def point(self, stack: Stack, corner: str, temp_c: int, f_hz: float, extra_f: float) -> StackPoint:
        return stack_point(self.models, stack, corner, temp_c, f_hz, extra_f)

    def lock_yield(self, candidate: Candidate, ring_v: float, node_cap_f: float, corner: str, temp_c: int) -> float:
        stack = candidate.stack
        if stack.rings < 2:
            return 1.0
        found = spread.sensitivity(self.models, stack, corner, temp_c, ring_v, 0.0, self.extra_f(candidate))
        offsets = [[0.0] * stack.columns for _ in range(stack.levels)]
        level = ls_level(ring_v, stack.levels, self.limits.vdd_v)
        offsets[level - 1][0] = spread.load_offset(self.shifter_input_f(candidate.shifter, corner, temp_c),
                                                   node_cap_f, stack.stages)
        spreads = spread.free_spreads(stack.levels, stack.columns, found.sigma_eps, found.s, offsets=offsets)
        intrinsic = self.calibration.shared_range if stack.columns > 1 else self.calibration.series_range
        coupled = 0.0
        if candidate.coupling_ff:
            coupled = spread.coupling_range(self.calibration.beta[candidate.topology], candidate.coupling_ff,
                                            node_cap_f)
        return spread.locked_share(spreads, intrinsic + coupled)

    @lru_cache(maxsize=64)
    def shifter_input_f(self, option: str, corner: str, temp_c: int) -> float:
        """The starved inverter's input pair on ls_in, by the tables' cgg at |Vgs| = |Vds| = VDD/2."""
        sizes = shifter_options()[option]
        half = self.limits.vdd_v / 2
        return (self.models.table(NFET, corner, temp_c).value("cgg_f_um", sizes.l_in_um, half, half)
                * sizes.wn_in_um
                + self.models.table(PFET, corner, temp_c).value("cgg_f_um", sizes.l_in_um, half, half)
                * sizes.wp_in_um)

    def evaluate(self, candidate: Candidate) -> Evaluation:
        stack, limits = candidate.stack, self.limits
        violations = {name: 0.0 for name in CONSTRAINTS}
        points = {}
        extra = self.extra_f(candidate)
        figures: dict = {"rings": stack.rings, "extra_ff": extra * 1e15}
        try:
            for corner in self.spec.corners:
                for temp_c in self.spec.temps_c:
                    for target in self.targets_mhz:
                        found = self.point(stack, corner, temp_c, target * MHZ, extra)
                        total_a = found.column_a * stack.columns
                        vsat = mirror_vsd_sat_v(self.models, corner, temp_c, total_a, self.mirror_w_um * candidate.k,
                                                self.mirror_l_um)
                        points[(corner, temp_c, target)] = {
                            "ring_v": [p.ring_v for p in found.levels], "stack_v": found.ring_sum_v + vsat,
                            "margin_v": self.ring_margin_v * stack.levels,
                            "mirror_v": vsat, "column_ua": found.column_a * 1e6, "bias_ua": total_a / candidate.k * 1e6,
                            "node_cap_ff": found.levels[0].node_cap_f * 1e15}
            figures.update(self.figures_at_nominal(candidate, points))
        except (RingModelError, TableError) as error:
            figures["model_error"] = str(error)
            violations["model"] = 1.0
            return Evaluation(candidate, violations, figures, points)
        figures["headroom_v"] = min(limits.vdd_v - row["stack_v"] - row["margin_v"] for row in points.values())
        figures["bias_max_ua"] = max(row["bias_ua"] for row in points.values())
        figures["bias_min_ua"] = min(row["bias_ua"] for row in points.values())
        violations["headroom"] = -figures["headroom_v"]
        violations["tune"] = figures["bias_max_ua"] - limits.tune_max_ua
        violations["bias_floor"] = BIAS_FLOOR_UA - figures["bias_min_ua"]
        violations["current"] = figures["current_ua"] - limits.current_max_ua
        violations["rings"] = float(limits.rings_min - stack.rings)
        violations["lock"] = limits.lock_min - figures["lock_yield"]
        violations["pn_100k"] = figures["pn_100k_dbc"] - limits.pn_100k_max_dbc
        return Evaluation(candidate, violations, figures, points)

    def figures_at_nominal(self, candidate: Candidate, points: dict) -> dict:
        """Current, lock yield and phase noise at the current row's corner and temperature."""
        stack, limits = candidate.stack, self.limits
        extra = self.extra_f(candidate)
        corner, temp_c = limits.current_corner, limits.current_temp_c
        low, high = self.targets_mhz
        nominal = points[(corner, temp_c, high)]
        shifter = self.calibration.shifter_ua[candidate.shifter][corner]
        stack_ua = nominal["column_ua"] * stack.columns
        figures = {"current_ua": stack_ua * (1 + 1 / candidate.k) + shifter["sinv_ua"] + shifter["buf_ua"]
                   + self.calibration.divider_ua + self.calibration.ea_ua,
                   "stack_ua": stack_ua, "mirror_branch_ua": stack_ua / candidate.k,
                   "sinv_ua": shifter["sinv_ua"], "buf_ua": shifter["buf_ua"]}
        yields = []
        for target in (low, high):
            at = self.point(stack, corner, temp_c, target * MHZ, extra).levels[0]
            yields.append(self.lock_yield(candidate, at.ring_v, at.node_cap_f, corner, temp_c))
        figures["lock_yield"] = min(yields) if candidate.lock_share is None else candidate.lock_share
        locked = stack.rings if figures["lock_yield"] >= limits.lock_min else 1
        ring = self.point(stack, corner, temp_c, high * MHZ, extra).levels[0]
        figures.update(self.noise_figures(stack, ring.current_a, locked, self.calibration.noise_flicker))
        own = self.own_flicker.get(stack.inverter)
        if own is not None:
            figures["pn_100k_scaled_dbc"] = figures["pn_100k_dbc"]
            figures.update(self.noise_figures(stack, ring.current_a, locked, own))
        return figures

    def rings_pn_dbc(self, evaluation, offset_hz: float) -> float:
        """The rings' own phase noise of an evaluated candidate at any offset, as its figures give it at the
        sizing file's: the current row's point, the high target, its own devices' flicker where read."""
        stack, limits = evaluation.candidate.stack, self.limits
        ring = self.point(stack, limits.current_corner, limits.current_temp_c, self.targets_mhz[1] * MHZ,
                          self.extra_f(evaluation.candidate)).levels[0]
        locked = stack.rings if evaluation.figures["lock_yield"] >= limits.lock_min else 1
        flicker = self.own_flicker.get(stack.inverter, self.calibration.noise_flicker)
        terms = () if flicker is None else flicker.terms(stack.inverter, stack.stages)
        return noise_model.pn_dbc(self.targets_mhz[1] * MHZ, offset_hz, ring.current_a, locked,
                                  self.calibration.noise_alpha, terms)

    def noise_figures(self, stack: Stack, ring_current_a: float, locked: int, flicker_model) -> dict:
        """Phase noise at the offset with flicker and without, and the flicker corner, at the high target."""
        high_hz, alpha = self.targets_mhz[1] * MHZ, self.calibration.noise_alpha
        terms = () if flicker_model is None else flicker_model.terms(stack.inverter, stack.stages)
        return {"pn_100k_dbc": noise_model.pn_dbc(high_hz, self.offset_hz, ring_current_a, locked, alpha, terms),
                "pn_white_100k_dbc": noise_model.pn_dbc(high_hz, self.offset_hz, ring_current_a, locked, alpha),
                "flicker_corner_khz": noise_model.flicker_corner_hz(high_hz, self.offset_hz, ring_current_a, alpha,
                                                                    terms) / 1e3}


def ls_level(ring_v: float, levels: int, vdd_v: float) -> int:
    """The level that drives the level shifter's input: its rings swing about the point nearest VDD/2, the rings of
    one stack alike."""
    return 1 + min(range(levels), key=lambda level: abs((level + 0.5) * ring_v - vdd_v / 2))


def shifter_options() -> dict:
    from tubrik.size.shifter import OPTIONS
    return OPTIONS


def candidate_of(params: dict, spec: Spec) -> Candidate:
    """The candidate a trial's parameters name (also the start trial of the sizing file)."""
    wn_um = round(params["wn_um"], 2)
    wp_um = round(params["wn_um"] * params["wp_wn"], 2)
    inverter = Inverter(wp_um, wn_um, params["l_um"], params["l_um"], 1, 1)
    stack = Stack(params["levels"], params["columns"], params["stages"], inverter, params["bodies"])
    coupling = float(params["coupling_ff"])
    return Candidate(stack, params["k"], coupling, params["topology"] if coupling else "chain", params["shifter"])


def suggest(trial: optuna.Trial, spec: Spec) -> dict:
    levels = spec.span("search", "levels", int, 1)
    columns = spec.span("search", "columns", int, 1)
    wn = spec.span("search", "wn_um", float, 0.0)
    ratio = spec.span("search", "wp_wn", float, 0.0)
    k = spec.span("search", "k", int, 1)
    return {
        "levels": trial.suggest_int("levels", *levels),
        "columns": trial.suggest_int("columns", *columns),
        "stages": trial.suggest_categorical("stages", list(spec.choices("search", "stages", int))),
        "l_um": trial.suggest_categorical("l_um", list(spec.choices("search", "l_um", float))),
        "wn_um": trial.suggest_float("wn_um", *wn, log=True),
        "wp_wn": trial.suggest_float("wp_wn", *ratio),
        "k": trial.suggest_int("k", *k),
        "coupling_ff": trial.suggest_categorical("coupling_ff", list(spec.choices("search", "coupling_ff", float))),
        "topology": trial.suggest_categorical("topology", list(spec.choices("search", "topology", str, TOPOLOGIES))),
        "shifter": trial.suggest_categorical("shifter", list(spec.choices("search", "shifter", str))),
        "bodies": trial.suggest_categorical("bodies", list(spec.choices("search", "bodies", str, BODIES))),
    }


@dataclass
class SearchResult:
    study: optuna.Study
    evaluations: list           # Evaluation of each trial, in trial order


def run_search(spec: Spec, judge: Judge, trials: int | None = None, seed: int | None = None) -> SearchResult:
    """optuna's NSGA-II with the constraints, a fixed seed and trial count; the sizing file's start trial first."""
    trials = trials if trials is not None else spec.number("search", "trials", int, 1)
    seed = seed if seed is not None else spec.number("search", "seed", int, 0)
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    sampler = optuna.samplers.NSGAIISampler(seed=seed)
    study = optuna.create_study(directions=["minimize", "minimize"], sampler=sampler)
    start = dict(spec.section("start"))
    start["wp_wn"] = start.pop("wp_um") / start["wn_um"]
    study.enqueue_trial(start)
    evaluations = []

    def objective(trial):
        candidate = candidate_of(suggest(trial, spec), spec)
        evaluation = judge.evaluate(candidate)
        evaluations.append(evaluation)
        for name in CONSTRAINTS:
            trial.set_constraint(name, evaluation.violations[name])
        trial.set_user_attr("name", candidate.name)
        if "current_ua" not in evaluation.figures:
            return 1e3, 0.0
        return evaluation.figures["current_ua"], evaluation.figures["pn_100k_dbc"]

    study.optimize(objective, n_trials=trials, n_jobs=1)
    return SearchResult(study, evaluations)


def pareto(evaluations: list) -> list:
    """The feasible evaluations that no other feasible one betters in both current and phase noise."""
    feasible, seen = [], set()
    for one in evaluations:
        # a candidate that the sampler drew again is judged alike: it counts once
        if one.feasible and one.candidate not in seen:
            seen.add(one.candidate)
            feasible.append(one)
    front = []
    for one in feasible:
        a = (one.figures["current_ua"], one.figures["pn_100k_dbc"])
        dominated = False
        for other in feasible:
            b = (other.figures["current_ua"], other.figures["pn_100k_dbc"])
            if b[0] <= a[0] and b[1] <= a[1] and b != a:
                dominated = True
                break
        if not dominated:
            front.append(one)
    return sorted(front, key=lambda e: e.figures["current_ua"])


def chosen(front: list, pn_limit_dbc: float, pn_margin_db: float):
    """The least current on the front whose phase noise keeps the margin under its limit; None if none does."""
    keeping = [e for e in front if e.figures["pn_100k_dbc"] <= pn_limit_dbc - pn_margin_db]
    return min(keeping, key=lambda e: (e.figures["current_ua"], e.figures["pn_100k_dbc"])) if keeping else None


# How far a breach of each constraint counts when no candidate meets them all (one unit of each is alike).
BREACH_UNITS = {"tune": 1.0, "bias_floor": 0.001, "headroom": 0.1, "current": 1.0, "rings": 1.0, "lock": 0.1,
                "pn_100k": 3.0}


def least_breach(evaluations: list):
    """Where no candidate is feasible: the one whose breaches, each in its unit, add up least (the model's own
    failures excluded); None if the models gave no candidate at all."""
    judged = [e for e in evaluations if e.violations["model"] <= 0]
    if not judged:
        return None
    return min(judged, key=lambda e: sum(max(e.violations[name], 0.0) / unit for name, unit in BREACH_UNITS.items()))
