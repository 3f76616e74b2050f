"""Liberty tables from the figures of one ngspice run."""

from __future__ import annotations

from dataclasses import dataclass, field

from scrl.characterise.deck import Point
from scrl.characterise.logic import Arc, condition
from scrl.characterise.ngspice import Output, RunError
from scrl.characterise.setup import Cell, Corner, Grid

SETTLED = 0.01   # share of the swing an output may lie off its rail at the end of a hold
LOGIC = 0.10     # share of the swing a static output may lie off its rail

# Liberty units of the library
NS, PF, PJ, PW = 1e-9, 1e-12, 1e-12, 1e-12


@dataclass
class ArcTables:
    arc: Arc
    cell_rise: list[list[float]]
    rise_transition: list[list[float]]
    cell_fall: list[list[float]]
    fall_transition: list[list[float]]
    rise_power: list[list[float]]
    fall_power: list[list[float]]


@dataclass
class CellTables:
    cell: Cell
    arcs: list[ArcTables]
    capacitance: dict[str, tuple[float, float]] = field(default_factory=dict)  # rise and fall, pF
    leakage: list[tuple[str, float]] = field(default_factory=list)            # when and pW


def _state_index(cell: Cell, state: dict[str, bool]) -> int:
    for number, vector in enumerate(cell.states):
        if all(state.get(port, False) == value for port, value in vector):
            return number
    raise AssertionError(state)


def leakage_resolution(cell: Cell, vdd: float, abstol: float) -> float:
    """Least supply power, in W, that an operating point tells from zero: abstol on each supply's current."""
    return abstol * sum(cell.level(port, vdd) for port in cell.supplies)


def build(cell: Cell, corner: Corner, grid: Grid, arcs: list[Arc], points: list[Point], output: Output,
          abstol: float) -> CellTables:
    vdd = corner.vdd
    result = CellTables(cell, [])

    # A state with no device off, as in the tie cell, draws less than the run resolves, and its reading is
    # round-off of either sign. It is written as the resolution, which bounds it from above, and a reading
    # further below zero fails.
    resolution = leakage_resolution(cell, vdd, abstol)
    for number, vector in enumerate(cell.states):
        power, levels = output.leakage[number]
        state = dict(vector)
        for port, level in zip(cell.outputs, levels):
            expected = vdd if cell.functions[port](state) else 0.0
            if abs(level - expected) > LOGIC * vdd:
                raise RunError(f"{port} sits at {level:.3g} V with {condition(vector) or 'no input'}, "
                               f"not at {expected:g} V as its function says")
        if power < -resolution:
            raise RunError(f"the supplies give back {-power:.3g} W with {condition(vector) or 'no input'}, more "
                           f"than the {resolution:.3g} W that the run resolves")
        result.leakage.append((condition(vector), max(power, resolution) / PW))

    size = (len(grid.slews), len(grid.loads))
    empty = lambda: [[0.0] * size[1] for _ in range(size[0])]   # noqa: E731
    charges: dict[str, list[tuple[float, float]]] = {}
    for number, arc in enumerate(arcs):
        tables = ArcTables(arc, empty(), empty(), empty(), empty(), empty(), empty())
        low, high = arc.ends
        high_state, low_state = _state_index(cell, high), _state_index(cell, low)
        for point in (point for point in points if point.arc == number):
            figures = output.points[(point.arc, point.slew, point.load)]
            after_rise = vdd if arc.positive else 0.0
            for name, expected in (("settled_in_rise", after_rise), ("settled_in_fall", vdd - after_rise)):
                if abs(figures[name] - expected) > SETTLED * vdd:
                    raise RunError(f"{arc.output} from {arc.pin} did not settle at "
                                   f"slew {grid.slews[point.slew]} ns and load {grid.loads[point.load]} pF "
                                   f"({figures[name]:.4g} V against {expected:g} V)")

            hold_rise = (point.fall_at - point.rise_at) * NS
            hold_fall = (point.end - point.fall_at) * NS
            energy_rise = figures["energy_in_rise"] - output.leakage[high_state][0] * hold_rise
            energy_fall = figures["energy_in_fall"] - output.leakage[low_state][0] * hold_fall
            load_energy = grid.loads[point.load] * PF * vdd * vdd
            if arc.positive:
                out_rise = (figures["delay_in_rise"], figures["slew_in_rise"], energy_rise - load_energy)
                out_fall = (figures["delay_in_fall"], figures["slew_in_fall"], energy_fall)
            else:
                out_rise = (figures["delay_in_fall"], figures["slew_in_fall"], energy_fall - load_energy)
                out_fall = (figures["delay_in_rise"], figures["slew_in_rise"], energy_rise)
            i, j = point.slew, point.load
            tables.cell_rise[i][j], tables.rise_transition[i][j] = out_rise[0] / NS, out_rise[1] / NS
            tables.cell_fall[i][j], tables.fall_transition[i][j] = out_fall[0] / NS, out_fall[1] / NS
            tables.rise_power[i][j], tables.fall_power[i][j] = out_rise[2] / PJ, out_fall[2] / PJ
            if (i, j) == grid.point:
                charges.setdefault(arc.pin, []).append((-figures["charge_in_rise"], figures["charge_in_fall"]))
        result.arcs.append(tables)

    for pin in cell.inputs:
        if pin not in charges:
            raise RunError(f"input {pin} reaches no output, so it has no arc to measure its capacitance")
        rise = max(charge for charge, _ in charges[pin]) / vdd / PF
        fall = max(charge for _, charge in charges[pin]) / vdd / PF
        result.capacitance[pin] = (rise, fall)
    return result
