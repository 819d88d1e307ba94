"""The row a block flow can power and route (issue 12): every cell of the registry, drawn, keeps
the kit PDN recipe's via-stack bands free of Metal2-Metal5, its bias pins on Metal3 tracks clear
of them, no horizontal Metal4, and every signal pin on a Metal2 track over two free Metal3 track
centres (verify/row_pdn.py). Each rule is shown failing on a damaged copy of a real cell."""
import os

import klayout.db as db
import pytest

from stscl import cell_registry, gds, row
from stscl.layers import LAYERS
from stscl.rules import R
from verify import row_pdn

CELLS = {c.name: c for c in cell_registry.cells()}


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    """Every cell of the registry (every drive) drawn into one GDS, as `make` writes it."""
    layout = gds.new_layout()
    for cell in CELLS.values():
        cell.canvas().write(layout.create_cell(cell.name))
    path = str(tmp_path_factory.mktemp("row") / "library.gds")
    layout.write(path)
    return path


def _one(library, name):
    layout = db.Layout()
    layout.read(library)
    for c in [c for c in layout.top_cells() if c.name != name]:
        layout.delete_cell(c.cell_index())
    return layout, layout.cell(name)


def test_every_cell_keeps_the_row(library):
    layout = db.Layout()
    layout.read(library)
    assert {c.name for c in layout.top_cells()} == set(CELLS)
    found = row_pdn.check_layout(layout)
    assert not found, "\n".join(str(f) for f in found)


def test_bands_and_tracks_come_from_the_kit():
    """The bands are the kit rail (its LEF's width) widened by Mn.b on each side; the tracks the
    tech LEF's (Metal3 pitch 0.42 offset 0, Metal2 pitch 0.48); the bias tracks free of the bands
    and each other's mirror images."""
    half = row.rail_w() // 2
    assert [(b[0], b[1]) for b in row.supply_bands("Metal4")] == \
        [(y - half - R.Mn_b, y + half + R.Mn_b) for y in (0, row.row_h(), row.cell_h())]
    assert row.metal3_tracks()[1] - row.metal3_tracks()[0] == row.metal3_pitch()
    assert row.metal2_pitch() == row.site_w()
    bias = dict()
    for net, y in row.bias_tracks():
        assert y in row.free_metal3_tracks()
        bias.setdefault(net, set()).add(y)
    assert all({row.cell_h() - y for y in ys} == ys for ys in bias.values())
    assert not any(row.in_band(y - R.Mn_a // 2, y + R.Mn_a // 2) for y in row.free_metal3_tracks())


def _write(layout, tmp_path, name):
    path = str(tmp_path / f"{name}.gds")
    layout.write(path)
    return row_pdn.check_gds(path)


def test_check_sees_metal2_drawn_into_a_band(library, tmp_path):
    """A Metal2 box drawn into the VDD band of a real cell: the check names the cell and the rule."""
    layout, cell = _one(library, "stscl_buf")
    y = row.row_h()
    cell.shapes(layout.layer(*LAYERS["Metal2"])).insert(db.Box(2000, y - 100, 2200, y + 100))
    found = _write(layout, tmp_path, "band")
    assert [(f.cell, f.rule) for f in found] == [("stscl_buf", "band")]


@pytest.mark.parametrize("metal", ["Metal3", "Metal5"])
def test_check_sees_upper_metal_at_a_vss_rail(library, tmp_path, metal):
    layout, cell = _one(library, "stscl_mux2")
    cell.shapes(layout.layer(*LAYERS[metal])).insert(db.Box(1000, row.cell_h() - 300, 1500, row.cell_h() - 100))
    assert [(f.cell, f.rule) for f in _write(layout, tmp_path, metal)] == [("stscl_mux2", "band")]


def test_check_sees_a_pin_moved_off_its_track(library, tmp_path):
    """Signal pin A of a real cell moved a quarter site right (its Metal2, pin shape and label):
    it covers no Metal2 track any more."""
    layout, cell = _one(library, "stscl_dlatch")
    name = "D"
    text = [s for s in cell.shapes(layout.layer(*LAYERS["Metal2.text"])).each() if s.text_string == name][0]
    at = db.Point(text.text_trans.disp.x, text.text_trans.disp.y)
    pin = [s for s in cell.shapes(layout.layer(*LAYERS["Metal2.pin"])).each() if s.bbox().contains(at)][0]
    box, move = pin.bbox(), db.Trans(row.site_w() // 4, 0)
    metal = cell.shapes(layout.layer(*LAYERS["Metal2"]))
    for s in [s for s in metal.each() if s.bbox().overlaps(box)]:
        metal.erase(s)
    metal.insert(box.transformed(move))
    pin.transform(move)
    text.transform(move)
    found = _write(layout, tmp_path, "pin")
    assert ("stscl_dlatch", "pin") in [(f.cell, f.rule) for f in found]
    assert any(name in f.what and "covers no Metal2 track" in f.what for f in found)


def test_check_sees_a_short_pin_and_a_bias_track_on_the_rail(library, tmp_path):
    """A signal pin cut to one Metal3 track, and a VBP pin put back over the VDD rail."""
    layout, cell = _one(library, "stscl_buf")
    at = [s for s in cell.shapes(layout.layer(*LAYERS["Metal2.text"])).each() if s.text_string == "Z"][0]
    p = db.Point(at.text_trans.disp.x, at.text_trans.disp.y)
    pin = [s for s in cell.shapes(layout.layer(*LAYERS["Metal2.pin"])).each() if s.bbox().contains(p)][0]
    b = pin.bbox()
    pin.box = db.Box(b.left, p.y - 150, b.right, p.y + 150)
    y = row.row_h()
    vbp = cell.shapes(layout.layer(*LAYERS["Metal3.pin"])).insert(db.Box(200, y - 100, 1200, y + 100))
    cell.shapes(layout.layer(*LAYERS["Metal3.text"])).insert(db.Text("VBP", db.Trans(vbp.bbox().center().x, y)))
    rules = {(f.cell, f.rule) for f in _write(layout, tmp_path, "short")}
    assert {("stscl_buf", "pin"), ("stscl_buf", "bias track")} <= rules


def test_check_sees_horizontal_metal4(library, tmp_path):
    layout, cell = _one(library, "stscl_dff")
    cell.shapes(layout.layer(*LAYERS["Metal4"])).insert(db.Box(1000, 2000, 4000, 2200))
    assert [(f.cell, f.rule) for f in _write(layout, tmp_path, "m4")] == [("stscl_dff", "Metal4")]
