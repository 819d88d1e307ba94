"""The kit's SG13_dev nmos/pmos PCells, wrapped: drawn by the kit, cleaned by us.

The kit draws Activ, GatPoly, Cont and Metal1 of a finger row; we keep those and
drop the rest (HeatTrans, TEXT, pins, Substrate, its pSD/NWell), which we draw ourselves.
"""
import os
import sys
import tempfile
import threading
from functools import lru_cache

import klayout.db as db

from .layers import KEEP_FROM_KIT, LAYERS
from .rules import RuleError, kit_root, um

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


def _load_kit_library():
    if db.Library.library_by_name("SG13_dev") is not None:
        return
    base = os.path.join(kit_root(), "libs.tech", "klayout", "python")
    for p in (base, os.path.join(base, "pycell4klayout-api", "source", "python")):
        if p not in sys.path:
            sys.path.append(p)
    # The kit's loader writes each module it preprocesses to tempfile.gettempdir()/<module>_pre.py and
    # imports it from there: processes loading it at once (make test's workers, two flows) read and
    # remove each other's files (seen: FileNotFoundError on via_stack_code_pre.py). So each process
    # loads it through a temporary folder of its own.
    saved = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="sg13g2_pycell_lib_") as private:
        tempfile.tempdir = private
        try:
            import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
        finally:
            tempfile.tempdir = saved
    if db.Library.library_by_name("SG13_dev") is None:
        raise RuntimeError("the kit's SG13_dev PCell library did not register")


def check_device(kind, w_finger, l):
    """Raise RuleError naming the kit rule an impossible finger breaks (sizes in metres)."""
    if kind not in MODELS:
        raise ValueError(f"device kind must be one of {sorted(MODELS)}, not {kind!r}")
    if l < um("Gat_a") * 1e-6 - 1e-12:
        raise RuleError("Gat.a", f"gate length {l*1e6:.3f} um is below the minimum {um('Gat_a')} um")
    if w_finger < um("Act_a") * 1e-6 - 1e-12:
        raise RuleError("Act.a", f"finger width {w_finger*1e6:.3f} um is below the minimum Activ width {um('Act_a')} um")
    head = round((um("Cnt_a") + 2 * um("Cnt_c")) * 1000)         # nm: a contact and its Activ enclosure
    w_nm, g = round(w_finger * 1e9), round(um("grid") * 1000)
    if w_nm < head and (head - w_nm) % (2 * g):
        raise RuleError("grid", f"finger width {w_finger*1e6:.3f} um: the kit centres its contact head "
                        f"({head / 1000:g} um: Cnt.a + 2 Cnt.c) on a narrower finger, so an odd number of "
                        f"{g} nm steps below the head puts the contact off the {g} nm grid (take "
                        f"{(w_nm - g) / 1000:g} or {(w_nm + g) / 1000:g} um)")


class KitFingers:
    """Geometry of one wrapped finger row, in nm, origin at the kit's origin."""

    def __init__(self, canvas, strips_x, gates_x, active):
        self.canvas = canvas          # Canvas with Activ, GatPoly, Cont, Metal1
        self.strips_x = strips_x      # centre x of each source/drain strip
        self.gates_x = gates_x        # (x1, x2) of each gate
        self.active = active          # bbox of the channel Activ


_LOCK = threading.Lock()


def fingers(kind, w_finger, l, ng):
    """Draw `ng` fingers of the kit device and return its cleaned geometry (a fresh copy each call).
    The kit's PCell code is not thread-safe: one drawing at a time, each kept once drawn."""
    check_device(kind, w_finger, l)
    with _LOCK:
        f = _fingers(kind, round(w_finger * 1e9), round(l * 1e9), ng)
    return KitFingers(f.canvas.transformed(db.Trans()), list(f.strips_x), list(f.gates_x), f.active)


@lru_cache(maxsize=None)
def _fingers(kind, w_nm, l_nm, ng):
    from .canvas import Canvas

    w_finger, l = w_nm * 1e-9, l_nm * 1e-9
    _load_kit_library()
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    params = {"model": MODELS[kind], "w": f"{w_finger * ng * 1e6:.4f}u",
              "l": f"{l * 1e6:.4f}u", "ng": str(ng)}
    pcell = layout.create_cell(kind, "SG13_dev", params)
    if pcell is None:
        raise RuntimeError(f"the kit's {kind} PCell was not created (is KLAYOUT tech sg13g2 available?)")
    canvas = Canvas()
    for name in KEEP_FROM_KIT:
        li = layout.find_layer(*LAYERS[name])
        if li is not None:
            canvas.region(name, db.Region(pcell.begin_shapes_rec(li)))
    conts = sorted(canvas.regions["Cont"].merged().each(), key=lambda p: p.bbox().center().x)
    strips_x = sorted({p.bbox().center().x for p in conts})
    gates = [p.bbox() for p in (canvas.regions["GatPoly"].merged() & canvas.regions["Activ"]).each()]
    gates_x = sorted((g.left, g.right) for g in gates)
    if len(gates_x) != ng or len(strips_x) != ng + 1:
        raise RuntimeError(f"kit {kind} drew {len(gates_x)} gates and {len(strips_x)} strips for ng={ng}")
    channel = (canvas.regions["Activ"] & canvas.regions["GatPoly"]).bbox()
    return KitFingers(canvas, strips_x, gates_x, channel)


def series_fingers(kind, w_finger, l, ng, series):
    """`ng` stacks of `series` gates each, in a row: the kit's `ng`-finger device with each
    finger opened at its centre into `series` gates in series, Gat.b apart over uncontacted
    Activ. The contacted strips (the kit's, with its dogbone heads on narrow fingers) end
    each stack. gates_x holds each stack's span (left of its first gate, right of its last)."""
    if series < 1:
        raise ValueError(f"series={series}: a stack has at least one gate")
    f = fingers(kind, w_finger, l, ng)
    if series == 1:
        return f
    from .canvas import Canvas
    from .rules import R

    pitch = round(l * 1e9) + R.Gat_b        # gate to gate in a stack
    stretch = (series - 1) * pitch
    poly = f.canvas.regions["GatPoly"]
    out, strips_x, gates_x = Canvas(), list(f.strips_x), []
    shift = 0
    cuts = [((a + b) // 2, a, b) for a, b in f.gates_x]
    big = 10 ** 7
    for j, (xc, a, b) in enumerate(cuts):
        lo = cuts[j - 1][0] if j else -big
        part = db.Box(lo, -big, xc, big)
        for name in KEEP_FROM_KIT:
            out.region(name, (f.canvas.regions[name] & db.Region(part)).moved(shift, 0))
        stripe = poly & db.Region(db.Box(a, -big, b, big))
        channel = f.canvas.regions["Activ"] & db.Region(db.Box(a, f.active.bottom, b, f.active.top))
        for i in range(series):
            out.region("GatPoly", stripe.moved(shift + i * pitch, 0))
        out.box("Activ", xc + shift, f.active.bottom, xc + shift + stretch, f.active.top)
        out.region("Activ", channel.moved(shift, 0) + channel.moved(shift + stretch, 0))
        gates_x.append((a + shift, b + shift + stretch))
        shift += stretch
        strips_x[j + 1] += shift
    tail = db.Box(cuts[-1][0], -big, big, big)
    for name in KEEP_FROM_KIT:
        out.region(name, (f.canvas.regions[name] & db.Region(tail)).moved(shift, 0))
    channel = db.Box(gates_x[0][0], f.active.bottom, gates_x[-1][1], f.active.top)
    return KitFingers(out, strips_x, gates_x, channel)
