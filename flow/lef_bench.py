"""Pin access of every macro of views/lef/nimble_tail.lef, measured in OpenROAD (a benchmark, not a test).

For each master, one OpenROAD run: the kit's tech LEF and stdcell LEF and our LEF read, one instance
of the master (every pin but VDD / VSS on a net of its own) placed FIRM, R0, with its bottom on the
first stscl_dh row (an even CoreSite row: VSS at the bottom, as the rows of docs/row-architecture.md),
tracks from the tech LEF (`make_tracks`), then the detailed router's `pin_access`, timed alone
(Tcl `clock milliseconds` around it, one thread). Per pin: the access points the router kept in odb
(dbMPin getPinAccess); per master the router's own counts (generated, valid planar / via, pins with
none). A pin with no access point fails the bench (exit 1); a master over AIM_S seconds is a row
"lef pin access <master>" of reports/not-yet-met.md.

  python -m flow.lef_bench [--jobs N] [master ...]   -> reports/lef-pin-access.md, build/lef_bench/<master>/
"""
import argparse
import hashlib
import os
import re
import subprocess
import sys
import time

from flow import lef, not_yet_met
from flow.runner import parallel, write_atomic
from stscl import spec
from stscl.rules import kit_root

AIM_S = spec.number("limits", "pin_access_s")      # the specification's aim
TIMEOUT = 600                   # s per master: a run that outlasts it stops the flow, naming the master
PREFIX = "lef pin access "
BUILD = os.path.join(lef.ROOT, "build", "lef_bench")
REPORT = os.path.join(lef.ROOT, "reports", "lef-pin-access.md")
LEF = os.path.join(lef.OUT, lef.FILES["core"])
SUPPLIES = ("VDD", "VSS")
STATS = ("stdCellGenAp", "stdCellValidPlanarAp", "stdCellValidViaAp", "stdCellPinNoAp", "stdCellPinCnt")


def kit_lefs():
    d = os.path.join(kit_root(), "libs.ref", "sg13g2_stdcell", "lef")
    return os.path.join(d, "sg13g2_tech.lef"), os.path.join(d, "sg13g2_stdcell.lef")


def masters(path=LEF):
    """{master: [pin]} of a LEF file, in its order."""
    out, cur = {}, None
    for line in open(path):
        m = re.match(r"\s*MACRO\s+(\S+)", line)
        if m:
            cur = out.setdefault(m.group(1), [])
        m = re.match(r"\s*PIN\s+(\S+)", line)
        if m and cur is not None:
            cur.append(m.group(1))
    return out


def netlist(master, pins):
    signals = [p for p in pins if p not in SUPPLIES]
    wires = "".join(f"  wire n_{p};\n" for p in signals)
    conns = ", ".join(f".{p}(n_{p})" for p in signals)
    return f"module top ();\n{wires}  {master} u0 ({conns});\nendmodule\n"


def script(master, lef_path):
    tech, cells = kit_lefs()
    return f"""read_lef {tech}
read_lef {cells}
read_lef {lef_path}
read_verilog top.v
link_design top
set w [expr {{[[[ord::get_db] findMaster {master}] getWidth] / 1000.0}}]
initialize_floorplan -die_area [list 0 0 [expr {{$w + 20}}] 40] -core_area [list 5 5 [expr {{$w + 15}}] 35] \\
    -site CoreSite -additional_sites stscl_dh
make_tracks
set block [ord::get_db_block]
set row {{}}
foreach r [$block getRows] {{
  if {{[[$r getSite] getName] eq "stscl_dh" && [$r getOrient] eq "R0"}} {{ set row $r ; break }}
}}
set inst [$block findInst u0]
$inst setOrient R0
$inst setOrigin {{*}}[$row getOrigin]
$inst setPlacementStatus FIRM
puts "placed [$inst getOrigin] on [$row getName] [$row getOrient]"
set t0 [clock milliseconds]
if {{[catch {{pin_access}} err]}} {{ puts "BENCH error $err" }}
set t1 [clock milliseconds]
puts "BENCH seconds [expr {{($t1 - $t0) / 1000.0}}]"
foreach it [$inst getITerms] {{
  set mt [$it getMTerm]
  set n 0
  foreach mp [$mt getMPins] {{ foreach l [$mp getPinAccess] {{ incr n [llength $l] }} }}
  puts "BENCH pin [$mt getName] $n"
}}
"""


def run(master, pins, lef_path=LEF, out=BUILD):
    d = os.path.join(out, master)
    os.makedirs(d, exist_ok=True)
    with open(os.path.join(d, "top.v"), "w") as f:
        f.write(netlist(master, pins))
    with open(os.path.join(d, "pin_access.tcl"), "w") as f:
        f.write(script(master, os.path.abspath(lef_path)))
    env = dict(os.environ, OMP_WAIT_POLICY="passive")
    t0 = time.time()
    try:
        p = subprocess.run(["openroad", "-no_splash", "-exit", "-threads", "1", "pin_access.tcl"], cwd=d, env=env,
                           capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"{master}: time-out: openroad pin_access in {d} ran longer than {TIMEOUT} s") from None
    wall = time.time() - t0
    log = p.stdout + p.stderr
    with open(os.path.join(d, "openroad.log"), "w") as f:
        f.write(log)
    sec = re.search(r"BENCH seconds ([\d.]+)", log)
    if p.returncode or not sec:
        raise RuntimeError(f"{master}: openroad failed (exit {p.returncode}), see {d}/openroad.log")
    aps = {m.group(1): int(m.group(2)) for m in re.finditer(r"BENCH pin (\S+) (\d+)", log)}
    for m in re.finditer(r"No access point for u0/(\S+) ", log):    # DRT-0073: pin_access stops there
        aps[m.group(1)] = 0
    stats = {k: int(s.group(1)) if (s := re.search(rf"#{k}\s*=\s*(\d+)", log)) else -1 for k in STATS}
    return {"master": master, "seconds": float(sec.group(1)), "wall": wall, "aps": aps, "stats": stats}


def signal_aps(r):
    return {p: n for p, n in r["aps"].items() if p not in SUPPLIES}


def misses(results):
    return [(f"{PREFIX}{r['master']}", "make lef-bench (flow/lef_bench.py): reports/lef-pin-access.md",
             f"pin_access {r['seconds']:.2f} s, not under {AIM_S:g} s", "12")
            for r in results if r["seconds"] >= AIM_S]


def lef_sha(path=LEF):
    return hashlib.sha256(open(path, "rb").read()).hexdigest()


def recorded_sha(text):
    m = re.search(r"LEF sha256: ([0-9a-f]{64})", text)
    return m.group(1) if m else None


def report(results, lef_path=LEF):
    worst = max(results, key=lambda r: r["seconds"])
    total = sum(r["seconds"] for r in results)
    lines = ["# Pin access of the cell LEF (make lef-bench)", "",
             f"Generated by flow/lef_bench.py from views/lef/nimble_tail.lef; do not edit. OpenROAD's detailed router",
             f"`pin_access` (one thread) on one instance of each master, R0 on the first stscl_dh row (an even CoreSite",
             f"row), with the kit's tech and stdcell LEF and tracks from the tech LEF. Aim: under {AIM_S:g} s a master.",
             f"Access points per pin: those the router kept in odb (dbMPin getPinAccess); generated / valid: the",
             f"router's own counts for the master (all its pins, the rails too).", "",
             f"LEF sha256: {lef_sha(lef_path)}", "",
             f"{len(results)} masters, {total:.2f} s in all; slowest {worst['master']} {worst['seconds']:.2f} s; "
             f"{len(misses(results))} over the aim.", "",
             "| master | seconds | access points per pin | generated | valid planar / via | pins with none |",
             "|---|---|---|---|---|---|"]
    for r in results:
        aps = " ".join(f"{p}:{n}" for p, n in r["aps"].items())
        s = r["stats"]
        lines.append(f"| {r['master']} | {r['seconds']:.3f} | {aps} | {s['stdCellGenAp']} | "
                     f"{s['stdCellValidPlanarAp']} / {s['stdCellValidViaAp']} | {s['stdCellPinNoAp']} |")
    return "\n".join(lines) + "\n"


def parse(text):
    """The committed report back: [{'master', 'seconds', 'aps', 'none'}]."""
    out = []
    for line in text.splitlines():
        if not line.startswith("| stscl_"):
            continue
        cells = [c.strip() for c in line.strip("|").split("|")]
        aps = {p: int(n) for p, n in (a.split(":") for a in cells[2].split())}
        out.append({"master": cells[0], "seconds": float(cells[1]), "aps": aps, "none": int(cells[5])})
    return out


def failures(results):
    """Pins with no access point (a failure of the bench, never a row)."""
    return [(r["master"], p) for r in results for p, n in signal_aps(r).items() if n == 0] + \
           [(r["master"], "(the router's count of pins with none)") for r in results
            if r.get("stats", {}).get("stdCellPinNoAp", r.get("none", 0))]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=1)
    ap.add_argument("--lef", default=LEF)
    ap.add_argument("masters", nargs="*")
    args = ap.parse_args(argv)
    all_masters = masters(args.lef)
    names = args.masters or list(all_masters)
    results = parallel(lambda m: run(m, all_masters[m], args.lef), names, args.jobs)
    for r in results:
        print(f"{r['master']:20s} {r['seconds']:6.3f} s (openroad {r['wall']:5.2f} s)  "
              + " ".join(f"{p}:{n}" for p, n in r["aps"].items()), flush=True)
    bad = failures(results)
    if args.masters or os.path.abspath(args.lef) != os.path.abspath(LEF):
        print("a subset or another LEF: reports/lef-pin-access.md not written")
    else:
        write_atomic(REPORT, report(results, args.lef))
        not_yet_met.replace(PREFIX, misses(results))
        print(f"{REPORT}: {len(results)} masters, {len(misses(results))} over {AIM_S:g} s")
    for master, pin in bad:
        print(f"FAIL {master}: pin {pin} has no access point")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
