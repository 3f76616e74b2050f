"""Text input read with a plain error for the caller's users."""

from __future__ import annotations

from pathlib import Path


def read_text(path: Path, what: str, error: type[Exception]) -> str:
    try:
        return path.read_text()
    except OSError as failure:
        raise error(f"{what} {path} can't be read: {failure.strerror}") from failure
    except UnicodeDecodeError as failure:
        raise error(f"{what} {path} is not text: {failure.reason}") from failure
