"""Leaf cells and the ring, drawn with klayout.db from the MOS generator."""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from tubrik.design import Design
from tubrik.kit import NFET, PFET, Kit, rule
from tubrik.layout.draw import Drawing, nm
from tubrik.layout.mos import (LICON, LICON_SP, MCON, MCON_SP, SD, STRAP_GAP, STRAP_H, STRIPE_M1_W, LayoutError,
                               draw_mos, row)

# Fixed dimensions of the inverter (nm), each from the rules named.
RAIL_H = 340                                     # rails and tap rows' met1
TAP_H = nm(rule("licon.1") + 2 * rule("licon.7"))    # tap diffusion height, licon.7 each side
M1_SP = nm(rule("m1.2"))
VIA = nm(rule("via.1a"))
PAD_W = VIA + 2 * nm(rule("via.5a"))             # A pad: via.5a along x, via.4a along y
PAD_H = VIA + 2 * nm(rule("via.4a"))
M2_W = VIA + 2 * nm(rule("m2.4"))
M2_END = nm(rule("m2.5"))
PAD_X0 = 50                                      # margin, so the pad keeps m1.2 from a neighbour's stripe
DEVICE_X0 = PAD_X0 + PAD_W + M1_SP - (SD - STRIPE_M1_W) // 2  # stripe 0's met1 keeps m1.2 from the pad
EDGE_X = nm(max(rule("difftap.8"), rule("difftap.3") / 2))  # diffusion to the side: the n-well encloses it there
# p-tap to the side: psd.5a of its implant, and difftap.3 between the p-taps of two abutted cells
P_TAP_INSET = nm(max(rule("psd.5a"), rule("difftap.3") / 2))
BAND = STRAP_GAP[NFET] + STRAP_H + STRAP_GAP[PFET]  # ndiff to pdiff: the shared strap and its licon spacings
# how far a stripe's met1 may reach past its diffusion: li.5 past the last licon, m1.5 past the last mcon
STRIPE_OVERHANG = nm(rule("li.5") + rule("m1.5") - rule("licon.5c"))


@dataclass
class InvGeometry:
    width: int
    height: int
    y_band: int      # centre of the gate band (A pad, met2 tracks)
    y_pfet: int      # centre of the first pfet drain stripe's met1 (return track)
    x_a: int         # centre of the A pad
    x_y: int         # centre of the first drain stripe (Y)
    y_pdiff: int     # lower edge of the pfet's diffusion


def inverter_sizes(design: Design) -> dict:
    sizes = design.cell("tub_inv")
    if sizes["lp_um"] != sizes["ln_um"] or sizes["nfp"] != sizes["nfn"]:
        raise LayoutError("tub_inv draws pfet and nfet on shared fingers: lp_um = ln_um and nfp = nfn are needed "
                          f"(got L {sizes['lp_um']}/{sizes['ln_um']} um, nf {sizes['nfp']}/{sizes['nfn']})")
    return sizes


def tap_row(drawing: Drawing, width: int, y_centre: int, kind: str, net: str, contacts: bool = True):
    """A tap strip across the width with its licons, li, mcons and met1 rail, labelled net; without contacts only
    its implant, li and rail."""
    inset = nm(rule("difftap.10")) if kind == "n" else P_TAP_INSET
    implant = "psdm.drawing" if kind == "p" else "nsdm.drawing"
    grow = nm(rule("psd.5a"))
    drawing.box(implant, 0, y_centre - TAP_H // 2 - grow, width, y_centre + TAP_H // 2 + grow)
    drawing.box("li1.drawing", 0, y_centre - LICON // 2, width, y_centre + LICON // 2)
    drawing.box("met1.drawing", 0, y_centre - RAIL_H // 2, width, y_centre + RAIL_H // 2)
    drawing.label("met1", net, width // 2, y_centre)
    if not contacts:
        return
    tap = drawing.box("tap.drawing", inset, y_centre - TAP_H // 2, width - inset, y_centre + TAP_H // 2)
    for edge in row(tap.left + nm(rule("licon.7")), tap.right - nm(rule("licon.7")), LICON, LICON_SP):
        drawing.box("licon1.drawing", edge, y_centre - LICON // 2, edge + LICON, y_centre + LICON // 2)
    for edge in row(MCON_SP // 2, width - MCON_SP // 2, MCON, MCON_SP):
        drawing.box("mcon.drawing", edge, y_centre - MCON // 2, edge + MCON, y_centre + MCON // 2)


@dataclass
class RowFrame:
    """y of the parts that every row cell shares with tub_inv, so that cells abut into a level's row (nm)."""
    height: int
    y_nb: int        # centre of the p-tap row
    y_bot: int       # BOT rail's lower edge
    y_n0: int        # nfet row: ndiff lower and upper edge of tub_inv
    y_n1: int
    y_p0: int        # pfet row: pdiff lower and upper edge of tub_inv
    y_p1: int
    y_top: int       # TOP rail's lower edge
    y_pb: int        # centre of the n-tap row


def row_frame(design: Design) -> RowFrame:
    sizes = inverter_sizes(design)
    nf = sizes["nfn"]
    wfn, wfp = nm(sizes["wn_um"] / nf), nm(sizes["wp_um"] / nf)
    y_nb = TAP_H // 2 + nm(rule("psd.5a"))
    y_bot = y_nb + RAIL_H // 2 + M1_SP
    y_n0 = y_bot + RAIL_H + M1_SP + STRIPE_OVERHANG          # drain met1 keeps m1.2 to BOT
    y_n1 = y_n0 + wfn
    y_p0 = y_n1 + BAND
    y_p1 = y_p0 + wfp
    y_top = y_p1 + STRIPE_OVERHANG + M1_SP
    y_pb = y_top + RAIL_H + M1_SP + RAIL_H // 2
    height = y_pb + TAP_H // 2 + nm(rule("difftap.10"))
    height += -height % 10
    return RowFrame(height, y_nb, y_bot, y_n0, y_n1, y_p0, y_p1, y_top, y_pb)


def draw_row_frame(drawing: Drawing, frame: RowFrame, width: int, contacts: bool = True):
    """Wells, implants, tap rows and rails over the full width, so that abutted cells share them; without contacts
    the tap rows hold no taps."""
    drawing.box("nwell.drawing", 0, frame.y_p0 - nm(rule("difftap.8")), width, frame.height)
    drawing.box("psdm.drawing", 0, frame.y_p0 - nm(rule("psd.5a")), width, frame.y_p1 + nm(rule("psd.5a")))
    drawing.box("nsdm.drawing", 0, frame.y_n0 - nm(rule("nsd.5a")), width, frame.y_n1 + nm(rule("nsd.5a")))
    tap_row(drawing, width, frame.y_nb, "p", "NB", contacts)
    tap_row(drawing, width, frame.y_pb, "n", "PB", contacts)
    drawing.box("met1.drawing", 0, frame.y_bot, width, frame.y_bot + RAIL_H)
    drawing.label("met1", "BOT", width // 2, frame.y_bot + RAIL_H // 2)
    drawing.box("met1.drawing", 0, frame.y_top, width, frame.y_top + RAIL_H)
    drawing.label("met1", "TOP", width // 2, frame.y_top + RAIL_H // 2)


def join_p_taps(drawing: Drawing, frame: RowFrame, width: int, y=lambda frame_y: frame_y):
    """One p-tap diffusion across a row of abutted cells width nm wide, P_TAP_INSET inside its sides; y maps a
    height in the row's frame to the drawing."""
    y0, y1 = y(frame.y_nb - TAP_H // 2), y(frame.y_nb + TAP_H // 2)
    drawing.box("tap.drawing", P_TAP_INSET, y0, width - P_TAP_INSET, y1)


def draw_inverter(kit: Kit, design: Design, frame_width: int = 0, input_net: str = "A") -> tuple[Drawing, InvGeometry]:
    """The ring inverter at the left of a row cell frame_width wide (nm; 0: the inverter's own), input pad input_net.

    Bottom to top: p-tap row on NB, BOT rail, nfet, the gate band (one poly strap for both devices, pad A at the
    left), pfet, TOP rail, n-tap row on PB inside the n-well.
    """
    sizes = inverter_sizes(design)
    nf, length = sizes["nfn"], nm(sizes["ln_um"])
    device_w = nf * length + (nf + 1) * SD
    width = DEVICE_X0 + device_w + EDGE_X
    width += -width % 10
    if frame_width:
        if frame_width < width:
            raise LayoutError(f"a row cell of {frame_width} nm is narrower than its inverter ({width} nm)")
        width = frame_width
    drawing = Drawing(kit)
    frame = row_frame(design)

    nfet = draw_mos(drawing, NFET, sizes["wn_um"], sizes["ln_um"], nf, DEVICE_X0, frame.y_n0, gate="top", well=False)
    pfet = draw_mos(drawing, PFET, sizes["wp_um"], sizes["lp_um"], nf, DEVICE_X0, frame.y_p0, gate="bottom",
                    well=False)
    if nfet.strap != pfet.strap:
        raise LayoutError("pfet and nfet gate straps do not coincide")
    y_band = nfet.gate_li.center().y
    draw_row_frame(drawing, frame, width)

    # sources to their rails, drains joined across the band
    for box in nfet.sources:
        drawing.box("met1.drawing", box.left, frame.y_bot, box.right, box.top)
    for box in pfet.sources:
        drawing.box("met1.drawing", box.left, box.bottom, box.right, frame.y_top + RAIL_H)
    for low, high in zip(nfet.drains, pfet.drains):
        drawing.box("met1.drawing", low.left, low.bottom, low.right, high.top)
    if len(nfet.drains) > 1:
        # a bar across the band joins the drain stripes, m1.2 clear of the sources' ends on either side
        bar_y0 = max(box.top for box in nfet.sources) + M1_SP
        bar_y1 = min(box.bottom for box in pfet.sources) - M1_SP
        if bar_y1 - bar_y0 < nm(rule("m1.1")):
            raise LayoutError("no room in the gate band for the bar that joins the drains")
        drawing.box("met1.drawing", nfet.drains[0].left, bar_y0, nfet.drains[-1].right, bar_y1)
    x_y = nfet.drains[0].center().x
    drawing.label("met1", "Y", x_y, y_band)

    # input pad: li from the gate bar out to the left, mcon and met1 pad A (room for a via above it)
    gate_li = nfet.gate_li
    drawing.box("li1.drawing", PAD_X0, gate_li.bottom, gate_li.right, gate_li.top)
    x_a = PAD_X0 + PAD_W // 2
    drawing.box("mcon.drawing", x_a - MCON // 2, y_band - MCON // 2, x_a + MCON // 2, y_band + MCON // 2)
    drawing.box("met1.drawing", PAD_X0, y_band - PAD_H // 2, PAD_X0 + PAD_W, y_band + PAD_H // 2)
    drawing.label("met1", input_net, x_a, y_band)

    drawing.box("prBoundary.boundary", 0, 0, width, frame.height)
    y_return = pfet.drains[0].center().y
    y_return -= y_return % 5
    return drawing, InvGeometry(width, frame.height, y_band, y_return, x_a, x_y, frame.y_p0)


def via(drawing: Drawing, x: int, y: int):
    drawing.box("via.drawing", x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)


def met2(drawing: Drawing, x0: int, y0: int, x1: int, y1: int):
    """A met2 wire between two via centres (one of x or y equal), with m2.4 and m2.5 enclosures at its ends."""
    half, end = M2_W // 2, VIA // 2 + M2_END
    if y0 == y1:
        drawing.box("met2.drawing", min(x0, x1) - end, y0 - half, max(x0, x1) + end, y0 + half)
    else:
        drawing.box("met2.drawing", x0 - half, min(y0, y1) - end, x0 + half, max(y0, y1) + end)


def draw_ring(drawing: Drawing, inv_cell: db.Cell, inv: InvGeometry, stages: int, x0: int = 0, y0: int = 0,
              mirrored: bool = False):
    """`stages` inverters abutted from (x0, y0) with the ring's node routes on met2; mirrored: about the x axis,
    y0 then the row's upper edge."""
    def y(frame_y: int) -> int:
        return y0 - frame_y if mirrored else y0 + frame_y

    for stage in range(stages):
        drawing.place(inv_cell, x0 + stage * inv.width, y0, mirror_x=mirrored)
    for stage in range(stages - 1):
        x_from, x_to = x0 + stage * inv.width + inv.x_y, x0 + (stage + 1) * inv.width + inv.x_a
        via(drawing, x_from, y(inv.y_band))
        via(drawing, x_to, y(inv.y_band))
        met2(drawing, x_from, y(inv.y_band), x_to, y(inv.y_band))
    # the last node returns over the pfets and drops onto the first inverter's A pad
    x_first, x_last = x0 + inv.x_a, x0 + (stages - 1) * inv.width + inv.x_y
    via(drawing, x_last, y(inv.y_pfet))
    via(drawing, x_first, y(inv.y_band))
    met2(drawing, x_first, y(inv.y_pfet), x_last, y(inv.y_pfet))
    met2(drawing, x_first, y(inv.y_band), x_first, y(inv.y_pfet))


def build_cells(kit: Kit, design: Design) -> db.Layout:
    """A layout holding tub_inv and tub_ring."""
    layout = db.Layout()
    layout.dbu = 0.001
    inv_drawing, inv = draw_inverter(kit, design)
    inv_cell = inv_drawing.write(layout, "tub_inv")

    stages = design.stages
    ring = Drawing(kit)
    draw_ring(ring, inv_cell, inv, stages)
    for stage in range(stages):
        ring.label("met1", f"n{stage + 1}", stage * inv.width + inv.x_y, inv.y_band - PAD_H)
    width = stages * inv.width
    join_p_taps(ring, row_frame(design), width)
    rails = rail_centres(inv_cell, layout)
    for net, y in rails.items():
        ring.label("met1", net, width // 2, y)
    ring.box("prBoundary.boundary", 0, 0, width, inv.height)
    ring.write(layout, "tub_ring")
    return layout


def rail_centres(cell: db.Cell, layout: db.Layout) -> dict:
    """y of each rail label of a cell: {net: y nm}."""
    found = {}
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            if shape.text.string in ("NB", "BOT", "TOP", "PB"):
                found[shape.text.string] = shape.text.y
    return found
