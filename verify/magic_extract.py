"""Magic in batch on one cell's GDS: a parasitic netlist (all coupling C, cthresh 0) and an
LVS netlist (no C) for netgen, from one extraction.

  extract(gds, top, out_dir) -> Extraction
      out_dir/<top>.spice      Magic `ext2spice lvs` + `ext2spice cthresh 0`: devices + every C
      out_dir/<top>_lvs.spice  Magic `ext2spice lvs`: devices only (for netgen)
      out_dir/magic/           the Tcl script, Magic's log and the .ext file

Both netlists are written under temporary names and renamed only when the run is good: Magic
ran, the GDS held the top cell, the netlist holds `.subckt <top>` with at least one device, and
Magic's log states no error. Old outputs are removed before a run, so a failed run leaves no
netlist at all.

Resistance: Magic's extraction also gives each net a lumped resistance (the second field of
a `node` line in the .ext, in ohms; `node_resistance()` reads it). On these cells it is a few
ohms (see reports/extraction.md), against the 21 Mohm load of a 10 nA, 210 mV STSCL stage: wire
R changes no time constant or DC level measurably, so the netlists carry no resistors.
"""
import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass

import klayout.db as db

from stscl.rules import kit_root
from .tools import ToolError

# Magic's own words for a run that went wrong (it exits 0 anyway)
MAGIC_ERRORS = ("Cannot open", "couldn't be read", "nothing here to extract", "Error", "error:",
                "Creating new cell", "No such file")


class ExtractionError(ToolError):
    pass


@dataclass
class Extraction:
    top: str
    pex: str        # devices + parasitic C
    lvs: str        # devices only
    ext: str        # Magic's .ext (device locations, node resistance)
    log: str
    seconds: float


def magicrc():
    path = os.path.join(kit_root(), "libs.tech", "magic", "ihp-sg13g2.magicrc")
    if not os.path.exists(path):
        raise ExtractionError(f"the kit's Magic rcfile is missing at {path}")
    return path


def require_tool(name):
    exe = shutil.which(name)
    if exe is None:
        raise ToolError(f"{name} not found on PATH (needed for the extraction flow)")
    return exe


def check_gds(gds, top):
    """A clear error for a missing/unreadable GDS or a missing top cell (Magic would carry on)."""
    if not os.path.isfile(gds):
        raise ExtractionError(f"GDS file {gds} does not exist")
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as e:
        raise ExtractionError(f"GDS file {gds} is unreadable: {e}") from None
    if not layout.has_cell(top):
        names = sorted(c.name for c in layout.each_cell())
        raise ExtractionError(f"GDS file {gds} has no cell {top!r} (it holds {', '.join(names[:8])})")


def script(gds, top, work, pex_tmp, lvs_tmp):
    return "\n".join([
        "crashbackups stop",
        f"gds read {gds}",
        f"load {top}",
        "select top cell",
        f"extract path {work}",
        "extract all",
        "ext2spice lvs",
        f"ext2spice -o {lvs_tmp}",
        "ext2spice cthresh 0",      # `ext2spice lvs` sets it to infinity: after it, not before
        f"ext2spice -o {pex_tmp}",
        "puts NT_DONE",
        "quit -noprompt", ""])


def outputs(out_dir, top):
    return os.path.join(out_dir, f"{top}.spice"), os.path.join(out_dir, f"{top}_lvs.spice")


def extract(gds, top, out_dir, timeout=300):
    t0 = time.time()
    gds, out_dir = os.path.abspath(gds), os.path.abspath(out_dir)
    pex, lvs = outputs(out_dir, top)
    work = os.path.join(out_dir, "magic")
    ext = os.path.join(work, f"{top}.ext")
    _discard(pex, lvs)                      # stale outputs go first, whatever fails next
    shutil.rmtree(work, ignore_errors=True)
    magic = require_tool("magic")
    check_gds(gds, top)
    os.makedirs(work)
    tcl = os.path.join(work, "extract.tcl")
    with open(tcl, "w") as f:
        f.write(script(gds, top, work, pex + ".part", lvs + ".part"))
    cmd = [magic, "-dnull", "-noconsole", "-rcfile", magicrc(), tcl]
    try:
        proc = subprocess.run(cmd, cwd=work, capture_output=True, text=True, timeout=timeout,
                              stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        _discard(pex, lvs)
        raise ExtractionError(f"magic timed out after {timeout} s on {gds} ({tcl})") from None
    log = os.path.join(work, "magic.log")
    with open(log, "w") as f:
        f.write(" ".join(cmd) + "\n" + proc.stdout + proc.stderr)
    try:
        _check_run(proc, top, gds, log, pex + ".part", lvs + ".part")
    except ExtractionError:
        _discard(pex, lvs)
        raise
    os.replace(lvs + ".part", lvs)
    os.replace(pex + ".part", pex)
    return Extraction(top, pex, lvs, ext, log, time.time() - t0)


def _discard(*paths):
    for p in paths:
        for q in (p, p + ".part"):
            if os.path.exists(q):
                os.remove(q)


def _check_run(proc, top, gds, log, *netlists):
    text = proc.stdout + proc.stderr
    bad = [l.strip() for l in text.splitlines() if any(w in l for w in MAGIC_ERRORS)]
    if proc.returncode != 0 or "NT_DONE" not in text or bad:
        raise ExtractionError(f"magic failed on {gds} (top {top}, rc {proc.returncode}): "
                              + ("; ".join(bad[:5]) or "the script did not finish") + f" - see {log}")
    for path in netlists:
        if not os.path.exists(path):
            raise ExtractionError(f"magic wrote no netlist {path} for {top} - see {log}")
        body = open(path).read()
        if not re.search(rf"(?im)^\.subckt\s+{re.escape(top)}\b", body):
            raise ExtractionError(f"magic's netlist {path} has no .subckt {top} - see {log}")
        if not re.search(r"(?m)^X\S*\s", body):
            raise ExtractionError(f"magic extracted no device from {top} in {gds} - see {log}")


def node_resistance(ext):
    """{net: lumped resistance in ohms} from the `node` lines of a Magic .ext file."""
    out = {}
    for line in open(ext):
        if line.startswith("node "):
            name, r = re.match(r'node\s+"([^"]+)"\s+(\S+)', line).groups()
            out[name] = max(out.get(name, 0.0), float(r))
    return out


@dataclass
class Device:
    model: str
    x_um: float     # a point inside the channel
    y_um: float
    bulk: str
    gate: str
    terminals: tuple  # source/drain nets


def devices(ext):
    """Every device of a Magic .ext with its position (um, GDS frame) and nets."""
    text = open(ext).read()
    lscale = float(re.search(r"(?m)^scale\s+\S+\s+\S+\s+(\S+)", text).group(1))  # centimicrons
    unit_um = lscale * 0.01
    out = []
    for line in text.splitlines():
        if not line.startswith("device "):
            continue
        head = line.split('"')[0].split()
        nets = re.findall(r'"([^"]+)"', line)
        x1, y1, x2, y2 = (int(v) for v in head[3:7])
        out.append(Device(head[2], (x1 + x2) / 2 * unit_um, (y1 + y2) / 2 * unit_um,
                          nets[0], nets[1], tuple(nets[2:])))
    return out
