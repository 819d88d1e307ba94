"""stscl_from_cmos: CMOS -> STSCL converter. Z = A.

Circuit (cdl/cells/stscl_from_cmos.cdl): a CMOS inverter MIP / MIN makes AN from the
full-swing input A; A and AN drive the stscl_buf core (cells/core.py: tail halves on VBN,
the differential pair, the bulk-drain PMOS loads on VBP) in place of A and A_N.

Drawing: the buffer's core in its own 14 sites, then a zone to the right holding the
inverter (to_cmos.inverter) in a VDD NWell NW.b1 from the load wells (nets Z, Z_N) that
reaches the right edge with the kit filler's profile. A crosses to the inverter's gate on
a Metal3 track below the core's gate; AN returns to the core's upper gate on the mirror
track.
Pins: A; Z, Z_N; VBN, VBP; VDD, VSS.
"""
from .. import row
from ..pins import D, D_N
from ..rules import R
from . import buf
from .core import core, well_width
from .frame import frame, m2_island, m2_line, m3_wire, stub, via1
from .to_cmos import inverter, vdd_zone

NAME = "stscl_from_cmos"
A_TRACK = 4   # Metal3 track of the A wire (tech LEF pitch); AN on its mirror track


def _well_left():
    w = buf.core_width()
    return w // 2 + well_width() // 2 + R.NW_b1


def _inverter(right=0):
    return inverter(right, "A", "AN")


def width():
    """The core's 14 sites and the inverter zone: its PMOS NW.c inside the well's left edge."""
    inv, _, _ = _inverter()
    act = inv.regions["Activ"].bbox()
    right = _well_left() + R.NW_c - act.left
    need = right + max(R.NW_c, row.side_keepouts()["N+ Activ"][0])
    return row.site_w() * -(-need // row.site_w())


def draw():
    w, top, site = width(), row.cell_h(), row.site_w()
    c = frame(w)
    body, pts = core(buf.core_width(), "A", "AN")
    c.add(body)
    # the inverter, its well from the NW.b1 line to the right edge
    act = _inverter()[0].regions["Activ"].bbox()
    inv, (gx, _), (ox, oy) = _inverter(_well_left() + R.NW_c - act.left)
    c.add(inv)
    vdd_zone(c, _well_left(), w)
    # A: the pin on the core's gate (as the buffer's), down to its track, across to the inverter
    cx, cy = pts["gate"]
    ya = A_TRACK * row.metal3_pitch()
    stub(c, "A", cx, ya, cy + 2 * site, round(cx / site) * site)
    m3_wire(c, cx, gx, ya)
    via1(c, gx, ya)
    m2_island(c, gx, ya)
    # AN: from the inverter's drains up to the mirror track, across to the core's upper gate
    yn = top - ya
    via1(c, ox, oy)
    m2_line(c, ox, oy, ox, yn)
    m3_wire(c, ox, cx, yn)
    m2_line(c, cx, yn, cx, top - cy, centred=True)
    # outputs as the buffer's: Z_N on the lower drain line, Z on the upper
    dx, dy = pts["d"]
    ox = round(cx / site) * site + site
    for net, y in (("Z_N", dy), ("Z", top - dy)):
        via1(c, ox, y)
        stub(c, net, ox, y, y + (1 if y < top // 2 else -1) * 2 * site, ox)
    return c, {D: "Z_N", D_N: "Z"}
