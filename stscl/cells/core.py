"""The STSCL core halves shared by every cell: the load pair on the VDD rail, and a left
column per half holding half the tail and the switch device(s) that pull that half's
output down. The upper half is the mirror image of the lower, nets renamed.

Lower-half column, bottom to top:  VSS | tail (VBN) | S | switch (A) | D
"""
import klayout.db as db

from .. import row
from ..canvas import Canvas
from ..mosrow import Segment, gate_pad
from ..pins import D, D_N, VBN
from ..primitives import load_pair, tail
from ..rules import R
from ..sizing_data import device
from .frame import Column, m2_line, riser, via1, via2

S = "S"


def load_role(n=0):
    """The sizing role of a core's loads: an SFB core (drive n > 0) drops V_SW_sfb_core on the
    one VBP, with a longer load ("sfb_load"); a plain core V_SW ("load")."""
    return "sfb_load" if n else "load"


def pair_role(role="load"):
    """The sizing role of a core's switch pairs beside loads of `role`: an SFB core swings
    V_SW_sfb_core, so its pairs are the shorter "sfb_diffpair" (V_GS above that swing at the hot
    fast corner); a plain core's "diffpair"."""
    return "sfb_diffpair" if role == "sfb_load" else "diffpair"


def load(width, role="load"):
    """The load pair (sizing role `role`) centred in a cell `width` wide, on the VDD rail.
    Returns (canvas, drain x, drain y)."""
    w, l = device(role)
    c = load_pair.draw(load_pair.LoadPair(w, l))
    well = c.regions["NWell"].bbox()
    dx, dy = width // 2 - well.center().x, row.row_h()
    c = c.moved(dx, dy)
    pin = [(x, y) for lay, net, x, y in c.labels if lay == "Metal1.text" and net == D][0]
    return c.without_pins(), pin[0], pin[1]


def left_column(gate_net, drain_y, role="load"):
    """Half tail + one switch device (beside loads of `role`) in one upright row, the switch
    drain at drain_y."""
    wt, lt = device("tail")
    wd, ld = device(pair_role(role))
    half_tail = tail.segment(tail.Tail(wt / 2, lt, 1)).renamed({D: S})   # the tail primitive, halved
    col = Column("nmos", [half_tail, Segment(wd, ld, [gate_net], [S, D])])
    right = row.side_keepouts()["N+ Activ"][0] + round(wd * 1e9)
    return col.place(right, 2, drain_y)


def vbn_line(c, x, pad_y):
    """The Metal2 line at x joining a lower-half VBN pad (at pad_y), its mirror image and both
    VBN tracks: from the lower of pad and track to their mirror images."""
    low = min(pad_y, row.bias_track_y(VBN))
    m2_line(c, x, low, x, row.cell_h() - low)


def _clear_below(col, k, line_y):
    """How far gate k's pad moves down (a negative shift) to keep M1.b below the Metal1 drain
    line centred on line_y (a short gate's pad reaches past its gate toward the drain strip)."""
    x1, x2, _ = col.row.gates[k]
    gy = col.trans * db.Point((x1 + x2) // 2, 0)
    room = line_y - R.M1_a // 2 - R.M1_b - gate_pad() // 2 - gy.y
    return min(0, room)


def well_width(role="load"):
    """Width (x) of one load well of the sizing role `role`."""
    return load(0, role)[0].regions["NWell"].bbox().width()


def lower_half(gate_net, width, role="load"):
    """Everything of the lower half that its mirror image repeats. Returns (canvas, points)."""
    c = Canvas()
    _, drain_x, drain_y = load(width, role)
    col = left_column(gate_net, drain_y, role)
    vbn = col.pad(0, -1)
    gate = col.pad(1, +1, _clear_below(col, 1, drain_y))
    c.add(col.canvas())
    vss_x, vss_y = col.strip_xy(0)
    riser(c, vss_x, 0, vss_y)                      # tail source into the VSS rail
    d_x, d_y = col.strip_xy(2)
    c.box("Metal1", d_x, d_y - R.M1_a // 2, drain_x, d_y + R.M1_a - R.M1_a // 2)  # switch drain to load drain
    s_x, s_y = col.strip_xy(1)
    via1(c, s_x, s_y)
    via1(c, *vbn)
    via1(c, *gate)
    return c, dict(s=(s_x, s_y), vbn=vbn, gate=gate, drain=(drain_x, drain_y), d=(d_x, d_y))


def core(width, gate_net, gate_net_n, role="load"):
    """Load pair (sizing role `role`), both halves, and the Metal2 lines joining them (S, VBN)."""
    c = Canvas()
    lp, _, _ = load(width, role)
    c.add(lp)
    half, pts = lower_half(gate_net, width, role)
    c.add(half)
    c.add(half.transformed(db.Trans(db.Trans.M0, 0, row.cell_h()), {gate_net: gate_net_n, D: D_N}))
    top = row.cell_h()
    m2_line(c, pts["s"][0], pts["s"][1], pts["s"][0], top - pts["s"][1])
    vx, vy = pts["vbn"]
    vbn_line(c, vx, vy)
    for y in (row.bias_track_y(VBN), top - row.bias_track_y(VBN)):
        via2(c, vx, y)
    return c, pts
