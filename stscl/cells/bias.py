"""stscl_bias: the replica bias. It sets VBN from the reference current and VBP so that a
load carrying the tail current drops V_SW.

Two buffer cores side by side, each in its own 14-site zone:
- replica (left): a whole buffer with A on VDD and A_N on VREF, as a cell sees its inputs.
  Its low output R is the node that the loop holds at VREF = VDD - V_SW. In its right zone
  lies the VBN diode: the tail primitive's two fingers, drain and gates on VBN. The
  reference current I_SS enters at VBN.
- amplifier (right): the same core with R and VREF on its pair. Its load pair is a PMOS
  mirror, because the gate line joins the lower drain X. The upper drain is VBP, which
  feeds back to the replica's loads. If R rises, VBP rises and the loads drop more.
Each PMOS keeps its bulk on its drain, as in every cell, so no VDD well is needed.

Pins: VBN (bias out; I_SS in), VBP (bias out), VREF (VDD - V_SW in), VDD, VSS.
VBN is on both VBN tracks. VBP is on the VBP track over the replica only, because the
amplifier's mirror gate line runs on Metal3 at the same height.
"""
import klayout.db as db

from .. import row
from ..mosrow import FingerRow, gate_pad
from ..pins import D, VBN, VBP, VDD, VSS
from ..primitives import tail
from ..rules import R
from ..sizing_data import device
from .buf import core_width
from .core import core
from .frame import frame, m2_line, m3_wire, stub, via1, via2
from .sfb import place_tail_row, row_lift

NAME = "stscl_bias"
VREF = "VREF"
R_TRACK = 6       # Metal3 track of R (lower row)
VBP_TRACK = 11    # Metal3 track of the amplifier output's way back (upper row)
VREF_TRACK = 12   # Metal3 track joining the two A_N pads (upper row)


def width():
    return 2 * core_width()


def draw():
    zone, top, mid = core_width(), row.cell_h(), row.row_h()
    c = frame(width(), bias=False)
    _tracks(c, zone)
    replica, p = core(zone, "A", "A_N")
    amp, _ = core(zone, "A", "A_N")
    c.add(replica)
    c.add(amp.moved(zone, 0))
    q = {k: (x + zone, y) for k, (x, y) in p.items()}      # the amplifier's points
    gx, gy = p["gate"]
    dx, dy = p["drain"]
    # replica: A on VDD
    m2_line(c, gx, gy, gx, mid)
    via1(c, gx, mid)
    # VREF: both A_N pads on one Metal3 track; the pin on the replica's pad
    y_ref = VREF_TRACK * row.metal3_pitch()
    for x in (gx, q["gate"][0]):
        m2_line(c, x, top - gy, x, y_ref)
    stub(c, VREF, gx, top - gy, y_ref, round(gx / row.site_w()) * row.site_w())
    m3_wire(c, gx, q["gate"][0], y_ref)
    # R: the replica's lower drain to the amplifier's A pad
    y_r = R_TRACK * row.metal3_pitch()
    via1(c, dx, dy)
    m2_line(c, dx, dy, dx, y_r, centred=True)
    m2_line(c, q["gate"][0], q["gate"][1], q["gate"][0], y_r)
    m3_wire(c, dx, q["gate"][0], y_r)
    # X: the amplifier's lower drain up to its mirror gate line (Metal3 over the rail)
    xx, xy = q["drain"]
    via1(c, xx, xy)
    m2_line(c, xx, xy, xx, mid)
    via2(c, xx, mid)
    # VBP: the amplifier's upper drain, back over its track to the replica's VBP track
    y_vbp, x_back = VBP_TRACK * row.metal3_pitch(), _vbp_drop_x(zone)
    via1(c, xx, top - xy)
    m2_line(c, xx, top - xy, xx, y_vbp, centred=True)
    m3_wire(c, x_back, xx, y_vbp)
    m2_line(c, x_back, y_vbp, x_back, mid)
    via2(c, x_back, mid)
    _diode(c, zone)
    return c, {}


def _tracks(c, zone):
    """VBN across the cell on both tracks; VBP over the replica zone."""
    inset = R.Mn_b // 2
    for net, y, x2 in ((VBN, row.bias_track_y(VBN), width() - inset),
                       (VBN, row.cell_h() - row.bias_track_y(VBN), width() - inset),
                       (VBP, row.bias_track_y(VBP), zone)):
        box = db.Box(inset, y - R.Mn_a // 2, x2, y + R.Mn_a - R.Mn_a // 2)
        c.box("Metal3", box.left, box.bottom, box.right, box.top)
        c.pin("Metal3", net, box)


def _right_zone(zone):
    """The replica zone right of its load wells: (left, right) x for devices."""
    from .core import load
    well = load(zone)[0].regions["NWell"].bbox()
    return well.right + R.NW_d, zone - row.side_keepouts()["N+ Activ"][0]


def _vbp_drop_x(zone):
    """Where VBP comes down onto its track: on a site line in the replica's right zone."""
    left, right = _right_zone(zone)
    site = row.site_w()
    return ((left + right) // 2 // site) * site


def diode_row():
    """The tail primitive's fingers, two halves of one cell tail, drain on VBN."""
    wt, lt = device("tail")
    return FingerRow("nmos", [tail.segment(tail.Tail(wt / 2, lt, 2)).renamed({D: VBN})])


def _diode(c, zone):
    """The VBN diode in the replica's bottom right band: gates contacted on the VBN
    track, the drain strip rising in Metal1 to the gate pads' bar."""
    r = diode_row()
    left, right = _right_zone(zone)
    gates = [(x1 + x2) // 2 for x1, x2, _ in r.gates]
    dx = (left + right) // 2 - (gates[0] + gates[-1]) // 2
    dy = row_lift(r)
    place_tail_row(c, r, dx, dy, drain_via=False)
    y_vbn, half = row.bias_track_y(VBN), gate_pad() // 2
    c.box("Metal1", gates[0] + dx - half, y_vbn - half, gates[-1] + dx + half, y_vbn + half)
    for sx, net, box in r.strips:
        if net == VBN:
            c.box("Metal1", sx + dx - R.M1_a // 2, box.center().y + dy, sx + dx + R.M1_a // 2, y_vbn)
