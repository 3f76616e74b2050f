import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from scrl import datasheet, recovery
from scrl.cells import FUNCTIONS
from scrl.characterise.logic import parse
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


@pytest.mark.parametrize("bench", list(datasheet.RECOVERY))
def test_deck_levels_follow_the_cell_function(bench):
    cell, levels, _, _ = deck_settings(bench)
    assert cell == datasheet.RECOVERY[bench]
    inputs = [name for name, kind in read_pininfo(ROOT / "cells" / f"{cell}.cdl", cell) if kind == "I"]
    function = parse(FUNCTIONS[cell]["Y"])
    assert len(levels) == 2 ** len(inputs)
    for vector, level in levels.items():
        assert function({name: bool(vector >> bit & 1) for bit, name in enumerate(inputs)}) == bool(level), vector


@pytest.mark.parametrize("bench", list(datasheet.RECOVERY))
def test_committed_candidates_sit_on_their_level(bench):
    _, levels, listed, _ = deck_settings(bench)
    assert sorted(listed) in ([], [0, 1])
    for level, vectors in listed.items():
        assert vectors and all(levels.get(vector) == level for vector in vectors), (level, vectors)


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


def screen_records(tmp_path: Path, candidates: str, fullscreen: bool = False, until: str = "@phase ") -> list[str]:
    """The sweep's records up to the first record that starts with until, where the process is stopped."""
    deck = tmp_path / "stand_in.sp"
    deck.write_text(STAND_IN.format(root=ROOT, candidates=candidates,
                                    fullscreen=".param fullscreen=1" if fullscreen else ""))
    records = []
    with subprocess.Popen(["ngspice", "-b", str(deck)], stdout=subprocess.PIPE, stderr=subprocess.DEVNULL,
                          text=True, cwd=tmp_path) as process:
        try:
            for line in process.stdout:
                if line.startswith("@"):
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
