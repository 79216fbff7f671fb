import klayout.db as db
import pytest

from conftest import CASES, PAPER
from test_compile import labels_in
from test_mos import gates_in
from tubrik.compile import compile_cells
from tubrik.kit import Kit
from tubrik.layout.mos import LayoutError

TIE = CASES / "design" / "tie.toml"


def boundary(path, cell):
    layout = db.Layout()
    layout.read(str(path))
    return layout.cell(cell).bbox()


def test_tie_drawn_beside_its_spice_with_its_pins(tmp_path):
    written = {path.name for path in compile_cells(TIE, tmp_path)}
    assert {"tub_tie.gds", "tub_tie.spice"} <= written
    kit = Kit()
    tie = tmp_path / "cells" / "tub_tie.gds"
    assert labels_in(tie, "tub_tie", kit) == {"A", "B", "VDD", "VSS", "TOP", "BOT", "NB", "PB"}
    assert gates_in(tie, "tub_tie", kit, within="nwell") == [(0.15, 0.42)]
    assert gates_in(tie, "tub_tie", kit, within="substrate") == [(0.15, 0.42)]


def test_tie_has_the_inverter_row_height(tmp_path):
    compile_cells(TIE, tmp_path)
    folder = tmp_path / "cells"
    assert boundary(folder / "tub_tie.gds", "tub_tie").height() == boundary(folder / "tub_inv.gds", "tub_inv").height()


def test_pseudo_resistor_tie_is_refused_with_the_kinds_drawn(tmp_path):
    design = tmp_path / "wakeclk.toml"
    design.write_text(TIE.read_text().replace('kind = "tgate"', 'kind = "pres"'))
    with pytest.raises(LayoutError, match="draws kind tgate, not 'pres'"):
        compile_cells(design, tmp_path)


def test_tie_just_too_wide_for_its_own_gate_strap_in_the_nfet_row_is_refused(tmp_path):
    design = tmp_path / "wakeclk.toml"
    design.write_text(TIE.read_text().replace("w_um = 0.42", "w_um = 0.525"))
    with pytest.raises(LayoutError, match=r"at most 0.52 um"):
        compile_cells(design, tmp_path)


def test_design_without_a_tie_writes_no_tie_cell(tmp_path):
    written = {path.name for path in compile_cells(PAPER, tmp_path)}
    assert not {"tub_tie.gds", "tub_tie.spice"} & written


def capm_sides_um(path, cell, kit):
    layout = db.Layout()
    layout.read(str(path))
    region = db.Region(layout.cell(cell).begin_shapes_rec(layout.layer(*kit.layer("capm.drawing"))))
    return [(box.width() / 1000, box.height() / 1000) for box in (polygon.bbox() for polygon in region.merged())]


def test_injecting_cell_drawn_with_its_mim_on_the_grid(tmp_path):
    written = {path.name for path in compile_cells(TIE, tmp_path)}
    assert {"tub_inj.gds", "tub_inj.spice", "tub_ccap.gds", "tub_ccap.spice"} <= written
    kit = Kit()
    folder = tmp_path / "cells"
    assert labels_in(folder / "tub_inj.gds", "tub_inj", kit) == {"X", "Y", "R", "TOP", "BOT", "NB", "PB"}
    assert capm_sides_um(folder / "tub_inj.gds", "tub_inj", kit) == [(3.01, 3.01)]
    assert "w=3.01 l=3.01" in (folder / "tub_inj.spice").read_text()
    assert sorted(gates_in(folder / "tub_inj.gds", "tub_inj", kit, within="nwell")) == [(0.15, 2.3), (1.0, 0.42)]
    assert boundary(folder / "tub_inj.gds", "tub_inj").height() == boundary(folder / "tub_inv.gds", "tub_inv").height()


def test_scaled_injecting_inverter_is_refused(tmp_path):
    design = tmp_path / "wakeclk.toml"
    design.write_text(TIE.read_text().replace("scale = 1", "scale = 2"))
    with pytest.raises(LayoutError, match="scale 1"):
        compile_cells(design, tmp_path)


@pytest.mark.parametrize("side_um, fits", [(3.07, True), (3.075, False)])
def test_mim_just_too_tall_for_the_row_between_its_supply_tracks_is_refused(tmp_path, side_um, fits):
    # 6.51 um row: tracks 0.05-0.38 and 6.13-6.46 um, capm.11 1.34 um from each, so 3.07 um of MIM at most
    design = tmp_path / "wakeclk.toml"
    design.write_text(TIE.read_text().replace("side_um = 3.012", f"side_um = {side_um}"))
    if fits:
        compile_cells(design, tmp_path)
    else:
        with pytest.raises(LayoutError, match="does not fit between the supply tracks"):
            compile_cells(design, tmp_path)


def test_top_plate_route_lands_on_the_mim_in_a_tall_row(tmp_path):
    # W 10.44/4.75 makes an 18.24 um row: the MIM moves up to the DC pfet's height, so X's met4 is one piece
    design = tmp_path / "wakeclk.toml"
    design.write_text(TIE.read_text().replace("wp_um = 2.3\n", "wp_um = 10.44\n").replace("wn_um = 1.16\n", "wn_um = 4.75\n"))
    compile_cells(design, tmp_path)
    kit = Kit()
    layout = db.Layout()
    layout.read(str(tmp_path / "cells" / "tub_inj.gds"))
    cell = layout.cell("tub_inj")
    assert cell.bbox().height() == 18240
    met4 = db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer("met4.drawing")))).merged()
    assert met4.count() == 1


def ring_coupling_design(tmp_path, inj_side=None):
    text = TIE.read_text()
    text = text[:text.index("[cell.tub_tie]")] + text[text.index("[cell.tub_inj]"):]
    if inj_side is None:
        text = text[:text.index("[cell.tub_inj]")] + text[text.index("dc_l_um = 1") + len("dc_l_um = 1"):]
    else:
        text = text.replace("side_um = 3.012", f"side_um = {inj_side}")
    text += '\n[cell.tub_ccap]\ncap_ff = 20\nside_um = 3.012\ntopology = "grid"\n'
    design = tmp_path / "wakeclk.toml"
    design.write_text(text)
    return design


def test_ring_coupling_of_mims_alone_writes_its_mim_cell(tmp_path):
    written = {path.name for path in compile_cells(ring_coupling_design(tmp_path), tmp_path)}
    assert {"tub_ccap.gds", "tub_ccap.spice"} <= written and "tub_inj.gds" not in written
    assert capm_sides_um(tmp_path / "cells" / "tub_ccap.gds", "tub_ccap", Kit()) == [(3.01, 3.01)]
    assert "w=3.01 l=3.01" in (tmp_path / "cells" / "tub_ccap.spice").read_text()


def test_ring_coupling_and_injection_of_two_mim_sides_are_refused(tmp_path):
    from tubrik.design import DesignError
    with pytest.raises(DesignError, match="one MIM side"):
        compile_cells(ring_coupling_design(tmp_path, inj_side=2.5), tmp_path)
