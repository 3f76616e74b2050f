"""Invariants of every generated row cell, read back from its GDS and LEF."""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from scrl import template
from scrl.cells import CELLS
from scrl.files import read_layout
from scrl.layers import LAYER, PIN_LAYERS
from scrl.lef import labels, pin_shapes
from scrl.lefread import LefReadError, read_lef

class CheckError(ValueError):
    """An input that can't be checked, such as a missing or unreadable GDS or LEF."""


@dataclass(frozen=True)
class Failure:
    cell: str
    rule: str
    message: str
    place: tuple[float, float] | None = None

    def __str__(self) -> str:
        where = f" at ({self.place[0]:.3f}, {self.place[1]:.3f}) um" if self.place else ""
        return f"{self.cell}: {self.rule}: {self.message}{where}"


@dataclass
class Device:
    kind: str
    centre: tuple[float, float]
    terminals: list[kdb.Polygon] = field(default_factory=list)


# LAYOUT
class Cell:
    def __init__(self, gds: Path, name: str):
        self.name = name
        self.layout, self.cell = read_layout(gds, name, f"{name}: layout", CheckError)
        self.dbu = self.layout.dbu

    def index(self, layer: tuple[int, int]) -> int:
        return self.layout.layer(*layer)

    def region(self, layer: tuple[int, int]) -> kdb.Region:
        return kdb.Region(self.cell.begin_shapes_rec(self.index(layer))).merged()

    def um(self, value: int) -> float:
        return round(value * self.dbu, 6)

    def dbu_of(self, value: float) -> int:
        return round(value / self.dbu)

    def point(self, point: kdb.Point) -> tuple[float, float]:
        return self.um(point.x), self.um(point.y)

    def centre(self, shape) -> tuple[float, float]:
        box = shape.bbox()
        return round((box.left + box.right) * self.dbu / 2, 6), round((box.bottom + box.top) * self.dbu / 2, 6)

    def pins(self) -> tuple[dict[str, dict[str, kdb.Region]], list[Failure]]:
        """Pin-purpose shapes by name and layer, named by the label inside each."""
        pins: dict[str, dict[str, kdb.Region]] = {}
        failures = []
        for layer_name in PIN_LAYERS:
            for polygon, names in pin_shapes(self.cell, self.layout, layer_name):
                if len(names) != 1:
                    failures.append(Failure(self.name, "pins", f"a {layer_name} pin shape carries the labels "
                                            f"{names or 'none'}", self.centre(polygon)))
                    continue
                pins.setdefault(names[0], {}).setdefault(layer_name, kdb.Region()).insert(polygon)
        return pins, failures

    def boundary(self) -> kdb.Box | None:
        shapes = list(self.region(LAYER.PR_BOUNDARY).each())
        if len(shapes) != 1 or not shapes[0].is_box():
            return None
        return shapes[0].bbox()


# GRID
def check_grid(cell: Cell) -> list[Failure]:
    row = template.get()
    failures = []
    boundary = cell.boundary()
    if boundary is None:
        return [Failure(cell.name, "grid", "the boundary on 235/4 is not one rectangle")]
    site, height, grid = (cell.dbu_of(value) for value in (row.site_width, row.height, row.grid))
    if boundary.left != 0 or boundary.bottom != 0:
        failures.append(Failure(cell.name, "grid", "the boundary does not start at the origin",
                                cell.point(boundary.p1)))
    if boundary.height() != height:
        failures.append(Failure(cell.name, "grid", f"height {cell.um(boundary.height())} um is not the row "
                                f"height {row.height} um"))
    if boundary.width() <= 0 or boundary.width() % site:
        failures.append(Failure(cell.name, "grid", f"width {cell.um(boundary.width())} um is not a whole "
                                f"number of {row.site_width} um sites"))

    for layer_index in cell.layout.layer_indexes():
        info = cell.layout.get_info(layer_index)
        for polygon in kdb.Region(cell.cell.begin_shapes_rec(layer_index)).each():
            off = [point for point in polygon.each_point_hull() if point.x % grid or point.y % grid]
            if off:
                failures.append(Failure(cell.name, "grid", f"a vertex on {info.layer}/{info.datatype} is off "
                                        f"the {row.grid} um grid", cell.point(off[0])))
                break
    return failures


# DEVICES
def find_devices(cell: Cell) -> tuple[list[Device], list[Failure]]:
    row = template.get()
    devices, failures = [], []
    diff, poly = cell.region(LAYER.DIFF), cell.region(LAYER.POLY)
    nwell, hvi = cell.region(LAYER.NWELL), cell.region(LAYER.HVI)
    source_drain = diff - poly
    for gate in (diff & poly).each():
        place = cell.centre(gate)
        box = gate.bbox()
        if not gate.is_box():
            failures.append(Failure(cell.name, "devices", "a gate is not a rectangle", place))
            continue
        gate_region = kdb.Region(gate)
        if (gate_region - nwell).is_empty():
            kind = "pfet"
        elif (gate_region & nwell).is_empty():
            kind = "nfet"
        else:
            failures.append(Failure(cell.name, "devices", "a gate crosses the n-well edge", place))
            continue
        if not (gate_region - hvi).is_empty():
            failures.append(Failure(cell.name, "devices", f"the {kind} gate is not wholly under hvi, so it "
                                    "is not a thick-oxide device", place))

        # The source and drain lie on the two sides that the poly does not leave from.
        terminals = list(source_drain.interacting(gate_region).each())
        sides = {_side(box, terminal.bbox()) for terminal in terminals}
        if len(terminals) != 2 or sides not in ({"left", "right"}, {"bottom", "top"}):
            failures.append(Failure(cell.name, "devices", f"the {kind} gate has {len(terminals)} source and "
                                    "drain pieces, not one on each side", place))
            continue
        if sides == {"left", "right"}:
            length, width = box.width(), box.height()
        else:
            length, width = box.height(), box.width()
        devices.append(Device(kind, place, terminals))

        limits = row["devices"]
        if length < cell.dbu_of(limits["min_length"]):
            failures.append(Failure(cell.name, "devices", f"the {kind} gate has L {cell.um(length)} um, under "
                                    f"the {limits['min_length']} um minimum", place))
        if width < cell.dbu_of(limits["min_width"]):
            failures.append(Failure(cell.name, "devices", f"the {kind} gate has W {cell.um(width)} um, under "
                                    f"the {limits['min_width']} um minimum", place))
    return devices, failures


def _side(gate: kdb.Box, piece: kdb.Box) -> str:
    if piece.right <= gate.left:
        return "left"
    if piece.left >= gate.right:
        return "right"
    if piece.top <= gate.bottom:
        return "bottom"
    if piece.bottom >= gate.top:
        return "top"
    return "overlap"


# PINS
def check_pins(cell: Cell, pins: dict[str, dict[str, kdb.Region]]) -> list[Failure]:
    row = template.get()
    rules = row.rules
    boundary = cell.boundary()
    if boundary is None:
        return [Failure(cell.name, "pins", "the cell has no boundary, so its pins can't be placed")]
    rails, clocks = row["rails"], row["clocks"]
    rail_y = {rails["bottom"]: 0.0, rails["top"]: row.height}
    clock_y = {"PC_N": row.met1_track(clocks["pc_n_track"]), "PC_P": row.met1_track(clocks["pc_p_track"])}
    failures = []

    for name in [*rail_y, *clock_y]:
        if name not in pins:
            failures.append(Failure(cell.name, "pins", f"the cell has no {name} pin"))

    half_mcon = cell.dbu_of(rules["mcon_size"] / 2)
    columns = range(int(cell.um(boundary.width()) / row.site_width + 1e-9))
    crossings = [kdb.Box(cell.dbu_of(row.vertical_track(column)), cell.dbu_of(row.met1_track(track)),
                         cell.dbu_of(row.vertical_track(column)), cell.dbu_of(row.met1_track(track)))
                 .enlarged(half_mcon, half_mcon)
                 for column in columns for track in range(row["tracks"]["met1"]["count"])]

    for name, layers in sorted(pins.items()):
        for layer_name, region in sorted(layers.items()):
            place = cell.centre(region.bbox())
            if name in clock_y and layer_name == rails["layer"]:
                failures.append(Failure(cell.name, "pins", f"power clock {name} is on {layer_name}, the layer of "
                                        "the edge rails", place))
                continue
            if name in rail_y or name in clock_y:
                layer, y, width = ((rails["layer"], rail_y[name], rails["width"]) if name in rail_y
                                   else (clocks["layer"], clock_y[name], clocks["width"]))
                expected = kdb.Region(kdb.Box(0, cell.dbu_of(y - width / 2), boundary.width(),
                                              cell.dbu_of(y + width / 2)))
                if layer_name != layer or not (region ^ expected).is_empty():
                    failures.append(Failure(cell.name, "pins", f"{name} is not one full-width {layer} track of "
                                            f"{width} um centred on y = {y} um", place))
                continue
            if layer_name != row["pins"]["layer"]:
                failures.append(Failure(cell.name, "pins", f"signal pin {name} is on {layer_name}, not "
                                        f"{row['pins']['layer']}", place))
                continue
            for polygon in region.each():
                if not any((kdb.Region(crossing) - kdb.Region(polygon)).is_empty() for crossing in crossings):
                    failures.append(Failure(cell.name, "pins", f"pin {name} covers no track crossing with room "
                                            "for an mcon", cell.centre(polygon)))
    return failures


# LEF
def check_lef(cell: Cell, pins: dict[str, dict[str, kdb.Region]], lef: Path) -> list[Failure]:
    try:
        macros = read_lef(lef)
    except LefReadError as error:
        raise CheckError(f"{cell.name}: {error}") from error
    if cell.name not in macros:
        return [Failure(cell.name, "lef", f"{lef} has no MACRO {cell.name}")]
    macro = macros[cell.name]
    failures = []
    boundary = cell.boundary()
    size = (cell.um(boundary.width()), cell.um(boundary.height())) if boundary else None
    if size is None or any(abs(a - b) > 1e-6 for a, b in zip(size, macro.size)):
        failures.append(Failure(cell.name, "lef", f"SIZE {macro.size[0]} BY {macro.size[1]} is not the "
                                f"layout's boundary {size}"))
    for name in sorted(set(pins) | set(macro.pins)):
        drawn, written = pins.get(name, {}), macro.pins.get(name, {})
        for layer_name in sorted(set(drawn) | set(written)):
            layout_region = drawn.get(layer_name, kdb.Region())
            lef_region = kdb.Region()
            for left, bottom, right, top in written.get(layer_name, []):
                lef_region.insert(kdb.Box(cell.dbu_of(left), cell.dbu_of(bottom), cell.dbu_of(right),
                                          cell.dbu_of(top)))
            difference = layout_region.merged() ^ lef_region.merged()
            if not difference.is_empty():
                failures.append(Failure(cell.name, "lef", f"pin {name} on {layer_name} differs between the "
                                        "LEF and the layout", cell.centre(difference.bbox())))
    return failures


# CLOCKS
def check_clocks(cell: Cell, devices: list[Device]) -> list[Failure]:
    """Trace each source and drain through licon, li1, mcon and vias to the clock tracks."""
    row = template.get()
    layout = cell.layout
    netlist = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell.cell, []))
    layers = {name: netlist.make_layer(cell.index(getattr(LAYER, name.upper())), name)
              for name in ("diff", "tap", "poly", "licon1", "li1", "mcon", "met1", "via", "met2")}
    source_drain = layers["diff"] - layers["poly"]
    netlist.register(source_drain, "source_drain")
    conductors = [source_drain, layers["tap"], layers["poly"], layers["licon1"], layers["li1"],
                  layers["mcon"], layers["met1"], layers["via"], layers["met2"]]
    for conductor in conductors:
        netlist.connect(conductor)
    for lower in (source_drain, layers["tap"], layers["poly"]):
        netlist.connect(lower, layers["licon1"])
    for lower, cut, upper in (("li1", "mcon", "met1"), ("met1", "via", "met2")):
        netlist.connect(layers[lower], layers[cut])
        netlist.connect(layers[cut], layers[upper])
    netlist.connect(layers["licon1"], layers["li1"])
    netlist.extract_netlist()

    # Net names come from the labels, probed on their own metal.
    names: dict[int, set[str]] = {}
    failures = []
    for layer_name, (_, _, label_layer) in PIN_LAYERS.items():
        for text, point in labels(cell.cell, layout, label_layer):
            net = netlist.probe_net(layers[layer_name], point)
            if net is None:
                failures.append(Failure(cell.name, "clocks", f"label {text} sits on no drawn {layer_name}",
                                        cell.point(point)))
                continue
            names.setdefault(net.cluster_id, set()).add(text)

    rails = {row["rails"]["bottom"], row["rails"]["top"]}
    supply = {"pfet": "PC_P", "nfet": "PC_N"}
    for cluster, texts in sorted(names.items()):
        clocks_here = sorted(texts & set(supply.values()))
        shorted = sorted(texts & rails) if clocks_here else []
        if len(clocks_here) > 1 or shorted:
            failures.append(Failure(cell.name, "clocks", f"{' and '.join(clocks_here + shorted)} are one net"))

    terminal_nets = []
    for device in devices:
        nets = []
        for terminal in device.terminals:
            net = netlist.probe_net(source_drain, _inside(terminal))
            nets.append(net.cluster_id if net is not None else None)
        terminal_nets.append(nets)
        for net in nets:
            for rail in sorted(names.get(net, set()) & rails):
                failures.append(Failure(cell.name, "clocks", f"a source or drain of the {device.kind} reaches the "
                                        f"edge rail {rail}", device.centre))

    # Each device must reach its own clock through devices of its own kind only.
    for kind, clock in supply.items():
        start = {cluster for cluster, texts in names.items() if clock in texts}
        reached = reachable(start, [nets for device, nets in zip(devices, terminal_nets) if device.kind == kind])
        for device, nets in zip(devices, terminal_nets):
            if device.kind == kind and not any(net in reached for net in nets if net is not None):
                failures.append(Failure(cell.name, "clocks", f"the {kind} does not reach the {clock} track",
                                        device.centre))
    return failures


def _inside(polygon: kdb.Polygon) -> kdb.Point:
    """A point inside a polygon: the mean corner of its first trapezoid, which is convex."""
    piece = polygon.decompose_trapezoids()[0]
    corners = list(piece.each_point())
    return kdb.Point(sum(point.x for point in corners) // len(corners),
                     sum(point.y for point in corners) // len(corners))


def reachable(start: set, channels: list[list]) -> set:
    """Nets joined to start through a chain of channels, each a list of its terminals' nets."""
    reached = set(start)
    grown = True
    while grown:
        grown = False
        for nets in channels:
            known = [net for net in nets if net is not None]
            if any(net in reached for net in known) and not all(net in reached for net in known):
                reached.update(known)
                grown = True
    return reached


# BANDS
def check_bands(cell: Cell) -> list[Failure]:
    """Each side edge carries the template's implant bands, well and hvi, so any neighbour meets them."""
    row = template.get()
    boundary = cell.boundary()
    if boundary is None:
        return [Failure(cell.name, "bands", "the cell has no boundary, so its edges can't be read")]
    expected = {name: [tuple(span) for span in spans] for name, spans in row["bands"].items()}
    expected["nwell"] = [(row["wells"]["nwell_bottom"], row.height)]
    expected["hvi"] = [(0.0, row.height)]
    layers = {"psdm": LAYER.PSDM, "nsdm": LAYER.NSDM, "hvntm": LAYER.HVNTM, "nwell": LAYER.NWELL,
              "hvi": LAYER.HVI}
    failures = []
    for side, edge in (("left", boundary.left), ("right", boundary.right - 1)):
        strip = kdb.Region(kdb.Box(edge, boundary.bottom, edge + 1, boundary.top))
        for name, layer in layers.items():
            spans = sorted((cell.um(piece.bbox().bottom), cell.um(piece.bbox().top))
                           for piece in (cell.region(layer) & strip).each())
            if spans != sorted(expected[name]):
                failures.append(Failure(cell.name, "bands", f"{name} on the {side} edge spans {spans}, not the "
                                        f"template's {sorted(expected[name])}",
                                        (cell.um(edge), cell.um(boundary.center().y))))
    return failures


# ENCLOSURES
def check_enclosure(cell: Cell, rule: str, outer: tuple[int, int], inner: kdb.Region, what: str) -> list[Failure]:
    """outer must enclose each polygon of inner by the template's {rule}_enclosure.

    outer that reaches a side edge is taken to continue into the neighbour; the top and bottom
    edges end it.
    """
    row = template.get()
    key = f"{rule}_enclosure"
    enclosure = cell.dbu_of(row.rules[key])
    boundary = cell.boundary()
    region = cell.region(outer)
    if boundary is not None:
        for edge in (boundary.left, boundary.right):
            strip = kdb.Region(kdb.Box(edge - 1, boundary.bottom, edge + 1, boundary.top))
            for piece in (region & strip).each():
                box = piece.bbox()
                region.insert(kdb.Box(edge - enclosure, box.bottom, edge + enclosure, box.top))
        region.merge()

    failures = []
    for polygon in inner.each():
        uncovered = kdb.Region(polygon).sized(enclosure) - region
        if not uncovered.is_empty():
            failures.append(Failure(cell.name, rule, f"{rule} encloses {what} by less than {row.rules[key]} um",
                                    cell.centre(uncovered.bbox())))
    return failures


def check_hvntm(cell: Cell) -> list[Failure]:
    """hvntm must enclose thick-oxide n+ diffusion, which neither DRC deck checks.

    A band that reaches a side edge continues in the neighbour, because every row cell draws the
    same bands; signoff's abutment check judges the pair itself.
    """
    n_diffusion = cell.region(LAYER.DIFF) & cell.region(LAYER.NSDM) & cell.region(LAYER.HVI)
    return check_enclosure(cell, "hvntm", LAYER.HVNTM, n_diffusion, "thick-oxide n+ diffusion")


def check_hvi(cell: Cell) -> list[Failure]:
    """hvi must enclose every diffusion and tap (diff/tap.22), which neither DRC deck checks.

    hvi that reaches a side edge continues in the neighbour, because a row holds end caps and fill
    from end to end. The top and bottom edges end it, as the first and last rows of a block do.
    """
    diffusion = (cell.region(LAYER.DIFF) + cell.region(LAYER.TAP)).merged()
    return check_enclosure(cell, "hvi", LAYER.HVI, diffusion, "diffusion or tap")


# CELL
def check_cell(gds: Path, lef: Path, name: str) -> list[Failure]:
    if not gds.is_file():
        raise CheckError(f"{name}: layout {gds} is missing")
    if not lef.is_file():
        raise CheckError(f"{name}: LEF {lef} is missing")
    cell = Cell(gds, name)
    pins, failures = cell.pins()
    devices, device_failures = find_devices(cell)
    failures += check_grid(cell)
    failures += device_failures
    failures += check_pins(cell, pins)
    failures += check_lef(cell, pins, lef)
    failures += check_clocks(cell, devices)
    failures += check_bands(cell)
    failures += check_hvntm(cell)
    failures += check_hvi(cell)
    return failures


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="scrl check",
                                     description="Check the row template's invariants on generated cells.")
    parser.add_argument("--gds", type=Path, default=Path("build/gds"), help="folder of CELL.gds")
    parser.add_argument("--lef", type=Path, default=Path("build/lef"), help="folder of CELL.lef")
    parser.add_argument("cells", nargs="*", help="default: every cell of the library")
    args = parser.parse_args(argv)
    if not args.cells:
        args.cells = list(CELLS)

    failures = []
    try:
        for name in args.cells:
            found = check_cell(args.gds / f"{name}.gds", args.lef / f"{name}.lef", name)
            failures += found
            print(f"scrl check: {name}: {'FAIL' if found else 'pass'}")
    except (CheckError, template.TemplateError) as error:
        print(f"scrl check: error: {error}", file=sys.stderr)
        return 2
    for failure in failures:
        print(f"scrl check: {failure}")
    print(f"scrl check: {len(args.cells)} cells, {len(failures)} failures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
