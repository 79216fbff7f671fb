"""The process kit: paths under $PDK_ROOT, device names, GDS layers and the rule values the drawing uses."""
from __future__ import annotations

import os
import re
from dataclasses import dataclass
from pathlib import Path

KITS = ("sky130A",)
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
DEVICES = (NFET, PFET)

# Rule values in um, each named by its rule in the SKY130 periphery rules (rule name -> value).
RULES_UM = {
    "poly.1a": 0.15,     # min poly width (gate length)
    "poly.2": 0.21,      # min poly spacing
    "poly.4": 0.075,     # min poly spacing to diffusion
    "poly.7": 0.25,      # min diffusion extension beyond the gate
    "poly.8": 0.13,      # min poly extension beyond diffusion (end cap)
    "difftap.1": 0.15,   # min diffusion or tap width
    "difftap.3": 0.27,   # min diffusion or tap spacing
    "difftap.8": 0.18,   # min n-well enclosure of p-diffusion
    "difftap.9": 0.34,   # min n-diffusion spacing to n-well
    "difftap.10": 0.18,  # min n-well enclosure of n-tap
    "difftap.11": 0.13,  # min p-tap spacing to n-well
    "licon.1": 0.17,     # licon size
    "licon.2": 0.17,     # min licon spacing
    "licon.5a": 0.04,    # min diffusion enclosure of licon
    "licon.5c": 0.06,    # min diffusion enclosure of licon in one direction
    "licon.7": 0.12,     # min tap enclosure of licon in one direction
    "licon.8": 0.05,     # min poly enclosure of licon
    "licon.8a": 0.08,    # min poly enclosure of licon in one direction
    "licon.9": 0.11,     # min poly licon spacing to p-implant
    "licon.11": 0.055,   # min diffusion licon spacing to gate
    "licon.14": 0.19,    # min poly licon spacing to diffusion
    "licon.15": 0.10,    # min npc enclosure of poly licon
    "npc.1": 0.27,       # min npc width
    "npc.2": 0.27,       # min npc spacing
    "li.1": 0.17,        # min li width
    "li.3": 0.17,        # min li spacing
    "li.5": 0.08,        # min li enclosure of licon in one direction
    "li.6": 0.0561,      # min li area (um2)
    "ct.1": 0.17,        # mcon size
    "ct.2": 0.19,        # min mcon spacing
    "m1.1": 0.14,        # min met1 width
    "m1.2": 0.14,        # min met1 spacing
    "m1.4": 0.03,        # min met1 enclosure of mcon
    "m1.5": 0.06,        # min met1 enclosure of mcon in one direction
    "m1.6": 0.083,       # min met1 area (um2)
    "via.1a": 0.15,      # via size
    "via.2": 0.17,       # min via spacing
    "via.4a": 0.055,     # min met1 enclosure of via
    "via.5a": 0.085,     # min met1 enclosure of via in one direction
    "m2.1": 0.14,        # min met2 width
    "m2.2": 0.14,        # min met2 spacing
    "m2.4": 0.055,       # min met2 enclosure of via
    "m2.5": 0.085,       # min met2 enclosure of via in one direction
    "m2.6": 0.0676,      # min met2 area (um2)
    "via2.1a": 0.2,      # via2 size
    "via2.2": 0.2,       # min via2 spacing
    "via2.4": 0.04,      # min met2 enclosure of via2
    "via2.5": 0.085,     # min met2 enclosure of via2 in one direction
    "m3.1": 0.3,       # min met3 width
    "m3.2": 0.3,       # min met3 spacing
    "m3.4": 0.065,     # min met3 enclosure of via2
    "m3.6": 0.24,      # min met3 area (um2)
    "via3.1": 0.2,       # via3 size
    "via3.2": 0.2,       # min via3 spacing
    "via3.4": 0.06,      # min met3 enclosure of via3
    "via3.5": 0.09,      # min met3 enclosure of via3 in one direction
    "m4.1": 0.3,       # min met4 width
    "m4.2": 0.3,       # min met4 spacing
    "m4.3": 0.065,     # min met4 enclosure of via3
    "m4.4a": 0.24,     # min met4 area (um2)
    "capm.1": 1.0,       # min MIM (capm) width
    "capm.2a": 0.84,     # min capm spacing
    "capm.3": 0.14,      # min met3 enclosure of capm
    "capm.4": 0.14,      # min capm enclosure of via3
    "capm.5": 0.14,      # min capm spacing to via3
    "capm.11": 1.34,     # min capm spacing to unrelated met3 (Magic's deck holds 1.34)
    "nsd.1": 0.38,       # min n-implant width
    "nsd.2": 0.38,       # min n-implant spacing
    "nsd.5a": 0.125,     # min n-implant enclosure of diffusion
    "psd.5a": 0.125,     # min p-implant enclosure of diffusion
    "nwell.1": 0.84,     # min n-well width
    "nwell.2a": 1.27,    # min n-well spacing
    "LU.2": 15.0,        # max n-diffusion distance to a p-tap (Magic's latch-up rule)
    "LU.3": 15.0,        # max p-diffusion distance to an n-tap (Magic's latch-up rule)
}

GRID_UM = 0.005  # manufacturing grid


class KitError(Exception):
    """The kit asked for is not on this machine, or one of its files is missing or unreadable."""


@dataclass
class Kit:
    name: str = "sky130A"
    root: Path | None = None        # $PDK_ROOT where not given

    def __post_init__(self):
        if self.name not in KITS:
            raise KitError(f"kit {self.name!r} is not one tubrik draws for (known: {', '.join(KITS)})")
        if self.root is None:
            found = os.environ.get("PDK_ROOT", "")
            if not found:
                raise KitError(f"PDK_ROOT is not set: it must name the folder that holds the kit {self.name!r}")
            self.root = found
        self.root = Path(self.root)
        if not self.path.is_dir():
            raise KitError(f"kit {self.name!r} not found under PDK_ROOT={self.root}")
        self._layers = None
        self._minima = {}

    @property
    def path(self) -> Path:
        return self.root / self.name

    @property
    def models(self) -> Path:
        """The combined ngspice model library (loads several times faster than libs.tech/ngspice's)."""
        return self.path / "libs.tech/combined/sky130.lib.spice"

    @property
    def layer_file(self) -> Path:
        return self.path / f"libs.tech/klayout/tech/{self.name}.lyp"

    @property
    def magic_tech(self) -> Path:
        return self.path / f"libs.tech/magic/{self.name}.tech"

    @property
    def magic_tcl(self) -> Path:
        return self.path / f"libs.tech/magic/{self.name}.tcl"

    def layers(self) -> dict[str, tuple[int, int]]:
        """Every 'name.purpose' of the kit's layer-properties file, as (layer, datatype)."""
        if self._layers is None:
            try:
                text = self.layer_file.read_text()
            except OSError as error:
                raise KitError(f"kit layer file unreadable: {error}") from error
            found = re.findall(r"<name>\s*([\w.]+)\s*-\s*(\d+)/(\d+)\s*</name>", text)
            if not found:
                raise KitError(f"no layers in {self.layer_file}")
            self._layers = {name: (int(layer), int(datatype)) for name, layer, datatype in found}
        return self._layers

    def layer(self, name: str) -> tuple[int, int]:
        """(layer, datatype) of 'name.purpose', e.g. 'poly.drawing'."""
        try:
            return self.layers()[name]
        except KeyError:
            raise KitError(f"layer {name!r} is not in {self.layer_file}") from None

    def generator_defaults(self, cell: str, keys) -> dict[str, float]:
        """Numbers of the defaults of one of the kit's Magic device generators (sky130::CELL_defaults), by key."""
        try:
            text = self.magic_tcl.read_text()
        except OSError as error:
            raise KitError(f"kit Magic script unreadable: {error}") from error
        block = re.search(r"proc sky130::%s_defaults \{\} \{(.*?)\n\}" % re.escape(cell), text, re.S)
        if not block:
            raise KitError(f"no defaults of {cell} in {self.magic_tcl}")
        values = {}
        for key in keys:
            value = re.search(r"\b%s\s+([\d.]+)" % re.escape(key), block[1])
            if not value:
                raise KitError(f"no {key} of {cell} in {self.magic_tcl}")
            values[key] = float(value[1])
        return values

    def minima_um(self, device: str) -> tuple[float, float]:
        """(wmin, lmin) of a device, from the defaults of the kit's Magic device generator."""
        if device not in DEVICES:
            raise KitError(f"device {device!r} is not one of {DEVICES}")
        if device not in self._minima:
            values = self.generator_defaults(device, ("wmin", "lmin"))
            self._minima[device] = (values["wmin"], values["lmin"])
        return self._minima[device]


def rule(name: str) -> float:
    """A rule value in um (um2 for areas), by its kit rule name."""
    try:
        return RULES_UM[name]
    except KeyError:
        raise KitError(f"rule {name!r} is not one tubrik uses") from None


def snap_um(value: float) -> float:
    """Round up to the manufacturing grid, so a derived size never falls under the rule it came from."""
    steps = round(value / GRID_UM, 6)
    return round(-(-steps // 1) * GRID_UM, 4)


def nearest_grid_um(value: float) -> float:
    """The nearest point of the manufacturing grid, for a size that is drawn as near its value as the grid allows."""
    return round(round(value / GRID_UM) * GRID_UM, 4)
