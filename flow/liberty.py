"""make liberty: characterise every cell's extracted netlist with ngspice at the five corners and write
views/lib/nimble_tail_<corner>.lib (flow.liberty_char measures, flow.liberty_write writes).

  python -m flow.liberty [--jobs N] [--corner NAME ...] [--out DIR] [--no-write]
      --jobs      ngspice sessions at a time (default: the core count)
      --corner    only these corners (default: all five)
      --out       where the per-task results go (default build/liberty/results)
      --no-write  measure only (make liberty-bench: the wall time of the whole characterisation)

Every logic cell is characterised in every run: a file is written only from the results of the run
that writes it.

Prints a progress bar line per finished task and the total wall time.
"""
import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed

from flow import liberty_bench as lb, liberty_char as lc
from flow.extraction import extracted_netlist

BAR = 30


def bar(done, total):
    k = round(BAR * done / total)
    return "[" + "#" * k + "." * (BAR - k) + f"] {done}/{total}"


def characterise(corners, jobs, out_root, progress=True):
    """Every task of every logic cell at every corner, `jobs` ngspice sessions at a time.
    Returns ({corner: bias point}, [results], seconds)."""
    t0 = time.time()
    cells = lc.logic_cells()
    with ThreadPoolExecutor(jobs) as pool:            # extraction first (each cell once)
        list(pool.map(extracted_netlist, cells + ["stscl_bias"]))
    all_c = lb.corners()
    bias = {c: lb.bias_point(all_c[c], out_root) for c in corners}
    todo = lc.tasks(cells, corners)
    if progress:
        print(f"liberty: {len(todo)} tasks ({len(cells)} cells x {len(corners)} corners), {jobs} ngspice sessions",
              flush=True)
    results, failed = [], []
    with ThreadPoolExecutor(jobs) as pool:
        futs = {pool.submit(lc.run_task, t, bias, out_root): t for t in todo}
        for i, f in enumerate(as_completed(futs), 1):
            t = futs[f]
            try:
                r = f.result()
                results.append(r)
                note = f"{r['runs']} runs {r['seconds']:.1f} s"
            except Exception as e:          # reported at the end, never passed over
                failed.append((t, e))
                note = f"FAILED: {type(e).__name__}: {e}"
            if progress:
                print(f"{bar(i, len(todo))} {time.time() - t0:6.0f} s  {t.corner} {t.cell} {t.what}  {note}", flush=True)
    if failed:
        raise RuntimeError(f"{len(failed)} characterisation task(s) failed: "
                           + "; ".join(f"{t.key}: {e}" for t, e in failed[:5]))
    return bias, results, time.time() - t0


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=os.cpu_count())
    ap.add_argument("--corner", action="append", choices=list(lb.corners()))
    ap.add_argument("--out", default=os.path.join(lc.BUILD, "results"))
    ap.add_argument("--no-write", action="store_true")
    args = ap.parse_args(argv)
    t0 = time.time()
    corners = args.corner or list(lb.corners())
    bias, results, seconds = characterise(corners, args.jobs, args.out)
    print(f"characterisation: {seconds:.0f} s wall ({seconds / 60:.1f} min) for {len(results)} tasks, "
          f"{len(corners)} corner(s), {args.jobs} ngspice sessions", flush=True)
    if not args.no_write:
        from flow import liberty_write
        for c in corners:
            path = liberty_write.write(c, bias[c], [r for r in results if r["corner"] == c])
            print(f"wrote {path}")
    print(f"liberty: {time.time() - t0:.0f} s in all", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
