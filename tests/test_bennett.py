import copy
import json
import os
import re
import subprocess
import sys
import types
from pathlib import Path

import pytest

from scrl.bennett.__main__ import main
from scrl.bennett.netlist import BennettError, read_netlist, read_pins
from scrl.bennett.placed import check_placement, read_def, read_rows
from scrl.bennett.rows import inv_fill_inv, natural_key, row_order, rows_tcl

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
LIBERTY = ROOT / "lib" / "scrl__tt_027C_3v30.lib"
TIE_LIBERTY = CASES / "bennett_tie.lib"
DUAL_RAIL_LIBERTY = CASES / "bennett_dual_rail.lib"
PLACE_ROWS = CASES / "bennett_place_rows.json"
PLACED = CASES / "bennett_placed.def.txt"

# Levels labelled by reading each gate of bennett_levels.v
LEVELS = {
    "chain_1": 1,
    "chain_2": 2,
    "chain_3": 3,
    "inputs_only": 1,
    "deep_on_a": 4,
    "deep_on_b": 3,
    "deep_first": 5,
    "deep_middle": 4,
    "deep_last": 5,
}


def synthesise(case: str, out: Path, liberty: Path = LIBERTY) -> Path:
    """Yosys JSON of a structural case, with the pin directions of its Liberty."""
    path = out / f"{case}.json"
    script = (f"read_liberty -lib {liberty}; read_verilog {CASES / f'{case}.v'}; "
              f"hierarchy -top {case}; write_json {path}")
    subprocess.run(["yosys", "-q", "-p", script], check=True, capture_output=True, text=True)
    return path


def load(case: str, out: Path, liberty: Path = LIBERTY):
    return read_netlist(synthesise(case, out, liberty), case, read_pins(liberty))


@pytest.fixture(scope="module")
def levels_netlist(tmp_path_factory):
    return load("bennett_levels", tmp_path_factory.mktemp("levels"))


@pytest.fixture(scope="module")
def pairs_netlist(tmp_path_factory):
    return load("bennett_pairs", tmp_path_factory.mktemp("pairs"))


# LEVELS
def test_levels_match_the_labelled_table(levels_netlist):
    assert levels_netlist.levels == LEVELS
    assert levels_netlist.depth == 5


@pytest.mark.parametrize("gate, deepest", [
    ("deep_on_a", "A"),
    ("deep_on_b", "B"),
    ("deep_first", "A1"),
    ("deep_middle", "A2"),
    ("deep_last", "B1"),
])
def test_level_follows_the_deepest_driver_on_any_pin(levels_netlist, gate, deepest):
    driver_of = {bit: name for name, other in levels_netlist.gates.items() for bit in other.outputs.values()}
    pins = levels_netlist.gates[gate].inputs
    driver_levels = {pin: levels_netlist.levels[driver_of[bit]] for pin, bit in pins.items()}
    assert len(set(driver_levels.values())) == len(driver_levels)
    assert max(driver_levels, key=driver_levels.get) == deepest
    assert all(level < driver_levels[deepest] for pin, level in driver_levels.items() if pin != deepest)
    assert levels_netlist.levels[gate] == driver_levels[deepest] + 1


def test_graph_runs_from_driver_to_load(levels_netlist):
    graph = levels_netlist.graph
    assert set(graph.nodes) == set(LEVELS)
    assert graph.has_edge("chain_3", "deep_on_a")
    assert not graph.has_edge("deep_on_a", "chain_3")
    assert set(graph.predecessors("deep_first")) == {"deep_on_a", "chain_1", "deep_on_b"}
    assert list(graph.predecessors("inputs_only")) == []


def test_tie_cell_with_no_inputs_is_level_one(tmp_path):
    netlist = load("bennett_tie", tmp_path, TIE_LIBERTY)
    assert netlist.levels == {"tie": 1, "after_tie": 2, "tie_only": 2, "mixed": 3}


# Levels labelled by reading each gate of bennett_dual_rail.v
DUAL_RAIL_LEVELS = {
    "tie": 1,
    "invert_a": 1,
    "invert_b": 1,
    "again_a": 2,
    "pair": 3,
    "after_y": 4,
    "after_y_n": 4,
    "tied": 4,
}


def test_loads_of_either_output_of_a_dual_rail_gate_are_one_level_above_it(tmp_path):
    netlist = load("bennett_dual_rail", tmp_path, DUAL_RAIL_LIBERTY)
    assert netlist.levels == DUAL_RAIL_LEVELS
    pair = netlist.gates["pair"]
    assert set(pair.outputs) == {"Y", "Y_N"} and pair.outputs["Y"] != pair.outputs["Y_N"]
    assert netlist.gates["after_y"].inputs == {"A": pair.outputs["Y"]}
    assert netlist.gates["after_y_n"].inputs == {"A": pair.outputs["Y_N"]}
    assert set(netlist.graph.successors("pair")) == {"after_y", "after_y_n", "tied"}
    assert set(netlist.graph.predecessors("tied")) == {"pair", "tie"}
    assert set(netlist.gates["tied"].outputs) == {"Y", "Y_N"}


def test_rows_command_gives_a_dual_rail_gate_one_row(tmp_path, capsys):
    path = synthesise("bennett_dual_rail", tmp_path, DUAL_RAIL_LIBERTY)
    out = tmp_path / "out"
    assert main(["rows", "--netlist", str(path), "--top", "bennett_dual_rail", "--liberty", str(DUAL_RAIL_LIBERTY),
                 "--out", str(out)]) == 0
    document = json.loads((out / "rows.json").read_text())
    assert (document["rows"], document["levels"]) == (4, DUAL_RAIL_LEVELS)
    assert document["cells"]["pair"] == "scrl_nand2dr_1"
    lines = (out / "rows.tcl").read_text().splitlines()
    assert "set bennett_level(3) {{pair}}" in lines
    assert "set bennett_level(4) {{after_y} {after_y_n} {tied}}" in lines
    assert "row 4 (PC_P_4, PC_N_4): 3 gates" in capsys.readouterr().out


def test_dual_rail_gate_with_both_outputs_on_one_net_is_refused(tmp_path):
    with pytest.raises(BennettError, match="net y has two drivers: pair pin Y and pair pin Y_N"):
        load("bennett_dual_rail_joined", tmp_path, DUAL_RAIL_LIBERTY)


# ERRORS
@pytest.mark.parametrize("case, words", [
    ("bennett_loop", ["combinational loop", "upper", "lower"]),
    ("bennett_unknown", ["instance mix", "scrl_xor2_1"]),
    ("bennett_constant", ["instance tied", "input B", "constant 1"]),
    ("bennett_undriven", ["instance floating_in", "nothing drives input A", "net floating"]),
    ("bennett_two_drivers", ["two drivers", "first pin Y", "second pin Y"]),
    ("bennett_constant_output", ["output one", "constant 1", "no tie cell"]),
    ("bennett_feedthrough", ["output f", "straight by an input", "no row"]),
    ("bennett_case_net", ["names N1 and n1", "differ only by case"]),
    ("bennett_case_instance", ["names G2 and g2", "differ only by case"]),
])
def test_bad_netlist_is_refused(tmp_path, case, words):
    with pytest.raises(BennettError) as error:
        load(case, tmp_path)
    for word in words:
        assert word in str(error.value)


@pytest.mark.parametrize("netlist, top, liberty, words", [
    ("nokit.json", "nokit", LIBERTY, ["nokit.json", "can't be read"]),
    ("bennett_garbled.json", "bennett_garbled", LIBERTY, ["bennett_garbled.json", "is not JSON"]),
    ("bennett_no_direction.json", "bennett_no_direction", CASES / "bennett_no_direction.lib",
     ["instance buffer", "pin A", "no direction"]),
    ("bennett_extra_pin.json", "bennett_extra_pin", LIBERTY, ["instance invert", "no pin B"]),
])
def test_unusable_input_is_refused(netlist, top, liberty, words):
    with pytest.raises(BennettError) as error:
        read_netlist(CASES / netlist, top, read_pins(liberty))
    for word in words:
        assert word in str(error.value)


def test_missing_top_is_refused(tmp_path):
    path = synthesise("bennett_levels", tmp_path)
    with pytest.raises(BennettError, match="has no module bennett_elsewhere"):
        read_netlist(path, "bennett_elsewhere", read_pins(LIBERTY))


def test_missing_liberty_is_refused():
    with pytest.raises(BennettError, match="Liberty .*nokit.lib can't be read"):
        read_pins(CASES / "nokit.lib")


@pytest.mark.parametrize("case", ["bennett_loop", "bennett_undriven", "bennett_case_net"])
def test_rows_command_prints_one_line_and_exits_2(tmp_path, capsys, case):
    path = synthesise(case, tmp_path)
    code = main(["rows", "--netlist", str(path), "--top", case, "--liberty", str(LIBERTY),
                 "--out", str(tmp_path / "out")])
    captured = capsys.readouterr()
    assert code == 2
    assert captured.err.startswith("scrl.bennett rows: error: ")
    assert captured.err.count("\n") == 1
    assert not (tmp_path / "out").exists()


# NAMES
def synthesise_block(case: str, out: Path, liberty: Path = LIBERTY) -> Path:
    """Yosys JSON of an RTL case, written by the block flow's synthesis script."""
    environment = {**os.environ, "TOP": case, "RTL": str(CASES / f"{case}.v"), "LIBERTY": str(liberty),
                   "OUT": str(out), "TMPDIR": "/tmp"}
    subprocess.run(["yosys", "-q", "-c", str(ROOT / "flow/synth.tcl")], env=environment, check=True,
                   capture_output=True)
    return out / "synth.json"


@pytest.mark.parametrize("case, gate_prefix, net_prefix", [
    ("carry_lookahead", "g_", "n_"),
    ("names_taken", "g__", "n__"),
])
def test_generated_names_miss_the_ports_by_case(tmp_path, case, gate_prefix, net_prefix):
    path = synthesise_block(case, tmp_path)
    netlist = read_netlist(path, case, read_pins(LIBERTY))
    module = json.loads(path.read_text())["modules"][case]
    assert all(re.fullmatch(rf"{gate_prefix}\d+", name) for name in netlist.gates)
    generated = [name for name in module["netnames"] if name not in module["ports"]]
    assert generated and all(re.fullmatch(rf"{net_prefix}\d+", name) for name in generated)
    assert main(["rows", "--netlist", str(path), "--top", case, "--liberty", str(LIBERTY),
                 "--out", str(tmp_path / "rows")]) == 0
    assert (tmp_path / "rows" / "rows.tcl").exists()


def test_proof_block_gives_both_outputs_of_its_dual_rail_gate_the_next_level(tmp_path):
    netlist = read_netlist(synthesise_block("bbmca_pe", tmp_path), "bbmca_pe", read_pins(LIBERTY))
    logic = {name for name, pins in read_pins(LIBERTY).items() if pins}
    assert {gate.cell for gate in netlist.gates.values()} == logic
    assert [name for name, gate in netlist.gates.items() if gate.cell == "scrl_nand2dr_1"] == ["pass_c_rail"]

    pair = netlist.gates["pass_c_rail"]
    driver = {bit: (name, pin) for name, gate in netlist.gates.items() for pin, bit in gate.outputs.items()}
    assert {pin: driver.get(bit, "input") for pin, bit in pair.inputs.items()} == {
        "A": ("pass_c_n", "Y"), "A_N": "input", "B": ("pass_tie", "HI"), "B_N": ("pass_tie", "LO")}
    assert netlist.levels["pass_c_rail"] == 2
    loads = {(name, pin): driver[bit][1] for name, gate in netlist.gates.items() for pin, bit in gate.inputs.items()
             if driver.get(bit, ("",))[0] == "pass_c_rail"}
    assert loads == {("pass_c", "A1"): "Y_N", ("pass_c", "B1"): "Y"}
    assert netlist.levels["pass_c"] == 3


# ROWS
def test_natural_order_puts_g2_before_g10():
    assert sorted(["g10", "pass_a", "g2", "g1", "g11"], key=natural_key) == ["g1", "g2", "g10", "g11", "pass_a"]


def test_inv_fill_inv_takes_the_lowest_level_with_two_inverters(pairs_netlist):
    assert pairs_netlist.levels == {"g7": 1, "g1": 1, "g10": 2, "g2": 2, "g11": 2, "g0": 3, "g5": 3}
    assert inv_fill_inv(pairs_netlist) == ["g2", "g10"]


def test_inv_fill_inv_is_none_with_one_inverter_per_level(levels_netlist):
    assert inv_fill_inv(levels_netlist) is None


def test_rows_command_writes_both_files(tmp_path, capsys):
    path = synthesise("bennett_pairs", tmp_path)
    out = tmp_path / "out"
    code = main(["rows", "--netlist", str(path), "--top", "bennett_pairs", "--liberty", str(LIBERTY),
                 "--out", str(out)])
    printed = capsys.readouterr().out
    assert code == 0
    assert json.loads((out / "rows.json").read_text()) == {
        "top": "bennett_pairs",
        "netlist": str(path),
        "rows": 3,
        "levels": {"g0": 3, "g1": 1, "g2": 2, "g5": 3, "g7": 1, "g10": 2, "g11": 2},
        "cells": {"g0": "scrl_inv_1", "g1": "scrl_nand2_1", "g2": "scrl_inv_1", "g5": "scrl_inv_1",
                  "g7": "scrl_inv_1", "g10": "scrl_inv_1", "g11": "scrl_inv_1"},
        "inv_fill_inv": ["g2", "g10"],
    }
    assert (out / "rows.tcl").read_text() == rows_tcl(read_netlist(path, "bennett_pairs", read_pins(LIBERTY)),
                                                      str(path))
    assert "row 2 (PC_P_2, PC_N_2): 3 gates" in printed
    assert "7 gates in 3 rows" in printed


def test_rows_tcl_lists_each_level_and_guards_the_row_count(pairs_netlist):
    script = rows_tcl(pairs_netlist, "pairs.json")
    lines = script.splitlines()
    assert "set bennett_levels 3" in lines
    assert "    if {[llength $rows] != $bennett_levels} {" in lines
    assert "set bennett_level(1) {{g1} {g7}}" in lines
    assert "set bennett_level(2) {{g2} {g11} {g10}}" in lines
    assert "set bennett_level(3) {{g5} {g0}}" in lines
    assert "set bennett_inv_fill_inv {{g2} {g10}}" in lines
    assert "proc bennett_constrain {rows} {" in lines
    assert "        set region [odb::dbRegion_create $block bennett_level_$k]" in lines
    assert "            $group addInst $inst" in lines
    assert script.count("{") == script.count("}")


def test_rows_tcl_without_a_pair(levels_netlist):
    script = rows_tcl(levels_netlist, "levels.json")
    assert "set bennett_inv_fill_inv {}" in script.splitlines()
    assert "set bennett_levels 5" in script.splitlines()


# ORDER ALONG THE ROWS
def test_row_order_puts_each_gate_above_its_drivers(pairs_netlist):
    # Worked from the rule, step by step: level 1 starts as g1, g7 by name. Going down, g2 and g11 sit over
    # g1 (ties kept in name order) and g10 over g7; g5 sits over g2 and g0 over g10. Going up, g11 has
    # no load and keeps its place, and nothing moves again.
    assert row_order(pairs_netlist) == {1: ["g1", "g7"], 2: ["g2", "g11", "g10"], 3: ["g5", "g0"]}


def test_row_order_follows_crossed_drivers_in_both_orders(tmp_path):
    crossed = {1: ["g1", "g2"], 2: ["g4", "g3"]}
    straight = {1: ["g1", "g2"], 2: ["g3", "g4"]}
    for case, expected in (("bennett_crossed", crossed), ("bennett_straight", straight)):
        path = synthesise(case, tmp_path)
        assert row_order(read_netlist(path, case, read_pins(LIBERTY))) == expected


def test_rows_tcl_refuses_a_name_that_breaks_a_tcl_list(levels_netlist):
    netlist = copy.deepcopy(levels_netlist)
    netlist.gates["odd{name"] = netlist.gates.pop("chain_1")
    netlist.levels["odd{name"] = netlist.levels.pop("chain_1")
    with pytest.raises(BennettError, match="odd"):
        rows_tcl(netlist, "levels.json")


# PLACEMENT CHECK
def faults(text: str, tmp_path: Path, rows: Path = PLACE_ROWS) -> list[str]:
    path = tmp_path / "placed.def"
    path.write_text(text)
    return check_placement(read_rows(rows), read_def(path))


def test_placed_case_passes(capsys):
    code = main(["check", "--rows", str(PLACE_ROWS), "--def", str(PLACED)])
    assert code == 0
    assert "pass, 4 gates" in capsys.readouterr().out


@pytest.mark.parametrize("case, fault", [
    ("bennett_row_low.def.txt", "g3: level 2 but placed in row 1"),
    ("bennett_row_high.def.txt", "g3: level 2 but placed in row 3"),
    ("bennett_missing.def.txt", "g4: level 3 but missing from the DEF"),
    ("bennett_row_count.def.txt", "the DEF has 4 rows but rows.json has 3"),
])
def test_misplaced_case_fails(capsys, case, fault):
    code = main(["check", "--rows", str(PLACE_ROWS), "--def", str(CASES / case)])
    assert code == 1
    assert capsys.readouterr().out.splitlines()[:-1] == [f"scrl.bennett check: {fault}"]


def test_fewer_rows_than_levels_fails(tmp_path):
    text = PLACED.read_text().replace("ROW ROW_2 unitscrl 5280 12210 N DO 20 BY 1 STEP 480 0 ;", "")
    assert faults(text, tmp_path) == [
        "the DEF has 2 rows but rows.json has 3",
        "g4: level 3 but placed at y = 12.21 um, on no row",
        "TAP_2: scrl_tap_1 at (5.28, 12.21) um lies on no row",
    ]


@pytest.mark.parametrize("x, passes", [(5279, False), (5280, True), (14879, True), (14880, False)])
def test_gate_must_start_inside_its_row(tmp_path, x, passes):
    text = PLACED.read_text().replace("PLACED ( 9600 12210 )", f"PLACED ( {x} 12210 )")
    found = faults(text, tmp_path)
    assert found == ([] if passes else [f"g4: level 3 in row 3 but at x = {x / 1000} um, outside the row "
                                        "from 5.28 to 14.88 um"])


def test_gate_off_the_row_height_fails(tmp_path):
    text = PLACED.read_text().replace("( 9600 12210 )", "( 9600 12211 )")
    assert faults(text, tmp_path) == ["g4: level 3 but placed at y = 12.211 um, on no row"]


@pytest.mark.parametrize("placement, status", [("+ UNPLACED", "UNPLACED"), ("", "none")])
def test_unplaced_gate_fails(tmp_path, placement, status):
    text = PLACED.read_text().replace("+ PLACED ( 6720 4070 ) N", placement)
    assert faults(text, tmp_path) == [f"g1: level 1 but not placed ({status})"]


def test_gate_of_another_cell_fails(tmp_path):
    text = PLACED.read_text().replace("g1 scrl_inv_1", "g1 scrl_nand2_1")
    assert faults(text, tmp_path) == ["g1: scrl_inv_1 in rows.json but scrl_nand2_1 in the DEF"]


def test_tap_off_every_row_fails(tmp_path):
    text = PLACED.read_text().replace("FIXED ( 5280 12210 )", "FIXED ( 5280 16280 )")
    assert faults(text, tmp_path) == ["TAP_2: scrl_tap_1 at (5.28, 16.28) um lies on no row"]


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("END DESIGN", ""), "cut short"),
    (lambda text: text.replace("COMPONENTS 7 ;", "COMPONENTS 8 ;"), "announces 8 components but lists 7"),
    (lambda text: text.replace("UNITS DISTANCE MICRONS 1000 ;", ""), "no UNITS"),
    (lambda text: text.replace("DO 20 BY 1 STEP 480 0", "DO 20 BY 1"), "ROW needs"),
    (lambda text: text.replace("END COMPONENTS", ""), "END COMPONENTS expected"),
    (lambda text: text.replace("END COMPONENTS\n", "END COMPONENTS\nCOMPONENTS 0 ;\nEND COMPONENTS\n"),
     "a second COMPONENTS section"),
])
def test_garbled_def_is_refused(tmp_path, change, words):
    with pytest.raises(BennettError, match=words):
        faults(change(PLACED.read_text()), tmp_path)


def test_rows_file_with_a_level_past_its_rows_is_refused(tmp_path):
    document = json.loads(PLACE_ROWS.read_text())
    document["levels"]["g4"] = 4
    path = tmp_path / "rows.json"
    path.write_text(json.dumps(document))
    with pytest.raises(BennettError, match="g4 has the level 4, outside 1 to 3"):
        read_rows(path)


@pytest.mark.parametrize("rows, placed", [
    (PLACE_ROWS, CASES / "bennett_garbled.def.txt"),
    (PLACE_ROWS, CASES / "nokit.def"),
    (CASES / "bennett_garbled.json", PLACED),
    (CASES / "nokit.json", PLACED),
])
def test_check_command_exits_2_on_unreadable_input(capsys, rows, placed):
    code = main(["check", "--rows", str(rows), "--def", str(placed)])
    captured = capsys.readouterr()
    assert code == 2
    assert captured.err.startswith("scrl.bennett check: error: ")
    assert captured.err.count("\n") == 1
    assert captured.out == ""


# COMMAND LINE
def test_gatesim_is_handed_its_arguments(monkeypatch):
    seen = []
    module = types.ModuleType("scrl.bennett.gatesim")
    module.main = lambda argv: seen.append(argv) or 0
    monkeypatch.setitem(sys.modules, "scrl.bennett.gatesim", module)
    assert main(["gatesim", "--rows", "rows.json"]) == 0
    assert seen == [["--rows", "rows.json"]]


def test_unknown_command_exits_2(capsys):
    assert main(["nokit"]) == 2
    assert "usage" in capsys.readouterr().err
