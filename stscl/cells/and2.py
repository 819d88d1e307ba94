"""stscl_and2: Z = A & B, on the two-level core: B selects; A / A_N on X1 (B high: Z = A);
on X2 (B low: Z = 0) the D_N-side gate is tied to VDD and the D-side gate to VSS (off, its
source X2 well above VSS: a gate on its own source leaked enough at 125 C to cost the
swing), so the tail current pulls D_N down through X2: the BDD's 0-terminal. NAND2 is this
cell with Z / Z_N exchanged. The ties stay clear of the rails' supply bands: Metal1 into
the VDD rail, Metal2 down to a Via1 above the VSS rail's band.

Pins: A, A_N, B, B_N; Z, Z_N; VBN, VBP; VDD, VSS.
"""
from .. import row
from ..mosrow import riser, track_reach
from . import twolevel
from .core import load_role
from .frame import m2_line, pin_stub, via1
from ..rules import R

NAME = "stscl_and2"


def name(n=0):
    return twolevel.variant(NAME, n)


width = twolevel.width


def draw(n=0, units=None):
    """The plain cell (n = 0) or its SFB variant at drive n, `units` tail units per follower
    (None: sizing's)."""
    c, p = twolevel.core(width(n, units), select="B", offset=twolevel.offset(n, units), tied=(1,), role=load_role(n),
                         n=n, units=units)
    site = row.site_w()
    g0, g1, u0, u1 = twolevel.mirrored(p)
    grid = round(g0[0] / site) * site
    floor = twolevel.stub_floor() if n else 0   # SFB: over the follower tails' islands
    pin_stub(c, "A", g0[0], g0[1], grid, toward=-1, floor=floor)
    pin_stub(c, "A_N", u0[0], u0[1], grid, toward=1, floor=floor)
    twolevel.finish(c, p, n, 2)
    # upper X2 gate: up (down) in Metal1 into the VDD rail
    riser(c, u1[0], row.row_h(), u1[1])
    tie_to_vss(c, g1, grid + site, p["band"] if n else None)
    twolevel.join_vbn(c, p)
    return c, {}


def tie_to_vss(c, pad, x, band=None):
    """The lower X2 gate (the 0-terminal's off device) to VSS: Metal1 from its pad across to x
    (a site right), Via1, Metal2 down to just above the VSS rail's supply band, Via1 onto a
    Metal1 riser into the rail. An SFB cell's band row (band) holds the follower tails' strips
    there: the Metal2 turns, Mn.b over their islands, to the nearest VSS strip of the row on
    the left and lands on it; at one tail unit per follower the row holds none there, and it
    turns right to the first VSS strip, the one the follower tails share with the half tail."""
    from .core import band_strips
    from .frame import island_w
    gx, gy = pad
    twolevel.jog(c, gx, gy, x)
    if band is None:
        y_v = max(b for _, b, net in row.supply_bands("Metal2") if b < row.row_h()) + track_reach()
        m2_line(c, x, y_v, x, gy)
        via1(c, x, y_v, alone=True)
        riser(c, x, 0, y_v)
        return
    strips = band_strips(band, "VSS")
    left = [s for s in strips if s[0] < x]
    sx, sy = max(left, key=lambda s: s[0]) if left else min(strips, key=lambda s: s[0])
    floor = max(b for _, b, net in row.supply_bands("Metal2") if b < row.row_h())
    sy = max(sy, floor + track_reach())                     # the via's Metal2 clear of the VSS band
    y_j = max(sy, floor + island_w() // 2) + island_w() // 2 + R.Mn_b + R.Mn_a // 2   # over the islands
    m2_line(c, x, y_j + track_reach() - R.Mn_a // 2, x, gy)   # its end flush with the turn's bottom edge
    m2_line(c, sx, y_j, x, y_j)
    m2_line(c, sx, sy, sx, y_j)
    via1(c, sx, sy)
