"""The ring-oscillator proof (issue 14): gamma_d against C_L, and the energy per transition against
its floor, on eight-stage rings of extracted MUX2 stages, plain and with SFB outputs.

  python -m flow.proof_ring [--jobs N]      (make proof-ring)
      -> reports/proof-ring.md, the "proof ring " rows of reports/not-yet-met.md,
         build/proof_ring/{gamma_d,stage_delay,energy}.png

The ring (ring_netlist(), the one place its netlist is made): STAGES stscl_mux2 stages (or an SFB
variant) used as buffers: S held low (Z = S ? B : A passes A), B held, each stage's Z / Z_N onto the
next one's A / A_N; the first stage takes the last one's pair crossed (A <- Z_N, A_N <- Z): the
inversion that makes it oscillate, no extra cell (the paper's rings). The capacitor bank: C_L from
each leg of every stage's output to VSS. The plain ring is the tiled block's (make tiles: its extracted
netlist, flow.tiles_extraction, with its wiring, its own replica bias and S / B hold, the divider on its
last stage); the SFB rings are their extracted cells (build/extract/<cell>/<cell>_sim.spice) instanced
STAGES times (not tiled: a row of reports/not-yet-met.md).

The bench (flow.proof_supply's: the extracted stscl_bias fed I_SS from its own supply, VREF = VDD -
V_SW; flow.proof_supply.read_table reads the waveforms), tt 27 C, VDD 0.7 V; the ring's cells on their
own VDD source (vring), whose charge per period is the energy measured. Equal total current per
stage: the plain MUX2 draws its reference current (two tail units), an SFB stage with `units` tail
units per follower draws (1 + units) times it (gamma_I = I_SS,C / (2 I_B) = 1 / units), so the bias
cell is fed I_TOTAL / (1 + units). The SFB variants are drawn with that many units
(stscl.cell_registry.sfb_cell: stscl_mux2_sfb1_u10, _u3, and the sized stscl_mux2_sfb1 at 2 units)
and extracted like every cell (flow.extraction.extracted_netlist, netgen against the family's CDL).

Started by a short differential current kick into the first stage's output; the ring runs
SETTLE_PERIODS periods before MEASURED periods are measured. The run's length comes from an estimate
of the period; a run too short for them is run again EXTEND times longer. Every step at most
STEPS_PER_DELAY-th of the estimated stage delay (the tiled ring's STEPS_PER_DELAY_TILED-th).

Measured (measure()):
- the period T between rising differential zero crossings of the last stage's output (the mean over
  MEASURED periods); the stage delay t_d = T / (2 STAGES): the figure used for gamma_d;
- per stage and edge, the differential delay (the input pair's zero crossing to the output pair's)
  and the single-ended one (an input leg crossing the middle of its swing to the output leg it drives
  crossing the middle of its own), each for the output leg rising and falling, and each leg's 20-80 %
  transition time (rising and falling);
- the ring's VDD current over whole periods: I per stage, the charge per period Q; the energy per
  transition of one stage switching at its full rate, E = VDD (Q / STAGES) t_d / T = VDD I t_d (the
  paper's PDP, eq. 3), against ln2 VDD V_SW C_L (flow.pdp.floor) on the bank's C alone and on the
  bank's C plus the cell's own output C (flow.pdp.own_c of flow.output_cap.measure);
- the swing of each leg.
Beside it, eqs. 7 and 9 of the paper (equations()) with C_M = the SFB cell's core node C
(flow.output_cap.measure, the mean of its two core nodes) and n = the follower device's slope factor
(sizing.slope) at its tail current I_B.
"""
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed

import numpy as np

from flow import not_yet_met, output_cap, pdp
from flow import proof_supply as ps
from flow.extraction import extracted_netlist
from flow.runner import jobs_parser, save_figure, write_atomic
from sizing import slope
from sizing.replica_bias import sizing
from stscl import cell_registry
from verify import subckt
from verify.ngspice_deck import run as ngspice

ROOT = cell_registry.ROOT
BUILD = os.path.join(ROOT, "build", "proof_ring")
REPORT = os.path.join(ROOT, "reports", "proof-ring.md")
SOURCES = ("flow/proof_ring.py", "flow/output_cap.py", "sizing/slope.py", "flow/tiles_extraction.py")

FAMILY, DRIVE = "stscl_mux2", 1
UNITS = (10, 3, 2)              # tail units per follower: gamma_I = 1 / units = 0.1, 0.33, 0.5
STAGES = 8
I_TOTALS = (1e-9, 10e-9)        # A: the total current per stage (core + followers)
C_LS = (10e-15, 30e-15, 100e-15, 300e-15, 1000e-15)   # F: the bank, on each leg of every stage's output
CORNER, TEMP, VDD = "tt", 27, 0.7
SETTLE_PERIODS = 3              # periods run before those measured
MEASURED = 2                    # periods measured
EXTEND = 3                      # a run too short is run again this many times longer
STEPS_PER_DELAY = 30            # the longest step: the estimated stage delay / this
STEPS_PER_DELAY_TILED = 300     # ... for the tiled ring: at 30 its transient failed at 10 nA 1000 fF (ngspice: "timestep
                                # too small" after 12 us, on a select pair's source); at 300 it runs
KICK = 3                        # the start: a differential current of KICK x I_TOTAL into stage 1's pair ...
KICK_CHARGE = 1                 # ... for as long as it takes to move V_SW (C_L + OWN_C_GUESS) this many times
OWN_C_GUESS = 25e-15            # F on a node beside the bank (the estimate of the period only)
N_GUESS = 1.3                   # the follower's slope factor (the estimate of the period only)
MID = 0.5                       # a leg's crossing level: the middle of its swing
SLEW = (0.2, 0.8)               # a leg's transition: between these fractions of its swing
AIM_FROM = 100e-15              # issue 11: the SFB stage faster than the plain one at equal current from here up
PREFIX = "proof ring "          # the rows of reports/not-yet-met.md this flow owns
ISSUE = 14
AIM_ISSUE = 11
TIMEOUT = 1800
STILL = "no oscillation"        # the report's entry for a ring that stood still
TILED = (f"{PREFIX}SFB rings on tiled rings' extracted netlists",
         "make proof-ring (flow/proof_ring.py): reports/proof-ring.md",
         "the plain ring is the tiled block's extraction (make tiles, flow/tiles_extraction.py); the SFB rings "
         "(gamma_I 0.1 / 0.33 / 0.5) are still assembled from their extracted cells, without wiring (the tiler tiles "
         "the plain ring only; the _u10 / _u3 variants are not in the library's LEF and GDS), so gamma_d sets a "
         "routed plain ring against unrouted SFB rings", ISSUE)


def gamma_i(units):
    return 1.0 / units


def cell_name(units):
    """The MUX2 stage: plain (units None) or with SFB outputs of `units` tail units per follower."""
    return FAMILY if units is None else cell_registry.sfb_cell(FAMILY, DRIVE, units).name


def i_ref(i_total, units):
    """The reference current into stscl_bias for a stage drawing i_total: the plain stage draws its
    reference, an SFB stage (1 + units) times it."""
    return i_total if units is None else i_total / (1 + units)


def tiled(units):
    """The plain ring is the tiled block's (make tiles); the SFB rings are assembled from extracted cells."""
    return units is None


def ring_netlist(units, c_l):
    """(netlist lines, {stage output leg: node}): the ring of STAGES stages with C_L on every leg, the
    ring's cells on VDD node vring, VBN / VBP nodes vbn / vbp. The one function that makes the ring.

    Plain (tiled(None)): the tiled block's extracted netlist (flow.tiles_extraction: make tiles' merged GDS,
    Magic, netgen-matched to its routed netlist, the load wells' junction C): its eight stscl_mux2 stages
    with their routed wiring, S / B held by its own stscl_from_cmos on the kit's tie cell, its own replica
    bias (fed I_SS at vbn, VREF at vref), the divider on the last stage. Only the ring stages' devices draw
    from vring (VRING); the rest of the block is on vblock (deck()).
    SFB: the extracted cell instanced STAGES times, S and B held low by the outputs of a tie cell (tie():
    held_lo / held_hi), the bias cell apart (deck())."""
    lines, legs = [], {}
    if tiled(units):
        from flow import tiles_extraction as te
        text = open(te.extracted_netlist()).read()
        conn = dict(VDD="vblock", VRING="vring", VSS="0", VBN="vbn", VREF="vref", div_out="div_out",
                    **{n: n for n in te.RING_NODES})
        lines += [text, f"XTILES {' '.join(conn[p] for p in subckt.ports(text, te.TOP))} {te.TOP}"]
    else:
        name = cell_name(units)
        text = open(extracted_netlist(name)).read()
        ports = subckt.ports(text, name)
        lines.append(text)
    for k in range(1, STAGES + 1):
        if not tiled(units):
            prev = STAGES if k == 1 else k - 1
            a, a_n = (f"n{prev}_n", f"n{prev}") if k == 1 else (f"n{prev}", f"n{prev}_n")   # stage 1 crossed
            conn = dict(A=a, A_N=a_n, B="held_lo", B_N="held_hi", S="held_lo", S_N="held_hi", Z=f"n{k}",
                        Z_N=f"n{k}_n", VBN="vbn", VBP="vbp", VDD="vring", VSS="0")
            lines.append(f"X{k} {' '.join(conn[p] for p in ports)} {name}")
        lines += [f"cl{k} n{k} 0 {c_l:.6g}", f"cl{k}_n n{k}_n 0 {c_l:.6g}"]
        legs[(k, "Z")], legs[(k, "Z_N")] = f"n{k}", f"n{k}_n"
    return lines, legs


def tiled_node_c():
    """'a-b fF; ...': the least and largest C the tiled block's netlist puts on a ring node (Magic's C lines: the
    stage's own output wiring and load well's junction C, the routed wire, couplings; the gates on the node are in
    their devices)."""
    from flow import tiles_extraction
    from verify.pex_crosscheck import magic_caps, total
    caps = magic_caps(tiles_extraction.extracted_netlist())
    cs = [total(caps, n) for n in tiles_extraction.RING_NODES]
    own = magic_caps(extracted_netlist(FAMILY))
    cell = [total(own, n) for n in ("Z", "Z_N")]
    return f"{min(cs):.1f}-{max(cs):.1f} fF; on the separately extracted cell's output {min(cell):.1f}-{max(cell):.1f} fF"


def tie(units, vdd):
    """The held levels of S and B: one more cell of the ring's kind (XTIE, on its own supply vtie, not
    measured) with its inputs held low at plain STSCL levels, its Z / Z_N -> held_lo / held_hi. An SFB
    ring's pairs swing at its followers' levels (VDD - V_GS): S held by an ideal source at plain levels
    instead lifts the select pair's common source above the data pair's and the stage passes B (a
    ring of stscl_mux2_sfb1 so held stood still, stage 1 at 19 mV); the tie holds them at the ring's own."""
    name = cell_name(units)
    ports = subckt.ports(open(extracted_netlist(name)).read(), name)
    lo = vdd - sizing()["V_SW"]
    conn = dict(A="tie_lo", A_N="tie_hi", B="tie_lo", B_N="tie_hi", S="tie_lo", S_N="tie_hi", Z="held_lo",
                Z_N="held_hi", VBN="vbn", VBP="vbp", VDD="vtie", VSS="0")
    return [f"vtie vtie 0 {vdd}", f"vtie_lo tie_lo 0 {lo:.6f}", f"vtie_hi tie_hi 0 {vdd}",
            f"XTIE {' '.join(conn[p] for p in ports)} {name}"]


def delay_estimate(units, i_total, c_l):
    """A stage delay to size the run by (eq. 6's terms): the plain stage's ln2 V_SW C / I; an SFB
    stage's core ln2 V_SW C_M / I_SS,C (C_M ~ OWN_C_GUESS) plus its follower's 1.6 C / g_m
    (n ~ N_GUESS)."""
    s = sizing()
    c = c_l + OWN_C_GUESS
    if units is None:
        return math.log(2) * s["V_SW"] * c / i_total
    return (math.log(2) * s["V_SW_sfb_core"] * OWN_C_GUESS / i_ref(i_total, units) +
            1.6 * N_GUESS * slope.ut(TEMP) * c / i_b(i_total, units))


def deck(units, i_total, c_l, t_stop, t_d, vdd=None):
    vdd = vdd or VDD
    s = sizing()
    lo = vdd - s["V_SW"]
    ring, legs = ring_netlist(units, c_l)
    kick = KICK_CHARGE * s["V_SW"] * (c_l + OWN_C_GUESS) / (KICK * i_total)
    # the tiled block holds its own replica bias and S / B hold, on its own supply vblock
    own = ([f"vblock vblock 0 {vdd}"] if tiled(units) else
           [f".include {extracted_netlist('stscl_bias')}", "XBIAS vbn vbp vref vbias 0 stscl_bias", *tie(units, vdd)])
    d = [f"* ring oscillator: {cell_name(units)} x {STAGES}{' (tiled)' if tiled(units) else ''}, "
         f"{i_total * 1e9:g} nA per stage, C_L {c_l * 1e15:g} fF",
         f".lib cornerMOSlv.lib mos_{CORNER}", *ring,
         # the tiled block (its metal fill and wiring: about 3000 nodes, 14000 C) solves in minutes with KLU, in
         # hours with ngspice's default sparse solver
         f".option temp={TEMP}" + (" klu" if tiled(units) else ""), f"vring vring 0 {vdd}", f"vbias vbias 0 {vdd}",
         f"iref vbias vbn {i_ref(i_total, units):.6g}", f"vref vref 0 {lo:.6f}", *own,
         f"ikick n1_n n1 pulse(0 {KICK * i_total:.6g} 0 {kick / 100:.6g} {kick / 100:.6g} "
         f"{kick:.6g} {10 * t_stop:.6g})"]
    vecs = ["i(vring)"] + [f"v({n})" for n in legs.values()]
    tmax = t_d / (STEPS_PER_DELAY_TILED if tiled(units) else STEPS_PER_DELAY)
    d += [".control", "set wr_singlescale", "set wr_vecnames", f"tran {tmax:.6g} {t_stop:.6g} 0 {tmax:.6g}",
          f"wrdata wave.txt {' '.join(vecs)}", ".endc", ".end", ""]
    return "\n".join(d), legs


def crossings(t, x, level, rising):
    """Times x crosses level upwards (rising) or downwards, linear between points."""
    y = x - level if rising else level - x
    k = np.nonzero((y[:-1] < 0) & (y[1:] >= 0))[0]
    return t[k] - y[k] * (t[k + 1] - t[k]) / (y[k + 1] - y[k])


def _lag(t_out, t_in):
    """For each output crossing, the time since the latest input crossing before it."""
    out = []
    for t in t_out:
        before = t_in[t_in < t]
        if len(before):
            out.append(t - before[-1])
    return out


def _slews(t, x, lo, hi):
    """(rising, falling) transition times between the levels lo and hi of a leg."""
    r = [b - a for a, b in zip(*_paired(crossings(t, x, lo, True), crossings(t, x, hi, True)))]
    f = [b - a for a, b in zip(*_paired(crossings(t, x, hi, False), crossings(t, x, lo, False)))]
    return r, f


def _paired(starts, ends):
    """Each start with the first end after it (before the next start)."""
    a, b = [], []
    for k, s in enumerate(starts):
        nxt = starts[k + 1] if k + 1 < len(starts) else np.inf
        e = ends[(ends > s) & (ends < nxt)]
        if len(e):
            a.append(s)
            b.append(e[0])
    return a, b


class RingError(RuntimeError):
    pass


def analyse(w, legs):
    """The figures of one run (see the module docstring), or None when it is too short."""
    t = w["time"]
    v = {key: w[f"v({node})"] for key, node in legs.items()}
    diff = {k: v[(k, "Z")] - v[(k, "Z_N")] for k in range(1, STAGES + 1)}
    rises = crossings(t, diff[STAGES], 0.0, True)
    if len(rises) < SETTLE_PERIODS + MEASURED + 1:
        return None
    t0, t1 = rises[SETTLE_PERIODS], rises[SETTLE_PERIODS + MEASURED]
    period = (t1 - t0) / MEASURED
    m = (t >= t0) & (t <= t1)
    i = -w["i(vring)"]
    q = float(np.trapezoid(i[m], t[m])) / MEASURED
    # per stage: its input pair (stage 1: the last stage's, crossed) and output pair
    ins = {k: ((STAGES, "Z_N"), (STAGES, "Z")) if k == 1 else ((k - 1, "Z"), (k - 1, "Z_N")) for k in diff}
    lvl = {key: (float(x[m].min()), float(x[m].max())) for key, x in v.items()}
    mid = {key: lo + MID * (hi - lo) for key, (lo, hi) in lvl.items()}
    win = lambda x: x[(x >= t0) & (x <= t1)]
    diff_r, diff_f, se_r, se_f, sl_r, sl_f, off_r, off_f = [], [], [], [], [], [], [], []
    for k in diff:
        a, a_n = ins[k]
        d_in = v[a] - v[a_n]
        for rising, acc in ((True, diff_r), (False, diff_f)):
            acc += _lag(win(crossings(t, diff[k], 0.0, rising)), crossings(t, d_in, 0.0, rising))
        # each output leg's mid crossing against its pair's zero crossing (Z rises as Z - Z_N does)
        for leg, sign in (((k, "Z"), True), ((k, "Z_N"), False)):
            for rising, acc in ((True, off_r), (False, off_f)):
                zero = crossings(t, diff[k], 0.0, rising == sign)
                acc += [x - zero[np.argmin(np.abs(zero - x))]
                        for x in win(crossings(t, v[leg], mid[leg], rising)) if len(zero)]
        for src, leg in ((a, (k, "Z")), (a_n, (k, "Z_N"))):
            for rising, acc in ((True, se_r), (False, se_f)):
                acc += _lag(win(crossings(t, v[leg], mid[leg], rising)), crossings(t, v[src], mid[src], rising))
            lo, hi = lvl[leg]
            r, f = _slews(t[m], v[leg][m], lo + SLEW[0] * (hi - lo), lo + SLEW[1] * (hi - lo))
            sl_r += r
            sl_f += f
    mean = lambda x: float(np.mean(x)) if x else float("nan")
    return {"T": period, "t_d": period / (2 * STAGES), "I": q / period / STAGES, "Q": q,
            "E": VDD * (q / STAGES) * (period / (2 * STAGES)) / period,
            "diff_rise": mean(diff_r), "diff_fall": mean(diff_f), "se_rise": mean(se_r), "se_fall": mean(se_f),
            "slew_rise": mean(sl_r), "slew_fall": mean(sl_f), "off_rise": mean(off_r), "off_fall": mean(off_f),
            "swing": float(np.mean([hi - lo for lo, hi in lvl.values()])),
            "swing_min": float(min(hi - lo for lo, hi in lvl.values())),
            "level_hi": float(np.mean([hi for _, hi in lvl.values()])),
            "level_lo": float(np.mean([lo for lo, _ in lvl.values()]))}


def standing(w, legs):
    """None while the ring may still be starting; else (it stood still: no differential zero crossing
    of the last stage in the run's second half, which is at least (SETTLE_PERIODS + MEASURED + 1) / 2
    estimated periods long) {diff: the last stage's largest |Z - Z_N| there, level: the legs' mean level,
    I: the ring's current per stage at the run's end, I0: at its start}."""
    t = w["time"]
    late = t >= t[-1] / 2
    d = (w[f"v({legs[(STAGES, 'Z')]})"] - w[f"v({legs[(STAGES, 'Z_N')]})"])[late]
    if len(crossings(t[late], d, 0.0, True)) or len(crossings(t[late], d, 0.0, False)):
        return None
    levels = [float(np.mean(w[f"v({n})"][late])) for n in legs.values()]
    i = -w["i(vring)"]
    return {"diff": float(np.max(np.abs(d))), "level": float(np.mean(levels)), "I": float(i[-1]) / STAGES,
            "I0": float(i[0]) / STAGES}


def measure(units, i_total, c_l, run_dir=None):
    """One ring at one current and one bank: analyse()'s figures and the run's length."""
    t_d = delay_estimate(units, i_total, c_l)
    t_stop = (SETTLE_PERIODS + MEASURED + 1) * 2 * STAGES * t_d
    run_dir = run_dir or os.path.join(BUILD, point_name(units, i_total, c_l))
    for _ in range(4):
        text, legs = deck(units, i_total, c_l, t_stop, t_d)
        ngspice(text, run_dir, "ring", timeout=TIMEOUT)
        w = ps.read_table(os.path.join(run_dir, "wave.txt"))
        res = analyse(w, legs)
        if res is not None:
            res.update(t_stop=t_stop, oscillates=True)
            return res
        still = standing(w, legs)
        if still is not None:
            return dict(still, t_stop=t_stop, oscillates=False)
        t_stop *= EXTEND
    raise RingError(f"{run_dir}: fewer than {SETTLE_PERIODS + MEASURED + 1} periods in {t_stop:.3g} s: no oscillation?")


def point_name(units, i_total, c_l):
    return f"{cell_name(units)}_{i_total * 1e9:g}nA_{c_l * 1e15:g}fF"


# --- the paper's equations

def cap_rows(units):
    """flow.output_cap.measure's rows of the ring's cell. A variant (<cell>_u<units>) is measured on its
    own extracted netlist under its drive's cell name (the same function and pins: output_cap's bench
    takes its input vector from that cell's Verilog model)."""
    name = cell_name(units)
    run_dir = os.path.join(BUILD, "cap", name)
    base = cell_registry.sfb_cell(FAMILY, DRIVE, None).name if units is not None else name
    sim = extracted_netlist(name)
    if base != name:
        os.makedirs(run_dir, exist_ok=True)
        text = re.sub(rf"\b{re.escape(name)}\b", base, open(sim).read())
        sim = os.path.join(run_dir, f"{name}_as_{base}.spice")
        write_atomic(sim, text)
    return output_cap.measure(base, sim=sim, run_dir=run_dir)


def c_m(rows):
    """F: the SFB cell's core node C (flow.output_cap rows: the mean of its two core nodes' totals)."""
    core = [total for lab, _, _, _, total, _ in rows if lab.startswith("core node")]
    return sum(core) / len(core)


def own_c(rows):
    """F: the cell's own C on an output (flow.pdp.own_c: plain, the AC total; SFB, wire + junction)."""
    return pdp.own_c(rows)


def follower_n(i_b_values):
    """{I_B: n} of the follower device (sizing.json "sfb_follower") at tt 27 C: sizing.slope's
    least-squares slope over I_B / 10 .. I_B of its Id(Vgs) (source = bulk)."""
    dev = sizing()["devices"]["sfb_follower"]
    sw = slope.sweep([(dev["w"], dev["l"])], tag="proof_ring_follower", corners=(CORNER,), temps=(TEMP,))
    vgs, ids = sw[(CORNER, TEMP)]
    return {i: float(slope.extract_n(vgs, ids[0], TEMP, i / 10, i)) for i in i_b_values}


def i_b(i_total, units):
    """A: one follower's tail current at equal total current (I_SS = I_SS,C + 2 I_B)."""
    return i_total / (2 * (1 + gamma_i(units)))


def alpha(n):
    """3.2 n U_T / (ln2 V_SW): the follower's term of eqs. 7 and 9."""
    return 3.2 * n * slope.ut(TEMP) / (math.log(2) * sizing()["V_SW"])


def eq7(g_i, g_c, n):
    """gamma_d of eq. 7 as re-derived from eq. 6 (with I_SS = I_SS,C + 2 I_B, R_L1 = V_SW / I_SS,
    R_L2 = V_SW / I_SS,C, g_m6 = I_B / (n U_T)): gamma_I / (1 + gamma_I) / (gamma_C + alpha gamma_I)."""
    return g_i / (1 + g_i) / (g_c + alpha(n) * g_i)


def eq7_printed(g_i, g_c, n):
    """eq. 7 as printed: gamma_I / (1 + gamma_I) / (gamma_C + alpha / gamma_I)."""
    return g_i / (1 + g_i) / (g_c + alpha(n) / g_i)


def eq8(g_c, n):
    """The gamma_I that maximises eq. 7 (re-derived): sqrt(gamma_C / alpha)."""
    return math.sqrt(g_c / alpha(n))


def eq9(g_c, n):
    """gamma_d,max = 1 / (sqrt(gamma_C) + sqrt(alpha))^2."""
    return 1 / (math.sqrt(g_c) + math.sqrt(alpha(n))) ** 2


# --- the study

def points():
    """[(units or None, I_TOTAL, C_L)], the slowest first."""
    pts = [(u, i, c) for i in I_TOTALS for u in (None,) + UNITS for c in C_LS]
    return sorted(pts, key=lambda p: -delay_estimate(*p) * p[1])


def run(jobs, progress=True):
    """({(units, I, C_L): measure()}, {units: C_M}, {units: own C}, {(I, units): n})."""
    from flow import tiles_extraction
    tiles_extraction.extracted_netlist()
    for u in (None,) + UNITS:
        extracted_netlist(cell_name(u))
    extracted_netlist("stscl_bias")
    todo = points()
    t_start, res = time.time(), {}
    if progress:
        print(f"proof-ring: {len(todo)} rings, {jobs} ngspice at a time", flush=True)
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        futs = {ex.submit(measure, *p): p for p in todo}
        caps = {u: ex.submit(cap_rows, u) for u in (None,) + UNITS}
        for k, f in enumerate(as_completed(futs), 1):
            p = futs[f]
            res[p] = r = f.result()
            if progress:
                what = (f"T {r['T'] * 1e6:.4g} us, t_d {r['t_d'] * 1e9:.4g} ns" if r["oscillates"] else
                        f"no oscillation (|Z - Z_N| {r['diff'] * 1e3:.1f} mV)")
                print(f"[{k}/{len(todo)}] {point_name(*p)}: {what} ({time.time() - t_start:.0f} s)", flush=True)
        rows = {u: f.result() for u, f in caps.items()}
    cm = {u: c_m(rows[u]) for u in UNITS}
    own = {u: own_c(rows[u]) for u in rows}
    ib = {(i, u): i_b(i, u) for i in I_TOTALS for u in UNITS}
    n_of = follower_n(sorted(set(ib.values())))
    return res, cm, own, {key: n_of[v] for key, v in ib.items()}


def gamma_d(res, units, i_total, c_l):
    """t_d(plain) / t_d(SFB), or None when either ring stood still."""
    a, b = res[(None, i_total, c_l)], res[(units, i_total, c_l)]
    return a["t_d"] / b["t_d"] if a["oscillates"] and b["oscillates"] else None


def pdp_ratio(res, units, i_total, c_l):
    """gamma_d corrected for any difference of the measured currents: the plain stage's PDP over the SFB's."""
    a, b = res[(None, i_total, c_l)], res[(units, i_total, c_l)]
    return (a["t_d"] * a["I"]) / (b["t_d"] * b["I"]) if a["oscillates"] and b["oscillates"] else None


def misses(gammas):
    """Rows of reports/not-yet-met.md: the tiled ring, and each point from AIM_FROM up where the SFB
    stage is not faster than the plain one at equal current. gammas: {(units, I, C_L): gamma_d}."""
    rows = [TILED]
    for (u, i, c), g in sorted(gammas.items(), key=lambda x: (x[0][1], -x[0][0], x[0][2])):
        if g is None:
            rows.append((f"{PREFIX}oscillation {cell_name(u)} {i * 1e9:g} nA {c * 1e15:g} fF",
                         "make proof-ring (flow/proof_ring.py): reports/proof-ring.md",
                         f"the ring of {cell_name(u)} (gamma_I {gamma_i(u):.2g}) or its plain peer stands still at "
                         f"{i * 1e9:g} nA per stage: no gamma_d", ISSUE))
        elif c >= AIM_FROM - 1e-18 and g <= 1:
            rows.append((f"{PREFIX}gamma_d {cell_name(u)} {i * 1e9:g} nA {c * 1e15:g} fF",
                         "make proof-ring (flow/proof_ring.py): reports/proof-ring.md",
                         f"SFB stage (gamma_I {gamma_i(u):.2g}) not faster than the plain one at equal current: "
                         f"gamma_d {g:.3f}, aim above 1 from {AIM_FROM * 1e15:g} fF", AIM_ISSUE))
    return rows


# --- what the report is made from

def bench_text():
    return repr(dict(family=FAMILY, drive=DRIVE, units=UNITS, stages=STAGES, i_totals=I_TOTALS, c_ls=C_LS,
                     corner=CORNER, temp=TEMP, vdd=VDD, settle=SETTLE_PERIODS, measured=MEASURED, extend=EXTEND,
                     steps=(STEPS_PER_DELAY, STEPS_PER_DELAY_TILED), kick=(KICK, KICK_CHARGE), own_guess=OWN_C_GUESS, n_guess=N_GUESS, mid=MID, slew=SLEW,
                     aim=AIM_FROM, sizing=sizing()))


def input_files():
    from flow import tiles_extraction
    out = [(os.path.relpath(extracted_netlist(c), ROOT), extracted_netlist(c))
           for c in [cell_name(u) for u in (None,) + UNITS] + ["stscl_bias"]]
    out.append((os.path.relpath(tiles_extraction.extracted_netlist(), ROOT), tiles_extraction.extracted_netlist()))
    out.append(("sizing/sizing.json", os.path.join(ROOT, "sizing", "sizing.json")))
    return out + [(src, os.path.join(ROOT, src)) for src in SOURCES]


def inputs_hash(files=None, bench=None):
    """flow.proof_supply's hash (canonical netlists, label and content) over this study's inputs."""
    return ps.inputs_hash(files or input_files(), bench if bench is not None else bench_text())


HASH_LINE = ("Inputs (sha256 of the extracted netlists, the tiled block's among them, sizing.json, flow/proof_ring.py, "
             "flow/output_cap.py, sizing/slope.py, flow/tiles_extraction.py and the bench): ")


def recorded_hash(text):
    m = re.search(re.escape(HASH_LINE) + r"`([0-9a-f]{64})`", text)
    return m.group(1) if m else None


def _g(units):
    return f"{gamma_i(units):.2g}"


def report(res, cm, own, n, digest=None, seconds=None):
    s = sizing()
    gam = {(u, i, c): gamma_d(res, u, i, c) for i in I_TOTALS for u in UNITS for c in C_LS}
    lines = ["# Ring-oscillator proof: gamma_d against C_L, energy per transition against its floor", "",
             "Written by `python -m flow.proof_ring` (`make proof-ring`; the bench is its docstring). "
             f"{HASH_LINE}`{digest or inputs_hash()}`", "",
             f"Rings of {STAGES} extracted {FAMILY} stages used as buffers (S held low, B held; the first stage "
             "takes the last one's pair crossed: the inversion), plain (the tiled ring) and with SFB outputs (drive "
             f"{DRIVE}, drawn with {', '.join(str(u) for u in UNITS)} tail units per follower: gamma_I = "
             f"{', '.join(_g(u) for u in UNITS)}; cells {', '.join(cell_name(u) for u in UNITS)}, each extracted "
             "and matched by netgen to the family's CDL), on the extracted stscl_bias, "
             f"{CORNER} {TEMP} C, VDD {VDD} V, at a total current per stage of "
             f"{' and '.join(f'{i * 1e9:g}' for i in I_TOTALS)} nA (the bias fed I_total / (1 + units) for an SFB "
             f"ring, I_total for the plain one). C_L: the capacitor bank on each leg of every stage's output (ideal "
             f"capacitors: the drawn bank is not yet tiled). **The plain ring is the tiled block's extracted netlist** "
             f"(make tiles' merged GDS, flow.tiles_extraction: Magic, netgen-matched to the routed netlist, the load "
             f"wells' junction C): its stages with their routed wiring (C lines on a ring node "
             f"{tiled_node_c()}), S / B held by its own "
             f"stscl_from_cmos on the kit's tie cell, its own replica bias, "
             f"and the divider's first stscl_dff clocked by the last stage; only the stages' devices draw from the "
             f"measured supply (ngspice with KLU). **The SFB rings are assembled from their extracted cells**, without "
             f"wiring (not tiled: a row of reports/not-yet-met.md), on the extracted stscl_bias. The netlists are made "
             f"in one function, flow.proof_ring.ring_netlist.", ""]
    if seconds is not None:
        lines += [f"Run time of the study: {seconds:.0f} s wall.", ""]
    lines += ["## Stage delay", "",
              f"t_d = T / (2 x {STAGES}) from the period T (the mean over {MEASURED} periods after {SETTLE_PERIODS}). "
              "Beside it, per stage and edge (the mean over the stages): differential (input pair's zero crossing "
              "to the output pair's) and single-ended (an input leg through the middle of its swing to the output "
              "leg it drives through the middle of its own) delays, for the output leg rising and falling; each "
              "output leg's middle crossing less its pair's zero crossing (rising leg, falling leg: what the "
              f"zero crossing hides); the legs' {SLEW[0]:.0%}-{SLEW[1]:.0%} transition times. I: the ring's VDD "
              "current per stage (a ring that stood still: at the run's end); a ring that stood still: its last "
              "stage's largest |Z - Z_N| in the run's second half (mV) in the swing column and its legs' mean level.", "",
              "| stage | gamma_I | I_total (nA) | C_L (fF) | T (us) | t_d (ns) | diff. rise (ns) | diff. fall (ns) | "
              "s.e. rise (ns) | s.e. fall (ns) | rising leg - zero (ns) | falling leg - zero (ns) | leg rise (ns) | "
              "leg fall (ns) | fall / rise | I (nA) | swing (mV) | low / high level (V) |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for i in I_TOTALS:
        for u in (None,) + UNITS:
            for c in C_LS:
                r = res[(u, i, c)]
                if not r["oscillates"]:
                    lines.append(f"| {cell_name(u)} | {'-' if u is None else _g(u)} | {i * 1e9:g} | {c * 1e15:g} | "
                                 f"{STILL} | - | - | - | - | - | - | - | - | - | - | {r['I'] * 1e9:.5g} | "
                                 f"{r['diff'] * 1e3:.1f} | "
                                 f"{r['level']:.3f} (mean) |")
                    continue
                lines.append(f"| {cell_name(u)} | {'-' if u is None else _g(u)} | {i * 1e9:g} | {c * 1e15:g} | "
                             f"{r['T'] * 1e6:.5g} | {r['t_d'] * 1e9:.5g} | {r['diff_rise'] * 1e9:.4g} | "
                             f"{r['diff_fall'] * 1e9:.4g} | {r['se_rise'] * 1e9:.4g} | {r['se_fall'] * 1e9:.4g} | "
                             f"{r['off_rise'] * 1e9:.4g} | {r['off_fall'] * 1e9:.4g} | "
                             f"{r['slew_rise'] * 1e9:.4g} | {r['slew_fall'] * 1e9:.4g} | "
                             f"{r['slew_fall'] / r['slew_rise']:.2f} | {r['I'] * 1e9:.5g} | {r['swing'] * 1e3:.0f} | "
                             f"{r['level_lo']:.3f} / {r['level_hi']:.3f} |")
    lines += ["", "## gamma_d", "",
              "gamma_d = t_d(plain) / t_d(SFB) at the same total current per stage; beside it the PDP ratio (the "
              "same with the measured currents: what gamma_d is at exactly equal power). Eq. 7 (re-derived from "
              "eq. 6, see below), eq. 7 as printed, and eq. 9 (the best gamma_I's gamma_d) with gamma_C = C_M / "
              "C_L (C_L: the bank) and n the follower's slope factor at its I_B. C_M (the core node's C, "
              "flow.output_cap: the mean of the two core nodes): " +
              ", ".join(f"{cell_name(u)} {cm[u] * 1e15:.2f} fF" for u in UNITS) + ".", "",
              "| I_total (nA) | gamma_I | C_L (fF) | gamma_d | PDP ratio | eq. 7 | eq. 7 as printed | eq. 9 | "
              "C_M (fF) | I_B (nA) | n |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    for i in I_TOTALS:
        for u in UNITS:
            for c in C_LS:
                g_c, nn = cm[u] / c, n[(i, u)]
                g, pr_ = gam[(u, i, c)], pdp_ratio(res, u, i, c)
                lines.append(f"| {i * 1e9:g} | {_g(u)} | {c * 1e15:g} | {STILL if g is None else f'{g:.3f}'} | "
                             f"{'-' if pr_ is None else f'{pr_:.3f}'} | {eq7(gamma_i(u), g_c, nn):.3f} | "
                             f"{eq7_printed(gamma_i(u), g_c, nn):.3f} | {eq9(g_c, nn):.3f} | {cm[u] * 1e15:.2f} | "
                             f"{i_b(i, u) * 1e9:.4g} | {nn:.3f} |")
    lines += ["", "## Energy per transition", "",
              f"E = VDD (Q / {STAGES}) t_d / T = VDD I t_d: the energy of one stage switching at its full rate (Q the "
              f"ring's VDD charge per period; a stage makes 2 of the ring's {2 * STAGES} transitions a period, so the "
              f"ring's energy per transition, VDD Q / {2 * STAGES}, is {STAGES} x E). Floor: ln2 VDD V_SW C "
              f"(eq. 3, V_SW = {s['V_SW'] * 1e3:.0f} mV) on the bank's C (external) and on the bank's C plus the "
              "cell's own output C (flow.pdp.own_c: plain, the output's AC total; SFB, its wire + junction). Own C: " +
              ", ".join(f"{cell_name(u)} {own[u] * 1e15:.2f} fF" for u in (None,) + UNITS) + ".", "",
              "| stage | I_total (nA) | C_L (fF) | Q per period (fC) | E (fJ) | floor, external (fJ) | E / floor(C_L) | "
              "floor, own C (fJ) | E / floor(C_L + own) |", "|---|---|---|---|---|---|---|---|---|"]
    for i in I_TOTALS:
        for u in (None,) + UNITS:
            for c in C_LS:
                r = res[(u, i, c)]
                f_ext, f_own = pdp.floor(c), pdp.floor(c + own[u])
                if not r["oscillates"]:
                    lines.append(f"| {cell_name(u)} | {i * 1e9:g} | {c * 1e15:g} | {STILL} | - | {f_ext * 1e15:.4g} | - | "
                                 f"{f_own * 1e15:.4g} | - |")
                    continue
                lines.append(f"| {cell_name(u)} | {i * 1e9:g} | {c * 1e15:g} | {r['Q'] * 1e15:.4g} | "
                             f"{r['E'] * 1e15:.4g} | {f_ext * 1e15:.4g} | {r['E'] / f_ext:.3f} | {f_own * 1e15:.4g} | "
                             f"{r['E'] / f_own:.3f} |")
    rows = misses(gam)
    lines += [""] + notes(res, cm, own, n)
    lines += ["## Aims not met", "",
              f"The SFB stage faster than the plain one at equal current from {AIM_FROM * 1e15:g} fF up (issue "
              f"{AIM_ISSUE}); each miss, and the ring's own row, are rows of reports/not-yet-met.md:", ""]
    lines += [f"- {f}: {m}" for f, _, m, _ in rows]
    lines += ["", "Plots (not committed): build/proof_ring/gamma_d.png (gamma_d against C_L with the eq. 7 and eq. 9 "
              "curves), build/proof_ring/stage_delay.png, build/proof_ring/energy.png.", ""]
    return "\n".join(lines)


def eq6_delays(units, i_total, c_l, c_m, n):
    """Eq. 6's stage delays at equal total current: plain ln2 C_L V_SW / I_SS; SFB (1 + gamma_I) / I_SS
    (ln2 C_M V_SW / gamma_I + 3.2 n U_T C_L)."""
    v_sw = sizing()["V_SW"]
    if units is None:
        return math.log(2) * c_l * v_sw / i_total
    g = gamma_i(units)
    return (1 + g) / i_total * (math.log(2) * c_m * v_sw / g + 3.2 * n * slope.ut(TEMP) * c_l)


def eq6_against(res, cm, n, units, i_total, c_l):
    """'cell: measured / eq. 6 (with n = 1)' of one point."""
    r = res[(units, i_total, c_l)]
    if not r["oscillates"]:
        return f"{cell_name(units)}: {STILL}"
    if units is None:
        return f"{cell_name(units)} {r['t_d'] / eq6_delays(None, i_total, c_l, 0, 0):.2f} x eq. 6"
    a = eq6_delays(units, i_total, c_l, cm[units], n[(i_total, units)])
    b = eq6_delays(units, i_total, c_l, cm[units], 1.0)
    return f"{cell_name(units)} {r['t_d'] / a:.2f} x eq. 6 ({r['t_d'] / b:.2f} x with n = 1)"


def notes(res, cm, own, n):
    """The report's reading of its tables: which eq. 7, which delay, why measured and computed differ."""
    s = sizing()
    osc = {p: r for p, r in res.items() if r["oscillates"]}
    sfb = [r for (u, _, _), r in osc.items() if u is not None]
    worst = max(sfb, key=lambda r: r["slew_fall"] / r["slew_rise"]) if sfb else None
    late = max(sfb, key=lambda r: r["off_fall"] / r["t_d"]) if sfb else None
    big = max(C_LS)
    n_lo, n_hi = min(n.values()), max(n.values())
    lim = {u: 1 / (alpha(n[(I_TOTALS[-1], u)]) * (1 + gamma_i(u))) for u in UNITS}
    meas = {u: gamma_d(res, u, I_TOTALS[-1], big) for u in UNITS}
    still = sorted({(u or 0, i) for (u, i, _), r in res.items() if not r["oscillates"]})
    out = ["## Reading the tables", "",
           "**Eq. 7 as used.** Re-derived from eq. 6 with the same total current (I_SS = I_SS,C + 2 I_B, so "
           "I_SS,C = I_SS gamma_I / (1 + gamma_I) and I_B = I_SS / (2 (1 + gamma_I))), R_L1 = V_SW / I_SS, R_L2 = "
           "V_SW / I_SS,C and g_m6 = I_B / (n U_T): t_d,STSCL = ln2 C_L V_SW / I_SS and t_d,SFB = (1 + gamma_I) / "
           "I_SS (ln2 C_M V_SW / gamma_I + 3.2 n U_T C_L), so gamma_d = gamma_I / (1 + gamma_I) / (gamma_C + alpha "
           "gamma_I) with alpha = 3.2 n U_T / (ln2 V_SW). The printed eq. 7 has alpha / gamma_I in place of alpha "
           "gamma_I: that form grows with gamma_I towards 1 / gamma_C and has no optimum, while the re-derived one "
           "peaks at gamma_I = sqrt(gamma_C / alpha) (eq. 8) at 1 / (sqrt(gamma_C) + sqrt(alpha))^2 (eq. 9), and for "
           "a large C_L tends to 1 / (alpha (1 + gamma_I)), the paper's own remark after eq. 7 "
           "(tests/test_proof_ring.py checks the optimum of both forms against eqs. 8 and 9). The tables use the "
           "re-derived form; the printed one is beside it for comparison. n is kept in alpha in eqs. 7 and 9 alike "
           f"(the paper's eqs. 8-10 drop it): the follower's n at its I_B, {n_lo:.3f}-{n_hi:.3f}; U_T "
           f"{slope.ut(TEMP) * 1e3:.2f} mV; V_SW {s['V_SW'] * 1e3:.0f} mV.", "",
           "**Which delay.** Around the ring the stage delays of any one measure add up to the period (each "
           "stage's output crossing is the next one's input crossing), so the differential and the single-ended "
           f"delays both average to T / {2 * STAGES}, and the period's t_d is the figure used for gamma_d. What the "
           "zero crossing hides is each leg: the leg transition times show the SFB's falling edge slewing on "
           "I_B / C_L" + (f" (at its worst {worst['slew_fall'] / worst['slew_rise']:.1f} x its rising edge)" if worst
                          else "") +
           ", and the 'falling leg - zero' column how long after the pair's zero crossing the falling leg reaches "
           "the middle of its swing" + (f": up to {late['off_fall'] / late['t_d']:.2f} t_d" if late else "") +
           ", i.e. after the next stage has already switched. The following stage is a differential pair: its "
           "current moves with the difference of its inputs, which the fast (rising) leg carries through zero, so "
           "it is the differential crossing it sees, not the slow leg's middle (the period, the sum of the stages' "
           "differential delays, shows it); a single-ended delay taken on the falling leg alone would overstate "
           "the stage delay by that lag.", "",
           "**Measured against eqs. 7 and 9.** Compared, not required to match. The differences: (1) C_L in the "
           "equations is the bank only; each node also carries the next stage's input C and the cell's own output "
           f"C (plain {own[None] * 1e15:.1f} fF, SFB {min(own[u] for u in UNITS) * 1e15:.1f}-"
           f"{max(own[u] for u in UNITS) * 1e15:.1f} fF), which load the plain stage's slow node but the SFB's fast "
           "one, so at small C_L the plain stage is relatively slower than eq. 6 says; (2) the SFB core swings "
           f"V_SW_sfb_core = {s['V_SW_sfb_core'] * 1e3:.0f} mV on its longer load, not V_SW (its core term "
           f"{s['V_SW_sfb_core'] / s['V_SW']:.2f} x eq. 6's); (3) the 1.6 of eq. 5 is the paper's for V_SW = 200 mV "
           "with the follower turning off at once on a falling edge; (4) eq. 4's g_m6,s read as I_B / (n U_T) (the "
           "paper's 3.2 n_n U_T); a follower's source conductance is I_B / U_T, which would shrink the follower term "
           f"n times; (5) C_M is the AC C of the core node at one DC level. At {big * 1e15:g} fF and "
           f"{I_TOTALS[-1] * 1e9:g} nA the measured gamma_d is " +
           ", ".join(f"{'-' if meas[u] is None else f'{meas[u]:.2f}'} (gamma_I {_g(u)})" for u in UNITS) +
           "; eq. 7's large-C_L limit 1 / (alpha (1 + gamma_I)) gives " +
           ", ".join(f"{lim[u]:.2f}" for u in UNITS) + ". Eq. 6's two delays against the measured ones there: "
           + "; ".join(eq6_against(res, cm, n, u, I_TOTALS[-1], big) for u in (None,) + UNITS) + ".", ""]
    if still:
        def drift(u, i):
            rs = [r for (uu, ii, _), r in res.items() if (uu or 0) == u and ii == i and not r["oscillates"]]
            return (f"{cell_name(u or None)} at {i * 1e9:g} nA per stage (the bias fed "
                    f"{i_ref(i, u or None) * 1e12:.0f} pA; {len(rs)} of {len(C_LS)} banks): the ring's current per "
                    f"stage {min(r['I0'] for r in rs) * 1e9:.3g}-{max(r['I0'] for r in rs) * 1e9:.3g} nA at the start, "
                    f"{min(r['I'] for r in rs) * 1e9:.3g}-{max(r['I'] for r in rs) * 1e9:.3g} nA at the run's end")
        out += ["**Rings that stood still.** " + "; ".join(drift(u, i) for u, i in still) +
                ". The ring starts from the bench's DC operating point and its current then falls away from it "
                "while the legs rise together and the pairs lose their swing, whatever the bank. One such stage on "
                "the bias outside the ring, swept at DC, has a small-signal gain of about 2.5 at its balance (a "
                "throwaway check, not part of this flow), so the stage's DC gain is not what is short; which part "
                "leaves its operating point (the replica's loop at that reference current, or the ring) is not yet "
                "found. Rows of reports/not-yet-met.md.", ""]
    return out


def table(text, heading):
    """[{column: text}] of the report's table under `## heading`."""
    rows = [r for r in text.split(f"## {heading}\n", 1)[1].split("\n## ")[0].splitlines() if r.startswith("|")]
    head = [c.strip() for c in rows[0].strip()[1:-1].split("|")]
    return [dict(zip(head, [c.strip() for c in r.strip()[1:-1].split("|")])) for r in rows[2:]]


def reported_gammas(text):
    """{(units, I, C_L): gamma_d} of the report's gamma_d table."""
    by_g = {_g(u): u for u in UNITS}
    return {(by_g[r["gamma_I"]], float(r["I_total (nA)"] + "e-9"), float(r["C_L (fF)"] + "e-15")):
            None if r["gamma_d"] == STILL else float(r["gamma_d"]) for r in table(text, "gamma_d")}


def reported_delays(text):
    """{(cell, I, C_L): row} of the report's stage delay table."""
    return {(r["stage"], float(r["I_total (nA)"] + "e-9"), float(r["C_L (fF)"] + "e-15")): r
            for r in table(text, "Stage delay")}


# --- the plots

def _nan(x):
    return float("nan") if x is None else x


def _fig(res, key):
    """{(units, I): [figure or nan per C_L]} of the oscillating rings."""
    return {(u, i): [res[(u, i, c)][key] if res[(u, i, c)]["oscillates"] else float("nan") for c in C_LS]
            for u in (None,) + UNITS for i in I_TOTALS}


def plots(res, cm, n):
    """gamma_d against C_L with the eq. 7 and eq. 9 curves; the stage delay; E over its floor."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    out, cs = [], np.array(C_LS) * 1e15
    fine = np.geomspace(min(C_LS), max(C_LS), 60)
    fig, axes = plt.subplots(1, len(I_TOTALS), figsize=(11, 4), sharey=True)
    for ax, i in zip(axes, I_TOTALS):
        for k, u in enumerate(UNITS):
            ax.plot(cs, [_nan(gamma_d(res, u, i, c)) for c in C_LS], "o-", color=f"C{k}",
                    label=f"measured, gamma_I {_g(u)}")
            ax.plot(fine * 1e15, [eq7(gamma_i(u), cm[u] / c, n[(i, u)]) for c in fine], "--", color=f"C{k}", lw=0.8,
                    label=f"eq. 7, gamma_I {_g(u)}")
        u0 = UNITS[-1]
        ax.plot(fine * 1e15, [eq9(cm[u0] / c, n[(i, u0)]) for c in fine], "k:", label="eq. 9 (the best gamma_I)")
        ax.axhline(1, color="k", lw=0.5)
        ax.set_xscale("log")
        ax.set_xlabel("C_L per node (fF)")
        ax.set_title(f"{i * 1e9:g} nA per stage, {CORNER} {TEMP} C {VDD} V", fontsize=9)
        ax.grid(True, which="both", lw=0.3)
    axes[0].set_ylabel("gamma_d = t_d(plain) / t_d(SFB)")
    axes[-1].legend(fontsize=6)
    out.append(save_figure(fig, os.path.join(BUILD, "gamma_d.png")))
    plt.close(fig)
    t_d = _fig(res, "t_d")
    energy = {key: [e / pdp.floor(c) for e, c in zip(v, C_LS)] for key, v in _fig(res, "E").items()}
    for name, data, label, scale in (("stage_delay", t_d, "stage delay t_d = T / 16 (ns)", 1e9),
                                     ("energy", energy, "E / (ln2 VDD V_SW C_L)", 1)):
        fig, ax = plt.subplots(figsize=(6, 4.2))
        for (u, i), v in data.items():
            k = ((None,) + UNITS).index(u)
            ax.plot(cs, np.array(v) * scale, "o-" if i == I_TOTALS[-1] else "s--", color=f"C{k}",
                    label=f"{cell_name(u)} {i * 1e9:g} nA")
        if name == "energy":
            ax.axhline(1, color="k", lw=0.5)
        ax.set_xscale("log")
        ax.set_yscale("log")
        ax.set_xlabel("C_L per node (fF)")
        ax.set_ylabel(label)
        ax.set_title(f"{STAGES}-stage ring, {CORNER} {TEMP} C {VDD} V", fontsize=9)
        ax.grid(True, which="both", lw=0.3)
        ax.legend(fontsize=6)
        out.append(save_figure(fig, os.path.join(BUILD, f"{name}.png")))
        plt.close(fig)
    return out


def main(argv=None):
    a = jobs_parser(__doc__).parse_args(argv)
    t_start = time.time()
    res, cm, own, n = run(a.jobs)
    gam = {(u, i, c): gamma_d(res, u, i, c) for i in I_TOTALS for u in UNITS for c in C_LS}
    seconds = time.time() - t_start
    text = report(res, cm, own, n, seconds=seconds)
    write_atomic(REPORT, text)
    not_yet_met.replace(PREFIX, misses(gam))
    figs = plots(res, cm, n)
    print(text)
    print(f"wrote {REPORT}, the {PREFIX!r} rows of {not_yet_met.PATH}, {len(figs)} plots in "
          f"{os.path.relpath(BUILD, ROOT)}/ (wall time {time.time() - t_start:.0f} s, --jobs {a.jobs})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
