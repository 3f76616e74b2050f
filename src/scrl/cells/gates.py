"""Multi-input gates, each stack carrying its section 6.6.4 pass devices."""

from __future__ import annotations

import math

import gdsfactory as gf

from scrl import template
from scrl.cells.frame import add_pin, clock_y, finish, frame, sites
from scrl.cells.inv import NFET, PFET, li_strip, nearest_track
from scrl.geometry import rect
from scrl.layers import LAYER
from scrl.pcells import fet, via_stack
from scrl.template import snap

# SIZES
# One diffusion per row, so every pfet of a cell shares the pfet W and every nfet the nfet W
NAND2_1 = {"wn": 0.55, "wp": 1.22, "l": 0.5}
NOR2_1 = {"wn": 0.55, "wp": 1.22, "l": 0.5}
AOI21_1 = {"wn": 0.55, "wp": 1.22, "l": 0.5}
NAND2DR_1 = {"wn": 0.55, "wp": 1.22, "l": 0.5}
POLY_BRIDGE = 0.15          # poly.1a, for poly that joins gates outside the diffusion


class Rows:
    """An nfet and a pfet diffusion from the same x, their strips and gates counted in columns."""

    def __init__(self, c: gf.Component, wn: float, wp: float, l: float, n_fingers: int, p_fingers: int,
                 first_gate: float | None = None):
        row = template.get()
        self.l = l
        n_bottom, n_top = row["regions"]["nfet"]
        p_bottom, p_top = row["regions"]["pfet"]
        if wn > n_top - n_bottom + 1e-9 or wp > p_top - p_bottom + 1e-9:
            raise ValueError(f"W {wn} or {wp} um does not fit the row's device regions")
        self.n_device = fet(kind=NFET, w=wn, l=l, nf=n_fingers, implants=False)
        self.p_device = fet(kind=PFET, w=wp, l=l, nf=p_fingers, implants=False)
        gates = self.p_device.info["gates"]
        self.pitch = self.p_device.ports["sd1"].dcenter[0] - self.p_device.ports["sd0"].dcenter[0]

        # Both diffusions start at the same x: half the diffusion spacing from the left edge, or where
        # the first gate is centred on first_gate.
        left = row.rules["diff_space"] / 2 if first_gate is None else first_gate - l / 2 - gates[0]
        if left < row.rules["diff_space"] / 2 - 1e-9:
            raise ValueError(f"a first gate at x = {first_gate} um brings the diffusion closer than half "
                             "its spacing to the left edge")
        self.n_ref = c.add_ref(self.n_device)
        self.n_ref.dmove((left, n_bottom))
        self.p_ref = c.add_ref(self.p_device)
        self.p_ref.dmove((left, p_top - wp))
        self.first_gate = left + gates[0] + l / 2
        self.n_strip = (n_bottom + li_strip(self.n_device)[0], n_bottom + li_strip(self.n_device)[1])
        self.p_strip = (p_top - wp + li_strip(self.p_device)[0], p_top - wp + li_strip(self.p_device)[1])
        self.n_diffusion = (n_bottom, n_bottom + wn)
        self.p_diffusion = (p_top - wp, p_top)

    def column(self, index: int) -> float:
        """x of strip column index, counted from the pfet's first strip."""
        return self.p_ref.ports["sd0"].dcenter[0] + index * self.pitch

    def gate(self, index: int) -> float:
        """Centre x of gate column index, which lies right of strip column index."""
        return self.first_gate + index * self.pitch

    def right(self) -> float:
        return max(ref.dbbox(LAYER.DIFF).right for ref in (self.p_ref, self.n_ref))


def top_contact_y(rows: Rows) -> float:
    """Centre y of a poly contact above the pfets, clear by licon.9 of the pfet's psdm, both the
    drawn band and the implant that must reach past the diffusion."""
    row = template.get()
    rules = row.rules
    psdm_top = max(top for bottom, top in row["bands"]["psdm"] if bottom < rows.p_diffusion[0])
    licon_bottom = max(rows.p_diffusion[1] + rules["implant_enclosure"], psdm_top) + rules["poly_licon_psdm_space"]
    return licon_bottom + rules["licon_size"] / 2


def li_bar(c: gf.Component, x0: float, y0: float, x1: float, y1: float) -> None:
    rect(c, LAYER.LI1, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def strip_column(c: gf.Component, x: float, bottom: float, top: float) -> None:
    """li1 down a strip column, the width of the strip."""
    half = template.get().rules["li_width"] / 2
    li_bar(c, x - half, bottom, x + half, top)


def poly_bar(c: gf.Component, x0: float, y0: float, x1: float, y1: float) -> None:
    rect(c, LAYER.POLY, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def gate_poly(c: gf.Component, rows: Rows, index: int, bottom: float, top: float) -> None:
    """Poly of gate column index from bottom to top."""
    left = rows.gate(index) - rows.l / 2
    poly_bar(c, left, bottom, left + rows.l, top)


def input_pin(c: gf.Component, name: str, gate_x: float, track_x: float, y: float) -> None:
    """Poly contact on the gate at y, its li1 pad widened to the li1 track for the pin."""
    rules = template.get().rules
    contact = c.add_ref(via_stack(bottom="poly", top="li1"))
    contact.dmove((gate_x, y))
    pad = contact.dbbox(LAYER.LI1)
    half = rules["mcon_size"] / 2
    left = min(pad.left, track_x - half)
    right = max(pad.right, track_x + half)
    rect(c, LAYER.LI1, left, pad.bottom, right, pad.top)
    add_pin(c, name, "li1", left, pad.bottom, right, pad.top)


def clock_stack(c: gf.Component, x: float, clock: str) -> None:
    c.add_ref(via_stack(bottom="li1", top="met2")).dmove((x, clock_y(clock)))


def cell_width(rows: Rows) -> float:
    """Whole sites that keep half the diffusion spacing clear of the right edge."""
    row = template.get()
    space = row.rules["diff_space"] / 2
    return sites(int((rows.right() + space) / row.site_width - 1e-9) + 1)


def below_nfets() -> float:
    """Bottom of an li1 bar under the nfets, one li1 space below the li1 of a PC_N via stack."""
    rules = template.get().rules
    stack = via_stack(bottom="li1", top="met2").dbbox(LAYER.LI1)
    return clock_y("PC_N") + stack.bottom - rules["li_space"] - rules["li_width"]


def contact_pad():
    """li1 pad of a poly contact centred on the origin."""
    return via_stack(bottom="poly", top="li1").dbbox(LAYER.LI1)


def two_inputs(c: gf.Component, rows: Rows, pin_y: float, names: tuple[str, str], tracks: tuple[float, float]) -> None:
    """The first input on gate 0 and the second on gate 1, each one poly column through both rows."""
    for index in (0, 1):
        gate_poly(c, rows, index, rows.n_diffusion[1], rows.p_diffusion[0])
    input_pin(c, names[0], rows.gate(0), tracks[0], pin_y)
    input_pin(c, names[1], rows.gate(1), tracks[1], pin_y)


def output_pin(c: gf.Component, rows: Rows, name: str, track: float) -> None:
    """li1 from the drain column 0 out to the track, between the rows."""
    rules = template.get().rules
    li_half = rules["li_width"] / 2
    pin_left = min(track - rules["mcon_size"] / 2, rows.column(0) - li_half)
    rect(c, LAYER.LI1, pin_left, rows.n_strip[1], rows.column(0) + li_half, rows.p_strip[0])
    add_pin(c, name, "li1", pin_left, rows.n_strip[1], rows.column(0) + li_half, rows.p_strip[0])


# NAND2
# pfet strips  Y  | A | PC_P | B | Y  | B | xn
# nfet strips  Y  | A | xn   | B | PC_N
def nand2_devices(c: gf.Component, rows: Rows, names: tuple[str, str, str], tracks: tuple[float, float, float]) -> None:
    """The devices and wiring of a nand2 on rows; names and tracks of the inputs and the output."""
    row = template.get()
    rules = row.rules
    l = rows.l
    li_space, li_half = rules["li_space"], rules["li_width"] / 2
    n_low, n_high = rows.n_strip
    p_low, p_high = rows.p_strip
    pin_y = row.met1_track(row["pins"]["gate_track"])

    # CLOCKS
    clock_stack(c, rows.column(1), "PC_P")
    clock_stack(c, rows.column(2), "PC_N")

    # INPUTS
    # Gate 2 is the pass pfet, joined to B above the pfets.
    two_inputs(c, rows, pin_y, names[:2], tracks[:2])
    bridge = rows.p_diffusion[1] + rules["poly_extension"]
    poly_bar(c, rows.gate(1) - l / 2, bridge, rows.gate(2) + l / 2, bridge + POLY_BRIDGE)

    # OUTPUT
    # Column 0 joins the nfet and pfet drains; column 2 reaches it over the top of the pfets.
    y_top = p_high + li_space
    strip_column(c, rows.column(0), n_low, y_top + rules["li_width"])
    strip_column(c, rows.column(2), p_low, y_top + rules["li_width"])
    li_bar(c, rows.column(0) - li_half, y_top, rows.column(2) + li_half, y_top + rules["li_width"])
    output_pin(c, rows, names[2], tracks[2])

    # INNER NODE
    # xn runs under the nfets, clear of the PC_N stack, and up column 3 to the pass pfet.
    y_bottom = below_nfets()
    strip_column(c, rows.column(1), y_bottom, n_high)
    strip_column(c, rows.column(3), y_bottom, p_high)
    li_bar(c, rows.column(1) - li_half, y_bottom, rows.column(3) + li_half, y_bottom + rules["li_width"])


def nand2(name: str, wn: float, wp: float, l: float) -> gf.Component:
    row = template.get()
    c = gf.Component()
    rows = Rows(c, wn, wp, l, n_fingers=2, p_fingers=3, first_gate=row.vertical_track(1))
    frame(c, cell_width(rows))
    nand2_devices(c, rows, ("A", "B", "Y"), (row.vertical_track(1), row.vertical_track(3), row.vertical_track(0)))
    return finish(c, name)


@gf.cell
def scrl_nand2_1() -> gf.Component:
    return nand2("scrl_nand2_1", **NAND2_1)


# NOR2
# nfet strips  Y  | A | PC_N | B | Y  | B | xp
# pfet strips  Y  | A | xp   | B | PC_P
def nor2_devices(c: gf.Component, rows: Rows, names: tuple[str, str, str], tracks: tuple[float, float, float]) -> None:
    """The devices and wiring of a nor2 on rows; names and tracks of the inputs and the output."""
    row = template.get()
    rules = row.rules
    l = rows.l
    li_space, li_half = rules["li_space"], rules["li_width"] / 2
    n_low, n_high = rows.n_strip
    p_low, p_high = rows.p_strip
    pin_y = row.met1_track(row["pins"]["gate_track"])

    # CLOCKS
    clock_stack(c, rows.column(2), "PC_P")
    clock_stack(c, rows.column(1), "PC_N")

    # INPUTS
    # Gate 2 is the pass nfet, joined to B below the nfets.
    two_inputs(c, rows, pin_y, names[:2], tracks[:2])
    bridge = rows.n_diffusion[0] - rules["poly_extension"]
    poly_bar(c, rows.gate(1) - l / 2, bridge - POLY_BRIDGE, rows.gate(2) + l / 2, bridge)

    # OUTPUT
    # Column 0 joins the nfet and pfet drains; column 2 reaches it under the nfets, clear of the PC_N stack.
    y_bottom = below_nfets()
    strip_column(c, rows.column(0), y_bottom, p_high)
    strip_column(c, rows.column(2), y_bottom, n_high)
    li_bar(c, rows.column(0) - li_half, y_bottom, rows.column(2) + li_half, y_bottom + rules["li_width"])
    output_pin(c, rows, names[2], tracks[2])

    # INNER NODE
    # xp runs over the pfets and down column 3 to the pass nfet.
    y_top = p_high + li_space
    strip_column(c, rows.column(1), p_low, y_top + rules["li_width"])
    strip_column(c, rows.column(3), n_low, y_top + rules["li_width"])
    li_bar(c, rows.column(1) - li_half, y_top, rows.column(3) + li_half, y_top + rules["li_width"])


def nor2(name: str, wn: float, wp: float, l: float) -> gf.Component:
    row = template.get()
    c = gf.Component()
    rows = Rows(c, wn, wp, l, n_fingers=3, p_fingers=2, first_gate=row.vertical_track(1))
    frame(c, cell_width(rows))
    nor2_devices(c, rows, ("A", "B", "Y"), (row.vertical_track(1), row.vertical_track(3), row.vertical_track(0)))
    return finish(c, name)


@gf.cell
def scrl_nor2_1() -> gf.Component:
    return nor2("scrl_nor2_1", **NOR2_1)


# NAND2DR
# A nand2 on A and B beside a nor2 on A_N and B_N, each with its own diffusions, because no strip
# of one can be shared with the other. The nor2 starts one diffusion space right of the nand2
# and not on a track, which saves a site; its pins reach over to the nearest tracks.
def nand2dr(name: str, wn: float, wp: float, l: float) -> gf.Component:
    row = template.get()
    c = gf.Component()
    left = Rows(c, wn, wp, l, n_fingers=2, p_fingers=3, first_gate=row.vertical_track(1))
    nand2_devices(c, left, ("A", "B", "Y"), (row.vertical_track(1), row.vertical_track(3), row.vertical_track(0)))
    offset = left.first_gate - left.p_ref.dbbox(LAYER.DIFF).left
    right = Rows(c, wn, wp, l, n_fingers=3, p_fingers=2,
                 first_gate=snap(left.right() + row.rules["diff_space"] + offset))
    tracks = (nearest_track(right.gate(0)), nearest_track(right.gate(1)), track_at_or_left(right.column(0)))
    nor2_devices(c, right, ("A_N", "B_N", "Y_N"), tracks)
    frame(c, cell_width(right))
    return finish(c, name)


@gf.cell
def scrl_nand2dr_1() -> gf.Component:
    return nand2dr("scrl_nand2dr_1", **NAND2DR_1)


# AOI21
# pfet strips  PC_P | B1 | xp | A1 | Y  | A2 | xp   | A2 | xn
# nfet strips  PC_N | B1 | Y  | A1 | xn | A2 | PC_N | B1 | xp | B1 | xn
def aoi21(name: str, wn: float, wp: float, l: float) -> gf.Component:
    row = template.get()
    rules = row.rules
    c = gf.Component()
    rows = Rows(c, wn, wp, l, n_fingers=5, p_fingers=4)
    frame(c, cell_width(rows))

    li_space, li_width, li_half = rules["li_space"], rules["li_width"], rules["li_width"] / 2
    n_low, n_high = rows.n_strip
    p_low, p_high = rows.p_strip
    pin_y = row.met1_track(row["pins"]["gate_track"])
    column = rows.column

    # CLOCKS
    clock_stack(c, column(0), "PC_P")
    clock_stack(c, column(0), "PC_N")
    clock_stack(c, column(3), "PC_N")

    # B1
    # Gate 0 crosses both rows; the nfet gates 3 and 4 join it below the nfets, clear of the ends of
    # gates 1 and 2.
    for index in (0, 1, 2):
        gate_poly(c, rows, index, rows.n_diffusion[1], rows.p_diffusion[0])
    gate_end = rows.n_diffusion[0] - rules["poly_extension"]
    bridge = gate_end - rules["poly_space"] - POLY_BRIDGE
    for index in (0, 3, 4):
        gate_poly(c, rows, index, bridge, gate_end)
    poly_bar(c, rows.gate(0) - l / 2, bridge, rows.gate(4) + l / 2, bridge + POLY_BRIDGE)
    input_pin(c, "B1", rows.gate(0), nearest_track(rows.gate(0)), pin_y)

    # A1 AND A2
    # Both contacts sit above the pfets, where the pfet gates 2 and 3 are joined, so the gap between
    # the rows stays free for the output and xp.
    # The poly contacts keep licon.9 from the pfet's psdm, both the drawn band and the 0.125 um that
    # psdm must reach past the diffusion.
    top_y = top_contact_y(rows)
    bridge = rows.p_diffusion[1] + rules["poly_extension"]
    poly_bar(c, rows.gate(2) - l / 2, bridge, rows.gate(3) + l / 2, bridge + POLY_BRIDGE)
    a2_x = track_at_or_right(rows.gate(2) - l / 2 + poly_pad_half())
    input_pin(c, "A2", a2_x, a2_x, top_y)
    a1_track = track_at_or_right(rows.gate(1))
    if a1_track + rules["mcon_size"] / 2 + li_space > a2_x - li_half + 1e-9:
        a1_track = track_at_or_left(rows.gate(1))
    gate_poly(c, rows, 1, bridge, top_y)
    input_pin(c, "A1", rows.gate(1), a1_track, top_y)

    # OUTPUT
    # The nfet drain in column 1 rises into the gap and meets the pfet drain of column 2 above the
    # input pins.
    jog_top = p_low - li_space
    jog_bottom = jog_top - li_width
    strip_column(c, column(1), n_low, jog_top)
    strip_column(c, column(2), jog_bottom, p_high)
    li_bar(c, column(1) - li_half, jog_bottom, column(2) + li_half, jog_top)
    pin = (column(1) - li_half, pin_y + contact_pad().bottom,
           track_at_or_right(column(1)) + rules["mcon_size"] / 2, pin_y + contact_pad().top)
    li_bar(c, *pin)
    add_pin(c, "Y", "li1", *pin)

    # INNER NODE XP
    # The pfet strips of xp meet on met1 under the PC_P track; the pass nfet's strip joins them in the gap.
    stack = via_stack(bottom="li1", top="met1")
    y_clock = clock_y("PC_P")
    for index in (1, 3):
        c.add_ref(stack).dmove((column(index), y_clock))
    pad = stack.dbbox(LAYER.MET1)
    rect(c, LAYER.MET1, column(1), y_clock - pad.height() / 2, column(3), y_clock + pad.height() / 2)
    strip_column(c, column(4), n_low, jog_top)
    strip_column(c, column(3), jog_bottom, p_high)
    li_bar(c, column(3) - li_half, jog_bottom, column(4) + li_half, jog_top)

    # INNER NODE XN
    # Under the nfets from column 2 to column 5, and over the pfets from column 4 down column 5.
    y_bottom = below_nfets()
    strip_column(c, column(2), y_bottom, n_high)
    strip_column(c, column(5), y_bottom, n_high)
    li_bar(c, column(2) - li_half, y_bottom, column(5) + li_half, y_bottom + li_width)
    y_top = p_high + li_space
    strip_column(c, column(4), p_low, y_top + li_width)
    strip_column(c, column(5), n_low, y_top + li_width)
    li_bar(c, column(4) - li_half, y_top, column(5) + li_half, y_top + li_width)
    return finish(c, name)


def poly_pad_half() -> float:
    return via_stack(bottom="poly", top="li1").dbbox(LAYER.POLY).width() / 2


def track_at_or_right(x: float) -> float:
    row = template.get()
    return row.vertical_track(max(0, math.ceil((x - row.vertical_track(0)) / row.site_width - 1e-9)))


def track_at_or_left(x: float) -> float:
    row = template.get()
    return row.vertical_track(max(0, math.floor((x - row.vertical_track(0)) / row.site_width + 1e-9)))


@gf.cell
def scrl_aoi21_1() -> gf.Component:
    return aoi21("scrl_aoi21_1", **AOI21_1)
