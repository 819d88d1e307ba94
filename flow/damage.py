"""The seeded random damage suite: damaged COPIES of every cell of the registry (build/damage/;
the sources are never touched) through the sign-off checks, each damage recorded with the checks
that caught it; a damage no check catches fails, unless it is proved harmless in code.

  python -m flow.damage [--seed N] [--jobs N] [--per-kind N]
                                                -> reports/damage.md (only at the default seed and
                                                   per-kind);
                                                   exit 1 if a damage escapes unproven or a good
                                                   cell fails a check

Kinds of damage (KINDS), PER_KIND of each per cell where the cell has that many targets, drawn
from the seed:
  contact        one Cont / Via1 / Via2 / Via3 removed (a random layer the cell has, a random cut)
  spacing        one shape of a random layer moved toward its nearest neighbour on that layer
                 (the nearest of the four directions) to a random gap below the layer's spacing
                 rule (SPACING: the kit rule names of stscl/rules.py)
  label_swap     two pin labels of different nets swapped
  signal_shift   one pin label of a signal net moved off its shape
  supply_shift   one pin label of VDD, VSS, VBN or VBP moved off its shape
and the named, deliberate form of each (NAMED), with the checks that must catch it: a spacing cut
one grid step below its rule, the only contact of a node removed and an inner node cut (the load's
bulk-drain tie) from flow/faults.py, two inputs of an asymmetric cell swapped (MUX2's select and
data pairs, flow/faults.py), a signal label off its shape, a supply label off its rail while the
same net is labelled on the other rail; and the two escapes the random damage found at seed 15,
each with the rule added to catch it (a VBN track cut from its twin, an untied tap).

Checks (CHECKS), batched: every copy between two tap cells (flow.cell_signoff.between_taps), placed
apart in one GDS per batch, its labels prefixed with its key (VSS, the substrate all copies share,
left as is). For the kit LVS the copies that have a CDL go in batches of at most LVS_BATCH
(geometry: good cells, contact and spacing damages; labels: the label damages).
  kit DRC + NW.b1   one kit run_drc.py (full, --no_density) and one verify/nwb1.drc run over
                    every copy of distinct shapes; each violation mapped to the copy it lies on.
                    A copy that draws its good cell's shapes on every layer (same_shapes: a label
                    damage) has that cell's verdict (a run of all 243 label copies of seed 15
                    found no violation: the kit decks read no text)
  kit LVS           one kit run_lvs.py (deep) per batch of the copies that have a CDL, against a
                    CDL whose top instantiates each copy's hand-written subckt renamed to its key;
                    each unmatched device / net / pin of the .lvsdb, and each top port whose layout
                    net carries another name (the kit deck's flag_missing_ports), mapped to its copy
                    by name or by place
  label check       verify/labels.py on each copy: every label on its shape and pin, supply and
                    bias labels on their rails, the labels of one name on one net (LVS cannot see
                    a label off its shape, or on a piece cut off, when the net is labelled elsewhere)
  rail DC           verify/rail_dc.py on the copies of cells with no devices (tap, fill): rails
                    apart and across, tap strips and the tap's well tied
  Magic + netgen    Magic extraction + netgen against the CDL, run only on a damage the checks
                    above all pass
A damage none of them catches is proved harmless only by verify/connectivity.py: a removed cut
whose copy groups every remaining shape into the same nets as the good cell (it was one of several
joining the same shapes). Any other escape fails: a moved shape is never harmless, since the move
is checked to leave it below its spacing rule to a neighbour (a separation check at the rule), so
the kit DRC must flag it; a label damage changes what a net is called.
"""
import argparse
import os
import random
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import klayout.db as db

from flow import faults
from flow.cell_signoff import between_taps
from flow.runner import write_atomic
from stscl import cell_registry, gds, row
from stscl.canvas import Canvas
from stscl.pins import VBN, VBP, VDD, VSS
from stscl.rules import R
from verify import connectivity, labels, magic_extract, netgen_lvs, rail_dc, subckt
from verify.drc import items_lyrdb, run_kit_drc
from verify.lvs import findings, run_kit_lvs
from verify.nwb1 import run_nwb1
from verify.tools import ToolError

ROOT = cell_registry.ROOT
BUILD = os.path.join(ROOT, "build", "damage")
REPORT = os.path.join(ROOT, "reports", "damage.md")
SEED = 15                       # issue 15: CI as the library's sign-off
PER_KIND = 3                    # damages of each kind per cell
CELLS = {c.name: c for c in cell_registry.cells()}

KINDS = {
    "contact": "one Cont or Via removed",
    "spacing": "one shape moved toward its nearest neighbour, below its layer's spacing rule",
    "label_swap": "two pin labels of different nets swapped",
    "signal_shift": "a signal pin label moved off its shape",
    "supply_shift": "a supply or bias pin label (VDD, VSS, VBN, VBP) moved off its shape",
}
CHECKS = ("kit DRC + NW.b1", "kit LVS", "label check", "rail DC", "Magic + netgen")
SUPPLIES = (VDD, VSS, VBN, VBP)
CUTS = ("Cont", "Via1", "Via2", "Via3")
SPACING = {"Activ": "Act_b", "GatPoly": "Gat_b", "Cont": "Cnt_b", "Metal1": "M1_b", "Via1": "V1_b",
           "Metal2": "Mn_b", "Via2": "Vn_b", "Metal3": "Mn_b", "Via3": "Vn_b", "Metal4": "Mn_b",
           "NWell": "NW_b", "pSD": "pSD_b"}
GAP = 5000                      # nm between copies in a batch: past every rule's reach but LU's
ROW_W = 200000                  # nm: a batch row's length before the next row
LABEL_STEP = 100                # nm: a shifted label tries spots this far apart
LVS_BATCH = 80                  # copies at most in one kit LVS run (its time grows faster than its size)


class NoTarget(Exception):
    """The cell has nothing this kind of damage can hit (no signal pin in a fill cell)."""


def spacing(layer):
    return getattr(R, SPACING[layer])


def _sorted_polys(region):
    return sorted(region.merged().each(), key=lambda p: (p.bbox().left, p.bbox().bottom, str(p)))


# --- the damage -------------------------------------------------------------------------------

def remove_cut(canvas, rng):
    layers = [l for l in CUTS if not canvas.regions[l].is_empty()]
    if not layers:
        raise NoTarget("no Cont or Via")
    layer = rng.choice(layers)
    polys = _sorted_polys(canvas.regions[layer])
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
    polys = _sorted_polys(canvas.regions[layer])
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
    la, lb = canvas.labels[ia], canvas.labels[ib]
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
    for p in _sorted_polys(region):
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
GEOMETRY_KINDS = ("contact", "spacing")


# --- the copies -----------------------------------------------------------------------------------

@dataclass
class Copy:
    key: str                # short, unique: its cell name in the batch, its nets' prefix
    cell: str
    kind: str               # "good", a KINDS key
    what: str               # the damage ("" for a good copy)
    canvas: object          # the damaged cell (the registry's drawing, edited)
    named: str = ""         # NAMED key, or ""

    @property
    def batch(self):
        return "labels" if self.kind not in ("good",) + GEOMETRY_KINDS else "geometry"


def copies(seed=SEED, per_kind=PER_KIND):
    """Every good cell, `per_kind` damages of each kind per cell (fewer where the cell has fewer
    distinct targets), and NAMED. The same seed gives the same copies; each copy draws its cell
    afresh (the source untouched)."""
    out = [Copy(f"G{i:02d}", name, "good", "", cell.canvas()) for i, (name, cell) in enumerate(CELLS.items())]
    n = 0
    for name, cell in CELLS.items():
        for kind, fn in RANDOM.items():
            seen = set()
            for rep in range(per_kind):
                rng = random.Random(f"{seed}:{name}:{kind}:{rep}")
                canvas = cell.canvas()
                try:
                    what = fn(canvas, rng)
                except NoTarget:
                    break
                if what in seen:
                    continue
                seen.add(what)
                n += 1
                out.append(Copy(f"D{n:03d}", name, kind, what, canvas))
    for i, f in enumerate(NAMED):
        canvas = CELLS[f.cell].canvas()
        what = f.damage(canvas, random.Random(f"{seed}:{f.key}"))
        out.append(Copy(f"N{i:02d}", f.cell, f.kind, what, canvas, named=f.key))
    return out


def same_shapes(a, b):
    """The two canvases draw the same shapes on every layer (their labels aside)."""
    return all((a.regions[k].merged() ^ b.regions[k].merged()).is_empty() for k in a.regions)


def framed(copy):
    """The copy between taps, its labels prefixed with its key (VSS: the shared substrate)."""
    c = between_taps(copy.canvas)
    c.labels = [(l, t if t == VSS else f"{copy.key}.{t}", x, y) for l, t, x, y in c.labels]
    return c


def place(batch):
    """One canvas holding every copy of the batch, GAP apart; {key: its box}."""
    big, boxes = Canvas(), {}
    x = y = 0
    for cp in batch:
        c = framed(cp)
        b = c.regions["prBoundary"].bbox()
        if x and x + b.width() > ROW_W:
            x, y = 0, y + row.cell_h() + GAP
        big.add(c.moved(x - b.left, y - b.bottom))
        boxes[cp.key] = db.Box(x, y, x + b.width(), y + b.height())
        x += b.width() + GAP
    return big, boxes


def batch_cdl(batch, top):
    """Each copy's hand-written CDL, its subckt renamed to its key; the top instantiates each on
    nets named <key>.<port> (VSS shared)."""
    texts, inst, ports = [], [], [VSS]
    for cp in batch:
        cell = CELLS[cp.cell]
        text = cell.netlist()
        names = subckt.ports(text, cp.cell)
        text = text.replace(f".SUBCKT {cp.cell} ", f".SUBCKT {cp.key} ", 1)
        if subckt.ports(text, cp.key) != names:
            raise ToolError(f"cannot rename the subckt of {cp.cell}")
        texts.append(text)
        nets = [p if p == VSS else f"{cp.key}.{p}" for p in names]
        ports += [p for p in nets if p != VSS]
        inst.append(f"X{cp.key} " + " ".join(nets) + f" {cp.key}")
    head = [f".SUBCKT {top} {VSS}"] + [f"+ {p}" for p in ports[1:]]
    return "\n".join(texts + head + inst + [".ENDS", ""]), ports


# --- running the checks ---------------------------------------------------------------------------

def _where(points_um, boxes):
    keys = set()
    for x, y in points_um:
        p = db.Point(round(x * 1000), round(y * 1000))
        keys |= {k for k, b in boxes.items() if b.enlarged(1000, 1000).contains(p)}
    return keys


def _prefixes(name, keys):
    return {n.split(".")[0].upper() for n in name.split(",") if "." in n} & keys


@dataclass
class Batch:
    name: str
    copies: list
    boxes: dict
    drc_gds: str
    lvs_gds: str = ""
    cdl: str = ""
    ports: list = field(default_factory=list)


def write_batch(name, batch, out, lvs=False):
    """The batch's GDS of every copy (for the DRC) or, lvs=True, of the copies that have a CDL,
    with the CDL of their top."""
    if lvs:
        batch = [c for c in batch if CELLS[c.cell].lvs]
    big, boxes = place(batch)
    top = f"damage_{name}"
    path = gds.write(big, top, os.path.join(out, name, f"{top}.gds"))
    if not lvs:
        return Batch(name, batch, boxes, path)
    cdl, ports = batch_cdl(batch, top)
    return Batch(name, batch, boxes, "", path, cdl, ports)


def _on_copies(items, boxes, what):
    """({key: [finding]}, [category on no copy]) of lyrdb items [(category, points)]."""
    got, lost = {}, []
    for cat, pts in items:
        keys = _where(pts, boxes)
        for k in keys:
            got.setdefault(k, []).append(what(cat))
        if not keys:
            lost.append(cat)
    return got, lost


def run_drc(b):
    top = f"damage_{b.name}"
    res = run_kit_drc(b.drc_gds, top, os.path.join(os.path.dirname(b.drc_gds), "drc"))
    return (*_on_copies(items_lyrdb(res.reports[0]), b.boxes, lambda cat: f"kit {cat}"), res.total)


def run_nw(b):
    top = f"damage_{b.name}"
    run = os.path.join(os.path.dirname(b.drc_gds), "nwb1")
    n = run_nwb1(b.drc_gds, top, run)
    items = items_lyrdb(os.path.join(run, f"{top}_nwb1.lyrdb"))
    return (*_on_copies(items, b.boxes, lambda cat: "NW.b1 (gate-aware)"), n)


def run_lvs(b):
    top = f"damage_{b.name}"
    run = os.path.join(os.path.dirname(b.lvs_gds), "lvs")
    res = run_kit_lvs(b.lvs_gds, b.cdl, top, run)
    keys = {c.key for c in b.copies}
    got, lost = {}, []
    for f in findings(os.path.join(run, f"{top}.lvsdb"), b.ports):
        owners = _prefixes(f.schematic, keys) or _prefixes(f.layout, keys) or _where(f.points, b.boxes)
        for k in owners:
            got.setdefault(k, []).append(f.text())
        if not owners:
            lost.append(f.text())
    if not res.match and not got:
        raise ToolError(f"kit LVS of batch {b.name} fails ({res.verdict}) but no finding maps to a copy: {lost}")
    if res.match and got:
        raise ToolError(f"kit LVS of batch {b.name} passes but its cross-reference holds findings: {got}")
    return got, lost, res.verdict


def magic_netgen(cp, out):
    """Magic + netgen of one copy (between taps, under its cell's name) against its CDL."""
    d = os.path.join(out, "magic", cp.key)
    path = gds.write(between_taps(cp.canvas), cp.cell, os.path.join(d, cp.cell + ".gds"))
    ex = magic_extract.extract(path, cp.cell, os.path.join(d, "extract"))
    return netgen_lvs.run_netgen(ex.lvs, CELLS[cp.cell].netlist(), cp.cell, os.path.join(d, "netgen"))


@dataclass
class Outcome:
    copy: Copy
    caught: dict = field(default_factory=dict)      # check -> message (the first few findings)
    found: dict = field(default_factory=dict)       # check -> every finding
    harmless: str = ""                              # the computed proof, or ""
    ran: tuple = ()                                 # the checks run on it (each once per batch run)

    def caught_by(self, checks=CHECKS):
        return {k: v for k, v in self.caught.items() if k in checks}


def _short(msgs, n=3):
    msgs = sorted(set(msgs))
    return "; ".join(msgs[:n]) + (f" (+{len(msgs) - n} more)" if len(msgs) > n else "")


def run(seed=SEED, jobs=2, checks=CHECKS, out=BUILD, progress=True, per_kind=PER_KIND):
    """{key: Outcome} of every copy, and the batch tool verdicts."""
    t0 = time.time()

    def say(msg):
        if progress:
            print(f"[damage {time.time() - t0:5.0f} s] {msg}", flush=True)

    all_copies = copies(seed, per_kind)
    say(f"{len(all_copies)} copies drawn (seed {seed}): " + ", ".join(
        f"{k} {sum(c.kind == k for c in all_copies)}" for k in ("good",) + tuple(KINDS)))
    good = {c.cell: c for c in all_copies if c.kind == "good"}
    # a copy with its good cell's shapes (a label damage) shares that cell's DRC run
    shared = {c.key: good[c.cell].key for c in all_copies
              if c.kind != "good" and same_shapes(c.canvas, good[c.cell].canvas)}
    drc = [write_batch("shapes", [c for c in all_copies if c.key not in shared], out)]
    lvs = []
    for name in ("geometry", "labels"):
        mine = [c for c in all_copies if c.batch == name]
        parts = -(-len(mine) // LVS_BATCH)
        lvs += [write_batch(f"{name}_lvs{k + 1}", mine[k::parts], out, lvs=True) for k in range(parts)]
    say(f"batches written: DRC {len(drc[0].copies)} copies of distinct shapes ({len(shared)} others share "
        "their good cell's shapes and its DRC run); LVS " + ", ".join(f"{b.name} {len(b.copies)}" for b in lvs)
        + f" (under {os.path.relpath(out, ROOT)})")
    outcomes = {c.key: Outcome(c) for c in all_copies}
    tasks = []
    if "kit DRC + NW.b1" in checks:
        tasks += [("kit DRC + NW.b1", run_drc, b) for b in drc]
    if "kit LVS" in checks:
        tasks += [("kit LVS", run_lvs, b) for b in lvs]
    if "kit DRC + NW.b1" in checks:
        tasks += [("kit DRC + NW.b1", run_nw, b) for b in drc]

    def one(task):
        check, fn, b = task
        t = time.time()
        got, lost, summary = fn(b)
        say(f"{check} ({fn.__name__}) of batch {b.name}: {summary}; {len(got)} copies flagged "
            f"({time.time() - t:.0f} s)")
        return check, b, got, lost

    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(one, tasks))
    lost_all, found = [], {}
    for check, b, got, lost in results:
        for k, msgs in got.items():
            found.setdefault((k, check), []).extend(msgs)
        lost_all += [f"{check} {b.name}: {m}" for m in lost]
        for c in b.copies:
            if check != "kit LVS" or CELLS[c.cell].lvs:
                outcomes[c.key].ran += (check,)
    for (k, check), msgs in found.items():
        outcomes[k].caught[check] = _short(msgs)
    if "kit DRC + NW.b1" in checks:
        for k, g in shared.items():
            outcomes[k].ran += ("kit DRC + NW.b1",)
            if "kit DRC + NW.b1" in outcomes[g].caught:
                outcomes[k].caught["kit DRC + NW.b1"] = "its good cell's shapes: " + outcomes[g].caught["kit DRC + NW.b1"]
    if [m for m in lost_all if not m.startswith("kit LVS")]:
        raise ToolError("violations that lie on no copy: " + "; ".join(lost_all[:5]))
    if lost_all:
        say(f"{len(lost_all)} LVS findings on no one copy (the shared VSS): {_short(lost_all)}")
    for o in outcomes.values():
        c = o.copy
        if "label check" in checks:
            p = labels.problems(c.canvas)
            o.ran += ("label check",)
            if p:
                o.caught["label check"], o.found["label check"] = _short(p), p
        if "rail DC" in checks and not CELLS[c.cell].lvs:
            p = rail_dc.problems(c.canvas)
            o.ran += ("rail DC",)
            if p:
                o.caught["rail DC"], o.found["rail DC"] = _short(p), p
    say("label check and rail DC run on every copy")
    escapes = [o for o in outcomes.values() if o.copy.kind != "good" and not o.caught]
    for o in escapes:
        if o.copy.kind == "contact" and not o.copy.named:
            same, why = connectivity.same_nets(CELLS[o.copy.cell].canvas(), o.copy.canvas)
            if same:
                o.harmless = f"connectivity unchanged: {why}"
    say(f"{len(escapes)} passed every batch check; {sum(bool(o.harmless) for o in escapes)} proved harmless "
        "(connectivity)")
    left = [o for o in escapes if not o.harmless and CELLS[o.copy.cell].lvs]
    if "Magic + netgen" in checks and left:
        with ThreadPoolExecutor(jobs) as pool:
            for o, ng in zip(left, pool.map(lambda o: magic_netgen(o.copy, out), left)):
                o.ran += ("Magic + netgen",)
                if not ng.match:
                    o.caught["Magic + netgen"] = f"netgen: {ng.verdict}"
        say(f"Magic + netgen on the {len(left)} unproven escapes: "
            f"{sum('Magic + netgen' in o.caught for o in left)} caught")
    say("done")
    return outcomes


# --- verdicts and the report ------------------------------------------------------------------------

def verdicts(outcomes, checks=CHECKS):
    """Problems: a good copy failing a check, a named form missed by a check it must fail (or seen
    by one said to miss it), a damage no check in `checks` catches that is not proved harmless."""
    bad = []
    named = {f.key: f for f in NAMED}
    for o in outcomes.values():
        c, got = o.copy, o.caught_by(checks)
        if c.kind == "good":
            if got:
                bad.append(f"good {c.cell} fails: " + "; ".join(f"{k}: {v}" for k, v in got.items()))
        elif c.named:
            f = named[c.named]
            missing = [k for k in f.expect if k in checks and k not in got]
            if missing:
                bad.append(f"{c.named} ({c.cell}) not caught by {', '.join(missing)}")
            seen = [k for k in f.miss if k in got]
            if seen:
                bad.append(f"{c.named} ({c.cell}) is seen by {', '.join(seen)}, said to miss it")
            if not got:
                bad.append(f"{c.named} ({c.cell}) escapes every check")
        elif not got and not o.harmless:
            bad.append(f"{c.key} {c.cell} {c.kind} escapes: {c.what}")
    return bad


def report(outcomes, seed=SEED):
    damaged = [o for o in outcomes.values() if o.copy.kind != "good" and not o.copy.named]
    lines = ["# The seeded random damage suite", "",
             "`python -m flow.damage` (flow/damage.py, `make damage`; its docstring says how each damage is",
             "drawn and how the checks are batched). Damaged copies of every cell of the registry",
             "(build/damage/; the sources are untouched), each between two tap cells, through the kit DRC",
             "(full) with our NW.b1 check (a label damage, which draws its good cell's shapes, has that",
             "cell's verdict), the kit LVS against the hand-written CDL, our label check",
             "(verify/labels.py), the rail DC test of the cells with no devices (verify/rail_dc.py), and",
             "Magic + netgen on what all of those pass. A damage no check catches fails the suite unless",
             "verify/connectivity.py proves it harmless.", "",
             f"Seed {seed}, {PER_KIND} damages of each kind per cell (fewer where a cell has fewer targets); {len(CELLS)} cells; {len(damaged)} random damages, {len(NAMED)} named.", "",
             "## Random damages: caught by each check", "",
             "| kind | damages | " + " | ".join(CHECKS) + " | caught | proved harmless | escapes |",
             "|---|---|" + "---|" * (len(CHECKS) + 3)]
    for kind in KINDS:
        mine = [o for o in damaged if o.copy.kind == kind]
        caught = [o for o in mine if o.caught]
        lines.append(f"| {kind} | {len(mine)} | " + " | ".join(str(sum(k in o.caught for o in mine)) for k in CHECKS)
                     + f" | {len(caught)} | {sum(bool(o.harmless) for o in mine)} | "
                       f"{sum(not o.caught and not o.harmless for o in mine)} |")
    no = [f"{n} {k}" for n in CELLS for k in KINDS if not any(o.copy.cell == n and o.copy.kind == k for o in damaged)]
    lines += ["", "A check counts a damage when it fails on that copy; a copy may fail several. No target: "
              + (", ".join(no) or "none") + ".", "",
              "## Caught by one check only", "",
              "| check | damages only it catches |", "|---|---|"]
    for k in CHECKS:
        lines.append(f"| {k} | {sum(set(o.caught) == {k} for o in damaged)} |")
    lines += ["", "## The rules added with this suite", "",
              "Damages that one rule alone catches (no other check fails on the copy, no other rule of",
              "its check): without the rule they would escape.", "",
              "| check | rule | damages only it catches |", "|---|---|---|"]
    for check, rule, words in ADDED_RULES:
        alone = [o for o in damaged if set(o.caught) == {check}
                 and all(any(w in m for w in words) for m in o.found.get(check, []))]
        lines.append(f"| {check} | {rule} | {len(alone)} |")
    lines += ["", "## Named forms", "", "| form | cell | damage | must fail | " + " | ".join(CHECKS) + " |",
              "|---|---|---|---|" + "---|" * len(CHECKS)]
    for o in outcomes.values():
        if o.copy.named:
            f = next(f for f in NAMED if f.key == o.copy.named)
            lines.append(f"| {f.key} | {f.cell} | {_cell(o.copy.what)} | {', '.join(f.expect)} | "
                         + " | ".join(_verdict(o, k) for k in CHECKS) + " |")
    lines += ["", "## Escapes", "", "Every random damage no check caught, with its computed reason.", "",
              "| copy | cell | kind | damage | reason |", "|---|---|---|---|---|"]
    for o in damaged:
        if not o.caught:
            lines.append(f"| {o.copy.key} | {o.copy.cell} | {o.copy.kind} | {_cell(o.copy.what)} | "
                         f"{_cell(o.harmless or '**not proved harmless: fails**')} |")
    bad = verdicts(outcomes)
    lines += ["", "Problems: " + ("; ".join(bad) or "none (every good copy clean, every named form caught by its "
                                  "checks, every other damage caught or proved harmless)"), ""]
    return "\n".join(lines)


ADDED_RULES = (
    ("label check", "on shape: a label on a drawn shape and a pin shape of its layer", ("on no ",)),
    ("label check", "on rail: VDD / VSS / VBN / VBP on their layer, rail or track", ("rail or track", "is drawn on")),
    ("label check", "one net: the labels of one name (VSS aside) on one net of the cell", ("nets not joined",)),
    ("rail DC", "ties: every tap strip tied to its rail, every tap cell's well to VDD", ("tied to no", "holds no ntap")),
)


def _verdict(o, check):
    if check in o.caught:
        return "**caught**"
    return "passes" if check in o.ran else "-"


def _cell(text):
    return text.replace("|", "\\|")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--seed", type=int, default=SEED)
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--per-kind", type=int, default=PER_KIND, help="damages of each kind per cell")
    args = ap.parse_args(argv)
    t0 = time.time()
    outcomes = run(args.seed, args.jobs, per_kind=args.per_kind)
    bad = verdicts(outcomes)
    if args.seed == SEED and args.per_kind == PER_KIND:
        write_atomic(REPORT, report(outcomes, args.seed))
        print(f"wrote {REPORT}")
    for b in bad:
        print("PROBLEM", b)
    print(f"{len(outcomes)} copies, {len(bad)} problems, {time.time() - t0:.0f} s")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
