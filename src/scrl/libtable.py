"""Drive-strength and kit comparison tables in Markdown, read from Liberty files."""

from __future__ import annotations

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from scrl.libread import Group, LibertyReadError, read_liberty

TYPICAL = Path("lib/scrl__tt_027C_3v30.lib")
SLOW = Path("lib/scrl__ss_125C_3v30.lib")
KIT = Path("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")  # under PDK_ROOT

DRIVE = ("scrl_inv_1", "scrl_inv_2", "scrl_inv_4")
REFERENCE = "scrl_inv_1"
PAIRS = (
    ("scrl_inv_1", "sky130_fd_sc_hd__inv_1"),
    ("scrl_inv_2", "sky130_fd_sc_hd__inv_2"),
    ("scrl_inv_4", "sky130_fd_sc_hd__inv_4"),
    ("scrl_nand2_1", "sky130_fd_sc_hd__nand2_1"),
    ("scrl_nor2_1", "sky130_fd_sc_hd__nor2_1"),
    ("scrl_aoi21_1", "sky130_fd_sc_hd__a21oi_1"),
    ("scrl_oai21_1", "sky130_fd_sc_hd__o21ai_1"),
    ("scrl_aoi22_1", "sky130_fd_sc_hd__a22oi_1"),
    ("scrl_nand2dr_1", "sky130_fd_sc_hd__nand2_1 + sky130_fd_sc_hd__and2_1"),
    ("scrl_tie_1", "sky130_fd_sc_hd__conb_1"),
)
# Where one of our cells stands for a pair of the kit's, the kit output behind each of ours
KIT_OUTPUTS = {
    "scrl_nand2dr_1": {"Y": ("sky130_fd_sc_hd__nand2_1", "Y"), "Y_N": ("sky130_fd_sc_hd__and2_1", "X")},
}
REQUIRED = ("scrl_inv_1", "scrl_nand2_1", "scrl_aoi21_1")  # the central logic cells

SLEW = "input_net_transition"
LOAD = "total_output_net_capacitance"
NS_PER = {"ns": 1.0, "ps": 1e-3}
FF_PER = {"pf": 1e3, "ff": 1.0}
SAME = 1e-9  # relative gap under which a point counts as on an index entry
DASH = "\u2014"


class TableError(ValueError):
    """A table that can't be written from the Liberty files given."""


@dataclass
class Library:
    path: Path
    name: str
    cells: dict[str, Group]
    templates: dict[str, Group]
    ns_per_unit: float
    ff_per_unit: float


@dataclass(frozen=True)
class Delay:
    ps: float
    edges: tuple[str, ...]  # the slew or load that sits on the table's first or last entry


@dataclass(frozen=True)
class Arc:
    related: str
    output: str
    when: str
    rise: Delay
    fall: Delay

    def label(self, outputs: int) -> str:
        text = self.related if outputs == 1 else f"{self.related} to {self.output}"
        return f"{text} when {self.when}" if self.when else text


# READING
def read_library(path: Path) -> Library:
    library = read_liberty(path)

    time_unit = library.attributes.get("time_unit", "")
    match = re.fullmatch(r"\s*([0-9.eE+-]+)\s*(ns|ps)\s*", time_unit, re.I)
    load_unit = (library.complex.get("capacitive_load_unit") or [[]])[0]
    try:
        if not match:
            raise ValueError(f"time_unit {time_unit!r}")
        ns_per_unit = float(match.group(1)) * NS_PER[match.group(2).lower()]
        if len(load_unit) != 2 or load_unit[1].lower() not in FF_PER:
            raise ValueError(f"capacitive_load_unit {load_unit}")
        ff_per_unit = float(load_unit[0]) * FF_PER[load_unit[1].lower()]
    except ValueError as error:
        raise TableError(f"{path}: units can't be read ({error}), and ns or ps and pf or ff are expected") from error

    cells: dict[str, Group] = {}
    for cell in library.find("cell"):
        if not cell.args or cell.args[0] in cells:
            raise TableError(f"{path}: cell {cell.args} is unnamed or given twice")
        cells[cell.args[0]] = cell
    templates = {group.args[0]: group for group in library.find("lu_table_template") if group.args}
    return Library(path, library.args[0] if library.args else path.stem, cells, templates, ns_per_unit, ff_per_unit)


# INTERPOLATION
def _same(value: float, entry: float) -> bool:
    return abs(value - entry) <= SAME * max(abs(value), abs(entry))


def _place(index: list[float], value: float, what: str, unit: str) -> tuple[int, float, str]:
    """Lower entry, fraction of the way to the next entry, and a note when the value is the first or last entry."""
    if len(index) < 2 or any(upper <= lower for lower, upper in zip(index, index[1:])):
        raise TableError(f"the {what} index {index} does not rise through two or more entries")
    first, last = index[0], index[-1]
    if _same(value, first):
        return 0, 0.0, f"the {what} of {value:g} {unit} is the first entry of the table"
    if _same(value, last):
        return len(index) - 2, 1.0, f"the {what} of {value:g} {unit} is the last entry of the table"
    if not first < value < last:
        raise TableError(f"the {what} of {value:g} {unit} lies outside the table ({first:g} to {last:g} {unit}), "
                         "which is never extrapolated")
    lower = max(number for number in range(len(index) - 1) if index[number] <= value)
    return lower, (value - index[lower]) / (index[lower + 1] - index[lower]), ""


def interpolate(slews: list[float], loads: list[float], rows: list[list[float]],
                slew: float, load: float) -> tuple[float, tuple[str, ...]]:
    """Bilinear value of a table whose rows follow the slew index (ns) and columns the load index (fF)."""
    row, down, slew_edge = _place(slews, slew, "input transition", "ns")
    column, across, load_edge = _place(loads, load, "load", "fF")
    upper = rows[row][column] + across * (rows[row][column + 1] - rows[row][column])
    lower = rows[row + 1][column] + across * (rows[row + 1][column + 1] - rows[row + 1][column])
    return upper + down * (lower - upper), tuple(edge for edge in (slew_edge, load_edge) if edge)


def delay(library: Library, timing: Group, kind: str, slew: float, load: float) -> Delay:
    """A delay table of a timing group at slew (ns) and load (fF), in ps."""
    first, second, rows = timing.table(kind)
    template = timing.find(kind)[0].args[:1]
    variables = library.templates.get(template[0]) if template else None
    if variables is None:
        raise TableError(f"{kind} names the template {template}, which the library does not define")
    order = (variables.attributes.get("variable_1"), variables.attributes.get("variable_2"))
    if order == (LOAD, SLEW):
        first, second, rows = second, first, [list(column) for column in zip(*rows)]
    elif order != (SLEW, LOAD):
        raise TableError(f"{kind} template {template[0]} has variables {order}, not the input transition and load")

    slews = [value * library.ns_per_unit for value in first]
    loads = [value * library.ff_per_unit for value in second]
    value, edges = interpolate(slews, loads, rows, slew, load)
    return Delay(value * library.ns_per_unit * 1e3, edges)


def arcs(library: Library, name: str, slew: float, load: float) -> list[Arc]:
    """Every combinational arc of a cell, rise and fall at one slew and load."""
    cell = library.cells[name]
    found = []
    for pin in cell.find("pin"):
        for timing in pin.find("timing"):
            if timing.attributes.get("timing_type", "combinational") != "combinational":
                continue
            related = timing.attributes.get("related_pin")
            if not related:
                raise TableError(f"{library.path}: {name}: a timing group of pin {pin.args} has no related_pin")
            when = timing.attributes.get("when", "")
            arc = f"{related} to {pin.args[0]}" + (f" when {when}" if when else "")
            try:
                found.append(Arc(related, pin.args[0], when,
                                 delay(library, timing, "cell_rise", slew, load),
                                 delay(library, timing, "cell_fall", slew, load)))
            except (TableError, LibertyReadError) as error:
                raise TableError(f"{library.path}: {name}, arc {arc}: {error}") from error

    inputs = [pin for pin in cell.find("pin") if pin.attributes.get("direction") == "input"]
    if inputs and not found:
        raise TableError(f"{library.path}: {name} has inputs and no combinational arc")
    return found


def worst(found: list[Arc], edge: str) -> Arc:
    """The slowest arc for one output edge ("rise" or "fall"), the first of equals."""
    return max(found, key=lambda arc: getattr(arc, edge).ps)


# MARKDOWN
class Notes:
    def __init__(self, prefix: str):
        self.prefix = prefix
        self.texts: list[str] = []

    def mark(self, text: str) -> str:
        if text not in self.texts:
            self.texts.append(text)
        return f"[^{self.prefix}{self.texts.index(text) + 1}]"

    def lines(self) -> list[str]:
        return [f"[^{self.prefix}{number}]: {text}" for number, text in enumerate(self.texts, 1)]


def _row(cells: list[str]) -> str:
    return "| " + " | ".join(cell.replace("|", "\\|") for cell in cells) + " |"


def _table(header: list[str], rows: list[list[str]], notes: Notes) -> str:
    lines = [_row(header), _row(["---"] * len(header)), *(_row(row) for row in rows)]
    if notes.texts:
        lines += ["", *notes.lines()]
    return "\n".join(lines) + "\n"


def _delay(value: Delay, library: Library, notes: Notes) -> str:
    marks = "".join(notes.mark(f"In {library.path}, {edge}, so the value is read at its edge.") for edge in value.edges)
    return f"{value.ps:.1f}{marks}"


def _ratio(value: float, reference: float, what: str) -> str:
    if reference <= 0:
        raise TableError(f"{what} is {reference:g}, and a ratio needs a positive figure")
    return f"{value / reference:.2f}"


def _missing(cell: str, library: Library, notes: Notes) -> str:
    return DASH + notes.mark(f"{cell} is not in {library.path}.")


def drive_table(corners: list[Library], slew: float, loads: list[float]) -> str:
    notes = Notes("drive")
    rows = []
    for library in corners:
        for load in loads:
            reference = {}
            if REFERENCE in library.cells:
                found = arcs(library, REFERENCE, slew, load)
                if not found:
                    raise TableError(f"{library.path}: {REFERENCE} has no arc")
                reference = {edge: worst(found, edge) for edge in ("rise", "fall")}
            for cell in DRIVE:
                if cell not in library.cells:
                    rows.append([library.name, f"{load:g}", cell, *[_missing(cell, library, notes)] * 4])
                    continue
                found = arcs(library, cell, slew, load)
                if not found:
                    raise TableError(f"{library.path}: {cell} has no arc")
                figures = [_delay(getattr(worst(found, edge), edge), library, notes) for edge in ("rise", "fall")]
                for edge in ("rise", "fall"):
                    if reference:
                        figures.append(_ratio(getattr(worst(found, edge), edge).ps, getattr(reference[edge], edge).ps,
                                              f"{library.path}: {REFERENCE} {edge} at {load:g} fF"))
                    else:
                        figures.append(_missing(REFERENCE, library, notes))
                rows.append([library.name, f"{load:g}", cell, *figures])
    header = ["library", "load (fF)", "cell", "rise (ps)", "fall (ps)", f"rise / {REFERENCE}", f"fall / {REFERENCE}"]
    return _table(header, rows, notes)


@dataclass(frozen=True)
class Entry:
    text: str
    value: float | None = None
    mark: str = ""  # the note that says why there is no value


def _side(library: Library, cell: str, slew: float, load: float, notes: Notes) -> list[Entry]:
    """Area, worst rise and worst fall of one cell, or of the cells joined by " + " taken together."""
    names = cell.split(" + ")
    absent = [name for name in names if name not in library.cells]
    if absent:
        mark = notes.mark(f"{absent[0]} is not in {library.path}.")
        return [Entry(DASH + mark, mark=mark)] * 3
    area = 0.0
    for name in names:
        area_text = library.cells[name].attributes.get("area")
        try:
            area += float(area_text)
        except (TypeError, ValueError) as error:
            raise TableError(f"{library.path}: {name} has area {area_text!r}, which is no number") from error
    entries = [Entry(f"{area:g}", area)]

    found = {name: arcs(library, name, slew, load) for name in names}
    every = [(name, arc) for name in names for arc in found[name]]
    if not every:
        mark = notes.mark(f"{cell} has no input pin and so no timing arc.")
        return entries + [Entry("no arc" + mark, mark=mark)] * 2
    for edge in ("rise", "fall"):
        name, arc = max(every, key=lambda item: getattr(item[1], edge).ps)
        text = _delay(getattr(arc, edge), library, notes)
        outputs = len({found_arc.output for found_arc in found[name]})
        label = arc.label(outputs) if len(found[name]) > 1 else ""
        if len(names) > 1:
            label = f"{name} {arc.label(2)}"
        if label:
            text += f" ({label})"
        entries.append(Entry(text, getattr(arc, edge).ps))
    return entries


def kit_table(ours: Library, kit: Library, slew: float, load: float) -> str:
    notes = Notes("kit")
    rows = []
    for cell, kit_cell in PAIRS:
        for name in kit_cell.split(" + "):
            if name not in kit.cells:
                raise TableError(f"{kit.path} has no cell {name}")
        row = [cell, kit_cell]
        for figure, our, their in zip(("area", "rise", "fall"), _side(ours, cell, slew, load, notes),
                                      _side(kit, kit_cell, slew, load, notes)):
            if our.value is not None and their.value is not None:
                ratio = _ratio(our.value, their.value, f"{kit.path}: {kit_cell} {figure}")
            else:
                ratio = DASH + (our.mark if our.value is None else their.mark)
            row += [our.text, their.text, ratio]
        rows.append(row)
    header = ["cell", "kit cell", "area (um2)", "kit area (um2)", "area ratio",
              "rise (ps)", "kit rise (ps)", "rise ratio", "fall (ps)", "kit fall (ps)", "fall ratio"]
    return _table(header, rows, notes)


# COMMAND
def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m scrl.libtable")
    parser.add_argument("table", nargs="?", choices=("drive", "kit", "all"), default="all")
    parser.add_argument("--tt", type=Path, default=TYPICAL, help="our typical Liberty file")
    parser.add_argument("--ss", type=Path, default=SLOW, help="our slow Liberty file")
    parser.add_argument("--kit", type=Path, help="the kit's Liberty file (default: $PDK_ROOT/" + str(KIT) + ")")
    parser.add_argument("--slew", type=float, default=0.2, help="input transition, ns")
    parser.add_argument("--loads", type=float, nargs="+", default=[10.0, 100.0], help="drive table loads, fF")
    parser.add_argument("--kit-load", type=float, default=10.0, help="kit table load, fF")
    parser.add_argument("--require", nargs="*", default=list(REQUIRED),
                        help="cells that must be in one of our files (default: %(default)s)")
    args = parser.parse_args(argv)

    try:
        if args.slew <= 0 or args.kit_load <= 0 or any(load <= 0 for load in args.loads):
            raise TableError("--slew, --loads and --kit-load must be positive")
        ours = [read_library(args.tt)] + ([read_library(args.ss)] if args.table in ("drive", "all") else [])
        for cell in args.require:
            if not any(cell in library.cells for library in ours):
                raise TableError(f"{cell} is in none of {', '.join(str(library.path) for library in ours)}")

        output = []
        if args.table in ("drive", "all"):
            output.append(drive_table(ours, args.slew, args.loads))
        if args.table in ("kit", "all"):
            kit_path = args.kit
            if kit_path is None:
                if not os.environ.get("PDK_ROOT"):
                    raise TableError("PDK_ROOT is not set, so the kit's Liberty file must be given with --kit")
                kit_path = Path(os.environ["PDK_ROOT"]) / KIT
            output.append(kit_table(ours[0], read_library(kit_path), args.slew, args.kit_load))
    except (TableError, LibertyReadError) as error:
        print(f"scrl.libtable: {error}", file=sys.stderr)
        return 2
    sys.stdout.write("\n".join(output))
    return 0


if __name__ == "__main__":
    sys.exit(main())
