"""Corners, cells and the grid that the characteriser works from."""

from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path

from scrl import lef, lefread
from scrl.characterise import logic
from scrl.files import read_text

# Power and well ports, by name, as Liberty pg_pins
PG_TYPES = {"PC_P": "primary_power", "PC_N": "primary_ground", "VNW": "nwell", "VSUB": "pwell"}
BIAS_PINS = {"PC_P": "VNW", "PC_N": "VSUB"}


class SetupError(ValueError):
    """A configuration, cell or corner that the characteriser can't work from."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def label(self) -> str:
        """The kit's way of naming a corner, as in tt_027C_3v30 and ss_n40C_3v30."""
        degrees = round(self.temp)
        temp = f"n{-degrees:02d}" if degrees < 0 else f"{degrees:03d}"
        volts, hundredths = divmod(round(self.vdd * 100), 100)
        return f"{self.process}_{temp}C_{volts}v{hundredths:02d}"


@dataclass(frozen=True)
class Grid:
    slews: tuple[float, ...]   # ns, 20 to 80 %
    loads: tuple[float, ...]   # pF
    point: tuple[int, int]     # where pin capacitance is taken

    def __post_init__(self):
        for name, values in (("slews", self.slews), ("loads", self.loads)):
            if len(values) < 2 or any(value <= 0 for value in values) or list(values) != sorted(set(values)):
                raise SetupError(f"grid {name} must be two or more rising positive values, not {values}")
        if not (0 <= self.point[0] < len(self.slews) and 0 <= self.point[1] < len(self.loads)):
            raise SetupError(f"grid point {self.point} is off the grid")


# Thick-oxide cells switch in 0.1 to 3 ns, so the slews reach 3 ns and the loads 0.1 pF.
GRID = Grid(
    slews=(0.02, 0.05, 0.1, 0.2, 0.5, 1.0, 2.0, 3.0),
    loads=(0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1),
    point=(3, 4),
)


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple[tuple[str, str], ...]    # name and CDL kind, in subcircuit order
    functions: dict[str, logic.Function]
    area: float
    legal: logic.Legal | None = None     # allowed input states, None where every state is

    @property
    def inputs(self) -> list[str]:
        return [name for name, kind in self.ports if kind == "I"]

    @property
    def outputs(self) -> list[str]:
        return [name for name, kind in self.ports if kind == "O"]

    @property
    def supplies(self) -> list[str]:
        return [name for name, kind in self.ports if kind in ("P", "G")]

    def level(self, port: str, vdd: float) -> float:
        return vdd if dict(self.ports)[port] == "P" else 0.0

    @property
    def states(self) -> list[tuple[tuple[str, bool], ...]]:
        """Input states held for leakage, in deck order."""
        return logic.states(self.inputs, self.legal)


def read_config(path: Path) -> dict:
    """A sign-off configuration with its included files, [[corner]] entries merged by name."""
    text = read_text(path, "configuration", SetupError)
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SetupError(f"configuration {path} can't be read: {error}") from error
    corners: dict[str, dict] = {}
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        for corner in read_config(Path(name)).get("corner", []):
            corners.setdefault(corner.get("name"), {}).update(corner)
    for corner in data.get("corner", []):
        corners.setdefault(corner.get("name"), {}).update(corner)
    data["corner"] = list(corners.values())
    return data


def corners(config: dict, names: list[str] | None = None) -> list[Corner]:
    found = {}
    for entry in config.get("corner", []):
        try:
            corner = Corner(str(entry["name"]), str(entry["process"]), float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise SetupError(f"corner {entry.get('name', '?')} needs name, process, vdd and temp: {error}") from error
        found[corner.name] = corner
    if not found:
        raise SetupError("the configuration has no [[corner]]")
    names = names or list(found)
    missing = [name for name in names if name not in found]
    if missing:
        raise SetupError(f"no corner named {', '.join(missing)}; the configuration has {', '.join(found)}")
    return [found[name] for name in names]


def cell(name: str, functions: dict[str, str], cdl: Path, lef_file: Path, legal: str | None = None) -> Cell:
    """A cell from its schematic ports and LEF size. legal, where given, limits the input states."""
    try:
        ports = lef.read_pininfo(cdl, name)
    except lef.LefError as error:
        raise SetupError(str(error)) from error
    for port, kind in ports:
        if kind in ("P", "G") and port not in PG_TYPES:
            raise SetupError(f"{name}: supply port {port} is none of {', '.join(PG_TYPES)}")
        if kind == "B":
            raise SetupError(f"{name}: inout signal {port} is not characterised")
    try:
        parsed = logic.parse_outputs(functions, [port for port, kind in ports if kind == "O"])
    except logic.FunctionError as error:
        raise SetupError(f"{name}: {error}") from error
    allowed = None
    if legal is not None:
        try:
            allowed = logic.legal(legal, [port for port, kind in ports if kind == "I"])
        except logic.FunctionError as error:
            raise SetupError(f"{name}: {error}") from error
    try:
        macros = lefread.read_lef(lef_file)
    except lefread.LefReadError as error:
        raise SetupError(str(error)) from error
    if name not in macros:
        raise SetupError(f"{name}: LEF {lef_file} has no macro {name}")
    width, height = macros[name].size
    return Cell(name, tuple(ports), parsed, round(width * height, 6), allowed)
