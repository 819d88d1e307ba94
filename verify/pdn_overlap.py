"""No PDN shape on, or nearer than its layer's spacing rule to, our cells' metal of another net.

The kit's PDN recipe drops Metal2-Metal5 via stacks wherever a TopMetal1 strap crosses a Metal1
rail; the router does not see what lies inside our cells, and check_power_grid does not either, so
a stack through a cell's own wiring (a bias track, a signal line) is a short nobody reports. This
check takes the PDN's own shapes (block/checks.tcl writes them: net, layer, box in dbu), every
instance of ours (name, master, origin, orientation), and each master's drawn metal by net
(KLayout's LayoutToNetlist over Metal1-Metal5 and their vias, nets named by the cells' labels):
a PDN shape of VDD touching or within the layer's spacing of our metal of any net but VDD (VSS
likewise) is a violation.

  check(library_gds, checks_dir) -> ["<inst> <layer> <net>: PDN <net> box ... at <distance> nm", ...]

Either file empty, a line that is not "net layer x1 y1 x2 y2" (a net VDD / VSS, a layer of the kit's stack)
or "instance master x y orientation", or no PDN shape of VDD or of VSS on Metal1-Metal5, is an error
(InputError), never zero findings.
"""
import os
from functools import lru_cache

import klayout.db as db

from stscl.layers import LAYERS, cuts, metals
from stscl.rules import R

# our metal stack, as far up as the library draws (the PDN's via stacks reach Metal5 and beyond)
METALS = tuple(metals())
VIAS = tuple(cuts())
GDS = LAYERS
# the kit's layers above ours, where the PDN's straps and their upper vias lie (not checked: no metal of ours)
ABOVE = ("TopVia1", "TopMetal1", "TopVia2", "TopMetal2")
PDN_NETS = ("VDD", "VSS")
ORIENT = {"R0": db.Trans.R0, "R90": db.Trans.R90, "R180": db.Trans.R180, "R270": db.Trans.R270,
          "MX": db.Trans.M0, "MY": db.Trans.M90, "MXR90": db.Trans.M45, "MYR90": db.Trans.M135}


def spacing(layer):
    """The layer's minimum spacing, nm (M1.b; Mn.b for Metal2-Metal5)."""
    return R.M1_b if layer == "Metal1" else R.Mn_b


@lru_cache(maxsize=None)
def metal_by_net(gds, master):
    """{(layer, net name): Region} of one master's drawn metal; unnamed nets get '<unnamed N>'."""
    layout = db.Layout()
    layout.read(gds)
    cell = layout.cell(master)
    if cell is None:
        raise KeyError(f"{master} is not in {gds}")
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    regions = {}
    for name in METALS + VIAS:
        if name in GDS:
            regions[name] = l2n.make_layer(layout.layer(*GDS[name]), name)
    texts = {}
    for name in METALS:
        if f"{name}.text" in GDS:
            texts[name] = l2n.make_text_layer(layout.layer(*GDS[f"{name}.text"]), f"{name}.text")
    for name, region in regions.items():
        l2n.connect(region)
        if name in texts:
            l2n.connect(region, texts[name])
    for k, via in enumerate(VIAS):
        lower, upper = METALS[k], METALS[k + 1]
        l2n.connect(regions[lower], regions[via])
        l2n.connect(regions[via], regions[upper])
    l2n.extract_netlist()
    top = l2n.netlist().top_circuit()
    out = {}
    for k, net in enumerate(top.each_net()):
        name = net.name or f"<unnamed {k}>"
        for layer in METALS:
            shapes = l2n.shapes_of_net(net, regions[layer], True)
            if not shapes.is_empty():
                out[(layer, name)] = out.get((layer, name), db.Region()) + shapes
    return out


class InputError(ValueError):
    """pdn_shapes.txt or placement.txt empty, cut short or garbled."""


def lines(checks_dir, name):
    """[(line number, fields)] of a file block/checks.tcl wrote (each line ended); an empty file, or one
    whose last line has no end (cut short), is an error."""
    path = os.path.join(checks_dir, name)
    text = open(path).read()
    if not text:
        raise InputError(f"{path} is empty: nothing to check")
    if not text.endswith("\n"):
        raise InputError(f"{path} is cut short: its last line has no end")
    return [(k, line.split()) for k, line in enumerate(text.splitlines(), 1)]


def integers(path, k, fields):
    try:
        return [int(v) for v in fields]
    except ValueError:
        raise InputError(f"{path} line {k}: {' '.join(fields)!r} is not integers") from None


def read_pdn(checks_dir):
    """{(layer, net): Region} of the PDN's shapes (block/checks.tcl's pdn_shapes.txt) on our metals; both
    supplies must have some."""
    path, out = os.path.join(checks_dir, "pdn_shapes.txt"), {}
    for k, fields in lines(checks_dir, "pdn_shapes.txt"):
        if len(fields) != 6 or fields[0] not in PDN_NETS or fields[1] not in METALS + VIAS + ABOVE:
            raise InputError(f"{path} line {k}: {' '.join(fields)!r} is not 'VDD|VSS <layer> x1 y1 x2 y2'")
        net, layer, *xy = fields
        box = integers(path, k, xy)
        if layer in METALS:
            out.setdefault((layer, net), db.Region()).insert(db.Box(*box))
    for net in PDN_NETS:
        if not any(n == net for _, n in out):
            raise InputError(f"{path}: no PDN shape of {net} on {METALS[0]}-{METALS[-1]}")
    return out


def read_placement(checks_dir):
    """[(instance, master, db.Trans)] of our cells (block/checks.tcl's placement.txt)."""
    path, out = os.path.join(checks_dir, "placement.txt"), []
    for k, fields in lines(checks_dir, "placement.txt"):
        if len(fields) != 5 or fields[4] not in ORIENT:
            raise InputError(f"{path} line {k}: {' '.join(fields)!r} is not 'instance master x y "
                             f"{'|'.join(ORIENT)}'")
        inst, master, x, y, orient = fields
        x, y = integers(path, k, (x, y))
        out.append((inst, master, db.Trans(ORIENT[orient], x, y)))
    return out


def check(gds, checks_dir):
    pdn = read_pdn(checks_dir)
    found = []
    for inst, master, trans in read_placement(checks_dir):
        for (layer, net), shapes in metal_by_net(gds, master).items():
            placed = shapes.transformed(trans)
            for (pdn_layer, pdn_net), pdn_shapes in pdn.items():
                if pdn_layer != layer or pdn_net == net:
                    continue
                near = pdn_shapes.interacting(placed.sized(spacing(layer) - 1))   # nearer than the rule
                for box in near.each():
                    found.append(f"{inst} ({master}) {layer} {net}: PDN {pdn_net} box {box.bbox()}")
    return found
