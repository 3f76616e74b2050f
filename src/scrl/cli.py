"""Command line of the library tools: scrl COMMAND ..."""

from __future__ import annotations

import sys

from scrl import check, stacks

COMMANDS = {"check": check.main, "stacks": stacks.main}


def dispatch(program: str, commands: dict, argv: list[str] | None = None) -> int:
    """Run the subcommand named by the first argument."""
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in commands:
        print(f"usage: {program} {{{','.join(commands)}}} ...", file=sys.stderr)
        return 2
    return commands[argv[0]](argv[1:])


def main(argv: list[str] | None = None) -> int:
    return dispatch("scrl", COMMANDS, argv)


if __name__ == "__main__":
    sys.exit(main())
