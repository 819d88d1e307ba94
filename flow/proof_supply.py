"""Supply current beside the kit's CMOS (issue 14, its supply-current half): the peak-to-peak VDD
current and the largest di/dt of the extracted STSCL buffer, MUX2 and latch (plain and with SFB
outputs), each beside the nearest sg13g2_stdcell cell switching at the same rate.

  python -m flow.proof_supply [--jobs N]      (make proof-supply)
      -> reports/proof-supply.md (its routed block's section, written by flow/block_supply.py, kept as it is),
         build/proof_supply/<cell>.png (the two currents on one time axis, log current)

Bench (one ngspice deck per point, tt 27 C):
- ours: the extracted cell on the extracted stscl_bias fed I_SS, VREF = VDD - V_SW (flow.pdp's bench),
  at VDD 0.7 and 1.2 V; the kit's: its own netlist (libs.ref/sg13g2_stdcell/spice, read where it lies:
  a schematic netlist, no wiring C) at 1.2 V;
- every supply its own source: the cell's VDD pin (vdut), the bias cell with its reference current
  (vbias), VREF (vref). The figures are vdut's current; the bias cell's moves a little as the cell
  switches (through VBN / VBP): its figures, and those of the two on one VDD, are reported beside;
- inputs: ideal sources, so the charge of the input capacitance comes from them, not from vdut (their
  peak is reported beside, as what the stimulus brings). STSCL pins between VDD - V_SW and VDD, the
  complement pin mirrored; CMOS pins 0 / VDD. Each edge a raised cosine (its slope continuous: a
  linear ramp's corner steps the current of every capacitance on the pin, a di/dt that only grows as
  the step shrinks): ours OURS.edge long, fast against the cell (the worst for it); the kit's
  KIT.edge, about its own output edge on C_L (the measured one is in the report);
- the same pattern on both (STIMULI): buffer A toggles; MUX2 S toggles with A = 0, B = 1 (kit: A0, A1),
  so that Z follows S; latch CK toggles and D at half the rate, its edges while CK is low, so that Q
  changes on each rising CK. PERIOD = 1 / RATE; every output reaches full swing before each input
  edge (checked: ours |Z - Z_N| at least (1 - SWING_TOL) V_SW; the kit's within FULL of its rail);
- C_L on every output (ours: both legs).

Time step. Ours: its fast parts come only after an input edge, so a dummy PWL source (vgrid, 0 V on a
resistor) has a vertex every OURS.fine from each edge's start through OURS.window (every vertex is a
breakpoint of ngspice's step control, so no step inside a window is longer); between windows ngspice
steps by at most OURS.coarse. The kit's: every step at most KIT.fine, its stimulus at KIT_FAST_PERIOD
(it has settled within KIT.window of each edge: the same edges as at RATE, the gaps shorter; a run at
RATE at 1 ps is 8 million points, 7 min and half a GB of table for one buffer). Not the breakpoint grid:
ngspice restarts its integration at each breakpoint and a uA current jitters there (sg13g2_dlhq_1's
di/dt moved 19 % when that grid's step was quartered). Converged: the figures again with every step
divided by REFINE, within CONVERGED (the claim: the kit cells' di/dt).

Figures over the last stimulus cycle (after SETTLE_CYCLES), of I = vdut's current: I_pp = max - min over
the simulated points; di/dt = the largest |difference| of I resampled on the fine grid (inside the
windows; ours: on the coarse grid between them), over that step. The stimulus' part is separated in time
for ours: an input edge couples into vdut only while it moves (through the cell's C from the input to
VDD and to nodes the loads hang on), and the cell's own current moves only as fast as its outputs, tens
of ns and more on nA (V_SW C_L / I_SS); "own" is I outside the input edges (each edge plus COUPLED_AFTER),
"whole" all of it. In the kit cell the two overlap in time (it switches during its input's edge): its
figures are whole.
"""
import hashlib
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed

import numpy as np

from flow.extraction import extracted_netlist
from flow.pvt import canonical
from flow.runner import jobs_parser, save_figure, write_atomic
from sizing.converters import FULL, kit_spice
from sizing.replica_bias import SWING_TOL, sizing
from stscl import cell_registry, spec
from verify import subckt
from verify.ngspice_deck import run as ngspice

ROOT = cell_registry.ROOT
BUILD = os.path.join(ROOT, "build", "proof_supply")
REPORT = os.path.join(ROOT, "reports", "proof-supply.md")
SOURCES = ("flow/proof_supply.py",)

PAIRS = (("stscl_buf", "sg13g2_buf_1"), ("stscl_buf_sfb1", "sg13g2_buf_1"),
         ("stscl_mux2", "sg13g2_mux2_1"), ("stscl_mux2_sfb1", "sg13g2_mux2_1"),
         ("stscl_dlatch", "sg13g2_dlhq_1"), ("stscl_dlatch_sfb1", "sg13g2_dlhq_1"))
CORNER, TEMP = "tt", 27
VDDS = (0.7, 1.2)               # ours
KIT_VDD = 1.2                   # the kit's core supply
RATE = 250e3                    # Hz: 10 nA into 10 fF reaches full swing here (not at 1 MHz)
PERIOD = 1 / RATE
C_L = 10e-15                    # on every output (each leg of ours)
SETTLE_CYCLES = 1               # stimulus cycles run before the one measured
OFFSET = 0.1                    # the measured cycle starts this many periods after a cycle's start
SAMPLE_BEFORE = 5e-9            # the output sampled this long before each input edge (full swing)


class Family:
    """How one family of cells is driven: its STSCL / CMOS input edge, the step inside the windows
    after each edge and between them."""
    def __init__(self, edge, fine, window, coarse):
        self.edge, self.fine, self.window, self.coarse = edge, fine, window, coarse


OURS = Family(edge=1e-9, fine=10e-12, window=10e-9, coarse=2e-9)
KIT = Family(edge=100e-12, fine=1e-12, window=1e-9, coarse=2e-9)
# the kit cell's runs: its stimulus at this period, every step at most KIT.fine (a run at RATE at 1 ps
# is 8 million points: 7 min and half a GB of table for one buffer). It has settled (checked: QUIET)
# within KIT.window of each edge, so its edges are those at RATE; the gaps between them only shorter
KIT_FAST_PERIOD = 10e-9
KIT_SAMPLE_BEFORE = 0.5e-9      # the kit's output sampled this long before each edge (full swing)
# ngspice's relative tolerance 100x tighter than its default (1e-3): at the default the kit buffer's
# di/dt moved 1.3 % when the step was quartered (1 -> 0.25 ps, its edges then on the breakpoint grid
# of ours), at 1e-5 0.3 %
TOLERANCES = "reltol=1e-5"
COUPLED_AFTER = 4e-9            # ours: what an edge couples in is over this long after it ends
# the separation shown: one of ours again with its input edges SLOW_FACTOR times longer (what an edge
# couples in falls with its slope; the cell's own current should not move)
SLOW_FACTOR = 10
SLOW_POINT = ("stscl_buf", 0.7)
SLOW = Family(edge=SLOW_FACTOR * OURS.edge, fine=OURS.fine, window=OURS.window + (SLOW_FACTOR - 1) * OURS.edge,
              coarse=OURS.coarse)
QUIET = spec.number("limits", "supply_quiet")     # the specification's: the kit cell has settled by its window's end: |I| below QUIET x its peak
REFINE = 4                      # the convergence run: every step / REFINE
CONVERGED = spec.number("limits", "supply_converged")     # the specification's: a figure moves by at most this when the steps are quartered
TIMEOUT = 1800
# the routed block's section of the report: written by flow/block_supply.py (make block-supply), kept as it is
# when this flow rewrites the rest
BLOCK_HEADING = "## The routed block's VDD: STSCL part against CMOS part"

# stimulus per family, in periods: our pin -> (the kit's pin, waveform); a waveform is
# ("toggle", first rise, period) (high for half its period) or ("hold", level)
STIMULI = {
    "buf": {"A": ("A", ("toggle", 0.25, 1))},
    "mux2": {"S": ("S", ("toggle", 0.25, 1)), "A": ("A0", ("hold", 0)), "B": ("A1", ("hold", 1))},
    "dlatch": {"CK": ("GATE", ("toggle", 0.25, 1)), "D": ("D", ("toggle", 1.0, 2))},
}
KIT_OUT = {"buf": "X", "mux2": "X", "dlatch": "Q"}
OUR_OUTS = ("Z", "Z_N", "Q", "Q_N")


def family(cell):
    for f in STIMULI:
        if cell.startswith(f"stscl_{f}") or cell.startswith(f"sg13g2_{f}") or \
                (f == "dlatch" and cell.startswith("sg13g2_dlhq")):
            return f
    raise ValueError(f"{cell}: no stimulus for its family")


def cycle(fam):
    """The stimulus' repeat, in periods."""
    return max(w[2] for _, w in STIMULI[fam].values() if w[0] == "toggle")


def span(fam, period=PERIOD):
    """(t0, t1): the measured cycle; the run ends at t1."""
    c = cycle(fam) * period
    t0 = SETTLE_CYCLES * c + OFFSET * period
    return t0, t0 + c


def edge_times(wave, t_end, period=PERIOD):
    """[(start, rising)] of a waveform's edges before t_end."""
    if wave[0] == "hold":
        return []
    _, first, per = wave
    out, k = [], 0
    while True:
        t = (first + k * per / 2) * period
        if t >= t_end:
            return out
        out.append((t, k % 2 == 0))
        k += 1


def all_edges(fam, period=PERIOD):
    t_end = span(fam, period)[1]
    return sorted(t for _, w in STIMULI[fam].values() for t, _ in edge_times(w, t_end, period))


def level_expr(wave, lo, hi, edge, t_end, period=PERIOD):
    """An input's level as an expression of `time` for a B source: its level between edges, each edge
    a raised cosine over `edge` (its slope continuous, so that the current of a C on the pin is too)."""
    if wave[0] == "hold":
        return f"{hi if wave[1] else lo:.6f}"
    terms = [f"{lo:.6f}"]
    for t_e, rising in edge_times(wave, t_end, period):
        x = f"(time-{t_e:.9e})/{edge:.6e}"
        step = f"({x}<=0 ? 0 : ({x}>=1 ? 1 : 0.5-0.5*cos(pi*{x})))"
        amp = (hi - lo) * (1 if rising else -1)
        terms.append(f"{'+' if amp >= 0 else '-'} {abs(amp):.6f}*{step}")
    return " ".join(terms)


GRID_SNAP = 4                   # vgrid's vertex times on 1/GRID_SNAP of the step: coinciding windows share them


def grid_source(edges, steps, t_end, refine=1):
    """A PWL source on a resistor, 0 V throughout, with a vertex every steps.fine / refine from each edge
    through steps.window: every vertex is a breakpoint of ngspice's step control, so that no step inside
    a window is longer."""
    return window_grid([(e, e + steps.window) for e in edges], steps.fine / refine, t_end)


def window_grid(windows, fine, t_end):
    """grid_source over windows [(start, end)] of any length, a vertex every `fine` from each start."""
    times = sorted({round((a + k * fine) / fine * GRID_SNAP) for a, b in windows
                    for k in range(int(round((b - a) / fine)) + 1) if a + k * fine < t_end})
    pts = [f"{t * fine / GRID_SNAP:.9e} 0" for t in times]
    lines = [" ".join(pts[k:k + 100]) for k in range(0, len(pts), 100)]
    return ["vgrid grid 0 pwl(0 0 " + "\n+ ".join(lines) + ")", "rgrid grid 0 1"]


def input_source(name, node, wave, lo, hi, edge, t_end, period=PERIOD):
    """A B source behind a 0 V source named `name` (its current: what the input draws)."""
    return [f"b{name} {node}_src 0 v={level_expr(wave, lo, hi, edge, t_end, period)}", f"{name} {node}_src {node} 0"]


def _control(coarse, t_end, vectors, table):
    return [".control", "set wr_singlescale", "set wr_vecnames", f"tran {coarse:.6g} {t_end:.9g} 0 {coarse:.6g}",
            f"wrdata {table} {' '.join(vectors)}", ".endc", ".end", ""]


def ours_deck(cell, vdd, refine=1, steps=OURS):
    """Our extracted cell on the extracted bias, its VDD pin on its own source vdut."""
    s = sizing()
    v_sw, i_ss = s["V_SW"], s["I_SS"]
    fam = family(cell)
    text = open(extracted_netlist(cell)).read()
    ports = subckt.ports(text, cell)
    nodes = {p: p.lower() for p in ports}
    nodes.update(VDD="vdut", VSS="0", VBN="vbn", VBP="vbp")
    hi, lo = vdd, vdd - v_sw
    t_end = span(fam)[1]
    d = [f"* supply current: {cell} {CORNER} {TEMP} C {vdd} V", f".lib cornerMOSlv.lib mos_{CORNER}",
         f".include {extracted_netlist('stscl_bias')}", text, f".option temp={TEMP} {TOLERANCES}",
         f"vdut vdut 0 {vdd}", f"vbias vbias 0 {vdd}", f"iref vbias vbn {i_ss}",
         f"vref vref 0 {lo:.6f}", "XBIAS vbn vbp vref vbias 0 stscl_bias"]
    srcs = []
    for pin, (_, wave) in STIMULI[fam].items():
        d += input_source(f"v_{pin.lower()}", nodes[pin], wave, lo, hi, steps.edge, t_end)
        d += input_source(f"v_{pin.lower()}_n", nodes[pin + "_N"], wave, hi, lo, steps.edge, t_end)
        srcs += [f"v_{pin.lower()}", f"v_{pin.lower()}_n"]
    d += grid_source(all_edges(fam), steps, t_end, refine)
    d.append(f"XDUT {' '.join(nodes[p] for p in ports)} {cell}")
    outs = [p for p in ports if p in OUR_OUTS]
    d += [f"cl_{p.lower()} {nodes[p]} 0 {C_L:.6g}" for p in outs]
    vecs = ["i(vdut)", "i(vbias)"] + [f"i({x})" for x in srcs] + [f"v({nodes[p]})" for p in outs]
    return "\n".join(d + _control(steps.coarse / refine, t_end, vecs, "wave.txt"))


def kit_deck(kit, refine=1, vdd=KIT_VDD):
    """The kit's cell from its own netlist, its VDD pin on its own source vdut; the stimulus at
    KIT_FAST_PERIOD, every step at most KIT.fine / refine (no breakpoints inside the edges)."""
    fam = family(kit)
    t_end = span(fam, KIT_FAST_PERIOD)[1]
    d = [f"* supply current: {kit} {CORNER} {TEMP} C {vdd} V", f".lib cornerMOSlv.lib mos_{CORNER}",
         f".include {kit_spice()}", f".option temp={TEMP} {TOLERANCES}", f"vdut vdut 0 {vdd}"]
    srcs = []
    for _, (kpin, wave) in STIMULI[fam].items():
        d += input_source(f"v_{kpin.lower()}", kpin.lower(), wave, 0, vdd, KIT.edge, t_end, KIT_FAST_PERIOD)
        srcs.append(f"v_{kpin.lower()}")
    out = KIT_OUT[fam].lower()
    pins = subckt.ports(open(kit_spice()).read(), kit)
    conn = {p: p.lower() for p in pins}
    conn.update(VDD="vdut", VSS="0")
    d += [f"XDUT {' '.join(conn[p] for p in pins)} {kit}", f"cl_{out} {out} 0 {C_L:.6g}"]
    vecs = ["i(vdut)"] + [f"i({x})" for x in srcs] + [f"v({out})"]
    return "\n".join(d + _control(KIT.fine / refine, t_end, vecs, "wave.txt"))


def kit_rate_deck(kit, vdd=KIT_VDD):
    """The kit cell at RATE: a vertex of vgrid every KIT.fine through KIT.window after each edge, at
    most KIT.coarse between (its mean current, the plotted waveform, and its I_pp at RATE)."""
    fam = family(kit)
    t_end = span(fam)[1]
    d = [f"* supply current at the rate: {kit} {CORNER} {TEMP} C {vdd} V", f".lib cornerMOSlv.lib mos_{CORNER}",
         f".include {kit_spice()}", f".option temp={TEMP} {TOLERANCES}", f"vdut vdut 0 {vdd}"]
    for _, (kpin, wave) in STIMULI[fam].items():
        d += input_source(f"v_{kpin.lower()}", kpin.lower(), wave, 0, vdd, KIT.edge, t_end)
    d += grid_source(all_edges(fam), KIT, t_end)
    out = KIT_OUT[fam].lower()
    pins = subckt.ports(open(kit_spice()).read(), kit)
    conn = {p: p.lower() for p in pins}
    conn.update(VDD="vdut", VSS="0")
    d += [f"XDUT {' '.join(conn[p] for p in pins)} {kit}", f"cl_{out} {out} 0 {C_L:.6g}"]
    return "\n".join(d + _control(KIT.coarse, t_end, ["i(vdut)", f"v({out})"], "wave.txt"))


def read_table(path):
    """A wrdata table (wr_singlescale, wr_vecnames) as {vector: array}."""
    with open(path) as f:
        head = f.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    return {h: data[:, k] for k, h in enumerate(head)}


def _grid(t0, t1, step):
    n = max(1, int(math.ceil((t1 - t0) / step - 1e-9)))
    return np.linspace(t0, t1, n + 1)


def didt(t, i, windows, t0, t1, fine, coarse):
    """The largest |dI/dt|: I resampled every `fine` inside windows [(a, b)] and every `coarse`
    between them (within [t0, t1])."""
    best, cur = 0.0, t0
    for a, b in sorted(windows):
        a, b = max(a, t0), min(b, t1)
        if b <= a:
            continue
        for lo, hi, h in ((cur, a, coarse), (a, b, fine)):
            if hi - lo > 0:
                g = _grid(lo, hi, h)
                best = max(best, float(np.max(np.abs(np.diff(np.interp(g, t, i)) / np.diff(g)))))
        cur = b
    if t1 > cur:
        g = _grid(cur, t1, coarse)
        best = max(best, float(np.max(np.abs(np.diff(np.interp(g, t, i)) / np.diff(g)))))
    return best


def figures(t, i, t0, t1, windows, fine, coarse):
    """{pp, didt, mean, peak} of I(t) over [t0, t1]."""
    m = (t >= t0) & (t <= t1)
    return {"pp": float(i[m].max() - i[m].min()), "didt": didt(t, i, windows, t0, t1, fine, coarse),
            "mean": float(np.trapezoid(i[m], t[m]) / (t[m][-1] - t[m][0])), "peak": float(np.max(np.abs(i[m])))}


def outside(t, i, windows, t0, t1):
    """(t, i) with the points inside any window dropped, the windows' ends interpolated in: I between
    windows only, each gap joined by a straight line (so that its di/dt is no larger than the gap's)."""
    keep = (t >= t0) & (t <= t1)
    for a, b in windows:
        keep &= ~((t > a) & (t < b))
    ends = np.array(sorted({x for a, b in windows for x in (a, b) if t0 <= x <= t1}))
    tt = np.concatenate([t[keep], ends])
    ii = np.concatenate([i[keep], np.interp(ends, t, i)])
    order = np.argsort(tt, kind="stable")
    return tt[order], ii[order]


def crossing(t, x, level):
    """The first time x rises through level (linear between points)."""
    k = int(np.argmax(x >= level))
    if k == 0:
        return float(t[0])
    return float(t[k - 1] + (level - x[k - 1]) * (t[k] - t[k - 1]) / (x[k] - x[k - 1]))


def measure_ours(cell, vdd, refine=1, run_dir=None, steps=OURS):
    """Our cell at one supply: {whole, own, with_bias (figures of I, of I outside the edges, of I and
    the bias cell's on one VDD), coupled_pp / coupled_didt (the largest inside an edge), bias_pp,
    bias_didt, bias_mean, stim_peak, swing_min, t, i}."""
    fam = family(cell)
    run_dir = run_dir or os.path.join(BUILD, cell, f"{vdd:g}V_r{refine}")
    ngspice(ours_deck(cell, vdd, refine, steps), run_dir, cell, timeout=TIMEOUT)
    w = read_table(os.path.join(run_dir, "wave.txt"))
    t, i = w["time"], -w["i(vdut)"]
    t0, t1 = span(fam)
    fine, coarse = steps.fine / refine, steps.coarse / refine
    edges = all_edges(fam)
    windows = [(e, e + steps.window) for e in edges]
    coupled = [(e, e + steps.edge + COUPLED_AFTER) for e in edges]
    whole = figures(t, i, t0, t1, windows, fine, coarse)
    to, io = outside(t, i, coupled, t0, t1)
    own_windows = [(b, e + steps.window) for e, (_, b) in zip(edges, coupled)]
    own = figures(to, io, t0, t1, own_windows, fine, coarse)
    inside = [figures(t, i, a, b, [(a, b)], fine, coarse) for a, b in coupled if t0 <= a < t1]
    outs = [k for k in w if k.startswith("v(")]
    swings = [abs(np.interp(e - SAMPLE_BEFORE, t, w[outs[0]]) - np.interp(e - SAMPLE_BEFORE, t, w[outs[1]]))
              for e in edges if t0 <= e < t1]
    stim = max(float(np.max(np.abs(w[k][(t >= t0) & (t <= t1)]))) for k in w if k.startswith("i(v_"))
    bias = figures(t, -w["i(vbias)"], t0, t1, windows, fine, coarse)
    both = figures(t, i - w["i(vbias)"], t0, t1, windows, fine, coarse)
    return {"whole": whole, "own": own, "with_bias": both, "bias_didt": bias["didt"], "coupled_pp": max(x["pp"] for x in inside),
            "coupled_didt": max(x["didt"] for x in inside), "bias_pp": bias["pp"], "bias_mean": bias["mean"],
            "stim_peak": stim, "swing_min": float(min(swings)), "t": t, "i": i}


def measure_kit(kit, refine=1, run_dir=None, vdd=KIT_VDD):
    """The kit cell, its stimulus at KIT_FAST_PERIOD: {whole (figures), quiet (its |I| at each window's
    end over its peak, the largest), out_edge (its output's 10-90 % time, the longest), rail_miss (its
    output's largest distance from a rail before an edge, over VDD), stim_peak}; refine 1 also runs it
    at RATE (kit_rate_deck): mean_rate, pp_rate and its waveform t, i."""
    fam = family(kit)
    run_dir = run_dir or os.path.join(BUILD, kit, f"r{refine}")
    ngspice(kit_deck(kit, refine, vdd), run_dir, kit, timeout=TIMEOUT)
    w = read_table(os.path.join(run_dir, "wave.txt"))
    t, i = w["time"], -w["i(vdut)"]
    t0, t1 = span(fam, KIT_FAST_PERIOD)
    fine = KIT.fine / refine
    edges = [e for e in all_edges(fam, KIT_FAST_PERIOD) if t0 <= e < t1]
    windows = [(e, e + KIT.window) for e in edges]
    whole = figures(t, i, t0, t1, [(t0, t1)], fine, fine)
    out = w[f"v({KIT_OUT[fam].lower()})"]
    quiet = max(abs(np.interp(b, t, i)) for a, b in windows) / whole["peak"]
    before = [e - KIT_SAMPLE_BEFORE for e in edges]
    rail = max(min(abs(np.interp(x, t, out)), abs(vdd - np.interp(x, t, out))) for x in before) / vdd
    slews = []
    for a, b in windows:
        m = (t >= a) & (t <= b)
        tt, vv = t[m], out[m]
        if abs(vv[-1] - vv[0]) < vdd / 2:
            continue                        # the output did not switch on this edge
        lo, hi = 0.1 * vdd, 0.9 * vdd
        rising = vv[-1] > vv[0]
        x = vv if rising else -vv
        c1, c2 = (lo, hi) if rising else (-hi, -lo)
        slews.append(crossing(tt, x, c2) - crossing(tt, x, c1))
    stim = max(float(np.max(np.abs(w[k][(t >= t0) & (t <= t1)]))) for k in w if k.startswith("i(v_"))
    res = {"whole": whole, "quiet": float(quiet), "rail_miss": float(rail), "out_edge": float(max(slews)),
           "stim_peak": stim}
    if refine == 1:                         # at RATE: the mean, I_pp there and the waveform
        rate_dir = os.path.join(os.path.dirname(run_dir), os.path.basename(run_dir) + "_rate")
        ngspice(kit_rate_deck(kit, vdd), rate_dir, kit, timeout=TIMEOUT)
        w = read_table(os.path.join(rate_dir, "wave.txt"))
        t, i = w["time"], -w["i(vdut)"]
        r0, r1 = span(fam)
        at_rate = figures(t, i, r0, r1, [(e, e + KIT.window) for e in all_edges(fam)], KIT.fine, KIT.coarse)
        res.update(mean_rate=at_rate["mean"], pp_rate=at_rate["pp"], t=t, i=i)
    return res



# --- the study

def tasks():
    """[(kind, name, vdd, refine)]: every cell of ours at each supply and each kit cell, each at the
    step and at the step / REFINE; the slowest first."""
    ours = [("ours", c, v, r) for c, _ in PAIRS for v in VDDS for r in (REFINE, 1)]
    kits = [("kit", k, KIT_VDD, r) for k in dict.fromkeys(k for _, k in PAIRS) for r in (REFINE, 1)]
    return sorted(ours, key=lambda x: (-x[3], -cycle(family(x[1])))) + [("slow", *SLOW_POINT, "slow")] + kits


def _one(task):
    kind, name, vdd, refine = task
    if kind == "slow":
        return measure_ours(name, vdd, 1, os.path.join(BUILD, name, f"{vdd:g}V_slow"), SLOW)
    return measure_ours(name, vdd, refine) if kind == "ours" else measure_kit(name, refine, vdd=vdd)


def run(jobs, progress=True):
    """{(name, vdd, refine): measure_ours / measure_kit's result}."""
    for c in [c for c, _ in PAIRS] + ["stscl_bias"]:
        extracted_netlist(c)
    todo = tasks()
    t_start, res = time.time(), {}
    if progress:
        print(f"proof-supply: {len(todo)} runs, {jobs} ngspice at a time", flush=True)
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        futs = {ex.submit(_one, t): t for t in todo}
        for k, f in enumerate(as_completed(futs), 1):
            kind, name, vdd, refine = futs[f]
            res[(name, vdd, refine)] = f.result()
            if progress:
                what = f"input edges x {SLOW_FACTOR}" if refine == "slow" else f"step / {refine}"
                print(f"[{k}/{len(todo)}] {name} {vdd:g} V, {what}: "
                      f"I_pp {res[(name, vdd, refine)]['whole']['pp']:.4g} A  "
                      f"({time.time() - t_start:.0f} s)", flush=True)
    return res


def change(a, b):
    """Relative change of a figure from the step (a) to the step / REFINE (b)."""
    return abs(b - a) / abs(b)


def converged(a, b):
    return change(a, b) <= CONVERGED


def failures(res):
    """What makes the study invalid (not a figure missed): an output short of full swing, a kit
    cell not settled by its window's end, a figure not converged."""
    s = sizing()
    bad = []
    for (name, vdd, refine), r in res.items():
        if refine != 1:
            continue
        if name.startswith("stscl_") and r["swing_min"] < (1 - SWING_TOL) * s["V_SW"]:
            bad.append(f"{name} {vdd:g} V: |Z - Z_N| {r['swing_min'] * 1e3:.0f} mV before an edge, short of "
                       f"(1 - {SWING_TOL}) V_SW")
        if name.startswith("sg13g2_"):
            if r["rail_miss"] > FULL:
                bad.append(f"{name}: output {r['rail_miss']:.2f} VDD from its rail before an edge")
            if r["quiet"] > QUIET:
                bad.append(f"{name}: |I| at a window's end {r['quiet']:.2g} of its peak (not settled)")
        fine = res[(name, vdd, REFINE)]
        for part in ("whole", "own") if "own" in r else ("whole",):
            for fig in ("pp", "didt"):
                if not converged(r[part][fig], fine[part][fig]):
                    bad.append(f"{name} {vdd:g} V: {part} {fig} moves {change(r[part][fig], fine[part][fig]):.1%} "
                               f"when the step is quartered")
    return bad


# --- what the report is made from

def bench_text():
    """Every parameter of the bench (a change makes the report stale)."""
    return repr(dict(pairs=PAIRS, corner=CORNER, temp=TEMP, vdds=VDDS, kit_vdd=KIT_VDD, rate=RATE, c_l=C_L,
                     settle=SETTLE_CYCLES, offset=OFFSET, sample=SAMPLE_BEFORE, ours=vars(OURS), kit=vars(KIT),
                     kit_period=KIT_FAST_PERIOD, kit_sample=KIT_SAMPLE_BEFORE,
                     tol=TOLERANCES, coupled=COUPLED_AFTER, slow=(SLOW_POINT, vars(SLOW)), quiet=QUIET, refine=REFINE, converged=CONVERGED,
                     stimuli=STIMULI, sizing=sizing()))


def input_files():
    """[(label, path)]: our extracted netlists and the bias's, the kit's netlist, sizing.json, this
    module. The label, not the path, goes into the hash (the kit lies outside the repository)."""
    out = [(os.path.relpath(extracted_netlist(c), ROOT), extracted_netlist(c))
           for c in [c for c, _ in PAIRS] + ["stscl_bias"]]
    out.append(("$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice", kit_spice()))
    out.append(("sizing/sizing.json", os.path.join(ROOT, "sizing", "sizing.json")))
    return out + [(src, os.path.join(ROOT, src)) for src in SOURCES]


def inputs_hash(files=None, bench=None):
    """sha256 over the inputs (label and canonical content: flow.pvt.canonical, since Magic numbers and
    orders the same elements differently from checkout to checkout) and the bench."""
    h = hashlib.sha256()
    for label, path in files or input_files():
        h.update(label.encode() + b"\0")
        h.update(canonical(path) + b"\0")
    h.update((bench if bench is not None else bench_text()).encode())
    return h.hexdigest()


HASH_LINE = "Inputs (sha256 of the extracted netlists, the kit's netlist, sizing.json, flow/proof_supply.py and the bench): "


def recorded_hash(text):
    m = re.search(re.escape(HASH_LINE) + r"`([0-9a-f]{64})`", text)
    return m.group(1) if m else None


# --- the report

def _e(x):
    """A number in 4 significant digits."""
    return f"{x:.4g}"


def _ratio(a, b):
    return f"{a / b:.3g}"


def report(res, digest=None, existing=None):
    """The report; its routed block's section is kept from existing (the report as it stands)."""
    s = sizing()
    lines = ["# Supply current beside the kit's CMOS", "",
             "Written by `python -m flow.proof_supply` (`make proof-supply`; the bench is its docstring). "
             f"{HASH_LINE}`{digest or inputs_hash()}`", "",
             f"Each extracted STSCL cell on the extracted stscl_bias fed I_SS = {s['I_SS'] * 1e9:g} nA "
             f"(V_SW = {s['V_SW'] * 1e3:.0f} mV) at VDD {' and '.join(f'{v:g}' for v in VDDS)} V, beside the nearest "
             f"sg13g2_stdcell cell (its own netlist, a schematic one: no wiring C) at {KIT_VDD:g} V, {CORNER} "
             f"{TEMP} C, the same stimulus at {RATE / 1e3:g} kHz (period {PERIOD * 1e6:g} us: buffer A, MUX2 S with "
             "A = 0 and B = 1, latch CK with D at half the rate and changing while CK is low), "
             f"{C_L * 1e15:g} fF on every output (each leg of ours). Every output reaches full swing before each "
             "input edge (checked). I is the current of the cell's own VDD source; its inputs are ideal sources, "
             "so their charge is not in I (their peak is beside). The bias cell has a source of its own; its "
             "current moves a little as the cell switches (through VBN / VBP): its I_pp and di/dt, and those of "
             "cell and bias on one VDD, are in the table of ours.", "",
             f"Input edges are raised cosines: ours {OURS.edge * 1e9:g} ns (fast against the cell, the worst for "
             f"it), the kit's {KIT.edge * 1e12:g} ps (its own output edge on {C_L * 1e15:g} fF is in the kit table). "
             f"Time step, ours: {OURS.fine * 1e12:g} ps for {OURS.window * 1e9:g} ns after each input edge (a "
             f"breakpoint every step), at most {OURS.coarse * 1e9:g} ns between. The kit cell: at most "
             f"{KIT.fine * 1e12:g} ps throughout, its stimulus at a period of {KIT_FAST_PERIOD * 1e9:g} ns: it has "
             f"settled {KIT.window * 1e9:g} ns after each edge (I there / peak below), so these are its edges at "
             f"{RATE / 1e3:g} kHz, the gaps between them shorter; its mean current, its I_pp at {RATE / 1e3:g} kHz "
             f"and the plotted waveform come from a run at {RATE / 1e3:g} kHz (a breakpoint every "
             f"{KIT.fine * 1e12:g} ps for {KIT.window * 1e9:g} ns after each edge, as ours). (Its edges on a grid of "
             "breakpoints, as ours, moved sg13g2_dlhq_1's di/dt by 19 % when the step was quartered: ngspice "
             "restarts its integration at every breakpoint, and a uA current jitters there.) "
             f"ngspice {TOLERANCES}. I_pp = max - min of I over one stimulus "
             "cycle; di/dt = the largest slope of I on that grid. Ours, \"own\": I outside each input edge and "
             f"{COUPLED_AFTER * 1e9:g} ns after it (what the edge couples in flows while it moves; the cell's own "
             "current moves as fast as its outputs, V_SW C / I_SS); \"whole\": all of I. The kit cell switches "
             "during its input's edge: its figures are whole.", "",
             "## Ratios: the kit cell at 1.2 V over ours", "",
             "| ours | kit | " + " | ".join(f"I_pp {v:g} V" for v in VDDS) + " | " +
             " | ".join(f"di/dt {v:g} V" for v in VDDS) + " | " + " | ".join(f"I_pp own {v:g} V" for v in VDDS) +
             " | " + " | ".join(f"di/dt own {v:g} V" for v in VDDS) + " |", "|---|---|" + "---|" * (4 * len(VDDS))]
    for ours, kit in PAIRS:
        k = res[(kit, KIT_VDD, 1)]["whole"]
        cols = [_ratio(k[f], res[(ours, v, 1)][part][f]) for part, f in
                (("whole", "pp"), ("whole", "didt"), ("own", "pp"), ("own", "didt")) for v in VDDS]
        lines.append(f"| {ours} | {kit} | " + " | ".join(cols) + " |")
    lines += ["", "## Ours", "",
              "| cell | VDD (V) | I mean (nA) | I_pp (nA) | di/dt (A/s) | I_pp own (nA) | di/dt own (A/s) | "
              "I_pp in an edge (nA) | inputs' peak (nA) | bias I_pp (nA) | bias di/dt (A/s) | I_pp cell + bias (nA) | "
              "di/dt cell + bias (A/s) | swing before an edge, min (mV) |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for ours, _ in PAIRS:
        for v in VDDS:
            r = res[(ours, v, 1)]
            lines.append(f"| {ours} | {v:g} | {_e(r['whole']['mean'] * 1e9)} | {_e(r['whole']['pp'] * 1e9)} | "
                         f"{_e(r['whole']['didt'])} | {_e(r['own']['pp'] * 1e9)} | {_e(r['own']['didt'])} | "
                         f"{_e(r['coupled_pp'] * 1e9)} | {_e(r['stim_peak'] * 1e9)} | {_e(r['bias_pp'] * 1e9)} | "
                         f"{_e(r['bias_didt'])} | {_e(r['with_bias']['pp'] * 1e9)} | {_e(r['with_bias']['didt'])} | "
                         f"{r['swing_min'] * 1e3:.0f} |")
    lines += ["", "## The kit's", "",
              f"| cell | VDD (V) | I mean (nA) | I_pp (uA) | di/dt (A/s) | I_pp, run at {RATE / 1e3:g} kHz (uA) | "
              "inputs' peak (uA) | output 10-90 % (ps) | I at a window's end / peak | "
              "output from its rail before an edge (/ VDD) |", "|---|---|---|---|---|---|---|---|---|---|"]
    for kit in dict.fromkeys(k for _, k in PAIRS):
        r = res[(kit, KIT_VDD, 1)]
        lines.append(f"| {kit} | {KIT_VDD:g} | {_e(r['mean_rate'] * 1e9)} | {_e(r['whole']['pp'] * 1e6)} | "
                     f"{_e(r['whole']['didt'])} | {_e(r['pp_rate'] * 1e6)} | {_e(r['stim_peak'] * 1e6)} | {r['out_edge'] * 1e12:.0f} | "
                     f"{r['quiet']:.1e} | {r['rail_miss']:.1e} |")
    lines += ["", f"## Converged: every step / {REFINE}", "",
              f"Each figure again with every step divided by {REFINE} (ours {OURS.fine / REFINE * 1e12:g} ps in the "
              f"windows and {OURS.coarse / REFINE * 1e9:g} ns between, the kit's {KIT.fine / REFINE * 1e12:g} ps); "
              f"the claim: the kit cells' di/dt moves by at most {CONVERGED:.0%}.", "",
              "| cell | VDD (V) | di/dt (A/s) | at step / 4 | change | I_pp (A) | at step / 4 | change | "
              "di/dt own (A/s) | at step / 4 | change |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    rows = [(c, v) for c, _ in PAIRS for v in VDDS] + [(k, KIT_VDD) for k in dict.fromkeys(k for _, k in PAIRS)]
    for name, v in rows:
        a, b = res[(name, v, 1)], res[(name, v, REFINE)]
        own = (f"{_e(a['own']['didt'])} | {_e(b['own']['didt'])} | {change(a['own']['didt'], b['own']['didt']):.2%}"
               if "own" in a else "- | - | -")
        lines.append(f"| {name} | {v:g} | {_e(a['whole']['didt'])} | {_e(b['whole']['didt'])} | "
                     f"{change(a['whole']['didt'], b['whole']['didt']):.2%} | {_e(a['whole']['pp'])} | "
                     f"{_e(b['whole']['pp'])} | {change(a['whole']['pp'], b['whole']['pp']):.2%} | {own} |")
    c, v = SLOW_POINT
    lines += ["", "## Own against coupled", "",
              f"{c} at {v:g} V again with its input edges {SLOW_FACTOR} times longer: what an edge couples in "
              "follows its slope, the cell's own current does not.", "",
              "| input edge (ns) | I_pp (nA) | di/dt (A/s) | I_pp in an edge (nA) | di/dt in an edge (A/s) | "
              "I_pp own (nA) | di/dt own (A/s) |", "|---|---|---|---|---|---|---|"]
    for steps, r in ((OURS, res[(c, v, 1)]), (SLOW, res[(c, v, "slow")])):
        lines.append(f"| {steps.edge * 1e9:g} | {_e(r['whole']['pp'] * 1e9)} | {_e(r['whole']['didt'])} | "
                     f"{_e(r['coupled_pp'] * 1e9)} | {_e(r['coupled_didt'])} | {_e(r['own']['pp'] * 1e9)} | "
                     f"{_e(r['own']['didt'])} |")
    bad = failures(res)
    lines += ["", "Failures of the study (swing, settling, convergence): " + ("; ".join(bad) or "none"), "",
              f"Plots (not committed): build/proof_supply/<cell>.png, |I| of ours at each supply and of the kit "
              "cell on one time axis over the measured cycle, and around one input edge.", ""]
    return "\n".join(lines + [block_section(existing)])


def block_section(text):
    """The routed block's section of a report (from BLOCK_HEADING to its end), or what stands in for it."""
    if text and BLOCK_HEADING in text:
        return BLOCK_HEADING + text.split(BLOCK_HEADING, 1)[1]
    return "\n".join([BLOCK_HEADING, "", "Not measured yet: `make block-supply` (flow/block_supply.py) writes this "
                      "section; until it has, a row of reports/not-yet-met.md.", ""])


def with_block_section(text, section):
    """The report with its routed block's section replaced by section."""
    return text.split(BLOCK_HEADING, 1)[0] + section


def reported(text):
    """{(cell, vdd): {column: value}} of the report's tables of ours and of the kit's."""
    out = {}
    for heading in ("Ours", "The kit's"):
        rows = [r for r in text.split(f"## {heading}\n", 1)[1].split("\n## ")[0].splitlines() if r.startswith("|")]
        head = [c.strip() for c in rows[0].strip()[1:-1].split("|")]
        for row in rows[2:]:
            cells = [c.strip() for c in row.strip()[1:-1].split("|")]
            out[(cells[0], float(cells[1]))] = {h: float(c) for h, c in zip(head[2:], cells[2:])}
    return out


def reported_convergence(text):
    """{(cell, vdd): (di/dt at the step, at the step / REFINE)}."""
    part = text.split("## Converged", 1)[1].split("\n## ")[0]
    rows = [r for r in part.splitlines() if r.startswith("|")][2:]
    out = {}
    for row in rows:
        c = [x.strip() for x in row.strip()[1:-1].split("|")]
        out[(c[0], float(c[1]))] = (float(c[2]), float(c[3]))
    return out


# --- the plot

def plot(res, ours, kit, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fam = family(ours)
    t0, t1 = span(fam)
    floor = 1e-13                               # A: |I| below this drawn at it (log axis)
    k = res[(kit, KIT_VDD, 1)]
    switching = [a for a in all_edges(fam) if t0 <= a < t1]
    e = switching[0]
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(10, 3.8))
    curves = [(f"{ours} {v:g} V", res[(ours, v, 1)]) for v in VDDS] + [(f"{kit} {KIT_VDD:g} V", k)]
    for label, r in curves:
        m = (r["t"] >= t0) & (r["t"] <= t1)
        ax1.plot((r["t"][m] - t0) * 1e6, np.maximum(np.abs(r["i"][m]), floor), lw=0.8, label=label)
        z = (r["t"] >= e - 0.5e-9) & (r["t"] <= e + OURS.window)
        ax2.plot((r["t"][z] - e) * 1e9, np.maximum(np.abs(r["i"][z]), floor), lw=0.8, label=label)
    return finish_plot(fig, (ax1, ax2), (f"time in the measured cycle (us), {RATE / 1e3:g} kHz",
                                         "time from an input edge (ns)"),
                       (f"{ours} beside {kit}: one cycle", "around an input edge"), path)


def finish_plot(fig, axes, xlabels, titles, path):
    """Two panels of |I(VDD)| on a log axis: labelled, titled, the first with the legend; saved, closed."""
    import matplotlib.pyplot as plt
    for ax, xlabel, title in zip(axes, xlabels, titles):
        ax.set_yscale("log")
        ax.set_ylabel("|I(VDD)| (A)")
        ax.grid(True, which="major", lw=0.3)
        ax.set_xlabel(xlabel)
        ax.set_title(title, fontsize=9)
    axes[0].legend(fontsize=7)
    path = save_figure(fig, path)
    plt.close(fig)
    return path


def main(argv=None):
    a = jobs_parser(__doc__).parse_args(argv)
    t_start = time.time()
    res = run(a.jobs)
    bad = failures(res)
    text = report(res, existing=open(REPORT).read() if os.path.exists(REPORT) else None)
    write_atomic(REPORT, text)
    plots = [plot(res, o, k, os.path.join(BUILD, f"{o}.png")) for o, k in PAIRS]
    print(text)
    print(f"wrote {REPORT} (its routed block's section kept), {len(plots)} plots in "
          f"{os.path.relpath(BUILD, ROOT)}/ ({time.time() - t_start:.0f} s)")
    if bad:
        print("the study is not valid: " + "; ".join(bad), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
