"""The sign-off frame of a lone primitive: what a row gives it in a cell, and no more.

A primitive with NMOS devices gets one of our ptap strips below it (the row's substrate
tie: LU.b and the NMOS bulk net VSS). If it has a VSS track on Metal2, the strip is tied
to it through a Metal1 riser and Via1 left of the track. Nothing else is added.
"""
import klayout.db as db

from stscl.mosrow import via_pad
from stscl.pins import VSS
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


def framed(canvas):
    if not needs_ptap(canvas):
        return canvas
    bbox = canvas.bbox(("Activ", "GatPoly", "Metal1", "Metal2", "NWell", "pSD"))
    gap = R.pSD_c + max(R.pSD_j, R.pSD_d) + R.M1_b
    pad_x, pad_y = via_pad()
    reach = R.V1_a // 2 + R.Vn_c1
    left = bbox.left - 2 * (pad_x + R.M1_b)
    strip = taps.draw(taps.Tap("ptap", (bbox.right - left) * 1e-9))
    top = strip.regions["Activ"].bbox().top
    out = db.Trans(left, bbox.bottom - gap - top)
    canvas.add(strip.moved(out.disp.x, out.disp.y))
    track = _track_of(canvas, "Metal2", VSS)
    if track is not None:
        x = left + pad_x
        y = track.center().y
        canvas.box("Metal2", x - reach, track.bottom, track.left + 1, track.top)
        canvas.centred("Metal1", x, y, pad_x, pad_y)
        canvas.centred("Via1", x, y, R.V1_a, R.V1_a)
        canvas.box("Metal1", x - R.M1_a // 2, bbox.bottom - gap, x + R.M1_a // 2, y)
    return canvas
