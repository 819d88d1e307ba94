"""Label-on-shape check of a cell's layout: every net label names the shape it sits on.

LVS reads a net's name from its labels, so it cannot see a label that slid off its shape when
the same net is labelled elsewhere (VSS on both rails, VBN on both tracks, a DFF's second VDD):
the net keeps its name. This check looks at each label itself:

  on shape   a label on <metal>.text lies on a drawn <metal> shape and on a <metal>.pin shape
  on rail    a supply or bias label (VDD, VSS on Metal1; VBN, VBP on Metal3) lies on its own
             layer at a y the row architecture gives that net (stscl/row.py: VSS rails at 0 and
             the cell height, VDD at the row height, the bias tracks of row.bias_track_y)
  one net    the labels of one name lie on one net of the cell's own conductors
             (verify/connectivity.py): a second VBN track cut from the first still carries its
             label, and LVS, which names the net from the other one, passes. VSS is the one
             exception: its two rails are joined through the substrate (the tap cells' ptaps)

  problems(canvas) -> [message]      (empty: every label is where it belongs)
"""
import klayout.db as db

from stscl import row
from verify import connectivity
from stscl.pins import VBN, VBP, VDD, VSS

SUPPLY_LAYER = {VDD: "Metal1", VSS: "Metal1", VBN: "Metal3", VBP: "Metal3"}


def rail_ys():
    """{net: the y (nm, cell frame) of every rail or track the row architecture gives it}."""
    out = {VSS: {0, row.cell_h()}, VDD: {row.row_h()}, VBN: set(), VBP: set()}
    for net, y in row.bias_tracks():
        out[net].add(y)
    return out


def _on(region, x, y):
    return not region.interacting(db.Region(db.Box(x, y, x, y).enlarged(1, 1))).is_empty()


def problems(canvas):
    ys = rail_ys()
    out = []
    merged = {}
    for layer, text, x, y in canvas.labels:
        metal = layer.split(".")[0]
        if metal not in merged:
            merged[metal] = (canvas.regions[metal].merged(), canvas.regions[f"{metal}.pin"].merged())
        drawn, pin = merged[metal]
        where = f"label {text} on {layer} at ({x}, {y})"
        if not _on(drawn, x, y):
            out.append(f"{where} is on no {metal} shape")
        elif not _on(pin, x, y):
            out.append(f"{where} is on no {metal}.pin shape")
        if text in SUPPLY_LAYER:
            if metal != SUPPLY_LAYER[text]:
                out.append(f"{where}: {text} is drawn on {SUPPLY_LAYER[text]}")
            elif y not in ys[text]:
                out.append(f"{where} is not on a {text} rail or track (y {sorted(ys[text])})")
    out += split_nets(canvas)
    return out


def split_nets(canvas):
    """Label names (VSS aside) whose labels lie on more than one net of the cell."""
    nets = list(connectivity.nets(canvas))
    shapes = connectivity.conductors(canvas)
    net_of = {s: i for i, n in enumerate(nets) for s in n}
    where = {}
    for layer, text, x, y in canvas.labels:
        metal = layer.split(".")[0]
        spot = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
        for p in shapes.get(metal, []):
            if p.bbox().enlarged(1, 1).contains(db.Point(x, y)) and not db.Region(p).interacting(spot).is_empty():
                where.setdefault(text, {})[net_of[(metal, str(p))]] = (x, y)
    return [f"labels {text} at {sorted(found.values())} lie on {len(found)} nets not joined in the cell"
            for text, found in sorted(where.items()) if len(found) > 1 and text != VSS]
