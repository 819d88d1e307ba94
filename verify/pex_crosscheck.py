"""Cross-check Magic's capacitance against klayout-pex's 2.5D engine on the same GDS.

klayout-pex needs Python 3.12 ($PYTHON312, else python3.12 on the PATH, else pyenv's 3.12
under $PYENV_ROOT): its venv is build/kpex-venv, made (once) with
  <python3.12> -m venv build/kpex-venv
  build/kpex-venv/bin/pip install klayout-pex==0.6.12
`ensure_kpex()` does exactly that when the venv is missing. The run:
  kpex extract --pdk ihp_sg13g2 --2.5D --gds X.gds --cell T --schematic T.cdl --out-dir D
writes D/<T>__<T>/<T>_k25d_pex_netlist.csv (Device;Net1;Net2;Capacitance [fF];...).

The compared number is each net's total capacitance: the sum of every capacitor with the net on
one side (to any other net, supply or substrate). Magic's substrate is VSS here (the cell lies
between tap cells); klayout-pex keeps a VSUBS node: either way it is C to ground.
"""
import csv
import os
import shutil
import subprocess
from dataclasses import dataclass

from stscl.cell_registry import ROOT
from . import python312
from .tools import ToolError

VENV = os.path.join(ROOT, "build", "kpex-venv")
PY312 = python312.find()
PACKAGE = "klayout-pex==0.6.12"


def kpex_exe():
    return os.path.join(VENV, "bin", "kpex")


def ensure_kpex():
    """The kpex executable; the venv is made and klayout-pex installed if it is missing."""
    if os.path.exists(kpex_exe()):
        return kpex_exe()
    if not PY312 or not os.path.exists(PY312):
        raise ToolError("klayout-pex needs Python 3.12: none found (set PYTHON312, or put python3.12 on the PATH)")
    for cmd in ([PY312, "-m", "venv", VENV], [os.path.join(VENV, "bin", "pip"), "install", "-q", PACKAGE]):
        proc = subprocess.run(cmd, capture_output=True, text=True, timeout=900)
        if proc.returncode != 0:
            raise ToolError(f"could not install {PACKAGE}: {' '.join(cmd)} failed: "
                            + (proc.stderr or proc.stdout)[-800:])
    if not os.path.exists(kpex_exe()):
        raise ToolError(f"{PACKAGE} installed but {kpex_exe()} is missing")
    return kpex_exe()


def run_kpex(gds, top, cdl_text, out_dir, timeout=600):
    """{(net1, net2): fF} from klayout-pex 2.5D."""
    exe = ensure_kpex()
    out_dir = os.path.abspath(out_dir)
    shutil.rmtree(out_dir, ignore_errors=True)
    os.makedirs(out_dir)
    cdl = os.path.join(out_dir, f"{top}.cdl")
    with open(cdl, "w") as f:
        f.write(cdl_text)
    cmd = [exe, "extract", "--pdk", "ihp_sg13g2", "--2.5D", "--threads", "1", "--gds", os.path.abspath(gds),
           "--cell", top, "--schematic", cdl, "--out-dir", out_dir]
    proc = subprocess.run(cmd, capture_output=True, text=True, timeout=timeout, stdin=subprocess.DEVNULL)
    log = os.path.join(out_dir, "kpex.log")
    with open(log, "w") as f:
        f.write(" ".join(cmd) + "\n" + proc.stdout + proc.stderr)
    table = os.path.join(out_dir, f"{top}__{top}", f"{top}_k25d_pex_netlist.csv")
    if proc.returncode != 0 or not os.path.exists(table):
        raise ToolError(f"klayout-pex failed on {gds} (rc {proc.returncode}, no {table}) - see {log}")
    caps = {}
    with open(table) as f:
        for row in csv.DictReader(f, delimiter=";"):
            value = row.get("Capacitance [fF]", "").strip()
            if value:
                key = (row["Net1"], row["Net2"])
                caps[key] = caps.get(key, 0.0) + float(value)
    if not caps:
        raise ToolError(f"klayout-pex reported no capacitance in {table}")
    return caps


def magic_caps(spice):
    """{(net1, net2): fF} from the C lines of a Magic netlist."""
    scale = {"f": 1.0, "a": 1e-3, "p": 1e3}
    caps = {}
    for line in open(spice):
        parts = line.split()
        if len(parts) >= 4 and parts[0][0] in "Cc":
            v = parts[3]
            fF = float(v[:-1]) * scale[v[-1]] if v[-1] in scale else float(v) * 1e15
            key = (parts[1], parts[2])
            caps[key] = caps.get(key, 0.0) + fF
    return caps


def total(caps, net):
    return sum(v for (a, b), v in caps.items() if (a == net) != (b == net))


@dataclass
class Ratio:
    cell: str
    net: str
    magic_fF: float
    kpex_fF: float

    @property
    def ratio(self):
        return self.magic_fF / self.kpex_fF


def crosscheck(cell, gds, magic_spice, cdl_text, nets, out_dir):
    kp = run_kpex(gds, cell, cdl_text, out_dir)
    mg = magic_caps(magic_spice)
    rows = [Ratio(cell, n, total(mg, n), total(kp, n)) for n in nets]
    for r in rows:
        if r.kpex_fF <= 0:
            raise ToolError(f"klayout-pex gives no capacitance on {cell}.{r.net}")
    return rows
