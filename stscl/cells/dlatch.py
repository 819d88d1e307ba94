"""stscl_dlatch: D latch, transparent while CK is high, on the two-level core: CK selects;
the track pair D / D_N on X1; on X2 the hold pair, cross-coupled: the Q_N side's gate on Q,
the Q side's on Q_N, each reaching the other half's drain line over Metal3 and Metal2.

Pins: D, D_N, CK, CK_N (differential clock); Q, Q_N; VBN, VBP; VDD, VSS.
"""
from .. import row
from . import twolevel
from .frame import m2_line, stub, via1

NAME = "stscl_dlatch"
HOLD_TRACK = 7   # Metal3 track of the lower hold gate's route (its mirror carries the upper)


def width():
    from .buf import core_width
    return core_width()


def draw():
    c, p = twolevel.core(width(), select="CK")
    site, top = row.site_w(), row.cell_h()
    g0, g1, u0, u1 = twolevel.mirrored(p)
    grid = round(g0[0] / site) * site
    stub(c, "D", g0[0], g0[1], g0[1] - 2 * site, grid)
    stub(c, "D_N", u0[0], u0[1], u0[1] + 2 * site, grid)
    y3 = HOLD_TRACK * row.metal3_pitch()
    drain_x, drain_y = p["drain"]
    # the lower hold gate to Q: its track, across to the load drain strip's x, up on
    # Metal2 onto the upper drain strip; that line is the Q pin
    q_x = drain_x
    m2_line(c, g1[0], g1[1], g1[0], y3)
    twolevel.m3_via_line(c, g1[0], q_x, y3)
    via1(c, q_x, top - drain_y)
    stub(c, "Q", q_x, y3, top - drain_y, round(q_x / site) * site)
    # the upper hold gate to Q_N: its mirrored track, across one site right of the pads,
    # down on Metal2 onto the lower drain line; that line is the Q_N pin
    qn_x = grid + site
    m2_line(c, u1[0], u1[1], u1[0], top - y3)
    twolevel.m3_via_line(c, u1[0], qn_x, top - y3)
    via1(c, qn_x, drain_y)
    stub(c, "Q_N", qn_x, drain_y, top - y3, qn_x)
    return c, {}
