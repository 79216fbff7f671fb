import math
import re

import pytest

from conftest import CASES
from tubrik.kit import NFET, PFET, Kit
from tubrik.netlist.cells import device
from tubrik.size import shifter
from tubrik.size.candidate import Inverter
from tubrik.size.shifter import (OPTIONS, Shifter, ShifterError, current_lines, deck, duty_lines, duty_range,
                                 point_figures, run_log, search_steps, window_lines)

RUN_LOG = CASES / "shifter" / "mid_tt.out"
RING = Inverter(2.0, 1.0, 0.15, 0.15)
# every size different, so that a device written with another's size or node shows
ODD = Shifter(0.5, 0.6, 0.17, 0.7, 0.8, 1.1, 0.9, 1.0, 0.35, 1.2, 1.3, 0.18)


def broken(tmp_path, source, old, new, name="case"):
    """A copy of a case file with one piece of its text replaced."""
    text = source.read_text()
    assert text.count(old) == 1, f"{old!r} is not once in {source.name}"
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


# --- NETLIST -------------------------------------------------------------------------------------------------------

def test_deck_holds_every_device_with_the_sizes_given():
    text = deck(ODD, RING, 0.6, 1e-7, "tt", 27)
    cards = {
        "P11": ("pm", "VREF", "VDD", "VDD", PFET, 0.7, 1.1), "P10": ("Y", "A", "pm", "VDD", PFET, 0.5, 0.17),
        "N3": ("Y", "A", "nm", "VSS", NFET, 0.6, 0.17), "N4": ("nm", "VREF", "VSS", "VSS", NFET, 0.8, 1.1),
        "PB1": ("mid", "A", "VDD", "VDD", PFET, 0.9, 0.35), "NB1": ("mid", "A", "VSS", "VSS", NFET, 1.0, 0.35),
        "PB2": ("Y", "mid", "VDD", "VDD", PFET, 1.2, 0.18), "NB2": ("Y", "mid", "VSS", "VSS", NFET, 1.3, 0.18)}
    for name, (drain, gate, source, body, model, w_um, l_um) in cards.items():
        card = device(name, drain, gate, source, body, model, w_um, l_um, 1)
        assert text.count(card + "\n") == 1, card
        assert f" w={w_um:g} l={l_um:g} m=1 ad=" in card
    # the ring's two cards and the shifter's eight, nothing else
    assert len(re.findall(r"^X\w+ \S+ \S+ \S+ \S+ sky130_fd_pr__[np]fet_01v8 ", text, re.M)) == 10


def test_deck_puts_the_shifter_on_its_own_supplies_behind_the_ring_node():
    text = deck(ODD, RING, 0.75, 9.88e-8, "ss", 27)
    for line in ("Xring ls_in n2 n3 top bot bot top tub_ring", "Vlow bot 0 dc 0.75", "Ib 0 top dc 9.88e-08",
                 "Vsinv vdd_sinv 0 dc 1.8", "Vbuf vdd_buf 0 dc 1.8", "Vref vref 0 dc 0",
                 "Xsinv ls_in sinv_out vref vdd_sinv 0 shifter_sinv", "Xbuf sinv_out clk vdd_buf 0 shifter_buf",
                 "Cclk clk 0 1e-14", "set num_threads=1", f".lib {Kit().models} ss"):
        assert text.count(line + "\n") == 1, line
    assert "Xring ls_in n2 n3 top bot 0 top tub_ring\n" in deck(ODD, RING, 0.75, 9.88e-8, "ss", 27, bodies="substrate")


@pytest.mark.parametrize("field, value, fails", [
    ("wn_starve_um", 0.41, True), ("wn_starve_um", 0.42, False),     # just under and at the kit's minimum width
    ("l_buf1_um", 0.149, True), ("l_buf1_um", 0.15, False),         # just under and at the minimum length
])
def test_device_under_the_kit_minimum_fails(field, value, fails):
    sizes = {**OPTIONS["mid"].__dict__, field: value}
    if fails:
        with pytest.raises(ShifterError, match="under the kit's minimum"):
            deck(Shifter(**sizes), RING, 0.6, 1e-7, "tt", 27)
    else:
        assert deck(Shifter(**sizes), RING, 0.6, 1e-7, "tt", 27)


@pytest.mark.parametrize("value", [0, -0.42, math.nan, "0.42", True])
def test_size_that_is_not_a_positive_number_fails(value):
    with pytest.raises(ShifterError, match="l_in_um"):
        Shifter(**{**OPTIONS["mid"].__dict__, "l_in_um": value})


def test_unknown_corner_fails():
    # sf is a corner of the kit, but not one of the sizing's
    with pytest.raises(ShifterError, match="unknown corner 'sf'"):
        deck(OPTIONS["mid"], RING, 0.6, 1e-7, "sf", 27)


def test_kit_that_is_not_on_this_machine_fails():
    from tubrik.kit import KitError
    with pytest.raises(KitError):
        Kit("nokit")


# --- MEASURES AGAINST HAND CALCULATIONS ---------------------------------------------------------------------------

# A trapezoid of 100 ns: 0 V until 0, 1.8 V from 10 to 30 ns, 0 V from 40 ns: above 0.9 V from 5 to 35 ns, 30 %.
TRAPEZOID = "PWL(0 0 10n 1.8 30n 1.8 40n 0 100n 0) r=0"
SWAPPED = "PWL(0 1.8 10n 0 30n 0 40n 1.8 100n 1.8) r=0"


def measure(tmp_path, circuit, control):
    text = "\n".join(["* shifter measure test", *circuit, ".control", "set num_threads=1",
                      "tran 0.5n 2.2u", *control, "quit 0", ".endc", ".end", ""])
    return run_log(tmp_path / "run", text)


@pytest.mark.parametrize("wave, ta, tb, duty_pct", [
    (TRAPEZOID, "105n", "2105n", 30.0),   # 20 whole periods, by hand 30 %
    (SWAPPED, "105n", "2105n", 70.0),     # its edges swapped: 70 %, never 30
    (TRAPEZOID, "107.5n", "132.5n", 100.0),  # a window inside the high part, its ends inside time steps
    (TRAPEZOID, "100n", "110n", 50.0),    # half a rising edge: above 0.9 V from 105 to 110 ns
])
def test_duty_measure_against_a_hand_calculation(tmp_path, wave, ta, tb, duty_pct):
    log = measure(tmp_path, [f"Vclk clk 0 {wave}"],
                  [f"let ta = {ta}", f"let tb = {tb}", *duty_lines("duty_pct", "clk", "ta", "tb"), "print duty_pct"])
    assert shifter.figure_values(log, ["duty_pct"])["duty_pct"] == pytest.approx(duty_pct, abs=0.05)


def test_supply_current_against_a_hand_calculation(tmp_path):
    # 1.8 V through 1 Mohm into a node at the trapezoid: mean (1.8 - 0.3 * 1.8) V / 1 Mohm = 1.26 uA delivered,
    # positive; a factor 2, the other sign or the load's own mean (0.54 uA) fail
    log = measure(tmp_path, ["Vsup sup 0 dc 1.8", "Rload sup x 1meg", f"Vx x 0 {TRAPEZOID}"],
                  ["let ta = 105n", "let tb = 2105n", *current_lines("sup_ua", "Vsup"), "print sup_ua"])
    assert shifter.figure_values(log, ["sup_ua"])["sup_ua"] == pytest.approx(1.26, rel=0.002)


def test_window_and_frequency_against_a_hand_calculation(tmp_path):
    # ls_in rises through n2 (0.9 V) at 5 ns + k x 100 ns: rise 10 at 905 ns, rise 30 at 2905 ns, 10 MHz
    log = measure(tmp_path, [f"Vls ls_in 0 {TRAPEZOID}", "Vn2 n2 0 dc 0.9"],
                  ["tran 0.5n 3.2u", *window_lines(10, 20), "let f_mhz = 1e-6 * fw", "let ta_ns = 1e9 * ta",
                   "print f_mhz", "print ta_ns"])
    got = shifter.figure_values(log, ["f_mhz", "ta_ns"])
    assert got["f_mhz"] == pytest.approx(10.0, rel=1e-4) and got["ta_ns"] == pytest.approx(905.0, abs=0.01)


# --- SEARCH ON A CIRCUIT OF KNOWN ANSWER --------------------------------------------------------------------------

def comparator_deck(sense: int, drive: str) -> str:
    """The search and measures on a bench of known answer: CLK is VDD where sense x (ls_in - vref) > 0, over a
    20 mV width (a few time steps, so that its edges are traced; a step between two time points read in steps of
    0.25 % of duty); the starved inverter's supply drives 1.8 Mohm (1 uA), the buffer's 1 Mohm into CLK."""
    circuit = ["* the shifter's search on a comparator", f"Vls ls_in 0 {drive}", "Vn2 n2 0 dc 0.95", "Vref vref 0 dc 0",
               f"Bclk clk 0 v = 0.9 * (1 + tanh({sense} * (v(ls_in) - v(vref)) / 0.02))",
               "Vsinv vdd_sinv 0 dc 1.8", "Rsinv vdd_sinv 0 1.8meg", "Vbuf vdd_buf 0 dc 1.8", "Rbuf vdd_buf clk 1meg"]
    return "\n".join(circuit + shifter.control_lines() + [".end", ""])


# a sawtooth from 0.55 V up to 1.35 V in 70 ns and back in 30 ns: above vref for (1.35 - vref) / 0.8 of the time,
# 50 % at 0.95 V, a slope of 100 % / 800 mV
SAWTOOTH = "PWL(0 0.55 70n 1.35 100n 0.55) r=0"


@pytest.mark.parametrize("sense", [1, -1])
def test_search_on_a_comparator_finds_the_hand_calculated_point(tmp_path, sense):
    got = point_figures(run_log(tmp_path / "run", comparator_deck(sense, SAWTOOTH)), "tt")
    assert got["vref_v"] == pytest.approx(0.95, abs=0.001)
    assert got["duty_pct"] == pytest.approx(50.0, abs=0.2)
    # duty falls with vref when CLK follows ls_in above it, rises when it follows it below: 0.125 % a mV
    assert got["slope_pct_mv"] == pytest.approx(-sense * 0.125, rel=0.02)
    assert got["f_mhz"] == pytest.approx(10.0, rel=1e-4)
    assert got["sinv_ua"] == pytest.approx(1.0, rel=0.002)
    # (1.8 V - mean CLK) / 1 Mohm at 50 %: 0.9 uA
    assert got["buf_ua"] == pytest.approx(0.9, rel=0.005)
    assert got["ls_min_v"] == pytest.approx(0.55, abs=0.002) and got["ls_max_v"] == pytest.approx(1.35, abs=0.002)


def test_search_that_cannot_reach_the_duty_window_fails_naming_corner_and_range(tmp_path):
    # a square drive with 1 ns edges, high 20 % of the time: the comparator gives 100 %, about 20 % or 0 %
    square = "PWL(0 0.6 1n 1.2 20n 1.2 21n 0.6 100n 0.6) r=0"
    log = run_log(tmp_path / "run", comparator_deck(1, square).replace("Vn2 n2 0 dc 0.95", "Vn2 n2 0 dc 0.9"))
    with pytest.raises(ShifterError, match=r"^ss: the vref search over 0-1\.8 V saw CLK's duty from 0 to 100 % .*"
                                           r"outside 45-55 %"):
        point_figures(log, "ss")


def test_slow_drive_lengthens_the_first_run_and_is_measured(tmp_path):
    # a 5 MHz sawtooth: 40 periods of the 10 MHz guess hold only 20 of its rises, so the first run is doubled
    slow = "PWL(0 0.55 140n 1.35 200n 0.55) r=0"
    log = run_log(tmp_path / "run", comparator_deck(1, slow))
    assert "the first run lengthened" in log
    got = point_figures(log, "tt")
    assert got["f_mhz"] == pytest.approx(5.0, rel=1e-4) and got["vref_v"] == pytest.approx(0.95, abs=0.001)


def test_drive_that_never_rises_fails_after_its_lengthened_runs(tmp_path):
    with pytest.raises(ShifterError, match=r"exit code 1; last said: shifter: step 0 at vref 0 V: the ring gave 0 "
                                           r"rises in .* s, 31 needed"):
        run_log(tmp_path / "run", comparator_deck(1, "dc 0.6"))


def test_ring_swinging_above_the_supply_is_refused(tmp_path):
    # level 2's bottom rail at 1.8 V: ls_in never reaches the starved inverter's threshold range, CLK sticks at
    # both rails of vref, and the point fails, naming the corner and the duty it saw
    with pytest.raises(ShifterError, match=r"tt: the vref search over 0-1\.8 V saw CLK's duty from 0 to 0 % in 2 "
                                           r"runs: both rails on one side of 50 %"):
        shifter.shifter_point(OPTIONS["mid"], RING, 1.8, 1e-7, "tt", 27, tmp_path / "run", echo=False)


def test_mid_tt_point_holds_in_a_second_simulation(tmp_path):
    # the committed run's point (option mid, tt 27 C, its bias) run again with vref forced at the search's answer and
    # 1 mV either side, on another time grid: duty, slope, currents and frequency agree; a factor 2 or a sign fails
    found = point_figures(RUN_LOG.read_text(), "tt")
    circuit = deck(OPTIONS["mid"], RING, 0.6, 1.00181e-07, "tt", 27)
    control = [".control", "set num_threads=1"]
    for tag, offset_v in (("lo", -0.001), ("at", 0.0), ("hi", 0.001)):
        control += [f"alter Vref dc = {found['vref_v'] + offset_v:.7g}", "tran 0.2n 4u uic",
                    *window_lines(10, 20), *duty_lines(f"duty_{tag}", "clk", "ta", "tb"), f"print duty_{tag}"]
        if tag == "at":
            control += [*current_lines("sinv_ua", "Vsinv"), *current_lines("buf_ua", "Vbuf"),
                        "let f_mhz = 1e-6 * fw", "print sinv_ua", "print buf_ua", "print f_mhz"]
        control.append("destroy all")
    text = circuit[:circuit.index(".control")] + "\n".join(control + ["quit 0", ".endc", ".end", ""])
    again = shifter.figure_values(run_log(tmp_path / "run", text),
                                  ["duty_lo", "duty_at", "duty_hi", "sinv_ua", "buf_ua", "f_mhz"])
    assert again["duty_at"] == pytest.approx(50.0, abs=0.5)
    assert (again["duty_hi"] - again["duty_lo"]) / 2 == pytest.approx(found["slope_pct_mv"], rel=0.25)
    assert again["sinv_ua"] == pytest.approx(found["sinv_ua"], rel=0.02)
    assert again["buf_ua"] == pytest.approx(found["buf_ua"], rel=0.02)
    assert again["f_mhz"] == pytest.approx(found["f_mhz"], rel=0.005)


# --- PARSING AND LIMITS --------------------------------------------------------------------------------------------

def test_run_output_gives_its_figures():
    got = point_figures(RUN_LOG.read_text(), "tt")
    assert (got["sinv_ua"], got["buf_ua"], got["vref_v"]) == (0.2847228, 0.2906491, 0.685226)


def test_run_output_missing_a_figure_fails(tmp_path):
    log = broken(tmp_path, RUN_LOG, "buf_ua = 2.906491e-01\n", "").read_text()
    with pytest.raises(ShifterError, match="buf_ua printed 0 times"):
        point_figures(log, "tt")


def test_run_output_with_a_garbled_figure_fails(tmp_path):
    log = broken(tmp_path, RUN_LOG, "sinv_ua = 2.847228e-01", "sinv_ua = 2.847Z28e-01").read_text()
    with pytest.raises(ShifterError, match="not a number"):
        point_figures(log, "tt")


def test_run_output_with_a_garbled_step_line_fails(tmp_path):
    log = broken(tmp_path, RUN_LOG, "step 3 vref_v 0.45 duty_pct 100 ", "step 3 vref_v 0.45 duty_pct 1OO ").read_text()
    with pytest.raises(ShifterError, match="garbled step line"):
        point_figures(log, "tt")


def test_run_output_without_steps_fails(tmp_path):
    log = "\n".join(line for line in RUN_LOG.read_text().splitlines() if not line.startswith("shifter: step"))
    with pytest.raises(ShifterError, match="no step"):
        point_figures(log, "tt")


@pytest.mark.parametrize("duty, fails", [
    ("5.500100e+01", True), ("5.499900e+01", False),     # just past and just inside 55 %
    ("4.499900e+01", True), ("4.500100e+01", False),     # just past and just inside 45 %
])
def test_duty_just_past_the_window_fails(tmp_path, duty, fails):
    log = broken(tmp_path, RUN_LOG, "duty_pct = 5.002630e+01", f"duty_pct = {duty}").read_text()
    if fails:
        with pytest.raises(ShifterError, match=r"^tt: the vref search .* saw CLK's duty from 0 to 100 % in 14 runs; "
                                               r"it ended at .* outside 45-55 %"):
            point_figures(log, "tt")
    else:
        assert point_figures(log, "tt")["duty_pct"] == float(duty)


def test_unbracketed_search_fails(tmp_path):
    log = broken(tmp_path, RUN_LOG, "bracketed = 1.000000e+00", "bracketed = 0.000000e+00").read_text()
    with pytest.raises(ShifterError, match="both rails on one side of 50 %"):
        point_figures(log, "tt")


@pytest.mark.parametrize("old, new, fails", [
    ("f_drift_pct = 1.408191e-04", "f_drift_pct = 5.010000e-01", True),
    ("f_drift_pct = 1.408191e-04", "f_drift_pct = 4.990000e-01", False),
    ("duty_drift_pct = 1.960545e-04", "duty_drift_pct = 1.001000e+00", True),
    ("duty_drift_pct = 1.960545e-04", "duty_drift_pct = 9.990000e-01", False),
])
def test_window_halves_apart_just_past_a_limit_fail(tmp_path, old, new, fails):
    log = broken(tmp_path, RUN_LOG, old, new).read_text()
    if fails:
        with pytest.raises(ShifterError, match="not settled"):
            point_figures(log, "tt")
    else:
        assert point_figures(log, "tt")


@pytest.mark.parametrize("duties", [(30.0, 70.0, 50.0), (70.0, 30.0, 50.0)])
def test_duty_range_is_least_and_greatest_in_either_order(duties):
    assert duty_range([(0.1 * index, duty, 1e7) for index, duty in enumerate(duties)]) == (30.0, 70.0)


def test_search_steps_read_back():
    steps = search_steps(RUN_LOG.read_text())
    assert len(steps) == 14 and steps[0] == (0.0, 100.0, 1.04385e7) and steps[1][:2] == (1.8, 0.0)


# --- UNTRUSTED RUNS --------------------------------------------------------------------------------------------------

def small_deck(tmp_path, control):
    text = "\n".join(["* shifter test deck", "V1 a 0 1", "R1 a 0 1k", ".control", *control, ".endc", ".end", ""])
    return run_log(tmp_path / "run", text)


def test_run_that_prints_an_ngspice_error_fails(tmp_path):
    with pytest.raises(ShifterError, match="ngspice printed"):
        small_deck(tmp_path, ["let z = 1 / 0", "quit 0"])


def test_run_that_quits_with_an_exit_code_fails_with_its_last_words(tmp_path):
    with pytest.raises(ShifterError, match="exit code 1; last said: shifter: the ring gave 3 rises"):
        small_deck(tmp_path, ['echo "shifter: the ring gave 3 rises"', "quit 1"])


def test_run_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ShifterError, match="did not run"):
        small_deck(tmp_path, ["quit 0"])


# --- BIAS TRIALS AND THE COMMAND -----------------------------------------------------------------------------------

def fake_points(monkeypatch, frequencies):
    """shifter_point replaced: each call gives the next frequency; the biases it was called with are kept."""
    biases = []

    def fake(shifter_, inverter, v_low_v, bias_a, corner, temp_c, out, *args):
        biases.append(bias_a)
        return {"f_mhz": frequencies[len(biases) - 1], "sinv_ua": 0.3}

    monkeypatch.setattr(shifter, "shifter_point", fake)
    return biases


@pytest.mark.parametrize("last_mhz, fails", [(9.79, True), (9.81, False), (10.21, True), (10.19, False)])
def test_bias_trials_ending_just_past_the_tolerance_fail(monkeypatch, tmp_path, last_mhz, fails):
    biases = fake_points(monkeypatch, [8.0, 9.0, last_mhz])
    if fails:
        with pytest.raises(ShifterError, match="after 3 bias trials, more than 2 % off 10 MHz"):
            shifter.point_at_frequency(OPTIONS["mid"], RING, 0.6, 1e-7, "tt", 27, tmp_path, 10.0)
    else:
        got = shifter.point_at_frequency(OPTIONS["mid"], RING, 0.6, 1e-7, "tt", 27, tmp_path, 10.0)
        assert got["trials"] == 3 and got["bias_ua"] == pytest.approx(1e6 * biases[2])
    # a slow ring gets more current: (10 / 8) ** (1 / 0.84), then the secant of the two trials
    assert biases[1] == pytest.approx(1e-7 * 1.25 ** (1 / 0.84))
    assert biases[2] > biases[1]


def test_bias_trials_stop_at_the_first_within_tolerance(monkeypatch, tmp_path):
    biases = fake_points(monkeypatch, [9.85, 5.0])
    got = shifter.point_at_frequency(OPTIONS["mid"], RING, 0.6, 1e-7, "tt", 27, tmp_path, 10.0)
    assert len(biases) == 1 and got["trials"] == 1 and got["bias_ua"] == pytest.approx(0.1)


def test_currents_of_corners_fail_together_naming_each_failed_corner(monkeypatch, tmp_path):
    def fake(shifter_, inverter, v_low_v, bias_a, corner, temp_c, out, *args):
        if corner == "ss":
            raise ShifterError(f"{out}: ss: the vref search over 0-1.8 V saw CLK's duty from 0 to 0 % in 2 runs")
        return {"f_mhz": 10.0, "v_low_v": v_low_v}

    monkeypatch.setattr(shifter, "shifter_point", fake)
    v_low = {"tt": 0.6, "ss": 0.75, "ff": 0.5}
    got = shifter.shifter_currents(OPTIONS["mid"], RING, v_low, 1e-7, corners=("ff", "tt"), out=tmp_path, kit=object())
    assert list(got) == ["ff", "tt"] and got["ff"]["v_low_v"] == 0.5 and got["tt"]["v_low_v"] == 0.6
    with pytest.raises(ShifterError, match=r"ss_27: ss: the vref search"):
        shifter.shifter_currents(OPTIONS["mid"], RING, v_low, 1e-7, out=tmp_path, kit=object())


def test_corner_without_a_bias_fails():
    with pytest.raises(ShifterError, match="bias not given for ff"):
        shifter.shifter_currents(OPTIONS["mid"], RING, 0.6, {"tt": 1e-7, "ss": 1e-7}, kit=object())


@pytest.mark.parametrize("argv", [["--bias-ua", "0.1", "-j", "0"], ["--bias-ua", "0.1", "--options", "nokit"],
                                  ["--bias-ua", "tt=0.1,ss=0.1", "--corners", "tt,ss,ff"]])
def test_command_refuses_bad_arguments(argv):
    with pytest.raises(SystemExit):
        shifter.main(argv)
