import re
import shutil
import tomllib
from pathlib import Path

import pytest

from scrl import datasheet
from scrl.datasheet import Cycle, Row, lowest, read_runs

ROOT = Path(__file__).parent.parent
SOURCES = ROOT / "tests" / "cases" / "datasheet"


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


# COMMITTED CANDIDATES

SCREENED = SOURCES / "tt" / "spec" / "recovery_aoi21" / "tt_perdecade_5.0"


def screened_run(tmp_path, records):
    """The fixture's aoi21 run, as a full screen would leave it, with these records in its run.log."""
    run = tmp_path / "run" / "spec" / "recovery_aoi21" / "tt_fullscreen_1.0_perdecade_5.0"
    shutil.copytree(SCREENED, run)
    (run / "run.txt").unlink()
    (run / "run.log").write_text("\n".join(["@settings cell=scrl_aoi21_1 per_decade=5", *records]) + "\n")
    return tmp_path / "run"


def candidates(level, *vectors):
    return [f"@candidate cell=scrl_aoi21_1 level={level} vector={vector}" for vector in vectors]


def worst(level1, level0, screen="full"):
    return f"@worst cell=scrl_aoi21_1 level1={level1} level0={level0} screen={screen}"


def test_worst_vector_outside_the_committed_candidates_fails(tmp_path, capsys):
    folder = screened_run(tmp_path, candidates(1, 0) + candidates(0, 2, 3) + [worst(1, 2)])
    code, out, plot = write(tmp_path, folder)
    assert code == 1
    err = capsys.readouterr().err
    assert "recovery_aoi21 at tt: the worst vector of level 1 is 1, and the deck commits 0 for that level" in err
    assert "level 0" not in err
    assert not out.exists() and not plot.exists()


@pytest.mark.parametrize("listed", [(0, 1), (1, 0)])
@pytest.mark.parametrize("found", [0, 1])
def test_either_of_two_committed_candidates_in_either_order_passes(tmp_path, capsys, listed, found):
    folder = screened_run(tmp_path, candidates(1, *listed) + candidates(0, 2) + [worst(found, 2)])
    code, out, _ = write(tmp_path, folder)
    assert code == 0, capsys.readouterr().err
    assert f"recovery_aoi21 at tt: worst vector {found} at level 1 and 2 at level 0" in capsys.readouterr().out
    assert f"| scrl_aoi21_1 | tt | {found} | 2 | {', '.join(map(str, listed))} | 2 |" in out.read_text()


@pytest.mark.parametrize("record, message", [
    (None, "lists committed candidates and holds no @worst record"),
    ("@worst cell=scrl_aoi21_1 level1=1 screen=full", "@worst needs whole numbers level1 and level0"),
    ("@worst cell=scrl_aoi21_1 level1=1 level0=2x screen=full", "@worst needs whole numbers level1 and level0"),
    (worst(1, 2, screen="candidates"), "the screen was candidates, not full"),
    ("@worst cell=scrl_aoi21_1 level1=1 level0=2", "the screen was not named, not full"),
])
def test_missing_or_garbled_worst_record_fails(tmp_path, capsys, record, message):
    folder = screened_run(tmp_path, candidates(1, 1) + candidates(0, 2) + ([record] if record else []))
    code, out, _ = write(tmp_path, folder)
    assert code == 1
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_garbled_candidate_record_fails(tmp_path, capsys):
    folder = screened_run(tmp_path, ["@candidate cell=scrl_aoi21_1 level=1 vector=one", worst(1, 2)])
    assert write(tmp_path, folder)[0] == 1
    assert "@candidate needs whole numbers level and vector" in capsys.readouterr().err


def test_deck_without_candidates_is_not_checked(tmp_path, capsys):
    folder = screened_run(tmp_path, [worst(1, 2)])
    assert write(tmp_path, folder)[0] == 0
    assert "| scrl_aoi21_1 | tt | 1 | 2 | none | none |" in (tmp_path / "doc" / "datasheet.md").read_text()


# BENCHES


def test_every_recovery_bench_is_in_the_map_the_makefile_and_the_configuration():
    configured = tomllib.loads((ROOT / "signoff" / "scrl.toml").read_text())
    decks = {bench["name"]: ROOT / bench["deck"] for bench in configured["bench"]
             if bench["deck"].startswith("benches/recovery")}
    makefile = (ROOT / "Makefile").read_text().replace("\\\n", " ")
    listed = re.search(r"^RECOVERY_BENCHES\s*:=(.*)$", makefile, re.M).group(1).split()
    assert sorted(decks) == sorted(datasheet.RECOVERY) == sorted(listed)
    rows = {row["name"]: {key: value for key, value in row.items() if key != "name"} for row in configured["spec"]}
    for bench, deck in decks.items():
        cell = datasheet.RECOVERY[bench]
        assert f"set cellname = {cell}\n" in deck.read_text()
        assert re.search(rf"^xd .* {cell}$", deck.read_text(), re.M)
        if bench == "recovery":
            continue
        suffix = bench.removeprefix("recovery_")
        for name in ("swing_high", "swing_low", "null_residual", "cycle_closure", "gmin_independence", "triode_slope"):
            reference = dict(rows[f"{name}_nand2"], figure=rows[f"{name}_nand2"]["figure"].replace("nand2", suffix))
            assert rows[f"{name}_{suffix}"] == reference
