# ----------------------------------------------------------------------
# logic.py  Liberty functions, sensitising states and arc senses
# ----------------------------------------------------------------------
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass, field

from .kit import CellView, KitTiming


class LogicError(Exception):
    pass


# ----------------------------------------------------------------------
# Expressions
# ----------------------------------------------------------------------
@dataclass(frozen=True)
class Expr:
    op: str                         # var, const, not, and, or, xor
    args: tuple = ()
    name: str | None = None         # variable name
    value: int | None = None        # constant 0 or 1


def var(name: str) -> Expr:
    return Expr("var", name=name)


def const(value: int) -> Expr:
    return Expr("const", value=int(bool(value)))


def negate(expr: Expr) -> Expr:
    return Expr("not", (expr,))


_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_.\[\]]*)|([01])(?![0-9A-Za-z_])|([!'&*|+^()]))")
_STARTS_OPERAND = ("name", "const", "(", "!")


def _tokens(text: str) -> list[tuple[str, str]]:
    tokens = []
    position = 0
    end = len(text.rstrip())
    while position < end:
        match = _TOKEN.match(text, position)
        if match is None:
            raise LogicError(f"cannot read function {text!r} at {text[position:].strip()!r}")
        name, constant, symbol = match.groups()
        if name:
            tokens.append(("name", name))
        elif constant:
            tokens.append(("const", constant))
        else:
            tokens.append((symbol, symbol))
        position = match.end()
    return tokens


class _Parser:
    # Precedence, lowest first: OR (| +), AND (& * space), XOR (^), NOT (! ').
    # XOR binds tighter than AND in Liberty, so "A ^ B & C" is (A ^ B) & C
    # and "A B ^ C" is A & (B ^ C), as Yosys read_liberty builds them.
    def __init__(self, text: str):
        self.text = text
        self.tokens = _tokens(text)
        self.index = 0

    def fail(self, reason: str):
        raise LogicError(f"cannot read function {self.text!r}: {reason}")

    def peek(self) -> str | None:
        return self.tokens[self.index][0] if self.index < len(self.tokens) else None

    def take(self) -> tuple[str, str]:
        token = self.tokens[self.index]
        self.index += 1
        return token

    def parse(self) -> Expr:
        if not self.tokens:
            self.fail("empty")
        expr = self.either()
        if self.peek() is not None:
            self.fail(f"unexpected {self.tokens[self.index][1]!r}")
        return expr

    def either(self) -> Expr:
        expr = self.both()
        while self.peek() in ("|", "+"):
            self.take()
            expr = Expr("or", (expr, self.both()))
        return expr

    def both(self) -> Expr:
        expr = self.exclusive()
        while True:
            if self.peek() in ("&", "*"):
                self.take()
            elif self.peek() not in _STARTS_OPERAND:
                return expr
            expr = Expr("and", (expr, self.exclusive()))

    def exclusive(self) -> Expr:
        expr = self.unary()
        while self.peek() == "^":
            self.take()
            expr = Expr("xor", (expr, self.unary()))
        return expr

    def unary(self) -> Expr:
        if self.peek() == "!":
            self.take()
            return negate(self.unary())
        expr = self.operand()
        while self.peek() == "'":
            self.take()
            expr = negate(expr)
        return expr

    def operand(self) -> Expr:
        kind = self.peek()
        if kind is None:
            self.fail("ends early")
        kind, text = self.take()
        if kind == "name":
            return var(text)
        if kind == "const":
            return const(int(text))
        if kind == "(":
            expr = self.either()
            if self.peek() != ")":
                self.fail("missing )")
            self.take()
            return expr
        self.fail(f"unexpected {text!r}")


def parse(text: str | Expr) -> Expr:
    if isinstance(text, Expr):
        return text
    return _Parser(text).parse()


def variables(expr: str | Expr) -> set[str]:
    expr = parse(expr)
    if expr.op == "var":
        return {expr.name}
    found = set()
    for arg in expr.args:
        found |= variables(arg)
    return found


def evaluate(expr: str | Expr, assignment: dict[str, int]) -> int:
    expr = parse(expr)
    if expr.op == "var":
        if expr.name not in assignment:
            raise LogicError(f"no value for {expr.name}")
        return int(bool(assignment[expr.name]))
    if expr.op == "const":
        return expr.value
    values = [evaluate(arg, assignment) for arg in expr.args]
    if expr.op == "not":
        return 1 - values[0]
    if expr.op == "and":
        return values[0] & values[1]
    if expr.op == "or":
        return values[0] | values[1]
    if expr.op == "xor":
        return values[0] ^ values[1]
    raise LogicError(f"unknown operator {expr.op}")


def substitute(expr: str | Expr, replacements: dict[str, Expr]) -> Expr:
    expr = parse(expr)
    if expr.op == "var":
        return replacements.get(expr.name, expr)
    if not expr.args:
        return expr
    return Expr(expr.op, tuple(substitute(arg, replacements) for arg in expr.args))


# ----------------------------------------------------------------------
# Arcs
# ----------------------------------------------------------------------
@dataclass
class Arc:
    cell: str
    related_pin: str
    output: str
    timing_sense: str
    timing_type: str
    side_states: list[dict[str, int]]
    enable: dict[str, int] = field(default_factory=dict)


@dataclass(frozen=True)
class KitArc:
    pin: str                        # pin holding the kit timing group
    timing: KitTiming


_CHECKS = ("setup", "hold", "recovery", "removal", "skew", "min_pulse_width",
           "minimum_period", "nochange", "non_seq")


def is_check(timing_type: str) -> bool:
    return timing_type.startswith(_CHECKS)


def _all_states(pins: list[str]):
    for values in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, values))


def _function(view: CellView, text: str) -> tuple[Expr, Expr]:
    expr = parse(text)
    enable = const(1)
    latch = view.latch
    if latch is not None and {latch.state, latch.state_n} & variables(expr):
        # Through a transparent latch the state follows data_in while the
        # enable is true, so the output is analysed as a function of data_in.
        data = parse(latch.data_in)
        replacements = {latch.state: data}
        if latch.state_n:
            replacements[latch.state_n] = negate(data)
        expr = substitute(expr, replacements)
        enable = parse(latch.enable)
    return expr, enable


def _kit_timing_type(view: CellView, output: str, related: str) -> str:
    groups = [t for t in view.pin(output).timing if t.related_pin == related]
    for timing in groups:
        if not is_check(timing.timing_type):
            return timing.timing_type
    raise LogicError(f"{view.name}: the kit has no timing group for {related} to {output}")


def cell_arcs(view: CellView) -> list[Arc]:
    inputs = [pin.name for pin in view.pins if pin.direction in ("input", "inout")]
    arcs = []
    for output in view.pins:
        if output.direction not in ("output", "inout") or not output.function:
            continue
        expr, enable = _function(view, output.function)
        unknown = (variables(expr) | variables(enable)) - set(inputs)
        if unknown:
            raise LogicError(f"{view.name}: function of {output.name} uses unknown pins "
                             f"{', '.join(sorted(unknown))}")

        for related in inputs:
            if related == output.name or related not in variables(expr):
                continue
            others = [pin for pin in inputs if pin != related]
            states, senses = [], set()
            for state in _all_states(others):
                if not evaluate(enable, {**state, related: 0}) or not evaluate(enable, {**state, related: 1}):
                    continue
                low = evaluate(expr, {**state, related: 0})
                high = evaluate(expr, {**state, related: 1})
                if low != high:
                    states.append(state)
                    senses.add("positive_unate" if high > low else "negative_unate")
            if not states:
                continue

            sense = senses.pop() if len(senses) == 1 else "non_unate"
            held = {pin: states[0][pin] for pin in sorted(variables(enable))
                    if pin in others and all(state[pin] == states[0][pin] for state in states)}
            arcs.append(Arc(
                cell=view.name,
                related_pin=related,
                output=output.name,
                timing_sense=sense,
                timing_type=_kit_timing_type(view, output.name, related),
                side_states=states,
                enable=held,
            ))
    return arcs


EDGE_TIMING = ("rising_edge", "falling_edge")


def enable_arcs(view: CellView) -> list[Arc]:
    """Arcs from a latch's enable to every output that follows its state."""
    latch = view.latch
    if latch is None:
        return []
    inputs = {pin.name for pin in view.pins if pin.direction in ("input", "inout")}
    if inputs != {latch.data_in, latch.enable}:
        raise LogicError(f"{view.name}: an enable arc is built for a latch with inputs {latch.data_in} and "
                         f"{latch.enable} only, not {', '.join(sorted(inputs))}")
    arcs = []
    for output in view.pins:
        groups = [t for t in output.timing if t.related_pin == latch.enable and not is_check(t.timing_type)]
        if not groups:
            continue
        if len(groups) != 1 or groups[0].timing_type not in EDGE_TIMING:
            raise LogicError(f"{view.name}: {latch.enable} to {output.name} has timing types "
                             f"{[g.timing_type for g in groups]}, not one of {', '.join(EDGE_TIMING)}")
        expr, _ = _function(view, output.function)
        # one side state per output edge: the data level that makes the output rise, then fall
        levels = {evaluate(expr, {latch.data_in: level}): level for level in (0, 1)}
        if set(levels) != {0, 1}:
            raise LogicError(f"{view.name}: {output.name} does not follow {latch.data_in}")
        arcs.append(Arc(cell=view.name, related_pin=latch.enable, output=output.name, timing_sense="non_unate",
                        timing_type=groups[0].timing_type,
                        side_states=[{latch.data_in: levels[1]}, {latch.data_in: levels[0]}]))
    return arcs


def unbuilt_kit_timing(view: CellView, built: set[tuple[str, str, str]] | None = None) -> list[KitArc]:
    """Kit timing groups outside built, by default outside what cell_arcs finds."""
    if built is None:
        built = {(arc.output, arc.related_pin, arc.timing_type) for arc in cell_arcs(view)}
    return [KitArc(pin.name, timing)
            for pin in view.pins for timing in pin.timing
            if (pin.name, timing.related_pin, timing.timing_type) not in built]
