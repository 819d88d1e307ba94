"""DC test of a cell with no devices (tap, fill): its supply nets, traced through Metal1,
Cont and Activ, are separate (no DC path from VDD to VSS) and every rail crosses the cell.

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
    bad = []
    nets = sorted(net_of)
    for i, a in enumerate(nets):
        for b in nets[i + 1:]:
            if net_of[a] & net_of[b]:
                bad.append(f"{a} and {b} are joined (DC path in Metal1/Cont/Activ)")
    return bad
