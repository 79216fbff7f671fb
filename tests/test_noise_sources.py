import math

import numpy as np
import pytest
from scipy.signal import welch

from tubrik.devices.ngspice import run_deck
from tubrik.kit import NFET, Kit
from tubrik.netlist import noise_sources
from tubrik.netlist.cells import device, tub_inv
from tubrik.netlist.noise_sources import Flicker, Q_C, SourceError
from tubrik.size.candidate import Inverter, Stack

VT_V = noise_sources.thermal_voltage_v(27)
BOLTZMANN = noise_sources.BOLTZMANN_J_K
# the kit's model cards (sky130_fd_pr__nfet_01v8__tt, sky130_fd_pr__pfet_01v8__tt): ef = 0.84 and 1.0 in every bin
KIT_EF = {"nfet": 0.84, "pfet": 1.0}
FLICKER = Flicker(5e-7, 0.84, 150e-9, 1e-25)


# ---------------------------------------------------------------------------------------------------------------
# THE COTH LAW, BY HAND


def white_psd_a2_hz(drain_current_a: float, vds_v: float) -> float:
    """The one-sided PSD of the white part as written in the B-source, evaluated for this id and vds."""
    line = noise_sources.source_lines("X", "d", "s", 27, None)[-1]
    expression = line.split(" I = ", 1)[1]
    for old, new in (("(1) * ", ""), ("i(VX)", repr(drain_current_a)), ("v(d, s)", repr(vds_v)),
                     ("v(w_X)", "1")):
        assert old in expression
        expression = expression.replace(old, new)
    return eval(expression, {"sqrt": math.sqrt, "tanh": math.tanh}) ** 2


def test_white_part_is_shot_noise_at_ten_vt():
    # subthreshold: id = If - Ir, Ir = If exp(-Vds / Vt); at Vds = 10 Vt 2 q id coth(5) = 2 q id * 1.0000908
    i_f = 10e-9
    i_d = i_f * (1 - math.exp(-10))
    assert white_psd_a2_hz(i_d, 10 * VT_V) == pytest.approx(2 * Q_C * i_d * 1.0000908, rel=1e-5)


def test_white_part_is_thermal_noise_at_zero_vds():
    # 4 kT gds with gds = If / Vt at Vds = 0 (id = If (1 - exp(-Vds / Vt))): 4 kT If / Vt = 4 q If; read at
    # Vds = 0.01 Vt, where the law gives 2 q (If + Ir) = 4 q If (1 - 0.005)
    i_f = 10e-9
    gds = i_f / VT_V
    thermal = 4 * BOLTZMANN * 300.15 * gds
    assert thermal == pytest.approx(4 * Q_C * i_f, rel=1e-9)
    vds = 0.01 * VT_V
    got = white_psd_a2_hz(i_f * (1 - math.exp(-0.01)), vds)
    assert got == pytest.approx(thermal, rel=0.006)
    # the same device's shot-noise figure 2 q id is 200 times less: the law is not 2 q id here
    assert got > 100 * 2 * Q_C * i_f * (1 - math.exp(-0.01))


@pytest.mark.parametrize("vds_v", [10 * VT_V, -10 * VT_V])
def test_white_part_follows_either_sense_of_current(vds_v):
    assert white_psd_a2_hz(-1e-8, vds_v) == pytest.approx(white_psd_a2_hz(1e-8, abs(vds_v)), rel=1e-12)


# ---------------------------------------------------------------------------------------------------------------
# SHAPING NETWORK


def ac_psd(folder, network):
    """|H|^2 of the ladder from an .ac run of its own cards."""
    lines, last = noise_sources.shaping_lines("X", network, "f0_X")
    run_deck(folder, "\n".join(["* shaping ladder .ac", "Vin f0_X 0 dc 0 ac 1", *lines, ".control",
                                "set num_threads=1", "ac dec 20 1k 100meg",
                                f"wrdata ac.dat vm({last})", "quit 0", ".endc", ".end", ""]))
    data = np.loadtxt(folder / "ac.dat")
    return data[:, 0], data[:, 1] ** 2


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_shaping_network_follows_one_over_f_to_the_ef(tmp_path, kind):
    ef = KIT_EF[kind]
    network = noise_sources.shaping(ef)
    f_hz, gain = ac_psd(tmp_path, network)
    psd = gain * noise_sources.hold_gain(f_hz)
    error_db = 10 * np.log10(psd * f_hz ** ef / network.psd_gain)
    assert f_hz[0] == pytest.approx(1e3) and f_hz[-1] == pytest.approx(1e8)
    assert np.max(np.abs(error_db)) <= 0.3
    # the ladder's own arithmetic against the .ac
    assert np.allclose(10 * np.log10(noise_sources.shaping_psd(f_hz, network)), 10 * np.log10(psd), atol=0.01)


def test_shaping_network_of_the_other_exponent_fails(tmp_path):
    # the pfet's 1/f ladder held to the nfet's 1/f^0.84: 0.16 x 5 decades = 8 dB of tilt
    network = noise_sources.shaping(1.0)
    f_hz, gain = ac_psd(tmp_path, network)
    error_db = 10 * np.log10(gain * noise_sources.hold_gain(f_hz) * f_hz ** 0.84)
    assert np.ptp(error_db) > 0.6


@pytest.mark.parametrize("ef", [0.4, 1.6])
def test_exponent_out_of_range_fails(ef):
    with pytest.raises(SourceError, match="outside"):
        noise_sources.shaping(ef)


# ---------------------------------------------------------------------------------------------------------------
# THE SOURCES IN NGSPICE


def source_record(folder, seed, flicker=FLICKER, current_a=1e-6, vds_v=10 * VT_V, stop_s=4e-6):
    """The source across a node held at vds_v and ground, on a constant drain current: its current, sampled."""
    lines = noise_sources.source_lines("X", "m", "0", 27, flicker)
    text = "\n".join(["* noise source record", f"Ic 0 a dc {current_a:g}", "VX a 0 0", *lines,
                      f"Vm m 0 dc {vds_v:.6g}", ".control", "set num_threads=1", f"setseed {seed}",
                      f"tran 0.25n {stop_s:g} 0 0.25n", "wrdata noise.dat i(Vm)", "quit 0", ".endc", ".end", ""])
    run_deck(folder, text)
    data = np.loadtxt(folder / "noise.dat")
    grid = np.arange(0, stop_s, 0.25e-9)
    return np.interp(grid, data[:, 0], data[:, 1])


def test_one_seed_repeats_and_two_seeds_differ(tmp_path):
    first = source_record(tmp_path / "s1", 1)
    again = source_record(tmp_path / "s1again", 1)
    other = source_record(tmp_path / "s2", 2)
    assert np.array_equal(first, again)
    assert not np.allclose(first, other, rtol=1e-6, atol=0)


def white_db(folder, seed):
    """The white part's PSD over 1-25 MHz in dB over 2 q I at Vds = 10 Vt."""
    samples = source_record(folder, seed, None, stop_s=20e-6)
    f, psd = welch(samples, fs=4e9, nperseg=4096)
    band = (f >= 1e6) & (f <= 25e6)
    return 10 * math.log10(psd[band].mean() / (2 * Q_C * 1e-6))


def test_white_part_gives_two_q_i_at_ten_vt(tmp_path):
    assert white_db(tmp_path, 1) == pytest.approx(0, abs=1.5)


def flicker_db(folder, scale=1.0):
    """The flicker part alone (white switched off) on 1 uA at Vds = 10 Vt: the mean over 2-20 MHz of its PSD times
    f^ef, in dB over K id^2 (which the part should give)."""
    lines = noise_sources.source_lines("X", "m", "0", 27, FLICKER, white_on="0")
    if scale != 1.0:
        assert lines[-1].count("(1) * ") == 1
        lines[-1] = lines[-1].replace("(1) * ", f"(1) * {scale:.8g} * ")
    text = "\n".join(["* flicker part record", "Ic 0 a dc 1e-06", "VX a 0 0", *lines, f"Vm m 0 dc {10 * VT_V:.6g}",
                      ".control", "set num_threads=1", "setseed 1", "tran 0.25n 20u 0 0.25n",
                      "wrdata noise.dat i(Vm)", "quit 0", ".endc", ".end", ""])
    run_deck(folder, text)
    data = np.loadtxt(folder / "noise.dat")
    samples = np.interp(np.arange(0, 20e-6, 0.25e-9), data[:, 0], data[:, 1])
    f, psd = welch(samples, fs=4e9, nperseg=8192)
    band = (f >= 2e6) & (f <= 20e6)
    return 10 * math.log10(np.mean(psd[band] * f[band] ** FLICKER.ef) / (FLICKER.k * 1e-12))


def test_flicker_part_gives_k_id_squared_over_f_to_the_ef(tmp_path):
    assert flicker_db(tmp_path) == pytest.approx(0, abs=1.5)


def test_flicker_part_with_twice_the_amplitude_fails(tmp_path):
    # sqrt(2) on the part's scale: twice the PSD, 3 dB, outside the 1.5 dB
    db = flicker_db(tmp_path, math.sqrt(2))
    assert db == pytest.approx(3.01, abs=0.5) and abs(db) > 1.5


KT_OVER_C_V2 = BOLTZMANN * 300.15 / 20e-15    # 2.07e-7 V^2, 455 uV rms
# a subthreshold channel without capacitance: id = If (1 - exp(-vds / Vt)), If = 5.05 nA (gds 195 nS at Vds = 0, the
# kit nfet's below)
IDEAL_CHANNEL = "Bch d_X 0 I = 5.05e-9 * (1 - exp(-v(d_X) / 0.025865))"


def settled_node_variance_v2(folder, channel, shot_only=False):
    """A channel whose drain holds only 20 fF to ground, with the white part across it: the drain settles at
    Vds = 0, where the channel's thermal noise 4 kT gds gives the node kT/C whatever gds is (here a time constant
    of about 100 ns). The node's variance over 100 us after 2 us, sampled every 1 ns."""
    lines = noise_sources.source_lines("X", "d", "0", 27, None)
    if shot_only:
        # the shot-noise law 2 q |id| without the coth: the case the source must not be
        assert lines[-1].count(" / tanh(") == 1
        lines[-1] = lines[-1].replace(" / tanh(", " / 1 + 0 * tanh(")
    text = "\n".join(["* settled node of one channel", f".lib {Kit().models} tt", ".temp 27", "Vg g 0 dc 0.48",
                      "VX d d_X 0", channel, *lines, "Cnode d 0 20f", ".ic v(d)=0", ".control",
                      "set num_threads=1", "setseed 1", "tran 1n 102u 0 1n uic", "wrdata node.dat v(d)", "quit 0",
                      ".endc", ".end", ""])
    run_deck(folder, text)
    data = np.loadtxt(folder / "node.dat")
    samples = np.interp(np.arange(2e-6, 102e-6, 1e-9), data[:, 0], data[:, 1])
    return float(np.var(samples))


def test_settled_node_of_a_channel_carries_kt_over_c(tmp_path):
    # second simulation of 4 kT gds at Vds = 0; under |vds| of 52 uV the part's floors make it a little quieter
    assert settled_node_variance_v2(tmp_path, IDEAL_CHANNEL) == pytest.approx(KT_OVER_C_V2, rel=0.15)


def test_settled_node_with_shot_noise_alone_is_too_quiet(tmp_path):
    # 2 q |id| makes no noise where If = Ir: the node's variance falls far under kT/C
    assert settled_node_variance_v2(tmp_path, IDEAL_CHANNEL, shot_only=True) < 0.2 * KT_OVER_C_V2


@pytest.mark.xfail(strict=True, reason="listed miss: the sensed drain current of a kit device holds its own "
                   "capacitances' currents, which coth(|vds| / 2 Vt) multiplies near Vds = 0 (4.9 kT/C here)")
def test_settled_node_of_a_kit_nfet_carries_kt_over_c(tmp_path):
    # the same with the kit's nfet (W 1 L 0.15 at |Vgs| 0.48 V, gds 195 nS at Vds = 0); its drain junction and
    # overlap add about 1 fF to the node (5 % less)
    card = device("1", "d_X", "g", "0", "0", NFET, 1.0, 0.15, 1)
    assert settled_node_variance_v2(tmp_path, card) == pytest.approx(KT_OVER_C_V2, rel=0.15)


def test_white_part_with_twice_the_amplitude_fails(tmp_path, monkeypatch):
    # sqrt(2) on the unit source's rms: twice the PSD, 3 dB, outside the 1.5 dB
    unit = noise_sources.unit_noise_na
    monkeypatch.setattr(noise_sources, "unit_noise_na", lambda step_s=1e-9: unit(step_s) * math.sqrt(2))
    db = white_db(tmp_path, 1)
    assert db == pytest.approx(3.01, abs=0.5) and abs(db) > 1.5


# ---------------------------------------------------------------------------------------------------------------
# FLICKER TERMS AND CARDS


def test_flicker_terms_of_an_nfet_card(tmp_path):
    card = device("1", "d", "g", "0", "0", NFET, 1.0, 0.15, 1)
    got = noise_sources.flicker_terms(str(Kit().models), "tt", 27, card, False, 0.59, 0.295, tmp_path)
    assert got.ef == pytest.approx(KIT_EF["nfet"], abs=0.01)
    # by hand from the spectrum: at 10 Hz flicker is 10^4 times the white part, so S(10 Hz) = K id^2 / 10^ef
    f_hz, onoise = np.loadtxt(tmp_path / "noise.dat", unpack=True)
    assert f_hz[0] == pytest.approx(10.0)
    assert onoise[0] ** 2 == pytest.approx(got.k * got.id_a ** 2 / 10 ** got.ef, rel=0.02)
    assert 50e-9 < got.id_a < 500e-9


def test_device_corner_by_hand():
    # K id / (2 q) = 5e-7 * 150e-9 / 3.2044e-19 = 2.3405e5; ^(1 / 0.84): exp(1.190476 ln 2.3405e5)
    # = exp(14.7183) = 2.4663e6 Hz
    assert FLICKER.corner_hz() == pytest.approx(2.4663e6, rel=1e-3)
    assert Flicker(1e-7, 1.0, 1e-7, 0.0).corner_hz(2e-7) == pytest.approx(1e-7 * 2e-7 / (2 * Q_C), rel=1e-12)


@pytest.mark.parametrize("text, match", [
    ("", "missing or garbled"),
    ("1.0e+01 2.0e-13\n1.0e+01 x\n", "missing or garbled"),
    ("1.0e+01 2.0e-13\n", "shape"),
])
def test_garbled_noise_output_fails(tmp_path, text, match):
    (tmp_path / "noise.dat").write_text(text)
    with pytest.raises(SourceError, match=match):
        noise_sources.flicker_from_output("id_a = 1.5e-07\n", tmp_path / "noise.dat")


def test_noise_output_without_its_current_fails(tmp_path):
    f_hz = np.logspace(1, 9, 81)
    np.savetxt(tmp_path / "noise.dat", np.column_stack([f_hz, np.sqrt(1e-26 + 1e-20 / f_hz)]))
    with pytest.raises(SourceError, match="missing or garbled"):
        noise_sources.flicker_from_output("no current here\n", tmp_path / "noise.dat")


def test_white_spectrum_is_not_flicker(tmp_path):
    f_hz = np.logspace(1, 9, 81)
    np.savetxt(tmp_path / "noise.dat", np.column_stack([f_hz, np.full_like(f_hz, 1e-13)]))
    with pytest.raises(SourceError, match="not white and flicker"):
        noise_sources.flicker_from_output("id_a = 1.5e-07\n", tmp_path / "noise.dat")


def test_cards_keep_the_netlisters_fields():
    text = tub_inv(Stack(1, 1, 3, Inverter(2.0, 1.0, 0.15, 0.15)).design(), "test")
    noisy = noise_sources.noisy_cards(text, {"tub_inv": {"MP": FLICKER, "MN": None}}, 27).splitlines()
    for card in (line for line in text.splitlines() if line.startswith("XM")):
        fields = card.split()
        name = fields[0][1:]
        assert " ".join([fields[0], f"d_{name}"] + fields[2:]) in noisy
        assert f"V{name} {fields[1]} d_{name} 0" in noisy
        assert any(line.startswith(f"Bn{name} {fields[1]} {fields[3]} I = ") for line in noisy)
    assert sum(line.startswith("Ra") for line in noisy) == noise_sources.SHAPING_SECTIONS


def test_a_listed_card_missing_fails():
    text = tub_inv(Stack(1, 1, 3, Inverter(2.0, 1.0, 0.15, 0.15)).design(), "test")
    with pytest.raises(SourceError, match="tub_inv.MQ"):
        noise_sources.noisy_cards(text, {"tub_inv": {"MP": None, "MQ": None}}, 27)
