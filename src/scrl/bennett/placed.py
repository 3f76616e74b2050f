"""Check of a placed DEF against rows.json: every gate sits in the row of its logic level."""

from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

from scrl.bennett.netlist import BennettError
from scrl.defread import INTEGER, ORIENTATIONS, DefTokens, unescape
from scrl.files import read_text


@dataclass(frozen=True)
class Row:
    name: str
    x: int  # database units
    y: int
    end: int  # x where the last site ends


@dataclass(frozen=True)
class Component:
    name: str
    cell: str
    status: str  # PLACED, FIXED, COVER, UNPLACED or none
    x: int | None = None
    y: int | None = None


@dataclass
class Placement:
    units: int  # database units per micron
    rows: list[Row]  # bottom to top
    components: dict[str, Component]


# DEF
def read_def(path: Path) -> Placement:
    cursor = DefTokens.read(path, "DEF", BennettError)
    fail, take, integer, expect, statement = cursor.fail, cursor.take, cursor.integer, cursor.expect, cursor.statement
    rows: list[Row] = []
    components: dict[str, Component] = {}

    def read_components() -> None:
        count = integer("the component count")
        expect(";")
        while cursor.peek() == "-":
            take()
            component = _component(statement(), fail)
            if component.name in components:
                raise fail(f"component {component.name} is listed twice")
            components[component.name] = component
        expect("END", "COMPONENTS")
        if len(components) != count:
            raise fail(f"COMPONENTS announces {count} components but lists {len(components)}")

    units = cursor.walk({"ROW": lambda: rows.append(_row(statement(), fail)), "COMPONENTS": read_components})
    if not rows:
        raise BennettError(f"DEF {path} has no ROW")
    return Placement(units, sorted(rows, key=lambda row: (row.y, row.x)), components)


def _row(words: list[str], fail) -> Row:
    # ROW name site x y orient DO columns BY lines STEP step_x step_y
    if len(words) < 12 or words[5] != "DO" or words[7] != "BY" or words[9] != "STEP" \
            or not all(INTEGER.fullmatch(word) for word in words[2:4] + words[6:7] + words[8:9] + words[10:12]):
        raise fail("ROW needs a name, site, origin, orientation and DO columns BY 1 STEP x y")
    x, y, columns, lines, step = (int(word) for word in (words[2], words[3], words[6], words[8], words[10]))
    if lines != 1 or columns < 1 or step <= 0:
        raise fail(f"ROW {words[0]} is not one horizontal row of sites")
    return Row(words[0], x, y, x + columns * step)


def _component(words: list[str], fail) -> Component:
    if len(words) < 2:
        raise fail("a component needs a name and a cell")
    name, cell = unescape(words[0]), words[1]
    for position, word in enumerate(words):
        if word != "+" or position + 1 >= len(words):
            continue
        status = words[position + 1]
        if status == "UNPLACED":
            return Component(name, cell, status)
        if status in ("PLACED", "FIXED", "COVER"):
            place = words[position + 2:position + 7]
            if len(place) != 5 or place[0] != "(" or place[3] != ")" or place[4] not in ORIENTATIONS \
                    or not all(INTEGER.fullmatch(value) for value in place[1:3]):
                raise fail(f"component {name}: {status} needs ( x y ) and an orientation")
            return Component(name, cell, status, int(place[1]), int(place[2]))
    return Component(name, cell, "none")


# ROWS.JSON
def read_rows(path: Path) -> dict:
    text = read_text(path, "rows file", BennettError)
    try:
        document = json.loads(text)
    except json.JSONDecodeError as error:
        raise BennettError(f"rows file {path} is not JSON: {error}") from error
    if not isinstance(document, dict) or not isinstance(document.get("rows"), int) \
            or isinstance(document.get("rows"), bool) \
            or not isinstance(document.get("levels"), dict) or not isinstance(document.get("cells"), dict):
        raise BennettError(f"rows file {path} has no rows, levels and cells")
    levels, cells, depth = document["levels"], document["cells"], document["rows"]
    if set(levels) != set(cells):
        raise BennettError(f"rows file {path}: levels and cells name different instances")
    for name, level in levels.items():
        if not isinstance(level, int) or isinstance(level, bool) or not 1 <= level <= depth:
            raise BennettError(f"rows file {path}: {name} has the level {level!r}, outside 1 to {depth}")
    return document


# CHECK
def check_placement(document: dict, placement: Placement) -> list[str]:
    def um(value: int) -> str:
        return f"{value / placement.units:.6f}".rstrip("0").rstrip(".")

    faults = []
    rows = placement.rows
    on_y = {}
    for number, row in enumerate(rows, 1):
        if row.y in on_y:
            faults.append(f"rows {rows[on_y[row.y] - 1].name} and {row.name} share y = {um(row.y)} um")
        on_y.setdefault(row.y, number)
    if len(rows) != document["rows"]:
        faults.append(f"the DEF has {len(rows)} rows but rows.json has {document['rows']}")

    def row_of(component: Component) -> int | None:
        number = on_y.get(component.y)
        if number is not None and rows[number - 1].x <= component.x < rows[number - 1].end:
            return number
        return None

    for name, level in document["levels"].items():
        component = placement.components.get(name)
        if component is None:
            faults.append(f"{name}: level {level} but missing from the DEF")
            continue
        if component.cell != document["cells"][name]:
            faults.append(f"{name}: {document['cells'][name]} in rows.json but {component.cell} in the DEF")
        if component.status not in ("PLACED", "FIXED"):
            faults.append(f"{name}: level {level} but not placed ({component.status})")
            continue
        number = on_y.get(component.y)
        if number is None:
            faults.append(f"{name}: level {level} but placed at y = {um(component.y)} um, on no row")
        elif number != level:
            faults.append(f"{name}: level {level} but placed in row {number}")
        elif row_of(component) is None:
            row = rows[number - 1]
            faults.append(f"{name}: level {level} in row {number} but at x = {um(component.x)} um, outside "
                          f"the row from {um(row.x)} to {um(row.end)} um")

    for name, component in placement.components.items():
        if name in document["levels"]:
            continue
        if component.status not in ("PLACED", "FIXED"):
            faults.append(f"{name}: {component.cell} not placed ({component.status})")
        elif row_of(component) is None:
            faults.append(f"{name}: {component.cell} at ({um(component.x)}, {um(component.y)}) um lies on no row")
    return faults
