"""What a Liberty file is made from, as one sha256 (recorded in each views/lib file, so that a stale file
is told without characterising again): the extracted netlists of every characterised cell and of
stscl_bias (canonical: flow.pvt.canonical, since Magic numbers and orders the same elements differently
from checkout to checkout), sizing/sizing.json, the bench sources (the ngspice session and its run
folder's .spiceinit among them), the cells' areas and the specification's parts they read (spec_text).

  input_files() -> [path]
  inputs_hash(files=None, extra=None) -> hex digest
"""
import hashlib
import json
import os

from flow.extraction import extracted_netlist
from flow.pvt import canonical
from stscl import cell_registry

ROOT = cell_registry.ROOT
SOURCES = ("flow/liberty_bench.py", "flow/liberty_char.py", "flow/liberty_write.py", "flow/liberty_inputs.py",
           "verify/ngspice_pipe.py", "verify/ngspice_run.py")


def input_files():
    from flow.liberty_char import logic_cells
    nets = [extracted_netlist(n) for n in logic_cells() + ["stscl_bias"]]
    return nets + [os.path.join(ROOT, "sizing", "sizing.json")] + [os.path.join(ROOT, s) for s in SOURCES]


def areas_text():
    """Each cell's drawn area (the files' area attribute): a change of a drawing that leaves its
    netlist alone still makes the files stale."""
    out = []
    for c in cell_registry.cells():
        b = c.canvas().regions["prBoundary"].bbox()
        out.append(f"{c.name} {b.width()} {b.height()}")
    return "\n".join(out)


def spec_text():
    """The parts of the specification a Liberty file is made from: its corners, the pins' limits, the
    settling share and where each cell is specified (the header states it)."""
    from stscl import spec
    return json.dumps({"corners": spec.liberty_corners(), "liberty": spec.load()["liberty"],
                       "settle": spec.number("limits", "liberty_settle"),
                       "ranges": {c: list(map(list, r)) for c, r in sorted(spec.ranges().items())}}, sort_keys=True)


def inputs_hash(files=None, extra=None):
    h = hashlib.sha256()
    for path in files or input_files():
        h.update(os.path.relpath(path, ROOT).encode() + b"\0")
        h.update(canonical(path) + b"\0")
    h.update((areas_text() + "\n" + spec_text() if extra is None else extra).encode())
    return h.hexdigest()
