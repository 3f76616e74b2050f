"""Two-by-two AND-OR-invert gate with its inner-node inverters and pass devices."""

from __future__ import annotations

import gdsfactory as gf

from scrl import template
from scrl.cells.frame import add_pin, clock_y, finish, frame
from scrl.cells.gates import (POLY_BRIDGE, Rows, below_nfets, cell_width, clock_stack, gate_poly, input_pin, li_bar,
                              poly_bar, strip_column, top_contact_y, track_at_or_left)
from scrl.cells.inv import nearest_track
from scrl.geometry import rect
from scrl.layers import LAYER
from scrl.pcells import via_stack

# SIZES
AOI22_1 = {"wn": 0.55, "wp": 1.22, "l": 0.5}
MET1_SPACE = 0.14           # m1.2


def mcon_bar(c: gf.Component, xs: list[float], y: float) -> None:
    """mcons at y on each x, joined by one met1 bar that meets ct.4 at its ends and m1.5 above and below."""
    rules = template.get().rules
    half = rules["mcon_size"] / 2
    for x in xs:
        rect(c, LAYER.MCON, x - half, y - half, x + half, y + half)
    side, end = rules["met1_mcon_enclosure"], rules["met1_mcon_enclosure_end"]
    rect(c, LAYER.MET1, min(xs) - half - side, y - half - end, max(xs) + half + side, y + half + end)


# AOI22
# pfet strips  na | B2 | xa | B1 | na | A2 | PC_P | A1 | xp | B1 | Y  | B2 | xp | A2 | PC_P | B2 | nb | A2 | xb | A1 | nb
# nfet strips  xp | A1 | na | A2 | PC_N | A2 | xa | A1 | Y  | B1 | xb | B2 | PC_N | B2 | nb
def aoi22(name: str, wn: float, wp: float, l: float) -> gf.Component:
    row = template.get()
    rules = row.rules
    c = gf.Component()
    rows = Rows(c, wn, wp, l, n_fingers=7, p_fingers=10)
    frame(c, cell_width(rows))

    li_space, li_width, li_half = rules["li_space"], rules["li_width"], rules["li_width"] / 2
    n_low, n_high = rows.n_strip
    p_low, p_high = rows.p_strip
    column, gate = rows.column, rows.gate
    n_bottom, n_top = rows.n_diffusion
    p_bottom, p_top = rows.p_diffusion
    pin_y = row.met1_track(row["pins"]["gate_track"])

    # JOG LEVELS
    # The gap holds two, the lower one clear of the nfet strips and the upper one of the pfet strips.
    low_bottom = n_high + li_space
    low_top = low_bottom + li_width
    high_top = p_low - li_space
    high_bottom = high_top - li_width
    y_bottom = below_nfets()

    # CLOCKS
    clock_stack(c, column(3), "PC_P")
    clock_stack(c, column(7), "PC_P")
    clock_stack(c, column(2), "PC_N")
    clock_stack(c, column(6), "PC_N")
    stack = via_stack(bottom="li1", top="met1")
    stack_half = stack.dbbox(LAYER.MET1).width() / 2
    y_p, y_n = clock_y("PC_P"), clock_y("PC_N")

    # GATE COLUMNS
    # Gates 2 (A2), 3 (A1), 4 (B1) and 5 (B2) cross both rows; gates 0, 1 and 6 are cut in the gap.
    for index in (2, 3, 4, 5):
        gate_poly(c, rows, index, n_top, p_bottom)

    # A1
    # The nfet gate 0, gate 3 and the pfet gate 9 meet below the nfets; gate 9 runs down past the end
    # of the nfet diffusion. Its contact in the gap carries the pin.
    gate_end = n_bottom - rules["poly_extension"]
    bridge = gate_end - rules["poly_space"] - POLY_BRIDGE
    for index in (0, 3):
        gate_poly(c, rows, index, bridge, gate_end)
    gate_poly(c, rows, 9, bridge, p_bottom)
    poly_bar(c, gate(0) - l / 2, bridge, gate(9) + l / 2, bridge + POLY_BRIDGE)
    input_pin(c, "A1", gate(9), nearest_track(gate(9)), pin_y)

    # GAP BRIDGES
    # The nfet gate 1 joins gate 2 (A2), and the nfet gate 6 and the pfet gate 7 join gate 5 (B2), just
    # above the nfets and clear of the cut pfet gates 1 and 6.
    gap_bridge = n_top + rules["poly_extension"]
    for first, last in ((1, 2), (5, 7)):
        poly_bar(c, gate(first) - l / 2, gap_bridge, gate(last) + l / 2, gap_bridge + POLY_BRIDGE)
    for index in (1, 6):
        gate_poly(c, rows, index, n_top, gap_bridge + POLY_BRIDGE)
    gate_poly(c, rows, 7, gap_bridge, p_bottom)

    # TOP CONTACTS
    # The contacts keep licon.9 from the pfet's psdm, as in scrl_aoi21_1. The B1 and A2 bridges sit one
    # poly space above the ends of the gates they pass.
    top_y = top_contact_y(rows)
    top_bridge = p_top + rules["poly_extension"] + rules["poly_space"]
    for index in (1, 4, 6, 8):
        gate_poly(c, rows, index, p_top, top_bridge + POLY_BRIDGE)
    for index in (0, 5):
        gate_poly(c, rows, index, p_top, top_y)
    for first, last in ((1, 4), (6, 8)):
        poly_bar(c, gate(first) - l / 2, top_bridge, gate(last) + l / 2, top_bridge + POLY_BRIDGE)
    c.add_ref(via_stack(bottom="poly", top="li1")).dmove((gate(0), top_y))
    for pin_name, index in (("B1", 1), ("B2", 5), ("A2", 6)):
        input_pin(c, pin_name, gate(index), nearest_track(gate(index)), top_y)

    # B2 TO THE PFET GATE 0
    # Gate 0 reaches the rest of B2 on met1 under PC_P, left of the PC_P stack of column 3, and over
    # the pfets from the gate 2 column, because the gap on the left is full.
    mcon_half = rules["mcon_size"] / 2
    riser = column(3) - stack_half - MET1_SPACE - rules["met1_mcon_enclosure"] - mcon_half
    mcon_bar(c, [gate(0), riser], y_p)
    li_bar(c, gate(0) - li_half, y_p - mcon_half, gate(0) + li_half, top_y)
    bar_bottom = top_y - mcon_half
    li_bar(c, riser - li_half, y_p - mcon_half, riser + li_half, bar_bottom + li_width)
    li_bar(c, riser - li_half, bar_bottom, gate(5), bar_bottom + li_width)

    # A2 FROM GATE 2 TO THE PFET GATE 6
    # A contact on gate 2 in the gap, met1 under PC_N between the PC_N stacks, up past column 5 and along
    # the upper jog level to gate 6, and up that gate to its contact over the pfets.
    c.add_ref(via_stack(bottom="poly", top="li1")).dmove((gate(2), pin_y))
    pad = via_stack(bottom="poly", top="li1").dbbox(LAYER.LI1)
    drop = column(2) + stack_half + MET1_SPACE + rules["met1_mcon_enclosure"] + mcon_half
    riser = column(6) - stack_half - MET1_SPACE - rules["met1_mcon_enclosure"] - mcon_half
    mcon_bar(c, [drop, riser], y_n)
    li_bar(c, gate(2) + pad.left, y_n - mcon_half, drop + li_half, pin_y + pad.top)
    li_bar(c, riser - li_half, y_n - mcon_half, riser + li_half, high_top)
    li_bar(c, riser - li_half, high_bottom, gate(6) + li_half, high_top)
    li_bar(c, gate(6) - li_half, high_bottom, gate(6) + li_half, top_y)

    # OUTPUT
    # The nfet drain of column 4 meets the pfet drain of column 5 on the lower jog level.
    strip_column(c, column(4), n_low, low_top)
    strip_column(c, column(5), low_bottom, p_high)
    li_bar(c, column(4) - li_half, low_bottom, column(5) + li_half, low_top)
    track = track_at_or_left(column(5))
    pin = (track - mcon_half, pin_y + pad.bottom, column(5) + li_half, pin_y + pad.top)
    li_bar(c, *pin)
    add_pin(c, "Y", "li1", *pin)

    # INNER NODE NA
    # The nfet strip of column 1 meets both pfet strips of na on the lower jog level.
    strip_column(c, column(1), n_low, low_top)
    for index in (0, 2):
        strip_column(c, column(index), low_bottom, p_high)
    li_bar(c, column(0) - li_half, low_bottom, column(2) + li_half, low_top)

    # INNER NODE XA
    # The pfet strip of column 1 hops over na on met1 in the gap to the nfet strip of column 3. An li1
    # jog would cross the A2 contact on gate 2, and every route over the pfets is taken by B1 and B2.
    y_hop = low_top + li_space + mcon_half
    strip_column(c, column(1), y_hop - mcon_half, p_high)
    strip_column(c, column(3), n_low, y_hop + mcon_half)
    mcon_bar(c, [column(1), column(3)], y_hop)

    # INNER NODE XP
    # Under the nfets from column 0 to gate 3, up that gate's column and across the upper jog level to
    # the pfet strip of column 4; the pfet strips of xp meet on met1 under PC_P.
    strip_column(c, column(0), y_bottom, n_high)
    li_bar(c, column(0) - li_half, y_bottom, gate(3) + li_half, y_bottom + li_width)
    li_bar(c, gate(3) - li_half, y_bottom, gate(3) + li_half, high_top)
    li_bar(c, gate(3) - li_half, high_bottom, column(4) + li_half, high_top)
    strip_column(c, column(4), high_bottom, p_high)
    for index in (4, 6):
        c.add_ref(stack).dmove((column(index), y_p))
    pad_height = stack.dbbox(LAYER.MET1).height()
    rect(c, LAYER.MET1, column(4), y_p - pad_height / 2, column(6), y_p + pad_height / 2)

    # INNER NODE XB
    # Under the nfets from column 5 to column 9, which rises past the end of the nfets.
    strip_column(c, column(5), y_bottom, n_high)
    strip_column(c, column(9), y_bottom, p_high)
    li_bar(c, column(5) - li_half, y_bottom, column(9) + li_half, y_bottom + li_width)

    # INNER NODE NB
    strip_column(c, column(7), n_low, low_top)
    strip_column(c, column(8), low_bottom, p_high)
    li_bar(c, column(7) - li_half, low_bottom, column(8) + li_half, low_top)
    for index in (8, 10):
        c.add_ref(stack).dmove((column(index), y_p))
    rect(c, LAYER.MET1, column(8), y_p - pad_height / 2, column(10), y_p + pad_height / 2)
    return finish(c, name)


@gf.cell
def scrl_aoi22_1() -> gf.Component:
    return aoi22("scrl_aoi22_1", **AOI22_1)
