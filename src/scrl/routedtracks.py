"""Routed met3 and met4 wires of a block against the template's tracks."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from scrl import template
from scrl.files import read_layout
from scrl.layers import LAYER
from scrl.template import TemplateError

UPPER = {"met3": LAYER.MET3, "met4": LAYER.MET4}
NET_PROPERTY = 1  # net name, as KLayout's DEF reader writes it


class RoutedTracksError(ValueError):
    """A routed layout that can't be checked."""


def on_grid(value: float, offset: float, pitch: float, grid: float) -> bool:
    steps = (value - offset) / pitch
    return abs(steps - round(steps)) * pitch < grid / 2


def check(gds: Path, top: str, supplies: list[str], row: template.Template) -> tuple[list[str], int, int]:
    """Faults, the number of wires held to their layer's tracks, and the number of jogs.

    A wire along its layer's direction must be centred on one of that layer's tracks. Short jogs
    across the direction are counted but not held to a pitch, as the router places them between
    tracks of the layer above or below.
    """
    layout, cell = read_layout(gds, top, "routed layout", RoutedTracksError)
    dbu = layout.dbu
    faults, count, jogs = [], 0, 0
    for name, layer in UPPER.items():
        tracks = row["tracks"][name]
        horizontal = tracks["direction"] == "horizontal"
        index = layout.find_layer(*layer)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if not (shape.is_box() or shape.is_path()):
                continue
            net = shape.property(NET_PROPERTY)
            if net is None:
                raise RoutedTracksError(f"{name} shape {shape} in {gds} names no net")
            if net in supplies:
                continue
            box = shape.bbox()
            along, across = (box.width(), box.height()) if horizontal else (box.height(), box.width())
            if along < across:
                jogs += 1
                continue
            count += 1
            centre = (box.center().y if horizontal else box.center().x) * dbu
            if not on_grid(centre, tracks["offset"], tracks["pitch"], row.grid):
                axis = "y" if horizontal else "x"
                faults.append(f"{name} wire of {net} at {axis} {centre:.3f} um is off the {name} tracks")
    if count == 0:
        raise RoutedTracksError(f"routed layout {gds} holds no met3 or met4 signal wire")
    return faults, count, jogs


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m scrl.routedtracks")
    parser.add_argument("--gds", type=Path, required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("--supplies", nargs="*", default=["VNW", "VSUB"])
    parser.add_argument("--template", type=Path, default=template.TEMPLATE)
    args = parser.parse_args(argv)
    try:
        faults, count, jogs = check(args.gds, args.top, args.supplies, template.load(args.template))
    except (RoutedTracksError, TemplateError) as error:
        print(f"routed tracks: {error}", file=sys.stderr)
        return 2
    for fault in faults:
        print(f"routed tracks: {fault}")
    if faults:
        print(f"routed tracks: {len(faults)} of {count} met3 and met4 wires are off the template's tracks")
        return 1
    jog_words = "1 jog" if jogs == 1 else f"{jogs} jogs"
    print(f"routed tracks: {count} met3 and met4 wires of {args.top} lie on the template's tracks "
          f"({jog_words} across the layers' directions not held to a pitch)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
