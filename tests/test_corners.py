import shutil
from pathlib import Path

import pytest

from scrl import corners, datasheet
from scrl.corners import CornersError, Miss, Row

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"

LIMITS = '''
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[spec]]
name = "swing_high"
figure = "recovery.swing_high_v"
min = 3.20
unit = "V"

[[spec]]
name = "null_residual"
figure = "recovery.null_residual_v"
max = 0.10
unit = "V"

[[spec]]
name = "triode_slope"
figure = "recovery.slope_error"
max = 0.15

[[spec]]
name = "saving"
figure = "recovery.saving_x"
min = 100
stretch = true
'''

NINE = '''include = "limits.toml"

[[corner]]
name = "ss_n40C"
process = "ss"
vdd = 3.3
temp = -40
'''


@pytest.fixture
def project(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "nine.toml").write_text(NINE)
    return tmp_path


def values(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line},V,layout\n" for line in lines))
    return path


def pending(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text("# open items\nscrl:spec:triode_slope   0.2 at tt\n" + text)
    return path


# CONFIGURATION


def test_rows_and_corners_come_through_the_include(project):
    rows = corners.read_rows(Path("nine.toml"))
    assert sorted(rows) == ["null_residual", "swing_high", "triode_slope"]
    assert rows["swing_high"].swing and rows["null_residual"].swing and not rows["triode_slope"].swing
    assert [corner.name for corner in corners.read_corners(Path("nine.toml"))] == ["tt", "ss_n40C"]


def test_a_configuration_that_is_missing_or_includes_itself_is_refused(project):
    with pytest.raises(CornersError, match="can't be read"):
        corners.read_rows(Path("absent.toml"))
    Path("loop.toml").write_text('include = "loop.toml"\n')
    with pytest.raises(CornersError, match="includes itself"):
        corners.read_rows(Path("loop.toml"))
    Path("bare.toml").write_text('[[spec]]\nname = "triode_slope"\nfigure = "recovery.slope_error"\nmax = 0.15\n')
    with pytest.raises(CornersError, match="no swing row"):
        corners.read_rows(Path("bare.toml"))


# MISSES


@pytest.mark.parametrize("value, missed", [(3.2, False), (3.199, True), (3.3, False)])
def test_lowest_one_is_held_to_its_minimum(value, missed):
    assert Row("swing_high", "recovery.swing_high_v", 3.2, None, "V").misses(value) is missed


@pytest.mark.parametrize("value, missed", [(0.1, False), (0.1001, True), (0.0, False)])
def test_null_residual_is_held_to_its_maximum(value, missed):
    assert Row("null_residual", "recovery.null_residual_v", None, 0.1, "V").misses(value) is missed


def test_misses_by_row_and_corner_with_a_missing_figure(project):
    rows = corners.read_rows(Path("nine.toml"))
    found = corners.read_values(values(project, ["swing_high,tt,3.3", "swing_high,ss_n40C,3.1",
                                                 "null_residual,tt,0.12", "triode_slope,tt,0.4"]))
    misses = corners.swing_misses(rows, found, ["tt", "ss_n40C"])
    assert [(miss.row.name, miss.corner, miss.value) for miss in misses] == [
        ("null_residual", "tt", 0.12), ("null_residual", "ss_n40C", None), ("swing_high", "ss_n40C", 3.1)]
    assert misses[1].line() == "corners:spec:null_residual at ss_n40C: no figure, against at most 0.1 V"
    assert misses[2].line() == "corners:spec:swing_high at ss_n40C: 3.1 V, against at least 3.2 V"


@pytest.mark.parametrize("lines, message", [
    (["swing_high,tt,high"], "not a number"),
    (["swing_high,tt,nan"], "not finite"),
    (["swing_high,tt"], "fields"),
    (["swing_high,tt,3.3", "swing_high,tt,3.3"], "twice"),
])
def test_garbled_values_are_refused(project, lines, message):
    path = project / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(
        f"{line},V,layout\n" if line.count(",") == 2 else f"{line}\n" for line in lines))
    with pytest.raises(CornersError, match=message):
        corners.read_values(path)


def test_values_without_their_header_or_file_are_refused(project):
    path = project / "values.csv"
    path.write_text("swing_high,tt,3.3,V,layout\n")
    with pytest.raises(CornersError, match="header"):
        corners.read_values(path)
    with pytest.raises(CornersError, match="can't be read"):
        corners.read_values(project / "absent.csv")


# PENDING


def misses_of(project, lines):
    rows = corners.read_rows(Path("nine.toml"))
    return rows, corners.swing_misses(rows, corners.read_values(values(project, lines)), ["tt", "ss_n40C"])


CLEAN = ["swing_high,tt,3.3", "swing_high,ss_n40C,3.3", "null_residual,tt,0.01"]


def test_the_list_matches_rows_that_name_each_corner(project):
    rows, misses = misses_of(project, CLEAN + ["null_residual,ss_n40C,0.2"])
    rows_on_list = corners.read_pending(pending(project, "corners:spec:null_residual  0.2 V at ss_n40C\n"))
    assert corners.compare(misses, rows_on_list, rows) == []


def test_a_miss_without_its_row_fails_and_a_wildcard_is_too_wide(project):
    rows, misses = misses_of(project, CLEAN + ["null_residual,ss_n40C,0.2"])
    problems = corners.compare(misses, corners.read_pending(pending(project, "")), rows)
    assert problems == ["null_residual misses at ss_n40C, and signoff/pending has no row corners:spec:null_residual"]
    problems = corners.compare(misses, corners.read_pending(pending(project, "corners:*  any miss\n")), rows)
    assert problems and "only corners:*, which is wider" in problems[0]


def test_a_row_that_does_not_name_a_missed_corner_fails(project):
    rows, misses = misses_of(project, ["swing_high,tt,3.0", "swing_high,ss_n40C,3.0", "null_residual,tt,0.01",
                                       "null_residual,ss_n40C,0.01"])
    listed = corners.read_pending(pending(project, "corners:spec:swing_high  3.0 V at tt\n"))
    assert corners.compare(misses, listed, rows) == ["the reason of corners:spec:swing_high does not name ss_n40C"]


def test_a_swing_row_under_which_nothing_misses_fails(project):
    rows, misses = misses_of(project, CLEAN + ["null_residual,ss_n40C,0.01"])
    listed = corners.read_pending(pending(project, "corners:spec:swing_high  3.0 V at tt\n"
                                                   "corners:spec:triode_slope  0.3 at tt\n"))
    assert corners.compare(misses, listed, rows) == [
        "corners:spec:swing_high is on signoff/pending, and no point misses swing_high"]


def test_pending_rows_of_other_names_are_left_alone_and_garbled_rows_refused(project):
    assert corners.read_pending(pending(project, "plan:miss:x  not yet\n")) == {}
    with pytest.raises(CornersError, match="not NAME:CHECK"):
        corners.read_pending(pending(project, "corners  no check\n"))
    with pytest.raises(CornersError, match="twice"):
        corners.read_pending(pending(project, "corners:spec:a  one\ncorners:spec:a  two\n"))
    with pytest.raises(CornersError, match="can't be read"):
        corners.read_pending(project / "absent")


# FIGURES AND SECTION


@pytest.fixture
def run(tmp_path):
    """The datasheet's tt case as the run folder of a configuration."""
    out = tmp_path / "run"
    shutil.copytree(CASES / "tt", out)
    for text in out.rglob("run.txt"):
        text.rename(text.with_name("run.log"))
    return out


def nine_rows(project, run):
    runs = corners.read_sweeps(run)
    return runs, corners.figure_rows(runs, corners.read_corners(Path("nine.toml")))


def test_figures_of_each_point_and_an_empty_row_for_a_point_without_a_run(project, run):
    runs, rows = nine_rows(project, run)
    inverter = next(row for row in rows if row["corner"] == "tt" and row["cell"] == "scrl_inv_1")
    figures = runs.sweeps["recovery", "tt"].figures
    assert float(inverter["e_min_aj"]) == pytest.approx(figures["e_min_aj"])
    assert inverter["temp_c"] == "27" and inverter["process"] == "tt"
    cold = next(row for row in rows if row["corner"] == "ss_n40C" and row["cell"] == "scrl_inv_1")
    assert cold["temp_c"] == "-40" and all(cold[name] == "" for name in corners.FIGURES)


def test_section_from_the_written_csv_shows_missing_points(project, run):
    _, rows = nine_rows(project, run)
    path = project / "corners.csv"
    corners.write_csv(path, rows, "make corners at commit 0123abc")
    text = corners.section(path, "datasheet_corners.svg")
    assert text.startswith(corners.SECTION_START) and text.rstrip().endswith(corners.SECTION_END)
    assert "| Cell | tt 27 C | ss -40 C |" in text
    assert "`make corners at commit 0123abc`" in text
    line = next(line for line in text.splitlines() if line.startswith("| scrl_inv_1 |"))
    assert line.endswith("| missing |")


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[1:], "does not name its run"),
    (lambda lines: [lines[0], "corner,cell"] + lines[2:], "header"),
    (lambda lines: lines[:2] + [lines[2].replace("scrl_inv_1,", "scrl_inv_1,x", 1).rsplit(",", 1)[0]], "fields"),
    (lambda lines: lines[:2], "no row"),
])
def test_a_garbled_csv_is_refused(project, run, edit, message):
    _, rows = nine_rows(project, run)
    path = project / "corners.csv"
    corners.write_csv(path, rows, "make corners at commit 0123abc")
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    with pytest.raises(CornersError, match=message):
        corners.section(path, "plot.svg")


def test_a_figure_that_is_not_a_number_is_refused(project, run):
    _, rows = nine_rows(project, run)
    rows[0]["e_min_aj"] = "low"
    path = project / "corners.csv"
    corners.write_csv(path, rows, "make corners at commit 0123abc")
    with pytest.raises(CornersError, match="e_min_aj 'low' is not a number"):
        corners.section(path, "plot.svg")


def test_the_section_goes_in_before_the_run_note_and_is_replaced_after():
    text = "# Energy\n\ntext\n\n## Run\n\n" + datasheet.OLD_RUN_SENTENCE + " `x`.\n"
    first = corners.replace_section(text, f"{corners.SECTION_START}\none\n{corners.SECTION_END}\n")
    assert first == (f"# Energy\n\ntext\n\n{corners.SECTION_START}\none\n{corners.SECTION_END}\n\n## Run\n\n"
                     f"{datasheet.RUN_SENTENCE} `x`.\n")
    second = corners.replace_section(first, f"{corners.SECTION_START}\ntwo\n{corners.SECTION_END}\n")
    assert second == first.replace("\none\n", "\ntwo\n")
    with pytest.raises(CornersError, match="exactly one"):
        corners.replace_section(first + corners.SECTION_START, "x")
    with pytest.raises(CornersError, match="no single ## Run"):
        corners.replace_section("# Energy\n", "x")


def test_plot_of_a_run_without_the_process_fails(project, run, tmp_path):
    runs, _ = nine_rows(project, run)
    cold = [corner for corner in corners.read_corners(Path("nine.toml")) if corner.process == "ss"]
    with pytest.raises(CornersError, match="no closed sweep of scrl_inv_1 at tt"):
        corners.plot(runs, cold, tmp_path / "plot.svg")
    corners.plot(runs, corners.read_corners(Path("nine.toml")), tmp_path / "plot.svg",
                 "Written by make corners from src/scrl/corners.py, run: make corners at commit 0123abc")
    text = (tmp_path / "plot.svg").read_text()
    assert "<!-- scrl_inv_1 tt 27 C -->" in text
    assert "Written by make corners from src/scrl/corners.py, run: make corners at commit 0123abc" in text


def test_miss_line_without_a_unit():
    miss = Miss(Row("triode_slope", "recovery.slope_error", None, 0.15, ""), "tt", 0.2)
    assert miss.line() == "corners:spec:triode_slope at tt: 0.2, against at most 0.15"


def test_a_run_whose_post_processor_did_not_finish_is_named_and_its_point_left_empty(project, run):
    (run / "spec" / "recovery" / "tt_perdecade_5.0" / "recovery.csv").unlink()
    with pytest.raises(corners.CornersError, match="holds no recovery.csv"):
        corners.read_sweeps(run)
    unfinished = []
    runs = corners.read_sweeps(run, unfinished)
    assert unfinished == [run / "spec" / "recovery" / "tt_perdecade_5.0"]
    assert ("recovery", "tt") not in runs.sweeps
    rows = corners.figure_rows(runs, corners.read_corners(Path("nine.toml")))
    inverter = next(row for row in rows if row["corner"] == "tt" and row["cell"] == "scrl_inv_1")
    assert all(inverter[name] == "" for name in corners.FIGURES)


def figures_file(project, corner, text):
    path = project / "run" / "spec" / "recovery" / corner / "figures.txt"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_a_row_that_signoff_left_out_is_read_from_each_point_and_a_point_without_it_misses(project):
    rows = corners.read_rows(Path("nine.toml"))
    # signoff wrote no swing_high: one point gave no figure, so the item ended in error
    found = corners.read_values(values(project, ["null_residual,tt,0.01", "null_residual,ss_n40C,0.02"]))
    figures_file(project, "tt", "swing_high_v = 3.3\nnull_residual_v = 0.5\n")
    values_read, notes = corners.point_figures(project / "run", rows, found, ["tt", "ss_n40C"])
    assert values_read["swing_high", "tt"] == 3.3
    assert ("swing_high", "ss_n40C") not in values_read
    # a row that signoff wrote is not read again from the files
    assert values_read["null_residual", "tt"] == 0.01
    assert notes == ["signoff's values.csv holds no figure of swing_high; read from figures.txt at tt"]
    misses = corners.swing_misses(rows, values_read, ["tt", "ss_n40C"])
    assert [(miss.row.name, miss.corner, miss.value) for miss in misses] == [("swing_high", "ss_n40C", None)]


def test_a_garbled_or_low_figure_of_a_point_read_from_its_file_misses(project):
    rows = corners.read_rows(Path("nine.toml"))
    found = corners.read_values(values(project, ["null_residual,tt,0.01", "null_residual,ss_n40C,0.02"]))
    figures_file(project, "tt", "swing_high_v = high\n")
    figures_file(project, "ss_n40C", "swing_high_v = 3.19\n")
    values_read, notes = corners.point_figures(project / "run", rows, found, ["tt", "ss_n40C"])
    misses = corners.swing_misses(rows, values_read, ["tt", "ss_n40C"])
    assert [(miss.row.name, miss.corner, miss.value) for miss in misses] == [
        ("swing_high", "tt", None), ("swing_high", "ss_n40C", 3.19)]
    assert notes == ["signoff's values.csv holds no figure of swing_high; read from figures.txt at ss_n40C"]
    (project / "run" / "spec" / "recovery" / "ss_n40C" / "figures.txt").unlink()
    (project / "run" / "spec" / "recovery" / "tt" / "figures.txt").unlink()
    _, notes = corners.point_figures(project / "run", rows, found, ["tt", "ss_n40C"])
    assert notes == ["signoff's values.csv holds no figure of swing_high; read nothing: no point has a figures.txt"]
