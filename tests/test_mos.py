import klayout.db as db
import pytest

from tubrik.kit import NFET, PFET, Kit
from tubrik.layout.draw import Drawing
from tubrik.layout.mos import LayoutError, draw_mos


def drawn_gates_um(tmp_path, device, w_um, l_um, nf):
    """Write one device to GDS, read it back, and give each gate's (x extent, y extent) in um, left to right."""
    kit = Kit()
    drawing = Drawing(kit)
    draw_mos(drawing, device, w_um, l_um, nf)
    layout = db.Layout()
    layout.dbu = 0.001
    drawing.write(layout, "dut")
    path = tmp_path / "dut.gds"
    layout.write(str(path))
    return gates_in(path, "dut", kit)


def gates_in(path, cell, kit, within=None):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    region = {name: db.Region(top.begin_shapes_rec(layout.layer(*kit.layer(name))))
              for name in ("poly.drawing", "diff.drawing", "nwell.drawing")}
    gates = region["poly.drawing"] & region["diff.drawing"]
    if within == "nwell":
        gates &= region["nwell.drawing"]
    elif within == "substrate":
        gates -= region["nwell.drawing"]
    boxes = sorted((box.left, box.width(), box.height()) for box in (shape.bbox() for shape in gates.each_merged()))
    return [(round(w * layout.dbu, 4), round(h * layout.dbu, 4)) for _, w, h in boxes]


@pytest.mark.parametrize("device, w_um, l_um, nf", [(PFET, 7.0, 0.8, 2), (NFET, 6.8, 0.8, 2), (NFET, 1.0, 0.5, 1),
                                                     (PFET, 0.42, 0.15, 1), (NFET, 4.2, 0.15, 3)])
def test_drawn_gate_length_and_width_read_back_equal_the_request(tmp_path, device, w_um, l_um, nf):
    gates = drawn_gates_um(tmp_path, device, w_um, l_um, nf)
    assert gates == [(l_um, round(w_um / nf, 4))] * nf


def test_read_back_tells_a_swapped_width_and_length(tmp_path):
    drawn = drawn_gates_um(tmp_path, NFET, 0.8, 1.0, 1)
    assert drawn != [(0.8, 1.0)]


def test_finger_width_just_under_the_kit_minimum_fails():
    with pytest.raises(LayoutError, match="under the kit minimum 0.42"):
        draw_mos(Drawing(Kit()), NFET, 0.83, 0.15, 2)


def test_finger_width_at_the_kit_minimum_is_drawn():
    draw_mos(Drawing(Kit()), NFET, 0.84, 0.15, 2)


def test_length_just_under_the_kit_minimum_fails():
    with pytest.raises(LayoutError, match="L = 0.145 um is under the kit minimum 0.15"):
        draw_mos(Drawing(Kit()), PFET, 1.0, 0.145, 1)


def test_size_off_the_manufacturing_grid_fails():
    with pytest.raises(LayoutError, match="grid"):
        draw_mos(Drawing(Kit()), PFET, 1.002, 0.15, 1)


@pytest.mark.parametrize("nf", [0, 1.5, "2"])
def test_fingers_not_a_whole_number_fail(nf):
    with pytest.raises(LayoutError, match="fingers"):
        draw_mos(Drawing(Kit()), PFET, 1.0, 0.15, nf)


def test_device_the_generator_does_not_draw_fails():
    with pytest.raises(LayoutError, match="draws"):
        draw_mos(Drawing(Kit()), "sky130_fd_pr__nfet_01v8_lvt", 1.0, 0.15, 1)


def test_gate_side_unknown_fails():
    with pytest.raises(LayoutError, match="gate side"):
        draw_mos(Drawing(Kit()), PFET, 1.0, 0.15, 1, gate="left")
