import re

import klayout.db as db
import pytest

from conftest import CASES, PAPER
from tubrik.compile import compile_cells
from tubrik.kit import Kit
from tubrik.layout.mos import LayoutError

TIE = CASES / "design" / "tie.toml"
GRID = CASES / "design" / "grid.toml"
RAILS = {"TOP", "BOT", "NB", "PB"}
D_N = {"d_n1", "d_n2", "d_n3"}


def nodes(columns: int) -> set:
    return {f"c{column}_n{stage}" for column in range(1, columns + 1) for stage in (1, 2, 3)}


LEVEL_PORTS = nodes(2) | RAILS | {"VDD", "VSS"}


def without_injection(text: str) -> str:
    return text.split("[cell.tub_inj]")[0]


def written(tmp_path, text: str):
    """A design point of the text, in tmp_path."""
    design = tmp_path / "wakeclk.toml"
    design.write_text(text)
    return design


def top_labels(path, cell, kit):
    """Labels on met1, met2 and met3 of the cell itself (not of its instances): {text: metal}."""
    layout = db.Layout()
    layout.read(str(path))
    found = {}
    for metal in ("met1", "met2", "met3"):
        index = layout.layer(*kit.layer(f"{metal}.label"))
        for shape in layout.cell(cell).shapes(index).each(db.Shapes.STexts):
            found[shape.text.string] = metal
    return found


def test_d_n_pins_stand_on_the_lower_edge_under_their_stage_columns(tmp_path):
    compile_cells(TIE, tmp_path)
    layout = db.Layout()
    layout.read(str(tmp_path / "cells" / "tub_level_inj.gds"))
    cell = layout.cell("tub_level_inj")
    index = layout.layer(*Kit().layer("met2.label"))
    pins = {shape.text.string: (shape.text.x, shape.text.y) for shape in cell.shapes(index).each(db.Shapes.STexts)
            if shape.text.string.startswith("d_n")}
    assert all(y < 500 for _, y in pins.values())
    assert pins["d_n3"][0] < pins["d_n1"][0] < pins["d_n2"][0]


def test_injected_level_wires_each_stage_as_the_stack_netlist_does(tmp_path):
    # stage j: A on the driving ring's node j - 1, Y on ring 1's node j, R on ring 1's node j - 1
    compile_cells(TIE, tmp_path)
    text = (tmp_path / "cells" / "tub_level_inj.spice").read_text()
    cards = {match[0]: match[1].split() for match in re.findall(r"^(XI\d) (.*) tub_inj$", text, re.M)}
    assert {name: ports[:4] for name, ports in cards.items()} == {
        "XI1": ["d_n3", "x1", "c1_n1", "c1_n3"], "XI2": ["d_n1", "x2", "c1_n2", "c1_n1"],
        "XI3": ["d_n2", "x3", "c1_n3", "c1_n2"]}


def test_design_without_ties_builds_no_level_cell(tmp_path):
    built = {path.name for path in compile_cells(PAPER, tmp_path)}
    assert not {name for name in built if name.startswith("tub_level")}


def test_ties_without_injection_build_the_plain_level_only(tmp_path):
    built = {path.name for path in compile_cells(written(tmp_path, without_injection(TIE.read_text())), tmp_path)}
    assert "tub_level.gds" in built and "tub_level_inj.gds" not in built


def sized(tmp_path, injected=True, **sizes):
    """The tests' design point with the ring inverter's sizes replaced, without tub_inj unless injected."""
    text = TIE.read_text() if injected else without_injection(TIE.read_text())
    for key, value in sizes.items():
        text = re.sub(rf"^{key} = .*$", f"{key} = {value}", text, count=1, flags=re.M)
    return written(tmp_path, text)


# an 18.24 um row, and a 6.85 um row of four fingers, each a candidate of the sizing
TALL = {"wp_um": 10.44, "wn_um": 4.75}
FINGERS = {"wp_um": 10.4, "wn_um": 4.8, "nfp": 4, "nfn": 4}


@pytest.mark.parametrize("sizes", [{}, TALL, FINGERS], ids=["tied_point", "tall_row", "four_fingers"])
def test_level_cells_carry_every_port_label_on_metal(tmp_path, sizes):
    built = {path.name for path in compile_cells(sized(tmp_path, **sizes), tmp_path)}
    assert {"tub_level.gds", "tub_level.spice", "tub_level_inj.gds", "tub_level_inj.spice"} <= built
    kit, folder = Kit(), tmp_path / "cells"
    assert set(top_labels(folder / "tub_level.gds", "tub_level", kit)) == LEVEL_PORTS
    injected = top_labels(folder / "tub_level_inj.gds", "tub_level_inj", kit)
    assert set(injected) == LEVEL_PORTS | D_N
    assert {injected[net] for net in D_N} == {"met2"}


REFUSED = {
    "tie_kind": (TIE.read_text().replace('kind = "tgate"', 'kind = "pres"'), "draws kind tgate"),
    "injection_at_one_stage": (TIE.read_text().replace('stages = "every"', 'stages = "one"'),
                               "every stage of ring 1"),
    "five_stages": (TIE.read_text().replace("stages = 3", "stages = 5"), "three-stage ring, not of 5 stages"),
    "one_column": (TIE.read_text().replace("columns = 2", "columns = 1"), "2 to 4 rings side by side, not 1"),
    "five_columns": (GRID.read_text().replace("columns = 4", "columns = 5"), "2 to 4 rings side by side, not 5"),
    "ties_and_mims": (without_injection(TIE.read_text()) + GRID.read_text().split("\n\n")[-1],
                      "ties and MIMs between the same rings are not drawn together"),
}


@pytest.mark.parametrize("text, match", REFUSED.values(), ids=REFUSED.keys())
def test_level_refuses_what_it_does_not_draw(tmp_path, text, match):
    with pytest.raises(LayoutError, match=match):
        compile_cells(written(tmp_path, text), tmp_path)


def test_level_refuses_a_pfet_too_short_for_a_hop_beside_the_return_track(tmp_path):
    # W 1.3 um leaves 345 nm between the hop's via and the return track; W 1.35 um is drawn (tub_inj's MIM
    # needs a taller row than either, so the plain level alone)
    with pytest.raises(LayoutError, match="345 nm apart, under the 430 nm"):
        compile_cells(sized(tmp_path, injected=False, wp_um=1.3), tmp_path / "short")
    drawn = compile_cells(sized(tmp_path, injected=False, wp_um=1.35), tmp_path / "drawn")
    assert "tub_level.gds" in {path.name for path in drawn}


@pytest.mark.parametrize("sizes", [{}, FINGERS], ids=["one_finger", "four_fingers"])
@pytest.mark.parametrize("name", ["tub_level", "tub_level_inj"])
def test_each_tie_stands_between_the_two_inverters_that_drive_its_nodes(tmp_path, name, sizes):
    # ring rows at tub_inv's own pitch, tie k in the column of inverter k of both rings, one row from each; a tie
    # narrower than tub_inv stands at its column's left edge
    compile_cells(sized(tmp_path, **sizes), tmp_path)
    layout = db.Layout()
    layout.read(str(tmp_path / "cells" / f"{name}.gds"))
    placed = {}
    for instance in layout.cell(name).each_inst():
        box = instance.bbox()
        placed.setdefault(instance.cell.name, set()).add((box.left, box.bottom))
    width, height = layout.cell("tub_inv").bbox().width(), layout.cell("tub_inv").bbox().height()
    columns = {x for x, _ in placed["tub_tie"]}
    assert len(columns) == 3 and max(columns) - min(columns) == 2 * width
    (tie_y,) = {y for _, y in placed["tub_tie"]}
    assert {y for _, y in placed["tub_inv"]} == {tie_y - height, tie_y + height}
    assert {x for x, _ in placed["tub_inv"]} == columns


def plate_nets(path, cell, kit):
    """(top plate's net, bottom plate's net) of each MIM of the cell flattened, joined from met1 to met4 and named
    by the cell's met2 labels; a via3 inside a MIM joins its top plate to met4, not the plate under it."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    top.flatten(-1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def layer(name):
        return l2n.make_layer(layout.layer(*kit.layer(name)), name)

    met1, via1, met2, via2, met3 = (layer(name) for name in
                                    ("met1.drawing", "via.drawing", "met2.drawing", "via2.drawing", "met3.drawing"))
    via3, met4, capm = layer("via3.drawing"), layer("met4.drawing"), layer("capm.drawing")
    text = l2n.make_text_layer(layout.layer(*kit.layer("met2.label")), "met2_label")
    via3_mim, via3_met3 = via3 & capm, via3 - capm
    for lower, cut, upper in ((met1, via1, met2), (met2, via2, met3), (met3, via3_met3, met4),
                              (capm, via3_mim, met4)):
        l2n.connect(lower, cut)
        l2n.connect(cut, upper)
    for each in (met1, met2, met3, met4, capm):
        l2n.connect(each)
    l2n.connect(met2, text)
    l2n.extract_netlist()
    found = []
    for mim in capm.each():
        centre = mim.bbox().center().to_dtype(layout.dbu)
        found.append(tuple(l2n.probe_net(plate, centre).name for plate in (capm, met3)))
    return found


def test_four_ring_mim_level_carries_every_node_label_and_nine_mims(tmp_path):
    compile_cells(GRID, tmp_path)
    kit, gds = Kit(), tmp_path / "cells" / "tub_level.gds"
    assert set(top_labels(gds, "tub_level", kit)) == nodes(4) | RAILS
    assert sorted(plate_nets(gds, "tub_level", kit)) == sorted(
        (f"c{column}_n{stage}", f"c{column + 1}_n{stage}") for column in (1, 2, 3) for stage in (1, 2, 3))


def test_four_ring_mim_level_netlist_joins_neighbouring_rings_stage_by_stage(tmp_path):
    # each MIM's top plate on ring c's node k, its bottom plate on ring c + 1's node k
    compile_cells(GRID, tmp_path)
    text = (tmp_path / "cells" / "tub_level.spice").read_text()
    assert len(re.findall(r" tub_inv$", text, re.M)) == 12
    assert sorted(re.findall(r"^XC\S* (\S+) (\S+) tub_ccap$", text, re.M)) == sorted(
        (f"c{column}_n{stage}", f"c{column + 1}_n{stage}") for column in (1, 2, 3) for stage in (1, 2, 3))


def test_each_p_tap_row_of_a_level_or_ring_is_one_diffusion_inside_its_sides(tmp_path):
    # tub_level_inj's four rows: a p-tap row at its lower edge, one shared by rows 1 and 2, one at its upper
    # edge; each stops 0.135 um inside the cell's sides, half difftap.3 and more than psd.5a
    compile_cells(TIE, tmp_path)
    kit = Kit()
    for name, rows in (("tub_level_inj", 3), ("tub_level", 2), ("tub_ring", 1)):
        layout = db.Layout()
        layout.read(str(tmp_path / "cells" / f"{name}.gds"))
        cell = layout.cell(name)

        def region(layer):
            return db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer(layer)))).merged()

        p_taps = (region("tap.drawing") & region("psdm.drawing")).merged()
        width = cell.bbox().width()
        assert [(box.left, box.right) for box in (piece.bbox() for piece in p_taps.each())] == \
            [(135, width - 135)] * rows, name
