import itertools
import os
from pathlib import Path

import pytest

from scrl import libtable
from scrl.cells import FUNCTIONS, LEGAL
from scrl.characterise.logic import parse
from scrl.libread import read_liberty

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
SMALL = CASES / "libtable_tt.lib"
SMALL_SLOW = CASES / "libtable_ss.lib"
TYPICAL = ROOT / "lib" / "scrl__tt_027C_3v30.lib"
SLOW = ROOT / "lib" / "scrl__ss_125C_3v30.lib"


def run(capsys, *argv: str) -> tuple[int, str, str]:
    code = libtable.main([str(arg) for arg in argv])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def row(table: str, *leading: str) -> list[str]:
    for line in table.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if cells[:len(leading)] == list(leading):
            return cells
    raise AssertionError(f"no row {leading} in\n{table}")


# INTERPOLATION
def test_interpolation_between_entries_against_a_hand_calculation():
    # Slew 0.2 ns is half way from 0.1 to 0.3 ns, load 4 fF a third of the way from 1 to 10 fF.
    # Rise: row 0.1 ns gives 0.10 + (0.40 - 0.10) / 3 = 0.2000, row 0.3 ns 0.20 + (0.70 - 0.20) / 3 = 0.3667,
    # and half way 0.28333 ns. With the two fractions swapped it would be 0.31667 ns.
    # The fall table is twice the rise and written with the load as its first index.
    library = libtable.read_library(SMALL)
    (arc,) = libtable.arcs(library, "scrl_inv_1", 0.2, 4.0)
    assert arc.rise.ps == pytest.approx(283.333, abs=0.001)
    assert arc.fall.ps == pytest.approx(566.667, abs=0.001)
    assert arc.rise.edges == arc.fall.edges == ()


def test_units_in_ps_and_ff_are_scaled():
    library = libtable.read_library(SMALL_SLOW)
    (arc,) = libtable.arcs(library, "scrl_inv_1", 0.2, 4.0)
    assert (arc.rise.ps, arc.fall.ps) == (pytest.approx(250.0), pytest.approx(350.0))


@pytest.mark.parametrize("slew, load", [(1.0001, 4.0), (0.0999, 4.0), (0.2, 50.01), (0.2, 0.999)])
def test_a_point_just_outside_the_table_fails(slew, load):
    library = libtable.read_library(SMALL)
    with pytest.raises(libtable.TableError, match="outside the table"):
        libtable.arcs(library, "scrl_inv_1", slew, load)


def test_a_point_on_the_last_entry_is_read_and_noted():
    library = libtable.read_library(SMALL)
    (arc,) = libtable.arcs(library, "scrl_inv_1", 1.0, 50.0)
    assert arc.rise.ps == pytest.approx(3000.0)
    assert arc.fall.ps == pytest.approx(6000.0)
    assert arc.rise.edges == ("the input transition of 1 ns is the last entry of the table",
                              "the load of 50 fF is the last entry of the table")


def test_a_load_past_the_table_fails_the_command(capsys):
    code, out, err = run(capsys, "drive", "--tt", SMALL, "--ss", SMALL_SLOW, "--loads", "50.01",
                         "--require", "scrl_inv_1")
    assert code == 2 and out == ""
    assert "the load of 50.01 fF lies outside the table (1 to 50 fF)" in err


# WORST ARC
@pytest.mark.parametrize("cell", ["pick_ab", "pick_ba"])
def test_the_worst_arc_is_picked_in_either_order(cell):
    library = libtable.read_library(SMALL)
    found = libtable.arcs(library, cell, 0.2, 4.0)
    rise, fall = libtable.worst(found, "rise"), libtable.worst(found, "fall")
    assert (rise.related, rise.rise.ps) == ("A", pytest.approx(500.0))
    assert (fall.related, fall.when, fall.fall.ps) == ("B", "A", pytest.approx(600.0))
    notes = libtable.Notes("test")
    entries = libtable._side(library, cell, 0.2, 4.0, notes)
    assert [entry.text for entry in entries] == ["1", "500.0 (A)", "600.0 (B when A)"]


def test_a_cell_without_inputs_has_no_arc_and_says_so():
    library = libtable.read_library(SMALL)
    notes = libtable.Notes("test")
    assert libtable.arcs(library, "tie", 0.2, 4.0) == []
    entries = libtable._side(library, "tie", 0.2, 4.0, notes)
    assert [entry.text for entry in entries] == ["2", "no arc[^test1]", "no arc[^test1]"]
    assert [entry.value for entry in entries] == [2.0, None, None]
    assert notes.lines() == ["[^test1]: tie has no input pin and so no timing arc."]


def test_a_cell_with_inputs_and_no_arc_fails():
    library = libtable.read_library(SMALL)
    with pytest.raises(libtable.TableError, match="no_arc has inputs and no combinational arc"):
        libtable.arcs(library, "no_arc", 0.2, 4.0)


def test_a_table_over_other_variables_fails():
    library = libtable.read_library(SMALL)
    with pytest.raises(libtable.TableError, match="not the input transition and load"):
        libtable.arcs(library, "by_length", 0.2, 4.0)


# DRIVE TABLE
def test_drive_table_gives_ratios_and_a_dash_for_a_missing_cell(capsys):
    code, out, err = run(capsys, "drive", "--tt", SMALL, "--ss", SMALL_SLOW, "--loads", "4",
                         "--require", "scrl_inv_1")
    assert code == 0, err
    assert row(out, "libtable_tt", "4", "scrl_inv_1")[3:] == ["283.3", "566.7", "1.00", "1.00"]
    assert row(out, "libtable_tt", "4", "scrl_inv_2")[3:] == ["100.0", "300.0", "0.35", "0.53"]
    assert row(out, "libtable_ss", "4", "scrl_inv_2")[3:] == ["\u2014[^drive2]"] * 4
    assert f"[^drive2]: scrl_inv_2 is not in {SMALL_SLOW}." in out


def test_drive_table_of_the_committed_libraries_reads_their_entries(capsys):
    code, out, err = run(capsys, "drive", "--tt", TYPICAL, "--ss", SLOW)
    assert code == 0, err
    for path in (TYPICAL, SLOW):
        library = read_liberty(path)
        (timing,) = library.find("cell", "scrl_inv_1")[0].find("pin", "Y")[0].find("timing")
        slews, loads, rise = timing.table("cell_rise")
        _, _, fall = timing.table("cell_fall")
        entries = row(out, library.args[0], "10", "scrl_inv_1")[3:5]
        assert entries == [f"{1e3 * table[slews.index(0.2)][loads.index(0.01)]:.1f}" for table in (rise, fall)]


# INPUTS THAT FAIL
def test_a_missing_file_fails(capsys):
    code, out, err = run(capsys, "drive", "--tt", CASES / "libtable_absent.lib", "--ss", SMALL_SLOW)
    assert code == 2 and out == ""
    assert "libtable_absent.lib can't be read" in err


def test_a_garbled_file_fails(capsys):
    code, out, err = run(capsys, "drive", "--tt", CASES / "libtable_garbled.lib", "--ss", SMALL_SLOW)
    assert code == 2 and out == ""
    assert "the file ends early" in err


def test_a_missing_table_fails(capsys):
    code, out, err = run(capsys, "drive", "--tt", CASES / "libtable_no_fall.lib", "--ss", SMALL_SLOW,
                         "--require", "scrl_inv_1")
    assert code == 2 and out == ""
    assert "scrl_inv_1, arc A to Y: timing [] has no cell_fall table" in err


def test_a_required_cell_in_neither_file_fails(capsys):
    code, out, err = run(capsys, "drive", "--tt", SMALL, "--ss", SMALL_SLOW, "--loads", "4")
    assert code == 2 and out == ""
    assert "scrl_nand2_1 is in none of" in err


def test_a_kit_cell_missing_from_the_kit_file_fails(capsys):
    code, out, err = run(capsys, "kit", "--tt", SMALL, "--kit", SMALL_SLOW, "--require", "scrl_inv_1")
    assert code == 2 and out == ""
    assert f"{SMALL_SLOW} has no cell sky130_fd_sc_hd__inv_1" in err


def test_the_kit_table_without_pdk_root_or_kit_fails(capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    code, out, err = run(capsys, "kit", "--tt", SMALL, "--require", "scrl_inv_1")
    assert code == 2 and out == ""
    assert "PDK_ROOT is not set" in err


def test_two_tables_of_one_kind_fail(tmp_path):
    text = SMALL_SLOW.read_text().replace('cell_fall ("slew_by_load")', 'cell_rise ("slew_by_load")')
    path = tmp_path / "two_rise.lib"
    path.write_text(text)
    with pytest.raises(libtable.TableError, match="2 cell_rise tables where one belongs"):
        libtable.arcs(libtable.read_library(path), "scrl_inv_1", 0.2, 4.0)


# THE KIT
def test_the_kit_liberty_is_read_in_place(capsys, monkeypatch):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must be set: the kit comparison reads the kit's Liberty there"
    kit = Path(os.environ["PDK_ROOT"]) / libtable.KIT
    assert kit.is_file(), f"{kit} is missing"
    assert not kit.resolve().is_relative_to(ROOT.resolve())

    monkeypatch.chdir(ROOT)
    code, out, err = run(capsys, "kit")
    assert code == 0, err

    # sky130_fd_sc_hd__inv_1 cell_rise between slews 0.122474 and 0.282311 ns and loads 9.52062 and 25.4232 fF
    across = (0.2 - 0.122474) / (0.282311 - 0.122474)
    down = (10 - 9.52062) / (25.4232 - 9.52062)
    rise = ((1 - across) * (1 - down) * 0.1211221 + (1 - across) * down * 0.2113354
            + across * (1 - down) * 0.1863159 + across * down * 0.2799442)
    assert f"{rise * 1e3:.1f}" == "155.5"
    cells = row(out, "scrl_inv_1", "sky130_fd_sc_hd__inv_1")
    assert cells[3] == "3.7536" and cells[6] == "155.5"
    assert row(out, "scrl_tie_1", "sky130_fd_sc_hd__conb_1")[6].startswith("no arc[^kit")
    assert "sky130_fd_sc_hd__conb_1 has no input pin and so no timing arc." in out
    assert row(out, "scrl_oai21_1", "sky130_fd_sc_hd__o21ai_1")[3] == "5.0048"
    assert row(out, "scrl_aoi22_1", "sky130_fd_sc_hd__a22oi_1")[3] == "7.5072"


@pytest.fixture(scope="module")
def kit() -> libtable.Library:
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must be set: the kit comparison reads the kit's Liberty there"
    return libtable.read_library(Path(os.environ["PDK_ROOT"]) / libtable.KIT)


@pytest.mark.parametrize("cell, kit_cell", [pair for pair in libtable.PAIRS if pair[0] not in libtable.KIT_OUTPUTS])
def test_each_kit_cell_has_the_function_of_our_cell(kit, cell, kit_cell):
    ours = {output: parse(text) for output, text in FUNCTIONS[cell].items()}
    pins = {pin.args[0]: pin.attributes for pin in kit.cells[kit_cell].find("pin")}
    inputs = sorted(name for name, attributes in pins.items() if attributes.get("direction") == "input")
    outputs = sorted(name for name, attributes in pins.items() if attributes.get("direction") == "output")
    assert outputs == sorted(ours)
    assert inputs == sorted(set().union(*(function.names for function in ours.values())))
    for values in itertools.product((False, True), repeat=len(inputs)):
        state = dict(zip(inputs, values))
        for output, function in ours.items():
            assert parse(pins[output]["function"])(state) == function(state), (output, state)


@pytest.mark.parametrize("cell", sorted(libtable.KIT_OUTPUTS))
def test_each_kit_pair_has_the_function_of_our_cell_on_legal_inputs(kit, cell):
    """Each of our outputs against its kit cell, whose inputs take our pins of the same name."""
    ours = {output: parse(text) for output, text in FUNCTIONS[cell].items()}
    legal = parse(LEGAL[cell])
    assert sorted(libtable.KIT_OUTPUTS[cell]) == sorted(ours)
    assert dict(libtable.PAIRS)[cell] == " + ".join(dict.fromkeys(name for name, _ in libtable.KIT_OUTPUTS[cell].values()))
    inputs = sorted(set().union(*(function.names for function in ours.values())) | legal.names)
    states = [dict(zip(inputs, values)) for values in itertools.product((False, True), repeat=len(inputs))]
    states = [state for state in states if legal(state)]
    assert len(states) == 4
    for output, (kit_cell, kit_output) in libtable.KIT_OUTPUTS[cell].items():
        pins = {pin.args[0]: pin.attributes for pin in kit.cells[kit_cell].find("pin")}
        for state in states:
            assert parse(pins[kit_output]["function"])(state) == ours[output](state), (output, state)


def test_a_kit_pair_sums_its_areas_and_takes_the_slowest_arc_of_both(kit):
    notes = libtable.Notes("kit")
    both = libtable._side(kit, "sky130_fd_sc_hd__nand2_1 + sky130_fd_sc_hd__and2_1", 0.2, 10.0, notes)
    nand = libtable._side(kit, "sky130_fd_sc_hd__nand2_1", 0.2, 10.0, notes)
    gate = libtable._side(kit, "sky130_fd_sc_hd__and2_1", 0.2, 10.0, notes)
    assert both[0].value == pytest.approx(nand[0].value + gate[0].value)
    for index in (1, 2):
        assert both[index].value == max(nand[index].value, gate[index].value)
    # The same pair the other way round picks the same arcs
    swapped = libtable._side(kit, "sky130_fd_sc_hd__and2_1 + sky130_fd_sc_hd__nand2_1", 0.2, 10.0, notes)
    assert [entry.value for entry in swapped] == [entry.value for entry in both]
    assert "sky130_fd_sc_hd__and2_1 A to X" in both[1].text or "sky130_fd_sc_hd__and2_1 B to X" in both[1].text


def test_a_kit_pair_with_a_cell_missing_from_the_kit_file_fails(capsys, kit, monkeypatch):
    monkeypatch.setattr(libtable, "PAIRS", (("scrl_nand2dr_1", "sky130_fd_sc_hd__nand2_1 + nokit_and2_1"),))
    with pytest.raises(libtable.TableError, match="has no cell nokit_and2_1"):
        libtable.kit_table(kit, kit, 0.2, 10.0)
