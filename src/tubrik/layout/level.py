"""The level cells tub_level and tub_level_inj: a level's rings with their coupling or ring 1's injection."""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from tubrik.design import Design, DesignError
from tubrik.kit import Kit, rule
from tubrik.layout.cells import (P_TAP_INSET, RAIL_H, InvGeometry, draw_inverter, draw_ring, draw_row_frame,
                                 join_p_taps, row_frame)
from tubrik.layout.draw import Drawing, nm
from tubrik.layout.injection import GRID, M3_ISLAND, M4_W, via_stack
from tubrik.layout.mos import LayoutError
from tubrik.netlist.cells import level_columns, level_mims

VIA1, VIA2 = nm(rule("via.1a")), nm(rule("via2.1a"))
M2_W = VIA1 + 2 * nm(rule("m2.4"))
# islands around a via: (across, along) the direction that takes the one-direction enclosure
M2_VIA1 = (VIA1 + 2 * nm(rule("m2.4")), VIA1 + 2 * nm(rule("m2.5")))
M2_VIA2 = (VIA2 + 2 * nm(rule("via2.4")), VIA2 + 2 * nm(rule("via2.5")))
M3_W = max(nm(rule("m3.1")), VIA2 + 2 * nm(rule("m3.4")))

# a via1 near a stripe's end: via.5a along the stripe, via.4a across it
VIA_END = VIA1 // 2 + nm(rule("via.5a"))
# least distance between the centre lines of two nodes' met2: a via island beside a wire, or two wires
ISLAND_CLEAR = M2_VIA1[1] // 2 + nm(rule("m2.2")) + M2_W // 2
WIRE_CLEAR = M2_W + nm(rule("m2.2"))

# Level tracks, as offsets from the leaf cells' pins
X_GAP = 200              # between the X pads of stages 1 and 2: m3.2 between their met3 islands
Y_LINK_BELOW_BAND = 535  # inverter 3's Y to stage 3's tub_inj, clear of tub_inj's X island in the gate band
R_ROW_ABOVE_R = 535      # stage 2's R along its row to stage 1's Y stripe
DN_VIA_ABOVE_VSS = 650   # d_n: met2 up from a row's lower edge under tub_inj's VSS track, via2 m3.2 above it
DN_IN_X = 400            # d_n's met3 into the plate, from the plate's edge nearer the ring
STRAP_PITCH = 450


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
    # an island on a horizontal leg a little longer than a wire's width turns along it: upright, it would leave a
    # notch under m2.2 beside the vertical leg
    short = M2_W < abs(x1 - x0) < WIRE_CLEAR
    via1(drawing, x0, y0, vertical=not (short and y0 == jog_y))
    via1(drawing, x1, y1, vertical=not (short and y1 == jog_y))
    path(drawing, [start, (x0, jog_y), (x1, jog_y), end])


def fill_cell(kit: Kit, design: Design, layout: db.Layout, width: int, contacts: bool = True) -> db.Cell:
    """A stretch of row frame (wells, implants, taps, rails) width nm wide, one cell a width. Without contacts it is
    a gap too narrow for its own: wells, implants, li and rails that join its neighbours', with no tap (the level's
    p-tap row runs over it)."""
    name = f"tub_row_{'fill' if contacts else 'gap'}_{width}"
    existing = layout.cell(name)
    if existing is not None:
        return existing
    drawing = Drawing(kit)
    frame = row_frame(design)
    draw_row_frame(drawing, frame, width, contacts)
    drawing.box("prBoundary.boundary", 0, 0, width, frame.height)
    return drawing.write(layout, name)


def plate_box(inj: db.Cell) -> db.Box:
    """tub_inj's MIM plate (its tub_ccap instance) in tub_inj."""
    for instance in inj.each_inst():
        if instance.cell.name == "tub_ccap":
            return instance.cell.bbox().transformed(instance.trans)
    raise LayoutError("tub_inj holds no tub_ccap instance")


def labels(layout: db.Layout, kit: Kit, name: str) -> dict:
    """A leaf cell's pin labels on met1 and met3: {text: (x, y)} nm."""
    found = {}
    for metal in ("met1", "met3"):
        index = layout.layer(*kit.layer(f"{metal}.label"))
        for shape in layout.cell(name).shapes(index).each(db.Shapes.STexts):
            found[shape.text.string] = (shape.text.x, shape.text.y)
    return found


def stripe_span(layout: db.Layout, kit: Kit, name: str, x: int, y: int) -> tuple[int, int]:
    """Lower and upper end of a leaf cell's met1 along the line x through y: a drain stripe's ends (nm)."""
    index = layout.layer(*kit.layer("met1.drawing"))
    line = db.Region(db.Box(x - 1, layout.cell(name).bbox().bottom, x + 1, layout.cell(name).bbox().top))
    for piece in (db.Region(layout.cell(name).begin_shapes_rec(index)) & line).merged().each():
        if piece.bbox().bottom <= y <= piece.bbox().top:
            return piece.bbox().bottom, piece.bbox().top
    raise LayoutError(f"{name}: no met1 at ({x}, {y}) nm, where its pin is labelled")


@dataclass
class Pins:
    """Where the level's routes meet the leaf cells: x from a cell's left edge, y in the row's own frame (nm)."""
    inv: dict            # tub_inv's labels: A (the gate band) and Y (its first drain stripe)
    tie: dict            # tub_tie's: the gate pads VDD and VSS, the stripes A and B (where tied)
    inj: dict            # tub_inj's: X, Y, R, and its supply tracks VSS and VDD
    foot_y: int          # a via on tub_inv's Y and tub_tie's A at their nfet ends
    inv_head_y: int      # a via on tub_inv's (and tub_inj's) Y at its pfet end
    tie_head_y: int      # a via on tub_tie's B at its pfet end (0 untied)


def leaf_pins(layout: db.Layout, kit: Kit, tied: bool, injected: bool) -> Pins:
    """The leaf cells' pins and the via heights on their drain stripes; refuse a cell that lacks a pin."""
    wanted = {"tub_inv": ("A", "Y")}
    if tied:
        wanted["tub_tie"] = ("VDD", "VSS", "A", "B")
    if injected:
        wanted["tub_inj"] = ("X", "Y", "R", "VSS", "VDD")
    found = {}
    for name, pins in wanted.items():
        found[name] = labels(layout, kit, name)
        missing = [pin for pin in pins if pin not in found[name]]
        if missing:
            raise LayoutError(f"{name} has no pin {', '.join(missing)}, where the level cells' routing lands")
    inv, tie = found["tub_inv"], found.get("tub_tie", {})
    if injected and found["tub_inj"]["X"][0] != inv["A"][0]:
        raise LayoutError("tub_inj's X pad stands off tub_inv's A pad, for which the gap between stages 1 and 2 "
                          "is drawn")
    y_span = stripe_span(layout, kit, "tub_inv", *inv["Y"])
    top = y_span[1]
    if injected:
        top = min(top, stripe_span(layout, kit, "tub_inj", *found["tub_inj"]["Y"])[1])
    foot = y_span[0]
    tie_head_y = 0
    if tied:
        a_span = stripe_span(layout, kit, "tub_tie", *tie["A"])
        b_span = stripe_span(layout, kit, "tub_tie", *tie["B"])
        foot = max(foot, a_span[0])
        tie_head_y = (b_span[1] - VIA_END) // 5 * 5
    # the foot on the 10 nm grid, as the rows' heights
    foot_y = -(-(foot + VIA_END) // 10) * 10
    if tied and foot_y + VIA_END > a_span[1]:
        raise LayoutError("tub_tie's A stripe is too short for a via at its nfet end")
    return Pins(inv, tie, found.get("tub_inj", {}), foot_y, (top - VIA_END) // 5 * 5, tie_head_y)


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


def clearance(name: str, what: str, distance: int, least: int):
    """Refuse a level whose leaf cells leave two nodes' met2 closer than least."""
    if distance < least:
        raise LayoutError(f"{name}: {what} lie {distance} nm apart, under the {least} nm that two nodes' met2 need")


def level_shape(name: str, design: Design, injected: bool) -> tuple[int, bool, tuple[int, ...]]:
    """The level's rings, whether they are tied, and the columns whose ring has a MIM to the next; refuse a level
    that tub_level does not draw."""
    try:
        columns = level_columns(design, injected)
    except DesignError as error:
        raise LayoutError(f"{name}: {error}") from None
    if not 2 <= columns <= 4:
        raise LayoutError(f"{name} draws 2 to 4 rings side by side, not {columns}")
    tied = "tub_tie" in design.cells
    mims = () if injected else level_mims(design)
    if injected and not tied:
        raise LayoutError(f"{name} draws ring 1's injection into a level whose rings are tied, and this design "
                          "point has no [cell.tub_tie]")
    if tied and mims:
        raise LayoutError(f"{name}: ties and MIMs between the same rings are not drawn together; the design point "
                          "has both [cell.tub_tie] and a ring topology of [cell.tub_ccap]")
    if not tied and mims != tuple(range(1, columns)):
        raise LayoutError(f"{name} draws a MIM between every pair of neighbouring rings, not between rings "
                          f"{', '.join(f'{c}-{c + 1}' for c in mims) or 'none'} of {columns}")
    return columns, tied, mims


def build_level(kit: Kit, design: Design, layout: db.Layout, injected: bool) -> db.Cell:
    """tub_level, or tub_level_inj where injected, from tub_inv, tub_tie, tub_inj and tub_ccap already in layout."""
    name = "tub_level_inj" if injected else "tub_level"
    columns, tied, mims = level_shape(name, design, injected)
    if injected:
        sizes = design.cell("tub_inj")
        if sizes["stages"] != "every" or sizes["direction"] != "up":
            raise LayoutError(f"{name} draws a tub_inj at every stage of ring 1, driven from the level below "
                              f"(stages 'every', direction 'up'), not stages {sizes['stages']!r}, direction "
                              f"{sizes['direction']!r}")
    inv, tie, inj, ccap = (layout.cell(cell) for cell in ("tub_inv", "tub_tie", "tub_inj", "tub_ccap"))
    if inv is None or (tied and tie is None) or (injected and inj is None) or (mims and ccap is None):
        raise LayoutError(f"{name} is placed from tub_inv and the coupling cells (tub_tie, tub_inj, tub_ccap), "
                          "which are drawn first")
    stages = design.stages
    if stages != 3:
        raise LayoutError(f"{name} routes the coupling and injection of a three-stage ring, not of {stages} stages")
    frame = row_frame(design)
    height, cell_w = frame.height, inv.bbox().width()
    narrowest = cell_w
    if tied:
        narrowest = tie.bbox().width()
        if narrowest > cell_w or inv.bbox().height() != height or tie.bbox().height() != height:
            raise LayoutError(f"{name}: tub_tie must be no wider than tub_inv, and both the row's height")
    pins = leaf_pins(layout, kit, tied, injected)
    _, geometry = draw_inverter(kit, design)
    (a_x, band_y), (y_x, _) = pins.inv["A"], pins.inv["Y"]
    clearance(name, "a coupling's hop at tub_inv's pfet end and the ring's return track", pins.inv_head_y -
              geometry.y_pfet, ISLAND_CLEAR)

    drawing = Drawing(kit)
    if injected:
        # rows from the bottom: tub_inj, ring 1, ties, ring 2
        rows = Rows(drawing, height, [False, True, False, True])
        ring_rows, coupling_rows = {1: 1, 2: 3}, {1: 2}
        inj_w = inj.bbox().width()
        x_ring = inj_w - cell_w
        content = x_ring + stages * cell_w + inj_w
    else:
        # rows from the bottom: ring `columns`, its coupling to the ring above, ..., ring 1 at the top
        rows = Rows(drawing, height, [row % 2 == 1 for row in range(2 * columns - 1)])
        ring_rows = {column: 2 * (columns - column) for column in range(1, columns + 1)}
        coupling_rows = {column: 2 * (columns - column) - 1 for column in range(1, columns)}
        x_ring, content = 0, stages * cell_w
    mim_row = None
    if mims:
        mim_row = MimRow.of(ccap, stages)
        # node 2 over MIM 2: the outer nodes run out to MIMs 1 and 3 on either side, so no two routes cross
        x_ring = mim_row.centre(2) - cell_w - y_x
        x_ring = max(0, x_ring - x_ring % 10)
        content = max(mim_row.width, x_ring + stages * cell_w)
        content += -content % 10
    strap_nets = ("TOP", "BOT", "NB", "PB") + (("VDD", "VSS") if tied else ())
    strap_column = (len(strap_nets) + 1) * STRAP_PITCH
    width = content + strap_column

    def column(stage: int) -> int:
        """x of stage's inverter column (stage from 1)."""
        return x_ring + (stage - 1) * cell_w

    # RINGS AND THEIR COUPLING
    for ring, row in ring_rows.items():
        draw_ring(drawing, inv, geometry, stages, x_ring, rows.y(row, 0), rows.mirrored[row])
        rows.spans[row].append((x_ring, x_ring + stages * cell_w))
    tracks = {"VDD": [], "VSS": []}
    for upper, tie_row in coupling_rows.items():
        if tied:
            tie_rings(drawing, rows, tie, pins, column, stages, width, tracks, tie_row,
                      {upper: ring_rows[upper], upper + 1: ring_rows[upper + 1]})
        else:
            mim_row.couple(name, drawing, rows, pins, ccap, column, tie_row, ring_rows[upper],
                           ring_rows[upper + 1])

    # row frame where no cell stands: full fill cells where they are as wide as the narrowest row cell
    def filler(fill_w: int) -> db.Cell:
        return fill_cell(kit, design, layout, fill_w, contacts=fill_w >= narrowest)

    if injected:
        inject(name, drawing, rows, inj, pins, geometry, x_ring, cell_w, width, tracks)
    rows.fill(content, filler)
    strap = fill_cell(kit, design, layout, strap_column)
    for row in range(len(rows.mirrored)):
        rows.place(strap, row, content)

    # SUPPLIES AND RAILS
    for net, centres in tracks.items():
        if centres:
            drawing.label("met3", net, content + STRAP_PITCH // 2, centres[0])
    # each row's p-taps one diffusion over its cells and the gaps between them; mirrored neighbours share their
    # tap rows, the n-tap rows one n-implant, the p-tap rows one diffusion
    for row in range(len(rows.mirrored)):
        join_p_taps(drawing, frame, width, lambda frame_y, row=row: rows.y(row, frame_y))
    rails = {"TOP": [], "BOT": [], "NB": [], "PB": []}
    for row in range(len(rows.mirrored)):
        for net, y in (("TOP", frame.y_top + RAIL_H // 2), ("BOT", frame.y_bot + RAIL_H // 2), ("NB", frame.y_nb),
                       ("PB", frame.y_pb)):
            rails[net].append(rows.y(row, y))
    for row in range(1, len(rows.mirrored)):
        edge = row * height
        if rows.y(row, height) == edge and rows.y(row - 1, height) == edge:
            box(drawing, "nsdm", 0, rows.y(row - 1, frame.y_pb), width, rows.y(row, frame.y_pb))
        elif rows.y(row, 0) == edge and rows.y(row - 1, 0) == edge:
            box(drawing, "tap", P_TAP_INSET, edge - nm(rule("psd.5a")), width - P_TAP_INSET, edge + nm(rule("psd.5a")))
    for index, net in enumerate(strap_nets):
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
            x = (column(stage) + y_x + column(stage + 1) + a_x) // 2
            drawing.label("met2", f"c{ring}_n{stage}", x, rows.y(row, band_y))
        drawing.label("met2", f"c{ring}_n{stages}", (column(1) + a_x + column(stages) + y_x) // 2,
                      rows.y(row, geometry.y_pfet))
    drawing.box("prBoundary.boundary", 0, 0, width, len(rows.mirrored) * height)
    return drawing.write(layout, name)


def tie_rings(drawing: Drawing, rows: Rows, tie: db.Cell, pins: Pins, column, stages: int, width: int,
              tracks: dict, tie_row: int, ring_rows: dict):
    """Tie k in the column of inverter k between the two rings of ring_rows ({ring: row}), its gates on the row's
    VDD and VSS tracks (their centres added to tracks)."""
    y_x = pins.inv["Y"][0]
    for stage in range(1, stages + 1):
        rows.place(tie, tie_row, column(stage))

    # a tie's A and B to its inverters' drain stripes, by their nfet ends across the shared p-tap row (the upper
    # ring, the shorter hop) and by their pfet ends across the shared n-tap row (the lower); each hop runs across
    # the tap row at the tie's stripe and along the inverter's row to its drain stripe
    for stage in range(1, stages + 1):
        x0 = column(stage)
        for row in ring_rows.values():
            if rows.y(row, 0) == rows.y(tie_row, 0):
                start = (x0 + pins.tie["A"][0], rows.y(tie_row, pins.foot_y))
                end = (x0 + y_x, rows.y(row, pins.foot_y))
            else:
                start = (x0 + pins.tie["B"][0], rows.y(tie_row, pins.tie_head_y))
                end = (x0 + y_x, rows.y(row, pins.inv_head_y))
            hop(drawing, start, end, end[1])

    # the ties' gates: a via stack on each pad under a met3 track along the row, which crosses the ties' stripes
    # on met3 and leaves met2 to the hops
    for net in ("VDD", "VSS"):
        tracks[net].append(rows.y(tie_row, pins.tie[net][1]))
        gate_x, pad_y = pins.tie[net]
        for stage in range(1, stages + 1):
            via1(drawing, column(stage) + gate_x, rows.y(tie_row, pad_y))
            via2(drawing, column(stage) + gate_x, rows.y(tie_row, pad_y))
        track(drawing, column(1), width, tracks[net][-1])


@dataclass
class MimRow:
    """The MIMs of a coupling row side by side, MIM k's plate at k - 1 pitches from the level's left edge (nm)."""
    plate: int
    capm: int
    pitch: int
    count: int

    @classmethod
    def of(cls, ccap: db.Cell, count: int) -> MimRow:
        plate = ccap.bbox().width()
        # plates apart by capm.11 from each other's MIM, which also keeps KLayout's capm.2b between plates
        pitch = plate + nm(rule("capm.11")) - nm(rule("capm.3"))
        pitch += -pitch % 10
        return cls(plate, plate - 2 * nm(rule("capm.3")), pitch, count)

    @property
    def width(self) -> int:
        return (self.count - 1) * self.pitch + self.plate

    def left(self, stage: int) -> int:
        return (stage - 1) * self.pitch

    def centre(self, stage: int) -> int:
        return self.left(stage) + self.plate // 2

    def couple(self, name: str, drawing: Drawing, rows: Rows, pins: Pins, ccap: db.Cell, column, row: int,
               upper_row: int, lower_row: int):
        """MIM k over the coupling row between the rings of upper_row and lower_row: its top plate on the upper
        ring's node k by a via stack on the drain stripe's nfet end and met4, its bottom plate on the lower ring's
        by met2 from the stripe's pfet end to a via2 under the plate."""
        if rows.y(upper_row, 0) != rows.y(row, 0) or rows.y(lower_row, rows.height) != rows.y(row, rows.height):
            raise LayoutError(f"{name}: a MIM row must share its p-tap row with the ring above, its n-tap row with "
                              "the ring below")
        y_x = pins.inv["Y"][0]
        margin = nm(rule("capm.3"))
        foot_y = rows.y(upper_row, pins.foot_y)
        head_y = rows.y(lower_row, pins.inv_head_y)
        # the MIM as high as capm.11 lets it stand under the via stacks' met3 islands
        capm_top = foot_y - M3_ISLAND // 2 - nm(rule("capm.11"))
        capm_top -= capm_top % GRID
        plate_y0 = capm_top + margin - self.plate
        via2_y = plate_y0 - M3_W // 2
        clearance(name, "a MIM's bottom plate via and the drain stripe's via below it", via2_y - head_y,
                  ISLAND_CLEAR)
        spans = {"met2": [], "met4": []}
        for stage in range(1, self.count + 1):
            x_node = column(stage) + y_x
            left = self.left(stage)
            drawing.place(ccap, left, plate_y0)
            # top plate: met4 along the upper ring's foot to above the MIM, then down onto its top plate
            via_stack(drawing, x_node, foot_y)
            x_top = self.centre(stage)
            wire(drawing, "met4", x_node, foot_y, x_top, foot_y, M4_W)
            wire(drawing, "met4", x_top, foot_y, x_top, capm_top - M4_W, M4_W)
            spans["met4"].append((min(x_node, x_top) - M4_W // 2, max(x_node, x_top) + M4_W // 2))
            # bottom plate: met2 up from the lower ring's pfet end, along under the plate's edge to a via2 whose
            # met3 runs into the plate's margin
            x_bottom = min(max(x_node, left + M3_W // 2), left + self.plate - M3_W // 2)
            via1(drawing, x_node, head_y)
            path(drawing, [(x_node, head_y), (x_node, via2_y), (x_bottom, via2_y)])
            via2(drawing, x_bottom, via2_y, vertical=x_bottom == x_node)
            box(drawing, "met3", x_bottom - M3_W // 2, via2_y - M3_W // 2, x_bottom + M3_W // 2,
                plate_y0 + margin // 2)
            half = max(M2_VIA2[1], M2_W) // 2
            spans["met2"].append((min(x_node, x_bottom) - half, max(x_node, x_bottom) + half))
        # routes of one row, each along its own stretch
        for metal, spacing in (("met2", nm(rule("m2.2"))), ("met4", nm(rule("m4.2")))):
            ordered = sorted(spans[metal])
            for (_, right), (left, _) in zip(ordered, ordered[1:]):
                clearance(name, f"two MIMs' routes on {metal}", left - right, spacing)


def inject(name: str, drawing: Drawing, rows: Rows, inj: db.Cell, pins: Pins, geometry: InvGeometry, x_ring: int,
           cell_w: int, width: int, tracks: dict):
    """Ring 1's tub_inj cells (rows 0 and 1), their Y, R and d_n routes, and their supply tracks into tracks.

    Stage 3's tub_inj stands beside inverter 3 in ring 1's row, stages 1 (turned about its y axis) and 2 under
    inverters 1 and 2, so that no node's met2 crosses another node's.
    """
    inj_w = inj.bbox().width()
    x1, x2, x3 = x_ring, x_ring + cell_w, x_ring + 2 * cell_w
    plate = plate_box(inj)
    (a_x, band_y), (y_x, _) = pins.inv["A"], pins.inv["Y"]
    inj_y_x = pins.inj["Y"][0]
    r_x, r_y = pins.inj["R"]
    head_y = pins.inv_head_y
    r_row_y = r_y + R_ROW_ABOVE_R
    y_link_y = band_y - Y_LINK_BELOW_BAND
    clearance(name, "stage 3's R along tub_inj's DC pfet and ring 1's return track", geometry.y_pfet - r_y,
              WIRE_CLEAR)
    clearance(name, "stage 2's R along its row and stage 2's Y at the pfet end", head_y - r_row_y, ISLAND_CLEAR)
    if y_link_y < pins.foot_y:
        raise LayoutError(f"{name}: inverter 3's Y link at {y_link_y} nm falls under its drain stripe's foot")

    # stage 1 turned under inverter 1 (its X end at inverter 2's column), stage 2 under inverter 2 past the X gap,
    # stage 3 beside inverter 3 in ring 1's row
    rows.place(inj, 0, x2 - inj_w, turned=True)
    x_inj2, x_inj3 = x2 + X_GAP, x3 + cell_w
    rows.place(inj, 0, x_inj2)
    rows.place(inj, 1, x_inj3)
    y0 = rows.y(0, rows.height)
    if rows.y(1, rows.height) != y0:
        raise LayoutError(f"{name}: the tub_inj row must share its n-tap row with ring 1's")

    def turned(x: int) -> int:
        """x of stage 1's tub_inj, from its cell's left edge."""
        return x2 - x

    # Y of stages 1 and 2 up to their inverters' drain stripes by their pfet ends, across at the tub_inj's own:
    # over its X gate, not over the ring inverter's gate (the node before) nor along the shared tap row's track
    for inj_x, out_x in ((turned(inj_y_x), x1 + y_x), (x_inj2 + inj_y_x, x2 + y_x)):
        hop(drawing, (inj_x, rows.y(0, head_y)), (out_x, rows.y(1, head_y)), rows.y(0, head_y))
    # stage 1's R (ring 1's last node) up beside it to the start of the ring's return track
    r1 = (turned(r_x), rows.y(0, r_y))
    via1(drawing, *r1)
    path(drawing, [r1, (r1[0], rows.y(1, geometry.y_pfet)), (x1 + a_x, rows.y(1, geometry.y_pfet))])
    # stage 2's R (node 1) along its row to stage 1's Y stripe
    r2 = (x_inj2 + r_x, rows.y(0, r_y))
    hop(drawing, r2, (turned(inj_y_x), rows.y(0, r_row_y)), rows.y(0, r_row_y))
    # stage 3 in ring 1's row: Y from inverter 3's drain stripe, R over both drain stripes to inverter 3's A pad
    hop(drawing, (x3 + y_x, rows.y(1, y_link_y)), (x_inj3 + inj_y_x, rows.y(1, y_link_y)), rows.y(1, y_link_y))
    r3 = (x_inj3 + r_x, rows.y(1, r_y))
    via1(drawing, *r3)
    path(drawing, [r3, (x3 + a_x, r3[1]), (x3 + a_x, rows.y(1, band_y))])

    # tub_inj's tracks on to the straps, not over the ring: VSS along each row's p-tap edge; VDD bridged between
    # stages 1 and 2 and merged with stage 3's where rows 0 and 1 both hold tub_inj cells
    inj_vss_y, inj_vdd_y = pins.inj["VSS"][1], pins.inj["VDD"][1]
    end_2 = x_inj2 + inj_w
    vss_0, vss_1, vdd_0 = rows.y(0, inj_vss_y), rows.y(1, inj_vss_y), rows.y(0, inj_vdd_y)
    track(drawing, end_2, width, vss_0)
    track(drawing, x_inj3 + inj_w, width, vss_1)
    track(drawing, x2, x_inj2, vss_0)
    track(drawing, x2, x_inj2, vdd_0)
    box(drawing, "met3", x_inj3, rows.y(0, inj_vdd_y - M3_W // 2), width, rows.y(1, inj_vdd_y - M3_W // 2))
    tracks["VSS"] += [vss_0, vss_1]
    tracks["VDD"].append(y0)

    # d_n{k} drives stage k + 1: met2 up from the lower edge under the supply tracks to a via2, met3 on into the
    # plate's margin (short of the MIM), at the plate's edge nearer the ring
    reach = nm(rule("capm.3")) - 40
    via_y = inj_vss_y + DN_VIA_ABOVE_VSS
    # stage 3's plate stands in ring 1's row: d_n2 up past stage 2's plate, not under it, and into stage 3's
    dn2_x = max(x_inj2 + plate.right + 2 * M2_W, x_inj3 + plate.left + DN_IN_X)
    if dn2_x > x_inj3 + plate.right - DN_IN_X:
        raise LayoutError(f"{name}: stage 3's plate does not reach past stage 2's")
    ends = {3: (turned(plate.left) - DN_IN_X, via_y, rows.y(0, plate.bottom + reach)),
            1: (x_inj2 + plate.left + DN_IN_X, via_y, rows.y(0, plate.bottom + reach)),
            2: (dn2_x, y0 + via_y, rows.y(1, plate.top - reach))}
    for k, (x, dn_via_y, foot_y) in ends.items():
        path(drawing, [(x, M2_W // 2), (x, dn_via_y)])
        via2(drawing, x, dn_via_y)
        wire(drawing, "met3", x, dn_via_y, x, foot_y - M3_W // 2, M3_W)
        drawing.label("met2", f"d_n{k}", x, M2_W)
