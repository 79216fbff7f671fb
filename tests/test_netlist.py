import re
import subprocess

import numpy as np
import pytest

from conftest import PAPER
from tubrik import design
from tubrik.kit import NFET, Kit
from tubrik.netlist.cells import diffusion, tub_inv, tub_ring


@pytest.fixture
def point():
    return design.load(PAPER)


def cards(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_inverter_ports_and_devices_follow_the_design_point(point):
    text = tub_inv(point, "test")
    assert ".subckt tub_inv A Y TOP BOT NB PB" in text
    (mp, mn) = cards(text)
    assert mp[1:6] == ["Y", "A", "TOP", "PB", "sky130_fd_pr__pfet_01v8"]
    assert mn[1:6] == ["Y", "A", "BOT", "NB", "sky130_fd_pr__nfet_01v8"]
    assert {"w=3.5", "l=0.8", "m=2"} <= set(mp)
    assert {"w=3.4", "l=0.8", "m=2"} <= set(mn)


def test_ring_node_k_is_the_output_of_inverter_k(point):
    text = tub_ring(point, "test")
    assert ".subckt tub_ring n1 n2 n3 TOP BOT NB PB" in text
    assert [card[1:3] for card in cards(text)] == [["n3", "n1"], ["n1", "n2"], ["n2", "n3"]]


def test_diffusion_of_two_fingers_by_hand():
    # W 7 um in two 3.5 um fingers, 0.28 um stripes: one shared drain stripe (0.98 um2, 7.56 um round) and two
    # source stripes, shared out over two fingers; Magic's extraction of tub_inv gives ad 0.49, as 0.98
    assert diffusion(7.0, 2, drain=True) == pytest.approx((0.49, 3.78))
    assert diffusion(7.0, 2, drain=False) == pytest.approx((0.98, 7.56))


def test_diffusion_of_three_fingers_by_hand():
    # S D S D: two drain stripes and two source stripes of 0.28 x 1 um, over three fingers
    assert diffusion(3.0, 3, drain=True) == pytest.approx((2 * 0.28 / 3, 2 * 2.56 / 3))
    assert diffusion(3.0, 3, drain=False) == pytest.approx((2 * 0.28 / 3, 2 * 2.56 / 3))


def test_first_line_names_its_generator(point):
    for text in (tub_inv(point, "tub compile --out x"), tub_ring(point, "tub compile --out x")):
        assert re.match(r"\* tub_\w+: written by tubrik\.netlist\.cells \(tub compile --out x\)", text)


def test_schematic_inverter_simulates_and_inverts(point, tmp_path):
    # the kit's models must accept the cards as written: an op point each way, no ngspice error
    (tmp_path / "inv.spice").write_text(tub_inv(point, "test"))
    deck = "\n".join(["* tub_inv schematic op points", f".lib {Kit().models} tt", ".include inv.spice",
                      "Vdd vdd 0 1.8", "Va a 0 0", "Xdut a y vdd 0 0 vdd tub_inv", ".control", "set num_threads=1",
                      "op", "print v(y)", "alter Va dc=1.8", "op", "print v(y)", ".endc", ".end", ""])
    (tmp_path / "inv.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "inv.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0 and "rror" not in run.stdout + run.stderr, run.stdout[-2000:]
    high, low = (float(value) for value in re.findall(r"^v\(y\) = (\S+)", run.stdout, re.M))
    assert high > 1.79 and low < 0.01


def test_a_two_finger_card_shows_the_mismatch_of_its_whole_area(tmp_path, point):
    from tubrik.devices.mismatch import sigma_vth_mv
    from tubrik.netlist.cells import device
    count, seed = 100, 11
    card = device("MN", "gd", "gd", "0", "0", NFET, 2.0, 0.5, 2)
    lines = ["* two-finger cards of the netlister", f".lib {Kit().models} tt_mm", ".temp 27"]
    lines += [card.replace("XMN ", f"XM{k} ", 1) for k in range(count)]
    (tmp_path / "net.cir").write_text("\n".join(lines + ["Vgd gd 0 0.9", ".end", ""]))
    # the kit draws while the netlist is read, so the seed comes before it is sourced
    control = ["* mismatch of the cards", ".control", "set num_threads=1", f"setseed {seed}", "source net.cir", "op"]
    control += [f"print @m.xm{k}.m{NFET}[vth]" for k in range(count)] + [".endc", ".end", ""]
    (tmp_path / "run.sp").write_text("\n".join(control))
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    vth = [float(value) for value in re.findall(r"^@m\.xm\d+\.m\S+\[vth\] = (\S+)$", run.stdout, re.M)]
    assert len(vth) == count, run.stdout + run.stderr
    sigma_mv = 1000 * float(np.std(vth, ddof=1))
    # two fingers of 1 um: the area of one 2 um device; a shared draw reads sqrt(2) times that
    assert sigma_mv == pytest.approx(sigma_vth_mv(NFET, 1.0, 0.5, m=2), rel=0.2)
