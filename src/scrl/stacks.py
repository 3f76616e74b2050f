"""Switch-level check of every input state, or every legal one, of the cells' schematics in the energized state."""

from __future__ import annotations

import argparse
import itertools
import sys
from collections import deque
from dataclasses import dataclass, field
from pathlib import Path

from scrl.cells import FUNCTIONS, LEGAL
from scrl.characterise.logic import Function, FunctionError, legal, parse_outputs
from scrl.characterise.logic import states as legal_states
from scrl.files import read_text
from scrl.lef import LefError, read_pininfo

MODELS = {"sky130_fd_pr__pfet_g5v0d10v5": "pfet", "sky130_fd_pr__nfet_g5v0d10v5": "nfet"}
SUPPLIES = {"PC_P": "P", "PC_N": "G", "VNW": "P", "VSUB": "G"}
CLOCKS = {"PC_P": "pfet", "PC_N": "nfet"}   # the kind of device that passes each clock's level in full
STATIC = {"VNW": True, "VSUB": False}       # the only nets besides inputs that may drive a gate
KINDS = ("I", "O", "P", "G")


class StacksError(ValueError):
    """A schematic or function that can't be checked."""


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    gate: str
    ends: tuple[str, str]


@dataclass
class Cell:
    name: str
    path: Path
    ports: list[str]
    kinds: dict[str, str] = field(default_factory=dict)
    devices: list[Device] = field(default_factory=list)

    def of_kind(self, kind: str) -> list[str]:
        return [port for port in self.ports if self.kinds[port] == kind]

    @property
    def nodes(self) -> list[str]:
        """Outputs, then inner nets in the order they first appear."""
        found = self.of_kind("O")
        for device in self.devices:
            found += [net for net in device.ends if net not in found and net not in self.ports]
        return found


# READING
def logical_lines(path: Path) -> list[tuple[int, str]]:
    """Non-blank lines with their continuation lines joined, each with its first line number."""
    lines: list[tuple[int, str]] = []
    previous = ""
    for number, raw in enumerate(read_text(path, "schematic", StacksError).splitlines(), start=1):
        text = raw.strip()
        if text.startswith("+"):
            # A continued plain comment is refused, because a device line broken by a comment
            # would otherwise lose its tail without a word.
            if not lines or not previous or (previous.startswith("*") and not is_pininfo(previous)):
                raise StacksError(f"{path}:{number}: continuation line {text!r} follows a comment, a blank line "
                                  "or nothing, so it continues no statement")
            start, head = lines[-1]
            lines[-1] = (start, f"{head} {text[1:].strip()}")
        elif text:
            lines.append((number, text))
        previous = text if not text.startswith("+") else previous
    return lines


def is_pininfo(text: str) -> bool:
    return text.upper().startswith("*.PININFO")


def read_cells(path: Path) -> list[Cell]:
    """Every subcircuit of a CDL file."""
    lines = logical_lines(path)
    if not any(text.split()[0].upper() == ".SUBCKT" for _, text in lines):
        raise StacksError(f"{path} has no .SUBCKT")

    cells: list[Cell] = []
    cell: Cell | None = None
    for number, text in lines:
        where = f"{path}:{number}"
        words = text.split()
        keyword = words[0].upper()
        if is_pininfo(text) and cell is None:
            raise StacksError(f"{where}: *.PININFO outside a .SUBCKT")
        elif text.startswith("*"):
            continue
        elif keyword == ".SUBCKT":
            if cell is not None:
                raise StacksError(f"{where}: .SUBCKT inside .SUBCKT {cell.name}")
            if len(words) < 2:
                raise StacksError(f"{where}: .SUBCKT without a name")
            cell = Cell(words[1], path, words[2:])
        elif keyword == ".ENDS":
            if cell is None or (len(words) > 1 and words[1] != cell.name) or len(words) > 2:
                raise StacksError(f"{where}: {text!r} closes no open .SUBCKT")
            cells.append(finish(cell, where))
            cell = None
        elif keyword.startswith("M") and cell is not None:
            cell.devices.append(read_device(cell, words, where))
        else:
            raise StacksError(f"{where}: can't read {text!r}; only comments, *.PININFO, .SUBCKT, .ENDS, "
                              "devices (M) and continuation lines (+) are read")
    if cell is not None:
        raise StacksError(f"{path}: .SUBCKT {cell.name} has no .ENDS")
    return cells


def read_device(cell: Cell, words: list[str], where: str) -> Device:
    """M name drain gate source bulk model, then parameters as name=value."""
    if len(words) < 6 or any("=" in word for word in words[:6]) or not all("=" in word for word in words[6:]):
        raise StacksError(f"{where}: {cell.name}: can't read device line {' '.join(words)!r}; it must be "
                          "M<name> drain gate source bulk model name=value ...")
    name, drain, gate, source, _, model = words[:6]
    if model.lower() not in MODELS:
        raise StacksError(f"{where}: {cell.name}: device {name} is of the unknown model {model}; only "
                          f"{' and '.join(MODELS)} are read")
    if any(device.name.upper() == name.upper() for device in cell.devices):
        raise StacksError(f"{where}: {cell.name}: device {name} is given twice")
    return Device(name, MODELS[model.lower()], gate, (drain, source))


def finish(cell: Cell, where: str) -> Cell:
    try:
        cell.kinds = dict(read_pininfo(cell.path, cell.name))
    except LefError as error:
        raise StacksError(f"{where}: {error}") from error
    other = [port for port in cell.ports if cell.kinds[port] not in KINDS]
    if other:
        raise StacksError(f"{where}: {cell.name}: port {', '.join(other)} is of a kind that is not checked; only "
                          f"{', '.join(KINDS)} are read")
    for supply, kind in SUPPLIES.items():
        if cell.kinds.get(supply) != kind:
            raise StacksError(f"{where}: {cell.name} has no supply port {supply}:{kind}")
    extra = [port for port in cell.of_kind("P") + cell.of_kind("G") if port not in SUPPLIES]
    if extra:
        raise StacksError(f"{where}: {cell.name}: supply {', '.join(extra)} is none of {', '.join(SUPPLIES)}")

    # A gate on an inner node, an output or a clock would need the node's own level, which a
    # single pass over the input states does not give.
    gates = set(cell.of_kind("I")) | set(STATIC)
    for device in cell.devices:
        if device.gate not in gates:
            raise StacksError(f"{where}: {cell.name}: the gate of {device.name} is on {device.gate}, which is "
                              "neither an input nor VNW or VSUB")
    return cell


def functions_of(cell: Cell) -> dict[str, Function]:
    if cell.name not in FUNCTIONS:
        raise StacksError(f"{cell.path}: no function is given for {cell.name} in scrl.cells.FUNCTIONS")
    try:
        parsed = parse_outputs(FUNCTIONS[cell.name], cell.of_kind("O"))
    except FunctionError as error:
        raise StacksError(f"{cell.path}: {cell.name}: {error}") from error
    for output, function in parsed.items():
        unknown = sorted(function.names - set(cell.of_kind("I")))
        if unknown:
            raise StacksError(f"{cell.path}: {cell.name}: the function of {output} names {', '.join(unknown)}, "
                              "which is no input")
    return parsed


def input_states(cell: Cell) -> list[dict[str, bool]]:
    """Every input state, or only the legal ones where scrl.cells.LEGAL limits them."""
    inputs = cell.of_kind("I")
    try:
        allowed = legal(LEGAL[cell.name], inputs) if cell.name in LEGAL else None
    except FunctionError as error:
        raise StacksError(f"{cell.path}: {cell.name}: {error}") from error
    return [dict(state) for state in legal_states(inputs, allowed)]


# SWITCH LEVEL
def distances(start: str, devices: list[Device], weight) -> dict[str, int]:
    """Least summed weight from start to every net it reaches, with weights of 0 and 1."""
    found = {start: 0}
    queue = deque([start])
    while queue:
        net = queue.popleft()
        for device in devices:
            if net not in device.ends:
                continue
            other = device.ends[1] if device.ends[0] == net else device.ends[0]
            cost = found[net] + weight(device)
            if cost < found.get(other, cost + 1):
                found[other] = cost
                if weight(device):
                    queue.append(other)
                else:
                    queue.appendleft(other)
    return found


def on_best_paths(start: str, end: str, devices: list[Device], weight) -> list[Device]:
    """The devices of weight 1 on the least-weight paths from start to end."""
    ahead, behind = distances(start, devices, weight), distances(end, devices, weight)
    best = ahead[end]
    return [device for device in devices if weight(device) and any(
        ahead.get(first, best + 1) + 1 + behind.get(second, best + 1) == best
        for first, second in (device.ends, device.ends[::-1]))]


def through(devices: list[Device]) -> str:
    parts = []
    for kind in ("pfet", "nfet"):
        names = [device.name for device in devices if device.kind == kind]
        if names:
            listed = names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"
            parts.append(f"the {kind}{'s' if len(names) > 1 else ''} {listed}")
    return " and ".join(parts)


def check_state(cell: Cell, functions: dict[str, Function], state: dict[str, bool]) -> list[str]:
    label = "state " + (" ".join(f"{name}={int(value)}" for name, value in state.items()) or "(no inputs)")
    levels = {**STATIC, **state}
    on = [device for device in cell.devices if levels[device.gate] == (device.kind == "nfet")]
    drivers = list(SUPPLIES) + cell.of_kind("I")

    # Paths never pass through a driver, so each one starts and ends on a driver or node.
    def usable(*ends: str) -> list[Device]:
        return [device for device in on if all(net in ends or net not in drivers for net in device.ends)]

    def wrong_kind(driver: str):
        return lambda device: 0 if CLOCKS.get(driver) == device.kind else 1

    findings = []

    # DRIVERS JOINED
    for first, second in itertools.combinations(drivers, 2):
        devices = usable(first, second)
        if second in distances(first, devices, lambda device: 1):
            named = through(on_best_paths(first, second, devices, lambda device: 1))
            findings.append(f"{cell.name}: {label} joins {first} to {second} through {named}")

    # NODES
    reach = {driver: distances(driver, usable(driver), wrong_kind(driver)) for driver in drivers}
    for node in cell.nodes:
        if any(reach[clock].get(node) == 0 for clock in CLOCKS):
            continue
        for driver in drivers:
            if node in reach[driver]:
                named = through(on_best_paths(driver, node, usable(driver), wrong_kind(driver)))
                findings.append(f"{cell.name}: node {node} in {label} is joined to {driver} through {named}")

    # OUTPUT LEVELS
    for output, function in functions.items():
        expected = function(state)
        joined = [clock for clock in CLOCKS if output in reach[clock]]
        if joined == ["PC_P"]:
            level = "1"
        elif joined == ["PC_N"]:
            level = "0"
        else:
            level = "joined to both PC_P and PC_N" if joined else "floating"
        if level != str(int(expected)):
            findings.append(f"{cell.name}: output {output} in {label} is {level}, where its function "
                            f"{function.text} gives {int(expected)}")
    return findings


def check_cell(cell: Cell, states: list[dict[str, bool]]) -> list[str]:
    functions = functions_of(cell)
    findings = []
    for state in states:
        findings += check_state(cell, functions, state)
    return findings


# COMMAND
def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="scrl stacks",
                                     description="Check every input state, or every legal one, of each cell's schematic "
                                                 "at switch level.")
    parser.add_argument("cdl", nargs="+", type=Path, help="CDL files, each with one or more subcircuits")
    args = parser.parse_args(argv)

    count, findings, unreadable = 0, 0, 0
    for path in args.cdl:
        try:
            results = []
            for cell in read_cells(path):
                states = input_states(cell)
                results.append((cell, len(states), check_cell(cell, states)))
        except StacksError as error:
            print(f"scrl stacks: error: {error}", file=sys.stderr)
            unreadable += 1
            continue
        for cell, states, found in results:
            count += 1
            findings += len(found)
            if not cell.devices and not cell.of_kind("O"):
                print(f"scrl stacks: {cell.name}: no devices, nothing to check")
                continue
            kind = "legal input state" if cell.name in LEGAL else "input state"
            counted = f"{states} {kind}{'s' if states > 1 else ''}"
            print(f"scrl stacks: {cell.name}: {'FAIL' if found else 'pass'} ({counted})")
            for finding in found:
                print(f"scrl stacks: {finding}")

    summary = f"scrl stacks: {count} cells, {findings} findings"
    print(summary + (f", {unreadable} files that can't be checked" if unreadable else ""))
    if unreadable:
        return 2
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main())
