"""The sizing inputs: specs/wakeclk.toml and the locked limits it names, read and never retyped."""
from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path

from tubrik.devices.table import CORNERS, TEMPS_C

# Limit rows and their bounds
LIMIT_ROWS = {
    "tune_3mhz": "max", "tune_10mhz": "max", "current": "max", "lock": "min", "rings": "min", "pn_100k": "max",
}
BODIES = ("dnw", "substrate")
TOPOLOGIES = ("chain", "grid")


class SpecError(Exception):
    """The sizing file or the limits file is missing, unreadable, or lacks or garbles a value."""


@dataclass(frozen=True)
class Limits:
    """The bounds of the locked specification that the sizing meets, with their units as the rows give them."""
    path: Path
    vdd_v: float
    tune_max_ua: float          # tune_3mhz and tune_10mhz: bias at most this
    current_max_ua: float       # current: the block's supply current at 10 MHz, tt, 27 C
    current_corner: str
    current_temp_c: int
    lock_min: float             # lock: share of samples within 0.5 %
    lock_samples: int
    rings_min: int
    pn_100k_max_dbc: float

    @property
    def tune_limits_ua(self) -> dict[str, float]:
        return {"tune_3mhz": self.tune_max_ua, "tune_10mhz": self.tune_max_ua}


def _toml(path: Path, what: str) -> dict:
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SpecError(f"{what} {path} not found") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SpecError(f"{what} {path} unreadable: {error}") from None


def _number(table: dict, key: str, where: str, kind=float, low=None, high=None):
    value = table.get(key)
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        value = float(value)
    if not isinstance(value, kind) or isinstance(value, bool):
        raise SpecError(f"{where}: '{key}' missing or not a {kind.__name__} (found {value!r})")
    if (low is not None and value < low) or (high is not None and value > high):
        raise SpecError(f"{where}: '{key}' = {value} outside {low}..{high}")
    return value


def load_limits(path) -> Limits:
    """The locked specification's bounds; a row, a bound or the supply missing fails."""
    path = Path(path)
    data = _toml(path, "limits file")
    rows = {row.get("name"): row for row in data.get("spec", []) if isinstance(row, dict)}
    bounds = {}
    for name, side in LIMIT_ROWS.items():
        if name not in rows:
            raise SpecError(f"{path}: no [[spec]] row '{name}'")
        bounds[name] = _number(rows[name], side, f"{path} row {name}")
    if bounds["tune_3mhz"] != bounds["tune_10mhz"]:
        raise SpecError(f"{path}: tune_3mhz and tune_10mhz bound the bias differently; the sizing takes one bound")
    corners = {corner.get("name"): corner for corner in data.get("corner", []) if isinstance(corner, dict)}
    supplies = {_number(corner, "vdd", f"{path} corner {name}") for name, corner in corners.items()}
    if len(supplies) != 1:
        raise SpecError(f"{path}: the corners give {len(supplies)} supplies, not one")
    current = rows["current"]
    current_corners = current.get("corners", list(corners))
    if current_corners != ["tt"] or "tt" not in corners:
        raise SpecError(f"{path}: row current is not held at corner tt alone (corners {current_corners})")
    lock_samples = _number(rows["lock"], "samples", f"{path} row lock", int, 1)
    return Limits(path, supplies.pop(), bounds["tune_3mhz"], bounds["current"], "tt",
                  _number(corners["tt"], "temp", f"{path} corner tt", int), bounds["lock"], lock_samples,
                  int(bounds["rings"]), bounds["pn_100k"])


@dataclass(frozen=True)
class Spec:
    """The sizing file: where the limits are, the targets, the search space and the studies' counts."""
    path: Path
    limits: Limits
    data: dict
    corners: tuple
    temps_c: tuple

    def section(self, name: str) -> dict:
        value = self.data.get(name)
        if not isinstance(value, dict):
            raise SpecError(f"{self.path}: no [{name}] section")
        return value

    def number(self, section: str, key: str, kind=float, low=None, high=None):
        return _number(self.section(section), key, f"{self.path} [{section}]", kind, low, high)

    def choices(self, section: str, key: str, kind, allowed=None) -> tuple:
        values = self.section(section).get(key)
        if not isinstance(values, list) or not values:
            raise SpecError(f"{self.path} [{section}]: '{key}' must be a list of choices, not {values!r}")
        out = []
        for value in values:
            if kind is float and isinstance(value, int) and not isinstance(value, bool):
                value = float(value)
            if not isinstance(value, kind) or isinstance(value, bool):
                raise SpecError(f"{self.path} [{section}]: '{key}' holds {value!r}, not a {kind.__name__}")
            if allowed is not None and value not in allowed:
                raise SpecError(f"{self.path} [{section}]: '{key}' holds {value!r}, not one of {allowed}")
            out.append(value)
        return tuple(out)

    def span(self, section: str, key: str, kind=float, low=None) -> tuple:
        values = self.choices(section, key, kind)
        if len(values) != 2 or values[0] > values[1] or (low is not None and values[0] < low):
            raise SpecError(f"{self.path} [{section}]: '{key}' must be [least, greatest], not {list(values)}")
        return values


def load(path, corners=None, temps_c=None, limits_path=None) -> Spec:
    """The sizing file and the limits file it names (or limits_path); corners and temperatures default to the
    tables' and must be among them."""
    path = Path(path)
    data = _toml(path, "sizing file")
    named = data.get("limits")
    if limits_path is None:
        if not isinstance(named, str):
            raise SpecError(f"{path}: 'limits' (the locked specification's file) missing")
        limits_path = named
    limits = load_limits(limits_path)
    corners = tuple(corners or CORNERS)
    temps_c = tuple(temps_c or TEMPS_C)
    for corner in corners:
        if corner not in CORNERS:
            raise SpecError(f"corner {corner!r} is not one of the tables' {', '.join(CORNERS)}")
    for temp in temps_c:
        if temp not in TEMPS_C:
            raise SpecError(f"temperature {temp} C is not one of the tables' {', '.join(map(str, TEMPS_C))}")
    if limits.current_corner not in corners or limits.current_temp_c not in temps_c:
        raise SpecError(f"the current row's point {limits.current_corner} {limits.current_temp_c} C is not among "
                        f"the corners and temperatures asked for")
    spec = Spec(path, limits, data, corners, temps_c)
    for section in ("targets", "search", "mirror", "budget", "lock", "noise"):
        spec.section(section)
    return spec
