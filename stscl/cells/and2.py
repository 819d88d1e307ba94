"""stscl_and2: Z = A & B, on the two-level core: B selects; A / A_N on X1 (B high: Z = A);
on X2 (B low: Z = 0) the D_N-side gate is tied to VDD and the D side to VSS, so the tail
current pulls D_N down through X2: the BDD's 0-terminal. NAND2 is this cell with Z / Z_N
exchanged.

Pins: A, A_N, B, B_N; Z, Z_N; VBN, VBP; VDD, VSS.
"""
from .. import row
from . import twolevel
from .frame import m2_line, stub, via1

NAME = "stscl_and2"
VSS_TIE_TRACK = 7   # Metal3 track the lower X2 gate crosses on to its VSS drop


def width():
    from .buf import core_width
    return core_width()


def draw():
    c, p = twolevel.core(width(), select="B")
    site, mid = row.site_w(), row.row_h()
    g0, g1, u0, u1 = twolevel.mirrored(p)
    grid = round(g0[0] / site) * site
    stub(c, "A", g0[0], g0[1], g0[1] - 2 * site, grid)
    stub(c, "A_N", u0[0], u0[1], u0[1] + 2 * site, grid)
    ox = twolevel.output_pins(c, p)
    # upper X2 gate: down on Metal2 onto the VDD rail
    m2_line(c, u1[0], u1[1], u1[0], mid)
    via1(c, u1[0], mid)
    # lower X2 gate: up to a Metal3 track, across, and down on Metal2 onto the VSS rail
    y3 = VSS_TIE_TRACK * row.metal3_pitch()
    x_drop = ox + site
    m2_line(c, g1[0], g1[1], g1[0], y3)
    twolevel.m3_via_line(c, g1[0], x_drop, y3)
    m2_line(c, x_drop, 0, x_drop, y3)
    via1(c, x_drop, 0)
    return c, {}
