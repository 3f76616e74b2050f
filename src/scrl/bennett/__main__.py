"""Command line of the Bennett row tools: python -m scrl.bennett {rows,check,gatesim} ..."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from scrl.bennett.netlist import BennettError, read_netlist, read_pins
from scrl.bennett.placed import check_placement, read_def, read_rows
from scrl.bennett.rows import clock_nets, inv_fill_inv, write_rows
from scrl.cli import dispatch


def rows_main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="scrl.bennett rows",
                                     description="Give each gate of a Yosys netlist the row of its logic level.")
    parser.add_argument("--netlist", type=Path, required=True, help="JSON netlist written by Yosys")
    parser.add_argument("--top", required=True, help="top module")
    parser.add_argument("--liberty", type=Path, required=True, help="Liberty of the library cells")
    parser.add_argument("--out", type=Path, required=True, help="folder for rows.json and rows.tcl")
    args = parser.parse_args(argv)

    try:
        netlist = read_netlist(args.netlist, args.top, read_pins(args.liberty))
        written = write_rows(netlist, str(args.netlist), args.out)
    except BennettError as error:
        print(f"scrl.bennett rows: error: {error}", file=sys.stderr)
        return 2

    for level, members in sorted(netlist.level_members().items()):
        print(f"scrl.bennett rows: row {level} ({', '.join(clock_nets(level))}): {len(members)} "
              f"{'gate' if len(members) == 1 else 'gates'}")
    pair = inv_fill_inv(netlist)
    print(f"scrl.bennett rows: inverter, fill, inverter: {' and '.join(pair) if pair else 'none'}")
    print(f"scrl.bennett rows: {len(netlist.gates)} gates in {netlist.depth} rows, "
          f"wrote {written[0]} and {written[1]}")
    return 0


def check_main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="scrl.bennett check",
                                     description="Check that every gate of a placed DEF sits in its level's row.")
    parser.add_argument("--rows", type=Path, required=True, help="rows.json written by scrl.bennett rows")
    parser.add_argument("--def", dest="placed", type=Path, required=True, help="DEF written after placement")
    args = parser.parse_args(argv)

    try:
        document = read_rows(args.rows)
        placement = read_def(args.placed)
    except BennettError as error:
        print(f"scrl.bennett check: error: {error}", file=sys.stderr)
        return 2

    faults = check_placement(document, placement)
    for fault in faults:
        print(f"scrl.bennett check: {fault}")
    if faults:
        print(f"scrl.bennett check: FAIL, {len(faults)} {'fault' if len(faults) == 1 else 'faults'}")
        return 1
    others = len(placement.components) - len(document["levels"])
    print(f"scrl.bennett check: pass, {len(document['levels'])} gates in the rows of their levels "
          f"and {others} other components on rows, {len(placement.rows)} rows")
    return 0


def gatesim_main(argv: list[str]) -> int:
    from scrl.bennett.gatesim import main

    return main(argv)


COMMANDS = {"rows": rows_main, "check": check_main, "gatesim": gatesim_main}


def main(argv: list[str] | None = None) -> int:
    return dispatch("python -m scrl.bennett", COMMANDS, argv)


if __name__ == "__main__":
    sys.exit(main())
