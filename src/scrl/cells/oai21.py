"""OR-AND-invert gate with its section 6.6.4 pass devices."""

from __future__ import annotations

import gdsfactory as gf

from scrl import template
from scrl.cells.frame import add_pin, clock_y, finish, frame
from scrl.cells.gates import (POLY_BRIDGE, Rows, below_nfets, cell_width, clock_stack, contact_pad, gate_poly,
                              input_pin, li_bar, poly_bar, poly_pad_half, strip_column, top_contact_y,
                              track_at_or_left, track_at_or_right)
from scrl.geometry import rect
from scrl.layers import LAYER
from scrl.pcells import via_stack

# SIZES
OAI21_1 = {"wn": 0.55, "wp": 1.22, "l": 0.5}


# OAI21
# pfet strips  PC_P | A2 | xp | A1 | Y  | B1 | PC_P | B1 | xn | B1 | xp
# nfet strips  xp   | A2 | xn | A1 | Y  | A2 | xn   | B1 | PC_N
def oai21(name: str, wn: float, wp: float, l: float) -> gf.Component:
    row = template.get()
    rules = row.rules
    c = gf.Component()
    rows = Rows(c, wn, wp, l, n_fingers=4, p_fingers=5)
    frame(c, cell_width(rows))

    li_space, li_width, li_half = rules["li_space"], rules["li_width"], rules["li_width"] / 2
    n_low, n_high = rows.n_strip
    p_low, p_high = rows.p_strip
    pin_y = row.met1_track(row["pins"]["gate_track"])
    column = rows.column

    # CLOCKS
    clock_stack(c, column(0), "PC_P")
    clock_stack(c, column(3), "PC_P")
    clock_stack(c, column(4), "PC_N")

    # GATE COLUMNS
    # Gates 0 (A2), 1 (A1) and 3 (B1) cross both rows. Gate 2 is A2 in the nfet row and B1 in the
    # pfet row, so it is cut in the gap.
    for index in (0, 1, 3):
        gate_poly(c, rows, index, rows.n_diffusion[1], rows.p_diffusion[0])

    # A2
    # The nfet gate 2 joins gate 0 below the nfets, clear of the end of gate 1.
    gate_end = rows.n_diffusion[0] - rules["poly_extension"]
    bridge = gate_end - rules["poly_space"] - POLY_BRIDGE
    for index in (0, 2):
        gate_poly(c, rows, index, bridge, gate_end)
    poly_bar(c, rows.gate(0) - l / 2, bridge, rows.gate(2) + l / 2, bridge + POLY_BRIDGE)

    # B1
    # The pfet gates 2, 3 and 4 are joined above the pfets.
    bridge = rows.p_diffusion[1] + rules["poly_extension"]
    poly_bar(c, rows.gate(2) - l / 2, bridge, rows.gate(4) + l / 2, bridge + POLY_BRIDGE)

    # INPUT CONTACTS
    # All three contacts sit above the pfets, with their pins on one met1 track, because the gap
    # between the rows carries Y, xn and xp. The contacts keep licon.9 from the pfet's psdm, as in
    # scrl_aoi21_1.
    top_y = top_contact_y(rows)
    for index in (0, 1):
        gate_poly(c, rows, index, bridge, top_y)
    input_pin(c, "A2", rows.gate(0), track_at_or_right(rows.gate(0)), top_y)
    b1_x = track_at_or_right(rows.gate(2) - l / 2 + poly_pad_half())
    input_pin(c, "B1", b1_x, b1_x, top_y)
    a1_track = track_at_or_right(rows.gate(1))
    if a1_track + rules["mcon_size"] / 2 + li_space > b1_x - li_half + 1e-9:
        a1_track = track_at_or_left(rows.gate(1))
    input_pin(c, "A1", rows.gate(1), a1_track, top_y)

    # OUTPUT
    # The nfet and pfet drains of Y share column 2.
    strip_column(c, column(2), n_low, p_high)
    pin = (column(2) - li_half, pin_y + contact_pad().bottom,
           track_at_or_right(column(2)) + rules["mcon_size"] / 2, pin_y + contact_pad().top)
    li_bar(c, *pin)
    add_pin(c, "Y", "li1", *pin)

    # INNER NODE XN
    # The nfet strips of xn meet on met1 under the PC_N track, and column 3 rises into the gap to
    # meet the pfet strip of column 4.
    jog_top = p_low - li_space
    jog_bottom = jog_top - li_width
    stack = via_stack(bottom="li1", top="met1")
    y_clock = clock_y("PC_N")
    for index in (1, 3):
        c.add_ref(stack).dmove((column(index), y_clock))
    pad = stack.dbbox(LAYER.MET1)
    rect(c, LAYER.MET1, column(1), y_clock - pad.height() / 2, column(3), y_clock + pad.height() / 2)
    strip_column(c, column(3), n_low, jog_top)
    strip_column(c, column(4), jog_bottom, p_high)
    li_bar(c, column(3) - li_half, jog_bottom, column(4) + li_half, jog_top)

    # INNER NODE XP
    # The nfet strip of column 0 meets the pfet strip of column 1 in the gap, and runs under the
    # nfets to column 5, which rises past the end of the nfets to the last pfet strip.
    y_bottom = below_nfets()
    strip_column(c, column(0), y_bottom, jog_top)
    strip_column(c, column(1), jog_bottom, p_high)
    li_bar(c, column(0) - li_half, jog_bottom, column(1) + li_half, jog_top)
    strip_column(c, column(5), y_bottom, p_high)
    li_bar(c, column(0) - li_half, y_bottom, column(5) + li_half, y_bottom + li_width)
    return finish(c, name)


@gf.cell
def scrl_oai21_1() -> gf.Component:
    return oai21("scrl_oai21_1", **OAI21_1)
