import math
import re

import pytest

from tubrik.design import Design
from tubrik.netlist.cells import tub_inj, tub_tie
from tubrik.size.candidate import Inverter, Stack
from tubrik.size.lock import Sample
from tubrik.size.modes import (Candidate, ModesError, Outcome, Point, area_um2, candidate_of, devices, mim_pairs,
                               phase_summary, random_start, ranking_key, sample_circuit, staggered_start, Setup)
from tubrik.size.stack import (BiasPoint, Coupling, Injection, Mirror, StackError, Tie, mim_rules_um, mim_side_um,
                               stack_netlist)
from tubrik.kit import Kit

INV = Inverter(1.9, 1.16, 0.15, 0.15)
BASE = Stack(2, 2, 3, INV, "dnw")
TIE = {"kind": "tgate", "w_um": 0.42, "l_um": 0.15}
INJECTION = {"stages": "one", "direction": "up", "scale": 1.0, "cap_ff": 20.0, "dc": "pfet", "dc_w_um": 0.42,
             "dc_l_um": 1.0}
RAILS = (0.6, 1.2)


def injected(**change):
    return candidate_of({"name": "inj", "bodies": "dnw", "tie": TIE, "injection": {**INJECTION, **change}}, BASE,
                        "test")


def cards(text, prefix):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.startswith(prefix)}


# ---------------------------------------------------------------------------------------------------------------
# CANDIDATES


def test_mim_topologies_of_a_two_by_two_stack():
    assert mim_pairs(BASE, "grid") == ((1, 2), (1, 3), (2, 4), (3, 4))
    # the tree drops the grid's closing pair 2-4, so no loop of couplings is left
    assert mim_pairs(BASE, "tree") == ((1, 2), (1, 3), (3, 4))
    assert mim_pairs(BASE, "levels") == ((1, 3), (2, 4))
    assert mim_pairs(BASE, "none") == ()
    with pytest.raises(ModesError, match="unknown"):
        mim_pairs(BASE, "ring")


def test_candidate_reads_tie_and_injection():
    candidate = injected()
    coupling = candidate.coupling
    assert candidate.bodies == "dnw" and coupling.pairs == ()
    assert coupling.tie == Tie("tgate", 0.42, 0.15, "every")
    assert coupling.injection == Injection("one", "up", 1.0, 20.0, "pfet", 0.42, 1.0)


@pytest.mark.parametrize("entry, match", [
    ({"name": "x", "tie": {"kind": "tgate", "w_um": 0.42}}, "'l_um' missing"),
    ({"name": "x", "tie": {**TIE, "kind": "fuse"}}, "not a tie"),
    ({"name": "x", "injection": {**INJECTION, "dc": "nokit"}}, "not one tubrik knows"),
    ({"name": "x", "injection": {**INJECTION, "cap_ff": 0}}, "not positive"),
    ({"name": "x", "bodies": "soi", "tie": TIE}, "neither dnw nor substrate"),
    ({"name": "x", "tie": TIE, "colour": "red"}, "keys the study does not know"),
    ({"name": "x", "mims": "grid"}, "'mim_ff' missing"),
    ({"name": "x"}, "without pairs, ties or injection"),
    ({"tie": TIE}, "'name' missing"),
])
def test_garbled_candidate_fails(entry, match):
    with pytest.raises(ModesError, match=match):
        candidate_of(entry, BASE, "test")


def test_injection_on_one_level_and_ties_on_one_column_fail():
    with pytest.raises(ModesError, match="one level"):
        candidate_of({"name": "x", "injection": INJECTION}, Stack(1, 4, 3, INV, "dnw"), "test")
    with pytest.raises(ModesError, match="one column"):
        candidate_of({"name": "x", "tie": TIE}, Stack(2, 1, 3, INV, "dnw"), "test")


def test_device_count_and_area_by_hand():
    coupling = injected().coupling
    # ties: two levels x three nodes x (nfet + pfet); injection: inverter, pfet DC device, one MIM
    assert devices(BASE, coupling) == {"fets": 12 + 3, "mims": 1, "resistors": 0}
    assert devices(BASE, injected(dc="poly").coupling) == {"fets": 12 + 2, "mims": 1, "resistors": 1}
    assert devices(BASE, injected(stages="every", direction="both").coupling)["fets"] == 12 + 2 * 3 * 3
    kit = Kit()
    plate = mim_side_um(20.0, "tt", kit) + 2 * mim_rules_um(kit)["capm.3"]
    hand = 12 * 0.42 * 0.15 + plate ** 2 + (1.9 + 1.16) * 0.15 + 0.42 * 1.0
    assert area_um2(BASE, coupling, kit) == pytest.approx(hand, rel=1e-9)


# ---------------------------------------------------------------------------------------------------------------
# STARTS


def test_random_start_repeats_for_a_seed_and_stays_between_the_rails():
    coupling = injected().coupling
    first = random_start(BASE, coupling, RAILS, 7)
    assert first == random_start(BASE, coupling, RAILS, 7)
    assert first != random_start(BASE, coupling, RAILS, 8)
    assert first["rail1"] == 0.6 and first["rail2"] == 1.2
    for ring, (low, high) in ((1, (0, 0.6)), (2, (0, 0.6)), (3, (0.6, 1.2)), (4, (0.6, 1.2))):
        assert low <= first[f"r{ring}_n1"] <= high
        assert first[f"r{ring}_n2"] == pytest.approx(low + high - first[f"r{ring}_n1"])
        assert first[f"r{ring}_n3"] == pytest.approx((low + high) / 2)
    # the one injecting input sits in level 2
    assert [name for name in first if "_x" in name] == ["r3_x1"]
    assert 0.6 <= first["r3_x1"] <= 1.2


def test_levels_start_opposes_level_two():
    start = staggered_start(BASE, None, RAILS, "levels")
    # ring 1 at the top of its swing, ring 3 at the bottom of its own, ring 2 with ring 1, ring 4 with ring 3
    assert start["r1_n1"] == pytest.approx(0.3 + 0.45 * 0.6)
    assert start["r3_n1"] == pytest.approx(0.9 - 0.45 * 0.6)
    assert start["r2_n1"] == start["r1_n1"] and start["r4_n1"] == start["r3_n1"]
    # node 2 trails node 1 by 240 degrees
    assert start["r1_n2"] == pytest.approx(0.3 + 0.27 * math.cos(-2 * math.pi * 2 / 3))


def test_quarter_start_turns_each_ring_a_quarter():
    start = staggered_start(BASE, None, RAILS, "quarter")
    assert start["r2_n1"] == pytest.approx(0.3)     # cos of a quarter turn
    assert start["r3_n1"] == pytest.approx(0.9 - 0.27)


# ---------------------------------------------------------------------------------------------------------------
# COUPLING NETLIST


def test_injecting_inverter_parallels_stage_one_of_ring_three():
    text = stack_netlist(BASE, injected().coupling, RAILS, 2e-7)
    (xi,) = cards(text, "XI").values()
    # driving node r1_n3, input r3_x1, output r3_n1, DC to r3_n3 (the paralleled stage's input), level 2's rails,
    # nfet body on rail1 over deep n-well, pfet body on rail2
    assert xi == ["r1_n3", "r3_x1", "r3_n1", "r3_n3", "rail2", "rail1", "rail1", "rail2", "vdd", "0", "tub_inj"]
    ties = cards(text, "XT")
    assert ties["XT1_2_1"] == ["r1_n1", "r2_n1", "vdd", "0", "0", "rail1", "rail1", "0", "tub_tie"]
    assert ties["XT3_4_3"] == ["r3_n3", "r4_n3", "vdd", "0", "rail1", "rail2", "rail2", "rail1", "tub_tie"]
    assert "Vdd vdd 0 dc 1.8" in text
    # the kicks of an in-phase start hold the injecting input at its level's middle
    assert "v(r3_x1)=0.9" in text


def test_substrate_bodies_put_every_nfet_body_on_vss():
    text = stack_netlist(Stack(2, 2, 3, INV, "substrate"), injected().coupling, RAILS, 2e-7)
    assert cards(text, "XI")["XI3_1"][6] == "0"
    assert cards(text, "XT")["XT3_4_1"][4] == "0"


def test_mirror_feed_power_up_and_explicit_start():
    mirror = Mirror(4.0, 1.0, 14)
    text = stack_netlist(BASE, injected().coupling, RAILS, 2.8e-7, mirror=mirror, ramp_s=1e-6, ic={})
    assert "Ib " not in text and ".ic" not in text
    assert "Ibias vbp 0 dc 2e-08" in text and "Vdd vdd 0 pwl(0 0 1e-06 1.8)" in text
    xp2 = cards(text, "XP2")["XP2"]
    assert xp2[:4] == ["rail2", "vbp", "vdd", "vdd"] and "m=14" in xp2 and "w=4" in xp2
    text = stack_netlist(BASE, None, RAILS, 2e-7, mirror=mirror, ic={"r1_n1": 0.25})
    assert re.search(r"^\.ic v\(r1_n1\)=0\.25$", text, re.M)


def test_ring_three_fault_narrows_its_first_inverter_only():
    text = stack_netlist(BASE, None, RAILS, 2e-7, ring3_least=True)
    assert cards(text, "Xr")["Xr3"][-1] == "tub_ring_least"
    assert cards(text, "Xr")["Xr4"][-1] == "tub_ring"
    least = text[text.index(".subckt tub_inv_least"):text.index(".ends tub_inv_least")]
    assert "w=0.42" in least and "w=1.9" not in least
    body = text[text.index(".subckt tub_ring_least"):text.index(".ends tub_ring_least")]
    assert [line.split()[-1] for line in body.splitlines() if line.startswith("X")] == \
        ["tub_inv_least", "tub_inv", "tub_inv"]
    with pytest.raises(StackError, match="ring 3"):
        stack_netlist(Stack(1, 2, 3, INV, "dnw"), None, (0.6,), 2e-7, ring3_least=True)


def test_tie_and_injection_cells():
    design = Design(None, "wakeclk", "sky130A", 3, {
        "tub_inv": INV.cell(), "tub_tie": {"kind": "pres", "w_um": 0.42, "l_um": 1.0},
        "tub_inj": injected(dc="poly", dc_w_um=0.35, dc_l_um=135.0).coupling.injection.cell(3.012)})
    tie = tub_tie(design, "test")
    assert ".subckt tub_tie A B VDD VSS NB PB TOP BOT\n" in tie
    assert cards(tie, "XM") == {"XMA": ["A", "A", "m", "PB", "sky130_fd_pr__pfet_01v8", "w=0.42", "l=1", "m=1",
                                        "ad=0.1176", "as=0.1176", "pd=1.4", "ps=1.4"],
                                "XMB": ["B", "B", "m", "PB", "sky130_fd_pr__pfet_01v8", "w=0.42", "l=1", "m=1",
                                        "ad=0.1176", "as=0.1176", "pd=1.4", "ps=1.4"]}
    inj = tub_inj(design, "test")
    assert ".subckt tub_inj A X Y R TOP BOT NB PB VDD VSS" in inj
    assert "XC X A sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01" in inj
    assert "XR X R VSS sky130_fd_pr__res_xhigh_po w=0.35 l=135" in inj
    design.cells["tub_tie"]["kind"] = "nokit"
    with pytest.raises(ValueError, match="unknown"):
        tub_tie(design, "test")


def test_power_up_circuit_reads_the_nominal_corner_and_a_random_one_the_mismatch_section(tmp_path):
    setup = Setup(BASE, Mirror(4.0, 1.0, 14), "", 200, 40, tmp_path, Kit())
    bias = BiasPoint(2.5e-7, 10.0, RAILS, 0.0, 0.0, 3, tmp_path, 1.0)
    coupling = injected().coupling
    up = sample_circuit(setup, BASE, coupling, Point("ff", 85, 10.0), bias, False, None)
    assert re.search(r"^\.lib \S+ ff$", up, re.M) and ".temp 85" in up and ".ic" not in up
    drawn = sample_circuit(setup, BASE, coupling, Point("ss", -40, 10.0), bias, True,
                           random_start(BASE, coupling, RAILS, 3))
    assert re.search(r"^\.lib \S+ ss_mm$", drawn, re.M) and "v(r3_x1)=" in drawn


# ---------------------------------------------------------------------------------------------------------------
# SCORING


def sample(seed, locked, phases=(0.0, 10.0, 10.0)):
    return Sample(seed, (100.0,) * 4, (100.0,) * 4, (40,) * 4, 4, 0.0, 0.0, locked, 1.0, phases,
                  max(abs(value) for value in phases))


def outcome(name, low, high, ups=(True, True, True), fault=True, fets=15):
    """An outcome with these locked flags a seed at 3 and at 10 MHz, tt 27 C."""
    result = Outcome(Candidate(name, "dnw", injected().coupling), BASE, devices={"fets": fets})
    result.random[Point("tt", 27, 3.0)] = {seed: sample(seed, value) for seed, value in enumerate(low, 1)}
    result.random[Point("tt", 27, 10.0)] = {seed: sample(seed, value) for seed, value in enumerate(high, 1)}
    result.power_ups = {Point(corner, temp, 10.0): sample(1, value)
                        for (corner, temp), value in zip((("tt", 27), ("ss", -40), ("ff", 85)), ups)}
    return result


def test_a_sample_is_in_phase_only_at_both_biases():
    result = outcome("a", (True, False, True), (True, True, False))
    assert result.seeds_in_phase("tt", 27, (3.0, 10.0)) == (1, 3)
    assert result.seeds_in_phase("tt", 27, (10.0,)) == (2, 3)


def test_the_screen_table_counts_the_screen_seeds_only():
    from tubrik.size.report import screen_in_phase
    # seeds 1-3 are the screen's; 4 and 5 ran later on the full count
    result = outcome("a", (True, False, True, False, False), (True, True, True, False, True))
    assert screen_in_phase(result, "tt", 27, (3.0, 10.0), range(1, 4)) == (2, 3)
    assert screen_in_phase(result, "tt", 27, (3.0, 10.0), range(1, 6)) == result.seeds_in_phase("tt", 27, (3.0, 10.0))
    assert screen_in_phase(result, "ff", 85, (3.0, 10.0), range(1, 4)) == (0, 0)


@pytest.mark.parametrize("order", [0, 1])
def test_ranking_prefers_more_starts_in_phase_in_either_order(order):
    better = outcome("b", (True,) * 3, (True, True, True), fets=30)
    worse = outcome("a", (True,) * 3, (True, True, False), fets=3)
    pair = [better, worse] if order == 0 else [worse, better]
    assert sorted(pair, key=lambda item: ranking_key(item, (("tt", 27),), (3.0, 10.0)))[0] is better


@pytest.mark.parametrize("order", [0, 1])
def test_ties_broken_by_power_ups_then_devices_in_either_order(order):
    stalled = outcome("a", (True,) * 3, (True,) * 3, ups=(True, False, True), fets=3)
    started = outcome("b", (True,) * 3, (True,) * 3, fets=30)
    fewer = outcome("c", (True,) * 3, (True,) * 3, fets=20)
    items = [stalled, started, fewer] if order == 0 else [fewer, started, stalled]
    assert [item.candidate.name for item in sorted(items, key=lambda item: ranking_key(item, (("tt", 27),),
                                                                                     (3.0, 10.0)))] == ["c", "b", "a"]


def test_level_two_phase_over_the_samples_in_phase():
    result = outcome("a", (True,) * 3, (True, False, True))
    result.random[Point("tt", 27, 10.0)][3] = sample(3, True, (0.0, -12.0, -12.0))
    assert phase_summary(result, Point("tt", 27, 10.0)) == (-1.0, -12.0, 10.0)
    assert phase_summary(result, Point("ss", -40, 10.0)) is None


def test_inputs_low_start_puts_the_injecting_input_a_level_down():
    start = staggered_start(BASE, injected().coupling, RAILS, "inputs_low")
    assert start["r3_x1"] == pytest.approx(0.3)
    assert start["r1_n1"] == pytest.approx(0.57) and start["r3_n1"] == pytest.approx(1.17)


@pytest.fixture(scope="module")
def models():
    from conftest import CASES
    from tubrik.devices.table import Tables
    from tubrik.size import junction
    from tubrik.size.ring import DeviceModels
    return DeviceModels(Tables(CASES / "tables"), junction.read_table(CASES / "size" / "junction.tsv"))


def test_coupling_load_scales_with_what_is_drawn(models):
    from tubrik.size.modes import coupling_load_f
    ties = candidate_of({"name": "t", "tie": TIE}, BASE, "test").coupling
    one, every = injected().coupling, injected(stages="every").coupling
    tie_f = coupling_load_f(models, BASE, ties)
    one_f, every_f = coupling_load_f(models, BASE, one), coupling_load_f(models, BASE, every)
    # a tie a node, two channels' junctions on each node, spread over the level's two rings
    assert 0.1e-15 < tie_f < 2e-15
    # injection at every stage carries three times the injection at one, beside the same ties
    assert every_f - tie_f == pytest.approx(3 * (one_f - tie_f), rel=1e-9)
    # both ways loads each level with an input and an output: more than one way, less than twice
    both_f = coupling_load_f(models, BASE, injected(direction="both").coupling)
    assert one_f < both_f < 2 * one_f


ONE_LEVEL = ["chain10", "chain20", "chain40", "loop20", "ties_l015", "ties_l05", "ties_chain20"]


def test_one_level_stack_passes_over_the_injection_candidates():
    from conftest import ROOT
    from tubrik.size.modes import candidates
    from tubrik.size.spec import load
    spec = load(ROOT / "specs" / "wakeclk.toml")
    said = []
    names = [candidate.name for candidate in candidates(spec, Stack(1, 4, 3, INV, "dnw"), said.append)]
    assert names == ONE_LEVEL
    assert "inj_every (injection runs between levels: a stack of one level has none)" in said[0]
    everything = [candidate.name for candidate in candidates(spec, BASE, said.append)]
    # two levels carry the injection, and no loop
    assert set(names) - {"loop20"} < set(everything) and "loop20" not in everything
    assert "loop20 (a loop closes the chain of one level's rings" in said[1] and len(said) == 2


def test_the_sizing_file_parses_the_one_level_candidates():
    from conftest import ROOT
    from tubrik.size.modes import candidates
    from tubrik.size.spec import load
    one = Stack(1, 4, 3, INV, "substrate")
    found = {item.name: item.coupling for item in candidates(load(ROOT / "specs" / "wakeclk.toml"), one, print)}
    chain = ((1, 2), (2, 3), (3, 4))
    assert [(found[name].pairs, found[name].cap_ff) for name in ("chain10", "chain20", "chain40")] == \
        [(chain, 10.0), (chain, 20.0), (chain, 40.0)]
    assert found["loop20"].pairs == (*chain, (4, 1)) and found["loop20"].tie is None
    assert found["ties_l015"].pairs == () and found["ties_l015"].tie == Tie("tgate", 0.42, 0.15)
    assert found["ties_l05"].tie == Tie("tgate", 0.42, 0.5)
    assert found["ties_chain20"].pairs == chain and found["ties_chain20"].tie == Tie("tgate", 0.42, 0.15)
    # the weaker tie netlists at L 0.5 between rings 1-2, 2-3 and 3-4 at every stage
    text = stack_netlist(one, found["ties_l05"], (0.6,), 2e-7)
    assert sorted(cards(text, "XT")) == sorted(f"XT{a}_{a + 1}_{j}" for a in (1, 2, 3) for j in (1, 2, 3))
    assert re.search(r"^XMN A VDD B NB sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ", text, re.M)


def test_the_sizing_file_draws_random_starts_and_power_ups_at_three_corners():
    from conftest import ROOT
    from tubrik.size.modes import corner_list
    from tubrik.size.spec import load
    spec = load(ROOT / "specs" / "wakeclk.toml")
    assert corner_list(spec, "random") == (("tt", 27), ("ss", -40), ("ff", 85))
    assert corner_list(spec, "power_ups") == (("tt", 27), ("ss", -40), ("ff", 85))


def test_no_candidate_for_the_stack_fails(tmp_path):
    from conftest import ROOT
    from tubrik.size.modes import candidates
    from tubrik.size.spec import load
    text = (ROOT / "specs" / "wakeclk.toml").read_text()
    head = text[:text.index("[[modes.candidate]]")].replace('"signoff/', f'"{ROOT}/signoff/')
    path = tmp_path / "spec.toml"
    path.write_text(head + '[[modes.candidate]]\nname = "inj"\nbodies = "dnw"\ninjection = {stages = "one", '
                    'direction = "up", scale = 1.0, cap_ff = 20.0, dc = "pfet", dc_w_um = 0.42, dc_l_um = 1.0}\n')
    with pytest.raises(ModesError, match="none fits a 1 x 4 stack"):
        candidates(load(path), Stack(1, 4, 3, INV, "dnw"), print)


# ---------------------------------------------------------------------------------------------------------------
# LOOP OF MIMS


def test_loop_closes_the_chain_of_one_level():
    assert mim_pairs(Stack(1, 4, 3, INV, "dnw"), "loop") == ((1, 2), (2, 3), (3, 4), (4, 1))
    assert mim_pairs(Stack(1, 3, 3, INV, "dnw"), "loop") == ((1, 2), (2, 3), (3, 1))
    assert mim_pairs(Stack(1, 4, 3, INV, "dnw"), "grid") == ((1, 2), (2, 3), (3, 4))


@pytest.mark.parametrize("levels, columns", [(1, 2), (1, 1), (2, 2), (2, 4)])
def test_loop_refused_where_it_closes_nothing_or_spans_levels(levels, columns):
    with pytest.raises(ModesError, match="a loop closes the chain of one level's rings"):
        mim_pairs(Stack(levels, columns, 3, INV, "dnw"), "loop")


def test_loop_puts_one_bottom_plate_on_every_ring():
    one = Stack(1, 4, 3, INV, "substrate")
    text = stack_netlist(one, candidate_of({"name": "l", "mims": "loop", "mim_ff": 20.0}, one, "test").coupling,
                         (0.6,), 2e-7)
    plates = [line.split()[1] for line in text.splitlines() if line.startswith("CB")]
    assert sorted(plates) == sorted(f"r{ring}_n{stage}" for ring in (1, 2, 3, 4) for stage in (1, 2, 3))


# ---------------------------------------------------------------------------------------------------------------
# LAYOUT ALLOWANCE


ALLOWANCE_FF = 10.8
ONE = Stack(1, 4, 3, INV, "substrate")
LS_LOAD = "* the level shifter's input pair on ls_in = r1_n1\nCls_in r1_n1 0 0.7f"


def one_level_setup(tmp_path, allowance_ff=ALLOWANCE_FF):
    return Setup(ONE, Mirror(4.0, 1.0, 8), LS_LOAD, 200, 40, tmp_path, Kit(), allowance_ff=allowance_ff)


def chain_ties():
    return candidate_of({"name": "c", "mims": "grid", "mim_ff": 20.0, "tie": TIE}, ONE, "test").coupling


def test_random_start_and_power_up_decks_carry_the_allowance_and_ls_in(tmp_path):
    from tubrik.size.allowance import check_load
    bias = BiasPoint(1e-6, 10.0, (0.7,), 0.0, 0.0, 3, tmp_path, 1.0)
    setup = one_level_setup(tmp_path)
    drawn = sample_circuit(setup, ONE, chain_ties(), Point("ff", 85, 10.0), bias, True,
                           random_start(ONE, chain_ties(), (0.7,), 5))
    up = sample_circuit(setup, ONE, chain_ties(), Point("ss", -40, 3.0), bias, False, None)
    fault = sample_circuit(setup, ONE, chain_ties(), Point("tt", 27, 10.0), bias, False, None, True)
    for text in (drawn, up, fault):
        check_load(text, ONE, ALLOWANCE_FF, "test")
        assert "Clay_r4_n3 r4_n3 0 10.8f" in text and "Cls_in r1_n1 0 0.7f" in text


def test_a_deck_without_the_allowance_fails(tmp_path):
    from tubrik.size.allowance import AllowanceError, check_load
    bias = BiasPoint(1e-6, 10.0, (0.7,), 0.0, 0.0, 3, tmp_path, 1.0)
    bare = sample_circuit(one_level_setup(tmp_path, 0.0), ONE, chain_ties(), Point("tt", 27, 10.0), bias, False, None)
    with pytest.raises(AllowanceError, match="r1_n1 carries no F"):
        check_load(bare, ONE, ALLOWANCE_FF, "bare")
    full = sample_circuit(one_level_setup(tmp_path), ONE, chain_ties(), Point("tt", 27, 10.0), bias, False, None)
    # one node left bare, half the value on every node, and a node loaded twice
    with pytest.raises(AllowanceError, match="r3_n2 carries no F"):
        check_load(full.replace("Clay_r3_n2 r3_n2 0 10.8f\n", ""), ONE, ALLOWANCE_FF, "one bare")
    with pytest.raises(AllowanceError, match="not one capacitor of 21.6 fF"):
        check_load(full, ONE, 2 * ALLOWANCE_FF, "half")
    with pytest.raises(AllowanceError, match="r2_n1 carries"):
        check_load(full + "Clay_r2_n1 r2_n1 0 10.8f\n", ONE, ALLOWANCE_FF, "twice")


def fake_search(folder, text):
    """The bias search's deck kept as ngspice would be given it, and its figures as it would print them."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    return "bias_ua = 1.1\nf_mhz = 10.0\ndrift_pct = 0.01\nspread_pct = 0.02\nsteps = 3\nrail1_v = 0.7\n"


def test_the_bias_search_deck_of_the_study_carries_the_allowance(tmp_path, monkeypatch):
    from tubrik.size import stack as stack_deck
    from tubrik.size.allowance import AllowanceError
    from tubrik.size.modes import Runner
    monkeypatch.setattr(stack_deck, "run_deck", fake_search)
    point = Point("tt", 27, 10.0)
    candidate = Candidate("c", "substrate", chain_ties())
    found = Outcome(candidate, ONE)
    Runner(one_level_setup(tmp_path), 1, lambda text: None).biases([found], [point])
    deck = (tmp_path / "c" / point.folder / "bias" / "deck.sp").read_text()
    assert found.biases[point].bias_ua == pytest.approx(1.1)
    assert deck.count("Clay_") == 12 and "Cls_in r1_n1 0 0.7f" in deck
    # the study's own check stops a bias search whose deck came out bare
    monkeypatch.setattr("tubrik.size.modes.study_load", lambda setup, stack: setup.load)
    with pytest.raises(AllowanceError, match="ring node r1_n1 carries no F"):
        Runner(one_level_setup(tmp_path / "bare"), 1, lambda text: None).biases([Outcome(candidate, ONE)], [point])


def test_a_run_kept_from_bare_nodes_is_not_read_again(tmp_path):
    from tubrik.size.lock import kept_log
    bias = BiasPoint(1e-6, 10.0, (0.7,), 0.0, 0.0, 3, tmp_path, 1.0)
    start = random_start(ONE, chain_ties(), (0.7,), 5)
    bare = sample_circuit(one_level_setup(tmp_path, 0.0), ONE, chain_ties(), Point("tt", 27, 10.0), bias, True, start)
    loaded = sample_circuit(one_level_setup(tmp_path), ONE, chain_ties(), Point("tt", 27, 10.0), bias, True, start)
    (tmp_path / "net.cir").write_text(bare)
    (tmp_path / "deck.sp").write_text("deck")
    (tmp_path / "run.log").write_text("a finished run")
    assert kept_log(tmp_path, bare, "deck") == "a finished run"
    assert kept_log(tmp_path, loaded, "deck") is None


# ---------------------------------------------------------------------------------------------------------------
# RUN COUNTS


def dry_study(tmp_path, monkeypatch, spec_path=None):
    """The study on the sizing file with every bias and run faked: each bias found, each run in phase; returns the
    result and every run asked for as (stage, candidate, kind, point, key)."""
    from conftest import ROOT
    from tubrik.size import modes
    from tubrik.size.spec import load
    asked = []

    def biases(self, outcomes, points):
        for item in outcomes:
            for point in points:
                item.biases.setdefault(point, BiasPoint(1e-6 * point.target_mhz, point.target_mhz, (0.7,), 0.0, 0.0,
                                                        3, tmp_path, 1.0))

    def runs(self, work, what):
        for item, kind, point, key, *_ in work:
            asked.append((what, item.candidate.name, kind, point, key))
            done = sample(key if kind == "random" else 1, True, (0.0, 0.0, 0.0))
            if kind == "random":
                item.random.setdefault(point, {})[key] = done
            elif kind == "power_up":
                item.power_ups[point] = done
            elif kind == "fault":
                item.faults[point] = done
            else:
                item.staggered[(point, key)] = done

    monkeypatch.setattr(modes.Runner, "biases", biases)
    monkeypatch.setattr(modes.Runner, "runs", runs)
    spec = load(spec_path or ROOT / "specs" / "wakeclk.toml")
    return modes.study(spec, ONE, Mirror(4.0, 1.0, 8), LS_LOAD, tmp_path, 1, lambda text: None), asked


def test_the_screen_draws_thirty_starts_at_each_corner_at_both_biases(tmp_path, monkeypatch):
    result, asked = dry_study(tmp_path, monkeypatch)
    corners = (("tt", 27), ("ss", -40), ("ff", 85))
    assert result.setup.allowance_ff > 0
    for name in ONE_LEVEL:
        screen = {(point, key) for what, who, kind, point, key in asked
                  if what == "screen" and who == name and kind == "random"}
        assert screen == {(Point(corner, temp, target), seed) for corner, temp in corners for target in (3.0, 10.0)
                          for seed in range(1, 31)}
    # the first finalist meets on 100 at each corner and both biases, every power-up in phase
    chosen = [(point, key) for what, who, kind, point, key in asked if what == "chosen"]
    assert len(chosen) == 3 * 2 * 70 and result.met and result.attempts[0].out_of_phase == {
        corner: (100, 100) for corner in corners}
    assert result.chosen.power_ups_in_phase() == (6, 6)
    assert {kind for what, _, kind, _, _ in asked if what == "staggered starts"} == {"staggered"}


def test_the_study_refuses_bare_nodes(tmp_path, monkeypatch):
    from conftest import ROOT
    text = (ROOT / "specs" / "wakeclk.toml").read_text().replace('"signoff/', f'"{ROOT}/signoff/')
    text = re.sub(r"^node_ff = \S+", "node_ff = 0.0", text, flags=re.M)
    text = re.sub(r"^node_ff_per_um = \S+", "node_ff_per_um = 0.0", text, flags=re.M)
    path = tmp_path / "spec.toml"
    path.write_text(text)
    with pytest.raises(ModesError, match="leaves the study's nodes bare"):
        dry_study(tmp_path, monkeypatch, path)


@pytest.mark.parametrize("order", [0, 1])
def test_equal_shares_rank_by_current_then_area_in_either_order(order):
    def priced(name, bias_ua, area_um2, fets):
        item = outcome(name, (True,) * 3, (True,) * 3, fets=fets)
        item.biases[Point("tt", 27, 10.0)] = BiasPoint(bias_ua * 1e-6, 10.0, RAILS, 0.0, 0.0, 3, None, 1.0)
        item.area_um2 = area_um2
        return item
    cheap, dear = priced("a", 0.85, 900.0, 40), priced("b", 0.94, 10.0, 2)
    small, large = priced("c", 0.85, 10.0, 40), priced("d", 0.85, 11.0, 2)
    items = [cheap, dear, small, large] if order == 0 else [large, small, dear, cheap]
    ranked = sorted(items, key=lambda item: ranking_key(item, (("tt", 27),), (3.0, 10.0)))
    assert [item.candidate.name for item in ranked] == ["c", "d", "a", "b"]


def test_the_report_gives_each_random_corner_and_the_node_load(tmp_path, monkeypatch):
    from types import SimpleNamespace
    from tubrik.size.report import modes_section
    result, _ = dry_study(tmp_path, monkeypatch)
    text = "\n".join(modes_section(SimpleNamespace(modes=result)))
    allowance = f"{result.setup.allowance_ff:.4g} fF"
    assert f"layout allowance of {allowance} on every ring node" in text
    assert " | ".join(f"in phase at both biases, {corner}" for corner in ("tt 27 C", "ss -40 C", "ff 85 C")) in text
    assert "| chain10 | substrate | grid10f |" in text and "| 30 of 30 | 30 of 30 | 30 of 30 | 3 of 3 |" in text
