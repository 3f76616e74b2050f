import math
from pathlib import Path

import pytest

from scrl import spice
from scrl.characterise import logic, setup
from scrl.characterise.__main__ import JobError, characterise
from scrl.libread import read_liberty

CASES = Path(__file__).parent / "cases"
CONFIG = Path(__file__).parent.parent / "signoff" / "scrl.toml"
PORTS = (("A", "I"), ("Y", "O"), ("PC_P", "P"), ("PC_N", "G"), ("VNW", "P"), ("VSUB", "G"))
CORNER = setup.Corner("tt", "tt", 3.3, 27)
GRID = setup.Grid(slews=(0.05, 0.5), loads=(0.001, 0.02), point=(0, 0))
ABSTOL = spice.option_values(CONFIG)["abstol"]

def run(tmp_path: Path, name: str, function: str) -> Path:
    cell = setup.Cell(name, PORTS, {"Y": logic.parse(function)}, 1.0)
    # These cells hold no kit device, so the deck goes without the kit's models.
    path, _ = characterise(cell, CORNER, GRID, CASES / f"{name}.spice", tmp_path / "lib", tmp_path / "runs",
                           spice.options(CONFIG), header="", abstol=ABSTOL)
    return path


def read_cell(tmp_path: Path, path: Path, name: str):
    """The cell group of a cell file, read as a library of one cell."""
    library = tmp_path / "one.lib"
    library.write_text('library ("one") {\n' + path.read_text().split("\n", 1)[1] + "}\n")
    (cell,) = read_liberty(library).find("cell", name)
    return cell


def timing(tmp_path: Path, path: Path, name: str):
    (output,) = read_cell(tmp_path, path, name).find("pin", "Y")
    (arc,) = output.find("timing")
    return arc


def ramp_response(ramp: float, tau: float, level: float, rising: bool = True) -> float:
    """Time at which an RC driven by a 0 to 1 ramp of length ramp reaches level, by bisection."""
    def value(time: float) -> float:
        if time <= ramp:
            return (time - tau * (1 - math.exp(-time / tau))) / ramp
        at_end = (ramp - tau * (1 - math.exp(-ramp / tau))) / ramp
        return 1 - (1 - at_end) * math.exp(-(time - ramp) / tau)

    low, high = 0.0, ramp + 50 * tau
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if value(middle) < level else (low, middle)
    return (low + high) / 2


def hand_delay_and_slew(slew: float, tau: float) -> tuple[float, float]:
    ramp = slew / 0.6
    delay = ramp_response(ramp, tau, 0.5) - ramp / 2
    return delay, ramp_response(ramp, tau, 0.8) - ramp_response(ramp, tau, 0.2)


def test_plain_capacitor_is_measured_as_pin_capacitance(tmp_path):
    path = run(tmp_path, "char_cap", "A")
    (pin,) = read_cell(tmp_path, path, "char_cap").find("pin", "A")
    for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
        assert float(pin.attributes[name]) == pytest.approx(0.005, rel=0.005)


def test_rc_delay_and_slew_match_the_hand_result(tmp_path):
    arc = timing(tmp_path, run(tmp_path, "char_rc", "A"), "char_rc")
    assert arc.attributes["timing_sense"] == "positive_unate"
    for kind, transition in (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")):
        slews, loads, delays = arc.table(kind)
        _, _, slews_out = arc.table(transition)
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                tau = 10e3 * (10e-15 + load * 1e-12) * 1e9
                delay, edge = hand_delay_and_slew(slew, tau)
                assert delays[i][j] == pytest.approx(delay, rel=0.005), (kind, slew, load)
                assert slews_out[i][j] == pytest.approx(edge, rel=0.005), (transition, slew, load)


def test_slow_rise_lands_in_the_rise_tables(tmp_path):
    arc = timing(tmp_path, run(tmp_path, "char_slow_rise", "!A"), "char_slow_rise")
    assert arc.attributes["timing_sense"] == "negative_unate"
    slews, loads, rise = arc.table("cell_rise")
    _, _, fall = arc.table("cell_fall")
    _, _, rise_slew = arc.table("rise_transition")
    _, _, fall_slew = arc.table("fall_transition")
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            assert rise[i][j] > 3 * fall[i][j]
            assert rise_slew[i][j] > 1.5 * fall_slew[i][j]
            # The rise goes through 100 kohm alone, as an RC driven by the inverted ramp.
            tau = 100e3 * (5e-15 + load * 1e-12) * 1e9
            assert rise[i][j] == pytest.approx(hand_delay_and_slew(slew, tau)[0], rel=0.005)


def test_failed_measurement_fails_the_run_and_writes_no_table(tmp_path):
    stale = tmp_path / "lib" / CORNER.label / "char_stuck.lib"
    stale.parent.mkdir(parents=True)
    stale.write_text("left from an earlier run\n")
    with pytest.raises(JobError, match="Error: measure"):
        run(tmp_path, "char_stuck", "A")
    assert not stale.exists()


def test_missing_netlist_fails(tmp_path):
    cell = setup.Cell("char_none", PORTS, {"Y": logic.parse("A")}, 1.0)
    with pytest.raises(JobError, match="extracted netlist .* is missing"):
        characterise(cell, CORNER, GRID, tmp_path / "char_none.spice", tmp_path / "lib", tmp_path / "runs",
                     spice.options(CONFIG), header="", abstol=ABSTOL)
    assert not (tmp_path / "lib").exists()


def test_switched_output_energy_is_its_own_capacitance_times_v_squared(tmp_path):
    cell = read_cell(tmp_path, run(tmp_path, "char_switched", "!A"), "char_switched")
    (power,) = cell.find("pin", "Y")[0].find("internal_power")
    _, _, rise = power.table("rise_power")
    _, _, fall = power.table("fall_power")
    # PC_P gives the load and the cell's own 5 fF C V^2 on a rise; the load's share is not the cell's.
    for row_rise, row_fall in zip(rise, fall):
        for value in row_rise:
            assert value == pytest.approx(5e-3 * 3.3 ** 2, rel=0.01)
        for value in row_fall:
            assert abs(value) < 1e-4


def test_a_cell_with_no_inputs_gives_its_outputs_and_the_hand_leakage(tmp_path):
    ports = (("HI", "O"), ("LO", "O"), ("PC_P", "P"), ("PC_N", "G"), ("VNW", "P"), ("VSUB", "G"))
    cell = setup.Cell("char_tie", ports, {"HI": logic.parse("1"), "LO": logic.parse("0")}, 1.0)
    path, _ = characterise(cell, CORNER, GRID, CASES / "char_tie.spice", tmp_path / "lib", tmp_path / "runs",
                           spice.options(CONFIG), header="", abstol=ABSTOL)
    group = read_cell(tmp_path, path, "char_tie")
    # V^2 / R through the 1 Gohm from PC_P to PC_N and the 2 Gohm from VNW to VSUB, in pW
    assert float(group.attributes["cell_leakage_power"]) == pytest.approx((3.3 ** 2 / 1e9 + 3.3 ** 2 / 2e9) / 1e-12,
                                                                          rel=1e-4)
    assert [(pin.args[0], pin.attributes["function"]) for pin in group.find("pin")] == [("HI", "1"), ("LO", "0")]
    assert not any(pin.find("timing") for pin in group.find("pin"))


def test_a_dual_rail_pair_switches_together_and_leaks_in_its_legal_states_only(tmp_path):
    ports = (("A", "I"), ("A_N", "I"), ("Y", "O"), ("Y_N", "O"), ("PC_P", "P"), ("PC_N", "G"), ("VNW", "P"),
             ("VSUB", "G"))
    cell = setup.Cell("char_dualrail", ports, {"Y": logic.parse("A"), "Y_N": logic.parse("A_N")}, 1.0,
                      logic.legal("A ^ A_N", ["A", "A_N"]))
    path, _ = characterise(cell, CORNER, GRID, CASES / "char_dualrail.spice", tmp_path / "lib", tmp_path / "runs",
                           spice.options(CONFIG), header="", abstol=ABSTOL)
    group = read_cell(tmp_path, path, "char_dualrail")

    # Each output crosses half the supply only with the partner switching the other way, and then
    # follows its input as the RC of char_rc does.
    for output, pin, ohms in (("Y", "A", 10e3), ("Y_N", "A_N", 20e3)):
        (arc,) = group.find("pin", output)[0].find("timing")
        assert (arc.attributes["related_pin"], arc.attributes["timing_sense"]) == (pin, "positive_unate")
        assert "when" not in arc.attributes
        for kind in ("cell_rise", "cell_fall"):
            slews, loads, delays = arc.table(kind)
            for i, slew in enumerate(slews):
                for j, load in enumerate(loads):
                    tau = ohms * (10e-15 + load * 1e-12) * 1e9
                    assert delays[i][j] == pytest.approx(hand_delay_and_slew(slew, tau)[0], rel=0.005), \
                        (output, kind, slew, load)

    # Each pin's capacitance is the charge into its own source.
    for pin, farads in (("A", 5e-15), ("A_N", 3e-15)):
        (group_pin,) = group.find("pin", pin)
        assert float(group_pin.attributes["capacitance"]) == pytest.approx(farads / 1e-12, rel=0.005)

    leakage = {item.attributes["when"]: float(item.attributes["value"]) for item in group.find("leakage_power")}
    assert sorted(leakage) == ["!A&A_N", "A&!A_N"]
    assert leakage["A&!A_N"] == pytest.approx(3.3 ** 2 / 1e9 / 1e-12, rel=1e-3)
    assert leakage["!A&A_N"] < 0.01


def test_a_transient_that_stops_short_is_run_again_and_gives_the_same_figures(tmp_path):
    """ngspice runs the rerun branch of the deck: here the first transient of one point is cut at
    half its stop time, as "timestep too small" cuts it, and the rerun gives the figures of a clean run."""
    from scrl.characterise import deck, ngspice

    cell = setup.Cell("char_rc", PORTS, {"Y": logic.parse("A")}, 1.0)
    text, _, points = deck.write(cell, CORNER, GRID, CASES / "char_rc.spice", "", spice.options(CONFIG))
    clean = ngspice.parse(ngspice.run(text, tmp_path / "clean"), points, len(cell.states), 1)
    assert clean.retries == []

    lines = text.splitlines()
    first = next(number for number, line in enumerate(lines) if line.startswith("tran "))
    words = lines[first].split()
    words[2] = f"{float(words[2][:-1]) / 2:.6g}n"
    lines[first] = " ".join(words)
    cut = ngspice.parse(ngspice.run("\n".join(lines), tmp_path / "cut"), points, len(cell.states), 1)
    assert cut.retries == [(0, 0, 0)]
    assert cut.points == clean.points
