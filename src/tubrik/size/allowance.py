"""The layout allowance on the ring nodes: each node's wiring capacitance from flat extracted netlists, as load."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from tubrik import design as design_point
from tubrik.design import DesignError
from tubrik.size.candidate import Inverter, Stack
from tubrik.size.stack import node, ring_number

COMMAND = "tubrik.size.allowance"
PLACEMENTS = ("ring", "level", "stack")
# Element letters of a flat extracted netlist that carry no wiring capacitance and are passed over.
DEVICES = ("X", "M", "D", "Q")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpfa])?", re.I)
CELL_NODE = {"ring": re.compile(r"n(\d+)"), "level": re.compile(r"c(\d+)_n(\d+)"),
             "stack": re.compile(r"r(\d+)_n(\d+)")}
NODE_FORM = {"ring": "n{stage}", "level": "c{column}_n{stage}", "stack": "r{ring}_n{stage}"}


class AllowanceError(Exception):
    """An extracted netlist missing or garbled, a net not in it, a [layout] table that can't be read, a ring node
    left without its allowance."""


def spice_number(text: str, where: str) -> float:
    found = NUMBER.fullmatch(text)
    if not found:
        raise AllowanceError(f"{where}: {text!r} is not a number")
    return float(found[1]) * SCALE.get((found[2] or "").lower(), 1.0)


def statements(text: str, where: str) -> list[tuple[int, str]]:
    """(line number, statement) with continuation lines joined and comments and blank lines dropped."""
    joined: list[tuple[int, str]] = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise AllowanceError(f"{where}:{number}: a continuation line with nothing to continue")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + stripped[1:])
            continue
        joined.append((number, stripped))
    return joined


def wiring_ff(path: Path, nets) -> dict[str, float]:
    """Each named net's wiring capacitance in a flat extracted netlist, fF: every capacitor that touches it, whatever
    the other net. Nets joined by parasitic resistors are one node, and a capacitor between two parts of it is left
    out.

    A named net not in the netlist, or one that no capacitor touches, fails; so do a capacitor or resistor line
    that is not two nets and a positive value, a second subcircuit, and any line of a kind not known here.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise AllowanceError(f"extracted netlist {path} unreadable: {error}") from None
    known: set[str] = set()
    capacitors: list[tuple[str, str, float]] = []
    parent: dict[str, str] = {}

    def root(net: str) -> str:
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    subckts = 0
    for number, statement in statements(text, str(path)):
        where = f"{path}:{number}"
        words = statement.split()
        head = words[0].lower()
        if head == ".subckt":
            subckts += 1
            if subckts > 1:
                raise AllowanceError(f"{where}: a second .subckt: the allowance reads flat netlists only")
            known.update(words[2:])
        elif head in (".ends", ".end"):
            continue
        elif head[0] in "cr":
            if len(words) != 4:
                raise AllowanceError(f"{where}: {statement!r} is not NAME NET NET VALUE")
            a, b = words[1], words[2]
            value = spice_number(words[3], where)
            if not value > 0 or a == b:
                raise AllowanceError(f"{where}: {statement!r} is not an element between two nets")
            known.update((a, b))
            if head[0] == "c":
                capacitors.append((a, b, value * 1e15))
            else:
                parent[root(a)] = root(b)
        elif words[0][0].upper() in DEVICES:
            # nets, then the model or subcircuit, then its parameters
            known.update([word for word in words[1:] if "=" not in word][:-1])
        else:
            raise AllowanceError(f"{where}: {statement!r} is a line the allowance does not read")
    found = {}
    for net in nets:
        if net not in known:
            raise AllowanceError(f"{path}: no net {net}")
        total = sum(value for a, b, value in capacitors
                    if (root(a) == root(net)) != (root(b) == root(net)))
        if not total > 0:
            raise AllowanceError(f"{path}: no wiring capacitor touches net {net}")
        found[net] = total
    return found


@dataclass(frozen=True)
class Cell:
    """One extracted cell: its netlist, the run that wrote it, where it is placed, and which of its nets is which
    node: n{stage} of each ring, c{column}_n{stage} of each level, or r{ring}_n{stage} of the stack. A stack cell's
    net may name a list of nodes, one for each place the cell stands; its lists are of one length. A stack cell
    names the stack's shape (levels, columns) that its nodes belong to, and stands in no other."""
    netlist: Path
    run: str
    per: str
    nets: dict
    shape: tuple | None = None

    def places(self) -> list[dict[str, str]]:
        """Each place's map of net to node name: one place unless the nets name lists."""
        lengths = {len(name) for name in self.nets.values() if isinstance(name, list)}
        if lengths and (self.per != "stack" or len(lengths) > 1 or 0 in lengths
                        or not all(isinstance(name, list) for name in self.nets.values())):
            raise AllowanceError(f"cell {self.netlist}: lists of nodes are for a stack cell, every net a list of "
                                 f"one length")
        count = lengths.pop() if lengths else 0
        if not count:
            return [dict(self.nets)]
        return [{net: names[place] for net, names in self.nets.items()} for place in range(count)]

    def targets(self) -> list[dict[str, tuple[int, int]]]:
        """Each place's mapped nets as (column, stage) for a ring or level cell (column 0 once a ring), or as
        (ring, stage) for a stack cell."""
        out = []
        for place in self.places():
            found_place = {}
            for net, name in place.items():
                found = CELL_NODE[self.per].fullmatch(name) if isinstance(name, str) else None
                if not found:
                    raise AllowanceError(f"cell {self.netlist}: {net} = {name!r} is not a node of a {self.per} "
                                         f"({NODE_FORM[self.per]})")
                numbers = tuple(int(value) for value in found.groups())
                found_place[net] = (0, numbers[0]) if self.per == "ring" else numbers
            out.append(found_place)
        return out


@dataclass(frozen=True)
class Layout:
    """The [layout] table: the schematic check's factor on the extracted wiring, the search model's allowance
    (node_ff and node_ff_per_um), the cells."""
    factor: float
    node_ff: float
    cells: tuple
    node_ff_per_um: float = 0.0
    design: Path | None = None      # the design point whose cells were extracted

    def model_ff(self, inverter) -> float:
        """The search model's allowance on every ring node of a stack of this inverter, fF."""
        return self.node_ff + self.node_ff_per_um * (inverter.wp_um + inverter.wn_um)


def layout_of(spec) -> Layout:
    """The sizing file's [layout] table; a missing or garbled key fails."""
    table = spec.data.get("layout")
    where = f"{spec.path} [layout]"
    if not isinstance(table, dict):
        raise AllowanceError(f"{spec.path}: no [layout] table (the extracted cells and the ring nodes' allowance)")
    numbers = {}
    for key in ("factor", "node_ff", "node_ff_per_um"):
        value = table.get(key)
        if isinstance(value, int) and not isinstance(value, bool):
            value = float(value)
        if not isinstance(value, float) or not value >= 0:
            raise AllowanceError(f"{where}: '{key}' missing or not a number of at least 0 (found {value!r})")
        numbers[key] = value
    design = table.get("design")
    if not isinstance(design, str) or not design:
        raise AllowanceError(f"{where}: 'design' missing (the design point whose cells were extracted)")
    entries = table.get("cell")
    if not isinstance(entries, list) or not entries:
        raise AllowanceError(f"{where}: no [[layout.cell]]")
    cells = []
    for n, entry in enumerate(entries, 1):
        label = f"{where} cell {n}"
        keys = {"netlist", "run", "per", "nets"}
        if isinstance(entry, dict) and entry.get("per") == "stack":
            keys.add("stack")
        if not isinstance(entry, dict) or set(entry) != keys:
            raise AllowanceError(f"{label}: needs exactly netlist, run, per and nets, and a stack cell its stack")
        if entry["per"] not in PLACEMENTS:
            raise AllowanceError(f"{label}: per {entry['per']!r} is none of {', '.join(PLACEMENTS)}")
        shape = None
        if entry["per"] == "stack":
            found = re.fullmatch(r"(\d+)x(\d+)", str(entry["stack"]))
            if not found:
                raise AllowanceError(f"{label}: stack {entry['stack']!r} is not LEVELSxCOLUMNS")
            shape = (int(found[1]), int(found[2]))
        nets = entry["nets"]
        if (not isinstance(nets, dict) or not nets
                or not all(isinstance(value, (str, list)) for value in nets.values())
                or not all(isinstance(value, str) and value for value in (entry["netlist"], entry["run"]))):
            raise AllowanceError(f"{label}: netlist and run must be names, nets a table of names or lists of names")
        cell = Cell(Path(entry["netlist"]), entry["run"], entry["per"], dict(nets), shape)
        cell.targets()
        cells.append(cell)
    return Layout(numbers["factor"], numbers["node_ff"], tuple(cells), numbers["node_ff_per_um"], Path(design))


def drawn_inverter(layout: Layout) -> Inverter:
    """The ring inverter of the design point whose cells were extracted."""
    try:
        sizes = design_point.load(layout.design).cell("tub_inv")
        return Inverter(sizes["wp_um"], sizes["wn_um"], sizes["lp_um"], sizes["ln_um"], sizes["nfp"], sizes["nfn"])
    except (DesignError, OSError, KeyError, TypeError) as error:
        raise AllowanceError(f"[layout] design {layout.design}: no ring inverter to read ({error})") from None


def cell_wiring_ff(layout: Layout) -> list[dict[str, float]]:
    """Each cell's mapped nets' wiring, fF, in the order of the cells."""
    return [wiring_ff(cell.netlist, list(cell.nets)) for cell in layout.cells]


def node_allowance_ff(layout: Layout, stack: Stack, wiring: list | None = None) -> dict[str, float]:
    """factor times the extracted wiring on every ring node r{i}_n{j} of the stack, fF; a node that no cell covers,
    or a cell node that the stack has not, fails."""
    wiring = wiring if wiring is not None else cell_wiring_ff(layout)
    found = {node(ring_number(stack, level, column), stage): 0.0
             for level in range(1, stack.levels + 1) for column in range(1, stack.columns + 1)
             for stage in range(1, stack.stages + 1)}
    covered = set()
    rings = stack.levels * stack.columns
    for cell, nets in zip(layout.cells, wiring):
        # a stack cell stands only in the stack shape it names; nodes that no cell covers fail below
        if cell.per == "stack" and cell.shape != (stack.levels, stack.columns):
            continue
        for place in cell.targets():
            for net, (first, stage) in place.items():
                if cell.per == "stack":
                    if not 1 <= stage <= stack.stages or not 1 <= first <= rings:
                        raise AllowanceError(f"{cell.netlist}: {net} stands for ring {first} stage {stage}, outside "
                                             f"a stack of {rings} rings of {stack.stages} stages")
                    names = [node(first, stage)]
                else:
                    if not 1 <= stage <= stack.stages or first > stack.columns:
                        raise AllowanceError(f"{cell.netlist}: {net} stands for column {first} stage {stage}, "
                                             f"outside a stack of {stack.columns} columns of {stack.stages} stages")
                    columns = range(1, stack.columns + 1) if first == 0 else (first,)
                    names = [node(ring_number(stack, level, each), stage)
                             for level in range(1, stack.levels + 1) for each in columns]
                for name in names:
                    found[name] += layout.factor * nets[net]
                    covered.add(name)
    missing = [name for name in found if name not in covered]
    if missing:
        raise AllowanceError(f"no extracted cell covers ring node{'s' if len(missing) > 1 else ''} "
                             f"{', '.join(missing)}")
    return found


def worst_ring_mean_ff(allowance: dict[str, float], stack: Stack) -> float:
    """The greatest of the rings' mean allowance a node, fF: what one load on every node of the model stands for."""
    means = []
    for ring in range(1, stack.rings + 1):
        means.append(sum(allowance[node(ring, stage)] for stage in range(1, stack.stages + 1)) / stack.stages)
    return max(means)


def check_model_covers(layout: Layout, allowance: dict[str, float], stack: Stack,
                       drawn: Inverter | None = None) -> None:
    """The search model's allowance at the inverter the cells were drawn with (the stack's own where none is named)
    must be at least the worst ring's mean allowance, or its model is looser than the schematic check."""
    drawn = drawn or stack.inverter
    worst = worst_ring_mean_ff(allowance, stack)
    model = layout.model_ff(drawn)
    if model < worst - 5e-4:
        raise AllowanceError(f"[layout] node_ff {layout.node_ff:g} fF + node_ff_per_um {layout.node_ff_per_um:g} "
                             f"fF/um x {drawn.wp_um + drawn.wn_um:g} um = {model:.3f} fF is under the worst ring's "
                             f"mean allowance {worst:.3f} fF from the cells extracted at that inverter: raise it "
                             f"to the extraction's figure")


def load_lines(allowance: dict[str, float], title: str) -> str:
    """One grounded capacitor on each ring node, for stack.stack_netlist's load."""
    lines = [f"* {title}, written by {COMMAND}"]
    lines += [f"Clay_{name} {name} 0 {value:.5g}f" for name, value in allowance.items()]
    return "\n".join(lines)


def check_load(text: str, stack: Stack, value_ff: float, where: str) -> None:
    """Every ring node of a written deck carries its grounded allowance capacitor of value_ff, as load_lines writes
    it; a node without one, with another value, or with two fails."""
    if not value_ff > 0:
        raise AllowanceError(f"{where}: an allowance of {value_ff!r} fF a ring node is none")
    found: dict[str, list[float]] = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 4 and words[0].startswith("Clay_") and words[0] == f"Clay_{words[1]}" and words[2] == "0":
            found.setdefault(words[1], []).append(spice_number(words[3], where))
    for ring in range(1, stack.rings + 1):
        for stage in range(1, stack.stages + 1):
            name = node(ring, stage)
            values = found.get(name, [])
            if len(values) != 1 or abs(values[0] * 1e15 / value_ff - 1) > 1e-4:
                raise AllowanceError(f"{where}: ring node {name} carries {values or 'no'} F of allowance, not one "
                                     f"capacitor of {value_ff:.5g} fF")


def uniform_ff(stack: Stack, value_ff: float) -> dict[str, float]:
    """The same allowance on every ring node: the search model's node_ff."""
    return {node(ring, stage): value_ff for ring in range(1, stack.rings + 1) for stage in range(1, stack.stages + 1)}
