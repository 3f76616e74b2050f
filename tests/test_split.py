import math
from pathlib import Path

import pytest

from scrl import split
from scrl.split import SplitError


def split_line(ramp: float, level: int, total: float = 10e-18, previous: float | None = None,
               into_load: float = 3e-18, into_load_previous: float | None = None, node_mv: float = 0.0,
               load: float = 0.0) -> str:
    previous = total if previous is None else previous
    into_load_previous = into_load if into_load_previous is None else into_load_previous
    well = 0.01e-18
    clocks = total - well - load
    return (f"@split cell=scrl_inv_1 ramp={ramp:g} input={1 - level} level={level} cycles=6 e_clocks={clocks:.6g} "
            f"e_load={load:.6g} e_loadload=0 e_input=0 e_well={well:.6g} e_into_load={into_load:.6g} "
            f"e_into_loadload=0 e_total={total:.6g} e_prev={previous:.6g} e_into_load_prev={into_load_previous:.6g} "
            f"node_mv={node_mv:g} yl_end=1.8 yll_end=1.7 steps=100")


def write_log(tmp_path: Path, lines: list[str], done: bool = True) -> Path:
    header = ["@settings cell=scrl_inv_1 cycles=6", "@plan ramp=1E-07", "@plan ramp=3E-07", "Note: noise"]
    path = tmp_path / "split.log"
    path.write_text("\n".join(header + lines + (["@done cell=scrl_inv_1"] if done else [])) + "\n")
    return path


def good_lines() -> list[str]:
    """E1 + E0 of 6 aJ at 100 ns and 4 aJ at 300 ns (300/t + 3 with t in ns), and half of it in the load."""
    return [split_line(1e-7, 1, 4e-18, into_load=2e-18), split_line(1e-7, 0, 2e-18, into_load=1e-18),
            split_line(3e-7, 1, 3e-18, into_load=1.5e-18), split_line(3e-7, 0, 1e-18, into_load=0.5e-18)]


# LOG


def test_good_log_gives_the_table_and_the_fixed_part(tmp_path, capsys):
    path = write_log(tmp_path, good_lines())
    points = split.read_log(path)
    assert [(point.ramp, point.level) for point in points] == [(1e-7, 1), (1e-7, 0), (3e-7, 1), (3e-7, 0)]
    split.check_closure(points)
    cells = points[0].cells()
    assert math.isclose(cells["load"], 2e-18)
    assert math.isclose(sum(cells.values()), points[0].energy["e_total"])
    assert split.main(["--log", str(path)]) == 0
    out = capsys.readouterr().out
    assert "      100     5.980     0.000     0.000     0.000     0.020     6.000     6.000     0.000" in out
    assert "      100     2.980     3.000     0.000     0.020     6.000" in out
    assert "      100       300     3.000     1.500" in out


def test_missing_log_is_refused(tmp_path, capsys):
    assert split.main(["--log", str(tmp_path / "none.log")]) == 1
    assert "can't be read" in capsys.readouterr().err


@pytest.mark.parametrize("old, new, match", [
    ("e_total=3e-18 ", "e_total= ", "is not KEY=VALUE"),
    ("e_total=3e-18 ", "e_total=abc ", "is not a number"),
    ("e_total=3e-18 ", "e_total=nan ", "is not finite"),
    ("e_total=3e-18 ", "e_total=1e-17 ", "add up"),
    ("level=1 ", "level=2 ", "neither 0 nor 1"),
    ("ramp=3e-07 ", "ramp=-3e-07 ", "not positive")])
def test_garbled_record_is_refused(tmp_path, capsys, old, new, match):
    lines = good_lines()
    lines[2] = lines[2].replace(old, new)
    with pytest.raises(SplitError, match=rf"split.log:7: .*{match}"):
        split.read_log(write_log(tmp_path, lines))
    assert split.main(["--log", str(tmp_path / "split.log")]) == 1
    assert "scrl.split:" in capsys.readouterr().err


def test_missing_key_is_refused(tmp_path):
    lines = good_lines()
    lines[0] = lines[0].replace(" e_well=1e-20", "")
    with pytest.raises(SplitError, match="no e_well"):
        split.read_log(write_log(tmp_path, lines))


def test_missing_record_is_refused(tmp_path):
    with pytest.raises(SplitError, match="misses the points 3e-07 s level 0"):
        split.read_log(write_log(tmp_path, good_lines()[:3]))


def test_unfinished_run_is_refused(tmp_path):
    with pytest.raises(SplitError, match="no @done"):
        split.read_log(write_log(tmp_path, good_lines(), done=False))


def test_point_outside_the_plan_or_twice_is_refused(tmp_path):
    with pytest.raises(SplitError, match="not in the plan"):
        split.read_log(write_log(tmp_path, good_lines() + [split_line(1e-6, 1)]))
    with pytest.raises(SplitError, match="a second point"):
        split.read_log(write_log(tmp_path, good_lines() + [split_line(1e-7, 1)]))


# CLOSURE


@pytest.mark.parametrize("previous, closed", [(1.0099e-17, True), (1.0101e-17, False), (0.9901e-17, True),
                                              (0.9899e-17, False)])
def test_closure_of_the_total_at_the_limit(tmp_path, previous, closed):
    lines = good_lines()
    lines[0] = split_line(1e-7, 1, 1e-17, previous)
    points = split.read_log(write_log(tmp_path, lines))
    if closed:
        split.check_closure(points)
    else:
        with pytest.raises(SplitError, match="last two cycles differ"):
            split.check_closure(points)


@pytest.mark.parametrize("previous, closed", [(3.0297e-18, True), (3.0303e-18, False)])
def test_closure_of_the_load_at_the_limit(tmp_path, previous, closed):
    lines = good_lines()
    lines[1] = split_line(1e-7, 0, 2e-18, into_load_previous=previous)
    points = split.read_log(write_log(tmp_path, lines))
    if closed:
        split.check_closure(points)
    else:
        with pytest.raises(SplitError, match="load's energy"):
            split.check_closure(points)


@pytest.mark.parametrize("node_mv, closed", [(0.1, True), (0.101, False)])
def test_node_return_at_the_limit(tmp_path, node_mv, closed):
    lines = good_lines()
    lines[3] = split_line(3e-7, 0, 1e-18, node_mv=node_mv)
    points = split.read_log(write_log(tmp_path, lines))
    if closed:
        split.check_closure(points)
    else:
        with pytest.raises(SplitError, match="node moved"):
            split.check_closure(points)


def test_unclosed_point_fails_the_command(tmp_path, capsys):
    lines = good_lines()
    lines[2] = split_line(3e-7, 1, 3e-18, 3.1e-18)
    assert split.main(["--log", str(write_log(tmp_path, lines))]) == 1
    assert "ramp 3e-07 s, level 1" in capsys.readouterr().err


# FIT


def test_fit_matches_a_hand_calculation_in_both_orders():
    # E = 300/t + 3 gives 6 at t = 100 and 4 at t = 300
    assert split.fit((100, 6), (300, 4)) == pytest.approx((300, 3))
    assert split.fit((300, 4), (100, 6)) == pytest.approx((300, 3))
    assert split.fit((1e-7, 6e-18), (3e-7, 4e-18)) == pytest.approx((300e-27, 3e-18), rel=1e-9, abs=0)


def test_fit_refuses_equal_or_non_positive_ramps():
    with pytest.raises(SplitError, match="two different ramps"):
        split.fit((100, 6), (100, 4))
    with pytest.raises(SplitError, match="positive"):
        split.fit((0, 6), (100, 4))
