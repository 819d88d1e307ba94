"""Run ngspice in batch mode on a generated deck (verify.ngspice_deck.run) and parse its output.

Everything generated lives under build/sizing/ in the repository root, each deck in a folder
of its own, build/sizing/<name>/ (the deck, its .spiceinit from verify/ngspice_run.py, its wrdata
tables, its log): the decks of run_many / run_corners run in parallel, and a run claims its folder
(verify/ngspice_run.py claim: a second run of this process in it at the same time is an error, one of
another process waits). Nothing from the PDK is copied into the source tree.
"""
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from verify import ngspice_deck, ngspice_run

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


def folder(name):
    """build/sizing/<name>: the run folder of the deck called name."""
    return BUILD / name


def header(corner, title="sizing deck"):
    """Deck header: title + corner library of the low-voltage MOS devices."""
    if corner not in ALL_CORNERS:
        raise ValueError(f"corner {corner!r}: the kit's mos corners are {ALL_CORNERS}")
    return f"* {title}\n.lib cornerMOSlv.lib mos_{corner}\n"


def run(name, deck, timeout=120):
    """Write build/sizing/<name>/<name>.cir, run `ngspice -b` there (verify.ngspice_deck.run), return stdout.

    Inside the deck, write tables with `wrdata <file> ...`; read them with
    table(name, <file>).
    """
    return ngspice_deck.run(deck, str(folder(name)), name, timeout)


def run_many(jobs, workers=2):
    """Run several (name, deck) pairs, `workers` ngspice processes at a time, each in its own
    folder (ngspice_run.SharedFolder when two names map to one)."""
    ngspice_run.one_folder_each([(name, folder(name)) for name, _ in jobs])
    with ThreadPoolExecutor(max_workers=workers) as ex:
        return list(ex.map(lambda j: run(*j), jobs))


def run_corners(tag, header, per_temp, workers=2, corners=CORNERS, temps=TEMPS):
    """One deck per corner, temperatures looped inside its .control block.

    header(c) gives the netlist part, per_temp(c, t) the control lines run
    after `option temp=t`.  Decks are named <tag>_<corner> (their tables:
    table(f"{tag}_{corner}", file)).
    """
    jobs = []
    for c in corners:
        d = header(c) + ".control\n" + WR
        for t in temps:
            d += f"option temp={t}\n" + per_temp(c, t)
        jobs.append((f"{tag}_{c}", d + ".endc\n.end\n"))
    return run_many(jobs, workers)


def table(name, fname):
    """Load a wrdata file that the deck called name wrote with `set wr_singlescale` +
    `set wr_vecnames` (build/sizing/<name>/<fname>).

    Returns dict column-name -> numpy array.
    """
    path = folder(name) / fname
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
