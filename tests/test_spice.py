from pathlib import Path

import pytest

from scrl.spice import SpiceError, models, options

CONFIG = Path(__file__).resolve().parents[1] / "signoff" / "scrl.toml"


def test_committed_options():
    line = options(CONFIG)
    assert line.startswith(".options ") and "gmin=1e-15" in line


@pytest.mark.parametrize("text", [
    "[library]\ncells = []\n",
    '[spice]\noptions = ""\n',
    '[spice]\noptions = "gmin=tiny"\n',
    '[spice]\noptions = "=1e-15"\n',
    '[spice]\noptions = "gmin"\n',
    'spice = "gmin=1e-15"\n',
    "[spice\n",
])
def test_refusals(tmp_path, text):
    path = tmp_path / "scrl.toml"
    path.write_text(text)
    with pytest.raises(SpiceError):
        options(path)


def test_missing_file(tmp_path):
    with pytest.raises(SpiceError, match="can't be read"):
        options(tmp_path / "absent.toml")


def test_model_line_names_the_process_and_refuses_a_missing_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(SpiceError, match="combined models .*nokit.* are missing"):
        models("tt")
    library = tmp_path / "nokit" / "libs.tech" / "combined" / "sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.write_text("* models\n")
    assert models("ss") == f'.lib "{library}" ss\n'
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(SpiceError, match="PDK_ROOT is not set"):
        models("tt")


def test_options_of_an_included_file(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "base.toml").write_text('[spice]\noptions = "gmin=1e-15"\n')
    (tmp_path / "corners.toml").write_text('include = "base.toml"\n[[corner]]\nname = "ff"\n')
    assert options(tmp_path / "corners.toml") == ".options gmin=1e-15\n"


def test_options_set_twice_or_included_in_a_loop_are_refused(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "base.toml").write_text('[spice]\noptions = "gmin=1e-15"\n')
    (tmp_path / "twice.toml").write_text('include = "base.toml"\n[spice]\noptions = "gmin=1e-12"\n')
    with pytest.raises(SpiceError, match="set in"):
        options(tmp_path / "twice.toml")
    (tmp_path / "loop.toml").write_text('include = "loop.toml"\n')
    with pytest.raises(SpiceError, match="includes itself"):
        options(tmp_path / "loop.toml")
    (tmp_path / "lost.toml").write_text('include = "absent.toml"\n')
    with pytest.raises(SpiceError, match="can't be read"):
        options(tmp_path / "lost.toml")
