"""A candidate of the sizing search: the ring inverter's sizes and the stack's shape, as the netlister takes them."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from tubrik.design import Design

# Where a candidate's in-memory design point says it came from (no file is read).
IN_MEMORY = Path("<tub size candidate>")


@dataclass(frozen=True)
class Inverter:
    """The ring inverter tub_inv: total gate widths and lengths in um, fingers of each device."""
    wp_um: float
    wn_um: float
    lp_um: float
    ln_um: float
    nfp: int = 1
    nfn: int = 1

    def cell(self) -> dict:
        return {"wp_um": self.wp_um, "wn_um": self.wn_um, "lp_um": self.lp_um, "ln_um": self.ln_um,
                "nfp": self.nfp, "nfn": self.nfn}

    @property
    def name(self) -> str:
        return f"w{self.wp_um:g}_{self.wn_um:g}_l{self.lp_um:g}_{self.ln_um:g}"


@dataclass(frozen=True)
class Stack:
    """levels rings in series, columns such stacks side by side sharing every rail node; bodies 'dnw' puts each
    level's nfets in their own p-well over deep n-well (body on the ring's lower rail), 'substrate' ties every nfet
    body to VSS."""
    levels: int
    columns: int
    stages: int
    inverter: Inverter
    bodies: str = "dnw"

    @property
    def rings(self) -> int:
        return self.levels * self.columns

    def design(self) -> Design:
        """The in-memory design point from which the netlister writes tub_inv and tub_ring for this candidate."""
        return Design(IN_MEMORY, "wakeclk", "sky130A", self.stages, {"tub_inv": self.inverter.cell()})
