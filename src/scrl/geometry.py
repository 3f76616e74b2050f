"""Rectangles on the 5 nm grid."""

from __future__ import annotations

import gdsfactory as gf

from scrl.template import snap, snap_down, snap_up


def rect(component: gf.Component, layer, x0: float, y0: float, x1: float, y1: float) -> None:
    x0, y0, x1, y1 = (snap(value) for value in (x0, y0, x1, y1))
    if x1 <= x0 or y1 <= y0:
        raise ValueError(f"empty rectangle on {layer}: ({x0}, {y0}) to ({x1}, {y1})")
    component.add_polygon([(x0, y0), (x1, y0), (x1, y1), (x0, y1)], layer=layer)


def centred(component: gf.Component, layer, x: float, y: float, width: float, height: float) -> None:
    rect(component, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def contact_count(span: float, size: float, space: float, enclosure: float) -> int:
    """How many cuts of one size fit in a span with an enclosure at both ends."""
    return max(0, int((span - 2 * enclosure + space) / (size + space) + 1e-9))


def contact_positions(centre: float, count: int, size: float, space: float) -> list[float]:
    """Cut centres at the exact pitch, the first one snapped down to the grid.

    Snapping each cut on its own can close up a space by 5 nm where the centre falls on a
    2.5 nm point, so only the first cut is snapped.
    """
    pitch = size + space
    first = snap_down(centre - (count - 1) * pitch / 2)
    return [snap(first + index * pitch) for index in range(count)]


def contact_row(low: float, high: float, size: float, space: float, enclosure: float) -> list[float]:
    """Centres of the most cuts that keep the enclosure at both ends of low to high once placed."""
    for count in range(contact_count(high - low, size, space, enclosure), 0, -1):
        positions = contact_positions((low + high) / 2, count, size, space)
        bottom = positions[0] - size / 2 - enclosure
        top = positions[-1] + size / 2 + enclosure
        if bottom >= low - 1e-9 and top <= high + 1e-9:
            return positions
    return []


def strip_ends(positions: list[float], size: float, enclosure: float, least: float) -> tuple[float, float]:
    """Ends of a strip over a row of cuts that encloses the end cuts and is at least least long."""
    low = positions[0] - size / 2 - enclosure
    high = positions[-1] + size / 2 + enclosure
    grow = snap_up(max(0.0, least - (high - low)) / 2)
    return snap(low - grow), snap(high + grow)
