"""stscl_and2: Z = A & B, on the two-level core: B selects; A / A_N on X1 (B high: Z = A);
on X2 (B low: Z = 0) the D_N-side gate is tied to VDD and the D-side gate to its own
source X2 (off, Vgs = 0), so the tail current pulls D_N down through X2: the BDD's
0-terminal. NAND2 is this cell with Z / Z_N exchanged.

Pins: A, A_N, B, B_N; Z, Z_N; VBN, VBP; VDD, VSS.
"""
from .. import row
from ..mosrow import gate_pad
from ..rules import R
from . import twolevel
from .frame import m2_line, stub, via1

NAME = "stscl_and2"


def name(n=0):
    return twolevel.variant(NAME, n)


width = twolevel.width


def draw(n=0):
    """The plain cell (n = 0) or its SFB variant at drive n."""
    c, p = twolevel.core(width(n), select="B", offset=twolevel.offset(n), tied=(1,))
    site, mid = row.site_w(), row.row_h()
    g0, g1, u0, u1 = twolevel.mirrored(p)
    grid = round(g0[0] / site) * site
    stub(c, "A", g0[0], g0[1], g0[1] - 2 * site, grid)
    stub(c, "A_N", u0[0], u0[1], u0[1] + 2 * site, grid)
    twolevel.finish(c, p, n)
    # upper X2 gate: down on Metal2 onto the VDD rail
    via1(c, *u1)
    m2_line(c, u1[0], u1[1], u1[0], mid)
    via1(c, u1[0], mid)
    tie_to_source(c, p)
    return c, {}


def tie_to_source(c, p):
    """The lower X2 gate's pad joins the X2 strip in Metal1."""
    (x, y), (sx, sy) = twolevel.mirrored(p)[1], p["x2"]
    half = gate_pad() // 2   # as wide as the pad: no notch between pad and strip line
    c.box("Metal1", x - half, y, x + half, sy + R.M1_a // 2)
    c.box("Metal1", sx, sy - R.M1_a // 2, x + half, sy + R.M1_a // 2)
