import klayout.db as db
import pytest

from conftest import PAPER
from tubrik.cli import main
from tubrik.compile import compile_cells
from tubrik.kit import Kit
from tubrik.layout.mos import LayoutError
from test_mos import gates_in


def labels_in(path, cell, kit):
    layout = db.Layout()
    layout.read(str(path))
    index = layout.layer(*kit.layer("met1.label"))
    return {shape.text.string for shape in layout.cell(cell).shapes(index).each(db.Shapes.STexts)}


def test_cells_built_from_the_design_point(tmp_path):
    written = compile_cells(PAPER, tmp_path)
    names = sorted(path.name for path in written)
    assert names == ["tub_inv.gds", "tub_inv.spice", "tub_ring.gds", "tub_ring.spice"]
    kit = Kit()
    inv = tmp_path / "cells" / "tub_inv.gds"
    assert gates_in(inv, "tub_inv", kit, within="nwell") == [(0.8, 3.5)] * 2
    assert gates_in(inv, "tub_inv", kit, within="substrate") == [(0.8, 3.4)] * 2
    assert labels_in(inv, "tub_inv", kit) == {"A", "Y", "TOP", "BOT", "NB", "PB"}
    ring = tmp_path / "cells" / "tub_ring.gds"
    assert labels_in(ring, "tub_ring", kit) == {"n1", "n2", "n3", "TOP", "BOT", "NB", "PB"}
    assert len(gates_in(ring, "tub_ring", kit, within="nwell")) == 6


def test_unequal_lengths_are_refused_by_the_shared_finger_inverter(design_copy, tmp_path):
    design_copy.write_text(design_copy.read_text().replace("lp_um = 0.8", "lp_um = 0.5"))
    with pytest.raises(LayoutError, match="lp_um = ln_um"):
        compile_cells(design_copy, tmp_path)


def test_command_fails_with_the_reason_on_a_garbled_design_point(design_copy, tmp_path, capsys):
    design_copy.write_text("block = ")
    assert main(["compile", "--design", str(design_copy), "--out", str(tmp_path)]) == 1
    assert "unreadable" in capsys.readouterr().err


@pytest.mark.parametrize("jobs", [["-j", "6"], ["-j6"], ["--jobs", "6"], ["--jobs=6"], []])
def test_generated_files_name_the_command_without_its_job_count(jobs):
    from tubrik.cli import without_jobs
    argv = ["size", "--spec", "specs/wakeclk.toml", *jobs, "--corners=tt,ss,ff"]
    assert without_jobs(argv) == ["size", "--spec", "specs/wakeclk.toml", "--corners=tt,ss,ff"]
