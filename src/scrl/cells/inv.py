"""Inverters."""

from __future__ import annotations

import gdsfactory as gf

from scrl import template
from scrl.cells.frame import add_pin, clock_y, finish, frame, sites
from scrl.geometry import rect
from scrl.layers import LAYER
from scrl.pcells import fet, via_stack
from scrl.template import snap

NFET = "nfet_g5v0d10v5"
PFET = "pfet_g5v0d10v5"

# SIZES
# Rise and fall into 10 fF at tt 27 C, see doc/cells.md. The larger inverters repeat these
# devices as fingers.
INV_1 = {"wn": 0.55, "wp": 1.22, "l": 0.5}


def li_strip(device: gf.Component) -> tuple[float, float]:
    """Bottom and top of a FET's source and drain li1 strips, in the device's frame."""
    box = device.dbbox(device.kcl.layer(*LAYER.LI1))
    return box.bottom, box.top


def nearest_track(x: float) -> float:
    row = template.get()
    return row.vertical_track(max(0, round((x - row.vertical_track(0)) / row.site_width)))


def inverter(name: str, wn: float, wp: float, l: float, fingers: int = 1) -> gf.Component:
    row = template.get()
    rules = row.rules
    c = gf.Component()
    n_device = fet(kind=NFET, w=wn, l=l, nf=fingers, implants=False)
    p_device = fet(kind=PFET, w=wp, l=l, nf=fingers, implants=False)
    n_bottom, n_top = row["regions"]["nfet"]
    p_bottom, p_top = row["regions"]["pfet"]
    if wn > n_top - n_bottom + 1e-9 or wp > p_top - p_bottom + 1e-9:
        raise ValueError(f"{name}: W {wn} or {wp} um does not fit the row's device regions")

    # Half the diffusion spacing on each side, rounded up to whole sites
    length = max(n_device.info["length"], p_device.info["length"])
    count = int((length + rules["diff_space"]) / row.site_width - 1e-9) + 1
    width = sites(count)
    frame(c, width)

    # DEVICES
    # Both diffusions are centred in the cell. With one finger and an odd number of sites that
    # puts the gate on the middle li1 track.
    x0 = snap((width - length) / 2)
    n_ref = c.add_ref(n_device)
    n_ref.dmove((x0, n_bottom))
    p_ref = c.add_ref(p_device)
    p_ref.dmove((x0, p_top - wp))
    strips = [n_ref.ports[f"sd{index}"].dcenter[0] for index in range(fingers + 1)]
    sources, drains = strips[0::2], strips[1::2]
    li_half = rules["li_width"] / 2
    mcon_half = rules["mcon_size"] / 2

    # GATES AND INPUT PIN
    # Every gate crosses the gap between the rows, and a poly bar of the contact's height joins
    # them on the pin's met1 track.
    gate_y = row.met1_track(row["pins"]["gate_track"])
    gates = [x0 + left for left in n_device.info["gates"]]
    for left in gates:
        rect(c, LAYER.POLY, left, n_bottom + wn, left + l, p_top - wp)
    contact = via_stack(bottom="poly", top="li1")
    if fingers > 1:
        poly = contact.dbbox(LAYER.POLY)
        rect(c, LAYER.POLY, gates[0], gate_y + poly.bottom, gates[-1] + l, gate_y + poly.top)
    gate_x = gates[0] + l / 2
    c.add_ref(contact).dmove((gate_x, gate_y))
    pad = contact.dbbox(LAYER.LI1)
    track = nearest_track(gate_x)
    left = snap(min(gate_x + pad.left, track - mcon_half))
    right = snap(max(gate_x + pad.right, track + mcon_half))
    if (left, right) != (snap(gate_x + pad.left), snap(gate_x + pad.right)):
        rect(c, LAYER.LI1, left, gate_y + pad.bottom, right, gate_y + pad.top)
    add_pin(c, "A", "li1", left, gate_y + pad.bottom, right, gate_y + pad.top)

    # SOURCES TO THE CLOCK TRACKS
    for x in sources:
        for clock in ("PC_N", "PC_P"):
            c.add_ref(via_stack(bottom="li1", top="met2")).dmove((x, clock_y(clock)))

    # OUTPUT
    # Each drain column joins its nfet and pfet strips. Two or more meet over the top of the
    # pfets, and the last one widens to its nearest li1 track for the pin.
    bottom = n_bottom + li_strip(n_device)[0]
    top = p_top - wp + li_strip(p_device)[1]
    if len(drains) > 1:
        join = top + rules["li_space"]
        for x in drains:
            rect(c, LAYER.LI1, x - li_half, bottom, x + li_half, join + rules["li_width"])
        rect(c, LAYER.LI1, drains[0] - li_half, join, drains[-1] + li_half, join + rules["li_width"])
    drain = drains[-1]
    track = nearest_track(drain)
    left = min(drain - li_half, track - mcon_half)
    right = max(drain + li_half, track + mcon_half)
    rect(c, LAYER.LI1, left, bottom, right, top)
    add_pin(c, "Y", "li1", left, bottom, right, top)
    return finish(c, name)


@gf.cell
def scrl_inv_1() -> gf.Component:
    return inverter("scrl_inv_1", **INV_1)


@gf.cell
def scrl_inv_2() -> gf.Component:
    return inverter("scrl_inv_2", **INV_1, fingers=2)


@gf.cell
def scrl_inv_4() -> gf.Component:
    return inverter("scrl_inv_4", **INV_1, fingers=4)
