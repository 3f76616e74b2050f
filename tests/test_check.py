import shutil
from pathlib import Path

import klayout.db as kdb
import pytest

from scrl import build, check
from scrl.cells import CELLS as ROW_CELLS
from scrl.check import CheckError, reachable
from scrl.layers import LAYER
from scrl.lefread import LefReadError, read_lef

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
CELLS = list(ROW_CELLS)
INV = "scrl_inv_1"
TIE = "scrl_tie_1"


@pytest.fixture(scope="module")
def built(tmp_path_factory) -> Path:
    out = tmp_path_factory.mktemp("built")
    build.write_gds(out / "gds", CELLS)
    build.write_lef(out / "gds", ROOT / "cells", out / "lef", CELLS)
    return out


@pytest.fixture
def work(built, tmp_path) -> Path:
    shutil.copytree(built, tmp_path, dirs_exist_ok=True)
    return tmp_path


def um(value: float) -> int:
    return round(value * 1000)


def box(x0: float, y0: float, x1: float, y1: float) -> kdb.Box:
    return kdb.Box(um(x0), um(y0), um(x1), um(y1))


def edit(work: Path, change, name: str = INV) -> None:
    """Apply change(layout, cell, layer) to a copy of the built GDS."""
    path = work / "gds" / f"{name}.gds"
    layout = kdb.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    change(layout, cell, lambda spec: layout.layer(*spec))
    layout.write(str(path))


def replace(cell: kdb.Cell, index: int, region: kdb.Region) -> None:
    cell.shapes(index).clear()
    cell.shapes(index).insert(region)


def region(cell: kdb.Cell, index: int) -> kdb.Region:
    return kdb.Region(cell.shapes(index)).merged()


def failures(work: Path, name: str = INV) -> list[check.Failure]:
    return check.check_cell(work / "gds" / f"{name}.gds", work / "lef" / f"{name}.lef", name)


def rules(found: list[check.Failure]) -> set[str]:
    return {failure.rule for failure in found}


def cut(layer, area: kdb.Box):
    def change(layout, cell, index):
        replace(cell, index(layer), region(cell, index(layer)) - kdb.Region(area))
    return change


def add(layer, *areas: kdb.Box):
    def change(layout, cell, index):
        for area in areas:
            cell.shapes(index(layer)).insert(area)
    return change


# CLEAN CELLS
@pytest.mark.parametrize("name", CELLS)
def test_clean_cell_passes(built, name):
    assert failures(built, name) == []


# GRID
@pytest.mark.parametrize(("area", "said"), [
    (box(0, 0, 1.44, 4.075), "height 4.075 um"),
    (box(0, 0, 1.445, 4.07), "width 1.445 um"),
    (box(0.005, 0, 1.445, 4.07), "origin"),
])
def test_boundary_off_grid(work, area, said):
    def change(layout, cell, index):
        replace(cell, index(LAYER.PR_BOUNDARY), kdb.Region(area))
    edit(work, change)
    found = [failure for failure in failures(work) if failure.rule == "grid"]
    assert any(said in str(failure) for failure in found), found


def test_vertex_off_grid(work):
    edit(work, add(LAYER.MET2, kdb.Box(601, 1500, 900, 1800)))
    found = [failure for failure in failures(work) if failure.rule == "grid"]
    assert len(found) == 1 and found[0].place == (0.601, 1.5)


# DEVICES
# The inverter's nfet gate is x 0.47 to 0.97, y 0.78 to 1.33; its pfet gate y 2.0 to 3.22.
@pytest.mark.parametrize(("kind", "gate"), [("nfet", box(0.965, 0.78, 0.97, 1.33)),
                                            ("pfet", box(0.965, 2.0, 0.97, 3.22))])
def test_gate_length_just_short(work, kind, gate):
    edit(work, cut(LAYER.POLY, gate))
    found = [failure for failure in failures(work) if failure.rule == "devices"]
    assert len(found) == 1
    assert f"the {kind} gate has L 0.495 um" in found[0].message
    assert found[0].place == (0.7175, 1.055 if kind == "nfet" else 2.61)


@pytest.mark.parametrize(("top", "fails"), [(1.195, True), (1.2, False)])
def test_gate_width_limit(work, top, fails):
    edit(work, cut(LAYER.DIFF, box(0.185, top, 1.255, 1.33)))
    found = [failure for failure in failures(work) if failure.rule == "devices"]
    assert bool(found) == fails
    if fails:
        assert "W 0.415 um, under the 0.42 um minimum" in found[0].message


def test_thin_oxide_gate(work):
    edit(work, cut(LAYER.HVI, box(0, 0.7, 1.44, 1.4)))
    assert any("not wholly under hvi" in failure.message for failure in failures(work))


def test_gate_without_drain(work):
    edit(work, add(LAYER.POLY, box(0.47, 0.65, 1.3, 1.46)))
    found = [failure for failure in failures(work) if failure.rule == "devices"]
    assert len(found) == 1 and "1 source and drain pieces" in found[0].message


# PINS
@pytest.mark.parametrize(("left", "fails"), [(0.64, True), (0.635, False)])
def test_input_pin_room_for_mcon(work, left, fails):
    def change(layout, cell, index):
        pins = region(cell, index(LAYER.LI1_PIN)) - kdb.Region(box(0.6, 1.4, 0.85, 1.9))
        replace(cell, index(LAYER.LI1_PIN), pins + kdb.Region(box(left, 1.495, 0.805, 1.835)))
    edit(work, change)
    found = [failure for failure in failures(work) if failure.rule == "pins"]
    assert bool(found) == fails
    if fails:
        assert "pin A covers no track crossing" in found[0].message


def test_clock_pin_on_rail_layer(work):
    def change(layout, cell, index):
        cell.shapes(index(LAYER.MET1)).insert(box(0.5, 2.0, 0.7, 2.2))
        cell.shapes(index(LAYER.MET1_PIN)).insert(box(0.5, 2.0, 0.7, 2.2))
        cell.shapes(index(LAYER.MET1_LABEL)).insert(kdb.Text("PC_P", kdb.Trans(um(0.6), um(2.1))))
    edit(work, change)
    assert any("power clock PC_P is on met1" in failure.message for failure in failures(work))


def test_clock_label_on_rail(work):
    def change(layout, cell, index):
        cell.shapes(index(LAYER.MET1_LABEL)).insert(kdb.Text("PC_P", kdb.Trans(um(0.6), um(3.95))))
    edit(work, change)
    said = [failure.message for failure in failures(work)]
    assert "a met1 pin shape carries the labels ['PC_P', 'VNW']" in said


@pytest.mark.parametrize("layer", [LAYER.MET1_PIN, LAYER.MET2_PIN])
def test_track_pin_narrowed(work, layer):
    y = {LAYER.MET1_PIN: 4.37, LAYER.MET2_PIN: 2.925}[layer]
    edit(work, cut(layer, box(0, y - 0.005, 1.44, y)))
    found = [failure for failure in failures(work) if failure.rule == "pins"]
    assert len(found) == 1 and "full-width" in found[0].message


def test_missing_clock_pin(work):
    def change(layout, cell, index):
        cell.shapes(index(LAYER.MET2_PIN)).clear()
        cell.shapes(index(LAYER.MET2_LABEL)).clear()
    edit(work, change)
    said = {failure.message for failure in failures(work) if failure.rule == "pins"}
    assert {"the cell has no PC_N pin", "the cell has no PC_P pin"} <= said


def test_unlabelled_pin(work):
    edit(work, add(LAYER.LI1_PIN, box(0.245, 2.105, 0.415, 2.3)))
    assert any("carries the labels none" in failure.message for failure in failures(work))


# LEF
def rewrite_lef(work: Path, old: str, new: str, name: str = INV) -> None:
    path = work / "lef" / f"{name}.lef"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_lef_pin_moved(work):
    rewrite_lef(work, "RECT 0.635 1.495 0.805 1.835", "RECT 0.640 1.495 0.810 1.835")
    found = [failure for failure in failures(work) if failure.rule == "lef"]
    assert len(found) == 1 and "pin A on li1" in found[0].message


def test_lef_size(work):
    rewrite_lef(work, "SIZE 1.440 BY 4.070", "SIZE 1.445 BY 4.070")
    assert any("SIZE 1.445 BY 4.07" in failure.message for failure in failures(work))


def test_lef_without_macro(work):
    shutil.copy(work / "lef" / "scrl_fill_1.lef", work / "lef" / f"{INV}.lef")
    assert any("has no MACRO scrl_inv_1" in failure.message for failure in failures(work))


def test_garbled_lef(work):
    rewrite_lef(work, "RECT 0.635 1.495 0.805 1.835 ;", "RECT 0.635 1.495 0.805 ;")
    with pytest.raises(CheckError, match="line .*RECT needs four numbers"):
        failures(work)


@pytest.mark.parametrize("missing", ["gds", "lef"])
def test_missing_input(work, missing):
    (work / missing / f"{INV}.{missing}").unlink()
    with pytest.raises(CheckError, match="missing"):
        failures(work)


def test_garbled_gds(work):
    (work / "gds" / f"{INV}.gds").write_bytes(b"\x00\x06\x00\x02 not a stream file")
    with pytest.raises(CheckError, match="can't be read"):
        failures(work)


def test_gds_without_cell(work):
    shutil.copy(work / "gds" / "scrl_fill_1.gds", work / "gds" / f"{INV}.gds")
    with pytest.raises(CheckError, match="has no cell scrl_inv_1"):
        failures(work)


@pytest.mark.parametrize("case", ["lef_rect_three_numbers.lef", "lef_no_end_library.lef",
                                  "lef_unknown_statement.lef", "lef_pin_twice.lef"])
def test_lef_reader_refuses(case):
    with pytest.raises(LefReadError, match="LEF"):
        read_lef(CASES / case)


def test_lef_reader_on_committed_views():
    macros = {}
    for name in CELLS:
        macros.update(read_lef(ROOT / "lef" / f"{name}.lef"))
    assert sorted(macros) == sorted(CELLS)
    assert macros[INV].size == (1.44, 4.07)
    assert macros[INV].pins["A"] == {"li1": [(0.635, 1.495, 0.805, 1.835)]}
    merged = read_lef(ROOT / "lef" / "scrl.lef")
    assert merged == macros


# CLOCKS
def test_clock_via_removed(work):
    edit(work, cut(LAYER.VIA, box(0.255, 0.85, 0.405, 1.0)))
    found = [failure for failure in failures(work) if failure.rule == "clocks"]
    assert [failure.message for failure in found] == ["the nfet does not reach the PC_N track"]


def test_pfet_source_on_rail(work):
    edit(work, cut(LAYER.VIA, box(0.255, 2.7, 0.405, 2.85)))
    edit(work, add(LAYER.LI1, box(0.245, 3.0, 0.415, 3.95)))
    edit(work, add(LAYER.MCON, box(0.245, 3.8, 0.415, 3.97)))
    said = [failure.message for failure in failures(work) if failure.rule == "clocks"]
    assert said == ["a source or drain of the pfet reaches the edge rail VNW", "the pfet does not reach the PC_P track"]


def test_tie_gates_on_the_rails_pass_and_its_drain_on_a_rail_fails(work):
    assert failures(work, TIE) == []
    edit(work, add(LAYER.LI1, box(0.245, 0.085, 0.415, 0.84)), TIE)
    edit(work, add(LAYER.MCON, box(0.245, 0.1, 0.415, 0.27)), TIE)
    said = [failure.message for failure in failures(work, TIE) if failure.rule == "clocks"]
    assert said == ["a source or drain of the nfet reaches the edge rail VSUB"]


def test_clocks_shorted(work):
    edit(work, add(LAYER.MET2, box(0.6, 0.775, 0.9, 2.925)))
    said = [failure.message for failure in failures(work) if failure.rule == "clocks"]
    assert said == ["PC_N and PC_P are one net"]


def test_clock_shorted_to_rail(work):
    edit(work, add(LAYER.MET1, box(0.6, 0.0, 0.9, 1.05)))
    edit(work, add(LAYER.VIA, box(0.675, 0.85, 0.825, 1.0)))
    said = [failure.message for failure in failures(work) if failure.rule == "clocks"]
    assert said == ["PC_N and VSUB are one net", "a source or drain of the nfet reaches the edge rail VSUB"]


def test_label_off_metal(work):
    def change(layout, cell, index):
        cell.shapes(index(LAYER.MET2_LABEL)).insert(kdb.Text("PC_P", kdb.Trans(um(0.6), um(2.2))))
    edit(work, change)
    said = [str(failure) for failure in failures(work) if failure.rule == "clocks"]
    assert said == ["scrl_inv_1: clocks: label PC_P sits on no drawn met2 at (0.600, 2.200) um"]


@pytest.mark.parametrize("order", [1, -1])
def test_reachable_through_a_chain_in_either_order(order):
    chain = [["PC", "a"], ["a", "b"], ["b", "Y"], ["c", "d"]][::order]
    assert reachable({"PC"}, chain) == {"PC", "a", "b", "Y"}


def test_reachable_ignores_unprobed_terminals():
    assert reachable({"PC"}, [["PC", None], [None, "a"]]) == {"PC"}


# HVNTM
# The nfet diffusion is y 0.78 to 1.33 and x 0.185 to 1.255, so the band's 1.515 top and the
# cell's side edges give exactly the 0.185 um enclosure.
@pytest.mark.parametrize("area", [box(0, 1.51, 1.44, 1.515), box(0, 0.595, 0.005, 1.515),
                                  box(1.435, 0.595, 1.44, 1.515)])
def test_hvntm_enclosure_short(work, area):
    edit(work, cut(LAYER.HVNTM, area))
    found = [failure for failure in failures(work) if failure.rule == "hvntm"]
    assert len(found) == 1 and "less than 0.185 um" in found[0].message


# HVI
# The substrate tap of scrl_tap_1 is y 0.18 to 0.41 and x 0.33 to 1.11, so hvi from y 0 gives exactly
# the 0.18 um enclosure below it.
def hvi_failures(work: Path, name: str) -> list[check.Failure]:
    return [failure for failure in failures(work, name) if failure.rule == "hvi"]


@pytest.mark.parametrize(("bottom", "fails"), [(0.005, True), (0.0, False)])
def test_hvi_cut_back_from_the_bottom_edge(work, bottom, fails):
    if bottom:
        edit(work, cut(LAYER.HVI, box(0, 0, 1.44, bottom)), "scrl_tap_1")
    found = hvi_failures(work, "scrl_tap_1")
    assert [failure.message for failure in found] == (["hvi encloses diffusion or tap by less than 0.18 um"]
                                                      if fails else [])
    assert all(failure.place[0] == 0.72 for failure in found)


@pytest.mark.parametrize(("bottom", "fails"), [(0.175, True), (0.18, False)])
def test_substrate_tap_grown_towards_the_bottom_edge(work, bottom, fails):
    edit(work, add(LAYER.TAP, box(0.33, bottom, 1.11, 0.41)), "scrl_tap_1")
    assert len(hvi_failures(work, "scrl_tap_1")) == (1 if fails else 0)


def test_hvi_continues_past_a_side_edge(work):
    # The nfet diffusion of scrl_aoi21_1 starts 0.15 um from the left edge, where the neighbour's hvi
    # takes over; cutting hvi back from that edge leaves it short.
    assert hvi_failures(work, "scrl_aoi21_1") == []
    edit(work, cut(LAYER.HVI, box(0, 0, 0.005, 4.07)), "scrl_aoi21_1")
    found = hvi_failures(work, "scrl_aoi21_1")
    assert len(found) == 2 and all(failure.place[0] < 0.005 for failure in found)


def test_diffusion_outside_hvi(work):
    edit(work, cut(LAYER.HVI, box(0.2, 0.6, 1.3, 1.5)))
    assert len(hvi_failures(work, INV)) == 1


# BANDS
@pytest.mark.parametrize("name", ["scrl_fill_1", "scrl_inv_1"])
@pytest.mark.parametrize(("side", "area"), [("left", box(0, 0.595, 0.005, 1.515)),
                                            ("right", box(0.475, 0.595, 0.48, 1.515))])
def test_hvntm_band_missing_at_an_edge(work, name, side, area):
    if name == "scrl_inv_1":
        area = area.moved(um(0.96) if side == "right" else 0, 0)
    edit(work, cut(LAYER.HVNTM, area), name)
    found = [failure for failure in failures(work, name) if failure.rule == "bands"]
    assert len(found) == 1 and found[0].message.startswith(f"hvntm on the {side} edge spans []")


def test_band_edge_moved(work):
    edit(work, cut(LAYER.NSDM, box(0, 0.535, 0.48, 0.54)), "scrl_fill_1")
    found = [failure for failure in failures(work, "scrl_fill_1") if failure.rule == "bands"]
    assert [failure.message.split(" spans")[0] for failure in found] == ["nsdm on the left edge",
                                                                         "nsdm on the right edge"]


# COMMAND LINE
def test_command_line(work, capsys):
    assert check.main(["--gds", str(work / "gds"), "--lef", str(work / "lef"), *CELLS]) == 0
    edit(work, cut(LAYER.POLY, box(0.965, 0.78, 0.97, 1.33)))
    assert check.main(["--gds", str(work / "gds"), "--lef", str(work / "lef"), *CELLS]) == 1
    out = capsys.readouterr().out
    assert "scrl_inv_1: devices: the nfet gate has L 0.495 um, under the 0.5 um minimum at (0.718, 1.055) um" \
        in out
    assert f"{len(CELLS)} cells, 1 failures" in out


def test_command_line_missing_cell(work, capsys):
    assert check.main(["--gds", str(work / "gds"), "--lef", str(work / "lef"), "nokit_inv_1"]) == 2
    assert "nokit_inv_1.gds is missing" in capsys.readouterr().err
