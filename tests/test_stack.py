import math
import re
import shutil
import subprocess

import pytest

from conftest import CASES
from tubrik.devices.headroom import read_table
from tubrik.kit import Kit, KitError
from tubrik.size.candidate import Inverter, Stack
from tubrik.size.stack import (MIM, Coupling, StackError, bias_for_mhz, bias_point, bottom_plate, mim_constants,
                               mim_ff, mim_rules_um, mim_side_um, stack_netlist)

INV = Inverter(2, 1, 0.15, 0.15)
SEARCH_LOG = CASES / "lock" / "search_2x1.out"


def stack(levels=2, columns=2, bodies="dnw"):
    return Stack(levels, columns, 3, INV, bodies)


def cards(text, prefix):
    return [line.split() for line in text.splitlines() if line.startswith(prefix)]


def nets(text):
    """Every net named on an instance or source card of the top level."""
    found = set()
    for words in cards(text, "X") + cards(text, "I") + cards(text, "C"):
        found.update(word for word in words[1:] if "=" not in word)
    return found


# ---------------------------------------------------------------------------------------------------------------
# NET NAMES


def test_every_net_of_the_table_is_in_the_netlist():
    text = stack_netlist(stack(2, 3), None)
    expected = {"rail1", "rail2"} | {f"r{ring}_n{stage}" for ring in range(1, 7) for stage in (1, 2, 3)}
    assert expected <= nets(text)
    assert not {"rail0", "rail3", "r7_n1", "r1_n4"} & nets(text)


def test_rings_are_numbered_level_by_level_on_their_rails():
    # ring i = (level - 1) * columns + column: ring 4 of 2 x 3 is level 2, column 1
    rings = {words[0]: words[1:] for words in cards(stack_netlist(stack(2, 3), None), "Xr")}
    assert rings["Xr4"] == ["r4_n1", "r4_n2", "r4_n3", "rail2", "rail1", "rail1", "rail2", "tub_ring"]
    assert rings["Xr3"] == ["r3_n1", "r3_n2", "r3_n3", "rail1", "0", "0", "rail1", "tub_ring"]


@pytest.mark.parametrize("bodies, nb_level2", [("dnw", "rail1"), ("substrate", "0")])
def test_bodies_per_option(bodies, nb_level2):
    rings = {words[0]: words[1:] for words in cards(stack_netlist(stack(2, 1, bodies), None), "Xr")}
    # ports n1 n2 n3 TOP BOT NB PB: PB always on the upper rail, NB on the lower rail or on VSS
    assert rings["Xr2"][3:7] == ["rail2", "rail1", nb_level2, "rail2"]
    assert rings["Xr1"][3:7] == ["rail1", "0", "0", "rail1"]


def test_unknown_bodies_fail():
    with pytest.raises(StackError, match="nokit"):
        stack_netlist(stack(bodies="nokit"), None)


def test_current_source_feeds_the_top_rail_from_vss():
    (source,) = cards(stack_netlist(stack(2, 2), None, bias_a=1.5e-7), "I")
    assert source[1:5] == ["0", "rail2", "dc", "1.5e-07"]


def test_every_ring_is_kicked_and_the_rails_start_near_their_levels():
    text = stack_netlist(stack(2, 2), None, rail_v=(0.6, 1.2))
    ic = dict(re.findall(r"v\((\w+)\)=([\d.e+-]+)", next(line for line in text.splitlines() if line.startswith(".ic"))))
    assert float(ic["rail1"]) == 0.6 and float(ic["rail2"]) == 1.2
    # ring 3 sits on level 2: node 1 at its upper rail, node 2 at its lower one, node 3 between
    assert [float(ic[f"r3_n{stage}"]) for stage in (1, 2, 3)] == [1.2, 0.6, 0.9]
    assert all(f"r{ring}_n{stage}" in ic for ring in range(1, 5) for stage in (1, 2, 3))


def test_staggered_start_rotates_the_kicked_node():
    text = stack_netlist(stack(1, 2), None, rail_v=(0.6,), start="staggered")
    ic = dict(re.findall(r"v\((\w+)\)=([\d.e+-]+)", next(line for line in text.splitlines() if line.startswith(".ic"))))
    assert [float(ic[f"r2_n{stage}"]) for stage in (1, 2, 3)] == [0.3, 0.6, 0.0]


def test_rail_voltages_must_match_the_levels():
    with pytest.raises(StackError, match="1 rail voltages for 2 levels"):
        stack_netlist(stack(2, 2), None, rail_v=(0.6,))


# ---------------------------------------------------------------------------------------------------------------
# COUPLING


def test_chain_and_grid_pairs_of_two_by_two():
    assert Coupling.chain(10, stack(2, 2)).pairs == ((1, 2), (2, 3), (3, 4))
    assert set(Coupling.grid(10, stack(2, 2)).pairs) == {(1, 2), (3, 4), (1, 3), (2, 4)}
    # 2 x 3: neighbours in a level (1-2, 2-3, 4-5, 5-6) and in a column (1-4, 2-5, 3-6)
    assert set(Coupling.grid(10, stack(2, 3)).pairs) == {(1, 2), (2, 3), (4, 5), (5, 6), (1, 4), (2, 5), (3, 6)}


def test_one_mim_a_coupled_node_pair():
    text = stack_netlist(stack(2, 2), Coupling.chain(10, stack(2, 2)))
    mims = cards(text, "XC")
    assert len(mims) == 3 * 3
    assert {tuple(card[1:4]) for card in mims} == {
        (f"r{a}_n{j}", f"r{b}_n{j}", MIM) for a, b in ((1, 2), (2, 3), (3, 4)) for j in (1, 2, 3)}
    assert all(card[4:6] == ["w=2.085", "l=2.085"] for card in mims)
    # the bottom plate's load on the second ring of each pair, to VSS
    assert {tuple(card[1:3]) for card in cards(text, "CB")} == {
        (f"r{b}_n{j}", "0") for b in (2, 3, 4) for j in (1, 2, 3)}


@pytest.mark.parametrize("pairs, message", [(((1, 5),), "not two rings"), (((2, 2),), "not two rings"),
                                            (((1, 2), (2, 1)), "given twice"), ((), "without pairs")])
def test_bad_pairs_fail(pairs, message):
    with pytest.raises(StackError, match=message):
        stack_netlist(stack(2, 2), Coupling(10, pairs))


def test_unknown_topology_fails():
    with pytest.raises(StackError, match="nokit"):
        Coupling.of("nokit", 10, stack())


# ---------------------------------------------------------------------------------------------------------------
# MIM SIDE AND BOTTOM PLATE


def test_tt_constants_are_the_kits():
    # parameters_cap_nom.spice: sw_cap_mim_ca = {2e-15+corner_factor*0.0}, sw_cap_mim_dw = {1.5e-07+...*0.0}
    constants = mim_constants("tt")
    assert constants.ca_f_um2 == pytest.approx(2e-15, rel=1e-12)
    assert constants.dw_um == pytest.approx(0.15, rel=1e-12)
    assert constants.source.endswith("parameters_cap_nom.spice")


def test_ten_ff_side_by_hand():
    # C = 2 fF/um2 (s + 0.15 um)^2: s = sqrt(10 / 2) - 0.15 = 2.08607 um, on the 5 nm grid 2.085
    assert mim_side_um(10) == 2.085
    assert mim_ff(2.085) == pytest.approx(2 * (2.085 + 0.15) ** 2, rel=1e-12)
    assert mim_ff(mim_side_um(10)) == pytest.approx(10, rel=1e-3)


def test_hh_corner_reads_its_own_file():
    # hh includes parameters_cap_high.spice: 2e-15 + 2.3e-16 F/um2, dw 0.15 + 0.095 um
    constants = mim_constants("hh")
    assert (constants.ca_f_um2, constants.dw_um) == (pytest.approx(2.23e-15), pytest.approx(0.245))


def test_rules_read_from_magic():
    assert mim_rules_um() == {"capm.1": pytest.approx(1.0), "capm.3": pytest.approx(0.14),
                              "generator_wmin": 2.0, "generator_wmax": 30.0}


@pytest.mark.parametrize("cap_ff, side_um", [(2.64, 1.0), (2.63, None)])
def test_side_just_either_side_of_capm1(cap_ff, side_um):
    # capm.1: 1 um, 2 (1 + 0.15)^2 = 2.645 fF; 2.64 fF is 0.9989 um, on the grid 1.0; 2.63 fF is 0.995 um
    if side_um is None:
        with pytest.raises(StackError, match="under capm.1"):
            mim_side_um(cap_ff)
    else:
        assert mim_side_um(cap_ff) == side_um


def test_side_over_the_generators_greatest_fails():
    # 2 (30.15)^2 = 1818 fF is the greatest; a little more fails
    assert mim_side_um(1818) <= 30
    with pytest.raises(StackError, match="over the kit"):
        mim_side_um(1830)


@pytest.mark.parametrize("cap_ff", [0, -1, float("nan")])
def test_capacitance_not_positive_fails(cap_ff):
    with pytest.raises(StackError, match="not a positive"):
        mim_side_um(cap_ff)


def test_ten_ff_bottom_plate_by_hand():
    # met3 of 2.085 + 2 x 0.14 um: 12.37 aF/um2 x 2.365^2 + 40.99 aF/um x 4 x 2.365 = 69.19 + 387.77 aF
    plate = bottom_plate(10)
    assert plate.plate_um == pytest.approx(2.365)
    assert plate.ff == pytest.approx(1e-3 * (12.37 * 2.365 ** 2 + 40.99 * 4 * 2.365), rel=1e-9)
    assert plate.ff == pytest.approx(0.4570, abs=1e-4)


def test_hh_bottom_plate_reads_the_maximum_variant():
    # hh includes parameters_cap_high.spice: Magic's variant (hrhc) gives 16.3 aF/um2 and 47.38 aF/um for met3; the
    # side is that of hh's own MIM constants
    plate = bottom_plate(10, "hh")
    assert (plate.area_af_um2, plate.perimeter_af_um) == (16.3, 47.38)
    assert plate.plate_um == pytest.approx(mim_side_um(10, "hh") + 0.28)


def fake_kit(tmp_path, file=None, old=None, new=None):
    """A kit folder with copies of the files the MIM reading uses, one piece of text of one replaced."""
    real = Kit().path
    for name in ("libs.tech/combined/sky130.lib.spice", "libs.tech/combined/continuous/parameters_cap_nom.spice",
                 "libs.tech/combined/continuous/models_capacitors.spice", "libs.tech/magic/sky130A.tech",
                 "libs.tech/magic/sky130A.tcl"):
        target = tmp_path / "sky130A" / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(real / name, target)
    if file:
        path = tmp_path / "sky130A" / file
        text = path.read_text()
        assert old in text, f"{old!r} not in {path}"
        path.write_text(text.replace(old, new, 1))
    return Kit(root=tmp_path)


def test_copied_kit_reads_as_the_kit(tmp_path):
    kit = fake_kit(tmp_path)
    assert mim_side_um(10, kit=kit) == mim_side_um(10)
    assert bottom_plate(10, kit=kit).ff == bottom_plate(10).ff


def test_a_changed_area_capacitance_moves_the_side(tmp_path):
    kit = fake_kit(tmp_path, "libs.tech/combined/continuous/parameters_cap_nom.spice", "sw_cap_mim_ca = {2e-15",
                   "sw_cap_mim_ca = {4e-15")
    assert mim_side_um(10, kit=kit) == 1.43  # sqrt(2.5) - 0.15 = 1.4311 um, on the 5 nm grid


GARBLED = {
    "ca missing": ("libs.tech/combined/continuous/parameters_cap_nom.spice", ".param sw_cap_mim_ca", ".param sw_xx",
                   "sw_cap_mim_ca is set 0 times"),
    "unknown draw": ("libs.tech/combined/continuous/parameters_cap_nom.spice", "process_mc_factor*MC_PR_SWITCH*GAUSS",
                     "process_mc_factor*GAUSS", "not the switched process draw"),
    "model formula changed": ("libs.tech/combined/continuous/models_capacitors.spice", "wc = {w+sw_cap_mim_dw*1e6}",
                              "wc = {w+2*sw_cap_mim_dw*1e6}", "no longer holds"),
    "capm.1 missing": ("libs.tech/magic/sky130A.tech", "(capm.1)", "(capm.x)", "capm.1 is given 0 times"),
    "met3 area cap missing": ("libs.tech/magic/sky130A.tech", "defaultareacap     allm3 metal3 12.37",
                              "defaultareacap     allm3 metal9 12.37", "defaultareacap allm3 metal3 is given 0"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_kit_text_fails(tmp_path, case):
    file, old, new, message = GARBLED[case]
    kit = fake_kit(tmp_path, file, old, new)
    with pytest.raises(KitError, match=re.escape(message)):
        bottom_plate(10, kit=kit)


def test_missing_capacitor_file_fails(tmp_path):
    kit = fake_kit(tmp_path)
    (kit.models.parent / "continuous/parameters_cap_nom.spice").unlink()
    with pytest.raises(KitError, match="unreadable"):
        mim_side_um(10, kit=kit)


def test_a_corner_with_the_process_draw_on_fails():
    # the mc section sets MC_PR_SWITCH=1: no nominal MIM there
    with pytest.raises(KitError, match="MC_PR_SWITCH=1"):
        mim_side_um(10, "mc")


def test_unknown_corner_fails():
    with pytest.raises(KitError, match="no section nokit"):
        mim_side_um(10, "nokit")


def test_mim_side_against_ngspice(tmp_path):
    """The second calculation: the kit's own model in ngspice, C = |I| / (2 pi f V) of an .ac at 1 MHz."""
    side_um = mim_side_um(10)
    deck = [f"* MIM {side_um} um", f".lib {Kit().models} tt", f"X1 a 0 {MIM} w={side_um} l={side_um}",
            "V1 a 0 dc 0 ac 1", ".control", "set num_threads=1", "ac lin 1 1meg 1meg",
            "let cap_ff = 1e15 * abs(i(V1)) / (2 * 3.141592653589793 * 1e6)", "print cap_ff", "quit 0", ".endc",
            ".end", ""]
    (tmp_path / "deck.sp").write_text("\n".join(deck))
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0 and "rror" not in run.stdout + run.stderr, run.stdout[-2000:]
    cap_ff = float(re.search(r"^cap_ff\s*=\s*(\S+)", run.stdout, re.M)[1])
    assert cap_ff == pytest.approx(10, rel=2e-3)


# ---------------------------------------------------------------------------------------------------------------
# BIAS SEARCH


def test_search_output_gives_its_point():
    point = bias_point(SEARCH_LOG.read_text(), stack(2, 1), 10, CASES, 1.0)
    assert point.bias_ua == pytest.approx(0.0903561) and point.rail_v == (0.5916525, 1.183305)


def edited(old, new):
    text = SEARCH_LOG.read_text()
    assert text.count(old) == 1, old
    return text.replace(old, new)


@pytest.mark.parametrize("old, new, message", [
    ("f_mhz = 9.998962e+00", "f_mhz = 1.010100e+01", "1.01 % off"),  # just past the 1 % tolerance
    ("f_mhz = 9.998962e+00", "f_mhz = 9.899000e+00", "1.01 % off"),  # and below it
    ("drift_pct = 1.792917e-04", "drift_pct = 5.010000e-01", "not settled"),
    ("rail2_v = 1.183305e+00", "rail2_v = 5.000000e-01", "not rising"),
    ("bias_ua = 9.035610e-02", "bias_ua = 9.0356l0e-02", "not a number"),
    ("rail1_v = 5.916525e-01\n", "", "rail1_v printed 0 times"),
])
def test_search_output_that_fails(old, new, message):
    with pytest.raises(StackError, match=re.escape(message)):
        bias_point(edited(old, new), stack(2, 1), 10, CASES, 1.0)


def test_search_just_inside_the_tolerance_passes():
    assert bias_point(edited("f_mhz = 9.998962e+00", "f_mhz = 1.009900e+01"), stack(2, 1), 10, CASES, 1.0)


def test_one_ring_search_matches_the_headroom_study(tmp_path):
    """The second simulation: a 1 x 1 stack's bias for 10 MHz against tubrik.devices.headroom's table (its own deck,
    crossings of n1 against n2) for W 2/1 L 0.15 tt 27 C: 0.090364 uA at 0.5917 V."""
    row = next(row for row in read_table(CASES / "headroom_full.tsv")
               if (row["wp_um"], row["wn_um"], row["l_um"], row["corner"], row["temp_c"], row["target_mhz"])
               == (2, 1, 0.15, "tt", 27, 10))
    point = bias_for_mhz(stack(1, 1), None, 10, "tt", 27, tmp_path)
    assert point.bias_ua == pytest.approx(row["bias_ua"], rel=0.01)
    assert point.rail_v[0] == pytest.approx(row["vring_v"], abs=0.005)
