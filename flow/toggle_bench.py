"""The toggle-rate bench: the input frequency at which a cell's settled output swing has dropped to
90 % of its DC swing (flow.toggle_rate runs it on every logic cell; issue 12, the datasheets).

  stimulus(cell)                       -> what is toggled, what is held
  with Bench(cell, vdd) as b: search(b) -> {dc, runs, f_pass, f_fail, f_toggle, seconds}

Bench (one open ngspice session per cell and supply, flow.postlayout's circuit): the extracted cell
(build/extract, flow.extraction) on the extracted stscl_bias fed sizing.json's I_SS, VREF = VDD - V_SW,
CORNER TEMP C, `method=gear`; each differential output pair drives the A / A_N of one extracted
stscl_buf (fan-out 1, as flow.postlayout), stscl_to_cmos's Y drives C_Y (sizing/converters.py).
The toggled input is a square wave of frequency f (each edge EDGE_SHARE of the period, 0-100 %) at
STSCL levels (VDD / VDD - V_SW, the complement pin mirrored; stscl_from_cmos's A at 0 / VDD); the
other inputs are held in the first sensitising state:
- combinational cells: the input of the largest delay in the typ 0.70 V Liberty file (the slowest
  path; flow.liberty_char's sensitising states);
- latch: D, CK held high (transparent);
- DFF: CK, the cell in toggle connection (D on Q_N, D_N on Q: Q toggles at f / 2; Q also drives
  the stscl_buf load).
Swing at f: the settled level of the output's difference (Z - Z_N; stscl_to_cmos: Y - VDD/2) sampled
SAMPLE_BEFORE of a period before each input edge (DFF: each rising CK edge), with the sign it should
have, the mean over the last WINDOW input periods of PERIODS (not the peak: an input edge's feedthrough
spike is no swing). A run passes (verdict) when every sample of that window has its sign (the output
still toggles: a DFF in toggle connection that skips a toggle fails here), the mean over the WINDOW
periods before differs from it by at most SETTLE of the DC swing (settled), and it is at least SHARE
of the DC swing. DC swing: the same measure at F_DC (each level held > 100 output time constants; it
equals the DC operating point's |Z - Z_N| to 0.1 mV on stscl_buf).
Search: from F_DC up by a factor STEP_UP to the first failing f, then bisection on a log scale until
f_fail / f_pass <= RESOLUTION; the toggle rate is the 90 % point interpolated (log f, linear in the
swing ratio) between the last passing and the failing f when that fails by its swing alone, else (it
stops toggling or settling first) the last passing f; `limit` says which.
Resolution: ngspice's largest step period / POINTS_PER_PERIOD.
"""
import math
import os
import re
import time

import numpy as np

from flow import liberty_char as lc, liberty_bench as lb, postlayout as pl
from flow.extraction import extracted_netlist
from sizing.converters import C_Y
from sizing.replica_bias import sizing
from stscl import spec
from verify import subckt
from verify.ngspice_pipe import Session
from verify.tools import ToolError

ROOT = pl.ROOT
RUNS = os.path.join(ROOT, "build", "toggle_rate", "runs")
CORNER, TEMP = "tt", 27
SHARE = spec.number("limits", "toggle_share")     # the toggle rate: the settled swing drops to this share of the DC swing
F_DC = 10e3             # Hz: "DC" (a half period of 50 us: > 100 time constants of any output at 10 nA)
STEP_UP = 4.0           # the search's first phase: f x STEP_UP until a run fails
RESOLUTION = 1.02       # bisection until f_fail / f_pass <= this
PERIODS = 12            # input periods per run
WINDOW = 4              # the last WINDOW periods are measured (and the WINDOW before, for settling)
SETTLE = spec.number("limits", "toggle_settle")   # of the DC swing: the two windows' swings agree to this
EDGE_SHARE = 0.02       # each input edge (0-100 %): this share of the period
POINTS_PER_PERIOD = 200
FALLBACK = (("gear", 1), ("trap", 1), ("gear", 10), ("trap", 10))
SAMPLE_BEFORE = 0.002   # of the period: the output is sampled this long before an input edge
LIB_CORNER = "typ_0p70V_25C"     # the Liberty file that names the slowest input


# ---------------------------------------------------------------- what is toggled
def slowest_input(cell, lib=None):
    """The combinational cell's true input of the largest delay (cell_rise / cell_fall, any load and
    slew, to its first true output) in the LIB_CORNER Liberty file."""
    from flow import liberty_write as lw
    lib = lib or lw.read(lw.path_of(LIB_CORNER))
    c = lib.get_group("cell", cell)
    pins = lb.Pins(cell, open(extracted_netlist(cell)).read())
    out = next(g for g in c.get_groups("pin") if g.args[0] == pins.outputs[0])
    worst = {}
    for t in out.get_groups("timing"):
        rel = str(t.get("related_pin")).strip('"')
        if rel not in pins.inputs:
            continue
        for edge in ("cell_rise", "cell_fall"):
            vals = [float(x) for r in t.get_group(edge)["values"] for x in str(r).strip('"').split(",")]
            worst[rel] = max(worst.get(rel, 0.0), max(vals))
    return max(pins.inputs, key=lambda p: (worst.get(p, -1.0), -pins.inputs.index(p)))


def stimulus(cell, lib=None):
    """{toggled: pin, held: {pin: bit}, kind: comb|latch|dff}."""
    k = lc.kind(cell)
    if k == "latch":
        return {"toggled": "D", "held": {"CK": 1}, "kind": k}
    if k == "dff":
        return {"toggled": "CK", "held": {}, "kind": k}
    pins = lb.Pins(cell, open(extracted_netlist(cell)).read())
    p = slowest_input(cell, lib)
    return {"toggled": p, "held": lc.sensitising(cell, p, pins.inputs)[0], "kind": k}


# ---------------------------------------------------------------- the bench
def deck(cell, vdd, stim, cell_net, bias_net, load_net):
    s = sizing()
    v_sw, i_ss = s["V_SW"], s["I_SS"]
    text = open(cell_net).read()
    pins = lb.Pins(cell, text)
    ports = subckt.ports(text, cell)
    nodes = {p: p.lower() for p in ports}
    nodes.update(VDD="vdd", VSS="0", VBN="vbn", VBP="vbp")
    if stim["kind"] == "dff":       # toggle connection: D on Q_N, D_N on Q
        nodes.update(D=nodes["Q_N"], D_N=nodes["Q"])
    d = [f"* toggle rate {cell} {CORNER} {TEMP} C VDD {vdd}", f".lib cornerMOSlv.lib mos_{CORNER}",
         f".include {bias_net}", f".include {cell_net}",
         re.sub(rf"(?im)^\.subckt\s+{pl.LOAD}\b", f".subckt {pl.LOAD_NAME}", open(load_net).read()).rstrip(),
         f".option temp={TEMP} method=gear", f"vdd vdd 0 {vdd}", f"iref vdd vbn {i_ss}",
         f"vref vref 0 {vdd - v_sw:.6f}", "XBIAS vbn vbp vref vdd 0 stscl_bias"]
    for p, b in stim["held"].items():
        lo, hi = lb.levels(lb.Corner("", CORNER, TEMP, vdd), p in pins.cmos_in)
        d.append(f"v_{p.lower()} {nodes[p]} 0 {hi if b else lo:.6f}")
        if p in pins.pair:
            d.append(f"v_{pins.pair[p].lower()} {nodes[pins.pair[p]]} 0 {lo if b else hi:.6f}")
    p = stim["toggled"]
    lo, hi = lb.levels(lb.Corner("", CORNER, TEMP, vdd), p in pins.cmos_in)
    d.append(f"v_t {nodes[p]} 0 pulse({lo:.6f} {hi:.6f} 0 1n 1n 1u 2u)")
    if p in pins.pair:
        d.append(f"v_tn {nodes[pins.pair[p]]} 0 pulse({hi:.6f} {lo:.6f} 0 1n 1n 1u 2u)")
    d.append(f"XDUT {' '.join(nodes[q] for q in ports)} {cell}")
    o = pins.outputs[0]
    if o in pins.out_pair:
        d.append(f"XLOAD {nodes[o]} {nodes[pins.out_pair[o]]} l0 l0_n vbn vbp vdd 0 {pl.LOAD_NAME}")
        sig = f"v({nodes[o]})-v({nodes[pins.out_pair[o]]})"
    else:
        d.append(f"cload {nodes[o]} 0 {C_Y}")
        sig = f"v({nodes[o]})"
    if stim["kind"] == "dff":       # a definite state to start from (the toggle loop's DC point may sit between)
        d.append(f".nodeset v({nodes['Q']})={vdd:.6f} v({nodes['Q_N']})={vdd - v_sw:.6f}")
    return "\n".join(d) + "\n", sig


class Bench:
    """One cell at one supply in an open ngspice session; swing(f) -> one run's result."""

    def __init__(self, cell, vdd, stim=None, run_dir=None, cell_net=None):
        self.cell, self.vdd = cell, vdd
        self.stim = stim or stimulus(cell)
        self.pins = lb.Pins(cell, open(cell_net or extracted_netlist(cell)).read())
        text, self.sig = deck(cell, vdd, self.stim, cell_net or extracted_netlist(cell),
                              extracted_netlist("stscl_bias"), extracted_netlist(pl.LOAD))
        self.run_dir = run_dir or os.path.join(RUNS, f"{cell}_{vdd:g}")
        self.session = Session(text, self.run_dir, "bench", timeout=900)
        self.mid = vdd / 2 if self.pins.outputs[0] in self.pins.cmos_out else 0.0

    def close(self):
        self.session.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    def run(self, f):
        """{f, swing, previous (the window before), toggles, low} of one run at input frequency f."""
        per = 1.0 / f
        edge = EDGE_SHARE * per
        pw = per / 2 - edge
        p = self.stim["toggled"]
        lo, hi = lb.levels(lb.Corner("", CORNER, TEMP, self.vdd), p in self.pins.cmos_in)
        lines = [f"alter @v_t[pulse] = [ {lo:.6f} {hi:.6f} {per / 4:.6g} {edge:.6g} {edge:.6g} {pw:.6g} {per:.6g} ]"]
        if p in self.pins.pair:
            lines.append(f"alter @v_tn[pulse] = [ {hi:.6f} {lo:.6f} {per / 4:.6g} {edge:.6g} {edge:.6g} {pw:.6g} {per:.6g} ]")
        tstop = PERIODS * per + per / 4
        tmax = per / POINTS_PER_PERIOD
        self.session.cmd(*lines)
        # Gear; where it loses the step ("timestep too small", a stack's inner node): trapezoidal, then
        # both with a tenth of the largest step (flow.liberty_bench's fallback)
        for method, div in FALLBACK:
            self.session.cmd(f"option method={method}")
            out = self.session.cmd(f"tran {tmax / div / 4:.6g} {tstop:.9g} 0 {tmax / div:.6g}", f"let sig = {self.sig}",
                                   "wrdata wave.txt sig", "destroy all")
            cols = self.session.table("wave.txt")
            t, v = cols["time"], cols["sig"] - self.mid
            if lb.ABORTED not in out and t[-1] >= tstop * (1 - 1e-6):
                break
        else:
            raise ToolError(f"{self.cell} {self.vdd} V {f:.4g} Hz: the transient stopped (timestep too small) however "
                            f"integrated; see {self.run_dir}/bench.log")
        self.session.cmd(f"option method={FALLBACK[0][0]}")
        return self.measure(t, v, per)

    def measure(self, t, v, per):
        """The run's swing: the output sampled just before each input edge (DFF: each rising CK edge),
        in the last WINDOW periods and the WINDOW before; signed so that a toggling output is positive."""
        step = per if self.stim["kind"] == "dff" else per / 2
        n = int(round(WINDOW * per / step))
        t_last = per / 4 + PERIODS * per - SAMPLE_BEFORE * per        # before the edge at the run's end
        times = t_last - step * np.arange(2 * n)[::-1]
        y = np.interp(times, t, v)
        signed = y * np.where(np.arange(2 * n) % 2 == (2 * n - 1) % 2, 1.0, -1.0)
        signed *= np.sign(signed[-1]) or 1.0
        last, prev = signed[n:], signed[:n]
        return {"f": 1.0 / per, "swing": float(last.mean()), "previous": float(prev.mean()),
                "toggles": bool((last > 0).all()), "low": float(last.min())}


def verdict(r, dc):
    """Why a run fails ("toggling": a sample of the last window has the wrong sign; "settling": the
    two windows' swings differ by more than SETTLE of the DC swing; "swing": below SHARE of the DC
    swing), or None: it passes."""
    if not r["toggles"]:
        return "toggling"
    if abs(r["swing"] - r["previous"]) > SETTLE * dc:
        return "settling"
    if r["swing"] < SHARE * dc:
        return "swing"
    return None


def search(bench, progress=None):
    """The toggle-rate search on an open Bench: {dc, runs, f_pass, f_fail, limit (verdict of the f_fail
    run), f_toggle, seconds}."""
    t0 = time.time()
    runs = []

    def run(f):
        r = bench.run(f)
        runs.append(r)
        if progress:
            progress(r)
        return r

    base = run(F_DC)
    dc = base["swing"]
    if verdict(base, dc) is not None:
        raise ToolError(f"{bench.cell} {bench.vdd} V: no clean toggling at {F_DC:g} Hz ({base})")
    lo, f = base, F_DC * STEP_UP
    while True:
        r = run(f)
        if verdict(r, dc) is not None:
            hi = r
            break
        lo, f = r, f * STEP_UP
        if f > 1e10:
            raise ToolError(f"{bench.cell} {bench.vdd} V: no failing frequency below 10 GHz")
    while hi["f"] / lo["f"] > RESOLUTION:
        r = run(math.sqrt(lo["f"] * hi["f"]))
        if verdict(r, dc) is None:
            lo = r
        else:
            hi = r
    return {"dc": dc, "runs": runs, "f_pass": lo["f"], "f_fail": hi["f"], "limit": verdict(hi, dc),
            "f_toggle": interpolate(lo, hi, dc), "seconds": time.time() - t0}


def interpolate(lo, hi, dc):
    """The SHARE point between a passing and a failing run: log f linear in the swing ratio when the
    failing run fails by its swing alone; else (it stops toggling or settling) the passing f."""
    r_lo, r_hi = lo["swing"] / dc, hi["swing"] / dc
    if verdict(hi, dc) != "swing" or not (r_hi < SHARE <= r_lo):
        return lo["f"]
    x = (r_lo - SHARE) / (r_lo - r_hi)
    return math.exp(math.log(lo["f"]) + x * (math.log(hi["f"]) - math.log(lo["f"])))
