"""The switch pairs' headroom at the hot corners: which pair length keeps the off device off.

In a pair whose inputs swing as its outputs do (VDD / VDD - V_SW), the on device's
V_DS = V_GS,on - V_SW. Where V_GS,on at the tail current falls toward V_SW (hot, fast NMOS,
low current) the on device enters triode, needs more V_GS, and the off device, V_SW below it,
carries a share of the tail through the high side's load: the swing collapses (issue 10:
stscl_buf ff 125 C 0.6 V, V_DS,on = 2 mV). V_GS,on at a given current is highest at the
shortest L (the kit's halo implant raises the threshold of short devices), but short devices
have a larger slope factor n, so a larger 4 n U_T floor and, by the margin rule, a larger V_SW.

So each candidate length is tried in the cells it is used in, from their hand-written CDL
with this sizing's values, on the replica bias (stscl_bias), at the hot points HOT (VDD 0.6 V,
the lowest supply; 125 C at I_SS, 85 C at I_SS / 10, the low-current range's top):
- plain pairs ("diffpair"): a chain of three buffers and a MUX2 whose deselected data pair
  sees the opposite value (the sneak path of issue 10); the margin is the smallest plain swing
  minus 4 n U_T of that length;
- SFB cores' pairs ("sfb_diffpair"), whose core swings V_SW_sfb_core: stscl_buf_sfb1 driven by
  the chain, its outputs loading a plain buffer; the margin is its output swing minus 4 n U_T.
Plain outputs must also stay within V_SW +-10 %: the margin of a plain swing is the smaller of
its distance above 4 n U_T and inside that window, at the hot points and at the cold ones
(COLD: slow NMOS, 27 and -40 C, 0.6 V), where a short pair's high V_GS squeezes the tail. The
length with the largest worst margin is taken.

The follower: a plain pair driven by SFB outputs, whose high level is VDD - V_GS of the
follower, needs room for its own V_GS and its tail's V_DS. How far the plain buffer on
stscl_buf_sfb1's outputs swings above 4 n U_T at COLD_DRIVEN is studied for a few follower
sizes (a larger follower lifts the levels but loads the core node): the figures say what an
SFB output can drive at 0.6 V cold. n at a point: the slope study's n of that
length at the NMOS corner (fs: ff, sf: ss) and the nearest studied temperature at or above it
(85 C: 125 C, the larger n), with U_T at the point's temperature.
"""
import math

from . import spice
from .slope import ut

# (corner, temp, vdd, current as a fraction of I_SS)
HOT = (("ff", 125, 0.6, 1.0), ("fs", 125, 0.6, 1.0), ("tt", 125, 0.6, 1.0), ("ff", 85, 0.6, 0.1),
       ("fs", 85, 0.6, 0.1))
# the other end: slow NMOS, cold, lowest supply. The plain swing must stay inside its window
# there too (the pair's V_GS squeezes the tail), and a plain pair driven by SFB outputs (their
# high level VDD - V_GS of the follower) must keep its tail in saturation
COLD = (("ss", -40, 0.6, 1.0), ("sf", -40, 0.6, 1.0), ("ss", 27, 0.6, 1.0), ("tt", -40, 0.6, 1.0))
# ss -40 C 0.6 V is left out of the SFB-driven study: no follower and pair of this kit leave the
# tail any headroom there (VDD - V_GS,follower - V_GS,pair < 4 U_T), see reports/sizing.md
COLD_DRIVEN = COLD[1:]
NMOS_CORNER = {"tt": "tt", "ss": "ss", "ff": "ff", "fs": "ff", "sf": "ss"}


def four_nut(cand, l, corner, temp):
    """4 n U_T at a point for a pair of length l (m) from the slope study's candidates."""
    temps = sorted({e["temp"] for e in cand})
    t_n = next((t for t in temps if t >= temp), temps[-1])
    n = next(e["n"] for e in cand if abs(e["L"] - l) < 1e-12 and e["corner"] == NMOS_CORNER[corner]
             and e["temp"] == t_n)
    return 4 * n * ut(temp)


def _cdl(names, devices):
    """The cells' hand-written CDL with the values of `devices` (sizing.json's "devices" form)."""
    from stscl.cell_registry import cells, core_values, sfb_values
    from verify.subckt import cdl_to_spice
    found = {c.name: c for c in cells()}
    out = ""
    for name in names:
        values = sfb_values(int(name[-1]), devices) if "_sfb" in name else core_values(devices)
        out += cdl_to_spice(found[name].netlist(values))
    return out


def _deck(devices, v_sw, i_ss, corner, temp, vdd):
    lo = vdd - v_sw
    return (spice.header(corner, f"pair headroom {corner} {temp} C {vdd} V")
            + _cdl(("stscl_bias", "stscl_buf", "stscl_mux2", "stscl_buf_sfb1"), devices)
            + f".option temp={temp}\nvdd vdd 0 {vdd}\niref vdd vbn {i_ss:.6g}\nvref vref 0 {lo:.6f}\n"
            f"vi1 i1 0 {vdd}\nvi2 i2 0 {lo:.6f}\nXB vbn vbp vref vdd 0 stscl_bias\n"
            "X1 i1 i2 o1 o1n vbn vbp vdd 0 stscl_buf\nX2 o1 o1n o2 o2n vbn vbp vdd 0 stscl_buf\n"
            "X3 o2 o2n o3 o3n vbn vbp vdd 0 stscl_buf\n"
            # S = 1 selects B = 0; the deselected A = 1
            "XM o1n o1 o2n o2 o1 o1n mz mzn vbn vbp vdd 0 stscl_mux2\n"
            "XS o1 o1n sz szn vbn vbp vdd 0 stscl_buf_sfb1\nXL sz szn lz lzn vbn vbp vdd 0 stscl_buf\n"
            ".control\nop\nprint v(o3)-v(o3n) v(mzn)-v(mz) v(sz)-v(szn) v(lz)-v(lzn)\n.endc\n.end\n")


def swings(devices, v_sw, i_ss, points=HOT + COLD, tag="headroom"):
    """{point: {"buf": V, "mux2": V, "sfb": V, "load": V}} of the bench at each point (load: the
    plain buffer on the SFB outputs)."""
    jobs = [(f"{tag}_{c}_{t}_{v}_{k:g}", _deck(devices, v_sw, i_ss * k, c, t, v)) for c, t, v, k in points]
    out = {}
    for p, text in zip(points, spice.run_many(jobs, workers=4)):
        out[p] = {"buf": spice.meas(text, "v(o3)-v(o3n)"), "mux2": spice.meas(text, "v(mzn)-v(mz)"),
                  "sfb": spice.meas(text, "v(sz)-v(szn)"), "load": spice.meas(text, "v(lz)-v(lzn)")}
    return out


def margins(sw, cand, l, kinds, v_sw=None, tol=None):
    """Per point: the smallest swing of `kinds` minus 4 n U_T of a pair of length l; with v_sw
    and tol (plain outputs) also its distance inside the window v_sw (1 +- tol): the worst."""
    out = {}
    for p, s in sw.items():
        m = min(s[k] for k in kinds) - four_nut(cand, l, p[0], p[1])
        if v_sw is not None:
            m = min([m] + [min(s[k] - (1 - tol) * v_sw, (1 + tol) * v_sw - s[k]) for k in kinds])
        out[p] = m
    return out


def choose(lengths, study):
    """The length whose worst margin is largest; study(l) -> {point: margin}."""
    res = {l: study(l) for l in lengths}
    best = max(lengths, key=lambda l: min(res[l].values()))
    return best, res


def key(p):
    c, t, v, k = p
    return f"{c}_{t}_vdd{v}_x{k:g}"


def worst(m):
    return min(m.values()) if m else math.nan


