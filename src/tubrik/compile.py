"""tub compile: the design point to SPICE subcircuits and GDS, one pair of files a cell under OUT/cells."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from tubrik import design as design_point
from tubrik.kit import Kit
from tubrik.layout.cells import build_cells
from tubrik.layout.coupling import draw_tie
from tubrik.layout.injection import build_injection, draw_ccap
from tubrik.layout.level import build_level
from tubrik.netlist import cells as netlist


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
    if "tub_tie" in design.cells:
        texts["tub_tie"] = netlist.tub_tie(design, command)
        draw_tie(kit, design).write(layout, "tub_tie")
    if "tub_inj" in design.cells or "tub_ccap" in design.cells:
        texts["tub_ccap"] = netlist.tub_ccap(design, command)
    if "tub_inj" in design.cells:
        texts["tub_inj"] = netlist.tub_inj(design, command)
        build_injection(kit, design, layout)
    elif "tub_ccap" in design.cells:
        draw_ccap(kit, netlist.ccap_side_um(design))[0].write(layout, "tub_ccap")
    if "tub_tie" in design.cells or netlist.level_mims(design):
        build_level(kit, design, layout, injected=False)
        texts["tub_level"] = netlist.tub_level(design, command)
        if "tub_inj" in design.cells:
            build_level(kit, design, layout, injected=True)
            texts["tub_level_inj"] = netlist.tub_level(design, command, injected=True)
    for name, text in texts.items():
        spice = folder / f"{name}.spice"
        spice.write_text(text)
        gds = folder / f"{name}.gds"
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.select_cell(layout.cell(name).cell_index())
        layout.write(str(gds), options)
        written += [spice, gds]
    return written
