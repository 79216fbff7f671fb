"""psd.5a and nsd.5a, the implants' enclosure of diffusion and tap, which the kit's KLayout deck does not check."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from tubrik.kit import Kit, rule
from tubrik.layout.draw import DBU_UM, nm
from tubrik.layout.mos import LayoutError

IMPLANTS = (("psd.5a", "psdm.drawing"), ("nsd.5a", "nsdm.drawing"))


def implant_misses(path: Path, cell: str, kit: Kit) -> list[tuple[str, float, float]]:
    """Each stretch where the cell's diffusion or tap under an implant comes closer to the implant's edge than the
    rule allows: (rule, x um, y um) at the centre of the stretch that the implant leaves uncovered. Diffusion or
    tap under neither implant is a miss of both rules, at its own centre.

    The cell is judged alone and flat, so an edge that a neighbour would cover counts. Every edge counts: butted
    taps, which the rules exempt, are not drawn here. A cell with no diffusion or tap is refused.
    """
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable layout: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise LayoutError(f"{path} holds no cell {cell}")

    def region(layer: str) -> db.Region:
        index = layout.find_layer(*kit.layer(layer))
        if index is None:
            return db.Region()
        # shapes in nm whatever the file's database unit
        return db.Region(top.begin_shapes_rec(index)).transformed(db.ICplxTrans(layout.dbu / DBU_UM)).merged()

    active = (region("diff.drawing") + region("tap.drawing")).merged()
    if active.is_empty():
        raise LayoutError(f"{cell} in {path} has no diffusion or tap to judge")
    misses = []

    def add(name: str, pieces: db.Region):
        for piece in pieces.merged().each():
            box = piece.bbox()
            misses.append((name, round((box.left + box.right) / 2 * DBU_UM, 4),
                           round((box.bottom + box.top) / 2 * DBU_UM, 4)))

    bare = active
    for name, layer in IMPLANTS:
        implant = region(layer)
        add(name, (active & implant).sized(nm(rule(name))) - implant)
        bare = bare - implant
    add(" and ".join(name for name, _ in IMPLANTS), bare)
    return sorted(misses)
