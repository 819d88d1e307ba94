"""stscl_bias: the replica bias. It sets VBN from the reference current and VBP so that a
load carrying the tail current drops V_SW.

Two buffer cores side by side, each in its own 14-site zone:
- replica (left): a whole buffer with A on VDD and A_N on VREF, as a cell sees its inputs.
  Its low output R is the node that the loop holds at VREF = VDD - V_SW.
- the VBN diode: two tail units (the tail primitive, drain and gates on VBN), one in the
  bottom band of each zone beside that core's half tail: the cells' tail, as a diode. The
  reference current I_SS enters at VBN.
- amplifier (right): the same core, its pair the amplifier's own ("amp_pair": longer, for gain
  at the cold, low-supply corners), with R and VREF on it. Its load pair is a PMOS
  mirror, because the gate line joins the lower drain X. The upper drain is VBP, which
  feeds back to the replica's loads. If R rises, VBP rises and the loads drop more.
Each PMOS keeps its bulk on its drain, as in every cell, so no VDD well is needed.

Pins: VBN (bias out; I_SS in), VBP (bias out), VREF (VDD - V_SW in), VDD, VSS.
VBN is on both VBN tracks. VBP is on both VBP tracks over the replica only, because the
amplifier's mirror gate line (its loads' gate strips) runs on Metal3 at the same heights.
Nothing crosses the VDD rail's supply band above Metal1: the replica's S and VBN lines on
GatPoly jumpers (core.core), each load pair's gate strips joined through its own gate.
"""
import klayout.db as db

from .. import row
from ..mosrow import gate_pad
from ..pins import VBN, VBP
from ..rules import R
from .buf import core_width
from .core import core
from ..mosrow import m2_towards, riser
from .frame import frame, jumper_y, m2_line, m3_wire, pin_stub, via1, via2
from .sfb import place_tail_row, row_lift

NAME = "stscl_bias"
VREF = "VREF"
R_TRACK = 6       # Metal3 track of R (lower row)
VBP_TRACK = 13    # Metal3 track of the amplifier output's way back (upper row)
VREF_TRACK = 16   # Metal3 track joining the two A_N pads (upper row): two pitches from the VBP wires


def width():
    return 2 * core_width()


def draw():
    zone, top, mid = core_width(), row.cell_h(), row.row_h()
    c = frame(width(), bias=False)
    _tracks(c, zone)
    replica, p = core(zone, "A", "A_N")
    amp, ap = core(zone, "A", "A_N", vbn_join=False, pair="amp_pair")   # the replica's VBN line joins the tracks
    c.add(replica)
    c.add(amp.moved(zone, 0))
    q = {k: (v[0] + zone, v[1]) for k, v in ap.items() if k != "band"}   # the amplifier's points
    gx, gy = p["gate"]
    dx, dy = p["drain"]
    # replica: A on VDD: Metal2 up to a Via1 M1.e under the rail (its Metal2 clear of the VDD
    # supply band), a Metal1 riser on into the rail
    lo, _ = jumper_y()
    m2_towards(c, gx, lo, gy)
    via1(c, gx, lo, alone=True)
    riser(c, gx, lo, mid)
    # VREF: both A_N pads on one Metal3 track; the pin on the replica's pad
    y_ref = VREF_TRACK * row.metal3_pitch()
    for x, y in (p["gate"], q["gate"]):
        m2_line(c, x, top - y, x, y_ref)
    pin_stub(c, VREF, gx, top - gy, round(gx / row.site_w()) * row.site_w())
    m3_wire(c, gx, q["gate"][0], y_ref)
    # R: the replica's lower drain line, one site left of the VBN line, to the amplifier's A pad
    y_r, rx = R_TRACK * row.metal3_pitch(), p["vbn"][0] - row.site_w()
    via1(c, rx, dy)
    m2_line(c, rx, dy, rx, y_r, centred=True)
    m2_line(c, q["gate"][0], q["gate"][1], q["gate"][0], y_r)
    m3_wire(c, rx, q["gate"][0], y_r)
    # X: the amplifier's lower drain up onto its loads' lower gate strip (Metal3, the mirror
    # gate line)
    xx, xy = q["drain"]
    y_x = row.bias_track_y(VBP)
    via1(c, xx, xy)
    m2_line(c, xx, xy, xx, y_x, centred=True)
    via2(c, xx, y_x)
    # VBP: the amplifier's upper drain up to its track, across to the replica loads' gate line,
    # down onto their upper VBP strip
    y_vbp, x_back = VBP_TRACK * row.metal3_pitch(), p["vbp"][0]
    via1(c, xx, top - xy)
    m2_line(c, xx, top - xy, xx, y_vbp, centred=True)
    m3_wire(c, x_back, xx, y_vbp)
    m2_line(c, x_back, top - y_x, x_back, y_vbp)
    _diode(c, zone)
    return c, {}


def _tracks(c, zone):
    """VBN across the cell on both tracks; VBP over the replica zone."""
    inset = R.Mn_b // 2
    for net, y, x2 in ((VBN, row.bias_track_y(VBN), width() - inset),
                       (VBN, row.cell_h() - row.bias_track_y(VBN), width() - inset),
                       (VBP, row.bias_track_y(VBP), zone),
                       (VBP, row.cell_h() - row.bias_track_y(VBP), zone)):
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
    """One tail unit (the tail primitive), drain on VBN: [VBN] stack [VSS]."""
    from .core import tail_row
    return tail_row(VBN)


def _diode(c, zone):
    """The VBN diode: two tail units, one in the bottom band of each zone right of that core's
    half tail (Act.b from its Activ), gates on the VBN track; each drain strip rises in Metal1
    to its gate pad on the track."""
    from .core import tail_row
    half = tail_row().active.right + core_pts()["s"][0]    # right edge of a core's half tail Activ
    site, y_vbn = row.site_w(), row.bias_track_y(VBN)
    for z in (0, zone):
        r = diode_row()
        dx, dy = z + half + R.Act_b - r.active.left, row_lift(r)
        x1, x2, _ = r.gates[0]
        pad_x = -(-(x1 + dx + gate_pad() // 2) // site) * site
        place_tail_row(c, r, dx, dy, drain_via=False, shift=pad_x - (x1 + x2) // 2 - dx)
        sx, _, box = r.strips[0]
        c.box("Metal1", sx + dx - R.M1_a // 2, box.center().y + dy, sx + dx + R.M1_a // 2, y_vbn)
        c.box("Metal1", sx + dx - R.M1_a // 2, y_vbn - gate_pad() // 2, pad_x, y_vbn + gate_pad() // 2)


def core_pts():
    from .core import lower_half
    return lower_half("A", core_width())[1]
