"""Sign off primitives: draw each, write it under build/, run the kit DRC, our gate-aware
NW.b1 check and the kit LVS against its hand-written CDL; one line per primitive.

  python -m flow.signoff [--jobs N] [name ...]
"""
import os
import sys

from flow import runner
from stscl import gds, registry
from stscl.primitives import taps
from verify.frame import framed, framed_tap

BUILD = os.path.join(registry.ROOT, "build", "primitives")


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
    return runner.check(prim.name, path, bbox, prim.netlist(frame=True))


def main(argv=None):
    return runner.main(__doc__, registry.primitives(), signoff, argv)


if __name__ == "__main__":
    sys.exit(main())
