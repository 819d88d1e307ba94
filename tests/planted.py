"""Planted bugs: a patch under tests/planted/ applied to a copy of the repository, never to the product.

A test that must show a check failing on broken product code breaks a copy: copy() copies the
working tree (every file but .git and build/: its sources, and its reports and views too, so that
a run in the copy rewrites none of the real ones) into a folder, gives the copy a build/ of its own
holding a link to each folder of the real build/ named in `reads` (what the run reads there, so
that nothing is rebuilt; a linked folder is the real one, to be read only), and applies the patch
with `patch -p1 --fuzz=0`. A patch that does not apply exactly is an error; so is one whose first
lines do not say it is a deliberate test bug, and one that changes a file outside the copied tree.
Files keep their times, so a check of a source's time against its outputs'
(flow.extraction.extracted_netlist) sees the copy as it sees the tree, the patched file aside.

  run(patch, cmd, dest, reads=())          -> subprocess.CompletedProcess of cmd in the copy (cwd the
                                              copy, PYTHONPATH its root and its tests/, this Python for
                                              "python")
  call(patch, "module:function", dest, *args, reads=())
                                           -> Called(raised, message, value, output): the function run in
                                              the copy, with the class name and text of what it raised,
                                              or its value (through JSON)
  canvas(patch, cell, dest)                -> the registry cell's Canvas as the patched copy draws it

  python tests/planted.py PATCH [--reads NAME ...] -- CMD ...   the same from a shell (a temporary copy)
"""
import argparse
import json
import os
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PLANTED = os.path.join(ROOT, "tests", "planted")
NOT_COPIED = {".git", "build"}                      # at the top
NOT_COPIED_ANYWHERE = {"__pycache__", ".pytest_cache"}
MARK = "planted-call-result: "
HEADER_LINES = 5


class PatchError(RuntimeError):
    """A planted patch that is not one (no 'deliberate test bug' header), or does not apply (or no
    `patch` to apply it)."""


def path_of(patch):
    return patch if os.path.isabs(patch) else os.path.join(PLANTED, patch)


def targets(text):
    """The files a unified diff changes (its +++ lines, the first path component dropped)."""
    out = []
    for line in text.splitlines():
        if line.startswith("+++ "):
            name = line[4:].split("\t")[0].strip()
            out.append(name.split("/", 1)[1] if "/" in name else name)
    return out


def copy(patch, dest, reads=()):
    """The repository copied to dest (made; it must not exist) with patch applied. Returns dest."""
    patch = path_of(patch)
    text = open(patch).read()
    if "deliberate test bug" not in "\n".join(text.splitlines()[:HEADER_LINES]).lower():
        raise PatchError(f"{patch}: its first {HEADER_LINES} lines do not say it is a deliberate test bug")
    files = targets(text)
    if not files:
        raise PatchError(f"{patch}: no file changed")
    for f in files:
        if os.path.normpath(f).split(os.sep)[0] in NOT_COPIED or not os.path.isfile(os.path.join(ROOT, f)):
            raise PatchError(f"{patch}: changes {f}, not a file of the copied tree")
    if shutil.which("patch") is None:
        raise PatchError("patch not found on PATH (the Debian package patch)")
    shutil.copytree(ROOT, dest, symlinks=True, ignore=lambda d, names: [
        n for n in names if n in NOT_COPIED_ANYWHERE or (n in NOT_COPIED and os.path.samefile(d, ROOT))])
    os.makedirs(os.path.join(dest, "build"))
    for name in reads:
        real = os.path.join(ROOT, "build", name)
        if not os.path.isdir(real):
            raise FileNotFoundError(f"{real}: not there to be read by the copy (build it first)")
        os.symlink(real, os.path.join(dest, "build", name))
    p = subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "--no-backup-if-mismatch",
                        "-i", patch], cwd=dest, capture_output=True, text=True)
    if p.returncode != 0:
        raise PatchError(f"{patch} does not apply (patch rc {p.returncode}):\n{p.stdout}{p.stderr}")
    return dest


def _env(dest):
    """The environment of a run in the copy: its root and its tests/ (as pytest puts a test module's
    folder) on the Python path, and not the real tree."""
    env = dict(os.environ)
    env["PYTHONPATH"] = os.pathsep.join([dest, os.path.join(dest, "tests")])
    env["PYTHONDONTWRITEBYTECODE"] = "1"
    return env


def _in(dest, cmd, **kw):
    cmd = [sys.executable if c == "python" else c for c in cmd]
    return subprocess.run(cmd, cwd=dest, env=_env(dest), **kw)


def run(patch, cmd, dest, reads=(), timeout=None):
    """cmd (a list; "python" is this interpreter) run in the patched copy at dest."""
    copy(patch, dest, reads)
    return _in(dest, cmd, capture_output=True, text=True, timeout=timeout)


@dataclass
class Called:
    raised: str         # the class name of what the function raised, or ""
    message: str        # its text
    value: object       # what it returned (through JSON), if it raised nothing
    output: str         # the run's stdout and stderr


_CALLER = f"""
import importlib, json, sys, traceback
module, name = sys.argv[1].split(":")
try:
    value = getattr(importlib.import_module(module), name)(*json.loads(sys.argv[2]))
    out = dict(raised="", message="", value=value)
except Exception as e:
    traceback.print_exc()
    out = dict(raised=type(e).__name__, message=str(e), value=None)
print({MARK!r} + json.dumps(out), flush=True)
"""


def call(patch, target, dest, *args, reads=()):
    """module:function(*args) run in the patched copy at dest (args and its value through JSON)."""
    p = run(patch, ["python", "-c", _CALLER, target, json.dumps(args)], dest, reads)
    got = [l for l in p.stdout.splitlines() if l.startswith(MARK)]
    if p.returncode != 0 or len(got) != 1:
        raise RuntimeError(f"{target} in the copy with {patch} did not run (rc {p.returncode}):\n"
                           f"{p.stdout[-3000:]}{p.stderr[-3000:]}")
    out = json.loads(got[0][len(MARK):])
    return Called(out["raised"], out["message"], out["value"], p.stdout + p.stderr)


# --- a cell drawn in the copy

def drawn(name):
    """(run in the copy) the registry cell's canvas: {"regions": {layer: [polygon text]}, "labels": [...]}."""
    from stscl import cell_registry
    c = next(c for c in cell_registry.cells() if c.name == name).canvas()
    return {"regions": {k: [str(p) for p in r.each()] for k, r in c.regions.items()},
            "labels": [list(l) for l in c.labels]}


def canvas(patch, name, dest):
    """The registry cell `name` as the copy with patch applied draws it (a Canvas of this process)."""
    import klayout.db as db
    from stscl.canvas import Canvas
    r = call(patch, "tests.planted:drawn", dest, name)
    if r.raised:
        raise RuntimeError(f"drawing {name} with {patch} raised {r.raised}: {r.message}\n{r.output[-3000:]}")
    c = Canvas()
    for k, polys in r.value["regions"].items():
        c.regions[k] = db.Region([db.Polygon.from_s(p) for p in polys])
    c.labels = [tuple(l) for l in r.value["labels"]]
    return c


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if "--" not in argv:
        sys.exit("usage: python tests/planted.py PATCH [--reads NAME ...] -- CMD ...")
    k = argv.index("--")
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("patch")
    ap.add_argument("--reads", action="append", default=[], help="a folder of build/ the run reads (linked)")
    a, cmd = ap.parse_args(argv[:k]), argv[k + 1:]
    dest = os.path.join(tempfile.mkdtemp(prefix="planted-"), "repo")
    copy(a.patch, dest, a.reads)
    print(f"{a.patch} applied to a copy in {dest}; running {' '.join(cmd)}", flush=True)
    return _in(dest, cmd).returncode


if __name__ == "__main__":
    sys.exit(main())
