"""Shapes per kit layer, gathered in integer database units and merged when written into a klayout.db cell."""
from __future__ import annotations

from collections import defaultdict

import klayout.db as db

from tubrik.kit import Kit

DBU_UM = 0.001


def nm(value_um: float) -> int:
    """um to database units (1 nm), rounded to the nearest unit."""
    return int(round(value_um / DBU_UM))


class Drawing:
    """Boxes and labels on kit layers ('poly.drawing', 'met1.label', ...), in nm."""

    def __init__(self, kit: Kit):
        self.kit = kit
        self.regions: dict[str, db.Region] = defaultdict(db.Region)
        self.texts: list[tuple[str, str, int, int]] = []
        self.instances: list[tuple[db.Cell, int, int, int]] = []

    def box(self, layer: str, x0: int, y0: int, x1: int, y1: int) -> db.Box:
        self.kit.layer(layer)
        shape = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.regions[layer].insert(shape)
        return shape

    def label(self, metal: str, text: str, x: int, y: int, half: int = 70):
        """A net label on metal ('met1'): text on its label purpose and a small pin box on its pin purpose."""
        self.texts.append((f"{metal}.label", text, x, y))
        self.box(f"{metal}.pin", x - half, y - half, x + half, y + half)

    def place(self, cell: db.Cell, x: int, y: int, mirror_x: bool = False, mirror_y: bool = False):
        """An instance of cell at (x, y); mirror_x flips it about the x axis, mirror_y about the y axis, before
        moving it."""
        turn = {(False, False): db.Trans.R0, (True, False): db.Trans.M0, (False, True): db.Trans.M90,
                (True, True): db.Trans.R180}[(mirror_x, mirror_y)]
        self.instances.append((cell, x, y, turn))

    def write(self, layout: db.Layout, name: str) -> db.Cell:
        cell = layout.create_cell(name)
        for layer, region in sorted(self.regions.items()):
            index = layout.layer(*self.kit.layer(layer))
            cell.shapes(index).insert(region.merged())
        for layer, text, x, y in self.texts:
            index = layout.layer(*self.kit.layer(layer))
            cell.shapes(index).insert(db.Text(text, db.Trans(x, y)))
        for child, x, y, turn in self.instances:
            cell.insert(db.CellInstArray(child.cell_index(), db.Trans(turn, x, y)))
        return cell
