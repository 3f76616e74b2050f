import re
from pathlib import Path

import pytest

from scrl.characterise import deck, liberty, logic, ngspice, setup, tables
from scrl.characterise.deck import POINT_FIGURES
from scrl.libread import read_liberty

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
PORTS = (("A", "I"), ("B", "I"), ("C", "I"), ("Y", "O"), ("PC_P", "P"), ("PC_N", "G"), ("VNW", "P"), ("VSUB", "G"))
CORNER = setup.Corner("tt", "tt", 3.3, 27)
GRID = setup.Grid(slews=(0.05, 0.5), loads=(0.001, 0.02), point=(1, 0))
ABSTOL = 1e-15


# FUNCTIONS
@pytest.mark.parametrize("text, cases", [
    ("!A", {(0,): 1, (1,): 0}),
    ("A'", {(0,): 1, (1,): 0}),
    ("!(A&B)", {(0, 0): 1, (1, 1): 0, (1, 0): 1}),
    ("A*B+!A", {(0, 0): 1, (1, 0): 0, (1, 1): 1}),
    ("A | B & !A", {(0, 1): 1, (1, 0): 1, (0, 0): 0}),
    ("A ^ B", {(0, 1): 1, (1, 1): 0}),
    ("(A|B)'", {(0, 0): 1, (0, 1): 0}),
])
def test_functions_evaluate_with_liberty_precedence(text, cases):
    function = logic.parse(text)
    for values, expected in cases.items():
        assert function(dict(zip("AB", map(bool, values)))) == bool(expected), (text, values)


@pytest.mark.parametrize("text", ["", "A &", "(A", "A B", "A & $", "!"])
def test_garbled_functions_are_refused(text):
    with pytest.raises(logic.FunctionError):
        logic.parse(text)


def test_an_inverter_has_one_arc_without_a_condition():
    (arc,) = logic.arcs({"Y": logic.parse("!A")}, ["A"])
    assert (arc.pin, arc.output, arc.sense, arc.when) == ("A", "Y", "negative_unate", "")


def test_aoi21_arcs_carry_the_side_states_that_sensitise_them():
    found = logic.arcs({"Y": logic.parse("!((A1&A2)|B1)")}, ["A1", "A2", "B1"])
    by_pin = {}
    for arc in found:
        by_pin.setdefault(arc.pin, []).append(arc.when)
    assert by_pin["A1"] == [""]
    assert by_pin["A2"] == [""]
    assert by_pin["B1"] == ["!A1&!A2", "!A1&A2", "A1&!A2"]
    assert {arc.sense for arc in found} == {"negative_unate"}


def test_non_unate_and_unknown_pins_are_refused():
    with pytest.raises(logic.FunctionError, match="not unate"):
        logic.arcs({"Y": logic.parse("A^B")}, ["A", "B"])
    with pytest.raises(logic.FunctionError, match="no input"):
        logic.arcs({"Y": logic.parse("!(A&D)")}, ["A", "B"])


# CORNERS AND GRID
@pytest.mark.parametrize("corner, label", [
    (setup.Corner("tt", "tt", 3.3, 27), "tt_027C_3v30"),
    (setup.Corner("ss", "ss", 3.3, 125), "ss_125C_3v30"),
    (setup.Corner("ff", "ff", 3.63, -40), "ff_n40C_3v63"),
])
def test_corner_labels_follow_the_kit(corner, label):
    assert corner.label == label


@pytest.mark.parametrize("slews, loads, point", [
    ((0.1,), (0.001, 0.01), (0, 0)),
    ((0.2, 0.1), (0.001, 0.01), (0, 0)),
    ((0.1, 0.1), (0.001, 0.01), (0, 0)),
    ((0.1, 0.2), (0, 0.01), (0, 0)),
    ((0.1, 0.2), (0.001, 0.01), (2, 0)),
])
def test_bad_grids_are_refused(slews, loads, point):
    with pytest.raises(setup.SetupError):
        setup.Grid(slews, loads, point)


def test_the_library_configuration_gives_both_ci_corners():
    config = setup.read_config(ROOT / "signoff" / "scrl.toml")
    corners = setup.corners(config)
    assert [(corner.name, corner.label) for corner in corners] == [("tt", "tt_027C_3v30"), ("ss", "ss_125C_3v30")]
    with pytest.raises(setup.SetupError, match="no corner named nokit"):
        setup.corners(config, ["nokit"])


def test_garbled_configuration_and_corner_fail(tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\nname = \n")
    with pytest.raises(setup.SetupError, match="can't be read"):
        setup.read_config(garbled)
    with pytest.raises(setup.SetupError, match="needs name, process, vdd and temp"):
        setup.corners({"corner": [{"name": "tt", "process": "tt", "vdd": 3.3}]})
    with pytest.raises(setup.SetupError, match="no \\[\\[corner\\]\\]"):
        setup.corners({})
    with pytest.raises(setup.SetupError, match="can't be read"):
        setup.read_config(tmp_path / "missing.toml")


def test_cell_setup_reads_ports_and_area_and_refuses_mismatches():
    cell = setup.cell("scrl_inv_1", {"Y": "!A"}, ROOT / "cells" / "scrl_inv_1.cdl", ROOT / "lef" / "scrl_inv_1.lef")
    assert cell.inputs == ["A"] and cell.outputs == ["Y"] and cell.area == pytest.approx(1.44 * 4.07)
    with pytest.raises(setup.SetupError, match="functions are given for"):
        setup.cell("scrl_inv_1", {"Z": "!A"}, ROOT / "cells" / "scrl_inv_1.cdl", ROOT / "lef" / "scrl_inv_1.lef")
    with pytest.raises(setup.SetupError, match="function"):
        setup.cell("scrl_inv_1", {"Y": "!(A"}, ROOT / "cells" / "scrl_inv_1.cdl", ROOT / "lef" / "scrl_inv_1.lef")
    with pytest.raises(setup.SetupError, match="no macro scrl_inv_1"):
        setup.cell("scrl_inv_1", {"Y": "!A"}, ROOT / "cells" / "scrl_inv_1.cdl", ROOT / "lef" / "scrl_tap_1.lef")
    with pytest.raises(setup.SetupError, match="can't be read"):
        setup.cell("scrl_inv_1", {"Y": "!A"}, ROOT / "cells" / "missing.cdl", ROOT / "lef" / "scrl_inv_1.lef")


# NGSPICE OUTPUT
def three_input_cell() -> setup.Cell:
    return setup.Cell("aoi", PORTS, {"Y": logic.parse("!((A&B)|C)")}, 1.0)


def printed(cell: setup.Cell, figures=None, leakage=None, skip=()) -> tuple[str, list, list]:
    """ngspice's output for every point of the deck, with settled outputs and the given charges."""
    arcs, points = deck.plan(cell, GRID)
    lines = ["Circuit: aoi", "Doing analysis at TEMP = 27"]
    for point in points:
        key = (point.arc, point.slew, point.load)
        if key in skip:
            continue
        values = dict(zip(POINT_FIGURES, [1e-10, 5e-11, 1.2e-10, 6e-11, 1e-14, 2e-14, -1e-14, 1e-14, 0.0, 3.3]))
        if arcs[point.arc].positive:
            values["settled_in_rise"], values["settled_in_fall"] = 3.3, 0.0
        values.update((figures or {}).get(key, {}))
        lines.append("scrl point {} {} {} ".format(*key) + " ".join(f"{values[name]:.6e}" for name in POINT_FIGURES))
    for number, vector in enumerate(logic.vectors(cell.inputs)):
        level = 3.3 if cell.functions["Y"](dict(vector)) else 0.0
        power, forced = (leakage or {}).get(number, (1e-12, None))
        level = level if forced is None else forced
        lines.append(f"scrl leakage {number} {power:.6e} {level:.6e}")
    lines.append("scrl done")
    return "\n".join(lines) + "\n", arcs, points


def test_complete_output_is_read():
    cell = three_input_cell()
    text, arcs, points = printed(cell)
    output = ngspice.parse(text, points, 8, 1)
    assert len(output.points) == len(points) == 5 * 4
    assert output.leakage[7] == (1e-12, [0.0])


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("scrl point 0 0 0 1.000000e-10", "scrl point 0 0 0 nan"), "no number"),
    (lambda text: text.replace("scrl point 0 0 0 1.000000e-10 ", "scrl point 0 0 0 "), "lacks figures"),
    (lambda text: text.replace("scrl done\n", ""), "did not reach its end"),
    (lambda text: text.replace("scrl leakage 3 ", "scrl leakage 9 "), "leakage was printed for states"),
    (lambda text: text + "scrl point 0 0 0 " + " ".join(["1"] * 10) + "\n", "printed twice"),
    (lambda text: text + "Error: measure  m0  trig(TARG) : out of interval\n", "ngspice reported"),
    (lambda text: text + "scrl something else\n", "unexpected line"),
    (lambda text: text.replace("scrl leakage 0 1.000000e-12 ", "scrl leakage 0 "), "leakage state lacks"),
])
def test_garbled_or_short_output_fails(change, message):
    cell = three_input_cell()
    text, arcs, points = printed(cell)
    with pytest.raises(ngspice.RunError, match=message):
        ngspice.parse(change(text), points, 8, 1)


def test_a_missing_point_fails():
    cell = three_input_cell()
    text, arcs, points = printed(cell, skip={(2, 1, 1)})
    with pytest.raises(ngspice.RunError, match=r"1 points were not printed, the first \(2, 1, 1\)"):
        ngspice.parse(text, points, 8, 1)


# TABLES
def test_pin_capacitance_is_the_largest_of_its_arcs_in_either_order():
    cell = three_input_cell()
    arcs, _ = deck.plan(cell, GRID)
    c_arcs = [number for number, arc in enumerate(arcs) if arc.pin == "C"]
    assert len(c_arcs) == 3
    for order in ((4e-15, 9e-15, 6e-15), (9e-15, 4e-15, 6e-15), (6e-15, 4e-15, 9e-15)):
        figures = {(number, 1, 0): {"charge_in_rise": -charge * 3.3, "charge_in_fall": charge * 3.3 / 2}
                   for number, charge in zip(c_arcs, order)}
        text, arcs, points = printed(cell, figures)
        result = tables.build(cell, CORNER, GRID, arcs, points, ngspice.parse(text, points, 8, 1), ABSTOL)
        rise, fall = result.capacitance["C"]
        assert rise == pytest.approx(0.009) and fall == pytest.approx(0.0045)


def test_rise_and_fall_land_by_the_arc_sense():
    cell = three_input_cell()
    figures = {(0, 0, 0): {"delay_in_rise": 3e-10, "delay_in_fall": 1e-10, "slew_in_rise": 4e-10, "slew_in_fall": 2e-10}}
    text, arcs, points = printed(cell, figures)
    result = tables.build(cell, CORNER, GRID, arcs, points, ngspice.parse(text, points, 8, 1), ABSTOL)
    first = result.arcs[0]
    assert first.arc.sense == "negative_unate"
    # An input that rises makes the output fall.
    assert first.cell_fall[0][0] == pytest.approx(0.3) and first.fall_transition[0][0] == pytest.approx(0.4)
    assert first.cell_rise[0][0] == pytest.approx(0.1) and first.rise_transition[0][0] == pytest.approx(0.2)


def test_output_energy_drops_the_load_and_the_leakage():
    cell = three_input_cell()
    figures = {(0, 0, 1): {"energy_in_rise": 5e-15, "energy_in_fall": 300e-15}}
    text, arcs, points = printed(cell, figures, leakage={number: (1e-9, None) for number in range(8)})
    output = ngspice.parse(text, points, 8, 1)
    result = tables.build(cell, CORNER, GRID, arcs, points, output, ABSTOL)
    point = next(point for point in points if (point.arc, point.slew, point.load) == (0, 0, 1))
    hold_rise = (point.fall_at - point.rise_at) * 1e-9
    hold_fall = (point.end - point.fall_at) * 1e-9
    load_energy = 0.02e-12 * 3.3 ** 2
    assert result.arcs[0].rise_power[0][1] == pytest.approx((300e-15 - 1e-9 * hold_fall - load_energy) / 1e-12)
    assert result.arcs[0].fall_power[0][1] == pytest.approx((5e-15 - 1e-9 * hold_rise) / 1e-12)


def test_an_output_that_does_not_settle_or_does_not_follow_its_function_fails():
    cell = three_input_cell()
    text, arcs, points = printed(cell, {(1, 1, 1): {"settled_in_fall": 3.3 * 0.985}})
    with pytest.raises(ngspice.RunError, match="did not settle"):
        tables.build(cell, CORNER, GRID, arcs, points, ngspice.parse(text, points, 8, 1), ABSTOL)
    text, arcs, points = printed(cell, {(1, 1, 1): {"settled_in_fall": 3.3 * 0.995}})
    tables.build(cell, CORNER, GRID, arcs, points, ngspice.parse(text, points, 8, 1), ABSTOL)
    text, arcs, points = printed(cell, leakage={5: (1e-12, 0.34)})
    with pytest.raises(ngspice.RunError, match="Y sits at 0.34 V with A&!B&C"):
        tables.build(cell, CORNER, GRID, arcs, points, ngspice.parse(text, points, 8, 1), ABSTOL)
    text, arcs, points = printed(cell, leakage={5: (1e-12, 0.32)})
    tables.build(cell, CORNER, GRID, arcs, points, ngspice.parse(text, points, 8, 1), ABSTOL)


# CELLS WITH NO INPUTS
TIE_PORTS = (("HI", "O"), ("LO", "O"), ("PC_P", "P"), ("PC_N", "G"), ("VNW", "P"), ("VSUB", "G"))
RESOLUTION = ABSTOL * 6.6   # abstol on the currents of PC_P and VNW, at 3.3 V


def tie_cell() -> setup.Cell:
    return setup.Cell("tie", TIE_PORTS, {"HI": logic.parse("1"), "LO": logic.parse("0")}, 7.8144)


def tie_output(line: str = "scrl leakage 0 2.000000e-12 3.300000e+00 0.000000e+00") -> str:
    return f"Circuit: tie\n{line}\nscrl done\n"


def tie_tables(text: str, abstol: float = ABSTOL) -> tables.CellTables:
    cell = tie_cell()
    arcs, points = deck.plan(cell, GRID)
    return tables.build(cell, CORNER, GRID, arcs, points, ngspice.parse(text, points, 1, 2), abstol)


def test_a_cell_with_no_inputs_is_only_held_at_its_operating_point():
    assert logic.arcs(tie_cell().functions, []) == []
    assert logic.vectors([]) == [()]
    text, arcs, points = deck.write(tie_cell(), CORNER, GRID, Path("tie.spice"), header="", options="")
    assert (arcs, points) == ([], [])
    assert "tran " not in text and "alter " not in text and "v_HI" not in text
    assert text.count("\nop\n") == 1
    assert "echo scrl leakage 0 $&p_supply $&o_HI $&o_LO" in text


def test_a_cell_with_no_inputs_gives_output_pins_with_functions_and_no_arcs(tmp_path):
    result = tie_tables(tie_output())
    assert result.arcs == [] and result.capacitance == {} and result.leakage == [("", pytest.approx(2.0))]
    library = tmp_path / "tie.lib"
    library.write_text('library ("one") {\n' + liberty.cell_group(result, GRID) + "}\n")
    (cell,) = read_liberty(library).find("cell", "tie")
    assert float(cell.attributes["area"]) == pytest.approx(7.8144)
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(2.0)
    assert not cell.find("leakage_power")
    assert [(pin.args[0], pin.attributes["direction"], pin.attributes["function"]) for pin in cell.find("pin")] == \
        [("HI", "output", "1"), ("LO", "output", "0")]
    for pin in cell.find("pin"):
        assert not pin.find("timing") and not pin.find("internal_power")
        assert (pin.attributes["related_power_pin"], pin.attributes["related_ground_pin"]) == ("PC_P", "PC_N")


@pytest.mark.parametrize("line, message", [
    ("scrl leakage 0 2.000000e-12 3.300000e+00", "leakage state lacks figures"),
    ("scrl leakage 0 2.000000e-12 3.300000e+00 nan", "no number"),
    ("scrl leakage 1 2.000000e-12 3.300000e+00 0.000000e+00", r"leakage was printed for states \[1\] of 1"),
    ("", r"leakage was printed for states \[\] of 1"),
])
def test_a_cell_with_no_inputs_fails_on_garbled_or_missing_leakage(line, message):
    with pytest.raises(ngspice.RunError, match=message):
        tie_tables(tie_output(line))


@pytest.mark.parametrize("off, near, message", [
    ("2.900000e+00 0.000000e+00", "3.000000e+00 0.000000e+00", "HI sits at 2.9 V with no input, not at 3.3 V"),
    ("3.300000e+00 3.400000e-01", "3.300000e+00 3.200000e-01", "LO sits at 0.34 V with no input, not at 0 V"),
])
def test_a_tied_output_off_its_level_fails(off, near, message):
    with pytest.raises(ngspice.RunError, match=message):
        tie_tables(tie_output(f"scrl leakage 0 2.000000e-12 {off}"))
    tie_tables(tie_output(f"scrl leakage 0 2.000000e-12 {near}"))


# LEAKAGE UNDER THE RESOLUTION
@pytest.mark.parametrize("share, written", [(1.01, 1.01), (0.99, 1.0), (-0.99, 1.0), (0.0, 1.0)])
def test_leakage_within_the_resolution_is_written_as_the_resolution(share, written):
    power = share * RESOLUTION
    result = tie_tables(tie_output(f"scrl leakage 0 {power:.6e} 3.300000e+00 0.000000e+00"))
    assert result.leakage[0][1] == pytest.approx(written * RESOLUTION / 1e-12)


def test_leakage_further_below_zero_than_the_resolution_fails():
    power = -1.01 * RESOLUTION
    with pytest.raises(ngspice.RunError, match="give back 6.67e-15 W with no input, more than the 6.6e-15 W"):
        tie_tables(tie_output(f"scrl leakage 0 {power:.6e} 3.300000e+00 0.000000e+00"))
    # A tighter abstol resolves the same reading.
    with pytest.raises(ngspice.RunError, match="give back"):
        tie_tables(tie_output(f"scrl leakage 0 {-0.5 * RESOLUTION:.6e} 3.300000e+00 0.000000e+00"), ABSTOL / 10)


def test_resolution_counts_the_supplies_that_are_not_at_zero():
    assert tables.leakage_resolution(tie_cell(), 3.3, 1e-15) == pytest.approx(6.6e-15)
    assert tables.leakage_resolution(three_input_cell(), 1.8, 1e-12) == pytest.approx(3.6e-12)


# LIBERTY
def built_cell_file(tmp_path: Path, corner: setup.Corner = CORNER) -> Path:
    cell = three_input_cell()
    text, arcs, points = printed(cell)
    result = tables.build(cell, CORNER, GRID, arcs, points, ngspice.parse(text, points, 8, 1), ABSTOL)
    path = tmp_path / corner.label / "aoi.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(liberty.cell_file(result, corner, GRID))
    return path


def test_conditional_arcs_carry_when_and_sdf_cond(tmp_path):
    text = built_cell_file(tmp_path).read_text()
    assert text.count("timing ()") == 5
    assert text.count('when : "!A&!B";') == 2 and text.count('sdf_cond : "!A&!B";') == 1


def test_merge_refuses_other_corners_garbled_and_repeated_cells(tmp_path):
    good = built_cell_file(tmp_path)
    merged = liberty.merge(CORNER, GRID, [good])
    assert merged.startswith("/* Written by scrl.characterise") and 'library ("scrl__tt_027C_3v30")' in merged
    other = built_cell_file(tmp_path, setup.Corner("ss", "ss", 3.3, 125))
    with pytest.raises(liberty.LibertyError, match="not of corner tt_027C_3v30"):
        liberty.merge(CORNER, GRID, [other])
    cut = tmp_path / "cut.lib"
    cut.write_text(good.read_text()[:-3])
    with pytest.raises(liberty.LibertyError, match="not one whole cell group"):
        liberty.merge(CORNER, GRID, [cut])
    with pytest.raises(liberty.LibertyError, match="given twice"):
        liberty.merge(CORNER, GRID, [good, good])
    with pytest.raises(liberty.LibertyError, match="can't be read"):
        liberty.merge(CORNER, GRID, [tmp_path / "missing.lib"])
    with pytest.raises(liberty.LibertyError, match="no cell files"):
        liberty.merge(CORNER, GRID, [])


# COMMAND LINE
def test_command_line_refuses_unknown_cells_corners_and_empty_merges(tmp_path, capsys):
    from scrl.characterise.__main__ import main
    config = str(ROOT / "signoff" / "scrl.toml")
    assert main(["cells", "--config", config, "nokit_inv_1"]) == 2
    assert "unknown cell nokit_inv_1" in capsys.readouterr().err
    assert main(["cells", "--config", config, "--corner", "nokit"]) == 2
    assert "no corner named nokit" in capsys.readouterr().err
    assert main(["merge", "--config", config, "--corner", "tt", "--dir", str(tmp_path)]) == 2
    assert "no cell files" in capsys.readouterr().err


@pytest.mark.parametrize("options, message", [
    ("gmin=1e-15 reltol=1e-5", "sets no positive abstol"),
    ("gmin=1e-15 abstol=0", "sets no positive abstol"),
    ("gmin=1e-15 abstol=tiny", "option 'abstol=tiny' is not NAME=NUMBER"),
])
def test_command_line_refuses_a_configuration_without_abstol(tmp_path, capsys, options, message):
    from scrl.characterise.__main__ import main
    text = (ROOT / "signoff" / "scrl.toml").read_text()
    config = tmp_path / "scrl.toml"
    config.write_text(text.replace(re.search(r'^options = ".*"$', text, re.M).group(0), f'options = "{options}"')
                      .replace('include = "signoff/', f'include = "{ROOT}/signoff/'))
    assert main(["cells", "--config", str(config), "--corner", "tt", "--out", str(tmp_path / "lib"),
                 "scrl_tie_1"]) == 2
    assert message in capsys.readouterr().err
    assert not (tmp_path / "lib").exists()


def test_a_failed_job_fails_the_command_and_names_the_cell(tmp_path, capsys, monkeypatch):
    from scrl.characterise.__main__ import main
    monkeypatch.chdir(ROOT)
    status = main(["cells", "--corner", "tt", "--netlists", str(tmp_path), "--lef", "lef",
                   "--out", str(tmp_path / "lib"), "--runs", str(tmp_path / "runs"), "scrl_inv_1"])
    assert status == 1
    assert "FAIL scrl_inv_1 at tt: extracted netlist" in capsys.readouterr().out
    assert not (tmp_path / "lib").exists()
