"""Gate-level Bennett clocking check of a placed block in Icarus Verilog."""

from __future__ import annotations

import argparse
import graphlib
import json
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

RAMP = 10           # ns, every split and merge
HOLD = 10           # ns, after every step
SETTLE = 10         # ns, per vector in the RTL run
MAX_INPUTS = 16
REPORT_LIMIT = 200  # error lines printed by the testbench, all are counted
POWER_PINS = ("PC_P", "PC_N", "VNW", "VSUB")
ROW_NET = re.compile(r"(PC_P|PC_N)_([1-9][0-9]*)")
SIMPLE_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*")
END = re.compile(r"GATESIM END vectors=(\d+) rows=(\d+) checks=(\d+) errors=(\d+)")
REFERENCE_END = re.compile(r"REFERENCE END vectors=(\d+)")
FINISH = re.compile(r".*: \$finish called at \d+ \(\w+\)")

Bit = int | str     # yosys bit id, or a constant "0", "1", "x", "z"


class GatesimError(ValueError):
    """An input that can't be read, such as a missing netlist or a top that isn't there."""


@dataclass(frozen=True)
class Port:
    name: str
    direction: str
    bits: list[Bit]     # LSB first
    labels: list[str]   # name of each bit, LSB first


@dataclass(frozen=True)
class Gate:
    name: str
    kind: str
    row: int | None     # None when its clock pins are wrong
    inputs: dict[str, Bit]
    outputs: dict[str, Bit]


@dataclass
class Block:
    top: str
    inputs: list[Port]
    outputs: list[Port]
    gates: list[Gate]
    rows: int
    supplies: list[str]     # power nets of the netlist, driven by the testbench
    names: dict[Bit, str]
    errors: list[str]

    def label(self, bit: Bit) -> str:
        return {"x": "constant x", "z": "no net"}.get(bit) or self.names.get(bit, f"bit {bit}")

    def output_rows(self) -> list[int]:
        """Row of the gate driving each output bit, by index into the testbench's actual outputs."""
        driver = {bit: gate.row for gate in self.gates for bit in gate.outputs.values()}
        return [driver[bit] for port in reversed(self.outputs) for bit in port.bits]

    def output_labels(self) -> list[str]:
        """Name of each output bit, by index into the testbench's actual outputs (LSB of the last output first)."""
        return [label for port in reversed(self.outputs) for label in port.labels]

    def monitored(self) -> dict[int, dict[Bit, tuple[str, str]]]:
        """For each row, every net read by its gates and one gate pin that reads it."""
        rows = {row: {} for row in range(1, self.rows + 1)}
        for gate in self.gates:
            for pin, bit in gate.inputs.items():
                if bit not in ("0", "1"):
                    rows[gate.row].setdefault(bit, (gate.name, pin))
        return rows

    def checks_per_vector(self) -> int:
        width = sum(len(port.bits) for port in self.outputs)
        return 5 * width + sum(len(nets) for nets in self.monitored().values())


# NAMES
def verilog_name(name: str) -> str:
    return name if SIMPLE_NAME.fullmatch(name) else f"\\{name} "


def quoted(text: str) -> str:
    return '"' + text.replace("\\", "\\\\").replace('"', '\\"') + '"'


def bit_labels(name: str, netname: dict) -> list[str]:
    width = len(netname["bits"])
    if width == 1 and "offset" not in netname:
        return [name]
    offset = netname.get("offset", 0)
    if netname.get("upto"):
        return [f"{name}[{offset + width - 1 - index}]" for index in range(width)]
    return [f"{name}[{offset + index}]" for index in range(width)]


def net_names(module: dict) -> dict[Bit, list[str]]:
    """Every name of every bit, ports first."""
    names: dict[Bit, list[str]] = {}
    entries = sorted(module["netnames"].items(),
                     key=lambda item: (item[0] not in module["ports"], item[1].get("hide_name", 0), item[0]))
    for name, netname in entries:
        for bit, label in zip(netname["bits"], bit_labels(name, netname)):
            if not isinstance(bit, str):
                names.setdefault(bit, []).append(label)
    return names


# TOOLS
def run(command: list, cwd: Path | None = None) -> subprocess.CompletedProcess:
    return subprocess.run([str(part) for part in command], cwd=cwd, capture_output=True, text=True)


def require(tool: str) -> str:
    path = shutil.which(tool)
    if path is None:
        raise GatesimError(f"{tool} is not on PATH")
    return path


def yosys_json(models: list[Path], source: Path, powered: bool, out: Path, what: str) -> dict:
    define = "-DUSE_POWER_PINS " if powered else ""
    library = " ".join(f'"{path}"' for path in models)
    commands = [f"read_verilog {define}-lib {library}", f'read_verilog -sv "{source}"', f'write_json "{out}"']
    out.unlink(missing_ok=True)
    process = run([require("yosys"), "-q", *(part for command in commands for part in ("-p", command))])
    if process.returncode != 0:
        messages = [line for line in (process.stdout + process.stderr).splitlines() if "ERROR:" in line]
        reason = messages[0] if messages else f"yosys exited with status {process.returncode}"
        raise GatesimError(f"{what} {source} can't be read: {reason}")
    return json.loads(out.read_text())


def top_module(design: dict, top: str, source: Path, what: str) -> dict:
    module = design["modules"].get(top)
    if module is None or module.get("attributes", {}).get("blackbox"):
        raise GatesimError(f"{what} {source} has no module {top}")
    return module


def signal_ports(module: dict, top: str, source: Path) -> list[Port]:
    ports = []
    for name, port in module["ports"].items():
        if name in ("VNW", "VSUB") or ROW_NET.fullmatch(name):
            continue
        if port["direction"] not in ("input", "output"):
            raise GatesimError(f"{top} in {source} has {port['direction']} port {name}, only inputs and outputs "
                               f"can be simulated")
        labels = bit_labels(name, module["netnames"].get(name, {"bits": port["bits"]}))
        ports.append(Port(name, port["direction"], port["bits"], labels))
    return ports


# NETLIST
def row_of(instance: str, connections: dict, names: dict[Bit, list[str]], errors: list[str]) -> int | None:
    """The k of PC_P_k and PC_N_k on the instance's clock pins, None after an error."""
    rows = {}
    for pin in ("PC_P", "PC_N"):
        bits = connections.get(pin)
        if not bits or len(bits) != 1:
            errors.append(f"ERROR gate {instance}: {pin} pin is not connected")
            continue
        labels = names.get(bits[0], [str(bits[0])])
        found = {int(match[2]) for label in labels if (match := ROW_NET.fullmatch(label)) and match[1] == pin}
        if len(found) != 1:
            errors.append(f"ERROR gate {instance}: {pin} pin is on {' = '.join(labels)}, not on one {pin}_k net")
            continue
        rows[pin] = found.pop()
    if len(rows) < 2:
        return None
    if rows["PC_P"] != rows["PC_N"]:
        errors.append(f"ERROR gate {instance}: PC_P pin is on PC_P_{rows['PC_P']} but PC_N pin is on "
                      f"PC_N_{rows['PC_N']}")
        return None
    return rows["PC_P"]


def supply_errors(instance: str, connections: dict, names: dict[Bit, list[str]]) -> list[str]:
    errors = []
    for pin in ("VNW", "VSUB"):
        bits = connections.get(pin)
        labels = names.get(bits[0], [str(bits[0])]) if bits and len(bits) == 1 else []
        if pin not in labels:
            errors.append(f"ERROR gate {instance}: {pin} pin is on {' = '.join(labels) or 'no net'}, not on {pin}")
    return errors


def supply_order(name: str) -> tuple[int, int]:
    """PC_P_1, PC_N_1, PC_P_2 and so on, then VNW and VSUB."""
    match = ROW_NET.fullmatch(name)
    if match:
        return int(match[2]), ("PC_P", "PC_N").index(match[1])
    return sys.maxsize, ("VNW", "VSUB").index(name)


def read_block(design: dict, top: str, source: Path) -> Block:
    module = top_module(design, top, source, "netlist")
    names = net_names(module)
    label = {bit: labels[0] for bit, labels in names.items()}
    ports = signal_ports(module, top, source)
    inputs = [port for port in ports if port.direction == "input"]
    outputs = [port for port in ports if port.direction == "output"]
    errors: list[str] = []

    # GATES
    gates = []
    for instance, cell in module["cells"].items():
        library = design["modules"].get(cell["type"])
        if library is None or not library.get("attributes", {}).get("blackbox"):
            raise GatesimError(f"netlist {source}: instance {instance} is a {cell['type']}, which is not a cell "
                               f"of the models")
        pins = {pin: port for pin, port in library["ports"].items() if pin not in POWER_PINS}
        if not pins:
            continue
        if any(len(port["bits"]) != 1 for port in pins.values()):
            raise GatesimError(f"{cell['type']} has a bus pin, only one-bit pins can be simulated")
        connections = cell["connections"]
        row = row_of(instance, connections, names, errors)
        errors += supply_errors(instance, connections, names)
        gates.append(Gate(instance, cell["type"], row,
                          {pin: (connections.get(pin) or ["z"])[0] for pin, port in pins.items()
                           if port["direction"] == "input"},
                          {pin: connections[pin][0] for pin, port in pins.items()
                           if port["direction"] == "output" and connections.get(pin)}))

    # DRIVERS
    drivers: dict[Bit, list[str]] = {}
    for gate in gates:
        for pin, bit in gate.outputs.items():
            drivers.setdefault(bit, []).append(f"{gate.name}.{pin}")
    primary = {bit: name for port in inputs for bit, name in zip(port.bits, port.labels)}
    for bit, pins in drivers.items():
        if len(pins) > 1:
            errors.append(f"ERROR net {label.get(bit, bit)}: driven by {', '.join(pins)}")
        if bit in primary:
            errors.append(f"ERROR input {primary[bit]}: also driven by {pins[0]}")
    for port in outputs:
        for bit, name in zip(port.bits, port.labels):
            if isinstance(bit, str):
                errors.append(f"ERROR output {name}: driven straight by constant {bit}")
            elif bit in primary:
                errors.append(f"ERROR output {name}: driven straight by input {primary[bit]}")
            elif bit not in drivers:
                errors.append(f"ERROR output {name}: driven by no gate")

    # LOOPS
    # A loop of zero-delay gates can oscillate within one time step, which would never end in vvp.
    driver = {bit: gate.name for gate in gates for bit in gate.outputs.values()}
    graph = {gate.name: {driver[bit] for bit in gate.inputs.values() if bit in driver} for gate in gates}
    try:
        graphlib.TopologicalSorter(graph).prepare()
    except graphlib.CycleError as cycle:
        errors.append(f"ERROR gates {', '.join(cycle.args[1])}: combinational loop")

    supplies = sorted((name for name in module["netnames"] if name in ("VNW", "VSUB") or ROW_NET.fullmatch(name)),
                      key=supply_order)
    rows = max((gate.row for gate in gates if gate.row is not None), default=0)
    return Block(top, inputs, outputs, gates, rows, supplies, label, errors)


def compare_ports(block: Block, rtl_ports: list[Port], source: Path) -> list[Port]:
    """The RTL's inputs in the RTL's order, after checking that both views have the same ports.

    The block's outputs are put in the RTL's order as well, so that both testbenches list them alike.
    """
    netlist = {(port.name, port.direction, len(port.bits)) for port in block.inputs + block.outputs}
    rtl = {(port.name, port.direction, len(port.bits)) for port in rtl_ports}
    if netlist != rtl:
        differences = ", ".join(f"{name} ({direction}, {plural(width, 'bit')}) only in the "
                                f"{'netlist' if (name, direction, width) in netlist else 'RTL'}"
                                for name, direction, width in sorted(netlist ^ rtl))
        raise GatesimError(f"ports of {block.top} differ between the netlist and the RTL {source}: {differences}")
    outputs = {port.name: port for port in block.outputs}
    block.outputs = [outputs[port.name] for port in rtl_ports if port.direction == "output"]
    return [port for port in rtl_ports if port.direction == "input"]


# TESTBENCH TEXT
def port_connections(ports: list[Port], bus: str, width: int) -> list[str]:
    """Port connections onto slices of bus, the first port at the top."""
    lines = []
    high = width - 1
    for port in ports:
        low = high - len(port.bits) + 1
        part = f"{bus}[{high}]" if high == low else f"{bus}[{high}:{low}]"
        lines.append(f".{verilog_name(port.name)}({part})")
        high = low - 1
    return lines


def instance_text(top: str, name: str, lines: list[str]) -> str:
    body = ",\n".join(f"      {line}" for line in lines)
    return f"  {verilog_name(top)} {name} (\n{body}\n  );\n"


def reference_bench(top: str, inputs: list[Port], outputs: list[Port]) -> str:
    width_in = sum(len(port.bits) for port in inputs)
    width_out = sum(len(port.bits) for port in outputs)
    instance = instance_text(top, "rtl", port_connections(inputs, "vector", width_in)
                             + port_connections(outputs, "actual", width_out))
    return f"""`timescale 1ns / 1ps
`default_nettype none

module reference_tb;

  localparam integer INPUTS = {width_in};
  localparam integer OUTPUTS = {width_out};
  localparam integer VECTORS = {2 ** width_in};
  localparam integer SETTLE = {SETTLE};  // ns

  reg [INPUTS-1:0] vector;
  wire [OUTPUTS-1:0] actual;
  integer file;
  integer index;

{instance}
  initial begin
    file = $fopen("expected.mem", "w");
    for (index = 0; index < VECTORS; index = index + 1) begin
      vector = index;
      #SETTLE;
      $fdisplay(file, "%b", actual);
    end
    $fclose(file);
    $display("REFERENCE END vectors=%0d", VECTORS);
    $finish;
  end

endmodule
"""


CHECKS = """\
  // CHECKS
  // Monitors call these in the same time step, and Icarus shares the arguments of a static task between
  // its callers, so every task is automatic.
  task automatic report(input string text);
    if (errors < REPORT_LIMIT) $display("ERROR vector %b %0s", vector, text);
    errors = errors + 1;
  endtask

  task automatic check_outputs(input integer row, input bit energized, input string when);
    logic [OUTPUTS-1:0] mask;
    logic [OUTPUTS-1:0] wanted;
    mask = row_outputs(row);
    wanted = energized ? reference : 'x;
    checks = checks + $countones(mask);
    // Bits of other rows copy actual, so one exact comparison covers the row and tells x from z.
    if (actual !== ((mask & wanted) | (~mask & actual)))
      for (int index = 0; index < OUTPUTS; index++)
        if (mask[index] && actual[index] !== wanted[index])
          report($sformatf("row %0d output %0s: %b expected %0s, got %b", row, output_name(index), wanted[index],
                           when, actual[index]));
  endtask

  task automatic check_energized;
    checks = checks + OUTPUTS;
    if (actual !== reference)
      for (int index = 0; index < OUTPUTS; index++)
        if (actual[index] !== reference[index])
          report($sformatf("output %0s: RTL gives %b, every row energized gives %b", output_name(index),
                           reference[index], actual[index]));
  endtask

  task automatic check_known(input integer row, input string net, input logic value);
    if (value !== 1'b0 && value !== 1'b1)
      report($sformatf("row %0d net %0s: %b at start of split", row, net, value));
  endtask

  task automatic check_still(input integer row, input string net, input logic value);
    if (watched[row])
      report($sformatf("row %0d net %0s: changed to %b between split and merge", row, net, value));
  endtask
"""

BENNETT_CYCLE = """\
  // BENNETT CYCLE
  initial begin
    $readmemb("expected.mem", expected);
    pc_p = 'x;
    pc_n = 'x;
    watched = '0;
    for (int index = 0; index < VECTORS; index++) begin
      vector = index;
      reference = expected[index];
      if ((^reference) === 1'bx) report("RTL reference is missing");
      #HOLD;

      // split
      for (int row = 1; row <= ROWS; row++) begin
        check_outputs(row, 1'b0, "before split");
        watched[row] = 1'b1;
        pc_p[row] = 1'bx;
        pc_n[row] = 1'bx;
        #RAMP;
        pc_p[row] = 1'b1;
        pc_n[row] = 1'b0;
        #HOLD;
        check_outputs(row, 1'b1, "after split");
      end

      check_energized();

      // merge
      for (int row = ROWS; row >= 1; row--) begin
        check_outputs(row, 1'b1, "before merge");
        pc_p[row] = 1'bx;
        pc_n[row] = 1'bx;
        #RAMP;
        watched[row] = 1'b0;
        #HOLD;
        check_outputs(row, 1'b0, "after merge");
      end
    end
    $display("GATESIM END vectors=%0d rows=%0d checks=%0d errors=%0d", VECTORS, ROWS, checks, errors);
    $finish;
  end
"""


def output_functions(block: Block) -> list[str]:
    labels = block.output_labels()
    rows = block.output_rows()
    width = len(labels)
    lines = ["  function string output_name(input integer index);", "    case (index)"]
    lines += [f"      {index}: output_name = {quoted(label)};" for index, label in enumerate(labels)]
    lines += ['      default: output_name = "";', "    endcase", "  endfunction", ""]
    lines += ["  function [OUTPUTS-1:0] row_outputs(input integer row);", "    case (row)"]
    for row in sorted(set(rows)):
        mask = "".join("1" if rows[index] == row else "0" for index in reversed(range(width)))
        lines.append(f"      {row}: row_outputs = {width}'b{mask};")
    lines += ["      default: row_outputs = '0;", "    endcase", "  endfunction", ""]
    return lines


def wrapped(items: list[str], first: str, indent: str, last: str) -> list[str]:
    """first + items joined by commas + last, broken into lines of at most 110 characters."""
    lines = [first]
    for index, item in enumerate(items):
        text = item + ("," if index < len(items) - 1 else last)
        if len(lines[-1]) + 1 + len(text) > 110:
            lines.append(indent + text)
        else:
            lines[-1] += ("" if lines[-1].endswith(("{", "(")) else " ") + text
    return lines


def net_label(block: Block, bit: Bit, gate: str, pin: str) -> str:
    return quoted(f"{block.label(bit)} ({gate}.{pin})")


def gate_bench(block: Block, inputs: list[Port]) -> str:
    width_in = sum(len(port.bits) for port in inputs)
    width_out = sum(len(port.bits) for port in block.outputs)
    wired = port_connections(inputs, "vector", width_in) + port_connections(block.outputs, "actual", width_out)
    supplies = []
    for net in block.supplies:
        match = ROW_NET.fullmatch(net)
        if match and int(match[2]) <= block.rows:
            supplies.append(f"  assign dut.{net} = {match[1].lower()}[{match[2]}];")
        elif net in ("VNW", "VSUB"):
            supplies.append(f"  assign dut.{net} = 1'b{int(net == 'VNW')};")

    monitors = []
    for row, nets in block.monitored().items():
        if not nets:
            continue
        pins = [f"dut.{verilog_name(gate)}.{pin}" for gate, pin in nets.values()]
        labels = [net_label(block, bit, gate, pin) for bit, (gate, pin) in nets.items()]
        monitors += [f"  // ROW {row} INPUTS", f"  always @(posedge watched[{row}]) begin",
                     f"    checks = checks + {len(pins)};"]
        monitors += wrapped(pins, "    if ((^{", "          ", "}) === 1'bx) begin")
        monitors += [f"      check_known({row}, {label}, {pin});" for pin, label in zip(pins, labels)]
        monitors += ["    end", "  end", ""]
        monitors += [f"  always @({pin}) check_still({row}, {label}, {pin});" for pin, label in zip(pins, labels)]
        monitors.append("")

    return "\n".join([
        "`timescale 1ns / 1ps",
        "`default_nettype none",
        "",
        "module gatesim_tb;",
        "",
        f"  localparam integer INPUTS = {width_in};",
        f"  localparam integer OUTPUTS = {width_out};",
        f"  localparam integer VECTORS = {2 ** width_in};",
        f"  localparam integer ROWS = {block.rows};",
        f"  localparam integer RAMP = {RAMP};  // ns",
        f"  localparam integer HOLD = {HOLD};  // ns",
        f"  localparam integer REPORT_LIMIT = {REPORT_LIMIT};",
        "",
        "  reg [INPUTS-1:0] vector;",
        "  reg [OUTPUTS-1:0] expected[0:VECTORS-1];",
        "  reg [OUTPUTS-1:0] reference;",
        "  wire [OUTPUTS-1:0] actual;",
        "  reg [ROWS:1] pc_p;",
        "  reg [ROWS:1] pc_n;",
        "  reg [ROWS:1] watched;  // from the start of the row's split to the end of its merge",
        "  integer checks = 0;",
        "  integer errors = 0;",
        "",
        "  // BLOCK",
        instance_text(block.top, "dut", wired).rstrip("\n"),
        "",
        "  // POWER CLOCKS AND WELLS",
        *supplies,
        "",
        "  // OUTPUTS",
        *output_functions(block),
        CHECKS,
        *monitors,
        BENNETT_CYCLE,
        "endmodule",
        "",
    ])


# SIMULATION
def plural(count: int, noun: str) -> str:
    return f"{count} {noun}{'' if count == 1 else 's'}"


@dataclass
class Outcome:
    top: str
    vectors: int
    rows: int
    legend: list[str]
    errors: list[str]
    counted: int = 0    # errors counted by the testbench, more than those printed past REPORT_LIMIT
    checks: int = 0
    problems: list[str] = field(default_factory=list)
    simulated: bool = True

    @property
    def passed(self) -> bool:
        return self.simulated and not self.errors and not self.problems and self.counted == 0

    def lines(self) -> list[str]:
        summary = f"{self.top}: {plural(self.vectors, 'vector')}, {plural(self.rows, 'row')}, " \
                  f"{plural(self.checks, 'check')}"
        if self.passed:
            return [f"pass {summary}"]
        lines = []
        if any(line.startswith("ERROR vector") for line in self.errors):
            lines.append(f"vector bits: {' '.join(self.legend)}")
        lines += self.errors
        if self.counted > len(self.errors):
            lines.append(f"{self.counted - len(self.errors)} more errors not shown")
        lines += self.problems
        if not self.simulated:
            return lines + [f"FAIL {self.top}: {plural(len(self.errors), 'netlist error')}, not simulated"]
        summary += f", {plural(max(self.counted, len(self.errors)), 'error')}"
        if self.problems:
            summary += f", {plural(len(self.problems), 'simulator problem')}"
        return lines + [f"FAIL {summary}"]


def first_error(process: subprocess.CompletedProcess) -> str:
    lines = [line for line in (process.stderr + process.stdout).splitlines() if line.strip()]
    return lines[0] if lines else f"exit status {process.returncode}"


def reference(block: Block, inputs: list[Port], rtl: Path, models: list[Path], out: Path) -> None:
    """expected.mem in out: the RTL's outputs for every vector, one line each."""
    (out / "reference_tb.v").write_text(reference_bench(block.top, inputs, block.outputs))
    compiled = run([require("iverilog"), "-g2012", "-o", out / "reference.vvp", "-s", "reference_tb",
                    *models, rtl, out / "reference_tb.v"])
    if compiled.returncode != 0:
        raise GatesimError(f"RTL {rtl} does not compile: {first_error(compiled)}")
    (out / "expected.mem").unlink(missing_ok=True)
    simulated = run([require("vvp"), "-n", "reference.vvp"], cwd=out)
    width_in = sum(len(port.bits) for port in inputs)
    vectors = 2 ** width_in
    ends = [match for line in simulated.stdout.splitlines() if (match := REFERENCE_END.fullmatch(line))]
    if simulated.returncode != 0 or len(ends) != 1 or int(ends[0][1]) != vectors:
        raise GatesimError(f"RTL simulation of {rtl} did not finish: {first_error(simulated)}")

    width = sum(len(port.bits) for port in block.outputs)
    lines = (out / "expected.mem").read_text().split()
    if len(lines) != vectors or any(len(line) != width for line in lines):
        raise GatesimError(f"RTL simulation of {rtl} wrote {len(lines)} lines to expected.mem, {vectors} lines "
                           f"of {width} bits expected")
    labels = block.output_labels()[::-1]
    for index, line in enumerate(lines):
        for label, value in zip(labels, line):
            if value not in "01":
                raise GatesimError(f"RTL {rtl} gives {value} on output {label} for vector {index:0{width_in}b}")


def read_run(process: subprocess.CompletedProcess, outcome: Outcome, checks: int) -> None:
    """Fill outcome from the testbench's output, where anything unexpected keeps the run from passing."""
    problems = []
    ends = []
    for line in process.stdout.splitlines():
        if line.startswith("ERROR "):
            outcome.errors.append(line)
        elif match := END.fullmatch(line):
            ends.append(match)
        elif line.strip() and not FINISH.fullmatch(line):
            problems.append(f"unexpected simulator output: {line}")
    problems += [f"vvp: {line}" for line in process.stderr.splitlines() if line.strip()]
    if process.returncode != 0:
        problems.append(f"vvp exited with status {process.returncode}")

    if len(ends) != 1:
        problems.append("testbench did not print its end marker" if not ends else
                        f"testbench printed its end marker {len(ends)} times")
    else:
        vectors, rows, outcome.checks, outcome.counted = (int(value) for value in ends[0].groups())
        if (vectors, rows) != (outcome.vectors, outcome.rows):
            problems.append(f"testbench ran {vectors} vectors over {rows} rows, "
                            f"{outcome.vectors} vectors over {outcome.rows} rows expected")
        if outcome.checks != checks:
            problems.append(f"testbench made {outcome.checks} checks, {checks} expected")
        shown = min(outcome.counted, REPORT_LIMIT)
        if len(outcome.errors) != shown:
            problems.append(f"testbench counted {plural(outcome.counted, 'error')} but printed {len(outcome.errors)}")
    outcome.problems = problems


def gatesim(netlist: Path, rtl: Path, top: str, models: Path, out: Path) -> Outcome:
    for tool in ("yosys", "iverilog", "vvp"):
        require(tool)
    for what, path in (("netlist", netlist), ("RTL", rtl)):
        if not path.is_file():
            raise GatesimError(f"{what} {path} does not exist")
    library = sorted(models.glob("scrl_*.v"))
    if not library:
        raise GatesimError(f"models folder {models} has no scrl_*.v cell models")
    try:
        out.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise GatesimError(f"output folder {out} can't be made: {error.strerror}") from error

    # STRUCTURE
    block = read_block(yosys_json(library, netlist, True, out / "netlist.json", "netlist"), top, netlist)
    rtl_design = yosys_json(library, rtl, False, out / "rtl.json", "RTL")
    inputs = compare_ports(block, signal_ports(top_module(rtl_design, top, rtl, "RTL"), top, rtl), rtl)
    width = sum(len(port.bits) for port in inputs)
    if width > MAX_INPUTS:
        raise GatesimError(f"{top} has {width} input bits, more than the {MAX_INPUTS} that can be simulated "
                           f"for every vector")
    if width == 0 or not block.outputs:
        raise GatesimError(f"{top} has no {'inputs' if width == 0 else 'outputs'}")
    legend = [label for port in inputs for label in reversed(port.labels)]
    outcome = Outcome(top, 2 ** width, block.rows, legend, [])
    if block.errors:
        outcome.errors = block.errors
        outcome.simulated = False
        return outcome

    # RTL REFERENCE
    reference(block, inputs, rtl, library, out)

    # GATE LEVEL
    (out / "gatesim_tb.v").write_text(gate_bench(block, inputs))
    compiled = run([require("iverilog"), "-g2012", "-DUSE_POWER_PINS", "-o", out / "gatesim.vvp", "-s",
                    "gatesim_tb", *library, netlist, out / "gatesim_tb.v"])
    if compiled.returncode != 0:
        outcome.problems = [f"iverilog: {line}" for line in (compiled.stdout + compiled.stderr).splitlines()
                            if line.strip()] or [f"iverilog exited with status {compiled.returncode}"]
        return outcome
    process = run([require("vvp"), "-n", "gatesim.vvp"], cwd=out)
    (out / "gatesim.log").write_text(process.stdout + process.stderr)
    read_run(process, outcome, outcome.vectors * block.checks_per_vector())
    return outcome


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="scrl.bennett gatesim",
                                     description="Simulate a placed block gate by gate under Bennett clocking "
                                                 "and compare it with its RTL.")
    parser.add_argument("--netlist", type=Path, required=True, help="powered netlist of the placed block")
    parser.add_argument("--rtl", type=Path, required=True, help="RTL of the block")
    parser.add_argument("--top", required=True, help="module name of the block")
    parser.add_argument("--models", type=Path, default=Path("cells"), help="folder of the scrl_*.v cell models")
    parser.add_argument("--out", type=Path, required=True, help="folder for the testbenches and logs")
    args = parser.parse_args(argv)

    try:
        outcome = gatesim(args.netlist, args.rtl, args.top, args.models, args.out)
    except GatesimError as error:
        print(f"scrl.bennett gatesim: error: {error}", file=sys.stderr)
        return 2
    for line in outcome.lines():
        print(f"scrl.bennett gatesim: {line}")
    return 0 if outcome.passed else 1


if __name__ == "__main__":
    sys.exit(main())
