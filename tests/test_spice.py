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
