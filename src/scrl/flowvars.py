"""Numbers of the row template for the OpenROAD scripts of the block flow."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from scrl import template
from scrl.template import TemplateError


# Each layer's tracks across its direction follow a neighbouring layer, so that vias land on both
ACROSS = {"li1": "met1", "met1": "met2", "met2": "met1", "met3": "met4", "met4": "met3"}


def tracks(row: template.Template) -> list[str]:
    """make_tracks lines for every routing layer."""
    lines = []
    data = row["tracks"]
    for layer in template.ROUTING_LAYERS:
        own, across = data[layer], data[ACROSS[layer]]
        if own["direction"] == across["direction"]:
            raise TemplateError(f"template tracks of {layer} and {ACROSS[layer]} run the same way")
        x, y = (own, across) if own["direction"] == "vertical" else (across, own)
        lines.append(
            f"make_tracks {layer} -x_offset {x['offset']} -x_pitch {x['pitch']} "
            f"-y_offset {y['offset']} -y_pitch {y['pitch']}"
        )
    return lines


def script(row: template.Template) -> str:
    clocks = row["clocks"]
    values = {
        "scrl_site": row["row"]["site"],
        "scrl_site_width": row.site_width,
        "scrl_row_height": row.height,
        "scrl_clock_layer": clocks["layer"],
        "scrl_clock_width": clocks["width"],
        "scrl_tap_cell": row["taps"]["cell"],
        "scrl_tap_pitch": row["taps"]["max_pitch"],
        "scrl_rail_layer": row["rails"]["layer"],
        "scrl_rail_width": row["rails"]["width"],
        "scrl_met3_pitch": row["tracks"]["met3"]["pitch"],
        "scrl_met4_pitch": row["tracks"]["met4"]["pitch"],
        "scrl_met4_offset": row["tracks"]["met4"]["offset"],
    }
    lines = ["# Written by python -m scrl.flowvars from template/row.toml"]
    lines += [f"set {name} {value}" for name, value in values.items()]
    lines += ["", "proc scrl_make_tracks {} {"]
    lines += [f"  {line}" for line in tracks(row)]
    lines += ["}", ""]
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m scrl.flowvars")
    parser.add_argument("--template", type=Path, default=template.TEMPLATE)
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        text = script(template.load(args.template))
    except TemplateError as error:
        print(f"scrl.flowvars: {error}", file=sys.stderr)
        return 2
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
