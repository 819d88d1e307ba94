"""The batches of the damage suite (flow/damage.py), also the batched sign-off's (flow/batch_signoff.py):
copies placed apart in one GDS, each in its frame (between two tap cells) with its labels prefixed by
its key; one kit DRC, NW.b1 or kit LVS run of a batch and its findings mapped back to the copies they
lie on.

  write_batch(name, copies, out[, lvs, prefix, gap]) -> Batch; run_drc / run_nw / run_lvs(Batch) ->
  ({copy key: [finding]}, [finding on no copy], summary); owners(finding, Batch): the copies an LVS
  finding lies on; magic_netgen(copy, out) for one copy (magic_extraction(copy, out): its extraction)
"""
import os
import re
from dataclasses import dataclass, field

import klayout.db as db

from flow.cell_signoff import between_taps
from stscl import cell_registry, gds, spec
from stscl.canvas import Canvas
from stscl.pins import VSS
from verify import lvs_reference, magic_extract, netgen_lvs, subckt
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
        """Its LVS batch: "geometry" (good copies, shape damages), "netlist" (a CDL damage, on its
        good drawing) or "labels"."""
        if self.kind == "netlist":
            return "netlist"
        return "labels" if self.kind not in ("good",) + GEOMETRY_KINDS else "geometry"

    @property
    def lvs(self):
        return bool(self.cdl) or (self.cell in CELLS and CELLS[self.cell].lvs)

    def netlist(self):
        return self.cdl or CELLS[self.cell].netlist()

    def ports(self):
        """The port order LVS binds its CDL to by position: a registry cell's from the specification
        (verify/lvs_reference.py); a primitive (no entry there, signed off in its own frame) its own
        CDL's, so a primitive's port order is not checked."""
        return spec.pins(self.cell) if self.cell in CELLS else subckt.ports(self.netlist(), self.cell)

    def reference(self):
        """The LVS reference of the copy alone: its CDL bound by position to ports()."""
        return lvs_reference.bound(self.netlist(), self.cell, self.ports())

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
    """Each copy's hand-written CDL, its subckt renamed to its key; the top instantiates each by
    position on nets named <key>.<port> (VSS shared), the ports in the copy's binding order
    (Copy.ports: the specification's), so a CDL whose .SUBCKT line lists two ports exchanged puts a
    layout pin on another device (verify/lvs_reference.py)."""
    texts, inst, ports = [], [], [VSS]
    for cp in batch:
        text = cp.netlist()
        own, names = subckt.ports(text, cp.cell), cp.ports()
        if len(own) != len(names):
            raise ToolError(f"{cp.key} {cp.cell}: the CDL's .SUBCKT line has {len(own)} ports {own}, "
                            f"its binding order {len(names)} {names}")
        text, n = re.subn(rf"(?im)^\.subckt\s+{re.escape(cp.cell)}(?=\s)", f".SUBCKT {cp.key}", text, count=1)
        if n != 1 or subckt.ports(text, cp.key) != own:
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
    prefix: str = "damage"
    gap: int = GAP


def write_batch(name, batch, out, lvs=False, prefix="damage", gap=GAP):
    """The batch's GDS (top cell <prefix>_<name>) of every copy (for the DRC) or, lvs=True, of the
    copies that have a CDL, with the CDL of their top; the copies `gap` apart."""
    if lvs:
        batch = [c for c in batch if c.lvs]
    big, boxes = place(batch, gap)
    top = f"{prefix}_{name}"
    path = gds.write(big, top, os.path.join(out, name, f"{top}.gds"))
    if not lvs:
        return Batch(name, top, batch, boxes, path, prefix=prefix, gap=gap)
    cdl, ports = batch_cdl(batch, top)
    return Batch(name, top, batch, boxes, "", path, cdl, ports, prefix, gap)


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


def _alone(cp, out):
    """The copy alone in its frame under its cell's name: out/alone/<key>/<cell>.gds."""
    return gds.write(cp.framed(), cp.cell, os.path.join(out, "alone", cp.key, cp.cell + ".gds"))


def lvs_alone(cp, out):
    """The kit LVS of the copy alone against its LVS reference (Copy.reference), in out/alone/<key>/lvs."""
    path = _alone(cp, out)
    return run_kit_lvs(path, cp.reference(), cp.cell, os.path.join(os.path.dirname(path), "lvs"))


def _lvs_findings(b):
    """(match, verdict, {key: [finding]}, [finding on several copies], [finding on none]) of one kit
    LVS run of batch b."""
    run = os.path.join(os.path.dirname(b.lvs_gds), "lvs")
    res = run_kit_lvs(b.lvs_gds, b.cdl, b.top, run)
    got, shared, lost = {}, [], []
    for f in findings(os.path.join(run, f"{b.top}.lvsdb"), b.ports):
        on = owners(f, b)
        if len(on) == 1:
            got.setdefault(on.pop(), []).append(f.text())
        elif on:
            shared.append(f.text())
        else:
            lost.append(f.text())
    if not res.match and not got and not shared:
        raise ToolError(f"kit LVS of batch {b.name} fails ({res.verdict}) but no finding maps to a copy: {lost}")
    if res.match and (got or shared):
        raise ToolError(f"kit LVS of batch {b.name} passes but its cross-reference holds findings: {got or shared}")
    return res.match, res.verdict, got, shared, lost


def run_lvs(b):
    """({key: [finding]}, [finding on no one copy], summary) of the kit LVS of batch b. A finding
    that lies on one copy (by the key prefix of its names, else by place) is that copy's. A finding
    on several copies (the VSS net they all share) is no copy's: when the batch has one, the copies
    that own no finding go through one more batch run, which gives them its findings the same way;
    if that run has a shared finding too, each of its copies that owns none is run alone
    (lvs_alone), whose verdict is its own."""
    match, verdict, got, shared, lost = _lvs_findings(b)
    if not shared:
        return got, lost, verdict
    rest = [c for c in b.copies if c.key not in got]
    out = os.path.dirname(os.path.dirname(b.lvs_gds))
    summary = f"{verdict}; {len(shared)} findings on several copies"
    if not rest:
        return got, lost + shared, summary
    again = write_batch(f"{b.name}_rest", rest, out, lvs=True, prefix=b.prefix, gap=b.gap)
    match2, verdict2, got2, shared2, lost2 = _lvs_findings(again)
    got.update(got2)
    summary += f"; the {len(rest)} copies owning none run again: {verdict2}"
    if shared2:
        alone = [c for c in rest if c.key not in got2]
        for c in alone:
            r = lvs_alone(c, out)
            if not r.match:
                got[c.key] = [f"alone: {r.verdict}"]
        summary += f"; {len(alone)} run alone, {sum(c.key in got for c in alone)} fail"
    return got, lost + shared + lost2 + shared2, summary


def magic_extraction(cp, out):
    """Magic's extraction of one copy (between taps, under its cell's name) in out/magic/<key>/."""
    d = os.path.join(out, "magic", cp.key)
    path = gds.write(between_taps(cp.canvas), cp.cell, os.path.join(d, cp.cell + ".gds"))
    return magic_extract.extract(path, cp.cell, os.path.join(d, "extract"))


def magic_netgen(cp, out, extraction=None):
    """Magic + netgen of one copy against its LVS reference (Copy.reference: its CDL bound by position
    to its port order), in out/magic/<key>/netgen. extraction: Magic's extraction of a copy that draws
    the same shapes and labels (a netlist damage: its good cell's), else the copy is extracted."""
    ex = extraction or magic_extraction(cp, out)
    return netgen_lvs.run_netgen(ex.lvs, cp.reference(), cp.cell, os.path.join(out, "magic", cp.key, "netgen"))
