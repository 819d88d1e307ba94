"""Bulk-drain PMOS load pair: each load in its own NWell, its bulk tied to its drain.

Drawn about the VDD line (y = 0, the cell's middle rail): the D load below it, the
D_N load its mirror image above, the two wells NW.b1 apart. In each well, from the
rail outwards: the P+ device (kit pmos), then our ntap, tied in Metal1 to the drain
strip. The two gates are one GatPoly line across the rail gap; its contact sits in the
gap above the rail, clear of the rail by M1.e, and rises through Via1 and Via2 to the
VBP pin on Metal3, on the rail's centre line.
Pins: VDD (Metal1 bar), D / D_N (drain strips, Metal1), VBP (Metal3).
"""
from dataclasses import dataclass

import klayout.db as db

from .. import kitdev
from ..canvas import Canvas
from ..mosrow import gate_pad, m2_towards, riser, via1
from ..pins import D, D_N, VBP, VDD
from ..row import load_well_gap, rail_w
from ..rules import R
from .taps import activ_height, min_length


@dataclass
class LoadPair:
    w: float      # load width, m
    l: float      # load length, m

    def check(self):
        kitdev.check_device("pmos", self.w, self.l)


def tap_gap():
    """P+ device Activ to the ntap Activ: pSD.i around the gate, then pSD.d1 to N+."""
    return max(R.Act_b, R.Gat_c + R.Gat_d, R.pSD_i + R.pSD_d1)


def _one_load(p):
    """The D load, its Activ top towards the rail, in the kit's coordinates.
    Returns (canvas, well box, geometry dict)."""
    f = kitdev.fingers("pmos", p.w, p.l, 1)
    c = f.canvas
    act = c.regions["Activ"].bbox()
    drain_x, source_x = f.strips_x
    h = activ_height()
    # ntap below the drain strip (away from the rail), growing away from the gate
    tap = db.Box(drain_x + h // 2 - min_length(), act.bottom - tap_gap() - h, drain_x + h // 2, act.bottom - tap_gap())
    c.box("Activ", tap.left, tap.bottom, tap.right, tap.top)
    c.centred("Cont", tap.center().x, tap.center().y, R.Cnt_a, R.Cnt_a)
    c.centred("Metal1", tap.center().x, tap.center().y, R.Cnt_a + 2 * R.M1_c1, R.Cnt_a + 2 * R.M1_c1)
    riser(c, drain_x, tap.center().y, act.center().y)
    c.box("Metal1", tap.center().x - R.M1_a // 2, tap.center().y - R.M1_a // 2, drain_x, tap.center().y + R.M1_a // 2)
    well = db.Box(min(act.left - R.NW_c, tap.left - R.NW_e), tap.bottom - R.NW_e,
                  act.right + R.NW_c, act.top + R.NW_c)
    c.box("NWell", well.left, well.bottom, well.right, well.top)
    c.box("pSD", act.left - R.pSD_c, act.bottom - R.pSD_i, act.right + R.pSD_c, act.top + R.pSD_i)
    gate = f.gates_x[0]
    return c, well, dict(drain_x=drain_x, source_x=source_x, gate=gate, act=act)


def vbp_pad_y():
    """Centre of the VBP contact above the rail line: M1.e clear of the rail's Metal1."""
    return rail_w() // 2 + R.M1_e + gate_pad() // 2


def draw(p):
    p.check()
    load, well, g = _one_load(p)
    dy = -load_well_gap() // 2 - well.top   # the D well's top NW.b1/2 below the VDD line
    lower = load.moved(0, dy)
    upper = lower.transformed(db.Trans(db.Trans.M0), {D: D_N})
    c = Canvas()
    c.add(lower)
    c.add(upper)
    act_top = g["act"].top + dy
    span = c.bbox(("NWell",))
    half_rail = rail_w() // 2
    rail = db.Box(span.left, -half_rail, span.right, half_rail)
    c.box("Metal1", rail.left, rail.bottom, rail.right, rail.top)
    c.pin("Metal1", VDD, rail)
    # sources rise to the rail
    for sign in (1, -1):
        y = sign * (g["act"].center().y + dy)
        riser(c, g["source_x"], min(0, y), max(0, y))
    # drains: pins on their strips
    for net, sign in ((D, 1), (D_N, -1)):
        y1, y2 = sorted((sign * (g["act"].bottom + dy), sign * act_top))
        c.pin("Metal1", net, db.Box(g["drain_x"] - R.M1_a // 2, y1, g["drain_x"] + R.M1_a // 2, y2))
    # one gate line across the gap, a contact on it above and below the rail, each up (down) to
    # its row's VBP track on Metal3, clear of the rail's supply band (row.bias_track_y)
    x1, x2 = g["gate"]
    gx, side, pad_y = (x1 + x2) // 2, gate_pad(), vbp_pad_y()
    c.box("GatPoly", x1, act_top, x2, -act_top)
    track = vbp_track_y()
    for sign in (1, -1):
        c.centred("GatPoly", gx, sign * pad_y, side, side)
        c.centred("Cont", gx, sign * pad_y, R.Cnt_a, R.Cnt_a)
        c.centred("Metal1", gx, sign * pad_y, side, side)
        via1(c, gx, sign * pad_y)
        m2_towards(c, gx, sign * pad_y, sign * track)
        c.centred("Via2", gx, sign * track, R.Vn_a, R.Vn_a)
        vbp = db.Box(span.left, sign * track - R.Mn_a // 2, span.right, sign * track + R.Mn_a - R.Mn_a // 2)
        c.box("Metal3", vbp.left, vbp.bottom, vbp.right, vbp.top)
        c.pin("Metal3", VBP, vbp)
    return c


def vbp_track_y():
    """The VBP tracks' distance from the rail line: the row's (row.bias_track_y), mirrored above."""
    from ..row import bias_track_y, row_h
    return row_h() - bias_track_y(VBP)
