"""The design point (designs/wakeclk.toml): the cell sizes that the netlister and the tiler build from."""
from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path

# Keys each cell of the design point must give, with their type (sizes in um, finger counts whole).
CELL_KEYS = {
    "tub_inv": {"wp_um": float, "wn_um": float, "lp_um": float, "ln_um": float, "nfp": int, "nfn": int},
}
# Cells of the coupling that the start-mode study chose: read where the design point has them.
COUPLING_KEYS = {
    "tub_ccap": {"cap_ff": float, "side_um": float, "topology": str},
    "tub_tie": {"kind": str, "w_um": float, "l_um": float, "nodes": str},
    "tub_inj": {"stages": str, "direction": str, "scale": float, "cap_ff": float, "side_um": float, "dc": str,
                "dc_w_um": float, "dc_l_um": float},
}
# The bias mirror: P1 one unit, P2 ratio units; its source degeneration and its gate filter are each given whole
# or not at all (a design point without them holds the plain mirror that came before them)
MIRROR_KEYS = {"unit_w_um": float, "l_um": float, "ratio": int}
MIRROR_GROUPS = {
    "degeneration": {"degeneration_w_um": float, "degeneration_l_um": float},
    "filter": {"filter_w_um": float, "filter_l_um": float, "filter_count": int, "moscap_w_um": float,
               "moscap_l_um": float, "moscap_count": int},
}


class DesignError(Exception):
    """The design point is missing, unreadable, or lacks a size the build needs."""


@dataclass
class Design:
    path: Path
    block: str
    kit: str
    stages: int
    cells: dict
    columns: int | None = None      # rings side by side in a level, where the design point gives them

    def cell(self, name: str) -> dict:
        try:
            return self.cells[name]
        except KeyError:
            raise DesignError(f"{self.path}: no [cell.{name}]") from None


def cell_values(given: dict, keys: dict, where: str) -> dict:
    """The cell's values of `keys`, each of its type, a size positive and a name not empty."""
    values = {}
    for key, kind in keys.items():
        value = given.get(key)
        if kind is float and isinstance(value, int) and not isinstance(value, bool):
            value = float(value)
        if kind is str:
            if not isinstance(value, str) or not value:
                raise DesignError(f"{where} {key} must be a name, not {value!r}")
        elif not isinstance(value, kind) or isinstance(value, bool) or value <= 0:
            raise DesignError(f"{where} {key} must be a positive {kind.__name__}, not {value!r}")
        values[key] = value
    return values


def mirror_values(given: dict, where: str) -> dict:
    """tub_mirror's values: its units, and each of its groups where one of the group's keys is given."""
    values = cell_values(given, MIRROR_KEYS, where)
    for group, keys in MIRROR_GROUPS.items():
        if any(key in given for key in keys):
            values.update(cell_values(given, keys, f"{where} ({group})"))
    known = set(MIRROR_KEYS).union(*MIRROR_GROUPS.values())
    unknown = set(given) - known
    if unknown:
        raise DesignError(f"{where} has keys the build does not know: {', '.join(sorted(unknown))}")
    return values


def load(path) -> Design:
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DesignError(f"design point {path} not found") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise DesignError(f"design point {path} unreadable: {error}") from None
    for key, kind in (("block", str), ("kit", str)):
        if not isinstance(data.get(key), kind):
            raise DesignError(f"{path}: '{key}' missing or not a {kind.__name__}")
    stages = data.get("stack", {}).get("stages")
    if not isinstance(stages, int) or isinstance(stages, bool) or stages < 3 or stages % 2 == 0:
        raise DesignError(f"{path}: [stack] stages must be an odd whole number of at least 3, not {stages!r}")
    columns = data.get("stack", {}).get("columns")
    if columns is not None and (not isinstance(columns, int) or isinstance(columns, bool) or columns < 1):
        raise DesignError(f"{path}: [stack] columns must be a whole number of at least 1, not {columns!r}")
    cells = {}
    given_cells = data.get("cell", {})
    for name, keys in {**CELL_KEYS, **COUPLING_KEYS}.items():
        given = given_cells.get(name)
        if given is None and name in COUPLING_KEYS:
            continue
        if not isinstance(given, dict):
            raise DesignError(f"{path}: [cell.{name}] missing")
        values = cell_values(given, keys, f"{path}: [cell.{name}]")
        unknown = set(given) - set(keys)
        if unknown:
            raise DesignError(f"{path}: [cell.{name}] has keys the build does not know: {', '.join(sorted(unknown))}")
        cells[name] = values
    mirror = given_cells.get("tub_mirror")
    if mirror is not None:
        if not isinstance(mirror, dict):
            raise DesignError(f"{path}: [cell.tub_mirror] is not a table")
        cells["tub_mirror"] = mirror_values(mirror, f"{path}: [cell.tub_mirror]")
    return Design(path, data["block"], data["kit"], stages, cells, columns)
