"""Delays of the Verilog models from our own characterisation -> views/verilog/stscl_delays.vh.

Each cell's hand-written CDL (stscl.cell_registry, cdl/cells/) is simulated in ngspice on the
kit models at tt, 27 C, VDD 1.2 V, with VBN / VBP from sizing/sizing.json "bias" (VBN_vdd;
the one VBP of every cell: the SFB cores swing more on their longer loads). Every differential input pair is driven by a
cell of the library (stscl_buf for plain cells, stscl_buf_sfb1 for SFB cells) from ideal
steps, so the cell sees real STSCL levels and slopes; every output carries LOAD_F to VSS.
A delay is the time from the 50 % point of the input at the cell's pins (the zero crossing
of the differential input; VDD/2 for a single-ended CMOS pin) to the 50 % point of the
output (zero crossing of Z - Z_N; VDD/2 for a CMOS output). Per cell the worst arc over all
sensitising states is kept (rise = Z or Q going high).
Latch / DFF: also $setup / $hold of D against the closing clock edge (latch: CK falling,
DFF: CK rising), found by bisection (resolution RES) of the D change time at which the new
value is (setup) or is not yet (hold) captured.
  python -m flow.verilog_delays [views/verilog/stscl_delays.vh]      (about 2 min, 2 ngspice at a time)
"""
import itertools
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from flow.runner import write_atomic
from sizing import spice
from stscl import cell_registry
from stscl.sizing_data import data

CORNER, TEMP, VDD = "tt", 27, 1.2
LOAD_F = 10e-15          # on every output, to VSS
T_STEP = 1.5e-6           # one input vector per step
T_EDGE = 20e-9           # ramp of the ideal sources feeding the driver cells
T_MAX = 5e-9             # ngspice maximum time step
RES = 1e-9               # setup / hold bisection resolution
WORKERS = 2
OUTPUTS = ("Z", "Q", "Y")
SUPPLIES = ("VBN", "VBP", "VDD", "VSS")
CONVERTERS = ("stscl_to_cmos", "stscl_from_cmos")   # measured once their CDL exists
OUT = os.path.join(cell_registry.ROOT, "views", "verilog", "stscl_delays.vh")


def subckt_pins(text):
    m = re.search(r"^\.SUBCKT\s+(\S+)\s+(.*)$", text, re.M | re.I)
    return m.group(1), m.group(2).split()


def spice_text(text):
    """CDL -> ngspice: the kit MOS models are subcircuits, so M instances become X. Instance
    names must be unique in a CDL (ngspice would merge or reject a repeated one): a repeated
    name is an error in the hand-written netlist, not renamed here."""
    out, seen = [], {}
    sub = subckt_pins(text)[0] if re.search(r"^\.SUBCKT", text, re.M | re.I) else "?"
    for k, l in enumerate(text.splitlines(), 1):
        if l[:1] in "Mm":
            name, rest = l.split(None, 1)
            if name.lower() in seen:
                raise ValueError(f"{sub}: instance name {name} used twice in the CDL "
                                 f"(lines {seen[name.lower()]} and {k}); instance names must be unique")
            seen[name.lower()] = k
            l = f"X{name} {rest}"
        out.append(l)
    return "\n".join(out) + "\n"


class Dut:
    """A cell to measure: its netlist, pins and kind."""

    def __init__(self, name, netlist):
        self.name, self.netlist = name, netlist
        self.pins = subckt_pins(netlist)[1]
        self.sfb = "_sfb" in name
        self.inputs = [p for p in self.pins if p not in OUTPUTS + SUPPLIES and not p.endswith("_N")]
        self.outputs = [p for p in self.pins if p in OUTPUTS]
        self.kind = "dff" if "_dff" in name else "latch" if "_dlatch" in name else "comb"

    def pair(self, p):
        return f"{p}_N" in self.pins


def duts():
    reg = {c.name: c for c in cell_registry.cells()}
    out = [Dut(c.name, c.netlist()) for c in reg.values() if c.logic]
    for n in CONVERTERS:
        if n in {d.name for d in out}:
            continue
        path = os.path.join(cell_registry.ROOT, "cdl", "cells", f"{n}.cdl")
        if n in reg and reg[n].cdl:
            out.append(Dut(n, reg[n].netlist()))
        elif os.path.exists(path):   # not in the registry yet: the core cell's values
            out.append(Dut(n, open(path).read().format(**cell_registry.core_values())))
    return out


def inputs_hash(dut_list=None):
    """sha256 of what the delays are measured from: each cell's netlist (by name), sizing.json and
    this bench's source. reports/verilog-delays.md records it beside the .vh it wrote (not the .vh
    itself: flow/pvt.py hashes every file of views/verilog), tests/test_verilog.py compares."""
    import hashlib
    h = hashlib.sha256()
    for d in sorted(dut_list or duts(), key=lambda d: d.name):
        h.update(d.name.encode() + b"\0" + d.netlist.encode() + b"\0")
    for path in (os.path.join(cell_registry.ROOT, "sizing", "sizing.json"), os.path.abspath(__file__)):
        with open(path, "rb") as f:
            h.update(os.path.basename(path).encode() + b"\0" + f.read() + b"\0")
    return h.hexdigest()


RECORD = os.path.join(cell_registry.ROOT, "reports", "verilog-delays.md")
HASH_LINE = "Inputs (sha256 of the cells' netlists, sizing/sizing.json and flow/verilog_delays.py): "


def record_text(digest, vh_path):
    return "\n".join(["# Verilog delays", "",
                      f"`python -m flow.verilog_delays` (`make verilog`) wrote {os.path.relpath(vh_path, cell_registry.ROOT)} "
                      "(the delays of the Verilog models: its header says how they are measured) from these inputs.", "",
                      HASH_LINE + f"`{digest}`", ""])


def recorded_hash(text):
    """The inputs hash the record (reports/verilog-delays.md) holds; ValueError when it holds none."""
    m = re.search("(?m)^" + re.escape(HASH_LINE) + r"`([0-9a-f]{64})`$", text)
    if not m:
        raise ValueError("the record holds no inputs hash: it was cut or is not make verilog's; run make verilog")
    return m.group(1)


def bias():
    """(VBN, VBP) at the characterisation point: one VBP for every cell."""
    b, k = data()["bias"], f"{CORNER}_{TEMP}_vdd{VDD}"
    return b["VBN_vdd"][k], b["VBP"][k]


def levels():
    """Ideal levels into the driver cells: an STSCL output pair, VDD and VDD - V_SW."""
    return VDD, VDD - data()["V_SW"]


def deck(dut, events, t_end, title):
    """events: [(time, pin, bit)] sorted, bit of a true input pin (its _N gets the complement)."""
    reg = {c.name: c for c in cell_registry.cells()}
    drv = reg["stscl_buf_sfb1" if dut.sfb else "stscl_buf"]
    vbn, vbp = bias()
    hi, lo = levels()
    d = spice.header(CORNER, title) + spice_text(dut.netlist)
    if drv.name != dut.name:
        d += spice_text(drv.netlist())
    d += f"vdd vdd 0 {VDD}\nvbn vbn 0 {vbn:.6f}\nvbp vbp 0 {vbp:.6f}\n"
    for p in dut.inputs:
        pts = [(t, b) for t, q, b in events if q == p]
        def pwl(levels_of):
            s, last = [], levels_of(pts[0][1])
            s.append(f"0 {last}")
            for t, b in pts[1:]:
                s.append(f"{t:.4e} {last}")
                last = levels_of(b)
                s.append(f"{t + T_EDGE:.4e} {last}")
            return " ".join(s)
        if dut.pair(p):
            d += f"vi_{p} i_{p} 0 PWL({pwl(lambda b: hi if b else lo)})\n"
            d += f"vi_{p}_n i_{p}_n 0 PWL({pwl(lambda b: lo if b else hi)})\n"
            d += f"xdrv_{p} i_{p} i_{p}_n {p} {p}_n vbn vbp vdd 0 {drv.name}\n"
        else:
            d += f"vi_{p} {p} 0 PWL({pwl(lambda b: VDD if b else 0.0)})\n"
    d += "xdut " + " ".join("0" if p == "VSS" else p.lower() for p in dut.pins) + f" {dut.name}\n"
    for p in dut.pins:
        if p in OUTPUTS or (p.endswith("_N") and p[:-2] in OUTPUTS):
            d += f"cl_{p} {p.lower()} 0 {LOAD_F:.3e}\n"
    nodes = [p.lower() for p in dut.pins if p not in SUPPLIES]
    d += (f".tran {T_MAX:.3e} {t_end:.4e}\n.control\n{spice.WR}option temp={TEMP}\nrun\n"
          f"wrdata {title}.txt " + " ".join(f"v({n})" for n in nodes) + "\n.endc\n.end\n")
    return d


def simulate(dut, events, t_end, tag):
    name = f"vlog_{dut.name}_{tag}"
    spice.run(name, deck(dut, events, t_end, name), timeout=300)
    tab = spice.table(name, f"{name}.txt")
    t = tab[next(iter(tab))]
    sig = {}
    for p in dut.pins:
        if p in SUPPLIES or p.endswith("_N"):
            continue
        v = tab[f"v({p.lower()})"]
        sig[p] = v - tab[f"v({p.lower()}_n)"] if dut.pair(p) else v - VDD / 2
    return t, sig


def crossing(t, v, t0, t1, rising):
    """First time in [t0, t1) at which v crosses 0 in the given direction (linear interp.)."""
    i = np.nonzero((t >= t0) & (t < t1))[0]
    for k in i[:-1]:
        a, b = v[k], v[k + 1]
        if (a < 0 <= b) if rising else (a >= 0 > b):
            return t[k] + (t[k + 1] - t[k]) * (-a) / (b - a)
    return None


def value_at(t, v, when):
    return float(np.interp(when, t, v))


def steps_to_events(steps):
    return [(k * T_STEP, p, b) for k, vec in enumerate(steps) for p, b in vec.items()]


def stimulus(dut):
    """Input vectors whose single-input changes cover every arc in every sensitising state."""
    ins = dut.inputs
    if dut.kind == "latch":
        seq = [(1, 0), (1, 1), (1, 0), (0, 0), (0, 1), (1, 1), (0, 1), (0, 0), (1, 0)]
        return [dict(CK=c, D=x) for c, x in seq]
    if dut.kind == "dff":
        seq = [(0, 0), (1, 0), (0, 0), (0, 1), (1, 1), (1, 0), (0, 0), (0, 1), (1, 1), (0, 1), (0, 0), (1, 0)]
        return [dict(CK=c, D=x) for c, x in seq]
    out = []
    for i, p in enumerate(ins):
        others = ins[:i] + ins[i + 1:]
        for ctx in itertools.product((0, 1), repeat=len(others)):
            base = dict(zip(others, ctx))
            out += [dict(base, **{p: 0}), dict(base, **{p: 1}), dict(base, **{p: 0})]
    return out


def arcs(dut):
    """Run the stimulus; return {(input, output, 'rise'|'fall'): worst delay in s}."""
    steps = stimulus(dut)
    t, sig = simulate(dut, steps_to_events(steps), len(steps) * T_STEP, "arcs")
    return arc_delays(dut, steps, t, sig)


def arc_delays(dut, steps, t, sig):
    """{(input, output, 'rise'|'fall'): the largest delay in s over the steps that switch that arc} of a
    run of `steps` (one input vector each T_STEP) whose waves are t, sig (simulate's)."""
    settle = 0.05  # V: an output at the end of a step must be at least this far from its 50 % point
    res = {}
    for k in range(1, len(steps)):
        changed = [p for p in dut.inputs if steps[k][p] != steps[k - 1][p]]
        if len(changed) != 1:
            continue
        p = changed[0]
        t0, t1 = k * T_STEP, (k + 1) * T_STEP
        tin = crossing(t, sig[p], t0, t1, bool(steps[k][p]))
        if tin is None:
            raise RuntimeError(f"{dut.name}: input {p} did not switch in step {k}")
        for o in dut.outputs:
            before, after = value_at(t, sig[o], t0 - T_MAX), value_at(t, sig[o], t1 - T_MAX)
            if abs(after) < settle:
                raise RuntimeError(f"{dut.name}: output {o} unresolved ({after * 1e3:.0f} mV) at step {k}")
            if abs(before) < settle or (before > 0) == (after > 0):
                continue
            tout = crossing(t, sig[o], tin, t1, after > 0)
            key = (p, o, "rise" if after > 0 else "fall")
            res[key] = max(res.get(key, 0.0), tout - tin)
    if not res:
        raise RuntimeError(f"{dut.name}: no arc switched its output")
    return res


def capture(dut, x, new):
    """D changes to `new` x seconds before the closing clock edge (x < 0: after it).
    Returns (new value captured?, measured offset clock-crossing minus D-crossing in s)."""
    T = T_STEP
    if dut.kind == "latch":   # transparent while CK high; closes on CK falling at 2T
        ev = [(0, "CK", 1), (0, "D", 1 - new), (2 * T, "CK", 0), (2 * T - x, "D", new)]
        t_edge, t_end, ck_rising = 2 * T, 3 * T, False
    else:                     # master transparent while CK low; captures on CK rising at 3T
        ev = [(0, "CK", 0), (0, "D", 1 - new), (T, "CK", 1), (2 * T, "CK", 0), (3 * T, "CK", 1),
              (3 * T - x, "D", new)]
        t_edge, t_end, ck_rising = 3 * T, 4 * T, True
    ev.sort(key=lambda e: e[0])
    tag = f"sh{new}_{int(round(x * 1e12))}"
    t, sig = simulate(dut, ev, t_end, tag)
    q = value_at(t, sig["Q"], t_end - T_MAX)
    tck = crossing(t, sig["CK"], t_edge, t_end, ck_rising)
    td = crossing(t, sig["D"], t_edge - x - T / 2, t_end, bool(new))
    if tck is None or td is None:
        raise RuntimeError(f"{dut.name}: clock or data did not switch in the setup/hold run")
    return (q > 0) == bool(new), tck - td


def setup_hold(dut, new):
    """Bisection on the D change time: (setup, hold) in s for D going to `new`."""
    lo, hi = -T_STEP / 3, T_STEP / 3
    ok_lo, _ = capture(dut, lo, new)
    ok_hi, off_hi = capture(dut, hi, new)
    if ok_lo or not ok_hi:
        raise RuntimeError(f"{dut.name}: capture not bracketed (D at -T/3: {ok_lo}, +T/3: {ok_hi})")
    off_lo = None
    while hi - lo > RES:
        mid = (lo + hi) / 2
        ok, off = capture(dut, mid, new)
        if ok:
            hi, off_hi = mid, off
        else:
            lo, off_lo = mid, off
    if off_lo is None:
        off_lo = capture(dut, lo, new)[1]
    return off_hi, -off_lo   # setup: D crossing this long before the edge; hold: after it


def measure(dut):
    r = {"arcs": arcs(dut)}
    if dut.kind in ("latch", "dff"):
        r["sh"] = [setup_hold(dut, n) for n in (1, 0)]
    return dut.name, r


def ns(x):
    return f"{x * 1e9:.1f}"


def macro(name):
    return name.upper()


def vh_text(results, missing):
    vbn, vbp = bias()
    L = ["// stscl_delays.vh: delays of the Verilog models (views/verilog/*.v); generated by",
         "// `make verilog` (python -m flow.verilog_delays), do not edit by hand.",
         f"// Measured: ngspice transient of each cell's hand-written CDL (cdl/cells/) on the kit models,",
         f"// corner {CORNER}, {TEMP} C, VDD {VDD} V, VBN {vbn:.4f} V, VBP {vbp:.4f} V",
         "// (sizing/sizing.json bias). Each input pair driven by stscl_buf (plain cells) or",
         f"// stscl_buf_sfb1 (SFB cells) from ideal steps ({T_EDGE * 1e9:.0f} ns ramps, VDD / VDD - V_SW); a CMOS",
         f"// input from an ideal 0 / VDD step; {LOAD_F * 1e15:.0f} fF from every output to VSS; ngspice max step {T_MAX * 1e9:.0f} ns.",
         "// Delay: 50 % point of the input at the cell's pins (zero crossing of the differential",
         "// input, VDD/2 for a CMOS pin) to the 50 % point of the output (zero crossing of Z - Z_N,",
         "// VDD/2 for a CMOS output); worst arc over all sensitising states.",
         "// <CELL>_TR: Z (Q, Y) rising, Z_N falling; <CELL>_TF: Z (Q, Y) falling.",
         "// Latch: <CELL>_TR/_TF clock to Q, <CELL>_D_TR/_D_TF D to Q (transparent). DFF: clock to Q.",
         f"// <CELL>_SETUP / _HOLD: D against the closing clock edge, bisection to {RES * 1e9:.0f} ns; a",
         "// negative hold is written as 0 (the measured value is in the comment). Units: ns.",
         "`ifndef STSCL_DELAYS_VH", "`define STSCL_DELAYS_VH"]
    for name, r in results:
        a = r["arcs"]
        L.append(f"// {name}: " + ", ".join(f"{i}->{o} {e} {ns(v)}" for (i, o, e), v in sorted(a.items())))
        def worst(edge, pins):
            vals = [v for (i, o, e), v in a.items() if e == edge and i in pins]
            return max(vals)
        m = macro(name)
        if "sh" in r:
            L.append(f"`define {m}_TR {ns(worst('rise', ['CK']))}")
            L.append(f"`define {m}_TF {ns(worst('fall', ['CK']))}")
            if any(i == "D" for (i, o, e) in a):
                L.append(f"`define {m}_D_TR {ns(worst('rise', ['D']))}")
                L.append(f"`define {m}_D_TF {ns(worst('fall', ['D']))}")
            setup = max(s for s, h in r["sh"])
            hold = max(h for s, h in r["sh"])
            L.append(f"`define {m}_SETUP {ns(max(setup, 0.0))}  // D rising / falling: "
                     + ", ".join(f"setup {ns(s)} hold {ns(h)}" for s, h in r["sh"]))
            L.append(f"`define {m}_HOLD {ns(max(hold, 0.0))}")
        else:
            pins = {i for (i, o, e) in a}
            L.append(f"`define {m}_TR {ns(worst('rise', pins))}")
            L.append(f"`define {m}_TF {ns(worst('fall', pins))}")
    for name in missing:
        L.append(f"// {name}: NOT MEASURED (no CDL netlist yet); zero delay until `make verilog` runs with it")
        L.append(f"`define {macro(name)}_TR 0.0")
        L.append(f"`define {macro(name)}_TF 0.0")
    L.append("`endif")
    return "\n".join(L) + "\n"


def main(argv):
    out = argv[0] if argv else OUT
    ds = duts()
    missing = [n for n in CONVERTERS if n not in {d.name for d in ds}]
    with ThreadPoolExecutor(max_workers=WORKERS) as ex:   # WORKERS ngspice processes at a time
        results = list(ex.map(measure, ds))
    os.makedirs(os.path.dirname(out), exist_ok=True)
    write_atomic(out, vh_text(results, missing))
    if os.path.abspath(out) == os.path.abspath(OUT):
        write_atomic(RECORD, record_text(inputs_hash(ds), out))
    for name, r in results:
        print(name, " ".join(f"{i}->{o}:{e}={ns(v)}" for (i, o, e), v in sorted(r["arcs"].items())),
              " ".join(f"setup={ns(s)} hold={ns(h)}" for s, h in r.get("sh", [])))
    print(f"wrote {out}")


if __name__ == "__main__":
    main(sys.argv[1:])
