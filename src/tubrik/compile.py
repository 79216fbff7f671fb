"""tub compile: the design point to SPICE subcircuits and GDS, one pair of files a cell under OUT/cells.

It builds the leaf cell tub_inv and the ring tub_ring, and the SPICE alone of the coupling cells tub_tie and tub_inj
where the design point has them; the tiler does not yet draw those, tub_core or the whole block.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from tubrik import design as design_point
from tubrik.kit import Kit
from tubrik.layout.cells import build_cells
from tubrik.netlist import cells as netlist

CELLS = ("tub_inv", "tub_ring")


def compile_cells(design_path, out) -> list[Path]:
    """Write OUT/cells/{cell}.spice and {cell}.gds for every cell built so far; returns the files written."""
    design = design_point.load(design_path)
    kit = Kit(design.kit)
    command = f"tub compile --design {design_path} --out {out}"
    folder = Path(out) / "cells"
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    texts = {"tub_inv": netlist.tub_inv(design, command), "tub_ring": netlist.tub_ring(design, command)}
    layout = build_cells(kit, design)
    for name in CELLS:
        spice = folder / f"{name}.spice"
        spice.write_text(texts[name])
        gds = folder / f"{name}.gds"
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.select_cell(layout.cell(name).cell_index())
        layout.write(str(gds), options)
        written += [spice, gds]
    for name, write in (("tub_tie", netlist.tub_tie), ("tub_inj", netlist.tub_inj)):
        if name in design.cells:
            spice = folder / f"{name}.spice"
            spice.write_text(write(design, command))
            written.append(spice)
    return written
