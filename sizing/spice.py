"""Run ngspice in batch mode on a generated deck and parse its output.

Everything generated (decks, .spiceinit copy, wrdata tables, logs) lives in
build/sizing/ under the repository root; nothing from the PDK is copied into
the source tree.
"""
import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

REPO = Path(__file__).resolve().parents[1]
BUILD = REPO / "build" / "sizing"
CORNERS = ("tt", "ss", "ff")               # the sizing study's corners
ALL_CORNERS = ("tt", "ss", "ff", "sf", "fs")  # every mos_<corner> of cornerMOSlv.lib
TEMPS = (-40, 27, 125)
UM = 1e-6


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set (needs $PDK_ROOT/ihp-sg13g2)")
    return Path(root)


def _prepare():
    BUILD.mkdir(parents=True, exist_ok=True)
    src = pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    dst = BUILD / ".spiceinit"
    if not dst.exists() or dst.read_bytes() != src.read_bytes():
        shutil.copyfile(src, dst)


def header(corner, title="sizing deck"):
    """Deck header: title + corner library of the low-voltage MOS devices."""
    if corner not in ALL_CORNERS:
        raise ValueError(f"corner {corner!r}: the kit's mos corners are {ALL_CORNERS}")
    return f"* {title}\n.lib cornerMOSlv.lib mos_{corner}\n"


def run(name, deck, timeout=120):
    """Write build/sizing/<name>.cir, run `ngspice -b` there, return stdout.

    Inside the deck, write tables with `wrdata <name>_<tag>.txt ...`; read
    them with :func:`table`.
    """
    _prepare()
    cir = BUILD / f"{name}.cir"
    cir.write_text(deck)
    env = dict(os.environ, PDK_ROOT=str(pdk_root()), PDK="ihp-sg13g2")
    proc = subprocess.run(["ngspice", "-b", cir.name], cwd=BUILD, env=env,
                          capture_output=True, text=True, timeout=timeout)
    (BUILD / f"{name}.log").write_text(proc.stdout + "\n" + proc.stderr)
    bad = [l for l in (proc.stdout + proc.stderr).splitlines()
           if l.lower().startswith(("error", "fatal")) or "cannot find" in l.lower()]
    if proc.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed on {cir}: rc={proc.returncode}\n"
                           + "\n".join(bad[:10]) + f"\nsee {name}.log")
    return proc.stdout


def run_many(jobs, workers=2):
    """Run several (name, deck) pairs, `workers` ngspice processes at a time."""
    with ThreadPoolExecutor(max_workers=workers) as ex:
        return list(ex.map(lambda j: run(*j), jobs))


def run_corners(tag, header, per_temp, workers=2, corners=CORNERS, temps=TEMPS):
    """One deck per corner, temperatures looped inside its .control block.

    header(c) gives the netlist part, per_temp(c, t) the control lines run
    after `option temp=t`.  Decks are named <tag>_<corner>.
    """
    jobs = []
    for c in corners:
        d = header(c) + ".control\n" + WR
        for t in temps:
            d += f"option temp={t}\n" + per_temp(c, t)
        jobs.append((f"{tag}_{c}", d + ".endc\n.end\n"))
    return run_many(jobs, workers)


def table(fname):
    """Load a wrdata file written with `set wr_singlescale` + `set wr_vecnames`.

    Returns dict column-name -> numpy array.
    """
    path = BUILD / fname
    with open(path) as fh:
        names = fh.readline().split()
    data = np.atleast_2d(np.loadtxt(path, skiprows=1))
    return {n: data[:, i] for i, n in enumerate(names)}


def meas(stdout, key):
    """Value printed by ngspice as `key = <number>` (print / meas output)."""
    for line in stdout.splitlines():
        parts = line.replace("=", " = ").split()
        if len(parts) >= 3 and parts[0].lower() == key.lower() and parts[1] == "=":
            return float(parts[2])
    raise KeyError(key)


def fmt_um(x):
    """Metres -> 'NNu' instance parameter string on the 0.01 um grid."""
    return f"{round(x / UM, 2):g}u"


def grid(x_um):
    """Snap a dimension in um onto the 0.01 um layout grid, return metres."""
    return round(round(x_um, 2) * 100) / 100 * UM


WR = "set wr_singlescale\nset wr_vecnames\noption numdgt=9\n"
