"""stscl_buf, stscl_buf_sfbN: the STSCL buffer, plain or with SFB outputs at drive N.
Z follows A; its crossed use (A onto A_N) is the inverter.

Pins: A, A_N; Z, Z_N; VBN, VBP; VDD, VSS.
"""
from .. import row
from ..pins import D, D_N
from .core import core, load_role
from . import sfb, twolevel
from .frame import frame, pin_stub, via1

NAME = "stscl_buf"


def name(n=0):
    return twolevel.variant(NAME, n)


def core_width(role="load"):
    """The load wells' side keep-outs set it (docs/row-architecture.md): 14 sites for the
    plain load, more for the SFB cores' longer one."""
    from .core import well_width
    return row.site_w() * -(-(well_width(role) + 2 * row.load_well_margin()) // row.site_w())


def follower_tails(n, units=None):
    """The follower tails of drive n (0: none), in the half tail's row after its VSS strip:
    `units` tail units per follower (None: sizing's for drive n; gamma_I = 1 / units), drain
    strips Z_N (the upper half's mirror image: Z)."""
    if not n:
        return ()
    from ..pins import VSS
    from .core import unit_segment
    return (unit_segment(sfb.Z_N, sfb.units_of(n, units), first=VSS),)


def width(n=0, units=None):
    """The SFB outputs' followers fit the core's right zone (sfb.right_zone_width); the band along
    the VSS rail holds the half tail and, in the SFB variants, the follower tails after it: the
    widest of the three, in whole sites."""
    from .core import left_column, load, tail_row
    w = core_width(load_role(n))
    if not n:
        return w
    s_x = left_column("A", load(w, load_role(n))[2], load_role(n)).strip_xy(0)[0]
    r = tail_row(after=follower_tails(n, units))
    need = s_x - r.strips[0][0] + r.active.right + row.side_keepouts()["N+ Activ"][0]
    need = max(need, sfb.right_zone_width(sfb._load_right()))
    return max(w, row.site_w() * -(-need // row.site_w()))


def draw(n=0, units=None):
    """The plain buffer (n=0) or its SFB variant at drive n, `units` tail units per follower
    (None: sizing's for drive n)."""
    w = width(n, units)
    c = frame(w)
    body, pts = core(w, "A", "A_N", load_role(n), after=follower_tails(n, units))
    c.add(body)
    site, top = row.site_w(), row.cell_h()
    # input pins on the gate pads' Metal2, output pins on the drains (Z_N is the lower drain D)
    gx, gy = pts["gate"]
    grid = round(gx / site) * site
    for net, y in (("A", gy), ("A_N", top - gy)):
        pin_stub(c, net, gx, y, grid)
    dx, dy = pts["d"]
    ox = grid + site
    if n:
        for y in (dy, top - dy):
            via1(c, ox, y)
        sfb.draw(c, w, n, (ox, dy), pts["band"])
        return c, {}
    for net, y in (("Z_N", dy), ("Z", top - dy)):
        via1(c, ox, y)
        pin_stub(c, net, ox, y, ox)
    return c, {D: "Z_N", D_N: "Z"}
