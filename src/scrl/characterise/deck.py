"""The ngspice deck of one cell at one corner, and what it must print."""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from scrl.characterise.logic import Arc, arcs
from scrl.characterise.setup import Cell, Corner, Grid

START = 0.2      # ns before the first input edge
SETTLE = 5.0     # ns of hold past the ramp, and more with the load
SETTLE_PER_PF = 400.0
SLEW_SPAN = 0.6  # share of the swing between the 20 % and 80 % points
INPUT_OHMS = 1.0
RETRY_SHORTFALL = 1e-3   # share of the stop time that a transient may end short of before its rerun


@dataclass(frozen=True)
class Point:
    arc: int
    slew: int
    load: int
    ramp: float   # ns, 0 to 100 %
    rise_at: float
    fall_at: float
    end: float


# Figures printed for each point, in order
POINT_FIGURES = ("delay_in_rise", "slew_in_rise", "delay_in_fall", "slew_in_fall",
                 "energy_in_rise", "energy_in_fall", "charge_in_rise", "charge_in_fall",
                 "settled_in_rise", "settled_in_fall")


def plan(cell: Cell, grid: Grid) -> tuple[list[Arc], list[Point]]:
    found = arcs(cell.functions, cell.inputs, cell.legal)
    points = []
    for number, _ in enumerate(found):
        for slew_index, slew in enumerate(grid.slews):
            for load_index, load in enumerate(grid.loads):
                ramp = slew / SLEW_SPAN
                hold = ramp + SETTLE + SETTLE_PER_PF * load
                rise_at = START
                fall_at = rise_at + ramp + hold
                points.append(Point(number, slew_index, load_index, ramp, rise_at, fall_at, fall_at + ramp + hold))
    return found, points


def _time(value_ns: float) -> str:
    return f"{value_ns:.6g}n"


def _level(value: bool, vdd: float) -> str:
    return f"{vdd:g}" if value else "0"


def write(cell: Cell, corner: Corner, grid: Grid, netlist: Path, header: str, options: str) -> tuple[str, list[Arc], list[Point]]:
    """The deck text, its arcs and its points. header holds the model lines."""
    vdd = corner.vdd
    half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
    found, points = plan(cell, grid)

    lines = [f"* {cell.name} at {corner.name} {corner.temp:g} C, written by scrl.characterise",
             header.rstrip("\n"), options.rstrip("\n"), f".temp {corner.temp:g}",
             f'.include "{netlist.resolve()}"', "", "* SUPPLIES"]
    for port in cell.supplies:
        lines.append(f"v_{port} {port} 0 {cell.level(port, vdd):g}")
    # Each input is driven through 1 ohm. With ideal sources on all four gates of scrl_aoi22_1,
    # ngspice stopped with "timestep too small" on the branch of a held input at an edge of another.
    lines += ["", "* INPUTS AND LOADS"]
    for port in cell.inputs:
        lines.append(f"v_{port} {port}_source 0 pwl(0 0 1 0)")
        lines.append(f"r_{port} {port}_source {port} {INPUT_OHMS:g}")
    for port in cell.outputs:
        lines.append(f"c_{port} {port} 0 {grid.loads[0]:g}p")
    lines += ["", f"x_dut {' '.join(name for name, _ in cell.ports)} {cell.name}", "",
              ".control", "set num_threads=1", "set noaskquit"]
    supply_power = " + ".join(f"v({port})*i(v_{port})" for port in cell.supplies)

    for point in points:
        arc = found[point.arc]
        side = dict(arc.side)
        lines.append(f"* arc {point.arc} point {point.slew} {point.load}")
        for port in cell.inputs:
            rise_end, fall_end = point.rise_at + point.ramp, point.fall_at + point.ramp
            if port == arc.pin:
                lines.append(f"alter @v_{port}[pwl] = [ 0 0 {_time(point.rise_at)} 0 {_time(rise_end)} {vdd:g} "
                             f"{_time(point.fall_at)} {vdd:g} {_time(fall_end)} 0 ]")
            elif port == arc.partner:
                lines.append(f"alter @v_{port}[pwl] = [ 0 {vdd:g} {_time(point.rise_at)} {vdd:g} {_time(rise_end)} 0 "
                             f"{_time(point.fall_at)} 0 {_time(fall_end)} {vdd:g} ]")
            else:
                level = _level(side.get(port, False), vdd)
                lines.append(f"alter @v_{port}[pwl] = [ 0 {level} 1 {level} ]")
        for port in cell.outputs:
            load = grid.loads[point.load] if port == arc.output else grid.loads[0]
            lines.append(f"alter c_{port} = {load:g}p")
        step = min(point.ramp / 20, 0.02)
        stop = point.end + START
        lines.append(f"tran {_time(step / 10)} {_time(stop)} 0 {_time(step)}")
        # A transient that stops short is run once more with half the print step, which sets the first
        # step. scrl_nand2_1 at ss -40 C stopped with "timestep too small" 3e-17 s into one point and
        # ran through with the step halved. A second stop leaves the measurements to fail.
        lines += [
            "let t_last = time[length(time) - 1]",
            f"if t_last < {stop * (1 - RETRY_SHORTFALL):.6g}e-9",
            f"echo scrl retry {point.arc} {point.slew} {point.load}",
            "destroy all",
            f"tran {_time(step / 20)} {_time(stop)} 0 {_time(step)}",
            "end",
        ]
        out_rise = "rise" if arc.positive else "fall"
        out_fall = "fall" if arc.positive else "rise"
        lines += [
            f"meas tran m0 trig v({arc.pin}) val={half:g} rise=1 targ v({arc.output}) val={half:g} {out_rise}=1",
            _slew("m1", arc.output, out_rise, low, high),
            f"meas tran m2 trig v({arc.pin}) val={half:g} fall=1 targ v({arc.output}) val={half:g} {out_fall}=1",
            _slew("m3", arc.output, out_fall, low, high),
            f"let p_supply = -({supply_power})",
            f"meas tran m4 integ p_supply from={_time(point.rise_at)} to={_time(point.fall_at)}",
            f"meas tran m5 integ p_supply from={_time(point.fall_at)} to={_time(point.end)}",
            f"meas tran m6 integ i(v_{arc.pin}) from={_time(point.rise_at)} to={_time(point.fall_at)}",
            f"meas tran m7 integ i(v_{arc.pin}) from={_time(point.fall_at)} to={_time(point.end)}",
            f"meas tran m8 find v({arc.output}) at={_time(point.fall_at)}",
            f"meas tran m9 find v({arc.output}) at={_time(point.end)}",
            f"echo scrl point {point.arc} {point.slew} {point.load} " + " ".join(f"$&m{k}" for k in range(10)),
            "destroy all",
        ]

    lines.append("* LEAKAGE")
    for number, vector in enumerate(cell.states):
        for port, value in vector:
            level = _level(value, vdd)
            lines.append(f"alter @v_{port}[pwl] = [ 0 {level} 1 {level} ]")
        lines += ["op", f"let p_supply = -({supply_power})"]
        lines += [f"let o_{port} = v({port})" for port in cell.outputs]
        lines += [f"echo scrl leakage {number} $&p_supply " + " ".join(f"$&o_{port}" for port in cell.outputs),
                  "destroy all"]
    lines += ["echo scrl done", "quit", ".endc", ".end", ""]
    return "\n".join(lines), found, points


def _slew(name: str, output: str, edge: str, low: float, high: float) -> str:
    first, last = (low, high) if edge == "rise" else (high, low)
    return f"meas tran {name} trig v({output}) val={first:g} {edge}=1 targ v({output}) val={last:g} {edge}=1"
