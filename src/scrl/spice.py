"""Simulator options shared with sign-off."""

from __future__ import annotations

import os
import sys
import tomllib
from pathlib import Path


class SpiceError(ValueError):
    """A sign-off configuration without usable [spice] options."""


def _option_text(config: Path) -> str:
    """The [spice] options of a configuration, or of the one file among those it includes that sets them.

    signoff adds included files up, so the options are set once. Included paths are taken from the
    project's root, as signoff takes them.
    """
    found = _spice_tables(config, ())
    if len(found) > 1:
        raise SpiceError(f"{config}: [spice] is set in {' and '.join(str(path) for path, _ in found)}")
    spice = found[0][1] if found else None
    text = spice.get("options") if isinstance(spice, dict) else None
    if not isinstance(text, str) or not text.strip():
        raise SpiceError(f"{config} has no [spice] options")
    return text.strip()


def _spice_tables(config: Path, seen: tuple[Path, ...]) -> list[tuple[Path, object]]:
    if config in seen:
        raise SpiceError(f"{config} includes itself")
    try:
        data = tomllib.loads(config.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"{config} can't be read: {error}") from error
    found = [(config, data["spice"])] if "spice" in data else []
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        found += _spice_tables(Path(name), (*seen, config))
    return found


def option_values(config: Path) -> dict[str, float]:
    """The [spice] options of a sign-off configuration, by lower-case name."""
    values = {}
    for item in _option_text(config).split():
        name, _, value = item.partition("=")
        if not name or not _is_number(value):
            raise SpiceError(f"{config}: [spice] option {item!r} is not NAME=NUMBER")
        values[name.lower()] = float(value)
    return values


def options(config: Path) -> str:
    """The .options line built from [spice] options of a sign-off configuration."""
    option_values(config)
    return f".options {_option_text(config)}\n"


def models(process: str) -> str:
    """The .lib line of the kit's combined models for a process corner."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    library = Path(root) / os.environ.get("PDK", "sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise SpiceError(f"the combined models {library} are missing")
    return f'.lib "{library}" {process}\n'


def _is_number(text: str) -> bool:
    try:
        float(text)
    except ValueError:
        return False
    return True


def main() -> int:
    arguments = sys.argv[1:]
    if len(arguments) == 1:
        write = lambda: options(Path(arguments[0]))  # noqa: E731
    elif len(arguments) == 2 and arguments[0] == "--models":
        write = lambda: models(arguments[1])  # noqa: E731
    else:
        print("usage: python -m scrl.spice CONFIG | --models PROCESS", file=sys.stderr)
        return 2
    try:
        sys.stdout.write(write())
    except SpiceError as error:
        print(f"scrl.spice: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
