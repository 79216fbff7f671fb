"""The layout allowance on the ring nodes."""
import math

import pytest

from conftest import CASES, ROOT
from tubrik.devices.headroom import figures
from tubrik.devices.ngspice import run_deck
from tubrik.devices.table import Tables
from tubrik.kit import Kit
from tubrik.size import allowance, junction, report, search, sizing
from tubrik.size.allowance import AllowanceError, Cell, Layout, wiring_ff
from tubrik.size.candidate import Inverter, Stack
from tubrik.size.ring import DeviceModels
from tubrik.size.spec import load
from tubrik.size.stack import deck_head, stack_netlist

TUB_RING = CASES / "allowance" / "ring.spice"
LEVEL = CASES / "allowance" / "level.spice"
RING = Cell(TUB_RING, "signoff extract", "ring", {"n1": "n1", "n2": "n2", "n3": "n3"})
SHORT = CASES / "size" / "short.toml"
LIMITS = ROOT / "signoff" / "wakeclk.limits.toml"


def spec_of(tmp_path, old="", new="", corners=None, temps_c=None):
    text = SHORT.read_text()
    assert not old or text.count(old) == 1, old
    text = text.replace(old, new).replace('"signoff/wakeclk.limits.toml"', f'"{LIMITS}"')
    text = text.replace('"tests/fixtures/', f'"{ROOT}/tests/fixtures/').replace('"tests/cases/', f'"{ROOT}/tests/cases/')
    path = tmp_path / "spec.toml"
    path.write_text(text)
    return load(path, corners, temps_c)


def written(tmp_path, text):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    return path


# --- NETLIST READER

def test_node_wiring_is_every_capacitor_touching_it_by_hand():
    # n1's six lines: to BOT, NB, PB, TOP, n2, n3
    found = wiring_ff(TUB_RING, ["n1", "n2", "n3"])
    assert found["n1"] == pytest.approx(0.3 + 0.2 + 0.15 + 0.6 + 0.14 + 0.2, rel=1e-9)
    assert found["n3"] == pytest.approx(0.25 + 0.65 + 0.2 + 0.65 + 0.2 + 0.2, rel=1e-9)


def test_missing_net_fails():
    with pytest.raises(AllowanceError, match="no net n4"):
        wiring_ff(TUB_RING, ["n1", "n4"])


@pytest.mark.parametrize("line, match", [
    ("Cw3 BOT n1 3e-16x", "not a number"),
    ("Cw3 BOT n1", "not NAME NET NET VALUE"),
    ("Cw3 BOT n1 -3e-16", "not an element between two nets"),
    ("Cw3 n1 n1 3e-16", "not an element between two nets"),
])
def test_garbled_capacitor_line_fails(tmp_path, line, match):
    text = TUB_RING.read_text()
    assert text.count("Cw3 BOT n1 3e-16") == 1
    with pytest.raises(AllowanceError, match=match):
        wiring_ff(written(tmp_path, text.replace("Cw3 BOT n1 3e-16", line)), ["n1"])


def test_unknown_line_and_missing_file_fail(tmp_path):
    with pytest.raises(AllowanceError, match="does not read"):
        wiring_ff(written(tmp_path, TUB_RING.read_text().replace(".ends", ".param x=1\n.ends")), ["n1"])
    with pytest.raises(AllowanceError, match="unreadable"):
        wiring_ff(tmp_path / "none.spice", ["n1"])


def test_net_without_capacitor_fails(tmp_path):
    path = written(tmp_path, ".subckt cell a b\nC1 a 0 1f\n.ends\n")
    with pytest.raises(AllowanceError, match="no wiring capacitor touches net b"):
        wiring_ff(path, ["b"])


def test_resistor_joins_a_node_and_its_inner_capacitor_drops(tmp_path):
    # a.1 and a are one node through R1; C2 lies within it; the suffix f and the continuation line are read
    path = written(tmp_path, ".subckt cell a b\nR1 a a.1 12.5\nC1 a b 1f\nC2 a a.1 7f\nC3 a.1\n+ 0 0.5f\n"
                             "X0 b a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    assert wiring_ff(path, ["a", "b"]) == pytest.approx({"a": 1.5, "b": 1.0})


# --- STACK NODES

def test_ring_cell_on_every_ring_node_at_twice_its_wiring():
    stack = Stack(2, 2, 3, Inverter(2.3, 1.16, 0.15, 0.15))
    wiring = wiring_ff(TUB_RING, ["n1", "n2", "n3"])
    found = allowance.node_allowance_ff(Layout(2.0, 3.6, (RING,)), stack)
    assert len(found) == 12
    assert found["r4_n3"] == pytest.approx(2 * wiring["n3"]) and found["r1_n1"] == pytest.approx(2 * wiring["n1"])
    lines = allowance.load_lines(found, "test").splitlines()
    assert lines[1:] == [f"Clay_{name} {name} 0 {value:.5g}f" for name, value in found.items()]


def test_level_cell_maps_its_columns():
    stack = Stack(2, 2, 3, Inverter(2.3, 1.16, 0.15, 0.15))
    nets = {f"a{j}": f"c1_n{j}" for j in range(1, 4)} | {f"b{j}": f"c2_n{j}" for j in range(1, 4)}
    found = allowance.node_allowance_ff(Layout(2.0, 3.6, (Cell(LEVEL, "hand", "level", nets),)), stack)
    # column 1's nodes carry a{j}'s 1 fF plus the 0.5 fF tie between the columns, column 2's b{j} 2 fF plus it
    assert found["r1_n2"] == found["r3_n2"] == pytest.approx(3.0)
    assert found["r2_n1"] == found["r4_n3"] == pytest.approx(5.0)


def test_stack_cell_stands_at_each_listed_place():
    # level.spice placed twice: a{j} on ring 1 then ring 3, b{j} on ring 2 then ring 4, ring 3's stages rotated
    stack = Stack(2, 2, 3, Inverter(2.3, 1.16, 0.15, 0.15))
    nets = {f"a{j}": [f"r1_n{j}", f"r3_n{j % 3 + 1}"] for j in range(1, 4)}
    nets |= {f"b{j}": [f"r2_n{j}", f"r4_n{j}"] for j in range(1, 4)}
    found = allowance.node_allowance_ff(Layout(2.0, 3.6, (Cell(LEVEL, "hand", "stack", nets, (2, 2)),)), stack)
    assert found["r1_n1"] == found["r3_n2"] == pytest.approx(3.0)
    assert found["r2_n3"] == found["r4_n1"] == pytest.approx(5.0)
    # the same cell twice on one node adds
    doubled = Cell(LEVEL, "hand", "stack", {net: names[0] for net, names in nets.items()}, (1, 2))
    found = allowance.node_allowance_ff(Layout(2.0, 3.6, (doubled, doubled)), Stack(1, 2, 3, stack.inverter))
    assert found["r1_n2"] == pytest.approx(6.0)


@pytest.mark.parametrize("nets, match", [
    ({"a1": ["r1_n1", "r3_n1"], "b1": ["r2_n1"]}, "every net a list of one length"),
    ({"a1": ["r1_n1"], "b1": "r2_n1"}, "every net a list of one length"),
    ({"a1": []}, "every net a list of one length"),
    ({"a1": "r5_n1"}, "outside a stack of 4 rings"),
    ({"a1": "r1_n0"}, "outside a stack of 4 rings"),
    ({"a1": "c1_n1"}, "not a node of a stack"),
])
def test_garbled_stack_cell_fails(nets, match):
    stack = Stack(2, 2, 3, Inverter(2.3, 1.16, 0.15, 0.15))
    with pytest.raises(AllowanceError, match=match):
        allowance.node_allowance_ff(Layout(2.0, 3.6, (RING, Cell(LEVEL, "hand", "stack", nets, (2, 2)))), stack)


@pytest.mark.parametrize("shape", [(1, 4), (4, 1), None])
def test_stack_cell_stands_only_in_its_own_stack(shape):
    # a 2 x 2 map read on a 1 x 4 stack would put level 2's injection on level 1's rings: it adds nothing there
    stack = Stack(2, 2, 3, Inverter(2.3, 1.16, 0.15, 0.15))
    nets = {"a1": "r1_n1"}
    found = allowance.node_allowance_ff(Layout(2.0, 3.6, (RING, Cell(LEVEL, "hand", "stack", nets, shape))), stack)
    assert found == allowance.node_allowance_ff(Layout(2.0, 3.6, (RING,)), stack)
    with pytest.raises(AllowanceError, match="no extracted cell covers ring nodes r1_n1"):
        allowance.node_allowance_ff(Layout(2.0, 3.6, (Cell(LEVEL, "hand", "stack", nets, shape),)), stack)


def test_list_of_nodes_in_a_ring_cell_fails():
    with pytest.raises(AllowanceError, match="lists of nodes are for a stack cell"):
        Cell(TUB_RING, "hand", "ring", {"n1": ["n1", "n2"]}).targets()


def test_a_ring_node_without_a_cell_fails():
    stack = Stack(1, 1, 5, Inverter(2.3, 1.16, 0.15, 0.15))
    with pytest.raises(AllowanceError, match="r1_n4, r1_n5"):
        allowance.node_allowance_ff(Layout(2.0, 3.6, (RING,)), stack)


@pytest.mark.parametrize("node_ff, covers", [(3.599, False), (3.601, True)])
def test_model_allowance_just_under_the_worst_ring_fails(node_ff, covers):
    stack = Stack(1, 2, 3, Inverter(2.3, 1.16, 0.15, 0.15))
    found = allowance.uniform_ff(stack, 3.0)
    found.update({"r2_n1": 3.6, "r2_n2": 3.6, "r2_n3": 3.6})     # ring 2 the worse, whichever comes first
    for order in (found, dict(reversed(list(found.items())))):
        if covers:
            allowance.check_model_covers(Layout(2.0, node_ff, ()), order, stack)
        else:
            with pytest.raises(AllowanceError, match="under the worst ring's mean allowance 3.600"):
                allowance.check_model_covers(Layout(2.0, node_ff, ()), order, stack)


@pytest.mark.parametrize("per_um, covers", [(0.199, False), (0.2001, True)])
def test_model_allowance_grows_with_the_gate_width(per_um, covers):
    # 2.0 fF + per_um x (2.3 + 1.7) um against a worst ring mean of 2.8 fF: 0.2 fF/um is the edge
    stack = Stack(1, 1, 3, Inverter(2.3, 1.7, 0.15, 0.15))
    layout = Layout(2.0, 2.0, (), per_um)
    assert layout.model_ff(stack.inverter) == pytest.approx(2.0 + per_um * 4.0)
    found = allowance.uniform_ff(stack, 2.8)
    if covers:
        allowance.check_model_covers(layout, found, stack)
    else:
        with pytest.raises(AllowanceError, match="fF/um x 4 um"):
            allowance.check_model_covers(layout, found, stack)


def test_model_allowance_is_held_at_the_drawn_inverter_not_the_chosen_one():
    # cells drawn at 4 um of gate: 2 + 0.5 x 4 = 4 fF covers 3.9 fF; the chosen 1 um inverter's 2.5 fF does not matter
    chosen = Stack(1, 1, 3, Inverter(0.6, 0.4, 0.15, 0.15))
    found = allowance.uniform_ff(chosen, 3.9)
    layout = Layout(2.0, 2.0, (), 0.5)
    allowance.check_model_covers(layout, found, chosen, Inverter(2.3, 1.7, 0.15, 0.15))
    with pytest.raises(AllowanceError, match="x 1 um = 2.500 fF"):
        allowance.check_model_covers(layout, found, chosen)


def test_drawn_inverter_read_from_the_design_point(tmp_path):
    layout = allowance.layout_of(spec_of(tmp_path))
    assert allowance.drawn_inverter(layout) == Inverter(2.3, 1.16, 0.15, 0.15, 1, 1)
    missing = Layout(2.0, 2.0, (), 0.5, tmp_path / "none.toml")
    with pytest.raises(AllowanceError, match="none.toml: no ring inverter"):
        allowance.drawn_inverter(missing)


# --- LAYOUT TABLE

@pytest.mark.parametrize("old, new, match", [
    ('[layout]\nfactor = 2.0\nnode_ff = 3.6\nnode_ff_per_um = 0.0\ndesign = "tests/cases/design/tie.toml"\n'
     '[[layout.cell]]', "[other]", "no \\[layout\\] table"),
    ("node_ff_per_um = 0.0\n", "", "'node_ff_per_um' missing"),
    ("node_ff_per_um = 0.0", "node_ff_per_um = -0.1", "'node_ff_per_um' missing"),
    ('design = "tests/cases/design/tie.toml"\n', "", "'design' missing"),
    ("node_ff = 3.6", 'node_ff = "3.6"', "'node_ff' missing"),
    ('per = "ring"', 'per = "column"', "none of ring, level, stack"),
    ('per = "ring"', 'per = "stack"', "a stack cell its stack"),
    ('per = "ring"', 'per = "stack"\nstack = "2by2"', "not LEVELSxCOLUMNS"),
    ('nets = {n1 = "n1", n2 = "n2", n3 = "n3"}', 'nets = {n1 = "stage1"}', "not a node of a ring"),
])
def test_garbled_layout_table_fails(tmp_path, old, new, match):
    with pytest.raises(AllowanceError, match=match):
        allowance.layout_of(spec_of(tmp_path, old, new))


def test_tub_size_fails_at_once_on_a_missing_extraction(tmp_path, capsys):
    from tubrik.cli import main
    spec_of(tmp_path, "tests/cases/allowance/ring.spice", "tests/cases/allowance/none.spice")
    assert main(["size", "--spec", str(tmp_path / "spec.toml"), "--tables", str(tmp_path / "none"),
                 "--out", str(tmp_path / "size")]) == 1
    assert "none.spice unreadable" in capsys.readouterr().err
    assert not (tmp_path / "size").exists()


def test_sizing_file_reads_its_own_extraction():
    layout = allowance.layout_of(load(ROOT / "specs" / "wakeclk.toml"))
    assert layout.factor == 2.0 and [cell.netlist.name for cell in layout.cells] == ["tub_level.spice"]
    # every ring node of the design point's level, each once
    assert sorted(layout.cells[0].nets.values()) == sorted(f"c{c}_n{k}" for c in range(1, 5) for k in range(1, 4))


# --- SEARCH MODEL

@pytest.fixture(scope="module")
def models():
    return DeviceModels(Tables(CASES / "tables"), junction.read_table(CASES / "size" / "junction.tsv"))


def judge_with(tmp_path, node_ff, models):
    calibration = search.Calibration(0.003, 0.0, {"chain": 0.5}, 1.0, {"long": {c: {"sinv_ua": 0.5, "buf_ua": 0.5}
                                                                                 for c in ("tt", "ss", "ff")}},
                                     0.001, 0.011)
    # the two corners and temperatures that hold the worst headroom and the current row's point, to keep it short
    spec = spec_of(tmp_path, "node_ff = 3.6", f"node_ff = {node_ff}", ("tt", "ss"), (-40, 27))
    return search.Judge(spec, models, calibration)


def test_allowance_costs_the_narrow_ring_more_headroom(tmp_path, models):
    narrow = search.Candidate(Stack(2, 2, 3, Inverter(2, 1, 0.15, 0.15)), 4, 0.0, "chain", "long")
    wide = search.Candidate(Stack(2, 2, 3, Inverter(8, 4, 0.15, 0.15)), 4, 0.0, "chain", "long")
    bare, laid = judge_with(tmp_path, 0.0, models), judge_with(tmp_path, 4.0, models)
    lost = {}
    for name, candidate in (("narrow", narrow), ("wide", wide)):
        before, after = bare.evaluate(candidate), laid.evaluate(candidate)
        assert after.figures["extra_ff"] == pytest.approx(before.figures["extra_ff"] + 4.0)
        assert after.points[("tt", 27, 10.0)]["node_cap_ff"] == pytest.approx(
            before.points[("tt", 27, 10.0)]["node_cap_ff"] + 4.0, abs=0.3)
        lost[name] = before.figures["headroom_v"] - after.figures["headroom_v"]
    assert lost["narrow"] > lost["wide"] > 0


def test_search_allowance_per_um_of_gate_width(tmp_path, models):
    # 0.5 fF a um: the wide inverter (12 um of gate) carries 4.5 fF more than the narrow one (3 um)
    spec = spec_of(tmp_path, "node_ff_per_um = 0.0", "node_ff_per_um = 0.5", ("tt",), (27,))
    calibration = search.Calibration(0.003, 0.0, {"chain": 0.5}, 1.0, {"long": {c: {"sinv_ua": 0.5, "buf_ua": 0.5}
                                                                                 for c in ("tt", "ss", "ff")}},
                                     0.001, 0.011)
    judge = search.Judge(spec, models, calibration)
    narrow = search.Candidate(Stack(2, 2, 3, Inverter(2, 1, 0.15, 0.15)), 4, 0.0, "chain", "long")
    wide = search.Candidate(Stack(2, 2, 3, Inverter(8, 4, 0.15, 0.15)), 4, 0.0, "chain", "long")
    assert judge.extra_f(narrow) * 1e15 == pytest.approx(3.6 + 1.5)
    assert judge.extra_f(wide) * 1e15 == pytest.approx(3.6 + 6.0)


# --- SCHEMATIC HEADROOM ROW

@pytest.mark.parametrize("vsd_mv, fits", [(96.0, False), (97.0, True)])
def test_mirror_just_past_its_saturation_voltage(vsd_mv, fits):
    assert sizing.mirror_fits(vsd_mv / 1000, 0.0965) is fits


def row(top_v, vsat_v, fits):
    return {"corner": "ss", "temp_c": -40, "top_sim_v": top_v, "top_model_v": top_v - 0.1, "vsd_v": 1.8 - top_v,
            "four_vt_v": 0.0803, "mirror_v": vsat_v, "bias_sim_ua": 0.44, "f_mhz": 10.0, "folder": "run", "fits": fits}


def test_unmet_allowance_said_plainly():
    check = {"f_model_mhz": 10.0, "model_allowance_ff": 3.6, "headroom": row(1.637, 0.096, True),
             "layout": {**row(1.75, 0.097, False), "factor": 2.0, "node_ff": {"r1_n1": 3.27, "r1_n2": 4.31},
                        "cells": [("tub_ring.spice", "signoff extract", "ring")]}}
    text = "\n".join(report.headroom_lines(check, 1.8))
    assert "| 50 | 80 | 97 | NO |" in text and "**the headroom for layout is unmet** at ss -40 C" in text
    assert "3.27-4.31 fF a node" in text
    assert "the headroom for layout is unmet there" in sizing.layout_text(check)
    check["layout"]["fits"] = True
    assert sizing.layout_text(check) == ""


# --- FREQUENCY SHIFT OF AN ADDED LOAD

ADDED_FF = 5.0
BIAS_A = 1.04e-7          # the ring's current for about 10 MHz at tt 27 C (tubrik.size.stack's search)
# The loaded ring's own capacitance and short-circuit charge move with its voltage and slower edges, which the hand
# calculation holds at the bare ring's; they stay within a few percent of the added term (0.7 % when written). A
# factor of 2 in the added capacitance sits far outside, and the test shows it.
SHIFT_TOLERANCE = 0.15


def shift_deck(kit) -> str:
    """Two rings of the design's inverter, each fed by the same ideal current: r1 bare, q with ADDED_FF on every
    node; one transient, each ring's frequency and voltage over the same window."""
    stack = Stack(1, 1, 3, Inverter(2.3, 1.16, 0.15, 0.15))
    second = [f"Xq q_n1 q_n2 q_n3 qtop 0 0 qtop tub_ring", f"Iq 0 qtop dc {BIAS_A:g}",
              *(f"Cq{j} q_n{j} 0 {ADDED_FF:g}f" for j in (1, 2, 3)),
              ".ic v(qtop)=0.6 v(q_n1)=0.6 v(q_n2)=0 v(q_n3)=0.3"]
    lines = deck_head(kit, "tt", 27, "frequency shift of an added node capacitance, tests/test_allowance.py")
    lines += [stack_netlist(stack, None, (0.6,), BIAS_A, "tt", kit, load="\n".join(second)),
              ".control", "set num_threads=1", "tran 0.25n 6u uic"]
    for name, n1, top, first, last in (("bare", "r1_n1", "rail1", 21, 51), ("load", "q_n1", "qtop", 12, 27)):
        lines += [f"meas tran vm_{name} avg v({top}) from=2u to=6u",
                  f"let ring_{name}_v = vm_{name}",
                  f"let mid_{name} = vm_{name} / 2",
                  f"meas tran ta_{name} when v({n1})=mid_{name} rise={first}",
                  f"meas tran tb_{name} when v({n1})=mid_{name} rise={last}",
                  f"let f_{name}_mhz = 1e-6 * {last - first} / (tb_{name} - ta_{name})",
                  f"print f_{name}_mhz ring_{name}_v"]
    return "\n".join(lines + ["quit 0", ".endc", ".end", ""])


def test_frequency_shift_of_added_node_capacitance_against_i_equals_f_c_v(tmp_path):
    got = figures(run_deck(tmp_path, shift_deck(Kit())), ["f_bare_mhz", "ring_bare_v", "f_load_mhz",
                                                                    "ring_load_v"])
    f0, v0 = got["f_bare_mhz"] * 1e6, got["ring_bare_v"]
    f1, v1 = got["f_load_mhz"] * 1e6, got["ring_load_v"]
    # I = f C V: the bare ring's switched capacitance, then the current the loaded ring's own part takes at f1, V1
    ring_f = BIAS_A / (f0 * v0)
    added_a = BIAS_A - f1 * ring_f * v1
    for dc_ff, within in ((ADDED_FF, True), (2 * ADDED_FF, False), (ADDED_FF / 2, False)):
        by_hand_a = f1 * 3 * dc_ff * 1e-15 * v1
        print(f"added {added_a:.4g} A, by hand {by_hand_a:.4g} A for {dc_ff:g} fF, f {f0:.4g} -> {f1:.4g} Hz, "
              f"ring {v0:.4f} -> {v1:.4f} V")
        assert (abs(math.log(added_a / by_hand_a)) <= math.log(1 + SHIFT_TOLERANCE)) is within, (added_a, by_hand_a)
