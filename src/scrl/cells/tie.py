"""Tie cell: HI and LO from the power clocks, through devices whose gates sit on the well rails."""

from __future__ import annotations

import gdsfactory as gf

from scrl import template
from scrl.cells.frame import add_pin, finish, frame, rail_contact, sites
from scrl.cells.gates import POLY_BRIDGE, Rows, clock_stack, gate_poly, li_bar, poly_bar, strip_column
from scrl.cells.inv import INV_1
from scrl.geometry import rect
from scrl.layers import LAYER
from scrl.pcells import via_stack



# TIE
# pfet strips  HI | PC_P, gate to VSUB down the gate column
# nfet strips  LO | PC_N, gate to VNW up a column right of the strips
def tie(name: str, wn: float, wp: float, l: float) -> gf.Component:
    row = template.get()
    rules = row.rules
    c = gf.Component()
    rows = Rows(c, wn, wp, l, n_fingers=1, p_fingers=1, first_gate=row.vertical_track(1))
    li_space, li_width, li_half = rules["li_space"], rules["li_width"], rules["li_width"] / 2
    mcon = rules["mcon_size"]
    column = rows.column
    gate = rows.gate(0)

    # The nfet's li1 column to VNW passes the pfet one li1 space right of its strips, and sets the width.
    rise_x = column(1) + li_width + li_space
    count = int((rise_x + li_half + li_space / 2) / row.site_width - 1e-9) + 1
    frame(c, sites(count))

    # CLOCKS
    clock_stack(c, column(1), "PC_P")
    clock_stack(c, column(1), "PC_N")

    # PFET GATE TO VSUB
    # The contact sits above the pfet, clear of the psdm band by licon.9, and li1 runs down the gate
    # column over both gates to the rail.
    psdm_top = max(top for bottom, top in row["bands"]["psdm"] if bottom < rows.p_diffusion[0])
    licon_bottom = max(rows.p_diffusion[1] + rules["implant_enclosure"], psdm_top) + rules["poly_licon_psdm_space"]
    p_contact_y = licon_bottom + rules["licon_size"] / 2
    gate_poly(c, rows, 0, rows.p_diffusion[1], p_contact_y)
    c.add_ref(via_stack(bottom="poly", top="li1")).dmove((gate, p_contact_y))
    low, high, li_end = rail_contact(0.0)
    strip_column(c, gate, li_end, p_contact_y)
    rect(c, LAYER.MCON, gate - mcon / 2, low, gate + mcon / 2, high)

    # NFET GATE TO VNW
    # The nfet gate turns right in the gap one poly space below the end of the pfet gate, to a contact
    # in the rising li1 column.
    n_contact_y = row.met1_track(row["pins"]["gate_track"])
    turn_top = rows.p_diffusion[0] - rules["poly_extension"] - rules["poly_space"]
    gate_poly(c, rows, 0, rows.n_diffusion[1], turn_top)
    poly_bar(c, gate - l / 2, turn_top - POLY_BRIDGE, rise_x, turn_top)
    c.add_ref(via_stack(bottom="poly", top="li1")).dmove((rise_x, n_contact_y))
    low, high, li_end = rail_contact(row.height)
    strip_column(c, rise_x, n_contact_y, li_end)
    rect(c, LAYER.MCON, rise_x - mcon / 2, low, rise_x + mcon / 2, high)

    # OUTPUTS
    # Each drain strip widens to li1 track 0 and reaches the met1 track nearest its middle.
    track = row.vertical_track(0)
    left = min(track - mcon / 2, column(0) - li_half)
    for pin, (bottom, top) in (("HI", rows.p_strip), ("LO", rows.n_strip)):
        middle = (bottom + top) / 2
        crossing = min((row.met1_track(k) for k in range(row["tracks"]["met1"]["count"])),
                       key=lambda y: abs(y - middle))
        bottom, top = min(bottom, crossing - mcon / 2), max(top, crossing + mcon / 2)
        li_bar(c, left, bottom, column(0) + li_half, top)
        add_pin(c, pin, "li1", left, bottom, column(0) + li_half, top)
    return finish(c, name)


@gf.cell
def scrl_tie_1() -> gf.Component:
    return tie("scrl_tie_1", **INV_1)
