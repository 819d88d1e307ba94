"""A row of MOS fingers with its own routing: the shared base of every transistor primitive.

Drawing, bottom to top:
  Metal2 tracks of the source/drain nets   (one per net, pins on Metal2)
  Metal1 risers from each strip down to its net's track, Via1 at the track
  the kit's finger row (Activ, GatPoly, Cont, Metal1 over the strips)
  a gate pad on each gate (GatPoly + Cont + Metal1), above the Activ
  Metal1 risers from each pad up to its net's track
  Metal2 tracks of the gate nets
Consecutive segments share their boundary strip, so a row may mix gate lengths.
"""
import math
from dataclasses import dataclass

import klayout.db as db

from . import kitdev
from .canvas import Canvas
from .rules import R, snap_up
from .rules import um as R_um


@dataclass
class Segment:
    """Fingers of one kit device: gates[i] sits between strips[i] and strips[i+1]. With
    series > 1 each gate is a stack of that many gates in series over uncontacted Activ
    (kitdev.series_fingers), contacted on one pad through a GatPoly comb."""
    w: float          # finger width, m
    l: float          # gate length, m
    gates: list
    strips: list
    series: int = 1

    def __post_init__(self):
        if len(self.strips) != len(self.gates) + 1:
            raise ValueError("a segment has one more strip than gates")

    def renamed(self, nets):
        """The same fingers with nets renamed: a primitive's segment used inside a cell."""
        return Segment(self.w, self.l, [nets.get(n, n) for n in self.gates], [nets.get(n, n) for n in self.strips],
                       self.series)


def via_pad():
    """Metal1 landing of one Via1 (x, y): V1.c on the sides, V1.c1 on the ends."""
    return R.V1_a + 2 * R.V1_c, R.V1_a + 2 * R.V1_c1


def via1(canvas, x, y, alone=False, along_x=False):
    """A Via1 on its Metal1 landing (the Metal2 above is the caller's track). alone: the
    landing is most of its Metal1 shape, so make it the M1.d minimum-area square;
    along_x: the landing's long (V1.c1) ends lie along x, as on a horizontal strip."""
    pad_x, pad_y = via_pad()
    if along_x:
        pad_x, pad_y = pad_y, pad_x
    if alone:
        pad_x = pad_y = max(pad_y, gate_pad())
    canvas.centred("Metal1", x, y, pad_x, pad_y)
    canvas.centred("Via1", x, y, R.V1_a, R.V1_a)


def riser(canvas, x, y1, y2):
    """A minimum-width vertical Metal1 line at x from y1 to y2."""
    canvas.box("Metal1", x - R.M1_a // 2, y1, x + R.M1_a // 2, y2)


def track_reach():
    """How far a Metal2 track runs past its outermost via's centre (Vn.c1 end enclosure)."""
    return R.V1_a // 2 + R.Vn_c1


def m2_towards(c, x, y_via, y_end):
    """A vertical Metal2 line at x from a Via1 at y_via to y_end (a via there too, or a pin's
    end), Mn.d in area, grown only towards y_end (away from y_via's side), so that a via next
    to a supply band keeps the band clear."""
    r, h = track_reach(), R.Mn_a // 2
    min_len = snap_up(-(-int(round(R_um("Mn_d") * 1e6)) // R.Mn_a))
    if y_end >= y_via:
        lo = y_via - r
        hi = max(y_end + r, lo + min_len)
    else:
        hi = y_via + r
        lo = min(y_end - r, hi - min_len)
    c.box("Metal2", x - h, lo, x + R.Mn_a - h, hi)


def track_width():
    return max(R.Mn_a, R.V1_a + 2 * R.Vn_c)


def track_pitch():
    return track_width() + R.Mn_b


def gate_pad():
    """Side of the square gate contact pad: Cont in GatPoly (Cnt.d), Metal1 area (M1.d)."""
    m1_side = snap_up(int(math.ceil(math.sqrt(R.M1_d * 1000))))  # M1_d is in um^2 -> nm
    return max(R.Cnt_a + 2 * R.Cnt_d, m1_side)


class FingerRow:
    """Fingers of one or more kit devices in a row along x, sharing boundary strips.
    Placement only; gate pads on request. Coordinates: the row's own (x along the row)."""

    def __init__(self, kind, segments):
        self.kind = kind
        self.canvas = Canvas()
        self.strips = []   # (x, net, metal1 box)
        self.gates = []    # (x1, x2, net): a gate, or a series stack's span
        self.series = []   # gates in series at each entry of self.gates
        self.ends = []     # (bottom, top) of each entry's GatPoly: its end caps
        self.poly = (0, 0) # bottom, top of all the gates' GatPoly
        self._place(segments)

    def _place(self, segments):
        x0 = 0
        for i, seg in enumerate(segments):
            if i and segments[i - 1].strips[-1] != seg.strips[0]:
                raise ValueError("consecutive segments must share their boundary strip net")
            f = kitdev.series_fingers(self.kind, seg.w, seg.l, len(seg.gates), seg.series)
            dx = x0 - f.strips_x[0]
            moved = f.canvas.moved(dx, 0)
            if i:  # the shared strip keeps the previous segment's contacts, not a merged bar
                shared = db.Box(x0 - 1, moved.regions["Cont"].bbox().bottom, x0 + 1, moved.regions["Cont"].bbox().top)
                moved.regions["Cont"] = moved.regions["Cont"].merged().not_interacting(db.Region(shared))
            self.canvas.add(moved)
            m1 = moved.regions["Metal1"].merged()
            for j, (sx, net) in enumerate(zip(f.strips_x, seg.strips)):
                if i and j == 0:
                    continue
                box = [p.bbox() for p in m1.each() if p.bbox().left <= sx + dx <= p.bbox().right][0]
                self.strips.append((sx + dx, net, box))
            self.gates += [(a + dx, b + dx, n) for (a, b), n in zip(f.gates_x, seg.gates)]
            self.series += [seg.series] * len(seg.gates)
            poly = f.canvas.regions["GatPoly"].bbox()
            self.ends += [(poly.bottom, poly.top)] * len(seg.gates)
            x0 = f.strips_x[-1] + dx
        self.active = self.canvas.regions["Activ"].bbox()
        poly = self.canvas.regions["GatPoly"].bbox()
        self.poly = (poly.bottom, poly.top)

    def pad_y(self, side=1):
        """Centre y of gate pads above (side=1) or below (side=-1) the row: Cnt.e from the
        Activ, M1.b from the strips' Metal1."""
        pad = gate_pad()
        comb = pad // 2 if max(self.series, default=1) > 1 else -10 ** 9   # a stack's pad: past its end caps
        if side > 0:
            sd = max(b.top for _, _, b in self.strips)
            return max(self.active.top + R.Cnt_e + R.Cnt_a // 2, sd + R.M1_b + (pad - R.Cnt_a) // 2 + R.Cnt_a // 2,
                       self.poly[1] + comb)
        sd = min(b.bottom for _, _, b in self.strips)
        return min(self.active.bottom - R.Cnt_e - R.Cnt_a // 2, sd - R.M1_b - (pad - R.Cnt_a) // 2 - R.Cnt_a // 2,
                   self.poly[0] - comb)

    def gate_pad(self, k, side=1, y=None, shift=0):
        """Contact gate k on a pad above or below the row (at y, or as close as rules allow),
        its centre `shift` along the row from the gate's (still overlapping the gate)."""
        x1, x2, _ = self.gates[k]
        cx, side_len = (x1 + x2) // 2 + shift, gate_pad()
        y = self.pad_y(side) if y is None else y
        c = self.canvas
        if self.series[k] > 1:   # a comb bar off the stack's end caps (clear of the Activ between its
            end = self.ends[k][1] if side > 0 else self.ends[k][0]   # gates), a neck from it to the pad
            c.box("GatPoly", x1, end, x2, end + side * R.Gat_a)
            c.box("GatPoly", cx - side_len // 2, end, cx + side_len - side_len // 2, y)
        else:
            c.box("GatPoly", x1, self.active.bottom if side > 0 else self.active.top, x2, y)
        c.centred("GatPoly", cx, y, side_len, side_len)
        c.centred("Cont", cx, y, R.Cnt_a, R.Cnt_a)
        c.centred("Metal1", cx, y, side_len, side_len)
        return cx, y


class MosRow(FingerRow):
    """A finger row with its own routing: strip nets on Metal2 tracks below, gates above."""

    def __init__(self, kind, segments):
        super().__init__(kind, segments)
        self.strip_tracks = self._order([n for _, n, _ in self.strips])
        self.gate_tracks = self._order([n for _, _, n in self.gates])
        overlap = set(self.strip_tracks) & set(self.gate_tracks)
        if overlap:
            raise ValueError(f"nets {sorted(overlap)} are both gate and strip nets in one row")
        self.track_y = {}
        self._route()

    @staticmethod
    def _order(nets):
        return list(dict.fromkeys(nets))

    def _route(self):
        c = self.canvas
        _, pad_y = via_pad()
        tw, tp = track_width(), track_pitch()
        sd_bottom = min(b.bottom for _, _, b in self.strips)
        # source/drain tracks below the row
        for k, net in enumerate(self.strip_tracks):
            self.track_y[net] = sd_bottom - pad_y // 2 - k * tp
        for x, net, box in self.strips:
            y = self.track_y[net]
            riser(c, x, y, box.top)
            via1(c, x, y)
        # gate pads above the row, then gate tracks above the pads
        pad_cy = self.pad_y(1)
        first_gate_track = pad_cy + gate_pad() // 2 + R.M1_b + pad_y // 2
        for k, net in enumerate(self.gate_tracks):
            self.track_y[net] = first_gate_track + k * tp
        for k, (x1, x2, net) in enumerate(self.gates):
            cx, _ = self.gate_pad(k, 1, pad_cy)
            y = self.track_y[net]
            riser(c, cx, pad_cy, y)
            via1(c, cx, y)
        # tracks span the whole row; each carries its net's pin
        reach = track_reach()
        left = min(self.active.left, self.strips[0][0] - reach)
        right = max(self.active.right, self.strips[-1][0] + reach)
        for net, y in self.track_y.items():
            box = db.Box(left, y - tw // 2, right, y + tw - tw // 2)
            c.box("Metal2", box.left, box.bottom, box.right, box.top)
            c.pin("Metal2", net, box)
