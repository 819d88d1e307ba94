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
                cols = list(spice.table(f"{tag}_{c}", f"{tag}_{c}_{t}_{v}.txt").values())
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


def load_drops(loads, i_ss, vbp, corner, temp=27, vdd=1.2, tag="loaddrop"):
    """V_SD of bulk-drain loads [(w_um, l_um)] carrying I_SS with their gates on vbp."""
    d = spice.header(corner, "load drops") + f"vdd vdd 0 {vdd}\nvg vbp 0 {vbp:.6f}\n"
    for k, (w, l) in enumerate(loads):
        d += f"i{k} o{k} 0 {i_ss}\nXl{k} o{k} vbp vdd o{k} sg13_lv_pmos w={w}u l={l}u\n"
    d += ".control\n" + spice.WR + f"option temp={temp}\nop\n"
    d += "".join(f"print v(vdd)-v(o{k})\n" for k in range(len(loads)))
    out = spice.run(f"{tag}_{corner}", d + ".endc\n.end\n")
    return [spice.meas(out, f"v(vdd)-v(o{k})") for k in range(len(loads))]


def sfb_load(load, i_ss, vbp, v_target, vdd=1.2):
    """The SFB cores' load: on the one VBP (vbp: {"tt_27_vdd1.2": V, ...}, set for V_SW on the
    plain load) it drops v_target at I_SS, tt 27 C. Every grid length from the plain load's to
    twice it is simulated at its width, the nearest drop wins. The other way, a narrower W at
    the plain L, is simulated too, and both are taken to ss and ff (27 C): the threshold's
    narrow-width shift differs by corner, the length scaling does not.
    Returns (l in m, {"L": {l_um: drop}, "corners": {"L": {c: drop}, "W": {c: drop}}, "W_alt": w_um})."""
    w0, l0 = round(load["w"] / spice.UM, 2), round(load["l"] / spice.UM, 2)
    lengths = [round(l0 + 0.01 * k, 2) for k in range(int(round(l0 / 0.01)) + 1)]
    widths = [round(0.15 + 0.01 * k, 2) for k in range(int(round((w0 - 0.15) / 0.01)) + 1)]
    key = lambda c: f"{c}_27_vdd{vdd}"
    tt = load_drops([(w0, l) for l in lengths] + [(w, l0) for w in widths], i_ss, vbp[key("tt")], "tt", vdd=vdd)
    by_l, by_w = dict(zip(lengths, tt[:len(lengths)])), dict(zip(widths, tt[len(lengths):]))
    best_l = min(lengths, key=lambda l: abs(by_l[l] - v_target))
    best_w = min(widths, key=lambda w: abs(by_w[w] - v_target))
    corners = {"L": {"tt": by_l[best_l]}, "W": {"tt": by_w[best_w]}}
    for c in ("ss", "ff"):
        corners["L"][c], corners["W"][c] = load_drops([(w0, best_l), (best_w, l0)], i_ss, vbp[key(c)], c, vdd=vdd)
    return spice.grid(best_l), {"L": by_l, "corners": corners, "W_alt": best_w}
