"""stscl_and2: Z = A & B, on the two-level core: B selects; A / A_N on X1 (B high: Z = A);
on X2 (B low: Z = 0) the D_N-side gate is tied to VDD and the D-side gate to VSS (off, its
source X2 well above VSS: a gate on its own source leaked enough at 125 C to cost the
swing), so the tail current pulls D_N down through X2: the BDD's 0-terminal. NAND2 is this
cell with Z / Z_N exchanged.

Pins: A, A_N, B, B_N; Z, Z_N; VBN, VBP; VDD, VSS.
"""
from .. import row
from ..mosrow import riser, track_reach
from ..rules import R
from . import twolevel
from .core import load_role
from .frame import m2_line, stub, via1

NAME = "stscl_and2"


def name(n=0):
    return twolevel.variant(NAME, n)


width = twolevel.width


def draw(n=0, units=None):
    """The plain cell (n = 0) or its SFB variant at drive n, `units` tail units per follower
    (None: sizing's)."""
    c, p = twolevel.core(width(n, units), select="B", offset=twolevel.offset(n, units), tied=(1,), role=load_role(n),
                         n=n, units=units)
    site, mid = row.site_w(), row.row_h()
    g0, g1, u0, u1 = twolevel.mirrored(p)
    grid = round(g0[0] / site) * site
    stub(c, "A", g0[0], g0[1], twolevel.down_to(g0[1]), grid)
    stub(c, "A_N", u0[0], u0[1], row.cell_h() - twolevel.down_to(row.cell_h() - u0[1]), grid)
    twolevel.finish(c, p, n)
    # upper X2 gate: down on Metal2 onto the VDD rail
    via1(c, *u1)
    m2_line(c, u1[0], u1[1], u1[0], mid)
    via1(c, u1[0], mid)
    tie_to_vss(c, p)
    twolevel.join_vbn(c, p)
    return c, {}


def tie_to_vss(c, p):
    """The lower X2 gate (the 0-terminal's off device) to VSS: Via1 on its pad, Metal2 down
    to a jog between the A pad's via and the X2 line, left onto the data column's strip
    line, down it into the bottom band, Via1 onto a Metal1 riser into the VSS rail."""
    (ax, ay), (gx, gy) = twolevel.mirrored(p)[:2]
    x2x, x2y = p["x2"]
    r, h = track_reach(), R.Mn_a // 2
    jog = (ay + x2y) // 2
    room = min(jog - h - (ay + r), x2y - r - (jog + R.Mn_a - h))
    if room < R.Mn_b:
        raise ValueError(f"stscl_and2: the VSS tie's jog has {room} nm to the A pad / X2 line, Mn.b needs {R.Mn_b}")
    y_v = R.Mn_b // 2 + r        # the via's Metal2 Mn.b / 2 inside the cell's bottom edge
    via1(c, gx, gy)
    c.box("Metal2", gx - h, jog - h, gx + R.Mn_a - h, gy + r)
    c.box("Metal2", x2x - h, jog - h, gx + R.Mn_a - h, jog + R.Mn_a - h)
    c.box("Metal2", x2x - h, y_v - r, x2x + R.Mn_a - h, jog + R.Mn_a - h)
    via1(c, x2x, y_v, alone=True)
    riser(c, x2x, 0, y_v)
