"""The four named layout faults, each on a damaged COPY of a cell's layout (build/faults/; the
sources are never touched), through every check of the flow:

  kit DRC (full) + our NW.b1    kit LVS vs the good CDL    Magic extraction + netgen vs the good
  CDL (the extraction flow)     post-extraction simulation (flow.postlayout, ungated: the damaged
  extracted netlist is simulated even when netgen rejects it)

  python -m flow.faults [--jobs 2]   -> reports/faults.md; exit 1 if a fault goes uncaught or a
                                        good cell fails a check

Faults (FAULTS):
  load_tie    stscl_buf: the Metal1 from the Z_N load's ntap to its drain cut (the load's well
              floats instead of sitting on its drain)
  mux2_swap   stscl_mux2: the data pair B / B_N and the select pair S / S_N exchanged at the pins
              (the pin texts swapped: the select devices' gates carry B, the data devices' S)
  xor2_cross  stscl_xor2: the X2 branch's true / complement gates crossed (A_N on the Z_N side,
              A on the Z side; the X1 branch as drawn): Z = not A whatever B
  tail_cont   stscl_buf: the only Cont of the lower tail half's VSS strip removed
Each is checked beside its undamaged cell run through the same steps (GOOD), so every check
that is said to catch a fault is also shown to pass without it.
"""
import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import klayout.db as db

from flow import postlayout, runner
from flow.cell_signoff import between_taps
from flow.runner import write_atomic
from stscl import cell_registry, gds, row
from stscl.rules import R, um
from verify import junction_cap, lvs_reference, magic_extract, netgen_lvs, subckt
from verify.tools import ToolError

ROOT = cell_registry.ROOT
BUILD = os.path.join(ROOT, "build", "faults")
REPORT = os.path.join(ROOT, "reports", "faults.md")
CELLS = {c.name: c for c in cell_registry.cells()}
CHECKS = ("kit DRC + NW.b1", "kit LVS", "Magic + netgen", "post-extraction simulation")


# --- the damage -------------------------------------------------------------------------------

def _one(region, what):
    polys = list(region.each())
    if len(polys) != 1:
        raise AssertionError(f"expected one {what}, found {len(polys)}")
    return polys[0]


def cut_load_tie(canvas):
    """Cut the Metal1 riser that ties the lower (Z_N) load's ntap to its drain. The piece left
    on the ntap keeps M1.d (min area) and the cut is M1.b wide, so the copy stays DRC-clean."""
    c = canvas
    well = min((p for p in c.regions["NWell"].merged().each()), key=lambda p: p.bbox().bottom)
    in_well = db.Region(well)
    act = c.regions["Activ"].merged() & in_well
    psd = c.regions["pSD"]
    ntap = _one(act.not_interacting(psd), "ntap Activ in the lower load well").bbox()
    dev = _one(act.interacting(psd), "P+ device Activ in the lower load well").bbox()
    cont = _one(c.regions["Cont"].merged() & db.Region(ntap), "Cont on the ntap").bbox()
    pad_top = cont.top + R.M1_c1
    if pad_top >= dev.bottom:
        raise AssertionError("the ntap's Metal1 pad reaches the device: no riser to cut")
    m1 = c.regions["Metal1"].merged()
    pad_area = (cont.width() + 2 * R.M1_c1) * (cont.height() + 2 * R.M1_c1)
    keep = -(-(round(um("M1_d") * 1e6) - pad_area) // R.M1_a) + 10   # riser left above the pad
    y0 = pad_top + keep
    y1 = y0 + R.M1_b + 10
    if y1 > dev.bottom:
        raise AssertionError(f"no room to cut the riser between y {y0} and {y1} (device at {dev.bottom})")
    band = db.Region(db.Box(well.bbox().left, y0, well.bbox().right, y1))
    cut = m1 & band
    riser = _one(cut, "Metal1 crossing the band between the ntap and the load device").bbox()
    if riser.width() != R.M1_a:
        raise AssertionError(f"the Metal1 cut is {riser.width()} nm wide, not one riser ({R.M1_a})")
    before = m1.interacting(db.Region(cont)).interacting(db.Region(dev)).count()
    c.regions["Metal1"] = m1 - cut
    after = c.regions["Metal1"].merged().interacting(db.Region(cont)).interacting(db.Region(dev)).count()
    assert before == 1 and after == 0, "the ntap's Metal1 still reaches the load's drain"
    return f"Metal1 {riser.width()}x{riser.height()} nm cut at ({riser.center().x}, {riser.center().y}) nm"


def remove_tail_contact(canvas):
    """Remove the Cont of the lower tail half's VSS strip (the strip's only contact)."""
    c = canvas
    gate = c.regions["GatPoly"].merged()
    act = c.regions["Activ"].merged()
    vss_rail = c.regions["Metal1"].merged().interacting(db.Region(db.Box(0, -1, 1, 1)))
    conts = c.regions["Cont"].merged()
    # the lowest strip of Activ (between the cell's bottom and the first gate) that a Cont ties to
    # the VSS rail's Metal1: the tail source
    strips = (act - gate).merged()
    found = []
    for s in strips.each():
        rs = db.Region(s)
        on = conts & rs
        if on.is_empty() or vss_rail.interacting(on).is_empty():
            continue
        if gate.interacting(rs.sized(1)).is_empty():
            continue            # not a device terminal (a tap)
        found.append((s.bbox().bottom, s, on))
    if not found:
        raise AssertionError("no tail source strip on the VSS rail")
    _, strip, on = min(found, key=lambda f: f[0])
    if on.count() != 1:
        raise AssertionError(f"the tail source strip has {on.count()} contacts, not one")
    c.regions["Cont"] = conts - on
    b = on.bbox()
    return f"Cont {b.width()}x{b.height()} nm removed at ({b.center().x}, {b.center().y}) nm"


def swap_mux2_pairs(canvas):
    """Exchange the data pair B / B_N and the select pair S / S_N at the pins."""
    swap = {"S": "B", "B": "S", "S_N": "B_N", "B_N": "S_N"}
    got = {l[1] for l in canvas.labels if l[1] in swap}
    if got != set(swap):
        raise AssertionError(f"pin texts {sorted(got)} are not the pairs {sorted(swap)}")
    canvas.labels = [(lay, swap.get(t, t), x, y) for lay, t, x, y in canvas.labels]
    return "pin texts S<->B and S_N<->B_N exchanged"


def xor2_drawn(crossed):
    """stscl_xor2 (drive 0) as stscl/cells/xor2.py draws it, or with the X2 branch's pair
    crossed: its lower (Z_N side) pad on A_N and its upper (Z side) pad on A, each joined on
    Metal2 to the outer pad of its row that carries that pin (no jumper under the rail)."""
    from stscl.cells import xor2
    return xor2.drawing(0, crossed=crossed)[0]


def same_canvas(a, b):
    return all((a.regions[k] ^ b.regions[k]).is_empty() for k in a.regions) and \
        sorted(a.labels) == sorted(b.labels)


def xor2_cross(canvas):
    good = xor2_drawn(False)
    if not same_canvas(good, canvas):
        raise AssertionError("stscl_xor2 is no longer drawn as flow/faults.py redraws it")
    crossed = xor2_drawn(True)
    canvas.regions, canvas.labels = crossed.regions, crossed.labels
    return "X2 branch: A to the Z-side pad, A_N to the Z_N-side pad (X1 branch as drawn)"


@dataclass
class Fault:
    key: str
    cell: str
    what: str
    damage: object          # canvas -> description (edits the canvas in place)
    expect: tuple           # the checks that must catch it


FAULTS = [
    Fault("load_tie", "stscl_buf", "the bulk-drain short of one load removed", cut_load_tie,
          ("kit LVS", "Magic + netgen", "post-extraction simulation")),
    Fault("mux2_swap", "stscl_mux2", "the data and select pairs of MUX2 exchanged", swap_mux2_pairs,
          ("kit LVS", "Magic + netgen", "post-extraction simulation")),
    Fault("xor2_cross", "stscl_xor2", "one true/complement input pair crossed in the XOR2 switch "
          "network (X2 branch only)", xor2_cross, ("kit LVS", "Magic + netgen", "post-extraction simulation")),
    Fault("tail_cont", "stscl_buf", "the only contact of a tail source removed", remove_tail_contact,
          ("kit LVS", "Magic + netgen", "post-extraction simulation")),
]
GOOD = sorted({f.cell for f in FAULTS})


# --- the checks -------------------------------------------------------------------------------

def load_wells(gds_path, top, ext):
    """junction_cap.wells, but a well whose PMOS bulk is neither VDD nor their drain (a floating
    well) keeps its junction C on its own net instead of stopping the flow: ungated, for the
    damaged copies. Returns (wells with C, the gating message or "")."""
    try:
        return [w for w in junction_cap.wells(gds_path, top, ext) if w.kind == "load"], ""
    except ToolError as e:
        msg = str(e)
    layout = db.Layout()
    layout.read(gds_path)
    nwell = db.Region(layout.cell(top).begin_shapes_rec(layout.layer(*junction_cap.LAYERS["NWell"]))).merged()
    pmos = [d for d in magic_extract.devices(ext) if "pmos" in d.model]
    params = junction_cap.kit_params()
    out = []
    for poly in nwell.each():
        inside = [d for d in pmos if poly.inside(db.Point(round(d.x_um / layout.dbu), round(d.y_um / layout.dbu)))]
        if not inside:
            continue
        net = inside[0].bulk
        area, perim = poly.area() * layout.dbu ** 2, poly.perimeter() * layout.dbu
        if net != "VDD":
            out.append(junction_cap.Well(net, area, perim, "load", params.c0(area, perim)))
    return out, msg


@dataclass
class Outcome:
    key: str
    cell: str
    damage: str = ""
    drc: object = None
    nwb1: int = 0
    lvs: object = None
    netgen: object = None
    extraction_note: str = ""   # what the extraction flow's own checks said (junction C step)
    points: list = field(default_factory=list)
    seconds: float = 0.0

    def caught(self):
        """{check: message} of every check that failed."""
        out = {}
        if self.drc.total or self.nwb1:
            out["kit DRC + NW.b1"] = f"kit DRC {self.drc.summary()}; NW.b1 {self.nwb1} errors"
        if not self.lvs.match:
            extra = dangling(os.path.join(os.path.dirname(self.lvs.log), f"{self.cell}_extracted.cir"), self.cell)
            out["kit LVS"] = f"kit LVS: {self.lvs.verdict} ({_rel(self.lvs.log)})" + (f"; {extra}" if extra else "")
        if not self.netgen.match or self.extraction_note:
            out["Magic + netgen"] = "; ".join(
                ([f"netgen: {self.netgen.verdict} ({_rel(self.netgen.log)})"] if not self.netgen.match else [])
                + ([f"junction C step: {self.extraction_note}"] if self.extraction_note else []))
        bad = [p for p in self.points if not p.ok]
        if bad:
            out["post-extraction simulation"] = "; ".join(
                f"{p.corner} {p.temp} C {p.vdd} V: {p.failures[0]}"
                + (f" (+{len(p.failures) - 1} more)" if len(p.failures) > 1 else "") for p in bad)
        return out


def dangling(cir, top):
    """Nets of the kit's extracted layout netlist that only one device terminal touches and no
    port carries: a cut wire shows as one. Told by the device's model, size and its other nets'
    names (inner nets as "inner"), never by KLayout's numbering (M$5, $4), which changes from
    run to run, and source and drain as one role: "layout sg13_lv_pmos L=1u W=0.3u (gate VBP,
    source/drain VDD, source/drain Z_N) bulk alone on its net"."""
    if not os.path.exists(cir):
        return ""
    text = re.sub(r"\n\+", " ", open(cir).read())
    ports = set(subckt.ports(text, top))
    uses, where = {}, {}
    for line in text.splitlines():
        if line.startswith("M"):
            _, *nets = line.split()[:5]
            model, size = line.split()[5], " ".join(p for p in line.split()[6:] if p[:2] in ("L=", "W="))
            # source and drain are the same to an extractor (either may come first): one role
            roles = ("source/drain", "gate", "source/drain", "bulk")
            for k, (role, n) in enumerate(zip(roles, nets)):
                uses[n] = uses.get(n, 0) + 1
                others = ", ".join(sorted(f"{r} {m if m in ports else 'inner'}"
                                          for j, (r, m) in enumerate(zip(roles, nets)) if j != k))
                where.setdefault(n, []).append(f"{model} {size} ({others}) {role}")
    alone = [n for n, k in uses.items() if k == 1 and n not in ports]
    return "; ".join(sorted(f"layout {where[n][0]} alone on its net (no other terminal, no pin)" for n in alone))


def _cell(text):
    """Text safe in a markdown table cell."""
    return text.replace("|", "\\|")


def _rel(path):
    return os.path.relpath(path, ROOT)


def run_checks(key, cell_name, canvas, damage=""):
    """Every check on one layout (the cell between taps), against the GOOD cell's CDL."""
    t0 = time.time()
    cell = CELLS[cell_name]
    out_dir = os.path.join(BUILD, key)
    box = canvas.regions["prBoundary"].bbox()
    path = gds.write(between_taps(canvas), cell_name, os.path.join(out_dir, cell_name + ".gds"))
    cdl = cell.netlist()
    ref = lvs_reference.reference(cell_name, cdl)
    sign = runner.check(cell_name, path, box, ref)
    ex = magic_extract.extract(path, cell_name, os.path.join(out_dir, "extract"))
    ng = netgen_lvs.run_netgen(ex.lvs, ref, cell_name, os.path.join(out_dir, "extract", "netgen"))
    loads, note = load_wells(path, cell_name, ex.ext)
    text = subckt.reorder_ports(open(ex.pex).read(), cell_name, subckt.ports(cdl, cell_name))
    text = junction_cap.with_junction_caps(text, loads, junction_cap.substrate_net(ex.ext))
    sim = os.path.join(out_dir, f"{cell_name}_sim.spice")     # ungated: simulated whatever netgen says
    write_atomic(sim, text)
    points = [postlayout.simulate_point(cell_name, c, t, v, cell_net=sim, run_dir=os.path.join(out_dir, "sim"))
              for c, t in postlayout.CORNERS for v in postlayout.VDDS]
    return Outcome(key, cell_name, damage, sign.drc, sign.nwb1, sign.lvs, ng, note, points, time.time() - t0)


def damaged(fault):
    canvas = CELLS[fault.cell].canvas()
    return canvas, fault.damage(canvas)


def run(jobs=2, progress=True):
    """{"good:<cell>": Outcome, <fault key>: Outcome}."""
    items = [(f"good_{n}", n, None) for n in GOOD] + [(f.key, f.cell, f) for f in FAULTS]

    def one(item):
        key, cell, fault = item
        if fault is None:
            r = run_checks(key, cell, CELLS[cell].canvas())
        else:
            r = run_checks(key, cell, *damaged(fault))
        if progress:
            print(f"{key:16s} {cell:12s} caught by: {', '.join(r.caught()) or 'nothing'}  {r.seconds:.0f} s",
                  flush=True)
        return key, r

    with ThreadPoolExecutor(jobs) as pool:
        return dict(pool.map(one, items))


def verdicts(results):
    """Problems: a good cell failing a check, a fault not caught by what it must be caught by."""
    bad = []
    for n in GOOD:
        c = results[f"good_{n}"].caught()
        if c:
            bad.append(f"undamaged {n} fails: " + "; ".join(f"{k}: {v}" for k, v in c.items()))
    for f in FAULTS:
        missing = [k for k in f.expect if k not in results[f.key].caught()]
        if missing:
            bad.append(f"{f.key}: not caught by {', '.join(missing)}")
    return bad


def report(results, seconds):
    lines = ["# The four named layout faults", "",
             "`python -m flow.faults` (flow/faults.py). Each fault damages a copy of a cell's layout",
             "(build/faults/<fault>/; the sources are untouched) and runs every check of the flow on it:",
             "the kit DRC (full) with our NW.b1 check, the kit LVS against the good hand-written CDL, Magic",
             "extraction with netgen against the good CDL (and the junction-C step, which checks each load",
             "well's bulk), and the post-extraction simulation (flow.postlayout: the damaged extracted",
             "netlist, with its parasitic and junction C, on the extracted replica bias at tt 27 C and",
             "ss 125 C, VDD 0.7 and 1.2 V, against the Verilog model). The simulation is run even when",
             "netgen rejects the netlist, so every check's verdict is shown. The undamaged cells pass",
             "every one of the same checks (first table).", "",
             "## Undamaged cells", "", "| cell | kit DRC + NW.b1 | kit LVS | Magic + netgen | simulation |",
             "|---|---|---|---|---|"]
    for n in GOOD:
        r = results[f"good_{n}"]
        lines.append(f"| {n} | {r.drc.summary()}, NW.b1 {r.nwb1} | {'match' if r.lvs.match else r.lvs.verdict} | "
                     f"{'match' if r.netgen.match else r.netgen.verdict} | "
                     f"{sum(p.ok for p in r.points)} of {len(r.points)} points pass |")
    lines += ["", "## Faults", ""]
    for f in FAULTS:
        r = results[f.key]
        caught = r.caught()
        lines += [f"### {f.key}: {f.what} ({f.cell})", "", f"Damage: {r.damage}.", "",
                  "| check | verdict | message |", "|---|---|---|"]
        for k in CHECKS:
            lines.append(f"| {k} | {'**caught**' if k in caught else 'passes'} | {_cell(caught.get(k, '-'))} |")
        if not r.netgen.match:
            lines += ["", "The extraction flow (flow.extraction.extracted_netlist) stops at netgen here: it writes no",
                      "simulation netlist for a layout that does not match its CDL. The simulation row is the",
                      "damaged extracted netlist simulated anyway (build/faults/<fault>/<cell>_sim.spice)."]
        lines.append("")
    bad = verdicts(results)
    lines += [f"{seconds:.0f} s. Problems: " + ("; ".join(bad) or "none (every fault caught by the checks "
                                                 "named above; every undamaged cell clean)"), ""]
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--jobs", type=int, default=2)
    args = ap.parse_args(argv)
    t0 = time.time()
    results = run(args.jobs)
    write_atomic(REPORT, report(results, time.time() - t0))
    print(f"wrote {REPORT}")
    bad = verdicts(results)
    for b in bad:
        print("PROBLEM", b)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
