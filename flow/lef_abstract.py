"""A cell's abstract (what its LEF macro holds), read from its drawn layout: size, pins, OBS, antenna.

Every position comes from the layout (build/library/nimble_tail.gds) and from stscl/row.py; no
number of today's drawings is typed here.

- SIZE: the cell's prBoundary.
- pins: each pin shape (a metal's pin datatype) named by the net label inside it. Supply nets
  (VDD, VSS) keep their whole rail; a bias net (VBN, VBP) gets a window of about 1 um on each of its
  strips (Metal3 tracks today), where the router reaches it (no metal of the layers below and above
  near it), and the rest of the strip goes to the OBS; a signal net keeps its drawn pin shapes and
  its own metal over them (signal_port).
- OBS: Metal1 as one rectangle per band between rails (the bounding box of the cell's own Metal1
  there, clear of the rails); the metals above the drawn metal minus the pins, gaps that may hold no
  whole routing track closed (obs_close()) (not within a spacing of a pin), cut into rectangles, each of
  which covers drawn metal (a rectangle of closing alone is left out).
- OBS on the cut layers: each drawn via of the cell (Via1..) that lies on a pin shape of the metal
  below or above it, so that the router never drops a via of its own partly over one of ours there
  (two offset cuts are one cut of the wrong size: V2.a, M3.c1). Every other via lies under metal
  OBS, where the router puts no via anyway (and more cut OBS slows its pin access).
- ANTENNAGATEAREA of an input: the GatPoly over Activ on the pin's net (connected through GatPoly,
  Cont, the metals and their vias).
"""
from dataclasses import dataclass, field

import klayout.db as db

from stscl import row
from stscl.layers import LAYERS, conductors, cuts, metals
from stscl.pins import VBN, VBP, VDD, VSS
from stscl.rules import R

SUPPLIES = {VDD: "POWER", VSS: "GROUND"}
BIASES = (VBN, VBP)
METALS = metals()
BOUNDARY = "prBoundary"


def bias_window_w():
    """About 1 um: two sites, so that a Metal2 (or Metal4) track of the site pitch crosses it with a
    via's whole enclosure inside, wherever the tracks start."""
    return 2 * row.site_w()


def obs_close():
    """Gaps of the same layer narrower than this are closed in an OBS: a gap is left open only where it
    holds a whole routing track wherever the tracks fall (a wire, a spacing on each side and one
    track pitch, the site's: the tech LEF's Metal2 / Metal4 pitch, Metal3's is less). A narrower slot
    may hold no track at all, and the detailed router spends its pin-access time trying them
    (stscl_dff_sfb2: 2.1 s with slots from a wire and two spacings, 0.56 s with these; make lef-bench)."""
    return R.Mn_a + 2 * R.Mn_b + row.site_w()


@dataclass
class Abstract:
    name: str
    size: db.Box                                   # the prBoundary, nm
    pins: dict = field(default_factory=dict)       # net -> [(metal, db.Box)]
    obs: dict = field(default_factory=dict)        # metal -> [db.Box]
    gate_area: dict = field(default_factory=dict)  # net -> um2 of gate on the net
    split: dict = field(default_factory=dict)      # net -> number of pieces its pin shapes form in the cell


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def region(cell, name):
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(layer(layout, name))).merged()


def pin_shapes(cell):
    """{net: [(metal, box)]}: each pin shape with the net label that lies on it."""
    layout, out = cell.layout(), {}
    for metal in METALS:
        if f"{metal}.pin" not in LAYERS:
            continue
        texts = [s.text for s in cell.shapes(layer(layout, f"{metal}.text")).each() if s.is_text()]
        for shape in cell.shapes(layer(layout, f"{metal}.pin")).each():
            box = shape.bbox()
            names = {t.string for t in texts if box.contains(db.Point(t.x, t.y))}
            if len(names) != 1:
                raise ValueError(f"{cell.name}: {metal} pin shape {box} carries labels {sorted(names)} (one expected)")
            out.setdefault(names.pop(), []).append((metal, box))
    return out


def connectivity(cell):
    """A LayoutToNetlist of the cell's conductors (stscl.layers.conductors(): GatPoly, Cont, the metals and their vias)."""
    layout = cell.layout()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    names = conductors()
    layers = {n: l2n.make_layer(layer(layout, n), n) for n in names}
    for n in names:
        l2n.connect(layers[n])
    for a, b in zip(names, names[1:]):
        l2n.connect(layers[a], layers[b])
    l2n.extract_netlist()
    return l2n, layers


def net_at(l2n, layers, metal, box):
    return l2n.probe_net(layers[metal], db.Point(box.center().x, box.center().y))


def gate_area(l2n, layers, activ, net):
    """um2 of GatPoly over Activ on the net."""
    poly = l2n.shapes_of_net(net, layers["GatPoly"], True)
    return (poly & activ).area() * (l2n.internal_layout().dbu ** 2) if net else 0.0


def rail_boxes(pins):
    return [b for net in SUPPLIES for m, b in pins.get(net, []) if m == "Metal1"]


def window(strip, below, above):
    """A bias_window_w() window along the strip (a Metal3 track today), on a site: of the places where
    the cell's metal of the layers below and above (`below`, `above`) keeps clear of the window grown
    by a wire and a spacing (then a via from that layer reaches it), one clear on both sides, else on
    one, else the least covered; among those the nearest the strip's middle."""
    w, site = bias_window_w(), row.site_w()
    reach = R.Mn_a + R.Mn_b
    along_x = strip.width() >= strip.height()
    lo, hi = (strip.left, strip.right) if along_x else (strip.bottom, strip.top)
    mid = (lo + hi) // 2
    best = None
    p = -(-lo // site) * site
    while p + w <= hi:
        win = db.Box(p, strip.bottom, p + w, strip.top) if along_x else db.Box(strip.left, p, strip.right, p + w)
        zone = db.Region(win.enlarged(reach, reach))
        covered = [(layer & zone).area() for layer in (below, above)]
        key = (sum(1 for a in covered if a), min(covered), abs((2 * p + w) // 2 - mid), p)
        best = min(best, (key, win)) if best else (key, win)
        p += site
    if best is None:
        raise ValueError(f"bias strip {strip} is shorter than a {w} nm window")
    return best[1]


def neighbours(metal_regions, m):
    """The drawn metal of the layers just below and just above metal m (empty where there is none)."""
    k = METALS.index(m)
    return tuple(metal_regions[METALS[j]] if 0 <= j < len(METALS) else db.Region() for j in (k - 1, k + 1))


def to_boxes(reg):
    """A region as rectangles (horizontal slabs of its merged polygons)."""
    out = []
    for poly in reg.merged().each():
        for trap in poly.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            out.append(trap.bbox())
    return sorted(out, key=lambda b: (b.bottom, b.left, b.top, b.right))


def closed(reg, gap):
    """Gaps narrower than `gap` filled (size up by half, merge, size back)."""
    h = gap // 2
    return reg.sized(h).merged().sized(-h)


def metal1_obs(metal1, rails, size):
    """One rectangle per band between rails: the bounding box of the band's Metal1, clear of the rails."""
    out = []
    edges = sorted({b.bottom for b in rails} | {b.top for b in rails} | {size.bottom, size.top})
    rail_r = db.Region(rails)
    for lo, hi in zip(edges, edges[1:]):
        band = db.Box(size.left, lo, size.right, hi)
        if (rail_r & db.Region(band)).area() == band.area():
            continue                    # the band is a rail
        inside = (metal1 - rail_r) & db.Region(band)
        if not inside.is_empty():
            out.append(inside.bbox() & band)
    return out


def signal_port(l2n, layers, shapes, nets):
    """A signal pin: its drawn pin shapes and, on each metal above them, the pieces of
    its net's metal that lie over them (the metal of a via stack on the pin shape), so that no metal
    of the pin's own net is an OBS over it: a via on the pin shape lands on the pin."""
    lowest = min(METALS.index(m) for m, _ in shapes)
    port = {m: db.Region() for m in METALS[lowest:]}
    for m, b in shapes:
        port[m].insert(b)
    footprint = db.Region([b for _, b in shapes])
    for n in nets:
        for m in METALS[lowest + 1:]:
            port[m].insert(l2n.shapes_of_net(n, layers[m], True).merged().interacting(footprint))
    return [(m, b) for m in port for b in to_boxes(port[m])]


def obs_region(rest, pins):
    """An OBS of a layer: the drawn metal `rest` (no pin) with its gaps closed (obs_close()), the
    closing kept a spacing (Mn.b) away from the pins, so that a pin is never walled in by a fill of
    the abstract's own making."""
    fill = closed(rest, obs_close()) - rest - pins.sized(R.Mn_b)
    return (rest + fill).merged()


def read(cell):
    """The Abstract of a drawn cell."""
    layout = cell.layout()
    size = region(cell, BOUNDARY).bbox()
    pins = pin_shapes(cell)
    metal = {m: region(cell, m) for m in METALS}
    rails = rail_boxes(pins)
    out = Abstract(cell.name, size)
    l2n, layers = connectivity(cell)
    activ = db.Region(cell.begin_shapes_rec(layer(layout, "Activ")))
    for net, shapes in sorted(pins.items()):
        nets = {}
        for m, b in shapes:
            n = net_at(l2n, layers, m, b)
            if n:
                nets[n.cluster_id] = n
        out.split[net] = len(nets)
        if net in SUPPLIES:
            out.pins[net] = list(shapes)
        elif net in BIASES:
            out.pins[net] = [(m, b if m == METALS[0] else window(b, *neighbours(metal, m))) for m, b in shapes]
        else:
            out.pins[net] = signal_port(l2n, layers, shapes, nets.values())
            out.gate_area[net] = sum(gate_area(l2n, layers, activ, n) for n in nets.values())
    pin_r = {m: db.Region() for m in METALS}
    for shapes in out.pins.values():
        for m, b in shapes:
            pin_r[m].insert(b)
    m1 = metal1_obs(metal["Metal1"] - pin_r["Metal1"], rails, size)
    if m1:
        out.obs["Metal1"] = m1
    for m in METALS[1:]:
        rest = metal[m] - pin_r[m]
        if rest.is_empty():
            continue
        out.obs[m] = [b for b in to_boxes(obs_region(rest, pin_r[m])) if not (rest & db.Region(b)).is_empty()]
    for v in cuts():
        k = int(v[3:])                                   # Via<k> joins Metal<k> and Metal<k+1>
        on_pins = pin_r.get(f"Metal{k}", db.Region()) + pin_r.get(f"Metal{k + 1}", db.Region())
        drawn = region(cell, v).interacting(on_pins)
        if not drawn.is_empty():
            out.obs[v] = to_boxes(drawn)
    return out
