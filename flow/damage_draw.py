"""The damages of the damage suite (flow/damage.py), each drawn on a copy of a cell's canvas
(edited in place; it returns what it did, or raises NoTarget when the cell has nothing to hit).

  RANDOM: {kind: (canvas, rng) -> description}: a cut removed, a shape moved toward its nearest
          neighbour below its layer's spacing rule, two pin labels swapped, a signal or a supply
          label moved off its shape
  NAMED:  the deliberate forms, with the checks that must catch them (and those shown to miss them)
"""
from dataclasses import dataclass

import klayout.db as db

from flow import faults
from stscl import row
from stscl.pins import VBN, VBP, VDD, VSS
from stscl.rules import R

SUPPLIES = (VDD, VSS, VBN, VBP)
CUTS = ("Cont", "Via1", "Via2", "Via3")
SPACING = {"Activ": "Act_b", "GatPoly": "Gat_b", "Cont": "Cnt_b", "Metal1": "M1_b", "Via1": "V1_b",
           "Metal2": "Mn_b", "Via2": "Vn_b", "Metal3": "Mn_b", "Via3": "Vn_b", "Metal4": "Mn_b",
           "NWell": "NW_b", "pSD": "pSD_b"}
LABEL_STEP = 100                # nm: a shifted label tries spots this far apart


class NoTarget(Exception):
    """The cell has nothing this kind of damage can hit (no signal pin in a fill cell)."""


def spacing(layer):
    return getattr(R, SPACING[layer])


def sorted_polys(region):
    return sorted(region.merged().each(), key=lambda p: (p.bbox().left, p.bbox().bottom, str(p)))


# --- the damage -------------------------------------------------------------------------------

def remove_cut(canvas, rng):
    layers = [l for l in CUTS if not canvas.regions[l].is_empty()]
    if not layers:
        raise NoTarget("no Cont or Via")
    layer = rng.choice(layers)
    polys = sorted_polys(canvas.regions[layer])
    p = rng.choice(polys)
    canvas.regions[layer] = canvas.regions[layer].merged() - db.Region(p)
    b = p.bbox()
    return f"{layer} {b.width()}x{b.height()} nm at ({b.center().x}, {b.center().y}) removed (1 of {len(polys)})"


DIRECTIONS = ((1, 0, "right"), (-1, 0, "left"), (0, 1, "up"), (0, -1, "down"))


def gap(poly, others, dx, dy, reach):
    """How far (nm, on the grid) poly moves along (dx, dy) before it overlaps others; None if
    nothing is within reach."""
    def hits(d):
        swept = db.Region(poly.minkowski_sum(db.Edge(0, 0, dx * d, dy * d), False))
        return not (swept & others).is_empty()
    g = R.grid
    if not hits(reach):
        return None
    lo, hi = 0, reach // g            # hits(lo * g) false, hits(hi * g) true
    while hi - lo > 1:
        mid = (lo + hi) // 2
        lo, hi = (lo, mid) if hits(mid * g) else (mid, hi)
    return lo * g


def nearest(poly, others, reach):
    """(gap, dx, dy, direction name) of the nearest neighbour of poly along x or y, or None."""
    found = [(g, dx, dy, name) for dx, dy, name in DIRECTIONS
             if (g := gap(poly, others, dx, dy, reach)) is not None]
    return min(found) if found else None


def move_toward_neighbour(canvas, layer, poly, target):
    """Move poly (a merged shape of layer) toward its nearest neighbour, leaving `target` nm."""
    region = canvas.regions[layer].merged()
    others = region - db.Region(poly)
    near = nearest(poly, others, row.cell_h())
    if near is None or near[0] <= target:
        raise NoTarget(f"no {layer} neighbour to move toward")
    g, dx, dy, name = near
    step = g - target
    moved = poly.moved(dx * step, dy * step)
    if not (db.Region(moved) & others).is_empty():
        raise AssertionError("the moved shape overlaps its neighbour")
    if db.Region(moved).separation_check(others, spacing(layer)).is_empty():
        raise AssertionError(f"the moved {layer} shape still keeps {SPACING[layer]} to every neighbour")
    canvas.regions[layer] = others + db.Region(moved)
    b = poly.bbox()
    rule = SPACING[layer].replace("_", ".")
    return (f"{layer} {b.width()}x{b.height()} nm at ({b.center().x}, {b.center().y}) moved {step} nm {name}: "
            f"{target} nm from its neighbour ({rule} {spacing(layer)} nm)")


def move_random_shape(canvas, rng):
    layers = [l for l in SPACING if canvas.regions[l].merged().count() >= 2]
    if not layers:
        raise NoTarget("no layer with two shapes")
    layer = rng.choice(layers)
    rule = spacing(layer)
    target = rng.randrange(1, rule // R.grid) * R.grid
    polys = sorted_polys(canvas.regions[layer])
    rng.shuffle(polys)
    for p in polys:
        try:
            return move_toward_neighbour(canvas, layer, p, target)
        except NoTarget:
            continue
    raise NoTarget(f"no {layer} shape has a neighbour")


def swap_labels(canvas, rng):
    texts = sorted({t for _, t, _, _ in canvas.labels})
    a, b = rng.sample(texts, 2)
    ia = rng.choice([i for i, l in enumerate(canvas.labels) if l[1] == a])
    ib = rng.choice([i for i, l in enumerate(canvas.labels) if l[1] == b])
    ia, ib = sorted((ia, ib))           # one description per swap, whichever label was drawn first
    la, lb = canvas.labels[ia], canvas.labels[ib]
    a, b = la[1], lb[1]
    canvas.labels[ia] = (la[0], b, la[2], la[3])
    canvas.labels[ib] = (lb[0], a, lb[2], lb[3])
    return f"labels {a} ({la[0]} at ({la[2]}, {la[3]})) and {b} ({lb[0]} at ({lb[2]}, {lb[3]})) swapped"


def off_shape(canvas, index, rng):
    """Move label `index` to the nearest spot (LABEL_STEP apart, inside the cell) on no shape of
    its metal: drawn or pin."""
    layer, text, x, y = canvas.labels[index]
    metal = layer.split(".")[0]
    taken = canvas.regions[metal].merged() + canvas.regions[f"{metal}.pin"].merged()
    box = canvas.regions["prBoundary"].bbox()
    dirs = list(DIRECTIONS)
    rng.shuffle(dirs)
    for k in range(1, box.height() // LABEL_STEP):
        for dx, dy, _ in dirs:
            nx, ny = x + dx * k * LABEL_STEP, y + dy * k * LABEL_STEP
            spot = db.Region(db.Box(nx - 1, ny - 1, nx + 1, ny + 1))
            if box.contains(db.Point(nx, ny)) and taken.interacting(spot).is_empty():
                canvas.labels[index] = (layer, text, nx, ny)
                return f"label {text} ({layer}) moved from ({x}, {y}) to ({nx}, {ny}), off its shape"
    raise NoTarget(f"no spot off the {metal} shapes near label {text}")


def shift_label(canvas, rng, supply):
    picks = [i for i, l in enumerate(canvas.labels) if (l[1] in SUPPLIES) == supply]
    if not picks:
        raise NoTarget("no " + ("supply" if supply else "signal") + " label")
    return off_shape(canvas, rng.choice(picks), rng)


RANDOM = {"contact": remove_cut, "spacing": move_random_shape, "label_swap": swap_labels,
          "signal_shift": lambda c, rng: shift_label(c, rng, False),
          "supply_shift": lambda c, rng: shift_label(c, rng, True)}


# --- the named, deliberate forms ----------------------------------------------------------------

def spacing_one_below(canvas, layer="Metal1"):
    """The layer's closest pair of shapes brought one grid step below the spacing rule."""
    region = canvas.regions[layer].merged()
    best = None
    for p in sorted_polys(region):
        near = nearest(p, region - db.Region(p), 2 * spacing(layer))
        if near and (best is None or near[0] < best[0]):
            best = (near[0], p)
    if best is None:
        raise NoTarget(f"no two {layer} shapes within reach")
    return move_toward_neighbour(canvas, layer, best[1], spacing(layer) - R.grid)


def label_off(text, which=0):
    def damage(canvas, rng):
        picks = sorted((i for i, l in enumerate(canvas.labels) if l[1] == text), key=lambda i: canvas.labels[i][3])
        return off_shape(canvas, picks[which], rng)
    return damage


@dataclass
class Named:
    key: str
    cell: str
    kind: str
    what: str
    damage: object          # (canvas, rng) -> description
    expect: tuple           # the checks that must catch it
    miss: tuple = ()        # checks shown NOT to see it (why the catching check is needed)


NAMED = [
    Named("spacing_cut", "stscl_buf", "spacing", "a spacing cut below its rule: the closest two Metal1 "
          "shapes one grid step under M1.b", lambda c, rng: spacing_one_below(c), ("kit DRC + NW.b1",)),
    Named("tail_cont", "stscl_buf", "contact", "the only contact of a node removed (flow/faults.py "
          "tail_cont: the tail source strip's Cont)", lambda c, rng: faults.remove_tail_contact(c), ("kit LVS",)),
    Named("load_tie", "stscl_buf", "contact", "an inner node cut (flow/faults.py load_tie: the Metal1 from "
          "the Z_N load's ntap to its drain)", lambda c, rng: faults.cut_load_tie(c), ("kit LVS",)),
    Named("mux2_swap", "stscl_mux2", "label_swap", "two inputs of an asymmetric cell swapped (flow/faults.py "
          "mux2_swap: S<->B, S_N<->B_N)", lambda c, rng: faults.swap_mux2_pairs(c), ("kit LVS",)),
    Named("mux2_s_off", "stscl_mux2", "signal_shift", "the select label S moved off its shape",
          label_off("S"), ("kit LVS", "label check")),
    Named("buf_vss_off", "stscl_buf", "supply_shift", "the VSS label of the bottom rail moved off it "
          "(VSS still labelled on the top rail)", label_off(VSS, 0), ("label check",), ("kit LVS",)),
]


def vbn_track_cut(canvas, rng):
    """Every Via2 on the upper VBN track removed: the track keeps its VBN label, off the net."""
    _, _, x, y = max((l for l in canvas.labels if l[1] == VBN), key=lambda l: l[3])
    track = canvas.regions["Metal3"].merged().interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)))
    vias = canvas.regions["Via2"].merged()
    cut = vias.interacting(track)
    if cut.is_empty():
        raise NoTarget("no Via2 on the upper VBN track")
    canvas.regions["Via2"] = vias - cut
    return f"the {cut.count()} Via2 of the VBN track at y {y} removed (its label stays)"


def tap_untied(canvas, rng):
    """The tap's ntap contact(s) removed: the ntap and the VDD well float."""
    y = next(y for _, t, _, y in canvas.labels if t == VDD)
    box = canvas.regions["prBoundary"].bbox()
    conts = canvas.regions["Cont"].merged()
    cut = conts.interacting(db.Region(db.Box(box.left, y - 1, box.right, y + 1)))
    canvas.regions["Cont"] = conts - cut
    return f"the {cut.count()} Cont of the ntap under the VDD rail removed"


NAMED += [
    Named("vbn_track_cut", "stscl_buf", "contact", "a bias track cut from its twin (an escape of the "
          "random contact damage, seed 15: the label check's one-net rule added for it)", vbn_track_cut,
          ("label check",), ("kit LVS",)),
    Named("tap_untied", "stscl_tap", "contact", "the tap's ntap untied (an escape of the random contact "
          "damage, seed 15: the rail DC test's tie rule added for it)", tap_untied, ("rail DC",)),
]
