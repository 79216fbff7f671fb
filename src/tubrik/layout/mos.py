"""The MOS generator: an nfet_01v8 or pfet_01v8 with fingers, contacts up to met1, implant and well."""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as db

from tubrik.kit import NFET, PFET, Kit, rule, snap_um
from tubrik.layout.draw import Drawing, nm


class LayoutError(Exception):
    """A size the kit can't draw, or a request the generator does not know."""


# Derived dimensions (nm), each from the rules it must meet.
SD = nm(snap_um(rule("licon.1") + 2 * rule("licon.11")))     # source/drain stripe: licon and its gate spacing
# diffusion to gate strap, so that its licon keeps licon.14 (and, beside a pfet, licon.9 to the p-implant)
STRAP_GAP = {NFET: nm(snap_um(rule("licon.14") - rule("licon.8"))),
             PFET: nm(snap_um(max(rule("licon.14"), rule("licon.9") + rule("psd.5a")) - rule("licon.8")))}
STRAP_H = nm(snap_um(rule("licon.1") + 2 * rule("licon.8")))
STRAP_MIN_W = nm(snap_um(rule("licon.1") + 2 * rule("licon.8a")))
LICON, LICON_SP = nm(rule("licon.1")), nm(rule("licon.2"))
MCON, MCON_SP = nm(rule("ct.1")), nm(rule("ct.2"))
STRIPE_M1_W = nm(snap_um(rule("via.1a") + 2 * rule("via.4a")))  # wide enough for a via anywhere on a stripe


@dataclass
class Mos:
    """What the tiler needs of a drawn device, in nm."""
    device: str
    w_um: float
    l_um: float
    nf: int
    diff: db.Box
    stripes: list = field(default_factory=list)   # met1 box of each source/drain stripe, left to right
    gate_li: db.Box = None                        # li bar over the gate strap's licons
    gate_m1: db.Box = None                        # met1 over the gate bar, when asked
    strap: db.Box = None
    gates: list = field(default_factory=list)     # poly-over-diffusion box of each finger

    @property
    def sources(self):
        return [box for index, box in enumerate(self.stripes) if index % 2 == 0]

    @property
    def drains(self):
        return [box for index, box in enumerate(self.stripes) if index % 2 == 1]


def row(start: int, stop: int, size: int, space: int) -> list[int]:
    """Lower edges of as many cuts of size as fit between start and stop at the given spacing, centred."""
    count = (stop - start + space) // (size + space)
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    first = start + (stop - start - used) // 2 // 5 * 5  # centred, on the 5 nm grid when start is
    return [first + index * (size + space) for index in range(count)]


def finger_width_um(w_um: float, nf: int) -> float:
    return round(w_um / nf, 6)


def check_size(kit: Kit, device: str, w_um: float, l_um: float, nf: int):
    """Refuse a size under the kit's minimum, or one off the grid, with the reason."""
    if device not in (NFET, PFET):
        raise LayoutError(f"the MOS generator draws {NFET} and {PFET}, not {device!r}")
    if not isinstance(nf, int) or nf < 1:
        raise LayoutError(f"fingers must be a whole number of at least 1, not {nf!r}")
    wmin, lmin = kit.minima_um(device)
    wf = finger_width_um(w_um, nf)
    if wf < wmin - 1e-9:
        raise LayoutError(f"{device}: finger width W/nf = {w_um}/{nf} = {wf} um is under the kit minimum {wmin} um")
    if l_um < lmin - 1e-9:
        raise LayoutError(f"{device}: L = {l_um} um is under the kit minimum {lmin} um")
    for name, value in (("W/nf", wf), ("L", l_um)):
        if abs(nm(value) - value * 1000) > 1e-6 or nm(value) % 5:
            raise LayoutError(f"{device}: {name} = {value} um is not on the 5 nm manufacturing grid")


def draw_mos(drawing: Drawing, device: str, w_um: float, l_um: float, nf: int = 1, x: int = 0, y: int = 0,
             gate: str = "top", gate_met1: bool = False, well: bool = True) -> Mos:
    """Draw one device with its diffusion's lower-left corner at (x, y) nm. Fingers run along y side by side,
    stripes 0..nf from the left (even ones sources, odd ones drains), and all gates join in one poly strap.

    device: NFET or PFET (kit names). w_um: total gate width, um. l_um: gate length, um. nf: fingers.
    gate: side of the poly strap, 'top' or 'bottom'. gate_met1: also mcons and met1 over the gate's li bar.
    well: draw the implant and (pfet) n-well around the device; a cell that draws them wider sets False.
    """
    check_size(drawing.kit, device, w_um, l_um, nf)
    if gate not in ("top", "bottom"):
        raise LayoutError(f"gate side must be 'top' or 'bottom', not {gate!r}")
    wf, length = nm(finger_width_um(w_um, nf)), nm(l_um)
    pitch = length + SD
    diff = drawing.box("diff.drawing", x, y, x + nf * length + (nf + 1) * SD, y + wf)
    mos = Mos(device, w_um, l_um, nf, diff)

    # implant and (for the pfet) n-well around the diffusion
    if well:
        implant = "psdm.drawing" if device == PFET else "nsdm.drawing"
        grow = nm(rule("psd.5a" if device == PFET else "nsd.5a"))
        drawing.box(implant, *grown(diff, grow, nm(rule("nsd.1"))))
        if device == PFET:
            drawing.box("nwell.drawing", *grown(diff, nm(rule("difftap.8")), nm(rule("nwell.1"))))

    # gate strap above or below the diffusion, and the fingers reaching it
    endcap = nm(rule("poly.8"))
    if gate == "top":
        strap_y0 = y + wf + STRAP_GAP[device]
    else:
        strap_y0 = y - STRAP_GAP[device] - STRAP_H
    strap_x0, strap_x1 = x + SD, x + SD + (nf - 1) * pitch + length
    if strap_x1 - strap_x0 < STRAP_MIN_W:
        middle = (strap_x0 + strap_x1) // 2
        strap_x0, strap_x1 = middle - STRAP_MIN_W // 2, middle + STRAP_MIN_W // 2
    mos.strap = drawing.box("poly.drawing", strap_x0, strap_y0, strap_x1, strap_y0 + STRAP_H)
    for finger in range(nf):
        fx = x + SD + finger * pitch
        low = min(y - endcap, strap_y0)
        high = max(y + wf + endcap, strap_y0 + STRAP_H)
        drawing.box("poly.drawing", fx, low, fx + length, high)
        mos.gates.append(db.Box(fx, y, fx + length, y + wf))

    # gate licons, npc, li bar (and met1)
    licon_y0 = strap_y0 + nm(rule("licon.8"))
    edges = row(strap_x0 + nm(rule("licon.8a")), strap_x1 - nm(rule("licon.8a")), LICON, LICON_SP)
    if not edges:
        raise LayoutError("no room for a gate contact on the strap")
    for edge in edges:
        drawing.box("licon1.drawing", edge, licon_y0, edge + LICON, licon_y0 + LICON)
    npc = nm(rule("licon.15"))
    drawing.box("npc.drawing", edges[0] - npc, licon_y0 - npc, edges[-1] + LICON + npc, licon_y0 + LICON + npc)
    li_end = nm(rule("li.5"))
    mos.gate_li = drawing.box("li1.drawing", edges[0] - li_end, licon_y0, edges[-1] + LICON + li_end, licon_y0 + LICON)
    if gate_met1:
        cuts = row(mos.gate_li.left, mos.gate_li.right, MCON, MCON_SP)
        for edge in cuts:
            drawing.box("mcon.drawing", edge, licon_y0, edge + MCON, licon_y0 + MCON)
        x0, x1 = cuts[0] - nm(rule("m1.5")), cuts[-1] + MCON + nm(rule("m1.5"))
        y0, y1 = licon_y0 - nm(rule("m1.4")), licon_y0 + MCON + nm(rule("m1.4"))
        x0, x1 = area_kept(x0, x1, y1 - y0)
        mos.gate_m1 = drawing.box("met1.drawing", x0, y0, x1, y1)

    # source and drain stripes: licons, li, mcons, met1
    enclosure = nm(rule("licon.5c"))
    for stripe in range(nf + 1):
        centre = x + stripe * pitch + SD // 2
        lx0 = centre - LICON // 2
        ys = row(y + enclosure, y + wf - enclosure, LICON, LICON_SP)
        if not ys:
            raise LayoutError(f"{device}: finger width {wf / 1000} um leaves no room for a contact")
        for edge in ys:
            drawing.box("licon1.drawing", lx0, edge, lx0 + LICON, edge + LICON)
        li = drawing.box("li1.drawing", lx0, ys[0] - li_end, lx0 + LICON, ys[-1] + LICON + li_end)
        cuts = row(li.bottom, li.top, MCON, MCON_SP)
        for edge in cuts:
            drawing.box("mcon.drawing", lx0, edge, lx0 + MCON, edge + MCON)
        y0, y1 = area_kept(cuts[0] - nm(rule("m1.5")), cuts[-1] + MCON + nm(rule("m1.5")), STRIPE_M1_W)
        mos.stripes.append(drawing.box("met1.drawing", centre - STRIPE_M1_W // 2, y0, centre + STRIPE_M1_W // 2, y1))
    return mos


def area_kept(low: int, high: int, across: int) -> tuple[int, int]:
    """A met1 piece's ends, pushed apart on the 5 nm grid until its area meets m1.6."""
    area = rule("m1.6") * 1e6
    while (high - low) * across < area:
        low, high = low - 5, high + 5
    return low, high


def grown(box: db.Box, by: int, minimum: int) -> tuple[int, int, int, int]:
    """box grown by 'by' on every side, then widened about its centre to at least 'minimum' each way."""
    x0, y0, x1, y1 = box.left - by, box.bottom - by, box.right + by, box.top + by
    if x1 - x0 < minimum:
        extra = (minimum - (x1 - x0) + 9) // 10 * 5
        x0, x1 = x0 - extra, x1 + extra
    if y1 - y0 < minimum:
        extra = (minimum - (y1 - y0) + 9) // 10 * 5
        y0, y1 = y0 - extra, y1 + extra
    return x0, y0, x1, y1
