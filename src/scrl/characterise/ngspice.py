"""One ngspice process in its own run folder, and the figures it printed."""

from __future__ import annotations

import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from scrl.characterise.deck import POINT_FIGURES, Point

NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class RunError(RuntimeError):
    """An ngspice run whose figures can't all be read."""


@dataclass
class Output:
    points: dict[tuple[int, int, int], dict[str, float]]
    leakage: list[tuple[float, list[float]]]   # supply power and each output's level, per input state
    retries: list[tuple[int, int, int]] = field(default_factory=list)   # points run twice, (arc, slew, load)


def run(deck: str, folder: Path) -> str:
    """Runs the deck with one model thread and returns what ngspice printed."""
    if shutil.which("ngspice") is None:
        raise RunError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    (folder / "run.log").write_text(result.stdout)
    if result.returncode != 0:
        raise RunError(f"ngspice exited {result.returncode} in {folder}; see run.log")
    return result.stdout


def _numbers(words: list[str], line: str) -> list[float]:
    if not all(NUMBER.match(word) for word in words):
        raise RunError(f"ngspice printed a figure that is no number: {line.strip()!r}")
    return [float(word) for word in words]


def parse(text: str, points: list[Point], states: int, outputs: int) -> Output:
    """Every point and leakage state of the deck, or a RunError that names the first gap."""
    found: dict[tuple[int, int, int], dict[str, float]] = {}
    leakage: dict[int, tuple[float, list[float]]] = {}
    retries: list[tuple[int, int, int]] = []
    done = False
    for line in text.splitlines():
        stripped = line.strip()
        if re.match(r"^error\b", stripped, re.I):
            raise RunError(f"ngspice reported: {stripped}")
        words = stripped.split()
        if not words or words[0] != "scrl":
            continue
        if words[1:2] == ["point"]:
            if len(words) != 5 + len(POINT_FIGURES):
                raise RunError(f"a point lacks figures, so a measurement failed: {stripped!r}")
            key = tuple(int(word) for word in _numbers(words[2:5], line))
            if key in found:
                raise RunError(f"point {key} was printed twice")
            found[key] = dict(zip(POINT_FIGURES, _numbers(words[5:], line)))
        elif words[1:2] == ["leakage"]:
            if len(words) != 4 + outputs:
                raise RunError(f"a leakage state lacks figures: {stripped!r}")
            values = _numbers(words[2:], line)
            leakage[int(values[0])] = (values[1], values[2:])
        elif words[1:2] == ["retry"]:
            if len(words) != 5:
                raise RunError(f"a retry line lacks its point: {stripped!r}")
            key = tuple(int(word) for word in _numbers(words[2:], line))
            if key in retries:
                raise RunError(f"point {key} was retried twice")
            retries.append(key)
        elif words[1:] == ["done"]:
            done = True
        else:
            raise RunError(f"unexpected line from the deck: {stripped!r}")

    missing = [(point.arc, point.slew, point.load) for point in points if (point.arc, point.slew, point.load) not in found]
    if missing:
        raise RunError(f"{len(missing)} points were not printed, the first {missing[0]} (arc, slew, load)")
    if sorted(leakage) != list(range(states)):
        raise RunError(f"leakage was printed for states {sorted(leakage)} of {states}")
    if not done:
        raise RunError("the deck did not reach its end")
    return Output(found, [leakage[number] for number in range(states)], retries)
