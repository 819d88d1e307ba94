"""stscl_dff: master-slave D flip-flop, rising edge of CK: two latches side by side, the
master transparent while CK is low (its track pair selected by CK_N), the slave while CK
is high. Master Q / Q_N feed the slave's data pads over Metal3; the two copies of each
clock pin join over Metal3 and Metal4.

Pins: D, D_N, CK, CK_N (differential clock); Q, Q_N; VBN, VBP; VDD, VSS.
"""
from .. import row
from ..pins import VBN, VBP
from ..rules import R
from . import dlatch
from .frame import m2_line, m3_wire, via2

NAME = "stscl_dff"
# Metal3 tracks (tech LEF pitch) of the wires between the latches
Q_TRACK, Q_N_TRACK = 2, 16
CK_TRACK, CK_N_TRACK = 17, 1


def width():
    return 2 * dlatch.width()


def draw():
    w, top = dlatch.width(), row.cell_h()
    pitch = row.metal3_pitch()
    master, m = dlatch.latch(w, clock=("CK_N", "CK"), outputs=False)
    slave, s = dlatch.latch(w, clock=("CK", "CK_N"), inputs=False)
    c = master
    c.add(slave.moved(w, 0))
    # bias tracks run on across the latches' boundary
    for y in (row.bias_track_y(VBN), top - row.bias_track_y(VBN), row.bias_track_y(VBP)):
        c.box("Metal3", w - R.Mn_b, y - R.Mn_a // 2, w + R.Mn_b, y + R.Mn_a - R.Mn_a // 2)
    sd_x, sd_lo, sd_hi, _ = s["d"]
    sd_x += w
    # master Q down to its track, across to the slave's lower data pad line (D)
    _join(c, m["q"][0], m["q"][1], Q_TRACK * pitch, sd_x, sd_lo)
    # master Q_N up to its track, across to the slave's upper data pad line (D_N)
    _join(c, m["q_n"][0], m["q_n"][2], Q_N_TRACK * pitch, sd_x, top - sd_lo)
    # clocks: the master's upper select stub (CK) joins the slave's lower one, the master's
    # lower (CK_N) the slave's upper: Metal3 out of the master, Metal4 down (up) beside the
    # slave's stubs, Metal3 onto them
    xs, lo, hi = m["select"]
    ss = xs + w
    site = row.site_w()
    ck3, ckn3 = CK_TRACK * pitch, CK_N_TRACK * pitch
    _clock(c, (xs, top - lo), ck3, ss - site, Q_TRACK * pitch, (ss, lo))
    _clock(c, (xs, lo), ckn3, ss + site, Q_N_TRACK * pitch, (ss, top - lo))
    return c, {}


def _join(c, x1, y1, y3, x2, y2):
    """Metal2 from (x1, y1) to a Metal3 track y3, across to x2, Metal2 on to (x2, y2)."""
    m2_line(c, x1, y1, x1, y3)
    m3_wire(c, x1, x2, y3)
    m2_line(c, x2, y3, x2, y2)


def _clock(c, start, y_out, x4, y_in, end):
    """Metal2 from a stub point to track y_out, Metal3 to x4, Metal4 to track y_in,
    Metal3 to the other stub's x, Via2 onto that stub (its Metal2 grown to the track)."""
    (x1, y1), (x2, y2) = start, end
    m2_line(c, x1, y1, x1, y_out)
    via2(c, x1, y_out)
    m2_line(c, x1, y_out, x4, y_out, layer="Metal3", centred=True)
    r = R.V1_a // 2 + R.Vn_c1
    for y in (y_out, y_in):
        c.centred("Via3", x4, y, R.Vn_a, R.Vn_a)
    c.box("Metal4", x4 - R.Mn_a // 2, min(y_out, y_in) - r, x4 + R.Mn_a - R.Mn_a // 2, max(y_out, y_in) + r)
    m2_line(c, x4, y_in, x2, y_in, layer="Metal3", centred=True)
    via2(c, x2, y_in)
    m2_line(c, x2, y_in, x2, y2)
