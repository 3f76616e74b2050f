"""Figures of the charge-recovery bench from the records that its ngspice session prints."""

from __future__ import annotations

import argparse
import csv
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from scrl import spice, triode
from scrl.cells import FUNCTIONS
from scrl.cli import dispatch

NODE_LIMIT_MV = 0.1  # every node returns within this over the last cycle
DRIFT_LIMIT_PCT = 1.0  # the last two cycles agree within this
NULL_V = 1.65
SWING_V = 1.65
GMIN_FACTOR = 1000  # the lowered gmin of the shift run
RAMP_FAST = 1e-12  # the fast-limit check
PROBE_WINDOW_V = 0.3  # largest V_DS used in the triode fit
FIELDS = ("cell", "vector", "level", "ramp", "cycles", "attempt", "gmin_low", "swing", "e_last", "e_prev",
          "node_mv", "high", "null", "q_split", "steps", "tmax", "nseg", "reltol", "trtol", "t_last", "period", "closed")
COMPLEMENT_COLUMNS = ("complement_node", "complement_level", "complement_high", "complement_null", "complement_q_split")


class BenchError(ValueError):
    """A bench log or data file that can't give a figure."""


@dataclass
class Complement:
    """The second output of a dual-rail cell at one point, at the other level."""

    node: str
    level: int
    high: float
    null: float
    q_split: float


def closes(node_mv: float, drift_pct: float) -> bool:
    """Whether a point's nodes returned and its last two cycles agreed."""
    return node_mv <= NODE_LIMIT_MV and drift_pct <= DRIFT_LIMIT_PCT


@dataclass
class Point:
    cell: str
    vector: int
    level: int
    ramp: float
    cycles: int
    attempt: int
    gmin_low: float
    swing: int
    e_last: float
    e_prev: float
    node_mv: float
    high: float
    null: float
    q_split: float
    steps: int
    tmax: float
    nseg: int
    reltol: float
    trtol: float
    t_last: float
    period: float
    closed: int
    complement: Complement | None = None

    @property
    def drift_pct(self) -> float:
        return 100 * abs(self.e_last - self.e_prev) / abs(self.e_last)

    @property
    def is_closed(self) -> bool:
        return closes(self.node_mv, self.drift_pct)

    @property
    def normal(self) -> bool:
        return self.gmin_low == 0 and self.swing == 1


@dataclass
class Log:
    points: list[Point] = field(default_factory=list)
    worst: dict[int, int] = field(default_factory=dict)
    errors: list[str] = field(default_factory=list)
    xcheck: dict[int, dict[str, str]] = field(default_factory=dict)
    triode: dict[int, dict[str, str]] = field(default_factory=dict)
    complement_triode: dict[int, dict[str, str]] = field(default_factory=dict)
    static: dict[str, str] | None = None


# PARSING


def _pairs(line: str, where: str) -> dict[str, str]:
    pairs = {}
    for word in line.split()[1:]:
        key, sign, value = word.partition("=")
        if not sign or not key:
            raise BenchError(f"{where}: {word!r} is not KEY=VALUE")
        pairs[key] = value
    return pairs


def _number(pairs: dict[str, str], key: str, where: str) -> float:
    if key not in pairs:
        raise BenchError(f"{where}: no {key}")
    try:
        value = float(pairs[key])
    except ValueError:
        raise BenchError(f"{where}: {key}={pairs[key]!r} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{where}: {key} is not finite")
    return value


def parse_point(line: str, where: str) -> Point:
    pairs = _pairs(line, where)
    values = {}
    for name in FIELDS:
        if name == "cell":
            if "cell" not in pairs:
                raise BenchError(f"{where}: no cell")
            values[name] = pairs["cell"]
        elif name in ("vector", "level", "cycles", "attempt", "swing", "steps", "nseg", "closed"):
            values[name] = int(round(_number(pairs, name, where)))
        else:
            values[name] = _number(pairs, name, where)
    if values["e_last"] == 0:
        raise BenchError(f"{where}: the transient gave no energy")
    return Point(**values)


def attach_complement(log: Log, line: str, where: str) -> None:
    """The second output of a @complement record, on the @point record it follows."""
    pairs = _pairs(line, where)
    if not log.points:
        raise BenchError(f"{where}: @complement before any @point")
    point = log.points[-1]
    if point.complement is not None:
        raise BenchError(f"{where}: a second @complement for one point")
    for key in ("cell", "node"):
        if not pairs.get(key):
            raise BenchError(f"{where}: no {key}")
    follows = (pairs["cell"] == point.cell
               and int(round(_number(pairs, "vector", where))) == point.vector
               and int(round(_number(pairs, "attempt", where))) == point.attempt
               and math.isclose(_number(pairs, "ramp", where), point.ramp, rel_tol=1e-9))
    if not follows:
        raise BenchError(f"{where}: @complement is not of the @point before it")
    level = int(round(_number(pairs, "level", where)))
    if level != 1 - point.level:
        raise BenchError(f"{where}: {pairs['node']} is at level {level} where y is at {point.level}")
    point.complement = Complement(pairs["node"], level, _number(pairs, "high", where), _number(pairs, "null", where),
                                  _number(pairs, "q_split", where))


def read_log(path: Path) -> Log:
    """Every record line of a bench log, in order."""
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise BenchError(f"{path} can't be read: {error}") from error
    log = Log()
    for number, line in enumerate(lines, 1):
        where = f"{path.name}:{number}"
        if line.startswith("@point "):
            log.points.append(parse_point(line, where))
        elif line.startswith("@worst "):
            pairs = _pairs(line, where)
            log.worst = {1: int(_number(pairs, "level1", where)), 0: int(_number(pairs, "level0", where))}
        elif line.startswith("@complement "):
            attach_complement(log, line, where)
        elif line.startswith("@complement_triode "):
            pairs = _pairs(line, where)
            log.complement_triode[int(_number(pairs, "level", where))] = pairs
        elif line.startswith(("@minimum ", "@settings ", "@phase ", "@candidate ")):
            _pairs(line, where)
        elif line.startswith("@error "):
            log.errors.append(line[len("@error "):])
        elif line.startswith("@xcheck "):
            pairs = _pairs(line, where)
            log.xcheck[int(_number(pairs, "level", where))] = pairs
        elif line.startswith("@triode "):
            pairs = _pairs(line, where)
            log.triode[int(_number(pairs, "level", where))] = pairs
        elif line.startswith("@static "):
            log.static = _pairs(line, where)
        elif line.startswith("@"):
            raise BenchError(f"{where}: unknown record {line.split()[0]}")
    if log.errors:
        raise BenchError("; ".join(log.errors))
    if not log.points:
        raise BenchError(f"{path} holds no @point record")
    return log


def check_outputs(points: list[Point]) -> bool:
    """Whether the cell has a second output, which every point must then carry, and no point otherwise."""
    cells = sorted({point.cell for point in points})
    if len(cells) != 1:
        raise BenchError(f"the log mixes the cells {', '.join(cells)}")
    cell = cells[0]
    if cell not in FUNCTIONS:
        raise BenchError(f"{cell} is no cell of the library")
    count = len(FUNCTIONS[cell])
    if count not in (1, 2):
        raise BenchError(f"{cell} has {count} outputs, and the bench measures one or two")
    dual = count == 2
    for point in points:
        if (point.complement is not None) != dual:
            state = "has no @complement record" if dual else "has a @complement record"
            raise BenchError(f"{cell} has {count} output{'s' if dual else ''}, and its point of vector {point.vector} "
                             f"at {point.ramp:g} s {state}")
    return dual


# SWEEP


def sweep(log: Log) -> dict[int, dict[float, Point]]:
    """The last normal point of each ramp, per output level, for the worst vector of that level."""
    worst = log.worst or {p.level: p.vector for p in log.points}
    levels: dict[int, dict[float, Point]] = {1: {}, 0: {}}
    for point in log.points:
        if point.normal and worst.get(point.level) == point.vector:
            levels[point.level][point.ramp] = point
    if not levels[1] or not levels[0]:
        raise BenchError("the sweep lacks points of one output level")
    return levels


@dataclass
class Minimum:
    ramp: float
    energy: float
    below: float
    above: float


def cycle_points(levels: dict[int, dict[float, Point]]) -> list[tuple[float, float, bool]]:
    """(ramp, E1 + E0, closed) at every ramp that both levels ran, by ramp."""
    ramps = sorted(set(levels[1]) & set(levels[0]))
    return [(ramp, levels[1][ramp].e_last + levels[0][ramp].e_last,
             levels[1][ramp].is_closed and levels[0][ramp].is_closed) for ramp in ramps]


def find_minimum(points: list[tuple[float, float, bool]]) -> Minimum:
    """The lowest closed point, accepted only between closed neighbours of higher energy."""
    closed = [(ramp, energy) for ramp, energy, ok in points if ok]
    if not closed:
        raise BenchError("no minimum found: no point closed")
    ramp, energy = min(closed, key=lambda item: item[1])
    index = [item[0] for item in points].index(ramp)
    if index == 0 or index == len(points) - 1:
        raise BenchError(f"no minimum found: the lowest closed point, {ramp:.3g} s, ends the sweep")
    below, above = points[index - 1], points[index + 1]
    for neighbour in (below, above):
        if not neighbour[2]:
            raise BenchError(f"no minimum found: the neighbour at {neighbour[0]:.3g} s of {ramp:.3g} s did not close")
        if neighbour[1] <= energy:
            raise BenchError(f"no minimum found: the neighbour at {neighbour[0]:.3g} s is not higher")
    return Minimum(ramp, energy, below[0], above[0])


# FIGURES


def outputs(point: Point) -> list[tuple[int, float, float]]:
    """Level, split level and null of each output of a point."""
    found = [(point.level, point.high, point.null)]
    if point.complement is not None:
        found.append((point.complement.level, point.complement.high, point.complement.null))
    return found


def swing(points: list[Point]) -> dict[str, float]:
    measured = [output for p in points if p.normal for output in outputs(p)]
    highs = [high for level, high, _ in measured if level == 1]
    lows = [high for level, high, _ in measured if level == 0]
    if not highs or not lows:
        raise BenchError("swing needs points of both output levels")
    return {"swing_high_v": min(highs), "swing_low_v": max(lows),
            "null_residual_v": max(abs(null - NULL_V) for _, _, null in measured)}


def cycle_drift(levels: dict[int, dict[float, Point]], minimum: Minimum, window: tuple[float, float]) -> float:
    """Largest drift of the last two cycles over the slope window and both sides of the minimum."""
    ramps = {ramp for ramp in levels[1] if window[0] <= ramp <= window[1]} | {minimum.below, minimum.above}
    drifts = [levels[level][ramp].drift_pct for ramp in ramps for level in (1, 0) if ramp in levels[level]]
    if not drifts:
        raise BenchError("no point to take the cycle drift from")
    return max(drifts)


def gmin_shift(points: list[Point], levels: dict[int, dict[float, Point]], gmin: float) -> float:
    lowered = [p for p in points if p.gmin_low > 0 and p.swing == 1]
    if not lowered:
        raise BenchError("no point ran with lowered gmin")
    for point in lowered:
        if not math.isclose(point.gmin_low * GMIN_FACTOR, gmin, rel_tol=1e-6):
            raise BenchError(f"lowered gmin {point.gmin_low:g} is not the configured {gmin:g} over {GMIN_FACTOR}")
    by_ramp: dict[float, dict[int, float]] = {}
    for point in lowered:
        by_ramp.setdefault(point.ramp, {})[point.level] = point.e_last
    shifted = [sum(energy.values()) for energy in by_ramp.values() if len(energy) == 2]
    normal = [levels[1][ramp].e_last + levels[0][ramp].e_last for ramp, energy in by_ramp.items()
              if len(energy) == 2 and ramp in levels[1] and ramp in levels[0]]
    if not shifted or len(shifted) != len(normal):
        raise BenchError("the lowered-gmin points lack a level or a normal partner")
    return 100 * abs(min(shifted) - min(normal)) / min(normal)


def read_columns(path: Path, columns: int) -> np.ndarray:
    """A wrdata file: each vector as a time column and a value column."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path} can't be read: {error}") from error
    if data.shape[1] != 2 * columns or data.shape[0] < 3:
        raise BenchError(f"{path} has {data.shape[1]} columns and {data.shape[0]} rows, not {2 * columns} columns")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path} holds a value that is not finite")
    return data


def charge_voltage(path: Path, t_last: float, period: float) -> float:
    """Charge each clock passes in each step of the last cycle times the voltage across its device."""
    data = read_columns(path, 5)
    time = data[:, 0]
    inside = np.flatnonzero((time >= t_last * (1 - 1e-9)) & (time <= (t_last + period) * (1 + 1e-9)))
    if inside.size < 3:
        raise BenchError(f"{path} holds no last cycle from {t_last:g} s")
    time = time[inside]
    v_p, i_p, v_n, i_n, v_y = (data[inside, 2 * k + 1] for k in range(5))
    step = np.diff(time)

    def middle(values):
        return (values[1:] + values[:-1]) / 2

    charge_p = -middle(i_p) * step
    charge_n = -middle(i_n) * step
    return float(np.sum(charge_p * (middle(v_p) - middle(v_y))) + np.sum(charge_n * (middle(v_n) - middle(v_y))))


def xcheck_ratio(log: Log, folder: Path) -> tuple[float, dict[int, tuple[float, float]]]:
    """Largest gap between source integral and charge-times-voltage sum, over |E1 - E0|."""
    pairs = {}
    for level in (1, 0):
        record = log.xcheck.get(level)
        if record is None:
            raise BenchError(f"no cross-check record of level {level}")
        where = f"@xcheck level {level}"
        source = _number(record, "e_last", where)
        summed = charge_voltage(folder / f"xcheck_level{level}.txt", _number(record, "t_last", where),
                                _number(record, "period", where))
        pairs[level] = (source, summed)
    difference = abs(pairs[1][0] - pairs[0][0])
    if difference == 0:
        raise BenchError("E1 equals E0 at the comparison ramp")
    return max(abs(source - summed) for source, summed in pairs.values()) / difference, pairs


@dataclass
class OnPath:
    """The driver's on path at one output level, as the triode estimate sees it."""

    k: float  # A/V^2
    v_dr: float  # V
    c_load: float  # F


def triode_path(log: Log, levels: dict[int, dict[float, Point]], folder: Path, level: int,
                ramp_compare: float, complement: bool = False) -> OnPath:
    """The on path of y at a level, or of the complement output yn at its own level."""
    kind, name = ("complement_triode", "triode_yn") if complement else ("triode", "triode")
    record = (log.complement_triode if complement else log.triode).get(level)
    if record is None:
        raise BenchError(f"no {kind} record of level {level}")
    where = f"@{kind} level {level}"
    current = _number(record, "current", where)
    duration = _number(record, "time", where)
    data = read_columns(folder / f"{name}_level{level}.txt", 3)
    time, v_y, v_p, v_n = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    v_ds = v_p - v_y if level == 1 else v_y - v_n
    ids = current * np.clip(time / duration, 0, 1)
    keep = (ids > 0) & (v_ds > 0) & (v_ds <= PROBE_WINDOW_V)
    if np.count_nonzero(keep) < 3:
        raise BenchError(f"{where}: fewer than 3 probe points under {PROBE_WINDOW_V} V")
    k, v_dr = triode.fit_triode(v_ds[keep], ids[keep])

    # yn is at this level while y is at the other one
    y_level = 1 - level if complement else level
    point = levels[y_level].get(ramp_compare)
    if point is None:
        raise BenchError(f"no point of level {y_level} at the comparison ramp {ramp_compare:g} s")
    if not complement:
        return OnPath(k, v_dr, point.q_split / SWING_V)
    if point.complement is None:
        raise BenchError(f"the point of level {y_level} at the comparison ramp has no complement output")
    return OnPath(k, v_dr, point.complement.q_split / SWING_V)


def fast_limit_ratio(energy: float, c_load: float) -> float:
    """Energy of a split and a merge at a ramp far under RC, over C V^2/2 for each of the two."""
    return energy / (2 * 0.5 * c_load * SWING_V**2)


def estimate(paths: list[dict[int, OnPath]], ramp: float, blend: float) -> float:
    """Cycle energy of the on paths of every output, each output's by level."""
    return sum(triode.cycle_energy(output[1].c_load, output[1].k, output[1].v_dr, output[0].c_load, output[0].k,
                                   output[0].v_dr, SWING_V, ramp, blend) for output in paths)


def slope_error(points: list[tuple[float, float, bool]], paths: list[dict[int, OnPath]], minimum: Minimum,
                blend: float) -> tuple[float, tuple[float, float]]:
    rc = max(triode.rc_time(path.c_load, path.k, path.v_dr) for output in paths for path in output.values())
    window = (10 * rc, minimum.ramp / 10)
    inside = [(ramp, energy) for ramp, energy, ok in points if ok and window[0] <= ramp <= window[1]]
    if len(inside) < 2:
        raise BenchError(f"the slope window {window[0]:.3g} to {window[1]:.3g} s holds {len(inside)} closed points")
    ramps = np.array([ramp for ramp, _ in inside])
    simulated = np.array([energy for _, energy in inside])
    estimated = np.array([estimate(paths, ramp, blend) for ramp in ramps])
    return triode.slope_error(ramps, simulated, estimated, window[0], window[1]), window


# REPORT


def figures(log: Log, folder: Path, gmin: float, ramp_compare: float = 1e-8,
            blend: float = 0.1) -> dict[str, float]:
    dual = check_outputs(log.points)
    levels = sweep(log)
    points = cycle_points(levels)
    minimum = find_minimum(points)
    result = swing(log.points)
    result["e_min_aj"] = minimum.energy * 1e18
    result["ramp_min_ns"] = minimum.ramp * 1e9
    result["refused_points"] = sum(1 for p in log.points if p.normal and not p.is_closed)
    result["gmin_shift_pct"] = gmin_shift(log.points, levels, gmin)
    paths = {level: triode_path(log, levels, folder, level, ramp_compare) for level in (1, 0)}
    for level, path in paths.items():
        result[f"k{level}_ua_v2"] = path.k * 1e6
        result[f"v_dr{level}_v"] = path.v_dr
        result[f"c_load{level}_ff"] = path.c_load * 1e15
    on_paths = [paths]
    if dual:
        complement = {level: triode_path(log, levels, folder, level, ramp_compare, complement=True) for level in (1, 0)}
        on_paths.append(complement)
        for level, path in complement.items():
            result[f"k{level}_yn_ua_v2"] = path.k * 1e6
            result[f"v_dr{level}_yn_v"] = path.v_dr
            result[f"c_load{level}_yn_ff"] = path.c_load * 1e15
    result["slope_error"], window = slope_error(points, on_paths, minimum, blend)
    result["slope_low_ns"], result["slope_high_ns"] = window[0] * 1e9, window[1] * 1e9
    result["cycle_drift_pct"] = cycle_drift(levels, minimum, window)
    if log.xcheck:
        result["xcheck_ratio"], pairs = xcheck_ratio(log, folder)
        for level, (source, summed) in pairs.items():
            result[f"xcheck_source{level}_aj"] = source * 1e18
            result[f"xcheck_sum{level}_aj"] = summed * 1e18
    for level, path in paths.items():
        fast = levels[level].get(RAMP_FAST)
        if fast is not None:
            c_load = path.c_load + (complement[1 - level].c_load if dual else 0)
            result[f"fast_limit_ratio{level}"] = fast_limit_ratio(fast.e_last, c_load)
    floors = [p.e_last for p in log.points if p.swing == 0]
    if floors:
        result["noise_floor_aj"] = max(abs(value) for value in floors) * 1e18
    if log.static is not None:
        static = _number(log.static, "e_cycle", "@static")
        result["static_cycle_aj"] = static * 1e18
        result["saving_x"] = static / minimum.energy
    return result


def write_csv(log: Log, out: Path, corner: str) -> None:
    dual = any(point.complement is not None for point in log.points)
    extra = COMPLEMENT_COLUMNS if dual else ()
    with out.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("corner",) + FIELDS + ("drift_pct",) + extra)
        for point in log.points:
            row = (corner,) + tuple(getattr(point, name) for name in FIELDS) + (f"{point.drift_pct:.6g}",)
            if point.complement is not None:
                complement = point.complement
                row += (complement.node, complement.level, complement.high, complement.null, complement.q_split)
            elif dual:
                row += ("",) * len(COMPLEMENT_COLUMNS)
            writer.writerow(row)


def configured_gmin(config: Path) -> float:
    try:
        values = spice.option_values(config)
    except spice.SpiceError as error:
        raise BenchError(str(error)) from error
    if "gmin" not in values:
        raise BenchError(f"{config} sets no gmin in [spice] options")
    return values["gmin"]


def post_main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="python -m scrl.recovery post")
    parser.add_argument("--dir", type=Path, default=None, help="run folder, default $SIGNOFF_DIR")
    parser.add_argument("--config", type=Path, default=Path("signoff/scrl.toml"))
    arguments = parser.parse_args(argv)
    folder = arguments.dir or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    if folder is None or not folder.is_dir():
        print("scrl.recovery: no run folder (set SIGNOFF_DIR or --dir)", file=sys.stderr)
        return 2
    try:
        log = read_log(folder / "run.log")
        result = figures(log, folder, configured_gmin(arguments.config))
        write_csv(log, folder / "recovery.csv", os.environ.get("SIGNOFF_CORNER", ""))
    except (BenchError, ValueError) as error:
        print(f"scrl.recovery: {error}", file=sys.stderr)
        return 1
    lines = [f"{name} = {value:.6g}" for name, value in result.items()]
    (folder / "figures.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


def main(argv: list[str] | None = None) -> int:
    return dispatch("python -m scrl.recovery", {"post": post_main}, argv)


if __name__ == "__main__":
    sys.exit(main())
