"""Token cursor over a DEF file, with a plain error for the caller's users."""

from __future__ import annotations

import re

INTEGER = re.compile(r"-?\d+")


def unescape(name: str) -> str:
    return re.sub(r"\\(.)", r"\1", name)


class DefTokens:
    def __init__(self, text: str, where: str, error: type[Exception]):
        self.tokens = re.findall(r'"[^"]*"|\S+', re.sub(r"(?m)(^|\s)#.*$", " ", text))
        self.index = 0
        self.where = where  # "DEF path", the start of every message
        self.error = error

    def fail(self, why: str) -> Exception:
        near = " ".join(self.tokens[max(0, self.index - 5):self.index + 4])
        return self.error(f"{self.where}: {why} near {near!r}")

    def more(self) -> bool:
        return self.index < len(self.tokens)

    def peek(self, ahead: int = 0) -> str | None:
        position = self.index + ahead
        return self.tokens[position] if position < len(self.tokens) else None

    def take(self) -> str:
        if self.index >= len(self.tokens):
            raise self.fail("the file ends early")
        self.index += 1
        return self.tokens[self.index - 1]

    def integer(self, what: str) -> int:
        token = self.take()
        if not INTEGER.fullmatch(token):
            raise self.fail(f"{what} {token!r} is not an integer")
        return int(token)

    def expect(self, *words: str) -> None:
        for word in words:
            if self.take() != word:
                raise self.fail(f"{' '.join(words)} expected")

    def statement(self) -> list[str]:
        words = []
        while (word := self.take()) != ";":
            words.append(word)
        return words

    def skip_section(self, keyword: str) -> None:
        """Past the END of a section whose keyword was just taken."""
        while not (self.take() == "END" and self.peek() == keyword):
            pass
        self.take()
