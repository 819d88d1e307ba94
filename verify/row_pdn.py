"""The row check for a block flow (issue 12): what the kit's PDN recipe and a router need of a
drawn cell, read from its GDS.

The recipe ($FLOW_HOME/platforms/ihp-sg13g2/pdn.tcl) may drop a via stack (Via1..Via5, Metal2..
Metal5 pads the rail's width) wherever a TopMetal1 strap crosses one of our Metal1 rails, at any x.
So, for every cell:
  band        no Metal2..Metal5 in a supply band (row.supply_bands: the rail widened by the
              layer's spacing rule), across the whole cell width;
  bias track  every VBN / VBP pin on a Metal3 track of the tech LEF clear of the bands;
  Metal4      no horizontal Metal4 (a block's straps and the router's Metal4 run vertically);
  pin         every signal pin (each Metal2 label) on a Metal2 pin shape that covers a Metal2
              track of the tech LEF (x = k * pitch, Mn.a wide) and, on it, two Metal3 track
              centres (with a via's end enclosure) that no bias track of the cell uses, clear
              of the bands.
Every rule comes from stscl/row.py and stscl/rules.py. A layout with no cell to check, a cell asked for
that it does not hold, or a cell that draws nothing is an error (InputError), never zero findings.

  python -m verify.row_pdn [library.gds]     one line per finding, exit 1 if any
"""
import sys
from dataclasses import dataclass

import klayout.db as db

from stscl import row
from stscl.layers import LAYERS
from stscl.pins import VBN, VBP, VDD, VSS
from stscl.rules import R

BIAS = (VBN, VBP)


class InputError(ValueError):
    """Nothing to check: no cell, a cell asked for and missing, a cell with nothing drawn."""


@dataclass
class Finding:
    cell: str
    rule: str
    what: str

    def __str__(self):
        return f"{self.cell}: {self.rule}: {self.what}"


def _region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()


def _labels(layout, cell, name):
    out = []
    it = cell.begin_shapes_rec(layout.layer(*LAYERS[name]))
    while not it.at_end():
        shape = it.shape()
        if shape.is_text():
            t = it.trans() * shape.text.trans
            out.append((shape.text.string, t.disp.x, t.disp.y))
        it.next()
    return out


def via_reach():
    """How far a pin must run past a Metal3 track centre to hold a Via2 there (Vn.c1)."""
    return R.Vn_a // 2 + R.Vn_c1


def check_cell(layout, cell):
    name, out = cell.name, []
    if cell.bbox().empty():
        raise InputError(f"{name} draws nothing: no shape to check")
    width = cell.bbox().width()
    for metal in row.STACK_METALS:
        shapes = _region(layout, cell, metal)
        for y1, y2, net in row.supply_bands(metal):
            band = db.Region(db.Box(-10 * width - 1, y1, 10 * width + 1, y2))
            for p in (shapes & band).each():
                b = p.bbox()
                out.append(Finding(name, "band", f"{metal} in the {net} band y {y1/1e3:.3f}-{y2/1e3:.3f} at "
                                   f"x {b.left/1e3:.3f}-{b.right/1e3:.3f}, y {b.bottom/1e3:.3f}-{b.top/1e3:.3f}"))
    free = set(row.free_metal3_tracks())
    pins3 = _region(layout, cell, "Metal3.pin")
    bias_y = set()
    for net, x, y in _labels(layout, cell, "Metal3.text"):
        if net not in BIAS:
            continue
        shape = [p.bbox() for p in pins3.each() if p.bbox().contains(db.Point(x, y))]
        cy = shape[0].center().y if shape else y
        bias_y.add(cy)
        if cy not in free:
            out.append(Finding(name, "bias track", f"{net} pin at y {cy/1e3:.3f} is not a Metal3 track clear of the "
                               f"supply bands (free: {', '.join(f'{t/1e3:.2f}' for t in sorted(free))})"))
    for p in _region(layout, cell, "Metal4").each():
        b = p.bbox()
        if b.width() > b.height():
            out.append(Finding(name, "Metal4", f"horizontal Metal4 x {b.left/1e3:.3f}-{b.right/1e3:.3f} at y "
                               f"{b.bottom/1e3:.3f}-{b.top/1e3:.3f}"))
    pitch, half, reach = row.metal2_pitch(), R.Mn_a // 2, via_reach()
    usable = sorted(free - bias_y)
    pins2 = _region(layout, cell, "Metal2.pin")
    for net, x, y in _labels(layout, cell, "Metal2.text"):
        if net in BIAS + (VDD, VSS):
            continue
        shapes = [p.bbox() for p in pins2.each() if p.bbox().contains(db.Point(x, y))]
        if not shapes:
            out.append(Finding(name, "pin", f"{net} label at ({x/1e3:.3f}, {y/1e3:.3f}) on no Metal2 pin shape"))
            continue
        b = shapes[0]
        tracks = [k * pitch for k in range(-(-(b.left + half) // pitch), (b.right - half) // pitch + 1)]
        if not tracks:
            out.append(Finding(name, "pin", f"{net} pin x {b.left/1e3:.3f}-{b.right/1e3:.3f} covers no Metal2 track "
                               f"(x = k * {pitch/1e3:.2f} um, {R.Mn_a/1e3:.2f} um wide)"))
        spans = [t for t in usable if b.bottom <= t - reach and t + reach <= b.top]
        if len(spans) < 2:
            out.append(Finding(name, "pin", f"{net} pin y {b.bottom/1e3:.3f}-{b.top/1e3:.3f} spans {len(spans)} free "
                               f"Metal3 track centre(s), not two (free of bias tracks: "
                               f"{', '.join(f'{t/1e3:.2f}' for t in usable)})"))
    return out


def check_layout(layout, cells=None):
    """Findings of every top cell (or of those named in cells, each of which must be one)."""
    tops = [c for c in layout.top_cells() if cells is None or c.name in cells]
    missing = sorted(set(cells or ()) - {c.name for c in tops})
    if missing:
        raise InputError(f"no top cell {', '.join(missing)} in the layout")
    if not tops:
        raise InputError("the layout holds no cell: nothing to check")
    return [f for cell in tops for f in check_cell(layout, cell)]


def check_gds(path, cells=None):
    layout = db.Layout()
    layout.read(path)
    return check_layout(layout, cells)


def main(argv):
    from flow.build import LIBRARY_GDS
    found = check_gds(argv[0] if argv else LIBRARY_GDS)
    for f in found:
        print(f)
    print(f"{len(found)} finding(s)")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
