"""stscl_dff: master-slave D flip-flop, rising edge of CK: two latches side by side, the
master transparent while CK is low (its track pair selected by CK_N), the slave while CK
is high. The slave is drawn mirrored about the VDD rail (MX), so that every wire between the
latches stays in one row and none crosses the VDD rail's supply band: master Q (upper drain
line) meets the slave's D pad, now in the upper row; master Q_N the slave's D_N in the lower;
each clock the same net's select stub of the slave in its own row. The four wires run on
Metal5 (a via stack at each end onto the Metal2 lines), two Metal levels over the Metal3 bias
tracks they pass; the clocks step on vertical Metal4 to their own Metal5 track.

Pins: D, D_N, CK, CK_N (differential clock); Q, Q_N; VBN, VBP; VDD, VSS.
"""
import klayout.db as db

from .. import row
from ..mosrow import m2_towards, track_reach
from ..rules import R
from . import dlatch, twolevel
from .frame import metal5_wire

NAME = "stscl_dff"


def name(n=0):
    return twolevel.variant(NAME, n)


def width(n=0, units=None):
    return dlatch.width() + dlatch.width(n, units)


def draw(n=0, units=None):
    """The plain DFF (n = 0) or its variant whose slave has SFB outputs at drive n, `units`
    tail units per follower (None: sizing's)."""
    wm, top = dlatch.width(), row.cell_h()
    site = row.site_w()
    master, m = dlatch.latch(wm, clock=("CK_N", "CK"), outputs=False)
    slave, s = dlatch.latch(dlatch.width(n, units), n, clock=("CK", "CK_N"), inputs=False, units=units)
    c = master
    c.add(slave.transformed(db.Trans(db.Trans.M0, wm, top)))
    # bias tracks run on across the latches' boundary
    for _, y in row.bias_tracks():
        c.box("Metal3", wm - R.Mn_b, y - R.Mn_a // 2, wm + R.Mn_b, y + R.Mn_a - R.Mn_a // 2)
    lower, upper = _tracks()
    # master Q_N (lower drain line) -> the slave's D_N pad line (lower after MX)
    qn_x, qn_y = m["q_n"]
    d_x, d_lo, d_hi, _ = s["d"]
    d_x += wm
    m2_towards(c, qn_x, qn_y, lower[1])
    m2_towards(c, d_x, d_lo, lower[1])
    metal5_wire(c, qn_x, d_x, lower[1], lower[1])
    # master Q (upper drain line) -> the slave's D pad line (upper after MX)
    q_x, q_y = m["q"]
    m2_towards(c, q_x, q_y, upper[1])
    m2_towards(c, d_x, top - d_lo, upper[1])
    metal5_wire(c, q_x, d_x, upper[1], upper[1])
    # clocks: each master select stub to the slave's stub of the same net, in its row
    xs = m["select"][0]
    xss = s["select"][0] + wm
    metal5_wire(c, xs, xss, lower[1], lower[0])           # CK_N, lower row
    metal5_wire(c, xs, xss, upper[1], upper[0])           # CK, upper row
    twolevel.join_vbn(c, m)
    return c, {}


def _tracks():
    """The Metal3 / Metal5 track pairs (lower row, upper row) of the wires between the latches:
    the tracks the data and select pins span that are neither a bias track nor next to a
    band's via landing (row.pin_tracks), outermost first: (away from the rail, towards it) in
    the lower row as the select stubs span them; the upper row's their mirror images."""
    pitch = row.metal3_pitch()
    a = row.pin_tracks(row.bias_track_y("VBN") + pitch, toward=1)   # the pair above VBN
    low = (a[0] - 2 * pitch, a[0])     # clock's own Metal5 track two pitches down (clear of VBN's)
    return low, tuple(row.cell_h() - y for y in low)
