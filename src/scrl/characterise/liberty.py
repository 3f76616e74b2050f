"""Liberty text: one cell group per file, merged under a library header per corner."""

from __future__ import annotations

import re
from pathlib import Path

from scrl.characterise.setup import BIAS_PINS, PG_TYPES, Corner, Grid
from scrl.characterise.tables import CellTables
from scrl.files import read_text

DELAY_TEMPLATE = "delay_{rows}x{columns}"
ENERGY_TEMPLATE = "energy_{rows}x{columns}"


class LibertyError(ValueError):
    """A cell file that can't be merged into a library."""


def number(value: float) -> str:
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def _index(values: tuple[float, ...]) -> str:
    return '"' + ", ".join(number(value) for value in values) + '"'


def _table(kind: str, template: str, grid: Grid, values: list[list[float]], indent: str) -> list[str]:
    rows = ", \\\n".join(f'{indent}        "' + ", ".join(number(value) for value in row) + '"' for row in values)
    return [f'{indent}{kind} ("{template}") {{',
            f"{indent}    index_1 ({_index(grid.slews)});",
            f"{indent}    index_2 ({_index(grid.loads)});",
            f"{indent}    values ( \\",
            f"{rows} \\",
            f"{indent}    );",
            f"{indent}}}"]


def cell_file(tables: CellTables, corner: Corner, grid: Grid) -> str:
    return f"/* corner {corner.label} */\n" + cell_group(tables, grid)


def cell_group(tables: CellTables, grid: Grid) -> str:
    cell = tables.cell
    size = {"rows": len(grid.slews), "columns": len(grid.loads)}
    delay, energy = DELAY_TEMPLATE.format(**size), ENERGY_TEMPLATE.format(**size)
    lines = [f'cell ("{cell.name}") {{', f"    area : {number(cell.area)};"]
    if tables.leakage:
        total = sum(value for _, value in tables.leakage) / len(tables.leakage)
        lines.append(f"    cell_leakage_power : {number(total)};")
        for when, value in tables.leakage if cell.inputs else []:
            lines += ["    leakage_power () {", f'        when : "{when}";', f"        value : {number(value)};", "    }"]

    for port in sorted(cell.supplies):
        lines += [f'    pg_pin ("{port}") {{', f"        pg_type : {PG_TYPES[port]};", f'        voltage_name : "{port}";']
        if port in BIAS_PINS and BIAS_PINS[port] in cell.supplies:
            lines.append(f'        related_bias_pin : "{BIAS_PINS[port]}";')
        if PG_TYPES[port] in ("nwell", "pwell"):
            lines.append("        physical_connection : device_layer;")
        lines.append("    }")

    power, ground = _related(cell.supplies, "primary_power"), _related(cell.supplies, "primary_ground")
    for pin in cell.inputs:
        rise, fall = tables.capacitance[pin]
        lines += [f'    pin ("{pin}") {{', "        direction : input;",
                  f"        capacitance : {number((rise + fall) / 2)};",
                  f"        rise_capacitance : {number(rise)};",
                  f"        fall_capacitance : {number(fall)};",
                  f"        max_transition : {number(grid.slews[-1])};",
                  f'        related_power_pin : "{power}";', f'        related_ground_pin : "{ground}";', "    }"]

    for pin in cell.outputs:
        lines += [f'    pin ("{pin}") {{', "        direction : output;",
                  f'        function : "{cell.functions[pin].text}";',
                  f"        max_capacitance : {number(grid.loads[-1])};",
                  f'        power_down_function : "!{power} + {ground}";',
                  f'        related_power_pin : "{power}";', f'        related_ground_pin : "{ground}";']
        for arc_tables in (item for item in tables.arcs if item.arc.output == pin):
            arc = arc_tables.arc
            condition = [f'            when : "{arc.when}";', f'            sdf_cond : "{arc.when}";'] if arc.when else []
            lines += ["        timing () {", f'            related_pin : "{arc.pin}";',
                      f"            timing_sense : {arc.sense};", "            timing_type : combinational;", *condition]
            for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                lines += _table(kind, delay, grid, getattr(arc_tables, kind), "            ")
            lines += ["        }", "        internal_power () {", f'            related_pin : "{arc.pin}";']
            lines += condition[:1]
            for kind in ("rise_power", "fall_power"):
                lines += _table(kind, energy, grid, getattr(arc_tables, kind), "            ")
            lines.append("        }")
        lines.append("    }")
    lines.append("}")
    return "\n".join(lines) + "\n"


def _related(supplies: list[str], kind: str) -> str:
    found = [port for port in supplies if PG_TYPES[port] == kind]
    if len(found) != 1:
        raise LibertyError(f"a cell with signal pins needs one {kind} pin, not {found}")
    return found[0]


def header(corner: Corner, grid: Grid) -> str:
    size = {"rows": len(grid.slews), "columns": len(grid.loads)}
    name = f"scrl__{corner.label}"
    levels = {port: corner.vdd if kind.endswith("power") or kind == "nwell" else 0.0 for port, kind in PG_TYPES.items()}
    lines = ["/* Written by scrl.characterise from ngspice runs on the netlists of signoff extract. */",
             f'library ("{name}") {{',
             "    technology (cmos);", "    delay_model : table_lookup;",
             '    time_unit : "1ns";', '    voltage_unit : "1V";', '    current_unit : "1mA";',
             '    pulling_resistance_unit : "1kohm";', '    leakage_power_unit : "1pW";',
             "    capacitive_load_unit (1, pf);",
             f"    nom_process : 1;", f"    nom_voltage : {number(corner.vdd)};",
             f"    nom_temperature : {number(corner.temp)};",
             f'    operating_conditions ("{corner.label}") {{',
             "        process : 1;", f"        voltage : {number(corner.vdd)};",
             f"        temperature : {number(corner.temp)};", "    }",
             f'    default_operating_conditions : "{corner.label}";']
    lines += [f'    voltage_map ("{port}", {number(level)});' for port, level in levels.items()]
    for edge in ("rise", "fall"):
        lines += [f"    input_threshold_pct_{edge} : 50;", f"    output_threshold_pct_{edge} : 50;",
                  f"    slew_lower_threshold_pct_{edge} : 20;", f"    slew_upper_threshold_pct_{edge} : 80;"]
    lines += ["    slew_derate_from_library : 1;", "    default_max_transition : " + number(grid.slews[-1]) + ";",
              "    default_input_pin_cap : 0;", "    default_output_pin_cap : 0;", "    default_inout_pin_cap : 0;",
              "    default_leakage_power_density : 0;", "    default_cell_leakage_power : 0;",
              "    default_fanout_load : 1;"]
    lines += [f'    lu_table_template ("{DELAY_TEMPLATE.format(**size)}") {{',
              "        variable_1 : input_net_transition;", "        variable_2 : total_output_net_capacitance;",
              f"        index_1 ({_index(grid.slews)});", f"        index_2 ({_index(grid.loads)});", "    }",
              f'    power_lut_template ("{ENERGY_TEMPLATE.format(**size)}") {{',
              "        variable_1 : input_transition_time;", "        variable_2 : total_output_net_capacitance;",
              f"        index_1 ({_index(grid.slews)});", f"        index_2 ({_index(grid.loads)});", "    }"]
    return "\n".join(lines) + "\n"


def merge(corner: Corner, grid: Grid, files: list[Path]) -> str:
    """The library of one corner from its cell files, in the order given."""
    if not files:
        raise LibertyError("no cell files to merge")
    bodies, names = [], set()
    for path in files:
        text = read_text(path, "cell file", LibertyError)
        first, _, text = text.partition("\n")
        if first != f"/* corner {corner.label} */":
            raise LibertyError(f"cell file {path} is not of corner {corner.label}")
        match = re.match(r'cell \("([A-Za-z0-9_]+)"\) \{\n', text)
        if not match or not text.endswith("\n}\n") or text.count("{") != text.count("}"):
            raise LibertyError(f"cell file {path} is not one whole cell group")
        if match.group(1) in names:
            raise LibertyError(f"cell {match.group(1)} is given twice")
        names.add(match.group(1))
        bodies.append("\n".join("    " + line if line else line for line in text.rstrip("\n").split("\n")))
    return header(corner, grid) + "\n" + "\n\n".join(bodies) + "\n}\n"
