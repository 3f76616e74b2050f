"""Gate graph and logic levels of a block netlist written by Yosys."""

from __future__ import annotations

import json
from dataclasses import dataclass, field
from pathlib import Path

import networkx as nx

from scrl.files import read_text
from scrl.libread import LibertyReadError, read_liberty

CONSTANTS = {"0", "1", "x", "z"}
DIRECTIONS = {"input", "output"}


class BennettError(ValueError):
    """A netlist, Liberty, rows file or DEF that the Bennett tools can't use."""


@dataclass
class Gate:
    name: str
    cell: str
    inputs: dict[str, int] = field(default_factory=dict)  # pin to net bit
    outputs: dict[str, int] = field(default_factory=dict)


@dataclass
class Netlist:
    top: str
    gates: dict[str, Gate]
    inputs: set[int]  # bits of the primary inputs
    graph: nx.DiGraph  # driver gate to load gate
    levels: dict[str, int]

    @property
    def depth(self) -> int:
        return max(self.levels.values())

    def level_members(self) -> dict[int, list[str]]:
        members: dict[int, list[str]] = {level: [] for level in range(1, self.depth + 1)}
        for name, level in self.levels.items():
            members[level].append(name)
        return members


# LIBERTY
def read_pins(path: Path) -> dict[str, dict[str, str | None]]:
    """Signal pins of each Liberty cell with their direction, None where the Liberty gives none."""
    try:
        library = read_liberty(path)
    except LibertyReadError as error:
        raise BennettError(str(error)) from error

    cells: dict[str, dict[str, str | None]] = {}
    for cell in library.find("cell"):
        if len(cell.args) != 1:
            raise BennettError(f"Liberty {path}: a cell group has the names {cell.args}")
        pins = cells.setdefault(cell.args[0], {})
        for pin in cell.find("pin"):
            for name in pin.args:
                pins[name] = pin.attributes.get("direction")
    if not cells:
        raise BennettError(f"Liberty {path} holds no cells")
    return cells


# NETLIST
def _load_module(path: Path, top: str) -> dict:
    text = read_text(path, "netlist", BennettError)
    try:
        design = json.loads(text)
    except json.JSONDecodeError as error:
        raise BennettError(f"netlist {path} is not JSON: {error}") from error
    modules = design.get("modules") if isinstance(design, dict) else None
    if not isinstance(modules, dict):
        raise BennettError(f"netlist {path} has no modules, so it is not a Yosys JSON netlist")
    if top not in modules:
        raise BennettError(f"netlist {path} has no module {top}")
    module = modules[top]
    if not isinstance(module, dict) or not isinstance(module.get("ports", {}), dict) \
            or not isinstance(module.get("cells", {}), dict):
        raise BennettError(f"netlist {path}: module {top} has no ports and cells in the Yosys form")
    return module


def _bits(value, where: str) -> list[int | str]:
    if not isinstance(value, list) or not all(
            (isinstance(bit, int) and not isinstance(bit, bool)) or bit in CONSTANTS for bit in value):
        raise BennettError(f"{where}: the bits {value!r} are neither net numbers nor constants")
    return value


def _gate(name: str, body, pins: dict[str, dict[str, str | None]]) -> Gate:
    if not isinstance(body, dict) or not isinstance(body.get("type"), str) \
            or not isinstance(body.get("connections"), dict):
        raise BennettError(f"instance {name} has no type and connections")
    cell = body["type"]
    if cell not in pins:
        raise BennettError(f"instance {name} is of type {cell}, which the Liberty does not hold")
    gate = Gate(name, cell)
    declared = body.get("port_directions", {})
    if not isinstance(declared, dict):
        raise BennettError(f"instance {name}: port_directions is not a table")

    # DIRECTIONS
    for pin, direction in pins[cell].items():
        if direction is None:
            raise BennettError(f"instance {name}: pin {pin} of {cell} has no direction in the Liberty")
        if direction not in DIRECTIONS:
            raise BennettError(f"instance {name}: pin {pin} of {cell} has the direction {direction}, "
                               "which gives no logic level")
        if pin in declared and declared[pin] != direction:
            raise BennettError(f"instance {name}: pin {pin} is {declared[pin]} in the netlist "
                               f"but {direction} in the Liberty")

    # CONNECTIONS
    for pin, value in body["connections"].items():
        if pin not in pins[cell]:
            raise BennettError(f"instance {name}: {cell} has no pin {pin} in the Liberty, so its direction "
                               "is missing")
        bits = _bits(value, f"instance {name} pin {pin}")
        if len(bits) > 1:
            raise BennettError(f"instance {name}: pin {pin} is connected to {len(bits)} bits")
        if not bits:
            continue
        bit = bits[0]
        if pins[cell][pin] == "input":
            if isinstance(bit, str):
                raise BennettError(f"instance {name}: input {pin} is tied to the constant {bit} instead of "
                                   "the output of a tie cell")
            gate.inputs[pin] = bit
        else:
            if isinstance(bit, str):
                raise BennettError(f"instance {name}: output {pin} is connected to the constant {bit}")
            gate.outputs[pin] = bit
    return gate


def _net_names(module: dict):
    """Name of a net bit for messages, from the netnames that Yosys writes, else its number."""
    names: dict[int, str] = {}
    netnames = module.get("netnames", {})
    for name, body in (netnames.items() if isinstance(netnames, dict) else []):
        if not isinstance(body, dict) or not isinstance(body.get("bits"), list) or body.get("hide_name"):
            continue
        bits, start = body["bits"], body.get("offset", 0)
        for position, bit in enumerate(bits):
            index = start + (len(bits) - 1 - position if body.get("upto") else position)
            if isinstance(bit, int):
                names.setdefault(bit, name if len(bits) == 1 else f"{name}[{index}]")
    return lambda bit: names.get(bit, str(bit))


def _case_clash(module: dict) -> tuple[str, str] | None:
    """Two names of ports, nets or instances that differ only by case, the first pair in sorted order."""
    names: set[str] = set()
    for group in ("ports", "netnames", "cells"):
        table = module.get(group, {})
        names.update(table if isinstance(table, dict) else [])
    seen: dict[str, str] = {}
    for name in sorted(names):
        other = seen.setdefault(name.casefold(), name)
        if other != name:
            return other, name
    return None


def read_netlist(path: Path, top: str, pins: dict[str, dict[str, str | None]]) -> Netlist:
    module = _load_module(path, top)
    net = _net_names(module)

    # NAMES
    # The SPICE netlist that LVS compares does not tell case apart, so it would join the two.
    clash = _case_clash(module)
    if clash:
        raise BennettError(f"netlist {path}: the names {clash[0]} and {clash[1]} differ only by case, "
                           "which the SPICE netlist of LVS can't tell apart")

    # PORTS
    inputs: set[int] = set()
    outputs: dict[str, list[int | str]] = {}
    for port, body in module.get("ports", {}).items():
        if not isinstance(body, dict) or body.get("direction") not in ("input", "output", "inout"):
            raise BennettError(f"netlist {path}: port {port} of {top} has no direction")
        if body["direction"] == "inout":
            raise BennettError(f"netlist {path}: port {port} of {top} is inout, so it has no logic level")
        bits = _bits(body.get("bits"), f"port {port}")
        if body["direction"] == "output":
            outputs[port] = bits
        else:
            for bit in bits:
                if isinstance(bit, int) and bit in inputs:
                    raise BennettError(f"netlist {path}: net {net(bit)} is driven by two input port bits")
                if isinstance(bit, int):
                    inputs.add(bit)

    gates = {name: _gate(name, body, pins) for name, body in module.get("cells", {}).items()}
    if not gates:
        raise BennettError(f"netlist {path}: module {top} holds no cells")

    # DRIVERS
    drivers: dict[int, tuple[str, str]] = {}  # net bit to gate and pin
    for gate in gates.values():
        for pin, bit in gate.outputs.items():
            if bit in inputs:
                raise BennettError(f"net {net(bit)} has two drivers: a primary input and {gate.name} pin {pin}")
            if bit in drivers:
                first, first_pin = drivers[bit]
                raise BennettError(f"net {net(bit)} has two drivers: {first} pin {first_pin} "
                                   f"and {gate.name} pin {pin}")
            drivers[bit] = (gate.name, pin)

    # OUTPUTS
    # Every output bit must come from a gate, or it belongs to no row and is never clocked.
    for port, bits in outputs.items():
        for bit in bits:
            if isinstance(bit, str):
                raise BennettError(f"output {port} is tied to the constant {bit}, and the library has no tie cell")
            if bit in inputs:
                raise BennettError(f"output {port} is driven straight by an input, so it belongs to no row")
            if bit not in drivers:
                raise BennettError(f"output {port} is driven by no gate")

    # GRAPH
    graph = nx.DiGraph()
    graph.add_nodes_from(gates)
    for gate in gates.values():
        for pin in pins[gate.cell]:
            if pins[gate.cell][pin] == "input" and pin not in gate.inputs:
                raise BennettError(f"instance {gate.name}: input {pin} is not connected")
        for pin, bit in gate.inputs.items():
            if bit in inputs:
                continue
            if bit not in drivers:
                raise BennettError(f"instance {gate.name}: nothing drives input {pin} (net {net(bit)})")
            graph.add_edge(drivers[bit][0], gate.name)

    return Netlist(top, gates, inputs, graph, _levels(graph))


# LEVELS
def _levels(graph: nx.DiGraph) -> dict[str, int]:
    """Level of each gate: one above its deepest driver, with primary inputs at level 0."""
    try:
        cycle = nx.find_cycle(graph)
    except nx.NetworkXNoCycle:
        cycle = None
    if cycle is not None:
        loop = [edge[0] for edge in cycle]
        raise BennettError(f"combinational loop through {' -> '.join(loop + loop[:1])}")

    levels: dict[str, int] = {}
    for name in nx.topological_sort(graph):
        levels[name] = 1 + max((levels[driver] for driver in graph.predecessors(name)), default=0)
    return levels
