import re

import pytest

from conftest import CASES
from tubrik.kit import Kit
from tubrik.size.candidate import Inverter, Stack
from tubrik.size.lock import (FULL_CYCLES, LockError, LockRun, full_cycles, mc_corner, mc_lock, run_sample,
                               sample_deck, sample_result, summary, write_samples)
from tubrik.size.stack import BiasPoint, Coupling, deck_head, stack_netlist

INV = Inverter(2, 1, 0.15, 0.15)
STACK = Stack(2, 2, 3, INV, "dnw")
SAMPLE_LOG = CASES / "lock" / "sample_2x2.out"


def log_with(**figures):
    """The captured 2 x 2 sample's output with some figures replaced (name = number lines)."""
    text = SAMPLE_LOG.read_text()
    for name, value in figures.items():
        pattern = rf"^{name}\s*=.*$"
        assert len(re.findall(pattern, text, re.M)) == 1, name
        text = re.sub(pattern, f"{name} = {value}", text, flags=re.M)
    return text


def periods(values, late=None, **more):
    """Output with these ring periods (and later-half periods), spreads and locked as the deck would print them."""
    late = late or values
    figures = {f"period_r{ring}_ns": value for ring, value in enumerate(values, start=1)}
    figures.update({f"late_r{ring}_ns": value for ring, value in enumerate(late, start=1)})
    spread = 100 * (max(values) - min(values)) / min(values)
    spread_late = 100 * (max(late) - min(late)) / min(late)
    figures.update(spread_pct=f"{spread:.6e}", spread_late_pct=f"{spread_late:.6e}", locked=int(spread <= 0.5))
    figures.update(more)
    return log_with(**figures)


def phases(values_deg, **more):
    """Output with these phases of rings 2, 3 and 4, phase_deg their greatest size, and locked by the rule (the
    captured periods agree within 0.5 %)."""
    figures = {f"phase_r{ring}_deg": value for ring, value in enumerate(values_deg, start=2)}
    worst = max(abs(float(value)) for value in values_deg)
    figures.update(phase_deg=worst, locked=int(worst <= 30))
    figures.update(more)
    return log_with(**figures)


# ---------------------------------------------------------------------------------------------------------------
# SAMPLE OUTPUT


def test_captured_sample_reads():
    sample = sample_result(SAMPLE_LOG.read_text(), STACK, 11)
    assert sample.locked and sample.rings == 4 and sample.cycles == (99, 99, 99, 99)
    assert sample.spread_pct < 1e-3
    # by hand from the captured tb_r1 and tb_r4 (10 ps digits): 360 x 3.22 ns / 99.5387 ns = 11.646 degrees
    assert sample.phases_deg == (3.508185, 7.233371, 11.64573)
    assert sample.phase_deg == pytest.approx(360 * (12907.54 - 12904.32) / 99.5387, abs=0.05)


@pytest.mark.parametrize("values, locked", [
    ((100, 100, 100, 100.5), True),     # 0.5 %: at the limit
    ((100, 100, 100, 100.502), False),  # 0.502 %: just past
    ((100, 100.501, 100.501, 100.501), False),  # 0.501 % of the least period, 0.4991 % of the mean: past
])
def test_spread_either_side_of_the_limit(values, locked):
    sample = sample_result(periods(values), STACK, 11)
    assert sample.locked is locked
    assert sample.spread_pct == pytest.approx(100 * (max(values) - min(values)) / min(values))


@pytest.mark.parametrize("values, spread_pct", [
    ((100.6, 100, 100.2, 100.1), 0.6), ((100.1, 100.2, 100, 100.6), 0.6),
    ((99.4, 100, 99.8, 99.9), 0.6 / 99.4 * 100), ((99.9, 99.8, 100, 99.4), 0.6 / 99.4 * 100)])
def test_unequal_periods_in_both_orders(values, spread_pct):
    # the greatest or the least period first or last: 0.6 ns over the least, not locked
    sample = sample_result(periods(values), STACK, 11)
    assert not sample.locked and sample.spread_pct == pytest.approx(spread_pct, rel=1e-9)


def test_late_spread_is_read_apart_from_the_whole():
    sample = sample_result(periods((100, 100, 100, 100), late=(100, 100, 100, 100.2)), STACK, 11)
    assert sample.locked and sample.spread_pct == 0
    assert sample.spread_late_pct == pytest.approx(0.2, rel=1e-9)


NO_PHASE = dict(phase_r2_deg=-1, phase_r3_deg=-1, phase_r4_deg=-1, phase_deg=-1)


def test_a_ring_with_too_few_crossings_gives_locked_0():
    text = log_with(period_r3_ns="3.000000e+03", late_r3_ns="3.000000e+03", cyc_r3=3, rings=3, spread_pct=-1,
                    spread_late_pct=-1, locked=0, **NO_PHASE)
    sample = sample_result(text, STACK, 11)
    assert not sample.locked and sample.rings == 3 and sample.spread_pct is None
    assert sample.phase_deg is None and sample.phases_deg is None


def test_a_still_ring_gives_locked_0():
    text = log_with(period_r2_ns=0, late_r2_ns=0, cyc_r2=0, rings=3, spread_pct=-1, spread_late_pct=-1, locked=0,
                    **NO_PHASE)
    sample = sample_result(text, STACK, 11)
    assert not sample.locked and sample.rings == 3 and sample.cycles[1] == 0 and sample.phase_deg is None


def test_rings_slower_than_half_the_nominal_oscillate_but_do_not_lock():
    # 20 periods in a window of 100 nominal ones: the rings oscillate (rings = 4) and agree, but fewer than 50
    # periods of each are no window for the lock row
    figures = {f"cyc_r{ring}": 20 for ring in range(1, 5)}
    sample = sample_result(periods((500, 500, 500, 500), **figures, locked=0), STACK, 11)
    assert sample.rings == 4 and sample.spread_pct == 0 and not sample.locked


# ---------------------------------------------------------------------------------------------------------------
# RING PHASES


@pytest.mark.parametrize("values_deg", [(-180, 0, 0), (180, 0, 0), (0, -180, -180), (171, 15, -137)])
def test_rings_opposed_with_equal_periods_do_not_lock(values_deg):
    # a ring (or a level) in antiphase, and a slow mode of four coupled rings, all of spread 0
    sample = sample_result(phases(values_deg, **{f"period_r{ring}_ns": 759.0 for ring in range(1, 5)},
                                  **{f"late_r{ring}_ns": 759.0 for ring in range(1, 5)}, spread_pct=0,
                                  spread_late_pct=0, locked=0), STACK, 11)
    assert sample.spread_pct == 0 and not sample.locked
    assert sample.phase_deg == max(abs(value) for value in values_deg)


@pytest.mark.parametrize("values_deg, locked", [
    ((0, 0, 29.9), True), ((0, 0, 30.1), False), ((0, 0, -29.9), True), ((0, 0, -30.1), False),
    ((-29.9, 0, 0), True), ((30.1, 0, 0), False)])
def test_phase_either_side_of_the_limit(values_deg, locked):
    sample = sample_result(phases(values_deg), STACK, 11)
    assert sample.locked is locked and sample.phase_deg == pytest.approx(abs(sum(values_deg)))


@pytest.mark.parametrize("values_deg, worst_deg", [
    ((-25, 5, 10), 25), ((10, 5, -25), 25), ((25, -5, 10), 25), ((10, -5, 25), 25),
    ((-40, 5, 10), 40), ((10, 5, -40), 40)])
def test_unequal_phases_in_both_orders(values_deg, worst_deg):
    sample = sample_result(phases(values_deg), STACK, 11)
    assert sample.phase_deg == worst_deg and sample.locked is (worst_deg <= 30)
    assert sample.phases_deg == values_deg


@pytest.mark.parametrize("printed, reads", [("1.164763e+01", True), ("1.164783e+01", False),
                                             ("1.164383e+01", True), ("1.164363e+01", False)])
def test_phase_deg_within_its_rounding_of_the_greatest_phase(printed, reads):
    # 11.64573 printed for ring 4: phase_deg may differ by 0.002 degrees, a negative phase's lost seventh digit
    text = log_with(phase_deg=printed)
    if reads:
        assert sample_result(text, STACK, 11).phase_deg == float(printed)
    else:
        with pytest.raises(LockError, match="but the printed ring phases give 11.64573"):
            sample_result(text, STACK, 11)


def test_a_negative_phase_of_six_digits_reads():
    sample = sample_result(phases(("-1.79999e+02", 0, 0), phase_deg="1.799994e+02", locked=0), STACK, 11)
    assert sample.phases_deg[0] == -179.999 and sample.phase_deg == 179.9994


def test_a_phase_against_the_rule_of_locked_fails():
    with pytest.raises(LockError, match="but the figures give 0"):
        sample_result(phases((0, 0, 40), locked=1), STACK, 11)
    with pytest.raises(LockError, match="but the figures give 1"):
        sample_result(phases((0, 0, 20), locked=0), STACK, 11)


@pytest.mark.parametrize("values_deg", [(25, -40), (-40, 25)])
def test_study_names_the_greatest_phase_in_either_order(tmp_path, values_deg):
    run = LockRun(1.9e-7, 10.0, [sample_result(phases((0, 0, value)), STACK, 11) for value in values_deg])
    still = log_with(period_r2_ns=0, late_r2_ns=0, cyc_r2=0, rings=3, spread_pct=-1, spread_late_pct=-1, locked=0,
                     **NO_PHASE)
    run.samples.append(sample_result(still, STACK, 12))
    point = BiasPoint(1.9e-7, 10.0, (0.6, 1.2), 0.0, 0.0, 1, tmp_path, 1.0)
    assert "phase_max_deg = 40" in summary(run, point, {}) and "locked = 1" in summary(run, point, {})
    write_samples(tmp_path / "samples.tsv", run, "test")
    table = [line.split("\t") for line in (tmp_path / "samples.tsv").read_text().splitlines()[1:]]
    assert [row[table[0].index("phase_deg")] for row in table[1:]] == [str(abs(value)) for value in values_deg] + ["-"]


# ---------------------------------------------------------------------------------------------------------------
# WINDOW LENGTH


def test_full_count_is_half_the_window_rounded_up():
    assert FULL_CYCLES == 50 and full_cycles(100) == 50 and full_cycles(60) == 30 and full_cycles(61) == 31


@pytest.mark.parametrize("window_periods, cycles, locked", [(60, 30, True), (60, 29, False), (61, 30, False),
                                                            (100, 50, True), (100, 49, False)])
def test_full_count_follows_the_window(window_periods, cycles, locked):
    figures = {f"cyc_r{ring}": cycles for ring in range(1, 5)}
    sample = sample_result(log_with(**figures, locked=int(locked)), STACK, 11, window_periods=window_periods)
    assert sample.locked is locked


def test_deck_times_its_settle_and_window():
    deck = sample_deck(STACK, 10.0, 11, settle_periods=200, window_periods=60)
    assert "let t0 = 2e-05" in deck and "let tstop = 2.6e-05" in deck
    assert "if cyc_r4 > 29.5" in deck and "if cyc_r4 > 49.5" not in deck


@pytest.mark.parametrize("settle_periods, window_periods, message", [
    (30, 19, "window of 19"), (0, 100, "settle of 0"), (30, 60.5, "window of 60.5")])
def test_a_window_too_short_or_not_whole_fails(settle_periods, window_periods, message):
    with pytest.raises(LockError, match=re.escape(message)):
        sample_deck(STACK, 10.0, 11, settle_periods=settle_periods, window_periods=window_periods)
    sample_deck(STACK, 10.0, 11, settle_periods=1, window_periods=20)


GARBLED = {
    "garbled period": (dict(period_r2_ns="9.95384Se+01"), "not a number"),
    "nan period": (dict(period_r2_ns="nan"), "is nan"),
    "fractional count": (dict(cyc_r1="9.850000e+01"), "not a whole count"),
    "locked neither 0 nor 1": (dict(locked=2), "neither 0 nor 1"),
    "locked against its spread": (dict(spread_pct="6.000000e-01", locked=1), "but the printed periods give"),
    "rings against the crossings": (dict(cyc_r3=3), "but 3 rings have"),
    "spread printed without every ring": (dict(period_r3_ns=0, late_r3_ns=0, cyc_r3=0, rings=3), "not oscillating"),
    "period without crossings": (dict(cyc_r3=1, rings=3, spread_pct=-1, spread_late_pct=-1, locked=0),
                                 "1 window periods but period"),
    "garbled phase": (dict(phase_r3_deg="7.2333.71e+00"), "phase_r3_deg is not a number"),
    "phase_deg against the phases": (dict(phase_deg="1.264573e+01"), "but the printed ring phases give 11.64573"),
    "phase_deg of the least phase": (dict(phase_deg="3.508185e+00"), "but the printed ring phases give"),
    "phase out of range": (dict(phase_r2_deg="2.000000e+02", phase_deg="2.000000e+02", locked=0),
                           "outside -180 .. 180"),
    "phase printed without every ring": (dict(period_r3_ns=0, late_r3_ns=0, cyc_r3=0, rings=3, spread_pct=-1,
                                              spread_late_pct=-1, locked=0), "not oscillating: all -1"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_output_fails(case):
    figures, message = GARBLED[case]
    with pytest.raises(LockError, match=re.escape(message)):
        sample_result(log_with(**figures), STACK, 11)


def test_missing_line_fails():
    text = re.sub(r"^late_r4_ns\s*=.*\n", "", SAMPLE_LOG.read_text(), flags=re.M)
    with pytest.raises(LockError, match="late_r4_ns printed 0 times"):
        sample_result(text, STACK, 11)


def test_doubled_line_fails():
    text = SAMPLE_LOG.read_text() + "locked = 1.000000e+00\n"
    with pytest.raises(LockError, match="locked printed 2 times"):
        sample_result(text, STACK, 11)


@pytest.mark.parametrize("name", ["phase_r2_deg", "phase_r4_deg", "phase_deg"])
def test_missing_phase_line_fails(name):
    text = re.sub(rf"^{name}\s*=.*\n", "", SAMPLE_LOG.read_text(), flags=re.M)
    with pytest.raises(LockError, match=f"{name} printed 0 times"):
        sample_result(text, STACK, 11)


@pytest.mark.parametrize("name", ["phase_r3_deg", "phase_deg"])
def test_doubled_phase_line_fails(name):
    line = re.search(rf"^{name}\s*=.*\n", SAMPLE_LOG.read_text(), re.M).group(0)
    with pytest.raises(LockError, match=f"{name} printed 2 times"):
        sample_result(SAMPLE_LOG.read_text() + line, STACK, 11)


def test_output_of_another_stack_fails():
    # a 2 x 3 stack looks for ring 5 and 6
    with pytest.raises(LockError, match="period_r5_ns printed 0 times"):
        sample_result(SAMPLE_LOG.read_text(), Stack(2, 3, 3, INV), 11)


def test_unknown_corner_fails():
    with pytest.raises(LockError, match="nokit"):
        mc_corner(Kit(), "nokit")


# ---------------------------------------------------------------------------------------------------------------
# SOURCES OF KNOWN PERIOD


TWO_LEVELS = Stack(2, 1, 3, INV)


def sources(period2_ns, low2=0.6, high2=1.2, delay2_ns=3):
    """rail1 0.6 V, rail2 1.2 V; ring 1's node 1 a pulse of 100 ns over its rails, ring 2's of period2_ns."""
    return "\n".join([
        "* two rings' first nodes as pulses of known period, no models", "Vr1 rail1 0 0.6", "Vr2 rail2 0 1.2",
        "V1 r1_n1 0 PULSE(0 0.6 0 1n 1n 49n 100n)",
        f"V2 r2_n1 0 PULSE({low2} {high2} {delay2_ns:.6g}n 1n 1n 40n {period2_ns}n)", ".end", ""])


@pytest.mark.parametrize("period2_ns, locked", [(100.4, True), (100.6, False)])
def test_pulses_of_known_period(tmp_path, period2_ns, locked):
    # ring 2 delayed so that its 129th rise, its last in the window, falls on ring 1's last (12.9005 us): the
    # phase is 0 and the spread alone decides
    circuit = sources(period2_ns, delay2_ns=12900 - 128 * period2_ns)
    sample = run_sample(tmp_path, circuit, TWO_LEVELS, 10.0, 1)
    assert sample.phase_deg == pytest.approx(0, abs=0.1)
    assert sample.period_ns == (pytest.approx(100, rel=1e-5), pytest.approx(period2_ns, rel=1e-5))
    assert sample.spread_pct == pytest.approx(period2_ns - 100, rel=1e-3)
    assert sample.locked is locked
    # by hand: rising crossings of 0.3 V at k x 100 ns + 0.5 ns; the window 3 us .. 13 us holds k = 30 .. 129,
    # 100 crossings, 99 periods
    assert sample.cycles[0] == 99


def test_a_pulse_under_its_mid_rail_does_not_oscillate(tmp_path):
    # ring 2's node swings 0.6 .. 0.85 V, under the 0.9 V mid-point of its rails: no crossing, locked 0
    sample = run_sample(tmp_path, sources(100, 0.6, 0.85), TWO_LEVELS, 10.0, 1)
    assert sample.cycles[1] == 0 and sample.rings == 1 and not sample.locked


def test_a_longer_settle_and_shorter_window_count_their_periods(tmp_path):
    # by hand: settle 10 periods, window 1 us .. 5 us, rises at k x 100 ns + 0.5 ns for k = 10 .. 49: 39 periods
    sample = run_sample(tmp_path, sources(100, delay2_ns=0), TWO_LEVELS, 10.0, 1, settle_periods=10,
                        window_periods=40)
    assert sample.cycles == (39, 39) and sample.locked


def four_rings(delays_deg, start_ns):
    """Node 1 of four rings of a 2 x 2 stack as pulses of 100 ns over their rails, ring i delayed by delays_deg[i-1]
    of the period after ring 1's start_ns (the delay taken modulo the period)."""
    lines = ["* four rings' first nodes as pulses of one period at known phases, no models",
             "Vr1 rail1 0 0.6", "Vr2 rail2 0 1.2"]
    for ring, delay_deg in enumerate(delays_deg, start=1):
        low, high = (0, 0.6) if ring <= 2 else (0.6, 1.2)
        delay_ns = (start_ns + 100 * delay_deg / 360) % 100
        lines.append(f"V{ring} r{ring}_n1 0 PULSE({low} {high} {delay_ns:.6f}n 1n 1n 49n 100n)")
    return "\n".join(lines + [".end", ""])


@pytest.mark.parametrize("start_ns", [2, 95])
@pytest.mark.parametrize("delays_deg, worst_deg, locked", [
    ((0, 0, 25, -35), 35, False), ((0, 0, 25, -20), 25, True), ((0, 180, 0, 0), 180, False)])
def test_phases_of_pulses_at_known_delays(tmp_path, start_ns, delays_deg, worst_deg, locked):
    # ring 1 at 2 ns: ring 4's last rise comes 90.3 ns after ring 1's and wraps from +325 degrees; at 95 ns ring 3's
    # comes 93.1 ns before and wraps from -335
    sample = run_sample(tmp_path, four_rings(delays_deg, start_ns), STACK, 10.0, 1)
    assert sample.spread_pct == pytest.approx(0, abs=1e-3)
    assert sample.phases_deg[1:] == (pytest.approx(delays_deg[2], abs=0.5), pytest.approx(delays_deg[3], abs=0.5))
    assert abs(sample.phases_deg[0]) == pytest.approx(delays_deg[1], abs=0.5)
    assert sample.phase_deg == pytest.approx(worst_deg, abs=0.5) and sample.locked is locked


def test_an_ngspice_error_fails(tmp_path):
    circuit = sources(100).replace("Vr2 rail2 0 1.2", "X9 rail2 0 nokit_subckt")
    with pytest.raises(LockError, match="ngspice"):
        run_sample(tmp_path, circuit, TWO_LEVELS, 10.0, 1)


# ---------------------------------------------------------------------------------------------------------------
# A REAL MONTE CARLO RUN


def test_same_seed_repeats_and_another_differs(tmp_path):
    shared = Stack(1, 2, 3, INV)
    # a short settle and window: the seed, not the lock, is under test
    kwargs = dict(f_mhz=10.0, rail_v=(0.59,), jobs=2, settle_periods=20, window_periods=20)
    first = mc_lock(shared, None, 1.807e-7, samples=2, seed=11, out=tmp_path / "a", **kwargs)
    again = mc_lock(shared, None, 1.807e-7, samples=2, seed=11, out=tmp_path / "b", **kwargs)
    other = mc_lock(shared, None, 1.807e-7, samples=1, seed=13, out=tmp_path / "c", **kwargs)
    assert first.seeds == [11, 12] and other.seeds == [13]
    assert [sample.period_ns for sample in first.samples] == [sample.period_ns for sample in again.samples]
    assert first.samples[0].period_ns != first.samples[1].period_ns
    assert other.samples[0].period_ns not in [sample.period_ns for sample in first.samples]


def test_rings_locked_in_a_slow_mode_read_locked_and_only_their_frequency_shows_it():
    # 60 periods of 180 ns in the window of 100 nominal ones: the periods agree and the rings run in phase, so the
    # lock measure reads locked although the rings run at 0.56 of the nominal frequency; the study prints each
    # sample's frequency beside it
    figures = {f"cyc_r{ring}": 55 for ring in range(1, 5)}
    sample = sample_result(periods((180, 180, 180, 180), **figures), STACK, 11)
    assert sample.locked and sample.f_mhz == pytest.approx(1e3 / 180)


@pytest.mark.xfail(strict=True, reason="the coupled rings have more stable modes than the in-phase one: kicked at "
                   "staggered phases, 2 x 2 rings with a chain of 10 fF MIMs at the in-phase 10 MHz bias lock at "
                   "about 2.1 MHz; in tt_mm with staggered kicks 15 of 30 samples of that chain lock, 2 of 30 of the "
                   "grid")
def test_coupled_rings_kicked_at_staggered_phases_run_in_phase(tmp_path):
    kit = Kit()
    circuit = "\n".join(deck_head(kit, "tt", 27, "nominal 2 x 2 chain, staggered start")) + "\n" + stack_netlist(
        STACK, Coupling.chain(10, STACK), (0.5978, 1.1963), 1.9396e-7, start="staggered") + ".end\n"
    sample = run_sample(tmp_path, circuit, STACK, 10.0, 1)
    assert sample.f_mhz == pytest.approx(10, rel=0.05)


def test_a_kept_run_with_the_same_deck_and_circuit_is_read_again(tmp_path, monkeypatch):
    import tubrik.size.lock as lock_module
    deck = lock_module.sample_deck(STACK, 10.0, 11)
    (tmp_path / "deck.sp").write_text(deck)
    (tmp_path / "net.cir").write_text("circuit\n")
    (tmp_path / "run.log").write_text(SAMPLE_LOG.read_text())

    def no_run(folder, text):
        raise AssertionError("ngspice ran again")
    monkeypatch.setattr(lock_module, "run_deck", no_run)
    assert run_sample(tmp_path, "circuit\n", STACK, 10.0, 11, reuse=True).locked


@pytest.mark.parametrize("circuit, log_tail", [("another circuit\n", ""), ("circuit\n", "\nError: no such vector\n")])
def test_a_kept_run_of_another_circuit_or_with_an_error_runs_again(tmp_path, monkeypatch, circuit, log_tail):
    import tubrik.size.lock as lock_module
    (tmp_path / "deck.sp").write_text(lock_module.sample_deck(STACK, 10.0, 11))
    (tmp_path / "net.cir").write_text("circuit\n")
    (tmp_path / "run.log").write_text(SAMPLE_LOG.read_text() + log_tail)
    ran = []

    def fake_run(folder, text):
        ran.append(text)
        return SAMPLE_LOG.read_text()
    monkeypatch.setattr(lock_module, "run_deck", fake_run)
    run_sample(tmp_path, circuit, STACK, 10.0, 11, reuse=True)
    assert len(ran) == 1 and (tmp_path / "net.cir").read_text() == circuit


def test_without_reuse_a_kept_run_runs_again(tmp_path, monkeypatch):
    import tubrik.size.lock as lock_module
    (tmp_path / "deck.sp").write_text(lock_module.sample_deck(STACK, 10.0, 11))
    (tmp_path / "net.cir").write_text("circuit\n")
    (tmp_path / "run.log").write_text(SAMPLE_LOG.read_text())
    ran = []
    monkeypatch.setattr(lock_module, "run_deck", lambda folder, text: ran.append(text) or SAMPLE_LOG.read_text())
    run_sample(tmp_path, "circuit\n", STACK, 10.0, 11)
    assert len(ran) == 1
