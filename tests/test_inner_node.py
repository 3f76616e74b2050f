import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from scrl import spice
from scrl.characterise.ngspice import NUMBER, run

ROOT = Path(__file__).resolve().parents[1]
FAULTS = Path(__file__).parent / "faults"
CONFIG = ROOT / "signoff" / "scrl.toml"

VDD = 3.3
NULL = VDD / 2
RAMP = 100.0    # ns, every input and rail edge
HOLD = 20.0     # ns
CYCLE = 4 * RAMP + HOLD
HOLD_END = CYCLE + 2 * RAMP + HOLD   # in the second cycle
STEP = 0.05     # ns
LOAD = "3f"
CLOSE = 0.1     # V from the rail
PROCESSES = 3   # ngspice runs at once

# CELLS
INPUTS = {"scrl_nand2_1": ("A", "B"), "scrl_nor2_1": ("A", "B"), "scrl_aoi21_1": ("A1", "A2", "B1"),
          "scrl_oai21_1": ("A1", "A2", "B1"), "scrl_aoi22_1": ("A1", "A2", "B1", "B2"),
          "scrl_nand2dr_1": ("A", "A_N", "B", "B_N")}
INNER = {"scrl_nand2_1": ("xn",), "scrl_nor2_1": ("xp",), "scrl_aoi21_1": ("xn", "xp"),
         "scrl_oai21_1": ("xn", "xp"), "scrl_aoi22_1": ("xa", "xb", "xp"), "scrl_nand2dr_1": ("xn", "xp")}
OUTPUTS = {cell: ("Y",) for cell in INPUTS} | {"scrl_nand2dr_1": ("Y", "Y_N")}
LOGIC = {"scrl_nand2_1": lambda a, b: (not (a and b),),
         "scrl_nor2_1": lambda a, b: (not (a or b),),
         "scrl_aoi21_1": lambda a1, a2, b1: (not ((a1 and a2) or b1),),
         "scrl_oai21_1": lambda a1, a2, b1: (not ((a1 or a2) and b1),),
         "scrl_aoi22_1": lambda a1, a2, b1, b2: (not ((a1 and a2) or (b1 and b2)),),
         "scrl_nand2dr_1": lambda a, a_n, b, b_n: (not (a and b), not (a_n or b_n))}
RAILS = ("PC_P", "PC_N", "VNW", "VSUB")

# Each variant is the schematic as written or a patched copy, with the devices the patch removes
VARIANTS = {
    "scrl_nand2_1": {
        "with": (None, ()),
        "without": ("nand2_without_pass_device", ("MP2",)),
    },
    "scrl_nor2_1": {
        "with": (None, ()),
        "without": ("nor2_without_pass_device", ("MN2",)),
    },
    "scrl_aoi21_1": {
        "with": (None, ()),
        "without": ("aoi21_without_pass_devices", ("MP3", "MN3", "MN4")),
        "without_mn4": ("aoi21_without_mn4", ("MN4",)),
    },
    "scrl_oai21_1": {
        "with": (None, ()),
        "without": ("oai21_without_pass_devices", ("MP3", "MP4", "MN3")),
        "without_mp4": ("oai21_without_mp4", ("MP4",)),
    },
    "scrl_aoi22_1": {
        "with": (None, ()),
        "without": ("aoi22_without_pass_devices", ("MP4", "MP5", "MP6", "MP7", "MP8", "MP9", "MN4", "MN5", "MN6")),
    },
    "scrl_nand2dr_1": {
        "with": (None, ()),
        "without": ("nand2dr_without_pass_devices", ("MP2", "MN4")),
    },
}
VECTORS = {
    "scrl_nand2_1": {"with": ("10",), "without": ("10",)},
    "scrl_nor2_1": {"with": ("01",), "without": ("01",)},
    "scrl_aoi21_1": {"with": ("100", "001"), "without": ("100", "001"), "without_mn4": ("001",)},
    # Where the weak state of most energy is not the one furthest from the rail, both are run, the
    # state of most energy first
    "scrl_oai21_1": {"with": ("110", "010", "011"), "without": ("110", "010", "011"), "without_mp4": ("110",)},
    "scrl_aoi22_1": {"with": ("1010", "1100", "1110"), "without": ("1010", "1100", "1110")},
    "scrl_nand2dr_1": {"with": ("1001",), "without": ("1001",)},
}


def netlist(cdl: str, name: str) -> str:
    """The CDL subcircuit for ngspice under name, where the kit's devices are subcircuits."""
    lines = []
    for line in cdl.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            lines.append(line)
        elif words[0].upper() == ".SUBCKT":
            lines.append(" ".join([words[0], name, *words[2:]]))
        elif words[0].upper() == ".ENDS":
            lines.append(line)
        elif words[0][0] in "Mm":
            lines.append("X" + " ".join(word for word in words if word.lower() != "m=1"))
        else:
            pytest.fail(f"unexpected schematic line {line!r}")
    return "\n".join(lines)


def devices(text: str) -> set[str]:
    return {line.split()[0].upper() for line in text.splitlines() if line.startswith(("M", "m"))}


def schematic(cell: str, patch: str | None, removed: tuple[str, ...], folder: Path) -> str:
    """The cell's CDL, or a copy of it with a planted fault applied by git apply."""
    original = (ROOT / "cells" / f"{cell}.cdl").read_text()
    if patch is None:
        return original
    copy = folder / patch
    (copy / "cells").mkdir(parents=True)
    shutil.copy(ROOT / "cells" / f"{cell}.cdl", copy / "cells")

    # Inside a repository git apply skips paths outside the current folder, so the search for
    # one stops at the copy.
    environment = dict(os.environ, GIT_CEILING_DIRECTORIES=str(folder))
    result = subprocess.run(["git", "apply", str(FAULTS / f"{patch}.patch")], cwd=copy, env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        pytest.fail(f"{patch}.patch does not apply to cells/{cell}.cdl: {result.stdout.strip()}")
    text = (copy / "cells" / f"{cell}.cdl").read_text()
    if devices(original) - devices(text) != set(removed) or devices(text) - devices(original):
        pytest.fail(f"{patch}.patch should remove exactly {', '.join(removed)}")
    return text


def rail(level: float) -> str:
    """A clock rail through two cycles: null, split to level, hold and merge back to null."""
    points = [(0.0, NULL)]
    for cycle in range(2):
        offset = cycle * CYCLE
        points += [(offset + RAMP, NULL), (offset + 2 * RAMP, level),
                   (offset + 2 * RAMP + HOLD, level), (offset + 3 * RAMP + HOLD, NULL)]
    points.append((2 * CYCLE, NULL))
    return "pwl(" + " ".join(f"{time:g}n {value:g}" for time, value in points) + ")"


def data(level: float) -> str:
    """An input through two cycles: at level from before the split to after the merge."""
    points = [(0.0, NULL)]
    for cycle in range(2):
        offset = cycle * CYCLE
        points += [(offset + RAMP, level), (offset + 3 * RAMP + HOLD, level), (offset + CYCLE, NULL)]
    return "pwl(" + " ".join(f"{time:g}n {value:g}" for time, value in points) + ")"


def bench(cell: str, variant: str, vector: str) -> tuple[list[str], list[str]]:
    """Circuit lines and .control lines of one case, on its own sources."""
    name = f"{variant}_{vector}"
    ports = [*INPUTS[cell], *OUTPUTS[cell], *RAILS]
    sources = {port: data(VDD if bit == "1" else 0.0) for port, bit in zip(INPUTS[cell], vector)}
    sources.update(PC_P=rail(VDD), PC_N=rail(0.0), VNW=f"{VDD:g}", VSUB="0")
    subcircuit = cell if variant == "with" else f"{cell}_{variant}"

    circuit = [f"* {name.upper()}"]
    circuit += [f"v_{name}_{port} {name}_{port} 0 {value}" for port, value in sources.items()]
    circuit.append(f"x_{name} {' '.join(f'{name}_{port}' for port in ports)} {subcircuit}")
    circuit += [f"c_{name}_{output} {name}_{output} 0 {LOAD}" for output in OUTPUTS[cell]]

    # Every device is off at null, so the operating point alone would leave the output and
    # inner nodes wherever leakage balances. They start at null instead.
    nodes = [f"x_{name}.{node}" for node in INNER[cell]] + [f"{name}_{output}" for output in OUTPUTS[cell]]
    circuit += [".ic " + " ".join(f"v({node})={NULL:g}" for node in nodes), ""]

    power = " + ".join(f"v({name}_{port})*i(v_{name}_{port})" for port in sources)
    control = [f"let p_{name} = -({power})",
               f"meas tran first_{name} integ p_{name} from=0 to={CYCLE:g}n",
               f"meas tran second_{name} integ p_{name} from={CYCLE:g}n to={2 * CYCLE:g}n"]
    control += [f"meas tran v{index}_{name} find v({node}) at={HOLD_END:g}n" for index, node in enumerate(nodes)]
    figures = [f"$&v{index}_{name}" for index in range(len(nodes))] + [f"$&first_{name}", f"$&second_{name}"]
    control.append(f"echo scrl case {name} {' '.join(figures)}")
    return circuit, control


def deck(cell: str, folder: Path) -> str:
    lines = [f"* {cell} inner nodes and cycle energy with and without pass devices, tt 27 C",
             spice.models("tt").rstrip("\n"), spice.options(CONFIG).rstrip("\n"), ".temp 27", "", "* CELLS"]
    for variant, (patch, removed) in VARIANTS[cell].items():
        name = cell if variant == "with" else f"{cell}_{variant}"
        lines += [netlist(schematic(cell, patch, removed, folder), name), ""]

    control = [".control", "set num_threads=1", "set noaskquit", f"tran {STEP:g}n {2 * CYCLE:g}n 0 {STEP:g}n"]
    for variant, vectors in VECTORS[cell].items():
        for vector in vectors:
            circuit, measures = bench(cell, variant, vector)
            lines += circuit
            control += measures
    lines += [*control, "echo scrl done", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def parse(cell: str, text: str) -> dict[str, dict[str, float]]:
    """Every case's figures, or a failure that names the first gap."""
    names = [*INNER[cell], *OUTPUTS[cell], "first", "second"]
    found: dict[str, dict[str, float]] = {}
    done = False
    for line in text.splitlines():
        words = line.split()
        if words[:1] and words[0].lower().startswith("error"):
            pytest.fail(f"ngspice reported: {line.strip()}")
        if words[:1] != ["scrl"]:
            continue
        if words[1:] == ["done"]:
            done = True
            continue
        if words[1:2] != ["case"] or len(words) != 3 + len(names):
            pytest.fail(f"unexpected line from the deck, so a measurement failed: {line.strip()!r}")
        if not all(NUMBER.match(word) for word in words[3:]):
            pytest.fail(f"ngspice printed a figure that is no number: {line.strip()!r}")
        if words[2] in found:
            pytest.fail(f"case {words[2]} was printed twice")
        found[words[2]] = dict(zip(names, map(float, words[3:])))

    expected = {f"{variant}_{vector}" for variant, vectors in VECTORS[cell].items() for vector in vectors}
    if set(found) != expected:
        pytest.fail(f"{cell}: cases {sorted(expected - set(found))} were not printed")
    if not done:
        pytest.fail(f"{cell}: the deck did not reach its end")
    return found


@pytest.fixture(scope="module")
def results(tmp_path_factory) -> dict[str, dict[str, dict[str, float]]]:
    folder = tmp_path_factory.mktemp("inner_node")

    def simulate(cell: str) -> str:
        return run(deck(cell, folder / cell / "patched"), folder / cell)

    cells = list(INPUTS)
    with ThreadPoolExecutor(max_workers=min(len(cells), PROCESSES)) as pool:
        printed = list(pool.map(simulate, cells))
    return {cell: parse(cell, text) for cell, text in zip(cells, printed)}


# INNER NODES AT THE END OF THE HOLD
FOLLOWS = [
    ("scrl_nand2_1", "with", "10", "xn", VDD),
    ("scrl_nor2_1", "with", "01", "xp", 0.0),
    ("scrl_aoi21_1", "with", "100", "xn", VDD),
    ("scrl_aoi21_1", "with", "001", "xp", 0.0),
    ("scrl_aoi21_1", "with", "001", "xn", 0.0),
    ("scrl_oai21_1", "with", "110", "xn", VDD),
    ("scrl_oai21_1", "with", "110", "xp", VDD),
    ("scrl_oai21_1", "with", "010", "xn", VDD),
    ("scrl_oai21_1", "with", "011", "xp", 0.0),
    ("scrl_aoi22_1", "with", "1010", "xa", VDD),
    ("scrl_aoi22_1", "with", "1010", "xb", VDD),
    ("scrl_aoi22_1", "with", "1100", "xp", 0.0),
    ("scrl_aoi22_1", "with", "1110", "xp", 0.0),
    ("scrl_nand2dr_1", "with", "1001", "xn", VDD),
    ("scrl_nand2dr_1", "with", "1001", "xp", 0.0),
]
STOPS_SHORT = [
    ("scrl_nand2_1", "without", "10", "xn", VDD),
    ("scrl_nor2_1", "without", "01", "xp", 0.0),
    ("scrl_aoi21_1", "without", "100", "xn", VDD),
    ("scrl_aoi21_1", "without", "001", "xp", 0.0),
    ("scrl_aoi21_1", "without_mn4", "001", "xn", 0.0),
    ("scrl_oai21_1", "without", "110", "xn", VDD),
    ("scrl_oai21_1", "without", "010", "xn", VDD),
    ("scrl_oai21_1", "without", "011", "xp", 0.0),
    ("scrl_oai21_1", "without_mp4", "110", "xp", VDD),
    ("scrl_aoi22_1", "without", "1010", "xa", VDD),
    ("scrl_aoi22_1", "without", "1010", "xb", VDD),
    ("scrl_aoi22_1", "without", "1100", "xp", 0.0),
    ("scrl_aoi22_1", "without", "1110", "xp", 0.0),
    ("scrl_nand2dr_1", "without", "1001", "xn", VDD),
    ("scrl_nand2dr_1", "without", "1001", "xp", 0.0),
]


def label(case: tuple) -> str:
    return "-".join(str(part) for part in case[:4])


@pytest.mark.parametrize("case", FOLLOWS, ids=label)
def test_inner_node_reaches_the_rail(results, case):
    cell, variant, vector, node, level = case
    figures = results[cell][f"{variant}_{vector}"]
    assert abs(figures[node] - level) <= CLOSE, figures


@pytest.mark.parametrize("case", STOPS_SHORT, ids=label)
def test_inner_node_stops_short_without_its_pass_device(results, case):
    cell, variant, vector, node, level = case
    figures = results[cell][f"{variant}_{vector}"]
    assert abs(figures[node] - level) > CLOSE, figures


@pytest.mark.parametrize("cell", INPUTS)
def test_output_reaches_its_level_in_every_case(results, cell):
    for variant, vectors in VECTORS[cell].items():
        for vector in vectors:
            figures = results[cell][f"{variant}_{vector}"]
            for output, high in zip(OUTPUTS[cell], LOGIC[cell](*(bit == "1" for bit in vector))):
                level = VDD if high else 0.0
                assert abs(figures[output] - level) <= CLOSE, (variant, vector, output, figures)


# ENERGY OVER THE SECOND CYCLE
@pytest.mark.parametrize("cell, vector", [("scrl_nand2_1", "10"), ("scrl_nor2_1", "01"),
                                          ("scrl_aoi21_1", "100"), ("scrl_oai21_1", "110"),
                                          ("scrl_oai21_1", "010"), ("scrl_oai21_1", "011"),
                                          ("scrl_aoi22_1", "1010"), ("scrl_aoi22_1", "1100"),
                                          ("scrl_aoi22_1", "1110"), ("scrl_nand2dr_1", "1001")])
def test_pass_devices_lower_the_cycle_energy(results, cell, vector):
    with_pass = results[cell][f"with_{vector}"]
    without = results[cell][f"without_{vector}"]
    assert with_pass["second"] < without["second"], (with_pass, without)
