import numpy as np
import pytest

from tubrik.size import budget
from tubrik.size.budget import (BudgetError, greatest, line_core_s, lock_line_core_s, noisy_circuit, noisy_devices,
                                read_wave, run_core_s, run_timed, rusage_figures, settle_end_periods, window_figures)

LOG = """Circuit: * budget probe
No. of Data Rows : 120004
Transient analysis time = 41.25
Transient timepoints = 120004
ngspice-45 done
"""


# LINE ARITHMETIC


def test_a_line_is_runs_times_microseconds_times_seconds_a_microsecond_plus_loads():
    # 30 runs of 30 us at 0.5 s/us with 4 s of load each: 30 x (15 + 4)
    assert line_core_s(30, 30.0, 0.5, 4.0) == pytest.approx(570.0)
    assert run_core_s(100.0, 0.3, 4.0) == pytest.approx(34.0)


def test_the_lock_line_adds_its_biases_by_hand():
    # 3 MHz: 300 periods = 100 us at 0.3 s/us + 4 s; 10 MHz: 300 periods = 30 us at 0.8 s/us + 4 s; 30 samples each
    biases = [(200, 100, 3.0, 0.3, 4.0), (200, 100, 10.0, 0.8, 4.0)]
    assert lock_line_core_s(30, biases) == pytest.approx(30 * 34 + 30 * 28)


def test_an_early_end_shortens_the_lock_line_by_its_periods():
    full = lock_line_core_s(30, [(200, 100, 10.0, 1.0, 0.0)])
    early = lock_line_core_s(30, [(40, 100, 10.0, 1.0, 0.0)])
    assert full - early == pytest.approx(30 * 16.0)


@pytest.mark.parametrize("args", [(-1, 1.0, 1.0, 0.0), (2.5, 1.0, 1.0, 0.0), (1, -1.0, 1.0, 0.0), (1, 1.0, 1.0, -1)])
def test_a_line_of_negative_or_broken_counts_fails(args):
    with pytest.raises(BudgetError):
        line_core_s(*args)


@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [3.0, 2.0, 1.0], [1.0, 2.0, 3.0]])
def test_the_worst_seed_is_picked_in_any_order(values):
    assert greatest(values) == 3.0


def test_no_seed_to_pick_from_fails():
    with pytest.raises(BudgetError):
        greatest([])


# NGSPICE OUTPUT


def test_rusage_lines_are_read():
    assert rusage_figures(LOG) == {"tran_wall_s": 41.25, "points": 120004}


@pytest.mark.parametrize("log", ["", LOG.replace("Transient timepoints = 120004\n", ""),
                                 LOG.replace("= 41.25", "= forty"), LOG + "Transient analysis time = 3\n",
                                 LOG.replace("= 41.25", "= nan")])
def test_a_missing_garbled_or_doubled_rusage_line_fails(log):
    with pytest.raises(BudgetError):
        rusage_figures(log)


def test_a_failing_ngspice_run_fails(tmp_path):
    deck = "* broken\n.control\nset num_threads=1\nsource net.cir\ntran 1n 10n\nquit 0\n.endc\n.end\n"
    with pytest.raises(BudgetError):
        run_timed(tmp_path / "run", "* no such model\nM1 d g 0 0 nosuchmodel\nV1 d 0 1\nV2 g 0 1\n.end\n", deck)
    assert (tmp_path / "run" / "run.log").exists()


def test_a_small_run_gives_its_cpu_time(tmp_path):
    deck = ("* rc\n.control\nset num_threads=1\nsource net.cir\ntran 1n 10u\nrusage trantime tranpoints\n"
            "quit 0\n.endc\n.end\n")
    timed = run_timed(tmp_path / "run", "* rc\nR1 a 0 1k\nV1 a 0 sin(0 1 1meg)\n.end\n", deck)
    assert timed.cpu_s > 0 and rusage_figures(timed.log)["points"] > 1000


@pytest.mark.parametrize("text", ["", "time v(a)\n0 1\n1e-9 2\n", "time v(a)\n0 1\n1e-9 x\n2e-9 1\n3e-9 1\n",
                                  "time v(a)\n0 1\n1e-9 1 3\n2e-9 1\n3e-9 1\n", "time v(a)\n0 1\n2e-9 1\n1e-9 1\n"])
def test_a_garbled_or_short_waveform_fails(tmp_path, text):
    path = tmp_path / "wave.dat"
    path.write_text(text)
    with pytest.raises(BudgetError):
        read_wave(path)


def test_a_missing_waveform_fails(tmp_path):
    with pytest.raises(BudgetError):
        read_wave(tmp_path / "wave.dat")


# THE EARLY END OF THE SETTLE


def rings_at(periods_ns, phases_deg, count=300, f_mhz=10.0):
    return [np.array([(k + phase / 360) * period * 1e-9 for k in range(1, count)])
            for period, phase in zip(periods_ns, phases_deg)]


def test_rings_in_phase_from_the_start_end_the_settle_after_twenty_periods():
    end = settle_end_periods(rings_at([100, 100, 100, 100], [0, 5, -5, 10]), 10.0)
    assert 20 <= end <= 23


def test_equal_periods_with_a_level_opposed_run_the_whole_settle():
    # a slow mode of equal periods with the rings opposed: not in phase, and no ring away
    assert settle_end_periods(rings_at([100, 100, 100, 100], [0, 0, 180, 180]), 10.0) == 200


def test_a_ring_thirty_percent_away_ends_the_settle():
    end = settle_end_periods(rings_at([100, 100, 130, 100], [0, 0, 0, 0]), 10.0)
    assert end < 40


def test_a_ring_a_phase_just_past_the_limit_runs_the_whole_settle():
    assert settle_end_periods(rings_at([100, 100, 100, 100], [0, 0, 31, 0]), 10.0) == 200
    assert settle_end_periods(rings_at([100, 100, 100, 100], [0, 0, 29, 0]), 10.0) < 25


def test_the_window_reads_spread_and_phase():
    spread, _ = window_figures(rings_at([100, 100.2, 100, 100], [0, 0, 0, 0]), 0.0)
    # over the least period, as the lock deck measures it: over the mean it would read 0.19990
    assert spread == pytest.approx(0.2, rel=1e-4)
    spread, phase = window_figures(rings_at([100, 100, 100, 100], [0, 0, 20, -25]), 0.0)
    assert spread == pytest.approx(0.0, abs=1e-9)
    assert phase == pytest.approx(25, abs=1e-6)


def test_a_ring_without_crossings_in_the_window_gives_no_figures():
    assert window_figures([np.array([1e-7, 2e-7, 3e-7]), np.array([1e-8])], 0.0) is None


# THE NOISE STAND-IN

CELLS = """.subckt tub_inv A Y TOP BOT NB PB
XMP Y A TOP PB sky130_fd_pr__pfet_01v8 w=2.3 l=0.15 m=1
XMN Y A BOT NB sky130_fd_pr__nfet_01v8 w=1.16 l=0.15 m=1
.ends tub_inv
.subckt tub_ring n1 n2 n3 TOP BOT NB PB
X1 n3 n1 TOP BOT NB PB tub_inv
X2 n1 n2 TOP BOT NB PB tub_inv
X3 n2 n3 TOP BOT NB PB tub_inv
.ends tub_ring
.subckt tub_inj A X Y R TOP BOT NB PB VDD VSS
XMP Y X TOP PB sky130_fd_pr__pfet_01v8 w=2.3 l=0.15 m=1
XMN Y X BOT NB sky130_fd_pr__nfet_01v8 w=1.16 l=0.15 m=1
XMD X VSS R PB sky130_fd_pr__pfet_01v8 w=0.42 l=1 m=1
.ends tub_inj
.subckt shifter_sinv A Y VREF VDD VSS
XP11 pm VREF VDD VDD p w=1 l=1
XP10 Y A pm VDD p w=1 l=1
XN3 Y A nm VSS n w=1 l=1
XN4 nm VREF VSS VSS n w=1 l=1
.ends shifter_sinv
.subckt shifter_buf A Y VDD VSS
XPB1 mid A VDD VDD p w=1 l=1
XNB1 mid A VSS VSS n w=1 l=1
XPB2 Y mid VDD VDD p w=1 l=1
XNB2 Y mid VSS VSS n w=1 l=1
.ends shifter_buf
Xr1 a b c t 0 0 t tub_ring
Xr2 d e f t 0 0 t tub_ring
XI1 a x d f t 0 0 t vdd 0 tub_inj
Xsinv d o vref vdd 0 shifter_sinv
Xbuf o clk vdd 0 shifter_buf
"""


def test_the_stand_in_puts_sources_on_the_noisy_devices_only():
    text, made = noisy_circuit(CELLS)
    assert made == {"tub_inv": 2, "tub_inj": 2, "shifter_sinv": 4, "shifter_buf": 4}
    # 2 rings of 3 inverters, one injecting inverter, the starved inverter and the buffer
    assert noisy_devices(text, made) == 12 + 2 + 4 + 4
    assert "BnMD" not in text and "VMD" not in text
    assert "XMP d_MP A TOP PB" in text and "VMP Y d_MP 0" in text
    # one white and one flicker trrandom source, and one section a decade, a device
    assert text.count("trrandom") == 2 * 12
    assert text.count("Cf") == len(budget.FLICKER_POLES_HZ) * 12


def test_a_cell_without_its_noisy_devices_fails():
    with pytest.raises(BudgetError):
        noisy_circuit(CELLS.replace("XNB2 Y mid VSS VSS n w=1 l=1\n", ""))


def test_circuit_without_injection_needs_no_injecting_cell():
    start, end = CELLS.index(".subckt tub_inj"), CELLS.index(".ends tub_inj") + len(".ends tub_inj\n")
    text, made = noisy_circuit(CELLS[:start] + CELLS[end:].replace("XI1 a x d f t 0 0 t vdd 0 tub_inj\n", ""))
    assert "tub_inj" not in made and noisy_devices(text, made) == 12 + 4 + 4
    # where the injecting cell is there, both of its devices must be
    assert CELLS.count("XMN Y X BOT NB") == 1
    with pytest.raises(BudgetError, match="tub_inj: 1 noisy"):
        noisy_circuit(CELLS.replace("XMN Y X BOT NB", "XMQ Y X BOT NB"))


def test_the_probe_runs_carry_the_extracted_wiring_once_on_every_ring_node(tmp_path):
    from pathlib import Path

    from tubrik.kit import Kit
    from tubrik.size import allowance, modes
    from tubrik.size import spec as sizing_spec
    from tubrik.size.stack import BiasPoint, node

    root = Path(__file__).resolve().parent.parent
    spec = sizing_spec.load(root / "specs" / "wakeclk.toml")
    kit = Kit()
    point = budget.read_design(root / "designs" / "wakeclk.toml", kit)
    setup = budget.probe_setup(point, spec, tmp_path, kit)
    layout = allowance.layout_of(spec)
    # half the search model's allowance: the wiring once, not the check's twice
    assert setup.allowance_ff == pytest.approx(layout.model_ff(point.stack.inverter) / 2)
    bias = BiasPoint(1e-6, 10.0, tuple(0.8 * level for level in range(1, point.stack.levels + 1)), 0.0, 0.0, 1,
                     tmp_path, 0.0)
    probe = budget.lock_probe("p", setup, point.stack, point.coupling, bias, 10.0, 1)
    for ring in range(1, point.stack.rings + 1):
        for stage in range(1, point.stack.stages + 1):
            assert f"Clay_{node(ring, stage)} {node(ring, stage)} 0 {setup.allowance_ff:.5g}f" in probe.circuit
    bare = modes.Setup(point.stack, point.mirror, setup.load, 200, 100, tmp_path, kit)
    assert "Clay_" not in budget.lock_probe("p", bare, point.stack, point.coupling, bias, 10.0, 1).circuit


def test_the_design_points_sized_mirror_feeds_the_probe_and_half_a_filter_fails(tmp_path):
    from pathlib import Path

    from tubrik.kit import Kit

    root = Path(__file__).resolve().parent.parent
    text = (root / "designs" / "wakeclk.toml").read_text()
    head, rest = text.split("[cell.tub_mirror]\n", 1)
    # the mirror's own table replaced by a plain one, the filter's keys added below
    tail = "unit_w_um = 4\nl_um = 1\nratio = 15\n" + rest[rest.index("\n\n"):]
    filter_keys = "filter_w_um = 0.5\nfilter_l_um = 20.0\nfilter_count = 3\n"
    sized = filter_keys + "moscap_w_um = 10.0\nmoscap_l_um = 10.0\nmoscap_count = 1\n"
    (tmp_path / "sized.toml").write_text(head + "[cell.tub_mirror]\n" + sized + tail)
    point = budget.read_design(tmp_path / "sized.toml", Kit())
    assert point.mirror.filtered and point.mirror.filter_count == 3 and not point.mirror.degenerated
    (tmp_path / "half.toml").write_text(head + "[cell.tub_mirror]\n" + filter_keys + tail)
    with pytest.raises(BudgetError, match=r"\[cell.tub_mirror\] \(filter\) moscap_w_um"):
        budget.read_design(tmp_path / "half.toml", Kit())


def test_the_committed_design_points_mirror_is_read_with_its_filter_and_degeneration():
    from pathlib import Path

    from tubrik.kit import Kit
    point = budget.read_design(Path(__file__).resolve().parent.parent / "designs" / "wakeclk.toml", Kit())
    assert point.mirror.filtered and point.mirror.degenerated
