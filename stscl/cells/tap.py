"""stscl_tap: the row's substrate and well ties; our logic cells are tapless.

ptap rows under both VSS rails and an ntap in a VDD NWell under the VDD rail, like the
kit's own self-tapped cells: the ptap rows reach past the VSS edges as far as the kit's
do (row.tap_reach()), the NWell stays inside the cell. LU.a/LU.b: one tap cell every
2 * LU_b along a row (docs/row-architecture.md).
Pins: VDD, VSS.
"""
from .. import row
from ..primitives import taps
from ..rules import R
from .frame import frame, vdd_well

NAME = "stscl_tap"
SITES = 2


def width():
    return SITES * row.site_w()


def _strip(c, y, kind):
    """A contacted tap row centred on y; a ptap row spans the cell (it abuts the kit's),
    an ntap row sits NW.e inside the cell's VDD well band (row.vdd_well_band())."""
    w, h = width(), taps.activ_height()
    inset = R.NW_e if kind == "ntap" else 0
    c.box("Activ", inset, y - h // 2, w - inset, y + h - h // 2)
    n = taps.contacts(w - 2 * inset)
    pitch = R.Cnt_a + R.Cnt_b
    x0 = (w - (n * pitch - R.Cnt_b)) // 2
    for k in range(n):
        c.centred("Cont", x0 + k * pitch + R.Cnt_a // 2, y, R.Cnt_a, R.Cnt_a)
    if kind == "ptap":
        e = R.pSD_c1  # P+ Activ in PWell
        c.box("pSD", -e, y - h // 2 - e, w + e, y + h - h // 2 + e)
    else:
        vdd_well(c, w)


def draw():
    c = frame(width(), bias=False)
    for y in (0, row.cell_h()):
        _strip(c, y, "ptap")
    _strip(c, row.row_h(), "ntap")
    return c, {}
