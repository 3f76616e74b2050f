"""Liberty functions, and the timing arcs and side states they imply."""

from __future__ import annotations

import itertools
import re
from dataclasses import dataclass

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!'&*|+^()]))")


class FunctionError(ValueError):
    """A function or cell whose arcs can't be worked out."""


@dataclass(frozen=True)
class Function:
    text: str
    tree: tuple

    @property
    def names(self) -> set[str]:
        found: set[str] = set()

        def walk(node: tuple) -> None:
            if node[0] == "name":
                found.add(node[1])
            for child in node[1:]:
                if isinstance(child, tuple):
                    walk(child)

        walk(self.tree)
        return found

    def __call__(self, values: dict[str, bool]) -> bool:
        return _evaluate(self.tree, values)


def _evaluate(node: tuple, values: dict[str, bool]) -> bool:
    kind = node[0]
    if kind == "name":
        return values[node[1]]
    if kind == "const":
        return node[1]
    if kind == "not":
        return not _evaluate(node[1], values)
    left, right = _evaluate(node[1], values), _evaluate(node[2], values)
    if kind == "and":
        return left and right
    if kind == "or":
        return left or right
    return left != right


def parse_outputs(functions: dict[str, str], outputs: list[str]) -> dict[str, Function]:
    """The function of each output, given for every output and no other pin."""
    if sorted(functions) != sorted(outputs):
        raise FunctionError(f"functions are given for {sorted(functions)} but the outputs are {outputs}")
    return {output: parse(text) for output, text in functions.items()}


def parse(text: str) -> Function:
    """A Liberty function: ! and ' for not, & and * for and, ^ for xor, | and + for or."""
    tokens = []
    position = 0
    stripped = text.rstrip()
    while position < len(stripped):
        match = TOKEN.match(stripped, position)
        if not match:
            raise FunctionError(f"function {text!r}: can't read {stripped[position:].strip()!r}")
        name, constant, symbol = match.groups()
        tokens.append(("name", name) if name else ("const", constant == "1") if constant else ("op", symbol))
        position = match.end()
    if not tokens:
        raise FunctionError("function is empty")

    index = 0

    def peek() -> tuple | None:
        return tokens[index] if index < len(tokens) else None

    def take(symbol: str) -> bool:
        nonlocal index
        if peek() == ("op", symbol):
            index += 1
            return True
        return False

    def primary() -> tuple:
        nonlocal index
        token = peek()
        if token is None:
            raise FunctionError(f"function {text!r} ends early")
        if take("!"):
            node = ("not", primary())
        elif take("("):
            node = disjunction()
            if not take(")"):
                raise FunctionError(f"function {text!r} has an unclosed '('")
        elif token[0] in ("name", "const"):
            index += 1
            node = token
        else:
            raise FunctionError(f"function {text!r}: {token[1]!r} where an operand belongs")
        while take("'"):
            node = ("not", node)
        return node

    def operands(next_level, kind: str, *symbols: str) -> tuple:
        node = next_level()
        while any(take(symbol) for symbol in symbols):
            node = (kind, node, next_level())
        return node

    def conjunction() -> tuple:
        return operands(primary, "and", "&", "*")

    def exclusive() -> tuple:
        return operands(conjunction, "xor", "^")

    def disjunction() -> tuple:
        return operands(exclusive, "or", "|", "+")

    tree = disjunction()
    if index != len(tokens):
        raise FunctionError(f"function {text!r}: {tokens[index][1]!r} is left over")
    return Function(text, tree)


@dataclass(frozen=True)
class Arc:
    pin: str             # input that switches
    output: str
    positive: bool       # output moves with the input
    side: tuple[tuple[str, bool], ...]  # the other inputs, held
    when: str            # Liberty condition of the side inputs, "" when only one state sensitises

    @property
    def sense(self) -> str:
        return "positive_unate" if self.positive else "negative_unate"


def condition(state: tuple[tuple[str, bool], ...]) -> str:
    return "&".join(name if value else f"!{name}" for name, value in state)


def arcs(functions: dict[str, Function], inputs: list[str]) -> list[Arc]:
    """Every input-to-output arc, one for each side state that lets the input through."""
    found = []
    for output, function in functions.items():
        unknown = sorted(function.names - set(inputs))
        if unknown:
            raise FunctionError(f"output {output}: function {function.text!r} names {', '.join(unknown)}, which is no input")
        used = [name for name in inputs if name in function.names]
        for pin in used:
            others = [name for name in used if name != pin]
            states = []
            for values in itertools.product((False, True), repeat=len(others)):
                side = tuple(zip(others, values))
                low = function({**dict(side), pin: False})
                high = function({**dict(side), pin: True})
                if low != high:
                    states.append((side, high))
            senses = {high for _, high in states}
            if len(senses) > 1:
                raise FunctionError(f"output {output} is not unate in {pin}; non-unate arcs are not characterised")
            for side, high in states:
                found.append(Arc(pin, output, high, side, condition(side) if len(states) > 1 else ""))
    return found


def vectors(inputs: list[str]) -> list[tuple[tuple[str, bool], ...]]:
    """Every input state, for the leakage tables."""
    return [tuple(zip(inputs, values)) for values in itertools.product((False, True), repeat=len(inputs))]
