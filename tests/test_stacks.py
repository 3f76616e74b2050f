import itertools
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from scrl import cli, stacks
from scrl.cells import FUNCTIONS

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
FAULTS = Path(__file__).parent / "faults"
COMMITTED = sorted((ROOT / "cells").glob("*.cdl"))


def run(capsys, *paths: Path) -> tuple[int, list[str], str]:
    code = cli.main(["stacks", *map(str, paths)])
    printed = capsys.readouterr()
    findings = [line.removeprefix("scrl stacks: ") for line in printed.out.splitlines()
                if ": node " in line or ": state " in line or ": output " in line]
    return code, findings, printed.err


def patched(cell: str, patch: str, folder: Path) -> Path:
    """A copy of the cell's CDL with a planted fault applied by git apply."""
    (folder / "cells").mkdir(parents=True)
    shutil.copy(ROOT / "cells" / f"{cell}.cdl", folder / "cells")

    # Inside a repository git apply skips paths outside the current folder, so the search for
    # one stops at the copy.
    environment = dict(os.environ, GIT_CEILING_DIRECTORIES=str(folder.parent))
    result = subprocess.run(["git", "apply", str(FAULTS / f"{patch}.patch")], cwd=folder, env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert result.returncode == 0, result.stdout
    return folder / "cells" / f"{cell}.cdl"


# COMMITTED CELLS
def test_every_committed_cell_passes(capsys):
    code, findings, _ = run(capsys, *COMMITTED)
    assert (code, findings) == (0, [])


def test_committed_cells_are_each_reported(capsys):
    assert {"scrl_nor2_1", "scrl_tie_1"} <= {path.stem for path in COMMITTED}
    assert stacks.main([str(path) for path in COMMITTED]) == 0
    printed = capsys.readouterr().out
    for path in COMMITTED:
        device_free = path.stem in ("scrl_tap_1", "scrl_fill_1")
        assert f"{path.stem}: {'no devices, nothing to check' if device_free else 'pass'}" in printed
    assert "scrl_tie_1: pass (1 input state)" in printed
    assert "scrl_nand2dr_1: pass (4 legal input states)" in printed
    assert "scrl_nand2_1: pass (4 input states)" in printed


# PLANTED FAULTS
# The weak states of doc/cells.md, "Series stacks and pass devices" and the tables of the gates
@pytest.mark.parametrize("cell, patch, expected", [
    ("scrl_nand2_1", "nand2_without_pass_device", [
        "scrl_nand2_1: node xn in state A=1 B=0 is joined to PC_P through the nfet MN0"]),
    ("scrl_nor2_1", "nor2_without_pass_device", [
        "scrl_nor2_1: node xp in state A=0 B=1 is joined to PC_N through the pfet MP1"]),
    ("scrl_aoi21_1", "aoi21_without_pass_devices", [
        "scrl_aoi21_1: node xp in state A1=0 A2=0 B1=1 is joined to PC_N through the pfets MP1 and MP2",
        "scrl_aoi21_1: node xp in state A1=0 A2=1 B1=1 is joined to PC_N through the pfet MP1",
        "scrl_aoi21_1: node xn in state A1=1 A2=0 B1=0 is joined to PC_P through the nfet MN1",
        "scrl_aoi21_1: node xp in state A1=1 A2=0 B1=1 is joined to PC_N through the pfet MP2"]),
    ("scrl_aoi21_1", "aoi21_without_mn4", [
        "scrl_aoi21_1: node xn in state A1=0 A2=0 B1=1 is joined to PC_N through the pfet MP3"]),
    ("scrl_oai21_1", "oai21_without_pass_devices", [
        "scrl_oai21_1: node xn in state A1=0 A2=1 B1=0 is joined to PC_P through the nfet MN2",
        "scrl_oai21_1: node xp in state A1=0 A2=1 B1=1 is joined to PC_N through the pfet MP1",
        "scrl_oai21_1: node xn in state A1=1 A2=0 B1=0 is joined to PC_P through the nfet MN1",
        "scrl_oai21_1: node xn in state A1=1 A2=1 B1=0 is joined to PC_P through the nfets MN1 and MN2"]),
    ("scrl_oai21_1", "oai21_without_mp4", [
        "scrl_oai21_1: node xp in state A1=1 A2=1 B1=0 is joined to PC_P through the nfet MN3"]),
    ("scrl_aoi22_1", "aoi22_without_pass_devices", [
        "scrl_aoi22_1: node xb in state A1=0 A2=0 B1=1 B2=0 is joined to PC_P through the nfet MN2",
        "scrl_aoi22_1: node xb in state A1=0 A2=1 B1=1 B2=0 is joined to PC_P through the nfet MN2",
        "scrl_aoi22_1: node xa in state A1=1 A2=0 B1=0 B2=0 is joined to PC_P through the nfet MN0",
        "scrl_aoi22_1: node xa in state A1=1 A2=0 B1=0 B2=1 is joined to PC_P through the nfet MN0",
        "scrl_aoi22_1: node xa in state A1=1 A2=0 B1=1 B2=0 is joined to PC_P through the nfet MN0",
        "scrl_aoi22_1: node xb in state A1=1 A2=0 B1=1 B2=0 is joined to PC_P through the nfet MN2",
        "scrl_aoi22_1: node xp in state A1=1 A2=1 B1=0 B2=0 is joined to PC_N through the pfets MP2 and MP3",
        "scrl_aoi22_1: node xp in state A1=1 A2=1 B1=0 B2=1 is joined to PC_N through the pfet MP2",
        "scrl_aoi22_1: node xp in state A1=1 A2=1 B1=1 B2=0 is joined to PC_N through the pfet MP3"]),
    ("scrl_nand2dr_1", "nand2dr_without_pass_devices", [
        "scrl_nand2dr_1: node xn in state A=1 A_N=0 B=0 B_N=1 is joined to PC_P through the nfet MN0",
        "scrl_nand2dr_1: node xp in state A=1 A_N=0 B=0 B_N=1 is joined to PC_N through the pfet MP4"]),
])
def test_patch_without_pass_devices_fails(capsys, tmp_path, cell, patch, expected):
    code, findings, _ = run(capsys, patched(cell, patch, tmp_path / "copy"))
    assert (code, findings) == (1, expected)


# HAND-MADE SCHEMATICS
@pytest.mark.parametrize("case, expected", [
    ("stacks_short.cdl", ["scrl_inv_1: state A=0 joins PC_P to PC_N through the pfet MP1 and the nfet MN1"]),
    ("stacks_nand_as_nor.cdl", ["scrl_nor2_1: output Y in state A=0 B=1 is 1, where its function !(A | B) gives 0",
                                "scrl_nor2_1: output Y in state A=1 B=0 is 1, where its function !(A | B) gives 0"]),
    ("stacks_weak_output.cdl", ["scrl_inv_1: node Y in state A=0 is joined to PC_P through the nfet MN1"]),
])
def test_faulty_schematic_fails(capsys, case, expected):
    code, findings, _ = run(capsys, CASES / case)
    assert (code, findings) == (1, expected)


# LEGAL INPUT STATES
def test_a_weak_node_in_illegal_states_only_is_not_reported(capsys):
    case = CASES / "stacks_nand2dr_partner_gate.cdl"
    code, findings, _ = run(capsys, case)
    assert (code, findings) == (0, [])

    # The same schematic over all sixteen states, so the case does hold the weak node.
    (cell,) = stacks.read_cells(case)
    every = [dict(zip(cell.of_kind("I"), values)) for values in itertools.product((False, True), repeat=4)]
    found = stacks.check_cell(cell, every)
    assert "scrl_nand2dr_1: node xn in state A=1 A_N=1 B=0 B_N=0 is joined to PC_P through the nfet MN0" in found
    assert all("A=1 A_N=1" in finding or "A=0 A_N=0" in finding for finding in found), found


def test_a_weak_node_in_a_legal_state_is_reported(capsys):
    code, findings, _ = run(capsys, CASES / "stacks_nand2dr_without_mp2.cdl")
    assert (code, findings) == (1, [
        "scrl_nand2dr_1: node xn in state A=1 A_N=0 B=0 B_N=1 is joined to PC_P through the nfet MN0"])
    assert stacks.main([str(CASES / "stacks_nand2dr_without_mp2.cdl")]) == 1
    assert "scrl_nand2dr_1: FAIL (4 legal input states)" in capsys.readouterr().out


@pytest.mark.parametrize("text, message", [
    ("(A ^ A_N) & (B ^", "legal: function .* ends early"),
    ("(A ^ A_N) & (B ^ C_N)", "names C_N, which is no input"),
    ("(A & A_N) ^ (B & B_N)", "can't be reached from"),
])
def test_a_garbled_legal_function_fails(capsys, monkeypatch, text, message):
    monkeypatch.setitem(stacks.LEGAL, "scrl_nand2dr_1", text)
    code, _, error = run(capsys, ROOT / "cells" / "scrl_nand2dr_1.cdl")
    assert code == 2
    assert re.search(f"scrl_nand2dr_1: .*{message}", error), error


def test_continuation_lines_are_read(capsys):
    assert run(capsys, CASES / "stacks_continued.cdl")[:2] == (0, [])


# INPUTS THAT CAN'T BE CHECKED
@pytest.mark.parametrize("case, message", [
    ("missing.cdl", "can't be read"),
    ("stacks_no_subckt.cdl", "has no .SUBCKT"),
    ("inv_no_pininfo.cdl", r"has no \*.PININFO line"),
    ("inv_unknown_kind.cdl", "gives port A the unknown kind 'Q'"),
    ("stacks_inout.cdl", "port Y is of a kind that is not checked"),
    ("stacks_unknown_device.cdl", "MN0 is of the unknown model sky130_fd_pr__nfet_01v8"),
    ("stacks_garbled.cdl", ":5: scrl_inv_1: can't read device line"),
    ("stacks_continued_comment.cdl", ":7: continuation line .* continues no statement"),
    ("stacks_gate_on_node.cdl", "the gate of MN0 is on Y"),
    ("stacks_no_function.cdl", "no function is given for scrl_nofunction_1"),
])
def test_unreadable_input_fails(capsys, case, message):
    code, _, error = run(capsys, CASES / case, ROOT / "cells" / "scrl_inv_1.cdl")
    assert code == 2
    assert re.search(message, error), error
