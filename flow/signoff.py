"""Sign off primitives: draw each in its frame, run the kit DRC, our gate-aware NW.b1 check and
the kit LVS against its hand-written CDL; one line per primitive.

  python -m flow.signoff [--jobs N] [--each] [name ...]

By default all in one batch (flow/batch_signoff.py, under build/primitives/batch/: the primitives
apart in one GDS, one run of each check, each finding mapped back); --each: each alone under
build/primitives/<name>/.
"""
import os
import sys

from flow import runner
from stscl import gds, registry
from stscl.primitives import taps
from verify.frame import framed, framed_tap

BUILD = os.path.join(registry.ROOT, "build", "primitives")


def frame(prim):
    """canvas -> the primitive in its sign-off frame."""
    if prim.module is taps:
        kind = prim.params.kind
        return lambda canvas: framed_tap(canvas, kind, *registry.tap_probe_device(kind))
    return framed


def build(prim, out_dir=BUILD):
    """Draw a primitive in its frame and write GDS and CDL; returns (gds path, drawn bbox)."""
    canvas = prim.draw()
    path = gds.write(frame(prim)(canvas), prim.name, os.path.join(out_dir, prim.name, prim.name + ".gds"))
    return path, canvas.bbox()


def signoff(prim, out_dir=BUILD):
    path, bbox = build(prim, out_dir)
    return runner.check(prim.name, path, bbox, prim.netlist(frame=True))


def batched(prims, out_dir=os.path.join(BUILD, "batch"), jobs=None):
    """{name: Signoff} of every primitive, each in its frame, signed off in one batch
    (flow/batch_signoff.py: 2 x LU.b apart in one GDS, one run of each check)."""
    from flow import batch_signoff, damage_batch
    copies = [damage_batch.Copy(f"P{i:02d}", p.name, "good", "", p.draw(), frame=frame(p), cdl=p.netlist(frame=True))
              for i, p in enumerate(prims)]
    got = batch_signoff.signoff(copies, out_dir, jobs)
    return {c.cell: got[c.key] for c in copies}


def main(argv=None):
    return runner.main(__doc__, registry.primitives(), signoff, argv,
                       batch=lambda prims, jobs: batched(prims, jobs=jobs))


if __name__ == "__main__":
    sys.exit(main())
