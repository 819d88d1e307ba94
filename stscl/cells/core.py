"""The STSCL core halves shared by every cell: the load pair on the VDD rail, and a left
column per half holding half the tail and the switch device(s) that pull that half's
output down. The upper half is the mirror image of the lower, nets renamed.

Lower-half column, bottom to top:  VSS | tail (VBN) | S | switch (A) | D
"""
import klayout.db as db

from .. import row
from ..canvas import Canvas
from ..mosrow import Segment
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


def left_column(gate_net, drain_y):
    """Half tail + one switch device in one upright row, the switch drain at drain_y."""
    wt, lt = device("tail")
    wd, ld = device("diffpair")
    half_tail = tail.segment(tail.Tail(wt / 2, lt, 1)).renamed({D: S})   # the tail primitive, halved
    col = Column("nmos", [half_tail, Segment(wd, ld, [gate_net], [S, D])])
    right = row.side_keepouts()["N+ Activ"][0] + round(wd * 1e9)
    return col.place(right, 2, drain_y)


def well_width(role="load"):
    """Width (x) of one load well of the sizing role `role`."""
    return load(0, role)[0].regions["NWell"].bbox().width()


def lower_half(gate_net, width, role="load"):
    """Everything of the lower half that its mirror image repeats. Returns (canvas, points)."""
    c = Canvas()
    _, drain_x, drain_y = load(width, role)
    col = left_column(gate_net, drain_y)
    vbn = col.pad(0, -1)
    gate = col.pad(1, +1)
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
    m2_line(c, vx, vy, vx, top - vy)
    for y in (row.bias_track_y(VBN), top - row.bias_track_y(VBN)):
        via2(c, vx, y)
    return c, pts
