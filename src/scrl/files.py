"""Text and layout inputs read with a plain error for the caller's users."""

from __future__ import annotations

from pathlib import Path

import klayout.db as kdb


def read_text(path: Path, what: str, error: type[Exception]) -> str:
    try:
        return path.read_text()
    except OSError as failure:
        raise error(f"{what} {path} can't be read: {failure.strerror}") from failure
    except UnicodeDecodeError as failure:
        raise error(f"{what} {path} is not text: {failure.reason}") from failure


def read_layout(path: Path, cell_name: str, what: str, error: type[Exception]) -> tuple[kdb.Layout, kdb.Cell]:
    """A GDS file and one of its cells, with a plain error for the caller's users."""
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as failure:
        raise error(f"{what} {path} can't be read: {failure}") from failure
    cell = layout.cell(cell_name)
    if cell is None:
        raise error(f"{what} {path} has no cell {cell_name}")
    return layout, cell
