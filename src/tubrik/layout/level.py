"""The level cells tub_level and tub_level_inj: a level's two rings, their ties, and in tub_level_inj ring 1's
injection.

Rows mirrored on their neighbours so that they share tap rows. Each ring is drawn as tub_ring draws it, and the row
between the rings holds tie k in the column of inverter k of both rings, so that a tie's A and B reach the two
drain stripes by one hop across a tap row each. tub_level has ring 1 in its top row, towards the injected level
above; tub_level_inj has ring 1 above a row of tub_inj cells on the side of the level below. Stage 3's tub_inj
stands beside inverter 3 in ring 1's row, stages 1 (turned about its y axis) and 2 under inverters 1 and 2, so
that no node's met2 crosses another node's. A column at the right holds the straps of the rails and supply tracks.
"""
from __future__ import annotations

import klayout.db as db

from tubrik.design import Design
from tubrik.kit import Kit, rule
from tubrik.layout.cells import draw_inverter, draw_ring, draw_row_frame, row_frame
from tubrik.layout.draw import Drawing, nm
from tubrik.layout.mos import LayoutError

VIA1, VIA2 = nm(rule("via.1a")), nm(rule("via2.1a"))
M2_W = VIA1 + 2 * nm(rule("m2.4"))
# islands around a via: (across, along) the direction that takes the one-direction enclosure
M2_VIA1 = (VIA1 + 2 * nm(rule("m2.4")), VIA1 + 2 * nm(rule("m2.5")))
M2_VIA2 = (VIA2 + 2 * nm(rule("via2.4")), VIA2 + 2 * nm(rule("via2.5")))
M3_W = max(nm(rule("m3.1")), VIA2 + 2 * nm(rule("m3.4")))

# Pins of the leaf cells, x from the left of the cell and y in the row's own frame (nm)
PAD_X = 210              # tub_inv's A pad, tub_tie's gate pads, tub_inj's X pad
OUT_X = 1070             # tub_inv's and tub_inj's drain stripe (Y), tub_tie's A stripe
TIE_B_X = 640
INJ_R_X = 1710           # tub_inj's DC pfet source (R)
BAND_Y = 2635            # the gate band: A pads, the tie's VSS pad
INJ_R_Y = 3165
TIE_VDD_Y = 1895
ROW_HEIGHT = 6510
# where a via lands on a drain stripe: its nfet end (inverter and tie alike), the inverter's pfet end, the tie's
FOOT_Y = 1440
INV_HEAD_Y = 4990
TIE_HEAD_Y = 3165

# Level tracks in a row's own frame
INJ_VSS_Y, INJ_VDD_Y = 215, 6295     # tub_inj's own met3 tracks
Y_LINK_Y = 2100          # inverter 3's Y to stage 3's tub_inj in one row, clear of the tie's hop at the nfet end
R_ROW_Y = 3700           # stage 2's R along its row to stage 1's Y stripe (tub_inj's frame)
X_GAP = 200              # between the X pads of stages 1 and 2: m3.2 between their met3 islands
DN_VIA_Y = 865           # d_n: met2 up from a row's lower edge under its supply track, via2 above it
DN_IN_X = 400            # d_n's met3 into the plate, from the plate's edge nearer the ring
STRAP_PITCH = 450
STRAP_NETS = ("TOP", "BOT", "NB", "PB", "VDD", "VSS")
STRAP_COLUMN = (len(STRAP_NETS) + 1) * STRAP_PITCH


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
    """via2 with its met2 island and a met3 square."""
    square(drawing, "via2", x, y, VIA2)
    island(drawing, "met2", x, y, M2_VIA2, vertical)
    square(drawing, "met3", x, y, M3_W)


def track(drawing: Drawing, x0: int, x1: int, y: int):
    """A met3 supply track between x0 and x1, centred on y."""
    box(drawing, "met3", x0, y - M3_W // 2, x1, y + M3_W // 2)


def path(drawing: Drawing, points: list[tuple[int, int]]):
    """met2 through points, each leg along x or y."""
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        wire(drawing, "met2", x0, y0, x1, y1, M2_W)


def hop(drawing: Drawing, start: tuple[int, int], end: tuple[int, int], jog_y: int):
    """A node's met2 from one stripe's via to another's: up or down at the start's x, across at jog_y."""
    (x0, y0), (x1, y1) = start, end
    via1(drawing, x0, y0)
    via1(drawing, x1, y1)
    path(drawing, [start, (x0, jog_y), (x1, jog_y), end])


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


def gap_cell(kit: Kit, design: Design, layout: db.Layout, width: int) -> db.Cell:
    """A row frame too narrow for its own contacts: wells, implants, the p-tap, li and rails that join its
    neighbours' (their n-taps stop short of their edges, so the gap holds none)."""
    name = f"tub_row_gap_{width}"
    existing = layout.cell(name)
    if existing is not None:
        return existing
    drawing = Drawing(kit)
    frame = row_frame(design)
    draw_row_frame(drawing, frame, width)
    for layer in ("licon1.drawing", "mcon.drawing"):
        drawing.regions.pop(layer, None)
    drawing.regions["tap.drawing"] &= db.Region(db.Box(0, 0, width, frame.height // 2))
    drawing.box("prBoundary.boundary", 0, 0, width, frame.height)
    return drawing.write(layout, name)


def plate_box(inj: db.Cell) -> db.Box:
    """tub_inj's MIM plate (its tub_ccap instance) in tub_inj."""
    for instance in inj.each_inst():
        if instance.cell.name == "tub_ccap":
            return instance.cell.bbox().transformed(instance.trans)
    raise LayoutError("tub_inj holds no tub_ccap instance")


# where the routing above expects each leaf cell's labels: {cell: {label: (x, y)}}, y None where any height does
EXPECTED_LABELS = {"tub_inv": {"A": (PAD_X, BAND_Y), "Y": (OUT_X, None)},
                   "tub_tie": {"VDD": (PAD_X, TIE_VDD_Y), "VSS": (PAD_X, BAND_Y), "B": (TIE_B_X, None),
                               "A": (OUT_X, None)},
                   "tub_inj": {"X": (PAD_X, BAND_Y), "Y": (OUT_X, None), "R": (INJ_R_X, INJ_R_Y)}}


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


class Rows:
    """Row cells placed in rows of one height, row r mirrored where mirrored[r], and the level's y of a point in a
    row's own frame."""

    def __init__(self, drawing: Drawing, height: int, mirrored: list[bool]):
        self.drawing, self.height, self.mirrored = drawing, height, mirrored
        self.spans: list[list[tuple[int, int]]] = [[] for _ in mirrored]

    def y(self, row: int, y: int) -> int:
        return (row + 1) * self.height - y if self.mirrored[row] else row * self.height + y

    def place(self, cell: db.Cell, row: int, x: int, turned: bool = False):
        """cell with its left edge at x; turned: about its own y axis, so its right end comes first."""
        width = cell.bbox().width()
        y = (row + 1) * self.height if self.mirrored[row] else row * self.height
        self.drawing.place(cell, x + width if turned else x, y, mirror_x=self.mirrored[row], mirror_y=turned)
        self.spans[row].append((x, x + width))

    def fill(self, width: int, cells):
        """Fill every stretch of every row that no cell covers, up to width."""
        for row, spans in enumerate(self.spans):
            edge = 0
            for x0, x1 in sorted(spans) + [(width, width)]:
                if x0 < edge:
                    raise LayoutError(f"row {row}: cells overlap at x {x0} nm")
                if x0 > edge:
                    self.place(cells(x0 - edge), row, edge)
                edge = max(edge, x1)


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
    stages = design.stages
    if injected and stages != 3:
        raise LayoutError(f"{name} places the injection of a three-stage ring, not of {stages} stages")
    _, geometry = draw_inverter(kit, design)

    drawing = Drawing(kit)
    if injected:
        # rows from the bottom: tub_inj, ring 1, ties, ring 2
        rows = Rows(drawing, height, [False, True, False, True])
        ring_rows, tie_row = {1: 1, 2: 3}, 2
        inj_w = inj.bbox().width()
        x_ring = inj_w - cell_w
    else:
        # rows from the bottom: ring 2, ties, ring 1
        rows = Rows(drawing, height, [False, True, False])
        ring_rows, tie_row = {1: 2, 2: 0}, 1
        x_ring = 0
    content = x_ring + stages * cell_w
    if injected:
        content += inj_w
    width = content + STRAP_COLUMN

    def column(stage: int) -> int:
        """x of stage's inverter column (stage from 1)."""
        return x_ring + (stage - 1) * cell_w

    # RINGS AND TIES
    for ring, row in ring_rows.items():
        draw_ring(drawing, inv, geometry, stages, x_ring, rows.y(row, 0), rows.mirrored[row])
        rows.spans[row].append((x_ring, x_ring + stages * cell_w))
    for stage in range(1, stages + 1):
        rows.place(tie, tie_row, column(stage))

    # a tie's A and B to its inverters' drain stripes, by their nfet ends across the shared p-tap row (ring 1, the
    # shorter hop) and by their pfet ends across the shared n-tap row (ring 2); A stands over the drain stripe, B
    # one stripe pitch to its left
    for stage in range(1, stages + 1):
        x0 = column(stage)
        for ring, row in ring_rows.items():
            stripe_x = x0 + (OUT_X if ring == 1 else TIE_B_X)
            if rows.y(row, 0) == rows.y(tie_row, 0):
                start, end = (stripe_x, rows.y(tie_row, FOOT_Y)), (x0 + OUT_X, rows.y(row, FOOT_Y))
            else:
                start, end = (stripe_x, rows.y(tie_row, TIE_HEAD_Y)), (x0 + OUT_X, rows.y(row, INV_HEAD_Y))
            hop(drawing, start, end, end[1])

    # the ties' gates: a via stack on each pad under a met3 track along the row, which crosses the ties' stripes
    # on met3 and leaves met2 to the hops
    tracks = {"VDD": [rows.y(tie_row, TIE_VDD_Y)], "VSS": [rows.y(tie_row, BAND_Y)]}
    for stage in range(1, stages + 1):
        gate = column(stage) + PAD_X
        for pad_y in (TIE_VDD_Y, BAND_Y):
            via1(drawing, gate, rows.y(tie_row, pad_y))
            via2(drawing, gate, rows.y(tie_row, pad_y))
    for centres in tracks.values():
        track(drawing, column(1), width, centres[0])

    if injected:
        inject(drawing, rows, inj, x_ring, cell_w, geometry.y_pfet, width, tracks)
        rows.fill(content, lambda w: fill_cell(kit, design, layout, w) if w >= cell_w else
                  gap_cell(kit, design, layout, w))
    else:
        rows.fill(content, lambda w: fill_cell(kit, design, layout, w))
    strap = fill_cell(kit, design, layout, STRAP_COLUMN)
    for row in range(len(rows.mirrored)):
        rows.place(strap, row, content)

    # SUPPLIES AND RAILS
    for net, centres in tracks.items():
        drawing.label("met3", net, content + STRAP_PITCH // 2, centres[0])
    # mirrored neighbours share their tap rows: the n-tap rows one n-implant, the p-tap rows one diffusion
    rails = {"TOP": [], "BOT": [], "NB": [], "PB": []}
    for row in range(len(rows.mirrored)):
        for net, y in (("TOP", frame.y_top + 170), ("BOT", frame.y_bot + 170), ("NB", frame.y_nb),
                       ("PB", frame.y_pb)):
            rails[net].append(rows.y(row, y))
    for row in range(1, len(rows.mirrored)):
        edge = row * height
        if rows.y(row, height) == edge and rows.y(row - 1, height) == edge:
            box(drawing, "nsdm", 0, rows.y(row - 1, frame.y_pb), width, rows.y(row, frame.y_pb))
        elif rows.y(row, 0) == edge and rows.y(row - 1, 0) == edge:
            box(drawing, "tap", 0, edge - nm(rule("psd.5a")), width, edge + nm(rule("psd.5a")))
    for index, net in enumerate(STRAP_NETS):
        x = content + (index + 1) * STRAP_PITCH
        centres = rails.get(net) or tracks[net]
        if len(centres) > 1:
            wire(drawing, "met2", x, min(centres), x, max(centres), M2_W)
            for y in centres:
                (via1 if net in rails else via2)(drawing, x, y)
        if net in rails:
            drawing.label("met1", net, content + STRAP_PITCH // 2, centres[0])

    # NODE LABELS
    for ring, row in ring_rows.items():
        for stage in range(1, stages):
            x = (column(stage) + OUT_X + column(stage + 1) + PAD_X) // 2
            drawing.label("met2", f"c{ring}_n{stage}", x, rows.y(row, geometry.y_band))
        drawing.label("met2", f"c{ring}_n{stages}", (column(1) + PAD_X + column(stages) + OUT_X) // 2,
                      rows.y(row, geometry.y_pfet))
    drawing.box("prBoundary.boundary", 0, 0, width, len(rows.mirrored) * height)
    return drawing.write(layout, name)


def inject(drawing: Drawing, rows: Rows, inj: db.Cell, x_ring: int, cell_w: int, y_return: int, width: int,
           tracks: dict):
    """Ring 1's tub_inj cells (rows 0 and 1), their Y, R and d_n routes, and their supply tracks into tracks."""
    inj_w = inj.bbox().width()
    x1, x2, x3 = x_ring, x_ring + cell_w, x_ring + 2 * cell_w
    plate = plate_box(inj)

    # stage 1 turned under inverter 1 (its X end at inverter 2's column), stage 2 under inverter 2 past the X gap,
    # stage 3 beside inverter 3 in ring 1's row
    rows.place(inj, 0, x2 - inj_w, turned=True)
    x_inj2, x_inj3 = x2 + X_GAP, x3 + cell_w
    rows.place(inj, 0, x_inj2)
    rows.place(inj, 1, x_inj3)
    y0 = rows.y(0, rows.height)
    if rows.y(1, rows.height) != y0:
        raise LayoutError("tub_level_inj: the tub_inj row must share its n-tap row with ring 1's")

    def turned(x: int) -> int:
        """x of stage 1's tub_inj, from its cell's left edge."""
        return x2 - x

    # Y of stages 1 and 2 up to their inverters' drain stripes by their pfet ends, across at the tub_inj's own:
    # over its X gate, not over the ring inverter's gate (the node before) nor along the shared tap row's track
    for inj_x, out_x in ((turned(OUT_X), x1 + OUT_X), (x_inj2 + OUT_X, x2 + OUT_X)):
        hop(drawing, (inj_x, rows.y(0, INV_HEAD_Y)), (out_x, rows.y(1, INV_HEAD_Y)), rows.y(0, INV_HEAD_Y))
    # stage 1's R (ring 1's last node) up beside it to the start of the ring's return track
    r1 = (turned(INJ_R_X), rows.y(0, INJ_R_Y))
    via1(drawing, *r1)
    path(drawing, [r1, (r1[0], rows.y(1, y_return)), (x1 + PAD_X, rows.y(1, y_return))])
    # stage 2's R (node 1) along its row to stage 1's Y stripe
    r2 = (x_inj2 + INJ_R_X, rows.y(0, INJ_R_Y))
    hop(drawing, r2, (turned(OUT_X), rows.y(0, R_ROW_Y)), rows.y(0, R_ROW_Y))
    # stage 3 in ring 1's row: Y from inverter 3's drain stripe, R over both drain stripes to inverter 3's A pad
    hop(drawing, (x3 + OUT_X, rows.y(1, Y_LINK_Y)), (x_inj3 + OUT_X, rows.y(1, Y_LINK_Y)), rows.y(1, Y_LINK_Y))
    r3 = (x_inj3 + INJ_R_X, rows.y(1, INJ_R_Y))
    via1(drawing, *r3)
    path(drawing, [r3, (x3 + PAD_X, r3[1]), (x3 + PAD_X, rows.y(1, BAND_Y))])

    # tub_inj's tracks on to the straps, not over the ring: VSS along each row's p-tap edge; VDD bridged between
    # stages 1 and 2 and merged with stage 3's where rows 0 and 1 both hold tub_inj cells
    end_2 = x_inj2 + inj_w
    vss_0, vss_1, vdd_0 = rows.y(0, INJ_VSS_Y), rows.y(1, INJ_VSS_Y), rows.y(0, INJ_VDD_Y)
    track(drawing, end_2, width, vss_0)
    track(drawing, x_inj3 + inj_w, width, vss_1)
    track(drawing, x2, x_inj2, vss_0)
    track(drawing, x2, x_inj2, vdd_0)
    box(drawing, "met3", x_inj3, rows.y(0, INJ_VDD_Y - M3_W // 2), width, rows.y(1, INJ_VDD_Y - M3_W // 2))
    tracks["VSS"] += [vss_0, vss_1]
    tracks["VDD"].append(y0)

    # d_n{k} drives stage k + 1: met2 up from the lower edge under the supply tracks to a via2, met3 on into the
    # plate's margin (short of the MIM), at the plate's edge nearer the ring
    reach = nm(rule("capm.3")) - 40
    ends = {3: (turned(plate.left) - DN_IN_X, DN_VIA_Y, rows.y(0, plate.bottom + reach)),
            1: (x_inj2 + plate.left + DN_IN_X, DN_VIA_Y, rows.y(0, plate.bottom + reach)),
            # stage 3's plate stands in ring 1's row: up past stage 2's plate, not under it
            2: (x_inj2 + plate.right + 2 * M2_W, y0 + DN_VIA_Y, rows.y(1, plate.top - reach))}
    if ends[2][0] > x_inj3 + plate.right - M3_W:
        raise LayoutError("tub_level_inj: stage 3's plate does not reach past stage 2's")
    for k, (x, via_y, foot_y) in ends.items():
        path(drawing, [(x, M2_W // 2), (x, via_y)])
        via2(drawing, x, via_y)
        wire(drawing, "met3", x, via_y, x, foot_y - M3_W // 2, M3_W)
        drawing.label("met2", f"d_n{k}", x, M2_W)

