"""Sign off primitives: draw each, write it under build/, run the kit DRC, our gate-aware
NW.b1 check and the kit LVS against its hand-written CDL; one line per primitive.

  python -m flow.signoff [--jobs N] [name ...]
"""
import os
import sys
from dataclasses import dataclass

from flow import runner
from stscl import gds, registry
from verify.drc import run_kit_drc
from stscl.primitives import taps
from verify.frame import framed, framed_tap
from verify.lvs import run_kit_lvs
from verify.nwb1 import run_nwb1

BUILD = os.path.join(registry.ROOT, "build", "primitives")


@dataclass
class Signoff:
    name: str
    area_um2: float
    width_um: float
    height_um: float
    drc: object
    nwb1: int
    lvs: object

    @property
    def clean(self):
        return self.drc.total == 0 and self.nwb1 == 0 and self.lvs.match

    def line(self):
        return (f"{self.name:24s} {self.width_um:6.2f} x {self.height_um:5.2f} um "
                f"{self.area_um2:7.2f} um2  DRC {self.drc.total} ({self.drc.summary()})  "
                f"NW.b1 {self.nwb1}  LVS {'match' if self.lvs.match else 'MISMATCH'}")


def build(prim, out_dir=BUILD):
    """Draw a primitive in its frame and write GDS and CDL; returns (gds path, drawn bbox)."""
    canvas = prim.draw()
    bbox = canvas.bbox()
    if prim.module is taps:
        kind = prim.params.kind
        canvas = framed_tap(canvas, kind, *registry.tap_probe_device(kind))
    else:
        canvas = framed(canvas)
    path = gds.write(canvas, prim.name, os.path.join(out_dir, prim.name, prim.name + ".gds"))
    return path, bbox


def signoff(prim, out_dir=BUILD):
    path, bbox = build(prim, out_dir)
    run_dir = os.path.dirname(path)
    drc = run_kit_drc(path, prim.name, os.path.join(run_dir, "drc"))
    nwb1 = run_nwb1(path, prim.name, os.path.join(run_dir, "nwb1"))
    lvs = run_kit_lvs(path, prim.netlist(frame=True), prim.name, os.path.join(run_dir, "lvs"))
    w, h = bbox.width() / 1000, bbox.height() / 1000
    return Signoff(prim.name, w * h, w, h, drc, nwb1, lvs)


def main(argv=None):
    return runner.main(__doc__, registry.primitives(), signoff, argv)


if __name__ == "__main__":
    sys.exit(main())
