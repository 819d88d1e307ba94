"""Sign off many cells (or primitives) in one run of each check: every copy in its sign-off frame (a
cell between two tap cells, a primitive in its own: damage_batch.Copy.frame), APART from the next in
one GDS (flow/damage_batch.py places them, as the damage suite does), one kit DRC run (full: main and
maximal decks, never --table), one NW.b1 run and one kit LVS run (deep, against a CDL whose top
instantiates each copy's hand-written subckt), each finding mapped back to the copy it lies on: one
Signoff per copy, as flow.cell_signoff.signoff (flow.signoff.signoff) gives for the copy alone.

  signoff(copies, out[, jobs]) -> {copy key: runner.Signoff}; check_alone(copy, out): one copy alone

APART: no rule of the decks can see two copies. The longest reach of a rule on the layers a cell
draws is LU.a / LU.b (20 um: a transistor within LU.b of a tap; --no_density leaves out the density
windows); a copy is 2 x LU.b from the next, so no shape of one is within LU.b of a shape of another
even with what a cell draws past its boundary (well under 1 um, tests/test_cells.py
test_cell_stays_inside_its_boundary), and a copy's own taps are the only ones its transistors see.

A DRC or NW.b1 violation that lies on no copy is not taken from the batch: then every copy is run
alone (the per-cell path). The kit LVS of a batch that does not match: each copy that an unmatched
device, net or pin lies on alone is run alone and has that verdict (its batch findings added); the
copies left go through one more batch run, whose match is theirs (else each is run alone), so a
finding on the net the copies share (VSS) never fails a copy that matches.
"""
import os
from collections import Counter
from concurrent.futures import ThreadPoolExecutor

from flow import runner
from flow.damage_batch import _alone, extent, lvs_alone, on_copies, owners, write_batch
from stscl import gds
from stscl.rules import R
from verify.drc import DrcResult, items_lyrdb, run_kit_drc
from verify.lvs import LvsResult, findings, run_kit_lvs
from verify.nwb1 import CATEGORY, run_nwb1

APART = 2 * R.LU_b              # nm between two copies' boundaries


def _drc(b):
    """{key: DrcResult} of the batch's kit DRC run, each violation counted on the copy it lies on."""
    res = run_kit_drc(b.drc_gds, b.top, os.path.join(os.path.dirname(b.drc_gds), "drc"))
    got, lost = on_copies(items_lyrdb(res.reports[0]), b.boxes, lambda cat: cat)
    if lost or sum(map(len, got.values())) != res.total:
        return None
    return {c.key: DrcResult(Counter(got.get(c.key, [])), res.reports) for c in b.copies}


def _nw(b):
    run = os.path.join(os.path.dirname(b.drc_gds), "nwb1")
    n = run_nwb1(b.drc_gds, b.top, run)
    got, lost = on_copies(items_lyrdb(os.path.join(run, f"{b.top}_nwb1.lyrdb")), b.boxes, lambda cat: cat)
    if lost or sum(map(len, got.values())) != n or set(sum(got.values(), [])) - {CATEGORY}:
        return None
    return {c.key: len(got.get(c.key, [])) for c in b.copies}


def _lvs(b, out, jobs):
    """{key: LvsResult} of the batch's kit LVS run. A match: every copy matches. A mismatch: a copy
    that a finding lies on alone (flow.damage_batch.owners: by its name's key, else by place) is
    run alone and has that verdict; the others (findings on several copies: the shared VSS net)
    go through one more batch run without the copies flagged, whose match is theirs (each copy
    alone again if it does not match)."""
    run = os.path.join(os.path.dirname(b.lvs_gds), "lvs")
    res = run_kit_lvs(b.lvs_gds, b.cdl, b.top, run)
    log = os.path.join(run, "kit_lvs.log")
    if res.match:
        return {c.key: LvsResult(True, res.verdict, log) for c in b.copies}
    own = {}
    for f in findings(os.path.join(run, f"{b.top}.lvsdb"), b.ports):
        on = owners(f, b)
        if len(on) == 1:
            own.setdefault(on.pop(), []).append(f.text())
    flagged = [c for c in b.copies if c.key in own]
    rest = [c for c in b.copies if c.key not in own]
    got = {}
    if rest and flagged:
        again = write_batch(f"{b.name}_rest", rest, out, lvs=True, prefix="signoff", gap=APART)
        res2 = run_kit_lvs(again.lvs_gds, again.cdl, again.top, os.path.join(os.path.dirname(again.lvs_gds), "lvs"))
        if res2.match:
            got = {c.key: LvsResult(True, res2.verdict, os.path.join(os.path.dirname(again.lvs_gds), "lvs", "kit_lvs.log"))
                   for c in rest}
    todo = [c for c in b.copies if c.key not in got]
    with ThreadPoolExecutor(jobs or runner.default_jobs()) as pool:
        alone = dict(zip((c.key for c in todo), pool.map(lambda c: lvs_alone(c, out), todo)))
    for c in flagged:
        a = alone[c.key]
        alone[c.key] = LvsResult(a.match, f"{a.verdict}; in the batch: " + "; ".join(own[c.key][:3]), a.log)
    return {**got, **alone}


def signoff(copies, out, jobs=None):
    """{copy key: Signoff} of damage_batch.Copy objects (key: short, unique, upper case)."""
    drc_b = write_batch("drc", copies, out, prefix="signoff", gap=APART)
    lvs_b = write_batch("lvs", copies, out, lvs=True, prefix="signoff", gap=APART)
    with ThreadPoolExecutor(jobs or runner.default_jobs()) as pool:
        drc, nw, lvs = [f.result() for f in [pool.submit(_drc, drc_b), pool.submit(_nw, drc_b),
                                              pool.submit(_lvs, lvs_b, out, jobs)]]
    alone = {}
    if drc is None or nw is None:      # a violation on no copy: each copy alone
        print("batched sign-off: " + ", ".join(n for n, r in (("kit DRC", drc), ("NW.b1", nw)) if r is None)
              + " not attributable to the copies; every copy run alone", flush=True)
        with ThreadPoolExecutor(jobs or runner.default_jobs()) as pool:
            alone = dict(zip((c.key for c in copies), pool.map(lambda c: check_alone(c, out), copies)))
    out_ = {}
    for c in copies:
        box = extent(c.canvas)
        a = alone.get(c.key)
        out_[c.key] = runner.Signoff(c.cell, box.width() / 1e3, box.height() / 1e3,
                                     a.drc if drc is None else drc[c.key], a.nwb1 if nw is None else nw[c.key],
                                     lvs.get(c.key))
    return out_


def check_alone(cp, out):
    """The Signoff of the copy alone between taps under its cell's name (flow.cell_signoff.signoff's
    path), in out/alone/<key>/."""
    path = _alone(cp, out)
    box = extent(cp.canvas)
    return runner.check(cp.cell, path, box, cp.reference() if cp.lvs else None)
