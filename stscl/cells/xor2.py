"""stscl_xor2: Z = A ^ B, on the two-level core: B selects; the data pairs carry A crossed,
A_N / A on X1 (B high: Z = not A), A / A_N on X2 (B low: Z = A). Each of A and A_N reaches
its two pads over Metal3 tracks and a Metal2 line that is its pin.

Pins: A, A_N, B, B_N; Z, Z_N; VBN, VBP; VDD, VSS.
"""
from .. import row
from . import twolevel
from .core import load_role

NAME = "stscl_xor2"
# Metal3 tracks (tech LEF pitch) of the A and A_N routes: clear of VBN, X1/X2 and VBP
A_TRACKS, A_N_TRACKS = (7, 14), (4, 10)


def name(n=0):
    return twolevel.variant(NAME, n)


width = twolevel.width


def draw(n=0, units=None):
    """The plain XOR2 (n = 0) or its SFB variant at drive n. There the A and A_N lines
    cross on Metal4, clear of the follower tails' Metal2, and each pin is its lower pad's
    Metal2. units: tail units per follower (None: sizing's)."""
    c, p = twolevel.core(width(n, units), select="B", offset=twolevel.offset(n, units), role=load_role(n), n=n, units=units)
    site = row.site_w()
    g0, g1, u0, u1 = twolevel.mirrored(p)
    ox = round(g0[0] / site) * site + site
    twolevel.finish(c, p, n)
    twolevel.m2_m3_route(c, g1, ox + site, u0, *A_TRACKS, net="A", over=bool(n))
    twolevel.m2_m3_route(c, g0, ox + 2 * site, u1, *A_N_TRACKS, net="A_N", over=bool(n))
    twolevel.join_vbn(c, p)
    return c, {}
