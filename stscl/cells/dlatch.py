"""stscl_dlatch: D latch, transparent while CK is high, on the two-level core: CK selects;
the track pair D / D_N on X1; on X2 the hold pair, cross-coupled: the Q_N side's gate on Q,
the Q side's on Q_N, each reaching the other half's drain line through a GatPoly jumper under
the VDD rail (no metal in its supply band).

Pins: D, D_N, CK, CK_N (differential clock); Q, Q_N; VBN, VBP; VDD, VSS.
"""
from .. import row
from . import twolevel
from .core import load_role
from ..mosrow import via_pad
from .frame import pin_stub

NAME = "stscl_dlatch"


def name(n=0):
    return twolevel.variant(NAME, n)


width = twolevel.width


def draw(n=0, units=None):
    """The plain latch (n = 0: its hold lines are the Q / Q_N pins) or its SFB variant at
    drive n (the hold lines stay inside; the Q_N line also feeds the followers)."""
    c, p = latch(width(n, units), n, units=units)
    twolevel.join_vbn(c, p)
    return c, {}


def latch(w, n=0, clock=("CK", "CK_N"), inputs=True, outputs=True, offset=0, units=None):
    """The latch in a cell w wide, the core moved `offset` right (SFB variants: their own).
    clock: the lower and upper select pins (the pair selecting the track pair, then the
    hold pair); inputs / outputs: label D, D_N / Q, Q_N as pins (False: a DFF's inside).
    The hold gates reach the other row's drain line through GatPoly jumpers under the VDD rail:
    the upper one (on Q_N) a site right of the pads, down onto the lower drain line, where the
    Q_N line is; the lower one (on Q) two sites right, up onto the upper drain line.
    Returns (canvas, points: q, q_n (x, y on their drain lines), data pads d (x, lower y, upper
    y, grid x), select stub)."""
    offset = offset or twolevel.offset(n, units)
    c, p = twolevel.core(w, select=clock[0], offset=offset, complement={clock[0]: clock[1]}, tied=(1,),
                         role=load_role(n), n=n, units=units)
    site, top = row.site_w(), row.cell_h()
    g0, g1, u0, u1 = twolevel.mirrored(p)
    grid = round(g0[0] / site) * site
    floor = twolevel.stub_floor() if n else 0   # SFB: over the follower tails' islands
    for net, (x, y), toward in (("D", g0, -1), ("D_N", u0, 1)):
        pin_stub(c, net, x, y, grid, toward=toward, pin=inputs, floor=floor)
    drain_x, drain_y = p["drain"]
    pins = outputs and not n
    qn_x = twolevel.d_point(p, 1)[0]
    q_x = qn_x + site
    twolevel.cross_down(c, u1, qn_x, (qn_x, twolevel.line_via_y(drain_y)))
    twolevel.cross_up(c, g1, q_x, (q_x, top - drain_y))
    _, landing = via_pad()
    c.box("Metal1", q_x, top - drain_y - landing // 2, drain_x, top - drain_y + landing - landing // 2)  # no notch
    for net, x, y in (("Q_N", qn_x, twolevel.line_via_y(drain_y)), ("Q", q_x, top - drain_y)):
        pin_stub(c, net, x, y, x, pin=pins)
    if n:
        from . import sfb
        sfb.draw_left(c, n, (qn_x, twolevel.line_via_y(drain_y)), p["band"], ("Q", "Q_N"))
    return c, dict(q=(q_x, top - drain_y), q_n=(qn_x, drain_y), d=(g0[0], g0[1], u0[1], grid),
                   select=p["select"], vbn=p["vbn"])
