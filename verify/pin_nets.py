"""Every pin of a cell is one net inside the cell: all the shapes its label names are connected
through the cell's own conductors (Activ outside gates, GatPoly, Cont, Metal1-Metal5 and their vias).

Why a check of our own: a LEF pin with several rectangles (a bias pin's windows on two tracks) tells
the router they are joined inside the cell, so it reaches one and counts the pin connected. The kit's
LVS cannot see a pin drawn in two pieces: each piece carries the same label, the piece without devices
is dropped as a floating net, and the cell still matches its schematic. In a block that piece is then
an open. VDD and VSS are exempt: every rail of ours is a Metal1 followpin of the block's power grid,
which joins them (our cells' two VSS rails meet only there).

  pieces(gds, cell) -> {pin name: number of separate nets it is drawn in} (only those > 1)
  python -m verify.pin_nets [GDS] [cell ...]   exit 1 if a pin of a cell is drawn in pieces
"""
import sys

import klayout.db as db

from stscl.layers import LAYERS

GDS = dict(LAYERS, Metal5=(67, 0), Via4=(66, 0), **{"Metal4.text": (50, 25), "Metal5.text": (67, 25)})
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
VIAS = ("Via1", "Via2", "Via3", "Via4")
SUPPLIES = ("VDD", "VSS")


def _region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*GDS[name])))


def pieces(layout, cell):
    """{label: nets} for every label of the cell drawn on more than one separate net."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    poly = l2n.make_layer(layout.layer(*GDS["GatPoly"]), "GatPoly")
    # source/drain and tap diffusion: Activ off the gates (a gate separates its two sides)
    sd = l2n.make_polygon_layer(layout.layer(*GDS["Activ"]), "Activ") - poly
    l2n.register(sd, "sd")
    cont = l2n.make_layer(layout.layer(*GDS["Cont"]), "Cont")
    metals = {m: l2n.make_layer(layout.layer(*GDS[m]), m) for m in METALS}
    vias = {v: l2n.make_layer(layout.layer(*GDS[v]), v) for v in VIAS}
    texts = {m: l2n.make_text_layer(layout.layer(*GDS[f"{m}.text"]), f"{m}.text") for m in METALS
             if f"{m}.text" in GDS}
    for layer in (poly, sd, cont, *metals.values(), *vias.values()):
        l2n.connect(layer)
    l2n.connect(cont, poly)
    l2n.connect(cont, sd)
    l2n.connect(cont, metals["Metal1"])
    for k, v in enumerate(VIAS):
        l2n.connect(metals[METALS[k]], vias[v])
        l2n.connect(vias[v], metals[METALS[k + 1]])
    for m, t in texts.items():
        l2n.connect(metals[m], t)
    l2n.extract_netlist()
    count = {}
    for net in l2n.netlist().top_circuit().each_net():
        for name in set((net.name or "").split(",")) - {""}:
            count[name] = count.get(name, 0) + 1
    return {n: k for n, k in count.items() if k > 1 and n not in SUPPLIES}


def check(gds, names=None):
    layout = db.Layout()
    layout.read(gds)
    from stscl import cell_registry
    bad = {}
    for c in cell_registry.cells():
        if names and c.name not in names:
            continue
        found = pieces(layout, layout.cell(c.name))
        if found:
            bad[c.name] = found
    return bad


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    gds = argv[0] if argv else "build/library/nimble_tail.gds"
    bad = check(gds, argv[1:])
    for cell, found in bad.items():
        print(f"{cell}: " + ", ".join(f"{n} drawn in {k} pieces" for n, k in sorted(found.items())))
    print(f"pin nets: {len(bad)} cells with a pin drawn in pieces")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
