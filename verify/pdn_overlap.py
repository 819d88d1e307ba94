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


def read_pdn(checks_dir):
    """{(layer, net): Region} of the PDN's shapes (block/checks.tcl's pdn_shapes.txt)."""
    out = {}
    for line in open(os.path.join(checks_dir, "pdn_shapes.txt")):
        net, layer, *xy = line.split()
        if layer in METALS:
            out.setdefault((layer, net), db.Region()).insert(db.Box(*map(int, xy)))
    return out


def read_placement(checks_dir):
    """[(instance, master, db.Trans)] of our cells (block/checks.tcl's placement.txt)."""
    out = []
    for line in open(os.path.join(checks_dir, "placement.txt")):
        inst, master, x, y, orient = line.split()
        out.append((inst, master, db.Trans(ORIENT[orient], int(x), int(y))))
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
