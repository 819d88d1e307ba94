"""Sign off cells: each between two tap cells (tapless cells need them for LU.a/b), through
the kit DRC (full), our NW.b1 check and the kit LVS against its hand-written CDL.

  python -m flow.cell_signoff [--jobs N] [name ...]
"""
import os
import sys
from dataclasses import dataclass

from flow import runner
from stscl import cell_registry, gds
from stscl.canvas import Canvas
from stscl.cells import tap
from verify.drc import run_kit_drc
from verify.lvs import run_kit_lvs
from verify.nwb1 import run_nwb1

BUILD = os.path.join(cell_registry.ROOT, "build", "cells")


@dataclass
class CellSignoff:
    name: str
    width_um: float
    height_um: float
    drc: object
    nwb1: int
    lvs: object     # None for a cell with no netlist (fill)

    @property
    def clean(self):
        return self.drc.total == 0 and self.nwb1 == 0 and (self.lvs is None or self.lvs.match)

    def line(self):
        lvs = "n/a (no devices; ties proven in the cells' frames)" if self.lvs is None else ("match" if self.lvs.match else "MISMATCH")
        return (f"{self.name:22s} {self.width_um:5.2f} x {self.height_um:4.2f} um "
                f"{self.width_um * self.height_um:6.2f} um2  DRC {self.drc.total} ({self.drc.summary()})  "
                f"NW.b1 {self.nwb1}  LVS {lvs}")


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
    drc = run_kit_drc(path, cell.name, os.path.join(run_dir, "drc"))
    nwb1 = run_nwb1(path, cell.name, os.path.join(run_dir, "nwb1"))
    lvs = run_kit_lvs(path, cell.netlist(), cell.name, os.path.join(run_dir, "lvs")) if cell.lvs else None
    return CellSignoff(cell.name, box.width() / 1e3, box.height() / 1e3, drc, nwb1, lvs)


def main(argv=None):
    return runner.main(__doc__, cell_registry.cells(), signoff, argv)


if __name__ == "__main__":
    sys.exit(main())
