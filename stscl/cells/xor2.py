"""stscl_xor2: Z = A ^ B, on the two-level core: B selects; the data pairs carry A crossed,
A_N / A on X1 (B high: Z = not A), A / A_N on X2 (B low: Z = A). Each of A and A_N reaches
its two pads over Metal3 tracks and a Metal2 line that is its pin.

Pins: A, A_N, B, B_N; Z, Z_N; VBN, VBP; VDD, VSS.
"""
from .. import row
from . import twolevel

NAME = "stscl_xor2"
# Metal3 tracks (tech LEF pitch) of the A and A_N routes: clear of VBN, X1/X2 and VBP
A_TRACKS, A_N_TRACKS = (7, 14), (4, 10)


def width():
    from .buf import core_width
    return core_width()


def draw():
    c, p = twolevel.core(width(), select="B")
    site = row.site_w()
    g0, g1, u0, u1 = twolevel.mirrored(p)
    ox = twolevel.output_pins(c, p)
    twolevel.m2_m3_route(c, g1, ox + site, u0, *A_TRACKS, net="A")
    twolevel.m2_m3_route(c, g0, ox + 2 * site, u1, *A_N_TRACKS, net="A_N")
    return c, {}
