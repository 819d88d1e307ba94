"""The batches of the damage suite (flow/damage.py): its copies placed apart in one GDS, each
between two tap cells with its labels prefixed by its key; one kit DRC, NW.b1 or kit LVS run of a
batch and its findings mapped back to the copies they lie on.

  write_batch(name, copies, out[, lvs]) -> Batch; run_drc / run_nw / run_lvs(Batch) ->
  ({copy key: [finding]}, [finding on no copy], summary); magic_netgen(copy, out) for one copy
"""
import os
from dataclasses import dataclass, field

import klayout.db as db

from flow.cell_signoff import between_taps
from stscl import cell_registry, gds, row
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

    @property
    def batch(self):
        return "labels" if self.kind not in ("good",) + GEOMETRY_KINDS else "geometry"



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


