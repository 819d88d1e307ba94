"""stscl_mux2: Z = S ? B : A, on the two-level core (B on X1, chosen by S; A on X2).

Pins: A, A_N, B, B_N, S, S_N; Z, Z_N; VBN, VBP; VDD, VSS.
"""
from .. import row
from ..rules import R
from . import twolevel
from .core import load_role
from .frame import pin_stub

NAME = "stscl_mux2"


def name(n=0):
    return twolevel.variant(NAME, n)


width = twolevel.width


def draw(n=0, units=None):
    """The plain cell (n = 0) or its SFB variant at drive n, `units` tail units per follower
    (None: sizing's)."""
    c, p = twolevel.core(width(n, units), offset=twolevel.offset(n, units), tied=(1,), role=load_role(n), n=n, units=units)
    site, top = row.site_w(), row.cell_h()
    g0, g1, u0, u1 = twolevel.mirrored(p)
    grid = round(g0[0] / site) * site
    floor = twolevel.stub_floor() if n else 0   # SFB: over the follower tails' islands
    # B (the outer data gates) on their pads' grid line, away from the rail; A (the inner ones)
    # a site over, in Metal1 from their pads; the outputs a site further (twolevel.output_pins)
    for (x, y), net in ((g0, "B"), (u0, "B_N")):
        pin_stub(c, net, x, y, grid, toward=-1 if y < top // 2 else 1, floor=floor)
    for (x, y), net in ((g1, "A"), (u1, "A_N")):
        twolevel.jog(c, x, y, grid + site)
        pin_stub(c, net, grid + site, y, grid + site)
    twolevel.finish(c, p, n, 2)
    twolevel.join_vbn(c, p)
    return c, {}
