"""Maximum toggle rate of every logic cell: the input frequency at which the settled output swing
has dropped to 90 % of its DC swing (issue 12, the datasheets).

  python -m flow.toggle_rate [--jobs N] [name ...]      (make toggle-rate)
      -> build/toggle_rate/<cell>_<VDD>.json (every run of the search: the cache),
         reports/toggle-rate.md (only when every cell is run; the datasheets read it)

The bench: flow.toggle_bench (its docstring: the circuit, the stimulus, the swing, the search).
Each result is cached with the inputs hash (extracted netlists, sizing.json, the Liberty file that
names the toggled inputs, the bench's source): a cached result of today's inputs is not run again.
"""
import argparse
import hashlib
import json
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from flow import liberty_char as lc, postlayout as pl, toggle_bench as tb
from flow.extraction import extracted_netlist
from flow.pvt import canonical
from flow.runner import write_atomic
from sizing.converters import C_Y
from sizing.replica_bias import sizing
from stscl import spec

ROOT = pl.ROOT
BUILD = os.path.join(ROOT, "build", "toggle_rate")
REPORT = os.path.join(ROOT, "reports", "toggle-rate.md")
VDDS = (0.7, 1.2)
HASH_LINE = "Inputs (sha256 of the extracted netlists, sizing.json, the Liberty file naming the toggled inputs and the bench): "
SOURCES = ("flow/toggle_bench.py",)
RESIM_TOL = spec.number("limits", "toggle_resim_tol")    # the specification's: a re-simulated rate's swing ratio


def cells():
    """Every logic cell (flow.liberty_char's: combinational, latch, DFF, both converters)."""
    return lc.logic_cells()


def cache_path(cell, vdd):
    return os.path.join(BUILD, f"{cell}_{vdd:g}.json")


def cached(cell, vdd, digest):
    """The cached result of (cell, VDD) if it was measured on inputs of this digest, else None."""
    try:
        with open(cache_path(cell, vdd)) as f:
            res = json.load(f)
    except (OSError, ValueError):
        return None
    return res if res.get("inputs") == digest else None


def measure(cell, vdd, stim=None, progress=False, digest=None):
    """Search one (cell, VDD) (flow.toggle_bench); the result is cached in build/toggle_rate with the
    inputs digest it was measured on."""
    stim = stim or tb.stimulus(cell)
    say = (lambda r: print(f"  {cell} {vdd} V {r['f']:.4g} Hz swing {r['swing'] * 1e3:.1f} mV "
                           f"(before: {r['previous'] * 1e3:.1f} mV) {'toggles' if r['toggles'] else 'SKIPS'}",
                           flush=True)) if progress else None
    with tb.Bench(cell, vdd, stim) as b:
        res = tb.search(b, say)
    res.update(cell=cell, vdd=vdd, stim=stim, inputs=digest)
    os.makedirs(BUILD, exist_ok=True)
    with open(cache_path(cell, vdd) + ".part", "w") as f:
        json.dump(res, f, indent=1)
    os.replace(cache_path(cell, vdd) + ".part", cache_path(cell, vdd))
    return res


def resim_misses(cell, vdd, f, ratio):
    """A reported toggle rate f re-simulated: its settled swing over the DC swing (ratio) against
    flow.toggle_bench's SHARE +- RESIM_TOL; [message] (empty: within)."""
    if abs(ratio - tb.SHARE) > RESIM_TOL:
        return [f"{cell} {vdd} V at {f / 1e3:.3g} kHz: swing {ratio:.3f} of DC, not {tb.SHARE} +- {RESIM_TOL:g}"]
    return []


# ---------------------------------------------------------------- inputs, report
def input_files(names=None):
    from flow import liberty_write as lw
    names = names or cells()
    nets = [extracted_netlist(n) for n in ["stscl_bias", pl.LOAD] + [n for n in names if n != pl.LOAD]]
    return nets + [os.path.join(ROOT, "sizing", "sizing.json"), lw.path_of(tb.LIB_CORNER)] + \
        [os.path.join(ROOT, s) for s in SOURCES]


def inputs_hash(files=None):
    """sha256 over the input files (relative path and canonical content: flow.pvt.canonical) and the
    specification's limits the bench reads (its toggle share and settling)."""
    h = hashlib.sha256()
    for path in files or input_files():
        h.update(os.path.relpath(path, ROOT).encode() + b"\0")
        h.update(canonical(path) + b"\0")
    h.update(f"share {tb.SHARE!r} settle {tb.SETTLE!r}".encode())
    return h.hexdigest()


def fmt_f(f):
    """A frequency in kHz, three significant figures (3850, 588, 12.5)."""
    return f"{float(f'{f / 1e3:.3g}'):g}"


def report(results, digest):
    s = sizing()
    lines = ["# Maximum toggle rate", "",
             "Written by `python -m flow.toggle_rate` (`make toggle-rate`, bench: flow/toggle_bench.py); the datasheets "
             "(`make datasheets`) read it. "
             f"Each logic cell, extracted, on the extracted stscl_bias fed I_SS = {s['I_SS'] * 1e9:g} nA, {tb.CORNER} "
             f"{tb.TEMP} C, each differential output pair driving one extracted stscl_buf (stscl_to_cmos's Y: "
             f"{C_Y * 1e15:g} fF); one input toggled by a square wave of frequency f (each edge {tb.EDGE_SHARE * 100:g} % of "
             "the period), the others held in a sensitising state (combinational cells: the input of the largest delay "
             f"in views/lib/nimble_tail_{tb.LIB_CORNER}.lib; latch: D with CK high; DFF: CK, in toggle connection, D on "
             "Q_N, so Q toggles at f / 2 and D sees the cell's own output levels: an SFB drive's, VDD - V_GS of its follower). Swing: the output's difference Z - Z_N (stscl_to_cmos: Y - VDD/2) sampled "
             "just before each input edge (DFF: each rising CK edge), the mean of its size over the last "
             f"{tb.WINDOW} of {tb.PERIODS} periods; DC swing: the same at {tb.F_DC / 1e3:g} kHz. The toggle rate: the f "
             f"at which that settled swing is {tb.SHARE * 100:g} % of the DC swing (or the last f before the output skips a "
             "toggle or does not settle), found by "
             f"stepping x{tb.STEP_UP:g} from {tb.F_DC / 1e3:g} kHz to a failing f, then bisecting on a log scale to a "
             f"bracket of x{tb.RESOLUTION}; the 90 % point is interpolated inside the bracket (log f).", "",
             HASH_LINE + f"`{digest}`", "",
             "Set by: what the first failing f of the bracket fails on: `swing` (below 90 % of DC: the rate is "
             "interpolated), `toggling` (a sample with the wrong sign: the output skips a toggle; the rate is the "
             f"bracket's passing f) or `settling` (the last two windows of {tb.WINDOW} periods differ by more than "
             f"{tb.SETTLE * 100:g} % of the DC swing; the passing f).", "",
             "| cell | toggled | held | " + " | ".join(f"{v} V: DC swing (mV) | {v} V: toggle rate (kHz) | {v} V: bracket (kHz) "
                                                   f"| {v} V: set by" for v in VDDS) + " |",
             "|---|---|---|" + "---|---|---|---|" * len(VDDS)]
    for cell in dict.fromkeys(c for c, _ in results):
        stim = results[(cell, VDDS[0])]["stim"]
        held = ", ".join(f"{p}={b}" for p, b in stim["held"].items()) or ("D on Q_N" if stim["kind"] == "dff" else "-")
        row = [cell, stim["toggled"], held]
        for v in VDDS:
            r = results[(cell, v)]
            row += [f"{r['dc'] * 1e3:.1f}", fmt_f(r["f_toggle"]), f"{fmt_f(r['f_pass'])} .. {fmt_f(r['f_fail'])}",
                    r["limit"]]
        lines.append("| " + " | ".join(row) + " |")
    runs = sum(len(r["runs"]) for r in results.values())
    secs = sum(r["seconds"] for r in results.values())
    lines += ["", f"{len(results)} searches, {runs} transients, {secs:.0f} s of ngspice session time in all.", ""]
    return "\n".join(lines)


def digest(text):
    m = re.search(re.escape(HASH_LINE) + r"`([0-9a-f]{64})`", text)
    return m.group(1) if m else None


def entries(text):
    """{(cell, VDD): {toggled, held, dc, f_toggle, f_pass, f_fail, limit}} read back from the report."""
    out = {}
    for line in text.splitlines():
        if not line.startswith("| stscl_"):
            continue
        parts = [x.strip() for x in line.strip("|").split("|")]
        for k, v in enumerate(VDDS):
            dc, ft, br, limit = parts[3 + 4 * k: 7 + 4 * k]
            fp, ff = (float(x) * 1e3 for x in br.split(".."))
            out[(parts[0], v)] = {"toggled": parts[1], "held": parts[2], "dc": float(dc) * 1e-3,
                                  "f_toggle": float(ft) * 1e3, "f_pass": fp, "f_fail": ff, "limit": limit}
    return out


def read(path=REPORT):
    with open(path) as f:
        return f.read()


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--progress", action="store_true", help="a line per transient")
    ap.add_argument("--if-stale", action="store_true",
                    help="do nothing when reports/toggle-rate.md already records today's inputs")
    ap.add_argument("names", nargs="*")
    a = ap.parse_args(argv)
    names = a.names or cells()
    t0 = time.time()
    for n in ["stscl_bias", pl.LOAD] + names:
        extracted_netlist(n)
    today = inputs_hash()
    if a.if_stale and not a.names and os.path.exists(REPORT) and digest(read()) == today:
        print(f"{os.path.relpath(REPORT, ROOT)} records today's inputs: nothing to run")
        return 0
    from flow import liberty_write as lw
    lib = lw.read(lw.path_of(tb.LIB_CORNER))
    stims = {n: tb.stimulus(n, lib) for n in names}
    pts = [(n, v) for n in names for v in VDDS]
    results = {p: cached(*p, today) for p in pts}
    todo = [p for p in pts if results[p] is None]
    print(f"{len(pts) - len(todo)} of {len(pts)} searches cached on today's inputs; {len(todo)} to run", flush=True)
    with ThreadPoolExecutor(a.jobs) as ex:
        futs = {p: ex.submit(measure, p[0], p[1], stims[p[0]], a.progress, today) for p in todo}
        for p in todo:
            r = results[p] = futs[p].result()
            print(f"{p[0]} {p[1]} V: DC swing {r['dc'] * 1e3:.1f} mV, toggle rate {fmt_f(r['f_toggle'])} kHz "
                  f"(set by {r['limit']}; {len(r['runs'])} runs, {r['seconds']:.0f} s)", flush=True)
    if not a.names:
        write_atomic(REPORT, report(results, today))
        print(f"wrote {REPORT} ({time.time() - t0:.0f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
