"""Inverters."""

from __future__ import annotations

import gdsfactory as gf

from scrl import template
from scrl.cells.frame import add_pin, clock_y, finish, frame, sites
from scrl.geometry import rect
from scrl.layers import LAYER
from scrl.pcells import fet, via_stack

NFET = "nfet_g5v0d10v5"
PFET = "pfet_g5v0d10v5"

# SIZES
# Rise and fall into 10 fF at tt 27 C, see doc/cells.md
INV_1 = {"wn": 0.55, "wp": 1.22, "l": 0.5}


def li_strip(device: gf.Component) -> tuple[float, float]:
    """Bottom and top of a FET's source and drain li1 strips, in the device's frame."""
    box = device.dbbox(device.kcl.layer(*LAYER.LI1))
    return box.bottom, box.top


def inverter(name: str, wn: float, wp: float, l: float) -> gf.Component:
    row = template.get()
    rules = row.rules
    c = gf.Component()
    n_device = fet(kind=NFET, w=wn, l=l, implants=False)
    p_device = fet(kind=PFET, w=wp, l=l, implants=False)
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
    # The gate is centred on the middle li1 track, so its contact is a pin on a track crossing.
    gate_x = row.vertical_track(count // 2)
    x0 = gate_x - n_device.ports["g0"].dcenter[0]
    n_ref = c.add_ref(n_device)
    n_ref.dmove((x0, n_bottom))
    p_ref = c.add_ref(p_device)
    p_ref.dmove((x0, p_top - wp))

    # GATE AND INPUT PIN
    gate_y = row.met1_track(row["pins"]["gate_track"])
    gate_left = x0 + n_device.info["gates"][0]
    rect(c, LAYER.POLY, gate_left, n_bottom + wn, gate_left + l, p_top - wp)
    contact = c.add_ref(via_stack(bottom="poly", top="li1"))
    contact.dmove((gate_x, gate_y))
    pad = contact.dbbox(LAYER.LI1)
    add_pin(c, "A", "li1", pad.left, pad.bottom, pad.right, pad.top)
    li_half = rules["li_width"] / 2

    # SOURCES TO THE CLOCK TRACKS
    for ref, clock in ((n_ref, "PC_N"), (p_ref, "PC_P")):
        c.add_ref(via_stack(bottom="li1", top="met2")).dmove((ref.ports["sd0"].dcenter[0], clock_y(clock)))

    # OUTPUT
    # One li1 bar joins the drains and widens to the next li1 track, with room for an mcon there.
    drain = n_ref.ports["sd1"].dcenter[0]
    track = row.vertical_track(int(drain / row.site_width + 0.5))
    right = max(track + rules["mcon_size"] / 2, drain + li_half)
    bottom = n_bottom + li_strip(n_device)[0]
    top = p_top - wp + li_strip(p_device)[1]
    rect(c, LAYER.LI1, drain - li_half, bottom, right, top)
    add_pin(c, "Y", "li1", drain - li_half, bottom, right, top)
    return finish(c, name)


@gf.cell
def scrl_inv_1() -> gf.Component:
    return inverter("scrl_inv_1", **INV_1)
