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
    partner: str = ""    # input that switches the other way at the same time

    @property
    def sense(self) -> str:
        return "positive_unate" if self.positive else "negative_unate"

    @property
    def ends(self) -> tuple[dict[str, bool], dict[str, bool]]:
        return ends(self.side, self.pin, self.partner)


def ends(side: tuple[tuple[str, bool], ...], pin: str, partner: str) -> tuple[dict[str, bool], dict[str, bool]]:
    """The input states before and after pin rises, its partner falling with it."""
    low, high = {**dict(side), pin: False}, {**dict(side), pin: True}
    if partner:
        low[partner], high[partner] = True, False
    return low, high


def condition(state: tuple[tuple[str, bool], ...]) -> str:
    return "&".join(name if value else f"!{name}" for name, value in state)


def arcs(functions: dict[str, Function], inputs: list[str], legal: Legal | None = None) -> list[Arc]:
    """Every input-to-output arc, one for each side state that lets the input through.

    With legal states, the input's partner switches the other way and every other input is held at
    a legal level; without them only the inputs that the function names are held.
    """
    found = []
    for output, function in functions.items():
        used = _used(output, function, inputs)
        for pin in used:
            partner = legal.partner(pin) if legal else ""
            held = [name for name in (inputs if legal else used) if name not in (pin, partner)]
            states = []
            for values in itertools.product((False, True), repeat=len(held)):
                side = tuple(zip(held, values))
                low_state, high_state = ends(side, pin, partner)
                if legal and not (legal.allows(low_state) and legal.allows(high_state)):
                    continue
                low, high = function(low_state), function(high_state)
                if low != high:
                    states.append((side, high))
            senses = {high for _, high in states}
            if len(senses) > 1:
                raise FunctionError(f"output {output} is not unate in {pin}; non-unate arcs are not characterised")
            for side, high in states:
                found.append(Arc(pin, output, high, side, condition(side) if len(states) > 1 else "", partner))
    return found


def _used(output: str, function: Function, inputs: list[str]) -> list[str]:
    """The inputs that a function names, in input order."""
    unknown = sorted(function.names - set(inputs))
    if unknown:
        raise FunctionError(f"output {output}: function {function.text!r} names {', '.join(unknown)}, which is no input")
    return [name for name in inputs if name in function.names]


def vectors(inputs: list[str]) -> list[tuple[tuple[str, bool], ...]]:
    """Every input state, for the leakage tables."""
    return [tuple(zip(inputs, values)) for values in itertools.product((False, True), repeat=len(inputs))]


# LEGAL INPUT STATES
@dataclass(frozen=True)
class Legal:
    function: Function
    partners: tuple[tuple[str, str], ...]          # each input of a pair with the other
    states: tuple[tuple[tuple[str, bool], ...], ...]

    def partner(self, pin: str) -> str:
        return dict(self.partners).get(pin, "")

    def allows(self, state: dict[str, bool]) -> bool:
        return self.function(state)


def legal(text: str, inputs: list[str]) -> Legal:
    """The input states that a legal function allows, and the pairs of inputs that switch together.

    An input is paired with the one that is its complement in every legal state.
    """
    try:
        function = parse(text)
    except FunctionError as error:
        raise FunctionError(f"legal: {error}") from error
    unknown = sorted(function.names - set(inputs))
    if unknown:
        raise FunctionError(f"legal {text!r} names {', '.join(unknown)}, which is no input")
    states = [vector for vector in vectors(inputs) if function(dict(vector))]
    if not states:
        raise FunctionError(f"legal {text!r} allows no input state")

    partners = {}
    for pin in inputs:
        found = [other for other in inputs
                 if other != pin and all(dict(state)[other] != dict(state)[pin] for state in states)]
        if len(found) > 1:
            raise FunctionError(f"legal {text!r} makes {pin} the complement of each of {', '.join(found)}, "
                                "so it has no single partner to switch with")
        if found:
            partners[pin] = found[0]

    def switched(state: tuple[tuple[str, bool], ...], pin: str) -> tuple[tuple[str, bool], ...]:
        flipped = {pin, partners.get(pin, "")}
        return tuple((name, value != (name in flipped)) for name, value in state)

    # SWITCHES THAT STAY LEGAL
    allowed = set(states)
    stuck = [pin for pin in inputs if not any(switched(state, pin) in allowed for state in states)]
    if stuck:
        raise FunctionError(f"legal {text!r}: {', '.join(stuck)} can't switch, with a partner or alone, "
                            "without leaving the legal states")
    reached = {states[0]}
    queue = [states[0]]
    while queue:
        state = queue.pop()
        for pin in inputs:
            following = switched(state, pin)
            if following in allowed and following not in reached:
                reached.add(following)
                queue.append(following)
    unreached = [state for state in states if state not in reached]
    if unreached:
        raise FunctionError(f"legal {text!r}: {condition(unreached[0])} can't be reached from "
                            f"{condition(states[0])} by switching pins with their partners")
    return Legal(function, tuple(partners.items()), tuple(states))


def states(inputs: list[str], legal: Legal | None = None) -> list[tuple[tuple[str, bool], ...]]:
    """The input states that the leakage tables cover: the legal ones, or every one."""
    return vectors(inputs) if legal is None else list(legal.states)
