"""stscl_to_cmos: STSCL -> CMOS converter. Y = A, full swing, to drive a kit cell input.

Circuit (cdl/cells/stscl_to_cmos.cdl): a differential pair MA / MA_N (gates A, A_N) on the
2x the cell tail (four tail units, gates VBN) into PMOS diodes MP1
(X1) and MP2 (X2); mirrors MP1O (X1 -> W) and MP2O (X2 -> YB); an NMOS mirror MNW (diode
on W) / MNY (W -> YB); three inverters YB -> Y1 -> Y2 -> Y: MIP1 / MIN1 long-L and small on the
slow node YB (little crowbar current while the tail current swings it), MIP2 / MIN2 and MIP3 /
MIN3 short-L, so that Y's edge meets a kit input's max_transition. No bulk-drain load: all PMOS
sit in one VDD NWell (ntap under the VDD rail) that reaches the right edge with the kit
filler's profile; VBP is a pin only (no device uses it), on its lower track alone: one piece.

Lower half, left to right (the upper is its mirror image, A -> A_N, X1 -> X2, W -> YB):
  column  S | MA (A) | X1;  in the band under it, as the core's: [S] unit [VSS] unit [S]
  in the well:  X1 | MP1 | VDD | MP1O | W      below the well, in the band right of the
  half tail:  VSS | MNW | W
The inverters (upper half only) sit right of them: the first as two rows along x (its 1 um gates
on one GatPoly line through one pad between the NMOS below the well and the PMOS in it, as a kit
inverter's), the two others as upright columns (inverter()).
Pins: A, A_N; Y; VBN, VBP; VDD, VSS.
"""
import klayout.db as db

from .. import kit_edges, row
from ..canvas import Canvas
from ..mosrow import FingerRow, Segment, gate_pad
from ..pins import VBN, VDD, VSS
from ..primitives import taps
from ..rules import R, RuleError, snap_up, um
from .core import vbn_join
from .frame import Column, cross_vdd, frame, m2_line, pin_stub, riser, stub, via1, well_psd_band

NAME = "stscl_to_cmos"
U = 1e-6
# device sizes, as the CDL states them (w per finger, l), metres; the tail: 2x the cell tail,
# TAIL_UNITS tail units per half (fewer leave Y high at ff 125 C 0.7 V: the mirrors' leakage)
TAIL_UNITS = 2
PAIR = (0.5 * U, 0.5 * U)
P_MIRROR = (1.0 * U, 0.13 * U)
N_MIRROR = (0.3 * U, 1.0 * U)
INV_P, INV_N = (0.3 * U, 0.13 * U), (0.15 * U, 0.13 * U)      # the second and third inverters
SLOW_P, SLOW_N = (0.3 * U, 1.0 * U), (0.15 * U, 1.0 * U)       # the first, on YB
S, X1, W = "S", "X1", "W"


def hline(c, x1, x2, y):
    """A minimum-width horizontal Metal1 line from x1 to x2 at y."""
    c.box("Metal1", min(x1, x2), y - R.M1_a // 2, max(x1, x2), y + R.M1_a - R.M1_a // 2)


def well_bottom():
    """The VDD well's lower edge, the kit filler's (its upper edge is the mirror image)."""
    return kit_edges.fill_nwell_rows()[0]


def vdd_zone(c, x1, x2, cuts=()):
    """The VDD NWell from x1 to the right edge x2 (the kit filler's profile), its ntap under the
    VDD rail, and the kit filler's pSD band over it (row.well_psd()), past the edge as the kit's.
    cuts: x of GatPoly jumpers under the rail: the ntap stops Gat.d short of each (no gate)."""
    c.box("NWell", x1, well_bottom(), x2, row.cell_h() - well_bottom())
    well_psd_band(c, x1, x2)
    h, y = taps.activ_height(), row.row_h()
    left, right = x1 + R.NW_e, x2 - R.NW_e
    tap = db.Region(db.Box(left, y - h // 2, right, y + h - h // 2))
    gap = R.Gat_a // 2 + R.Gat_d
    for x in cuts:
        tap -= db.Region(db.Box(x - gap, y - h, x + gap, y + h))
    shortest = max(R.Act_a, snap_up(-(-int(round(um("Act_d") * 1e6)) // h)))   # Act.a, Act.d
    tap = db.Region([p for p in tap.each() if p.bbox().width() >= shortest])
    c.region("Activ", tap)
    n, pitch = taps.contacts(right - left), R.Cnt_a + R.Cnt_b
    first = (left + right) // 2 - (n - 1) * pitch // 2
    inside = tap.sized(-R.Cnt_c)
    for k in range(n):
        cont = db.Box(first + k * pitch - R.Cnt_a // 2, y - R.Cnt_a // 2, first + k * pitch + R.Cnt_a - R.Cnt_a // 2,
                      y + R.Cnt_a - R.Cnt_a // 2)
        if (db.Region(cont) - inside).is_empty():
            c.box("Cont", cont.left, cont.bottom, cont.right, cont.top)


def edge_bridge(c, half, well_left):
    """The VDD well comes nearer than row.vdd_well_margin() to the left edge: it reaches that
    edge (docs/row-architecture.md, 'Edges beside fillers') in a band across the VDD rail line,
    NW.d clear of the column's N+ Activ below it and of its mirror image above, so that a
    neighbour's well there (a kit filler's has no tie) overlaps it and is one well with it."""
    if well_left >= row.vdd_well_margin():
        return
    col = half.regions["Activ"] & db.Region(db.Box(0, 0, well_left, row.row_h()))
    bottom = col.bbox().top + R.NW_d
    top = row.cell_h() - bottom
    lo, hi = row.vdd_well_edge_band()
    if not (bottom < row.row_h() < top and top - bottom >= R.NW_a and bottom < hi and top > row.cell_h() - hi):
        raise RuleError("NW.a", f"no room for the VDD well's edge band ({bottom}..{top} nm)")
    c.box("NWell", 0, bottom, well_left, top)


def psd(c, act, across, along):
    """P+ select around a PMOS Activ: `across` on the x sides, `along` on the y sides."""
    c.box("pSD", act.left - across, act.bottom - along, act.right + across, act.top + along)


def inverter(right, gate, out):
    """A CMOS inverter in the lower half, two upright rows: the NMOS below the VDD well
    (NW.d), the PMOS in it (NW.c); Activ right edges at x=right; gate pads to the left,
    joined in Metal1; drains joined in Metal1. Returns (canvas, the NMOS gate pad on the gate
    riser, a point on the drain riser between the devices)."""
    c = Canvas()
    n = Column("nmos", [Segment(*INV_N, [gate], [VSS, out])])
    p = Column("pmos", [Segment(*INV_P, [gate], [out, VDD])])
    for col, k, edge in ((n, 1, well_bottom() - R.NW_d), (p, 0, well_bottom() + R.NW_c)):
        col.place(right, 0, 0)
        act = col.canvas().regions["Activ"].bbox()
        col.place(right, 0, edge - (act.top if k else act.bottom))
    (nx, ny), (px, py) = n.pad(0, -1), p.pad(0, -1)
    c.add(n.canvas())
    c.add(p.canvas())
    psd(c, p.canvas().regions["Activ"].bbox(), R.pSD_i, R.pSD_c)
    gx = min(nx, px)
    riser(c, gx, ny, py)
    (vx, vy), (ox, oy) = n.strip_xy(0), n.strip_xy(1)
    riser(c, vx, 0, vy)
    (qx, qy), (dx, dy) = p.strip_xy(1), p.strip_xy(0)
    riser(c, qx, qy, row.row_h())
    riser(c, ox, oy, dy)
    return c, (gx, ny), (ox, (oy + dy) // 2)


def half_column(gate_net, x1_y):
    """The switch, upright: [S] MA [X1], its X1 strip at height x1_y or higher: clear of the
    half tail in the band under it (core.above_tail)."""
    from .core import above_tail
    wd = round(PAIR[0] * 1e9)
    right = row.side_keepouts()["N+ Activ"][0] + wd
    col = Column("nmos", [Segment(*PAIR, [gate_net], [S, X1])]).place(right, 1, x1_y)
    lift = above_tail() - col.canvas().regions["Activ"].bbox().bottom
    return col.place(right, 1, x1_y + max(0, lift))


def lower_half():
    """Everything of the lower half that the upper repeats as its mirror image."""
    from .core import half_tail
    c = Canvas()
    # the PMOS mirror row in the well, NW.c inside its left edge (NW.d right of the column)
    pm = FingerRow("pmos", [Segment(*P_MIRROR, [X1, X1], [X1, VDD, W])])
    probe = half_column("A", 0)
    col_right = probe.canvas().regions["Activ"].bbox().right
    well_left = col_right + R.NW_d
    pdx = well_left + R.NW_c - pm.active.left
    pdy = well_bottom() + R.NW_c - pm.active.bottom
    (x1s, _, _), (vds, _, _), (ws, _, _) = pm.strips
    # one gate pad below MP1, moved toward the X1 strip (off the VDD strip); MP1O's gate
    # joins it in GatPoly under the Activ, clear of the W riser
    pad_y = pm.pad_y(-1)
    shift = x1s + gate_pad() // 2 - sum(pm.gates[0][:2]) // 2
    pad = pm.gate_pad(0, -1, pad_y, shift)
    (a, _, _), (_, b, _) = pm.gates
    pm.canvas.box("GatPoly", a, pad_y - R.Gat_a // 2, b, pad_y + R.Gat_a - R.Gat_a // 2)
    pm.canvas.box("GatPoly", pm.gates[1][0], pad_y, b, pm.active.bottom)
    c.add(pm.canvas.moved(pdx, pdy))
    psd(c, pm.active.moved(pdx, pdy), R.pSD_c, R.pSD_i)
    bar_y = pad_y + pdy
    hline(c, x1s + pdx, pad[0] + pdx, bar_y)                       # the diode: gate on the X1 strip
    riser(c, x1s + pdx, bar_y, pdy + pm.active.center().y)
    riser(c, vds + pdx, pdy + pm.active.center().y, row.row_h())   # source up to the rail
    # the switch column, its X1 strip on the bar's line; half the tail (one tail unit) in the
    # band under it, its S strip under the column's
    col = half_column("A", bar_y)
    pts = dict(gate=col.pad(0, +1))
    via1(c, *pts["gate"])
    c.add(col.canvas())
    (s_x, s_y), (x1x, x1y) = col.strip_xy(0), col.strip_xy(1)
    (_, ty), pts["vbn"], (band, bx, _, _) = half_tail(c, s_x, units=TAIL_UNITS)
    riser(c, s_x, ty, s_y)
    via1(c, s_x, s_y)
    pts["s"] = (s_x, s_y)
    hline(c, x1x, x1s + pdx, x1y)                                  # MA drain to X1
    # the NMOS mirror device MNW in the band right of the half tail (Act.b); its gate pad
    # above it joins its drain and the mirror row's W strip on one Metal1 line
    from .sfb import row_lift
    nm = FingerRow("nmos", [Segment(*N_MIRROR, [W], [VSS, W])])
    ndx = band.active.right + bx + R.Act_b - nm.active.left
    ndy = row_lift(nm)
    npad = nm.pad_y(1)
    gx, gy = nm.gate_pad(0, 1, npad)
    c.add(nm.canvas.moved(ndx, ndy))
    nvx, nwx = nm.strips[0][0] + ndx, nm.strips[1][0] + ndx
    riser(c, nvx, 0, ndy + nm.active.center().y)                    # VSS of MNW
    # W: MNW's drain and the mirror row's W strip on a line M1.b over MNW's gate pad (its
    # mirror image: YB, MNY's drain, which passes over MNY's gate pad, W)
    w_y = max(gy + ndy, row.bias_track_y(VBN)) + gate_pad() // 2 + R.M1_b + R.M1_a // 2   # over the VBN pads' bar too
    riser(c, nwx, ndy + nm.active.center().y, w_y)
    riser(c, ws + pdx, w_y, pdy + pm.active.center().y)
    hline(c, ws + pdx - R.M1_a // 2, nwx + R.M1_a // 2, w_y)
    pts.update(w_pad=(gx + ndx, gy + ndy), w_x=ws + pdx, w_drain=nwx, w_y=w_y,
               right=max(pm.active.right + pdx, nm.active.right + ndx),
               well_left=well_left, psd_right=pm.active.right + pdx + R.pSD_c)
    via1(c, gx + ndx, gy + ndy)
    return c, pts


def slow_inverter(lower):
    """The first inverter (YB -> Y1) right of the mirrors, in the lower half's coordinates (drawn
    mirrored into the upper half): an NMOS row below the VDD well (NW.d) and a PMOS row in it
    (NW.c), their gates centred on one x and joined through one contact pad between the rows
    (each row's own pad rules: Cnt.e from its Activ, M1.b from its strips). The NMOS strips sit
    M1.b under the YB line (lower["w_y"]), which runs straight into the pad. Sources: VSS strip
    to the VSS rail, VDD strip to the VDD rail (left strips); drains (right strips) on one riser.
    Returns (canvas, the pad centre, the drain riser's x)."""
    c = Canvas()
    n = FingerRow("nmos", [Segment(*SLOW_N, ["YB"], [VSS, "Y1"])])
    p = FingerRow("pmos", [Segment(*SLOW_P, ["YB"], [VDD, "Y1"])])
    line_bottom = lower["w_y"] - R.M1_a // 2
    ndy = min(well_bottom() - R.NW_d - n.active.top,
              line_bottom - R.M1_b - max(b.top for _, _, b in n.strips))
    pad_y = n.pad_y(1) + ndy
    pdy = max(well_bottom() + R.NW_c - p.active.bottom, pad_y - p.pad_y(-1))
    centre = lambda r: sum(r.gates[0][:2]) // 2
    # the NMOS's left strip at x0: Act.b right of the mirrors' Activ, M1.b right of their W risers
    x0 = max(lower["right"] + R.Act_b - n.active.left,
             max(lower["w_x"], lower["w_drain"]) + R.M1_a // 2 + R.M1_b + R.M1_a // 2)
    pdx = x0 + centre(n) - centre(p)
    gx, _ = n.gate_pad(0, 1, pad_y - ndy)
    p.gate_pad(0, -1, pad_y - pdy)
    c.add(n.canvas.moved(x0, ndy))
    c.add(p.canvas.moved(pdx, pdy))
    pact = p.active.moved(pdx, pdy)
    psd(c, pact, R.pSD_c, R.pSD_i)
    (vs, _, nvb), (nd, _, ndb) = n.strips
    (ps, _, pvb), (pd, _, pdb) = p.strips
    riser(c, vs + x0, 0, ndy + nvb.center().y)                           # VSS
    riser(c, ps + pdx, pdy + pvb.center().y, row.row_h())               # VDD
    dx = (nd + x0 + pd + pdx) // 2
    riser(c, dx, ndy + ndb.center().y, pdy + pdb.center().y)            # Y1
    return c, (gx + x0, pad_y), dx


def _right_of(c, inv):
    """`right` (inverter()'s Activ right edge) that puts the column inverter inv (drawn at
    right = 0) right of canvas c: M1.b between Metal1, Gat.d from c's Activ to its GatPoly,
    Act.b between Activ."""
    lim = lambda a, b, gap: c.regions[a].bbox().right + gap - inv.regions[b].bbox().left
    return max(lim("Metal1", "Metal1", R.M1_b), lim("Activ", "GatPoly", R.Gat_d), lim("GatPoly", "Activ", R.Gat_d),
               lim("Activ", "Activ", R.Act_b), lim("GatPoly", "GatPoly", R.Gat_b))


def output_stage(lower):
    """The three inverters YB -> Y1 -> Y2 -> Y in the lower half's coordinates (to be mirrored),
    left to right. Returns (canvas, the right edge of their Activ, Y's drain point)."""
    c, (gx1, gy1), d1 = slow_inverter(lower)
    hline(c, lower["w_x"], gx1, lower["w_y"])                            # YB from the mirrors to the pad
    for gate, out in (("Y1", "Y2"), ("Y2", "Y")):
        inv = inverter(0, gate, out)[0]
        right = _right_of(c, inv)
        inv, (gx, _), (ox, oy) = inverter(right, gate, out)
        c.add(inv)
        hline(c, d1, gx, gy1)                                              # the previous drain to this gate riser
        d1, gy1 = ox, oy
    return c, right, (ox, oy)


def width():
    lower = lower_half()[1]
    _, right, _ = output_stage(lower)
    need = max(right + row.side_keepouts()["N+ Activ"][0], right + R.NW_c)
    return row.site_w() * -(-need // row.site_w())


def draw():
    w, top, site = width(), row.cell_h(), row.site_w()
    c = frame(w, single=("VBP",))   # no device on VBP: its pin on one track, one piece
    half, pts = lower_half()
    mirror = db.Trans(db.Trans.M0, 0, top)
    c.add(half)
    c.add(half.transformed(mirror))
    edge_bridge(c, half, pts["well_left"])
    # S joins the halves, W crosses to MNY's gate: Metal2 and a GatPoly jumper under the VDD
    # rail's supply band; VBN's tracks join where a line and its jumper find room (the half
    # tails' VBN pads are on the bias tracks); the well's ntap stops short of each jumper
    for key in ("s", "w_pad"):
        x, y = pts[key]
        cross_vdd(c, x, y, top - y)
    # the W diode (lower half only): MNW's gate pad up to the W line (in the upper half MNY's
    # gate is W, on the Metal2 line)
    riser(c, pts["w_pad"][0], pts["w_pad"][1], pts["w_y"])
    # the inverters in the upper half, the first's gate on YB; their pSD one with the mirror row's
    inv, _, (ox, oy) = output_stage(pts)
    c.add(inv.transformed(mirror))
    p = inv.regions["pSD"].bbox()
    c.box("pSD", pts["psd_right"], top - p.bottom, p.right, top - p.top)
    # pins: A, A_N on the switch gates' Metal2 as the buffer's, Y on the inverter's drains
    gx_a, gy_a = pts["gate"]
    grid = round(gx_a / site) * site
    for net, y in (("A", gy_a), ("A_N", top - gy_a)):
        pin_stub(c, net, gx_a, y, grid)
    yy = top - oy
    via1(c, ox, yy)
    pin_stub(c, "Y", ox, yy, round(ox / site) * site)
    x_vbn = vbn_join(c, w, pts["vbn"][1], pts["vbn"][0], wells=True)
    vdd_zone(c, pts["well_left"], w, cuts=(pts["s"][0], pts["w_pad"][0], x_vbn))
    return c, {}
