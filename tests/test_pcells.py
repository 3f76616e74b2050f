import klayout.db as kdb
import pytest

from scrl import template
from scrl.cells import CELLS
from scrl.geometry import contact_count
from scrl.layers import LAYER
from scrl.pcells import fet, guard_ring, tap, via_stack
from scrl.pcells.fet import KINDS

NFET, PFET = KINDS


def region(component, layer) -> kdb.Region:
    return kdb.Region(component.begin_shapes_rec(component.kcl.layer(*layer))).merged()


def dbu(value: float) -> int:
    return round(value * 1000)


def boxes(component, layer) -> list[kdb.Box]:
    return [polygon.bbox() for polygon in region(component, layer).each()]


def enclosed(inner: kdb.Region, outer: kdb.Region, end: float, side: float) -> bool:
    """Whether outer covers inner grown by end in x and side in y."""
    return (inner.sized(dbu(end), dbu(side), 2) - outer).is_empty()


# FET
@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("nf", [1, 2, 3])
@pytest.mark.parametrize("w", [0.42, 0.55, 1.22, 2.0])
def test_fet_gates_and_contacts(kind, nf, w):
    device = fet(kind=kind, w=w, l=0.5, nf=nf)
    gates = list((region(device, LAYER.POLY) & region(device, LAYER.DIFF)).each())
    assert len(gates) == nf
    for gate in gates:
        assert gate.is_box()
        assert (gate.bbox().width(), gate.bbox().height()) == (dbu(0.5), dbu(w))

    rules = template.get().rules
    fit = contact_count(w, rules["licon_size"], rules["licon_space"], rules["licon_diff_enclosure"])
    licons = region(device, LAYER.LICON1).inside(region(device, LAYER.DIFF))
    columns = {}
    for polygon in licons.each():
        columns.setdefault(polygon.bbox().center().x, []).append(polygon)
    assert len(columns) == nf + 1
    assert all(len(column) == fit for column in columns.values())


@pytest.mark.parametrize(("w", "contacts"), [(1.22, 1), (1.22, 2), (2.0, 4)])
def test_fet_contact_argument(w, contacts):
    device = fet(kind=NFET, w=w, l=0.5, nf=2, contacts=contacts)
    licons = region(device, LAYER.LICON1).inside(region(device, LAYER.DIFF))
    assert licons.count() == 3 * contacts


def test_fet_limits_accepted():
    assert fet(kind=PFET, w=0.42, l=0.5).info["kind"] == PFET


@pytest.mark.parametrize(("arguments", "name"), [
    ({"l": 0.495}, "L"),
    ({"w": 0.415}, "W"),
    ({"nf": 0}, "nf"),
    ({"kind": "nokit_fet"}, "kind"),
    ({"w": 0.42, "contacts": 2}, "contacts"),
    ({"w": 0.4225}, "W"),
])
def test_fet_refusals(arguments, name):
    with pytest.raises(ValueError, match=rf"\b{name}\b"):
        fet(**{"kind": NFET, "w": 0.75, "l": 0.5, "nf": 1, **arguments})


# TAPS
@pytest.mark.parametrize("kind", ["ntap", "ptap"])
def test_tap(kind):
    device = tap(kind=kind, width=0.78, height=0.27)
    assert boxes(device, LAYER.TAP) == [kdb.Box(0, 0, dbu(0.78), dbu(0.27))]
    assert region(device, LAYER.LICON1).inside(region(device, LAYER.TAP)).count() >= 1


@pytest.mark.parametrize(("arguments", "name"), [
    ({"width": 0.145}, "width"),
    ({"kind": "pwell"}, "kind"),
])
def test_tap_refusals(arguments, name):
    with pytest.raises(ValueError, match=name):
        tap(**{"kind": "ptap", "width": 0.78, "height": 0.27, **arguments})


@pytest.mark.parametrize("kind", ["ntap", "ptap"])
def test_guard_ring_closed(kind):
    device = guard_ring(kind=kind, inner_width=2.0, inner_height=1.5)
    ring = list(region(device, LAYER.TAP).each())
    assert len(ring) == 1
    assert ring[0].holes() == 1
    hole = kdb.Polygon(list(ring[0].each_point_hole(0)))
    assert hole.is_box()
    assert hole.bbox() == kdb.Box(0, 0, dbu(2.0), dbu(1.5))


def test_guard_ring_too_narrow():
    with pytest.raises(ValueError, match="ring width"):
        guard_ring(ring_width=0.2)


# VIA STACKS
def test_via_stack_li1_to_met2():
    rules = template.get().rules
    stack = via_stack(bottom="li1", top="met2")
    mcon, via = region(stack, LAYER.MCON), region(stack, LAYER.VIA)
    met1, met2 = region(stack, LAYER.MET1), region(stack, LAYER.MET2)
    assert (mcon.count(), via.count()) == (1, 1)
    assert enclosed(mcon, met1, rules["met1_mcon_enclosure_end"], rules["met1_mcon_enclosure"])
    assert enclosed(via, met1, rules["met1_via_enclosure_end"], rules["met1_via_enclosure"])
    assert enclosed(via, met2, rules["met2_via_enclosure_end"], rules["met2_via_enclosure"])


def test_via_stack_poly_to_li1():
    rules = template.get().rules
    stack = via_stack(bottom="poly", top="li1")
    licon = region(stack, LAYER.LICON1)
    assert licon.count() == 1
    assert enclosed(licon, region(stack, LAYER.NPC), rules["npc_enclosure"], rules["npc_enclosure"])
    assert region(stack, LAYER.MCON).is_empty()


@pytest.mark.parametrize(("bottom", "top", "named"), [
    ("met2", "li1", "'met2' up to 'li1'"),
    ("li1", "met5", "met5"),
    ("diff", "met1", "diff"),
])
def test_via_stack_refusals(bottom, top, named):
    with pytest.raises(ValueError, match=named):
        via_stack(bottom=bottom, top=top)


# ROW CELLS
@pytest.mark.parametrize("name", list(CELLS))
def test_row_cell_boundary(name):
    row = template.get()
    cell = CELLS[name]()
    (boundary,) = boxes(cell, LAYER.PR_BOUNDARY)
    assert boundary.height() == dbu(row.height) == dbu(4.07)
    assert boundary.width() > 0 and boundary.width() % dbu(row.site_width) == 0
    widths = {"scrl_inv_1": 1.44, "scrl_inv_2": 2.40, "scrl_inv_4": 3.84, "scrl_nand2_1": 3.36, "scrl_nor2_1": 3.36,
              "scrl_aoi21_1": 4.80}
    if name in widths:
        assert boundary.width() == dbu(widths[name])


@pytest.mark.parametrize(("name", "fingers"), [("scrl_inv_1", 1), ("scrl_inv_2", 2), ("scrl_inv_4", 4)])
def test_inverter_fingers(name, fingers):
    cell = CELLS[name]()
    gates = [gate.bbox() for gate in (region(cell, LAYER.POLY) & region(cell, LAYER.DIFF)).each()]
    assert sorted(gate.height() for gate in gates) == [dbu(0.55)] * fingers + [dbu(1.22)] * fingers
    assert {gate.width() for gate in gates} == {dbu(0.5)}
    assert len(boxes(cell, LAYER.DIFF)) == 2
    assert len(list(region(cell, LAYER.POLY).each())) == 1
