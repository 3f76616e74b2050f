"""Random gate network of scrl cells in given level widths, for trials of the block flow."""

import argparse
import random

PINS = {"inv": ["A"], "nand2": ["A", "B"], "aoi21": ["A1", "A2", "B1"]}
INPUTS = 24


def network(name: str, widths: list[int], seed: int, unbalanced: bool = False) -> str:
    draw = random.Random(seed)
    inputs = [f"i{index}" for index in range(INPUTS)]
    levels, used, gates, instances = [inputs], set(), 0, []
    for level, width in enumerate(widths, 1):
        row = []
        for index in range(width):
            cell = draw.choice(list(PINS)) if level > 1 or index > 1 else "inv"
            below = levels[-1]
            anywhere = [net for nets in levels for net in nets]
            first = below[index % len(below)] if unbalanced else draw.choice(below)
            sources = [first] + [draw.choice(anywhere) for _ in range(len(PINS[cell]) - 1)]
            used.update(sources)
            out = f"n{level}_{index}"
            row.append(out)
            gates += 1
            pins = ", ".join(f".{pin}({source})" for pin, source in zip(PINS[cell], sources))
            instances.append(f"  scrl_{cell}_1 u{level}_{index} ({pins}, .Y({out}));")
        levels.append(row)

    outputs = [net for nets in levels[1:] for net in nets if net not in used]
    inner = [net for nets in levels[1:] for net in nets if net in used]
    text = [f"// Random network of {gates} gates, written by random_block.py with seed {seed}.",
            f"module {name} (input wire [{INPUTS - 1}:0] i, output wire [{len(outputs) - 1}:0] o);"]
    text += [f"  wire i{index} = i[{index}];" for index in range(INPUTS)]
    text += [f"  wire {net};" for net in inner]
    for index, net in enumerate(outputs):
        text += [f"  wire {net};", f"  assign o[{index}] = {net};"]
    return "\n".join(text + instances + ["endmodule", ""])


def main() -> None:
    parser = argparse.ArgumentParser()
    parser.add_argument("name")
    parser.add_argument("widths", type=int, nargs="+")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--unbalanced", action="store_true")
    args = parser.parse_args()
    with open(f"{args.name}.v", "w") as out:
        out.write(network(args.name, args.widths, args.seed, args.unbalanced))


if __name__ == "__main__":
    main()
