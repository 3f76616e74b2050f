import re
import tomllib
from pathlib import Path

import pytest

from scrl.cells import LEGAL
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
    (lambda text: "scrl retry 0 0\n" + text, "retry line lacks its point"),
    (lambda text: "scrl retry 0 0 x\n" + text, "no number"),
    (lambda text: "scrl retry 0 0 1\nscrl retry 0 0 1\n" + text, "retried twice"),
])
def test_garbled_or_short_output_fails(change, message):
    cell = three_input_cell()
    text, arcs, points = printed(cell)
    with pytest.raises(ngspice.RunError, match=message):
        ngspice.parse(change(text), points, 8, 1)


def test_a_point_run_twice_is_read_and_named():
    cell = three_input_cell()
    text, arcs, points = printed(cell)
    assert ngspice.parse(text, points, 8, 1).retries == []
    output = ngspice.parse("scrl retry 2 1 0\n" + text, points, 8, 1)
    assert output.retries == [(2, 1, 0)]
    assert len(output.points) == len(points)


def test_every_transient_of_the_deck_is_followed_by_its_rerun_with_half_the_print_step():
    cell = three_input_cell()
    text, arcs, points = deck.write(cell, CORNER, GRID, Path("three.spice"), header="", options="")
    lines = text.splitlines()
    trans = [number for number, line in enumerate(lines) if line.startswith("tran ")]
    assert len(trans) == 2 * len(points)
    for first, second in zip(trans[::2], trans[1::2]):
        assert second - first == 5
        _, step, stop, _, ceiling = lines[first].split()
        _, half, stop_again, _, ceiling_again = lines[second].split()
        assert (stop_again, ceiling_again) == (stop, ceiling)
        assert float(half[:-1]) == pytest.approx(float(step[:-1]) / 2, rel=1e-5)
        assert lines[first + 1] == "let t_last = time[length(time) - 1]"
        # The rerun starts below the stop time, within a thousandth of it
        threshold = float(lines[first + 2].split("<")[1].strip())
        assert threshold == pytest.approx(float(stop[:-1]) * 1e-9 * (1 - 1e-3), rel=1e-5)
        assert lines[first + 3].startswith("echo scrl retry ")
        assert lines[second + 1] == "end"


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


# DUAL-RAIL INPUTS
SUPPLIES = (("PC_P", "P"), ("PC_N", "G"), ("VNW", "P"), ("VSUB", "G"))
DUAL_PORTS = (("A", "I"), ("A_N", "I"), ("B", "I"), ("B_N", "I"), ("Y", "O"), ("Y_N", "O")) + SUPPLIES
DUAL_LEGAL = "(A ^ A_N) & (B ^ B_N)"


def dual_rail_cell(ports=DUAL_PORTS, legal: str = DUAL_LEGAL) -> setup.Cell:
    inputs = [name for name, kind in ports if kind == "I"]
    functions = {"Y": logic.parse("!(A & B)"), "Y_N": logic.parse("!(A_N | B_N)")}
    return setup.Cell("nand2dr", ports, functions, 1.0, logic.legal(legal, inputs))


def dual_rail_printed(cell: setup.Cell, figures=None, leakage=None) -> tuple[str, list, list]:
    """ngspice's output for the dual-rail deck: settled outputs and each legal state at its function."""
    arcs, points = deck.plan(cell, GRID)
    lines = []
    for point in points:
        key = (point.arc, point.slew, point.load)
        values = dict(zip(POINT_FIGURES, [1e-10, 5e-11, 1.2e-10, 6e-11, 1e-14, 2e-14, -1e-14, 1e-14, 0.0, 3.3]))
        values.update((figures or {}).get(key, {}))
        lines.append("scrl point {} {} {} ".format(*key) + " ".join(f"{values[name]:.6e}" for name in POINT_FIGURES))
    for number, vector in enumerate(cell.states):
        levels = " ".join(f"{3.3 if cell.functions[port](dict(vector)) else 0.0:.6e}" for port in cell.outputs)
        power = (leakage or {}).get(number, 1e-12)
        lines.append(f"scrl leakage {number} {power:.6e} {levels}")
    lines.append("scrl done")
    return "\n".join(lines) + "\n", arcs, points


@pytest.mark.parametrize("order, legal", [
    (("A", "A_N", "B", "B_N"), "(A ^ A_N) & (B ^ B_N)"),
    (("A_N", "A", "B_N", "B"), "(B_N ^ B) & (A_N ^ A)"),
    (("B_N", "A", "B", "A_N"), "(A | A_N) & !(A & A_N) & (B' ^ B_N')"),
])
def test_dual_rail_arcs_switch_each_pin_with_its_partner(order, legal):
    ports = tuple((name, "I") for name in order) + (("Y", "O"), ("Y_N", "O")) + SUPPLIES
    cell = dual_rail_cell(ports, legal)
    assert dict(cell.legal.partners) == {"A": "A_N", "A_N": "A", "B": "B_N", "B_N": "B"}
    assert len(cell.states) == 4

    found = logic.arcs(cell.functions, cell.inputs, cell.legal)
    summary = {(arc.pin, arc.output): (arc.partner, dict(arc.side), arc.sense, arc.when) for arc in found}
    assert len(found) == len(summary) == 4
    assert summary == {
        ("A", "Y"): ("A_N", {"B": True, "B_N": False}, "negative_unate", ""),
        ("B", "Y"): ("B_N", {"A": True, "A_N": False}, "negative_unate", ""),
        ("A_N", "Y_N"): ("A", {"B": True, "B_N": False}, "negative_unate", ""),
        ("B_N", "Y_N"): ("B", {"A": True, "A_N": False}, "negative_unate", ""),
    }


def test_a_legal_side_state_that_is_one_of_several_gets_a_condition():
    # C is paired with nothing, so A reaches Y with C at either level.
    found = logic.arcs({"Y": logic.parse("!A")}, ["A", "A_N", "C"], logic.legal("A ^ A_N", ["A", "A_N", "C"]))
    assert [(arc.pin, arc.partner, arc.when) for arc in found] == [("A", "A_N", "!C"), ("A", "A_N", "C")]


def pwl(text: str, arc: int, port: str) -> str:
    section = text.split(f"* arc {arc} point 0 0\n")[1].split("* arc")[0]
    return re.search(rf"^alter @v_{port}\[pwl\] = \[ (.*) \]$", section, re.M).group(1)


def test_the_partner_switches_the_other_way_and_every_other_input_is_held_legal():
    cell = dual_rail_cell()
    text, found, points = deck.write(cell, CORNER, GRID, Path("nand2dr.spice"), header="", options="")
    by_arc = {(arc.pin, arc.output): number for number, arc in enumerate(found)}
    point = next(point for point in points if (point.arc, point.slew, point.load) == (0, 0, 0))
    times = [f"{value:.6g}n" for value in (point.rise_at, point.rise_at + point.ramp, point.fall_at,
                                           point.fall_at + point.ramp)]

    a_to_y = by_arc[("A", "Y")]
    assert pwl(text, a_to_y, "A") == f"0 0 {times[0]} 0 {times[1]} 3.3 {times[2]} 3.3 {times[3]} 0"
    assert pwl(text, a_to_y, "A_N") == f"0 3.3 {times[0]} 3.3 {times[1]} 0 {times[2]} 0 {times[3]} 3.3"
    assert (pwl(text, a_to_y, "B"), pwl(text, a_to_y, "B_N")) == ("0 3.3 1 3.3", "0 0 1 0")

    # B is held high for A_N to reach Y_N, where a missing side input would sit at 0 with B_N.
    a_n_to_y_n = by_arc[("A_N", "Y_N")]
    assert pwl(text, a_n_to_y_n, "A_N") == f"0 0 {times[0]} 0 {times[1]} 3.3 {times[2]} 3.3 {times[3]} 0"
    assert pwl(text, a_n_to_y_n, "A") == f"0 3.3 {times[0]} 3.3 {times[1]} 0 {times[2]} 0 {times[3]} 3.3"
    assert (pwl(text, a_n_to_y_n, "B"), pwl(text, a_n_to_y_n, "B_N")) == ("0 3.3 1 3.3", "0 0 1 0")
    assert "meas tran m6 integ i(v_A_N)" in text.split(f"* arc {a_n_to_y_n} point 0 0\n")[1].split("* arc")[0]


def test_dual_rail_leakage_holds_the_legal_states_only(tmp_path):
    cell = dual_rail_cell()
    text, arcs, points = deck.write(cell, CORNER, GRID, Path("nand2dr.spice"), header="", options="")
    leakage = text.split("* LEAKAGE\n")[1]
    assert re.findall(r"echo scrl leakage (\d+)", leakage) == ["0", "1", "2", "3"]
    held = [re.findall(r"alter @v_(\w+)\[pwl\] = \[ 0 (\S+) 1 \S+ \]", part) for part in leakage.split("\nop\n")[:4]]
    assert [dict(levels) for levels in held] == [
        {"A": "0", "A_N": "3.3", "B": "0", "B_N": "3.3"}, {"A": "0", "A_N": "3.3", "B": "3.3", "B_N": "0"},
        {"A": "3.3", "A_N": "0", "B": "0", "B_N": "3.3"}, {"A": "3.3", "A_N": "0", "B": "3.3", "B_N": "0"}]

    # Each arc's energy drops the leakage of its own legal states, told apart by their powers.
    printed_text, arcs, points = dual_rail_printed(cell, {(0, 0, 0): {"energy_in_rise": 50e-15}},
                                                   leakage={number: (number + 1) * 1e-9 for number in range(4)})
    output = ngspice.parse(printed_text, points, len(cell.states), 2)
    result = tables.build(cell, CORNER, GRID, arcs, points, output, ABSTOL)
    assert [when for when, _ in result.leakage] == ["!A&A_N&!B&B_N", "!A&A_N&B&!B_N", "A&!A_N&!B&B_N",
                                                    "A&!A_N&B&!B_N"]
    assert (arcs[0].pin, arcs[0].positive) == ("A", False)
    point = next(point for point in points if (point.arc, point.slew, point.load) == (0, 0, 0))
    hold_rise = (point.fall_at - point.rise_at) * 1e-9
    assert result.arcs[0].fall_power[0][0] == pytest.approx((50e-15 - 4e-9 * hold_rise) / 1e-12)

    path = tmp_path / "nand2dr.lib"
    path.write_text('library ("one") {\n' + liberty.cell_group(result, GRID) + "}\n")
    (group,) = read_liberty(path).find("cell", "nand2dr")
    assert [item.attributes["when"] for item in group.find("leakage_power")] == [when for when, _ in result.leakage]
    assert float(group.attributes["cell_leakage_power"]) == pytest.approx(2500.0)
    for pin in group.find("pin"):
        for arc in pin.find("timing") + pin.find("internal_power"):
            assert "when" not in arc.attributes and "sdf_cond" not in arc.attributes
    assert sorted(pin.args[0] for pin in group.find("pin") if pin.attributes["direction"] == "input") == \
        ["A", "A_N", "B", "B_N"]


def test_dual_rail_output_must_give_the_legal_states_only():
    cell = dual_rail_cell()
    text, arcs, points = dual_rail_printed(cell)
    with pytest.raises(ngspice.RunError, match=r"leakage was printed for states \[0, 1, 2, 3\] of 16"):
        ngspice.parse(text, points, 16, 2)


@pytest.mark.parametrize("legal, message", [
    ("(A ^ A_N) & (B ^", "legal: function .* ends early"),
    ("(A ^ A_N) & (B $ B_N)", "legal: function .* can't read"),
    ("(A ^ A_N) & (B ^ C_N)", "legal .* names C_N, which is no input"),
    ("(A ^ A_N) & (Y ^ B_N)", "legal .* names Y, which is no input"),
])
def test_a_garbled_legal_function_or_one_naming_no_input_is_refused(legal, message):
    # The legal function is read before the LEF, so none is needed here.
    with pytest.raises(setup.SetupError, match=f"scrl_nand2dr_1: {message}"):
        setup.cell("scrl_nand2dr_1", {"Y": "!(A & B)", "Y_N": "!(A_N | B_N)"}, ROOT / "cells" / "scrl_nand2dr_1.cdl",
                   ROOT / "lef" / "missing.lef", legal)


@pytest.mark.parametrize("legal, message", [
    ("0", "allows no input state"),
    ("A & !A_N & (B ^ B_N)", "A, A_N can't switch, with a partner or alone, without leaving the legal states"),
    ("A ^ A_N ^ B ^ B_N", "A, A_N, B, B_N can't switch"),
    ("(A ^ A_N) & (B ^ B_N) & (A ^ B)", "makes A the complement of each of A_N, B"),
    ("(A & A_N) ^ (B & B_N)", "A&A_N&!B&!B_N can't be reached from !A&!A_N&B&B_N by switching pins with their partners"),
])
def test_legal_states_that_a_partner_switch_cannot_reach_are_refused(legal, message):
    with pytest.raises(logic.FunctionError, match=re.escape(message)):
        logic.legal(legal, ["A", "A_N", "B", "B_N"])


def test_inputs_without_a_partner_switch_alone_between_legal_states():
    # No input has a partner, and a side state counts where the switch starts and ends in a legal state.
    allowed = logic.legal("!(B & C)", ["B", "C", "D"])
    assert allowed.partners == () and len(allowed.states) == 6
    found = logic.arcs({"Y": logic.parse("!(B | D)")}, ["B", "C", "D"], allowed)
    assert [(arc.pin, arc.partner, arc.when) for arc in found] == [("B", "", ""), ("D", "", "!B&!C"), ("D", "", "!B&C")]


def test_the_legal_functions_match_the_sign_off_configuration():
    config = tomllib.loads((ROOT / "signoff" / "scrl.toml").read_text())
    entries = list(config.get("cell", []))
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        entries += tomllib.loads((ROOT / name).read_text()).get("cell", [])
    assert "legal" not in config.get("library", {})
    assert {entry["name"]: entry["legal"] for entry in entries if "legal" in entry} == LEGAL


def test_the_command_line_hands_the_legal_function_to_the_cell(tmp_path, capsys, monkeypatch):
    from scrl.characterise import __main__ as command
    lef = tmp_path / "lef"
    lef.mkdir()
    (lef / "scrl_nand2dr_1.lef").write_text((ROOT / "lef" / "scrl_nand2_1.lef").read_text()
                                            .replace("scrl_nand2_1", "scrl_nand2dr_1"))
    seen = []

    def characterise(cell, *args, **kwargs):
        seen.append(cell)
        raise command.JobError(f"{cell.name}: stopped by the test")

    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(command, "characterise", characterise)
    assert command.main(["cells", "--corner", "tt", "--lef", str(lef), "--out", str(tmp_path / "lib"),
                         "scrl_nand2dr_1"]) == 1
    assert "FAIL scrl_nand2dr_1: stopped by the test" in capsys.readouterr().out
    (cell,) = seen
    assert cell.legal is not None and len(cell.states) == 4 and len(deck.plan(cell, GRID)[0]) == 4
