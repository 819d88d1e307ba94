"""Post-extraction functional check: every logic cell's extracted netlist (Magic, parasitic C and
the load wells' junction C: flow.extraction.extracted_netlist) in ngspice, on the extracted
replica bias, against what its Verilog model gives for the same stimulus.

  python -m flow.postlayout [--jobs 2] [name ...]      (make postlayout)
      -> reports/postlayout.md (only when every cell is run); exit 1 on any failed check; a run that
         fails (ngspice error or time-out, extraction, the model) stops the flow (exit 2, a line naming
         each such run) and writes nothing

Bench (one ngspice deck per cell, corner, temperature, supply, I_SS and vector length, each in its own
folder build/postlayout/<cell>/<corner>_<temp>C_<vdd>V_<I_SS>nA_<step>us: run_dir_of):
- bias: the EXTRACTED stscl_bias, I_SS (sizing.json) from VDD into VBN, VREF = VDD - V_SW;
  every cell on its VBN / VBP;
- inputs: every differential input pair (A / A_N, CK / CK_N, ...) is driven by an EXTRACTED
  stscl_buf on the same bias and supply (driven_pairs), whose own inputs are ideal sources at
  STSCL levels (1: VDD, 0: VDD - V_SW on each pin; the complement pin the other), so the cell sees
  a real gate's levels and edges; CMOS levels (VDD / 0, ideal) for stscl_from_cmos's A; EDGE ramps;
- loads: each differential output pair drives the A / A_N of one EXTRACTED stscl_buf (fan-out
  1, on the same bias); stscl_to_cmos's Y drives C_Y (as sizing/converters.py);
- vectors: every input combination (binary order); latch and DFF: SEQUENCES below (transparency,
  hold, data stable one vector before and changed one vector after each clock edge, both clock
  edges with both data values; D toggles both ways while each value is held). Each vector is held
  STEP (at sizing.json's I_SS; step_for(i_ss) scales it with 1 / I_SS) and sampled at its end
  (STEP - 10 ns); the model runs on the same vectors with step_ns = STEP.
Checks per vector:
- function: sign(Z - Z_N) (stscl_to_cmos: Y > VDD/2) equals the model's Z. Where the model
  gives x (a latch before its first capture: ngspice starts it from a DC point that may be
  metastable) nothing is checked; only the first vector of a sequence may be x;
- swing: plain STSCL outputs |Z - Z_N| within V_SW +-SWING_TOL and above 4 n U_T (the
  replica-bias spec, sizing/replica_bias.py); SFB outputs above 4 n U_T of the corner and
  temperature; stscl_from_cmos above max(V_SW (1 - SWING_TOL), 4 n U_T) (its spec in
  sizing/converters.py); stscl_to_cmos Y within FULL of the rail it should be at;
- settled: the sample moves by at most SETTLE_V over the last quarter of the vector;
- SFB cells, what they drive: the plain stscl_buf on each output pair (its load) must work:
  its output equals the model's, within V_SW +-SWING_TOL and above 4 n U_T, settled (an SFB
  output's high level is VDD - V_GS of the follower: the driven pair's tail needs room below it).
"""
import argparse
import itertools
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field

from flow.extraction import extracted_netlist
from flow.runner import write_atomic
from sizing.converters import C_Y, FULL
from sizing.limits import four_nut
from sizing.replica_bias import SWING_TOL, limits, sizing
from stscl import cell_registry, spec
from verify import ngspice_run, pex_crosscheck, subckt, verilog_sim
from verify.ngspice_deck import run as ngspice, value

ROOT = cell_registry.ROOT
BUILD = os.path.join(ROOT, "build", "postlayout")
REPORT = os.path.join(ROOT, "reports", "postlayout.md")
CORNERS = (("tt", 27), ("ss", 125))
VDDS = (0.7, 1.2)
STEP = 4e-6             # each vector held 4 us at sizing.json's I_SS (10 nA into ~12 fF: tau ~0.25-0.4 us)
EDGE = 100e-9           # input ramps
SAMPLE_BEFORE = 10e-9   # sample this long before the next vector
# the transient's print step (and so its largest step): a vector's length / STEPS_PER_VECTOR. The
# samples are settled levels, found by interpolation: at 200 per vector they agree with 50 to 0.1 mV
# (tests/test_postlayout.py: test_samples_do_not_depend_on_the_step), at a quarter of the run time
STEPS_PER_VECTOR = 50
SETTLE_V = spec.number("limits", "settle_v")  # the specification's: largest move of a sample over its vector's last quarter
CONVERTERS = ("stscl_to_cmos", "stscl_from_cmos")
CMOS_INPUTS = {"stscl_from_cmos": ("A",)}
LOAD = "stscl_buf"
LOAD_NAME = "postlayout_load_buf"
INPUT_DRIVER = LOAD     # each differential input pair is driven by this extracted cell (under LOAD_NAME)

# clocked cells: (vector, what it covers); the latch is transparent while CK is high, the
# DFF takes D on the rising edge of CK
SEQUENCES = {
    "dlatch": [({"CK": 1, "D": 0}, "transparent"), ({"D": 1}, "transparent: Q follows D"),
               ({"D": 0}, "transparent: Q follows D"), ({"D": 1}, "D set up one vector before the falling edge"),
               ({"CK": 0}, "falling edge: hold 1"), ({"D": 0}, "D changed after the edge: Q holds 1"),
               ({"D": 1}, "holding 1: D toggles back"), ({"D": 0}, "holding 1: D toggles; set up before the rising edge"),
               ({"CK": 1}, "rising edge: transparent, Q = 0"), ({"D": 1}, "transparent"),
               ({"D": 0}, "D set up before the falling edge"), ({"CK": 0}, "falling edge: hold 0"),
               ({"D": 1}, "D changed after the edge: Q holds 0"), ({"D": 0}, "holding 0: D toggles back"),
               ({"D": 1}, "holding 0: D toggles; set up before the rising edge"), ({"CK": 1}, "rising edge: Q = 1")],
    "dff": [({"CK": 0, "D": 0}, "master transparent"), ({"CK": 1}, "rising edge: Q = 0"),
            ({"D": 1}, "D changed after the rising edge: Q holds 0"), ({"D": 0}, "CK high, D toggles back: Q holds 0"),
            ({"CK": 0}, "falling edge: Q holds 0"), ({"D": 1}, "CK low, master tracks D: Q holds 0"),
            ({"D": 0}, "CK low, D toggles back: Q holds 0"), ({"D": 1}, "D set up one vector before the rising edge"),
            ({"CK": 1}, "rising edge: Q = 1"), ({"D": 0}, "D changed after the rising edge: Q holds 1"),
            ({"D": 1}, "CK high, D toggles back: Q holds 1"), ({"CK": 0}, "falling edge: Q holds 1"),
            ({"D": 0}, "CK low, master tracks D: Q holds 1"), ({"D": 1}, "CK low, D toggles back: Q holds 1"),
            ({"D": 0}, "D set up"), ({"CK": 1}, "rising edge: Q = 0"), ({"D": 1}, "D set up"),
            ({"CK": 0}, "falling edge: Q holds 0"), ({"CK": 1}, "rising edge: Q = 1")],
}


def logic_cells():
    """Every logic cell of the registry, converters included (in registry order)."""
    out = [c.name for c in cell_registry.cells() if c.logic or c.name in CONVERTERS]
    missing = [n for n in CONVERTERS if n not in out]
    if missing:
        raise RuntimeError(f"no {missing} in the registry")
    return out


def kind(name):
    if name in CONVERTERS:
        return name
    return "sfb" if "_sfb" in name else "plain"


def sequence(name):
    for key, seq in SEQUENCES.items():
        if name.startswith(f"stscl_{key}"):
            return seq
    return None


def stimulus(name):
    """(vectors for verify.verilog_sim.simulate, what each covers)."""
    inputs, _, _ = verilog_sim.ports(name)
    seq = sequence(name)
    if seq:
        return [dict(v) for v, _ in seq], [w for _, w in seq]
    true = [p for p in inputs if not (p.endswith("_N") and p[:-2] in inputs)]
    vecs = [dict(zip(true, bits)) for bits in itertools.product((0, 1), repeat=len(true))]
    return vecs, [" ".join(f"{p}={v}" for p, v in vec.items()) for vec in vecs]


def output_pairs(name):
    """[(true, complement or None)] of the model's outputs."""
    _, outputs, _ = verilog_sim.ports(name)
    return [(o, f"{o}_N" if f"{o}_N" in outputs else None) for o in outputs if not o.endswith("_N")]


def output_caps(sim_path, name):
    """{output: (wire fF, junction fF)} from the extracted netlist's C lines (CJW*: junction)."""
    wire, junction = {}, {}
    caps_all = pex_crosscheck.magic_caps(sim_path)
    jcaps = {}
    for line in open(sim_path):
        if line.startswith("CJW"):
            p = line.split()
            v = p[3]
            jcaps[(p[1], p[2])] = jcaps.get((p[1], p[2]), 0.0) + float(v[:-1]) * {"f": 1, "p": 1e3, "a": 1e-3}[v[-1]]
    for o in subckt.ports(open(sim_path).read(), name):
        if re.match(r"^(Z|Q|Y)", o):
            j = pex_crosscheck.total(jcaps, o)
            wire[o], junction[o] = pex_crosscheck.total(caps_all, o) - j, j
    return {o: (wire[o], junction[o]) for o in wire}


@dataclass
class Point:
    cell: str
    corner: str
    temp: int
    vdd: float
    outputs: list                       # output pin names measured
    samples: list                       # per vector: {out: V (diff or Y)}
    early: list                         # per vector: the same, STEP/4 earlier
    model: list                         # per vector: the model's outputs
    what: list
    failures: list = field(default_factory=list)
    swing_min: float = 0.0              # V (diff outputs) or worst rail distance (Y, V)
    seconds: float = 0.0
    caps: dict = field(default_factory=dict)
    i_ss: float = None                  # the bias cell's reference current (None: sizing.json's I_SS)
    step: float = STEP                  # how long each vector was held
    driven: list = None                 # SFB cells: per vector {out: |Z - Z_N| of the plain buffer it drives}
    driven_early: list = None           # the same, STEP/4 earlier

    @property
    def ok(self):
        return not self.failures

    def tag(self):
        return f"{self.cell} {self.corner} {self.temp} C {self.vdd} V"


def step_for(i_ss=None):
    """How long each vector is held: STEP at sizing.json's I_SS, scaled with 1 / I_SS (the
    outputs slew and settle with I_SS / C)."""
    i0 = sizing()["I_SS"]
    return STEP * i0 / (i0 if i_ss is None else i_ss)


def coordinates(corner, temp, vdd, i_ss=None, step=None):
    """'<corner>_<temp>C_<vdd>V_<I_SS>nA_<step>us' of a point (I_SS default sizing.json's, step
    default step_for(I_SS)): every coordinate that tells one point of a cell from another."""
    i_ss = sizing()["I_SS"] if i_ss is None else i_ss
    step = step_for(i_ss) if step is None else step
    return f"{corner}_{temp}C_{vdd:g}V_{i_ss * 1e9:g}nA_{step * 1e6:g}us"


def run_dir_of(name, corner, temp, vdd, i_ss=None, step=None, run_dir=None, **_):
    """The run folder of a point: run_dir if given, else build/postlayout/<cell>/<coordinates>."""
    return run_dir or os.path.join(BUILD, name, coordinates(corner, temp, vdd, i_ss, step))


def _pwl(levels, v_of, step=STEP):
    pts = [f"0 {v_of(levels[0])}"]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            t = k * step
            pts.append(f"{t:.9g} {v_of(levels[k - 1])} {t + EDGE:.9g} {v_of(levels[k])}")
    return "pwl(" + " ".join(pts) + ")"


def driven_pairs(inputs, cmos=()):
    """[(pin, its complement)]: every differential input pair (P and P_N both inputs, P not a CMOS
    input), each driven by the extracted INPUT_DRIVER."""
    return [(p, f"{p}_N") for p in inputs if f"{p}_N" in inputs and p not in cmos]


def deck(name, corner, temp, vdd, steps, cell_net, bias_net, load_net, i_ss=None, step=STEP):
    """One ngspice deck: the cell on the extracted bias (fed i_ss, default sizing.json's I_SS),
    its vectors (each held `step`), its loads, the samples."""
    s = sizing()
    v_sw, i_ss = s["V_SW"], (s["I_SS"] if i_ss is None else i_ss)
    ports = subckt.ports(open(cell_net).read(), name)
    nodes = {p: p.lower() for p in ports}
    nodes.update(VDD="vdd", VSS="0", VBN="vbn", VBP="vbp")
    d = [f"* post-layout check {name} {corner} {temp} C VDD {vdd}", f".lib cornerMOSlv.lib mos_{corner}",
         f".include {bias_net}", f".include {cell_net}"]
    # the load (and driver) buffer under its own name: the cell under test may be a (damaged) stscl_buf
    d.append(re.sub(rf"(?im)^\.subckt\s+{LOAD}\b", f".subckt {LOAD_NAME}", open(load_net).read()).rstrip())
    d += [f".option temp={temp} method=gear", f"vdd vdd 0 {vdd}", f"iref vdd vbn {i_ss}",
          f"vref vref 0 {vdd - v_sw:.6f}", "XBIAS vbn vbp vref vdd 0 stscl_bias"]
    cmos = CMOS_INPUTS.get(name, ())
    inputs = list(steps[0])
    pairs = driven_pairs(inputs, cmos)
    fed = {q: f"i_{q.lower()}" for pair in pairs for q in pair}     # a driver's input, not the cell's pin
    for p in inputs:
        levels = [int(st[p]) for st in steps]
        if p in cmos:
            v_of = lambda b: f"{vdd * b:.6f}"
        else:
            v_of = lambda b: f"{vdd - v_sw * (1 - b):.6f}"
        d.append(f"v_{p.lower()} {fed.get(p, nodes[p])} 0 {_pwl(levels, v_of, step)}")
    for k, (p, pn) in enumerate(pairs):
        d.append(f"XDRV{k} {fed[p]} {fed[pn]} {nodes[p]} {nodes[pn]} vbn vbp vdd 0 {LOAD_NAME}")
    d.append(f"XDUT {' '.join(nodes[p] for p in ports)} {name}")
    meas, lets = [], []
    for k, (o, on) in enumerate(output_pairs(name)):
        if on:
            lets.append(f"let d_{o.lower()} = v({nodes[o]}) - v({nodes[on]})")
            d.append(f"XLOAD{k} {nodes[o]} {nodes[on]} l{k} l{k}_n vbn vbp vdd 0 {LOAD_NAME}")
            sig = f"d_{o.lower()}"
            if kind(name) == "sfb":     # the plain buffer an SFB output drives must work too
                lets.append(f"let g_{o.lower()} = v(l{k}) - v(l{k}_n)")
                for i in range(len(steps)):
                    t = (i + 1) * step - SAMPLE_BEFORE
                    meas.append(f"meas tran t{i}_{o.lower()} find g_{o.lower()} at={t:.9g}")
                    meas.append(f"meas tran u{i}_{o.lower()} find g_{o.lower()} at={t - step / 4:.9g}")
        else:
            d.append(f"cload{k} {nodes[o]} 0 {C_Y}")
            lets.append(f"let d_{o.lower()} = v({nodes[o]})")
            sig = f"d_{o.lower()}"
        for i in range(len(steps)):
            t = (i + 1) * step - SAMPLE_BEFORE
            meas.append(f"meas tran s{i}_{o.lower()} find {sig} at={t:.9g}")
            meas.append(f"meas tran e{i}_{o.lower()} find {sig} at={t - step / 4:.9g}")
    d += [".control", f"tran {step / STEPS_PER_VECTOR:.6g} {len(steps) * step:.9g}"] + lets + meas + [".endc", ".end", ""]
    return "\n".join(d)


def simulate_point(name, corner, temp, vdd, cell_net=None, bias_net=None, load_net=None, model_dir=None,
                   run_dir=None, tag="", i_ss=None, step=None, timeout=120):
    """Run one cell at one corner and supply, the bias fed i_ss (default sizing.json's I_SS),
    each vector held step (default step_for(i_ss)); returns a checked Point."""
    t0 = time.time()
    step = step_for(i_ss) if step is None else step
    vecs, what = stimulus(name)
    steps = verilog_sim.vectors(verilog_sim.ports(name)[0], vecs)
    model = verilog_sim.simulate(name, vecs, step_ns=step * 1e9, model_dir=model_dir)
    cell_net = cell_net or extracted_netlist(name)
    bias_net = bias_net or extracted_netlist("stscl_bias")
    load_net = load_net or extracted_netlist(LOAD)
    text = deck(name, corner, temp, vdd, steps, cell_net, bias_net, load_net, i_ss, step)
    # one folder per point (ngspice_deck.run claims it: verify/ngspice_run.py)
    out = ngspice(text, run_dir_of(name, corner, temp, vdd, i_ss, step, run_dir),
                  f"{name}{tag}_{coordinates(corner, temp, vdd, i_ss, step)}", timeout=timeout)
    outs = [o for o, _ in output_pairs(name)]
    samples = [{o: value(out, f"s{i}_{o.lower()}") for o in outs} for i in range(len(steps))]
    early = [{o: value(out, f"e{i}_{o.lower()}") for o in outs} for i in range(len(steps))]
    p = Point(name, corner, temp, vdd, outs, samples, early, model, what, seconds=time.time() - t0,
              i_ss=i_ss, step=step)
    if kind(name) == "sfb":
        p.driven = [{o: value(out, f"t{i}_{o.lower()}") for o in outs} for i in range(len(steps))]
        p.driven_early = [{o: value(out, f"u{i}_{o.lower()}") for o in outs} for i in range(len(steps))]
    p.caps = output_caps(cell_net, name)
    check(p)
    return p


def check(p):
    """Fill p.failures and p.swing_min (see the module docstring)."""
    _, v_sw = limits()
    floor4 = four_nut(p.corner, p.temp, p.i_ss)
    k = kind(p.cell)
    bad, swings = [], []
    for i, (smp, early, mod) in enumerate(zip(p.samples, p.early, p.model)):
        at = f"vector {i} ({p.what[i]})"
        if i and any(mod[o] == "x" for o in p.outputs):
            bad.append(f"{at}: the model gives x after the first vector (the sequence leaves a state unknown)")
        for o in p.outputs:
            v = smp[o]
            if mod[o] == "x":
                continue        # a state the model leaves unknown (before the first capture): no spec
            if abs(v - early[o]) > SETTLE_V:
                bad.append(f"{at}: {o} not settled ({early[o] * 1e3:.1f} -> {v * 1e3:.1f} mV over the last quarter)")
            if k == "stscl_to_cmos":
                got = int(v > p.vdd / 2)
                rail_gap = (p.vdd - v) if got else v
                swings.append(p.vdd - rail_gap)
                if rail_gap > FULL * p.vdd:
                    bad.append(f"{at}: swing: {o} = {v:.3f} V is not within {FULL:.0%} of a rail")
            else:
                got = int(v > 0)
                sw = abs(v)
                swings.append(sw)
                if k == "plain" and abs(sw - v_sw) > SWING_TOL * v_sw:
                    bad.append(f"{at}: swing: |{o} - {o}_N| = {sw * 1e3:.1f} mV outside V_SW "
                               f"{v_sw * 1e3:.0f} mV +-{SWING_TOL:.0%}")
                elif k == "stscl_from_cmos" and sw < (1 - SWING_TOL) * v_sw:
                    bad.append(f"{at}: swing: |{o} - {o}_N| = {sw * 1e3:.1f} mV below V_SW (1 - {SWING_TOL:.0%})")
                if sw < floor4:
                    bad.append(f"{at}: swing: |{o} - {o}_N| = {sw * 1e3:.1f} mV below 4nU_T {floor4 * 1e3:.1f} mV")
            if mod[o] != "x" and got != mod[o]:
                bad.append(f"{at}: function: {o} = {got} (ngspice, {v * 1e3:+.1f} mV) but the Verilog model gives {mod[o]}")
    if p.driven is not None:
        swings += _check_driven(p, floor4, v_sw, bad)
    p.failures = bad
    p.swing_min = min(swings)
    return bad


def _check_driven(p, floor4, v_sw, bad):
    """An SFB cell's outputs must drive a plain STSCL input: the plain buffer on each output pair
    (its load) gives the model's value, within V_SW +-SWING_TOL and above 4 n U_T, settled.
    Returns its swings."""
    swings = []
    for i, (smp, early, mod) in enumerate(zip(p.driven, p.driven_early, p.model)):
        at = f"vector {i} ({p.what[i]}): the stscl_buf {{o}} drives"
        for o in p.outputs:
            if mod[o] == "x":
                continue
            v, sw = smp[o], abs(smp[o])
            swings.append(sw)
            if abs(v - early[o]) > SETTLE_V:
                bad.append(f"{at.format(o=o)}: not settled ({early[o] * 1e3:.1f} -> {v * 1e3:.1f} mV over the last quarter)")
            if abs(sw - v_sw) > SWING_TOL * v_sw or sw < floor4:
                bad.append(f"{at.format(o=o)}: swing: {sw * 1e3:.1f} mV outside V_SW {v_sw * 1e3:.0f} mV "
                           f"+-{SWING_TOL:.0%} or below 4nU_T {floor4 * 1e3:.1f} mV")
            if int(v > 0) != mod[o]:
                bad.append(f"{at.format(o=o)}: function: {int(v > 0)} ({v * 1e3:+.1f} mV) but the Verilog model gives {mod[o]}")
    return swings


class RunsFailed(RuntimeError):
    """Runs of points that failed (ngspice error or time-out, extraction, the model): no point is
    made of them; the message names each run and its error."""

    def __init__(self, failed, total):
        self.failed = failed
        super().__init__(f"{len(failed)} of {total} post-layout runs failed: " + "; ".join(
            f"{label(j)} ({run_dir_of(*j[:4], **j[4])}): {type(e).__name__}: {e}" for j, e in failed))


def label(job):
    """'<cell> <corner> <temp> C <vdd> V[ <I_SS> nA]' of a run_points job."""
    name, corner, temp, vdd, kw = job
    cur = "" if kw.get("i_ss") is None else f" {kw['i_ss'] * 1e9:g} nA"
    return f"{name} {corner} {temp} C {vdd} V{cur}"


def jobs_for(names):
    return [(n, c, t, v) for n in names for c, t in CORNERS for v in VDDS]


def extract(names, jobs=2):
    """The extracted netlists of names, the bias and the load (each once; extracted_netlist
    rebuilds only what is stale)."""
    with ThreadPoolExecutor(jobs) as pool:
        list(pool.map(extracted_netlist, ["stscl_bias", LOAD] + [n for n in names if n != LOAD]))


def run_points(todo, jobs=2, progress=True, **kw):
    """Each (cell, corner, temp, vdd[, {simulate_point keywords}]) of todo, `jobs` ngspice processes
    at a time, each in its own folder (run_dir_of; ngspice_run.SharedFolder before any run when two
    share one), in todo's order; a progress line per point. Returns [Point]. A run that fails
    (ngspice error or time-out, extraction, the model) is no point: the others finish, then
    RunsFailed names every failed run."""
    t0 = time.time()
    todo = [tuple(j[:4]) + (dict(kw, **(j[4] if len(j) == 5 else {})),) for j in todo]
    ngspice_run.one_folder_each([(label(j), run_dir_of(*j[:4], **j[4])) for j in todo])
    out, failed = [None] * len(todo), []
    with ThreadPoolExecutor(jobs) as pool:
        futures = {pool.submit(simulate_point, *j[:4], **j[4]): k for k, j in enumerate(todo)}
        for i, f in enumerate(as_completed(futures), 1):
            j = todo[futures[f]]
            try:
                p = out[futures[f]] = f.result()
            except Exception as e:          # no point: the flow stops once the others finish
                failed.append((j, e))
                if progress:
                    print(f"[{i}/{len(todo)}] {label(j):42s} RUN FAILED  {type(e).__name__}: {e}", flush=True)
                continue
            if progress:
                print(f"[{i}/{len(todo)}] {label(j):42s} {'pass' if p.ok else 'FAIL'}  swing min "
                      f"{_swing(p)}  {p.seconds:.1f} s" + ("" if p.ok else f"  {p.failures[0]}"), flush=True)
    if failed:
        raise RunsFailed(failed, len(todo))
    if progress:
        print(f"{sum(p.ok for p in out)} of {len(out)} points pass ({time.time() - t0:.0f} s)", flush=True)
    return out


def run(names=None, jobs=2, progress=True):
    """Every (cell, corner, supply) point, `jobs` ngspice processes at a time. Returns [Point]."""
    names = names or logic_cells()
    extract(names, jobs)
    return run_points(jobs_for(names), jobs, progress)


def _swing(p):
    if kind(p.cell) == "stscl_to_cmos":
        return f"Y {(p.vdd - p.swing_min) * 1e3:.1f} mV off its rail at worst"
    return f"{p.swing_min * 1e3:.1f} mV"


def _caps(p):
    return ", ".join(f"{o} {w:.2f}+{j:.2f}={w + j:.2f} fF" for o, (w, j) in p.caps.items())


def report(points, seconds):
    four_nut, v_sw = limits()
    s = sizing()
    lines = ["# Post-extraction functional check", "",
             "`python -m flow.postlayout` (`make postlayout`): each logic cell's extracted netlist",
             "(flow.extraction: Magic parasitic C + the load wells' NWell junction C) in ngspice, on the",
             f"EXTRACTED stscl_bias ({s['I_SS'] * 1e9:.0f} nA into VBN, VREF = VDD - V_SW), against its Verilog",
             "model (views/verilog, run in Icarus on the same vectors). Each differential input pair",
             "driven by an extracted stscl_buf whose inputs ramp at STSCL levels (VDD /",
             f"VDD - {v_sw * 1e3:.0f} mV; stscl_from_cmos's A at VDD / 0), {EDGE * 1e9:.0f} ns edges; every input",
             f"combination, latch and DFF sequences over transparency, hold, set-up and hold around both",
             f"clock edges. Each vector held {STEP * 1e6:.0f} us and sampled {SAMPLE_BEFORE * 1e9:.0f} ns before the",
             f"next; settled: the sample moves at most {SETTLE_V * 1e3:.0f} mV over the vector's last quarter.",
             f"Load: each differential output pair drives one extracted stscl_buf (fan-out 1);",
             f"stscl_to_cmos's Y drives {C_Y * 1e15:.0f} fF.", "",
             f"Swing spec: plain outputs within V_SW {v_sw * 1e3:.0f} mV +-{SWING_TOL:.0%} and above 4 n U_T;",
             "SFB outputs above 4 n U_T; stscl_from_cmos above V_SW (1 - "
             f"{SWING_TOL:.0%}) and 4 n U_T (sizing/converters.py); stscl_to_cmos Y within {FULL:.0%} of",
             f"its rail. 4 n U_T: tt 27 C {four_nut[('tt', 27)] * 1e3:.1f} mV, ss 125 C "
             f"{four_nut[('ss', 125)] * 1e3:.1f} mV.",
             "C per output: from the extracted netlist, wire (Magic) + NWell junction = total. Swing: the",
             "smallest |Z - Z_N| over the vectors (stscl_to_cmos: how far Y stays from the rail it should",
             "be at, at worst).", "",
             "| cell | corner | C per output | function vs model | swing min | vectors |",
             "|---|---|---|---|---|---|"]
    for p in points:
        verdict = "match" if not any("function" in f for f in p.failures) else "MISMATCH"
        sw_ok = not any("swing" in f or "settled" in f for f in p.failures)
        lines.append(f"| {p.cell} | {p.corner} {p.temp} C {p.vdd} V | {_caps(p)} | {verdict} | "
                     f"{_swing(p)}{'' if sw_ok else ' FAIL'} | {len(p.samples)} |")
    failed = [p for p in points if not p.ok]
    lines += ["", f"{len(points) - len(failed)} of {len(points)} cell/corner points pass; {seconds:.0f} s on "
              f"two ngspice workers.", "", "Failures: none" if not failed else "Failures (per point; the whole list: `python -m flow.postlayout` prints every one):", ""]
    lines += [f"- {p.tag()}: {len(p.failures)} failed check(s); first: {p.failures[0]}" for p in failed]
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("names", nargs="*")
    args = ap.parse_args(argv)
    t0 = time.time()
    points = run(args.names or None, args.jobs)
    if not args.names:
        write_atomic(REPORT, report(points, time.time() - t0))
        print(f"wrote {REPORT}")
    for p in points:
        for f in p.failures:
            print(f"FAIL {p.tag()}: {f}")
    return 0 if all(p.ok for p in points) else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RunsFailed as e:
        print(f"make postlayout: {e}", file=sys.stderr)
        sys.exit(2)
