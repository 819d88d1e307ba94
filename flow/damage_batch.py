"""The batches of the damage suite (flow/damage.py), also the batched sign-off's (flow/batch_signoff.py):
copies placed apart in one GDS, each in its frame (between two tap cells) with its labels prefixed by
its key; one kit DRC, NW.b1 or kit LVS run of a batch and its findings mapped back to the copies they
lie on.

  write_batch(name, copies, out[, lvs, prefix, gap]) -> Batch; run_drc / run_nw / run_lvs(Batch) ->
  ({copy key: [finding]}, [finding on no copy], summary); owners(finding, Batch): the copies an LVS
  finding lies on; magic_netgen(copy, out) for one copy
"""
import os
from dataclasses import dataclass, field

import klayout.db as db

from flow.cell_signoff import between_taps
from stscl import cell_registry, gds
from stscl.canvas import Canvas
from stscl.pins import VSS
from verify import magic_extract, netgen_lvs, subckt
from verify.drc import items_lyrdb, run_kit_drc
from verify.lvs import findings, run_kit_lvs
from verify.nwb1 import run_nwb1
from verify.tools import ToolError

CELLS = {c.name: c for c in cell_registry.cells()}
GAP = 5000                      # nm between copies in a batch: past every rule's reach but LU's
ROW_W = 200000                  # nm: a batch row's length before the next row
LVS_BATCH = 80                  # copies at most in one kit LVS run (its time grows faster than its size)
GEOMETRY_KINDS = ("contact", "spacing")     # the kinds that change shapes (the others: labels)


@dataclass
class Copy:
    key: str                # short, unique: its cell name in the batch, its nets' prefix
    cell: str
    kind: str               # "good", a KINDS key
    what: str               # the damage ("" for a good copy)
    canvas: object          # the damaged cell (the registry's drawing, edited)
    named: str = ""         # NAMED key, or ""
    frame: object = None    # canvas -> its sign-off frame (None: between two tap cells)
    cdl: str = ""           # its hand-written CDL ("": the registry cell's; a registry cell with none: no LVS)

    @property
    def batch(self):
        return "labels" if self.kind not in ("good",) + GEOMETRY_KINDS else "geometry"

    @property
    def lvs(self):
        return bool(self.cdl) or (self.cell in CELLS and CELLS[self.cell].lvs)

    def netlist(self):
        return self.cdl or CELLS[self.cell].netlist()

    def framed(self):
        """The copy in its sign-off frame, as the per-cell path signs it off (drawn on a copy of its
        canvas: a primitive's frame adds to the canvas it is given)."""
        return (self.frame or between_taps)(self.canvas.moved(0, 0))


def extent(canvas):
    """A canvas's box: its boundary, or (a primitive, which draws none) all its shapes."""
    b = canvas.regions["prBoundary"].bbox()
    return canvas.bbox() if b.empty() else b



def same_shapes(a, b):
    """The two canvases draw the same shapes on every layer (their labels aside)."""
    return all((a.regions[k].merged() ^ b.regions[k].merged()).is_empty() for k in a.regions)


def framed(copy):
    """The copy in its frame, its labels prefixed with its key (VSS: the shared substrate)."""
    c = copy.framed()
    c.labels = [(l, t if t == VSS else f"{copy.key}.{t}", x, y) for l, t, x, y in c.labels]
    return c


def place(batch, gap=GAP):
    """One canvas holding every copy of the batch, `gap` apart; {key: its box}."""
    big, boxes = Canvas(), {}
    x = y = high = 0
    for cp in batch:
        c = framed(cp)
        b = extent(c)
        if x and x + b.width() > ROW_W:
            x, y, high = 0, y + high + gap, 0
        big.add(c.moved(x - b.left, y - b.bottom))
        boxes[cp.key] = db.Box(x, y, x + b.width(), y + b.height())
        x, high = x + b.width() + gap, max(high, b.height())
    return big, boxes


def batch_cdl(batch, top):
    """Each copy's hand-written CDL, its subckt renamed to its key; the top instantiates each on
    nets named <key>.<port> (VSS shared)."""
    texts, inst, ports = [], [], [VSS]
    for cp in batch:
        text = cp.netlist()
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
    top: str                # its GDS's top cell
    copies: list
    boxes: dict
    drc_gds: str
    lvs_gds: str = ""
    cdl: str = ""
    ports: list = field(default_factory=list)


def write_batch(name, batch, out, lvs=False, prefix="damage", gap=GAP):
    """The batch's GDS (top cell <prefix>_<name>) of every copy (for the DRC) or, lvs=True, of the
    copies that have a CDL, with the CDL of their top; the copies `gap` apart."""
    if lvs:
        batch = [c for c in batch if c.lvs]
    big, boxes = place(batch, gap)
    top = f"{prefix}_{name}"
    path = gds.write(big, top, os.path.join(out, name, f"{top}.gds"))
    if not lvs:
        return Batch(name, top, batch, boxes, path)
    cdl, ports = batch_cdl(batch, top)
    return Batch(name, top, batch, boxes, "", path, cdl, ports)


def on_copies(items, boxes, what):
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
    top = b.top
    res = run_kit_drc(b.drc_gds, top, os.path.join(os.path.dirname(b.drc_gds), "drc"))
    return (*on_copies(items_lyrdb(res.reports[0]), b.boxes, lambda cat: f"kit {cat}"), res.total)


def run_nw(b):
    top = b.top
    run = os.path.join(os.path.dirname(b.drc_gds), "nwb1")
    n = run_nwb1(b.drc_gds, top, run)
    items = items_lyrdb(os.path.join(run, f"{top}_nwb1.lyrdb"))
    return (*on_copies(items, b.boxes, lambda cat: "NW.b1 (gate-aware)"), n)


def owners(f, b):
    """The copies an LVS finding f (verify.lvs.Finding) of batch b lies on: by the key prefix of its
    schematic or layout name, else by place."""
    keys = {c.key for c in b.copies}
    return _prefixes(f.schematic, keys) or _prefixes(f.layout, keys) or _where(f.points, b.boxes)


def run_lvs(b):
    top = b.top
    run = os.path.join(os.path.dirname(b.lvs_gds), "lvs")
    res = run_kit_lvs(b.lvs_gds, b.cdl, top, run)
    got, lost = {}, []
    for f in findings(os.path.join(run, f"{top}.lvsdb"), b.ports):
        on = owners(f, b)
        for k in on:
            got.setdefault(k, []).append(f.text())
        if not on:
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


