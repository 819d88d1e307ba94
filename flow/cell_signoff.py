"""Sign off cells: each between two tap cells (tapless cells need them for LU.a/b), through
the kit DRC (full), our NW.b1 check and the kit LVS against its hand-written CDL.

  python -m flow.cell_signoff [--jobs N] [name ...]

With no names it also writes reports/cell-signoff.md: one line per cell.
"""
import os
import sys

from flow import runner
from stscl import cell_registry, gds
from stscl.canvas import Canvas
from stscl.cells import tap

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
    return runner.check(cell.name, path, box, cell.netlist() if cell.lvs else None)


REPORT = os.path.join(cell_registry.ROOT, "reports", "cell-signoff.md")


def report(results):
    """One line per cell: name, size, area, kit DRC errors, NW.b1 errors, LVS verdict."""
    lines = ["# Cell sign-off", "",
             "`python -m flow.cell_signoff` (`make cells`): each cell between two tap cells through the kit's",
             "run_drc.py (main and maximal decks, --no_density), our gate-aware NW.b1 check and the kit's",
             "run_lvs.py against its hand-written CDL.", "", "```"]
    lines += [r.line() for r in results] + ["```", ""]
    return "\n".join(lines)


def main(argv=None):
    rc = runner.main(__doc__, cell_registry.cells(), signoff, argv, on_results=_write_report)
    return rc


def _write_report(results, names):
    if not names:
        runner.write_atomic(REPORT, report(results))


if __name__ == "__main__":
    sys.exit(main())
