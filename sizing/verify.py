"""In-cell bias search and DC check of a two-stage STSCL-SFB chain.

Stage 1 is driven by ideal levels, stage 2 by stage 1's buffered outputs,
so stage 2 sees realistic input levels.  All tails share VBN; the loads
share VBP (from the load replica, swing.vbp_replica).

pass A: sweep VBN, find where the stage-2 tail carries I_SS; read the static
        core / buffered swings and the SFB tail current there.
pass B: at that VBN, sweep the stage-1 differential input and take the
        stage-2 small-signal gain (must exceed 1 for regeneration).
"""
import math

import numpy as np

from . import cell, spice

VD_IN = 0.3  # stage-1 ideal differential drive (V), well above 4 n U_T


def _deck(c, dev, vbp0, fingers=1):
    d = spice.header(c, f"STSCL-SFB chain {c}")
    d += f"vdd vdd 0 1.2\nvbn vbn 0 0.3\nvbp vbp 0 {vbp0}\n"
    d += f"vip in1p 0 0.9\nvin in1n 0 {0.9 - VD_IN}\n"
    d += cell.buffer("a", "in1p", "in1n", "o1p", "o1n", dev, fingers)
    d += cell.buffer("b", "o1p", "o1n", "o2p", "o2n", dev, fingers)
    return d


def chain(dev, i_ss, vbp, vdds=(0.7, 1.2), tag="chain", units=1):
    """vbp: {"tt_27_vdd1.2": V}; units: tail units of each follower.  Returns {"tt_27_vdd1.2": {...}}."""
    header = lambda c: _deck(c, dev, 0.5, units)
    # ---- pass A: VBN sweep
    def per_temp_a(c, t):
        d = ""
        for v in vdds:
            hi = v - 0.3
            d += (f"alter vdd dc={v}\nalter vbp dc={vbp[f'{c}_{t}_vdd{v}']:.6f}\n"
                  f"alter vip dc={hi:.6f}\nalter vin dc={hi - VD_IN:.6f}\n"
                  f"dc vbn 0 0.7 0.002\n"
                  f"wrdata {tag}A_{c}_{t}_{v}.txt i(vbs) i(vbb) v(bcp) v(bcn) v(o2p) v(o2n) i(vas)\n")
        return d

    spice.run_corners(f"{tag}A", header, per_temp_a)
    res = {}
    for c in spice.CORNERS:
        for t in spice.TEMPS:
            for v in vdds:
                k = f"{c}_{t}_vdd{v}"
                cols = list(spice.table(f"{tag}A_{c}", f"{tag}A_{c}_{t}_{v}.txt").values())
                vbn, its, ib, cp, cn, op, on, its1 = cols[:8]
                m = int(np.argmax(its)) + 1  # rising branch only (chain collapses beyond)
                vbn, its, ib, cp, cn, op, on, its1 = (x[:m] for x in cols[:8])
                li = np.log(np.maximum(its, 1e-30))
                if not li[0] < math.log(i_ss) < li[-1]:
                    res[k] = {"VBN": None}
                    continue
                x = float(np.interp(math.log(i_ss), li, vbn))
                at = lambda y: float(np.interp(x, vbn, y))
                res[k] = {"VBN": x, "I_B": at(ib), "I_SS_stage1": at(its1),
                          "swing_core": abs(at(cp) - at(cn)),
                          "swing_buf": abs(at(op) - at(on)),
                          "v_buf_high": max(at(op), at(on)),
                          "v_buf_low": min(at(op), at(on))}
    # ---- pass B: transfer at the found VBN
    def per_temp_b(c, t):
        d = ""
        for v in vdds:
            k = f"{c}_{t}_vdd{v}"
            if res[k]["VBN"] is None:
                continue
            cm = v - 0.3 - VD_IN / 2
            d += (f"alter vdd dc={v}\nalter vbp dc={vbp[k]:.6f}\n"
                  f"alter vbn dc={res[k]['VBN']:.6f}\nalter vin dc={cm:.6f}\n"
                  f"dc vip {cm - VD_IN:.6f} {cm + VD_IN:.6f} 0.002\n"
                  f"let d1 = v(o1p)-v(o1n)\nlet d2 = v(o2p)-v(o2n)\n"
                  f"wrdata {tag}B_{c}_{t}_{v}.txt d1 d2\n")
        return d

    spice.run_corners(f"{tag}B", header, per_temp_b)
    for k, r in res.items():
        if r["VBN"] is None:
            continue
        c, t, v = k.split("_")
        cols = list(spice.table(f"{tag}B_{c}", f"{tag}B_{c}_{t}_{v[3:]}.txt").values())
        d1, d2 = cols[1], cols[2]
        dd1, dd2 = np.diff(d1), np.diff(d2)
        ok = np.abs(dd1) > 1e-5  # skip flat (saturated) parts of stage 1
        r["stage_gain"] = float(np.max(np.abs(dd2[ok] / dd1[ok]))) if ok.any() else None
    return res
