"""build/library/nimble_tail.gds, which ORFS (make block, make tiles) and the LEF read: library_gds()
builds it when it is missing, once, however many processes ask at once (make test runs modules side by
side); in a copy without its lock (tests/planted/library_gds_without_lock.patch) two processes that ask
at once both build it."""
import os
import subprocess
import sys

import klayout.db as db

import planted
from stscl import cell_registry

ROOT = cell_registry.ROOT
RACER = """
import os, sys, time
from flow import build
build.LIBRARY_GDS = sys.argv[1]
while not os.path.exists(sys.argv[2]):
    time.sleep(0.01)
build.library_gds()
"""


def builds_when_two_ask(gds):
    """Two processes ask for the library GDS at `gds` (missing) at the same moment: how many built it."""
    os.makedirs(os.path.dirname(gds), exist_ok=True)
    go = gds + ".go"
    env = dict(os.environ, PYTHONPATH=ROOT)
    procs = [subprocess.Popen([sys.executable, "-c", RACER, gds, go], cwd=ROOT, env=env, text=True,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT) for _ in range(2)]
    open(go, "w").close()
    outs = [p.communicate(timeout=600)[0] for p in procs]
    assert all(p.returncode == 0 for p in procs), outs
    return sum(o.count("missing: building it") for o in outs)


def test_two_processes_build_the_library_once(tmp_path):
    gds = str(tmp_path / "library" / "nimble_tail.gds")
    assert builds_when_two_ask(gds) == 1
    layout = db.Layout()
    layout.read(gds)
    assert {c.name for c in layout.each_cell()} >= {c.name for c in cell_registry.cells()}
    r = planted.call("library_gds_without_lock.patch", "test_library_build:builds_when_two_ask", str(tmp_path / "copy"),
                     str(tmp_path / "copy_library" / "nimble_tail.gds"))
    assert (r.raised, r.value) == ("", 2), r.output[-2000:]
