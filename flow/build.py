"""Draw every registered primitive into build/primitives/<name>/<name>.gds (in its sign-off frame).

  python -m flow.build
"""
import sys

from flow.signoff import build
from stscl import registry


def main():
    for prim in registry.primitives():
        path, bbox = build(prim)
        print(f"{prim.name:24s} {bbox.width()/1e3:6.2f} x {bbox.height()/1e3:5.2f} um  {path}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
