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
