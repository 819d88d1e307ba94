"""Source-follower outputs (SFB) for any core.

Lower half (the upper is its mirror image, Z_N -> Z, D -> D_N):
- the follower tails: a row of N fingers lying in the bottom band under the lower load
  well, sources straight into the VSS rail, gates contacted on the VBN track (Via1 + Via2);
- the followers: one upright column in the right zone, its VDD strip on the VDD rail:
      Z_N | follower (gate D) | VDD | follower (gate D_N) | Z
- the core drain D rises on Metal2 to a Metal3 wire that crosses to the follower gate;
- the outputs: the tail row's Z_N strips joined on Metal2, which rises to the follower's
  Z_N strip and is the Z_N pin.
"""
import klayout.db as db

from .. import row
from ..canvas import Canvas
from ..mosrow import gate_pad, m2_towards, track_reach
from ..pins import D, D_N, G, G_N, VBN, VSS
from ..primitives import sfb_pair
from ..primitives.sfb_pair import DRIVES
from ..rules import R, snap_up, um
from ..sizing_data import device
from .frame import Column, island_w, m2_island, m2_line, m3_wire, metal5_wire, riser, stub, via1, via2

Z, Z_N = "Z", "Z_N"
D_TRACK = 5   # Metal3 track of the D wire (tech LEF pitch): two pitches from VBN and VBP, mirrored for D_N
FEED_TRACK = 6   # and of the two-level cells' (their X1 wire runs on D_TRACK)


def units_of(n, units=None):
    """Tail units per follower at drive n: `units`, or sizing's for drive n (gamma_I = 1 / units).
    Raises ValueError on a drive that is not one of DRIVES or fewer than one unit."""
    from ..sizing_data import follower_units
    if n not in DRIVES:
        raise ValueError(f"SFB drive {n}: drives are {DRIVES}")
    m = follower_units(n) if units is None else units
    if not isinstance(m, int) or m < 1:
        raise ValueError(f"units={m!r}: a follower's tail needs a whole number of tail units, at least one")
    return m


def follower_column():
    """The SFB pair primitive's followers, turned upright: gates on the core's drains."""
    wf, lf = device("sfb_follower")
    seg = sfb_pair.followers(sfb_pair.SfbPair(wf, lf, 0, 0))
    return Column("nmos", [seg.renamed({G: D, G_N: D_N, D: Z_N, D_N: Z})])


def right_zone_width(load_right):
    """The least cell width (nm, before rounding to sites) at which the follower column, placed by
    draw() at width // 2 + load_right + NW.d, keeps its Activ, GatPoly, gates and Metal1 inside
    the side keep-outs of the cell's right edge."""
    wf, _ = device("sfb_follower")
    c = follower_column().place(round(wf * 1e9), 1, row.row_h()).canvas()     # its left at x = 0
    keep = row.side_keepouts()
    reach = max(c.regions["Activ"].bbox().right + keep["N+ Activ"][0],
                c.regions["GatPoly"].bbox().right + keep["GatPoly"][0],
                (c.regions["Activ"] & c.regions["GatPoly"]).bbox().right + keep["NMOS gate"][0],
                c.regions["Metal1"].bbox().right + keep["Metal1 (not rails)"][0])
    return 2 * (load_right + R.NW_d + reach)


def _load_right():
    from .core import load_role, well_width
    return well_width(load_role(1)) // 2


def draw(c, width, n, d_wire, band):
    """Add the SFB outputs at drive n to a cell `width` wide. d_wire: (x, y) of a Metal2
    point on the core's lower drain D; band: the band row (core.half_tail) whose Z_N strips
    (the follower tails', each with its Via1) a Metal2 line joins."""
    from .core import band_strips, clear_of_pads
    heads = band_strips(band, Z_N)
    if n not in DRIVES:
        raise ValueError(f"SFB drive {n}: drives are {DRIVES}")
    top, mid = row.cell_h(), row.row_h()
    wf, _ = device("sfb_follower")
    col_left = width // 2 + _load_right() + R.NW_d
    col = follower_column().place(col_left + round(wf * 1e9), 1, mid)
    fpads = [col.pad(k, -1, sign * _pad_shift(col)) for k, sign in ((0, -1), (1, 1))]
    c.add(col.canvas())
    lower = Canvas()
    zx, zy = col.strip_xy(0)
    x_out = clear_of_pads(band, zx)  # the first site line right of the strip centre clear of the VBN pads
    # Z_N: the follower tails' strips joined on Metal2, which rises to the follower's Z_N
    # strip: the pin
    jy = heads[0][1]
    xs = [x for x, _ in heads] + [x_out]
    m2_line(lower, min(xs), jy, max(xs), jy)
    lower.box("Metal1", zx, zy - R.M1_a // 2, x_out, zy + R.M1_a - R.M1_a // 2)   # the strip out to the site line
    via1(lower, x_out, zy)
    stub(lower, Z_N, x_out, jy + track_reach() - R.Mn_a // 2, zy)   # from the joining line's bottom edge
    # D: up on Metal2, across on Metal3, down on Metal2 to the follower gate (its pad M1.e under
    # the rail, the Metal2 then clear of the VDD supply band)
    fx, fy = fpads[0]
    y3 = D_TRACK * row.metal3_pitch()
    m2_line(lower, d_wire[0], d_wire[1], d_wire[0], y3, centred=True)
    via2(lower, d_wire[0], y3)
    lower.box("Metal3", d_wire[0] - R.V1_a // 2 - R.Vn_c1, y3 - R.Mn_a // 2,
              fx + R.V1_a // 2 + R.Vn_c1, y3 + R.Mn_a - R.Mn_a // 2)
    via2(lower, fx, y3)
    m2_towards(lower, fx, fy, y3)
    via1(lower, fx, fy)
    c.add(lower)
    c.add(lower.transformed(db.Trans(db.Trans.M0, 0, top), {Z_N: Z}))


def _pad_shift(col):
    """How far a follower's gate pad moves away from the VDD rail: M1.e clear of the rail."""
    x1, x2, _ = col.row.gates[0]
    gate_y = (col.trans * db.Point((x1 + x2) // 2, 0)).y
    limit = row.row_h() - row.rail_w() // 2 - R.M1_e - gate_pad() // 2
    return max(0, gate_y - limit)


def row_lift(r):
    """Lift of a tail row in the bottom band: its strips' Metal1 M1.e clear of the VSS
    rail, its Activ and its gates clear of the VSS-edge keep-outs."""
    keep = row.vss_keepouts()
    m1_bottom = min(b.bottom for _, _, b in r.strips)
    channel = (r.canvas.regions["Activ"] & r.canvas.regions["GatPoly"]).bbox()
    return max(row.rail_w() // 2 + R.M1_e - m1_bottom, keep["N+ Activ"][0] - r.active.bottom,
               keep["NMOS gate"][0] - channel.bottom)


def draw_left(c, n, d_point, band, names=(Z, Z_N), upper_x=None):
    """SFB outputs for a core moved right of them (the two-level cells): the follower column
    at the left edge, its pads towards the edge; the follower tails, in the band row of the
    core's half tail (band: that row, twolevel.half_tail), their Z_N strips joined on a Metal3
    wire at strip height that runs to the Z_N pin beside the follower column. d_point: a Via1
    spot on the core's lower drain line D; its mirror image on the upper drain line D_N, or
    (upper_x) the point at that x there, its own feed line."""
    from .core import band_strips
    if n not in DRIVES:
        raise ValueError(f"SFB drive {n}: drives are {DRIVES}")
    top, mid = row.cell_h(), row.row_h()
    wf, _ = device("sfb_follower")
    col = follower_column().place(row.side_keepouts()["N+ Activ"][0] + round(wf * 1e9), 1, mid)
    fpads = [col.pad(k, -1, sign * _pad_shift(col)) for k, sign in ((0, -1), (1, 1))]
    c.add(col.canvas())
    lower = Canvas()
    fx, fy = fpads[0]
    # D: Via1 on the drain line, up to its Metal3 track, across, down to the follower gate
    y3 = FEED_TRACK * row.metal3_pitch()
    feed = _feed(d_point, (fx, fy), y3)
    # the follower tails' Z_N strips (each with its Via1) up to Metal3
    zs = band_strips(band, Z_N)
    floor = max(b for _, b, _ in row.supply_bands("Metal2") if b < mid)   # the VSS rail's supply band
    for x, y in zs:
        lower.centred("Metal2", x, max(y, floor + island_w() // 2), _island_w(), island_w())
    # Z_N: a Metal3 wire at strip height to the pin, which rises to the follower's Z_N strip
    zx, zy = col.strip_xy(0)
    x_pin = fx + gate_pad() // 2 + R.M1_b + _landing()[0] // 2
    near = [x for x, _ in zs if abs(x - x_pin) < R.Vn_a + R.Vn_b]
    x_pin = near[0] if near else x_pin     # a strip under the pin's spot: the pin rises from it
    jy = zs[0][1]
    m3_wire(lower, x_pin, max(x for x, _ in zs), jy)
    for x, y in zs:
        via2(lower, x, y)
    via1(lower, x_pin, zy)
    # the Z_N line from the band up to the follower's strip; its pin: the part below the
    # follower feed's Metal2, widened over the nearest Metal2 track (row.metal2_pitch)
    h, grid_x = R.Mn_a // 2, round(x_pin / row.metal2_pitch()) * row.metal2_pitch()
    lower.box("Metal2", x_pin - h, floor, x_pin + R.Mn_a - h, zy + track_reach())
    lower.centred("Metal2", x_pin, max(jy, floor + R.Mn_a // 2), R.Vn_a + 2 * R.Vn_c1, R.Mn_a)   # the Via2's ends
    pin = db.Box(min(grid_x, x_pin) - h, floor, max(grid_x, x_pin) + R.Mn_a - h, y3 - track_reach() - R.Mn_b)
    lower.box("Metal2", pin.left, pin.bottom, pin.right, pin.top)
    lower.pin("Metal2", names[1], pin)
    mirror = db.Trans(db.Trans.M0, 0, top)
    c.add(lower)
    c.add(feed)
    c.add(lower.transformed(mirror, {names[1]: names[0]}))
    upper = feed if upper_x is None else _feed((upper_x, d_point[1]), (fx, fy), y3)
    c.add(upper.transformed(mirror))


def _feed(d_point, pad, y3):
    """D: Via1 on the drain line at d_point, up to its track y3, across on Metal5 (two levels
    over the VBP track next to it: the core's output swings fully), down to the follower gate's
    pad (lower half; the upper is its mirror image)."""
    (dx, dy), (fx, fy) = d_point, pad
    f = Canvas()
    via1(f, dx, dy, along_x=True)
    m2_line(f, dx, dy, dx, y3, centred=True)
    metal5_wire(f, dx, fx, y3)
    m2_line(f, fx, y3, fx, fy)
    via1(f, fx, fy)
    return f


def _landing():
    from ..mosrow import via_pad
    return via_pad()


def place_tail_row(c, r, dx, dy, drain_via=True, shift=0, up=None):
    """The tail row moved (dx, dy): VBN pads on the track, each `shift` along its gate (a
    stack's comb) from the gate's centre; the pads of the gates in `up` (None: all) rise to
    the VBN Metal3 track (Via1, island, Via2), a Metal1 bar joins the others to them. VSS
    strips into the rail, Via1 on the drain strips (drain_via: all, none, or a set of nets)."""
    y_vbn = row.bias_track_y(VBN)
    up = range(len(r.gates)) if up is None else up
    for k in range(len(r.gates)):
        r.gate_pad(k, 1, y_vbn - dy, shift=shift)
    c.add(r.canvas.moved(dx, dy))
    xs = [(x1 + x2) // 2 + dx + shift for x1, x2, _ in r.gates]
    for k in up:
        via1(c, xs[k], y_vbn)
        m2_island(c, xs[k], y_vbn)
        via2(c, xs[k], y_vbn)
    if len(up) < len(xs):
        half = gate_pad() // 2
        c.box("Metal1", min(xs) - half, y_vbn - half, max(xs) + half, y_vbn + half)
    for sx, net, box in r.strips:
        x, y = sx + dx, box.center().y + dy
        if net == VSS:
            riser(c, x, 0, y)
        elif drain_via is True or (drain_via and net in drain_via):
            via1(c, x, y, alone=True)


def _island_w():
    """A level Metal2 island of a Via1 under a Via2: Mn.d in area at the via's end enclosure."""
    h = R.V1_a + 2 * R.Vn_c1
    return max(h, snap_up(-(-int(round(um("Mn_d") * 1e6)) // h)))
