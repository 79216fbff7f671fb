"""The injection cells: tub_ccap, a square MIM, and tub_inj, an injecting inverter with its DC device and MIM."""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from tubrik.design import Design
from tubrik.kit import GRID_UM, PFET, Kit, nearest_grid_um, rule, snap_um
from tubrik.layout.cells import EDGE_X, draw_inverter, via
from tubrik.layout.draw import Drawing, nm
from tubrik.layout.mos import SD, LayoutError, draw_mos, row

GRID = nm(GRID_UM)
VIA2, VIA3 = nm(rule("via2.1a")), nm(rule("via3.1"))
# a via stack met1 -> met4: each metal's island holds the directional enclosure on every side
M2_ISLAND = nm(max(rule("via.1a") + 2 * rule("m2.5"), rule("via2.1a") + 2 * rule("via2.5")))
M3_ISLAND = nm(snap_um(max(rule("via3.1") + 2 * rule("via3.5"), rule("m3.6") ** 0.5)))
M1_VIA_PAD = (nm(rule("via.1a") + 2 * rule("via.5a")), nm(rule("via.1a") + 2 * rule("via.4a")))
TRACK_W = nm(max(rule("m3.1"), rule("via2.1a") + 2 * rule("m3.4")))
M4_W = nm(max(rule("m4.1"), rule("via3.1") + 2 * rule("m4.3")))    # as wide as a via3's met4, so no jogs
NWELL_BELOW_MIM = nm(0.28)       # n-well past the MIM's plate, so the capm never straddles a well edge


@dataclass
class CcapGeometry:
    plate: int       # side of the met3 plate, nm
    capm: int        # side of the MIM, nm


def side_nm(side_um: float) -> int:
    """The MIM's side on the manufacturing grid (nearest), nm."""
    side = nm(nearest_grid_um(side_um))
    if side < nm(rule("capm.1")):
        raise LayoutError(f"MIM side {side_um} um is under capm.1 ({rule('capm.1')} um)")
    return side


def draw_ccap(kit: Kit, side_um: float) -> tuple[Drawing, CcapGeometry]:
    """The MIM with its met3 plate's lower-left corner at the origin: met3 plate B, capm, via3 array, met4 plate T."""
    capm = side_nm(side_um)
    margin = nm(rule("capm.3"))
    plate = capm + 2 * margin
    drawing = Drawing(kit)
    drawing.box("met3.drawing", 0, 0, plate, plate)
    drawing.box("capm.drawing", margin, margin, margin + capm, margin + capm)
    inset = margin + nm(rule("capm.4"))
    cuts = row(inset, plate - inset, VIA3, nm(rule("via3.2")))
    if not cuts:
        raise LayoutError(f"MIM side {side_um} um leaves no room for a via3 to its top plate")
    for x in cuts:
        for y in cuts:
            drawing.box("via3.drawing", x, y, x + VIA3, y + VIA3)
    drawing.box("met4.drawing", margin, margin, margin + capm, margin + capm)
    drawing.label("met3", "B", margin // 2, margin // 2, half=margin // 2)
    drawing.label("met4", "T", plate // 2, plate // 2)
    drawing.box("prBoundary.boundary", 0, 0, plate, plate)
    return drawing, CcapGeometry(plate, capm)


def via_stack(drawing: Drawing, x: int, y: int, with_via1: bool = True):
    """via1 (where asked), via2 and via3 stacked at (x, y), each metal's island around them."""
    if with_via1:
        via(drawing, x, y)
    half = M2_ISLAND // 2
    drawing.box("met2.drawing", x - half, y - half, x + half, y + half)
    drawing.box("via2.drawing", x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2)
    half = M3_ISLAND // 2
    drawing.box("met3.drawing", x - half, y - half, x + half, y + half)
    drawing.box("via3.drawing", x - VIA3 // 2, y - VIA3 // 2, x + VIA3 // 2, y + VIA3 // 2)
    half = VIA3 // 2 + nm(rule("m4.3"))
    drawing.box("met4.drawing", x - half, y - half, x + half, y + half)


def met1_via_pad(drawing: Drawing, x: int, y: int):
    drawing.box("met1.drawing", x - M1_VIA_PAD[0] // 2, y - M1_VIA_PAD[1] // 2, x + M1_VIA_PAD[0] // 2,
                y + M1_VIA_PAD[1] // 2)


def injection_sizes(design: Design) -> dict:
    sizes = design.cell("tub_inj")
    if sizes["scale"] != 1:
        raise LayoutError(f"tub_inj draws the ring's own inverter (scale 1), not scale {sizes['scale']}")
    if sizes["dc"] != "pfet":
        raise LayoutError(f"tub_inj draws a pfet as its DC device, not {sizes['dc']!r}")
    return sizes


def build_injection(kit: Kit, design: Design, layout: db.Layout) -> tuple[db.Cell, db.Cell]:
    """tub_ccap and tub_inj written into layout."""
    sizes = injection_sizes(design)
    ccap_drawing, ccap = draw_ccap(kit, sizes["side_um"])
    ccap_cell = ccap_drawing.write(layout, "tub_ccap")

    # widths along the row: inverter, DC pfet, the gap that capm.11 asks of the X island, the MIM
    _, inverter = draw_inverter(kit, design)
    dc_x0 = inverter.width + EDGE_X
    dc_len = nm(sizes["dc_l_um"])
    x_r = dc_x0 + SD // 2
    x_x = dc_x0 + SD + dc_len + SD // 2
    plate_x0 = x_x + M3_ISLAND // 2 + nm(rule("capm.11")) - nm(rule("capm.3"))
    plate_x0 += -plate_x0 % GRID
    width = plate_x0 + ccap.plate + nm(rule("nwell.1")) // 4
    width += -width % 10
    drawing, inverter = draw_inverter(kit, design, frame_width=width, input_net="X")
    height = inverter.height

    # DC pfet beside the inverter's pfet, its gate strap in the shared band
    dc = draw_mos(drawing, PFET, sizes["dc_w_um"], sizes["dc_l_um"], 1, dc_x0, inverter.y_pdiff, gate="bottom",
                  gate_met1=True, well=False)
    y_dc = dc.diff.center().y

    # the MIM between the met3 tracks, capm.11 from each, centred on the DC pfet where the row is tall enough,
    # so that the top plate's met4 route at the pfet's height lands on it
    track_vss = (nm(0.05), nm(0.05) + TRACK_W)
    track_vdd = (height - nm(0.05) - TRACK_W, height - nm(0.05))
    lowest = track_vss[1] + nm(rule("capm.11"))
    lowest += -lowest % GRID
    highest = track_vdd[0] - nm(rule("capm.11")) - ccap.capm
    highest -= highest % GRID
    if highest < lowest:
        raise LayoutError(f"a MIM of side {ccap.capm / 1000} um does not fit between the supply tracks of a "
                          f"{height / 1000} um row")
    capm_y0 = y_dc - ccap.capm // 2
    capm_y0 -= capm_y0 % GRID
    capm_y0 = min(max(capm_y0, lowest), highest)
    if not capm_y0 + M4_W // 2 <= y_dc <= capm_y0 + ccap.capm - M4_W // 2:
        raise LayoutError(f"the DC pfet's height {y_dc / 1000} um misses the MIM's top plate "
                          f"({capm_y0 / 1000}-{(capm_y0 + ccap.capm) / 1000} um)")
    plate_y0 = capm_y0 - nm(rule("capm.3"))
    drawing.place(ccap_cell, plate_x0, plate_y0)
    nwell_y0 = inverter.y_pdiff - nm(rule("difftap.8"))
    if plate_y0 - NWELL_BELOW_MIM < nwell_y0:
        drawing.box("nwell.drawing", plate_x0 - NWELL_BELOW_MIM, plate_y0 - NWELL_BELOW_MIM, width,
                    inverter.y_pdiff)
    drawing.box("met3.drawing", plate_x0, plate_y0, plate_x0 + nm(rule("capm.3")), plate_y0 + nm(rule("capm.3")))
    drawing.label("met3", "A", plate_x0 + nm(rule("capm.3")) // 2, plate_y0 + nm(rule("capm.3")) // 2,
                  half=nm(rule("capm.3")) // 2)

    drawing.label("met1", "R", x_r, y_dc)

    # X: the inverter's input pad, the DC pfet's drain and the MIM's top plate on met4
    x_pad = inverter.x_a + (M3_ISLAND - M1_VIA_PAD[0]) // 2
    via(drawing, inverter.x_a, inverter.y_band)
    half = M2_ISLAND // 2
    drawing.box("met2.drawing", inverter.x_a - half, inverter.y_band - half, x_pad + half, inverter.y_band + half)
    via_stack(drawing, x_pad, inverter.y_band, with_via1=False)
    via_stack(drawing, x_x, y_dc)
    drawing.box("met4.drawing", x_pad - M4_W // 2, inverter.y_band - M4_W // 2, x_x + M4_W // 2,
                inverter.y_band + M4_W // 2)
    drawing.box("met4.drawing", x_x - M4_W // 2, inverter.y_band - M4_W // 2, x_x + M4_W // 2, y_dc + M4_W // 2)
    drawing.box("met4.drawing", x_x - M4_W // 2, y_dc - M4_W // 2, plate_x0 + ccap.plate // 2, y_dc + M4_W // 2)

    # DC gate down to the VSS track
    x_gate, y_gate = dc.gate_m1.center().x, dc.gate_m1.center().y
    met1_via_pad(drawing, x_gate, y_gate)
    via(drawing, x_gate, y_gate)
    y_vss = (track_vss[0] + track_vss[1]) // 2
    drawing.box("met2.drawing", x_gate - half, y_vss - half, x_gate + half, y_gate + half)
    drawing.box("via2.drawing", x_gate - VIA2 // 2, y_vss - VIA2 // 2, x_gate + VIA2 // 2, y_vss + VIA2 // 2)

    # supply tracks through the row
    for net, (y0, y1) in (("VSS", track_vss), ("VDD", track_vdd)):
        drawing.box("met3.drawing", 0, y0, width, y1)
        drawing.label("met3", net, width // 2, (y0 + y1) // 2)
    drawing.box("prBoundary.boundary", 0, 0, width, height)
    return ccap_cell, drawing.write(layout, "tub_inj")
