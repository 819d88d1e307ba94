"""The sign-off frame of a lone primitive: what a row gives it in a cell, and no more.

A primitive with NMOS devices gets one of our ptap strips below it (the row's substrate
tie: LU.b and the NMOS bulk net VSS). If it has a VSS track on Metal2, the strip is tied
to it through a Metal1 riser and Via1 left of the track. Nothing else is added.
"""
import klayout.db as db

from stscl.mosrow import riser, track_reach, via1, via_pad
from stscl.pins import VDD, VSS
from stscl.primitives import taps
from stscl.rules import R


def needs_ptap(canvas):
    r = canvas.regions
    return not (r["Activ"] - r["NWell"] - r["pSD"]).is_empty()


def _track_of(canvas, layer, net):
    for lay, text, x, y in canvas.labels:
        if lay == f"{layer}.text" and text == net:
            for poly in canvas.regions[layer].merged().each():
                if poly.bbox().contains(db.Point(x, y)):
                    return poly.bbox()
    return None


def tap_probe(kind, w, l):
    """The probe row of a tap's LVS frame: one device, source on the tap's net, pins PD/PG."""
    from stscl.mosrow import MosRow, Segment
    net = VDD if kind == "ntap" else VSS
    row = MosRow("pmos" if kind == "ntap" else "nmos", [Segment(w, l, ["PG"], [net, "PD"])])
    c = row.canvas
    act = c.regions["Activ"].bbox()
    if kind == "ntap":
        c.box("pSD", act.left - R.pSD_c, act.bottom - R.pSD_i, act.right + R.pSD_c, act.top + R.pSD_i)
        c.box("NWell", act.left - R.NW_c, act.bottom - R.NW_c, act.right + R.NW_c, act.top + R.NW_c)
    return c, row.track_y[net]


def framed_tap(tap_canvas, kind, w, l):
    """A tap strip with a probe device above it, the probe's source track tied to the strip."""
    probe, net_y = tap_probe(kind, w, l)
    strip = tap_canvas.regions["Activ"].bbox()
    pb = probe.bbox(("Activ", "GatPoly", "Metal1", "Metal2", "NWell", "pSD"))
    pad_x, _ = via_pad()
    riser_x = strip.left + pad_x
    dx = riser_x + pad_x // 2 + 2 * R.M1_b - pb.left
    dy = strip.top + R.pSD_c + R.pSD_j + R.M1_b - pb.bottom
    probe = probe.moved(dx, dy)
    tap_canvas.add(probe)
    y = net_y + dy
    track_left = probe.regions["Metal2"].bbox().left
    tap_canvas.box("Metal2", riser_x - track_reach(), y - R.Mn_a // 2, track_left + R.Mn_a, y + R.Mn_a - R.Mn_a // 2)
    via1(tap_canvas, riser_x, y)
    riser(tap_canvas, riser_x, strip.top, y)
    if kind == "ntap":  # one well under the strip and the probe
        well = tap_canvas.regions["NWell"].bbox()
        tap_canvas.box("NWell", well.left, strip.bottom - R.NW_e, well.right, well.top)
    return tap_canvas


def framed(canvas):
    if not needs_ptap(canvas):
        return canvas
    bbox = canvas.bbox(("Activ", "GatPoly", "Metal1", "Metal2", "NWell", "pSD"))
    gap = R.pSD_c + max(R.pSD_j, R.pSD_d) + R.M1_b
    pad_x, _ = via_pad()
    left = bbox.left - 2 * (pad_x + R.M1_b)
    strip = taps.draw(taps.Tap("ptap", (bbox.right - left) * 1e-9))
    top = strip.regions["Activ"].bbox().top
    out = db.Trans(left, bbox.bottom - gap - top)
    canvas.add(strip.moved(out.disp.x, out.disp.y))
    track = _track_of(canvas, "Metal2", VSS)
    if track is not None:
        x = left + pad_x
        y = track.center().y
        canvas.box("Metal2", x - track_reach(), track.bottom, track.left + R.Mn_a, track.top)
        via1(canvas, x, y)
        riser(canvas, x, bbox.bottom - gap, y)
    return canvas
