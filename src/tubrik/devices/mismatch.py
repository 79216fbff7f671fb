"""Vth mismatch of the kit's core devices: each instance's own Vth draw, evaluated from the kit's model files."""
from __future__ import annotations

import ast
import math
import re
from contextlib import contextmanager
from functools import lru_cache
from pathlib import Path

from tubrik.kit import DEVICES, Kit, KitError

CORNER = "tt_mm"  # the corner that switches the per-instance draw on
GLOBAL_FILE = "continuous/models_global.spice"
FET_FILE = "continuous/models_fet.spice"
DRAW = "agauss"
FUNCTIONS = {"sqrt": math.sqrt}

# name = value pairs of a .param or instance card; a value is a {braced expression} or one bare token
PAIR = re.compile(r"(\w+)\s*=\s*(\{[^{}]*\}|[^\s{}=]+)")


def statements(text: str) -> list[str]:
    """The SPICE statements of a file: comment lines and inline ';' comments dropped, '+' continuations joined."""
    joined = []
    for line in text.splitlines():
        line = line.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if joined:
                joined[-1] += " " + line.lstrip()[1:]
            continue
        joined.append(line.strip())
    return joined


def pairs(statement: str) -> dict[str, str]:
    return {name.lower(): value.strip("{}").strip() for name, value in PAIR.findall(statement)}


def read(path: Path) -> str:
    try:
        return path.read_text()
    except OSError as error:
        raise KitError(f"kit model file unreadable: {error}") from error


def file_params(path: Path) -> dict[str, str]:
    """The .param values of one file."""
    params = {}
    for statement in statements(read(path)):
        if statement.split()[0].lower() == ".param":
            params.update(pairs(statement))
    return params


def corner_layers(library: Path) -> list[tuple[dict[str, str], str]]:
    """The .param values of the library's tt_mm section, then those of the parameter files it includes."""
    found = re.search(r"^\.lib\s+%s\s*$(.*?)^\.endl\b" % CORNER, read(library), re.M | re.S | re.I)
    if not found:
        raise KitError(f"no section {CORNER} in {library}")
    params, includes = {}, []
    for statement in statements(found[1]):
        keyword = statement.split()[0].lower()
        if keyword == ".param":
            params.update(pairs(statement))
        elif keyword == ".include":
            includes.append(statement.split()[1].strip("'\""))
    for name in (GLOBAL_FILE, FET_FILE):
        if name not in includes:
            raise KitError(f"section {CORNER} of {library} does not include {name}")
    layers = [(params, f"section {CORNER} of {library}")]
    for name in includes:
        # the corner's process shifts (parameters_fet_tt.spice) and the globals; the other files hold devices
        if re.fullmatch(r"continuous/parameters_fet_\w+\.spice", name) or name == GLOBAL_FILE:
            layers.append((file_params(library.parent / name), str(library.parent / name)))
    return layers


def subckt(path: Path, device: str) -> tuple[dict[str, str], dict[str, str]]:
    """(the subcircuit's header and .param values, its transistor card's parameters) of one device."""
    found = re.search(r"^\.subckt\s+%s\s(.*?)^\.ends\b" % re.escape(device), read(path), re.M | re.S | re.I)
    if not found:
        raise KitError(f"no subckt {device} in {path}")
    body = statements(found[1])
    params = pairs(body[0])  # the header's own defaults, e.g. mult=1
    cards = []
    for statement in body[1:]:
        if statement.split()[0].lower() == ".param":
            params.update(pairs(statement))
        elif statement[0] in "mM":
            cards.append(pairs(statement))
    if len(cards) != 1:
        raise KitError(f"subckt {device} in {path} holds {len(cards)} transistor cards, not one")
    return params, cards[0]


def parse(text: str, name: str, where: str) -> ast.expr:
    """One kit expression as a Python tree, allowing only numbers, names, + - * /, sqrt and the AGAUSS draw."""
    try:
        tree = ast.parse(text, mode="eval").body
    except SyntaxError:
        raise KitError(f"{name} = {{{text}}} in {where}: not an expression tubrik can evaluate") from None
    for node in ast.walk(tree):
        if isinstance(node, ast.Call):
            if not (isinstance(node.func, ast.Name) and node.func.id.lower() in (*FUNCTIONS, DRAW)) or node.keywords:
                raise KitError(f"{name} = {{{text}}} in {where}: only sqrt and AGAUSS calls are evaluated")
        elif not isinstance(node, (ast.Constant, ast.Name, ast.BinOp, ast.UnaryOp, ast.Load, ast.Add, ast.Sub,
                                   ast.Mult, ast.Div, ast.USub, ast.UAdd)):
            raise KitError(f"{name} = {{{text}}} in {where}: {type(node).__name__} is not evaluated")
        if isinstance(node, ast.Constant) and not isinstance(node.value, (int, float)):
            raise KitError(f"{name} = {{{text}}} in {where}: {node.value!r} is not a number")
    return tree


def divide(numerator: float, denominator: float, node: ast.expr) -> float:
    if denominator == 0:
        raise KitError(f"division by zero in {ast.unparse(node)}")
    return numerator / denominator


class Scope:
    """Names bound to kit expressions, first match wins: the device size, the subcircuit, the corner, the globals."""

    def __init__(self, layers: list[tuple[dict[str, str], str]]):
        self.layers = layers
        self.busy: set[str] = set()

    def lookup(self, name: str) -> tuple[ast.expr, str]:
        for values, where in self.layers:
            if name.lower() in values:
                return parse(values[name.lower()], name, where), where
        raise KitError(f"{name} is not set in any of: {', '.join(where for _, where in self.layers)}")

    def has_draw(self, node: ast.expr) -> bool:
        for part in ast.walk(node):
            if isinstance(part, ast.Call) and part.func.id.lower() == DRAW:
                return True
            if isinstance(part, ast.Name) and self.is_param(part.id):
                with self.entered(part.id):
                    if self.has_draw(self.lookup(part.id)[0]):
                        return True
        return False

    def is_param(self, name: str) -> bool:
        # the names of calls (sqrt, AGAUSS) are walked as names too; they are no parameters
        return name.lower() not in (*FUNCTIONS, DRAW)

    @contextmanager
    def entered(self, name: str):
        """Follow a name into its expression; a name met again on the way is a loop in the kit's definitions."""
        if name.lower() in self.busy:
            raise KitError(f"{name} is defined through itself")
        self.busy.add(name.lower())
        try:
            yield
        finally:
            self.busy.discard(name.lower())

    def value(self, node: ast.expr) -> float:
        """The number a draw-free expression stands for."""
        if isinstance(node, ast.Constant):
            return float(node.value)
        if isinstance(node, ast.Name):
            with self.entered(node.id):
                return self.value(self.lookup(node.id)[0])
        if isinstance(node, ast.UnaryOp):
            return -self.value(node.operand) if isinstance(node.op, ast.USub) else self.value(node.operand)
        if isinstance(node, ast.BinOp):
            left, right = self.value(node.left), self.value(node.right)
            if isinstance(node.op, ast.Add):
                return left + right
            if isinstance(node.op, ast.Sub):
                return left - right
            if isinstance(node.op, ast.Mult):
                return left * right
            return divide(left, right, node)
        if isinstance(node, ast.Call) and node.func.id.lower() in FUNCTIONS:
            if len(node.args) != 1:
                raise KitError(f"{ast.unparse(node)}: sqrt takes one argument")
            argument = self.value(node.args[0])
            if argument < 0:
                raise KitError(f"{ast.unparse(node)}: square root of {argument:g}")
            return FUNCTIONS[node.func.id.lower()](argument)
        raise KitError(f"{ast.unparse(node)}: a draw where a fixed value is needed")

    def sigma(self, node: ast.expr) -> float | None:
        """How far one sigma of the expression's one AGAUSS draw moves it; None where no draw is in it.

        Terms without a draw shift the mean only: their names must be set, their values are not needed. The
        expression must be linear in a single draw, else its spread is no one coefficient and this fails.
        """
        if not self.has_draw(node):
            return None
        if isinstance(node, ast.Name):
            with self.entered(node.id):
                return self.sigma(self.lookup(node.id)[0])
        if isinstance(node, ast.UnaryOp):
            inner = self.sigma(node.operand)
            return -inner if isinstance(node.op, ast.USub) else inner
        if isinstance(node, ast.Call) and node.func.id.lower() == DRAW:
            if len(node.args) != 3:
                raise KitError(f"{ast.unparse(node)}: AGAUSS takes (nominal, variation, sigmas)")
            # ngspice: agauss(nominal, variation, n) has a standard deviation of variation / n
            return divide(self.value(node.args[1]), self.value(node.args[2]), node)
        if isinstance(node, ast.BinOp):
            left, right = self.has_draw(node.left), self.has_draw(node.right)
            if isinstance(node.op, (ast.Add, ast.Sub)):
                if left and right:
                    raise KitError(f"{ast.unparse(node)}: two draws in one sum; their spread is no one term")
                part = self.sigma(node.left if left else node.right)
                return -part if right and isinstance(node.op, ast.Sub) else part
            if isinstance(node.op, ast.Mult) and not (left and right):
                return self.sigma(node.left) * self.value(node.right) if left else \
                    self.value(node.left) * self.sigma(node.right)
            if isinstance(node.op, ast.Div) and not right:
                return divide(self.sigma(node.left), self.value(node.right), node)
        raise KitError(f"{ast.unparse(node)}: not linear in its draw")


def check_device(device: str) -> None:
    if device not in DEVICES:
        raise KitError(f"device {device!r} is not one of {', '.join(DEVICES)}")


@lru_cache(maxsize=8)
def kit_values(library: Path, device: str) -> tuple[list, dict[str, str], dict[str, str]]:
    """(corner layers, subckt values, transistor card) of a device; models_fet.spice is 2 MB, so read once."""
    fet = library.parent / FET_FILE
    layers = corner_layers(library)
    subckt_values, card = subckt(fet, device)
    return layers, subckt_values, card


def scope(device: str, kit: Kit | None, size: dict[str, str]) -> tuple[Scope, dict[str, str], str]:
    check_device(device)
    library = (kit or Kit()).models
    layers, subckt_values, card = kit_values(library, device)
    fet = library.parent / FET_FILE
    return (Scope([(size, "the device size"), (subckt_values, f"subckt {device} of {fet}"), *layers]), card,
            f"the {device} card of {fet}")


def slope_mv_um(device: str, kit: Kit | None = None) -> float:
    """The kit's Vth matching constant of a device, sw_mm_vth0_<device>, in mV um."""
    kit_scope, _, _ = scope(device, kit, {})
    name = f"sw_mm_vth0_{device}"
    return 1e3 * kit_scope.value(kit_scope.lookup(name)[0])


def sigma_vth_mv(device: str, w_um: float, l_um: float, m: int = 1, kit: Kit | None = None) -> float:
    """Sigma of one instance's Vth (its delvto) in the tt_mm corner, in mV, at W and L in um.

    m is the kit's subcircuit parameter mult; an X card written with m = n instead keeps mult = 1, and ngspice
    gives its n copies one shared draw.
    """
    if min(w_um, l_um, m) <= 0:
        raise KitError(f"W = {w_um} um, L = {l_um} um, m = {m}: each must be above zero")
    kit_scope, card, where = scope(device, kit, {"w": repr(float(w_um)), "l": repr(float(l_um)),
                                                 "mult": repr(float(m))})
    if "delvto" not in card:
        raise KitError(f"no delvto in {where}")
    spread_v = kit_scope.sigma(parse(card["delvto"], "delvto", where))
    if spread_v is None:
        raise KitError(f"delvto of {where} holds no AGAUSS draw")
    return 1e3 * abs(spread_v)
