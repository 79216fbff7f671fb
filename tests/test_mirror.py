import math
import re
from pathlib import Path

import numpy as np
import pytest

from conftest import CASES
from tubrik.devices.ngspice import run_deck
from tubrik.devices.sweep import OPTIONS
from tubrik.kit import Kit
from tubrik.netlist.cells import tub_mirror
from tubrik.netlist.noise_sources import BOLTZMANN_J_K, Q_C, Flicker
from tubrik.size import mirror
from tubrik.size.mirror import (Candidate, Check, DeviceOp, Judged, MirrorError, MirrorOp, PowerUp, RatioRow,
                                psd_parts)
from tubrik.size.stack import Mirror

POINT = CASES / "mirror" / "point.toml"
VT_V = BOLTZMANN_J_K * 300.15 / Q_C
FOUR_KT = 4 * BOLTZMANN_J_K * 300.15
QUIET = Flicker(0.0, 1.0, 1e-7, 1e-26)
SIZED = Mirror(4.0, 4.0, 15, 0.35, 20.0, 0.5, 20.0, 3, 10.0, 10.0, 1)


def one(id_a, gm_s, vds_v=1.0, gmb_s=0.0, gds_s=0.0, cgg_f=0.0, cgs_f=0.0, vgs_v=1.0):
    return DeviceOp(id_a, vgs_v, vds_v, gm_s, gmb_s, gds_s, cgg_f, cgs_f)


def mirror_op(p1, p2, moscap=None, filters=(), r1_ohm=0.0, r2_ohm=0.0, vsd_p2_v=0.5):
    return MirrorOp(27.0, p1, p2, moscap, filters, r1_ohm, r2_ohm, 0.5, 0.5, p2.id_a, vsd_p2_v)


# ---------------------------------------------------------------------------------------------------------------
# THE MODEL BY HAND


def test_plain_mirror_passes_p1s_shot_noise_by_the_square_of_its_gain():
    # no degeneration, no filter, capacitances nil: S = (gm2 / gm1)^2 2 q I1 + 2 q I2, coth(1 V / 2 Vt) = 1
    op = mirror_op(one(0.1e-6, 2e-6), one(1.5e-6, 3e-5))
    total = sum(psd_parts(op, {"P1": QUIET, "P2": QUIET}, 1e5).values())
    assert total == pytest.approx(2 * Q_C * (15 ** 2 * 0.1e-6 + 1.5e-6), rel=1e-9)


def test_degeneration_divides_p2s_noise_and_adds_its_resistors():
    # a2 R2 = 3e-5 * 1e5 = 3: P2's own over 16, R2's 4 kT / R2 times (3 / 4)^2
    op = mirror_op(one(0.1e-6, 2e-6), one(1.5e-6, 3e-5), r2_ohm=1e5)
    parts = psd_parts(op, {"P1": QUIET, "P2": QUIET}, 1e5)
    assert parts["p2"] == pytest.approx(2 * Q_C * 1.5e-6 / 16, rel=1e-9)
    assert parts["r2"] == pytest.approx(FOUR_KT / 1e5 * 9 / 16, rel=1e-9)
    # the gain from vbp is gm2 / 4, P1's diode 1 / gm1: P1 passes (3e-5 / 4 / 2e-6)^2 of its noise
    assert parts["p1"] == pytest.approx((3e-5 / 4 / 2e-6) ** 2 * 2 * Q_C * 0.1e-6, rel=1e-9)


def test_p1s_degeneration_reaches_vbp_as_its_thermal_noise():
    # R1 alone: v_bp = a1 R1 i_R1 / gm1 with a1 = gm1, so 4 kT R1 at vbp, times gm2^2 at the output
    op = mirror_op(one(0.1e-6, 2e-6), one(1.5e-6, 3e-5), r1_ohm=1e6)
    parts = psd_parts(op, {"P1": QUIET, "P2": QUIET}, 1e3)
    assert parts["r1"] == pytest.approx(FOUR_KT * 1e6 * 3e-5 ** 2, rel=1e-9)


def filtered_op():
    # Zd = 1 / gm1 = 0.5 MOhm, the filter 1 MOhm of one nfet at Vds = 0, 1 pF on vbp_lpf: a corner at 1 / (2 pi 1.5
    # MOhm 1 pF) = 106.1 kHz
    nfet = one(0.0, 0.0, vds_v=0.0, gds_s=1e-6)
    return mirror_op(one(0.1e-6, 2e-6), one(1.5e-6, 3e-5), moscap=one(0.0, 0.0, cgg_f=1e-12), filters=(nfet,))


def test_filter_halves_p1s_noise_at_its_corner():
    corner_hz = 1 / (2 * math.pi * 1.5e6 * 1e-12)
    op = filtered_op()
    low = psd_parts(op, {"P1": QUIET, "P2": QUIET}, 1.0)["p1"]
    assert psd_parts(op, {"P1": QUIET, "P2": QUIET}, corner_hz)["p1"] == pytest.approx(low / 2, rel=1e-6)
    assert low == pytest.approx(15 ** 2 * 2 * Q_C * 0.1e-6, rel=1e-6)


def test_filter_nfet_at_zero_vds_adds_four_kt_over_gds_behind_the_same_corner():
    op = filtered_op()
    # 4 kT gds as a current is 4 kT / gds as a voltage; the series voltage meets the same low-pass
    assert mirror.white_a2_hz(op.filters[0], 27.0) == pytest.approx(FOUR_KT * 1e-6, rel=1e-6)
    part = psd_parts(op, {"P1": QUIET, "P2": QUIET}, 1.0)["filter"]
    assert part == pytest.approx(3e-5 ** 2 * FOUR_KT / 1e-6, rel=1e-6)


def test_white_law_at_ten_vt_is_shot_noise_times_coth_five():
    device = one(1e-7, 1e-6, vds_v=10 * VT_V)
    assert mirror.white_a2_hz(device, 27.0) == pytest.approx(2 * Q_C * 1e-7 * 1.0000908, rel=1e-5)


def test_flicker_follows_the_square_of_the_current_over_f():
    op = mirror_op(one(0.1e-6, 2e-6), one(1.5e-6, 3e-5))
    with_flicker = psd_parts(op, {"P1": QUIET, "P2": Flicker(1e-8, 1.0, 1e-6, 1e-26)}, 1e4)["p2"]
    assert with_flicker - 2 * Q_C * 1.5e-6 == pytest.approx(1e-8 * 1.5e-6 ** 2 / 1e4, rel=1e-9)


def test_phase_noise_of_the_term_by_hand():
    # (10 MHz 0.9 / 100 kHz)^2 (0.5 2 q I) / (2 I^2) = 8100 q 0.5 / I at I = 1.69 uA
    current = 1.69e-6
    expected = 10 * math.log10(8100 * Q_C * 0.5 / current)
    assert mirror.pn_dbc(10e6, 0.9, current, 2 * Q_C * current * 0.5, 1e5) == pytest.approx(expected, abs=1e-9)
    assert expected == pytest.approx(-94.16, abs=0.01)


@pytest.mark.parametrize("args", [(10e6, 0.9, 1.69e-6, -1e-25, 1e5), (10e6, 0.0, 1.69e-6, 1e-25, 1e5),
                                  (10e6, 0.9, 0.0, 1e-25, 1e5)])
def test_a_term_of_a_negative_or_nil_input_fails(args):
    with pytest.raises(MirrorError):
        mirror.pn_dbc(*args)


def test_sensitivity_of_the_reviews_biases():
    assert mirror.sensitivity(27.9e-9, 106.2e-9, 3.0, 10.0) == pytest.approx(0.90, abs=0.005)


def test_sensitivity_of_biases_given_the_wrong_way_round_fails():
    with pytest.raises(MirrorError, match="do not rise"):
        mirror.sensitivity(106.2e-9, 27.9e-9, 3.0, 10.0)


def test_terms_add_as_powers():
    assert mirror.total_dbc(-90.0, -90.0) == pytest.approx(-90.0 + 10 * math.log10(2), abs=1e-9)


# ---------------------------------------------------------------------------------------------------------------
# THE MODEL AGAINST .noise


def test_term_against_ngspice_noise_of_the_mirror_with_its_filter(tmp_path):
    point = mirror.read_point(POINT)
    found = mirror.check(Kit(), point["mirror"], point["bias_a"], point["out_v"], point["corner"], point["temp_c"],
                         tmp_path)
    offs = {f_hz: found.off_db(f_hz) for f_hz in mirror.CHECK_HZ}
    assert found.agrees, offs
    # a factor of 2 in S_I either way fails at every frequency
    for factor in (2.0, 0.5):
        doubled = Check({f_hz: value * factor for f_hz, value in found.model.items()}, found.simulated, tmp_path)
        assert all(abs(doubled.off_db(f_hz)) > mirror.CHECK_DB for f_hz in mirror.CHECK_HZ)
    # the degeneration strings' thermal noise is in the .noise run beside the kit's bars
    deck = (tmp_path / "noise" / "deck.sp").read_text()
    assert re.search(r"^Rth1 vdd xn\.s1 ", deck, re.M) and re.search(r"^Gth2 vdd xn\.s2 vdd xn\.s2 -", deck, re.M)


@pytest.mark.parametrize("offs, worst", [((0.3, -1.2, 0.8), -1.2), ((-0.3, 1.2, -0.8), 1.2)])
def test_check_reports_the_frequency_furthest_off_in_either_sense(offs, worst):
    simulated = {f_hz: 1e-24 for f_hz in mirror.CHECK_HZ}
    model = {f_hz: 1e-24 * 10 ** (off / 10) for f_hz, off in zip(mirror.CHECK_HZ, offs)}
    assert Check(model, simulated, Path(".")).worst_db == pytest.approx(worst, abs=1e-9)


@pytest.mark.parametrize("off_db, agrees", [(1.49, True), (1.51, False), (-1.51, False)])
def test_check_just_past_its_limit(off_db, agrees):
    simulated = {f_hz: 1e-24 for f_hz in mirror.CHECK_HZ}
    model = dict(simulated)
    model[1e5] = 1e-24 * 10 ** (off_db / 10)
    assert Check(model, simulated, Path(".")).agrees is agrees


@pytest.mark.parametrize("text", ["", "1e4 1e-12\n", "1e4 1e-12 3\n" * 12, "1e4 nan\n" * 12])
def test_a_garbled_or_short_noise_spectrum_fails(tmp_path, text):
    (tmp_path / "noise.dat").write_text(text)
    with pytest.raises(MirrorError):
        mirror.read_noise(tmp_path / "noise.dat")


def test_a_missing_noise_spectrum_fails(tmp_path):
    with pytest.raises(MirrorError, match="unreadable"):
        mirror.read_noise(tmp_path / "none.dat")


def test_a_point_file_without_its_point_fails(tmp_path):
    path = tmp_path / "point.toml"
    path.write_text(POINT.read_text().split("[point]")[0])
    with pytest.raises(MirrorError, match="unreadable"):
        mirror.read_point(path)


# ---------------------------------------------------------------------------------------------------------------
# OPERATING POINTS


def test_operating_point_figures_are_read_per_mirror_and_temperature():
    log = "mirror: c0 27 out_a = 1.5e-06\nmirror: c0 -40 out_a = 1.6e-06\nother line\n"
    assert mirror.op_figures(log) == {("c0", 27.0): {"out_a": 1.5e-6}, ("c0", -40.0): {"out_a": 1.6e-6}}


def test_a_figure_that_is_not_a_number_fails():
    with pytest.raises(MirrorError, match="not a number"):
        mirror.op_figures("mirror: c0 27 out_a = nan\n")


def test_a_mirror_without_its_figures_fails():
    instance = mirror.Instance("c0", SIZED, {27.0: 1e-7}, {27.0: 0.8})
    with pytest.raises(MirrorError, match="figure"):
        mirror.mirror_op({("c0", 27.0): {"out_a": 1.5e-6}}, instance, 27.0)
    with pytest.raises(MirrorError, match="no figures"):
        mirror.mirror_op({}, instance, 27.0)


def test_an_output_above_the_supply_is_refused():
    instance = mirror.Instance("c0", SIZED, {27.0: 1e-7}, {27.0: 1.9})
    with pytest.raises(MirrorError, match="output"):
        mirror.op_deck(Kit(), "tt", [instance], (27.0,), "test")


def test_the_reference_bars_give_a_length_for_a_resistance():
    # 2 kOhm at 2 um, 50 kOhm at 50 um, both at 1 uA: 1 kOhm a um, so 30 kOhm is 30 um
    log = "bar: 0 = 0.002\nbar: 1 = 0.05\n"
    assert mirror.bar_lengths_um(log, 0.35, 1e-6, {"a": 3e4}) == {"a": 30.0}
    with pytest.raises(MirrorError, match="under"):
        mirror.bar_lengths_um(log, 0.35, 1e-6, {"a": 1.9e3})


@pytest.mark.parametrize("log", ["bar: 0 = 0.01\n", "bar: 0 = 0.05\nbar: 1 = 0.01\n", "bar: 0 = x\nbar: 1 = 0.05\n"])
def test_missing_falling_or_garbled_reference_bars_fail(log):
    with pytest.raises(MirrorError):
        mirror.bar_lengths_um(log, 0.35, 1e-6, {"a": 3e4})


# ---------------------------------------------------------------------------------------------------------------
# THE PICK


def judged(name, degeneration_mv, under_db, vsd_p2_v=0.5, l_um=4.0):
    """A candidate whose P2 at the edge needs 2 * 0.1 / 2 = 0.1 V and 4 Vt of 0.08 V."""
    candidate = Candidate(l_um, 4.0, degeneration_mv)
    op = mirror_op(one(1e-7, 2e-6), one(1e-6, 2e-5), vsd_p2_v=vsd_p2_v)
    return Judged(candidate, Mirror(4.0, l_um, 15), op, op, {}, {1e5: -100.0, 1e6: -120.0},
                  {1e5: -100.0 + under_db, 1e6: -120.0 + under_db + 5}, 0.08)


@pytest.mark.parametrize("vsd_mv, fits", [(180.5, True), (179.5, False)])
def test_headroom_just_past_saturation_and_four_vt(vsd_mv, fits):
    assert judged("a", 100, 5.0, vsd_p2_v=vsd_mv / 1000).fits is fits


def test_under_the_rings_is_read_where_the_term_lies_least():
    one_judged = judged("a", 100, 5.0)
    assert one_judged.under_db == pytest.approx(5.0)
    one_judged.rings = {1e6: -120.0 + 2.0, 1e5: -100.0 + 7.0}
    assert one_judged.under_db == pytest.approx(2.0)


@pytest.mark.parametrize("under_db, meets", [(3.01, True), (2.99, False)])
def test_margin_under_the_rings_just_past_three_db(under_db, meets):
    assert judged("a", 100, under_db).meets is meets


def test_the_pick_is_the_least_gate_in_either_order():
    long, short = judged("a", 150, 6.0, l_um=8.0), judged("b", 250, 3.5, l_um=2.0)
    assert mirror.chosen([long, short]) is short and mirror.chosen([short, long]) is short


def test_the_pick_among_equal_gates_is_the_least_degeneration_in_either_order():
    a, b, c = judged("a", 250, 6.0), judged("b", 150, 3.5), judged("c", 100, 2.0)
    assert mirror.chosen([a, b, c]) is b and mirror.chosen([c, b, a]) is b


def test_a_quiet_candidate_off_the_headroom_is_not_picked():
    quiet, fitting = judged("a", 100, 6.0, vsd_p2_v=0.1), judged("b", 250, 4.0)
    assert mirror.chosen([quiet, fitting]) is fitting


def test_where_none_meets_the_margin_the_best_fitting_is_kept_in_either_order():
    a, b = judged("a", 250, 2.5), judged("b", 300, 1.0)
    assert mirror.chosen([a, b]) is None
    assert mirror.best_fitting([a, b]) is a and mirror.best_fitting([b, a]) is a


def test_the_limit_is_the_headroom_where_only_off_headroom_candidates_are_quiet_enough():
    quiet, fitting = judged("a", 300, 6.0, vsd_p2_v=0.1), judged("b", 100, 1.0)
    assert "headroom limits it" in mirror.limit_text([quiet, fitting], fitting)
    assert "the grid" in mirror.limit_text([fitting], fitting)


# ---------------------------------------------------------------------------------------------------------------
# DC AGAINST THE SAME MIRROR WITHOUT ITS FILTER


def row(corner, off_pct):
    return RatioRow(corner, 27, 1e-7, 0.8, 1e-6 * (1 + off_pct / 100), 1e-6, 0.5, 0.5)


@pytest.mark.parametrize("off_pct, within", [(1.999, True), (2.001, False), (-2.001, False)])
def test_ratio_just_past_two_percent(off_pct, within):
    assert row("tt", off_pct).within is within


def test_the_worst_ratio_is_picked_in_either_order_and_sense():
    small, large = row("tt", 0.5), row("ss", -1.5)
    assert mirror.worst_ratio([small, large]) is large and mirror.worst_ratio([large, small]) is large


def test_no_ratio_to_judge_fails():
    with pytest.raises(MirrorError, match="no corner point"):
        mirror.worst_ratio([])


def test_a_leak_on_vbp_lpf_moves_the_ratio_as_a_second_simulation_does(tmp_path):
    # a 100 MOhm leak from the filtered mirror's vbp_lpf to VSS, in the pair's deck and in two decks of one mirror
    kit, bias_a, out_v = Kit(), 0.1125e-6, 0.85
    rows = mirror.dc_ratio(kit, SIZED, {("tt", 27): (bias_a, out_v)}, tmp_path / "pair", 1,
                           extra="Rleak lpf_f 0 1e8")
    text = tub_mirror(SIZED.design(), "test")

    def alone(folder, gate, leak):
        log = run_deck(tmp_path / folder, "\n".join([
            "* one mirror", f".lib {kit.models} tt", ".temp 27", f".option {OPTIONS}", "Vdd vdd 0 dc 1.8", text,
            f"Ib vbp 0 dc {bias_a}", f"X1 vbp {gate} out vdd 0 tub_mirror", f"Vo o 0 dc {out_v}", "Vs o out 0",
            leak, ".control", "op", "print -i(Vs)", ".endc", ".end", ""]))
        return float(re.search(r"^-i\(vs\) = (\S+)", log, re.M)[1])

    expected = 100 * (alone("leak", "lpf", "Rleak lpf 0 1e8") / alone("plain", "vbp", "") - 1)
    assert expected > 0.5
    assert rows[0].off_pct == pytest.approx(expected, abs=0.01)
    assert abs(mirror.dc_ratio(kit, SIZED, {("tt", 27): (bias_a, out_v)}, tmp_path / "bare", 1)[0].off_pct) < 0.01


def test_a_mirror_without_a_filter_has_no_ratio_to_hold():
    with pytest.raises(MirrorError, match="no filter"):
        mirror.dc_ratio(Kit(), Mirror(4.0, 1.0, 15), {("tt", 27): (1e-7, 0.8)}, Path("."), 1)


# ---------------------------------------------------------------------------------------------------------------
# POWER-UP


def record(tau_s, stop_s=200e-6, step_s=2e-9, final_a=1e-6):
    time_s = np.arange(0, stop_s + step_s / 2, step_s)
    return time_s, final_a * (1 - np.exp(-time_s / tau_s))


def test_settle_of_a_first_order_rise_is_tau_times_ln_100():
    time_s, current = record(10e-6)
    final, settle = mirror.settle_s(time_s, current, 0.1e-6)
    assert final == pytest.approx(1e-6, rel=1e-9)
    # a period's mean is off by tau / T exp(-k T / tau) (1 - exp(-T / tau)): 1 % within a period of tau ln 100
    assert settle == pytest.approx(10e-6 * math.log(100), abs=0.15e-6)


def test_a_rise_slower_than_half_the_record_has_no_settle():
    time_s, current = record(25e-6)
    assert mirror.settle_s(time_s, current, 0.1e-6)[1] is None


@pytest.mark.parametrize("step, settle_us", [(1.011, 50.0), (1.009, 0.0)])
def test_settle_of_a_step_just_past_one_percent(step, settle_us):
    time_s = np.arange(0, 200e-6 + 1e-9, 2e-9)
    current = np.where(time_s < 50e-6, 1e-6 * step, 1e-6)
    assert mirror.settle_s(time_s, current, 0.1e-6)[1] == pytest.approx(settle_us * 1e-6, abs=1e-9)


@pytest.mark.parametrize("change", ["nan", "backwards", "short"])
def test_a_garbled_or_short_record_fails(change):
    time_s, current = record(10e-6)
    if change == "nan":
        current[100] = np.nan
    elif change == "backwards":
        time_s[100] = time_s[98]
    else:
        time_s, current = time_s[:500], current[:500]
    with pytest.raises(MirrorError):
        mirror.settle_s(time_s, current, 0.1e-6)


def test_a_missing_or_garbled_record_file_fails(tmp_path):
    with pytest.raises(MirrorError, match="unreadable"):
        mirror.read_record(tmp_path / "none.dat")
    (tmp_path / "pu.dat").write_text("1e-9 2e-6 3\n")
    with pytest.raises(MirrorError):
        mirror.read_record(tmp_path / "pu.dat")


def test_settle_counts_round_up_and_an_unsettled_one_has_none():
    settled = PowerUp("tt", 27, 1e-7, 1e-6, 20.01e-6, 200e-6, Path("."))
    assert settled.periods(10e6) == 201 and settled.periods(3e6) == 61
    assert PowerUp("tt", 27, 1e-7, 1e-6, 20e-6, 200e-6, Path(".")).periods(10e6) == 200
    with pytest.raises(MirrorError, match="did not settle"):
        PowerUp("tt", 27, 1e-7, 1e-6, None, 200e-6, Path(".")).periods(10e6)


def test_a_power_up_without_the_feeds_sense_source_fails(tmp_path):
    with pytest.raises(MirrorError, match="Vfeed"):
        mirror.power_up("* no feed\n.end\n", "tt", 27, 1e-7, 10e6, 100, tmp_path)


# ---------------------------------------------------------------------------------------------------------------
# THE DOC'S SECTION


def doc_section(met: bool, settle_s):
    from types import SimpleNamespace

    from tubrik.size.report import mirror_lines
    pick = judged("a", 300, 2.0 if not met else 4.0)
    pick.mirror = SIZED
    found = Check({f_hz: 1e-24 for f_hz in mirror.CHECK_HZ}, {f_hz: 1e-24 for f_hz in mirror.CHECK_HZ}, Path("c"))
    sizing = mirror.Sizing([pick], pick, met, "" if met else mirror.limit_text([pick], pick), found, 1.8e-6, 0.9,
                           10e6, ("ss", -40), 2.1e-6, 0.9, 0.8, Path("m"))
    step = SimpleNamespace(sizing=sizing, ratio_rows=[row("tt", 0.1), row("ss", -2.5)],
                           power_ups=[PowerUp("tt", 27, 1e-7, 1.8e-6, settle_s, 200e-6, Path("p"))],
                           power_up_periods=2000, rings=pick.rings, total={1e5: -85.0, 1e6: -110.0})
    spec = SimpleNamespace(limits=SimpleNamespace(pn_100k_max_dbc=-80.0), number=lambda *args: 6.0)
    return "\n".join(mirror_lines(SimpleNamespace(mirror=step, spec=spec,
                                                  judge=SimpleNamespace(targets_mhz=(3.0, 10.0)))))


def test_doc_section_of_a_met_pick_and_a_settled_power_up():
    text = doc_section(True, 20e-6)
    assert "The pick: P2 of 15 units of W 4 L 4" in text
    assert "| tt | 27 | 1.8000 | 20.0 | 200 | 60 |" in text
    # -85 dBc/Hz is 5 dB under -80: short of the 6 dB margin, said plainly; the worst DC point is outside 2 %
    assert "**the margin of 6 dB does not hold**" in text
    assert "The worst point, ss 27 C, lies -2.5000 % off: **outside** 2 %" in text


def test_doc_section_of_an_unmet_pick_and_an_unsettled_power_up():
    text = doc_section(False, None)
    assert "**No candidate lies 3 dB under the rings and fits the headroom.**" in text
    assert "No candidate of the grid lies 3 dB under the rings" in text
    assert "**not settled within 200 us**" in text
