"""Verilog specify blocks written from the typical corner's Liberty tables."""

from __future__ import annotations

import argparse
import math
import re
import sys
from pathlib import Path

from scrl.files import read_text
from scrl.libread import Group, LibertyReadError, read_liberty

MARK = "  // SPECIFY, written by scrl.specify"
BLOCK = re.compile(r"^  // SPECIFY, written by scrl\.specify.*?\n  endspecify\n", re.M | re.S)
PIN_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class SpecifyError(ValueError):
    """A model or library from which no specify block can be written."""


def _nearest(index: list[float], value: float) -> int:
    return min(range(len(index)), key=lambda number: (abs(math.log(index[number] / value)), number))


def paths(cell: Group, slew: float, load: float) -> list[str]:
    """One path delay line per timing group, at the table point nearest the slew and load.

    Every pin that an output's function reads must have an arc to that output, and no other pin may,
    so that an output left out by the characteriser is not written with zero delay.
    """
    lines = []
    for pin in cell.find("pin"):
        related_pins = set()
        for timing in pin.find("timing"):
            related = timing.attributes.get("related_pin")
            if not related:
                raise SpecifyError(f"{cell.args[0]}: a timing group of {pin.args[0]} has no related_pin")
            related_pins.add(related)
            values = []
            for kind in ("cell_rise", "cell_fall"):
                slews, loads, rows = timing.table(kind)
                values.append(rows[_nearest(slews, slew)][_nearest(loads, load)])
            when = timing.attributes.get("when", "")
            condition = f"if ({when.replace('&', ' & ')}) " if when else ""
            lines.append(f"    {condition}({related} => {pin.args[0]}) = ({values[0]:.4f}, {values[1]:.4f});")

        # ARCS AGAINST THE FUNCTION
        function = pin.attributes.get("function")
        if function is None:
            continue
        reads = set(PIN_NAME.findall(function))
        missing = sorted(reads - related_pins)
        if missing:
            raise SpecifyError(f"{cell.args[0]}: output {pin.args[0]} has no timing arc from {', '.join(missing)}, "
                               "which its function reads")
        extra = sorted(related_pins - reads)
        if extra:
            raise SpecifyError(f"{cell.args[0]}: output {pin.args[0]} has a timing arc from {', '.join(extra)}, "
                               "which its function does not read")
    return lines


def rewrite(model: str, cell: Group, source: str, slew: float, load: float) -> str:
    """The model with its specify block replaced, or added before endmodule."""
    lines = paths(cell, slew, load)
    if not lines:
        return BLOCK.sub("", model)
    block = (f"{MARK} from {source}, cell_rise and cell_fall at slew {slew:g} ns and load {load:g} pF\n"
             "  specify\n" + "\n".join(lines) + "\n  endspecify\n")
    if BLOCK.search(model):
        return BLOCK.sub(lambda _: block, model, count=1)
    if model.count("\nendmodule") != 1:
        raise SpecifyError(f"{cell.args[0]}: the model needs exactly one endmodule")
    return model.replace("\nendmodule", "\n" + block + "\nendmodule", 1)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m scrl.specify")
    parser.add_argument("--lib", type=Path, required=True)
    parser.add_argument("--models", type=Path, default=Path("cells"))
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--source", help="the library's name in the block's comment (default: --lib)")
    parser.add_argument("--slew", type=float, default=0.2, help="ns")
    parser.add_argument("--load", type=float, default=0.01, help="pF")
    args = parser.parse_args(argv)
    try:
        if args.slew <= 0 or args.load <= 0:
            raise SpecifyError("--slew and --load must be positive")
        library = read_liberty(args.lib)
        if library.attributes.get("time_unit") != "1ns":
            raise SpecifyError(f"{args.lib} has time_unit {library.attributes.get('time_unit')!r}, and the models count in 1ns")
        cells = {group.args[0]: group for group in library.find("cell")}
        models = sorted(args.models.glob("*.v"))
        if not models:
            raise SpecifyError(f"no Verilog models in {args.models}")
        missing = [model.stem for model in models if model.stem not in cells]
        if missing:
            raise SpecifyError(f"{args.lib} has no cell {', '.join(missing)}")
        args.out.mkdir(parents=True, exist_ok=True)
        for model in models:
            text = read_text(model, "Verilog model", SpecifyError)
            (args.out / model.name).write_text(rewrite(text, cells[model.stem], args.source or str(args.lib),
                                                       args.slew, args.load))
    except (SpecifyError, LibertyReadError) as error:
        print(f"scrl.specify: {error}", file=sys.stderr)
        return 1
    print(f"scrl.specify: wrote {len(models)} models to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
