"""How far the kit's sg13g2_stdcell cells reach toward a side neighbour, per layer.

Measured from the kit's own GDS (every cell with a prBoundary): for each layer, the
largest reach of its shapes toward the left or right cell edge, in nm; positive past
the edge, negative inside it. The shared rails (Metal1, their taps' Activ) are left
out: they abut by design. These reaches fix our side keep-outs (row.py).
"""
import os
from functools import lru_cache

import klayout.db as db

from .layers import LAYERS
from .rules import kit_root

MEASURED = ("NWell", "pSD", "Activ", "GatPoly", "Metal1", "Metal2", "Cont")


def kit_gds():
    return os.path.join(kit_root(), "libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")


@lru_cache(maxsize=1)
def reaches():
    """{layer: (reach nm, cell name)} over all kit cells."""
    layout = db.Layout()
    layout.read(kit_gds())
    out = {name: (-10 ** 9, "") for name in MEASURED}
    for cell in layout.each_cell():
        bnd = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["prBoundary"]))).bbox()
        if bnd.empty():
            continue
        rail = bnd.height() // 8  # rails and their tap rows hug y = 0 and y = top
        rails = db.Region(db.Box(bnd.left - 10 ** 4, bnd.bottom - 10 ** 4, bnd.right + 10 ** 4, bnd.bottom + rail)) \
            + db.Region(db.Box(bnd.left - 10 ** 4, bnd.top - rail, bnd.right + 10 ** 4, bnd.top + 10 ** 4))
        for name in MEASURED:
            r = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))
            if name in ("Metal1", "Activ", "Cont"):
                r -= rails
            if r.is_empty():
                continue
            b = r.bbox()
            reach = max(bnd.left - b.left, b.right - bnd.right)
            if reach > out[name][0]:
                out[name] = (reach, cell.name)
    return {k: v for k, v in out.items() if v[1]}


@lru_cache(maxsize=1)
def vss_reaches():
    """{layer: (reach nm, cell)} past a kit cell's VSS edge (y = 0): its ptap row under the rail."""
    layout = db.Layout()
    layout.read(kit_gds())
    out = {}
    for cell in layout.each_cell():
        bnd = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["prBoundary"]))).bbox()
        if bnd.empty():
            continue
        for name in ("Activ", "pSD", "GatPoly"):
            r = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))
            if not r.is_empty():
                out[name] = max(out.get(name, (-10 ** 9, "")), (bnd.bottom - r.bbox().bottom, cell.name))
    return out


@lru_cache(maxsize=1)
def fill_nwell_rows():
    """(bottom, top) of the kit's own filler sg13g2_fill_1 NWell, nm from its VSS edge: the
    profile a cell must continue so that wells run on through it."""
    layout = db.Layout()
    layout.read(kit_gds())
    b = db.Region(layout.cell("sg13g2_fill_1").begin_shapes_rec(layout.layer(*LAYERS["NWell"]))).bbox()
    return b.bottom, b.top


def _fill_1():
    layout = db.Layout()
    layout.read(kit_gds())
    cell = layout.cell("sg13g2_fill_1")
    bnd = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["prBoundary"]))).bbox()
    return layout, cell, bnd


@lru_cache(maxsize=1)
def fill_nwell_reach():
    """How far the kit filler's NWell reaches past its side edges, nm: a lone filler's well is
    its cell width plus twice this (sg13g2_fill_1: 0.48 + 2 x 0.24 um), never under NW.a."""
    layout, cell, bnd = _fill_1()
    b = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["NWell"]))).bbox()
    return max(bnd.left - b.left, b.right - bnd.right)


@lru_cache(maxsize=1)
def fill_vss_psd():
    """The kit filler's pSD strip along its VSS edge, nm: (reach past the side edges, reach
    past the VSS edge, reach into the cell). Every kit cell carries one (its ptap row); a
    neighbour's strip merges with it so that a lone filler's (0.62 x 0.36 um) meets pSD.k."""
    layout, cell, bnd = _fill_1()
    strips = [p.bbox() for p in db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["pSD"]))).merged().each()
              if p.bbox().bottom < bnd.bottom]
    b = strips[0]
    return max(bnd.left - b.left, b.right - bnd.right), bnd.bottom - b.bottom, b.top - bnd.bottom


@lru_cache(maxsize=1)
def fill_well_psd():
    """The kit filler's pSD band over its VDD well (no Activ under it), nm: (bottom, top from
    its VSS edge, reach past the side edges). Kit cells' own pSD beside it merges with it, or
    keeps pSD.b from it: a cell that continues the filler's well continues this band too."""
    layout, cell, bnd = _fill_1()
    b = [p.bbox() for p in db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["pSD"]))).merged().each()
         if p.bbox().bottom > bnd.bottom][0]
    return b.bottom - bnd.bottom, b.top - bnd.bottom, max(bnd.left - b.left, b.right - bnd.right)


@lru_cache(maxsize=1)
def nwell_from_vss():
    """Smallest distance, nm, from a kit cell's VSS edge (y = 0) to its NWell: (distance, cell)."""
    layout = db.Layout()
    layout.read(kit_gds())
    best = (10 ** 9, "")
    for cell in layout.each_cell():
        bnd = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["prBoundary"]))).bbox()
        well = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["NWell"])))
        if bnd.empty() or well.is_empty():
            continue
        best = min(best, (well.bbox().bottom - bnd.bottom, cell.name))
    return best


if __name__ == "__main__":
    for layer, (reach, cell) in reaches().items():
        print(f"{layer:8s} {reach / 1000:+.3f} um  ({cell})")
    for layer, (reach, cell) in vss_reaches().items():
        print(f"{layer:8s} {reach / 1000:+.3f} um past the VSS edge ({cell})")
    print(f"sg13g2_fill_1: NWell {fill_nwell_reach() / 1000:+.3f} um past its side edges, "
          "VSS pSD strip (side reach, below, above the VSS edge) "
          + ", ".join(f"{v / 1000:.3f}" for v in fill_vss_psd()) + " um")
    lo, hi, reach = fill_well_psd()
    print(f"sg13g2_fill_1: pSD over its well {lo / 1000:.3f}..{hi / 1000:.3f} um from the VSS edge, "
          f"{reach / 1000:+.3f} um past its side edges")
    d, cell = nwell_from_vss()
    print(f"NWell from the VSS edge: {d / 1000:.3f} um ({cell})")
