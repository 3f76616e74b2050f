"""Row frame shared by every row cell: bands, well, thick oxide, rails and clock tracks."""

from __future__ import annotations

import gdsfactory as gf

from scrl import template
from scrl.geometry import rect
from scrl.layers import LAYER, PIN_LAYERS, straight
from scrl.template import snap


def sites(count: int) -> float:
    return snap(count * template.get().site_width)


def add_pin(c: gf.Component, name: str, layer: str, x0: float, y0: float, x1: float, y1: float) -> None:
    """Pin shape on the layer's pin purpose and a label at its centre."""
    _, pin, label = PIN_LAYERS[layer]
    rect(c, pin, x0, y0, x1, y1)
    c.add_label(name, position=(snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=label)


def frame(c: gf.Component, width: float) -> None:
    row = template.get()
    height = row.height

    # THICK OXIDE, WELL AND IMPLANT BANDS
    rect(c, LAYER.HVI, 0, 0, width, height)
    rect(c, LAYER.NWELL, 0, row["wells"]["nwell_bottom"], width, height)
    for name, layer in (("psdm", LAYER.PSDM), ("nsdm", LAYER.NSDM), ("hvntm", LAYER.HVNTM)):
        for bottom, top in row["bands"][name]:
            rect(c, layer, 0, bottom, width, top)
    rect(c, LAYER.PR_BOUNDARY, 0, 0, width, height)

    # RAILS
    rails = row["rails"]
    half = rails["width"] / 2
    for name, y in ((rails["bottom"], 0.0), (rails["top"], height)):
        ref = c.add_ref(straight(length=width, cross_section="rail"))
        ref.dmove((0, y))
        add_pin(c, name, rails["layer"], 0, y - half, width, y + half)

    # POWER CLOCK TRACKS
    clocks = row["clocks"]
    half = clocks["width"] / 2
    for name, key in (("PC_N", "pc_n_track"), ("PC_P", "pc_p_track")):
        y = row.met1_track(clocks[key])
        ref = c.add_ref(straight(length=width, cross_section="clock"))
        ref.dmove((0, y))
        add_pin(c, name, clocks["layer"], 0, y - half, width, y + half)


def clock_y(name: str) -> float:
    row = template.get()
    return row.met1_track(row["clocks"]["pc_n_track" if name == "PC_N" else "pc_p_track"])


def rail_contact(edge: float) -> tuple[float, float, float]:
    """Bottom and top of an mcon under the rail on the edge at y = edge, and where li1 to it ends.

    The mcon and the li1 keep half their spacing off the edge, because a flipped row puts the next
    row's contacts right across it.
    """
    row = template.get()
    rules = row.rules
    mcon = rules["mcon_size"]
    mcon_margin = snap(rules["mcon_space"] / 2 + 0.0025)
    li_margin = rules["li_space"] / 2
    if edge == 0.0:
        bottom, top, li_end = mcon_margin, mcon_margin + mcon, li_margin
    else:
        bottom, top, li_end = edge - mcon_margin - mcon, edge - mcon_margin, edge - li_margin
    if abs(edge - (bottom + top) / 2) + mcon / 2 + rules["met1_mcon_enclosure"] > row["rails"]["width"] / 2 + 1e-9:
        raise ValueError("the rail does not enclose an mcon half its spacing off the cell edge")
    return bottom, top, li_end


def finish(c: gf.Component, name: str) -> gf.Component:
    c.flatten()
    c.name = name
    return c
