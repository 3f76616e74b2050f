"""LEF abstracts written from the generated layout's pin and obstruction shapes."""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from scrl import template
from scrl.files import read_layout, read_text
from scrl.layers import LAYER, PIN_LAYERS

# Pin kinds of a CDL *.PININFO line
DIRECTIONS = {"I": ("INPUT", "SIGNAL"), "O": ("OUTPUT", "SIGNAL"), "B": ("INOUT", "SIGNAL"),
              "P": ("INOUT", "POWER"), "G": ("INOUT", "GROUND")}
CLASSES = {"scrl_tap_1": "CORE WELLTAP", "scrl_fill_1": "CORE SPACER"}
HEADER = 'VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n'


class LefError(ValueError):
    """A layout or schematic from which no LEF can be written."""


@dataclass
class Pin:
    name: str
    direction: str
    use: str
    shapes: dict[str, list[kdb.Box]] = field(default_factory=dict)


def read_pininfo(cdl: Path, cell: str) -> list[tuple[str, str]]:
    """Port names and kinds in the order of the subcircuit."""
    text = read_text(cdl, f"{cell}: schematic", LefError)
    text = re.sub(r"\n\+", " ", text)
    body = re.search(rf"^\.SUBCKT\s+{re.escape(cell)}\s+(.*?)$(.*?)^\.ENDS", text, re.M | re.I | re.S)
    if not body:
        raise LefError(f"{cell}: {cdl} has no .SUBCKT {cell} ... .ENDS")
    ports = body.group(1).split()
    info = re.findall(r"^\*\.PININFO\s+(.*)$", body.group(2), re.M | re.I)
    if not info:
        raise LefError(f"{cell}: {cdl} has no *.PININFO line in .SUBCKT {cell}")
    kinds = {}
    for item in " ".join(info).split():
        name, _, kind = item.partition(":")
        if kind not in DIRECTIONS:
            raise LefError(f"{cell}: {cdl} gives port {name} the unknown kind {kind!r}")
        if kinds.get(name, kind) != kind:
            raise LefError(f"{cell}: {cdl} gives port {name} two kinds, {kinds[name]} and {kind}")
        kinds[name] = kind
    if set(kinds) != set(ports) or len(set(ports)) != len(ports):
        raise LefError(f"{cell}: {cdl} lists ports {ports} but *.PININFO has {sorted(kinds)}")
    return [(name, kinds[name]) for name in ports]


def _region(cell: kdb.Cell, layout: kdb.Layout, layer: tuple[int, int]) -> kdb.Region:
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def labels(cell: kdb.Cell, layout: kdb.Layout, layer: tuple[int, int]) -> list[tuple[str, kdb.Point]]:
    """Texts on a layer, with their places in the cell's frame."""
    index = layout.find_layer(*layer)
    if index is None:
        return []
    found = []
    iterator = cell.begin_shapes_rec(index)
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text():
            found.append((shape.text.string, iterator.trans() * shape.text.trans.disp))
        iterator.next()
    return found


def pin_shapes(cell: kdb.Cell, layout: kdb.Layout, layer_name: str) -> list[tuple[kdb.Polygon, list[str]]]:
    """Each merged pin-purpose shape of a routing layer, with the labels that lie inside it."""
    _, pin_layer, label_layer = PIN_LAYERS[layer_name]
    texts = labels(cell, layout, label_layer)
    return [(polygon, sorted({name for name, point in texts if polygon.inside(point)}))
            for polygon in _region(cell, layout, pin_layer).each()]


def _boxes(region: kdb.Region) -> list[kdb.Box]:
    boxes = []
    for polygon in region.merged().decompose_trapezoids_to_region(kdb.Polygon.TD_htrapezoids).each():
        box = polygon.bbox()
        if polygon.area() != box.area():
            raise LefError("a shape is not rectilinear")
        boxes.append(box)
    return sorted(boxes, key=lambda box: (box.bottom, box.left, box.top, box.right))


def read_cell(gds: Path, cell_name: str, cdl: Path) -> tuple[float, list[Pin], dict[str, list[kdb.Box]], float, float]:
    layout, cell = read_layout(gds, cell_name, f"{cell_name}: layout", LefError)
    dbu = layout.dbu
    boundary = _region(cell, layout, LAYER.PR_BOUNDARY).bbox()
    if boundary.empty():
        raise LefError(f"{cell_name}: layout {gds} has no boundary on layer 235/4")
    width = boundary.width() * dbu
    height = boundary.height() * dbu

    ports = read_pininfo(cdl, cell_name)
    pins = {name: Pin(name, *DIRECTIONS[kind]) for name, kind in ports}
    obstructions = {}
    for layer_name, (drawing, pin_layer, _) in PIN_LAYERS.items():
        pin_region = _region(cell, layout, pin_layer)
        drawn = _region(cell, layout, drawing)
        bare = pin_region - drawn
        if not bare.is_empty():
            raise LefError(f"{cell_name}: a {layer_name} pin shape at {bare.bbox().to_dtype(dbu)} has no "
                           f"drawn {layer_name} under it")
        for polygon, names in pin_shapes(cell, layout, layer_name):
            if len(names) != 1:
                raise LefError(f"{cell_name}: a {layer_name} pin shape at {polygon.bbox().to_dtype(dbu)} "
                               f"carries labels {names or 'none'}")
            name = names[0]
            if name not in pins:
                raise LefError(f"{cell_name}: pin {name} on {layer_name} is not a port of {cdl}")
            pins[name].shapes.setdefault(layer_name, []).extend(_boxes(kdb.Region(polygon)))
        rest = drawn - pin_region
        if not rest.is_empty():
            obstructions[layer_name] = _boxes(rest)
    for pin in pins.values():
        if not pin.shapes:
            raise LefError(f"{cell_name}: port {pin.name} has no pin shape in the layout")
    return width, list(pins.values()), obstructions, dbu, height


def _number(value: float) -> str:
    return f"{value:.3f}"


def _rect(box: kdb.Box, dbu: float) -> str:
    return (f"        RECT {_number(box.left * dbu)} {_number(box.bottom * dbu)} "
            f"{_number(box.right * dbu)} {_number(box.top * dbu)} ;\n")


def macro(gds: Path, cell: str, cdl: Path) -> str:
    row = template.get()
    width, pins, obstructions, dbu, height = read_cell(gds, cell, cdl)
    if abs(height - row.height) > 1e-6:
        raise LefError(f"{cell}: boundary height {height:.3f} um is not the row height {row.height} um")
    lines = [f"MACRO {cell}\n", f"  CLASS {CLASSES.get(cell, 'CORE')} ;\n", f"  FOREIGN {cell} ;\n",
             "  ORIGIN 0.000 0.000 ;\n", f"  SIZE {_number(width)} BY {_number(height)} ;\n",
             "  SYMMETRY X Y ;\n", f"  SITE {row['row']['site']} ;\n"]
    for pin in pins:
        lines += [f"  PIN {pin.name}\n", f"    DIRECTION {pin.direction} ;\n", f"    USE {pin.use} ;\n"]
        if pin.use != "SIGNAL":
            lines.append("    SHAPE ABUTMENT ;\n")
        lines.append("    PORT\n")
        for layer_name, boxes in pin.shapes.items():
            lines.append(f"      LAYER {layer_name} ;\n")
            lines += [_rect(box, dbu) for box in boxes]
        lines += ["    END\n", f"  END {pin.name}\n"]
    if obstructions:
        lines.append("  OBS\n")
        for layer_name, boxes in obstructions.items():
            lines.append(f"      LAYER {layer_name} ;\n")
            lines += [_rect(box, dbu) for box in boxes]
        lines.append("  END\n")
    lines.append(f"END {cell}\n")
    return "".join(lines)


def site() -> str:
    row = template.get()
    return (f"SITE {row['row']['site']}\n  CLASS CORE ;\n  SYMMETRY Y ;\n"
            f"  SIZE {_number(row.site_width)} BY {_number(row.height)} ;\nEND {row['row']['site']}\n")


def library(*bodies: str) -> str:
    return HEADER + "\n".join(bodies) + "\nEND LIBRARY\n"
