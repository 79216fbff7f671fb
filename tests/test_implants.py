from pathlib import Path

import klayout.db as db
import pytest

from conftest import CASES, PAPER, ROOT
from tubrik.compile import compile_cells
from tubrik.kit import Kit
from tubrik.layout.implants import implant_misses
from tubrik.layout.mos import LayoutError

KIT = Kit()
# a p-tap 1 um long and 0.41 um high, its psdm 0.125 um past it above and below
TAP = (0, 125, 1000, 535)


def gds(tmp_path, shapes: dict, name: str = "t") -> Path:
    """A one-cell layout of boxes in nm: {kit layer: [(x0, y0, x1, y1), ...]}."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, boxes in shapes.items():
        index = layout.layer(*KIT.layer(layer))
        for box in boxes:
            cell.shapes(index).insert(db.Box(*box))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def test_tap_flush_with_its_implant_misses_at_both_ends_where_the_hand_places_them(tmp_path):
    # the uncovered stretches are 0.125 um wide beside each end, as high as the implant
    path = gds(tmp_path, {"tap.drawing": [TAP], "psdm.drawing": [(0, 0, 1000, 660)]})
    assert implant_misses(path, "t", KIT) == [("psd.5a", -0.0625, 0.33), ("psd.5a", 1.0625, 0.33)]


@pytest.mark.parametrize("inset_nm, count", [(120, 2), (125, 0)])
def test_p_tap_enclosed_just_under_psd_5a_misses_and_at_it_passes(tmp_path, inset_nm, count):
    path = gds(tmp_path, {"tap.drawing": [(inset_nm, 125, 1000 - inset_nm, 535)], "psdm.drawing": [(0, 0, 1000, 660)]})
    assert len(implant_misses(path, "t", KIT)) == count


@pytest.mark.parametrize("inset_nm, count", [(120, 2), (125, 0)])
def test_n_diffusion_enclosed_just_under_nsd_5a_misses_and_at_it_passes(tmp_path, inset_nm, count):
    path = gds(tmp_path, {"diff.drawing": [(500, inset_nm, 1500, 1000 - inset_nm)],
                          "nsdm.drawing": [(0, 0, 2000, 1000)]})
    misses = implant_misses(path, "t", KIT)
    assert len(misses) == count and all(rule == "nsd.5a" for rule, _, _ in misses)


def test_diffusion_under_no_implant_misses_both_rules_at_its_centre(tmp_path):
    path = gds(tmp_path, {"diff.drawing": [(0, 0, 1000, 400)]})
    assert implant_misses(path, "t", KIT) == [("psd.5a and nsd.5a", 0.5, 0.2)]


def test_missing_layout_is_refused(tmp_path):
    with pytest.raises(LayoutError, match="no such layout"):
        implant_misses(tmp_path / "none.gds", "t", KIT)


def test_garbled_layout_is_refused(tmp_path):
    path = tmp_path / "t.gds"
    path.write_bytes(b"not a layout\n")
    with pytest.raises(LayoutError, match="unreadable"):
        implant_misses(path, "t", KIT)


def test_cell_not_in_the_layout_is_refused(tmp_path):
    path = gds(tmp_path, {"tap.drawing": [TAP], "psdm.drawing": [(0, 0, 1000, 660)]})
    with pytest.raises(LayoutError, match="no cell u"):
        implant_misses(path, "u", KIT)


def test_cell_without_diffusion_is_refused(tmp_path):
    path = gds(tmp_path, {"met1.drawing": [TAP]})
    with pytest.raises(LayoutError, match="no diffusion or tap"):
        implant_misses(path, "t", KIT)


DESIGNS = [ROOT / "designs" / "wakeclk.toml", PAPER, CASES / "design" / "tie.toml", CASES / "design" / "grid.toml"]


@pytest.mark.parametrize("design", DESIGNS, ids=lambda path: f"{path.parent.name}/{path.stem}")
def test_every_built_cell_keeps_its_implants_enclosure_alone(tmp_path, design):
    # tub_ccap is a MIM alone, with no diffusion
    misses = {path.stem: implant_misses(path, path.stem, KIT) for path in compile_cells(design, tmp_path)
              if path.suffix == ".gds" and path.stem != "tub_ccap"}
    assert misses and not any(misses.values()), misses
