"""Build the library: every cell into build/library/nimble_tail.gds (one GDS, one top-level
cell per library cell), and every primitive in its sign-off frame under build/primitives/.

  python -m flow.build
  library_gds() -> build/library/nimble_tail.gds, built if missing (the flows that read it: ORFS, the LEF)
"""
import fcntl
import os
import sys

from flow.signoff import build
from stscl import cell_registry, gds, registry

LIBRARY_GDS = os.path.join(cell_registry.ROOT, "build", "library", "nimble_tail.gds")


def build_library(path=LIBRARY_GDS):
    layout = gds.new_layout()
    for cell in cell_registry.cells():
        cell.canvas().write(layout.create_cell(cell.name))
        print(f"{cell.name:24s} built", flush=True)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    part = f"{path}.{os.getpid()}.part.gds"          # a writer's own: never half another's
    layout.write(part)
    os.replace(part, path)
    return path


def library_gds():
    """LIBRARY_GDS, built if missing; processes asking at once (make test's workers) build it once."""
    os.makedirs(os.path.dirname(LIBRARY_GDS), exist_ok=True)
    with open(LIBRARY_GDS + ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not os.path.exists(LIBRARY_GDS):
            print(f"{LIBRARY_GDS} missing: building it", flush=True)
            build_library(LIBRARY_GDS)
    return LIBRARY_GDS


def main():
    for prim in registry.primitives():
        path, bbox = build(prim)
        print(f"{prim.name:24s} {bbox.width()/1e3:6.2f} x {bbox.height()/1e3:5.2f} um  {path}", flush=True)
    print(f"library: {build_library()}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
