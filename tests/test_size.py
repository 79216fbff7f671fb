"""tub size's own parts."""
import math
import tomllib

import numpy as np
import pytest

from conftest import CASES, ROOT
from tubrik.devices.headroom import read_table as read_headroom
from tubrik.devices.table import Tables
from tubrik.netlist.noise_sources import Flicker
from tubrik.size import junction, noise, search, sizing, spread
from tubrik.size.candidate import Inverter, Stack
from tubrik.size.ring import DeviceModels, RingPoint, StackPoint, ring_point
from tubrik.size.spec import SpecError, load, load_limits

SHORT = CASES / "size" / "short.toml"
LIMITS = ROOT / "signoff" / "wakeclk.limits.toml"


@pytest.fixture(scope="module")
def models():
    return DeviceModels(Tables(CASES / "tables"), junction.read_table(CASES / "size" / "junction.tsv"))


def spec_of(tmp_path, old="", new=""):
    text = SHORT.read_text()
    if old:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / "spec.toml"
    path.write_text(text.replace('limits = "signoff/wakeclk.limits.toml"', f'limits = "{LIMITS}"'))
    return load(path)


# --- SIZING FILE AND LIMITS

def test_limits_are_the_locked_files_own():
    rows = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
    limits = load_limits(LIMITS)
    assert limits.tune_max_ua == rows["tune_10mhz"]["max"] == rows["tune_3mhz"]["max"]
    assert limits.current_max_ua == rows["current"]["max"]
    assert (limits.lock_min, limits.lock_samples) == (rows["lock"]["min"], rows["lock"]["samples"])
    assert limits.rings_min == rows["rings"]["min"] and limits.pn_100k_max_dbc == rows["pn_100k"]["max"]
    assert limits.vdd_v == 1.8 and (limits.current_corner, limits.current_temp_c) == ("tt", 27)


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(SpecError, match="not found"):
        load(SHORT, limits_path=tmp_path / "none.toml")


@pytest.mark.parametrize("old, new, match", [
    ('name = "current"', 'name = "currant"', "no \\[\\[spec\\]\\] row 'current'"),
    ("max = 4.0", 'max = "four"', "'max' missing or not a float"),
    ("vdd = 1.8\ntemp = 27\n\n[[corner]]\nname = \"ss\"", "vdd = 1.7\ntemp = 27\n\n[[corner]]\nname = \"ss\"",
     "supplies"),
])
def test_garbled_limits_fail(tmp_path, old, new, match):
    text = LIMITS.read_text()
    assert text.count(old) == 1
    path = tmp_path / "limits.toml"
    path.write_text(text.replace(old, new))
    with pytest.raises(SpecError, match=match):
        load_limits(path)


@pytest.mark.parametrize("old, new, match", [
    ("[targets]", "[targets", "unreadable"),
    ("[noise]", "[noisy]", "no \\[noise\\] section"),
    ("levels = [1, 4]", "levels = [4, 1]", "must be \\[least, greatest\\]"),
    ('topology = ["chain"]', 'topology = ["star"]', "not one of"),
    ('limits = "signoff/wakeclk.limits.toml"\n', "", "'limits'"),
])
def test_garbled_spec_fails(tmp_path, old, new, match):
    with pytest.raises(SpecError, match=match):
        spec = spec_of(tmp_path, old, new)
        spec.choices("search", "topology", str, ("chain", "grid"))
        spec.span("search", "levels", int)


def test_corners_outside_the_tables_fail(tmp_path):
    path = tmp_path / "spec.toml"
    path.write_text(SHORT.read_text().replace('"signoff/wakeclk.limits.toml"', f'"{LIMITS}"'))
    with pytest.raises(SpecError, match="nokit"):
        load(path, corners=("tt", "nokit"))
    with pytest.raises(SpecError, match="current row"):
        load(path, corners=("ss",))


# --- JUDGE

def stub_judge(monkeypatch, tmp_path, ring_sum_v: dict, column_a: dict, vsat_v=0.1, margin_v=0.0, flicker=None):
    """A judge whose models give fixed stack voltages and column currents per (corner, temp, target MHz)."""
    spec = spec_of(tmp_path)

    def point(models, stack, corner, temp_c, f_hz, extra_f=0.0):
        key = (corner, temp_c, round(f_hz / 1e6, 3))
        ring = RingPoint(corner, temp_c, f_hz, ring_sum_v[key] / stack.levels, column_a[key], 5e-15, 0.0)
        return StackPoint(corner, temp_c, f_hz, (ring,) * stack.levels, column_a[key], ring_sum_v[key])

    monkeypatch.setattr(search, "stack_point", point)
    monkeypatch.setattr(search, "mirror_vsd_sat_v", lambda *args: vsat_v)
    monkeypatch.setattr(search.Judge, "lock_yield", lambda self, *args: 1.0)
    calibration = search.Calibration(0.003, 0.0, {"chain": 0.5}, 1.0, {"long": {c: {"sinv_ua": 0.5, "buf_ua": 0.5}
                                                                                 for c in ("tt", "ss", "ff")}},
                                     0.001, 0.011, flicker)
    return search.Judge(spec, None, calibration, margin_v)


def everywhere(value, spec_corners=("tt", "ss", "ff"), temps=(-40, 27, 85)):
    return {(c, t, f): value for c in spec_corners for t in temps for f in (3.0, 10.0)}


CANDIDATE = search.Candidate(Stack(2, 2, 3, Inverter(2, 1, 0.15, 0.15)), 4, 0.0, "chain", "long")


@pytest.mark.parametrize("over_mv, feasible", [(1, False), (-1, True)])
def test_stack_voltage_one_mv_over_the_headroom_is_infeasible(monkeypatch, tmp_path, over_mv, feasible):
    sums = everywhere(1.2)
    sums[("ss", -40, 10.0)] = 1.8 - 0.1 + over_mv / 1000
    judge = stub_judge(monkeypatch, tmp_path, sums, everywhere(0.2e-6))
    evaluation = judge.evaluate(CANDIDATE)
    assert (evaluation.violations["headroom"] <= 0) is feasible
    assert evaluation.figures["headroom_v"] == pytest.approx(-over_mv / 1000, abs=1e-9)


@pytest.mark.parametrize("worst", [("ss", -40, 10.0), ("ff", 85, 3.0)])
def test_worst_corner_picked_in_either_order(monkeypatch, tmp_path, worst):
    other = ("ff", 85, 3.0) if worst == ("ss", -40, 10.0) else ("ss", -40, 10.0)
    sums, currents = everywhere(1.2), everywhere(0.2e-6)
    sums[worst], sums[other] = 1.6, 1.5
    currents[worst], currents[other] = 1.9e-6, 1.7e-6
    judge = stub_judge(monkeypatch, tmp_path, sums, currents)
    evaluation = judge.evaluate(CANDIDATE)
    assert evaluation.figures["headroom_v"] == pytest.approx(1.8 - 1.6 - 0.1)
    # bias = 2 columns x column current / k 4; the worst 0.95 uA against the limit of 1 uA
    assert evaluation.figures["bias_max_ua"] == pytest.approx(2 * 1.9 / 4)
    assert evaluation.violations["tune"] == pytest.approx(2 * 1.9 / 4 - 1.0)


@pytest.mark.parametrize("bias_ua, feasible", [(1.001, False), (0.999, True)])
def test_bias_just_past_the_tune_limit(monkeypatch, tmp_path, bias_ua, feasible):
    currents = everywhere(0.2e-6)
    currents[("tt", 85, 3.0)] = bias_ua * 4 / 2 * 1e-6
    judge = stub_judge(monkeypatch, tmp_path, everywhere(1.2), currents)
    assert (judge.evaluate(CANDIDATE).violations["tune"] <= 0) is feasible


def test_current_budget_sums_its_terms(monkeypatch, tmp_path):
    judge = stub_judge(monkeypatch, tmp_path, everywhere(1.2), everywhere(0.3e-6))
    figures = judge.evaluate(CANDIDATE).figures
    # stack 2 x 0.3 uA, mirror branch 0.6 / 4, shifter 0.5 + 0.5, divider 0.001, EA 0.011
    assert figures["current_ua"] == pytest.approx(0.6 * 1.25 + 1.0 + 0.001 + 0.011)


def test_rings_below_four_are_infeasible(monkeypatch, tmp_path):
    judge = stub_judge(monkeypatch, tmp_path, everywhere(1.2), everywhere(0.3e-6))
    three = search.Candidate(Stack(1, 3, 3, Inverter(2, 1, 0.15, 0.15)), 4, 0.0, "chain", "long")
    assert judge.evaluate(three).violations["rings"] == 1
    assert judge.evaluate(CANDIDATE).violations["rings"] == -0.0


# --- PHASE NOISE WITH FLICKER

FLICKER = noise.FlickerModel(-0.2, -0.15, 2e-8, 7e-8, 1.0, 0.84)
# alpha q f0^2 / (N df^2) of four locked rings at 10 MHz, 100 kHz, alpha 1: L = WHITE_A_S / I
WHITE_A_S = 1.602176634e-19 * 1e14 / (4 * 1e10)


def test_phase_noise_with_flicker_by_hand(monkeypatch, tmp_path):
    judge = stub_judge(monkeypatch, tmp_path, everywhere(1.2), everywhere(0.3e-6), flicker=FLICKER)
    figures = judge.evaluate(CANDIDATE).figures
    # white: 4.0054e-16 / 0.3 uA = 1.3351e-9, -88.745 dBc/Hz
    assert figures["pn_white_100k_dbc"] == pytest.approx(-88.745, abs=2e-3)
    # W 2/1 L 0.15, 3 stages: c_p = 0.04 x 2e-8 / 0.3 / 3 = 8.889e-10, c_n = 0.0225 x 7e-8 / 0.15 / 3 = 3.5e-9;
    # S_y = 8.889e-15 + 3.5e-9 / 1e5^0.84 = 2.2973e-13; L = 1e14 / (2 x 4 x 1e10) x S_y = 2.8716e-10
    assert figures["pn_100k_dbc"] == pytest.approx(10 * math.log10(1.3351e-9 + 2.8716e-10), abs=2e-3)
    assert figures["flicker_corner_khz"] == pytest.approx(2.8716e-10 / 1.3351e-9 * 100, rel=1e-3)
    assert "pn_100k_scaled_dbc" not in figures


def test_own_flicker_replaces_the_scaled_one(monkeypatch, tmp_path):
    judge = stub_judge(monkeypatch, tmp_path, everywhere(1.2), everywhere(0.3e-6), flicker=FLICKER)
    scaled = judge.evaluate(CANDIDATE).figures
    judge.own_flicker[CANDIDATE.stack.inverter] = noise.FlickerModel(-0.2, -0.15, 4e-8, 14e-8, 1.0, 0.84)
    own = judge.evaluate(CANDIDATE).figures
    # twice the K, twice the flicker part; the white part and the search's figure kept
    assert own["pn_100k_dbc"] == pytest.approx(10 * math.log10(1.3351e-9 + 2 * 2.8716e-10), abs=2e-3)
    assert own["pn_white_100k_dbc"] == scaled["pn_white_100k_dbc"]
    assert own["pn_100k_scaled_dbc"] == scaled["pn_100k_dbc"]
    assert own["flicker_corner_khz"] == pytest.approx(2 * scaled["flicker_corner_khz"], rel=1e-9)


@pytest.mark.parametrize("own_k, keeps", [(1.03, True), (1.3, False)])
def test_margin_with_the_chosen_points_own_flicker(monkeypatch, tmp_path, own_k, keeps):
    # the least-current candidate sits at pn_100k = -80 - 6 - 0.05 dBc/Hz with the scaled flicker; its own devices'
    # K times own_k adds (own_k - 1) x 2.8716e-10 to L = 2.4889e-9: 1.03 adds 0.015 dB and keeps the margin, 1.3
    # adds 0.148 dB and does not, and the next candidate on the front is taken
    current_a = WHITE_A_S / (10 ** ((-86.05) / 10) - 2.8716e-10)
    judge = stub_judge(monkeypatch, tmp_path, everywhere(1.2), everywhere(current_a), flicker=FLICKER)
    first = judge.evaluate(CANDIDATE)
    assert first.figures["pn_100k_dbc"] == pytest.approx(-86.05, abs=2e-3)
    other = search.Candidate(Stack(2, 2, 3, Inverter(4, 2, 0.15, 0.15)), 4, 0.0, "chain", "long")
    second = search.Evaluation(other, {name: 0.0 for name in search.CONSTRAINTS},
                               {"current_ua": first.figures["current_ua"] + 1, "pn_100k_dbc": -95.0},
                               first.points)
    asked = []

    def own(kit, inverter, corner, temp_c, ring_v, folder):
        # the scaled K of FLICKER, times own_k for the first candidate's devices
        asked.append((inverter, corner, temp_c, ring_v))
        scale = own_k if inverter == CANDIDATE.stack.inverter else 1.0
        return {"MP": Flicker(scale * 2e-8 / (inverter.wp_um * inverter.lp_um), 1.0, 1e-7, 0.0),
                "MN": Flicker(scale * 7e-8 / (inverter.wn_um * inverter.ln_um), 0.84, 1e-7, 0.0)}

    monkeypatch.setattr(sizing.noise, "flicker_of", own)
    got = sizing.chosen_with_own_flicker(judge, [first, second], judge.spec, tmp_path, lambda line: None)
    # the chosen ring's voltage at the current row's corner and the high target
    assert asked[0] == (CANDIDATE.stack.inverter, "tt", 27, pytest.approx(1.2 / 2))
    assert got.candidate is (CANDIDATE if keeps else other)
    assert (got.figures["pn_100k_dbc"] <= -86.0) is True


def test_pareto_and_choice_in_either_order():
    def made(current, pn, k):
        candidate = search.Candidate(CANDIDATE.stack, k, 0.0, "chain", "long")
        return search.Evaluation(candidate, {name: 0.0 for name in search.CONSTRAINTS},
                                 {"current_ua": current, "pn_100k_dbc": pn})
    a, b, c = made(1.0, -82.0, 2), made(2.0, -90.0, 3), made(2.5, -85.0, 4)
    assert search.pareto([a, made(1.0, -82.0, 2)]) == [a]      # a candidate drawn twice counts once
    for order in ([a, b, c], [c, b, a]):
        front = search.pareto(order)
        assert front == [a, b]
        assert search.chosen(front, -80.0, 3.0) is b
        assert search.chosen(front, -80.0, 1.0) is a
    assert search.chosen([a], -80.0, 3.0) is None


def test_same_seed_same_search(models, tmp_path):
    spec = spec_of(tmp_path)
    spec.data["search"]["trials"] = 8
    calibration = search.Calibration(0.003, 0.0, {"chain": 0.5}, 1.0,
                                     {"long": {c: {"sinv_ua": 0.5, "buf_ua": 0.5} for c in ("tt", "ss", "ff")}},
                                     0.001, 0.011)
    first = search.run_search(spec, search.Judge(spec, models, calibration))
    again = search.run_search(spec, search.Judge(spec, models, calibration))
    other = search.run_search(spec, search.Judge(spec, models, calibration), seed=12)
    names = [e.candidate.name for e in first.evaluations]
    assert names == [e.candidate.name for e in again.evaluations]
    assert names != [e.candidate.name for e in other.evaluations]
    assert names[0] == "2x2 n3 w2_1_l0.15_0.15 dnw k4 cc10c long"


# --- LOCK MODEL

def test_series_rings_spread_is_the_level_share_of_the_mismatch():
    # two rings in series: each keeps eps / (s + 1); their difference has sigma sqrt(2) sigma_eps / (s + 1)
    spreads = spread.free_spreads(2, 1, 0.1, 9.0, draws=20000)
    expected = math.sqrt(2) * 0.1 / 10 * math.sqrt(2 / math.pi)   # mean of |N(0, sigma)|
    assert np.mean(spreads) == pytest.approx(expected, rel=0.03)
    shared = spread.free_spreads(1, 2, 0.1, 9.0, draws=20000)
    assert np.mean(shared) == pytest.approx(math.sqrt(2) * 0.1 * math.sqrt(2 / math.pi), rel=0.03)


@pytest.mark.parametrize("lock_range, share", [(0.0051, 1.0), (0.0049, 0.0)])
def test_locked_share_just_past_and_inside(lock_range, share):
    spreads = np.array([0.0050])
    assert spread.locked_share(spreads, lock_range) == share if lock_range > 0.005 else True
    assert spread.locked_share(np.array([0.00501]), lock_range) == share


def test_fitted_lock_range_reproduces_the_share():
    spreads = spread.free_spreads(1, 2, 0.05, 9.0)
    for share in (0.2, 0.6):
        fitted = spread.fitted_lock_range(spreads, share, 30)
        assert spread.locked_share(spreads, fitted) == pytest.approx(max(share, spread.locked_share(spreads, 0)),
                                                                    abs=0.01)
    assert spread.fitted_lock_range(spreads, 1.0, 30) == pytest.approx(np.quantile(spreads, 59 / 60))
    with pytest.raises(spread.SpreadError):
        spread.fitted_lock_range(spreads, 1.2, 30)
    with pytest.raises(spread.SpreadError):
        spread.free_spreads(1, 1, 0.05, 9.0)


def test_coupling_range_and_beta_invert():
    assert spread.coupling_range(0.4, 10.0, 10e-15) == pytest.approx(0.2)
    assert spread.fitted_beta(0.25, 0.05, 10.0, 10e-15) == pytest.approx(0.4)


def test_sigma_eps_by_hand(models):
    stack = Stack(2, 1, 3, Inverter(2, 1, 0.15, 0.15))
    found = spread.sensitivity(models, stack, "tt", 27, 0.55)
    # a ring of one device kind only would give sigma_eps = gm/ID sigma_Vth / sqrt(3): the mix lies between
    low = min(found.gm_id_n * found.sigma_n_mv, found.gm_id_p * found.sigma_p_mv) * 1e-3 / math.sqrt(3) / 2
    high = max(found.gm_id_n * found.sigma_n_mv, found.gm_id_p * found.sigma_p_mv) * 1e-3 / math.sqrt(3)
    assert low < found.sigma_eps < high
    assert 5 < found.s < 20


def test_two_fingers_carry_the_mismatch_of_their_whole_area(models):
    one = spread.sensitivity(models, Stack(2, 1, 3, Inverter(2, 1, 0.15, 0.15)), "tt", 27, 0.55)
    two = spread.sensitivity(models, Stack(2, 1, 3, Inverter(2, 1, 0.15, 0.15, 2, 2)), "tt", 27, 0.55)
    assert (two.sigma_n_mv, two.sigma_p_mv) == (one.sigma_n_mv, one.sigma_p_mv)


# --- RING MODEL AGAINST TRANSIENTS

def test_ring_model_against_the_single_ring_study(models):
    rows = [row for row in read_headroom(CASES / "headroom_full.tsv") if row["l_um"] in (0.15, 0.8)]
    assert len(rows) == 36
    for row in rows:
        inverter = Inverter(row["wp_um"], row["wn_um"], row["l_um"], row["l_um"])
        at = ring_point(models, inverter, 3, row["corner"], row["temp_c"], row["f_mhz"] * 1e6)
        # a factor of 2 in the current or 30 % in the ring voltage fails
        assert 0.7 < at.current_a * 1e6 / row["bias_ua"] < 1.4, row
        assert abs(at.ring_v - row["vring_v"]) < 0.1, row


# --- JUNCTION TABLE

def test_junction_solve_by_hand():
    from tubrik.netlist.cells import diffusion
    area, perimeter = 1.2e-15, 0.05e-15
    values = {}
    for width in junction.WIDTHS_UM:
        for reverse_v in junction.REVERSE_V:
            a, p = diffusion(width, 1, True)
            values[junction.tag("sky130_fd_pr__nfet_01v8", width, reverse_v)] = area * a + perimeter * p
    solved = junction.solve(values, "sky130_fd_pr__nfet_01v8", "tt", 27)
    assert solved.area_f_um2[0] == pytest.approx(area) and solved.perimeter_f_um[-1] == pytest.approx(perimeter)
    del values[junction.tag("sky130_fd_pr__nfet_01v8", 5.0, 0.4)]
    with pytest.raises(junction.JunctionError, match="no capbd"):
        junction.solve(values, "sky130_fd_pr__nfet_01v8", "tt", 27)


@pytest.mark.parametrize("old, new, match", [
    ("# generated by", "# made by", "generator"),
    ("\t0.2\t", "\t0.2x\t", "could not convert"),
    ("sky130_fd_pr__pfet_01v8\ttt\t27\t1.8", "nokit\ttt\t27\t1.8", "unknown device nokit"),
])
def test_garbled_junction_table_fails(tmp_path, old, new, match):
    text = (CASES / "size" / "junction.tsv").read_text()
    path = tmp_path / "j.tsv"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(junction.JunctionError, match=match):
        junction.read_table(path)


def test_junction_capacitance_against_an_ac_run(tmp_path):
    """The drain's capacitance by the table against the .ac current into a reverse-biased drain (second
    simulation): junction plus the gate-drain overlap of the device tables' cgd at Vgs 0."""
    from tubrik.devices.ngspice import run_deck
    from tubrik.kit import NFET, Kit
    from tubrik.netlist.cells import device
    deck = "\n".join(["* junction check", f".lib {Kit().models} tt", ".temp 27",
                      device("MN", "d", "0", "0", "0", NFET, 3.0, 0.15, 1), "Vd d 0 dc 0.6 ac 1",
                      ".control", "set num_threads=1", "ac lin 1 1e6 1e6", "print imag(i(vd))", "quit 0", ".endc",
                      ".end", ""])
    log = run_deck(tmp_path / "ac", deck)
    current = abs(float(next(line for line in log.splitlines() if "imag(i(vd))" in line).split("=")[1]))
    simulated_f = current / (2 * math.pi * 1e6)
    table = junction.read_table(CASES / "size" / "junction.tsv")[(NFET, "tt", 27)]
    overlap = Tables(CASES / "tables").get(NFET, "tt", 27).value("cgd_f_um", 0.15, 0.0, 0.9) * 3.0
    assert table.drain_f(3.0, 1, 0.6) + overlap == pytest.approx(simulated_f, rel=0.1)


# --- MODEL CHECK BOUNDS

@pytest.mark.parametrize("name, change, agrees", [
    ("f_sim_mhz", 2.0, False), ("f_sim_mhz", 0.5, False), ("f_sim_mhz", 1.2, True),
    ("bias_sim_ua", 2.0, False), ("bias_sim_ua", 1 / 1.2, True),
])
def test_model_check_fails_a_factor_of_two(name, change, agrees):
    from tubrik.size.sizing import check_agrees
    figures = {"f_model_mhz": 10.0, "f_sim_mhz": 10.0, "stack_current_model_ua": 0.2, "bias_sim_ua": 0.2,
               "ring_model_v": [0.6, 0.6], "ring_sim_v": [0.6, 0.6]}
    figures[name] *= change
    key = "f" if name.startswith("f") else "current"
    assert check_agrees(figures)[key] is agrees


@pytest.mark.parametrize("off_v, agrees", [(0.099, True), (0.101, False), (-0.101, False)])
def test_model_check_ring_voltage_bound(off_v, agrees):
    from tubrik.size.sizing import check_agrees
    figures = {"f_model_mhz": 10.0, "f_sim_mhz": 10.0, "stack_current_model_ua": 0.2, "bias_sim_ua": 0.2,
               "ring_model_v": [0.6, 0.6], "ring_sim_v": [0.6, 0.6 + off_v]}
    assert check_agrees(figures)["ring_v"] is agrees


def test_model_margin_counts_once_a_level(monkeypatch, tmp_path):
    judge = stub_judge(monkeypatch, tmp_path, everywhere(1.5), everywhere(0.2e-6), margin_v=0.03)
    # 1.8 - 1.5 - 0.1 (mirror) - 2 levels x 0.03
    assert judge.evaluate(CANDIDATE).figures["headroom_v"] == pytest.approx(0.14)


def test_load_offset_by_hand():
    # 1 fF more on one node of a 3-stage ring of 4 fF nodes: the period grows by 1 / 12
    assert spread.load_offset(1e-15, 4e-15, 3) == pytest.approx(-1 / 12)
    with pytest.raises(spread.SpreadError):
        spread.load_offset(-1e-15, 4e-15, 3)


@pytest.mark.parametrize("levels, columns, expected", [(1, 2, 0.02), (2, 1, 0.02 / 10)])
def test_an_offset_ring_alone_gives_its_share_of_spread(levels, columns, expected):
    offsets = np.zeros((levels, columns))
    offsets[0, 0] = -0.02
    spreads = spread.free_spreads(levels, columns, 0.0, 9.0, draws=10, offsets=offsets)
    assert spreads == pytest.approx(np.full(10, expected))
    with pytest.raises(spread.SpreadError, match="shape"):
        spread.free_spreads(levels, columns, 0.0, 9.0, draws=10, offsets=np.zeros((3, 3)))


def test_least_breach_in_either_order_and_without_the_models_failures():
    def made(k, violations):
        candidate = search.Candidate(CANDIDATE.stack, k, 0.0, "chain", "long")
        base = {name: -1.0 for name in search.CONSTRAINTS}
        base.update(violations)
        return search.Evaluation(candidate, base, {})
    small = made(2, {"headroom": 0.01})                 # 0.1 of its unit
    large = made(3, {"current": 0.5})                   # 0.5 of its unit
    failed = made(4, {"model": 1.0})
    for order in ([small, large, failed], [failed, large, small]):
        assert search.least_breach(order) is small
    assert search.least_breach([failed]) is None


@pytest.mark.parametrize("ring_v, level", [(0.6, 2), (1.5, 1), (0.45, 2)])
def test_level_shifter_level_nearest_half_the_supply(ring_v, level):
    # middles of two levels at (0.5, 1.5) x ring_v against 0.9 V
    assert search.ls_level(ring_v, 2, 1.8) == level


# --- FOUR RINGS AT ONE LEVEL


class TwoLevelJudge:
    """Model figures by hand: one ring 0.9 V; two levels at 10 MHz take `tops` V (stack with the mirror) with a
    margin of 0.1 V, corner by corner."""
    targets_mhz = (3.0, 10.0)

    def __init__(self, tops):
        self.tops = tops

    def evaluate(self, candidate):
        from types import SimpleNamespace
        points = {}
        for (corner, temp_c), top in self.tops.items():
            for mhz, scale in ((3.0, 0.5), (10.0, 1.0)):
                levels = candidate.stack.levels
                points[(corner, temp_c, mhz)] = {"stack_v": scale * (top if levels == 2 else top / 2),
                                                 "margin_v": 0.1, "ring_v": [0.9 * scale] * levels}
        return SimpleNamespace(figures={}, points=points)


def one_level_result(tops, tie=None):
    from types import SimpleNamespace
    from tubrik.size.sizing import Result
    pick = search.Candidate(Stack(1, 4, 3, Inverter(1.78, 1.42, 0.18, 0.18), "substrate"), 8, 20.0, "chain", "mid")
    spec = SimpleNamespace(limits=SimpleNamespace(vdd_v=1.8))
    modes = SimpleNamespace(chosen=SimpleNamespace(candidate=SimpleNamespace(coupling=SimpleNamespace(tie=tie))))
    return Result(spec, "", [], [], SimpleNamespace(candidate=pick), None, [], modes, {}, None, {}, [],
                  judge=TwoLevelJudge(tops))


@pytest.mark.parametrize("order", [0, 1])
def test_one_level_names_the_corner_where_two_levels_fit_worst_in_either_order(order):
    from tubrik.size.sizing import one_level_text
    tops = [(("tt", 27), 1.50), (("ss", -40), 1.881)]
    text = one_level_text(one_level_result(dict(tops[::-1] if order else tops)))
    # 1.881 + 0.1 - 1.8 = 181 mV over, at ss -40 C
    assert "take 1.981 V there, 181 mV over 1.8 V" in text and "at ss -40 C" in text
    assert "4 times the current of one ring" in text and "one ring of" not in text


def test_two_levels_just_under_the_supply_are_said_to_fit():
    from tubrik.size.sizing import one_level_text
    text = one_level_text(one_level_result({("ss", -40): 1.699}, tie="tgate"))
    assert "1 mV under 1.8 V" in text and "one ring of 4 times the width" in text


def test_a_point_of_two_levels_says_nothing_of_one_level():
    from dataclasses import replace

    from tubrik.size.sizing import one_level_text
    result = one_level_result({("ss", -40): 1.9})
    result.chosen.candidate = replace(result.chosen.candidate, stack=replace(result.chosen.candidate.stack, levels=2))
    assert one_level_text(result) == ""


class RecordingJudge:
    """A judge that records the candidates of the feasibility table; the model's lock yield is 0.5 where no study
    share stands in."""
    targets_mhz = (3.0, 10.0)

    def __init__(self):
        self.seen = []

    def evaluate(self, candidate):
        from types import SimpleNamespace
        self.seen.append(candidate)
        levels = candidate.stack.levels
        points = {("ss", -40, mhz): {"stack_v": 0.9 * levels, "margin_v": 0.074 * levels, "bias_ua": 0.1}
                  for mhz in self.targets_mhz}
        share = 0.5 if candidate.lock_share is None else candidate.lock_share
        return SimpleNamespace(figures={"lock_yield": share}, points=points)


def feasibility_of(pick):
    from types import SimpleNamespace

    from tubrik.size.report import feasibility_rows
    spec = SimpleNamespace(corners=("ss",), temps_c=(-40,), limits=SimpleNamespace(vdd_v=1.8, tune_max_ua=1.0))
    judge = RecordingJudge()
    rows = feasibility_rows(SimpleNamespace(chosen=SimpleNamespace(candidate=pick), spec=spec), judge)
    return judge.seen, {row.split(" | ")[0].lstrip("| "): row.split(" | ")[-1].rstrip(" |") for row in rows[2:]}


def test_feasibility_of_a_tied_point_carries_the_ties_load_and_the_study_share_at_its_stack_only():
    tied = search.Candidate(Stack(1, 4, 3, Inverter(2.13, 1.42, 0.18, 0.18), "substrate"), 15, 0.0, "chain", "long",
                            load_f=1.22e-15, lock_share=0.99)
    seen, yields = feasibility_of(tied)
    assert [candidate.stack.levels for candidate in seen] == [1, 2, 3, 4]
    assert all(candidate.load_f == 1.22e-15 and candidate.k == 15 for candidate in seen)
    # the study ran one level; the lock model has no term for ties, so two levels and up show none
    assert yields == {"1 x 4": "0.99", "2 x 4": "-", "3 x 4": "-", "4 x 4": "-"}


def test_feasibility_of_a_mim_point_shows_the_model_beside_the_study():
    mims = search.Candidate(Stack(1, 4, 3, Inverter(1.78, 1.42, 0.18, 0.18), "substrate"), 8, 20.0, "chain", "long",
                            lock_share=0.99)
    seen, yields = feasibility_of(mims)
    assert [candidate.lock_share for candidate in seen] == [0.99, None, None, None]
    assert yields == {"1 x 4": "0.99", "2 x 4": "0.5", "3 x 4": "0.5", "4 x 4": "0.5"}


def test_lock_case_progress_names_the_sample_count_seed_and_verdict():
    from types import SimpleNamespace

    from tubrik.size.sizing import lock_progress
    lines = []
    line = lock_progress("shared", lines.append)
    line(3, 30, 13, SimpleNamespace(locked=True), None, 12.4)
    line(4, 30, 12, None, "no crossings", 9.6)
    assert lines == ["lock case shared: sample 3 of 30, seed 13, locked 1 in 12 s",
                     "lock case shared: sample 4 of 30, seed 12, failed (no crossings) in 10 s"]
    assert lock_progress("shared", None) is None


# --- the bias mirror's inputs


def test_rings_term_at_any_offset_by_hand(monkeypatch, tmp_path):
    judge = stub_judge(monkeypatch, tmp_path, everywhere(1.2), everywhere(0.3e-6), flicker=FLICKER)
    evaluation = judge.evaluate(CANDIDATE)
    assert judge.rings_pn_dbc(evaluation, 1e5) == pytest.approx(evaluation.figures["pn_100k_dbc"], abs=1e-9)
    # at 1 MHz the white part falls 20 dB, c_p's ef 1 part 30 dB and c_n's ef 0.84 part 28.4 dB
    white = 1.3351e-9 / 100
    flicker = 1e14 / (2 * 4 * 1e12) * (8.889e-10 / 1e6 + 3.5e-9 / 1e6 ** 0.84)
    assert judge.rings_pn_dbc(evaluation, 1e6) == pytest.approx(10 * math.log10(white + flicker), abs=2e-3)


def test_the_sized_mirrors_grid_and_power_ups_are_read(tmp_path):
    spec = spec_of(tmp_path)
    grid = sizing.mirror_spec(spec)
    assert grid["degeneration_mv"] == (0.0, 250.0) and grid["filter_count"] == 1 and grid["power_up_periods"] > 0
    assert sizing.mirror_corners(spec) == (("tt", 27),)


@pytest.mark.parametrize("old, new, match", [
    ("lengths_um = [1.0]", "lengths_um = [0.0]", "not positive"),
    ("degeneration_mv = [0, 250]", "degeneration_mv = [-50, 250]", "not positive"),
    ("moscap_count = 1\n", "", "moscap_count"),
    ("filter_w_um = 0.5", "filter_w_um = 0", "filter_w_um")])
def test_a_missing_or_garbled_mirror_size_fails(tmp_path, old, new, match):
    with pytest.raises((sizing.SizingError, SpecError), match=match):
        sizing.mirror_spec(spec_of(tmp_path, old, new))


@pytest.mark.parametrize("value", ['[["tt", 28]]', '[["nokit", 27]]', '["tt", 27]', "[]"])
def test_power_ups_off_the_sizings_corners_fail(tmp_path, value):
    spec = spec_of(tmp_path, 'power_ups = [["tt", 27]]\n\n[budget]', f"power_ups = {value}\n\n[budget]")
    with pytest.raises(sizing.SizingError, match="power_ups"):
        sizing.mirror_corners(spec)
