"""The abutment arrays: every edge of ours, in all four orientations, beside every edge of
every sg13g2_stdcell cell, beside every edge of ours, and beside every filler in one-site and
wider gaps; built as a placer would put cells (side by side on the site grid, double rows
stacked so that rails are shared, kit cells R0 below and MX above or both mirrored), then the
kit DRC (full) and our NW.b1 check on each array, the arrays in parallel.

  python -m flow.abutment [--out DIR] [kit|ours|gaps ...]   (exit 1 if an array has a finding)

Why a covering arrangement is enough (docs/row-architecture.md, 'Abutment check'): a DRC
rule relates shapes no farther apart than its value, and the largest one that acts across
a side edge is NW.b1 (1.80 um); a neighbour reaches at most the kit's NWell reach (0.30 um)
past its edge. So of a cell only what lies within WINDOW = NW.b1 + kit NWell reach (2.10 um,
our load-well keep-out) of an edge can meet a neighbour's shape in a rule: that is the
edge's *profile*. Cells whose edges (in an orientation) have the same profile abut
everything alike, and one of them stands for all. The kit is taken whole: each edge of each
of its cells (all 84 of the GDS / LEF, both sides, in the lower row and in the upper) meets
each of our profiles; for the kit arrays the profile holds the layers the kit draws near its
edges (front end, Cont, Metal1: its Metal2 lies farther inside than any Metal2 rule, checked
in `kit_profile_layers`). Across a filler our two edges are independent (each of our
keep-outs keeps at least half of its rule) but for the net of an untied fill well of ours,
which only its neighbours can tie: so each side of each gap type is covered with a kit cell
on the other side and with one of ours -- for gaps holding an untied well, both one of ours
with a well at that edge and one with none.

Taps: a tap cell starts and ends every double row, and one comes in whenever a run would
otherwise leave a transistor more than LU.b from a ptap (every kit cell, fillers included,
holds a contacted ptap row of its own: kit_tapped()).
"""
import argparse
import os
import re
import sys
from collections import defaultdict
from concurrent.futures import ThreadPoolExecutor
from functools import lru_cache

import klayout.db as db

from stscl import cell_registry, gds, kit_edges, row
from stscl.layers import LAYERS
from stscl.rules import R

BUILD = os.path.join(cell_registry.ROOT, "build", "abutment")
TAP = "stscl_tap"
ORIENTS = ("R0", "MY", "MX", "R180")
MIRROR = {"R0": "MY", "MY": "R0", "MX": "R180", "R180": "MX"}   # the same cell mirrored about y
BAND = 200_000          # a double row's length, nm (arrays stay about square)
WIDEST = 16_000         # more than the widest cell of ours or the kit's, nm
FRONT = ("Activ", "GatPoly", "Cont", "nSD", "pSD", "NWell", "Metal1")
SKIP_DT = (2, 25)       # pin and text datatypes
TEXT = (63, 0)          # the kit's TEXT layer
RECOG_DIODE = (99, 31)  # the antenna cell's diode recognition layer
ARRAYS = ("kit", "ours", "gaps")
PART_ROWS = 80          # double rows per kit DRC run of an array at most (parts())


def window():
    """How far from an edge a shape can take part in a rule with a neighbour's shape, nm."""
    return R.NW_b1 + row.kit_reach("NWell")


def run_limit():
    """Longest run of ours between two tap cells: no transistor more than LU.b from a ptap."""
    return 2 * R.LU_b - 2 * our_width(TAP)


# ---------------------------------------------------------------- cells and their edges

@lru_cache(maxsize=1)
def ours():
    """{name: canvas} of every cell of ours."""
    return {c.name: c.canvas() for c in cell_registry.cells()}


def our_width(name):
    return ours()[name].regions["prBoundary"].bbox().width()


def our_fillers():
    return [c.name for c in cell_registry.cells() if not c.logic and (c.name.startswith("stscl_fill") or c.name == TAP)]


def kit_lef_cells():
    """{name: LEF CLASS} of every macro of the kit's stdcell LEF."""
    text = open(row.kit_lef()).read()
    return {m.group(1): " ".join(m.group(2).split())
            for m in re.finditer(r"^MACRO (\S+)\s.*?^\s*CLASS\s+([^;]*);", text, re.M | re.S)}


@lru_cache(maxsize=1)
def kit_layout():
    layout = db.Layout()
    layout.read(kit_edges.kit_gds())
    return layout


def kit_cells():
    """Every cell of the kit GDS with a boundary, by name: the whole library."""
    layout = kit_layout()
    bnd = layout.layer(*LAYERS["prBoundary"])
    return sorted(c.name for c in layout.each_cell() if not db.Region(c.begin_shapes_rec(bnd)).is_empty())


def kit_fillers():
    """The kit's fill, decap, antenna and tie cells (LEF CLASS CORE SPACER / ANTENNACELL, and
    the tie cells): what a flow drops into gaps."""
    classes = kit_lef_cells()
    return [n for n in kit_cells() if "SPACER" in classes.get(n, "") or "ANTENNA" in classes.get(n, "")
            or re.match(r"sg13g2_tie", n)]


@lru_cache(maxsize=None)
def kit_regions(name):
    """{(layer, datatype): Region} of a kit cell's drawing layers, and its boundary box."""
    layout = kit_layout()
    cell = layout.cell(name)
    out = {}
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        if (info.layer, info.datatype) in (LAYERS["prBoundary"], TEXT) or info.datatype in SKIP_DT:
            continue
        r = db.Region(cell.begin_shapes_rec(li))
        if not r.is_empty():
            out[(info.layer, info.datatype)] = r
    bnd = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["prBoundary"]))).bbox()
    return out, bnd


@lru_cache(maxsize=None)
def kit_tapped(name):
    """Does the kit cell hold a ptap (contacted P+ Activ outside NWell) of its own?"""
    regs, _ = kit_regions(name)
    get = lambda n: regs.get(LAYERS[n], db.Region())
    ptap = (get("Activ") & get("pSD")) - get("NWell")
    return not ptap.interacting(get("Cont")).is_empty()


def kit_width(name):
    return kit_regions(name)[1].width()


def kit_profile_layers():
    """Layers of ours that can meet a kit shape across an edge: the kit's front-end layers,
    Cont and Metal1; above Metal1 the kit draws Metal2 only (Via1 under it), so far inside
    its cells that no Metal2 rule reaches across an edge (checked here)."""
    upper = {k for n in kit_cells() for k in kit_regions(n)[0]} - {LAYERS[n] for n in FRONT}
    assert upper <= {LAYERS["Metal2"], LAYERS["Via1"], RECOG_DIODE}, upper
    assert -row.kit_reach("Metal2") > max(R.Mn_b, R.Mn_e, R.Mn_f, R.Mn_k) + R.Mn_b // 2
    return FRONT


def _profile(regions, width, height, side):
    """The shapes within window() of a cell's left (side 'L') or right ('R') edge, the edge
    moved to x = 0 and the cell to x > 0: a hashable key."""
    clip = db.Region(db.Box(-window(), -window(), window(), height + window()))
    out = []
    for layer in sorted(regions, key=str):
        r = regions[layer]
        if side == "R":
            r = r.transformed(db.Trans(db.Trans.M90, width, 0))
        r = (r & clip).merged()
        if not r.is_empty():
            out.append((layer, tuple(sorted(str(p) for p in r.each()))))
    return tuple(out)


def _oriented(name, orient):
    """Our cell's drawing regions in orientation `orient`, in its own frame (0..w, 0..h)."""
    c = ours()[name]
    w, h = our_width(name), row.cell_h()
    t = {"R0": db.Trans(), "MY": db.Trans(db.Trans.M90, w, 0), "MX": db.Trans(db.Trans.M0, 0, h),
         "R180": db.Trans(db.Trans.R180, w, h)}[orient]
    return {k: r.transformed(t) for k, r in c.regions.items()
            if k != "prBoundary" and not k.endswith((".pin", ".text")) and not r.is_empty()}


@lru_cache(maxsize=None)
def our_key(name, orient, layers=None):
    """Left-edge profile of our cell `name` placed in `orient` (its right edge is the left
    edge of MIRROR[orient]); layers None: every drawing layer."""
    regs = _oriented(name, orient)
    if layers:
        regs = {k: v for k, v in regs.items() if k in layers}
    return _profile(regs, our_width(name), row.cell_h(), "L")


@lru_cache(maxsize=None)
def kit_key(name, side):
    """Profile of a kit cell's left ('L') or right ('R') edge, in its R0 row."""
    regs, bnd = kit_regions(name)
    return _profile(regs, bnd.width(), bnd.height(), side)


def profiles(layers=None):
    """{left-edge profile: [(cell, orient), ...]} over every cell of ours in every orientation."""
    out = defaultdict(list)
    for name in ours():
        for o in ORIENTS:
            out[our_key(name, o, layers)].append((name, o))
    return dict(out)


# ---------------------------------------------------------------- placement

class Item:
    """One column of a double row: ours (one double-height cell) or kit (a cell in each row)."""

    def __init__(self, kind, names, orients):
        self.kind, self.names, self.orients = kind, names, orients

    @property
    def width(self):
        return our_width(self.names[0]) if self.kind == "ours" else kit_width(self.names[0])

    def left_key(self, layers=None):
        return our_key(self.names[0], self.orients[0], layers)

    def right_key(self, layers=None):
        return our_key(self.names[0], MIRROR[self.orients[0]], layers)

    def kit_side(self, k, facing):
        """Which side of the kit cell in row k faces `facing` ('L': the item to its left)."""
        mirrored = self.orients[k] in ("MY", "R180")
        return {("L", False): "L", ("L", True): "R", ("R", False): "R", ("R", True): "L"}[(facing, mirrored)]

    def __repr__(self):
        return f"{self.kind}:{'/'.join(f'{n}@{o}' for n, o in zip(self.names, self.orients))}"


def our_item(name, orient):
    return Item("ours", (name,), (orient,))


def kit_item(lower, upper, mirrored, upper_mirrored=None):
    um = mirrored if upper_mirrored is None else upper_mirrored
    return Item("kit", (lower, upper), ("MY" if mirrored else "R0", "R180" if um else "MX"))


class Bands:
    """Double rows of items, each starting with a tap cell, a tap wherever LU.b needs one."""

    def __init__(self):
        self.rows = []
        self.new_row()

    def new_row(self):
        self.rows.append([our_item(TAP, "R0")])
        self.run = 0

    @property
    def last(self):
        return self.rows[-1][-1]

    def add(self, item):
        """Append an item (a new double row when this one is full); a tap cell first when
        the run since the last ptap (a tap cell, or a kit cell: the kit's are self-tapped,
        fillers too, kit_tapped()) would get longer than run_limit()."""
        if sum(i.width for i in self.rows[-1]) + item.width > BAND:
            self.new_row()
        if item.kind == "ours" and item.names[0] != TAP and self.run + item.width > run_limit():
            self.rows[-1].append(our_item(TAP, "R0"))
            self.run = 0
        self.rows[-1].append(item)
        tapped = item.names[0] == TAP or (item.kind == "kit" and all(kit_tapped(n) for n in item.names))
        self.run = 0 if tapped else self.run + item.width

    def close(self):
        """End every double row with a tap cell (LU.b for the last run)."""
        for r in self.rows:
            if r[-1].names[0] != TAP:
                r.append(our_item(TAP, "R0"))
        return self

    def fits(self, *items):
        """Would these items follow in this double row with no tap cell or new row between?"""
        w = sum(i.width for i in items)
        return sum(i.width for i in self.rows[-1]) + w <= BAND and self.run + w <= run_limit()

    def restart(self):
        """A fresh start for a run: a tap cell, or a new double row if this one is nearly full."""
        if sum(i.width for i in self.rows[-1]) + 2 * WIDEST > BAND:
            self.new_row()
        else:
            self.rows[-1].append(our_item(TAP, "R0"))
            self.run = 0

    def pairs(self):
        for r in self.rows:
            yield from zip(r, r[1:])

    def triples(self):
        for r in self.rows:
            yield from zip(r, r[1:], r[2:])


def tail_pairs(b, n):
    """The last n neighbour pairs of the last double row."""
    r = b.rows[-1]
    return list(zip(r, r[1:]))[-n:]


def narrowest(candidates):
    return min(candidates, key=lambda c: (our_width(c[0]), c))


# --- kit array: every our kit-facing profile beside every kit edge, in both rows

def kit_needs():
    layers = kit_profile_layers()
    keys = profiles(_layer_ids(layers))
    return {(p, kit_key(n, s), k) for p in keys for n in kit_cells() for s in "LR" for k in (0, 1)}


def _layer_ids(names):
    return tuple(sorted(names))


def kit_covered(bands):
    layers = _layer_ids(kit_profile_layers())
    out = set()
    for a, b in bands.pairs():
        if a.kind == "ours" and b.kind == "kit":
            out |= {(a.right_key(layers), kit_key(b.names[k], b.kit_side(k, "L")), k) for k in (0, 1)}
        if a.kind == "kit" and b.kind == "ours":
            out |= {(b.left_key(layers), kit_key(a.names[k], a.kit_side(k, "R")), k) for k in (0, 1)}
    return out


def build_kit():
    layers = _layer_ids(kit_profile_layers())
    need = kit_needs()
    by_width = defaultdict(list)
    for n in kit_cells():
        by_width[kit_width(n)].append(n)
    choices = [(n, m) for n in kit_cells() for m in (False, True)]
    reps = {}
    for key, cands in profiles(layers).items():
        reps[key] = cands
    ours_all = [(n, o) for n in ours() for o in ORIENTS]
    open_by_key = defaultdict(int)
    for p, _, _ in need:
        open_by_key[p] += 1
    b = Bands()

    def left_gain(rk, name, mirrored, k):
        side = "R" if mirrored else "L"
        return (rk, kit_key(name, side), k) in need

    def right_edge(name, mirrored):
        return kit_key(name, "L" if mirrored else "R")

    while need:
        rk = b.last.right_key(layers) if b.last.kind == "ours" else None
        # lower row: the kit cell and flip that meets the most still needed with our edge on its
        # left (and then on its right); the upper row: a cell of the same width likewise
        def score(nm, k):
            n, m = nm
            right = right_edge(n, m)
            later = sum((p, right, k) in need for p in reps)
            return (left_gain(rk, n, m, k), later)
        lo = max(choices, key=lambda nm: score(nm, 0))
        up = max(((n, m) for n in by_width[kit_width(lo[0])] for m in (False, True)), key=lambda nm: score(nm, 1))
        item = kit_item(lo[0], up[0], lo[1], up[1])
        if sum(i.width for i in b.rows[-1]) + item.width + WIDEST > BAND and b.last.kind == "ours":
            prev = b.last
            b.new_row()
            if prev.names[0] != TAP:
                b.add(our_item(prev.names[0], prev.orients[0]))
        if b.last.kind != "ours":
            b.add(our_item(*narrowest(ours_all)))
        b.add(item)
        edges = [(right_edge(n, m), k) for k, (n, m) in enumerate((lo, up))]

        def next_score(c):
            key = our_key(c[0], c[1], layers)
            now = sum((key, e, k) in need for e, k in edges)
            rkey = our_key(c[0], MIRROR[c[1]], layers)
            later = open_by_key[rkey] > 0
            return (now, later, -our_width(c[0]))
        nxt = max(ours_all, key=next_score)
        b.add(our_item(*nxt))
        got = kit_covered_last(b, layers) & need
        for p, _, _ in got:
            open_by_key[p] -= 1
        need -= got
    return b


def kit_covered_last(b, layers):
    out = set()
    for a, c in tail_pairs(b, 3):
        if a.kind == "ours" and c.kind == "kit":
            out |= {(a.right_key(layers), kit_key(c.names[k], c.kit_side(k, "L")), k) for k in (0, 1)}
        if a.kind == "kit" and c.kind == "ours":
            out |= {(c.left_key(layers), kit_key(a.names[k], a.kit_side(k, "R")), k) for k in (0, 1)}
    return out


# --- ours array: every pair of our profiles (all layers) side by side

def pair(p, q):
    return tuple(sorted((p, q)))


def ours_needs():
    keys = list(profiles())
    return {pair(p, q) for i, p in enumerate(keys) for q in keys[i:]}


def ours_covered(bands):
    return {pair(a.right_key(), b.left_key()) for a, b in bands.pairs() if a.kind == b.kind == "ours"}


def build_ours():
    need = ours_needs()
    cands = [(n, o) for n in ours() for o in ORIENTS]
    open_by_key = defaultdict(int)
    for p, q in need:
        open_by_key[p] += 1
        open_by_key[q] += 1
    b = Bands()
    while need:
        rk = b.last.right_key()

        def score(c):
            lk, nk = our_key(*c), our_key(c[0], MIRROR[c[1]])
            return (pair(rk, lk) in need, open_by_key[nk] > (pair(rk, lk) == pair(nk, nk)), -our_width(c[0]))
        c = max(cands, key=score)
        item = our_item(*c)
        if pair(rk, our_key(*c)) in need and not b.fits(item):
            prev = b.last
            b.restart()
            if prev.names[0] != TAP:
                b.add(our_item(prev.names[0], prev.orients[0]))
        b.add(item)
        for a, d in tail_pairs(b, 2):
            if a.kind != "ours" or d.kind != "ours":
                continue
            pq = pair(a.right_key(), d.left_key())
            if pq in need:
                need.discard(pq)
                open_by_key[pq[0]] -= 1
                open_by_key[pq[1]] -= 1
    return b


# --- gaps array: every filler (ours, the kit's, two one-site fillers side by side) between
#     one of ours and one of ours, and between one of ours and a kit cell

def _flip(o):
    return {"R0": "MY", "MY": "R0"}[o]


@lru_cache(maxsize=None)
def symmetric(kind, name):
    """Is the cell its own mirror image about its vertical axis?"""
    if kind == "ours":
        regs, w = _oriented(name, "R0"), our_width(name)
    else:
        regs, bnd = kit_regions(name)
        w = bnd.width()
    return all((r ^ r.transformed(db.Trans(db.Trans.M90, w, 0))).is_empty() for r in regs.values())


def canon(g):
    """A gap's name with each mirror-symmetric filler in R0."""
    return tuple((k, n, "R0" if symmetric(k, n) else o) for k, n, o in g)


def mirror(g):
    """The gap mirrored about a vertical axis."""
    return canon(tuple((k, n, _flip(o)) for k, n, o in reversed(g)))


@lru_cache(maxsize=1)
def gap_types():
    """Gaps a placer may fill: each filler alone, in each flip (ours: fill and tap cells; the
    kit's: kit_fillers()); a one-site filler of ours beside one of the kit's, and two alike."""
    out = [(("ours", f, "R0"),) for f in our_fillers()]
    out += [(("kit", f, m),) for f in kit_fillers() for m in ("R0", "MY")]
    one_ours = [f for f in our_fillers() if our_width(f) == row.site_w()]
    one_kit = [f for f in kit_fillers() if kit_width(f) == row.site_w()]
    for a in one_ours:
        for k in one_kit:
            out += [(("ours", a, "R0"), ("kit", k, "R0"))]
        out.append((("ours", a, "R0"), ("ours", a, "R0")))
    for k in one_kit:
        out.append((("kit", k, "R0"), ("kit", k, "R0")))
    out = {canon(g) for g in out}
    return sorted(out | {mirror(g) for g in out})


def _gap_items(g):
    return [our_item(n, o) if kind == "ours" else kit_item(n, n, o == "MY") for kind, n, o in g]


OTHERS = ("ours-bare", "ours-well", "kit")


@lru_cache(maxsize=None)
def well_at(name, orient, side):
    """Does our cell, placed in orient, have NWell within a filler's well reach of its left
    ('L') or right ('R') edge (so that a filler's well there meets it)?"""
    regs = _oriented(name, orient)
    well = regs.get("NWell", db.Region())
    if side == "R":
        well = well.transformed(db.Trans(db.Trans.M90, our_width(name), 0))
    return not well.interacting(db.Region(db.Box(-window(), -window(), row.fill_well_reach(),
                                                 row.cell_h() + window()))).is_empty()


def other_kind(item, side):
    """What a gap sees of the cell on its far side: a kit cell, or one of ours with or without
    a well at the edge it turns to the gap ('L' / 'R'). A filler's own well has a net only
    through its neighbours, so both kinds are needed on the far side."""
    if item.kind == "kit":
        return "kit"
    return "ours-well" if well_at(item.names[0], item.orients[0], side) else "ours-bare"


def untied(g):
    """Does the gap hold a well with no tie of its own (a fill cell of ours; the kit's fillers
    and our tap tie theirs)? Then its well's net comes from the far side: both kinds of ours."""
    return any(k == "ours" and n != TAP for k, n, _ in g)


def others(g):
    return OTHERS if untied(g) else ("ours", "kit")


def far_kind(g, item, side):
    """What gap g sees of the cell beyond it (others(g))."""
    k = other_kind(item, side)
    return k if untied(g) or k == "kit" else "ours"


def gaps_needs():
    """(our left-edge profile, the gap as seen from that edge, what is on the gap's other side:
    others(gap)). One of ours left of gap g, its right edge the profile p, is the mirror image
    of (p, mirror(g)): the gap is named as seen from our cell on its right."""
    return {(p, g, other) for p in profiles() for g in gap_types() for other in others(g)}


def _gap_runs(r):
    runs = []                      # [first, last, id] of each placed gap
    for i, it in enumerate(r):
        gid = getattr(it, "gap_id", None)
        if gid is None:
            continue
        if runs and runs[-1][2] == gid:
            runs[-1][1] = i
        else:
            runs.append([i, i, gid])
    return runs


def _gap_cover(r, runs):
    out = set()
    for i, j, _ in runs:
        if i == 0 or j + 1 == len(r):
            continue
        left, right, g = r[i - 1], r[j + 1], r[i].gap
        if getattr(left, "gap_id", None) is not None or getattr(right, "gap_id", None) is not None:
            continue
        if left.kind == "ours":
            out.add((left.right_key(), mirror(g), far_kind(g, right, "L")))
        if right.kind == "ours":
            out.add((right.left_key(), canon(g), far_kind(g, left, "R")))
    return out


def gaps_covered(bands):
    out = set()
    for r in bands.rows:
        out |= _gap_cover(r, _gap_runs(r))
    return out


_GAP_IDS = iter(range(10 ** 9))


def _place_gap(b, g):
    items = _gap_items(g)
    gid = next(_GAP_IDS)
    for it in items:
        it.gap, it.gap_id = g, gid
        b.add(it)


def build_gaps():
    """A chain A gap B gap C ... of our cells, each gap chosen for what is still needed with
    the cell before it (our edge on its left, the far side's kind on its right) and after it,
    each next cell for what is still needed; a kit cell with a gap on each side (A gap K gap
    B) wherever a need has a kit cell on the far side. When a step adds nothing, the first
    need left is built outright."""
    need = gaps_needs()
    cands = [(n, o) for n in ours() for o in ORIENTS]
    kits = [n for n in kit_cells() if n not in kit_fillers()]   # self-tapped
    widest = max(sum(i.width for i in _gap_items(g)) for g in gap_types())
    b = Bands()
    kit_i = 0

    def room():
        if b.last.kind != "ours":
            b.add(our_item(*narrowest(cands)))
        if sum(i.width for i in b.rows[-1]) + 3 * widest + 3 * WIDEST > BAND or \
                b.run + widest + WIDEST > run_limit():
            prev = b.last
            b.restart()
            if prev.names[0] != TAP:
                b.add(our_item(prev.names[0], prev.orients[0]))

    def settle():
        r = b.rows[-1]
        got = _gap_cover(r, _gap_runs(r)[-3:]) & need
        need.difference_update(got)
        return got

    def next_kit():
        nonlocal kit_i
        kit_i += 1
        name = kits[kit_i % len(kits)]
        return kit_item(name, name, kit_i % 2 == 0)

    while need:
        room()
        a = b.last
        rk = a.right_key()
        by_gap = defaultdict(set)          # gap -> left keys still needed after it, beyond A
        for p, g, k in need:
            if k == far_kind(g, a, "R"):
                by_gap[g].add(p)
        a_side = {(g, k) for p, g, k in need if p == rk}      # (mirror(gap), far kind) for A
        kit_b = any(k == "kit" for _, _, k in need)

        def gap_score(g):
            return (any((mirror(g), k) in a_side for k in ("ours", "ours-bare", "ours-well")),
                    len(by_gap[canon(g)]) > 0, len(by_gap[canon(g)]))
        g = max(gap_types(), key=gap_score)
        if gap_score(g)[:2] == (False, False) and ((mirror(g), "kit") in a_side or kit_b):
            # A's edge wants a kit cell beyond a gap, or only kit needs are left for B
            g = max(gap_types(), key=lambda g: (mirror(g), "kit") in a_side)
            _place_gap(b, g)
            b.add(next_kit())
            g2 = max(gap_types(), key=lambda g: sum(1 for p, gg, k in need if gg == canon(g) and k == "kit"))
            _place_gap(b, g2)
            c = max(cands, key=lambda c: ((our_key(*c), canon(g2), "kit") in need, -our_width(c[0])))
            b.add(our_item(*c))
        elif gap_score(g)[:2] != (False, False):
            _place_gap(b, g)
            want = by_gap[canon(g)]
            mg = mirror(g)
            c = max(cands, key=lambda c: ((our_key(*c) in want) + ((rk, mg, far_kind(mg, our_item(*c), "L")) in need),
                                          -our_width(c[0])))
            b.add(our_item(*c))
        if settle():
            continue
        # nothing new: build the first need left outright -- A of its kind, the gap, B
        p, gg, kind = min(need)
        b.restart()
        if kind == "kit":
            b.add(next_kit())
        else:
            b.add(our_item(*narrowest([c for c in cands if far_kind(gg, our_item(*c), "R") == kind])))
        _place_gap(b, gg)
        b.add(our_item(*narrowest(profiles()[p])))
        if not settle():
            raise RuntimeError(f"abutment gaps: cannot build {gg} with {kind}")
    return b


BUILDERS = {"kit": (build_kit, kit_needs, kit_covered), "ours": (build_ours, ours_needs, ours_covered),
            "gaps": (build_gaps, gaps_needs, gaps_covered)}


# ---------------------------------------------------------------- writing and checking

def write(bands, path, top_name, canvases=None):
    """The bands as a GDS; canvases: {name: canvas} drawn instead of our cells (a damaged copy)."""
    return write_apart({top_name: (bands, canvases)}, path, top_name, 0)[0]


def write_apart(entries, path, top_name, gap, flat=False):
    """{key: (bands, canvases)} in one GDS, each above the one before with `gap` (nm) between
    (canvases as in write(); each entry's own copies of the cells it redraws) -> (path, {key: Box}).
    flat: the top cell flattened, so that a DRC marker lies where the violation is in the top (in
    deep mode the kit DRC reports a violation inside a cell in that cell's frame)."""
    layout = gds.new_layout()
    top = layout.create_cell(top_name)
    made = {}

    def cell(kind, name, canvases, key):
        mine = kind == "ours" and name in canvases
        if (kind, name, mine and key) not in made:
            c = layout.create_cell(f"{name}_{key}" if mine else name)
            if kind == "ours":
                canvases.get(name, ours()[name]).write(c)
            else:
                c.copy_tree(kit_layout().cell(name))  # a copy in the test layout, never committed
            made[(kind, name, mine and key)] = c
        return made[(kind, name, mine and key)]

    def place(c, x, y, w, h, orient):
        t = {"R0": db.Trans(x, y), "MY": db.Trans(db.Trans.M90, x + w, y),
             "MX": db.Trans(db.Trans.M0, x, y + h), "R180": db.Trans(db.Trans.R180, x + w, y + h)}[orient]
        top.insert(db.CellInstArray(c.cell_index(), t))

    boxes, y0 = {}, 0
    for key, (bands, canvases) in entries.items():
        canvases = canvases or {}
        for k, items in enumerate(bands.rows):
            y, x = y0 + k * row.cell_h(), 0
            for it in items:
                w = it.width
                if it.kind == "ours":
                    place(cell("ours", it.names[0], canvases, key), x, y, w, row.cell_h(), it.orients[0])
                else:
                    place(cell("kit", it.names[0], canvases, key), x, y, w, row.row_h(), it.orients[0])
                    place(cell("kit", it.names[1], canvases, key), x, y + row.row_h(), w, row.row_h(), it.orients[1])
                x += w
        height = len(bands.rows) * row.cell_h()
        boxes[key] = db.Box(0, y0, max(sum(i.width for i in r) for r in bands.rows), y0 + height)
        y0 += height + gap
    if flat:
        top.flatten(True)
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path + ".part.gds")
    os.replace(path + ".part.gds", path)
    return path, boxes


def top_name(which):
    return f"stscl_abutment_{which}"


def build_one(w, out_dir=BUILD):
    """Build array w; returns (path, bands); raises if it misses a need."""
    make, needs, covered = BUILDERS[w]
    bands = make().close()
    missing = needs() - covered(bands)
    if missing:
        raise RuntimeError(f"abutment array {w}: {len(missing)} abutments not covered")
    return write(bands, os.path.join(out_dir, w, top_name(w) + ".gds"), top_name(w)), bands


def build(out_dir=BUILD, which=ARRAYS, jobs=None):
    """Build the arrays, `jobs` processes side by side (the builders are plain Python); returns
    {name: (path, bands)}."""
    from concurrent.futures import ProcessPoolExecutor
    from flow.runner import default_jobs
    jobs = min(len(which), jobs or default_jobs())
    if jobs < 2:
        return {w: build_one(w, out_dir) for w in which}
    with ProcessPoolExecutor(jobs) as pool:
        return dict(zip(which, pool.map(build_one, which, [out_dir] * len(which))))


def bands_of(*items):
    """One double row of the given items after a tap cell, and a tap cell at its end."""
    b = Bands()
    for it in items:
        b.rows[-1].append(it)
    b.rows[-1].append(our_item(TAP, "R0"))
    return b


def check_one(path, top):
    from verify.drc import run_kit_drc
    from verify.nwb1 import run_nwb1
    run_dir = os.path.dirname(path)
    return run_kit_drc(path, top, os.path.join(run_dir, "drc")), run_nwb1(path, top, os.path.join(run_dir, "nwb1"))


def parts(bands, n=None):
    """The bands cut into runs of at most n double rows (PART_ROWS), of about equal length, each run
    also holding the last row of the run before it: every two stacked double rows lie together in one run, and every row with
    all of its side neighbours. No rule reaches from one double row past the next (7.56 um) but
    LU.a / LU.b, which each double row meets on its own (a tap cell starts and ends it, and comes
    in wherever a run of cells would be longer than run_limit()); a run holds a subset of the
    array's shapes, so it can only lose ties (more LU and NW.b1 findings), never a violation
    between two shapes it holds."""
    stacked = max(len(bands.rows) - 1, 1)          # pairs of stacked double rows
    k = -(-stacked // (n or PART_ROWS))             # runs
    step = -(-stacked // k)                         # of about equal length
    out = []
    for start in range(0, stacked, step):
        b = Bands()
        b.rows = bands.rows[start:start + step + 1]
        out.append(b)
    return out


def check(arrays, jobs=None):
    """{name: (DrcResult, NW.b1 count)}: every part of every array (parts(), written beside the
    array as part<k>/) through the kit DRC and NW.b1, `jobs` runs at a time, the largest first;
    an array's counts are its parts' summed (a violation in a row two parts share counts twice)."""
    from flow.runner import default_jobs
    from verify.drc import DrcResult
    tasks = []
    for w, (path, bands) in arrays.items():
        for k, b in enumerate(parts(bands)):
            p = write(b, os.path.join(os.path.dirname(path), f"part{k:02d}", top_name(w) + ".gds"), top_name(w))
            tasks.append((size(b)[3], w, p))
    tasks.sort(key=lambda t: -t[0])
    with ThreadPoolExecutor(jobs or default_jobs()) as pool:
        got = list(pool.map(lambda t: check_one(t[2], top_name(t[1])), tasks))
    out = {w: (DrcResult(), 0) for w in arrays}
    for (_, w, _), (drc, nwb1) in zip(tasks, got):
        out[w][0].counts.update(drc.counts)
        out[w][0].reports.extend(drc.reports)
        out[w] = (out[w][0], out[w][1] + nwb1)
    return out


def size(bands):
    """(instances, width um, height um, boundary area um2)."""
    n = sum(len(r) for r in bands.rows)
    wid = max(sum(i.width for i in r) for r in bands.rows) / 1e3
    area = sum(i.width for r in bands.rows for i in r) * row.cell_h() / 1e6
    return n, wid, len(bands.rows) * row.cell_h() / 1e3, area


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=BUILD)
    ap.add_argument("arrays", nargs="*", default=list(ARRAYS))
    args = ap.parse_args(argv)
    arrays = build(args.out, args.arrays)
    for w, (p, bands) in arrays.items():
        n, wid, h, area = size(bands)
        print(f"abutment array {w}: {n} cells, {len(bands.rows)} double rows, {wid:.0f} x {h:.0f} um, "
              f"{area:.0f} um2 -> {p}", flush=True)
    bad = 0
    for w, (drc, nwb1) in check(arrays).items():
        print(f"abutment array {w}: kit DRC {drc.total} ({drc.summary()}), NW.b1 (gate-aware) {nwb1}")
        bad += drc.total + nwb1
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
