import os
import subprocess
from pathlib import Path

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
Counts = routedtracks.Counts


def routed(tmp_path: Path, nets: list[str], special: list[str] | None = None) -> Path:
    """A routed DEF holding the given net statements, coordinates in nm."""
    special = special or []
    text = (f"VERSION 5.8 ;\nDESIGN {TOP} ;\nUNITS DISTANCE MICRONS 1000 ;\n"
            f"SPECIALNETS {len(special)} ;\n{''.join(special)}END SPECIALNETS\n"
            f"NETS {len(nets)} ;\n{''.join(nets)}END NETS\nEND DESIGN\n")
    path = tmp_path / "6_final.def"
    path.write_text(text)
    return path


def net(name: str, *routing: str) -> str:
    return f"    - {name} ( PIN {name} ) + USE SIGNAL\n      + ROUTED " + "\n      NEW ".join(routing) + " ;\n"


def strap(name: str, *routing: str) -> str:
    return f"    - {name} ( * {name} ) + USE POWER\n      + ROUTED " + "\n      NEW ".join(routing) + " ;\n"


def check(path: Path, supplies=("VNW", "VSUB")):
    return routedtracks.check(path, TOP, list(supplies), template.get())


def run(path: Path, *options: str) -> int:
    return routedtracks.main(["--def", str(path), "--top", TOP, *options])


# met3 tracks at y = 185 + 740 k nm, met4 tracks at x = 240 + 960 i nm
def test_wires_on_their_tracks_pass(tmp_path):
    path = routed(tmp_path, [net("n1", "met3 ( 1200 2405 ) ( 8880 * )", "met4 ( 8880 2405 ) ( * 9065 )",
                                 "met3 ( 8880 2405 ) M3M4_PR", "met3 ( 1200 2405 ) RECT ( -600 -150 0 150 )",
                                 "met2 ( 1200 2405 ) M2M3_PR", "met1 ( 700 2405 ) ( * 3000 )")])
    assert check(path) == ([], Counts(wires=2, jogs=0, vias=1, patches=1))


def test_wires_one_grid_step_off_fail(tmp_path):
    path = routed(tmp_path, [net("n1", "met3 ( 1200 2410 ) ( 8880 * )"), net("n2", "met4 ( 2155 1000 ) ( * 9000 )")])
    faults, counts = check(path)
    assert counts.wires == 2
    assert faults == ["met3 wire of n1 at y 2.410 um is off the met3 tracks",
                      "met4 wire of n2 at x 2.155 um is off the met4 tracks"]


def test_a_wire_on_the_other_layers_pitch_fails(tmp_path):
    # y 0.555 is a met1 track and x 0.72 a met2 track, each half a pitch from the nearest met3 or met4 track
    path = routed(tmp_path, [net("n1", "met3 ( 1200 555 ) ( 8880 * )", "met4 ( 720 1000 ) ( * 9000 )")])
    faults, _ = check(path)
    assert len(faults) == 2


def test_a_jog_between_via_pads_off_the_tracks_passes(tmp_path):
    path = routed(tmp_path, [net("n1", "met3 ( 7920 5550 ) ( * 5735 )", "met2 ( 7920 5550 ) M2M3_PR",
                                 "met3 ( 7920 5735 ) M3M4_PR", "met4 ( 7920 5735 ) ( * 9065 )")])
    assert check(path) == ([], Counts(wires=1, jogs=1, vias=1, patches=0))


def test_a_pad_does_not_hide_a_wire_off_its_track(tmp_path):
    path = routed(tmp_path, [net("n1", "met3 ( 1200 5550 ) ( 4080 * )", "met3 ( 4080 5550 ) M3M4_PR",
                                 "met3 ( 4080 5550 ) RECT ( -600 -150 0 150 )")])
    assert check(path) == (["met3 wire of n1 at y 5.550 um is off the met3 tracks"],
                           Counts(wires=1, jogs=0, vias=1, patches=1))


def test_a_zero_length_segment_is_not_a_wire(tmp_path):
    path = routed(tmp_path, [net("n1", "met3 ( 1200 185 ) ( 8880 * )", "met3 ( 4080 5550 ) ( * * )")])
    assert check(path) == ([], Counts(wires=1))


def test_tapers_masks_virtual_points_and_via_orientations_are_read(tmp_path):
    wire = "met3 TAPERRULE wide STYLE 2 ( 1200 185 ) MASK 1 ( 4080 * ) VIRTUAL ( 5040 925 ) ( 8880 * )"
    path = routed(tmp_path, [net("n1", wire, "met3 ( 8880 925 ) MASK 2 M3M4_PR FS")])
    assert check(path) == ([], Counts(wires=2, vias=1))


def test_escaped_net_names_are_printed_plain(tmp_path):
    faults, _ = check(routed(tmp_path, [net(r"a\[0\]", "met3 ( 1200 5550 ) ( 4080 * )")]))
    assert faults == ["met3 wire of a[0] at y 5.550 um is off the met3 tracks"]


def test_supply_straps_are_left_out(tmp_path):
    path = routed(tmp_path, [net("n1", "met3 ( 1200 185 ) ( 8880 * )")],
                  [strap("VNW", "met4 1600 + SHAPE STRIPE ( 5000 3770 ) ( 5000 32860 )",
                         "met3 330 + SHAPE DRCFILL ( 4210 4070 ) ( 5790 4070 )",
                         "met3 0 + SHAPE STRIPE ( 5000 4070 ) via4_5_1600_600_1_4_400_400")])
    assert check(path) == ([], Counts(wires=1))
    faults, counts = check(path, supplies=())
    assert faults == ["met4 wire of VNW at x 5.000 um is off the met4 tracks",
                      "met3 wire of VNW at y 4.070 um is off the met3 tracks"]
    assert counts == Counts(wires=3, vias=1)


def test_a_special_net_that_is_no_supply_is_checked(tmp_path):
    path = routed(tmp_path, [net("n1", "met3 ( 1200 185 ) ( 8880 * )")],
                  [strap("PC_N_1", "met3 300 + SHAPE STRIPE + STYLE 1 ( 0 4995 ) ( 5280 4995 )",
                         "met3 0 + SHAPE STRIPE ( 960 4995 ) via4_5_1600_600_1_4_400_400 DO 2 BY 1 STEP 960 0")])
    faults, counts = check(path)
    assert faults == ["met3 wire of PC_N_1 at y 4.995 um is off the met3 tracks"]
    assert counts == Counts(wires=2, vias=2)


def test_a_block_without_upper_wires_is_refused(tmp_path):
    path = routed(tmp_path, [net("n1", "met1 ( 1200 185 ) ( 8880 * )", "met2 ( 8880 185 ) M2M3_PR")],
                  [strap("VSUB", "met4 1600 + SHAPE STRIPE ( 41520 3770 ) ( 41520 32860 )")])
    with pytest.raises(RoutedTracksError, match="no met3 or met4 signal wire"):
        check(path)


def test_the_failing_jog_of_a_routed_block_passes():
    path = ROOT / "tests/cases/routedtracks_jog.def.txt"
    faults, counts = routedtracks.check(path, "bbmca_pe", ["VNW", "VSUB"], template.get())
    assert (faults, counts) == ([], Counts(wires=1, jogs=1, vias=1, patches=0))


WIRE = "met3 ( 1200 185 ) ( 8880 * )"
REFUSED = {
    "word between points": (net("n1", "met3 ( 1200 185 ) WIDE ( 8880 * )"), r"net n1: '\(' after via WIDE is not read"),
    "word after the layer": (net("n1", "met3 WIDE ( 1200 185 ) ( 8880 * )"), "net n1: 'WIDE' before the first point"),
    "word after a via": (net("n1", WIRE, "met3 ( 1200 185 ) M3M4_PR 12"), "net n1: '12' is not understood"),
    "diagonal": (net("n1", WIRE, "met4 ( 1200 185 ) ( 2160 905 )"), "net n1: diagonal met4 segment"),
    "star first": (net("n1", "met3 ( * 185 ) ( 8880 * )"), "net n1: '\\*' with no point before it"),
    "net property": (net("n1", WIRE) + "    - n2 ( PIN n2 ) + POLYGON met3 ( 0 0 ) ( 0 1 ) ( 1 1 ) ;\n",
                     "net n2: \\+ POLYGON shapes are not read"),
}


@pytest.mark.parametrize("case", REFUSED)
def test_unreadable_routing_is_refused(tmp_path, capsys, case):
    statement, message = REFUSED[case]
    path = routed(tmp_path, [statement])
    with pytest.raises(RoutedTracksError, match=message):
        check(path)
    assert run(path) == 2
    assert "routed tracks: routed DEF" in capsys.readouterr().err


def test_a_missing_or_garbled_file_is_refused(tmp_path):
    with pytest.raises(RoutedTracksError, match="can't be read"):
        check(tmp_path / "none.def")
    garbled = tmp_path / "garbled.def"
    garbled.write_text("this is not a routed DEF\n")
    with pytest.raises(RoutedTracksError, match="ends early"):
        check(garbled)
    garbled.write_bytes(b"\x00\xff\xfe layout")
    with pytest.raises(RoutedTracksError, match="is not text"):
        check(garbled)


CUT = {
    "cut inside a net": (lambda text: text[:text.index("    - n2")], "ends early"),
    "net count": (lambda text: text.replace("NETS 2 ;", "NETS 3 ;"), "NETS announces 3 nets but lists 2"),
    "no END NETS": (lambda text: text.replace("END NETS\n", ""), "END NETS expected"),
    "no END DESIGN": (lambda text: text.replace("END DESIGN\n", ""), "no END DESIGN"),
    "second NETS": (lambda text: text.replace("END NETS\n", "END NETS\nNETS 0 ;\nEND NETS\n"),
                    "a second NETS section"),
    "no UNITS": (lambda text: text.replace("UNITS DISTANCE MICRONS 1000 ;\n", ""), "no UNITS DISTANCE MICRONS"),
}


@pytest.mark.parametrize("case", CUT)
def test_a_cut_or_miscounted_def_is_refused(tmp_path, case):
    change, message = CUT[case]
    path = routed(tmp_path, [net("n1", WIRE), net("n2", WIRE)])
    path.write_text(change(path.read_text()))
    with pytest.raises(RoutedTracksError, match=message):
        check(path)


def test_another_design_is_refused(tmp_path, capsys):
    path = routed(tmp_path, [net("n1", WIRE)])
    with pytest.raises(RoutedTracksError, match="holds design block, not other"):
        routedtracks.check(path, "other", [], template.get())
    assert routedtracks.main(["--def", str(path), "--top", "other"]) == 2
    assert "holds design block, not other" in capsys.readouterr().err


def test_command_exit_codes(tmp_path, capsys):
    (tmp_path / "good").mkdir()
    (tmp_path / "bad").mkdir()
    good = routed(tmp_path / "good", [net("n1", WIRE, "met3 ( 1200 185 ) ( * 925 )", "met3 ( 1200 185 ) M3M4_PR")])
    assert run(good) == 0
    assert capsys.readouterr().out == ("routed tracks: 1 met3 and met4 wires of block lie on the template's tracks "
                                       "(1 jog, 1 via and 0 patches not held to a pitch)\n")
    off = routed(tmp_path / "bad", [net("n1", "met3 ( 1200 190 ) ( 8880 * )")])
    assert run(off) == 1
    assert capsys.readouterr().out == ("routed tracks: met3 wire of n1 at y 0.190 um is off the met3 tracks\n"
                                       "routed tracks: 1 of 1 met3 and met4 wires are off the template's tracks\n")
    assert run(tmp_path / "none.def") == 2
    assert "can't be read" in capsys.readouterr().err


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


def test_a_narrow_block_without_an_inverter_pair_gets_its_well_bias_grid_by_default(tmp_path):
    result = flow(tmp_path, "4_power.odb")
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert "no level of nand_and_aoi holds two scrl_inv_1, so the inverter, fill, inverter row is left out" \
        in result.stdout
    assert "scrl.bennett check: pass, 2 gates" in result.stdout


@pytest.mark.parametrize("setting, words", [
    ("INV_FILL_INV=1", "which INV_FILL_INV=1 requires"),
    ("INV_FILL_INV=yes", "INV_FILL_INV is 'yes', where 1, auto or 0 is expected"),
])
def test_a_block_without_an_inverter_pair_is_refused_where_the_row_is_required(tmp_path, setting, words):
    result = flow(tmp_path, "3_place.odb", setting)
    assert result.returncode != 0
    assert words in result.stdout + result.stderr
    assert not (tmp_path / "nand_and_aoi" / "3_place.odb").exists()


@pytest.mark.parametrize("block, setting", [("bbmca_pe", "1"), ("carry_lookahead", "auto"), ("nand_and_aoi", "auto")])
def test_the_proof_block_must_hold_the_inverter_pair(block, setting):
    result = subprocess.run(["make", "-s", "-C", str(ROOT), "--eval", "inv-fill-inv: ; @echo $(INV_FILL_INV)",
                             f"BLOCK={block}", "inv-fill-inv"], capture_output=True, text=True, check=True)
    assert result.stdout.strip() == setting
