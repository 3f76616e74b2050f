import shutil
from pathlib import Path

import pytest

from scrl import datasheet
from scrl.datasheet import Cycle, Row, lowest, read_runs

SOURCES = Path(__file__).parent / "cases" / "datasheet"


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    """The run folders of the cases, with the ngspice output named run.log as signoff names it."""
    folder = tmp_path_factory.mktemp("cases")
    shutil.copytree(SOURCES, folder, dirs_exist_ok=True)
    for text in folder.rglob("run.txt"):
        text.rename(text.with_name("run.log"))
    return folder


@pytest.fixture(scope="module")
def runs(cases):
    return [cases / "tt", cases / "ss"]


def row(level, e_last, node_mv=0.01, drift_pct=0.01, ramp=1e-8):
    return Row("tt", "scrl_inv_1", 1 - level, level, ramp, 1, 0.0, 1, e_last, node_mv, drift_pct)


def cycle(ramp, e1, e0, closed=True):
    return Cycle(ramp, row(1, e1, ramp=ramp), row(0, e0, ramp=ramp, node_mv=0.01 if closed else 0.5))


def write(tmp_path, *runs, name="make datasheet at 0123abc"):
    out, plot = tmp_path / "doc" / "datasheet.md", tmp_path / "doc" / "datasheet_energy.svg"
    arguments = ["--runs", *map(str, runs), "--out", str(out), "--plot", str(plot), "--run-name", name]
    return datasheet.main(arguments), out, plot


# MINIMUM


@pytest.mark.parametrize("energies", [(30e-18, 40e-18), (40e-18, 30e-18)])
def test_minimum_is_the_lower_of_two_closed_points_in_either_order(energies):
    cycles = [cycle(1e-9, 100e-18, 100e-18), cycle(1e-8, energies[0], 5e-18), cycle(1e-7, energies[1], 5e-18)]
    expected = 1e-8 if energies[0] < energies[1] else 1e-7
    assert lowest(cycles).ramp == expected


def test_a_lower_point_that_did_not_close_is_not_the_minimum():
    cycles = [cycle(1e-9, 60e-18, 60e-18), cycle(1e-8, 5e-18, 5e-18, closed=False), cycle(1e-7, 50e-18, 50e-18)]
    assert lowest(cycles).ramp == 1e-7
    assert lowest([cycle(1e-8, 5e-18, 5e-18, closed=False)]) is None


def test_drift_alone_refuses_a_point():
    assert not row(1, 1e-17, drift_pct=1.5).closed
    assert row(1, 1e-17, node_mv=0.1, drift_pct=1.0).closed


def test_minimum_of_the_fixture_skips_the_refused_ramp(runs):
    sweep = read_runs(runs).sweeps["recovery", "tt"]
    refused = next(item for item in sweep.cycles if item.ramp == 1e-7)
    assert not refused.closed and refused.energy < sweep.minimum.energy
    assert sweep.minimum.ramp == 1e-8
    assert sweep.minimum.energy == pytest.approx(55e-18)
    assert read_runs(runs).sweeps["recovery", "ss"].minimum.ramp == 1e-7


# SWEEP


def test_last_attempt_of_a_ramp_is_used(runs):
    sweep = read_runs(runs).sweeps["recovery", "tt"]
    retried = next(item for item in sweep.cycles if item.ramp == 1e-9)
    assert retried.one.attempt == 2
    assert retried.one.e_last == pytest.approx(1e-16)
    assert retried.closed


def test_lowered_gmin_and_noise_floor_rows_stay_out_of_the_sweep(runs):
    at_minimum = read_runs(runs).sweeps["recovery", "tt"].minimum
    assert at_minimum.one.e_last == pytest.approx(30e-18)
    assert at_minimum.zero.e_last == pytest.approx(25e-18)


def test_corner_comes_from_the_csv_and_the_run_folder_name(runs):
    found = read_runs(runs)
    assert found.corners == ["tt", "ss"]
    assert sorted(found.sweeps) == [("recovery", "ss"), ("recovery", "tt"), ("recovery_aoi21", "tt"),
                                    ("recovery_nand2", "ss")]
    assert list(found.static) == ["tt"]


def test_worst_vectors_come_from_run_log_or_the_most_rows(runs):
    found = read_runs(runs)
    assert found.sweeps["recovery_aoi21", "tt"].worst == {1: 1, 0: 2}
    assert found.sweeps["recovery_nand2", "ss"].worst == {1: 2, 0: 3}
    assert found.sweeps["recovery_aoi21", "tt"].minimum.energy == pytest.approx(110e-18)


# REFUSED INPUT


@pytest.mark.parametrize("folder, message", [
    ("absent", "does not exist"),
    ("garbled", "recovery.csv:3: 16 fields where the header has 24"),
    ("one_level", "holds no sweep point of output level 0"),
    ("no_csv", "holds no recovery.csv"),
])
def test_bad_run_folders_fail_with_a_message(tmp_path, capsys, folder, message, cases):
    code, out, plot = write(tmp_path, cases / folder)
    assert code == 1
    assert message in capsys.readouterr().err
    assert not out.exists() and not plot.exists()


def test_a_garbled_number_is_named(tmp_path, capsys, cases):
    run = tmp_path / "run" / "spec" / "recovery" / "tt"
    run.mkdir(parents=True)
    text = (cases / "one_level" / "spec" / "recovery" / "tt" / "recovery.csv").read_text()
    (run / "recovery.csv").write_text(text.replace("3e-17", "3e-1x"))
    assert write(tmp_path, tmp_path / "run")[0] == 1
    assert "e_last '3e-1x' is not a number" in capsys.readouterr().err


# DOCUMENT


def test_markdown_names_the_run_and_marks_missing_benches(tmp_path, runs):
    code, out, _ = write(tmp_path, *runs)
    assert code == 0
    text = out.read_text()
    assert text.splitlines()[0] == datasheet.GENERATED
    assert "`make datasheet at 0123abc`" in text
    assert "| scrl_nand2_1 | missing | missing | missing | missing |" in text
    assert "- recovery_nand2 at tt" in text and "- static at ss" in text
    assert "| 100 | 18.0 (refused) |" in text
    assert "| scrl_inv_1 | 10.0 | 30.0 | 25.0 | 55.0 |" in text
    assert "| sky130_fd_sc_hd__inv_1 FO1 cycle over scrl_inv_1 minimum (x) | 254 | missing |" in text
    assert "](datasheet_energy.svg)" in text


def test_svg_is_the_same_on_every_run(tmp_path, runs):
    first = write(tmp_path / "first", *runs)
    second = write(tmp_path / "second", *runs)
    assert first[0] == second[0] == 0
    assert first[2].read_bytes() == second[2].read_bytes()
    assert first[1].read_text() == second[1].read_text()
