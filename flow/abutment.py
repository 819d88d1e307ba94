"""The abutment array: every cell beside itself in both orientations, beside every other
cell, and beside the kit's cells on both sides, in double rows stacked so that rails are
shared above and below and our cells appear flipped (MX) too. Built from the cells' GDS and
boundaries as a placer would put them: side by side on the site grid, tap cells close
enough for LU.a/LU.b. Then the kit DRC (full) and our NW.b1 check run on it.

  python -m flow.abutment [--no-check]
"""
import argparse
import itertools
import os
import sys

import klayout.db as db

from stscl import cell_registry, gds, kit_edges, row
from stscl.layers import index

BUILD = os.path.join(cell_registry.ROOT, "build", "abutment")
KIT_NEIGHBOURS = ("sg13g2_inv_1", "sg13g2_buf_1", "sg13g2_mux2_1", "sg13g2_dfrbp_1", "sg13g2_fill_1",
                  "sg13g2_dlhq_1")
TAP = "stscl_tap"


class Array:
    def __init__(self):
        self.layout = gds.new_layout()
        self.top = self.layout.create_cell("stscl_abutment")
        self.cells = {}
        self.kit = {}
        self._load_ours()
        self._load_kit()

    def _load_ours(self):
        for cell in cell_registry.cells():
            c = self.layout.create_cell(cell.name)
            cell.canvas().write(c)
            self.cells[cell.name] = c

    def _load_kit(self):
        kit = db.Layout()
        kit.read(kit_edges.kit_gds())
        for name in KIT_NEIGHBOURS:
            src = kit.cell(name)
            dst = self.layout.create_cell(name)
            dst.copy_tree(src)  # a copy in the test layout, built at run time, never committed
            self.kit[name] = dst

    def width(self, cell):
        return db.Region(cell.begin_shapes_rec(index(self.layout, "prBoundary"))).bbox().width()

    def place(self, cell, x, y, orient):
        """orient: R0, MY (mirror about the cell's vertical axis), MX, R180."""
        w, h = self.width(cell), row.cell_h() if cell.name.startswith("stscl_") else row.row_h()
        t = {"R0": db.Trans(x, y), "MY": db.Trans(db.Trans.M90, x + w, y),
             "MX": db.Trans(db.Trans.M0, x, y + h), "R180": db.Trans(db.Trans.R180, x + w, y + h)}[orient]
        self.top.insert(db.CellInstArray(cell.cell_index(), t))
        return w

    def place_kit(self, name, x, y, flip):
        """A kit cell in both rows of a double row: R0 below, MX above (MY of both if flip)."""
        k = self.kit[name]
        self.place(k, x, y, "MY" if flip else "R0")
        self.place(k, x, y + row.row_h(), "R180" if flip else "MX")
        return self.width(k)


def groups():
    """Runs of at most two of our logic cells (or a kit cell and one of ours) between taps."""
    logic = [c.name for c in cell_registry.cells() if c.logic]
    others = [c.name for c in cell_registry.cells() if not c.logic and c.name != TAP]
    out = []
    for name in logic:
        out += [[(name, "R0"), (name, "R0")], [(name, "R0"), (name, "MY")], [(name, "MY"), (name, "R0")]]
    for a, b in itertools.permutations(logic + others, 2):
        out.append([(a, "R0"), (b, "R0")])
    for kit, name in itertools.product(KIT_NEIGHBOURS, logic + others):
        out += [[("kit:" + kit, "R0"), (name, "R0")], [(name, "MY"), ("kit:" + kit, "MY")]]
    return out


def build(path):
    a = Array()
    bands = [[]]
    for g in groups():           # a few groups per band, so bands stack different neighbours
        if len(bands[-1]) == 6:
            bands.append([])
        bands[-1].append(g)
    for k, band in enumerate(bands):
        y = k * row.cell_h()
        flip = k % 2 == 1        # every other band: our cells flipped about x, kit cells about y
        x = a.place(a.cells[TAP], 0, y, "MX" if flip else "R0")
        for group in band:
            for name, orient in group:
                if name.startswith("kit:"):
                    x += a.place_kit(name[4:], x, y, orient == "MY")
                else:
                    o = {"R0": "MX", "MY": "R180"}[orient] if flip else orient
                    x += a.place(a.cells[name], x, y, o)
            x += a.place(a.cells[TAP], x, y, "MX" if flip else "R0")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    a.layout.write(path + ".part.gds")
    os.replace(path + ".part.gds", path)
    return path, len(bands)


def check(path):
    from verify.drc import run_kit_drc
    from verify.nwb1 import run_nwb1
    run_dir = os.path.dirname(path)
    drc = run_kit_drc(path, "stscl_abutment", os.path.join(run_dir, "drc"))
    nwb1 = run_nwb1(path, "stscl_abutment", os.path.join(run_dir, "nwb1"))
    return drc, nwb1


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--no-check", action="store_true")
    args = ap.parse_args(argv)
    path, n = build(os.path.join(BUILD, "stscl_abutment.gds"))
    print(f"abutment array: {len(groups())} pairs in {n} double rows -> {path}", flush=True)
    if args.no_check:
        return 0
    drc, nwb1 = check(path)
    print(f"abutment array: kit DRC {drc.total} ({drc.summary()}), NW.b1 (gate-aware) {nwb1}")
    return 0 if drc.total == 0 and nwb1 == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
