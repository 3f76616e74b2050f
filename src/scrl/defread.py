"""Token cursor over a DEF file, with a plain error for the caller's users."""

from __future__ import annotations

import re
from pathlib import Path
from typing import Callable

from scrl.files import read_text

INTEGER = re.compile(r"-?\d+")
ORIENTATIONS = {"N", "S", "E", "W", "FN", "FS", "FE", "FW"}
# Sections that a reader without a handler for them skips up to their END
SECTIONS = {"PROPERTYDEFINITIONS", "VIAS", "STYLES", "NONDEFAULTRULES", "REGIONS", "COMPONENTS", "PINS",
            "PINPROPERTIES", "BLOCKAGES", "SLOTS", "FILLS", "SPECIALNETS", "NETS", "SCANCHAINS", "GROUPS"}


def unescape(name: str) -> str:
    return re.sub(r"\\(.)", r"\1", name)


class DefTokens:
    def __init__(self, text: str, where: str, error: type[Exception]):
        self.tokens = re.findall(r'"[^"]*"|\S+', re.sub(r"(?m)(^|\s)#.*$", " ", text))
        self.index = 0
        self.where = where  # "DEF path", the start of every message
        self.error = error

    @classmethod
    def read(cls, path: Path, what: str, error: type[Exception]) -> DefTokens:
        return cls(read_text(path, what, error), f"{what} {path}", error)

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

    def walk(self, handlers: dict[str, Callable[[], None]]) -> int:
        """Database units per micron, read with every statement up to END DESIGN.

        A keyword of handlers is handed to its handler once taken, a section at most once. Other
        sections and statements are skipped.
        """
        units, seen = None, set()
        while self.more():
            keyword = self.take()
            if keyword == "END":
                self.expect("DESIGN")
                break
            if keyword in handlers:
                if keyword in seen:
                    raise self.fail(f"a second {keyword} section")
                if keyword in SECTIONS:
                    seen.add(keyword)
                handlers[keyword]()
            elif keyword == "UNITS":
                self.expect("DISTANCE", "MICRONS")
                units = self.integer("UNITS")
                self.expect(";")
            elif keyword in SECTIONS:
                self.skip_section(keyword)
            elif keyword == "BEGINEXT":
                while self.take() != "ENDEXT":
                    pass
            else:
                self.statement()
        else:
            raise self.error(f"{self.where} has no END DESIGN, so it is cut short")
        if units is None or units <= 0:
            raise self.error(f"{self.where} has no UNITS DISTANCE MICRONS")
        return units
