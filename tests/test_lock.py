import re

import pytest

from conftest import CASES
from tubrik.kit import Kit
from tubrik.size.candidate import Inverter, Stack
from tubrik.size.lock import LockError, mc_corner, mc_lock, run_sample, sample_result
from tubrik.size.stack import Coupling, deck_head, stack_netlist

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
    spread = 100 * (max(values) - min(values)) * len(values) / sum(values)
    spread_late = 100 * (max(late) - min(late)) * len(late) / sum(late)
    figures.update(spread_pct=f"{spread:.6e}", spread_late_pct=f"{spread_late:.6e}", locked=int(spread <= 0.5))
    figures.update(more)
    return log_with(**figures)


# ---------------------------------------------------------------------------------------------------------------
# Parsing a sample's output


def test_captured_sample_reads():
    sample = sample_result(SAMPLE_LOG.read_text(), STACK, 11)
    assert sample.locked and sample.rings == 4 and sample.cycles == (99, 99, 99, 99)
    assert sample.spread_pct < 1e-3


@pytest.mark.parametrize("values, locked", [
    ((100, 100, 100, 100.5), True),     # 0.49938 %: just inside
    ((100, 100, 100, 100.502), False),  # 0.50137 %: just past
])
def test_spread_either_side_of_the_limit(values, locked):
    sample = sample_result(periods(values), STACK, 11)
    assert sample.locked is locked
    assert sample.spread_pct == pytest.approx(100 * (max(values) - min(values)) * 4 / sum(values))


@pytest.mark.parametrize("values, spread_pct", [
    ((100.6, 100, 100.2, 100.1), 0.6 / 100.225 * 100), ((100.1, 100.2, 100, 100.6), 0.6 / 100.225 * 100),
    ((99.4, 100, 99.8, 99.9), 0.6 / 99.775 * 100), ((99.9, 99.8, 100, 99.4), 0.6 / 99.775 * 100)])
def test_unequal_periods_in_both_orders(values, spread_pct):
    # the greatest or the least period first or last: 0.6 ns over the mean, not locked
    sample = sample_result(periods(values), STACK, 11)
    assert not sample.locked and sample.spread_pct == pytest.approx(spread_pct, rel=1e-9)


def test_late_spread_is_read_apart_from_the_whole():
    sample = sample_result(periods((100, 100, 100, 100), late=(100, 100, 100, 100.2)), STACK, 11)
    assert sample.locked and sample.spread_pct == 0
    assert sample.spread_late_pct == pytest.approx(0.2 / 100.05 * 100, rel=1e-9)


def test_a_ring_with_too_few_crossings_gives_locked_0():
    text = log_with(period_r3_ns="3.000000e+03", late_r3_ns="3.000000e+03", cyc_r3=3, rings=3, spread_pct=-1,
                    spread_late_pct=-1, locked=0)
    sample = sample_result(text, STACK, 11)
    assert not sample.locked and sample.rings == 3 and sample.spread_pct is None


def test_a_still_ring_gives_locked_0():
    text = log_with(period_r2_ns=0, late_r2_ns=0, cyc_r2=0, rings=3, spread_pct=-1, spread_late_pct=-1, locked=0)
    sample = sample_result(text, STACK, 11)
    assert not sample.locked and sample.rings == 3 and sample.cycles[1] == 0


def test_rings_slower_than_half_the_nominal_oscillate_but_do_not_lock():
    # 20 periods in a window of 100 nominal ones: the rings oscillate (rings = 4) and agree, but fewer than 50
    # periods of each are no window for the lock row
    figures = {f"cyc_r{ring}": 20 for ring in range(1, 5)}
    sample = sample_result(periods((500, 500, 500, 500), **figures, locked=0), STACK, 11)
    assert sample.rings == 4 and sample.spread_pct == 0 and not sample.locked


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


def test_output_of_another_stack_fails():
    # a 2 x 3 stack looks for ring 5 and 6
    with pytest.raises(LockError, match="period_r5_ns printed 0 times"):
        sample_result(SAMPLE_LOG.read_text(), Stack(2, 3, 3, INV), 11)


def test_unknown_corner_fails():
    with pytest.raises(LockError, match="nokit"):
        mc_corner(Kit(), "nokit")


# ---------------------------------------------------------------------------------------------------------------
# The measure on sources of known period: the second calculation of the periods, the spread and locked


TWO_LEVELS = Stack(2, 1, 3, INV)


def sources(period2_ns, low2=0.6, high2=1.2):
    """rail1 0.6 V, rail2 1.2 V; ring 1's node 1 a pulse of 100 ns over its rails, ring 2's of period2_ns."""
    return "\n".join([
        "* two rings' first nodes as pulses of known period, no models", "Vr1 rail1 0 0.6", "Vr2 rail2 0 1.2",
        "V1 r1_n1 0 PULSE(0 0.6 0 1n 1n 49n 100n)",
        f"V2 r2_n1 0 PULSE({low2} {high2} 3n 1n 1n 40n {period2_ns}n)", ".end", ""])


@pytest.mark.parametrize("period2_ns, locked", [(100.4, True), (100.6, False)])
def test_pulses_of_known_period(tmp_path, period2_ns, locked):
    sample = run_sample(tmp_path, sources(period2_ns), TWO_LEVELS, 10.0, 1)
    assert sample.period_ns == (pytest.approx(100, rel=1e-5), pytest.approx(period2_ns, rel=1e-5))
    assert sample.spread_pct == pytest.approx(100 * (period2_ns - 100) * 2 / (100 + period2_ns), rel=1e-3)
    assert sample.locked is locked
    # by hand: rising crossings of 0.3 V at k x 100 ns + 0.5 ns; the window 3 us .. 13 us holds k = 30 .. 129,
    # 100 crossings, 99 periods
    assert sample.cycles[0] == 99


def test_a_pulse_under_its_mid_rail_does_not_oscillate(tmp_path):
    # ring 2's node swings 0.6 .. 0.85 V, under the 0.9 V mid-point of its rails: no crossing, locked 0
    sample = run_sample(tmp_path, sources(100, 0.6, 0.85), TWO_LEVELS, 10.0, 1)
    assert sample.cycles[1] == 0 and sample.rings == 1 and not sample.locked


def test_an_ngspice_error_fails(tmp_path):
    circuit = sources(100).replace("Vr2 rail2 0 1.2", "X9 rail2 0 nokit_subckt")
    with pytest.raises(LockError, match="ngspice"):
        run_sample(tmp_path, circuit, TWO_LEVELS, 10.0, 1)


# ---------------------------------------------------------------------------------------------------------------
# A real Monte Carlo run: the seed makes it


def test_same_seed_repeats_and_another_differs(tmp_path):
    shared = Stack(1, 2, 3, INV)
    kwargs = dict(f_mhz=10.0, rail_v=(0.59,), jobs=2)
    first = mc_lock(shared, None, 1.807e-7, samples=2, seed=11, out=tmp_path / "a", **kwargs)
    again = mc_lock(shared, None, 1.807e-7, samples=2, seed=11, out=tmp_path / "b", **kwargs)
    other = mc_lock(shared, None, 1.807e-7, samples=1, seed=13, out=tmp_path / "c", **kwargs)
    assert first.seeds == [11, 12] and other.seeds == [13]
    assert [sample.period_ns for sample in first.samples] == [sample.period_ns for sample in again.samples]
    assert first.samples[0].period_ns != first.samples[1].period_ns
    assert other.samples[0].period_ns not in [sample.period_ns for sample in first.samples]


def test_rings_locked_in_a_slow_mode_read_locked_and_only_their_frequency_shows_it():
    # 60 periods of 180 ns in the window of 100 nominal ones: the periods agree, so the lock measure reads locked
    # although the rings run at 0.56 of the nominal frequency; the study prints each sample's frequency beside it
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
