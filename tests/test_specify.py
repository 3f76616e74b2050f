import subprocess
from pathlib import Path

import pytest

from scrl import specify
from scrl.libread import LibertyReadError, read_liberty

ROOT = Path(__file__).parent.parent
TYPICAL = ROOT / "lib" / "scrl__tt_027C_3v30.lib"

LIBRARY = """library ("small") {
    time_unit : "1ns";
    cell ("two") {
        pin ("Y") {
            direction : output;
            timing () {
                related_pin : "B";
                when : "!A&C";
                cell_rise ("t") {
                    index_1 ("0.1, 1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("1, 2, 3", \\
                            "4, 5, 6");
                }
                cell_fall ("t") {
                    index_1 ("0.1, 1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("7, 8, 9", "10, 11, 12");
                }
            }
        }
    }
}
"""

MODEL = """module two (Y, A, B, C);
  output Y;
  input A, B, C;
  assign Y = !(B & !A & C);
endmodule
"""


def small(tmp_path: Path, text: str = LIBRARY) -> Path:
    path = tmp_path / "small.lib"
    path.write_text(text)
    return path


def test_committed_library_gives_the_committed_specify_block():
    library = read_liberty(TYPICAL)
    (cell,) = library.find("cell", "scrl_inv_1")
    (timing,) = cell.find("pin", "Y")[0].find("timing")
    slews, loads, rise = timing.table("cell_rise")
    _, _, fall = timing.table("cell_fall")
    line = specify.paths(cell, 0.2, 0.01)[0]
    assert line == f"    (A => Y) = ({rise[slews.index(0.2)][loads.index(0.01)]:.4f}, {fall[slews.index(0.2)][loads.index(0.01)]:.4f});"
    model = (ROOT / "cells" / "scrl_inv_1.v").read_text()
    assert line in model
    assert specify.rewrite(model, cell, "lib/scrl__tt_027C_3v30.lib", 0.2, 0.01) == model


TIE = """library ("small") {
    time_unit : "1ns";
    cell ("scrl_tie_1") {
        pin ("HI") {
            direction : output;
            function : "1";
        }
        pin ("LO") {
            direction : output;
            function : "0";
        }
    }
}
"""


def test_a_cell_with_no_arcs_keeps_a_model_without_a_specify_block(tmp_path):
    (cell,) = read_liberty(small(tmp_path, TIE)).find("cell", "scrl_tie_1")
    assert specify.paths(cell, 0.2, 0.01) == []
    model = (ROOT / "cells" / "scrl_tie_1.v").read_text()
    assert "specify" not in model
    assert specify.rewrite(model, cell, "small.lib", 0.2, 0.01) == model

    # A block left from an earlier library is taken out.
    (two,) = read_liberty(small(tmp_path)).find("cell", "two")
    stale = specify.rewrite(MODEL, two, "small.lib", 0.2, 0.01)
    assert "specify" not in specify.rewrite(stale, cell, "small.lib", 0.2, 0.01)

    models = tmp_path / "models"
    models.mkdir()
    (models / "scrl_tie_1.v").write_text(model)
    assert specify.main(["--lib", str(small(tmp_path, TIE)), "--models", str(models), "--out", str(tmp_path / "out")]) == 0
    assert (tmp_path / "out" / "scrl_tie_1.v").read_text() == model


@pytest.mark.parametrize("slew, load, expected", [
    (0.1, 0.001, "(1.0000, 7.0000)"),
    (0.9, 0.08, "(6.0000, 12.0000)"),
    (0.29, 0.0029, "(1.0000, 7.0000)"),   # nearer 0.1 and 0.001 on a log scale
    (0.35, 0.0035, "(5.0000, 11.0000)"),  # nearer 1 and 0.01
])
def test_nearest_point_on_a_log_scale_in_both_directions(tmp_path, slew, load, expected):
    (cell,) = read_liberty(small(tmp_path)).find("cell", "two")
    assert specify.paths(cell, slew, load) == [f"    if (!A & C) (B => Y) = {expected};"]


def test_block_is_added_once_and_then_replaced(tmp_path):
    (cell,) = read_liberty(small(tmp_path)).find("cell", "two")
    once = specify.rewrite(MODEL, cell, "small.lib", 0.1, 0.001)
    assert once.count("  specify\n") == 1 and once.endswith("endspecify\n\nendmodule\n")
    twice = specify.rewrite(once, cell, "small.lib", 1, 0.1)
    assert twice.count("  specify\n") == 1 and "(6.0000, 12.0000)" in twice and "(1.0000, 7.0000)" not in twice


def test_command_writes_every_model_and_refuses_bad_input(tmp_path, capsys):
    models = tmp_path / "models"
    models.mkdir()
    (models / "two.v").write_text(MODEL)
    out = tmp_path / "out"
    assert specify.main(["--lib", str(small(tmp_path)), "--models", str(models), "--out", str(out)]) == 0
    assert "(B => Y)" in (out / "two.v").read_text()

    (models / "three.v").write_text(MODEL.replace("two", "three"))
    assert specify.main(["--lib", str(small(tmp_path)), "--models", str(models), "--out", str(out)]) == 1
    assert "has no cell three" in capsys.readouterr().err
    (models / "three.v").unlink()

    slow = small(tmp_path, LIBRARY.replace('"1ns"', '"1ps"'))
    assert specify.main(["--lib", str(slow), "--models", str(models), "--out", str(out)]) == 1
    assert "time_unit '1ps'" in capsys.readouterr().err

    assert specify.main(["--lib", str(tmp_path / "missing.lib"), "--models", str(models), "--out", str(out)]) == 1
    assert "can't be read" in capsys.readouterr().err

    cut = small(tmp_path, LIBRARY.replace("values (\"7, 8, 9\", \"10, 11, 12\");", "values (\"7, 8\", \"10, 11, 12\");"))
    assert specify.main(["--lib", str(cut), "--models", str(models), "--out", str(out)]) == 1
    assert "does not match its indices" in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [
    (LIBRARY[:-3], "ends early"),
    (LIBRARY + "cell (\"x\") { }\n", "text after the library group"),
    ('cell ("x") {\n}\n', "holds no library group"),
    ('time_unit : "1ns";\n' + LIBRARY, "stands outside a group"),
    ('voltage_map (PC_P, 3.3);\n' + LIBRARY, "stands outside a group"),
    (LIBRARY.replace("direction : output;", "direction output;"), "':' or '\\(' expected"),
    (LIBRARY.replace("related_pin : \"B\";", "related_pin : \"B\""), "';' expected"),
])
def test_garbled_liberty_fails(tmp_path, text, message):
    with pytest.raises(LibertyReadError, match=message):
        read_liberty(small(tmp_path, text))


# TWO OUTPUTS
DUAL_RAIL = ROOT / "tests" / "cases" / "specify_nand2dr.lib"
DUAL_RAIL_ARCS = [
    "    (A => Y) = (0.1100, 0.1300);",
    "    (B => Y) = (0.2100, 0.2300);",
    "    (A_N => Y_N) = (0.3100, 0.3300);",
    "    (B_N => Y_N) = (0.4100, 0.4300);",
]


def dual_rail(tmp_path: Path, text: str | None = None):
    (cell,) = read_liberty(small(tmp_path, text or DUAL_RAIL.read_text())).find("cell", "scrl_nand2dr_1")
    return cell


def timing_group(related: str) -> str:
    """The timing group of one arc in the dual-rail case, as it stands in the file."""
    text = DUAL_RAIL.read_text()
    start = text.index(f'            timing () {{\n                related_pin : "{related}";')
    return text[start:text.index("\n            }\n", start) + len("\n            }\n")]


def test_both_outputs_of_the_dual_rail_model_get_their_arcs(tmp_path):
    cell = dual_rail(tmp_path)
    assert specify.paths(cell, 0.2, 0.01) == DUAL_RAIL_ARCS

    model = (ROOT / "cells" / "scrl_nand2dr_1.v").read_text()
    written = specify.rewrite(model, cell, "specify_nand2dr.lib", 0.2, 0.01)
    assert "\n".join(DUAL_RAIL_ARCS) + "\n  endspecify\n\nendmodule\n" in written
    assert specify.rewrite(written, cell, "specify_nand2dr.lib", 0.2, 0.01) == written

    # The written block must compile in both views of the model.
    path = tmp_path / "scrl_nand2dr_1.v"
    path.write_text(written)
    for defines in ([], ["-DUSE_POWER_PINS"]):
        compiled = subprocess.run(["iverilog", "-g2012", "-gspecify", *defines, "-o", str(tmp_path / "model.vvp"),
                                   str(path)], capture_output=True, text=True)
        assert compiled.returncode == 0, compiled.stdout + compiled.stderr


def test_committed_dual_rail_model_holds_the_four_arcs_of_the_committed_library():
    (cell,) = read_liberty(TYPICAL).find("cell", "scrl_nand2dr_1")
    lines = specify.paths(cell, 0.2, 0.01)
    assert [line.split(" = ")[0] for line in lines] == [
        "    (A => Y)", "    (B => Y)", "    (A_N => Y_N)", "    (B_N => Y_N)"]
    model = (ROOT / "cells" / "scrl_nand2dr_1.v").read_text()
    assert "\n".join(lines) + "\n  endspecify\n" in model
    assert specify.rewrite(model, cell, "lib/scrl__tt_027C_3v30.lib", 0.2, 0.01) == model


def test_command_writes_the_dual_rail_model(tmp_path):
    models = tmp_path / "models"
    models.mkdir()
    (models / "scrl_nand2dr_1.v").write_text((ROOT / "cells" / "scrl_nand2dr_1.v").read_text())
    out = tmp_path / "out"
    assert specify.main(["--lib", str(DUAL_RAIL), "--models", str(models), "--out", str(out)]) == 0
    written = (out / "scrl_nand2dr_1.v").read_text()
    assert all(arc in written for arc in DUAL_RAIL_ARCS)


@pytest.mark.parametrize("removed, message", [
    (["A_N", "B_N"], "scrl_nand2dr_1: output Y_N has no timing arc from A_N, B_N, which its function reads"),
    (["B_N"], "scrl_nand2dr_1: output Y_N has no timing arc from B_N, which its function reads"),
    (["A"], "scrl_nand2dr_1: output Y has no timing arc from A, which its function reads"),
])
def test_an_output_missing_an_arc_is_refused(tmp_path, capsys, removed, message):
    text = DUAL_RAIL.read_text()
    for related in removed:
        text = text.replace(timing_group(related), "")
    with pytest.raises(specify.SpecifyError, match=message):
        specify.paths(dual_rail(tmp_path, text), 0.2, 0.01)

    models = tmp_path / "models"
    models.mkdir()
    (models / "scrl_nand2dr_1.v").write_text((ROOT / "cells" / "scrl_nand2dr_1.v").read_text())
    assert specify.main(["--lib", str(tmp_path / "small.lib"), "--models", str(models),
                         "--out", str(tmp_path / "out")]) == 1
    assert capsys.readouterr().err == f"scrl.specify: {message}\n"


@pytest.mark.parametrize("beside, other, message", [
    ("A_N", "A", "output Y_N has a timing arc from A, which its function does not read"),
    ("B", "B_N", "output Y has a timing arc from B_N, which its function does not read"),
])
def test_an_arc_from_the_other_rail_is_refused(tmp_path, beside, other, message):
    group = timing_group(beside)
    wrong = group.replace(f'related_pin : "{beside}";', f'related_pin : "{other}";')
    text = DUAL_RAIL.read_text().replace(group, group + wrong)
    with pytest.raises(specify.SpecifyError, match=message):
        specify.paths(dual_rail(tmp_path, text), 0.2, 0.01)
