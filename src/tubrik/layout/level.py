"""The level cells tub_level and tub_level_inj: a level's two rings with their ties, placed as tub_core places them.

Two rows mirrored about their shared TOP rail: ring 1 (column 1) in the lower row, ring 2 in the upper row. Stage j
of both rings sits in one stage column: ring 1's inverter with its tub_inj (or row fill) to the right, and above it
ring 2's inverter with its tie to the right. Node j of each ring runs on met2 from its stage column to the next and
the last node back to the first column. A tie's A comes down to ring 1's node on met4 over both rows. Both level
cells share one pitch, so that tub_core stacks the rings of both levels at one x and the d_n pins of tub_level_inj
stand where the level below's ring 1 nodes drop to their inverters. A column at the right holds the met2 straps that
join the two rows' rails and supplies.
"""
from __future__ import annotations

import klayout.db as db

from tubrik.design import Design
from tubrik.kit import Kit, rule
from tubrik.layout.cells import draw_row_frame, row_frame
from tubrik.layout.draw import Drawing, nm
from tubrik.layout.mos import LayoutError

VIA1, VIA2, VIA3 = nm(rule("via.1a")), nm(rule("via2.1a")), nm(rule("via3.1"))
M2_W = VIA1 + 2 * nm(rule("m2.4"))
# islands around a via: (across, along) the direction that takes the one-direction enclosure
M2_VIA1 = (VIA1 + 2 * nm(rule("m2.4")), VIA1 + 2 * nm(rule("m2.5")))
M2_VIA2 = (VIA2 + 2 * nm(rule("via2.4")), VIA2 + 2 * nm(rule("via2.5")))
M3_W = max(nm(rule("m3.1")), VIA2 + 2 * nm(rule("m3.4")))
M4_W = max(nm(rule("m4.1")), VIA3 + 2 * nm(rule("m4.3")))
# a lone via stack's met3 and met4 islands: square, of the least area
M3_ISLAND = max(M3_W, VIA3 + 2 * nm(rule("via3.5")), nm(rule("m3.6") ** 0.5) + 10)
M4_ISLAND = max(M4_W, nm(rule("m4.4a") ** 0.5) + 10)

# Pins of the leaf cells, x from the left of the cell and y in the row's own frame (nm)
PAD_X = 210              # tub_inv's A pad, tub_tie's gate pads
OUT_X = 1070             # tub_inv's drain stripe (Y), tub_tie's A stripe
TIE_B_X = 640
INJ_R_X = 1710           # tub_inj's DC pfet source (R)
BAND_Y = 2635            # the gate band: A pads, the tie's VSS pad
INJ_R_Y = 3165
TIE_VDD_Y = 1895
STRIPE_END_Y = 3165      # near the band's end of the tie's stripes

# Tracks, y in the row's own frame. Ring 1 in the pfet row: two alternating tracks for the forward nodes and one
# for the last node, clear of tub_inj's met2 (below 3.35 um) and of the ties' landings at 4.45 um.
FORWARD_Y = (3650, 4050)
RETURN_Y = 4950
LANDING_Y = 4450
U_Y = 2000               # ring 1's last node under the band, from its first inverter to tub_inj's R
RING2_FORWARD_Y = 3565
RING2_RETURN_Y = 3965
VSS_TRACK_Y = 215        # the ties' supplies on met3 over the upper row's p-tap row and BOT rail
VDD_TRACK_Y = 845
DN_Y = 865               # d_n: met2 up from the lower edge, met3 from x DN_VIA_X to the plate's foot
DN_VIA_X = 1600
STRAP_PITCH = 450
STRAP_COLUMN = 6 * STRAP_PITCH


def box(drawing: Drawing, layer: str, x0: int, y0: int, x1: int, y1: int):
    drawing.box(f"{layer}.drawing", x0, y0, x1, y1)


def wire(drawing: Drawing, layer: str, x0: int, y0: int, x1: int, y1: int, width: int):
    """A straight wire between two centre points, its square ends half its width past them."""
    half = width // 2
    box(drawing, layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def island(drawing: Drawing, layer: str, x: int, y: int, size: tuple[int, int], vertical: bool):
    across, along = size
    w, h = (across, along) if vertical else (along, across)
    box(drawing, layer, x - w // 2, y - h // 2, x + w // 2, y + h // 2)


def square(drawing: Drawing, layer: str, x: int, y: int, side: int):
    box(drawing, layer, x - side // 2, y - side // 2, x + side // 2, y + side // 2)


def via1(drawing: Drawing, x: int, y: int, vertical: bool = True):
    """via1 onto a leaf cell's met1 (pad, stripe or rail), its met2 island along y where vertical."""
    square(drawing, "via", x, y, VIA1)
    island(drawing, "met2", x, y, M2_VIA1, vertical)


def via2(drawing: Drawing, x: int, y: int, vertical: bool = True):
    """via2 with its met2 island and a met3 square; a lone met3 needs via3's island (stack) or a track over it."""
    square(drawing, "via2", x, y, VIA2)
    island(drawing, "met2", x, y, M2_VIA2, vertical)
    square(drawing, "met3", x, y, M3_W)


def stack(drawing: Drawing, x: int, y: int):
    """via2 and via3 at one point, from met2 to met4."""
    via2(drawing, x, y)
    square(drawing, "via3", x, y, VIA3)
    square(drawing, "met3", x, y, M3_ISLAND)
    square(drawing, "met4", x, y, M4_ISLAND)


def fill_cell(kit: Kit, design: Design, layout: db.Layout, width: int) -> db.Cell:
    """A stretch of row frame (wells, implants, taps, rails) width nm wide, one cell a width."""
    name = f"tub_row_fill_{width}"
    existing = layout.cell(name)
    if existing is not None:
        return existing
    drawing = Drawing(kit)
    frame = row_frame(design)
    draw_row_frame(drawing, frame, width)
    drawing.box("prBoundary.boundary", 0, 0, width, frame.height)
    return drawing.write(layout, name)


def plate_origin(inj: db.Cell) -> tuple[int, int]:
    """Lower-left corner of tub_inj's MIM plate (its tub_ccap instance) in tub_inj."""
    for instance in inj.each_inst():
        if instance.cell.name == "tub_ccap":
            return instance.trans.disp.x, instance.trans.disp.y
    raise LayoutError("tub_inj holds no tub_ccap instance")


# where the routing above expects each leaf cell's labels: {cell: {label: (x, y)}}, y None where any height does
EXPECTED_LABELS = {"tub_inv": {"A": (PAD_X, BAND_Y), "Y": (OUT_X, None)},
                   "tub_tie": {"VDD": (PAD_X, TIE_VDD_Y), "VSS": (PAD_X, BAND_Y), "B": (TIE_B_X, None),
                               "A": (OUT_X, None)},
                   "tub_inj": {"X": (PAD_X, BAND_Y), "Y": (OUT_X, None), "R": (INJ_R_X, INJ_R_Y)}}
ROW_HEIGHT = 6510


def check_leaf_pins(layout: db.Layout, kit: Kit, names):
    """Refuse leaf cells whose pins moved: the level's tracks are drawn for the rows of the chosen inverter."""
    index = layout.layer(*kit.layer("met1.label"))
    for name in names:
        found = {shape.text.string: (shape.text.x, shape.text.y)
                 for shape in layout.cell(name).shapes(index).each(db.Shapes.STexts)}
        for label, (x, y) in EXPECTED_LABELS[name].items():
            at = found.get(label)
            if at is None or at[0] != x or (y is not None and at[1] != y):
                raise LayoutError(f"{name}: pin {label} at {at}, not at ({x}, {y}) nm where the level cells' "
                                  "routing is drawn")


def build_level(kit: Kit, design: Design, layout: db.Layout, injected: bool) -> db.Cell:
    """tub_level, or tub_level_inj where injected, from tub_inv, tub_tie and tub_inj already in layout."""
    name = "tub_level_inj" if injected else "tub_level"
    if injected:
        sizes = design.cell("tub_inj")
        if sizes["stages"] != "every" or sizes["direction"] != "up":
            raise LayoutError(f"{name} draws a tub_inj at every stage of ring 1, driven from the level below "
                              f"(stages 'every', direction 'up'), not stages {sizes['stages']!r}, direction "
                              f"{sizes['direction']!r}")
    inv, tie, inj = layout.cell("tub_inv"), layout.cell("tub_tie"), layout.cell("tub_inj")
    if inv is None or tie is None or (injected and inj is None):
        raise LayoutError(f"{name} is placed from tub_inv, tub_tie and tub_inj, which are drawn first")
    frame = row_frame(design)
    if frame.height != ROW_HEIGHT:
        raise LayoutError(f"{name}: the routing is drawn for a row {ROW_HEIGHT} nm high, not {frame.height} nm")
    check_leaf_pins(layout, kit, ["tub_inv", "tub_tie"] + (["tub_inj"] if injected else []))
    height, cell_w = frame.height, inv.bbox().width()
    if tie.bbox().width() != cell_w or inv.bbox().height() != height or tie.bbox().height() != height:
        raise LayoutError(f"{name}: tub_tie and tub_inv must share one width and the row's height")
    # with injection in the design point both levels take tub_inj's pitch, else three cells a stage column
    pitch = cell_w + inj.bbox().width() if inj is not None else 3 * cell_w
    stages = design.stages
    last = stages - 1
    straps = stages * pitch
    width = straps + STRAP_COLUMN
    total = 2 * height
    tie_a_x, tie_b_x, gate_x = 2 * cell_w + OUT_X, 2 * cell_w + TIE_B_X, 2 * cell_w + PAD_X
    inj_y_x, inj_r_x = cell_w + OUT_X, cell_w + INJ_R_X

    def up(y: int) -> int:
        """y of the upper (mirrored) row's own frame in the level."""
        return total - y

    drawing = Drawing(kit)
    fill_lower = fill_cell(kit, design, layout, pitch - cell_w)
    fill_left = fill_cell(kit, design, layout, cell_w)
    fill_strap = fill_cell(kit, design, layout, STRAP_COLUMN)
    fill_right = fill_cell(kit, design, layout, pitch - 3 * cell_w) if pitch > 3 * cell_w else None
    for stage in range(stages):
        x0 = stage * pitch
        drawing.place(inv, x0, 0)
        drawing.place(inj if injected else fill_lower, x0 + cell_w, 0)
        drawing.place(fill_left, x0, total, mirror_x=True)
        drawing.place(inv, x0 + cell_w, total, mirror_x=True)
        drawing.place(tie, x0 + 2 * cell_w, total, mirror_x=True)
        if fill_right is not None:
            drawing.place(fill_right, x0 + 3 * cell_w, total, mirror_x=True)
    drawing.place(fill_strap, straps, 0)
    drawing.place(fill_strap, straps, total, mirror_x=True)

    # RING 1 (lower row)
    for stage in range(stages):
        x0, x1 = stage * pitch, (stage + 1) * pitch
        outputs = [x0 + OUT_X] + ([x0 + inj_y_x] if injected else [])
        if stage < last:
            y = FORWARD_Y[stage % 2]
            wire(drawing, "met2", x0 + OUT_X, y, x1 + (inj_r_x if injected else PAD_X), y, M2_W)
            # down to the next stage's A pad (and tub_inj's R)
            wire(drawing, "met2", x1 + PAD_X, y, x1 + PAD_X, BAND_Y, M2_W)
            via1(drawing, x1 + PAD_X, BAND_Y)
            if injected:
                wire(drawing, "met2", x1 + inj_r_x, y, x1 + inj_r_x, INJ_R_Y, M2_W)
                via1(drawing, x1 + inj_r_x, INJ_R_Y)
            wire(drawing, "met2", x0 + tie_a_x, y, x0 + tie_a_x, LANDING_Y, M2_VIA2[0])
            landing = LANDING_Y
        else:
            y = RETURN_Y
            wire(drawing, "met2", PAD_X, y, x0 + tie_a_x, y, M2_W)
            wire(drawing, "met2", PAD_X, BAND_Y, PAD_X, y, M2_W)
            via1(drawing, PAD_X, BAND_Y)
            if injected:
                # under the gate band to tub_inj's R, clear of its input island
                wire(drawing, "met2", PAD_X, U_Y, PAD_X, BAND_Y, M2_W)
                wire(drawing, "met2", PAD_X, U_Y, inj_r_x, U_Y, M2_W)
                wire(drawing, "met2", inj_r_x, U_Y, inj_r_x, INJ_R_Y, M2_W)
                via1(drawing, inj_r_x, INJ_R_Y)
            landing = RETURN_Y
        for x in outputs:
            via1(drawing, x, y, vertical=False)
        # the tie's A on met4 from the upper row
        stack(drawing, x0 + tie_a_x, landing)
        tie_top = up(STRIPE_END_Y) + 245
        via1(drawing, x0 + tie_a_x, tie_top)
        stack(drawing, x0 + tie_a_x, tie_top)
        wire(drawing, "met4", x0 + tie_a_x, landing, x0 + tie_a_x, tie_top, M4_W)

    # RING 2 (upper row)
    for stage in range(stages):
        x0, x1 = stage * pitch, (stage + 1) * pitch
        out_x, b_x = x0 + cell_w + OUT_X, x0 + tie_b_x
        if stage < last:
            y = up(RING2_FORWARD_Y)
            drop_x = x1 + cell_w + PAD_X
            wire(drawing, "met2", out_x, y, drop_x, y, M2_W)
        else:
            y = up(RING2_RETURN_Y)
            drop_x = cell_w + PAD_X
            wire(drawing, "met2", drop_x, y, b_x, y, M2_W)
        via1(drawing, out_x, y, vertical=False)
        wire(drawing, "met2", b_x, y, b_x, up(STRIPE_END_Y), M2_W)
        via1(drawing, b_x, up(STRIPE_END_Y))
        wire(drawing, "met2", drop_x, y, drop_x, up(BAND_Y), M2_W)
        via1(drawing, drop_x, up(BAND_Y))

        # the tie's gates: VDD straight out to its track, VSS round it over the B stripe to the outer track
        gate = x0 + gate_x
        via1(drawing, gate, up(TIE_VDD_Y))
        wire(drawing, "met2", gate, up(TIE_VDD_Y), gate, up(VDD_TRACK_Y), M2_W)
        via2(drawing, gate, up(VDD_TRACK_Y))
        via1(drawing, gate, up(BAND_Y), vertical=False)
        wire(drawing, "met2", gate, up(BAND_Y), b_x, up(BAND_Y), M2_W)
        wire(drawing, "met2", b_x, up(BAND_Y), b_x, up(VSS_TRACK_Y), M2_W)
        via2(drawing, b_x, up(VSS_TRACK_Y))

    # SUPPLIES AND RAILS
    for net, y in (("VDD", VDD_TRACK_Y), ("VSS", VSS_TRACK_Y)):
        box(drawing, "met3", 0, up(y) - M3_W // 2, width, up(y) + M3_W // 2)
        drawing.label("met3", net, width - STRAP_PITCH // 2, up(y))
    # the two rows' n-tap rows share one met1 band and one n-implant
    box(drawing, "met1", 0, frame.y_pb - 170, width, up(frame.y_pb) + 170)
    box(drawing, "nsdm", 0, frame.y_pb, width, up(frame.y_pb))
    drawing.label("met1", "PB", straps + STRAP_PITCH // 2, frame.y_pb)
    rails = {"TOP": frame.y_top + 170, "BOT": frame.y_bot + 170, "NB": frame.y_nb}
    for index, (net, y) in enumerate(rails.items()):
        x = straps + (index + 1) * STRAP_PITCH
        wire(drawing, "met2", x, y, x, up(y), M2_W)
        via1(drawing, x, y)
        via1(drawing, x, up(y))
        drawing.label("met1", net, straps + STRAP_PITCH // 2, y)
    if injected:
        # tub_inj's own tracks (VSS along the lower edge, VDD at the middle) over the full width, strapped up
        box(drawing, "met3", 0, 50, width, 380)
        box(drawing, "met3", 0, height - 380, width, height - 50)
        for index, (low, high) in enumerate(((height - 215, up(VDD_TRACK_Y)), (215, up(VSS_TRACK_Y)))):
            x = straps + (index + 4) * STRAP_PITCH
            wire(drawing, "met2", x, low, x, high, M2_W)
            via2(drawing, x, low)
            via2(drawing, x, high)

        # d_n{k}: from the lower edge under the stage column that the level below's node k drops into, to the foot
        # of the MIM plate that it drives (tub_inj of stage k + 1)
        plate_x, plate_y = plate_origin(inj)
        for k in range(1, stages + 1):
            x0 = (k % stages) * pitch
            foot_x = x0 + cell_w + plate_x + M3_W // 2      # flush with the plate's left edge
            wire(drawing, "met2", x0 + PAD_X, M2_W // 2, x0 + PAD_X, DN_Y, M2_W)
            wire(drawing, "met2", x0 + PAD_X, DN_Y, x0 + DN_VIA_X, DN_Y, M2_W)
            via2(drawing, x0 + DN_VIA_X, DN_Y, vertical=False)
            wire(drawing, "met3", x0 + DN_VIA_X, DN_Y, foot_x, DN_Y, M3_W)
            # into the plate's margin, short of the capm
            wire(drawing, "met3", foot_x, DN_Y, foot_x, plate_y + 100 - M3_W // 2, M3_W)
            drawing.label("met2", f"d_n{k}", x0 + PAD_X, M2_W)

    # NODE LABELS
    for stage in range(stages):
        x0 = stage * pitch
        y1, y2 = (FORWARD_Y[stage % 2], up(RING2_FORWARD_Y)) if stage < last else (RETURN_Y, up(RING2_RETURN_Y))
        drawing.label("met2", f"c1_n{stage + 1}", x0 + OUT_X + 600, y1)
        drawing.label("met2", f"c2_n{stage + 1}", x0 + cell_w + OUT_X + 600, y2)
    drawing.box("prBoundary.boundary", 0, 0, width, total)
    return drawing.write(layout, name)
