import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from scrl import datasheet, recovery
from scrl.cells import FUNCTIONS, LEGAL
from scrl.characterise.logic import legal, parse
from scrl.lef import read_pininfo
from scrl.recovery import BenchError, Minimum

CASES = Path(__file__).parent / "cases" / "recovery"
FAULTS = Path(__file__).parent / "faults"
ROOT = Path(__file__).parent.parent


def point_line(level: int, ramp: float, e_last: float, e_prev: float | None = None, node_mv: float = 0.0,
               vector: int | None = None, gmin_low: float = 0, swing: int = 1, high: float | None = None,
               null: float = 1.65, q_split: float = 1.65e-15, t_last: float = 0.0, period: float = 1.0) -> str:
    vector = (1 - level) if vector is None else vector
    high = (3.3 if level else 0.0) if high is None else high
    e_prev = e_last if e_prev is None else e_prev
    return (f"@point cell=scrl_inv_1 vector={vector} level={level} ramp={ramp:g} cycles=3 attempt=0 "
            f"gmin_low={gmin_low:g} swing={swing} e_last={e_last:g} e_prev={e_prev:g} node_mv={node_mv:g} "
            f"high={high:g} null={null:g} q_split={q_split:g} steps=100 tmax=1e-10 nseg=100 reltol=1e-07 "
            f"trtol=1 t_last={t_last:g} period={period:g} closed=1")


def complement_line(level: int, ramp: float, vector: int | None = None, high: float | None = None, null: float = 1.65,
                    q_split: float = 1.65e-15, cell: str = "scrl_nand2dr_1", attempt: int = 0) -> str:
    """The @complement record of yn that follows a @point of y at level."""
    vector = (1 - level) if vector is None else vector
    high = (0.0 if level else 3.3) if high is None else high
    return (f"@complement cell={cell} node=yn vector={vector} level={1 - level} ramp={ramp:g} attempt={attempt} "
            f"high={high:g} null={null:g} q_split={q_split:g}")


def dual_lines(level: int, ramp: float, e_last: float, complement: dict | None = None, **point) -> list[str]:
    """A @point of scrl_nand2dr_1 and the @complement record after it."""
    line = point_line(level, ramp, e_last, **point).replace("cell=scrl_inv_1", "cell=scrl_nand2dr_1")
    return [line, complement_line(level, ramp, vector=point.get("vector"), **(complement or {}))]


def dual_points(lines: list[str]) -> list[recovery.Point]:
    log = recovery.Log()
    for number, line in enumerate(lines):
        if line.startswith("@point "):
            log.points.append(recovery.parse_point(line, f"x:{number}"))
        else:
            recovery.attach_complement(log, line, f"x:{number}")
    return log.points


def schematic(cell: str) -> str:
    """The cell's CDL for ngspice, where the kit's devices are subcircuits."""
    lines = []
    for line in (ROOT / "cells" / f"{cell}.cdl").read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Mm":
            line = "X" + " ".join(word for word in words if word.lower() != "m=1")
        lines.append(line)
    return "\n".join(lines)


def write_log(folder: Path, lines: list[str]) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "run.log"
    path.write_text("ngspice chatter\n" + "\n".join(lines) + "\n")
    return path


# RECORDS


def test_point_fields_are_read():
    point = recovery.parse_point(point_line(1, 1e-9, 2e-16, node_mv=0.05), "x")
    assert (point.level, point.ramp, point.e_last, point.node_mv) == (1, 1e-9, 2e-16, 0.05)


@pytest.mark.parametrize("line, message", [
    (point_line(1, 1e-9, 2e-16).replace(" e_prev=", " e_prev"), "is not KEY=VALUE"),
    (point_line(1, 1e-9, 2e-16).replace("high=3.3", "high="), "is not a number"),
    (point_line(1, 1e-9, 2e-16).replace(" q_split=1.65e-15", ""), "no q_split"),
    (point_line(1, 1e-9, 0), "gave no energy"),
])
def test_garbled_point_fails(line, message):
    with pytest.raises(BenchError, match=message):
        recovery.parse_point(line, "x")


def test_error_record_fails_the_log(tmp_path):
    path = write_log(tmp_path, [point_line(1, 1e-9, 1e-16), "@error cell=scrl_inv_1 no minimum found: x"])
    with pytest.raises(BenchError, match="no minimum found"):
        recovery.read_log(path)


def test_unknown_record_and_empty_log_fail(tmp_path):
    with pytest.raises(BenchError, match="unknown record @pointz"):
        recovery.read_log(write_log(tmp_path / "a", ["@pointz x=1"]))
    with pytest.raises(BenchError, match="no @point record"):
        recovery.read_log(write_log(tmp_path / "b", ["nothing"]))
    with pytest.raises(BenchError, match="can't be read"):
        recovery.read_log(tmp_path / "missing.log")


# CLOSURE


@pytest.mark.parametrize("node_mv, e_prev, closed", [
    (0.1, 1.0, True), (0.1001, 1.0, False), (0.0, 1.0099, True), (0.0, 1.0101, False),
])
def test_closure_limits(node_mv, e_prev, closed):
    point = recovery.parse_point(point_line(1, 1e-9, 1.0, e_prev=e_prev, node_mv=node_mv), "x")
    assert point.is_closed is closed


def test_one_cycle_from_the_operating_point_is_refused(tmp_path):
    """A driven cell with its relaxed loads, one cycle from the relaxed operating point.

    The floating load nodes move from their operating point during the first cycle, so the
    cycle neither returns its nodes nor repeats its energy, and the point is refused; the third
    identical cycle of the same run closes.
    """
    from scrl import spice

    deck = tmp_path / "one.sp"
    deck.write_text("\n".join([
        "* one cycle of scrl_inv_1 from the relaxed operating point",
        spice.models("tt").strip(),
        spice.options(ROOT / "signoff" / "scrl.toml").strip(),
        schematic("scrl_inv_1"),
        "vpcp pcp 0 pwl(0 1.65 10n 1.65 20n 3.3 30n 3.3 40n 1.65 50n 1.65 60n 3.3 70n 3.3 80n 1.65 "
        "90n 1.65 100n 3.3 110n 3.3 120n 1.65 130n 1.65)",
        "vpcn pcn 0 pwl(0 1.65 10n 1.65 20n 0 30n 0 40n 1.65 50n 1.65 60n 0 70n 0 80n 1.65 "
        "90n 1.65 100n 0 110n 0 120n 1.65 130n 1.65)",
        "vr r 0 1.65", "vnw vnw 0 3.3", "vsub vsub 0 0", "vin a 0 3.3",
        "xd a y pcp pcn vnw vsub scrl_inv_1", "xl y yl r r vnw vsub scrl_inv_1",
        "xll yl yll r r vnw vsub scrl_inv_1",
        ".control", "set num_threads=1", "option reltol=1e-7 trtol=1 itl1=2000", "tran 0.02n 130n 0 0.02n",
        "let power = -1*(v(pcp)*i(vpcp) + v(pcn)*i(vpcn) + v(r)*i(vr) + v(vnw)*i(vnw))",
        "meas tran e1 integ power from=0 to=45n", "meas tran e2 integ power from=45n to=85n",
        "meas tran e3 integ power from=85n to=125n",
        "meas tran a0 find v(yl) at=0", "meas tran a1 find v(yl) at=45n",
        "meas tran a2 find v(yl) at=85n", "meas tran a3 find v(yl) at=125n",
        'echo "@cycles $&e1 $&e2 $&e3 $&a0 $&a1 $&a2 $&a3"', "quit", ".endc", ".end", ""]))
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=300)
    lines = [text for text in run.stdout.splitlines() if text.startswith("@cycles")]
    assert lines, run.stdout[-2000:] + run.stderr[-2000:]
    line = lines[0]
    e1, e2, e3, a0, a1, a2, a3 = (float(word) for word in line.split()[1:])
    first = recovery.parse_point(point_line(0, 10e-9, e1, e_prev=e2, node_mv=abs(a1 - a0) * 1e3), "first")
    third = recovery.parse_point(point_line(0, 10e-9, e3, e_prev=e2, node_mv=abs(a3 - a2) * 1e3), "third")
    assert not first.is_closed, (e1, e2, e3, a0, a1, a2, a3)
    assert third.is_closed, (e1, e2, e3, a0, a1, a2, a3)


# MINIMUM


def test_minimum_between_higher_closed_neighbours():
    found = recovery.find_minimum([(1e-9, 5.0, True), (1e-8, 3.0, True), (1e-7, 4.0, True)])
    assert (found.ramp, found.below, found.above) == (1e-8, 1e-9, 1e-7)


@pytest.mark.parametrize("points", [
    [(1e-9, 5.0, True), (1e-8, 3.0, True), (1e-7, 3.5, True), (1e-6, 4.0, True)],
    [(1e-9, 3.5, True), (1e-8, 3.0, True), (1e-7, 5.0, True), (1e-6, 4.0, True)],
])
def test_lowest_of_unequal_points_in_either_order(points):
    assert recovery.find_minimum(points).ramp == 1e-8


def test_lower_unclosed_point_is_not_the_minimum():
    with pytest.raises(BenchError, match="did not close"):
        recovery.find_minimum([(1e-9, 5.0, True), (1e-8, 3.0, True), (1e-7, 2.0, False), (1e-6, 4.0, True)])


def test_minimum_at_the_end_of_the_sweep_is_no_minimum():
    with pytest.raises(BenchError, match="ends the sweep"):
        recovery.find_minimum([(1e-9, 5.0, True), (1e-8, 4.0, True), (1e-7, 3.0, True)])


def test_no_closed_point_is_no_minimum():
    with pytest.raises(BenchError, match="no point closed"):
        recovery.find_minimum([(1e-9, 5.0, False), (1e-8, 4.0, False)])


# FIGURES


@pytest.mark.parametrize("reverse", [False, True])
def test_swing_takes_the_worst_of_each_level(reverse):
    lines = [point_line(1, 1e-9, 1.0, high=3.25), point_line(1, 1e-8, 1.0, high=3.29),
             point_line(0, 1e-9, 1.0, high=0.02), point_line(0, 1e-8, 1.0, high=0.05, null=1.58),
             point_line(0, 1e-7, 1.0, high=0.01, null=1.70)]
    points = [recovery.parse_point(line, "x") for line in (lines[::-1] if reverse else lines)]
    result = recovery.swing(points)
    assert result == pytest.approx({"swing_high_v": 3.25, "swing_low_v": 0.05, "null_residual_v": 0.07})


# A yn that stays away from null, or short of its level, sets the figure whichever comes first
@pytest.mark.parametrize("reverse", [False, True])
def test_swing_and_null_cover_the_complement_output(reverse):
    groups = [dual_lines(1, 1e-9, 1.0, high=3.29, complement={"high": 0.08, "null": 1.52}),
              dual_lines(1, 1e-8, 1.0, high=3.3, complement={"high": 0.02}),
              dual_lines(0, 1e-9, 1.0, high=0.01, complement={"high": 3.22, "null": 1.66}),
              dual_lines(0, 1e-8, 1.0, high=0.03, null=1.61, complement={"high": 3.27})]
    points = dual_points([line for group in (groups[::-1] if reverse else groups) for line in group])
    result = recovery.swing(points)
    assert result == pytest.approx({"swing_high_v": 3.22, "swing_low_v": 0.08, "null_residual_v": 0.13})


def test_complement_just_past_the_null_limit_shows_in_the_residual():
    points = dual_points(dual_lines(1, 1e-9, 1.0) + dual_lines(0, 1e-9, 1.0, complement={"null": 1.7501}))
    assert recovery.swing(points)["null_residual_v"] == pytest.approx(0.1001)


def test_complement_record_is_read_onto_its_point():
    point = dual_points(dual_lines(1, 1e-9, 1.0, complement={"high": 0.05, "null": 1.6, "q_split": 2e-15}))[0]
    assert point.complement == recovery.Complement("yn", 0, 0.05, 1.6, 2e-15)


@pytest.mark.parametrize("lines, message", [
    ([complement_line(1, 1e-9)], "@complement before any @point"),
    (dual_lines(1, 1e-9, 1.0) + [complement_line(1, 1e-9)], "a second @complement for one point"),
    ([point_line(1, 1e-9, 1.0), complement_line(1, 1e-9, vector=2)], "is not of the @point before it"),
    ([point_line(1, 1e-9, 1.0), complement_line(1, 1e-8)], "is not of the @point before it"),
    ([point_line(1, 1e-9, 1.0), complement_line(1, 1e-9, attempt=1)], "is not of the @point before it"),
    ([point_line(1, 1e-9, 1.0), complement_line(0, 1e-9, vector=0)], "yn is at level 1 where y is at 1"),
    ([point_line(1, 1e-9, 1.0), complement_line(1, 1e-9).replace(" null=1.65", "")], "no null"),
    ([point_line(1, 1e-9, 1.0), complement_line(1, 1e-9).replace(" node=yn", "")], "no node"),
])
def test_misplaced_or_garbled_complement_record_fails(tmp_path, lines, message):
    lines = [line.replace("cell=scrl_nand2dr_1", "cell=scrl_inv_1") for line in lines]
    with pytest.raises(BenchError, match=message):
        recovery.read_log(write_log(tmp_path, lines))


def test_cell_with_two_outputs_needs_the_complement_of_every_point():
    lines = dual_lines(1, 1e-9, 1.0) + dual_lines(0, 1e-9, 1.0)
    assert recovery.check_outputs(dual_points(lines)) is True
    with pytest.raises(BenchError, match="scrl_nand2dr_1 has 2 outputs, and its point of vector 1 at 1e-09 s has no"):
        recovery.check_outputs(dual_points(lines[:2] + lines[2:3]))


def test_cell_with_one_output_has_no_complement_and_an_unknown_cell_fails():
    plain = [recovery.parse_point(point_line(1, 1e-9, 1.0), "x")]
    assert recovery.check_outputs(plain) is False
    carried = dual_points([point_line(1, 1e-9, 1.0), complement_line(1, 1e-9, cell="scrl_inv_1")])
    with pytest.raises(BenchError, match="scrl_inv_1 has 1 output, and its point of vector 0 at 1e-09 s has a"):
        recovery.check_outputs(carried)
    unknown = [recovery.parse_point(point_line(1, 1e-9, 1.0).replace("scrl_inv_1", "scrl_inv_9"), "x")]
    with pytest.raises(BenchError, match="scrl_inv_9 is no cell of the library"):
        recovery.check_outputs(unknown)
    with pytest.raises(BenchError, match="mixes the cells"):
        recovery.check_outputs(plain + unknown)


def test_cycle_drift_covers_the_window_and_both_sides_of_the_minimum():
    levels = {level: {} for level in (1, 0)}
    for ramp, drift in ((1e-9, 0.2), (1e-8, 0.4), (1e-7, 3.0), (1e-6, 0.5), (1e-5, 2.0)):
        for level in (1, 0):
            levels[level][ramp] = recovery.parse_point(point_line(level, ramp, 1.0, e_prev=1 + drift / 100), "x")
    minimum = Minimum(1e-6, 1.0, 1e-7, 1e-5)
    assert recovery.cycle_drift(levels, minimum, (1e-9, 1e-8)) == pytest.approx(3.0, rel=1e-3)


def test_gmin_shift_against_the_configured_gmin():
    lines = [point_line(1, 1e-6, 4.0), point_line(0, 1e-6, 2.0),
             point_line(1, 1e-6, 4.3, gmin_low=1e-18), point_line(0, 1e-6, 2.0, gmin_low=1e-18)]
    points = [recovery.parse_point(line, "x") for line in lines]
    levels = {1: {1e-6: points[0]}, 0: {1e-6: points[1]}}
    assert recovery.gmin_shift(points, levels, 1e-15) == pytest.approx(5.0)
    with pytest.raises(BenchError, match="is not the configured"):
        recovery.gmin_shift(points, levels, 1e-12)


def write_xcheck(path: Path, resistance: float, current: float, period: float, capacitance: float = 0.0):
    """A clock feeding a resistor at constant current, plus a capacitor on the clock net."""
    time = np.linspace(0, period, 401)
    v_clock = 1.65 + 1.65 * np.sin(np.pi * time / period)
    i_clock = -(current + capacitance * np.gradient(v_clock, time))
    v_out = v_clock - current * resistance
    zero = np.zeros_like(time)
    columns = [time, v_clock, time, i_clock, time, zero + 1.65, time, zero, time, v_out]
    np.savetxt(path, np.column_stack(columns))


def test_charge_times_voltage_against_hand_calculation(tmp_path):
    # 1 uA through 1 kohm for 10 ns: I^2 R T = 1e-12 * 1e3 * 1e-8 = 1e-17 J
    write_xcheck(tmp_path / "x.txt", 1e3, 1e-6, 1e-8)
    assert recovery.charge_voltage(tmp_path / "x.txt", 0.0, 1e-8) == pytest.approx(1e-17, rel=1e-3)


def test_capacitor_on_the_clock_adds_nothing_over_a_closed_cycle(tmp_path):
    write_xcheck(tmp_path / "x.txt", 1e3, 1e-6, 1e-8, capacitance=1e-15)
    assert recovery.charge_voltage(tmp_path / "x.txt", 0.0, 1e-8) == pytest.approx(1e-17, rel=1e-2)


def xcheck_folder(tmp_path: Path, source1: float, source0: float) -> recovery.Log:
    write_xcheck(tmp_path / "xcheck_level1.txt", 1e3, 2e-6, 1e-8)  # 4e-17 J
    write_xcheck(tmp_path / "xcheck_level0.txt", 1e3, 1e-6, 1e-8)  # 1e-17 J
    log = recovery.Log()
    log.xcheck = {1: {"e_last": str(source1), "t_last": "0", "period": "1e-8"},
                  0: {"e_last": str(source0), "t_last": "0", "period": "1e-8"}}
    return log


def test_cross_check_passes_with_levels_in_place(tmp_path):
    ratio, _ = recovery.xcheck_ratio(xcheck_folder(tmp_path, 4.2e-17, 1.1e-17), tmp_path)
    assert ratio == pytest.approx(0.2e-17 / 3.1e-17, rel=1e-2)


def test_cross_check_takes_the_larger_gap_of_either_level(tmp_path):
    ratio, _ = recovery.xcheck_ratio(xcheck_folder(tmp_path, 4.05e-17, 1.3e-17), tmp_path)
    assert ratio == pytest.approx(0.3e-17 / 2.75e-17, rel=1e-2)


def test_cross_check_fails_with_e1_and_e0_swapped(tmp_path):
    ratio, _ = recovery.xcheck_ratio(xcheck_folder(tmp_path, 1.1e-17, 4.2e-17), tmp_path)
    assert ratio > 0.5


def test_swap_patch_makes_the_cross_check_fail(tmp_path):
    """The deliberate E1 and E0 swap, applied to a copy of the post-processor."""
    copy = tmp_path / "copy"
    (copy / "src" / "scrl").mkdir(parents=True)
    shutil.copy(ROOT / "src" / "scrl" / "recovery.py", copy / "src" / "scrl" / "recovery.py")
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULTS / "recovery_e1_e0_swapped.patch")], cwd=copy, check=True)
    import importlib.util

    spec = importlib.util.spec_from_file_location("recovery_swapped", copy / "src" / "scrl" / "recovery.py")
    swapped = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = swapped
    spec.loader.exec_module(swapped)
    xcheck_folder(tmp_path, 4.2e-17, 1.1e-17)
    log = write_log(tmp_path, [point_line(1, 1e-8, 4.2e-17),
                               "@xcheck cell=scrl_inv_1 level=1 ramp=1e-08 t_last=0 period=1e-08 e_last=4.2e-17",
                               "@xcheck cell=scrl_inv_1 level=0 ramp=1e-08 t_last=0 period=1e-08 e_last=1.1e-17"])
    assert recovery.xcheck_ratio(recovery.read_log(log), tmp_path)[0] < 0.5
    assert swapped.xcheck_ratio(swapped.read_log(log), tmp_path)[0] > 0.5


def test_equal_e1_and_e0_cannot_be_compared(tmp_path):
    with pytest.raises(BenchError, match="E1 equals E0"):
        recovery.xcheck_ratio(xcheck_folder(tmp_path, 2e-17, 2e-17), tmp_path)


def test_missing_or_short_waveform_fails(tmp_path):
    with pytest.raises(BenchError, match="can't be read"):
        recovery.charge_voltage(tmp_path / "none.txt", 0.0, 1e-8)
    (tmp_path / "short.txt").write_text("0 1 0 2\n")
    with pytest.raises(BenchError, match="columns"):
        recovery.charge_voltage(tmp_path / "short.txt", 0.0, 1e-8)


def test_fast_limit_ratio_against_half_cv2_per_transition():
    # 4 fF swung by 1.65 V twice: 2 * 0.5 * 4e-15 * 1.65^2 = 1.089e-14 J
    assert recovery.fast_limit_ratio(1.089e-14, 4e-15) == pytest.approx(1.0, rel=1e-3)
    assert recovery.fast_limit_ratio(2 * 1.089e-14, 4e-15) == pytest.approx(2.0, rel=1e-3)


def test_recorded_run_meets_the_fast_limit():
    """The records of the tt run of scrl_inv_1: at 1 ps each transition costs C V^2/2."""
    log = recovery.read_log(CASES / "inv_tt_records.txt")
    levels = recovery.sweep(log)
    for level in (1, 0):
        c_load = levels[level][1e-8].q_split / 1.65
        ratio = recovery.fast_limit_ratio(levels[level][1e-12].e_last, c_load)
        assert 0.7 < ratio < 1.3, (level, ratio)


def test_recorded_dual_rail_run_holds_both_outputs_of_every_legal_vector(tmp_path):
    """The records of the full screen of scrl_nand2dr_1 at tt: every vector and both outputs at each point."""
    log = recovery.read_log(CASES / "nand2dr_tt_records.txt")
    assert recovery.check_outputs(log.points)
    assert {point.vector for point in log.points} == {0, 1, 2, 3}
    assert all(point.complement.level == 1 - point.level for point in log.points)
    assert sorted(log.complement_triode) == [0, 1]

    # One @complement record fewer, and the post-processor refuses the run
    lines = (CASES / "nand2dr_tt_records.txt").read_text().splitlines()
    dropped = next(number for number, line in enumerate(lines) if line.startswith("@complement "))
    shortened = recovery.read_log(write_log(tmp_path, lines[:dropped] + lines[dropped + 1:]))
    with pytest.raises(BenchError, match="has no @complement record"):
        recovery.check_outputs(shortened.points)


def test_configured_gmin_is_read_and_missing_one_fails(tmp_path):
    assert recovery.configured_gmin(ROOT / "signoff" / "scrl.toml") == 1e-15
    (tmp_path / "c.toml").write_text('[spice]\noptions = "reltol=1e-5"\n')
    with pytest.raises(BenchError, match="sets no gmin"):
        recovery.configured_gmin(tmp_path / "c.toml")


def test_post_without_a_run_folder_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert recovery.main(["post"]) == 2
    assert recovery.main(["post", "--dir", str(tmp_path)]) == 1
    assert "can't be read" in capsys.readouterr().err


def test_triode_probe_recovers_a_triode_device(tmp_path):
    k, v_dr = 100e-6, 1.2
    time = np.linspace(0, 1e-6, 201)
    current = 2e-5 * time / 1e-6
    v_ds = v_dr - np.sqrt(v_dr**2 - 2 * current / k)
    v_clock = np.full_like(time, 2.475)
    columns = [time, v_clock - v_ds, time, v_clock, time, np.full_like(time, 0.825)]
    np.savetxt(tmp_path / "triode_level1.txt", np.column_stack(columns))
    log = recovery.Log()
    log.triode = {1: {"current": "2e-05", "time": "1e-06"}}
    levels = {1: {1e-8: recovery.parse_point(point_line(1, 1e-8, 1e-16, q_split=6.6e-15), "x")}}
    path = recovery.triode_path(log, levels, tmp_path, 1, 1e-8)
    assert path.k == pytest.approx(k, rel=1e-3)
    assert path.v_dr == pytest.approx(v_dr, rel=1e-3)
    assert path.c_load == pytest.approx(4e-15, rel=1e-3)
    assert math.isclose(recovery.triode.rc_time(path.c_load, path.k, path.v_dr), 4e-15 / (k * v_dr), rel_tol=1e-3)


def write_probe(path: Path, k: float, v_dr: float, level: int) -> None:
    """A probe file of an output whose on device at level follows the triode law exactly."""
    time = np.linspace(0, 1e-6, 201)
    current = 2e-5 * time / 1e-6
    v_ds = v_dr - np.sqrt(v_dr**2 - 2 * current / k)
    v_p, v_n = np.full_like(time, 2.475), np.full_like(time, 0.825)
    v_out = v_p - v_ds if level == 1 else v_n + v_ds
    np.savetxt(path, np.column_stack([time, v_out, time, v_p, time, v_n]))


def test_triode_probe_of_the_complement_takes_its_own_file_and_charge(tmp_path):
    write_probe(tmp_path / "triode_level1.txt", 100e-6, 1.2, 1)
    write_probe(tmp_path / "triode_yn_level0.txt", 60e-6, 1.1, 0)
    log = recovery.Log()
    log.triode = {1: {"current": "2e-05", "time": "1e-06"}}
    log.complement_triode = {0: {"current": "2e-05", "time": "1e-06"}}
    points = dual_points(dual_lines(1, 1e-8, 1e-16, q_split=6.6e-15, complement={"q_split": 3.3e-15}))
    levels = {1: {1e-8: points[0]}, 0: {}}
    y_path = recovery.triode_path(log, levels, tmp_path, 1, 1e-8)
    yn_path = recovery.triode_path(log, levels, tmp_path, 0, 1e-8, complement=True)
    assert (y_path.k, y_path.v_dr, y_path.c_load) == pytest.approx((100e-6, 1.2, 4e-15), rel=1e-3)
    assert (yn_path.k, yn_path.v_dr, yn_path.c_load) == pytest.approx((60e-6, 1.1, 2e-15), rel=1e-3)
    with pytest.raises(BenchError, match="no complement_triode record of level 1"):
        recovery.triode_path(log, levels, tmp_path, 1, 1e-8, complement=True)
    levels[1][1e-8].complement = None
    with pytest.raises(BenchError, match="has no complement output"):
        recovery.triode_path(log, levels, tmp_path, 0, 1e-8, complement=True)


def test_estimate_adds_the_paths_of_both_outputs():
    y = {1: recovery.OnPath(100e-6, 1.2, 4e-15), 0: recovery.OnPath(80e-6, 1.1, 3e-15)}
    yn = {1: recovery.OnPath(50e-6, 1.0, 2e-15), 0: recovery.OnPath(90e-6, 1.3, 5e-15)}
    one = recovery.estimate([y], 1e-7, 0.1)
    assert recovery.estimate([y, yn], 1e-7, 0.1) == pytest.approx(one + recovery.estimate([yn], 1e-7, 0.1))
    assert recovery.estimate([y, y], 1e-7, 0.1) == pytest.approx(2 * one)


# The slower output sets the start of the slope window, whichever output it is
@pytest.mark.parametrize("slow_yn", [False, True])
def test_slope_window_starts_past_the_slowest_path_of_either_output(slow_yn):
    fast, slow = recovery.OnPath(100e-6, 1.0, 2e-15), recovery.OnPath(10e-6, 1.0, 2e-15)  # 20 ps and 200 ps
    y = {1: fast, 0: fast if slow_yn else slow}
    yn = {1: slow if slow_yn else fast, 0: fast}
    points = [(ramp, recovery.estimate([y, yn], ramp, 0.1), True) for ramp in (1e-9, 2e-9, 5e-9, 1e-8, 1e-7)]
    error, window = recovery.slope_error(points, [y, yn], Minimum(1e-7, 1.0, 1e-8, 1e-6), 0.1)
    assert window == pytest.approx((2e-9, 1e-8))
    assert error == pytest.approx(0, abs=1e-9)


def test_csv_of_a_dual_rail_run_carries_the_complement_and_reads_into_the_datasheet(tmp_path):
    log = recovery.Log(points=dual_points(dual_lines(1, 1e-8, 2e-17, complement={"null": 1.6})
                                          + dual_lines(0, 1e-8, 3e-17)))
    recovery.write_csv(log, tmp_path / "recovery.csv", "tt")
    header, first = (tmp_path / "recovery.csv").read_text().splitlines()[:2]
    assert header.endswith("drift_pct," + ",".join(recovery.COMPLEMENT_COLUMNS))
    assert first.endswith(",yn,0,0.0,1.6,1.65e-15")
    rows = datasheet.read_rows(tmp_path / "recovery.csv")
    assert [(row.cell, row.level, row.e_last) for row in rows] == [("scrl_nand2dr_1", 1, 2e-17),
                                                                   ("scrl_nand2dr_1", 0, 3e-17)]
    plain = recovery.Log(points=[recovery.parse_point(point_line(1, 1e-8, 2e-17), "x")])
    recovery.write_csv(plain, tmp_path / "plain.csv", "tt")
    assert (tmp_path / "plain.csv").read_text().splitlines()[0].endswith(",closed,drift_pct")


# DECKS


def deck_settings(bench: str) -> tuple[str, dict[int, int], dict[int, list[int]], str]:
    """The cell, the level of each vector, the committed candidates and the whole text of a recovery deck."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    cell = re.search(r"^set cellname = (\S+)$", text, re.M).group(1)
    count = int(re.search(r"^let nvectors = (\d+)$", text, re.M).group(1))
    levels = {int(vector): int(level) for vector, level in re.findall(r"^let levels\[(\d+)\] = (\d)$", text, re.M)}
    assert sorted(levels) == list(range(count))
    listed = {int(level): [int(word) for word in words.split()]
              for level, words in re.findall(r"^set candidates([01]) = \(([\d ]*)\)$", text, re.M)}
    return cell, levels, listed, text


def vector_inputs(cell: str) -> tuple[list[str], dict[str, str]]:
    """The inputs that a deck's vector bits drive, in order, and the partner of each that takes the inverse."""
    inputs = [name for name, kind in read_pininfo(ROOT / "cells" / f"{cell}.cdl", cell) if kind == "I"]
    if cell not in LEGAL:
        return inputs, {}
    partners = dict(legal(LEGAL[cell], inputs).partners)
    driven = [name for name in inputs if inputs.index(partners.get(name, name)) >= inputs.index(name)]
    return driven, {name: partners[name] for name in driven if name in partners}


def vector_state(cell: str, vector: int) -> dict[str, bool]:
    driven, partners = vector_inputs(cell)
    state = {name: bool(vector >> bit & 1) for bit, name in enumerate(driven)}
    state.update({partner: not state[name] for name, partner in partners.items()})
    return state


def test_dual_rail_vectors_drive_a_and_b_and_invert_their_partners():
    assert vector_inputs("scrl_nand2dr_1") == (["A", "B"], {"A": "A_N", "B": "B_N"})
    assert vector_state("scrl_nand2dr_1", 1) == {"A": True, "B": False, "A_N": False, "B_N": True}
    assert vector_inputs("scrl_nand2_1") == (["A", "B"], {})


@pytest.mark.parametrize("bench", list(datasheet.RECOVERY))
def test_deck_levels_follow_the_cell_function(bench):
    cell, levels, _, text = deck_settings(bench)
    assert cell == datasheet.RECOVERY[bench]
    driven, _ = vector_inputs(cell)
    outputs = {name: parse(function) for name, function in FUNCTIONS[cell].items()}
    assert len(levels) == 2 ** len(driven)
    for vector, level in levels.items():
        state = vector_state(cell, vector)
        if cell in LEGAL:
            assert parse(LEGAL[cell])(state), vector
        assert outputs["Y"](state) == bool(level), vector
        for name in set(outputs) - {"Y"}:
            assert outputs[name](state) != bool(level), (name, vector)
    assert bool(re.search(r"^set complement_output$", text, re.M)) == (len(outputs) == 2)


@pytest.mark.parametrize("bench", list(datasheet.RECOVERY))
def test_committed_candidates_sit_on_their_level(bench):
    cell, levels, listed, _ = deck_settings(bench)
    assert sorted(listed) in ([], [0, 1])
    for level, vectors in listed.items():
        assert vectors and all(levels.get(vector) == level for vector in vectors), (level, vectors)
        if cell in LEGAL:
            assert all(parse(LEGAL[cell])(vector_state(cell, vector)) for vector in vectors), vectors


def instances(text: str) -> list[tuple[str, list[str], str]]:
    """Name, nets and cell of each cell instance of a deck."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1] in FUNCTIONS:
            found.append((words[0].lower(), words[1:-1], words[-1]))
    return found


def cell_nets(cell: str) -> tuple[list[tuple[str, str]], set[str]]:
    """The ports of a cell with their kinds, and the nets inside it."""
    ports = read_pininfo(ROOT / "cells" / f"{cell}.cdl", cell)
    inner = set()
    for line in (ROOT / "cells" / f"{cell}.cdl").read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Mm":
            inner |= set(words[1:4])
    return ports, inner - {name for name, _ in ports}


@pytest.mark.parametrize("bench", list(datasheet.RECOVERY))
def test_closure_covers_every_output_and_inner_node_of_every_cell(bench):
    text = deck_settings(bench)[3]
    nodes = set(re.search(r"^set nodes = \((.*)\)$", text, re.M).group(1).split())
    wanted = set()
    for name, nets, cell in instances(text):
        ports, inner = cell_nets(cell)
        assert len(nets) == len(ports), name
        wanted |= {net for net, (_, kind) in zip(nets, ports) if kind == "O"}
        wanted |= {f"{name}.{net}" for net in inner}
    assert wanted <= nodes, sorted(wanted - nodes)


def test_dual_rail_deck_drives_each_complement_from_its_own_inverted_source():
    cell, _, _, text = deck_settings("recovery_nand2dr")
    driven, partners = vector_inputs(cell)
    listed = re.search(r"^set complement_inputs = \((.*)\)$", text, re.M).group(1).split()
    assert listed == [str(bit + 1) for bit, name in enumerate(driven) if name in partners]
    _, nets, _ = next(item for item in instances(text) if item[0] == "xd")
    ports = dict(zip([port for port, _ in cell_nets(cell)[0]], nets))
    circuit = (ROOT / "benches" / "recovery_circuit.inc").read_text()
    for bit, pin in enumerate(driven, 1):
        assert ports[pin] == f"in{bit}"
        assert ports[partners[pin]] == f"in{bit}n"
        assert re.search(rf"^vin{bit}n in{bit}ns 0 pwl\(0 0 1 0\)$", text, re.M)
        resistance = re.search(rf"^rin{bit} in{bit}s in{bit} (\S+)$", circuit, re.M).group(1)
        assert re.search(rf"^rin{bit}n in{bit}ns in{bit}n {resistance}$", text, re.M)
    assert ports["Y"] == "y" and ports["Y_N"] == "yn"
    assert re.search(r"^itrin yn 0 pwl\(0 0 1 0\)$", text, re.M)


def test_dual_rail_load_keeps_its_inputs_legal_pairs_of_the_driver_outputs():
    cell, _, _, text = deck_settings("recovery_nand2dr")
    ports = [port for port, _ in cell_nets(cell)[0]]
    load = dict(zip(ports, next(nets for name, nets, _ in instances(text) if name == "xl")))
    _, partners = vector_inputs(cell)
    for pin, partner in partners.items():
        assert {load[pin], load[partner]} == {"y", "yn"}, pin
    assert sum(net == "y" for net in load.values()) == sum(net == "yn" for net in load.values()) == 2


@pytest.mark.parametrize("bench", list(datasheet.RECOVERY))
def test_floating_nodes_have_initial_conditions_of_the_circuit(bench):
    text = deck_settings(bench)[3]
    floating = re.search(r"^set floating = \((.*)\)$", text, re.M).group(1).split()
    forced = re.findall(r"v\((\S+?)\)=\{ic(\d+)\}", re.search(r"^\.ic (.*)$", text, re.M).group(1))
    assert forced == [(node, str(number)) for number, node in enumerate(floating, 1)]
    circuit = (ROOT / "benches" / "recovery_circuit.inc").read_text()
    sweep = (ROOT / "benches" / "recovery_sweep.inc").read_text()
    slots = int(re.search(r"^let nic = (\d+)$", sweep, re.M).group(1))
    assert len(floating) <= slots
    assert all(re.search(rf"\bic{number}=1\.65\b", circuit) for number in range(1, slots + 1))


# SCREEN

STAND_IN = """* recovery sweep on a resistor stand-in
.include "{root}/benches/recovery_circuit.inc"
.param vdd=3.3
r1 pcp y 10k
r2 y pcn 10k
r3 y yl 10k
r4 yl rp 10k
r5 yl yll 10k
r6 yll rn 10k
.ic v(yl)={{ic1}} v(yll)={{ic2}}
itri y 0 pwl(0 0 1 0)
{circuit}
.control
set cellname = stand_in
set nodes = ( y yl yll )
set floating = ( yl yll )
let nvectors = 4
let levels = 0*vector(4)
let levels[0] = 1
let levels[1] = 1
let levels[2] = 1
let levels[3] = 0
{candidates}
{settings}
let noise_floor = 0
let xcheck = 0
let chgtol_bench = 1e-16
.endc
.include "{root}/benches/recovery_sweep.inc"
.control
quit
.endc
{fullscreen}
.end
"""


def screen_records(tmp_path: Path, candidates: str, fullscreen: bool = False, until: str = "@phase ",
                   circuit: str = "", settings: str = "", whole: bool = False) -> list[str]:
    """The sweep's records up to the first record that starts with until, where the process is stopped."""
    deck = tmp_path / "stand_in.sp"
    deck.write_text(STAND_IN.format(root=ROOT, candidates=candidates, circuit=circuit, settings=settings,
                                    fullscreen=".param fullscreen=1" if fullscreen else ""))
    records = []
    with subprocess.Popen(["ngspice", "-b", str(deck)], stdout=subprocess.PIPE, stderr=subprocess.DEVNULL,
                          text=True, cwd=tmp_path) as process:
        try:
            for line in process.stdout:
                if line.startswith("@") and whole:
                    records.append(line.strip())
                elif line.startswith("@"):
                    records.append(line.split(" ", 1)[0] + " " + line.split(" ", 2)[-1].strip())
                if line.startswith(until):
                    break
        finally:
            process.kill()
    return records


# Each candidate is screened at the three ramps, and only the candidates in CI
@pytest.mark.parametrize("fullscreen, jobs", [(False, 9), (True, 12)])
def test_ci_screen_runs_only_the_committed_candidates(tmp_path, fullscreen, jobs):
    records = screen_records(tmp_path, "set candidates1 = ( 2 0 )\nset candidates0 = ( 3 )", fullscreen)
    assert records[1:] == ["@candidate level=1 vector=2", "@candidate level=1 vector=0",
                           "@candidate level=0 vector=3", f"@phase phase=0 jobs={jobs}"]


# The worst screened candidate of each level is swept, in either order of the lists
@pytest.mark.parametrize("candidates, worst", [
    ("set candidates1 = ( 2 )\nset candidates0 = ( 3 )", "level1=2 level0=3"),
    ("set candidates0 = ( 3 )\nset candidates1 = ( 1 )", "level1=1 level0=3"),
])
def test_single_candidates_are_swept(tmp_path, candidates, worst):
    records = screen_records(tmp_path, candidates, until="@worst ")
    assert "@phase phase=0 jobs=6" in records
    assert records[-1] == f"@worst {worst} screen=candidates"


def test_deck_without_candidates_screens_every_vector(tmp_path):
    assert screen_records(tmp_path, "")[1:] == ["@phase phase=0 jobs=12"]


@pytest.mark.parametrize("candidates, message", [
    ("set candidates1 = ( 3 )\nset candidates0 = ( 3 )", "candidate 3 is listed under level 1, and its output is"),
    ("set candidates1 = ( 0 )\nset candidates0 = ( 4 )", "candidate 4 of level 0 is not an input vector"),
    ("set candidates1 = ( 0 )", "the deck commits candidates of one output level only"),
])
def test_misplaced_candidates_stop_the_sweep(tmp_path, candidates, message):
    records = screen_records(tmp_path, candidates)
    assert f"@error {message}" in " ".join(records)
    assert not any(record.startswith(("@phase", "@point")) for record in records)


# DUAL-RAIL SOURCES
# Each of the four inputs of the stand-in loads its source with the same resistor, so with every
# complement the inverse of its partner each vector holds exactly two inputs high and draws the same.
DUAL_CIRCUIT = """vin1n in1ns 0 pwl(0 0 1 0)
rin1n in1ns in1n 100
vin2n in2ns 0 pwl(0 0 1 0)
rin2n in2ns in2n 100
rg1 in1 0 10k
rg2 in2 0 10k
rg1n in1n 0 10k
rg2n in2n 0 10k
r7 pcn yn 10k
r8 yn pcp 10k
itrin yn 0 pwl(0 0 1 0)"""


def test_complement_sources_invert_their_partners_and_count_in_the_energy(tmp_path):
    records = screen_records(tmp_path, "", circuit=DUAL_CIRCUIT, whole=True, until="@worst ",
                             settings="set complement_inputs = ( 1 2 )\nset complement_output")
    points = dual_points([record for record in records if record.startswith(("@point ", "@complement "))])
    fastest = {point.vector: point for point in points if point.ramp == 1e-8}
    assert sorted(fastest) == [0, 1, 2, 3]
    inputs = 2 * 3.3**2 / 10.1e3 * fastest[0].period
    energies = [fastest[vector].e_last for vector in range(4)]
    assert energies == pytest.approx([energies[0]] * 4, rel=1e-6)
    assert energies[0] > inputs
    assert all(point.complement.level == 1 - point.level for point in points)


# Without the list the complement sources stay at 0 V, so the check above can fail
def test_without_complement_sources_the_vectors_draw_apart(tmp_path):
    circuit = "\n".join(line for line in DUAL_CIRCUIT.splitlines() if "yn" not in line)
    records = screen_records(tmp_path, "", circuit=circuit, whole=True, until="@worst ")
    points = [recovery.parse_point(record, "x") for record in records if record.startswith("@point ")]
    fastest = {point.vector: point.e_last for point in points if point.ramp == 1e-8}
    step = 3.3**2 / 10.1e3 * next(point.period for point in points if point.ramp == 1e-8)
    assert fastest[1] - fastest[0] == pytest.approx(step, rel=1e-3)
    assert fastest[3] - fastest[0] == pytest.approx(2 * step, rel=1e-3)
