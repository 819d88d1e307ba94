"""DC test of a cell with no devices (tap, fill): its supply nets, traced through Metal1,
Cont and Activ, are separate (no DC path from VDD to VSS), every rail crosses the cell, and every
tap strip is tied to its rail (a ptap, under pSD, to VSS; an ntap to VDD) and, in a cell that
draws taps, every NWell holds an ntap tied to VDD: a tap whose one contact is gone ties nothing,
and no LVS sees it (no device).

  rails(canvas) -> {net: [merged shapes]}; problems(canvas) -> list of messages
"""
import klayout.db as db

CONDUCTORS = ("Metal1", "Cont", "Activ")


def _shapes(canvas):
    """Every merged conductor polygon, as (layer, Region of one polygon)."""
    out = []
    for layer in CONDUCTORS:
        for poly in canvas.regions[layer].merged().each():
            out.append((layer, db.Region(poly)))
    return out


def _components(shapes):
    """Union-find over touching shapes: Metal1-Cont and Cont-Activ join (not Metal1-Activ)."""
    parent = list(range(len(shapes)))

    def root(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    joins = {("Metal1", "Cont"), ("Cont", "Activ"), ("Metal1", "Metal1"), ("Activ", "Activ")}
    for i, (la, ra) in enumerate(shapes):
        for j in range(i + 1, len(shapes)):
            lb, rb = shapes[j]
            if (la, lb) in joins or (lb, la) in joins:
                if not (ra & rb).is_empty():
                    parent[root(i)] = root(j)
    return [root(i) for i in range(len(shapes))]


def problems(canvas):
    shapes = _shapes(canvas)
    comp = _components(shapes)
    width = canvas.regions["prBoundary"].bbox()
    net_of = {}
    for layer, text, x, y in canvas.labels:
        if layer != "Metal1.text":
            continue
        spot = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
        here = [k for k, (l, r) in enumerate(shapes) if l == "Metal1" and not (r & spot).is_empty()]
        if not here:
            return [f"label {text} at ({x}, {y}) is on no Metal1"]
        net_of.setdefault(text, set()).add(comp[here[0]])
        rail = shapes[here[0]][1].bbox()
        if rail.left > width.left or rail.right < width.right:
            return [f"the {text} rail at y={y} does not cross the cell ({rail.left}..{rail.right})"]
    bad = ties(canvas, shapes, comp, net_of)
    nets = sorted(net_of)
    for i, a in enumerate(nets):
        for b in nets[i + 1:]:
            if net_of[a] & net_of[b]:
                bad.append(f"{a} and {b} are joined (DC path in Metal1/Cont/Activ)")
    return bad


def ties(canvas, shapes, comp, net_of):
    """Tap strips not tied to their rail, wells with no ntap tied to VDD."""
    psd = canvas.regions["pSD"].merged()
    on = {c: t for t, cs in net_of.items() for c in cs}
    bad, tied_ntaps = [], db.Region()
    for k, (layer, r) in enumerate(shapes):
        if layer != "Activ":
            continue
        want = "VSS" if not (r & psd).is_empty() else "VDD"
        b = r.bbox()
        if on.get(comp[k]) != want:
            bad.append(f"the {'ptap' if want == 'VSS' else 'ntap'} strip at ({b.center().x}, {b.center().y}) "
                       f"is tied to no {want} rail")
        elif want == "VDD":
            tied_ntaps += r
    if not any(layer == "Activ" for layer, _ in shapes):
        return bad              # a fill cell: no tap; its well is its neighbours' (merged with theirs)
    for well in canvas.regions["NWell"].merged().each():
        if tied_ntaps.interacting(db.Region(well)).is_empty():
            b = well.bbox()
            bad.append(f"the NWell at ({b.center().x}, {b.center().y}) holds no ntap tied to VDD")
    return bad
