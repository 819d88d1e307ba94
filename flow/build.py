"""Build the library: every cell into build/library/nimble_tail.gds (one GDS, one top-level
cell per library cell), and every primitive in its sign-off frame under build/primitives/.

  python -m flow.build
"""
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
    layout.write(path + ".part.gds")
    os.replace(path + ".part.gds", path)
    return path


def main():
    for prim in registry.primitives():
        path, bbox = build(prim)
        print(f"{prim.name:24s} {bbox.width()/1e3:6.2f} x {bbox.height()/1e3:5.2f} um  {path}", flush=True)
    print(f"library: {build_library()}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
