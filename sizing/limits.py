"""4 n U_T at any corner and temperature, of the diffpair device of sizing/sizing.json.

  four_nut(corner, temp[, i_ss])      -> volts
  table(corners, temps[, i_ss])       -> {(corner, temp): volts}

Method: as `make sizing` (sizing/run.py, sizing/slope.py): n = 1 / (U_T dln(Id)/dVgs), the
least-squares slope over I_SS/10 <= Id <= I_SS of an Id(Vgs) sweep of devices.diffpair (w, l read
from sizing.json, so a new device size gives new values) at Vds = sizing.run.TAIL_VDS, Vsb = 0.
I_SS is sizing.json's unless given (the 1 nA PVT points use their own window).
- Committed values: sizing.json's "slope" entries (tt/ss/ff at -40/27/125 C) are taken where they
  are of this device and this I_SS; they are also recomputed, and a disagreement beyond AGREE
  (relative) raises LimitsError: a stale sizing.json is never used silently.
- Everything else (sf/fs, other temperatures, another I_SS) is computed with ngspice, one deck per
  corner, and cached in build/limits/<key>.json, key = device w/l and I_SS.
"""
import fcntl
import json
import math
import os

from . import slope, spice
from .replica_bias import sizing

CACHE = spice.REPO / "build" / "limits"
AGREE = 2e-3            # relative: committed vs recomputed n (same ngspice, same models)


class LimitsError(RuntimeError):
    pass


def _vds():
    from .run import TAIL_VDS       # the Vds of the sizing study's sweep
    return TAIL_VDS


def device(s=None):
    """(w, l) in metres of the diffpair device."""
    d = (s or sizing())["devices"]["diffpair"]
    return d["w"], d["l"]


def key(dev, i_ss):
    w, l = dev
    return f"w{round(w * 1e9)}n_l{round(l * 1e9)}n_i{i_ss:.4g}_vds{_vds():g}"


def _same(a, b):
    return math.isclose(a, b, rel_tol=1e-6)


def committed(s=None, i_ss=None):
    """{(corner, temp): 4nU_T} of sizing.json's "slope" entries that are of the current diffpair
    device and I_SS (empty if the device or the current differs)."""
    s = s or sizing()
    if i_ss is not None and not _same(i_ss, s["I_SS"]):
        return {}
    w, l = device(s)
    return {(e["corner"], e["temp"]): e["4nUT"] for e in s["slope"] if _same(e["W"], w) and _same(e["L"], l)}


def _compute(dev, corners, temps, i_ss, tag):
    """{(corner, temp): n} from ngspice."""
    sw = slope.sweep([dev], vds=_vds(), tag=tag, corners=tuple(corners), temps=tuple(temps))
    return {(c, t): slope.extract_n(vgs, ids[0], t, i_ss / 10, i_ss) for (c, t), (vgs, ids) in sw.items()}


def computed(corners, temps, i_ss=None, s=None):
    """{(corner, temp): n} of the diffpair device, from the cache or ngspice (cached)."""
    s = s or sizing()
    i_ss = s["I_SS"] if i_ss is None else i_ss
    dev = device(s)
    k = key(dev, i_ss)
    CACHE.mkdir(parents=True, exist_ok=True)
    path = CACHE / f"{k}.json"
    with open(CACHE / f".{k}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)        # parallel processes compute a key once
        have = json.loads(path.read_text()) if path.exists() else {}
        missing = sorted({c for c in corners for t in temps if f"{c}_{t}" not in have})
        if missing:
            want = sorted(set(temps) | {int(x.rsplit("_", 1)[1]) for x in have})
            for (c, t), n in _compute(dev, missing, want, i_ss, f"limits_{k}").items():
                have[f"{c}_{t}"] = n
            tmp = path.with_suffix(".tmp")
            tmp.write_text(json.dumps(have, indent=1, sort_keys=True))
            os.replace(tmp, path)
    return {(c, t): have[f"{c}_{t}"] for c in corners for t in temps}


def table(corners, temps, i_ss=None, s=None):
    """{(corner, temp): 4 n U_T} (V): committed values where they exist (checked against a
    recomputation), ngspice elsewhere."""
    s = s or sizing()
    corners, temps = list(corners), list(temps)
    done = committed(s, i_ss)
    n = computed(corners, temps, i_ss, s)
    out = {}
    for (c, t), nv in n.items():
        fresh = 4 * nv * slope.ut(t)
        if (c, t) in done:
            if not math.isclose(done[(c, t)], fresh, rel_tol=AGREE):
                raise LimitsError(f"sizing.json's 4nUT at {c} {t} C ({done[(c, t)] * 1e3:.2f} mV) disagrees with "
                                  f"the recomputed {fresh * 1e3:.2f} mV for the diffpair {device(s)}: run make sizing")
            out[(c, t)] = done[(c, t)]
        else:
            out[(c, t)] = fresh
    return out


def four_nut(corner, temp, i_ss=None):
    """4 n U_T (V) of the diffpair device at corner and temp (Celsius)."""
    return table([corner], [temp], i_ss)[(corner, temp)]
