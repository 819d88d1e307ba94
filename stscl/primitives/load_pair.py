"""Bulk-drain PMOS load pair: each load in its own NWell, its bulk tied to its drain.

Drawn about the VDD line (y = 0, the cell's middle rail): the D load below it, the
D_N load its mirror image above, the two wells NW.b1 apart. In each well, from the
rail outwards: our ntap (tied in Metal1 to the drain strip), the P+ device (kit
pmos), the gate pad. Both gates join on a Metal2 line: VBP.
Pins: VDD (Metal1 bar), D / D_N (drains), VBP (Metal2).
"""
from dataclasses import dataclass

import klayout.db as db

from .. import kitdev
from ..canvas import Canvas
from ..mosrow import gate_pad, riser, via_pad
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


def tap_width():
    return min_length()


def _one_load(p):
    """The D load below the rail, in its own coordinates; returns (canvas, well box)."""
    f = kitdev.fingers("pmos", p.w, p.l, 1)
    c = f.canvas
    act = c.regions["Activ"].bbox()
    drain_x, source_x = f.strips_x
    h = activ_height()
    # ntap above the drain strip, its right edge on the strip's, growing away from the gate
    tap = db.Box(drain_x + h // 2 - tap_width(), act.top + tap_gap(), drain_x + h // 2, act.top + tap_gap() + h)
    c.box("Activ", tap.left, tap.bottom, tap.right, tap.top)
    c.centred("Cont", tap.center().x, tap.center().y, R.Cnt_a, R.Cnt_a)
    c.centred("Metal1", tap.center().x, tap.center().y, R.Cnt_a + 2 * R.M1_c1, R.Cnt_a + 2 * R.M1_c1)
    riser(c, drain_x, act.center().y, tap.center().y)
    c.box("Metal1", tap.center().x - R.M1_a // 2, tap.center().y - R.M1_a // 2, drain_x, tap.center().y + R.M1_a // 2)
    well = db.Box(min(act.left - R.NW_c, tap.left - R.NW_e), act.bottom - R.NW_c,
                  act.right + R.NW_c, tap.top + R.NW_e)
    c.box("NWell", well.left, well.bottom, well.right, well.top)
    c.box("pSD", act.left - R.pSD_c, act.bottom - R.pSD_i, act.right + R.pSD_c, act.top + R.pSD_i)
    # gate pad below the device, Via1 up to the VBP line
    gx = (f.gates_x[0][0] + f.gates_x[0][1]) // 2
    side = gate_pad()
    pad_cy = act.bottom - R.Cnt_e - R.Cnt_a // 2
    c.box("GatPoly", f.gates_x[0][0], pad_cy, f.gates_x[0][1], act.bottom)
    c.centred("GatPoly", gx, pad_cy, side, side)
    c.centred("Cont", gx, pad_cy, R.Cnt_a, R.Cnt_a)
    c.centred("Metal1", gx, pad_cy, side, side)
    c.centred("Via1", gx, pad_cy, R.V1_a, R.V1_a)
    return c, well, (drain_x, source_x, gx, pad_cy, act)


def draw(p):
    p.check()
    load, well, (drain_x, source_x, gx, pad_cy, act) = _one_load(p)
    # place the D load so its well top sits NW.b1/2 below the VDD line
    dy = -load_well_gap() // 2 - well.top
    lower = load.moved(0, dy)
    upper = lower.transformed(db.Trans(db.Trans.M0), {D: D_N})
    c = Canvas()
    c.add(lower)
    c.add(upper)
    half_rail = rail_w() // 2
    span = c.bbox(("NWell",))
    # VDD bar: the middle rail; the source strips rise to it
    c.box("Metal1", span.left, -half_rail, span.right, half_rail)
    c.pin("Metal1", VDD, db.Box(span.left, -half_rail, span.right, half_rail))
    for sign in (1, -1):
        top = sign * (act.center().y + dy)
        riser(c, source_x, min(0, top), max(0, top))
    # drains: pins on their strips' Metal1
    for net, sign in ((D, 1), (D_N, -1)):
        y1, y2 = sorted((sign * (act.bottom + dy), sign * (act.top + dy)))
        c.pin("Metal1", net, db.Box(drain_x - R.M1_a // 2, y1, drain_x + R.M1_a // 2, y2))
    # VBP: Metal2 line joining the two gate vias
    _, pad_y = via_pad()
    y = pad_cy + dy
    line = db.Box(gx - R.Mn_a // 2, y - pad_y // 2, gx + R.Mn_a - R.Mn_a // 2, -y + pad_y // 2)
    c.box("Metal2", line.left, line.bottom, line.right, line.top)
    c.pin("Metal2", VBP, line)
    return c
