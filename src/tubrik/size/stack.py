"""The ring-stack study deck and its bias search."""
from __future__ import annotations

import math
import re
import time
from dataclasses import dataclass
from pathlib import Path

from tubrik.devices.headroom import HeadroomError, figures
from tubrik.devices.mismatch import Scope, parse, statements
from tubrik.devices.ngspice import NgspiceError, run_deck
from tubrik.kit import Kit, KitError, nearest_grid_um, rule
from tubrik.design import Design, DesignError, mirror_values
from tubrik.kit import NFET, PFET
from tubrik.netlist.cells import (DC_KINDS, TIE_KINDS, device, ring_ports, tub_inj, tub_inv, tub_mirror, tub_ring,
                                  tub_tie)
from tubrik.size.candidate import IN_MEMORY, Stack

COMMAND = "tubrik.size.stack"
MIM = "sky130_fd_pr__cap_mim_m3_1"
MIM_FILE = "continuous/models_capacitors.spice"
TOPOLOGIES = ("chain", "grid")
BODIES = ("dnw", "substrate")
STARTS = ("staggered", "same")

# Magic's extraction variant that holds a corner's parasitic capacitances, by the corner's capacitor parameter file.
CAP_VARIANT = {"nom": "()", "low": "(lrlc)", "high": "(hrhc)"}

# A ring's voltage for the rails' .ic, V: the rails settle within a few periods from anywhere near it
GUESS_RING_V = 0.6

# Bias search steps and tolerances
STEPS = 8
CONVERGED_PCT = 0.2
TOLERANCE_PCT = 1.0
# Search transient, by target period
# A ring with fewer than NEED_CYCLES window periods, below 2/3 of its target, has the current doubled.
SETTLE_PERIODS = 20
RUN_PERIODS = 50
NEED_CYCLES = 20
POINTS_A_PERIOD = 400
# Frequency or rail voltage of the window's two halves further apart than this: the stack had not settled.
DRIFT_LIMIT_PCT = 0.5
# d ln f / d ln I of the first step: one ring's 10/3 MHz at 4.22 times the current
GUESS_SLOPE = 0.84
# First current of a ring, A, from f = I / (3 C V) with 2.5 fF a um of gate width at L 0.15 and 0.6 V; the search
# doubles or secants from there, so within a factor 2 is enough.
GUESS_NODE_FF_UM = 2.5


class StackError(Exception):
    """A stack or coupling that can't be written, a run that failed or missed its target, or a garbled output."""


# ---------------------------------------------------------------------------------------------------------------
# MIM CAPACITOR


@dataclass(frozen=True)
class MimConstants:
    """sw_cap_mim_ca (F/um2) and sw_cap_mim_dw (um) of one corner, and the file they were read from."""
    ca_f_um2: float
    dw_um: float
    source: str


def corner_section(kit: Kit, corner: str) -> tuple[dict[str, str], list[str]]:
    """(the .param values, the .include files) of one section of the kit's combined library."""
    try:
        text = kit.models.read_text()
    except OSError as error:
        raise KitError(f"kit model library unreadable: {error}") from None
    found = re.search(r"^\.lib\s+%s\s*$(.*?)^\.endl\b" % re.escape(corner), text, re.M | re.S | re.I)
    if not found:
        raise KitError(f"no section {corner} in {kit.models}")
    params, includes = {}, []
    for statement in statements(found[1]):
        words = statement.split()
        if words[0].lower() == ".param":
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", statement):
                params[name.lower()] = value
        elif words[0].lower() == ".include":
            includes.append(words[1].strip("'\""))
    return params, includes


def cap_file(kit: Kit, corner: str) -> tuple[dict[str, str], Path, str]:
    """(the section's .params, the capacitor parameter file it includes, that file's kind: nom, low or high)."""
    params, includes = corner_section(kit, corner)
    files = [name for name in includes if re.fullmatch(r"continuous/parameters_cap_\w+\.spice", name)]
    if len(files) != 1:
        raise KitError(f"section {corner} of {kit.models} includes {len(files)} capacitor parameter files, not one")
    kind = re.fullmatch(r"continuous/parameters_cap_(\w+)\.spice", files[0])[1]
    return params, kit.models.parent / files[0], kind


def mim_constants(corner: str = "tt", kit: Kit | None = None) -> MimConstants:
    """The MIM's area capacitance and edge term of a corner, evaluated as the kit writes them.

    The kit adds a process draw to each (process_mc_factor*MC_PR_SWITCH*GAUSS(...)); a corner that switches it on
    has no nominal value, and this fails.
    """
    kit = kit or Kit()
    params, path, _ = cap_file(kit, corner)
    switch = params.get("mc_pr_switch")
    if switch is None or float(switch) != 0:
        raise KitError(f"section {corner} sets MC_PR_SWITCH={switch}: the MIM constants carry a process draw there")
    try:
        text = path.read_text()
    except OSError as error:
        raise KitError(f"kit capacitor parameters unreadable: {error}") from None
    values = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        found = [re.fullmatch(r"\.param\s+%s\s*=\s*\{([^{}]*)\}\s*(.*)" % name, statement, re.I)
                 for statement in statements(text)]
        found = [match for match in found if match]
        if len(found) != 1:
            raise KitError(f"{name} is set {len(found)} times in {path}, not once")
        nominal, tail = found[0][1], found[0][2].strip()
        if tail and not re.fullmatch(r"\+\s*process_mc_factor\s*\*\s*MC_PR_SWITCH\s*\*\s*A?GAUSS\([^()]*\)", tail,
                                     re.I):
            raise KitError(f"{name} in {path}: {tail!r} is not the switched process draw tubrik knows")
        scope = Scope([(params, f"section {corner} of {kit.models}")])
        values[name] = scope.value(parse(nominal, name, str(path)))
    ca_f_um2, dw_um = values["sw_cap_mim_ca"], values["sw_cap_mim_dw"] * 1e6  # the model adds dw*1e6 to w in um
    if not (ca_f_um2 > 0 and dw_um >= 0):
        raise KitError(f"{path}: sw_cap_mim_ca {ca_f_um2:g}, sw_cap_mim_dw {dw_um:g} um are not a capacitance")
    check_mim_model(kit)
    return MimConstants(ca_f_um2, dw_um, str(path))


def check_mim_model(kit: Kit) -> None:
    """The MIM subcircuit must still be C = sw_cap_mim_ca (w + dw) (l + dw), the formula mim_side_um inverts."""
    path = kit.models.parent / MIM_FILE
    try:
        text = path.read_text()
    except OSError as error:
        raise KitError(f"kit capacitor models unreadable: {error}") from None
    found = re.search(r"^\.subckt\s+%s\s(.*?)^\.ends\b" % MIM, text, re.M | re.S | re.I)
    if not found:
        raise KitError(f"no subckt {MIM} in {path}")
    body = re.sub(r"\s+", "", found[1]).lower()
    for piece in ("wc={w+sw_cap_mim_dw*1e6}", "lc={l+sw_cap_mim_dw*1e6}", "carea={sw_cap_mim_ca*wc*lc*"):
        if piece not in body:
            raise KitError(f"subckt {MIM} in {path} no longer holds {piece}")


def magic_section(kit: Kit, name: str) -> str:
    """One top-level section (drc, extract, ...) of the kit's Magic tech file."""
    try:
        text = kit.magic_tech.read_text()
    except OSError as error:
        raise KitError(f"kit Magic tech file unreadable: {error}") from None
    found = re.search(r"^%s\s*$(.*?)^end\s*$" % name, text, re.M | re.S)
    if not found:
        raise KitError(f"no {name} section in {kit.magic_tech}")
    return found[1]


def drc_um(kit: Kit, pattern: str, rule_name: str) -> float:
    """A rule value of Magic's DRC section in um; its unit is held to met1.1 (kit.py's m1.1) in the same section."""
    section = magic_section(kit, "drc")
    unit = re.findall(r"^\s*width\s+\*m1\S*\s+(\d+)\s+\"[^\"]*\(met1\.1\)\"", section, re.M)
    if len(unit) != 1:
        raise KitError(f"met1.1 is given {len(unit)} times in Magic's DRC section of {kit.magic_tech}, not once")
    scale_um = rule("m1.1") / float(unit[0])
    found = re.findall(pattern + r"\s+(\d+)\s+(?:\w+\s+)?\\?\s*\"[^\"]*\(%s\b" % re.escape(rule_name), section, re.M)
    if len(found) != 1:
        raise KitError(f"{rule_name} is given {len(found)} times in Magic's DRC section of {kit.magic_tech}, not once")
    return float(found[0]) * scale_um


def mim_rules_um(kit: Kit | None = None) -> dict[str, float]:
    """capm.1 (least MIM width) and capm.3 (met3 enclosure of the MIM) from Magic's DRC section, and the least and
    greatest side of the kit's own MIM generator (Magic's sky130A.tcl), all in um."""
    kit = kit or Kit()
    rules = {"capm.1": drc_um(kit, r"^\s*width\s+\*mimcap", "capm.1"),
             "capm.3": drc_um(kit, r"^\s*surround\s+\*mimcap\s+\*metal3/m3", "capm.3")}
    for key, value in kit.generator_defaults(MIM, ("wmin", "wmax")).items():
        rules[f"generator_{key}"] = value
    return rules


def mim_ff(side_um: float, corner: str = "tt", kit: Kit | None = None) -> float:
    """The kit model's capacitance of a square MIM of this side, fF."""
    constants = mim_constants(corner, kit)
    return 1e15 * constants.ca_f_um2 * (side_um + constants.dw_um) ** 2


def mim_side_um(cap_ff: float, corner: str = "tt", kit: Kit | None = None) -> float:
    """Side of the square MIM of cap_ff: C = sw_cap_mim_ca (s + dw)^2, rounded to the manufacturing grid.

    A side under capm.1 or over the kit generator's greatest side fails; one under the generator's least side
    (2 um, 8.9 fF) is drawn by the project's own cell and stays legal down to capm.1.
    """
    kit = kit or Kit()
    if not (cap_ff > 0 and math.isfinite(cap_ff)):
        raise StackError(f"coupling capacitance {cap_ff!r} fF is not a positive number")
    constants = mim_constants(corner, kit)
    side_um = nearest_grid_um(math.sqrt(cap_ff * 1e-15 / constants.ca_f_um2) - constants.dw_um)
    rules = mim_rules_um(kit)
    if side_um < rules["capm.1"]:
        raise StackError(f"{cap_ff:g} fF needs a MIM side of {side_um:g} um, under capm.1 ({rules['capm.1']:g} um)")
    if side_um > rules["generator_wmax"]:
        raise StackError(f"{cap_ff:g} fF needs a MIM side of {side_um:g} um, over the kit's "
                         f"{rules['generator_wmax']:g} um")
    return side_um


@dataclass(frozen=True)
class BottomPlate:
    """The met3 bottom plate's capacitance to the substrate, fF, and the constants it came from."""
    ff: float
    plate_um: float
    area_af_um2: float
    perimeter_af_um: float
    source: str


def extract_caps(kit: Kit, variant: str) -> tuple[float, float]:
    """(met3 area capacitance to substrate aF/um2, its fringe aF/um) of one variant of Magic's extraction rules."""
    section = magic_section(kit, "extract")
    if not re.search(r"^\s*units\s+microns\s*$", section, re.M):
        raise KitError(f"Magic's extract section of {kit.magic_tech} is not in microns")
    current: list[str] = []
    found = {"defaultareacap": [], "defaultperimeter": []}
    for line in section.splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "variants":
            current = re.findall(r"\([^()]*\)|\*", " ".join(words[1:]))
        elif words[0] in found and words[1:3] == ["allm3", "metal3"] and len(words) == 4:
            if variant in current or "*" in current:
                found[words[0]].append(float(words[3]))
    for key, values in found.items():
        if len(values) != 1:
            raise KitError(f"{key} allm3 metal3 is given {len(values)} times for variant {variant} in "
                           f"{kit.magic_tech}, not once")
    return found["defaultareacap"][0], found["defaultperimeter"][0]


def bottom_plate(cap_ff: float, corner: str = "tt", kit: Kit | None = None) -> BottomPlate:
    """The bottom plate of the MIM of cap_ff: its met3 (the MIM's side plus capm.3 each side) over the substrate,
    area and fringe capacitance of the corner's variant of Magic's extraction rules (aF/um2 and aF/um, "units
    microns"). An estimate: Magic's own extraction of the drawn cell replaces it."""
    kit = kit or Kit()
    side_um = mim_side_um(cap_ff, corner, kit)
    plate_um = side_um + 2 * mim_rules_um(kit)["capm.3"]
    _, _, kind = cap_file(kit, corner)
    if kind not in CAP_VARIANT:
        raise KitError(f"capacitor parameter file parameters_cap_{kind}.spice has no Magic variant tubrik knows")
    area, perimeter = extract_caps(kit, CAP_VARIANT[kind])
    ff = 1e-3 * (area * plate_um ** 2 + perimeter * 4 * plate_um)
    return BottomPlate(ff, plate_um, area, perimeter,
                       f"{kit.magic_tech}, extract variant {CAP_VARIANT[kind]}: defaultareacap allm3 metal3 {area:g}, "
                       f"defaultperimeter allm3 metal3 {perimeter:g}")


# ---------------------------------------------------------------------------------------------------------------
# COUPLING AND NETLIST


@dataclass(frozen=True)
class Tie:
    """tub_tie between corresponding nodes of neighbouring rings of one level: at every stage's node or at node 1."""
    kind: str
    w_um: float
    l_um: float
    nodes: str = "every"

    @property
    def name(self) -> str:
        return f"tie_{self.kind}{self.w_um:g}_{self.l_um:g}" + ("_n1" if self.nodes == "one" else "")

    def cell(self) -> dict:
        return {"kind": self.kind, "w_um": self.w_um, "l_um": self.l_um, "nodes": self.nodes}


@dataclass(frozen=True)
class Injection:
    """tub_inj between levels: stage j of the first ring of level k + 1 paralleled by an inverter of scale times the
    ring inverter's widths, its input AC coupled by a MIM of cap_ff from node j - 1 of the first ring of level k and
    held at DC by the device dc to node j - 1 of its own ring; at stage 1 only ("one") or at every stage. "both" adds
    the same from the last ring of level k + 1 into the last ring of level k."""
    stages: str
    direction: str
    scale: float
    cap_ff: float
    dc: str
    dc_w_um: float
    dc_l_um: float

    @property
    def name(self) -> str:
        return (f"inj_{self.direction}_{self.stages}_x{self.scale:g}_{self.cap_ff:g}f_"
                f"{self.dc}{self.dc_w_um:g}_{self.dc_l_um:g}")

    def cell(self, side_um: float) -> dict:
        return {"stages": self.stages, "direction": self.direction, "scale": self.scale, "cap_ff": self.cap_ff,
                "side_um": side_um, "dc": self.dc, "dc_w_um": self.dc_w_um, "dc_l_um": self.dc_l_um}


@dataclass(frozen=True)
class Coupling:
    """One MIM of cap_ff between node j of ring a and node j of ring b, j = 1..stages, for each pair (a, b), and
    the ties within levels and the injection between levels where given.

    The MIM's top plate (c0) is on ring a, its met3 bottom plate (c1, Magic: `device csubcircuit ... *mimcap *m3`)
    on ring b, which also carries the bottom plate's load to the substrate."""
    cap_ff: float
    pairs: tuple[tuple[int, int], ...]
    topology: str = "pairs"
    tie: Tie | None = None
    injection: Injection | None = None

    @classmethod
    def chain(cls, cap_ff: float, stack: Stack) -> Coupling:
        """Rings 1-2, 2-3, ..., in number order."""
        return cls(cap_ff, tuple((ring, ring + 1) for ring in range(1, stack.rings)), "chain")

    @classmethod
    def grid(cls, cap_ff: float, stack: Stack) -> Coupling:
        """Each ring to its neighbour in the same level and to its neighbour in the same column."""
        pairs = []
        for level in range(1, stack.levels + 1):
            for column in range(1, stack.columns + 1):
                ring = ring_number(stack, level, column)
                if column < stack.columns:
                    pairs.append((ring, ring + 1))
                if level < stack.levels:
                    pairs.append((ring, ring + stack.columns))
        return cls(cap_ff, tuple(pairs), "grid")

    @classmethod
    def of(cls, topology: str, cap_ff: float, stack: Stack) -> Coupling:
        if topology not in TOPOLOGIES:
            raise StackError(f"unknown coupling topology {topology!r} (known: {', '.join(TOPOLOGIES)})")
        return getattr(cls, topology)(cap_ff, stack)

    @property
    def name(self) -> str:
        parts = [f"{self.topology}{self.cap_ff:g}f"] if self.pairs else []
        parts += [part.name for part in (self.tie, self.injection) if part is not None]
        return "+".join(parts)

    @property
    def needs_vdd(self) -> bool:
        return self.tie is not None or self.injection is not None


def ring_number(stack: Stack, level: int, column: int) -> int:
    """Ring i = (level - 1) * columns + column: level by level from the bottom."""
    return (level - 1) * stack.columns + column


def rail(level: int) -> str:
    """rail{k}, the top rail of level k; rail0 is VSS, node 0."""
    return "0" if level == 0 else f"rail{level}"


def node(ring: int, stage: int) -> str:
    return f"r{ring}_n{stage}"


def rings(stack: Stack):
    """(ring, level, column) of every ring, in number order."""
    for level in range(1, stack.levels + 1):
        for column in range(1, stack.columns + 1):
            yield ring_number(stack, level, column), level, column


def check_stack(stack: Stack) -> None:
    if stack.levels < 1 or stack.columns < 1:
        raise StackError(f"a stack of {stack.levels} levels and {stack.columns} columns has no ring")
    if stack.stages < 3 or stack.stages % 2 == 0:
        raise StackError(f"a ring of {stack.stages} stages does not oscillate: odd and at least 3")
    if stack.bodies not in BODIES:
        raise StackError(f"bodies {stack.bodies!r} unknown (known: {', '.join(BODIES)})")


def injections(stack: Stack, injection: Injection):
    """(source ring, target ring, stage) of every injecting inverter."""
    stages = range(1, stack.stages + 1) if injection.stages == "every" else (1,)
    for level in range(1, stack.levels):
        pairs = [(ring_number(stack, level, 1), ring_number(stack, level + 1, 1))]
        if injection.direction == "both":
            pairs.append((ring_number(stack, level + 1, stack.columns), ring_number(stack, level, stack.columns)))
        for source, target in pairs:
            for stage in stages:
                yield source, target, stage


def previous(stack: Stack, stage: int) -> int:
    return stack.stages if stage == 1 else stage - 1


def injecting_input(ring: int, stage: int) -> str:
    """The net of the injecting input at stage `stage` of ring `ring`."""
    return f"r{ring}_x{stage}"


def shape_misfit(stack: Stack, ties: bool, injection: bool) -> str | None:
    """Why the stack's shape cannot carry ties or injection, or None."""
    if ties and stack.columns < 2:
        return "ties join the rings of a level: a stack of one column has none to join"
    if injection and stack.levels < 2:
        return "injection runs between levels: a stack of one level has none"
    return None


def check_coupling(stack: Stack, coupling: Coupling) -> None:
    tie, injection = coupling.tie, coupling.injection
    if tie is not None:
        if tie.kind not in TIE_KINDS or tie.nodes not in ("every", "one") or not (tie.w_um > 0 and tie.l_um > 0):
            raise StackError(f"tie {tie} is not a tie tubrik knows (kinds {', '.join(TIE_KINDS)}, nodes every/one)")
    misfit = shape_misfit(stack, tie is not None, injection is not None)
    if misfit:
        raise StackError(misfit)
    if injection is not None:
        if (injection.stages not in ("one", "every") or injection.direction not in ("up", "both")
                or injection.dc not in DC_KINDS or not (injection.scale > 0 and injection.cap_ff > 0
                                                         and injection.dc_w_um > 0 and injection.dc_l_um > 0)):
            raise StackError(f"injection {injection} is not one tubrik knows (stages one/every, direction up/both, "
                             f"dc {', '.join(DC_KINDS)})")
    if not coupling.pairs and tie is None and injection is None:
        raise StackError("a coupling without pairs, ties or injection: pass None for an uncoupled stack")
    seen = set()
    for a, b in coupling.pairs:
        if not (1 <= a <= stack.rings and 1 <= b <= stack.rings) or a == b:
            raise StackError(f"coupling pair {a}-{b} is not two rings of a stack of {stack.rings}")
        if frozenset((a, b)) in seen:
            raise StackError(f"coupling pair {a}-{b} given twice")
        seen.add(frozenset((a, b)))


def kick(stack: Stack, ring: int, lower_v: float, upper_v: float, start: str = "same") -> list[str]:
    """.ic of one ring: node k at its upper rail, node k+1 at its lower, the rest at mid-rail, so that no ring starts
    at its metastable point. "staggered": k = the ring's number modulo the stages, so that rings
    start at different phases and coupled rings have to pull in; "same": k = 1 in every ring."""
    if start not in STARTS:
        raise StackError(f"unknown start {start!r} (known: {', '.join(STARTS)})")
    first = (ring - 1) % stack.stages if start == "staggered" else 0
    values = {}
    for offset in range(stack.stages):
        stage = (first + offset) % stack.stages + 1
        values[stage] = upper_v if offset == 0 else lower_v if offset == 1 else (lower_v + upper_v) / 2
    return [f"v({node(ring, stage)})={values[stage]:.4g}" for stage in range(1, stack.stages + 1)]


@dataclass(frozen=True)
class Mirror:
    """tub_mirror as the block feeds the stack: P1 one unit, diode-connected on vbp with the bias sunk from it, P2
    ratio units into the top rail, both from VDD. Where given, each source is degenerated by xhigh_po bars and P2's
    gate (vbp_lpf) sits behind nfet resistors into a pfet MOSCAP (tubrik.netlist.cells.tub_mirror); a length or
    count of 0 leaves that part out."""
    unit_w_um: float
    l_um: float
    ratio: int
    degeneration_w_um: float = 0.0
    degeneration_l_um: float = 0.0
    filter_w_um: float = 0.0
    filter_l_um: float = 0.0
    filter_count: int = 0
    moscap_w_um: float = 0.0
    moscap_l_um: float = 0.0
    moscap_count: int = 0

    @property
    def degenerated(self) -> bool:
        return self.degeneration_l_um > 0

    @property
    def filtered(self) -> bool:
        return self.filter_count > 0

    def cell(self) -> dict:
        """[cell.tub_mirror] of the design point: the units, then each part that is there."""
        values = {"unit_w_um": self.unit_w_um, "l_um": self.l_um, "ratio": self.ratio}
        if self.degenerated:
            values |= {"degeneration_w_um": self.degeneration_w_um, "degeneration_l_um": self.degeneration_l_um}
        if self.filtered:
            values |= {"filter_w_um": self.filter_w_um, "filter_l_um": self.filter_l_um,
                       "filter_count": self.filter_count, "moscap_w_um": self.moscap_w_um,
                       "moscap_l_um": self.moscap_l_um, "moscap_count": self.moscap_count}
        return values

    @classmethod
    def of(cls, cell: dict, where: str = "tub_mirror") -> Mirror:
        """The mirror of a design point's [cell.tub_mirror]; a part given in half, or a size not positive, fails."""
        try:
            return cls(**mirror_values(cell, where))
        except DesignError as error:
            raise StackError(str(error)) from None

    def design(self) -> Design:
        return Design(IN_MEMORY, "wakeclk", "sky130A", 3, {"tub_mirror": self.cell()})


def body_n(stack: Stack, level: int) -> str:
    """The nfet body of a level: its lower rail over deep n-well, else VSS."""
    return rail(level - 1) if stack.bodies == "dnw" else "0"


def coupling_lines(stack: Stack, coupling: Coupling, corner: str, kit: Kit, command: str) -> list[str]:
    check_coupling(stack, coupling)
    lines = []
    if coupling.pairs:
        side_um = mim_side_um(coupling.cap_ff, corner, kit)
        plate = bottom_plate(coupling.cap_ff, corner, kit)
        lines += [f"* coupling {coupling.name}: {MIM} {side_um:g} x {side_um:g} um ({coupling.cap_ff:g} fF) between "
                  "corresponding nodes; top plate on the first ring of a pair, met3 bottom plate on the second",
                  f"* bottom plate to substrate {plate.ff:.4g} fF, an estimate from {plate.source}"]
        for a, b in coupling.pairs:
            for stage in range(1, stack.stages + 1):
                lines.append(f"XC{a}_{b}_{stage} {node(a, stage)} {node(b, stage)} {MIM} w={side_um:g} l={side_um:g}")
                lines.append(f"CB{a}_{b}_{stage} {node(b, stage)} 0 {plate.ff:.4g}f")
    cells = {"tub_inv": stack.inverter.cell()}
    tie, injection = coupling.tie, coupling.injection
    if tie is not None:
        cells["tub_tie"] = tie.cell()
    if injection is not None:
        cells["tub_inj"] = injection.cell(mim_side_um(injection.cap_ff, corner, kit))
    design = Design(stack.design().path, "wakeclk", "sky130A", stack.stages, cells)
    if tie is not None:
        lines.append(tub_tie(design, command))
        stages = range(1, stack.stages + 1) if tie.nodes == "every" else (1,)
        for level in range(1, stack.levels + 1):
            for column in range(1, stack.columns):
                a, b = ring_number(stack, level, column), ring_number(stack, level, column + 1)
                for stage in stages:
                    lines.append(f"XT{a}_{b}_{stage} {node(a, stage)} {node(b, stage)} vdd 0 {body_n(stack, level)} "
                                 f"{rail(level)} {rail(level)} {rail(level - 1)} tub_tie")
    if injection is not None:
        plate = bottom_plate(injection.cap_ff, corner, kit)
        lines += [tub_inj(design, command),
                  f"* injection bottom plate to substrate {plate.ff:.4g} fF on the driving node, an estimate from "
                  f"{plate.source}"]
        for source, target, stage in injections(stack, injection):
            level = (target - 1) // stack.columns + 1
            own = node(target, previous(stack, stage))
            lines.append(f"XI{target}_{stage} {node(source, previous(stack, stage))} {injecting_input(target, stage)} "
                         f"{node(target, stage)} {own} {rail(level)} {rail(level - 1)} {body_n(stack, level)} "
                         f"{rail(level)} vdd 0 tub_inj")
            lines.append(f"CBI{target}_{stage} {node(source, previous(stack, stage))} 0 {plate.ff:.4g}f")
    return lines


def ring3_min_lines(stack: Stack, kit: Kit, command: str) -> list[str]:
    """tub_inv at the kit's least widths and a tub_ring whose first inverter is it: the ring3_min_width fault."""
    wn_um, _ = kit.minima_um(NFET)
    wp_um, _ = kit.minima_um(PFET)
    inv = stack.inverter
    least = Design(stack.design().path, "wakeclk", "sky130A", stack.stages,
                   {"tub_inv": {**inv.cell(), "wp_um": wp_um, "wn_um": wn_um, "nfp": 1, "nfn": 1}})
    lines = [tub_inv(least, command).replace("tub_inv", "tub_inv_least"),
             "* ring 3 with its first inverter at the least widths (the ring3_min_width fault)",
             f".subckt tub_ring_least {ring_ports(stack.stages)}"]
    for stage in range(1, stack.stages + 1):
        source = f"n{stage - 1 if stage > 1 else stack.stages}"
        cell = "tub_inv_least" if stage == 1 else "tub_inv"
        lines.append(f"X{stage} {source} n{stage} TOP BOT NB PB {cell}")
    return lines + [".ends tub_ring_least", ""]


def stack_netlist(stack: Stack, coupling: Coupling | None, rail_v: tuple[float, ...] | None = None,
                  bias_a: float = 1e-6, corner: str = "tt", kit: Kit | None = None, command: str = COMMAND,
                  start: str = "same", load: str = "", *, mirror: Mirror | None = None, vdd_v: float = 1.8,
                  ramp_s: float = 0.0, ic: dict[str, float] | None = None, ring3_least: bool = False) -> str:
    """The stack's circuit: tub_inv and tub_ring of the netlister, the rings on nets rail{k} and r{i}_n{j}, the
    coupling (MIMs with their bottom-plate estimate, ties, injection), the feed, and the .ic of rails and rings. No
    .lib, .temp or analysis: the deck adds those. rail_v gives the rails' .ic (rail1 first); load is more circuit on
    the stack's nets (the level shifter's input on ls_in, tubrik.size.sizing).

    The feed is the bench's ideal current bias_a into the top rail, or with `mirror` the block's own: VDD (ramped
    from 0 over ramp_s where given) and tub_mirror with bias_a / ratio sunk from its diode. `ic` replaces the kicks
    and rails of `start` by these node voltages (an empty dict: no .ic, every node at 0 under uic)."""
    check_stack(stack)
    kit = kit or Kit()
    design = stack.design()
    if rail_v is None:
        rail_v = tuple(GUESS_RING_V * level for level in range(1, stack.levels + 1))
    if len(rail_v) != stack.levels:
        raise StackError(f"{len(rail_v)} rail voltages for {stack.levels} levels")
    lines = [f"* stack {stack.levels} levels x {stack.columns} columns of {stack.stages}-stage rings, "
             f"{stack.inverter.name}, bodies {stack.bodies}, written by {COMMAND}",
             tub_inv(design, command), tub_ring(design, command),
             f"* ring ports: {ring_ports(stack.stages)}; NB on the ring's lower rail (dnw) or on VSS (substrate)"]
    if ring3_least:
        if stack.rings < 3:
            raise StackError(f"the ring3_min_width fault needs a ring 3; the stack has {stack.rings}")
        lines += ring3_min_lines(stack, kit, command)
    levels_v = (0.0, *rail_v)
    ics = [f"v({rail(level)})={levels_v[level]:.4g}" for level in range(1, stack.levels + 1)]
    for ring, level, column in rings(stack):
        top, bottom = rail(level), rail(level - 1)
        nodes = " ".join(node(ring, stage) for stage in range(1, stack.stages + 1))
        cell = "tub_ring_least" if ring3_least and ring == 3 else "tub_ring"
        lines.append(f"Xr{ring} {nodes} {top} {bottom} {body_n(stack, level)} {top} {cell}")
        ics += kick(stack, ring, levels_v[level - 1], levels_v[level], start)
    if coupling is not None:
        lines += coupling_lines(stack, coupling, corner, kit, command)
    if load:
        lines.append(load)
    top = rail(stack.levels)
    if mirror is None:
        lines += [f"* the bench's ideal current into rail{stack.levels}; the stack takes its own voltage",
                  f"Ib 0 {top} dc {bias_a:.6g}"]
        if coupling is not None and coupling.needs_vdd:
            lines.append(f"Vdd vdd 0 dc {vdd_v:g}")
    else:
        if mirror.ratio < 1 or not (mirror.unit_w_um > 0 and mirror.l_um > 0):
            raise StackError(f"mirror {mirror} has no unit or ratio")
        supply = f"pwl(0 0 {ramp_s:.6g} {vdd_v:g})" if ramp_s > 0 else f"dc {vdd_v:g}"
        if mirror.degenerated or mirror.filtered:
            # the feed's sense source gives the stack current as i(Vfeed)
            lines += [tub_mirror(mirror.design(), command),
                      f"* tub_mirror from VDD: P2 carries {mirror.ratio} times the bias sunk from P1",
                      f"Xmirror vbp {'vbp_lpf' if mirror.filtered else 'vbp'} feed vdd 0 tub_mirror",
                      f"Vfeed feed {top} 0"]
        else:
            lines += [f"* tub_mirror from VDD: P2 carries {mirror.ratio} times the bias sunk from P1",
                      device("P1", "vbp", "vbp", "vdd", "vdd", PFET, mirror.unit_w_um, mirror.l_um, 1),
                      device("P2", top, "vbp", "vdd", "vdd", PFET, mirror.unit_w_um * mirror.ratio, mirror.l_um,
                             mirror.ratio)]
        lines += [f"Ibias vbp 0 dc {bias_a / mirror.ratio:.6g}", f"Vdd vdd 0 {supply}"]
    if ic is None:
        if coupling is not None and coupling.injection is not None:
            for _, target, stage in injections(stack, coupling.injection):
                level = (target - 1) // stack.columns + 1
                ics.append(f"v({injecting_input(target, stage)})={(levels_v[level - 1] + levels_v[level]) / 2:.4g}")
        lines.append(".ic " + " ".join(ics))
    elif ic:
        lines.append(".ic " + " ".join(f"v({name})={value:.4g}" for name, value in ic.items()))
    return "\n".join(lines + [""])


def deck_head(kit: Kit, corner: str, temp_c: float, title: str) -> list[str]:
    return [f"* {title}", f".lib {kit.models} {corner}", f".temp {temp_c:g}"]


# ---------------------------------------------------------------------------------------------------------------
# WINDOW MEASURE


def window_block(stack: Stack, t0: str, prefix: str = "") -> list[str]:
    """Control lines that measure, for every ring i, over the span from t0 (a vector name) to the run's end:
    cyc_r{i} whole periods between its first and last rising crossing of node n1 through the mean of its two rails,
    period_r{i}_ns their mean, and late_r{i}_ns that of the later half of them. A ring with fewer than two
    crossings gets a period of 0 and no meas is run for it (a failed meas is an ngspice error).
    Where a ring has a period, tb_r{i} (never prefixed, s) is its last rising crossing in the window.

    The count of crossings is made on the sampled waveform as meas makes it: k0 rises end before t0, kt rises in
    all; meas `rise=k` counts from the run's start, so the window's crossings are k0+1 .. kt.
    """
    lines = []
    for ring, level, _ in rings(stack):
        lo = "0" if level == 1 else f"v({rail(level - 1)})"
        n1 = f"v({node(ring, 1)})"
        r = f"r{ring}"
        lines += [
            f"* ring {ring}: rising crossings of {node(ring, 1)} through the mid-point of its rails",
            f"let mid_{r} = ({lo} + v({rail(level)})) / 2",
            f"let up_{r} = {n1} gt mid_{r}",
            f"let np_{r} = length(up_{r})",
            f"let rz_{r} = up_{r}[1, np_{r} - 1] gt up_{r}[0, np_{r} - 2]",
            f"let tz_{r} = time[1, np_{r} - 1]",
            f"let k0_{r} = floor(mean(rz_{r} * (tz_{r} lt {t0})) * (np_{r} - 1) + 0.5)",
            f"let kt_{r} = floor(mean(rz_{r}) * (np_{r} - 1) + 0.5)",
            f"let {prefix}cyc_{r} = kt_{r} - k0_{r} - 1",
            "* a ring with no crossing in the window has no period in it, not minus one",
            f"if {prefix}cyc_{r} < 0",
            f"  let {prefix}cyc_{r} = 0",
            "end",
            f"let {prefix}period_{r}_ns = 0",
            f"let {prefix}late_{r}_ns = 0",
            f"if {prefix}cyc_{r} > 1.5",
            f"  let ka_{r} = k0_{r} + 1",
            f"  let km_{r} = k0_{r} + 1 + floor({prefix}cyc_{r} / 2)",
            f"  meas tran ta_{r} when {n1}=mid_{r} rise=$&ka_{r}",
            f"  meas tran tm_{r} when {n1}=mid_{r} rise=$&km_{r}",
            f"  meas tran tb_{r} when {n1}=mid_{r} rise=$&kt_{r}",
            f"  let {prefix}period_{r}_ns = 1e9 * (tb_{r} - ta_{r}) / {prefix}cyc_{r}",
            f"  let {prefix}late_{r}_ns = 1e9 * (tb_{r} - tm_{r}) / (kt_{r} - km_{r})",
            "end",
        ]
    return lines


def end_check(label: str) -> list[str]:
    """meas and avg clip their window to a short run without an error: a run that ended early fails."""
    return ["let tend = time[length(time) - 1]",
            "if tend < tstop * (1 - 1e-5)",
            f'  echo "{label}: the run ended at $&tend s, short of $&tstop s"',
            "  quit 1",
            "end"]


# ---------------------------------------------------------------------------------------------------------------
# BIAS SEARCH


@dataclass(frozen=True)
class BiasPoint:
    """The bias for a target frequency: current A, mean ring frequency MHz, rail voltages V (rail1 first), the
    window halves' drift %, the rings' nominal period spread %, steps taken, run folder and seconds."""
    bias_a: float
    f_mhz: float
    rail_v: tuple[float, ...]
    drift_pct: float
    spread_pct: float
    steps: int
    folder: Path
    seconds: float

    @property
    def bias_ua(self) -> float:
        return 1e6 * self.bias_a


def guess_bias_a(stack: Stack, target_mhz: float) -> float:
    """f = I / (3 C V) a ring with a rough node capacitance; columns rings share the stack current."""
    inv = stack.inverter
    c_node_f = GUESS_NODE_FF_UM * (inv.wp_um + inv.wn_um) * 1e-15
    return stack.columns * stack.stages * c_node_f * GUESS_RING_V * target_mhz * 1e6


def search_deck(stack: Stack, coupling: Coupling | None, target_mhz: float, corner: str, temp_c: float,
                guess_a: float, kit: Kit, command: str, start: str = "same", load: str = "") -> str:
    """One ngspice deck: the stack, then a secant search on ln(bias) against ln(mean ring frequency)."""
    fields = ["ft", "tstop", "dt", "t0", "ib", "i0", "f0", "step", "ok", "slope", "fw", "cmin", "pmax", "pmin",
              "psum", "lsum", "bias_ua", "f_mhz", "drift_pct", "spread_pct", "steps"]
    fields += [f"rail{level}_v" for level in range(1, stack.levels + 1)]
    fields += [f"{part}_r{ring}" for ring in range(1, stack.rings + 1) for part in ("cyc", "period", "late")]
    lines = deck_head(kit, corner, temp_c, f"bias search for {target_mhz:g} MHz, {corner} {temp_c:g} C, written by "
                      f"{COMMAND} ({command})")
    lines += [stack_netlist(stack, coupling, None, guess_a, corner, kit, command, start, load),
              ".control", "set num_threads=1",
              "* kept in the const plot, assigned in place, so that they outlive each destroyed tran plot"]
    lines += [f"let {name} = 0" for name in fields]
    rail_probes = [f"v(rail{level})" for level in range(1, stack.levels + 1)]
    lines += [f"let ft = {target_mhz * 1e6:.6g}", f"let tstop = {RUN_PERIODS} / ft",
              f"let t0 = {SETTLE_PERIODS} / ft", f"let dt = 1 / ({POINTS_A_PERIOD} * ft)",
              f"let ib = {guess_a:.4g}", f"let slope = {GUESS_SLOPE}",
              f"while step < {STEPS}",
              "  alter Ib dc = $&ib",
              "  tran $&dt $&tstop uic"]
    lines += ["  " + line for line in end_check("stack search")]
    # the window block writes cyc_r*, period_r*_ns, late_r*_ns; copied into the const names below
    lines += ["  " + line for line in window_block(stack, "t0", prefix="w")]
    lines += [f"  let cyc_r{ring} = wcyc_r{ring}" for ring in range(1, stack.rings + 1)]
    lines += [f"  let period_r{ring} = wperiod_r{ring}_ns" for ring in range(1, stack.rings + 1)]
    lines += [f"  let late_r{ring} = wlate_r{ring}_ns" for ring in range(1, stack.rings + 1)]
    lines += ["  let cmin = cyc_r1"]
    lines += [f"  if cyc_r{ring} < cmin\n    let cmin = cyc_r{ring}\n  end" for ring in range(2, stack.rings + 1)]
    lines += [f"  if cmin < {NEED_CYCLES - 0.5}",
              "    * too few periods in the window: the stack runs slow, or not at all, at this current",
              '    echo "stack search: step $&step at $&ib A gave $&cmin periods, the current doubled"',
              "    let ib = 2 * ib",
              "    let i0 = 0",
              "  else"]
    body = ["let psum = 0", "let lsum = 0", "let pmax = period_r1", "let pmin = period_r1"]
    for ring in range(1, stack.rings + 1):
        body += [f"let psum = psum + period_r{ring}", f"let lsum = lsum + late_r{ring}",
                 f"if period_r{ring} > pmax", f"  let pmax = period_r{ring}", "end",
                 f"if period_r{ring} < pmin", f"  let pmin = period_r{ring}", "end"]
    body += [f"let fw = 1e9 * {stack.rings} / psum",
             f"let drift_pct = 100 * abs(lsum / psum - 1)"]
    body += ["let th = (t0 + tstop) / 2"]
    for level, probe in enumerate(rail_probes, start=1):
        r = f"rail{level}"
        body += [f"meas tran {r}_a avg {probe} from=$&t0 to=$&tstop",
                 f"let {r}_v = {r}_a",
                 f"meas tran {r}_h avg {probe} from=$&t0 to=$&th",
                 f"meas tran {r}_l avg {probe} from=$&th to=$&tstop",
                 f"if 100 * abs({r}_h / {r}_l - 1) > drift_pct",
                 f"  let drift_pct = 100 * abs({r}_h / {r}_l - 1)",
                 "end"]
    body += ["let ok = 1", "let bias_ua = 1e6 * ib", "let f_mhz = 1e-6 * fw",
             f"let spread_pct = 100 * (pmax - pmin) * {stack.rings} / psum", "let steps = step + 1",
             'echo "stack search: step $&step ib_a $&ib f_hz $&fw rail_v $&rail1_v"',
             "* secant on ln I against ln f, its slope held to 0.3..3 and its step to a factor 4",
             "if i0 > 0", "  if abs(ln(ib / i0)) > 1e-6", "    let slope = ln(fw / f0) / ln(ib / i0)", "  end", "end",
             "if slope < 0.3", "  let slope = 0.3", "end", "if slope > 3", "  let slope = 3", "end",
             "let ratio = exp(ln(ft / fw) / slope)",
             "if ratio > 4", "  let ratio = 4", "end", "if ratio < 0.25", "  let ratio = 0.25", "end",
             "let i0 = ib", "let f0 = fw", "let ib = ib * ratio",
             f"if abs(fw / ft - 1) < {CONVERGED_PCT / 100:g}", f"  let step = {STEPS}", "end"]
    lines += ["    " + line for line in body]
    lines += ["  end", "  destroy all", "  let step = step + 1", "end",
              "if ok > 0",
              "  print bias_ua f_mhz drift_pct spread_pct steps " + " ".join(
                  f"rail{level}_v" for level in range(1, stack.levels + 1)),
              "else",
              '  echo "stack search: the last run gave no window"',
              "end", "quit 0", ".endc", ".end", ""]
    return "\n".join(lines)


def bias_for_mhz(stack: Stack, coupling: Coupling | None, target_mhz: float, corner: str, temp_c: float, out: Path,
                 guess_a: float | None = None, kit: Kit | None = None, command: str = COMMAND,
                 start: str = "same", load: str = "") -> BiasPoint:
    """The bias of the stack for target_mhz (mean frequency of its rings), in one ngspice run in out/; a run that
    fails, ends more than TOLERANCE_PCT off its target or had not settled fails."""
    kit = kit or Kit()
    guess_a = guess_a or guess_bias_a(stack, target_mhz)
    text = search_deck(stack, coupling, target_mhz, corner, temp_c, guess_a, kit, command, start, load)
    began = time.monotonic()
    try:
        log = run_deck(Path(out), text)
    except NgspiceError as error:
        raise StackError(str(error)) from None
    seconds = time.monotonic() - began
    return bias_point(log, stack, target_mhz, Path(out), seconds)


def bias_point(log: str, stack: Stack, target_mhz: float, folder: Path, seconds: float) -> BiasPoint:
    """The search's figures from its output; off target, unsettled, missing or garbled fails."""
    names = ["bias_ua", "f_mhz", "drift_pct", "spread_pct", "steps"]
    names += [f"rail{level}_v" for level in range(1, stack.levels + 1)]
    try:
        got = figures(log, names)
    except HeadroomError as error:
        raise StackError(f"{folder}: {error}") from None
    off_pct = 100 * abs(got["f_mhz"] / target_mhz - 1)
    if off_pct > TOLERANCE_PCT:
        raise StackError(f"{folder}: the search ended at {got['f_mhz']:.5g} MHz, {off_pct:.2f} % off {target_mhz:g} "
                         f"(tolerance {TOLERANCE_PCT} % after {STEPS} steps)")
    if got["drift_pct"] > DRIFT_LIMIT_PCT:
        raise StackError(f"{folder}: window halves {got['drift_pct']:.3g} % apart (limit {DRIFT_LIMIT_PCT} %): "
                         "not settled")
    rail_v = tuple(got[f"rail{level}_v"] for level in range(1, stack.levels + 1))
    if got["bias_ua"] <= 0 or not all(later > earlier for earlier, later in zip((0.0, *rail_v), rail_v)):
        raise StackError(f"{folder}: bias {got['bias_ua']:g} uA or rails {rail_v} not rising from VSS")
    return BiasPoint(got["bias_ua"] * 1e-6, got["f_mhz"], rail_v, got["drift_pct"], got["spread_pct"],
                     int(got["steps"]), folder, seconds)
