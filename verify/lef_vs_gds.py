"""LEF-vs-GDS: a LEF file read back with KLayout's LEF reader, each macro against its drawn cell.

For every macro:
- SIZE (the reader's OUTLINE) equals the cell's prBoundary;
- every pin rectangle lies on drawn metal of its layer that belongs to the net carrying the pin's
  name as a label (the net through GatPoly, Cont, the metals and their vias: stscl.layers.conductors(),
  a KLayout LayoutToNetlist of the GDS cell; labels on the metals' text layers);
- every OBS rectangle covers drawn metal of its layer;
- every piece of drawn metal (stscl.layers.metals()) lies under a pin or an OBS of its layer, and every
  drawn via (stscl.layers.cuts()) on a pin shape under an OBS of its cut layer.

  python -m verify.lef_vs_gds views/lef/nimble_tail.lef [build/library/nimble_tail.gds]
"""
import sys

import klayout.db as db

from stscl.layers import LAYERS, conductors, cuts, metals

METALS = metals()
CUTS = cuts()     # OBS only: every drawn via of a cell
CONDUCTORS = conductors()
PIN_PROP = "pin"


def read_lef(path):
    """The LEF as a KLayout layout: a cell per macro, pin shapes on "<layer>.PIN" carrying their pin
    name as the property PIN_PROP, OBS on "<layer>.OBS", SIZE as "OUTLINE"."""
    cfg = db.LEFDEFReaderConfiguration()
    cfg.produce_pin_props = True
    cfg.pin_property_name = PIN_PROP
    cfg.macro_resolution_mode = 1          # the LEF's own geometry, never a GDS cell named by FOREIGN
    opt = db.LoadLayoutOptions()
    opt.lefdef_config = cfg
    layout = db.Layout()
    layout.read(path, opt)
    return layout


def _layers(layout):
    return {layout.get_info(li).name: li for li in layout.layer_indexes()}


def macro(layout, name):
    """{'size': Box | None, 'pins': {net: {metal: [Box]}}, 'obs': {metal: [Box]}} of a macro."""
    cell, names = layout.cell(name), _layers(layout)
    out = {"size": None, "pins": {}, "obs": {}}
    if "OUTLINE" in names:
        boxes = [s.bbox() for s in cell.shapes(names["OUTLINE"]).each()]
        out["size"] = boxes[0] if boxes else None
    for m in METALS:
        for s in cell.shapes(names[f"{m}.PIN"]).each() if f"{m}.PIN" in names else ():
            out["pins"].setdefault(s.property(PIN_PROP), {}).setdefault(m, []).append(s.bbox())
    for m in METALS + CUTS:
        for s in cell.shapes(names[f"{m}.OBS"]).each() if f"{m}.OBS" in names else ():
            out["obs"].setdefault(m, []).append(s.bbox())
    return out


class Drawn:
    """A GDS cell's metal, its prBoundary and its labelled nets."""

    def __init__(self, cell):
        layout = cell.layout()
        idx = {n: layout.layer(*LAYERS[n]) for n in LAYERS}
        self.metal = {m: db.Region(cell.begin_shapes_rec(idx[m])).merged() for m in METALS + CUTS}
        self.boundary = db.Region(cell.begin_shapes_rec(idx["prBoundary"])).bbox()
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.layers = {n: self.l2n.make_layer(idx[n], n) for n in CONDUCTORS}
        for n in CONDUCTORS:
            self.l2n.connect(self.layers[n])
        for a, b in zip(CONDUCTORS, CONDUCTORS[1:]):
            self.l2n.connect(self.layers[a], self.layers[b])
        self.l2n.extract_netlist()
        self.labels = {}                     # net name -> {cluster id: net}
        for m in METALS:
            if f"{m}.text" not in idx:
                continue
            for s in cell.shapes(idx[f"{m}.text"]).each():
                if s.is_text():
                    net = self.l2n.probe_net(self.layers[m], db.Point(s.text.x, s.text.y))
                    if net:
                        self.labels.setdefault(s.text.string, {})[net.cluster_id] = net

    def net_metal(self, name, metal):
        """The drawn metal of a layer on the nets labelled `name`."""
        r = db.Region()
        for net in self.labels.get(name, {}).values():
            r.insert(self.l2n.shapes_of_net(net, self.layers[metal], True))
        return r.merged()


def check_macro(view, drawn, name):
    problems = []
    if view["size"] != drawn.boundary:
        problems.append(f"{name}: SIZE {view['size']} is not the prBoundary {drawn.boundary}")
    covered = {m: db.Region() for m in METALS + CUTS}
    for net, by_layer in sorted(view["pins"].items()):
        if net not in drawn.labels:
            problems.append(f"{name}: pin {net} names no labelled net of the layout")
            continue
        for m, boxes in by_layer.items():
            on_net = drawn.net_metal(net, m)
            for b in boxes:
                covered[m].insert(b)
                if not (db.Region(b) - drawn.metal[m]).is_empty():
                    problems.append(f"{name}: pin {net} {m} {b} is not on drawn {m}")
                elif not (db.Region(b) - on_net).is_empty():
                    problems.append(f"{name}: pin {net} {m} {b} lies on drawn {m} of another net")
    for m, boxes in view["obs"].items():
        for b in boxes:
            covered[m].insert(b)
            if (db.Region(b) & drawn.metal[m]).is_empty():
                problems.append(f"{name}: OBS {m} {b} covers no drawn {m}")
    for m in METALS + CUTS:
        bare = drawn.metal[m] - covered[m]
        if m in CUTS:          # a via matters to the router only where it lies on a pin shape
            k = int(m[3:])
            pins = db.Region([b for by in view["pins"].values() for l in (f"Metal{k}", f"Metal{k + 1}")
                              for b in by.get(l, [])])
            bare = bare.interacting(pins)
        if not bare.is_empty():
            problems.append(f"{name}: drawn {m} under no pin or OBS: {bare.count()} pieces, first {bare.bbox()}")
    return problems


def check(lef_path, gds_path, names=None):
    """Every problem of the LEF against the GDS ([] when they agree); names: the macros the LEF
    must hold (None: those it holds, at least one: a LEF the reader finds no MACRO in is a problem)."""
    lef, gds = read_lef(lef_path), db.Layout()
    gds.read(gds_path)
    macros = [c.name for c in lef.each_cell()]
    problems = [] if macros else [f"{lef_path}: no MACRO read from it"]
    for name in names or macros:
        if lef.cell(name) is None:
            problems.append(f"{name}: no macro in {lef_path}")
            continue
        cell = gds.cell(name)
        if cell is None:
            problems.append(f"{name}: no cell in {gds_path}")
            continue
        problems += check_macro(macro(lef, name), Drawn(cell), name)
    return problems


if __name__ == "__main__":
    from flow.lef import library_gds
    found = check(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else library_gds())
    print("\n".join(found) or "LEF agrees with the GDS")
    sys.exit(1 if found else 0)
