"""Supply current of the routed block (issue 14, its last figure): the VDD current of nimble_block as a whole,
split into its STSCL part (our cells, the replica bias and its reference current included) and its CMOS part
(the kit cells), each part's peak-to-peak current and largest di/dt and their ratios, beside the cells' figures
of flow/proof_supply.py.

  python -m flow.block_supply [--jobs N]      (make block-supply)
      -> the section "## The routed block's VDD" of reports/proof-supply.md, the "supply current routed block"
         rows of reports/not-yet-met.md, build/block_supply/block.png (the parts' currents on one time axis)

The netlist (flow/block_spice.py): the routed block as make block left it (build/block: write_cdl's netlist,
the one the kit LVS matched, and OpenRCX's SPEF of the routing; made by `python -m flow.block --no-write` if
missing), our cells as their Magic-extracted netlists, the kit cells as the kit's own (schematic) netlists.
OpenRCX, not Magic: the platform holds its extraction rules (platforms/ihp-sg13g2/rcx_patterns.rules) and
ORFS's final stage writes the SPEF; it extracts the routing only (each net's R, its C to ground and to the
nets beside it), which is what the cells' own netlists lack. Every VDD pin of ours on one source (vstscl),
every kit cell's on another (vcmos), both at VDD; the supply grid itself is ideal (no R, no L).

Bench (tt 27 C): the block's one supply at VDD (1.2 V: its kit cells' core supply, our cells on the same
rails); I_SS into VBN from vstscl, VREF = VDD - V_SW from a source of its own; rst_n held high; clk, din and
sel from ideal sources with raised-cosine edges KIT_EDGE long (flow.proof_supply's CMOS edge) at the clock the
block is timed at (block/nimble_block.sdc: at proof-supply's 250 kHz a chain of six of our cells and the routing
did not settle between two edges; every STSCL output pair is checked at full swing before each clock edge): STIMULI, din
changing after the rising clock edge, sel after the falling one; C_L on each q output.

Time step: a survey run first (ngspice's own step control, at most COARSE; a breakpoint every SURVEY_FINE
through each input edge) finds where the CMOS part switches in the measured cycle (|dI/dt| of vcmos above
EVENT of its largest, and each input edge); each such event, padded by PAD_BEFORE / PAD_AFTER, is a window.
Then the measured runs: a breakpoint every FINE inside the windows and through every input edge of the run
(flow.proof_supply.window_grid), at most COARSE between (the figures reported), and again at CHECK, every step
x REFINE: from there the step quartered, the claim: each part's di/dt and I_pp within CONVERGED. (Quartering
the reported step instead, a run at 0.5 ps and 2.5 ns, would have taken over an hour of one core: 4 x 10.6 ns
of windows at 0.5 ps, about 29000 points at 0.1-0.2 s each.) A run whose deck is unchanged since its table was
written is not run again (build/block_supply/<run>/). Every window must end quiet (the CMOS part's current at its end
within QUIET of its peak). Two things the block needed that the single cells did not: the breakpoints
through every input edge (stepping into an edge from COARSE away, ngspice stopped with "timestep too small"
at a node inside stscl_bias), and METHOD = gear (on trap, ngspice's default, the parts' currents rang from
one 10 ns step to the next, 0.7 / 1.5 uA in the STSCL part, a numerical I_pp larger than the real one).

Figures over the last stimulus cycle (after SETTLE_CYCLES), as flow.proof_supply computes them: I_pp = max -
min; di/dt = the largest slope on the grid. The STSCL part also "own": its current outside each CMOS window
and COUPLED_AFTER past it (what a CMOS edge couples in, through the routing's coupling C and our converters'
inputs, flows while the edge moves). The CMOS part switches during its windows: its figures are whole.
"""
import hashlib
import os
import pickle
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from flow import block, block_spice, not_yet_met
from flow import proof_supply as ps
from flow.extraction import extracted_netlist
from flow.pvt import canonical
from flow.runner import jobs_parser, write_atomic
from sizing.converters import FULL, kit_spice
from sizing.replica_bias import SWING_TOL, sizing
from verify.ngspice_deck import run as ngspice, value

ROOT = ps.ROOT
BUILD = os.path.join(ROOT, "build", "block_supply")
CDL = os.path.join(block.BUILD, "checks", "nimble_block_top.cdl")
SPEF = os.path.join(block.RESULTS, "6_final.spef")
SOURCES = ("flow/block_supply.py", "flow/block_spice.py", "flow/spef.py")

CORNER, TEMP = ps.CORNER, ps.TEMP
VDD = ps.KIT_VDD                # the block's one supply
PERIOD = block.clock_period()   # the clock the block is timed at (block/nimble_block.sdc)
KIT_EDGE = ps.KIT.edge          # CMOS input edges
C_L = ps.C_L                    # on each output port
# port -> waveform, in clock periods (flow.proof_supply's form); every other input port held: HELD
STIMULI = {"clk": ("toggle", 0.25, 1), "din": ("toggle", 0.35, 2), "sel": ("toggle", 0.85, 2)}
HELD = {"rst_n": 1}
SETTLE_CYCLES = 1
COARSE = 10e-9                  # the largest step anywhere (the survey's and the runs')
FINE = 2e-12                    # the step inside a CMOS window
SURVEY_FINE = 10e-12            # the survey's step through each input edge
EVENT = 1e-2                    # the survey: a CMOS event where |dI/dt| of vcmos exceeds this of its largest
PAD_BEFORE = 0.2e-9             # a window starts this long before the event's first survey point
PAD_AFTER = 0.5e-9              # ... and ends this long after its last
QUIET = ps.QUIET                # the CMOS part has settled by a window's end
COUPLED_AFTER = ps.COUPLED_AFTER
REFINE, CONVERGED = ps.REFINE, ps.CONVERGED
CHECK = 1 / REFINE              # the convergence run: every step x REFINE (the reported figures are the finer)
SAMPLE_BEFORE = ps.SAMPLE_BEFORE    # outputs sampled this long before each clock edge
PAIRS = (("Z", "Z_N"), ("Q", "Q_N"))        # our cells' differential outputs
CMOS_OUTS = ("X", "Q", "Y")                 # a CMOS output pin (the kit's X / Q, our stscl_to_cmos's Y)
LUMPED = False                  # True: each routed net one node (block_spice.netlist)
METHOD = "gear"                 # ngspice: trap (its default) rang point to point on the 10 ns steps (0.7 / 1.5 uA)
TIMEOUT = 4 * 3600
PREFIX = "supply current routed block"      # the rows of reports/not-yet-met.md this flow owns
ISSUE = 14
HEADING = ps.BLOCK_HEADING


def cycle():
    """The stimulus' repeat, in periods."""
    return max(w[2] for w in STIMULI.values() if w[0] == "toggle")


def span():
    """(t0, t1): the measured cycle; the run ends at t1."""
    c = cycle() * PERIOD
    t0 = SETTLE_CYCLES * c + ps.OFFSET * PERIOD
    return t0, t0 + c


def input_edges(port=None):
    t_end = span()[1]
    return sorted(t for p, w in STIMULI.items() if port in (None, p) for t, _ in ps.edge_times(w, t_end, PERIOD))


# ------------------------------------------------------------------------------ the netlist

def routed():
    """The routed block (flow.block_spice.Block), routing it first if build/block holds none."""
    if not (os.path.exists(CDL) and os.path.exists(SPEF)):
        print("block-supply: build/block holds no routed block: python -m flow.block --no-write", flush=True)
        if block.main(["--no-write"]) != 0:
            raise RuntimeError("make block's flow failed")
    return block_spice.load(CDL, SPEF, block.kit_cdl(), block.our_cdl())


def probes(b):
    """([(instance, pin, node)] of our differential outputs, [(instance, pin, node)] of CMOS outputs)."""
    diff, cmos = [], []
    for inst in b.instances:
        for p, n in PAIRS:
            if inst.part == "stscl" and p in inst.nets and n in inst.nets:
                diff.append((inst.name, p, n, block_spice.pin_node(b, inst, p, inst.nets[p], LUMPED),
                             block_spice.pin_node(b, inst, n, inst.nets[n], LUMPED)))
        for p in CMOS_OUTS:
            if p in inst.nets and (inst.part == "cmos" or p == "Y"):
                cmos.append((inst.name, p, block_spice.pin_node(b, inst, p, inst.nets[p], LUMPED)))
    return diff, cmos


def deck(b, windows=(), refine=1, op=False, fine=None):
    """The routed block at VDD, each part's VDD on its own source; a breakpoint every (fine or FINE) / refine
    inside windows, at most COARSE / refine anywhere (op: its DC operating point only, each part's current
    printed)."""
    s = sizing()
    t_end = span()[1]
    lines, includes = block_spice.netlist(b, LUMPED)
    d = [f"* supply current of the routed block: {CORNER} {TEMP} C {VDD} V", f".lib cornerMOSlv.lib mos_{CORNER}",
         f".include {kit_spice()}"] + [f".include {f}" for f in includes] + lines
    d += [f".option temp={TEMP} {ps.TOLERANCES}" + (f" method={METHOD}" if METHOD else ""),
          f"vstscl {block_spice.SUPPLY['stscl']} 0 {VDD}", f"vcmos {block_spice.SUPPLY['cmos']} 0 {VDD}",
          f"iref {block_spice.SUPPLY['stscl']} {block_spice.node('VBN')} {s['I_SS']}",
          f"vref {block_spice.node('VREF')} 0 {VDD - s['V_SW']:.6f}"]
    for port, level in HELD.items():
        d.append(f"v_{port} {block_spice.node(port)} 0 {VDD * level}")
    srcs = []
    for port, wave in STIMULI.items():
        d += ps.input_source(f"v_{port}", block_spice.node(port), wave, 0, VDD, KIT_EDGE, t_end, PERIOD)
        srcs.append(f"v_{port}")
    outs = [p for p in b.ports if p not in STIMULI and p not in HELD and p not in ("VBN", "VREF", "VDD", "VSS")]
    d += [f"cl_{k} {block_spice.node(p)} 0 {C_L:.6g}" for k, p in enumerate(outs)]
    if windows:
        d += ps.window_grid(windows, (fine or FINE) / refine, t_end)
    diff, cmos = probes(b)
    nodes = sorted({x for *_, a, c in diff for x in (a, c)} | {n for *_, n in cmos})
    vecs = ["i(vstscl)", "i(vcmos)"] + [f"i({x})" for x in srcs] + [f"v({n})" for n in nodes]
    if op:
        return "\n".join(d + [".control", "op", "print i(vstscl) i(vcmos)", ".endc", ".end", ""])
    return "\n".join(d + ps._control(COARSE / refine, t_end, vecs, "wave.txt"))


def simulate(b, run_dir, windows=(), refine=1, fine=None):
    """The run's table; not run again when run_dir holds the table of this very deck (written after it)."""
    text = deck(b, windows, refine, fine=fine)
    table, cir = os.path.join(run_dir, "wave.txt"), os.path.join(run_dir, "block.cir")
    if not (os.path.exists(table) and os.path.exists(cir) and open(cir).read() == text
            and os.path.getmtime(table) >= os.path.getmtime(cir)):
        ngspice(text, run_dir, "block", timeout=TIMEOUT)
    return ps.read_table(table)


def operating_point(b, run_dir=None, text=None):
    """{stscl, cmos, block: the current drawn from VDD (A)} at the DC operating point (the inputs as at t = 0)
    of deck(b, op=True), or of the op deck text given."""
    out = ngspice(text or deck(b, op=True), run_dir or os.path.join(BUILD, "op"), "block", timeout=TIMEOUT)
    got = {part: -value(out, f"i(v{part})") for part in ("stscl", "cmos")}
    return dict(got, block=got["stscl"] + got["cmos"])


# ------------------------------------------------------------------------------ the windows

def events(t, i, t0, t1):
    """[(start, end)] of the survey's CMOS events in [t0, t1]: runs of points where |dI/dt| exceeds EVENT
    of its largest there, padded, merged where they meet."""
    m = (t >= t0 - PAD_AFTER) & (t <= t1)
    tt, ii = t[m], i[m]
    slope = np.abs(np.diff(ii) / np.diff(tt))
    hot = np.nonzero(slope > EVENT * slope.max())[0]
    spans = [(tt[k] - PAD_BEFORE, tt[k + 1] + PAD_AFTER) for k in hot]
    spans += [(e - PAD_BEFORE, e + KIT_EDGE + PAD_AFTER) for e in input_edges()]
    out = []
    for a, z in sorted(spans):
        a, z = max(a, t0), min(z, t1)
        if z <= a:
            continue
        if out and a <= out[-1][1]:
            out[-1] = (out[-1][0], max(out[-1][1], z))
        else:
            out.append((a, z))
    return out


# ------------------------------------------------------------------------------ the measurement

def input_windows():
    """[(start, end)] of every input edge: each run has its breakpoints through them (stepping into an edge
    from COARSE away, ngspice failed to converge: 'timestep too small' in the bias)."""
    return [(e, e + KIT_EDGE) for e in input_edges()]


def survey(b, run_dir=None):
    """The CMOS windows of the measured cycle, from a run on ngspice's own step control (a breakpoint every
    SURVEY_FINE through each input edge)."""
    w = simulate(b, run_dir or os.path.join(BUILD, "survey"), input_windows(), fine=SURVEY_FINE)
    return events(w["time"], -w["i(vcmos)"], *span())


def measure(b, windows, refine=1, run_dir=None):
    """{stscl, cmos, block: figures (flow.proof_supply.figures) of each part's current and of both; stscl_own:
    the STSCL part outside the CMOS windows; coupled_pp: its largest I_pp inside one; stim_peak; swing_min
    (the smallest |Z - Z_N| of ours before a clock edge, and where); rail_miss (a CMOS output's largest
    distance from a rail there, / VDD); quiet (the CMOS current at a window's end / its peak); t, i}."""
    run_dir = run_dir or os.path.join(BUILD, f"r{refine}")
    w = simulate(b, run_dir, list(windows) + input_windows(), refine)
    t, t0, t1 = w["time"], *span()
    fine, coarse = FINE / refine, COARSE / refine
    cur = {"stscl": -w["i(vstscl)"], "cmos": -w["i(vcmos)"]}
    cur["block"] = cur["stscl"] + cur["cmos"]
    res = {part: ps.figures(t, i, t0, t1, windows, fine, coarse) for part, i in cur.items()}
    coupled = [(a, z + COUPLED_AFTER) for a, z in windows]
    res["stscl_own"] = ps.figures(*ps.outside(t, cur["stscl"], coupled, t0, t1), t0, t1, [], fine, coarse)
    res["coupled_pp"] = max(ps.figures(t, cur["stscl"], a, z, [(a, z)], fine, coarse)["pp"] for a, z in coupled)
    m = (t >= t0) & (t <= t1)
    res["stim_peak"] = max(float(np.max(np.abs(w[k][m]))) for k in w if k.startswith("i(v_"))
    diff, cmos = probes(b)
    clocks = [e - SAMPLE_BEFORE for e in input_edges("clk") if t0 <= e < t1]
    swings = [(abs(np.interp(x, t, w[f"v({p})"]) - np.interp(x, t, w[f"v({n})"])), f"{inst} {a}/{c}")
              for inst, a, c, p, n in diff for x in clocks]
    res["swing_min"], res["swing_where"] = min(swings)
    res["rail_miss"] = max(min(abs(v), abs(VDD - v)) / VDD for *_, n in cmos for v in np.interp(clocks, t, w[f"v({n})"]))
    peak = res["cmos"]["peak"]
    res["quiet"], res["quiet_at"] = max((abs(np.interp(z, t, cur["cmos"])) / peak, z) for _, z in windows)
    res["t"], res["i"] = t, cur
    return res


def run(jobs, b=None, progress=True):
    """(block, windows, {refine: measure's result, "op": operating_point's}) at the step and at CHECK."""
    b = b or routed()
    t_start = time.time()
    windows = survey(b)
    if progress:
        print(f"block-supply: {len(windows)} CMOS windows, {sum(z - a for a, z in windows) * 1e9:.1f} ns in all "
              f"({time.time() - t_start:.0f} s); the runs at the step and at step x {REFINE}", flush=True)
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, 2))) as ex:
        futs = {r: ex.submit(measure, b, windows, r) for r in (1, CHECK)}
        res = {r: f.result() for r, f in futs.items()}
    res["op"] = operating_point(b)
    if progress:
        print(f"block-supply: measured ({time.time() - t_start:.0f} s)", flush=True)
    return b, windows, res


def change(a, b):
    return ps.change(a, b)


FIGS = (("stscl", "pp"), ("stscl", "didt"), ("cmos", "pp"), ("cmos", "didt"), ("block", "pp"), ("block", "didt"),
        ("stscl_own", "pp"), ("stscl_own", "didt"))


def failures(res):
    """What makes the study invalid: an STSCL output short of full swing or a CMOS one off its rail before a
    clock edge, a CMOS window not quiet at its end, a figure not converged."""
    r, coarse = res[1], res[CHECK]
    bad = []
    v_sw = sizing()["V_SW"]
    if r["swing_min"] < (1 - SWING_TOL) * v_sw:
        bad.append(("swing", f"{r['swing_where']}: |Z - Z_N| {r['swing_min'] * 1e3:.0f} mV before a clock edge, short "
                    f"of (1 - {SWING_TOL}) V_SW, at the {1 / PERIOD / 1e3:g} kHz clock the block is timed at "
                    f"(block/nimble_block.sdc)"))
    if r["rail_miss"] > FULL:
        bad.append(("rail", f"a CMOS output {r['rail_miss']:.2f} VDD from its rail before a clock edge"))
    if r["quiet"] > QUIET:
        bad.append(("settling", f"the CMOS part's current at a window's end {r['quiet']:.2g} of its peak (at "
                    f"{r['quiet_at'] * 1e6:.4g} us), above {QUIET:g}: that window is too short"))
    moved = [f"{part} {fig} {change(coarse[part][fig], r[part][fig]):.1%}" for part, fig in FIGS
             if not ps.converged(coarse[part][fig], r[part][fig])]
    if moved:
        bad.append(("convergence", f"from every step x {REFINE} to the step, beyond {CONVERGED:.0%}: " + ", ".join(moved)))
    return bad


def rows(bad):
    return [(f"{PREFIX} {what}", "make block-supply (flow/block_supply.py): reports/proof-supply.md", msg, ISSUE)
            for what, msg in bad]


# ------------------------------------------------------------------------------ what the report is made from

def bench_text():
    return repr(dict(corner=CORNER, temp=TEMP, vdd=VDD, period=PERIOD, edge=KIT_EDGE, c_l=C_L, stimuli=STIMULI,
                     held=HELD, settle=SETTLE_CYCLES, offset=ps.OFFSET, coarse=COARSE, fine=FINE, event=EVENT,
                     pad=(PAD_BEFORE, PAD_AFTER), quiet=QUIET, coupled=COUPLED_AFTER, refine=REFINE, check=CHECK,
                     converged=CONVERGED, sample=SAMPLE_BEFORE, tol=ps.TOLERANCES, sizing=sizing()))


def spef_text(path):
    """A SPEF as hashed: its *DATE line dropped (the only line that moves from run to run)."""
    return b"".join(l for l in open(path, "rb") if not l.startswith(b"*DATE"))


def input_files(b=None, cdl=CDL, spef_path=SPEF):
    """[(label, path)]: the routed netlist and SPEF, our extracted netlists it uses, the kit's netlist,
    sizing.json, the flow's modules."""
    b = b or block_spice.load(cdl, spef_path, block.kit_cdl(), block.our_cdl())
    ours = sorted({i.master for i in b.instances if i.part == "stscl"})
    out = [("build/block/checks/nimble_block_top.cdl", cdl), ("build/block/.../6_final.spef", spef_path)]
    out += [(os.path.relpath(extracted_netlist(c), ROOT), extracted_netlist(c)) for c in ours]
    out.append(("$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice", kit_spice()))
    out.append(("sizing/sizing.json", os.path.join(ROOT, "sizing", "sizing.json")))
    return out + [(src, os.path.join(ROOT, src)) for src in SOURCES + ps.SOURCES]


def inputs_hash(files=None, bench=None):
    h = hashlib.sha256()
    for label, path in files or input_files():
        h.update(label.encode() + b"\0")
        h.update((spef_text(path) if path.endswith(".spef") else canonical(path)) + b"\0")
    h.update((bench if bench is not None else bench_text()).encode())
    return h.hexdigest()


HASH_LINE = ("Inputs (sha256 of the routed netlist and its SPEF, the extracted netlists, the kit's netlist, "
             "sizing.json, the flow's modules and the bench): ")


def recorded_hash(text):
    m = re.search(re.escape(HASH_LINE) + r"`([0-9a-f]{64})`", text)
    return m.group(1) if m else None


# ------------------------------------------------------------------------------ the report section

_e = ps._e


OP_COLUMN = "I at the operating point (nA)"
PART_NAMES = {"stscl": "STSCL part", "cmos": "CMOS part", "block": "block (both)", "stscl_own": "STSCL part, own"}


def section(b, windows, res, digest=None):
    """The routed block's section of reports/proof-supply.md."""
    s = sizing()
    r, coarse = res[1], res[CHECK]
    ours = [i for i in b.instances if i.part == "stscl"]
    kit = [i for i in b.instances if i.part == "cmos"]
    ground, coupling = block_spice.wiring_c(b)
    n_res = sum(len(n.res) for n in b.nets.values())
    rc = max((v, k) for k, v in block_spice.rc_bound(b).items())
    left = ", ".join(f"{m} x {k}" for m, k in sorted(b.left_out.items())) or "none"
    t0, t1 = span()
    lines = [HEADING, "",
             f"Written by `python -m flow.block_supply` (`make block-supply`; the bench is its docstring). "
             f"{HASH_LINE}`{digest or inputs_hash()}`", "",
             f"The routed block of `make block` (reports/block.md) as one netlist (flow/block_spice.py): its "
             f"{len(b.instances)} instances as write_cdl wrote them for the kit LVS, {len(ours)} of ours as their "
             f"Magic-extracted netlists, {len(kit)} of the kit ({', '.join(sorted({i.master for i in kit}))}: the "
             f"input, clock-tree and output buffers the flow put in, and the flip-flops) as the kit's own netlists; "
             f"left out, no device: {left}. The routing between them as OpenRCX extracted it (the platform's "
             f"rules; `make block` writes 6_final.spef): {len(b.nets)} nets, {n_res} resistors, "
             f"{ground * 1e15:.0f} fF to ground and {coupling * 1e15:.0f} fF between nets (the largest sum of a "
             f"net's resistors times its C: {rc[0] * 1e12:.0f} ps, {rc[1]}), "
             f"{'each net one node' if LUMPED else 'each net its RC network as extracted'}. The STSCL part is every "
             f"instance of ours (stscl_bias and its reference current I_SS = {s['I_SS'] * 1e9:g} nA into VBN "
             f"included) on one VDD source, the CMOS part every kit instance on another; both at {VDD:g} V (the "
             f"block's one supply: its kit cells' core supply, our cells on the same rails), the grid between "
             f"them ideal. VREF = VDD - V_SW from a source of its own, rst_n held high, clk, din and sel from "
             f"ideal sources (their charge is not in I; their peak is below) with {KIT_EDGE * 1e12:g} ps "
             f"raised-cosine edges, the clock at {1 / PERIOD / 1e3:g} kHz (the rate the block is timed at, "
             f"block/nimble_block.sdc: a chain of six of our cells between two edges), din changing {STIMULI['din'][1] - STIMULI['clk'][1]:g} "
             f"periods after the rising clock edge, sel as long after the falling one, {C_L * 1e15:g} fF on each q; "
             f"{CORNER} {TEMP} C. The measured cycle: {cycle()} clock periods after {SETTLE_CYCLES} such cycle(s).", "",
             f"Time step: a survey run on ngspice's own step control (at most {COARSE * 1e9:g} ns) finds where "
             f"the CMOS part switches; {len(windows)} windows in the measured cycle "
             f"({sum(z - a for a, z in windows) * 1e9:.1f} ns in all), each run at a breakpoint every "
             f"{FINE * 1e12:g} ps, at most {COARSE * 1e9:g} ns between; and again with every step x {REFINE} "
             f"({FINE * REFINE * 1e12:g} ps, {COARSE * REFINE * 1e9:g} ns): from there the step quartered gives the "
             f"figures reported, the claim that none moves by more than {CONVERGED:.0%}. Gear integration and "
             f"breakpoints through every input edge (the docstring says why). "
             f"ngspice {ps.TOLERANCES}. STSCL part, own: its current outside each window and "
             f"{COUPLED_AFTER * 1e9:g} ns after it (what the CMOS edges couple in, through the routing's coupling C "
             f"and our converters' inputs, flows while they move; stscl_to_cmos's own output edges fall in the "
             f"windows too). The CMOS part switches inside its windows: its figures are whole.", "",
             f"| part | instances | {OP_COLUMN} | I mean (uA) | I_pp (A) | di/dt (A/s) | I_pp at step x {REFINE} (A) | "
             f"di/dt at step x {REFINE} (A/s) |", "|---|---|---|---|---|---|---|---|"]
    count = {"stscl": len(ours), "cmos": len(kit), "block": len(b.instances), "stscl_own": len(ours)}
    for part in ("stscl", "cmos", "block", "stscl_own"):
        a, z = r[part], coarse[part]
        op = _e(res["op"][part] * 1e9) if part in res["op"] else "-"
        lines.append(f"| {PART_NAMES[part]} | {count[part]} | {op} | {_e(a['mean'] * 1e6)} | {_e(a['pp'])} | "
                     f"{_e(a['didt'])} | {_e(z['pp'])} | {_e(z['didt'])} |")
    lines += ["", "Ratios, the CMOS part over the STSCL part (own: over the STSCL part's own current):", "",
              "| I_pp | di/dt | I_pp own | di/dt own |", "|---|---|---|---|",
              f"| {r['cmos']['pp'] / r['stscl']['pp']:.3g} | {r['cmos']['didt'] / r['stscl']['didt']:.3g} | "
              f"{r['cmos']['pp'] / r['stscl_own']['pp']:.3g} | {r['cmos']['didt'] / r['stscl_own']['didt']:.3g} |", "",
              "| check | value |", "|---|---|",
              f"| STSCL part: largest I_pp inside a window and {COUPLED_AFTER * 1e9:g} ns after (A) | {_e(r['coupled_pp'])} |",
              f"| inputs' peak current (A) | {_e(r['stim_peak'])} |",
              f"| smallest |Z - Z_N| of ours before a clock edge (mV) | {r['swing_min'] * 1e3:.0f} ({r['swing_where']}) |",
              f"| a CMOS output's largest distance from its rail before a clock edge (/ VDD) | {r['rail_miss']:.1e} |",
              f"| the CMOS part's current at a window's end / its peak, largest | {r['quiet']:.1e} |"]
    bad = failures(res)
    lines += ["", "Failures of the study (swing, rail, settling, convergence): "
              + ("; ".join(f"{w}: {m}" for w, m in bad) or "none"), "",
              "Plot (not committed): build/block_supply/block.png, |I| of the two parts on one time axis over the "
              "measured cycle, and around the CMOS part's largest di/dt.", ""]
    return "\n".join(lines)


def reported(text):
    """{part label: {column: value}} of the section's part table, and its ratio row {column: value}."""
    part = text.split(HEADING, 1)[1]
    tables = [[l for l in chunk.splitlines() if l.startswith("|")] for chunk in part.split("\n\n")]
    tables = [t for t in tables if t]
    head = [c.strip() for c in tables[0][0].strip()[1:-1].split("|")]
    parts = {}
    for row in tables[0][2:]:
        c = [x.strip() for x in row.strip()[1:-1].split("|")]
        parts[c[0]] = {h: float(v) for h, v in zip(head[1:], c[1:]) if v != "-"}
    head = [c.strip() for c in tables[1][0].strip()[1:-1].split("|")]
    c = [x.strip() for x in tables[1][2].strip()[1:-1].split("|")]
    return parts, {h: float(v) for h, v in zip(head, c)}


def ratio_problems(text):
    """Where the section's ratios are not its own figures' ratios (3 significant digits)."""
    parts, ratios = reported(text)
    s, own, c = parts[PART_NAMES["stscl"]], parts[PART_NAMES["stscl_own"]], parts[PART_NAMES["cmos"]]
    want = {"I_pp": c["I_pp (A)"] / s["I_pp (A)"], "di/dt": c["di/dt (A/s)"] / s["di/dt (A/s)"],
            "I_pp own": c["I_pp (A)"] / own["I_pp (A)"], "di/dt own": c["di/dt (A/s)"] / own["di/dt (A/s)"]}
    return [f"{k}: reported {ratios[k]:.3g}, its figures give {v:.3g}" for k, v in want.items()
            if abs(ratios[k] - v) > 0.01 * v]


# ------------------------------------------------------------------------------ the plot

def plot(res, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    r = res[1]
    t, t0, t1 = r["t"], *span()
    floor = 1e-12
    i_c = r["i"]["cmos"]
    m = (t >= t0) & (t <= t1)
    dt = np.diff(t[m])
    slope = np.where(dt > 0, np.abs(np.diff(i_c[m])) / np.where(dt > 0, dt, 1), 0)   # (a breakpoint repeats a time)
    e = t[m][int(np.argmax(slope))]
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(10, 3.8))
    for part in ("stscl", "cmos"):
        i = r["i"][part]
        ax1.plot((t[m] - t0) * 1e6, np.maximum(np.abs(i[m]), floor), lw=0.8, label=PART_NAMES[part])
        z = (t >= e - 1e-9) & (t <= e + 2e-9)
        ax2.plot((t[z] - e) * 1e9, np.maximum(np.abs(i[z]), floor), lw=0.8, label=PART_NAMES[part])
    return ps.finish_plot(fig, (ax1, ax2), (f"time in the measured cycle (us), clock {1 / PERIOD / 1e3:g} kHz",
                                            "time from the CMOS part's largest di/dt (ns)"),
                          (f"nimble_block, routed: VDD {VDD:g} V, {CORNER} {TEMP} C", "around that edge"), path)


def main(argv=None):
    a = jobs_parser(__doc__).parse_args(argv)
    t_start = time.time()
    b, windows, res = run(a.jobs)
    with open(os.path.join(BUILD, "results.pkl"), "wb") as f:     # the figures, kept beside the runs' tables
        pickle.dump((windows, res), f)
    text = section(b, windows, res, inputs_hash(input_files(b)))
    report = open(ps.REPORT).read()
    write_atomic(ps.REPORT, ps.with_block_section(report, text))
    bad = failures(res)
    not_yet_met.replace(PREFIX, rows(bad))
    png = plot(res, os.path.join(BUILD, "block.png"))
    print(text)
    print(f"wrote the routed block's section of {os.path.relpath(ps.REPORT, ROOT)}, {len(bad)} "
          f"{PREFIX!r} rows of {os.path.relpath(not_yet_met.PATH, ROOT)}, {os.path.relpath(png, ROOT)} "
          f"({time.time() - t_start:.0f} s)")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
