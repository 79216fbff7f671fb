import re

import pytest

from tubrik import design
from tubrik.netlist.cells import diffusion, tub_inv, tub_ring


@pytest.fixture
def point():
    return design.load("designs/wakeclk.toml")


def cards(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_inverter_ports_and_devices_follow_the_design_point(point):
    text = tub_inv(point, "test")
    assert ".subckt tub_inv A Y TOP BOT NB PB" in text
    (mp, mn) = cards(text)
    assert mp[1:6] == ["Y", "A", "TOP", "PB", "sky130_fd_pr__pfet_01v8"]
    assert mn[1:6] == ["Y", "A", "BOT", "NB", "sky130_fd_pr__nfet_01v8"]
    assert {"w=7", "l=0.8", "nf=2"} <= set(mp)
    assert {"w=6.8", "l=0.8", "nf=2"} <= set(mn)


def test_ring_node_k_is_the_output_of_inverter_k(point):
    text = tub_ring(point, "test")
    assert ".subckt tub_ring n1 n2 n3 TOP BOT NB PB" in text
    assert [card[1:3] for card in cards(text)] == [["n3", "n1"], ["n1", "n2"], ["n2", "n3"]]


def test_diffusion_of_two_fingers_by_hand():
    # W 7 um in two 3.5 um fingers, 0.28 um stripes: one shared drain stripe, two source stripes
    assert diffusion(7.0, 2, drain=True) == pytest.approx((0.98, 2 * (0.28 + 3.5)))
    assert diffusion(7.0, 2, drain=False) == pytest.approx((1.96, 4 * (0.28 + 3.5)))


def test_first_line_names_its_generator(point):
    for text in (tub_inv(point, "tub compile --out x"), tub_ring(point, "tub compile --out x")):
        assert re.match(r"\* tub_\w+: written by tubrik\.netlist\.cells \(tub compile --out x\)", text)
