import math
import re

import numpy as np
import pytest
from scipy.signal import welch

from tubrik.devices.ngspice import run_deck
from tubrik.kit import Kit
from tubrik.netlist.cells import tub_inv
from tubrik.size import noise
from tubrik.size.candidate import Inverter, Stack
from tubrik.size.noise import (ALPHA, MIN_PERIODS, NoiseError, Q_C, SETTLE_PERIODS, period_jitter, pn_dbc,
                               pn_from_jitter_dbc, point_from_files, read_waveform, rising_crossings_s)

SMALL = Inverter(2.0, 1.0, 0.15, 0.15)
# tubrik.devices.headroom's 10 MHz point of W 2/1 L 0.15, tt 27 C (build/headroom/headroom.tsv): 0.090364 uA, 0.5917 V
HEADROOM_BIAS_A, HEADROOM_VRING_V = 0.090364e-6, 0.5917


# ---------------------------------------------------------------------------------------------------------- MODEL

def test_model_against_a_hand_calculation():
    # q f0^2 / (I df^2) = 1.602176634e-19 * 1e14 / (1e-7 * 1e10) = 1.602176634e-8, -77.953 dBc/Hz
    assert pn_dbc(10e6, 100e3, 100e-9) == pytest.approx(-77.9529, abs=1e-3)
    # the same through the period variance: sigma_T^2 = q / (I f0) = 1.602e-19 s^2, f0^3 sigma_T^2 / df^2
    assert noise.period_variance_s2(10e6, 100e-9) == pytest.approx(1.602176634e-19, rel=1e-9, abs=0)


def test_twice_the_current_is_three_db_lower():
    low, high = pn_dbc(10e6, 1e5, 100e-9), pn_dbc(10e6, 1e5, 200e-9)
    assert high - low == pytest.approx(-3.0103, abs=1e-3)


@pytest.mark.parametrize("rings, db", [(2, -3.0103), (4, -6.0206)])
def test_locked_rings_average_their_noise(rings, db):
    assert pn_dbc(10e6, 1e5, 100e-9, rings) - pn_dbc(10e6, 1e5, 100e-9) == pytest.approx(db, abs=1e-3)


def test_alpha_scales_the_linear_figure():
    assert pn_dbc(10e6, 1e5, 100e-9, alpha=0.5) - pn_dbc(10e6, 1e5, 100e-9) == pytest.approx(-3.0103, abs=1e-3)


def test_one_over_offset_squared():
    assert pn_dbc(10e6, 1e6, 100e-9) - pn_dbc(10e6, 1e5, 100e-9) == pytest.approx(-20.0, abs=1e-9)


def test_table_i_single_ring():
    # 94.7 nW / 225 mV = 420.89 nA at 10 MHz: 1.602e-19 * 1e14 / (4.2089e-7 * 1e10) = 3.8066e-9, -84.19 dBc/Hz;
    # the paper's -82.6 and -103.7 (section III, Table I): the model is 1.6 and 0.5 dB low
    assert noise.pn_table_i_dbc(1e5) == pytest.approx(-84.195, abs=0.01)
    assert noise.pn_table_i_dbc(1e5) - noise.TABLE_I_DBC[1e5] == pytest.approx(-1.59, abs=0.01)
    assert noise.pn_table_i_dbc(1e6) - noise.TABLE_I_DBC[1e6] == pytest.approx(-0.49, abs=0.01)


def test_bottom_plate_parasitic_raises_the_current_and_lowers_the_noise():
    # 5 fF a node and 1 fF of parasitic: 1.2 times the current at the same f0 and V, 10 log10(1.2) = 0.79 dB lower
    loaded = noise.ring_current_loaded_a(100e-9, 5e-15, 1e-15)
    assert loaded == pytest.approx(120e-9, rel=1e-12, abs=0)
    assert pn_dbc(10e6, 1e5, loaded) - pn_dbc(10e6, 1e5, 100e-9) == pytest.approx(-0.7918, abs=1e-3)
    assert noise.ring_current_loaded_a(100e-9, 5e-15, 0.0) == 100e-9


@pytest.mark.parametrize("call", [
    lambda: pn_dbc(10e6, 1e5, 0.0),
    lambda: pn_dbc(10e6, 1e5, -1e-7),
    lambda: pn_dbc(0.0, 1e5, 1e-7),
    lambda: pn_dbc(10e6, 0.0, 1e-7),
    lambda: pn_dbc(10e6, 1e5, 1e-7, 0),
    lambda: pn_dbc(10e6, 1e5, 1e-7, 1.5),
    lambda: pn_dbc(10e6, 1e5, 1e-7, alpha=0.0),
    lambda: pn_dbc(10e6, 1e5, 1e-7, alpha=float("nan")),
    lambda: noise.ring_current_loaded_a(1e-7, 5e-15, -1e-16),
    lambda: noise.ring_current_loaded_a(1e-7, 0.0, 1e-15),
])
def test_unphysical_input_fails(call):
    with pytest.raises(NoiseError):
        call()


# ------------------------------------------------------------------------------------------------ PERIOD JITTER

def jittered_crossings(count, period_s=100e-9, sigma_s=0.3e-9, drift=0.0, seed=7):
    """Crossing times whose periods are period_s (times 1 + drift over the run) plus white jitter of sigma_s."""
    rng = np.random.default_rng(seed)
    periods = period_s * (1 + drift * np.linspace(0, 1, count)) + rng.normal(0, sigma_s, count)
    return np.concatenate([[0.0], np.cumsum(periods)])


def test_period_jitter_of_known_white_jitter():
    got = period_jitter(jittered_crossings(SETTLE_PERIODS + 2000))
    assert got.periods == 2000
    assert got.f0_hz == pytest.approx(10e6, rel=1e-3)
    # 0.3 ns on 100 ns: f0^3 sigma^2 / df^2 = 1e21 * 9e-20 / 1e10 = 9e-9, -80.46 dBc/Hz; within 1 dB
    assert pn_from_jitter_dbc(1e7, 0.3e-9, 1e5) == pytest.approx(-80.458, abs=1e-3)
    assert pn_from_jitter_dbc(got.f0_hz, got.sigma_t_s, 1e5) == pytest.approx(-80.458, abs=1.0)
    assert 20 * math.log10(got.sigma_t_lag_s / 0.3e-9) == pytest.approx(0, abs=1.0)


def test_slow_drift_is_not_jitter():
    # a 1 % ramp of the period over the run alone is 0.29 ns rms; the trend taken out, 0.3 ns remains
    got = period_jitter(jittered_crossings(SETTLE_PERIODS + 2000, drift=0.01))
    assert 20 * math.log10(got.sigma_t_s / 0.3e-9) == pytest.approx(0, abs=1.0)


@pytest.mark.parametrize("periods, fails", [(MIN_PERIODS - 1, True), (MIN_PERIODS, False)])
def test_too_few_periods_fails(periods, fails):
    crossings = jittered_crossings(SETTLE_PERIODS + periods)
    if fails:
        with pytest.raises(NoiseError, match=f"{periods} periods after"):
            period_jitter(crossings)
    else:
        assert period_jitter(crossings).periods == periods


def test_a_glitch_crossing_fails():
    crossings = jittered_crossings(SETTLE_PERIODS + 400)
    crossings = np.sort(np.append(crossings, crossings[200] + 5e-9))
    with pytest.raises(NoiseError, match="glitch"):
        period_jitter(crossings)


def test_crossings_are_interpolated_between_points():
    time_s = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    # rises through 0 at 0.25 (from -1 to 3) and at 3.5 (from -2 to 2); falls at 2.5, not counted
    assert rising_crossings_s(time_s, [-1.0, 3.0, 1.0, -2.0, 2.0]) == pytest.approx([0.25, 3.5])


# ------------------------------------------------------------------------------------------- RUN OUTPUT FILES

def write_run(path, crossings, top_v=0.6, points=100):
    """A wrdata file as the deck writes it (time mid time top): mid a sine whose rising zero crossings are the given
    times, the top rail top_v with a ripple of 10 mV at five times the ring's frequency (mean top_v)."""
    path.parent.mkdir(parents=True, exist_ok=True)
    time_s = np.concatenate([np.linspace(a, b, points, endpoint=False) + (b - a) / (2 * points)
                             for a, b in zip(crossings[:-1], crossings[1:])])
    phase = np.interp(time_s, crossings, np.arange(len(crossings)))
    mid = 0.3 * np.sin(2 * np.pi * phase)
    top = top_v + 0.01 * np.sin(2 * np.pi * 5 * phase)
    np.savetxt(path, np.column_stack([time_s, mid, time_s, top]), fmt="%.10e")
    return path


def test_run_folder_figures_by_hand(tmp_path):
    write_run(tmp_path / "floor" / "floor.dat", jittered_crossings(SETTLE_PERIODS + 110, sigma_s=1e-12))
    write_run(tmp_path / "noisy.dat", jittered_crossings(SETTLE_PERIODS + 330, seed=3))
    got = point_from_files(tmp_path, 90e-9, 300)
    # the first and the last crossing lie outside the points: SETTLE_PERIODS + 328 periods read, 328 measured
    assert got.periods == 328
    assert got.f0_hz == pytest.approx(10e6, rel=1e-3)
    assert got.vring_v == pytest.approx(0.6, abs=1e-4)
    assert got.sigma_t_floor_s == pytest.approx(1e-12, rel=0.3, abs=0)
    assert 20 * math.log10(got.sigma_t_s / 0.3e-9) == pytest.approx(0, abs=1.0)
    # alpha by hand: sigma_T^2 over q / (I f0); the model at 100 kHz q f0^2 / (I df^2)
    assert got.alpha == pytest.approx(got.sigma_t_s ** 2 * 90e-9 * got.f0_hz / Q_C, rel=1e-9)
    model = 10 * math.log10(Q_C * got.f0_hz ** 2 / (90e-9 * 1e10))
    assert got.model_dbc[1e5] == pytest.approx(model, abs=1e-9)
    assert got.pn_dbc[1e5] - got.model_dbc[1e5] == pytest.approx(10 * math.log10(got.alpha), abs=1e-9)
    for line in got.lines():
        assert re.fullmatch(r"[a-z0-9_]+ = -?[0-9.]+(e[-+]?\d+)?", line), line


def test_missing_run_output_fails(tmp_path):
    write_run(tmp_path / "floor" / "floor.dat", jittered_crossings(SETTLE_PERIODS + 110))
    with pytest.raises(NoiseError, match="unreadable"):
        point_from_files(tmp_path, 90e-9, 300)


def test_short_run_output_fails(tmp_path):
    write_run(tmp_path / "floor" / "floor.dat", jittered_crossings(SETTLE_PERIODS + 110))
    write_run(tmp_path / "noisy.dat", jittered_crossings(SETTLE_PERIODS + 250))
    with pytest.raises(NoiseError, match="fewer than 300"):
        point_from_files(tmp_path, 90e-9, 300)


GOOD = "1.0e-09 -1.0e-01 1.0e-09 6.0e-01\n2.0e-09 1.0e-01 2.0e-09 6.0e-01\n3.0e-09 2.0e-01 3.0e-09 6.0e-01\n"


@pytest.mark.parametrize("old, new, match", [
    ("1.0e-01 2.0e-09", "1.0e-O1 2.0e-09", "not a number"),        # a garbled number
    (" 6.0e-01\n2.0e-09", "\n2.0e-09", "expected time, mid"),       # a column missing
    ("2.0e-09 6.0e-01", "2.5e-09 6.0e-01", "expected time, mid"),   # the two time columns disagree
    ("3.0e-09 2.0e-01 3.0e-09", "1.5e-09 2.0e-01 1.5e-09", "time goes back"),
    ("2.0e-01 3.0e-09 6.0e-01", "2.0e-01 3.0e-09 nan", "expected time, mid"),
])
def test_garbled_run_output_fails(tmp_path, old, new, match):
    assert GOOD.count(old) == 1
    path = tmp_path / "noisy.dat"
    path.write_text(GOOD.replace(old, new))
    with pytest.raises(NoiseError, match=match):
        read_waveform(path)


def test_empty_run_output_fails(tmp_path):
    (tmp_path / "noisy.dat").write_text("")
    with pytest.raises(NoiseError, match="0 points"):
        read_waveform(tmp_path / "noisy.dat")


def test_repeated_last_point_is_read_once(tmp_path):
    # ngspice writes its last time point more than once
    (tmp_path / "noisy.dat").write_text(GOOD + GOOD.splitlines()[-1] + "\n")
    time_s, mid, top = read_waveform(tmp_path / "noisy.dat")
    assert list(time_s) == [1e-9, 2e-9, 3e-9] and list(mid) == [-0.1, 0.1, 0.2] and list(top) == [0.6] * 3


# --------------------------------------------------------------------------------------------- THE BENCH DECK

TERMS = {"MP": noise.noise_sources.Flicker(7e-8, 1.0, 170e-9, 2e-26),
         "MN": noise.noise_sources.Flicker(5e-7, 0.84, 150e-9, 7e-26)}


def test_bench_inverter_keeps_the_netlisters_cards():
    text = tub_inv(Stack(1, 1, 3, SMALL).design(), "test")
    for bench in (noise.noisy_inv(text, TERMS, 27), noise.modulated_inv(text)):
        cards = [line for line in text.splitlines() if line.startswith("XM")]
        for card in cards:
            fields = card.split()
            name = fields[0][1:]
            assert " ".join([fields[0], f"d_{name}"] + fields[2:]) in bench.splitlines()
            assert f"V{name} {fields[1]} d_{name} 0" in bench.splitlines()
            # the sources across drain and source, outside the sense source
            assert any(line.startswith((f"Bn{name} {fields[1]} {fields[3]} I = ",
                                        f"Bs{name} {fields[1]} {fields[3]} I = v(dmod_{name[1].lower()}) "))
                       for line in bench.splitlines())
        assert len(cards) == 2


def test_inverter_without_two_devices_fails():
    text = tub_inv(Stack(1, 1, 3, SMALL).design(), "test")
    one = "\n".join(line for line in text.splitlines() if not line.startswith("XMN"))
    for make in (lambda: noise.noisy_inv(one, TERMS, 27), lambda: noise.modulated_inv(one)):
        with pytest.raises(NoiseError, match="1 device cards"):
            make()


@pytest.mark.parametrize("kwargs, match", [
    ({"corner": "nokit"}, "unknown corner 'nokit'"),
    ({"periods": MIN_PERIODS - 1}, "fewer than 300"),
    ({"bias_a": 0.0}, "positive"),
])
def test_bad_request_fails_before_a_run(tmp_path, kwargs, match):
    args = {"inverter": SMALL, "stages": 3, "bias_a": HEADROOM_BIAS_A, "corner": "tt", "temp_c": 27,
            "out": tmp_path, "seed": 1, "periods": MIN_PERIODS} | kwargs
    with pytest.raises(NoiseError, match=match):
        noise.simulated_pn(**args)
    assert not (tmp_path / "runs").exists()


def test_run_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(NoiseError, match="did not run"):
        noise.simulated_pn(SMALL, 3, HEADROOM_BIAS_A, "tt", 27, tmp_path, seed=1)


def test_ring_too_slow_for_its_floor_run_fails(tmp_path):
    # 1 nA: far under 10 MHz, the noiseless run of 125 periods at the guessed 10 MHz holds too few rises (ngspice, 10 s)
    with pytest.raises(NoiseError, match="measure"):
        noise.simulated_pn(SMALL, 3, 1e-9, "tt", 27, tmp_path, seed=1)


def test_command_with_too_few_periods_fails(tmp_path, capsys):
    assert noise.main(["--bias-ua", "0.09", "--periods", "299", "--out", str(tmp_path)]) == 1
    assert "FAILED" in capsys.readouterr().err


def source_psd_db(folder, seed, lines):
    """A source across a node held at 10 Vt, on a constant 1 uA: its one-sided PSD by Welch over 1-25 MHz, in dB
    over 2 q I; and its samples on a grid of NT / 4."""
    text = "\n".join(["* noise source scaling test", "Ic 0 a dc 1e-06", "VX a 0 0", *lines,
                      f"Vm m 0 dc {10 * noise.noise_sources.thermal_voltage_v(27):.6g}",
                      ".control", "set num_threads=1", f"setseed {seed}", "tran 0.25n 20u 0 0.25n",
                      "wrdata noise.dat i(Vm)", "quit 0", ".endc", ".end", ""])
    run_deck(folder, text)
    data = np.loadtxt(folder / "noise.dat")
    grid = np.arange(0, 20e-6, 0.25e-9)
    samples = np.interp(grid, data[:, 0], data[:, 1])
    f, psd = welch(samples, fs=4e9, nperseg=4096)
    band = (f >= 1e6) & (f <= 25e6)
    return 10 * math.log10(psd[band].mean() / (2 * Q_C * 1e-6)), samples


def trnoise_lines():
    """The white source on trnoise(NA NT 0 0) of the same unit NA in place of trrandom."""
    lines = noise.noise_sources.source_lines("X", "m", "0", 27, None)
    held = f"trrandom(2 1e-09 0 {noise.unit_noise_na():.8g} 0)"
    assert lines[0].count(held) == 1
    return [lines[0].replace(held, f"trnoise({noise.unit_noise_na():.8g} 1e-09 0 0)"), *lines[1:]]


def test_trnoise_has_the_same_convention_but_ignores_setseed(tmp_path):
    # linear interpolation between the samples keeps S = 2 NA^2 NT below 1 / NT; ngspice 45 seeds trnoise's pool
    # from the process id, and setseed does not reseed it: the same seed gives other samples
    db, first = source_psd_db(tmp_path / "s1", 1, trnoise_lines())
    assert db == pytest.approx(0, abs=1.5)
    _, again = source_psd_db(tmp_path / "s1again", 1, trnoise_lines())
    assert not np.allclose(first, again, rtol=1e-6, atol=0)


# ------------------------------------------------------------------------------------------------ FLICKER MODEL

MODEL = noise.FlickerModel(-0.2, -0.15, 7e-8 * 0.3, 5e-7 * 0.15, 1.0, 0.84)


def test_flicker_terms_by_hand():
    # W 2/1 L 0.15: K_p = 7e-8 * 0.3 / 0.3 = 7e-8, c_p = 0.04 * 7e-8 / 3 = 9.333e-10; K_n = 5e-7,
    # c_n = 0.0225 * 5e-7 / 3 = 3.75e-9
    (c_p, ef_p), (c_n, ef_n) = MODEL.terms(SMALL, 3)
    assert c_p == pytest.approx(9.3333e-10, rel=1e-4) and ef_p == 1.0
    assert c_n == pytest.approx(3.75e-9, rel=1e-9) and ef_n == 0.84
    # twice the gate area, half the flicker
    (c_p2, _), (c_n2, _) = MODEL.terms(Inverter(4.0, 2.0, 0.15, 0.15), 3)
    assert (c_p2, c_n2) == pytest.approx((c_p / 2, c_n / 2), rel=1e-12)


def test_flicker_phase_noise_and_corner_by_hand():
    terms = MODEL.terms(SMALL, 3)
    # S_y(1e5) = 9.333e-10 / 1e5 + 3.75e-9 / 1e5^0.84 = 9.333e-15 + 3.75e-9 / 15848.9 = 9.333e-15 + 2.3661e-13
    #          = 2.4594e-13; L = 1e14 / (2 * 1e10) * S_y = 1.2297e-9
    assert noise.flicker_l(1e7, 1e5, 1, terms) == pytest.approx(1.2297e-9, rel=1e-3)
    # white with alpha 1 at 100 nA: 1.6022e-8; total 1.7252e-8, -77.631 dBc/Hz; corner 1.2297e-9 / 1.6022e-8 * 1e5
    assert pn_dbc(1e7, 1e5, 100e-9, alpha=1.0, flicker=terms) == pytest.approx(-77.631, abs=2e-3)
    assert noise.flicker_corner_hz(1e7, 1e5, 100e-9, 1.0, terms) == pytest.approx(7675, rel=1e-3)
    # four locked rings: both parts a quarter
    assert pn_dbc(1e7, 1e5, 100e-9, 4, flicker=terms) - pn_dbc(1e7, 1e5, 100e-9, flicker=terms) == \
        pytest.approx(-6.0206, abs=1e-3)


def sensitivity_log(up_p=1.003e-7, down_p=0.9946e-7, up_n=1.002e-7, down_n=0.9955e-7):
    return "\n".join([f"noise: sens_p_up_period_s = {up_p}", f"noise: sens_p_down_period_s = {down_p}",
                      f"noise: sens_n_up_period_s = {up_n}", f"noise: sens_n_down_period_s = {down_n}", ""])


def test_sensitivity_by_hand():
    # -ln(1.003 / 0.9946) / ln(1.02 / 0.98) = -0.0084101 / 0.040005 = -0.21023
    got = noise.sensitivities(sensitivity_log())
    assert got["p"] == pytest.approx(-0.21023, rel=1e-3)
    # the periods swapped: the sign turns
    assert noise.sensitivities(sensitivity_log(0.9946e-7, 1.003e-7))["p"] == pytest.approx(0.21023, rel=1e-3)


@pytest.mark.parametrize("log", [
    sensitivity_log().replace("noise: sens_n_down_period_s = 9.955e-08\n", ""),
    sensitivity_log(up_n="1.0O2e-7"),
    sensitivity_log(up_n=0.0),
])
def test_missing_or_garbled_sensitivity_fails(log):
    with pytest.raises(NoiseError, match="sensitivity"):
        noise.sensitivities(log)


def test_static_sensitivity_holds_at_one_hundred_khz(tmp_path):
    # second simulation of the flicker model's transfer: every nfet's current modulated at 100 kHz gives the phase
    # that the static d ln f / d ln id predicts (ngspice, reference ring W 2/1 at its 10 MHz bias, two cycles after
    # 10 us)
    kit = Kit()
    run_deck(tmp_path / "floor", noise.floor_deck(kit, SMALL, 3, HEADROOM_BIAS_A, "tt", 27, 10e6, kinds=("n",)))
    static = noise.sensitivities((tmp_path / "floor" / "run.log").read_text(), ("n",))
    run_deck(tmp_path / "mod", noise.modulation_deck(kit, SMALL, 3, HEADROOM_BIAS_A, "tt", 27, 10e6, "n", 1e5))
    dynamic = noise.modulation_sensitivity(tmp_path / "mod", 1e5)
    assert abs(static["n"]) == pytest.approx(dynamic, rel=0.1)
    assert 0.05 < dynamic < 0.5
