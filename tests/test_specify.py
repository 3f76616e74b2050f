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
