"""Well and substrate taps and the guard ring."""

from __future__ import annotations

import gdsfactory as gf

from scrl import template
from scrl.geometry import contact_row, rect, strip_ends
from scrl.layers import LAYER
from scrl.template import snap_down

KINDS = ("ntap", "ptap")


def _check(kind: str, **sizes: float) -> None:
    if kind not in KINDS:
        raise ValueError(f"tap: kind {kind!r} is not one of {', '.join(KINDS)}")
    rules = template.get().rules
    for name, value in sizes.items():
        if value < rules["tap_width"] - 1e-9:
            raise ValueError(f"{kind}: {name} {value} um is under the tap minimum of {rules['tap_width']} um")


def _contact_row(c: gf.Component, x0: float, y0: float, x1: float, y1: float) -> int:
    """Licons along the longer side of a tap rectangle, with an li1 strip over them.

    Returns the licon count. Where no licon fits with its enclosures, nothing is drawn and the
    count is 0.
    """
    rules = template.get().rules
    licon = rules["licon_size"]
    horizontal = (x1 - x0) >= (y1 - y0)
    along = (x0, x1) if horizontal else (y0, y1)
    across = (y0, y1) if horizontal else (x0, x1)
    middle = _middle(*across)
    if min(middle - across[0], across[1] - middle) < licon / 2 + rules["licon_tap_enclosure"] - 1e-9:
        return 0
    positions = contact_row(*along, licon, rules["licon_space"], rules["licon_tap_enclosure_end"])
    if not positions:
        return 0
    for position in positions:
        x, y = (position, middle) if horizontal else (middle, position)
        rect(c, LAYER.LICON1, x - licon / 2, y - licon / 2, x + licon / 2, y + licon / 2)
    low, high = strip_ends(positions, licon, rules["li_licon_enclosure_end"], rules["li_area"] / licon)
    if horizontal:
        rect(c, LAYER.LI1, low, middle - licon / 2, high, middle + licon / 2)
    else:
        rect(c, LAYER.LI1, middle - licon / 2, low, middle + licon / 2, high)
    return len(positions)


def _middle(low: float, high: float) -> float:
    """Centre line of a licon row; the licons, the li1 strips and the ports all take this one."""
    return snap_down((low + high) / 2)


def _surround(c: gf.Component, kind: str, x0: float, y0: float, x1: float, y1: float) -> None:
    rules = template.get().rules
    margin = rules["implant_enclosure"]
    rect(c, LAYER.NSDM if kind == "ntap" else LAYER.PSDM, x0 - margin, y0 - margin, x1 + margin, y1 + margin)
    margin = rules["nwell_pdiff_enclosure"]
    if kind == "ntap":
        rect(c, LAYER.NWELL, x0 - margin, y0 - margin, x1 + margin, y1 + margin)
    rect(c, LAYER.HVI, x0 - margin, y0 - margin, x1 + margin, y1 + margin)


@gf.cell
def tap(kind: str = "ptap", width: float = 0.78, height: float = 0.27, implants: bool = True) -> gf.Component:
    """Thick-oxide tap, width and height in um, with its lower left corner at the origin.

    kind ntap ties an n-well, ptap the substrate. Port tap sits on the li1 strip over the licons.
    implants draws the implant, well and thick-oxide layers for use outside a row cell.
    """
    _check(kind, width=width, height=height)
    rules = template.get().rules
    c = gf.Component()
    rect(c, LAYER.TAP, 0, 0, width, height)
    count = _contact_row(c, 0, 0, width, height)
    if count == 0:
        sides = sorted([("width", width), ("height", height)], key=lambda side: side[1])
        narrow = sides[0][1] < rules["licon_size"] + 2 * rules["licon_tap_enclosure"] - 1e-9
        name, value = sides[0] if narrow else sides[1]
        raise ValueError(f"{kind}: {name} {value} um leaves no room for a licon with its tap enclosure")
    if implants:
        _surround(c, kind, 0, 0, width, height)
    c.add_port("tap", center=(_middle(0, width), _middle(0, height)), width=rules["licon_size"],
               orientation=90, layer=LAYER.LI1, port_type="electrical")
    c.info["contacts"] = count
    return c


@gf.cell
def guard_ring(kind: str = "ptap", inner_width: float = 2.0, inner_height: float = 2.0,
               ring_width: float | None = None, implants: bool = True) -> gf.Component:
    """Tap ring around an inner rectangle of inner_width by inner_height um at the origin.

    Each side carries its own row of licons where one fits. The li1 strips of the four sides
    meet at the corners.
    """
    rules = template.get().rules
    ring = ring_width if ring_width is not None else rules["guard_ring_width"]
    _check(kind, ring_width=ring, inner_width=inner_width, inner_height=inner_height)
    if ring < rules["licon_size"] + 2 * rules["licon_diff_enclosure"] - 1e-9:
        raise ValueError(f"guard ring: ring width {ring} um is too narrow for a licon")
    c = gf.Component()
    outer = (-ring, -ring, inner_width + ring, inner_height + ring)
    sides = [
        (outer[0], outer[1], outer[2], 0.0),
        (outer[0], inner_height, outer[2], outer[3]),
        (outer[0], 0.0, 0.0, inner_height),
        (inner_width, 0.0, outer[2], inner_height),
    ]
    for x0, y0, x1, y1 in sides:
        rect(c, LAYER.TAP, x0, y0, x1, y1)
    contacts = 0
    for x0, y0, x1, y1 in sides[:2]:
        contacts += _contact_row(c, x0, y0, x1, y1)
    for x0, y0, x1, y1 in sides[2:]:
        contacts += _contact_row(c, x0, y0 + ring, x1, y1 - ring) if inner_height > 2 * ring else 0

    # LI1 RING
    # Each strip runs on the centre line of its side's licons
    li = rules["licon_size"] / 2
    left, right = _middle(-ring, 0.0), _middle(inner_width, inner_width + ring)
    bottom, top = _middle(-ring, 0.0), _middle(inner_height, inner_height + ring)
    for x in (left, right):
        rect(c, LAYER.LI1, x - li, bottom - li, x + li, top + li)
    for y in (bottom, top):
        rect(c, LAYER.LI1, left - li, y - li, right + li, y + li)

    if implants:
        _surround(c, kind, *outer)
    c.add_port("ring", center=(_middle(0.0, inner_width), bottom), width=rules["licon_size"], orientation=270,
               layer=LAYER.LI1, port_type="electrical")
    c.info["contacts"] = contacts
    return c
