"""One arc per logic cell re-simulated from its extracted netlist, against its Liberty table (issue 12:
"one arc per cell re-simulated ... lands within 10 % of its table value"): an independent bench (the
extracted stscl_bias in the deck, ngspice's own measure, a point between the table's indices), cell k
of the registry at corner k mod 5 so that every file gets cells; a combinational arc in every
sensitising state of the other inputs, each edge's worst (what the table holds: flow.liberty_char's
worst_over_states). An arc off its table by more than TOLERANCE is a row of reports/not-yet-met.md
("liberty resim <cell> <corner> <edge>"); tests/test_liberty.py re-runs it and fails on a miss not
listed and on a listed arc that is met.

  python -m flow.liberty_resim [--jobs N]   -> the "liberty resim " rows of reports/not-yet-met.md
"""
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from flow import liberty_bench as lb, liberty_char as lc, liberty_write as lw, not_yet_met, static_bench
from flow.extraction import extracted_netlist
from stscl import spec
from verify.ngspice_deck import run as ngspice, value

ROOT = lw.cell_registry.ROOT
TOLERANCE = spec.number("limits", "liberty_resim_tol")     # the specification's
CORNERS = list(lb.corners())
PREFIX = "liberty resim "
ISSUE = 12


def arc_of(cell):
    """(related true pin, output) of the arc re-simulated: the first input's (latch: D, DFF: CK)."""
    k = lc.kind(cell)
    pins = lb.Pins(cell, open(extracted_netlist(cell)).read())
    rel = {"latch": "D", "dff": "CK"}.get(k, pins.inputs[0])
    return rel, pins.outputs[0]


def table_of(lib, cell, out, related, edge):
    """(slews s, loads F, delays s) of the arc's cell_<edge> table in a parsed library."""
    c = lib.get_group("cell", cell)
    pin = next(g for g in c.get_groups("pin") if g.args[0] == out)
    t = next(g for g in pin.get_groups("timing") if str(g.get("related_pin")).strip('"') == related)
    tab = t.get_group(f"cell_{edge}")
    arr = lambda k: np.array([float(x) for x in str(tab[k][0]).strip('"').split(",")])
    vals = np.array([[float(x) for x in str(r).strip('"').split(",")] for r in tab["values"]])
    return arr("index_1") * 1e-9, arr("index_2") * 1e-12, vals * 1e-9


def interpolate(slews, loads, vals, s, c):
    """Bilinear, as STA interpolates inside a table."""
    along = np.array([np.interp(c, loads, r) for r in vals])
    return float(np.interp(s, slews, along))


def probe_point(slews, loads):
    """Between the second and third index of each axis (geometric middle): off the grid."""
    return float(np.sqrt(slews[1] * slews[2])), float(np.sqrt(loads[1] * loads[2]))


def states_of(cell, related):
    """The states {other input: bit} the arc is re-simulated in: a combinational cell's every sensitising
    state (the table holds the worst of them, point by point); latch D: CK high; DFF: none."""
    k = lc.kind(cell)
    if k == "comb":
        return lc.sensitising(cell, related, lb.Pins(cell, open(extracted_netlist(cell)).read()).inputs)
    return [{"CK": 1}] if k == "latch" else [{}]


def resim_deck(cell, corner, slew, load, related, state):
    """The extracted cell on the extracted stscl_bias (flow.static_bench), its `related` pair ramping
    (slew 20-80 %) up then down, the other inputs held at `state` (DFF: a CK pulse sets Q = 0, D rises,
    CK rises, D falls, CK rises), C `load` on every output leg; ngspice measures the crossings."""
    c = lb.corners()[corner]
    text = open(extracted_netlist(cell)).read()
    k = lc.kind(cell)
    pins = lb.Pins(cell, text)
    vector = 0
    d, sources, nodes = static_bench.bench(cell, c.model, c.temp, text, extracted_netlist("stscl_bias"), c.vdd,
                                           vector, title="Liberty re-simulation")
    tr = slew / 0.6
    tau = lc.tau(load)
    h = tr + 10 * tau
    cmos = related in pins.cmos_in
    lo, hi = (0.0, c.vdd) if cmos else (c.vdd - lb.sizing()["V_SW"], c.vdd)

    def pwl(edges, start):
        pts, v = [f"0 {hi if start else lo}"], start
        for t, b in edges:
            pts.append(f"{t:.9g} {hi if v else lo} {t + tr:.9g} {hi if b else lo}")
            v = b
        return "pwl(" + " ".join(pts) + ")"

    drive = {}
    if k == "dff":      # CK: pulse (Q = 0 with D = 0), then rises with D = 1 (measured: the 2nd rising CK)
        ck = [(h, 1), (2 * h, 0), (4 * h, 1)]
        drive = {"CK": (ck, 0), "D": ([(3 * h, 1)], 0)}
        t_meas, rise_in, t_end = 4 * h, 2, 5 * h
    else:
        drive = {related: ([(h, 1), (2 * h, 0)], 0)}
        for p, b in state.items():
            drive[p] = ([], b)
        t_meas, rise_in, t_end = h, 1, 3 * h
    drop = {f"v_{p.lower()}" for p in drive} | {f"v_{pins.pair[p].lower()}" for p in drive if p in pins.pair}
    d = [l for l in d if l.split()[0] not in drop]
    for p, (edges, start) in drive.items():
        d.append(f"v_{p.lower()} {nodes[p]} 0 {pwl(edges, start)}")
        if p in pins.pair:
            d.append(f"v_{pins.pair[p].lower()} {nodes[pins.pair[p]]} 0 {pwl([(t, 1 - b) for t, b in edges], 1 - start)}")
    for o in pins.all_outputs():
        d.append(f"cl_{o.lower()} {nodes[o]} 0 {load:.6g}")
    din = f"v({nodes[related]})-v({nodes[pins.pair[related]]})" if related in pins.pair else \
        f"v({nodes[related]})-{c.vdd / 2}"
    o = pins.outputs[0]
    dout = f"v({nodes[o]})-v({nodes[pins.out_pair[o]]})" if o in pins.out_pair else f"v({nodes[o]})-{c.vdd / 2}"
    tmax = min(h / 400, 2e-9) if o in pins.cmos_out else h / 400     # a CMOS output flips within ns
    d += [".control", f"tran {tmax / 10:.6g} {t_end:.6g} 0 {tmax:.6g}", f"let din = {din}", f"let dout = {dout}",
          f"meas tran tin when din=0 rise={rise_in}", f"meas tran tout when dout=0 cross=1 from={t_meas:.6g}",
          f"meas tran vafter find dout at={t_meas + h * 0.98:.6g}"]
    if k != "dff":      # the falling input edge too
        d += [f"meas tran tin2 when din=0 fall=1 from={t_meas + h * 0.99:.6g}",
              f"meas tran tout2 when dout=0 cross=1 from={t_meas + h * 0.99:.6g}"]
    d += [".endc", ".end", ""]
    return "\n".join(d)


def resimulate_state(cell, corner, slew, load, state, run_name):
    """{edge of the output: delay} of the cell's re-simulated arc at one point in one state."""
    related, _ = arc_of(cell)
    out = ngspice(resim_deck(cell, corner, slew, load, related, state),
                  os.path.join(ROOT, "build", "liberty", "resim", cell), run_name, timeout=600)
    first = "rise" if value(out, "vafter") > 0 else "fall"
    res = {first: value(out, "tout") - value(out, "tin")}
    if lc.kind(cell) != "dff":
        res["fall" if first == "rise" else "rise"] = value(out, "tout2") - value(out, "tin2")
    return res


def worst(per_state):
    """{edge: the largest delay over the states} (what the table holds: flow.liberty_char.worst_over_states)."""
    return {e: max(r[e] for r in per_state) for e in per_state[0]}


def resimulate(cell, corner, slew, load):
    """{edge of the output: delay} of the cell's re-simulated arc at one point: the worst over its states."""
    related, _ = arc_of(cell)
    return worst([resimulate_state(cell, corner, slew, load, st, f"{cell}_{corner}_{k}")
                  for k, st in enumerate(states_of(cell, related))])


def compared(lib, cell, got, s, c):
    """[(edge, simulated, table)] of the arc's re-simulated delays against the table (interpolated at
    slew s, load c)."""
    related, out = arc_of(cell)
    return [(edge, d, interpolate(*table_of(lib, cell, out, related, edge), s, c)) for edge, d in got.items()]


def resim_misses(lib, cell, got, s, c, by_edge=False):
    """The arc's re-simulated delays off the table by more than TOLERANCE; by_edge: [(edge, message)]."""
    related, out = arc_of(cell)
    bad = []
    for edge, d, want in compared(lib, cell, got, s, c):
        if abs(d - want) > TOLERANCE * max(abs(want), 1e-12):
            text = f"{cell} {related}->{out} {edge}: simulated {d * 1e9:.1f} ns, table {want * 1e9:.1f} ns"
            bad.append((edge, text) if by_edge else text)
    return bad


def plan():
    """[(cell, corner)]: cell k of the registry's logic cells at corner k mod 5."""
    return [(cell, CORNERS[k % len(CORNERS)]) for k, cell in enumerate(lc.logic_cells())]


def run(libs, jobs=2):
    """{cell: (corner, slew, load, {edge: delay})} of every cell's arc at its corner, a point off the grid."""
    def one(job):
        cell, corner = job
        related, o = arc_of(cell)
        slews, loads, _ = table_of(libs[corner], cell, o, related, "rise")
        s, c = probe_point(slews, loads)
        return cell, (corner, s, c, resimulate(cell, corner, s, c))
    with ThreadPoolExecutor(jobs) as pool:
        return dict(pool.map(one, plan()))


def misses(libs, resimulated):
    """[(figure, what)] of every re-simulated arc off its table by more than TOLERANCE."""
    out = []
    for cell, (corner, s, c, got) in resimulated.items():
        for edge, text in resim_misses(libs[corner], cell, got, s, c, by_edge=True):
            out.append((f"{PREFIX}{cell} {corner} {edge}", text))
    return out


def disagreements(found, listed):
    """Figures re-simulated off their table but not listed, and listed figures that are now met."""
    found, listed = set(found), set(listed)
    return sorted([f"{f}: off its table, not listed" for f in found - listed] +
                  [f"{f}: listed, now within {TOLERANCE:.0%}" for f in listed - found])


def rows(found):
    return [(f, "make liberty-resim (flow/liberty_resim.py) on views/lib", f"{w}: not within {TOLERANCE:.0%} of the table", ISSUE)
            for f, w in found]


def read_libs():
    return {c: lw.read(lw.path_of(c)) for c in CORNERS}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=os.cpu_count())
    args = ap.parse_args(argv)
    libs = read_libs()
    resimulated = run(libs, args.jobs)
    for cell, (corner, sl, c, got) in resimulated.items():      # every arc: simulated against the table
        print(f"{cell} {corner} " + ", ".join(f"{e} {d * 1e9:.1f} ns / {w * 1e9:.1f} ns ({d / w - 1:+.1%})"
                                              for e, d, w in compared(libs[corner], cell, got, sl, c)))
    found = misses(libs, resimulated)
    not_yet_met.replace(PREFIX, rows(found))
    for f, w in found:
        print(f"{f}: {w}")
    print(f"{len(plan())} arcs re-simulated; {len(found)} off their table by more than {TOLERANCE:.0%} "
          f"(the '{PREFIX}' rows of {os.path.relpath(not_yet_met.PATH, ROOT)})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
