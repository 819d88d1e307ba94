"""Sign off cells: each between two tap cells (tapless cells need them for LU.a/b), through
the kit DRC (full), our NW.b1 check and the kit LVS against its hand-written CDL.

  python -m flow.cell_signoff [--jobs N] [--each] [name ...]

By default every cell is signed off in one batch (flow/batch_signoff.py: the cells apart in one
GDS, one run of each check, each finding mapped back to its cell); --each runs the three checks on
each cell alone (signoff()), the same verdicts cell for cell (tests/test_cells.py). With no names
it also writes reports/cell-signoff.md: one line per cell.
"""
import os
import sys

from flow import runner
from stscl import cell_registry, gds
from stscl.canvas import Canvas
from stscl.cells import tap
from verify import lvs_reference

BUILD = os.path.join(cell_registry.ROOT, "build", "cells")


def between_taps(canvas):
    """tap | cell | tap, flat: what a row gives a lone cell."""
    t = tap.draw()[0]
    w = canvas.regions["prBoundary"].bbox().width()
    out = Canvas()
    out.add(t)
    out.add(canvas.moved(tap.width(), 0))
    out.add(t.moved(tap.width() + w, 0))
    return out


def signoff(cell, out_dir=BUILD):
    canvas = cell.canvas()
    box = canvas.regions["prBoundary"].bbox()
    run_dir = os.path.join(out_dir, cell.name)
    path = gds.write(between_taps(canvas), cell.name, os.path.join(run_dir, cell.name + ".gds"))
    return runner.check(cell.name, path, box, lvs_reference.reference(cell.name, cell.netlist()) if cell.lvs else None)


REPORT = os.path.join(cell_registry.ROOT, "reports", "cell-signoff.md")


def report(results):
    """One line per cell: name, size, area, kit DRC errors, NW.b1 errors, LVS verdict."""
    lines = ["# Cell sign-off", "",
             "`python -m flow.cell_signoff` (`make cells`): each cell between two tap cells through the kit's",
             "run_drc.py (main and maximal decks, --no_density), our gate-aware NW.b1 check and the kit's",
             "run_lvs.py against its hand-written CDL; the cells 2 x LU.b apart in one GDS, one run of each",
             "check, each finding mapped back to its cell (flow/batch_signoff.py; `--each`: each cell alone,",
             "the same lines).", "", "```"]
    lines += [r.line() for r in results] + ["```", ""]
    return "\n".join(lines)


def batched(cells, out_dir=os.path.join(BUILD, "batch"), extra=(), jobs=None):
    """{cell name: Signoff} of every cell, signed off in one batch (flow/batch_signoff.py);
    extra: more damage_batch.Copy objects in the same batch (their keys: "X..."), whose
    Signoffs come back under their keys."""
    from flow import batch_signoff, damage_batch      # they import between_taps from here
    copies = [damage_batch.Copy(f"C{i:02d}", c.name, "good", "", c.canvas()) for i, c in enumerate(cells)]
    got = batch_signoff.signoff(copies + list(extra), out_dir, jobs)
    return {**{c.cell: got[c.key] for c in copies}, **{e.key: got[e.key] for e in extra}}


def main(argv=None):
    return runner.main(__doc__, cell_registry.cells(), signoff, argv, on_results=_write_report,
                       batch=lambda cells, jobs: batched(cells, jobs=jobs))


def _write_report(results, names):
    if not names:
        runner.write_atomic(REPORT, report(results))


if __name__ == "__main__":
    sys.exit(main())
