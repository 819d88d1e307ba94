"""What the Liberty files hold, measured: every cell's tasks at one corner on flow.liberty_bench.

  tasks(cells, corners)          -> [Task]: (cell, corner, what), one open ngspice session each
  run_task(task, bias, out_root) -> the task's result (a dict, also written as JSON under out_root)

What each cell gets (table indices: SLEWS x LOADS, chosen per pin / output kind, see below):
- combinational cells (buf, mux2, xor2, and2 and their SFB drives, the two converters): per true
  input P an arc task: P (with its complement) ramps up and down in every sensitising state of the
  other inputs (xor2's A with B = 0 and with B = 1, mux2's A with S = 0 and B = 0 or 1 ...); delay,
  transition and energy of every output at every (slew, load), each output edge's table point from
  the state of the largest delay there (worst_over_states);
- latch: its D -> Q arc (CK high), its CK -> Q arc (the opening edge, CK rising, D set while CK is
  low), setup and hold of D against the closing edge (CK falling);
- DFF: CK -> Q (CK rising), setup and hold of D against CK rising;
- setup / hold (constraint tasks, one per {setup, hold} x {D rising, D falling}) over
  CONSTRAINT_SLEWS (D) x CONSTRAINT_SLEWS (CK): the D-to-CK offset (50 % points) found by bracketing
  and false position (Illinois) to CONSTRAINT_TOL; pass: the DFF's CK -> Q delay (setup: to the new
  value; hold: to the old one, which must then stay) and the latch's D -> Q delay (setup) at most
  (PUSHOUT - 1) x its value at the smallest slews above its value with ample margin; the latch's hold:
  Q's least value after D moves at most 2 GLITCH of its settled value below its least value when D
  moves with ample margin (at ff 125 C 0.7 V a held SFB latch output droops by itself when D moves);
- every cell: a static task: the VDD current at DC in every input state (leakage = VDD x I), the
  C of its VBN and VBP pins (AC, 1 kHz).
Resolution: BREAKS forced time points over each measured edge (ramp + 4 tau), the largest step the
longest hold / STEPS, crossings on a local cubic (about 1 % against a 1000-point reference);
stscl_to_cmos (a CMOS output that flips within ns inside a slow input ramp) FINE times both, and its
input slews are CONVERTER_SLEWS (its delay turns from flat to falling with the slew); its output edge
(about 1 ns inside a ramp of up to 17 us) is SHARP: the run is repeated with SHARP_POINTS more time points
over the span between the coarse samples that hold the edge until no step inside its 20-80 % is longer
than 1 / SHARP_SAMPLES of it.
Input pin C: the charge an input source delivers over an edge's window / its level change (the
median over the arc task's runs, rise and fall apart).
"""
import itertools
import os
import time
from dataclasses import dataclass

import numpy as np

from flow import liberty_bench as lb
from flow.verilog_models import family_of
from sizing.replica_bias import sizing
from stscl import cell_registry
from verify.tools import ToolError

ROOT = cell_registry.ROOT
BUILD = os.path.join(ROOT, "build", "liberty")

# --- table indices (s, F)
SLEWS = (10e-9, 60e-9, 300e-9, 1.8e-6, 10e-6)           # an STSCL pin, 20-80 %: from a sharp edge to a
                                                         # plain output on 200 fF (about 7 us)
CONVERTER_SLEWS = (10e-9, 25e-9, 60e-9, 130e-9, 300e-9, 700e-9, 1.8e-6, 4.2e-6, 10e-6)   # stscl_to_cmos's A: its
                                                         # delay turns from flat to falling with the slew
CMOS_SLEWS = (0.02e-9, 0.1e-9, 1e-9, 10e-9, 60e-9)       # a CMOS pin: the kit cells' 0.02-2.5 ns and slower
LOADS = (2e-15, 6e-15, 20e-15, 60e-15, 200e-15)          # a plain STSCL output: a pin (~1-2 fF) to a routed
                                                         # net of about 1 mm (~0.2 fF/um)
SFB_LOADS = (5e-15, 15e-15, 50e-15, 150e-15, 500e-15)    # an SFB output drives more
CMOS_LOADS = (1e-15, 5e-15, 20e-15, 80e-15, 300e-15)     # stscl_to_cmos's Y: the kit's range (1-300 fF)
CONSTRAINT_SLEWS = (SLEWS[0], SLEWS[-1])

# --- bench timing
C_SELF = 20e-15         # an output's own C in the hold estimate (reports/output-cap.md: 12-20 fF)
HOLD_TAUS = 8           # each level held: ramp + HOLD_TAUS x V_SW (C_L + C_SELF) / I_SS
BREAKS = 16             # forced time points over an event's ramp + 4 tau (the crossings' resolution)
STEPS = 25              # ngspice's largest step: the longest hold / STEPS
FINE = {"stscl_to_cmos": 6}   # x BREAKS and STEPS: a CMOS output flips within ns inside the input's ramp
SHARP = {"stscl_to_cmos"}     # a CMOS output whose edge (about 1 ns) is far shorter than the input's ramp: after
SHARP_SAMPLES = 10            # each run, an edge with a step longer than 1 / this of its 20-80 % time
SHARP_POINTS = 40             # gets this many points over the span where it lies (ngspice drops points
REFINE_PASSES = 6             # nearer than tmax x 5e-5: 100 over a 0.6 ns span were), and the run is repeated
RETRIES = 2             # a run that has not settled is repeated with twice the hold

# --- constraints
PUSHOUT = 1.10          # a delay may grow by (PUSHOUT - 1) x its value at the smallest slews
GLITCH = 0.10           # of the full differential swing (2 x settled value): Q stays above 80 % of it
CONSTRAINT_TOL = 5e-9   # plus 3 % of the mean ramp


@dataclass
class Task:
    cell: str
    corner: str
    what: str                   # "static", "arc:<pin>", "ckq", "setup:<bit>", "hold:<bit>"
    weight: float = 1.0         # relative cost (scheduling: the heaviest first)

    @property
    def key(self):
        return f"{self.corner}/{self.cell}/{self.what.replace(':', '_')}"


# ---------------------------------------------------------------- cells
FUNCTIONS = {   # Python truth of a family's Z / Q / Y over its true inputs
    "stscl_buf": lambda v: v["A"], "stscl_to_cmos": lambda v: v["A"], "stscl_from_cmos": lambda v: v["A"],
    "stscl_mux2": lambda v: v["B"] if v["S"] else v["A"], "stscl_xor2": lambda v: v["A"] ^ v["B"],
    "stscl_and2": lambda v: v["A"] & v["B"],
}
SEQUENTIAL = {"stscl_dlatch": "latch", "stscl_dff": "dff"}


def family(cell):
    return family_of(next(c for c in cell_registry.cells() if c.name == cell))[0]


def kind(cell):
    f = family(cell)
    return SEQUENTIAL.get(f, "comb" if f in FUNCTIONS else None)


def logic_cells():
    return [c.name for c in cell_registry.cells() if kind(c.name)]


def slews_for(cell, pin):
    if pin in lb.CMOS_IN.get(cell, ()):
        return CMOS_SLEWS
    return CONVERTER_SLEWS if cell in lb.CMOS_OUT else SLEWS


def loads_for(cell):
    if cell in lb.CMOS_OUT:
        return CMOS_LOADS
    return SFB_LOADS if "_sfb" in cell else LOADS


def true_inputs(cell):
    return {"latch": ["D", "CK"], "dff": ["D", "CK"]}.get(kind(cell)) or \
        lb.Pins(cell, open(lb.extracted_netlist(cell)).read()).inputs


def sensitising(cell, pin, inputs):
    """States {other input: bit} in which toggling pin toggles the output."""
    f = FUNCTIONS[family(cell)]
    others = [p for p in inputs if p != pin]
    out = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        s = dict(zip(others, bits))
        if f(dict(s, **{pin: 0})) != f(dict(s, **{pin: 1})):
            out.append(s)
    return out


def tasks(cells, corner_names):
    out = []
    for corner in corner_names:
        for cell in cells:
            k = kind(cell)
            n = len(open(lb.extracted_netlist(cell)).read().splitlines())      # cost ~ the netlist's size
            out.append(Task(cell, corner, "static", 0.05 * n))
            if k == "comb":
                ins = true_inputs(cell)
                out += [Task(cell, corner, f"arc:{p}", n * len(sensitising(cell, p, ins))) for p in ins]
            elif k in ("latch", "dff"):
                if k == "latch":
                    out.append(Task(cell, corner, "arc:D", n))
                out.append(Task(cell, corner, "ckq", 2.5 * n))
                out += [Task(cell, corner, f"{c}:{b}", 3 * n) for c in ("setup", "hold") for b in (1, 0)]
    return sorted(out, key=lambda t: -t.weight)


# ---------------------------------------------------------------- timing of a run
def tau(load):
    s = sizing()
    return s["V_SW"] * (load + C_SELF) / s["I_SS"]


def hold(slew, load, scale=1.0):
    return scale * (lb.ramp_time(slew) + HOLD_TAUS * tau(load))


def breakpoints(events, load, tstop, k=1):
    """Times at which ngspice must take a step: k BREAKS over each measured event's ramp + 4 tau (a
    set-up event's ramp + 4 tau(0): k BREAKS / 4)."""
    ts = set()
    for e in events:
        w = lb.ramp_time(e.slew) + 4 * tau(load if e.fine else 0.0)
        n = k * BREAKS if e.fine else k * BREAKS // 4
        ts.update(e.t + w * k / n for k in range(n + 1))
    return sorted(t for t in ts if 0 < t < tstop)


def transient(bench, start, events, load, tstop):
    k = FINE.get(bench.cell, 1)
    pts = breakpoints(events, load, tstop, k)
    spans = np.diff([0.0] + [e.t for e in sorted(events, key=lambda e: e.t)] + [tstop])
    tmax = max(spans) / (k * STEPS)
    wave = None
    for _ in range(1 + (REFINE_PASSES if bench.cell in SHARP else 0)):
        edges = wave.coarse_edges([e for e in events if e.fine], SHARP_SAMPLES) if wave else []
        if wave and not edges:
            break
        for t0, t1 in edges:     # the span where a sharp edge lies between two coarse samples: points over it
            pts = sorted(set(pts) | {t0 + (t1 - t0) * i / SHARP_POINTS for i in range(1, SHARP_POINTS)})
        bench.session.cmd("alter @vbreak[pwl] = [ 0 0 " + " ".join(f"{t:.9g} 0" for t in pts) + f" {tstop * 1.01:.9g} 0 ]")
        wave = bench.run(start, events, load, tstop, tmax)
    if bench.cell in SHARP and wave.coarse_edges([e for e in events if e.fine], SHARP_SAMPLES):
        raise ToolError(f"{bench.cell} {bench.corner.name}: an output edge still has a step over 1/{SHARP_SAMPLES} "
                        f"of it after {REFINE_PASSES} refinements (load {load:.3g} F, events {events})")
    return wave


def retrying(fn):
    """fn(scale) with scale 1, 2, 4 until its runs settle."""
    for k in range(RETRIES + 1):
        try:
            return fn(2.0 ** k)
        except ToolError as e:
            if "not settled" not in str(e) or k == RETRIES:
                raise


# ---------------------------------------------------------------- arc runs
def comb_run(bench, pin, state, slew, load, scale=1.0):
    """pin rises then falls (state: the other inputs). Returns (wave, [rise event, fall event])."""
    h = hold(slew, load, scale)
    e = [lb.Event(0.1 * h, pin, 1, slew), lb.Event(1.1 * h, pin, 0, slew)]
    return transient(bench, dict(state, **{pin: 0}), e, load, 2.1 * h), e


def setup_span(slew, scale=1.0):
    """How long a set-up event (one that moves no output, or sets the state before the test) is
    given: its ramp + HOLD_TAUS x tau of the unloaded cell."""
    return hold(slew, 0.0, scale)


def ckq_run(bench, slew, load, scale=1.0, d_slew=SLEWS[0]):
    """Latch / DFF: CK rises with D = 0 (sets Q = 0), falls; D rises; CK rises (Q rises: measured),
    falls; D falls; CK rises (Q falls: measured). Returns (wave, [the two measured CK events])."""
    h = hold(slew, load, scale)
    t, ev = 0.05 * h, []
    for pin, bit, s, span, fine in (("CK", 1, slew, h, False), ("CK", 0, slew, setup_span(slew, scale), False),
                                    ("D", 1, d_slew, setup_span(d_slew, scale), False), ("CK", 1, slew, h, True),
                                    ("CK", 0, slew, setup_span(slew, scale), False),
                                    ("D", 0, d_slew, setup_span(d_slew, scale), False), ("CK", 1, slew, h, True)):
        ev.append(lb.Event(t, pin, bit, s, fine))
        t += span
    return transient(bench, {"CK": 0, "D": 0}, ev, load, t), [ev[3], ev[6]]


def measure_point(wave, events, outputs):
    """{output: {"rise"/"fall": {delay, transition, energy, in_edge}}} after the measured events, and
    {pin: {rise/fall: charge}} over every event of the run."""
    res, charge = {}, {}
    for e in wave.events:
        for p, q in wave.pin_charge(e).items():
            charge.setdefault(p, {})["rise" if e.bit else "fall"] = q
    for e in events:
        for o in outputs:
            r = wave.response(e, o)
            if r is None:
                continue
            edge = "rise" if r["rise"] else "fall"
            res.setdefault(o, {})[edge] = {"delay": r["delay"], "transition": r["transition"],
                                           "energy": wave.energy(e), "in_edge": "rise" if e.bit else "fall",
                                           "swing": r["swing"]}
    return res, charge


def table_task(bench, related, state, runner, slews, loads):
    """Every (slew, load) of one arc; runner(bench, slew, load, scale) -> (wave, measured events)."""
    tables, charges, statics = {}, {}, []
    for i, s in enumerate(slews):
        for j, c in enumerate(loads):
            wave, ev = retrying(lambda k: runner(bench, s, c, k))
            res, ch = measure_point(wave, ev, bench.pins.outputs)
            statics.append(wave.static_current())
            for o, edges in res.items():
                for edge, vals in edges.items():
                    t = tables.setdefault(o, {}).setdefault(edge, {})
                    for q, v in vals.items():
                        t.setdefault(q, [[None] * len(loads) for _ in slews])[i][j] = v
            for p, qs in ch.items():
                for edge, q in qs.items():
                    charges.setdefault(p, {}).setdefault(edge, []).append(q)
    for o, edges in tables.items():
        for edge, t in edges.items():
            if any(v is None for row in t["delay"] for v in row):
                raise ToolError(f"{bench.cell}: {o} {edge} missing at some table points of the {related} arc")
            ins = {e for row in t["in_edge"] for e in row}
            if len(ins) != 1:
                raise ToolError(f"{bench.cell}: {o} {edge} comes from both input edges of {related}")
            t["in_edge"] = ins.pop()
    return {"related": related, "state": state, "slews": list(slews), "loads": list(loads), "tables": tables,
            "pin_charge": {p: {e: float(np.median(v)) for e, v in d.items()} for p, d in charges.items()}}


def worst_over_states(per_state):
    """One arc result from the arc's result in each sensitising state (table_task's, same indices): each
    output edge's table point (delay, transition, energy) from the state of the largest delay there,
    since the user may hold the other inputs in any of them; which state that is ("state_of": its index
    in "states"); the input pin charge the median over the states; every state's own result kept
    ("by_state")."""
    first = per_state[0]
    tables = {}
    for o, edges in first["tables"].items():
        for edge in edges:
            delays = np.array([r["tables"][o][edge]["delay"] for r in per_state], dtype=float)
            pick = np.argmax(delays, axis=0)        # [slew][load] -> state index
            t = {q: [[per_state[pick[i][j]]["tables"][o][edge][q][i][j] for j in range(pick.shape[1])]
                     for i in range(pick.shape[0])] for q in ("delay", "transition", "energy", "swing")}
            t["state_of"] = pick.tolist()
            tables.setdefault(o, {})[edge] = t
    charge = {}
    for r in per_state:
        for p, d in r["pin_charge"].items():
            for e, q in d.items():
                charge.setdefault(p, {}).setdefault(e, []).append(q)
    return {"related": first["related"], "states": [r["state"] for r in per_state], "slews": first["slews"],
            "loads": first["loads"], "tables": tables,
            "pin_charge": {p: {e: float(np.median(v)) for e, v in d.items()} for p, d in charge.items()},
            "by_state": per_state}


def arc_task(bench, pin):
    """The arc's table in every sensitising state of the other inputs (latch D: CK high), merged point by
    point into the worst (worst_over_states): at ff 125 C 0.7 V the mux2's A -> Z rise is slowest with
    B = 0 and its fall with B = 1 (the deselected branch's inner node follows Z or Z_N): 9 % apart at
    134 ns / 11 fF, 2.7x at 10 us / 2 fF."""
    cell = bench.cell
    slews, loads = slews_for(cell, pin), loads_for(cell)
    states = [{"CK": 1}] if kind(cell) == "latch" else sensitising(cell, pin, bench.pins.inputs)
    per_state = [table_task(bench, pin, s, lambda b, sl, c, k, s=s: comb_run(b, pin, s, sl, c, k), slews, loads)
                 for s in states]
    return worst_over_states(per_state)


def ckq_task(bench):
    out = table_task(bench, "CK", {}, lambda b, s, c, k: ckq_run(b, s, c, k), SLEWS, loads_for(bench.cell))
    return out


# ---------------------------------------------------------------- setup / hold
def constraint_span(bench, ck_slew, d_slew):
    """The widest |x| searched: both ramps and HOLD_TAUS output time constants."""
    return lb.ramp_time(ck_slew) + lb.ramp_time(d_slew) + HOLD_TAUS * tau(loads_for(bench.cell)[0])


def constraint_run(bench, test, new, x, ck_slew, d_slew, scale=1.0):
    """One trial: D goes to `new` x before (setup) or after (hold) the capturing (DFF: CK rising) or
    closing (latch: CK falling) edge, between 50 % points. The DFF's Q is first set (one CK pulse) to
    the value the test moves it away from: 1 - new for setup, new for hold (D then returns to 1 - new
    before the edge); the latch starts transparent with D = Q = 1 - new. Returns (wave, CK test
    event, D event)."""
    load = loads_for(bench.cell)[0]
    rck, rd = lb.ramp_time(ck_slew), lb.ramp_time(d_slew)
    h = hold(max(ck_slew, d_slew), load, scale)
    X = constraint_span(bench, ck_slew, d_slew)
    t_int = 2 * tau(0.0) * scale
    ev = []
    if kind(bench.cell) == "dff":
        first = (1 - new) if test == "setup" else new
        start = {"CK": 0, "D": first}
        t = 0.05 * h
        ev.append(lb.Event(t, "CK", 1, ck_slew, False))
        t += hold(ck_slew, load, scale)
        ev.append(lb.Event(t, "CK", 0, ck_slew, False))
        t += rck + t_int
        if test == "hold":
            ev.append(lb.Event(t, "D", 1 - new, d_slew, False))
            t += rd + t_int
        edge = lb.Event(t + X + rd, "CK", 1, ck_slew)
    else:
        start = {"CK": 1, "D": 1 - new}
        edge = lb.Event(0.05 * h + t_int + X + rd, "CK", 0, ck_slew)
    d_cross = edge.cross - x if test == "setup" else edge.cross + x
    d_ev = lb.Event(d_cross - rd / 2, "D", new, d_slew)
    ev += [edge, d_ev]
    tstop = max(edge.end, d_ev.end) + h
    return transient(bench, start, ev, load, tstop), edge, d_ev


def constraint_metric(wave, test, new, edge, d_ev, dff):
    """(delay, glitch ratio): the latch's hold gives (None, r), r the least Q / its settled value
    after D moves (1: untouched); the others (the delay to the value Q must reach: DFF from the CK
    edge, latch from D; None if Q does not reach it, or, for hold, leaves it again), None)."""
    q = wave.sig["Q"]
    if test == "hold" and not dff:
        before = wave.at("Q", edge.t)
        k = wave.t >= d_ev.t
        return None, float(np.min(q[k] * np.sign(before)) / abs(before))
    target = (1 if new else -1) * (1 if test == "setup" else -1)
    if np.sign(wave.at("Q", wave.tstop)) != target:
        return None, None
    t0 = edge.t if dff else d_ev.t
    tc = wave.crossing(q, t0, wave.tstop, 0.0, target > 0)
    if tc is None:
        return None, None
    if test == "hold" and wave.crossing(q, tc + 1e-12, wave.tstop, 0.0, target < 0) is not None:
        return None, None
    return tc - (edge.cross if dff else d_ev.cross), None


def constraint_point(bench, test, new, ck_slew, d_slew, d0, guess=None, ref=None):
    """The constraint (s) at one (CK slew, D slew): the least x that passes, by bracketing from
    `guess` and false position (Illinois) on g(x) (>= 0: pass; g increases with x) to the tolerance.
    Pass: a delay at most (PUSHOUT - 1) x d0 above its value with ample margin (ref: (that delay, None),
    when known); the latch's hold: Q's least value after D moves at most 2 GLITCH of its settled value
    below its least value when D moves with ample margin (ref: (None, that value))."""
    dff = kind(bench.cell) == "dff"
    X = constraint_span(bench, ck_slew, d_slew)
    tol = CONSTRAINT_TOL + 0.03 * (lb.ramp_time(ck_slew) + lb.ramp_time(d_slew)) / 2
    evals = []

    def trial(x):
        wave, edge, d_ev = retrying(lambda k: constraint_run(bench, test, new, x, ck_slew, d_slew, k))
        evals.append(x)
        return constraint_metric(wave, test, new, edge, d_ev, dff)

    ref_delay, ref_r = ref if ref is not None else trial(X)
    if test == "hold" and not dff:     # Q's least value with D moved long after the edge: the static part
        if ref_r < 0.5:
            raise ToolError(f"{bench.cell}: Q does not hold: it falls to {ref_r:.2f} of its value when D moves "
                            f"{X:.3g} s after the edge")
        g = lambda x: trial(x)[1] - (ref_r - 2 * GLITCH)
    else:
        if ref_delay is None:
            raise ToolError(f"{bench.cell}: {test} D->{new} not met even with {X:.3g} s of margin")

        def g(x):
            d = trial(x)[0]
            return -0.5 if d is None else 1.0 / (1.0 + max(d - ref_delay, 0.0) / ((PUSHOUT - 1) * d0)) - 0.5
    # bracket
    step = max(8 * tol, 0.1 * X)
    x = min(max(0.0 if guess is None else guess, -X), X)
    gx = g(x)
    if gx >= 0:
        x_pass, g_pass = x, gx
        while True:
            x_fail = max(x_pass - step, -X)
            g_fail = g(x_fail)
            if g_fail < 0:
                break
            if x_fail <= -X:
                raise ToolError(f"{bench.cell}: {test} D->{new} passes at both ends (+-{X:.3g} s)")
            x_pass, g_pass, step = x_fail, g_fail, 2 * step
    else:
        x_fail, g_fail = x, gx
        while True:
            x_pass = min(x_fail + step, X)
            g_pass = g(x_pass) if x_pass < X else (2 * GLITCH if ref_r is not None else 0.5)
            if g_pass >= 0:
                break
            x_fail, g_fail, step = x_pass, g_pass, 2 * step
    side = 0
    while x_pass - x_fail > tol and len(evals) < 20:
        x = (x_fail * g_pass - x_pass * g_fail) / (g_pass - g_fail)
        x = min(max(x, x_fail + tol / 4), x_pass - tol / 4)
        v = g(x)
        if v >= 0:
            x_pass, g_pass = x, v
            if side == 1:
                g_fail /= 2
            side = 1
        else:
            x_fail, g_fail = x, v
            if side == -1:
                g_pass /= 2
            side = -1
    return {"value": x_pass, "bracket": [x_fail, x_pass], "evals": len(evals), "ref": (ref_delay, ref_r)}


def constraint_task(bench, test, new):
    """CONSTRAINT_SLEWS (D) x CONSTRAINT_SLEWS (CK), smallest slews first (their reference delay is
    the pushout's scale d0; each point starts from the last one's value). The reference (ample margin)
    depends on the CK slew only for the DFF (CK -> Q), on the D slew only for the latch (D -> Q, and
    Q's level in its hold): measured once per slew."""
    n = len(CONSTRAINT_SLEWS)
    pts = [[None] * n for _ in range(n)]
    evals, d0, guess, refs = 0, None, None, {}
    dff = kind(bench.cell) == "dff"
    for i, sd in enumerate(CONSTRAINT_SLEWS):
        for j, sc in enumerate(CONSTRAINT_SLEWS):
            key = sc if dff else sd
            if key not in refs:
                wave, edge, d_ev = retrying(lambda k: constraint_run(bench, test, new, constraint_span(bench, sc, sd),
                                                                     sc, sd, k))
                refs[key] = constraint_metric(wave, test, new, edge, d_ev, dff)
                evals += 1
            if d0 is None:
                d0 = refs[key][0] if refs[key][1] is None else 1.0
                if d0 is None or d0 <= 0:
                    raise ToolError(f"{bench.cell}: no positive reference delay for {test} D->{new} at the smallest slews")
            # the reference at this point: the span differs with the other slew, the margin stays ample
            r = constraint_point(bench, test, new, sc, sd, d0, guess, refs[key])
            pts[i][j] = guess = r["value"]
            evals += r["evals"]
        guess = pts[i][0]
    return {"test": test, "new": new, "d_slews": list(CONSTRAINT_SLEWS), "ck_slews": list(CONSTRAINT_SLEWS),
            "values": pts, "evals": evals, "pushout_scale": d0,
            "edge": "rise" if dff else "fall"}


# ---------------------------------------------------------------- static
def static_task(bench):
    ins = bench.pins.inputs
    states = [dict(zip(ins, b)) for b in itertools.product((0, 1), repeat=len(ins))]
    cur = [bench.op_current(s) for s in states]
    return {"states": states, "i_vdd": cur, "vdd": bench.corner.vdd,
            "bias_pin_c": bench.pin_caps_ac(["VBN", "VBP"], states[0])}


# ---------------------------------------------------------------- one task
def run_task(task, bias, out_root=BUILD):
    """Run one task in its own ngspice session; its result (with seconds and runs) is also written to
    out_root/<corner>/<cell>/<what>.json."""
    t0 = time.time()
    corner = lb.corners()[task.corner]
    run_dir = os.path.join(out_root, "runs", task.key)
    with lb.CellBench(task.cell, corner, bias[task.corner], run_dir) as bench:
        what, _, arg = task.what.partition(":")
        if what == "static":
            res = static_task(bench)
        elif what == "arc":
            res = arc_task(bench, arg)
        elif what == "ckq":
            res = ckq_task(bench)
        else:
            res = constraint_task(bench, what, int(arg))
        res.update(cell=task.cell, corner=task.corner, what=task.what, runs=bench.runs,
                   seconds=time.time() - t0)
    lb.save_json(os.path.join(out_root, task.key + ".json"), res)
    return res
