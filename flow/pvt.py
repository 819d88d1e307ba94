"""PVT grid: every logic cell (every drive) and both converters, extracted, on the extracted replica
bias, over corners x temperatures x supplies at two tail currents, against the Verilog models.

  python -m flow.pvt [--jobs N] [--current 10nA|1nA] [name ...]      (make pvt)
      whole grid: -> reports/pvt.md, the "pvt " rows of reports/not-yet-met.md (one per failed
         point), build/pvt/margins_*.png
      part of it (names / --current): exit 1 on any point that fails and is not listed in
         reports/not-yet-met.md or is listed and passes
      either: a run that fails (ngspice error or time-out, extraction, the model) is no point and
         no row: once the other points finish the flow stops (exit 2, a line naming each such run)
         and writes nothing

Grid (GRIDS): corners tt/ss/ff/sf/fs (ngspice `.lib cornerMOSlv.lib mos_<corner>`) x VDD 0.6/0.7/1.2 V;
- I_SS = sizing.json's (10 nA) at -40/27/125 C;
- I_SS = 1 nA (the bias cell fed 1 nA) at -40/27/85/125 C.
Each point is flow.postlayout's bench (each differential input pair driven by an extracted stscl_buf,
each output pair loading one) and checks (function against the model, swing: plain outputs
within V_SW +-10 % and above 4 n U_T, SFB outputs above 4 n U_T, the converters their own specs;
settled), with 4 n U_T from sizing.limits at that corner, temperature and I_SS, and each vector
held postlayout.step_for(I_SS) (STEP x 10 nA / I_SS), in its own run folder (postlayout.run_dir_of:
cell, corner, temperature, VDD, I_SS and the vector length in its name).
Margin per point (pvt_report): the smallest swing minus 4 n U_T (mV); stscl_to_cmos: how far Y stays
inside its rail spec (FULL x VDD minus its worst distance from the rail).
"""
import argparse
import hashlib
import os
import sys
import time

from flow import not_yet_met, postlayout as pl
from flow.extraction import extracted_netlist
from flow.runner import write_atomic
from sizing import limits
from sizing.converters import C_Y, FULL
from sizing.replica_bias import SWING_TOL, sizing
from verify import verilog_sim

ROOT = pl.ROOT
BUILD = os.path.join(ROOT, "build", "pvt")
REPORT = os.path.join(ROOT, "reports", "pvt.md")
CORNERS = ("tt", "ss", "ff", "sf", "fs")
VDDS = (0.6, 0.7, 1.2)
LOW_I = 1e-9
PREFIX = "pvt "                 # figures of reports/not-yet-met.md that this flow owns
ISSUE = 10
TIMEOUT = 900                   # s per ngspice run (a slow 1 nA deck on a loaded machine); a run that
                                # outlasts it stops the flow (postlayout.RunsFailed), never a row


def grids():
    """[(I_SS, temperatures)]: sizing.json's I_SS and 1 nA."""
    return [(sizing()["I_SS"], (-40, 27, 125)), (LOW_I, (-40, 27, 85, 125))]


def label(i_ss):
    return f"{i_ss * 1e9:g} nA"


def columns(temps):
    return [(c, t, v) for c in CORNERS for t in temps for v in VDDS]


def points(names=None, currents=None):
    """[(cell, corner, temp, vdd, {"i_ss": I})] of the grid, cells outermost."""
    names = names or pl.logic_cells()
    out = []
    for i_ss, temps in grids():
        if currents and not any(abs(i_ss - c) < 1e-15 for c in currents):
            continue
        out += [(n, c, t, v, {"i_ss": i_ss}) for n in names for c, t, v in columns(temps)]
    return out


def key(p):
    """(cell, I_SS, corner, temp, vdd) of a Point or a points() entry."""
    if isinstance(p, tuple):
        return (p[0], p[4]["i_ss"], p[1], p[2], p[3])
    return (p.cell, p.i_ss, p.corner, p.temp, p.vdd)


def figure(k):
    cell, i_ss, c, t, v = k
    return f"{PREFIX}{cell} {label(i_ss)} {c} {t} C {v} V"


def limit_table():
    """{(I_SS, corner, temp): 4 n U_T} over the grid (computes what sizing.limits has not cached)."""
    out = {}
    for i_ss, temps in grids():
        for (c, t), v in limits.table(CORNERS, temps, i_ss).items():
            out[(i_ss, c, t)] = v
    return out


def margin(p, floor4):
    """mV: the smallest swing over 4 n U_T; stscl_to_cmos: inside its rail spec."""
    if pl.kind(p.cell) == "stscl_to_cmos":
        return (FULL * p.vdd - (p.vdd - p.swing_min)) * 1e3
    return (p.swing_min - floor4) * 1e3


# --- what the report was made from

def bench_text():
    """Every parameter of the bench that decides a verdict (changing one makes the report stale)."""
    return repr(dict(grids=grids(), corners=CORNERS, vdds=VDDS, step=pl.STEP, edge=pl.EDGE,
                     sample=pl.SAMPLE_BEFORE, settle=pl.SETTLE_V, tol=SWING_TOL, full=FULL, c_y=C_Y,
                     sequences=pl.SEQUENCES, load=pl.LOAD, input_driver=pl.INPUT_DRIVER))


def input_files(names=None):
    """The extracted netlists (cells, bias, load), sizing.json and the Verilog models."""
    names = names or pl.logic_cells()
    nets = [extracted_netlist(n) for n in ["stscl_bias", pl.LOAD] + [n for n in names if n != pl.LOAD]]
    models = sorted(os.path.join(verilog_sim.MODELS, f) for f in os.listdir(verilog_sim.MODELS))
    return nets + [os.path.join(ROOT, "sizing", "sizing.json")] + models


def canonical(path):
    """A file's content as hashed: an extracted netlist (.spice) with its element names dropped, the
    two nodes of a C or R in order, and its lines sorted, since Magic numbers, orders and orients the
    same elements differently from run to run (C0 VDD Z in one checkout is C13 Z VDD in another);
    every other file as it is."""
    with open(path, "rb") as f:
        data = f.read()
    if not path.endswith(".spice"):
        return data
    lines = []
    for line in data.decode().splitlines():
        parts = line.split()
        if parts and parts[0][0].upper() in "CRXMD" and not line.startswith("*"):
            kind, parts = parts[0][0].upper(), parts[1:]
            if kind in "CR" and len(parts) == 3:        # a two-terminal element: either node first
                parts = sorted(parts[:2]) + parts[2:]
        lines.append(" ".join(parts))
    return "\n".join(sorted(lines)).encode()


def inputs_hash(files=None, bench=None):
    """sha256 over the input files (by path relative to the repository, and canonical content) and
    the bench."""
    h = hashlib.sha256()
    for path in files or input_files():
        h.update(os.path.relpath(path, ROOT).encode() + b"\0")
        h.update(canonical(path) + b"\0")
    h.update((bench if bench is not None else bench_text()).encode())
    return h.hexdigest()


# --- the list of figures not yet met

KINDS = ("function", "swing", "settled")      # most telling first


def _kind(f):
    if "not settled" in f:
        return "settled"
    return next((k for k in ("function", "swing") if f": {k}:" in f), "other")


def what_fails(p):
    """The kinds of check a point fails (function, swing, settled) and the first failure of
    the most telling kind, with how many failures there are."""
    kinds = sorted({_kind(f) for f in p.failures}, key=lambda k: KINDS.index(k) if k in KINDS else len(KINDS))
    first = next(f for f in p.failures if _kind(f) == kinds[0])
    return f"{', '.join(kinds)} ({len(p.failures)} failed checks); e.g. {first}"


def list_rows(pts):
    """not-yet-met rows of the failed points."""
    return [(figure(key(p)), "make pvt (flow/pvt.py): reports/pvt.md", what_fails(p), ISSUE) for p in pts if not p.ok]


def list_disagreements(pts, listed=None):
    """Points that fail but are not listed, and listed points that pass (only over pts)."""
    listed = set(not_yet_met.figures(PREFIX) if listed is None else listed)
    bad = []
    for p in pts:
        f = figure(key(p))
        if not p.ok and f not in listed:
            bad.append(f"{f}: fails and is not in reports/not-yet-met.md: {p.failures[0]}")
        if p.ok and f in listed:
            bad.append(f"{f}: passes but is listed in reports/not-yet-met.md")
    return bad


def run(names=None, jobs=None, currents=None, progress=True, todo=None):
    """Every point of the grid (or of todo, a part of points()). Returns [Point] in that order."""
    jobs = jobs or os.cpu_count()
    todo = todo or points(names, currents)
    names = list(dict.fromkeys(j[0] for j in todo))
    pl.extract(names, jobs)
    limit_table()                       # ngspice for the limits once, before the workers ask
    if progress:
        print(f"pvt: {len(todo)} points, {jobs} ngspice workers", flush=True)
    return pl.run_points(todo, jobs, progress, timeout=TIMEOUT)


def main(argv=None):
    from flow import pvt_plot, pvt_report
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--jobs", type=int, default=os.cpu_count())
    ap.add_argument("--current", action="append", choices=["10nA", "1nA"])
    ap.add_argument("names", nargs="*")
    args = ap.parse_args(argv)
    currents = [float(c[:-2]) * 1e-9 for c in args.current] if args.current else None
    t0 = time.time()
    pts = run(args.names or None, args.jobs, currents)
    seconds = time.time() - t0
    if not args.names and not currents:
        os.makedirs(BUILD, exist_ok=True)
        write_atomic(REPORT, pvt_report.report(pts, seconds, args.jobs, inputs_hash()))
        not_yet_met.replace(PREFIX, list_rows(pts))
        print(f"wrote {REPORT} and the pvt rows of {not_yet_met.PATH}")
        for png in pvt_plot.plot(pts, BUILD):
            print(f"wrote {png}")
        bad = [f for p in pts for f in ([] if p.ok else [f"FAIL {figure(key(p))}: {p.failures[0]}"])]
        print("\n".join(bad))
        print(f"{sum(p.ok for p in pts)} of {len(pts)} points pass; the failures are listed in reports/not-yet-met.md")
        return 0
    dis = list_disagreements(pts)
    print("\n".join(dis) or "every point agrees with reports/not-yet-met.md")
    return 1 if dis else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except pl.RunsFailed as e:
        print(f"make pvt: {e}", file=sys.stderr)
        sys.exit(2)
