"""Fingered thick-oxide FET."""

from __future__ import annotations

import gdsfactory as gf

from scrl import template
from scrl.geometry import contact_positions, contact_row, rect, strip_ends
from scrl.layers import LAYER
from scrl.template import snap, snap_down

KINDS = ("nfet_g5v0d10v5", "pfet_g5v0d10v5")


def check_size(kind: str, w: float, l: float, nf: int) -> None:
    devices = template.get()["devices"]
    if kind not in KINDS:
        raise ValueError(f"fet: kind {kind!r} is not one of {', '.join(KINDS)}")
    if l < devices["min_length"] - 1e-9:
        raise ValueError(f"fet {kind}: L {l} um is under the device minimum of {devices['min_length']} um")
    if w < devices["min_width"] - 1e-9:
        raise ValueError(f"fet {kind}: W {w} um is under the device minimum of {devices['min_width']} um")
    if not isinstance(nf, int) or nf < 1:
        raise ValueError(f"fet {kind}: nf must be a whole number of fingers, got {nf!r}")
    grid = template.get().grid
    for name, value in (("W", w), ("L", l)):
        if abs(snap(value, grid) - value) > 1e-9:
            raise ValueError(f"fet {kind}: {name} {value} um is off the {grid} um grid")


@gf.cell
def fet(kind: str = "nfet_g5v0d10v5", w: float = 0.75, l: float = 0.5, nf: int = 1,
        contacts: int | None = None, implants: bool = True) -> gf.Component:
    """Fingered g5v0d10v5 FET, W per finger and L in um.

    The diffusion starts at x = 0 and y = 0. Source and drain strips alternate from the left,
    each with a column of licons and an li1 strip; ports sd0..sdN sit on the li1 strips and
    g0..gN-1 on the gates. contacts sets the licons per strip (default: as many as fit).
    implants draws the implant, thick-oxide, tip-implant and well layers around the device for
    use outside a row cell, where the row's bands are absent.
    """
    check_size(kind, w, l, nf)
    rules = template.get().rules
    c = gf.Component()
    licon = rules["licon_size"]
    outer = rules["licon_gate_space"] + licon + rules["licon_diff_enclosure_end"]
    inner = 2 * rules["licon_gate_space"] + licon
    length = snap(2 * outer + nf * l + (nf - 1) * inner)

    space = rules["licon_space"]
    fit = len(contact_row(0.0, w, licon, space, rules["licon_diff_enclosure"]))
    if contacts is None:
        contacts = fit
    if contacts < 1 or contacts > fit:
        raise ValueError(f"fet {kind}: {contacts} contacts per strip don't fit in W {w} um (at most {fit})")

    # An odd multiple of 5 nm puts W/2 on a 2.5 nm point. The licons, li1 strips and ports all
    # take the one centre snapped down to the grid, so they agree on which way it went.
    middle = snap_down(w / 2)
    rows = contact_positions(w / 2, contacts, licon, space)
    # A strip of exactly the least li1 area is clean, because li.6 flags only smaller ones.
    least = rules["li_area"] / rules["li_width"]
    li_bottom, li_top = strip_ends(rows, licon, rules["li_licon_enclosure_end"], least)

    # DIFFUSION AND GATES
    rect(c, LAYER.DIFF, 0, 0, length, w)
    gates = [snap(outer + index * (l + inner)) for index in range(nf)]

    # kfactory takes only an even port width in nm, so the gate port is L rounded down to 10 nm
    # and starts at the gate's left edge.
    port_width = snap_down(l, 0.01)
    for index, x in enumerate(gates):
        rect(c, LAYER.POLY, x, -rules["poly_extension"], x + l, w + rules["poly_extension"])
        c.add_port(f"g{index}", center=(snap(x + port_width / 2), middle), width=port_width, orientation=90,
                   layer=LAYER.POLY, port_type="electrical")

    # SOURCE AND DRAIN STRIPS
    strips = [snap(outer - rules["licon_gate_space"] - licon / 2)]
    strips += [snap(x + l + rules["licon_gate_space"] + licon / 2) for x in gates]
    for index, x in enumerate(strips):
        for y in rows:
            rect(c, LAYER.LICON1, x - licon / 2, y - licon / 2, x + licon / 2, y + licon / 2)
        rect(c, LAYER.LI1, x - licon / 2, li_bottom, x + licon / 2, li_top)
        c.add_port(f"sd{index}", center=(x, middle), width=licon, orientation=90,
                   layer=LAYER.LI1, port_type="electrical")

    if implants:
        _surround(c, kind, length, w)
    c.info["length"] = length
    c.info["gates"] = gates
    c.info["kind"] = kind
    return c


def _surround(c: gf.Component, kind: str, length: float, w: float) -> None:
    rules = template.get().rules
    implant = LAYER.NSDM if kind.startswith("n") else LAYER.PSDM
    margin = rules["implant_enclosure"]
    grow = max(0.0, (rules["implant_width"] - w) / 2)
    rect(c, implant, -margin, -margin - grow, length + margin, w + margin + grow)
    if kind.startswith("n"):
        margin = rules["hvntm_enclosure"]
        grow = max(0.0, (rules["hvntm_width"] - w - 2 * margin) / 2)
        rect(c, LAYER.HVNTM, -margin, -margin - grow, length + margin, w + margin + grow)
        rect(c, LAYER.HVI, -margin - 0.1, -margin - grow - 0.2, length + margin + 0.1, w + margin + grow + 0.2)
    else:
        margin = rules["nwell_pdiff_enclosure"]
        rect(c, LAYER.NWELL, -margin, -margin, length + margin, w + margin)
        rect(c, LAYER.HVI, -margin, -margin, length + margin, w + margin)
