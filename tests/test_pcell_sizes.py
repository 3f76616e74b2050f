import klayout.db as kdb
import pytest

from scrl import template
from scrl.layers import LAYER
from scrl.pcells import fet, guard_ring, tap
from scrl.pcells.fet import KINDS

NFET, PFET = KINDS
GRID = 5  # dbu


def dbu(value: float) -> int:
    return round(value * 1000)


def region(component, layer) -> kdb.Region:
    return kdb.Region(component.begin_shapes_rec(component.kcl.layer(*layer))).merged()


def drawn(component) -> dict:
    """Merged shapes of the layers the checks read, keyed by (layer, datatype)."""
    return {tuple(layer): region(component, layer)
            for layer in (LAYER.DIFF, LAYER.TAP, LAYER.POLY, LAYER.LICON1, LAYER.LI1)}


def off_grid(component) -> list[str]:
    """Every drawn vertex off the 5 nm grid, on any layer."""
    misses, count = [], 0
    for index in component.kcl.layer_indexes():
        for polygon in kdb.Region(component.begin_shapes_rec(index)).each():
            for point in polygon.each_point_hull():
                count += 1
                if point.x % GRID or point.y % GRID:
                    misses.append(f"{component.kcl.get_info(index)} {point}")
    assert count > 0, "no shapes drawn"
    return misses


def enclosed(cut: kdb.Polygon, outer: kdb.Region, along: float, side: float) -> bool:
    """Whether outer covers the cut grown by along on one pair of opposite sides and side on the other."""
    cut = kdb.Region(cut)
    return any((cut.sized(dx, dy, 2) - outer).is_empty()
               for dx, dy in ((dbu(along), dbu(side)), (dbu(side), dbu(along))))


def check_cuts(shapes: dict, well, end: float, side: float) -> kdb.Region:
    """Licons in the well layer, each with its enclosures by the well and by li1 kept."""
    rules = template.get().rules
    licons = shapes[tuple(LAYER.LICON1)]
    assert not licons.is_empty(), "no licons drawn"
    assert licons.space_check(dbu(rules["licon_space"])).is_empty()
    outer, li1 = shapes[tuple(well)], shapes[tuple(LAYER.LI1)]
    for licon in licons.each():
        box = licon.bbox()
        assert (box.width(), box.height()) == (dbu(rules["licon_size"]),) * 2
        assert enclosed(licon, outer, end, side), f"{well} around {box}"
        assert enclosed(licon, li1, rules["li_licon_enclosure_end"], 0.0), f"li1 around {box}"
    return licons


def check_ports(component, shapes: dict) -> None:
    assert len(component.ports) > 0
    for port in component.ports:
        centre = port.trans.disp.to_p()
        assert centre.x % GRID == 0 and centre.y % GRID == 0, port.name
        assert dbu(port.dwidth) % (2 * GRID) == 0, port.name
        under = shapes[(port.layer_info.layer, port.layer_info.datatype)]
        assert any(polygon.inside(centre) for polygon in under.each()), f"{port.name} off its layer"


def check_fet(device, w: float, l: float, nf: int) -> None:
    rules = template.get().rules
    assert off_grid(device) == []
    shapes = drawn(device)

    # POLY AND DIFFUSION
    poly, diff = shapes[tuple(LAYER.POLY)], shapes[tuple(LAYER.DIFF)]
    assert diff.count() == 1 and next(diff.each()).is_box()
    assert diff.bbox().height() == dbu(w)
    assert poly.count() == nf
    assert (diff - poly).count() == nf + 1
    gates = list((poly & diff).each())
    assert len(gates) == nf
    for gate in gates:
        assert gate.is_box()
        assert (gate.bbox().width(), gate.bbox().height()) == (dbu(l), dbu(w))

    # CONTACTS
    licons = check_cuts(shapes, LAYER.DIFF, rules["licon_diff_enclosure_end"], rules["licon_diff_enclosure"])
    assert licons.separation_check(poly, dbu(rules["licon_gate_space"])).is_empty()
    columns = {}
    for licon in licons.each():
        columns.setdefault(licon.bbox().center().x, []).append(licon)
    counts = {len(column) for column in columns.values()}
    assert len(columns) == nf + 1 and len(counts) == 1
    (count,) = counts
    pitch = rules["licon_size"] + rules["licon_space"]
    assert (count + 1) * pitch - rules["licon_space"] + 2 * rules["licon_diff_enclosure"] > w + 1e-9, \
        f"{count} licons per strip where one more fits in W {w} um"
    assert shapes[tuple(LAYER.LI1)].count() == nf + 1
    check_ports(device, shapes)


# FET SWEEP
# L and nf set the drawing across the gates and W the drawing along them, so every pair of L
# and nf is taken once, by the nfet at the odd width. The other runs take each L once, to keep
# the file quick, with nf stepping every second L so that each nf meets odd and even L.
LENGTHS = [round(0.5 + step * 0.005, 3) for step in range(101)]
WIDTHS = [0.55, 0.685]


@pytest.mark.parametrize("nf", [1, 2, 3, 4])
@pytest.mark.parametrize("w", WIDTHS)
@pytest.mark.parametrize("kind", KINDS)
def test_fet_sweep(kind, w, nf):
    lengths = [l for step, l in enumerate(LENGTHS) if (kind, w) == (NFET, 0.685) or step // 2 % 4 == nf - 1]
    assert lengths
    misses = []
    for l in lengths:
        try:
            check_fet(fet(kind=kind, w=w, l=l, nf=nf), w, l, nf)
        except (AssertionError, ValueError) as error:
            misses.append(f"L {l}: {type(error).__name__} {error}".splitlines()[0])
    assert misses == [], f"{len(misses)} of {len(lengths)} sizes fail"


@pytest.mark.parametrize(("kind", "w", "l", "nf"), [
    (NFET, 2.19, 1.385, 2),
    (PFET, 1.645, 0.955, 1),
    (PFET, 2.87, 0.685, 4),
    (PFET, 2.945, 1.065, 1),
    (NFET, 0.685, 1.07, 2),
    (NFET, 0.685, 0.505, 1),
    (PFET, 0.425, 0.505, 3),
])
def test_fet_size(kind, w, l, nf):
    check_fet(fet(kind=kind, w=w, l=l, nf=nf), w, l, nf)


@pytest.mark.parametrize("w", [0.42, 0.425, 0.595, 0.685, 0.935])
def test_fet_contact_argument(w):
    device = fet(kind=NFET, w=w, l=0.505, nf=1, contacts=1)
    rules = template.get().rules
    assert check_cuts(drawn(device), LAYER.DIFF, rules["licon_diff_enclosure_end"],
                      rules["licon_diff_enclosure"]).count() == 2
    assert off_grid(device) == []


@pytest.mark.parametrize(("arguments", "named"), [
    ({"l": 0.495}, "L"),
    ({"w": 0.415}, "W"),
    ({"l": 0.5025}, "L"),
    ({"nf": 0}, "nf"),
])
def test_fet_under_limits(arguments, named):
    with pytest.raises(ValueError, match=rf"\b{named}\b"):
        fet(**{"kind": NFET, "w": 0.685, "l": 0.505, "nf": 1, **arguments})


# TAPS AND GUARD RING
TAP_SIZES = [(0.785, 0.275), (0.275, 0.785), (0.255, 0.415), (0.415, 0.255), (1.005, 0.265), (0.41, 0.25),
             (0.78, 0.23), (0.41, 0.17), (0.175, 0.41)]


@pytest.mark.parametrize("kind", ["ntap", "ptap"])
@pytest.mark.parametrize(("width", "height"), TAP_SIZES)
def test_tap_size(kind, width, height):
    device = tap(kind=kind, width=width, height=height)
    assert off_grid(device) == []
    shapes = drawn(device)
    taps = shapes[tuple(LAYER.TAP)]
    assert taps.count() == 1 and taps.bbox() == kdb.Box(0, 0, dbu(width), dbu(height))
    rules = template.get().rules
    licons = check_cuts(shapes, LAYER.TAP, rules["licon_tap_enclosure_end"], rules["licon_tap_enclosure"])
    assert licons.count() == device.info["contacts"]
    check_ports(device, shapes)


@pytest.mark.parametrize(("arguments", "named"), [
    ({"width": 0.145}, "width"),
    ({"height": 0.145}, "height"),
    ({"height": 0.165}, "height"),
    ({"width": 0.165, "height": 0.78}, "width"),
    ({"width": 0.405}, "width"),
    ({"width": 0.27, "height": 0.405}, "height"),
])
def test_tap_too_small(arguments, named):
    with pytest.raises(ValueError, match=rf"\b{named}\b"):
        tap(**{"kind": "ptap", "width": 0.785, "height": 0.275, **arguments})


RING_SIZES = [
    (2.005, 1.505, 0.295),
    (2.0, 1.5, 0.255),
    (0.155, 0.155, 0.25),
    (1.005, 0.6, 0.29),
    (0.785, 1.285, 0.415),
]


@pytest.mark.parametrize("kind", ["ntap", "ptap"])
@pytest.mark.parametrize(("inner_width", "inner_height", "ring_width"), RING_SIZES)
def test_guard_ring_size(kind, inner_width, inner_height, ring_width):
    device = guard_ring(kind=kind, inner_width=inner_width, inner_height=inner_height, ring_width=ring_width)
    assert off_grid(device) == []
    shapes = drawn(device)
    inner = kdb.Box(0, 0, dbu(inner_width), dbu(inner_height))
    for layer in (LAYER.TAP, LAYER.LI1):
        (ring,) = shapes[tuple(layer)].each()
        assert ring.holes() == 1, f"{layer} ring not closed"
    (taps,) = shapes[tuple(LAYER.TAP)].each()
    assert kdb.Polygon(list(taps.each_point_hole(0))).bbox() == inner
    assert taps.bbox() == inner.enlarged(dbu(ring_width), dbu(ring_width))
    rules = template.get().rules
    licons = check_cuts(shapes, LAYER.TAP, rules["licon_tap_enclosure_end"], rules["licon_tap_enclosure"])
    assert licons.count() == device.info["contacts"]
    check_ports(device, shapes)


def test_guard_ring_under_limit():
    with pytest.raises(ValueError, match=r"\bring width\b"):
        guard_ring(inner_width=2.005, inner_height=1.505, ring_width=0.245)
