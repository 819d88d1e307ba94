"""Every pin of every cell is one net inside the cell (verify/pin_nets.py): a LEF pin's rectangles are
taken by the router as joined, and the kit's LVS cannot see a labelled piece with no device on it."""
import klayout.db as db
import pytest

from stscl.layers import LAYERS
from verify import pin_nets


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    """The library drawn now from today's sources, never a build/ left from older ones."""
    from flow.build import build_library
    return build_library(str(tmp_path_factory.mktemp("pins") / "nimble_tail.gds"))


def test_no_pin_is_drawn_in_pieces(gds):
    assert pin_nets.check(gds) == {}


def test_a_floating_labelled_strip_is_seen(gds, tmp_path):
    """A copy of stscl_buf with a second VBP strip of Metal3, labelled, joined to nothing."""
    layout = db.Layout()
    layout.read(gds)
    cell = layout.cell("stscl_buf")
    m3, text = layout.layer(*LAYERS["Metal3"]), layout.layer(*LAYERS["Metal3.text"])
    box = db.Box(1000, 5500, 3000, 5700)
    cell.shapes(m3).insert(box)
    cell.shapes(text).insert(db.Text("VBP", db.Trans(box.center().x, box.center().y)))
    damaged = str(tmp_path / "damaged.gds")
    layout.write(damaged)
    assert pin_nets.check(damaged, ["stscl_buf"]) == {"stscl_buf": {"VBP": 2}}
