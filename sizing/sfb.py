"""Source-follower buffer: follower gain, core-node capacitance C_M,
gamma_I optimum (paper eq. 8) and sqrt(S) drive scaling."""
import math

import numpy as np

from . import cell, spice
from .slope import ut


def gamma_i_opt(v_sw, gamma_c, temp_c=27.0):
    """Paper eq. (8): gamma_I,opt = sqrt(ln2 * V_SW * gamma_C / (3.2 U_T))."""
    return math.sqrt(math.log(2) * v_sw * gamma_c / (3.2 * ut(temp_c)))


def alpha(v_sw, n=1.0, temp_c=27.0):
    """alpha = 3.2 n U_T / (ln2 V_SW) (paper sec. III-C, there with n = 1)."""
    return 3.2 * n * ut(temp_c) / (math.log(2) * v_sw)


def gamma_d(gamma_i, gamma_c, n, v_sw, temp_c=27.0):
    """Delay improvement of STSCL-SFB vs STSCL at equal total current.

    Re-derived from eq. (6) with R_L1 = V_SW/(I_SS,C + 2 I_B), R_L2 =
    V_SW/I_SS,C, g_m6 = I_B/(n U_T), gamma_I = I_SS,C/(2 I_B):
        gamma_d = gamma_I/(1+gamma_I) / (gamma_C + alpha * gamma_I).
    (The printed eq. 7 has alpha/gamma_I, which is monotone in gamma_I and
    contradicts eq. 8/9; this form gives eq. 8 and eq. 9 exactly.)"""
    return (gamma_i / (1 + gamma_i)) / (gamma_c + alpha(v_sw, n, temp_c) * gamma_i)


def gamma_d_max(gamma_c, v_sw, n=1.0, temp_c=27.0):
    """Paper eq. (9): 1 / (sqrt(gamma_C) + sqrt(alpha))^2."""
    return 1.0 / (math.sqrt(gamma_c) + math.sqrt(alpha(v_sw, n, temp_c))) ** 2


def c_l_breakeven(c_m, v_sw, n=1.0, temp_c=27.0):
    """Paper eq. (10): SFB pays off for C_L > C_M / (1 - sqrt(alpha))^2."""
    a = alpha(v_sw, n, temp_c)
    return float("inf") if a >= 1 else c_m / (1 - math.sqrt(a)) ** 2


def follower_gain(fol, i_b, v_swc, vdds=(0.7, 1.2), tag="sfbgain"):
    """Large-signal follower gain dVout/dVin over the core swing
    [VDD - v_swc, VDD], follower bulk at VSS, ideal I_B sink.
    Returns {"tt_27_vdd1.2": gain, ...}."""
    def header(c):
        return (spice.header(c, f"SFB gain {c}") + "vdd vdd 0 1.2\nvin in 0 1.2\n"
                + cell.nmos("f", "vdd", "in", "out", fol) + f"ib out 0 {i_b}\n")

    def per_temp(c, t):
        return "".join(f"alter vdd dc={v}\ndc vin {v - v_swc:.6f} {v} 0.005\n"
                       f"wrdata {tag}_{c}_{t}_{v}.txt v(out)\n" for v in vdds)

    spice.run_corners(tag, header, per_temp)
    out = {}
    for c in spice.CORNERS:
        for t in spice.TEMPS:
            for v in vdds:
                vin, vout = list(spice.table(f"{tag}_{c}", f"{tag}_{c}_{t}_{v}.txt").values())[:2]
                out[f"{c}_{t}_vdd{v}"] = float((vout[-1] - vout[0]) / (vin[-1] - vin[0]))
    return out


def core_cap(dev, i_ss, i_b, v_sw_in, vbp, vdd=1.2, c_l=10e-15, temp=27,
             corner="tt", freqs=(1e4, 1e5, 1e6), tag="cm"):
    """Small-signal capacitance at a core output node (diffpair drain + load
    + follower gate, follower loaded by c_l), from an AC current injection:
    C = Im(I / V) / (2 pi f).  Tails are ideal current sinks here.
    Both static states (node high / node low) are measured.
    Returns {"high": C, "low": C, "by_freq": {...}}."""
    d = spice.header(corner, "C_M at core node")
    d += f"vdd vdd 0 {vdd}\nvbp vbp 0 {vbp}\n"
    vcm = vdd - 0.4
    d += f"vip inp 0 {vcm + v_sw_in / 2}\nvin inn 0 {vcm - v_sw_in / 2}\n"
    d += cell.nmos("d1", "cn", "inp", "cs", dev["diffpair"])
    d += cell.nmos("d2", "cp", "inn", "cs", dev["diffpair"])
    d += f"it cs 0 {i_ss}\n"
    d += cell.pmos_load("l1", "cn", "vbp", "vdd", dev["load"])
    d += cell.pmos_load("l2", "cp", "vbp", "vdd", dev["load"])
    d += cell.nmos("f1", "vdd", "cp", "op", dev["sfb_follower"])
    d += cell.nmos("f2", "vdd", "cn", "on", dev["sfb_follower"])
    d += f"ib1 op 0 {i_b}\nib2 on 0 {i_b}\ncl1 op 0 {c_l}\ncl2 on 0 {c_l}\n"
    d += "iacp 0 cp dc 0 ac 1\niacn 0 cn dc 0 ac 0\n"
    d += ".control\n" + spice.WR + f"option temp={temp}\n"
    d += f"ac dec 10 {min(freqs)} {max(freqs)}\n"
    d += f"let yp = 1/v(cp)\nwrdata {tag}_p.txt real(yp) imag(yp)\n"
    d += ".endc\n.end\n"
    spice.run(tag, d)
    # cp: drain of d2 (gate inn = low) -> d2 off -> cp is the HIGH node.
    tab = list(spice.table(tag, f"{tag}_p.txt").values())
    f = np.real(tab[0])
    c_high = tab[2] / (2 * np.pi * f)
    # swap input polarity for the LOW state
    d2 = d.replace(f"vip inp 0 {vcm + v_sw_in / 2}", f"vip inp 0 {vcm - v_sw_in / 2}") \
          .replace(f"vin inn 0 {vcm - v_sw_in / 2}", f"vin inn 0 {vcm + v_sw_in / 2}") \
          .replace(f"{tag}_p.txt", f"{tag}_q.txt")
    spice.run(tag + "_low", d2)
    tab = list(spice.table(tag + "_low", f"{tag}_q.txt").values())
    c_low = tab[2] / (2 * np.pi * f)
    pick = lambda c, f0: float(np.interp(np.log(f0), np.log(f), c))
    return {"high": pick(c_high, 1e5), "low": pick(c_low, 1e5),
            "by_freq": {f"{f0:g}": [pick(c_high, f0), pick(c_low, f0)] for f0 in freqs}}


def drive_table(i_ss, i_b1, i_b_x1_meas, units):
    """I_B for drive N: the paper's sqrt(N) scaling (ideal) against whole tail units per
    follower (units: {"1": m1, ...}). i_b_x1_meas: the simulated in-cell I_B of drive 1's
    follower (m1 units); the other drives' I_B scale by their units."""
    out = {}
    for n, m in units.items():
        ideal = i_b1 * math.sqrt(int(n))
        real = i_b_x1_meas * m / units["1"]
        out[n] = {"units": m, "I_B": real, "I_B_ideal_sqrtS": ideal,
                  "gamma_I": i_ss / (2 * real), "gamma_I_drawn": 1 / m,
                  "gamma_I_ideal": i_ss / (2 * ideal)}
    return out
