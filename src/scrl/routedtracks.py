from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from scrl import template
from scrl.defread import INTEGER, ORIENTATIONS, DefTokens, unescape
from scrl.template import TemplateError

UPPER = ("met3", "met4")
VIA = re.compile(r"[A-Za-z_]\S*")
WIRING = {"ROUTED", "FIXED", "COVER"}
WIRE_OPTIONS = {"SHAPE", "STYLE", "MASK"}  # after "+" in a special wire's head
SHAPES = {"SHIELD", "NOSHIELD", "SUBNET", "POLYGON", "RECT", "VIA"}  # net properties that hold metal
ROUTING_WORDS = {"NEW", "RECT", "VIRTUAL", "MASK", "DO", "TAPER", "TAPERRULE", "STYLE", "+", ";", "(", ")"}


class RoutedTracksError(ValueError):
    """A routed DEF that can't be checked."""


@dataclass(frozen=True)
class Shape:
    net: str
    layer: str
    kind: str  # "segment", "via" or "patch"
    start: tuple[int, int]  # database units
    end: tuple[int, int]


@dataclass
class Counts:
    wires: int = 0
    jogs: int = 0
    vias: int = 0  # written on a met3 or met4 statement
    patches: int = 0


def on_grid(value: float, offset: float, pitch: float, grid: float) -> bool:
    steps = (value - offset) / pitch
    return abs(steps - round(steps)) * pitch < grid / 2


# DEF
def read_routing(path: Path, top: str) -> tuple[int, list[Shape]]:
    """Database units per micron, and the wire segments, vias and patches of every net."""
    cursor = DefTokens.read(path, "routed DEF", RoutedTracksError)
    fail, peek, take, integer, expect = cursor.fail, cursor.peek, cursor.take, cursor.integer, cursor.expect
    shapes: list[Shape] = []

    def point(net: str, last: tuple[int, int] | None) -> tuple[int, int]:
        expect("(")
        values = []
        for axis in (0, 1):
            if peek() == "*":
                take()
                if last is None:
                    raise fail(f"net {net}: '*' with no point before it")
                values.append(last[axis])
            else:
                values.append(integer(f"net {net}: coordinate"))
        if peek() != ")":
            integer(f"net {net}: extension")
        expect(")")
        return values[0], values[1]

    def wiring(net: str, special: bool) -> None:
        while True:
            layer = take()
            if layer in ROUTING_WORDS:
                raise fail(f"net {net}: layer name expected, not {layer!r}")
            if special and INTEGER.fullmatch(peek() or ""):
                take()
            while peek() == "+" and peek(1) in WIRE_OPTIONS:
                for _ in range(3):
                    take()
            while peek() in ("TAPER", "TAPERRULE", "STYLE"):
                if take() != "TAPER":
                    take()

            last, via = None, None
            while (token := peek()) not in ("NEW", "+", ";", None):
                if token == "MASK":
                    take()
                    integer(f"net {net}: mask")
                elif via is not None and token in ("(", "RECT", "VIRTUAL"):
                    raise fail(f"net {net}: {token!r} after via {via} is not read, "
                               "as the layer past a via is not known")
                elif token == "(":
                    start, last = last, point(net, last)
                    if start is not None:
                        if start[0] != last[0] and start[1] != last[1]:
                            raise fail(f"net {net}: diagonal {layer} segment from {start} to {last}")
                        shapes.append(Shape(net, layer, "segment", start, last))
                elif last is None:
                    raise fail(f"net {net}: {token!r} before the first point")
                elif token == "RECT":
                    take()
                    expect("(")
                    for _ in range(4):
                        integer(f"net {net}: RECT offset")
                    expect(")")
                    shapes.append(Shape(net, layer, "patch", last, last))
                elif token == "VIRTUAL":
                    take()
                    last = point(net, last)
                elif VIA.fullmatch(token) and token not in ROUTING_WORDS and via is None:
                    via, copies = take(), 1
                    if peek() in ORIENTATIONS:
                        take()
                    if special and peek() == "DO":
                        take()
                        copies = integer(f"net {net}: via columns")
                        expect("BY")
                        copies *= integer(f"net {net}: via rows")
                        expect("STEP")
                        integer(f"net {net}: via step")
                        integer(f"net {net}: via step")
                    shapes.extend([Shape(net, layer, "via", last, last)] * copies)
                else:
                    raise fail(f"net {net}: {token!r} is not understood in the routing")
            if peek() != "NEW":
                return
            take()

    def nets(section: str) -> None:
        count = integer(f"the {section} count")
        expect(";")
        listed = 0
        while peek() == "-":
            take()
            net = unescape(take())
            listed += 1
            while (token := take()) != ";":
                if token == "(":
                    while take() != ")":
                        pass
                elif token != "+":
                    raise fail(f"net {net}: {token!r} is not understood")
                elif (keyword := take()) in WIRING:
                    wiring(net, section == "SPECIALNETS")
                elif keyword in SHAPES:
                    raise fail(f"net {net}: + {keyword} shapes are not read by this check")
                else:
                    while peek() not in ("+", ";"):
                        take()
        expect("END", section)
        if listed != count:
            raise fail(f"{section} announces {count} nets but lists {listed}")

    design = None

    def read_design() -> None:
        nonlocal design
        design = take()
        expect(";")

    units = cursor.walk({"DESIGN": read_design, "NETS": lambda: nets("NETS"),
                         "SPECIALNETS": lambda: nets("SPECIALNETS")})
    if design is None:
        raise RoutedTracksError(f"routed DEF {path} has no DESIGN")
    if design != top:
        raise RoutedTracksError(f"routed DEF {path} holds design {design}, not {top}")
    return units, shapes


# CHECK
def check(path: Path, top: str, supplies: list[str], row: template.Template) -> tuple[list[str], Counts]:
    """Faults, and the numbers of wires held to their layer's tracks and of shapes not held.

    A segment along its layer's direction is a wire and must be centred on one of that layer's
    tracks. Jogs across the direction, vias and patches are counted but not held to a pitch, as
    the router places them between tracks of the layer above or below.
    """
    units, shapes = read_routing(path, top)
    faults, counts = [], Counts()
    for shape in shapes:
        if shape.layer not in UPPER or shape.net in supplies:
            continue
        if shape.kind == "via":
            counts.vias += 1
            continue
        # A RECT is the router's patch of minimum-area metal at a via, not a wire
        if shape.kind == "patch":
            counts.patches += 1
            continue
        if shape.start == shape.end:
            continue
        tracks = row["tracks"][shape.layer]
        axis = 1 if tracks["direction"] == "horizontal" else 0
        if shape.start[axis] != shape.end[axis]:
            counts.jogs += 1
            continue
        counts.wires += 1
        centre = shape.start[axis] / units
        if not on_grid(centre, tracks["offset"], tracks["pitch"], row.grid):
            name = "xy"[axis]
            faults.append(f"{shape.layer} wire of {shape.net} at {name} {centre:.3f} um "
                          f"is off the {shape.layer} tracks")
    if counts.wires == 0:
        raise RoutedTracksError(f"routed DEF {path} holds no met3 or met4 signal wire")
    return faults, counts


def plural(number: int, word: str, words: str) -> str:
    return f"{number} {word if number == 1 else words}"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m scrl.routedtracks")
    parser.add_argument("--def", dest="path", type=Path, required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("--supplies", nargs="*", default=["VNW", "VSUB"])
    parser.add_argument("--template", type=Path, default=template.TEMPLATE)
    args = parser.parse_args(argv)
    try:
        faults, counts = check(args.path, args.top, args.supplies, template.load(args.template))
    except (RoutedTracksError, TemplateError) as error:
        print(f"routed tracks: {error}", file=sys.stderr)
        return 2
    for fault in faults:
        print(f"routed tracks: {fault}")
    if faults:
        print(f"routed tracks: {len(faults)} of {counts.wires} met3 and met4 wires are off the template's tracks")
        return 1
    print(f"routed tracks: {counts.wires} met3 and met4 wires of {args.top} lie on the template's tracks "
          f"({plural(counts.jogs, 'jog', 'jogs')}, {plural(counts.vias, 'via', 'vias')} and "
          f"{plural(counts.patches, 'patch', 'patches')} not held to a pitch)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
