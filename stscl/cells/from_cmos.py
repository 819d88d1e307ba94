"""stscl_from_cmos: CMOS -> STSCL converter. Z = A.

Circuit (cdl/cells/stscl_from_cmos.cdl): a CMOS inverter MIP / MIN makes AN from the
full-swing input A; A and AN drive the stscl_buf core (cells/core.py: tail halves on VBN,
the differential pair, the bulk-drain PMOS loads on VBP) in place of A and A_N.

Drawing: the buffer's core in its own 14 sites, then a zone to the right holding the
inverter (to_cmos.inverter) in a VDD NWell NW.b1 from the load wells (nets Z, Z_N) that
reaches the right edge with the kit filler's profile. A crosses to the inverter's gate on
a Metal3 track below the core's gate; AN rises under the VDD rail on a GatPoly jumper and
returns to the core's upper gate on the mirror track.
Pins: A; Z, Z_N; VBN, VBP; VDD, VSS.
"""
import klayout.db as db

from .. import row
from ..mosrow import via_pad
from ..pins import D, D_N
from ..rules import R
from . import buf
from .core import core, well_width
from .frame import cross_vdd, frame, m2_island, m2_line, m3_wire, pin_stub, via1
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
    # A: the pin on the core's gate (as the buffer's) over its track, across to the inverter
    cx, cy = pts["gate"]
    ya = A_TRACK * row.metal3_pitch()
    pin_stub(c, "A", cx, cy, round(cx / site) * site)
    m3_wire(c, cx, gx, ya)
    via1(c, gx, ya)
    m2_island(c, gx, ya)
    # AN: from the inverter's drains a site right, up to the mirror track (a GatPoly jumper
    # under the VDD rail's supply band; the ntap stops short of it), across to the core's upper gate
    yn, jx = top - ya, ox + site        # the jumper a site right of the drains (their VDD riser above)
    drains = [p.bbox() for p in inv.regions["Metal1"].merged().each() if p.bbox().contains(db.Point(ox, oy))][0]
    oy = drains.top - via_pad()[1] // 2   # the Via1 at the top of the drains' Metal1: clear of A's island
    via1(c, ox, oy)
    m2_line(c, ox, oy, jx, oy)
    cross_vdd(c, jx, oy, yn)
    m3_wire(c, jx, cx, yn)
    m2_line(c, cx, yn, cx, top - cy, centred=True)
    vdd_zone(c, _well_left(), w, cuts=(jx,))
    # outputs as the buffer's: Z_N on the lower drain line, Z on the upper
    dx, dy = pts["d"]
    ox = round(cx / site) * site + site
    for net, y in (("Z_N", dy), ("Z", top - dy)):
        via1(c, ox, y)
        pin_stub(c, net, ox, y, ox)
    return c, {D: "Z_N", D_N: "Z"}
