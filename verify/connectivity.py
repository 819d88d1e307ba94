"""Shape connectivity of a cell's layout: which conductor shapes form one net.

Finer than LVS, which sees only device terminals: two layouts with the same shapes have the same
connectivity only if every shape sits in a net with the same other shapes. Used to prove a removed
contact harmless: it was one of several joining the same shapes, so every net keeps every shape.

Conductors (merged polygons): source/drain Activ (Activ minus GatPoly), GatPoly, Cont, every metal
and via the library draws (stscl.layers.metals(), cuts()) and NWell; joined where they overlap:
Activ / GatPoly - Cont - Metal1 - Via1 - Metal2 - Via2 - ... up the stack, and NWell - the N+ Activ
(not under pSD) inside it (a well tap).

  nets(canvas) -> frozenset of nets, each a frozenset of (layer, polygon text)
  same_nets(good, damaged) -> (bool, message): every shape of the damaged layout is in a net with
                              the same shapes as in the good one (shapes only in `good` dropped)
"""
import klayout.db as db

from stscl.layers import metals


def _stack():
    """Cont, Metal1, then each Via<n> with its Metal<n+1>, as far up as the library draws."""
    out = ["Cont", "Metal1"]
    for m in metals()[1:]:
        out += [f"Via{int(m[5:]) - 1}", m]
    return tuple(out)


STACK = _stack()
JOINS = [("SD", "Cont"), ("GatPoly", "Cont")] + list(zip(STACK, STACK[1:])) + [("NWell", "NTAP")]


def conductors(canvas):
    r = canvas.regions
    gate = r["GatPoly"].merged()
    sd = r["Activ"].merged() - gate
    layers = {"SD": sd, "GatPoly": gate, "NWell": r["NWell"].merged(),
              "NTAP": (sd & r["NWell"]) - r["pSD"]}
    for name in STACK:
        layers[name] = r[name].merged()
    return {name: list(reg.each()) for name, reg in layers.items()}


def _union(parent, a, b):
    while parent[a] != a:
        a = parent[a]
    while parent[b] != b:
        b = parent[b]
    parent[a] = b


def _root(parent, a):
    while parent[a] != a:
        parent[a] = parent[parent[a]]
        a = parent[a]
    return a


def nets(canvas):
    shapes = conductors(canvas)
    ids = {(layer, i): (layer, str(p)) for layer, polys in shapes.items() for i, p in enumerate(polys)}
    parent = {k: k for k in ids}
    for a, b in JOINS:
        boxes = [(j, q.bbox(), q) for j, q in enumerate(shapes[b])]
        for i, p in enumerate(shapes[a]):
            pb, rp = p.bbox(), None
            for j, qb, q in boxes:
                if not pb.overlaps(qb):
                    continue
                rp = rp or db.Region(p)
                if not (rp & db.Region(q)).is_empty():
                    _union(parent, (a, i), (b, j))
    # an NTAP piece is the same Activ as its SD piece: join them
    for i, p in enumerate(shapes["NTAP"]):
        rp = db.Region(p)
        for j, q in enumerate(shapes["SD"]):
            if p.bbox().overlaps(q.bbox()) and not (rp & db.Region(q)).is_empty():
                _union(parent, ("NTAP", i), ("SD", j))
    groups = {}
    for k in ids:
        groups.setdefault(_root(parent, k), set()).add(ids[k])
    return frozenset(frozenset(g) for g in groups.values())


def same_nets(good, damaged):
    """(True, how many nets) if the damaged layout's shapes group into nets as the good layout's
    do, once the shapes the damage removed are dropped from the good nets; else (False, why)."""
    g, d = nets(good), nets(damaged)
    kept = set().union(*d) if d else set()
    gone = set().union(*g) - kept
    if kept - set().union(*g):
        return False, f"{len(kept - set().union(*g))} shapes not in the good layout (moved or added)"
    g_kept = frozenset(n - gone for n in g if n - gone)
    if g_kept == d:
        return True, f"{len(d)} nets, each with the same shapes ({len(gone)} shape(s) removed)"
    split = [n for n in g_kept if n not in d]
    return False, f"{len(split)} net(s) of the good layout split or joined"
