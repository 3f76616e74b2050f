import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from scrl.bennett import gatesim
from scrl.bennett.gatesim import END, Outcome, read_run

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
FAULT = Path(__file__).resolve().parent / "faults" / "bennett_relax_in_level_order.patch"
SMALL = CASES / "gatesim_small_powered.v"
SMALL_RTL = CASES / "gatesim_small.v"
REAL = CASES / "gatesim_bbmca_pe_powered.v"
REAL_RTL = CASES / "bbmca_pe.v"
TIE = CASES / "gatesim_tie_powered.v"
TIE_RTL = CASES / "gatesim_tie.v"
DUAL_RAIL = CASES / "gatesim_dual_rail_powered.v"
DUAL_RAIL_RTL = CASES / "gatesim_dual_rail.v"
PREFIX = "scrl.bennett gatesim: "


def simulate(capsys, out: Path, netlist: Path, rtl: Path = SMALL_RTL, top: str = "gatesim_small",
             module=gatesim) -> tuple[int, list[str], str]:
    """Exit status, printed lines and the error line, each without the tool's prefix."""
    code = module.main(["--netlist", str(netlist), "--rtl", str(rtl), "--top", top,
                        "--models", str(ROOT / "cells"), "--out", str(out)])
    captured = capsys.readouterr()
    lines = captured.out.splitlines()
    assert all(line.startswith(PREFIX) for line in lines)
    if captured.err:
        assert captured.err.startswith(f"{PREFIX}error: ") and captured.err.count("\n") == 1
    return code, [line.removeprefix(PREFIX) for line in lines], captured.err.removeprefix(f"{PREFIX}error: ")


def edited(tmp_path: Path, old: str, new: str, source: Path = SMALL) -> Path:
    text = source.read_text()
    assert text.count(old) == 1
    path = tmp_path / f"edited_{source.name}"
    path.write_text(text.replace(old, new))
    return path


def variant(tmp_path: Path, name: str, block: str = "gatesim_small") -> Path:
    """A test netlist with one of its case patches applied to a copy."""
    path = tmp_path / f"{block}_{name}.v"
    subprocess.run(["patch", "--quiet", "-o", str(path), str(CASES / f"{block}_powered.v"),
                    str(CASES / f"{block}_{name}.patch")], check=True)
    return path


def wide_case(folder: Path, width: int) -> tuple[Path, Path]:
    """A block of width inputs whose one output is the NAND of the first and last."""
    folder.mkdir()
    rtl = folder / "wide.v"
    rtl.write_text(f"module wide (input wire [{width - 1}:0] x, output wire y);\n"
                   f"  assign y = ~(x[0] & x[{width - 1}]);\n"
                   "endmodule\n")
    netlist = folder / "wide_powered.v"
    netlist.write_text(f"module wide (x, y, PC_P_1, PC_N_1, VNW, VSUB);\n"
                       f" input [{width - 1}:0] x;\n output y;\n"
                       " inout PC_P_1;\n inout PC_N_1;\n inout VNW;\n inout VSUB;\n"
                       f" scrl_nand2_1 g0 (.A(x[0]), .B(x[{width - 1}]), .Y(y), .PC_P(PC_P_1), .PC_N(PC_N_1),"
                       " .VNW(VNW), .VSUB(VSUB));\n"
                       "endmodule\n")
    return netlist, rtl


@pytest.fixture
def relaxed_in_level_order(tmp_path, monkeypatch):
    """gatesim.py from a copy of src with the planted fault applied."""
    copy = tmp_path / "patched"
    shutil.copytree(ROOT / "src", copy / "src", ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    applied = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    spec = importlib.util.spec_from_file_location("gatesim_relaxed_in_level_order",
                                                  copy / "src" / "scrl" / "bennett" / "gatesim.py")
    module = importlib.util.module_from_spec(spec)
    # dataclasses look the module up while it is executed
    monkeypatch.setitem(sys.modules, spec.name, module)
    spec.loader.exec_module(module)
    return module


# PASSING BLOCKS
def test_small_block_passes(capsys, tmp_path):
    code, lines, err = simulate(capsys, tmp_path / "out", SMALL)
    assert (code, lines, err) == (0, ["pass gatesim_small: 8 vectors, 3 rows, 128 checks"], "")
    bench = (tmp_path / "out" / "gatesim_tb.v").read_text()
    assert "assign dut.PC_P_3 = pc_p[3];" in bench
    assert "for (int row = ROWS; row >= 1; row--) begin" in bench
    assert len((tmp_path / "out" / "expected.mem").read_text().split()) == 8


def test_real_block_passes(capsys, tmp_path):
    code, lines, err = simulate(capsys, tmp_path / "out", REAL, REAL_RTL, "bbmca_pe")
    assert (code, lines, err) == (0, ["pass bbmca_pe: 16 vectors, 6 rows, 1568 checks"], "")


def test_block_with_a_tie_cell_passes(capsys, tmp_path):
    code, lines, err = simulate(capsys, tmp_path / "out", TIE, TIE_RTL, "gatesim_tie")
    assert (code, lines, err) == (0, ["pass gatesim_tie: 2 vectors, 3 rows, 38 checks"], "")
    bench = (tmp_path / "out" / "gatesim_tb.v").read_text()
    assert "always @(dut.after_tie.A) check_still(2, " in bench
    assert "1: row_outputs = 3'b001;" in bench


def test_block_with_dual_rail_gates_passes(capsys, tmp_path):
    code, lines, err = simulate(capsys, tmp_path / "out", DUAL_RAIL, DUAL_RAIL_RTL, "gatesim_dual_rail")
    assert (code, lines, err) == (0, ["pass gatesim_dual_rail: 8 vectors, 3 rows, 248 checks"], "")
    bench = (tmp_path / "out" / "gatesim_tb.v").read_text()

    # w is Y_N of g3 in row 2, and x and y are Y_N and Y of g5 in row 3.
    assert [line.strip() for line in bench.splitlines() if "output_name = " in line][:4] == [
        '0: output_name = "w";', '1: output_name = "z";', '2: output_name = "y";', '3: output_name = "x";']
    assert "2: row_outputs = 4'b0001;" in bench
    assert "3: row_outputs = 4'b1110;" in bench
    assert 'always @(dut.g4.A) check_still(3, "w (g4.A)", dut.g4.A);' in bench
    assert 'always @(dut.g5.A_N) check_still(3, "n3 (g5.A_N)", dut.g5.A_N);' in bench


def test_sixteen_inputs_are_simulated_and_seventeen_refused(capsys, tmp_path):
    netlist, rtl = wide_case(tmp_path / "sixteen", 16)
    code, lines, _ = simulate(capsys, tmp_path / "out16", netlist, rtl, "wide")
    assert (code, lines) == (0, ["pass wide: 65536 vectors, 1 row, 458752 checks"])

    netlist, rtl = wide_case(tmp_path / "seventeen", 17)
    code, lines, err = simulate(capsys, tmp_path / "out17", netlist, rtl, "wide")
    assert (code, lines) == (2, [])
    assert err == "wide has 17 input bits, more than the 16 that can be simulated for every vector\n"


# PROOF BLOCK
BBMCA_OUTPUTS = ["s", "a_next", "b_next", "c_next", "d_next", "a_pass", "b_pass", "c_pass", "d_pass"]


def bbmca_update(a: int, b: int, c: int, d: int) -> list[int]:
    """Outputs of the proof block in BBMCA_OUTPUTS order, from its equations."""
    s = (a | c) & (b | d)

    def update(own: int, across: int, first: int, second: int) -> int:
        return (s & own) | ((1 - s) & (1 - own) & (across | (first & second)))

    return [s, update(a, c, b, d), update(b, d, a, c), update(c, a, b, d), update(d, b, a, c), a, b, c, d]


def test_proof_block_keeps_its_function_and_feeds_its_dual_rail_gate_legal_pairs(tmp_path):
    from scrl.cells import LEGAL

    rtl = REAL_RTL.read_text()
    instances = re.findall(r"^\s*(scrl_\w+)\s+(\w+)\s*\(", rtl, re.M)
    paired = [(cell, name) for cell, name in instances if cell in LEGAL]
    assert paired == [("scrl_nand2dr_1", "pass_c_rail")]
    pin = re.compile(r"[A-Za-z_]\w*")
    legal = " & ".join("(" + pin.sub(lambda match: f"dut.{name}.{match[0]}", LEGAL[cell]) + ")"
                       for cell, name in paired)

    outputs = ", ".join(f"dut.{name}" for name in BBMCA_OUTPUTS)
    bench = tmp_path / "bbmca_tb.v"
    bench.write_text(f"""module bbmca_tb;
  reg [3:0] vector;
  bbmca_pe dut (.a(vector[3]), .b(vector[2]), .c(vector[1]), .d(vector[0]));
  initial begin
    for (int index = 0; index < 16; index++) begin
      vector = index;
      #1 $display("%b %b %b", vector, {{{outputs}}}, {legal});
    end
  end
endmodule
""")
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "bbmca.vvp"), "-s", "bbmca_tb",
                               *sorted(str(path) for path in (ROOT / "cells").glob("scrl_*.v")), str(REAL_RTL),
                               str(bench)], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    simulated = subprocess.run(["vvp", "-n", str(tmp_path / "bbmca.vvp")], capture_output=True, text=True)
    assert (simulated.returncode, simulated.stderr) == (0, "")
    lines = simulated.stdout.splitlines()
    expected = [f"{index:04b} {''.join(str(bit) for bit in bbmca_update(*(int(x) for x in f'{index:04b}')))} 1"
                for index in range(16)]
    assert lines == expected


# PLACEMENT AND LOGIC FAULTS
def test_gate_in_the_row_below_its_level_fails_in_the_monitor(capsys, tmp_path):
    code, lines, _ = simulate(capsys, tmp_path / "out", variant(tmp_path, "low_row"))
    assert code == 1
    assert "ERROR vector 000 row 1 net n0 (g2.A): x at start of split" in lines
    assert "ERROR vector 000 row 1 net n0 (g2.A): changed to 1 between split and merge" in lines
    assert lines[-1] == "FAIL gatesim_small: 8 vectors, 3 rows, 136 checks, 48 errors"


def test_gate_reading_y_n_in_the_row_of_its_driver_fails_in_the_monitor(capsys, tmp_path):
    netlist = variant(tmp_path, "low_row", "gatesim_dual_rail")
    code, lines, _ = simulate(capsys, tmp_path / "out", netlist, DUAL_RAIL_RTL, "gatesim_dual_rail")
    assert code == 1
    assert "ERROR vector 000 row 2 net w (g4.A): x at start of split" in lines
    assert "ERROR vector 110 row 2 net w (g4.A): changed to 1 between split and merge" in lines
    assert "ERROR vector 111 row 2 net w (g4.A): changed to x between split and merge" in lines
    assert all(" net w (g4.A): " in line for line in lines if line.startswith("ERROR "))
    assert lines[-1] == "FAIL gatesim_dual_rail: 8 vectors, 3 rows, 256 checks, 24 errors"


def test_tie_cell_in_the_row_of_its_loads_fails_in_the_monitor(capsys, tmp_path):
    netlist = variant(tmp_path, "high_row", "gatesim_tie")
    code, lines, _ = simulate(capsys, tmp_path / "out", netlist, TIE_RTL, "gatesim_tie")
    assert code == 1
    assert "ERROR vector 0 row 2 net w (after_tie.A): x at start of split" in lines
    assert "ERROR vector 1 row 2 net high (tie_only.A): changed to 1 between split and merge" in lines
    assert lines[-1] == "FAIL gatesim_tie: 2 vectors, 3 rows, 38 checks, 12 errors"


def test_relaxing_in_level_order_fails(capsys, tmp_path, relaxed_in_level_order):
    assert FAULT.read_text().startswith("Deliberate test bug:")
    code, lines, _ = simulate(capsys, tmp_path / "small", SMALL, module=relaxed_in_level_order)
    assert code == 1
    assert "ERROR vector 000 row 2 net n0 (g2.A): changed to x between split and merge" in lines
    assert "ERROR vector 000 row 3 net n2 (g4.A): changed to x between split and merge" in lines

    code, lines, _ = simulate(capsys, tmp_path / "real", REAL, REAL_RTL, "bbmca_pe", relaxed_in_level_order)
    assert code == 1
    assert "ERROR vector 0000 row 2 net a_n (pass_a.A): changed to x between split and merge" in lines
    assert len([line for line in lines if line.startswith("ERROR ")]) == gatesim.REPORT_LIMIT
    assert lines[-2:] == [f"{816 - gatesim.REPORT_LIMIT} more errors not shown",
                          "FAIL bbmca_pe: 16 vectors, 6 rows, 1568 checks, 816 errors"]


def test_swapped_gate_differs_from_rtl(capsys, tmp_path):
    code, lines, _ = simulate(capsys, tmp_path / "out", variant(tmp_path, "swapped"))
    assert code == 1
    assert "ERROR vector 110 output z: RTL gives 0, every row energized gives 1" in lines
    assert "ERROR vector 110 row 3 output z: 0 expected after split, got 1" in lines
    assert lines[-1] == "FAIL gatesim_small: 8 vectors, 3 rows, 136 checks, 6 errors"


def test_clock_pins_on_two_rows(capsys, tmp_path):
    code, lines, _ = simulate(capsys, tmp_path / "out", variant(tmp_path, "split_pins"))
    assert (code, lines) == (1, ["ERROR gate g1: PC_P pin is on PC_P_1 but PC_N pin is on PC_N_2",
                                 "FAIL gatesim_small: 1 netlist error, not simulated"])
    assert not (tmp_path / "out" / "gatesim_tb.v").exists()


@pytest.mark.parametrize("old, new, message", [
    (".PC_P(PC_P_2),\n    .PC_N(PC_N_2),\n    .VNW(VNW),\n    .VSUB(VSUB));\n scrl_inv_1 g3",
     ".PC_P(VNW),\n    .PC_N(PC_N_2),\n    .VNW(VNW),\n    .VSUB(VSUB));\n scrl_inv_1 g3",
     "ERROR gate g2: PC_P pin is on VNW, not on one PC_P_k net"),
    (" scrl_inv_1 g3 (.A(n0),\n    .Y(y),", " assign y = a;\n scrl_inv_1 g3 (.A(n0),\n    .Y(n3),",
     "ERROR output y: driven straight by input a"),
    (" scrl_inv_1 g3 (.A(n0),\n    .Y(y),", " assign y = 1'b0;\n scrl_inv_1 g3 (.A(n0),\n    .Y(n3),",
     "ERROR output y: driven straight by constant 0"),
    (" scrl_nand2_1 g0 (.A(a),", " scrl_nand2_1 g0 (.A(n2),", "ERROR gates g0, g2, g0: combinational loop"),
    (".VSUB(VSUB));\n scrl_inv_1 g1", ".VSUB(VNW));\n scrl_inv_1 g1", "ERROR gate g0: VSUB pin is on VNW, not on VSUB"),
])
def test_netlist_errors(capsys, tmp_path, old, new, message):
    code, lines, _ = simulate(capsys, tmp_path / "out", edited(tmp_path, old, new))
    assert code == 1
    assert message in lines
    assert lines[-1].endswith("not simulated")


def test_netlist_that_does_not_compile_fails(capsys, tmp_path):
    netlist = edited(tmp_path, " scrl_inv_1 g3 (.A(n0),", " scrl_inv_1 g3 (.Q(n0),")
    code, lines, _ = simulate(capsys, tmp_path / "out", netlist)
    assert code == 1
    assert any(line.startswith("iverilog: ") and "Q" in line for line in lines)
    assert re.fullmatch(r"FAIL gatesim_small: 8 vectors, 3 rows, 0 checks, 0 errors, \d+ simulator problems?",
                        lines[-1])


# INPUTS THAT CAN'T BE READ
def test_missing_netlist(capsys, tmp_path):
    code, lines, err = simulate(capsys, tmp_path / "out", tmp_path / "missing.v")
    assert (code, lines, err) == (2, [], f"netlist {tmp_path / 'missing.v'} does not exist\n")


def test_garbled_netlist(capsys, tmp_path):
    garbled = tmp_path / "garbled.v"
    text = SMALL.read_text()
    garbled.write_text(text[:len(text) // 2])
    code, lines, err = simulate(capsys, tmp_path / "out", garbled)
    assert (code, lines) == (2, [])
    assert err.startswith(f"netlist {garbled} can't be read: {garbled}:")
    assert "ERROR: syntax error" in err
    assert len(err.splitlines()) == 1


def test_missing_rtl(capsys, tmp_path):
    code, lines, err = simulate(capsys, tmp_path / "out", SMALL, tmp_path / "missing.v")
    assert (code, lines, err) == (2, [], f"RTL {tmp_path / 'missing.v'} does not exist\n")


def test_top_not_in_netlist(capsys, tmp_path):
    code, lines, err = simulate(capsys, tmp_path / "out", SMALL, top="nothere")
    assert (code, lines, err) == (2, [], f"netlist {SMALL} has no module nothere\n")


def test_rtl_with_other_ports(capsys, tmp_path):
    rtl = edited(tmp_path, "    output wire z\n", "    output wire z,\n    output wire w\n", SMALL_RTL)
    code, lines, err = simulate(capsys, tmp_path / "out", SMALL, rtl)
    assert (code, lines) == (2, [])
    assert err.endswith("w (output, 1 bit) only in the RTL\n")


def test_rtl_with_an_unknown_output(capsys, tmp_path):
    rtl = edited(tmp_path, "  assign y = a & b;", "  assign y = a ? b : 1'bx;", SMALL_RTL)
    code, lines, err = simulate(capsys, tmp_path / "out", SMALL, rtl)
    assert (code, lines, err) == (2, [], f"RTL {rtl} gives x on output y for vector 000\n")


@pytest.mark.parametrize("missing", ["yosys", "iverilog", "vvp"])
def test_tool_not_on_path(capsys, tmp_path, monkeypatch, missing):
    tools = tmp_path / "bin"
    tools.mkdir()
    for tool in {"yosys", "iverilog", "vvp"} - {missing}:
        (tools / tool).symlink_to(shutil.which(tool))
    monkeypatch.setenv("PATH", str(tools))
    code, lines, err = simulate(capsys, tmp_path / "out", SMALL)
    assert (code, lines, err) == (2, [], f"{missing} is not on PATH\n")


# RESULT OF THE RUN
def run(stdout: str, returncode: int = 0, stderr: str = "") -> Outcome:
    outcome = Outcome("gatesim_small", 8, 3, ["a", "b", "c"], [])
    read_run(subprocess.CompletedProcess(["vvp"], returncode, stdout, stderr), outcome, 128)
    return outcome


FINISHED = "tb.v:1: $finish called at 100 (1ps)\n"
CLEAN = "GATESIM END vectors=8 rows=3 checks=128 errors=0\n" + FINISHED


def test_clean_run_passes():
    assert END.fullmatch(CLEAN.splitlines()[0])
    assert run(CLEAN).passed


@pytest.mark.parametrize("stdout, returncode, stderr, problem", [
    (FINISHED, 0, "", "testbench did not print its end marker"),
    (CLEAN, 1, "", "vvp exited with status 1"),
    (CLEAN, 0, "vvp: segfault", "vvp: vvp: segfault"),
    ("WARNING: expected.mem: Not enough words in the file\n" + CLEAN, 0, "",
     "unexpected simulator output: WARNING: expected.mem: Not enough words in the file"),
    (CLEAN.replace("checks=128", "checks=127"), 0, "", "testbench made 127 checks, 128 expected"),
    (CLEAN.replace("vectors=8", "vectors=4"), 0, "", "testbench ran 4 vectors over 3 rows, 8 vectors over 3 rows "
                                                     "expected"),
    (CLEAN + CLEAN, 0, "", "testbench printed its end marker 2 times"),
    (CLEAN.replace("errors=0", "errors=1"), 0, "", "testbench counted 1 error but printed 0"),
    ("ERROR vector 000 row 1 net a (g0.A): x at start of split\n" + CLEAN, 0, "",
     "testbench counted 0 errors but printed 1"),
])
def test_unclean_run_fails(stdout, returncode, stderr, problem):
    outcome = run(stdout, returncode, stderr)
    assert not outcome.passed
    assert problem in outcome.problems
