"""The STSCL core halves shared by every cell: the load pair on the VDD rail, a left column
per half holding the switch that pulls that half's output down, and half the tail (one tail
unit) in the band along the VSS rail. The upper half is the mirror image of the lower, nets
renamed.

Lower half:  column, bottom to top:  S | switch (A) | D
             band:  [S] unit stack (VBN) [VSS], its S strip under the column's, VBN on the track
"""
import klayout.db as db

from .. import row
from ..canvas import Canvas
from ..mosrow import Segment, gate_pad
from ..pins import D, D_N, VBN
from ..primitives import load_pair, tail
from ..rules import R
from ..sizing_data import device, tail_unit
from .frame import Column, cross_vdd, m2_line, riser, via1, via2

S = "S"


def load_role(n=0):
    """The sizing role of a core's loads: an SFB core (drive n > 0) drops V_SW_sfb_core on the
    one VBP, with a longer load ("sfb_load"); a plain core V_SW ("load")."""
    return "sfb_load" if n else "load"


def pair_role(role="load"):
    """The sizing role of a core's switch pairs beside loads of `role`: an SFB core swings
    V_SW_sfb_core, so its pairs are the shorter "sfb_diffpair" (V_GS above that swing at the hot
    fast corner); a plain core's "diffpair"."""
    return "sfb_diffpair" if role == "sfb_load" else "diffpair"


def load(width, role="load"):
    """The load pair (sizing role `role`) centred in a cell `width` wide, on the VDD rail.
    Returns (canvas, drain x, drain y)."""
    w, l = device(role)
    c = load_pair.draw(load_pair.LoadPair(w, l))
    well = c.regions["NWell"].bbox()
    dx, dy = width // 2 - well.center().x, row.row_h()
    c = c.moved(dx, dy)
    pin = [(x, y) for lay, net, x, y in c.labels if lay == "Metal1.text" and net == D][0]
    return c.without_pins(), pin[0], pin[1]


def left_column(gate_net, drain_y, role="load", pair=None):
    """One switch device (beside loads of `role`; `pair`: its sizing role, else pair_role(role))
    upright, its drain at drain_y, its source strip S below."""
    wd, ld = device(pair or pair_role(role))
    col = Column("nmos", [Segment(wd, ld, [gate_net], [S, D])])
    right = row.side_keepouts()["N+ Activ"][0] + round(wd * 1e9)
    return col.place(right, 1, drain_y)


def unit_segment(drain, units=1, first=None):
    """`units` tail units side by side (the tail primitive: one stack each), drain strips
    `drain`, starting on a drain strip (first=None) or on VSS."""
    from ..pins import VSS
    w, l, k = tail_unit()
    return tail.segment(tail.Tail(w, l, units, k), first=VSS if first == VSS else D).renamed({D: drain})


def tail_row(drain=S, units=1, first=None, before=(), after=()):
    """A band row of tail units whose drain strips are `drain` (starting on a drain strip, or
    on VSS), with segments of other tail units (unit_segment: an SFB cell's follower tails)
    before and after it, sharing their boundary strips."""
    from ..mosrow import FingerRow
    return FingerRow("nmos", [*before, unit_segment(drain, units, first), *after])


def above_tail():
    """The lowest y a column's Activ may start at over a half tail in the band: Act.b over the
    tail's Activ, Gat.d over its comb bar."""
    from .sfb import row_lift
    r = tail_row()
    return max(r.active.top + R.Act_b, r.poly[1] + R.Gat_a + R.Gat_d) + row_lift(r)


def vbn_line(c, x, pad_y):
    """The line at x joining a lower-half VBN pad (at pad_y), its mirror image and both VBN
    tracks: Metal2 from the lower of pad and track up to a GatPoly jumper under the VDD rail's
    supply band, and on from it to their mirror images (frame.cross_vdd)."""
    low = min(pad_y, row.bias_track_y(VBN))
    cross_vdd(c, x, low, row.cell_h() - low)


def vbn_join(c, width, pad_y, near=0, wells=False):
    """Join the two VBN tracks at a quarter-site line where a Metal2 line from the lower track's Via2 (or a lower VBN pad at pad_y)
    to a GatPoly jumper under the VDD rail, and on to the mirror images, keeps its spacing rules
    to what the canvas holds already: Mn.b for Metal2, Gat.b / Gat.d / M1.b / Cnt.b for the
    jumper's contacts, and off every NWell (wells True: a VDD well may lie under it); of those
    the line farthest from other nets' Metal2, then the nearest to x = `near`. Returns x."""
    from .frame import jumper_y
    from ..mosrow import gate_pad, track_reach
    low, top = min(pad_y, row.bias_track_y(VBN)), row.cell_h()
    lo, hi = jumper_y()
    site = row.site_w()
    r, h, g = track_reach(), R.Mn_a // 2, gate_pad() // 2
    # VBN's own Metal2 (on a Via2 of a VBN track) is no obstacle
    tracks = db.Region()
    for y in (row.bias_track_y(VBN), top - row.bias_track_y(VBN)):
        tracks.insert(db.Box(-width, y - 1, 2 * width, y + 1))
    m2_all = c.regions["Metal2"].merged()
    obstacles = m2_all - m2_all.interacting(c.regions["Via2"].merged().interacting(tracks))
    step = site // 4   # off the site lines too: an inner wire, not a pin
    found = []
    for x in range(site, width - site + 1, step):
        m2 = db.Region(db.Box(x - h, low - r, x + h, lo + r)) + db.Region(db.Box(x - h, hi - r, x + h, top - low + r))
        if not (obstacles & m2.sized(R.Mn_b)).is_empty():
            continue
        pads = db.Region(db.Box(x - g, lo - g, x + g, lo + g)) + db.Region(db.Box(x - g, hi - g, x + g, hi + g))
        line = db.Region(db.Box(x - R.Gat_a // 2, lo, x + R.Gat_a // 2, hi)) + pads
        if not (c.regions["GatPoly"].merged() & line.sized(R.Gat_b)).is_empty():
            continue
        if not (c.regions["Activ"].merged() & line.sized(R.Gat_d)).is_empty():
            continue
        if not (c.regions["Metal1"].merged() & pads.sized(R.M1_b)).is_empty():
            continue
        if not wells and not (c.regions["NWell"].merged() & line).is_empty():   # wells: a VDD well may lie under
            continue
        found.append(x)
    if not found:
        raise ValueError("no site line has room for the VBN join")
    # of the lines with room, the one farthest from other nets' Metal2 over its span (coupling
    # into VBN), then the nearest to `near`
    span = db.Region(db.Box(-width, low, 2 * width, top - low))
    edges = [b for p in (obstacles & span).each() for b in (p.bbox().left, p.bbox().right)]
    x = max(found, key=lambda x: (min([abs(x - e) for e in edges] + [width]), -abs(x - near)))
    for y in (row.bias_track_y(VBN), top - row.bias_track_y(VBN)):
        via2(c, x, y)
    vbn_line(c, x, pad_y)
    return x


def _clear_below(col, k, line_y):
    """How far gate k's pad moves down (a negative shift) to keep M1.b below the Metal1 drain
    line centred on line_y (a short gate's pad reaches past its gate toward the drain strip)."""
    x1, x2, _ = col.row.gates[k]
    gy = col.trans * db.Point((x1 + x2) // 2, 0)
    room = line_y - R.M1_a // 2 - R.M1_b - gate_pad() // 2 - gy.y
    return min(0, room)


def well_width(role="load"):
    """Width (x) of one load well of the sizing role `role`."""
    return load(0, role)[0].regions["NWell"].bbox().width()


def half_tail(c, drain_x, after=(), units=1):
    """Half the core's tail: `units` tail units (1; a converter's 2, its drain strips on both
    ends of the row joined on Metal2) in the bottom band, the drain strip centred on drain_x,
    VSS strip to the right into the rail (and after it, sharing that strip, the segments
    `after`: an SFB cell's follower tails, their drain strips with a Via1), its VBN pad on the
    VBN track (Via1, island, Via2) at the last Metal2 grid line (a site line) that the stack's
    comb reaches, right of the pin stubs the cells put on the grid lines over the core's gate
    and drain; the other stacks' pads as far along theirs, joined to it by a Metal1 bar.
    Returns (drain strip (x, y), VBN pad (x, y), (the row, its move dx, dy, VBN islands' x))."""
    from .sfb import place_tail_row, row_lift
    r = tail_row(S, units, after=after)
    dx, dy = drain_x - r.strips[0][0], row_lift(r)
    x1, x2, _ = r.gates[0]
    site = row.site_w()
    pad_x = (x2 + dx - gate_pad() // 2) // site * site
    from ..pins import VSS
    outs = {n for seg in after for n in seg.strips} - {VSS}
    place_tail_row(c, r, dx, dy, drain_via=outs, shift=pad_x - (x1 + x2) // 2 - dx, up=[0])
    drains = [(x + dx, box.center().y + dy) for x, net, box in r.strips if net == S]
    if len(drains) > 1:
        for x, y in drains:
            via1(c, x, y, alone=True)
        m2_line(c, drains[0][0], drains[0][1], drains[-1][0], drains[0][1])
    return (drain_x, r.strips[0][2].center().y + dy), (pad_x, row.bias_track_y(VBN)), (r, dx, dy, [pad_x])


def lower_half(gate_net, width, role="load", after=(), pair=None):
    """Everything of the lower half that its mirror image repeats; `after`: tail-unit segments
    sharing the half tail's row (an SFB cell's follower tails); `pair`: the switch's sizing role
    (the bias amplifier's own). Returns (canvas, points)."""
    c = Canvas()
    _, drain_x, drain_y = load(width, role)
    col = left_column(gate_net, drain_y, role, pair)
    gate = col.pad(0, +1, _clear_below(col, 0, drain_y))
    c.add(col.canvas())
    d_x, d_y = col.strip_xy(1)
    c.box("Metal1", d_x, d_y - R.M1_a // 2, drain_x, d_y + R.M1_a - R.M1_a // 2)  # switch drain to load drain
    s_x, s_y = col.strip_xy(0)
    (tx, ty), vbn, band = half_tail(c, s_x, after)
    riser(c, s_x, ty, s_y)                         # the tail's drain up to the switch's source
    via1(c, s_x, s_y)
    via1(c, *gate)
    vbp_x = load(width, role)[0].regions["Via2"].bbox().center().x    # the loads' gate line
    return c, dict(s=(s_x, s_y), vbn=vbn, gate=gate, drain=(drain_x, drain_y), d=(d_x, d_y), band=band,
                   vbp=(vbp_x, row.bias_track_y("VBP")))


def band_strips(band, net):
    """(x, y) of the strips of `net` in a band row placed by half_tail."""
    r, dx, dy, _ = band
    return [(x + dx, box.center().y + dy) for x, n, box in r.strips if n == net]


def clear_of_pads(band, x):
    """The first Metal2 grid line (a site line) at or right of x where a Metal2 line may cross
    the VBN track: Mn.b clear of the band row's VBN pad islands."""
    from .frame import island_w
    site, pads = row.site_w(), band[3]
    gap = island_w() // 2 + R.Mn_a // 2 + R.Mn_b
    x = -(-x // site) * site
    while any(abs(x - p) < gap for p in pads):
        x += site
    return x



def core(width, gate_net, gate_net_n, role="load", vbn_join=True, after=(), pair=None):
    """Load pair (sizing role `role`), both halves, and the Metal2 lines joining them: S, and
    (unless vbn_join is False: a cell that joins its VBN tracks elsewhere) VBN. after: tail
    units sharing each half tail's row (lower_half); pair: the switches' sizing role (lower_half)."""
    c = Canvas()
    lp, _, _ = load(width, role)
    c.add(lp)
    half, pts = lower_half(gate_net, width, role, after, pair)
    c.add(half)
    c.add(half.transformed(db.Trans(db.Trans.M0, 0, row.cell_h()), {gate_net: gate_net_n, D: D_N}))
    top = row.cell_h()
    cross_vdd(c, pts["s"][0], pts["s"][1], top - pts["s"][1])
    if vbn_join:
        vbn_line(c, *pts["vbn"])
    return c, pts
