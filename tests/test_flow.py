import os
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from scrl import flowvars, routedtracks, template
from scrl.bennett.netlist import read_netlist, read_pins
from scrl.bennett.rows import rows_tcl
from scrl.routedtracks import RoutedTracksError
from scrl.template import TemplateError

ROOT = Path(__file__).resolve().parents[1]
TOP = "block"


# TRACKS FOR OPENROAD
def test_tracks_follow_the_template():
    lines = flowvars.tracks(template.get())
    assert lines == [
        "make_tracks li1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.185 -y_pitch 0.37",
        "make_tracks met1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.185 -y_pitch 0.37",
        "make_tracks met2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.185 -y_pitch 0.37",
        "make_tracks met3 -x_offset 0.24 -x_pitch 0.96 -y_offset 0.185 -y_pitch 0.74",
        "make_tracks met4 -x_offset 0.24 -x_pitch 0.96 -y_offset 0.185 -y_pitch 0.74",
    ]


def test_script_sets_the_row_and_clock_numbers():
    script = flowvars.script(template.get()).splitlines()
    assert "set scrl_site unitscrl" in script
    assert "set scrl_row_height 4.07" in script
    assert "set scrl_clock_layer met2" in script
    assert "set scrl_tap_pitch 28.8" in script
    assert "proc scrl_make_tracks {} {" in script


def test_layers_that_run_the_same_way_are_refused(tmp_path):
    text = (ROOT / "template" / "row.toml").read_text()
    changed = text.replace('[tracks.met4]\ndirection = "vertical"', '[tracks.met4]\ndirection = "horizontal"')
    assert changed != text
    path = tmp_path / "row.toml"
    path.write_text(changed)
    with pytest.raises(TemplateError, match="met3 and met4 run the same way"):
        flowvars.tracks(template.load(path))


def test_command_refuses_a_missing_template(tmp_path, capsys):
    assert flowvars.main(["--template", str(tmp_path / "none.toml"), "--out", str(tmp_path / "t.tcl")]) == 2
    assert "can't be read" in capsys.readouterr().err
    assert not (tmp_path / "t.tcl").exists()


# ROUTED TRACKS
def um(value: float) -> int:
    return round(value * 1000)


def routed(tmp_path: Path, shapes: list[tuple[str, tuple[float, float, float, float], str | None]]) -> Path:
    """A top cell holding boxes on met3 and met4, each tagged with its net as KLayout's DEF reader does."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(TOP)
    numbers = {"met3": (70, 20), "met4": (71, 20)}
    for layer, (x0, y0, x1, y1), net in shapes:
        index = layout.layer(*numbers[layer])
        box = kdb.Box(um(x0), um(y0), um(x1), um(y1))
        if net is None:
            cell.shapes(index).insert(box)
        else:
            cell.shapes(index).insert(box, layout.properties_id({1: net}))
    path = tmp_path / "routed.gds"
    layout.write(str(path))
    return path


def met3(y: float, x0: float = 1.0, x1: float = 9.0) -> tuple[float, float, float, float]:
    return (x0, y - 0.15, x1, y + 0.15)


def met4(x: float, y0: float = 1.0, y1: float = 9.0) -> tuple[float, float, float, float]:
    return (x - 0.15, y0, x + 0.15, y1)


def check(path: Path, supplies=("VNW", "VSUB")):
    return routedtracks.check(path, TOP, list(supplies), template.get())


def test_wires_on_their_tracks_pass(tmp_path):
    path = routed(tmp_path, [("met3", met3(0.185 + 3 * 0.74), "n1"), ("met4", met4(0.24 + 2 * 0.96), "n1")])
    assert check(path) == ([], 2, 0)


def test_wires_one_grid_step_off_fail(tmp_path):
    path = routed(tmp_path, [("met3", met3(0.185 + 3 * 0.74 + 0.005), "n1"),
                             ("met4", met4(0.24 + 2 * 0.96 - 0.005), "n2")])
    faults, count, _ = check(path)
    assert count == 2
    assert faults == ["met3 wire of n1 at y 2.410 um is off the met3 tracks",
                      "met4 wire of n2 at x 2.155 um is off the met4 tracks"]


def test_a_wire_on_the_other_layers_pitch_fails(tmp_path):
    # 0.185 + 0.37 is a met1 track, half a met3 pitch from the nearest met3 track
    faults, _, _ = check(routed(tmp_path, [("met3", met3(0.555), "n1"), ("met4", met4(0.72), "n1")]))
    assert len(faults) == 2


def test_jogs_are_counted_and_not_held(tmp_path):
    path = routed(tmp_path, [("met3", met3(0.185), "n1"), ("met3", (2.0, 0.1, 2.3, 1.0), "n1")])
    assert check(path) == ([], 1, 1)


def test_supply_straps_are_left_out(tmp_path):
    path = routed(tmp_path, [("met3", met3(0.185), "n1"), ("met4", met4(5.0), "VNW")])
    assert check(path) == ([], 1, 0)
    faults, _, _ = check(path, supplies=())
    assert faults == ["met4 wire of VNW at x 5.000 um is off the met4 tracks"]


def test_a_shape_without_a_net_is_refused(tmp_path):
    with pytest.raises(RoutedTracksError, match="names no net"):
        check(routed(tmp_path, [("met3", met3(0.185), None)]))


def test_a_block_without_upper_wires_is_refused(tmp_path):
    with pytest.raises(RoutedTracksError, match="no met3 or met4 signal wire"):
        check(routed(tmp_path, [("met4", met4(5.0), "VSUB")]))


def test_missing_or_garbled_layout_or_top_is_refused(tmp_path):
    with pytest.raises(RoutedTracksError, match="can't be read"):
        check(tmp_path / "none.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(RoutedTracksError, match="can't be read"):
        check(garbled)
    path = routed(tmp_path, [("met3", met3(0.185), "n1")])
    with pytest.raises(RoutedTracksError, match="no cell other"):
        routedtracks.check(path, "other", [], template.get())


def test_command_exit_codes(tmp_path, capsys):
    good = routed(tmp_path, [("met3", met3(0.185), "n1")])
    assert routedtracks.main(["--gds", str(good), "--top", TOP]) == 0
    bad = tmp_path / "bad"
    bad.mkdir()
    off = routed(bad, [("met3", met3(0.19), "n1")])
    assert routedtracks.main(["--gds", str(off), "--top", TOP]) == 1
    assert routedtracks.main(["--gds", str(tmp_path / "none.gds"), "--top", TOP]) == 2
    printed = capsys.readouterr()
    assert "1 of 1 met3 and met4 wires are off" in printed.out
    assert "can't be read" in printed.err


# SYNTHESIS
def test_synthesis_gives_generate_loop_instances_plain_names(tmp_path):
    environment = {**os.environ, "TOP": "generate_inverters", "RTL": str(ROOT / "tests/cases/generate_inverters.v"),
                   "LIBERTY": str(ROOT / "lib/scrl__tt_027C_3v30.lib"), "OUT": str(tmp_path), "TMPDIR": "/tmp"}
    subprocess.run(["yosys", "-q", "-c", str(ROOT / "flow/synth.tcl")], env=environment, check=True,
                   capture_output=True)
    netlist = read_netlist(tmp_path / "synth.json", "generate_inverters",
                           read_pins(ROOT / "lib/scrl__tt_027C_3v30.lib"))
    assert sorted(netlist.gates) == ["inv_0__u", "inv_1__u"]
    assert "inv_0__u" in rows_tcl(netlist, "synth.json")


# FLOW STEPS
def flow(tmp_path: Path, target: str, *settings: str) -> subprocess.CompletedProcess:
    block = tmp_path / "nand_and_aoi"
    return subprocess.run(["make", "-C", str(ROOT), "BLOCK=nand_and_aoi", f"BLOCK_DIR={block}", "JOBS=1", *settings,
                           str(block / target)], capture_output=True, text=True)


def test_a_narrow_block_without_an_inverter_pair_gets_its_well_bias_grid(tmp_path):
    result = flow(tmp_path, "4_power.odb", "INV_FILL_INV=0")
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert "no inverter, fill, inverter row is placed" in result.stdout
    assert "scrl.bennett check: pass, 2 gates" in result.stdout


def test_a_block_without_an_inverter_pair_is_refused_by_default(tmp_path):
    result = flow(tmp_path, "3_place.odb")
    assert result.returncode != 0
    assert "INV_FILL_INV=0 leaves the row out" in result.stdout + result.stderr
    assert not (tmp_path / "nand_and_aoi" / "3_place.odb").exists()
