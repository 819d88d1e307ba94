"""The seeded random damage suite: damaged COPIES of every cell of the registry (build/damage/;
the sources are never touched) through the sign-off checks, each damage recorded with the checks
that caught it; a damage no check catches fails, unless it is proved harmless in code.

  python -m flow.damage [--seed N] [--jobs N] [--per-kind N] [--kind KIND ...]
                                                -> reports/damage.md (only at the default seed and
                                                   per-kind, every kind);
                                                   exit 1 if a damage escapes unproven or a good
                                                   cell fails a check
  --kind   only the copies of these kinds (KINDS or netlist; the named forms of those kinds), and
           every good copy: the same copies, with the same keys, as the whole run draws; every check runs

The damages are drawn by flow/damage_draw.py, batched and run by flow/damage_batch.py.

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
And on every cell that has a CDL, the CDL damages LVS alone must catch (kind netlist,
flow/damage_netlist.py: its good drawing, a damaged CDL): one device's W or L just past and just
inside each LVS setup's tolerance, two ports of the .SUBCKT line exchanged; each must fail exactly
the LVS setups its form names (damage_netlist.FORMS) and pass every other check.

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
                    CDL whose top instantiates each copy's hand-written subckt renamed to its key,
                    by position on the specification's port order (so a .SUBCKT line's order counts);
                    each unmatched device / net / pin of the .lvsdb, and each top port whose layout
                    net carries another name (the kit deck's flag_missing_ports), mapped to its copy
                    by name or by place
  label check       verify/labels.py on each copy: every label on its shape and pin, supply and
                    bias labels on their rails, the labels of one name on one net (LVS cannot see
                    a label off its shape, or on a piece cut off, when the net is labelled elsewhere)
  rail DC           verify/rail_dc.py on the copies of cells with no devices (tap, fill): rails
                    apart and across, tap strips and the tap's well tied
  Magic + netgen    Magic extraction + netgen against the CDL bound to the specification's port
                    order (verify/lvs_reference.py), run on a damage the checks above all pass
                    and on every CDL damage (one extraction of its good cell, netgen per CDL)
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

from flow import damage_netlist
from flow.damage_batch import (CELLS, LVS_BATCH, Copy, magic_extraction, magic_netgen, run_drc, run_lvs, run_nw,
                               same_shapes, write_batch)
from flow.damage_draw import NAMED, RANDOM, NoTarget
from flow.runner import write_atomic
from stscl import cell_registry
from verify import connectivity, labels, rail_dc
from verify.tools import ToolError

ROOT = cell_registry.ROOT
BUILD = os.path.join(ROOT, "build", "damage")
REPORT = os.path.join(ROOT, "reports", "damage.md")
SEED = 15                       # issue 15: CI as the library's sign-off
PER_KIND = 3                    # damages of each kind per cell

KINDS = {
    "contact": "one Cont or Via removed",
    "spacing": "one shape moved toward its nearest neighbour, below its layer's spacing rule",
    "label_swap": "two pin labels of different nets swapped",
    "signal_shift": "a signal pin label moved off its shape",
    "supply_shift": "a supply or bias pin label (VDD, VSS, VBN, VBP) moved off its shape",
}
CHECKS = ("kit DRC + NW.b1", "kit LVS", "label check", "rail DC", "Magic + netgen")
NETLIST = "netlist"             # the CDL damages of flow/damage_netlist.py, on every cell with a CDL


# --- the copies -----------------------------------------------------------------------------------

def copies(seed=SEED, per_kind=PER_KIND, kinds=tuple(KINDS) + (NETLIST,)):
    """Every good cell, `per_kind` damages of each kind per cell (fewer where the cell has fewer
    distinct targets), NAMED, and the CDL damages of every cell that has a CDL (kind NETLIST,
    flow/damage_netlist.py: its good drawing, a damaged CDL); of the damages only those whose kind is
    in `kinds` (drawn and numbered as in the whole run, so a copy has the same key whatever `kinds`
    is). The same seed gives the same copies; each copy draws its cell afresh (the source untouched)."""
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
    if NETLIST in kinds:
        tol = damage_netlist.tolerances()
        n = 0
        for i, (name, cell) in enumerate((n_, c) for n_, c in CELLS.items() if c.lvs):
            for form, what, text in damage_netlist.damaged(cell.netlist(), name, i, tol):
                n += 1
                out.append(Copy(f"L{n:03d}", name, NETLIST, what, cell.canvas(), named=form, cdl=text))
    return [c for c in out if c.kind == "good" or c.kind in kinds]



@dataclass
class Outcome:
    copy: Copy
    caught: dict = field(default_factory=dict)      # check -> message (the first few findings)
    found: dict = field(default_factory=dict)       # check -> every finding
    harmless: str = ""                              # the computed proof, or ""
    ran: tuple = ()                                 # the checks run on it (each once per batch run)


def _short(msgs, n=3):
    msgs = sorted(set(msgs))
    return "; ".join(msgs[:n]) + (f" (+{len(msgs) - n} more)" if len(msgs) > n else "")


def run(seed=SEED, jobs=2, out=BUILD, progress=True, per_kind=PER_KIND, kinds=tuple(KINDS) + (NETLIST,)):
    """{key: Outcome} of every copy (copies(seed, per_kind, kinds)), through every check."""
    t0 = time.time()

    def say(msg):
        if progress:
            print(f"[damage {time.time() - t0:5.0f} s] {msg}", flush=True)

    all_copies = copies(seed, per_kind, kinds)
    say(f"{len(all_copies)} copies drawn (seed {seed}): " + ", ".join(
        f"{k} {sum(c.kind == k for c in all_copies)}" for k in ("good",) + tuple(KINDS)))
    good = {c.cell: c for c in all_copies if c.kind == "good"}
    # a copy with its good cell's shapes (a label damage) shares that cell's DRC run
    shared = {c.key: good[c.cell].key for c in all_copies
              if c.kind != "good" and same_shapes(c.canvas, good[c.cell].canvas)}
    drc = [write_batch("shapes", [c for c in all_copies if c.key not in shared], out)]
    lvs = []
    for name in ("geometry", "labels", NETLIST):
        mine = [c for c in all_copies if c.batch == name]
        parts = -(-len(mine) // LVS_BATCH)
        lvs += [write_batch(f"{name}_lvs{k + 1}", mine[k::parts], out, lvs=True) for k in range(parts)]
    say(f"batches written: DRC {len(drc[0].copies)} copies of distinct shapes ({len(shared)} others share "
        "their good cell's shapes and its DRC run); LVS " + ", ".join(f"{b.name} {len(b.copies)}" for b in lvs)
        + f" (under {os.path.relpath(out, ROOT)})")
    outcomes = {c.key: Outcome(c) for c in all_copies}
    tasks = ([("kit DRC + NW.b1", run_drc, b) for b in drc] + [("kit LVS", run_lvs, b) for b in lvs]
             + [("kit DRC + NW.b1", run_nw, b) for b in drc])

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
        p = labels.problems(c.canvas)
        o.ran += ("label check",)
        if p:
            o.caught["label check"], o.found["label check"] = _short(p), p
        if not CELLS[c.cell].lvs:
            p = rail_dc.problems(c.canvas)
            o.ran += ("rail DC",)
            if p:
                o.caught["rail DC"], o.found["rail DC"] = _short(p), p
    say("label check and rail DC run on every copy")
    cdl = [o for o in outcomes.values() if o.copy.kind == NETLIST]
    if cdl:
        # their layout is their good cell's: one extraction a cell, netgen against each damaged CDL
        cells = sorted({o.copy.cell for o in cdl})
        with ThreadPoolExecutor(jobs) as pool:
            ex = dict(zip(cells, pool.map(lambda n: magic_extraction(good[n], out), cells)))
            got = list(pool.map(lambda o: magic_netgen(o.copy, out, ex[o.copy.cell]), cdl))
        for o, ng in zip(cdl, got):
            o.ran += ("Magic + netgen",)
            if not ng.match:
                o.caught["Magic + netgen"] = f"netgen: {ng.verdict}"
        say(f"Magic + netgen on the {len(cdl)} CDL damages ({len(cells)} extractions): "
            f"{sum('Magic + netgen' in o.caught for o in cdl)} fail")
    escapes = [o for o in outcomes.values() if o.copy.kind not in ("good", NETLIST) and not o.caught]
    for o in escapes:
        if o.copy.kind == "contact" and not o.copy.named:
            same, why = connectivity.same_nets(CELLS[o.copy.cell].canvas(), o.copy.canvas)
            if same:
                o.harmless = f"connectivity unchanged: {why}"
    say(f"{len(escapes)} passed every batch check; {sum(bool(o.harmless) for o in escapes)} proved harmless "
        "(connectivity)")
    left = [o for o in escapes if not o.harmless and CELLS[o.copy.cell].lvs]
    if left:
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

def verdicts(outcomes):
    """Problems: a good copy failing a check, a named form missed by a check it must fail (or seen
    by one said to miss it), a CDL damage whose failing checks are not exactly its form's (an
    inside copy failing, a past copy passing, or either not run through both LVS setups), a damage no
    check catches that is not proved harmless."""
    bad = []
    named = {f.key: f for f in NAMED}
    for o in outcomes.values():
        c, got = o.copy, o.caught
        if c.kind == "good":
            if got:
                bad.append(f"good {c.cell} fails: " + "; ".join(f"{k}: {v}" for k, v in got.items()))
        elif c.kind == NETLIST:
            f = damage_netlist.FORMS[c.named]
            unrun = [k for k in ("kit LVS", "Magic + netgen") if k not in o.ran]
            if unrun:
                bad.append(f"{c.key} {c.cell} {c.named}: {', '.join(unrun)} not run")
            if set(got) != set(f.expect):
                bad.append(f"{c.key} {c.cell} {c.named} ({c.what}): must fail {', '.join(f.expect) or 'nothing'}, "
                           f"fails {', '.join(got) or 'nothing'}")
        elif c.named:
            f = named[c.named]
            missing = [k for k in f.expect if k not in got]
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
        if o.copy.named and o.copy.kind != NETLIST:
            f = next(f for f in NAMED if f.key == o.copy.named)
            lines.append(f"| {f.key} | {f.cell} | {_cell(o.copy.what)} | {', '.join(f.expect)} | "
                         + " | ".join(_verdict(o, k) for k in CHECKS) + " |")
    lines += netlist_section(outcomes)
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


def netlist_section(outcomes):
    """The CDL damages (flow/damage_netlist.py): per form, the cells it was made on and how many of
    them each LVS setup failed; and the tolerances read."""
    cdl = [o for o in outcomes.values() if o.copy.kind == NETLIST]
    if not cdl:
        return []
    tol = damage_netlist.tolerances()
    lines = ["", "## CDL damages on every cell: what LVS alone must fail", "",
             "flow/damage_netlist.py: on each cell that has a CDL, its good drawing against a damaged copy of",
             "its CDL. A device's W or L is moved 1.2 x (past) or 0.8 x (inside) each LVS setup's tolerance,",
             "read from the setup (verify/lvs_tolerance.py); W up and L down on one cell, W down and L up on",
             "the next. The port swap exchanges the first two ports of the .SUBCKT line; LVS binds the CDL by",
             "position to the specification's port order (verify/lvs_reference.py). Every other check runs on",
             "these copies too and must pass (their drawing is the good cell's).", "",
             "Tolerances read (relative): " + "; ".join(_tolerance_text(setup, tol[setup]) for setup in tol) + ".", "",
             "| form | damage | must fail | cells | kit LVS fails | Magic + netgen fails | as it must |",
             "|---|---|---|---|---|---|---|"]
    for key, f in damage_netlist.FORMS.items():
        mine = [o for o in cdl if o.copy.named == key]
        ok = sum(set(o.caught) == set(f.expect) for o in mine)
        lines.append(f"| {key} | {f.what} | {', '.join(f.expect) or 'nothing'} | {len(mine)} | "
                     f"{sum('kit LVS' in o.caught for o in mine)} | {sum('Magic + netgen' in o.caught for o in mine)} | "
                     f"{ok} of {len(mine)} |")
    return lines


def _tolerance_text(setup, per_model):
    """'kit: W 1e-06, L 1e-06 (sg13_lv_nmos, sg13_lv_pmos): <source>', one part per distinct value."""
    parts = {}
    for model, t in per_model.items():
        parts.setdefault((t.w, t.l, t.source.replace(model, "the model")), []).append(model)
    return "; ".join(f"{setup}: W {w:.6g}, L {l:.6g} ({', '.join(ms)}): {src}" for (w, l, src), ms in parts.items())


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
    ap.add_argument("--kind", action="append", choices=list(KINDS) + [NETLIST],
                    help="only the damages of this kind (and every good copy); no report is written")
    args = ap.parse_args(argv)
    every = tuple(KINDS) + (NETLIST,)
    kinds = tuple(k for k in every if k in args.kind) if args.kind else every
    t0 = time.time()
    outcomes = run(args.seed, args.jobs, per_kind=args.per_kind, kinds=kinds)
    bad = verdicts(outcomes)
    if args.seed == SEED and args.per_kind == PER_KIND and kinds == every:
        write_atomic(REPORT, report(outcomes, args.seed))
        print(f"wrote {REPORT}")
    for b in bad:
        print("PROBLEM", b)
    print(f"{len(outcomes)} copies, {len(bad)} problems, {time.time() - t0:.0f} s")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())

