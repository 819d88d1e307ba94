"""The two-level STSCL core (BDD switch network on one tail) of MUX2, XOR2 and AND2.

Left column (data pairs), lower half, bottom to top:  X1 | g0 | D | g1 | X2
  (upper half: its mirror image, the complementary gates pulling D_N); D meets the lower
  load drain in Metal1 as in the buffer.
Right column (select pair), lower half:  T | S | X1  (upper half: S_N, X2); half the tail
  (one tail unit) in the band along the VSS rail, left of the column:  [VSS] stack [T], its
  T strip joined to the column's in Metal1, its VBN pad on the VBN track.
X1 and X2 cross the cell on Metal3 tracks; each column joins its halves on Metal2.
The cells add their data pins (or the wiring that makes XOR2 and AND2 of it) to the four
data pads, and their output pins.
"""
import klayout.db as db

from .. import row
from ..canvas import Canvas
from ..mosrow import Segment, gate_pad, m2_towards, via_pad
from ..pins import D, VBN
from ..rules import R, snap_up, um
from ..sizing_data import device
from .core import load, load_role, pair_role, vbn_join, well_width
from .frame import Column, cross_vdd, frame, jumper_y, m2_line, pin_stub, poly_jumper, riser, stub, via1, via2

X1, X2, T = "X1", "X2", "T"
X_TRACK = 5   # Metal3 track of X1 (X2 on its mirror)


def data_column(drain_y, shift=0, role="load"):
    """[X1] B [D] A [X2], upright, D at drain_y: the X2 strip M1.e clear of the VDD rail."""
    wd, ld = device(pair_role(role))
    col = Column("nmos", [Segment(wd, ld, ["B", "A"], [X1, D, X2])])
    right = row.side_keepouts()["N+ Activ"][0] + shift + round(wd * 1e9)
    return col.place(right, 1, drain_y)


def select_column(left, role="load"):
    """[T] S [X1], upright, its Activ from x=left, above the half tail in the band: Act.b over
    its Activ, Gat.d over its comb bar."""
    from .core import above_tail
    wd, ld = device(pair_role(role))
    col = Column("nmos", [Segment(wd, ld, ["S"], [T, X1])])
    bottom = above_tail()
    col.place(left + round(wd * 1e9), 0, 0)
    act = col.canvas().regions["Activ"].bbox()
    return col.place(left + round(wd * 1e9), 0, bottom + (col.strip_xy(0)[1] - act.bottom))


def _tail_row(before=()):
    from .core import tail_row
    from ..pins import VSS
    return tail_row(T, first=VSS, before=before)


def half_tail(c, t_x, before=()):
    """Half the tail: one tail unit in the band under the select column, [VSS] stack [T], its
    T strip centred on t_x (a Metal1 riser joins it to the column's T strip), after the
    segments `before` (an SFB cell's follower tails, sharing its VSS strip, their drain strips
    with a Via1); its VBN pad on the VBN track at the first Metal2 grid line inside the stack's
    comb, the other stacks' pads joined to it by a Metal1 bar. Returns (T strip (x, y), VBN pad
    (x, y), the row moved into place with its VBN pad islands' x)."""
    from .sfb import place_tail_row, row_lift
    from ..pins import VSS
    r = _tail_row(before)
    dx, dy = t_x - r.strips[-1][0], row_lift(r)
    x1, x2, _ = r.gates[-1]
    site = row.site_w()
    pad_x = -(-(x1 + dx + gate_pad() // 2) // site) * site
    outs = {n for seg in before for n in seg.strips} - {VSS}
    place_tail_row(c, r, dx, dy, drain_via=outs, shift=pad_x - (x1 + x2) // 2 - dx, up=[len(r.gates) - 1])
    return (t_x, r.strips[-1][2].center().y + dy), (pad_x, row.bias_track_y(VBN)), (r, dx, dy, [pad_x])


def lower_half(w, select="S", shift=0, tied=(), role="load", before=()):
    """The lower half; its data pads get a Via1 each, but for the indices in `tied` (gates
    that the cell ties in Metal1)."""
    c = Canvas()
    _, drain_x, drain_y = load(w, role)
    site = row.site_w()
    # data column on the left
    dc = data_column(drain_y, shift, role)
    d_x, d_y = dc.strip_xy(1)
    line = db.Box(d_x, d_y - R.M1_a // 2, drain_x, d_y + R.M1_a - R.M1_a // 2)
    pads = _data_pads(dc, line)
    c.add(dc.canvas())
    c.box("Metal1", line.left, line.bottom, line.right, line.top)
    riser(c, drain_x, min(d_y, drain_y), max(d_y, drain_y))   # onto the load's drain strip
    # X1 strip: Metal1 out to the left edge, Via1 onto the X1 line
    x1_x, x1_y = dc.strip_xy(0)
    edge_x = edge_line()
    c.box("Metal1", edge_x, x1_y - R.M1_a // 2, x1_x, x1_y + R.M1_a - R.M1_a // 2)
    via1(c, edge_x, x1_y, alone=True)
    x2_x, x2_y = dc.strip_xy(2)
    for k, p in enumerate(pads):
        if k not in tied:
            via1(c, *p)
    # select column on the right
    left = w // 2 + well_width(role) // 2 + R.NW_d
    sc = select_column(left, role)
    s_pad = sc.pad(0, -1)
    c.add(sc.canvas())
    t_x, t_y = sc.strip_xy(0)
    (_, ty), vbn, band = half_tail(c, t_x, before)
    riser(c, t_x, ty, t_y)
    via1(c, *s_pad)
    s_stub = pin_stub(c, select, s_pad[0], s_pad[1], round(s_pad[0] / site) * site, toward=1)  # up: the band below
    via1(c, t_x, t_y)
    # select X1 out to the right, up to the X1 track, across to the left edge line
    sx1_x, sx1_y = sc.strip_xy(1)
    right_x = (sc.trans * db.Point(0, sc.row.pad_y(-1))).x + site   # a site past where a right-side pad sits
    c.box("Metal1", sx1_x, sx1_y - R.M1_a // 2, right_x, sx1_y + R.M1_a - R.M1_a // 2)
    y3 = X_TRACK * row.metal3_pitch()
    via1(c, right_x, sx1_y)
    m2_line(c, right_x, sx1_y, right_x, y3, centred=True)   # Via1 to Via2, Mn.d in area
    via2(c, right_x, y3)
    return c, dict(edge_x=edge_x, x1_y=x1_y, x2=(x2_x, x2_y), t=(t_x, t_y), y3=y3, right_x=right_x,
                   select=(round(s_pad[0] / site) * site, s_stub.bottom, s_stub.top),  # its grid line
                   vbn=vbn, pads=pads, drain=(drain_x, d_y), band=band,   # on the drain line
                   column=dc.canvas().regions["Activ"].bbox())


def stub_floor():
    """The lowest via-centre y of a lower-half pin stub: Mn.b over the Metal2 islands on the
    band row's drain strips (an SFB cell's follower tails, sfb.draw_left)."""
    from .core import tail_row
    from .sfb import row_lift
    from ..mosrow import track_reach
    from .frame import island_w
    r = tail_row()
    return r.strips[0][2].center().y + row_lift(r) + island_w() // 2 + R.Mn_b + track_reach()


def down_to(y):
    """Where a lower-half stub from y reaches going down: two sites, not below stub_floor()."""
    return max(y - 2 * row.site_w(), stub_floor())


def _data_stub_right(pad_x):
    """Right edge of the lower data pin stub at its pad (stubs widen to the Metal2 grid line)."""
    grid = round(pad_x / row.site_w()) * row.site_w()
    return max(pad_x, grid) + R.Mn_a - R.Mn_a // 2


def m3_line(c, x1, x2, y):
    """A horizontal Metal3 wire between two via centres, Mn.d in area."""
    m2_line(c, x1, y, x2, y, layer="Metal3", centred=True)


def _data_pads(dc, line):
    """Gate pads right of the data column, shifted clear (M1.b) of the drain line."""
    pads = []
    for k, sign in ((0, -1), (1, +1)):
        x1, x2, _ = dc.row.gates[k]
        gy = (dc.trans * db.Point((x1 + x2) // 2, 0)).y
        edge = line.bottom if sign < 0 else line.top
        clear = abs(gy - edge) - gate_pad() // 2
        shift = sign * max(0, R.M1_b - clear)
        pads.append(dc.pad(k, +1, shift))
    return pads


def core(w, select="S", offset=0, tied=(), complement=None, role="load", n=0, units=None):
    """Frame (w wide), load pair, both halves of the two-level core and the wires joining
    them, the core drawn as in a cell w - offset wide and moved `offset` (whole sites) right:
    the SFB variants keep their followers left of it, and move the data column further by
    what the followers' GatPoly still needs. Returns (canvas, points of the lower half);
    the select pins are `select` and its complement (select + "_N", or complement[select]);
    role: the loads' sizing role (core.load_role); n, units: the SFB drive and its tail units
    per follower (their tails share the half tail's row)."""
    complement = complement or {}
    c = frame(w)
    body, p = _body(w - offset, select, max(0, sfb_offset() - offset) if offset else 0, tied, complement, role,
                    follower_tails(n, units))
    c.add(body.moved(offset, 0))
    return c, _moved(p, offset)


def _moved(p, dx):
    """Points of the lower half moved dx right (x of pairs; x-like keys)."""
    out = {}
    for k, v in p.items():
        if k == "band":
            r, bx, by, pads = v
            out[k] = (r, bx + dx, by, [x + dx for x in pads])
        elif isinstance(v, tuple) and len(v) == 2 and all(isinstance(e, int) for e in v):
            out[k] = (v[0] + dx, v[1])
        elif isinstance(v, list):
            out[k] = [(x + dx, y) for x, y in v]
        elif k == "select":
            out[k] = (v[0] + dx, v[1], v[2])
        elif k in ("edge_x", "right_x"):
            out[k] = v + dx
        else:
            out[k] = v
    return out


def _body(w, select, shift, tied, complement, role, before=()):
    c = Canvas()
    lp, _, _ = load(w, role)
    c.add(lp)
    half, p = lower_half(w, select, shift, tied, role, before)
    top = row.cell_h()
    c.add(half)
    c.add(half.transformed(db.Trans(db.Trans.M0, 0, top), {select: complement.get(select, select + "_N")}))
    # X1: the data strips join on the left edge line (a GatPoly jumper under the VDD rail), the
    # select drain comes on its track
    cross_vdd(c, p["edge_x"], p["x1_y"], top - p["x1_y"])
    m2_line(c, p["edge_x"], p["x1_y"], p["edge_x"], p["y3"])
    via2(c, p["edge_x"], p["y3"])
    m3_line(c, p["edge_x"], p["right_x"], p["y3"])
    # X2: the two data columns' X2 strips face each other across the rail: their Activ runs on
    # under it (N+ diffusion, no gate: nanoamps make its resistance of no account); the upper
    # strip's line rises to the mirrored track
    x2x, x2y = p["x2"]
    act = p["column"]
    c.box("Activ", act.left, act.top, act.right, top - act.top)
    h = snap_up(-(-int(round(um("M1_d") * 1e6)) // act.width())) // 2   # the lower strip's Metal1: M1.d
    c.box("Metal1", act.left, x2y - h, act.right, x2y + h)
    via1(c, x2x, top - x2y, along_x=True)
    m2_line(c, x2x, top - x2y, x2x, top - p["y3"])
    via2(c, x2x, top - p["y3"])
    m3_line(c, x2x, p["right_x"], top - p["y3"])
    # T: the select pair's sources, both halves
    cross_vdd(c, p["t"][0], p["t"][1], top - p["t"][1])
    return c, p


def join_vbn(c, p):
    """The two VBN tracks joined where a line and its jumper find room among what the cell has
    drawn (its pins included): call it last."""
    vbn_join(c, c.regions["prBoundary"].bbox().width(), p["vbn"][1], p["vbn"][0])


def variant(name, n=0):
    """A cell's name at SFB drive n (0: the plain cell): stscl_mux2, stscl_mux2_sfb2."""
    return name + (f"_sfb{n}" if n else "")


def sfb_offset():
    """How far the SFB variants move the core right: the follower column at the left edge,
    then GatPoly endcaps (Gat.c) and Gat.b between its gates and the data column's."""
    wf, _ = device("sfb_follower")
    return round(wf * 1e9) + 2 * R.Gat_c + R.Gat_b


def width(n=0, units=None):
    """The buffer core's width (its loads' role); the SFB variants add the core's offset, in
    whole sites."""
    from .buf import core_width
    return core_width(load_role(n)) + offset(n, units)


def follower_tails(n, units=None):
    """The follower tails of drive n (0: none), before the half tail in its row, ending on the
    VSS strip they share with it: `units` per follower (None: sizing's), drain strips Z_N."""
    if not n:
        return ()
    from ..pins import VSS
    from .core import unit_segment
    from .sfb import Z_N, units_of
    m = units_of(n, units)
    return (unit_segment(Z_N, m, first=VSS if m % 2 == 0 else None),)


def offset(n=0, units=None):
    """How far the SFB variants move the core right, in whole sites: the follower column's room
    at the left edge (sfb_offset), or the band row (follower tails, then the half tail under the
    select column) from the N+ Activ keep-out, whichever is more."""
    if not n:
        return 0
    from .buf import core_width
    site, role = row.site_w(), load_role(n)
    w = core_width(role)
    t_x = select_column(w // 2 + well_width(role) // 2 + R.NW_d, role).strip_xy(0)[0]
    r = _tail_row(follower_tails(n, units))
    need = row.side_keepouts()["N+ Activ"][0] - (t_x - r.strips[-1][0] + r.active.left)
    # the X1 jumper (at the core's edge line) Gat.b clear of the follower column's gates
    from .sfb import follower_column
    wf, _ = device("sfb_follower")
    gates = follower_column().place(row.side_keepouts()["N+ Activ"][0] + round(wf * 1e9), 1, row.row_h())
    jumper = gates.canvas().regions["GatPoly"].bbox().right + R.Gat_b + gate_pad() // 2 - edge_line()
    return site * max(sfb_offset() // site, -(-need // site), -(-jumper // site))


def edge_line():
    """x of the X1 line in a core's frame: Metal1 and Metal2 side keep-outs from its left edge."""
    return max(row.side_keepouts()["Metal1 (not rails)"][0] + gate_pad() // 2,
               row.side_keepouts()["Metal2/Metal3 (not bias pins)"][0] + R.V1_a // 2 + R.Vn_c1)


def d_point(p, sites=2):
    """The Via1 spot on the lower drain line `sites` right of the data pads, Mn.b clear of
    their stubs: the Z_N pin of the plain cells, the followers' feed in the SFB ones (a site
    right of the pads is the inner data pin's or a jumper's line)."""
    site = row.site_w()
    x = round(p["pads"][0][0] / site) * site + sites * site
    return max(x, _data_stub_right(p["pads"][0][0]) + R.Mn_b + R.Mn_a // 2), line_via_y(p["drain"][1])


def finish(c, p, n, sites=2, z_sites=None):
    """Plain cells (n = 0): the output pins (Z_N `sites` right of the pads, Z `z_sites`, else as
    many); SFB cells: the followers left of the core, fed from those spots."""
    if n:
        from . import sfb
        x, y = d_point(p, sites)
        xu = d_point(p, z_sites or sites)[0]
        landing, top = via_pad()[0], row.cell_h()
        for xx, yy in ((x, y), (xu, top - y)):   # no notch to the load's strip
            c.box("Metal1", xx, yy - landing // 2, p["drain"][0], yy + landing - landing // 2)
        sfb.draw_left(c, n, (x, y), p["band"], upper_x=None if xu == x else xu)
    else:
        output_pins(c, p, sites=sites, z_sites=z_sites)


def output_pins(c, p, names=("Z", "Z_N"), sites=1, z_sites=None):
    """Z_N on the lower drain line, Z on its mirror: Metal2 pins `sites` (Z: `z_sites`, else as
    many) right of the pads, each Via1's landing long along the line."""
    site, top = row.site_w(), row.cell_h()
    grid = round(p["pads"][0][0] / site) * site
    dy = p["drain"][1]
    z, z_n = names
    landing, _ = via_pad()
    for net, y, k in ((z_n, line_via_y(dy), sites), (z, top - line_via_y(dy), z_sites or sites)):
        ox = grid + k * site
        via1(c, ox, y, along_x=True)
        c.box("Metal1", ox, y - landing // 2, p["drain"][0], y + landing - landing // 2)   # no notch to the load's strip
        pin_stub(c, net, ox, y, ox)
    return grid + sites * site


def cross_up(c, pad, x, upper):
    """Join a lower-half gate pad to a point `upper` = (x_u, y_u) of the upper half through a GatPoly
    jumper at x under the VDD rail: Metal1 from the pad across (M1.b under the jumper contacts'
    row) to x, then up onto the jumper's lower contact, a Via1 on its upper contact and
    Metal2 up to y_u, Via1 there (at x; `upper` None: the caller's)."""
    from .frame import jumper_y
    lo, hi = jumper_y()
    px, py = pad
    h = R.M1_a // 2
    bar = lo - gate_pad() // 2 - R.M1_b - h    # as high as M1.b under the row of jumper contacts
    # the riser on the contact's left edge: M1.b from whatever lies right of x below the contacts
    c.box("Metal1", min(px, x), bar - h, x - gate_pad() // 2 + R.M1_a, bar + R.M1_a - h)
    c.box("Metal1", x - gate_pad() // 2, bar - h, x - gate_pad() // 2 + R.M1_a, lo)
    poly_jumper(c, x)
    via1(c, x, hi, alone=True)
    if upper is not None:
        m2_towards(c, x, hi, upper[1])
        via1(c, x, upper[1], along_x=True)


def cross_down(c, pad, x, lower):
    """The mirror image of cross_up: an upper-half gate pad to a point `lower` (x, y) of the lower
    half, Metal1 from the pad across at its own height to x, down onto the jumper's upper
    contact, Via1 on the lower contact and Metal2 down to y (Via1 there)."""
    from .frame import jumper_y
    lo, hi = jumper_y()
    px, py = pad
    h, g = R.M1_a // 2, gate_pad() // 2
    c.box("Metal1", min(px, x), py - h, max(px, x) + h, py + R.M1_a - h)
    c.box("Metal1", x - g, hi, x + g, py + R.M1_a - h)   # the contact's width up to the bar: no notch
    poly_jumper(c, x)
    via1(c, x, lo, alone=True)
    m2_towards(c, x, lo, lower[1])
    via1(c, x, lower[1], along_x=True)


def line_via_y(y):
    """Where a Via1 sits on the lower drain line centred on y: its landing (along the line) flush
    with the line's top edge, so that a wire above keeps M1.b from the line, not from the landing."""
    landing, _ = via_pad()
    return y - (landing - R.M1_a) // 2


def cross_pair(c, g0, g1, u0, u1, grid):
    """Each row's inner pad on its outer pad's net (a Metal2 line on the pads' grid line between
    them): the XOR2's X2 branch crossed, the fault flow/faults.py draws."""
    for (x, y), (_, y2) in ((g0, g1), (u0, u1)):
        via1(c, x, y2)
        m2_line(c, grid, y, grid, y2)


def jog(c, x, y, x2, via=True):
    """A gate pad at (x, y) out to (x2, y) in Metal1, a Via1 there (via: a pin a site over)."""
    c.box("Metal1", min(x, x2), y - R.M1_a // 2, max(x, x2), y + R.M1_a - R.M1_a // 2)
    if via:
        via1(c, x2, y)


def mirrored(p):
    """The four data pads: lower g0, lower g1, upper g0, upper g1."""
    top = row.cell_h()
    (x0, y0), (x1, y1) = p["pads"]
    return (x0, y0), (x1, y1), (x0, top - y0), (x1, top - y1)


def m2_m3_route(c, pad_a, x_mid, pad_b, track_a, track_b, net, over=False):
    """Join two pads at one x: Metal2 from each pad to its Metal3 track, across to x_mid,
    and a line at x_mid between the tracks: Metal2, the pin; or (over=True) Metal4 over
    whatever Metal2 lies below, the pin then on the first pad's Metal2."""
    pitch = row.metal3_pitch()
    ya, yb = track_a * pitch, track_b * pitch
    for (x, y), yt in ((pad_a, ya), (pad_b, yb)):
        m2_line(c, x, y, x, yt)
        via2(c, x, yt)
        m3_line(c, x, x_mid, yt)
        if not over:
            via2(c, x_mid, yt)
    if not over:
        stub(c, net, x_mid, ya, yb, x_mid)
        return
    r, h = R.V1_a // 2 + R.Vn_c1, R.Mn_a // 2
    for y in (ya, yb):
        c.centred("Via3", x_mid, y, R.Vn_a, R.Vn_a)
    c.box("Metal4", x_mid - h, min(ya, yb) - r, x_mid + R.Mn_a - h, max(ya, yb) + r)
    x, y = pad_a
    stub(c, net, x, y, ya, round(x / row.site_w()) * row.site_w())
