"""Run a sign-off over many items in parallel (the tools are separate processes) and report."""
import argparse
import os
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

NO_LVS = "n/a (no devices; ties proven in the cells' frames)"


@dataclass
class Signoff:
    """One layout through the kit DRC, our NW.b1 check and (unless lvs is None) the kit LVS."""
    name: str
    width_um: float
    height_um: float
    drc: object
    nwb1: int
    lvs: object

    @property
    def clean(self):
        return self.drc.total == 0 and self.nwb1 == 0 and (self.lvs is None or self.lvs.match)

    def line(self):
        lvs = NO_LVS if self.lvs is None else ("match" if self.lvs.match else "MISMATCH")
        return (f"{self.name:24s} {self.width_um:6.2f} x {self.height_um:5.2f} um "
                f"{self.width_um * self.height_um:7.2f} um2  DRC {self.drc.total} ({self.drc.summary()})  "
                f"NW.b1 {self.nwb1}  LVS {lvs}")


def check(name, path, box, netlist):
    """Run the three checks on the GDS at path (top cell `name`), each in its own folder
    beside it; netlist None skips LVS (a cell with no device). box: the drawn size."""
    from verify.drc import run_kit_drc
    from verify.lvs import run_kit_lvs
    from verify.nwb1 import run_nwb1
    run_dir = os.path.dirname(path)
    drc = run_kit_drc(path, name, os.path.join(run_dir, "drc"))
    nwb1 = run_nwb1(path, name, os.path.join(run_dir, "nwb1"))
    lvs = None if netlist is None else run_kit_lvs(path, netlist, name, os.path.join(run_dir, "lvs"))
    return Signoff(name, box.width() / 1e3, box.height() / 1e3, drc, nwb1, lvs)


def cores():
    """The cores this process may run on (taskset's, a CI machine's)."""
    return len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else (os.cpu_count() or 1)


def default_jobs():
    return max(1, min(4, cores()))


def parallel(fn, items, jobs=None):
    with ThreadPoolExecutor(jobs or default_jobs()) as pool:
        return list(pool.map(fn, items))


def write_atomic(path, text):
    """Write text to path through a temporary file: never a half-written report."""
    with open(path + ".part", "w") as f:
        f.write(text)
    os.replace(path + ".part", path)


def main(doc, items, fn, argv=None, on_results=None, batch=None):
    """CLI: [--jobs N] [--each] [name ...] -> one line per item, a count, exit 1 if any is not clean.
    batch: (items, jobs) -> {name: Signoff}, every item in one run of each check (flow/batch_signoff.py);
    --each (or no batch): fn on each item alone."""
    ap = argparse.ArgumentParser(description=doc, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--jobs", type=int, default=default_jobs())
    if batch:
        ap.add_argument("--each", action="store_true", help="each item alone (one run of each check per item)")
    ap.add_argument("names", nargs="*")
    args = ap.parse_args(argv)
    todo = [i for i in items if not args.names or i.name in args.names]
    t0 = time.time()
    if batch and not args.each:
        results = list(batch(todo, args.jobs).values())
    else:
        results = parallel(fn, todo, args.jobs)
    for r in results:
        print(r.line(), flush=True)
    if on_results:
        on_results(results, args.names)
    bad = [r.name for r in results if not r.clean]
    print(f"{len(results) - len(bad)} clean, {len(bad)} not ({time.time() - t0:.0f} s)")
    return 1 if bad else 0


def jobs_parser(doc):
    """The command line of a flow that runs simulations in parallel: --jobs N (default: the cores)."""
    ap = argparse.ArgumentParser(description=doc.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=os.cpu_count())
    return ap


def save_figure(fig, path):
    """Write a matplotlib figure to path (its folder made), return path."""
    fig.tight_layout()
    os.makedirs(os.path.dirname(path), exist_ok=True)
    fig.savefig(path, dpi=110)
    return path
