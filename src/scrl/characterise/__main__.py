"""Command line: python -m scrl.characterise {cells,merge} ..."""

from __future__ import annotations

import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from scrl import spice
from scrl.cells import CELLS, FUNCTIONS, LEGAL
from scrl.characterise import deck, liberty, ngspice, setup, tables


class JobError(RuntimeError):
    """A cell that could not be characterised at a corner."""


def characterise(cell: setup.Cell, corner: setup.Corner, grid: setup.Grid, netlist: Path, out: Path, runs: Path,
                 options: str, header: str, abstol: float) -> tuple[Path, list[tuple[int, int, int]]]:
    """Runs one cell at one corner and writes its Liberty cell file, or writes nothing.

    header holds the model lines, and abstol is the simulator's in A. Returns the file and the points
    that ngspice ran a second time, as (arc, slew, load).
    """
    target = out / corner.label / f"{cell.name}.lib"
    target.unlink(missing_ok=True)
    if not netlist.is_file():
        raise JobError(f"{cell.name} at {corner.name}: extracted netlist {netlist} is missing")
    text, arcs, points = deck.write(cell, corner, grid, netlist, header, options)
    try:
        output = ngspice.run(text, runs / corner.label / cell.name)
        parsed = ngspice.parse(output, points, len(cell.states), len(cell.outputs))
        result = tables.build(cell, corner, grid, arcs, points, parsed, abstol)
    except ngspice.RunError as error:
        raise JobError(f"{cell.name} at {corner.name}: {error}") from error
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(liberty.cell_file(result, corner, grid))
    return target, parsed.retries


def cells_command(args: argparse.Namespace) -> int:
    config = setup.read_config(args.config)
    corners = setup.corners(config, args.corner)
    names = args.cells or sorted(CELLS)
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        raise setup.SetupError(f"unknown cell {', '.join(unknown)}")
    untold = [name for name in names if name not in FUNCTIONS]
    if untold:
        raise setup.SetupError(f"no function is given for {', '.join(untold)} in scrl.cells.FUNCTIONS")
    options = spice.options(args.config)
    abstol = spice.option_values(args.config).get("abstol")
    if abstol is None or abstol <= 0:
        raise setup.SetupError(f"{args.config} sets no positive abstol in [spice], which gives the least leakage "
                               "that a run resolves")
    headers = {corner.name: spice.models(corner.process) for corner in corners}
    jobs = [(name, corner) for corner in corners for name in names]

    # LONGEST FIRST
    # A cell's run time grows with its timing groups, and scrl_aoi22_1 has twelve. Started last, its
    # two corners left one process running alone for minutes.
    def points(name: str) -> int:
        try:
            cell = setup.cell(name, FUNCTIONS[name], args.cdl / f"{name}.cdl", args.lef / f"{name}.lef",
                              LEGAL.get(name))
        except setup.SetupError:
            return 0    # the job itself reports the error
        return len(deck.plan(cell, setup.GRID)[1])

    cost = {name: points(name) for name in names}
    order = sorted(range(len(jobs)), key=lambda index: (-cost[jobs[index][0]], index))

    def work(job: tuple[str, setup.Corner]) -> str:
        name, corner = job
        started = time.monotonic()
        try:
            cell = setup.cell(name, FUNCTIONS[name], args.cdl / f"{name}.cdl", args.lef / f"{name}.lef",
                              LEGAL.get(name))
            target, retries = characterise(cell, corner, setup.GRID, args.netlists / f"{name}.spice", args.out,
                                           args.runs, options, headers[corner.name], abstol)
        except (JobError, setup.SetupError, liberty.LibertyError) as error:
            return f"FAIL {error}"
        rerun = "".join(f"; point {arc} {slew} {load} (arc, slew, load) stopped short and was run again with "
                        "half the print step" for arc, slew, load in retries)
        return f"wrote {target} in {time.monotonic() - started:.1f} s{rerun}"

    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        done = dict(zip(order, pool.map(work, [jobs[index] for index in order])))
    lines = [done[index] for index in range(len(jobs))]
    for line in lines:
        print(f"scrl.characterise: {line}")
    return 1 if any(line.startswith("FAIL") for line in lines) else 0


def merge_command(args: argparse.Namespace) -> int:
    config = setup.read_config(args.config)
    (corner,) = setup.corners(config, [args.corner])
    files = sorted((args.dir / corner.label).glob("*.lib"))
    if not files:
        raise liberty.LibertyError(f"no cell files in {args.dir / corner.label}")
    target = args.dir / f"scrl__{corner.label}.lib"
    target.write_text(liberty.merge(corner, setup.GRID, files))
    print(f"scrl.characterise: wrote {target} from {len(files)} cells")
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m scrl.characterise")
    commands = parser.add_subparsers(dest="command", required=True)

    cells = commands.add_parser("cells", help="characterise cells at corners, a cell file each")
    cells.add_argument("--config", type=Path, default=Path("signoff/scrl.toml"))
    cells.add_argument("--corner", action="append", help="default: every corner of the configuration")
    cells.add_argument("--netlists", type=Path, default=Path("build/extracted"))
    cells.add_argument("--cdl", type=Path, default=Path("cells"))
    cells.add_argument("--lef", type=Path, default=Path("build/lef"))
    cells.add_argument("--out", type=Path, default=Path("build/lib"))
    cells.add_argument("--runs", type=Path, default=Path("build/characterise"))
    cells.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    cells.add_argument("cells", nargs="*")

    merge = commands.add_parser("merge", help="merge one corner's cell files into its library")
    merge.add_argument("--config", type=Path, default=Path("signoff/scrl.toml"))
    merge.add_argument("--corner", required=True)
    merge.add_argument("--dir", type=Path, default=Path("build/lib"))

    args = parser.parse_args(argv)
    try:
        return cells_command(args) if args.command == "cells" else merge_command(args)
    except (setup.SetupError, liberty.LibertyError, spice.SpiceError) as error:
        print(f"scrl.characterise: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
