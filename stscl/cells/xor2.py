"""stscl_xor2: Z = A ^ B, on the two-level core: B selects; the data pairs carry A crossed,
A_N / A on X1 (B high: Z = not A), A / A_N on X2 (B low: Z = A). Each of A and A_N reaches
its pad in the other row through a GatPoly jumper under the VDD rail.

Pins: A, A_N, B, B_N; Z, Z_N; VBN, VBP; VDD, VSS.
"""
from .. import row
from . import twolevel
from .core import load_role
from ..mosrow import m2_towards
from .frame import jumper_y, m3_wire, pin_stub

NAME = "stscl_xor2"


def name(n=0):
    return twolevel.variant(NAME, n)


width = twolevel.width


def draw(n=0, units=None):
    """The cell (see drawing)."""
    return drawing(n, units)


def drawing(n=0, units=None, crossed=False):
    """The plain XOR2 (n = 0) or its SFB variant at drive n. A_N's pin is the lower outer pad's
    stub (away from the rail), A's the upper outer pad's; A's lower (inner) pad reaches A's pin
    through a GatPoly jumper under the VDD rail two sites right of the pads and a Metal3 wire on
    the pin's outer track, A_N's upper inner pad the lower outer one through a jumper a site
    right. The outputs: Z_N two sites right, Z one. units: tail units per follower (None:
    sizing's). crossed: the X2 branch's pair crossed (A_N on its lower pad, A on its upper),
    the fault flow/faults.py draws."""
    c, p = twolevel.core(width(n, units), select="B", offset=twolevel.offset(n, units), tied=(1,),
                         role=load_role(n), n=n, units=units)
    site, top = row.site_w(), row.cell_h()
    g0, g1, u0, u1 = twolevel.mirrored(p)
    grid = round(g0[0] / site) * site
    floor = twolevel.stub_floor() if n else 0   # SFB: over the follower tails' islands
    pin_stub(c, "A_N", g0[0], g0[1], grid, toward=-1, floor=floor)
    pin_stub(c, "A", u0[0], u0[1], grid, toward=1, floor=floor)
    if crossed:   # flow/faults.py's xor2_cross: the X2 branch's pads on the other nets of the pair
        twolevel.cross_pair(c, g0, g1, u0, u1, grid)
        twolevel.finish(c, p, n, 2, z_sites=1)
        twolevel.join_vbn(c, p)
        return c, {}
    # A: lower inner pad -> jumper two sites right -> Metal2 up past the load's drain metal to the
    # upper pin's outer track, Metal3 back onto the pin
    track = row.pin_tracks(u0[1], toward=1, floor=floor)[1]
    twolevel.cross_up(c, g1, grid + 2 * site, None)
    m2_towards(c, grid + 2 * site, jumper_y()[1], track)
    m3_wire(c, u0[0], grid + 2 * site, track)
    # A_N: upper inner pad -> jumper a site right -> Metal2 down to the lower outer pad, Metal1 onto it
    twolevel.cross_down(c, u1, grid + site, (grid + site, g0[1]))
    twolevel.jog(c, g0[0], g0[1], grid + site, via=False)
    twolevel.finish(c, p, n, 2, z_sites=1)
    twolevel.join_vbn(c, p)
    return c, {}
