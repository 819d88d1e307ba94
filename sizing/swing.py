"""Voltage-swing choice (V_SW > 4 n U_T, paper sec. II-A) and the PMOS-load
gate bias VBP that realises it (replica: load at I_SS with V_SD = swing)."""
import math

import numpy as np

from . import spice


def choose_vsw(four_nut, margin, step=0.01):
    """Smallest swing on a `step` grid that is >= margin * max(4 n U_T)."""
    need = margin * max(four_nut)
    return round(math.ceil(need / step - 1e-9) * step, 6)


def vbp_replica(load, i_ss, swings, vdds=(0.7, 1.2), tag="vbp"):
    """VBP per corner/temp/VDD such that the load PMOS (bulk = drain) carries
    I_SS with its drain held at VDD - swing.  One ngspice process per corner,
    VBP swept 0..VDD and log-interpolated.

    Returns {swing: {"tt_27_vdd1.2": VBP, ...}}.
    """
    def header(c):
        return spice.header(c, f"VBP replica {c}") + "vdd vdd 0 1.2\nvg vbp 0 0\n" + "".join(
            f"vo{k} o{k} 0 {1.2 - sw}\n"
            f"Xl{k} o{k} vbp vdd o{k} sg13_lv_pmos w={spice.fmt_um(load['w'])} "
            f"l={spice.fmt_um(load['l'])}\n" for k, sw in enumerate(swings))

    def per_temp(c, t):
        d = ""
        for v in vdds:
            d += f"alter vdd dc={v}\n"
            for k, sw in enumerate(swings):
                d += f"alter vo{k} dc={v - sw:.6f}\n"
            d += (f"dc vg 0 {v} 0.002\nwrdata {tag}_{c}_{t}_{v}.txt "
                  + " ".join(f"i(vo{k})" for k in range(len(swings))) + "\n")
        return d

    spice.run_corners(tag, header, per_temp)
    out = {sw: {} for sw in swings}
    for c in spice.CORNERS:
        for t in spice.TEMPS:
            for v in vdds:
                cols = list(spice.table(f"{tag}_{c}_{t}_{v}.txt").values())
                vg = cols[0]
                for k, sw in enumerate(swings):
                    # current flows from the load into vo: i(vo) > 0, falls with VBP
                    li = np.log(np.maximum(cols[1 + k], 1e-30))
                    lt = math.log(i_ss)
                    if not li[-1] < lt < li[0]:
                        val = float("nan")
                    else:
                        val = float(np.interp(lt, li[::-1], vg[::-1]))
                    out[sw][f"{c}_{t}_vdd{v}"] = val
    return out
