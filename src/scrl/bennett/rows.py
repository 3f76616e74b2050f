"""One placement row per logic level, written as rows.json and as OpenROAD regions in rows.tcl."""

from __future__ import annotations

import json
import re
from pathlib import Path

from scrl.bennett.netlist import BennettError, Netlist

INVERTER = "scrl_inv_1"
SWEEPS = 4  # down and up passes of the barycentre ordering
TCL_NAME = re.compile(r"[^\s{}\\\[\]\"]+")  # safe inside braces and in a Tcl list


def natural_key(name: str) -> tuple:
    """Sort key that orders the digits in a name by value, so g2 comes before g10."""
    parts = re.split(r"(\d+)", name)
    return tuple(int(part) if index % 2 else part for index, part in enumerate(parts)), name


def clock_nets(level: int) -> tuple[str, str]:
    return f"PC_P_{level}", f"PC_N_{level}"


def inv_fill_inv(netlist: Netlist) -> list[str] | None:
    """Two inverters of the lowest level that holds two, first in natural order."""
    for level, members in sorted(netlist.level_members().items()):
        inverters = sorted((name for name in members if netlist.gates[name].cell == INVERTER), key=natural_key)
        if len(inverters) >= 2:
            return inverters[:2]
    return None


# ORDER ALONG THE ROWS
def row_order(netlist: Netlist) -> dict[int, list[str]]:
    """Gates of each level from left to right, by the barycentre of their neighbours in the next rows.

    Each pass down the block sorts a row by the mean place of each gate's drivers in the rows below,
    and each pass up by the mean place of its loads above, so that wires between rows run short.
    """
    order = {level: sorted(members, key=natural_key) for level, members in netlist.level_members().items()}
    place: dict[str, float] = {}

    def spread(level: int) -> None:
        for index, name in enumerate(order[level]):
            place[name] = (index + 0.5) / len(order[level])

    def sort(level: int, neighbours) -> None:
        def centre(name: str) -> float:
            near = [place[other] for other in neighbours(name)]
            return sum(near) / len(near) if near else place[name]
        order[level].sort(key=lambda name: (centre(name), place[name]))
        spread(level)

    for level in order:
        spread(level)
    depth = netlist.depth
    for _ in range(SWEEPS):
        for level in range(2, depth + 1):
            sort(level, netlist.graph.predecessors)
        for level in range(depth - 1, 0, -1):
            sort(level, netlist.graph.successors)
    return order


# ROWS.JSON
def rows_document(netlist: Netlist, source: str) -> dict:
    names = sorted(netlist.gates, key=natural_key)
    return {
        "top": netlist.top,
        "netlist": source,
        "rows": netlist.depth,
        "levels": {name: netlist.levels[name] for name in names},
        "cells": {name: netlist.gates[name].cell for name in names},
        "inv_fill_inv": inv_fill_inv(netlist),
    }


# ROWS.TCL
def _tcl_list(names: list[str]) -> str:
    for name in names:
        if not TCL_NAME.fullmatch(name):
            raise BennettError(f"instance name {name!r} can't be written into rows.tcl as a plain Tcl word")
    return " ".join(f"{{{name}}}" for name in names)


def rows_tcl(netlist: Netlist, source: str) -> str:
    depth = netlist.depth
    _tcl_list(sorted(netlist.gates, key=natural_key))
    order = row_order(netlist)
    pair = inv_fill_inv(netlist)
    lines = [
        f"# Written by scrl.bennett from {source}. Source it after link_design, and call bennett_constrain",
        "# with the floorplan's rows from the bottom up, once there is one row per level.",
        "",
        "# LEVELS",
        "# Each level's gates in their order along the row, from left to right",
        f"set bennett_levels {depth}",
    ]
    for level in range(1, depth + 1):
        lines.append(f"set bennett_level({level}) {{{_tcl_list(order[level])}}}")
    lines.append(f"set bennett_inv_fill_inv {{{_tcl_list(pair or [])}}}")
    lines += [
        "",
        "# REGIONS",
        "# Each level's instances form a group in a region over its own row, which dpl keeps them in.",
        "proc bennett_constrain {rows} {",
        "    global bennett_levels bennett_level",
        "    set block [ord::get_db_block]",
        "    if {[llength $rows] != $bennett_levels} {",
        f"        error \"rows.tcl: {netlist.top} has $bennett_levels logic levels, so it needs $bennett_levels rows, "
        "but the floorplan has [llength $rows]\"",
        "    }",
        "    for {set k 1} {$k <= $bennett_levels} {incr k} {",
        "        set bbox [[lindex $rows [expr {$k - 1}]] getBBox]",
        "        set region [odb::dbRegion_create $block bennett_level_$k]",
        "        if {$region eq \"NULL\"} {",
        "            error \"rows.tcl: the region bennett_level_$k exists already\"",
        "        }",
        "        odb::dbBox_create $region [$bbox xMin] [$bbox yMin] [$bbox xMax] [$bbox yMax]",
        "        set group [odb::dbGroup_create $region bennett_level_$k]",
        "        foreach name $bennett_level($k) {",
        "            set inst [$block findInst $name]",
        "            if {$inst eq \"NULL\"} {",
        "                error \"rows.tcl: instance $name of level $k is not in the design\"",
        "            }",
        "            $group addInst $inst",
        "        }",
        "    }",
        "}",
        "",
    ]
    return "\n".join(lines)


def write_rows(netlist: Netlist, source: str, out: Path) -> tuple[Path, Path]:
    document = rows_document(netlist, source)
    script = rows_tcl(netlist, source)
    try:
        out.mkdir(parents=True, exist_ok=True)
        (out / "rows.json").write_text(json.dumps(document, indent=2) + "\n")
        (out / "rows.tcl").write_text(script)
    except OSError as error:
        raise BennettError(f"rows can't be written to {out}: {error.strerror}") from error
    return out / "rows.json", out / "rows.tcl"
