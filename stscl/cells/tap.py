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
from .frame import frame, site_centres, vdd_well

NAME = "stscl_tap"
SITES = 2


def width():
    return SITES * row.site_w()


def _centred_contacts(length, centre):
    n, pitch = taps.contacts(length), R.Cnt_a + R.Cnt_b
    first = centre - (n - 1) * pitch // 2
    return [first + k * pitch for k in range(n)]


def _strip(c, y, kind):
    """A tap row centred on y, one contact a site on the site centres; a ptap row spans the
    cell (it abuts the kit's), an ntap row sits NW.e inside the cell's VDD well."""
    w, h = width(), taps.activ_height()
    inset = R.NW_e if kind == "ntap" else 0
    c.box("Activ", inset, y - h // 2, w - inset, y + h - h // 2)
    # ptap rows are shared with the row beyond the VSS edge: contacts on the site centres
    xs = site_centres(w) if kind == "ptap" else _centred_contacts(w - 2 * inset, w // 2)
    for x in xs:
        c.centred("Cont", x, y, R.Cnt_a, R.Cnt_a)
    if kind == "ptap":
        e = R.pSD_c1  # P+ Activ in PWell
        c.box("pSD", -e, y - h // 2 - e, w + e, y + h - h // 2 + e)


def draw():
    c = frame(width(), bias=False)
    for y in (0, row.cell_h()):
        _strip(c, y, "ptap")
    _strip(c, row.row_h(), "ntap")
    vdd_well(c, width())
    return c, {}
