"""Subthreshold slope factor n of sg13_lv_nmos from simulated Id(Vgs).

Method: n = 1 / (U_T * dln(Id)/dVgs), with dln(Id)/dVgs the least-squares
slope of ln(Id) vs Vgs over the window I_lo <= Id <= I_hi around the
operating current (source = bulk = 0 V, fixed Vds).
"""
import numpy as np

from . import spice

K_Q = 8.617333262e-5  # Boltzmann constant / elementary charge [V/K]


def ut(temp_c):
    """Thermal voltage U_T = kT/q in volts at temp_c (Celsius)."""
    return K_Q * (temp_c + 273.15)


def extract_n(vgs, ids, temp_c, i_lo, i_hi):
    """Slope factor from a Id(Vgs) curve (any sign convention for Id)."""
    vgs = np.asarray(vgs, float)
    ids = np.abs(np.asarray(ids, float))
    sel = (ids >= i_lo) & (ids <= i_hi)
    if sel.sum() < 3:
        raise ValueError(f"fewer than 3 points with {i_lo:g} <= Id <= {i_hi:g}")
    slope = np.polyfit(vgs[sel], np.log(ids[sel]), 1)[0]
    return 1.0 / (ut(temp_c) * slope)


def vgs_at(vgs, ids, i_target):
    """Vgs at which |Id| = i_target (log interpolation on a monotone sweep)."""
    lid = np.log(np.maximum(np.abs(np.asarray(ids, float)), 1e-30))
    if not lid[0] < np.log(i_target) < lid[-1]:
        return float("nan")
    return float(np.interp(np.log(i_target), lid, vgs))


def sweep(devices, vds=0.2, vmin=-0.2, vmax=0.7, step=0.002, tag="slope",
          corners=spice.CORNERS, temps=spice.TEMPS):
    """Id(Vgs) of NMOS devices [(w, l), ...] at every corner and temperature
    (by default the sizing study's: spice.CORNERS x spice.TEMPS).

    One ngspice process per corner (temperatures looped inside), the
    corners run two at a time.  Returns {(corner, temp): (vgs, [Id per dev])}.
    """
    def header(c):
        return spice.header(c, f"Id(Vgs) sweep {c}") + "vg g 0 0\n" + "".join(
            f"vd{k} d{k} 0 {vds}\n"
            f"X{k} d{k} g 0 0 sg13_lv_nmos w={spice.fmt_um(w)} l={spice.fmt_um(l)}\n"
            for k, (w, l) in enumerate(devices))

    def per_temp(c, t):
        return (f"dc vg {vmin} {vmax} {step}\nwrdata {tag}_{c}_{t}.txt "
                + " ".join(f"i(vd{k})" for k in range(len(devices))) + "\n")

    spice.run_corners(tag, header, per_temp, corners=corners, temps=temps)
    out = {}
    for c in corners:
        for t in temps:
            tab = spice.table(f"{tag}_{c}", f"{tag}_{c}_{t}.txt")
            cols = list(tab.values())
            out[(c, t)] = (cols[0], [-x for x in cols[1:]])
    return out
