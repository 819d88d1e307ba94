"""Run a sign-off over many items in parallel (the tools are separate processes) and report."""
import argparse
import os
import time
from concurrent.futures import ThreadPoolExecutor


def default_jobs():
    return max(1, min(4, os.cpu_count() or 1))


def parallel(fn, items, jobs=None):
    with ThreadPoolExecutor(jobs or default_jobs()) as pool:
        return list(pool.map(fn, items))


def write_atomic(path, text):
    """Write text to path through a temporary file: never a half-written report."""
    with open(path + ".part", "w") as f:
        f.write(text)
    os.replace(path + ".part", path)


def main(doc, items, fn, argv=None):
    """CLI: [--jobs N] [name ...] -> one line per item, a count, exit 1 if any is not clean."""
    ap = argparse.ArgumentParser(description=doc)
    ap.add_argument("--jobs", type=int, default=default_jobs())
    ap.add_argument("names", nargs="*")
    args = ap.parse_args(argv)
    todo = [i for i in items if not args.names or i.name in args.names]
    t0 = time.time()
    results = parallel(fn, todo, args.jobs)
    for r in results:
        print(r.line(), flush=True)
    bad = [r.name for r in results if not r.clean]
    print(f"{len(results) - len(bad)} clean, {len(bad)} not ({time.time() - t0:.0f} s)")
    return 1 if bad else 0
