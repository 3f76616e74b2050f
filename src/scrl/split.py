"""Last-cycle energy of the scrl_inv_1 recovery bench split by source and by cell, from benches/recovery_split.sp."""

from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

DRIFT_LIMIT_PCT = 1.0  # the last two cycles agree within this
NODE_LIMIT_MV = 0.1  # every node returns within this over the last cycle
SUM_LIMIT = 1e-3  # the sources add up to the total within this fraction
ENERGIES = ("e_clocks", "e_load", "e_loadload", "e_input", "e_well", "e_into_load", "e_into_loadload",
            "e_total", "e_prev", "e_into_load_prev")
SOURCES = ("e_clocks", "e_load", "e_loadload", "e_input", "e_well")
CELLS = ("driver", "load", "loadload", "well")


class SplitError(ValueError):
    """A split log that can't give the table."""


@dataclass(frozen=True)
class Point:
    ramp: float
    level: int
    energy: dict[str, float]
    node_mv: float

    @property
    def drift_pct(self) -> float:
        return drift(self.energy["e_total"], self.energy["e_prev"])

    @property
    def load_drift_pct(self) -> float:
        return drift(self.energy["e_into_load"], self.energy["e_into_load_prev"])

    def cells(self) -> dict[str, float]:
        """Energy dissipated in each cell over the last cycle, from what its sources and inputs deliver."""
        energy = self.energy
        return {"driver": energy["e_clocks"] + energy["e_input"] - energy["e_into_load"],
                "load": energy["e_into_load"] - energy["e_into_loadload"] + energy["e_load"],
                "loadload": energy["e_into_loadload"] + energy["e_loadload"],
                "well": energy["e_well"]}


def drift(last: float, previous: float) -> float:
    if last == 0:
        raise SplitError("a last cycle of zero energy")
    return 100 * abs(last - previous) / abs(last)


# PARSING


def _pairs(line: str, where: str) -> dict[str, str]:
    pairs = {}
    for word in line.split()[1:]:
        key, sign, value = word.partition("=")
        if not sign or not key or not value:
            raise SplitError(f"{where}: {word!r} is not KEY=VALUE")
        pairs[key] = value
    return pairs


def _number(pairs: dict[str, str], key: str, where: str) -> float:
    if key not in pairs:
        raise SplitError(f"{where}: no {key}")
    try:
        value = float(pairs[key])
    except ValueError:
        raise SplitError(f"{where}: {key}={pairs[key]!r} is not a number") from None
    if not math.isfinite(value):
        raise SplitError(f"{where}: {key} is not finite")
    return value


def parse_point(line: str, where: str) -> Point:
    pairs = _pairs(line, where)
    ramp = _number(pairs, "ramp", where)
    if ramp <= 0:
        raise SplitError(f"{where}: ramp {ramp} is not positive")
    level = _number(pairs, "level", where)
    if level not in (0, 1):
        raise SplitError(f"{where}: level {level} is neither 0 nor 1")
    energy = {key: _number(pairs, key, where) for key in ENERGIES}
    parts = sum(energy[key] for key in SOURCES)
    if abs(parts - energy["e_total"]) > SUM_LIMIT * abs(energy["e_total"]):
        raise SplitError(f"{where}: the sources add up to {parts:.6g} J against a total of {energy['e_total']:.6g} J")
    return Point(ramp, int(level), energy, _number(pairs, "node_mv", where))


def read_log(path: Path) -> list[Point]:
    """Every point of the log, two levels for each planned ramp, in ramp order."""
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise SplitError(f"{path} can't be read: {error}") from error
    plan: list[float] = []
    points: dict[tuple[float, int], Point] = {}
    done = False
    for number, line in enumerate(lines, 1):
        where = f"{path}:{number}"
        if line.startswith("@plan"):
            plan.append(_number(_pairs(line, where), "ramp", where))
        elif line.startswith("@split"):
            point = parse_point(line, where)
            if point.ramp not in plan:
                raise SplitError(f"{where}: ramp {point.ramp:g} s is not in the plan")
            if (point.ramp, point.level) in points:
                raise SplitError(f"{where}: a second point at ramp {point.ramp:g} s, level {point.level}")
            points[point.ramp, point.level] = point
        elif line.startswith("@done"):
            done = True
    if not plan:
        raise SplitError(f"{path} holds no @plan record")
    if not done:
        raise SplitError(f"{path} holds no @done record, so the run did not finish")
    missing = [f"{ramp:g} s level {level}" for ramp in plan for level in (1, 0) if (ramp, level) not in points]
    if missing:
        raise SplitError(f"{path} misses the points {', '.join(missing)}")
    return [points[ramp, level] for ramp in sorted(plan) for level in (1, 0)]


def check_closure(points: list[Point]) -> None:
    for point in points:
        where = f"ramp {point.ramp:g} s, level {point.level}"
        if point.drift_pct > DRIFT_LIMIT_PCT:
            raise SplitError(f"{where}: the last two cycles differ by {point.drift_pct:.3g} %, over {DRIFT_LIMIT_PCT} %")
        if point.load_drift_pct > DRIFT_LIMIT_PCT:
            raise SplitError(f"{where}: the load's energy of the last two cycles differs by "
                             f"{point.load_drift_pct:.3g} %, over {DRIFT_LIMIT_PCT} %")
        if point.node_mv > NODE_LIMIT_MV:
            raise SplitError(f"{where}: a node moved {point.node_mv:g} mV over the last cycle, over {NODE_LIMIT_MV} mV")


# FIT


def fit(first: tuple[float, float], second: tuple[float, float]) -> tuple[float, float]:
    """A and B of E(t) = A/t + B through two (ramp, energy) pairs."""
    (ramp1, energy1), (ramp2, energy2) = first, second
    if ramp1 <= 0 or ramp2 <= 0:
        raise SplitError("a fit needs positive ramps")
    if ramp1 == ramp2:
        raise SplitError(f"a fit needs two different ramps, and both are {ramp1:g}")
    fixed = (energy2 * ramp2 - energy1 * ramp1) / (ramp2 - ramp1)
    return (energy1 - fixed) * ramp1, fixed


# TABLE


def table(points: list[Point]) -> list[str]:
    """Shares of E1 + E0 in aJ per ramp, and the fixed part of each pair of neighbouring ramps."""
    ramps = sorted({point.ramp for point in points})
    by_ramp = {ramp: [point for point in points if point.ramp == ramp] for ramp in ramps}
    sources = {ramp: {key: sum(point.energy[key] for point in pair) * 1e18 for key in (*SOURCES, "e_total", "e_prev")}
               for ramp, pair in by_ramp.items()}
    cells = {ramp: {key: sum(point.cells()[key] for point in pair) * 1e18 for key in CELLS}
             for ramp, pair in by_ramp.items()}
    lines = ["E1 + E0 by source (aJ)",
             f"{'ramp_ns':>9} {'clocks':>9} {'load':>9} {'loadload':>9} {'input':>9} {'well':>9} {'total':>9} "
             f"{'previous':>9} {'drift_pct':>9}"]
    for ramp in ramps:
        row = sources[ramp]
        worst = max(point.drift_pct for point in by_ramp[ramp])
        lines.append(f"{ramp * 1e9:9.0f} " + " ".join(f"{row[key]:9.3f}" for key in (*SOURCES, "e_total", "e_prev"))
                     + f" {worst:9.3f}")
    lines += ["", "E1 + E0 by cell (aJ)",
              f"{'ramp_ns':>9} {'driver':>9} {'load':>9} {'loadload':>9} {'well':>9} {'total':>9}"]
    for ramp in ramps:
        row = cells[ramp]
        lines.append(f"{ramp * 1e9:9.0f} " + " ".join(f"{row[key]:9.3f}" for key in CELLS)
                     + f" {sum(row.values()):9.3f}")
    lines += ["", "E(t) = A/t + B through neighbouring ramps (B in aJ)",
              f"{'from_ns':>9} {'to_ns':>9} {'B_total':>9} {'B_loads':>9}"]
    for low, high in zip(ramps, ramps[1:]):
        _, fixed = fit((low, sources[low]["e_total"]), (high, sources[high]["e_total"]))
        loads = {ramp: cells[ramp]["load"] + cells[ramp]["loadload"] for ramp in (low, high)}
        _, fixed_loads = fit((low, loads[low]), (high, loads[high]))
        lines.append(f"{low * 1e9:9.0f} {high * 1e9:9.0f} {fixed:9.3f} {fixed_loads:9.3f}")
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m scrl.split")
    parser.add_argument("--log", type=Path, required=True, help="output of ngspice -b benches/recovery_split.sp")
    arguments = parser.parse_args(argv)
    try:
        points = read_log(arguments.log)
        check_closure(points)
        lines = table(points)
    except SplitError as error:
        print(f"scrl.split: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
