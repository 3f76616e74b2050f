"""Reader of the macro LEF that the library writes: size and pin rectangles."""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from scrl.files import read_text

# Statements that carry nothing the checks need, by where they may stand
HEADER = {"VERSION", "BUSBITCHARS", "DIVIDERCHAR", "NAMESCASESENSITIVE"}
MACRO = {"CLASS", "FOREIGN", "ORIGIN", "SYMMETRY", "SITE", "SOURCE", "EEQ", "FIXEDMASK"}
PIN = {"DIRECTION", "USE", "SHAPE", "ANTENNAGATEAREA", "ANTENNADIFFAREA", "TAPERRULE", "NETEXPR"}
NUMBER = r"-?\d+(?:\.\d+)?"


class LefReadError(ValueError):
    """A LEF file that can't be read."""


@dataclass
class Macro:
    name: str
    size: tuple[float, float] | None = None
    pins: dict[str, dict[str, list[tuple[float, float, float, float]]]] = field(default_factory=dict)
    obstructions: dict[str, list[tuple[float, float, float, float]]] = field(default_factory=dict)


def read_lef(path: Path) -> dict[str, Macro]:
    text = read_text(path, "LEF", LefReadError)

    macros: dict[str, Macro] = {}
    macro: Macro | None = None
    pin: dict | None = None
    pin_name = ""
    shapes: dict | None = None
    layer: list | None = None
    in_port = in_site = ended = False

    def fail(number: int, line: str, why: str) -> LefReadError:
        return LefReadError(f"LEF {path} line {number}: {why}: {line.strip()!r}")

    for number, line in enumerate(text.splitlines(), 1):
        words = line.replace(";", " ; ").split()
        if not words or words[0].startswith("#"):
            continue
        keyword = words[0]
        if ended:
            raise fail(number, line, "text after END LIBRARY")
        statement = words[-1] == ";"

        if macro is None:
            if keyword == "MACRO" and len(words) == 2:
                macro = Macro(words[1])
                if macro.name in macros:
                    raise fail(number, line, f"macro {macro.name} is defined twice")
            elif keyword == "SITE" and len(words) == 2:
                in_site = True
            elif in_site and keyword == "END" and len(words) == 2:
                in_site = False
            elif in_site and statement:
                continue
            elif keyword in HEADER and statement:
                continue
            elif words == ["END", "LIBRARY"]:
                ended = True
            else:
                raise fail(number, line, "unexpected statement outside a macro")
            continue

        if pin is not None or shapes is not None:
            if keyword == "END" and len(words) == 1 and in_port:
                in_port, layer = False, None
            elif keyword == "END" and len(words) == 1 and pin is None:
                shapes, layer = None, None
            elif keyword == "END" and len(words) == 2 and pin is not None and not in_port:
                if words[1] != pin_name:
                    raise fail(number, line, f"END {words[1]} closes pin {pin_name}")
                pin, shapes = None, None
            elif keyword == "PORT" and len(words) == 1 and pin is not None and not in_port:
                in_port = True
            elif keyword == "LAYER" and len(words) == 3 and statement and (in_port or pin is None):
                layer = shapes.setdefault(words[1], [])
            elif keyword == "RECT":
                if layer is None:
                    raise fail(number, line, "RECT before LAYER")
                values = words[1:-1] if statement else []
                if len(values) != 4 or not all(re.fullmatch(NUMBER, value) for value in values):
                    raise fail(number, line, "RECT needs four numbers and a semicolon")
                left, bottom, right, top = (float(value) for value in values)
                if right <= left or top <= bottom:
                    raise fail(number, line, "RECT is empty")
                layer.append((left, bottom, right, top))
            elif keyword in PIN and statement and pin is not None and not in_port:
                continue
            else:
                raise fail(number, line, "unexpected statement in a pin or obstruction")
            continue

        if keyword == "SIZE":
            if len(words) != 5 or words[2] != "BY" or not statement \
                    or not all(re.fullmatch(NUMBER, value) for value in (words[1], words[3])):
                raise fail(number, line, "SIZE needs two numbers")
            macro.size = (float(words[1]), float(words[3]))
        elif keyword == "PIN" and len(words) == 2:
            pin_name = words[1]
            if pin_name in macro.pins:
                raise fail(number, line, f"pin {pin_name} is defined twice")
            pin = shapes = macro.pins.setdefault(pin_name, {})
        elif keyword == "OBS" and len(words) == 1:
            shapes = macro.obstructions
        elif keyword == "END" and len(words) == 2:
            if words[1] != macro.name:
                raise fail(number, line, f"END {words[1]} closes macro {macro.name}")
            if macro.size is None:
                raise fail(number, line, f"macro {macro.name} has no SIZE")
            macros[macro.name] = macro
            macro = None
        elif keyword in MACRO and statement:
            continue
        else:
            raise fail(number, line, "unexpected statement in a macro")

    if macro is not None or pin is not None:
        raise LefReadError(f"LEF {path} ends inside macro {macro.name if macro else ''}")
    if not ended:
        raise LefReadError(f"LEF {path} has no END LIBRARY")
    return macros
