"""Figures of the nine points of make corners, and the points that miss a swing row."""

from __future__ import annotations

import argparse
import csv
import fnmatch
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from scrl import datasheet
from scrl.characterise import setup

SWING_FIGURES = ("swing_high_v", "swing_low_v", "null_residual_v")
CSV_COLUMNS = ("corner", "process", "temp_c", "cell", "e_min_aj", "ramp_min_ns", "swing_high_v", "swing_low_v",
               "null_residual_v", "slope_error", "gmin_shift_pct")
FIGURES = CSV_COLUMNS[4:]
SECTION_START = "<!-- make corners: start -->"
SECTION_END = "<!-- make corners: end -->"
TEMPERATURE_SPREAD = ("tt", "scrl_inv_1")   # process and cell of the plot


class CornersError(ValueError):
    """A run, configuration or pending list from which the nine-point report can't be made."""


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    low: float | None
    high: float | None
    unit: str

    @property
    def swing(self) -> bool:
        return self.figure.rpartition(".")[2] in SWING_FIGURES

    def misses(self, value: float) -> bool:
        return (self.low is not None and value < self.low) or (self.high is not None and value > self.high)

    def bound(self) -> str:
        parts = []
        if self.low is not None:
            parts.append(f"at least {self.low:g}")
        if self.high is not None:
            parts.append(f"at most {self.high:g}")
        return " and ".join(parts) + (f" {self.unit}" if self.unit else "")


@dataclass(frozen=True)
class Miss:
    row: Row
    corner: str
    value: float | None

    def line(self) -> str:
        if self.value is None:
            return f"corners:spec:{self.row.name} at {self.corner}: no figure, against {self.row.bound()}"
        unit = f" {self.row.unit}" if self.row.unit else ""
        return f"corners:spec:{self.row.name} at {self.corner}: {self.value:.4g}{unit}, against {self.row.bound()}"


# CONFIGURATION


def read_toml(path: Path, seen: tuple[Path, ...] = ()) -> list[dict]:
    """A configuration and the files that it includes, includes first; paths from the project's root."""
    if path in seen:
        raise CornersError(f"{path} includes itself")
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CornersError(f"{path} can't be read: {error}") from error
    included = data.get("include", [])
    found = []
    for name in [included] if isinstance(included, str) else included:
        found += read_toml(Path(name), (*seen, path))
    return found + [data]


def read_rows(config: Path) -> dict[str, Row]:
    rows = {}
    for data in read_toml(config):
        for entry in data.get("spec", []):
            name, figure = entry.get("name"), entry.get("figure")
            if not isinstance(name, str) or not isinstance(figure, str):
                raise CornersError(f"{config}: a [[spec]] row lacks its name or figure")
            if name in rows:
                raise CornersError(f"{config}: spec row {name} is given twice")
            if entry.get("stretch"):
                continue
            bounds = [entry.get(key) for key in ("min", "max")]
            if any(bound is not None and not isinstance(bound, (int, float)) for bound in bounds):
                raise CornersError(f"{config}: spec row {name} has a bound that is not a number")
            rows[name] = Row(name, figure, *[None if bound is None else float(bound) for bound in bounds],
                             str(entry.get("unit", "")))
    if not any(row.swing for row in rows.values()):
        raise CornersError(f"{config} has no swing row")
    return rows


def read_corners(config: Path) -> list[setup.Corner]:
    try:
        return setup.corners(setup.read_config(config))
    except setup.SetupError as error:
        raise CornersError(str(error)) from error


# RUN


def read_values(path: Path) -> dict[tuple[str, str], float]:
    """{(row, corner): value} from the values.csv of signoff's spec folder."""
    try:
        with path.open(newline="") as handle:
            lines = list(csv.reader(handle))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise CornersError(f"{path} can't be read: {error}") from error
    if not lines or [name.strip() for name in lines[0][:3]] != ["row", "where", "value"]:
        raise CornersError(f"{path} does not start with the header row,where,value")
    values = {}
    for number, fields in enumerate(lines[1:], 2):
        if not fields:
            continue
        if len(fields) != len(lines[0]):
            raise CornersError(f"{path}:{number}: {len(fields)} fields where the header has {len(lines[0])}")
        try:
            value = float(fields[2])
        except ValueError:
            raise CornersError(f"{path}:{number}: value {fields[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise CornersError(f"{path}:{number}: value {fields[2]!r} is not finite")
        key = (fields[0].strip(), fields[1].strip())
        if key in values:
            raise CornersError(f"{path}:{number}: row {key[0]} at {key[1]} is given twice")
        values[key] = value
    return values


def swing_misses(rows: dict[str, Row], values: dict[tuple[str, str], float], corners: list[str]) -> list[Miss]:
    """Each swing row at each corner that misses its bound or has no figure, by row and then corner."""
    misses = []
    for row in sorted((row for row in rows.values() if row.swing), key=lambda row: row.name):
        for corner in corners:
            value = values.get((row.name, corner))
            if value is None or row.misses(value):
                misses.append(Miss(row, corner, value))
    return misses


def point_figures(out: Path, rows: dict[str, Row], values: dict[tuple[str, str], float],
                  corners: list[str]) -> tuple[dict[tuple[str, str], float], list[str]]:
    """values, with each swing row that values.csv leaves out at every corner read from each point's
    figures.txt. signoff writes no value of a row whose item ended in error, such as a run that gave no
    figure at one corner; the other corners' figures are still in the files it read. Returns the values
    and a note per row so read."""
    found = dict(values)
    notes = []
    for row in sorted((row for row in rows.values() if row.swing), key=lambda row: row.name):
        if any((row.name, corner) in values for corner in corners):
            continue
        bench, _, figure = row.figure.rpartition(".")
        read = []
        for corner in corners:
            path = out / "spec" / bench / corner / "figures.txt"
            if not path.is_file():
                continue
            try:
                figures = datasheet.read_figures(path)
            except datasheet.DatasheetError as error:
                raise CornersError(str(error)) from error
            if figure in figures:
                found[row.name, corner] = figures[figure]
                read.append(corner)
        notes.append(f"signoff's values.csv holds no figure of {row.name}; read "
                     + (f"from figures.txt at {', '.join(read)}" if read else "nothing: no point has a figures.txt"))
    return found, notes


# PENDING


def read_pending(path: Path) -> dict[str, str]:
    """{key: reason} of the rows whose name is corners or a pattern that matches it."""
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CornersError(f"{path} can't be read: {error}") from error
    rows = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        if ":" not in key:
            raise CornersError(f"{path}:{number}: {key!r} is not NAME:CHECK")
        if fnmatch.fnmatchcase("corners", key.split(":")[0]):
            if key in rows:
                raise CornersError(f"{path}:{number}: {key} is listed twice")
            rows[key] = reason.strip()
    return rows


def covers(key: str, row: str) -> bool:
    parts = key.split(":")
    if len(parts) == 2:
        return fnmatch.fnmatchcase("spec", parts[1])
    return len(parts) == 3 and fnmatch.fnmatchcase("spec", parts[1]) and fnmatch.fnmatchcase(row, parts[2])


def compare(misses: list[Miss], pending: dict[str, str], rows: dict[str, Row]) -> list[str]:
    """What keeps the printed swing misses and the swing rows of the pending list from being the same."""
    problems = []
    missed: dict[str, list[str]] = {}
    for miss in misses:
        missed.setdefault(miss.row.name, []).append(miss.corner)
    for name, corners in missed.items():
        key = f"corners:spec:{name}"
        if key not in pending:
            wide = [other for other in pending if covers(other, name)]
            problems.append(f"{name} misses at {', '.join(corners)}, and signoff/pending has no row {key}"
                            + (f" (only {', '.join(wide)}, which is wider)" if wide else ""))
            continue
        unnamed = [corner for corner in corners if not re.search(rf"(?<![\w-]){re.escape(corner)}(?![\w-])", pending[key])]
        if unnamed:
            problems.append(f"the reason of {key} does not name {', '.join(unnamed)}")
    for key in pending:
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and parts[2] in rows and rows[parts[2]].swing and parts[2] not in missed:
            problems.append(f"{key} is on signoff/pending, and no point misses {parts[2]}")
    return problems


# FIGURES


def read_sweeps(out: Path, unfinished: list[Path] | None = None) -> datasheet.Runs:
    """The sweeps of the run. A bench run whose post-processor did not finish (signoff reports it as
    giving no value) is added to unfinished and left out, so its point's figures are missing; without
    unfinished, it stops the read."""
    try:
        return datasheet.read_runs([out], full_screen=False, unfinished=unfinished)
    except datasheet.DatasheetError as error:
        raise CornersError(str(error)) from error


def figure_rows(runs: datasheet.Runs, corners: list[setup.Corner]) -> list[dict[str, str]]:
    """A row per corner and cell; a bench that left no figure leaves its fields empty."""
    found = []
    for corner in corners:
        for bench, cell in datasheet.RECOVERY.items():
            sweep = runs.sweeps.get((bench, corner.name))
            figures = sweep.figures if sweep else {}
            row = {"corner": corner.name, "process": corner.process, "temp_c": f"{corner.temp:g}", "cell": cell}
            row.update({name: f"{figures[name]:.6g}" if name in figures else "" for name in FIGURES})
            found.append(row)
    return found


def write_csv(path: Path, rows: list[dict[str, str]], run_name: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(f"# Written by make corners from src/scrl/corners.py, run: {run_name}\n")
        writer = csv.DictWriter(handle, CSV_COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def read_csv(path: Path) -> tuple[str, list[dict[str, str]]]:
    """(run name, rows) of a CSV that write_csv wrote."""
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CornersError(f"{path} can't be read: {error}") from error
    prefix = "# Written by make corners from src/scrl/corners.py, run: "
    if not lines or not lines[0].startswith(prefix):
        raise CornersError(f"{path} does not name its run on its first line")
    reader = csv.DictReader(lines[1:])
    if tuple(reader.fieldnames or ()) != CSV_COLUMNS:
        raise CornersError(f"{path}: the header is not {','.join(CSV_COLUMNS)}")
    rows = []
    for number, row in enumerate(reader, 3):
        if None in row or any(value is None for value in row.values()):
            raise CornersError(f"{path}:{number}: the row does not have {len(CSV_COLUMNS)} fields")
        for name in FIGURES:
            if row[name]:
                try:
                    float(row[name])
                except ValueError:
                    raise CornersError(f"{path}:{number}: {name} {row[name]!r} is not a number") from None
        rows.append(row)
    if not rows:
        raise CornersError(f"{path} holds no row")
    return lines[0][len(prefix):], rows


# DATASHEET SECTION


def corner_title(row: dict[str, str]) -> str:
    return f"{row['process']} {row['temp_c']} C"


def _figure(row: dict[str, str], name: str, scale: float = 1.0) -> str:
    return datasheet.number(float(row[name]) * scale) if row[name] else "missing"


def section(path: Path, plot: str) -> str:
    """The datasheet's section of the nine points, from the CSV of make corners."""
    run_name, rows = read_csv(path)
    corners: list[dict[str, str]] = []
    for row in rows:
        if row["corner"] not in [corner["corner"] for corner in corners]:
            corners.append(row)
    cells = list(dict.fromkeys(row["cell"] for row in rows))
    table = {(row["corner"], row["cell"]): row for row in rows}
    header = ["Cell"] + [corner_title(corner) for corner in corners]

    def grid(name: str, scale: float = 1.0) -> list[str]:
        return datasheet.table(header, [[cell] + [_figure(table[corner["corner"], cell], name, scale)
                                                  if (corner["corner"], cell) in table else "missing"
                                                  for corner in corners] for cell in cells])

    worst_null = []
    for corner in corners:
        values = [(float(row["null_residual_v"]), row["cell"]) for row in rows
                  if row["corner"] == corner["corner"] and row["null_residual_v"]]
        worst_null.append(f"{datasheet.number(max(values)[0] * 1e3)} ({max(values)[1]})" if values else "missing")

    lines = [
        SECTION_START,
        "## Nine points",
        "",
        "`make corners` runs every recovery testbench at tt, ss and ff, each at -40, 27 and 125 C and 3.3 V. "
        "Each point sweeps two ramps a decade and four more around the minimum, as in CI. At the seven points "
        "beyond tt 27 C and ss 125 C every input vector of the multi-input cells is screened, and at those two "
        "the committed candidates are, as in CI.",
        "",
        "### Minimum cycle energy E1 + E0 (aJ)",
        "",
    ] + grid("e_min_aj") + [
        "",
        "### Ramp at the minimum (ns)",
        "",
    ] + grid("ramp_min_ns") + [
        "",
        "### Null residual (mV)",
        "",
        "The largest distance of any output from 1.65 V at the end of the relaxed hold, against 100 mV.",
        "",
    ] + grid("null_residual_v", 1e3) + [""] + datasheet.table(
        ["Figure"] + [corner_title(corner) for corner in corners], [["Worst null residual (mV)"] + worst_null]) + [
        "",
        "### Triode slope error",
        "",
        "The largest |simulated - estimated| log-log slope of energy against ramp time, from 10 RC to a tenth of "
        "the minimum-energy ramp, against 0.15.",
        "",
    ] + grid("slope_error") + [
        "",
        f"![Energy per cycle of scrl_inv_1 against ramp time at {TEMPERATURE_SPREAD[0]} and three temperatures]"
        f"({plot})",
        "",
        f"Every figure of this section comes from the run `{run_name}`.",
        SECTION_END,
    ]
    return "\n".join(lines) + "\n"


def replace_section(text: str, new: str) -> str:
    """The datasheet with its section of the nine points replaced, or put in before its run note."""
    starts, ends = text.count(SECTION_START), text.count(SECTION_END)
    if starts == ends == 0:
        if text.count("\n## Run\n") != 1:
            raise CornersError("the datasheet has no section of make corners and no single ## Run heading")
        start = text.index("\n## Run\n") + 1
        return text[:start] + new + "\n" + text[start:].replace(datasheet.OLD_RUN_SENTENCE, datasheet.RUN_SENTENCE)
    start, end = text.find(SECTION_START), text.find(SECTION_END)
    if starts != 1 or ends != 1 or end < start:
        raise CornersError("the datasheet does not hold exactly one section of make corners between its markers")
    return text[:start] + new + text[end + len(SECTION_END) + 1:]


def plot(runs: datasheet.Runs, corners: list[setup.Corner], out: Path, note: str = "") -> None:
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib.figure import Figure

    process, cell = TEMPERATURE_SPREAD
    bench = next(bench for bench, name in datasheet.RECOVERY.items() if name == cell)
    chosen = sorted((corner for corner in corners if corner.process == process), key=lambda corner: corner.temp)
    with matplotlib.rc_context({"svg.hashsalt": "scrl-corners", "svg.fonttype": "path"}):
        figure = Figure(figsize=(7, 4.5))
        axes = figure.add_subplot()
        drawn = False
        for index, corner in enumerate(chosen):
            sweep = runs.sweeps.get((bench, corner.name))
            if sweep is None or sweep.minimum is None:
                continue
            ramps = [cycle.ramp * 1e9 for cycle in sweep.cycles]
            energies = [cycle.energy * 1e18 if cycle.closed else math.nan for cycle in sweep.cycles]
            axes.plot(ramps, energies, ("-", "--", ":")[index % 3], color=f"C{index}", marker="os^"[index % 3],
                      markersize=4, label=f"{cell} {process} {corner.temp:g} C")
            best = sweep.minimum
            axes.plot([best.ramp * 1e9], [best.energy * 1e18], "*", color=f"C{index}", markersize=13,
                      markeredgecolor="black")
            drawn = True
        if not drawn:
            raise CornersError(f"the run holds no closed sweep of {cell} at {process}")
        axes.plot([], [], "*", color="white", markeredgecolor="black", markersize=13, label="minimum")
        axes.set_xscale("log")
        axes.set_yscale("log")
        axes.grid(True, which="both", linewidth=0.3)
        axes.legend(fontsize="small")
        axes.set_xlabel("Ramp time (ns)")
        axes.set_ylabel("Energy per cycle E1 + E0 (aJ)")
        figure.tight_layout()
        out.parent.mkdir(parents=True, exist_ok=True)
        figure.savefig(out, format="svg", metadata={"Date": None, "Description": note or None})


# COMMAND


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m scrl.corners")
    parser.add_argument("--config", type=Path, required=True, help="the configuration of the nine points")
    parser.add_argument("--out", type=Path, required=True, help="signoff's --out folder of that configuration")
    parser.add_argument("--pending", type=Path, required=True)
    parser.add_argument("--csv", type=Path, required=True, help="figures of each point, written")
    parser.add_argument("--datasheet", type=Path, required=True, help="markdown file whose section is replaced")
    parser.add_argument("--plot", type=Path, required=True, help="SVG of the temperature spread, written")
    parser.add_argument("--run-name", required=True, help="the command and commit that made the run")
    args = parser.parse_args(argv)
    try:
        rows = read_rows(args.config)
        corners = read_corners(args.config)
        names = [corner.name for corner in corners]
        values, notes = point_figures(args.out, rows, read_values(args.out / "spec" / "values.csv"), names)
        misses = swing_misses(rows, values, names)
        problems = compare(misses, read_pending(args.pending), rows)
        unfinished: list[Path] = []
        runs = read_sweeps(args.out, unfinished)
        write_csv(args.csv, figure_rows(runs, corners), args.run_name)
        plot(runs, corners, args.plot, f"Written by make corners from src/scrl/corners.py, run: {args.run_name}")
        link = Path(os.path.relpath(args.plot.resolve(), args.datasheet.resolve().parent)).as_posix()
        text = datasheet.read_lines(args.datasheet)
        args.datasheet.write_text(replace_section("\n".join(text) + "\n", section(args.csv, link)))
    except (CornersError, datasheet.DatasheetError, OSError) as error:
        print(f"scrl.corners: {error}", file=sys.stderr)
        return 1
    print(f"scrl.corners: wrote {args.csv}, {args.plot} and the nine-point section of {args.datasheet}")
    for note in notes:
        print(f"scrl.corners: {note}")
    for folder in unfinished:
        print(f"scrl.corners: {folder.parent.name} at {folder.name} gave no figures, because its post-processor "
              "did not finish (signoff's report gives the reason); its point counts as missing")
    for problem in problems:
        print(f"scrl.corners: {problem}", file=sys.stderr)
    print(f"make corners: {len(misses)} points miss a swing row" if misses else "make corners: no point misses a swing row")
    for miss in misses:
        print(f"  {miss.line()}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
