"""No cell of ours equals a kit cell: XOR of Activ, GatPoly and Metal1 against every cell of
sg13g2_stdcell, boundaries' lower-left corners aligned. A pair is equal when all three XORs
are empty.

  python -m flow.kit_xor
"""
import sys

import klayout.db as db

from stscl import cell_registry, kit_edges
from stscl.layers import LAYERS

COMPARED = ("Activ", "GatPoly", "Metal1")


def _layers(layout, cell):
    origin = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["prBoundary"]))).bbox().p1
    t = db.Trans(-origin.x, -origin.y)
    return {n: db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[n]))).transformed(t).merged()
            for n in COMPARED}


def kit_cells():
    layout = db.Layout()
    layout.read(kit_edges.kit_gds())
    return {c.name: _layers(layout, c) for c in layout.each_cell() if c.name.startswith("sg13g2_")}


def ours():
    out = {}
    for cell in cell_registry.cells():
        canvas = cell.canvas()
        out[cell.name] = {n: canvas.regions[n].merged() for n in COMPARED}
    return out


def equal_pairs(mine, theirs):
    return [(a, b) for a, la in mine.items() for b, lb in theirs.items()
            if all((la[n] ^ lb[n]).is_empty() for n in COMPARED)]


def main():
    kit = kit_cells()
    pairs = equal_pairs(ours(), kit)
    print(f"XOR against {len(kit)} kit cells: {len(pairs)} equal" + "".join(f"\n  {a} == {b}" for a, b in pairs))
    return 1 if pairs else 0


if __name__ == "__main__":
    sys.exit(main())
