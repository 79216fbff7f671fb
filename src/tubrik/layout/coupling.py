"""Coupling cells of the ring stack, drawn as row cells that abut tub_inv in a level's row."""
from __future__ import annotations

from tubrik.design import Design
from tubrik.kit import NFET, PFET, Kit, rule
from tubrik.layout.cells import DEVICE_X0, EDGE_X, PAD_H, PAD_W, PAD_X0, draw_row_frame, row_frame
from tubrik.layout.draw import Drawing, nm
from tubrik.layout.mos import LICON, MCON, LayoutError, draw_mos

TIE_KINDS_DRAWN = ("tgate",)


def draw_tie(kit: Kit, design: Design) -> Drawing:
    """tub_tie as a transmission gate between A and B: the nfet gated by VDD, the pfet by VSS.

    The nfet sits at the foot of the nfet row with its gate strap above it in that row, the pfet at the foot of
    the pfet row with its strap in the gate band, so the two gates stay apart. Both straps reach met1 pads on the
    left, A and B join the stripes of both devices across the band, and the rails pass through.
    """
    sizes = design.cell("tub_tie")
    if sizes["kind"] not in TIE_KINDS_DRAWN:
        raise LayoutError(f"tub_tie: the layout draws kind {', '.join(TIE_KINDS_DRAWN)}, not {sizes['kind']!r}")
    w_um, l_um = sizes["w_um"], sizes["l_um"]
    frame = row_frame(design)
    # the nfet's strap shares its row with the device: its npc must keep npc.2 from the band's
    room_nm = frame.y_n1 - frame.y_n0 - LICON - 2 * nm(rule("licon.15")) - nm(rule("npc.2"))
    room_nm = min(room_nm, frame.y_p1 - frame.y_p0)
    if nm(w_um) > room_nm:
        raise LayoutError(f"tub_tie: W {w_um} um does not fit beside tub_inv's rows with its own gate straps "
                          f"(at most {room_nm / 1000:g} um)")

    drawing = Drawing(kit)
    nfet = draw_mos(drawing, NFET, w_um, l_um, 1, DEVICE_X0, frame.y_n0, gate="top", well=False)
    pfet = draw_mos(drawing, PFET, w_um, l_um, 1, DEVICE_X0, frame.y_p0, gate="bottom", well=False)
    width = DEVICE_X0 + nfet.diff.width() + EDGE_X
    width += -width % 10
    draw_row_frame(drawing, frame, width)

    # gate straps to their pads
    x_pad = PAD_X0 + PAD_W // 2
    for mos, net in ((nfet, "VDD"), (pfet, "VSS")):
        li = mos.gate_li
        y = li.center().y
        drawing.box("li1.drawing", PAD_X0, li.bottom, li.right, li.top)
        drawing.box("mcon.drawing", x_pad - MCON // 2, y - MCON // 2, x_pad + MCON // 2, y + MCON // 2)
        drawing.box("met1.drawing", PAD_X0, y - PAD_H // 2, PAD_X0 + PAD_W, y + PAD_H // 2)
        drawing.label("met1", net, x_pad, y)

    # source stripes are B, drain stripes A, each joined across the band
    y_label = (nfet.strap.top + pfet.strap.bottom) // 2
    y_label -= y_label % 5
    for low, high, net in zip(nfet.stripes, pfet.stripes, ("B", "A")):
        drawing.box("met1.drawing", low.left, low.bottom, low.right, high.top)
        drawing.label("met1", net, low.center().x, y_label)

    drawing.box("prBoundary.boundary", 0, 0, width, frame.height)
    return drawing

