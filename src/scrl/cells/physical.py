"""Cells with no logic: tap and fill."""

from __future__ import annotations

import gdsfactory as gf

from scrl import template
from scrl.cells.frame import finish, frame, rail_contact, sites
from scrl.geometry import contact_count, contact_positions, rect
from scrl.layers import LAYER
from scrl.pcells import tap

TAP_SITES = 3
FILL_SITES = 1


@gf.cell
def scrl_tap_1() -> gf.Component:
    row = template.get()
    rules = row.rules
    c = gf.Component()
    width = sites(TAP_SITES)
    frame(c, width)

    # The taps keep the n-tap's well enclosure from the side edges, where a row ends on this cell.
    inset = rules["nwell_pdiff_enclosure"]
    for kind, (bottom, top), edge in (("ptap", row["regions"]["ptap"], 0.0),
                                      ("ntap", row["regions"]["ntap"], row.height)):
        device = tap(kind=kind, width=width - 2 * inset, height=top - bottom, implants=False)
        ref = c.add_ref(device)
        ref.dmove((inset, bottom))

        # LI1 AND MCONS TO THE RAIL
        strip = ref.dbbox(LAYER.LI1)
        mcon = rules["mcon_size"]
        y0, y1, li_end = rail_contact(edge)
        if edge == 0.0:
            rect(c, LAYER.LI1, strip.left, li_end, strip.right, strip.top)
        else:
            rect(c, LAYER.LI1, strip.left, strip.bottom, strip.right, li_end)
        count = contact_count(strip.right - strip.left, mcon, rules["mcon_space"], 0.0)
        for x in contact_positions(width / 2, count, mcon, rules["mcon_space"]):
            rect(c, LAYER.MCON, x - mcon / 2, y0, x + mcon / 2, y1)
    return finish(c, "scrl_tap_1")


@gf.cell
def scrl_fill_1() -> gf.Component:
    c = gf.Component()
    frame(c, sites(FILL_SITES))
    return finish(c, "scrl_fill_1")
