"""The frame every cell is drawn in: boundary, shared rails, bias tracks, and placement helpers.

Cell coordinates: origin at the bottom-left corner, VSS rails on y = 0 and 2*ROW_H, VDD on
ROW_H. The lower half holds the true side of the core, the upper half its mirror image.
"""
import klayout.db as db

from .. import kit_edges
from ..canvas import Canvas
from ..mosrow import FingerRow, m2_towards, riser, track_reach, via1
from ..pins import VBN, VBP, VDD, VSS
from ..row import bias_track_y, bias_tracks, cell_h, fill_well_reach, rail_w, row_h, site_w, vss_psd_strip, well_psd
from ..rules import R, snap_up, um


def frame(width, bias=True, single=()):
    """Boundary, rails with their pins, and (for logic cells) the Metal3 bias tracks with theirs.
    `single`: bias nets that no device of the cell uses (stscl_to_cmos's VBP), drawn on their lower
    track only: a pin drawn as two unjoined strips is an open in a block, since a router takes a pin's
    rectangles as joined inside the cell and passes the net through it (verify/labels.py, one net)."""
    c = Canvas()
    c.box("prBoundary", 0, 0, width, cell_h())
    half = rail_w() // 2
    for y, net in ((0, VSS), (row_h(), VDD), (cell_h(), VSS)):
        rail = db.Box(0, y - half, width, y + half)
        c.box("Metal1", rail.left, rail.bottom, rail.right, rail.top)
        c.pin("Metal1", net, rail)
    vss_psd(c, width)
    inset = R.Mn_b // 2
    for net, y in bias_tracks() if bias else ():
        if net in single and y != bias_track_y(net):
            continue
        track = db.Box(inset, y - R.Mn_a // 2, width - inset, y + R.Mn_a - R.Mn_a // 2)
        c.box("Metal3", track.left, track.bottom, track.right, track.top)
        c.pin("Metal3", net, track)
    return c


def vss_psd(c, width):
    """pSD along both VSS edges across the whole cell, the kit filler's strip (row.vss_psd_strip()):
    a lone kit filler between two of our cells then merges its strip with ours (pSD.k). It stays
    inside the VSS keep-outs (N+ Activ, NMOS gates) that the kit's own ptap rows set."""
    side, below, above = vss_psd_strip()
    c.box("pSD", -side, -below, width + side, above)
    c.box("pSD", -side, cell_h() - above, width + side, cell_h() + below)


def vdd_well(c, width):
    """The VDD NWell of tap and fill cells: the kit filler's profile in the lower row and its
    mirror image in the upper, reaching past both side edges as the kit filler's does, so that
    kit wells reaching in, and tap and fill cells in a run, join one well, and a lone one-site
    fill or tap cell between two logic cells is at least NW.a wide."""
    bottom, reach = kit_edges.fill_nwell_rows()[0], fill_well_reach()
    c.box("NWell", -reach, bottom, width + reach, cell_h() - bottom)
    well_psd_band(c, 0, width, left=True)


def well_psd_band(c, x1, x2, left=False):
    """The kit filler's pSD band over the VDD well from x1 to the right edge x2 (and past the
    left edge too if `left`), in the lower row and mirrored in the upper (row.well_psd())."""
    lo, hi, reach = well_psd()
    x1 = x1 - reach if left else x1
    c.box("pSD", x1, lo, x2 + reach, hi)
    c.box("pSD", x1, cell_h() - hi, x2 + reach, cell_h() - lo)


def site_centres(width):
    """Contact x positions of tap rows: the site centres, as the kit's, so that tap rows of
    abutting and mirrored rows put their contacts on the same spots."""
    return [site_w() // 2 + k * site_w() for k in range(width // site_w())]


class Column:
    """A finger row turned upright (R90): fingers stacked along y, Activ width along x.

    `right` is the x of the Activ's right edge; `y_of(k)` places strip k at y."""

    def __init__(self, kind, segments):
        self.row = FingerRow(kind, segments)

    def place(self, right, strip, y):
        """Put the Activ's right edge at x=right and strip index `strip` at height y."""
        sx = self.row.strips[strip][0]
        # R90: (x, y) -> (-y, x); the Activ's row-y bottom becomes its right edge
        self.trans = db.Trans(right + self.row.active.bottom, y - sx) * db.Trans(db.Trans.R90)
        return self

    def pad(self, k, toward, shift=0):
        """Contact gate k on a pad to the left (toward=-1) or right (+1) of the column, its
        centre `shift` up (+) or down from the gate's; returns the pad centre in cell coordinates."""
        cx, cy = self.row.gate_pad(k, 1 if toward < 0 else -1, shift=shift)
        p = self.trans * db.Point(cx, cy)
        return p.x, p.y

    def strip_xy(self, k):
        x, _, box = self.row.strips[k]
        p = self.trans * db.Point(x, box.center().y)
        return p.x, p.y

    def canvas(self):
        return self.row.canvas.transformed(self.trans)


def stub(c, net, x, y1, y2, grid_x=None, pin=True):
    """A Metal2 pin stub from y1 to y2 at x, widened to cover the Metal2 grid line grid_x
    (pin False: the same Metal2, no pin: a wire inside a larger cell)."""
    lo, hi = sorted((y1, y2))
    x1, x2 = x - R.Mn_a // 2, x + R.Mn_a - R.Mn_a // 2
    if grid_x is not None:
        x1, x2 = min(x1, grid_x - R.Mn_a // 2), max(x2, grid_x + R.Mn_a - R.Mn_a // 2)
    lo, hi = lo - track_reach(), hi + track_reach()
    short = snap_up(-(-int(round(um("Mn_d") * 1e6)) // (x2 - x1))) - (hi - lo)   # Mn.d: grow both ends
    if short > 0:
        lo, hi = lo - snap_up(-(-short // 2)), hi + snap_up(-(-short // 2))
    box = db.Box(x1, lo, x2, hi)
    c.box("Metal2", box.left, box.bottom, box.right, box.top)
    if pin:
        c.pin("Metal2", net, box)
    return box


def pin_stub(c, net, x, y, grid_x=None, toward=0, pin=True, floor=0):
    """A signal pin from a via at (x, y): a Metal2 stub over the two Metal3 tracks nearest y that
    a router may come in on (row.pin_tracks: clear of the supply bands and the bias tracks; both
    below y, toward < 0, or above, toward > 0; track centres `floor` or more from the nearer VSS
    edge), widened to cover the Metal2 grid line grid_x."""
    from ..row import pin_tracks
    t1, t2 = pin_tracks(y, toward, floor=floor)
    return stub(c, net, x, min(y, t1), max(y, t2), grid_x, pin)


def m2_line(c, x1, y1, x2, y2, layer="Metal2", centred=False):
    """A wire between two via centres (horizontal or vertical), ends enclosing the vias,
    long enough for Mn.d (minimum area): grown past its second end, or on both (centred)."""
    r, h = track_reach(), R.Mn_a // 2
    min_len = snap_up(-(-int(round(um("Mn_d") * 1e6)) // R.Mn_a))
    lo, hi = (min(y1, y2), max(y1, y2)) if x1 == x2 else (min(x1, x2), max(x1, x2))
    lo, hi = lo - r, hi + r
    grow = max(0, min_len - (hi - lo))
    lo, hi = (lo - snap_up(grow // 2), hi + snap_up(grow // 2)) if centred else (lo, hi + grow)
    if x1 == x2:
        c.box(layer, x1 - h, lo, x1 + R.Mn_a - h, hi)
    else:
        c.box(layer, lo, y1 - h, hi, y1 + R.Mn_a - h)


def m3_wire(c, x1, x2, y):
    """A horizontal Metal3 wire between two Via2 (drawn here; their Metal2 is the caller's)."""
    via2(c, x1, y)
    via2(c, x2, y)
    m2_line(c, x1, y, x2, y, layer="Metal3", centred=True)


def island_w():
    """Width of m2_island: Vn.c1 around the Via1 on every side."""
    return R.V1_a + 2 * R.Vn_c1


def m2_island(c, x, y):
    """The Metal2 of a Via1 under a Via2: enclosing both, upright, Mn.d in area."""
    w = island_w()
    c.centred("Metal2", x, y, w, max(w, snap_up(-(-int(round(um("Mn_d") * 1e6)) // w))))


def jumper_y():
    """Centres (lower, upper) of the contacts of a GatPoly jumper under the VDD rail: their Metal1
    M1.e clear of the rail, their Via1's Metal2 then clear of the VDD supply band (row.supply_bands)."""
    from ..mosrow import gate_pad
    off = rail_w() // 2 + R.M1_e + gate_pad() // 2
    return row_h() - off, row_h() + off


def cross_vdd(c, x, y1, y2):
    """Join (x, y1) in the lower row to (x, y2) in the upper without metal in the VDD supply band:
    Metal2 to a contact below the rail, a GatPoly jumper under it (nanoamp currents: its
    resistance is of no account), Metal2 on from a contact above. The Via1s at y1 and y2 are
    the caller's."""
    lo, hi = jumper_y()
    m2_towards(c, x, lo, y1)
    m2_towards(c, x, hi, y2)
    for y in (lo, hi):
        via1(c, x, y, alone=True)
    poly_jumper(c, x)


def poly_jumper(c, x):
    """A GatPoly line at x under the VDD rail's supply band, contacted to a Metal1 pad at each
    end (jumper_y); the Via1s, if any, are the caller's."""
    from ..mosrow import gate_pad
    lo, hi = jumper_y()
    side = gate_pad()
    for y in (lo, hi):
        c.centred("GatPoly", x, y, side, side)
        c.centred("Cont", x, y, R.Cnt_a, R.Cnt_a)
        c.centred("Metal1", x, y, side, side)
    c.box("GatPoly", x - R.Gat_a // 2, lo, x + R.Gat_a - R.Gat_a // 2, hi)


def metal5_wire(c, x1, x2, y3, y5=None):
    """A wire on Metal5 at y5 (else y3) from x1 to x2, each end a via stack onto a Via2 at y3
    (Via2..Via4; its Metal3 pad Mn.a wide along x and its Metal4 pad upright, each Mn.d in area
    and reaching from its via towards the other end; Metal4 running on to y5 if it differs).
    Two Metal levels over the Metal3 bias tracks it passes, so little of an edge on it couples
    into them."""
    y5 = y3 if y5 is None else y5
    h, r = R.Mn_a // 2, R.Vn_a // 2 + R.Vn_c1
    side = snap_up(-(-int(round(um("Mn_d") * 1e6)) // R.Mn_a))
    for x, toward in ((x1, 1 if x2 >= x1 else -1), (x2, 1 if x1 > x2 else -1)):
        via2(c, x, y3)
        a, b = x - toward * r, x - toward * r + toward * side
        c.box("Metal3", min(a, b), y3 - h, max(a, b), y3 + R.Mn_a - h)
        c.centred("Via3", x, y3, R.Vn_a, R.Vn_a)
        lo, hi = min(y3, y5) - r, max(y3, y5) + r
        grow = max(0, side - (hi - lo))
        c.box("Metal4", x - h, lo - grow // 2, x + R.Mn_a - h, hi + grow - grow // 2)
        c.centred("Via4", x, y5, R.Vn_a, R.Vn_a)
    c.box("Metal5", min(x1, x2) - r, y5 - h, max(x1, x2) + r, y5 + R.Mn_a - h)


def via2(c, x, y):
    c.centred("Via2", x, y, R.Vn_a, R.Vn_a)


__all__ = ["frame", "Column", "stub", "m2_line", "m2_island", "m3_wire", "via1", "via2", "riser", "cross_vdd", "pin_stub",
           "jumper_y", "poly_jumper", "m2_towards", "metal5_wire"]
