import re
import subprocess

import numpy as np
import pytest

from conftest import PAPER
from tubrik import design
from tubrik.design import DesignError
from tubrik.kit import NFET, Kit
from tubrik.netlist.cells import diffusion, tub_inv, tub_mirror, tub_ring
from tubrik.size.candidate import Inverter, Stack
from tubrik.size.stack import Mirror, StackError, stack_netlist

# a sized bias mirror: 15 units of W 4 L 4, degeneration bars of L 20, three nfets of W 0.5 L 20, a W 10 L 10 MOSCAP
SIZED = Mirror(4.0, 4.0, 15, 0.35, 20.0, 0.5, 20.0, 3, 10.0, 10.0, 1)


@pytest.fixture
def point():
    return design.load(PAPER)


def cards(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def named_cards(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line[:1] in "XVI"}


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


# THE BIAS MIRROR


def test_sized_mirror_cards():
    found = named_cards(tub_mirror(SIZED.design(), "test"))
    assert found["XP1"][1:5] == ["VBP", "VBP", "s1", "VDD"]
    assert found["XP2"][1:5] == ["OUT", "VBP_LPF", "s2", "VDD"] and "m=15" in found["XP2"]
    # P2 one bar from VDD, P1 fifteen in series from VDD to s1, all on VSS's substrate
    assert found["XR2"][1:4] == ["VDD", "s2", "VSS"]
    chain = [found[f"XR1_{index}"][1:3] for index in range(1, 16)]
    assert chain[0][0] == "VDD" and chain[-1][1] == "s1"
    assert all(a[1] == b[0] for a, b in zip(chain, chain[1:]))
    # three nfets on VDD from VBP to VBP_LPF, and the MOSCAP's gate on VBP_LPF with the rest on VDD
    assert [found[f"XF{index}"][2] for index in (1, 2, 3)] == ["VDD"] * 3
    assert found["XF1"][1] == "VBP" and found["XF3"][3] == "VBP_LPF"
    assert found["XC"][1:5] == ["VDD", "VBP_LPF", "VDD", "VDD"]


def test_plain_mirror_has_its_sources_on_vdd():
    found = named_cards(tub_mirror(Mirror(4.0, 1.0, 8).design(), "test"))
    assert found["XP1"][3] == "VDD" and found["XP2"][3] == "VDD"
    assert not any(name.startswith(("XR", "XF", "XC")) for name in found)


def test_design_point_with_half_a_filter_fails(design_copy):
    text = design_copy.read_text() + "\n[cell.tub_mirror]\nunit_w_um = 4.0\nl_um = 4.0\nratio = 15\nfilter_count = 3\n"
    design_copy.write_text(text)
    with pytest.raises(DesignError, match="filter"):
        design.load(design_copy)


def test_design_point_carries_the_sized_mirror(design_copy):
    cell = "\n".join(f"{key} = {value}" for key, value in SIZED.cell().items())
    design_copy.write_text(design_copy.read_text() + f"\n[cell.tub_mirror]\n{cell}\n")
    assert Mirror.of(design.load(design_copy).cell("tub_mirror")) == SIZED


@pytest.mark.parametrize("change", [{"filter_count": 0}, {"unknown_um": 1.0}, {"degeneration_w_um": 0.35}])
def test_a_garbled_mirror_cell_fails(change):
    cell = {**Mirror(4.0, 1.0, 8).cell(), **change}
    if "filter_count" in change:
        cell |= {key: value for key, value in SIZED.cell().items() if key.startswith(("filter", "moscap"))}
        cell["filter_count"] = 0
    with pytest.raises(StackError):
        Mirror.of(cell)


def test_stack_fed_by_the_sized_mirror_senses_its_feed():
    stack = Stack(1, 2, 3, Inverter(2.0, 1.0, 0.15, 0.15), "substrate")
    text = stack_netlist(stack, None, (0.6,), 1.5e-6, mirror=SIZED, ramp_s=1e-6, ic={})
    assert re.search(r"^Xmirror vbp vbp_lpf feed vdd 0 tub_mirror$", text, re.M)
    assert re.search(r"^Vfeed feed rail1 0$", text, re.M)
    assert re.search(r"^Ibias vbp 0 dc 1e-07$", text, re.M)
    assert ".subckt tub_mirror VBP VBP_LPF OUT VDD VSS" in text
