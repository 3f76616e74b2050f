"""Reader of Liberty groups and attributes, for the files the characteriser writes."""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from scrl.files import read_text

TOKEN = re.compile(r'\s*(?:("(?:[^"\\]|\\.)*")|([{}():;,])|([^\s{}():;,"]+))')


class LibertyReadError(ValueError):
    """A Liberty file that can't be read."""


@dataclass
class Group:
    kind: str
    args: list[str]
    attributes: dict[str, str] = field(default_factory=dict)
    complex: dict[str, list[list[str]]] = field(default_factory=dict)  # every use of each name
    groups: list["Group"] = field(default_factory=list)

    def find(self, kind: str, name: str | None = None) -> list["Group"]:
        return [group for group in self.groups if group.kind == kind and (name is None or group.args[:1] == [name])]

    def table(self, kind: str) -> tuple[list[float], list[float], list[list[float]]]:
        """index_1, index_2 and values of a two-dimensional table group."""
        groups = self.find(kind)
        if not groups:
            raise LibertyReadError(f"{self.kind} {self.args} has no {kind} table")
        if len(groups) > 1:
            raise LibertyReadError(f"{self.kind} {self.args} has {len(groups)} {kind} tables where one belongs")
        (group,) = groups
        try:
            first = [float(value) for value in group.complex["index_1"][0][0].split(",")]
            second = [float(value) for value in group.complex["index_2"][0][0].split(",")]
            rows = [[float(value) for value in row.split(",")] for row in group.complex["values"][0]]
        except (KeyError, ValueError) as error:
            raise LibertyReadError(f"{kind} table of {self.args} can't be read: {error}") from error
        if len(rows) != len(first) or any(len(row) != len(second) for row in rows):
            raise LibertyReadError(f"{kind} table of {self.args} does not match its indices")
        return first, second, rows


def _tokens(text: str, path: Path) -> list[str]:
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    tokens, position = [], 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            if text[position:].strip():
                raise LibertyReadError(f"Liberty {path}: can't read {text[position:position + 40].strip()!r}")
            break
        token = match.group(1) or match.group(2) or match.group(3)
        if token is None:
            break
        tokens.append(token)
        position = match.end()
    return tokens


def read_liberty(path: Path) -> Group:
    tokens = _tokens(read_text(path, "Liberty", LibertyReadError), path)
    index = 0

    def fail(why: str) -> LibertyReadError:
        near = " ".join(tokens[max(0, index - 3):index + 3])
        return LibertyReadError(f"Liberty {path}: {why} near {near!r}")

    def take(expected: str | None = None) -> str:
        nonlocal index
        if index >= len(tokens):
            raise fail("the file ends early")
        token = tokens[index]
        if expected is not None and token != expected:
            raise fail(f"{expected!r} expected, not {token!r}")
        index += 1
        return token

    def unquote(token: str) -> str:
        return token[1:-1] if token.startswith('"') else token

    def statement(parent: Group | None) -> Group | None:
        name = take()
        if name in "{}():;,":
            raise fail(f"{name!r} where a name belongs")
        if take() == ":":
            if parent is None:
                raise fail(f"{name} stands outside a group")
            value = take()
            take(";")
            parent.attributes[name] = unquote(value)
            return None
        if tokens[index - 1] != "(":
            raise fail(f"':' or '(' expected after {name}")
        args = []
        while tokens[index:index + 1] != [")"]:
            args.append(unquote(take()))
            if tokens[index:index + 1] == [","]:
                take(",")
        take(")")
        if tokens[index:index + 1] == ["{"]:
            take("{")
            group = Group(name, args)
            while tokens[index:index + 1] != ["}"]:
                statement(group)
            take("}")
            if parent is not None:
                parent.groups.append(group)
            return group
        if index < len(tokens) and tokens[index] == ";":
            take(";")
        if parent is None:
            raise fail(f"{name} stands outside a group")
        parent.complex.setdefault(name, []).append(args)
        return None

    library = statement(None)
    if library is None or library.kind != "library":
        raise LibertyReadError(f"Liberty {path} holds no library group")
    if index != len(tokens):
        raise fail("text after the library group")
    return library
