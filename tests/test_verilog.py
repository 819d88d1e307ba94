"""Verilog models (views/verilog/<cell>.v) in Icarus Verilog.

- ports: every model links in a netlist that connects every CDL .SUBCKT pin by name, in the
  CDL's order, inputs and outputs as the CDL's roles;
- function: every input combination (and every invalid complementary pair) against a function
  table written here, per cell; latch and DFF: sequences over every clock / data transition
  against a state machine written here;
- delays: the outputs move exactly the stscl_delays.vh delay after their input;
- stscl_delays.vh holds measured delays for every logic cell;
- each check is shown to fail on a damaged copy (a model, the include file, the sampling).
  PYTHONPATH=. build/venv/bin/python -m pytest tests/test_verilog.py -q
"""
import itertools
import os
import re
import shutil
import subprocess

import pytest

from stscl.cell_registry import ROOT, cells
from verify import verilog_sim as vs

MODELS = vs.MODELS
VH = os.path.join(MODELS, "stscl_delays.vh")
REG = {c.name: c for c in cells()}
# cells whose CDL is not in the registry yet: their pins as the issue states them
STATED = {"stscl_to_cmos": "A A_N Y VBN VBP VDD VSS", "stscl_from_cmos": "A Z Z_N VBN VBP VDD VSS"}
ALL = list(REG) + [n for n in STATED if n not in REG]
SUPPLY = ("VBN", "VBP", "VREF", "VDD", "VSS")
OUTS = ("Z", "Z_N", "Q", "Q_N", "Y")



def test_icarus_on_path():
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog (iverilog, vvp) is not on PATH"


def cdl_pins(name):
    if name in REG and REG[name].cdl:
        text = REG[name].netlist()
    elif os.path.exists(os.path.join(ROOT, "cdl", "cells", f"{name}.cdl")):
        text = open(os.path.join(ROOT, "cdl", "cells", f"{name}.cdl")).read()
    elif name in STATED:
        return STATED[name].split()
    else:
        return ["VDD", "VSS"]          # fill: the pins of its layout (stscl/cells/frame.py, bias=False)
    return re.search(r"^\.SUBCKT\s+\S+\s+(.*)$", text, re.M | re.I).group(1).split()


def base(name):
    return re.sub(r"_sfb\d+$", "", name)


# ---------------------------------------------------------------- function tables (by hand)
COMB = {
    "stscl_buf": (["A"], lambda v: v["A"]),
    "stscl_mux2": (["A", "B", "S"], lambda v: v["B"] if v["S"] else v["A"]),
    "stscl_xor2": (["A", "B"], lambda v: v["A"] ^ v["B"]),
    "stscl_and2": (["A", "B"], lambda v: v["A"] & v["B"]),
    "stscl_to_cmos": (["A"], lambda v: v["A"]),
    "stscl_from_cmos": (["A"], lambda v: v["A"]),
}
SEQ = {"stscl_dlatch", "stscl_dff"}
LOGIC = [n for n in ALL if base(n) in COMB or base(n) in SEQ]


def pair(name, p):
    return name != "stscl_from_cmos"     # every input of our cells is a pair but the CMOS one


def out_names(name):
    return ["Y"] if name == "stscl_to_cmos" else ["Q", "Q_N"] if base(name) in SEQ else ["Z", "Z_N"]


def inv(v):
    return {0: 1, 1: 0}.get(v, "x")


def level(vec, p, is_pair=True):
    """Logic value of an input as the circuit sees it: a pair that is not complementary is 'x'."""
    if not is_pair:
        return vec[p] if vec[p] in (0, 1) else "x"
    return vec[p] if vec[f"{p}_N"] == inv(vec[p]) and vec[p] in (0, 1) else "x"


def comb_ref(fn, ins, vals):
    """fn over every value an unknown input may have: one result, or 'x'."""
    unknown = [p for p in ins if vals[p] == "x"]
    res = {fn(dict(vals, **dict(zip(unknown, c)))) for c in itertools.product((0, 1), repeat=len(unknown))}
    return res.pop() if len(res) == 1 else "x"


def full(name, vec):
    """Explicit complement for every pair pin not given."""
    out = dict(vec)
    for p, v in vec.items():
        if pair(name, p) and f"{p}_N" not in vec and not p.endswith("_N"):
            out[f"{p}_N"] = inv(v)
    return out


def comb_case(name):
    ins, fn = COMB[base(name)]
    combos = [dict(zip(ins, c)) for c in itertools.product((0, 1), repeat=len(ins))]
    stim = combos + combos[::-1]                     # every combination, reached from two sides
    for p in ins:                                    # a non-complementary pair on each input
        for bad in ((0, 0), (1, 1)) if pair(name, p) else (("x", None),):
            for c in combos:
                v = full(name, c)
                v[p] = bad[0]
                if bad[1] is not None:
                    v[f"{p}_N"] = bad[1]
                stim.append(v)
                stim.append(full(name, c))           # back to a valid state between
    stim = [full(name, v) for v in stim]
    exp = [comb_ref(fn, ins, {p: level(v, p, pair(name, p)) for p in ins}) for v in stim]
    return stim, exp


# (CK, D) walk over every single-input transition: all 8 directed edges of the square, D
# toggling while the clock holds, then invalid clock and data pairs
WALK = [(1, 0), (1, 1), (0, 1), (0, 0), (1, 0), (0, 0), (0, 1), (1, 1), (1, 0),
        (0, 0), (0, 1), (0, 0), (0, 1), (1, 1), (1, 0), (1, 1), (0, 1), (0, 0), (1, 0), (0, 0)]


def seq_case(name):
    stim = [full(name, {"CK": c, "D": d}) for c, d in WALK]
    for a, b in zip(WALK, WALK[1:]):
        assert sum(x != y for x, y in zip(a, b)) == 1, "one input changes per step"
    # invalid pairs: clock pair equal with D == Q (held) and D != Q (unknown); data pair equal
    stim += [dict(CK=0, CK_N=1, D=0, D_N=1), dict(CK=1, CK_N=1, D=0, D_N=1), dict(CK=1, CK_N=1, D=1, D_N=0),
             dict(CK=0, CK_N=1, D=1, D_N=0), dict(CK=1, CK_N=0, D=1, D_N=0),
             dict(CK=1, CK_N=0, D=1, D_N=1), dict(CK=0, CK_N=1, D=1, D_N=1), dict(CK=0, CK_N=1, D=0, D_N=1),
             dict(CK=1, CK_N=0, D=0, D_N=1)]
    exp, m, q = [], "x", "x"
    for v in stim:
        ck, d = level(v, "CK"), level(v, "D")
        if base(name) == "stscl_dlatch":             # transparent while CK high
            q = d if ck == 1 else q if ck == 0 or q == d else "x"
        else:                                        # master while CK low, slave while CK high
            m = d if ck == 0 else m if ck == 1 or m == d else "x"
            q = m if ck == 1 else q if ck == 0 or q == m else "x"
        exp.append(q)
    return stim, exp


def function_mismatches(name, model_dir=None):
    stim, exp = seq_case(name) if base(name) in SEQ else comb_case(name)
    got = vs.simulate(name, stim, model_dir=model_dir)
    bad = []
    for k, (v, e, g) in enumerate(zip(stim, exp, got)):
        want = dict(zip(out_names(name), [e, inv(e)]))
        if g != want:
            bad.append(f"step {k} {v}: got {g}, want {want}")
    return bad


def damaged(tmp_path, name, old, new):
    """A copy of the cell's model in tmp_path with `old` replaced by `new`: in the model or in
    a model file it includes (an SFB variant's logic is its plain cell's core module)."""
    text = open(os.path.join(MODELS, f"{name}.v")).read()
    files = [f"{name}.v"] + re.findall(r'^`include "(\w+\.v)"', text, re.M)
    texts = {f: open(os.path.join(MODELS, f)).read() for f in files}
    assert any(old in t for t in texts.values()), f"{old!r} not in {files}"
    for f, t in texts.items():
        (tmp_path / f).write_text(t.replace(old, new))
    return str(tmp_path)


# ---------------------------------------------------------------- ports and linking
def port_problems(names, model_dir=None, workdir="."):
    """Order of each module's ports against the CDL, roles, and a netlist instantiating every
    module with every CDL pin connected by name (compiled with -Wall)."""
    bad, mods = [], []
    for n in names:
        path = os.path.join(model_dir or MODELS, f"{n}.v")
        if not os.path.exists(path):
            bad.append(f"{n}: no model")
            continue
        mods.append(path)
        text = re.sub(r"//.*", "", open(path).read())
        m = re.search(rf"\bmodule\s+{n}\s*\(([^)]*)\)", text)
        order = [p.strip() for p in m.group(1).split(",")] if m else None
        if order != cdl_pins(n):
            bad.append(f"{n}: ports {order} != CDL {cdl_pins(n)}")
            continue
        i, o, io = vs.ports(n, model_dir)
        want_o = [p for p in order if p in OUTS]
        want_i = [p for p in order if p not in OUTS and p not in SUPPLY]
        if i != want_i or o != want_o or io != [p for p in order if p in SUPPLY]:
            bad.append(f"{n}: inputs {i} outputs {o} inouts {io}")
    top = ["`timescale 1ns/1ps", "module top;"]
    for k, n in enumerate(names):
        top.append(f"  wire " + ", ".join(f"n{k}_{p}" for p in cdl_pins(n)) + ";")
        top.append(f"  {n} u{k} (" + ", ".join(f".{p}(n{k}_{p})" for p in cdl_pins(n)) + ");")
    tb = os.path.join(workdir, "top.v")
    with open(tb, "w") as f:
        f.write("\n".join(top + ["endmodule", ""]))
    incs = [f"-I{model_dir}"] if model_dir else []
    p = subprocess.run(["iverilog", "-g2012", "-gspecify", "-Wall", *incs, f"-I{MODELS}", "-s", "top",
                        "-o", os.path.join(workdir, "top.vvp"), tb, *mods], capture_output=True, text=True)
    msgs = [l for l in (p.stdout + p.stderr).splitlines() if l.strip() and "Timing checks are not supported" not in l]
    if p.returncode or msgs:
        bad.append("iverilog: " + "\n".join(msgs))
    return bad


def test_ports_match_cdl_and_link(tmp_path):
    assert port_problems(ALL, workdir=str(tmp_path)) == []


def test_ports_fault_renamed_pin(tmp_path):
    d = damaged(tmp_path, "stscl_buf", "Z, Z_N, VBN", "Z, ZN, VBN")
    bad = port_problems(["stscl_buf"], d, str(tmp_path))
    assert bad and "stscl_buf: ports" in bad[0], bad


def test_ports_fault_missing_power_port(tmp_path):
    d = damaged(tmp_path, "stscl_xor2", "Z, Z_N, VBN, VBP, VDD, VSS);", "Z, Z_N, VBN, VBP, VDD);")
    bad = port_problems(["stscl_xor2"], d, str(tmp_path))
    assert bad and "VSS" in bad[0], bad


# ---------------------------------------------------------------- function
@pytest.mark.parametrize("name", LOGIC)
def test_function(name):
    assert function_mismatches(name) == []


FAULTS = [  # cell, text in the model, damaged text, what it breaks
    ("stscl_mux2", "s ? b : a", "s ? a : b", "select inverted"),
    ("stscl_mux2_sfb2", "s ? b : a", "a ? b : s", "data and select pairs exchanged"),
    ("stscl_xor2", "a ^ b", "~(a ^ b)", "XNOR instead of XOR"),
    ("stscl_and2_sfb1", "a & b", "a | b", "OR instead of AND"),
    ("stscl_buf", "assign Z_N = ~z;", "assign Z_N = z;", "Z_N not the complement"),
    ("stscl_buf_sfb4", "(A ^ A_N) === 1'b1 ? A : 1'bx", "A", "no check of the complementary pair"),
    ("stscl_mux2", "(S ^ S_N) === 1'b1 ? S : 1'bx", "S", "no check of the select pair"),
    ("stscl_to_cmos", "(A ^ A_N) === 1'b1 ? A : 1'bx", "A_N", "output from the complement leg"),
    ("stscl_dlatch", "if (ck === 1'b1) q = d;", "if (ck === 1'b0) q = d;", "transparent while CK low"),
    ("stscl_dlatch_sfb2", "else if (ck !== 1'b0 && q !== d) q = 1'bx;", "", "invalid clock pair not caught"),
    ("stscl_dff", "if (ck === 1'b0) m = d;", "if (ck === 1'b1) m = d;", "master on the slave's clock"),
    ("stscl_dff_sfb1", "if (ck === 1'b1) q = m;", "if (ck === 1'b1) q = d;", "slave fed from D (a latch)"),
]


@pytest.mark.parametrize("name,old,new,what", FAULTS, ids=[f"{f[0]}:{f[3]}" for f in FAULTS])
def test_function_fault(tmp_path, name, old, new, what):
    assert function_mismatches(name, damaged(tmp_path, name, old, new)), f"not caught: {what}"


# ---------------------------------------------------------------- delays
def vh_defines(text=None):
    text = open(VH).read() if text is None else text
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^`define\s+(\w+)\s+([-\d.]+)", text, re.M)}


def vh_problems(text):
    d, bad = vh_defines(text), []
    for n in (c.name for c in cells() if c.logic):
        keys = ["TR", "TF"] + (["SETUP", "HOLD"] if base(n) in SEQ else []) + (["D_TR", "D_TF"] if base(n) == "stscl_dlatch" else [])
        for k in keys:
            v = d.get(f"{n.upper()}_{k}")
            if v is None or v < 0 or (k in ("TR", "TF", "D_TR", "D_TF") and not 1 < v < 10000):
                bad.append(f"{n.upper()}_{k} = {v}")
    for word in ("ngspice", "tt", "27 C", "1.2 V", "fF", "50 %"):
        if word not in text:
            bad.append(f"header does not say {word!r}")
    return bad


def test_delays_file():
    assert vh_problems(open(VH).read()) == []


def test_delays_file_fault():
    text = open(VH).read()
    assert vh_problems(re.sub(r"^`define STSCL_MUX2_TR .*$", "", text, flags=re.M))
    assert vh_problems(re.sub(r"^`define STSCL_DFF_SETUP .*$", "`define STSCL_DFF_SETUP -3", text, flags=re.M))
    assert vh_problems(re.sub(r"^`define STSCL_AND2_TF .*$", "`define STSCL_AND2_TF 0.0", text, flags=re.M))


def test_delays_file_records_todays_inputs():
    """reports/verilog-delays.md records the hash of the netlists, sizing.json and bench that
    views/verilog/stscl_delays.vh was measured from, and that is today's (issue 29: else run make verilog)."""
    from flow import verilog_delays as vd
    assert vd.recorded_hash(open(vd.RECORD).read()) == vd.inputs_hash(), "stale: run make verilog"


def test_a_stale_or_unrecorded_delays_file_is_told():
    """A cell's netlist changed by one device width: another hash; a record without its hash line, or
    with it cut: an error naming the record."""
    from flow import verilog_delays as vd
    duts = vd.duts()
    changed = [vd.Dut(d.name, d.netlist.replace("w=", "w=1", 1)) if k == 0 else d for k, d in enumerate(duts)]
    assert vd.inputs_hash(changed) != vd.inputs_hash(duts)
    text = open(vd.RECORD).read()
    line = next(l for l in text.splitlines() if l.startswith(vd.HASH_LINE))
    for garbled in (text.replace(line + "\n", ""), text.replace(line, line[:-10])):
        with pytest.raises(ValueError, match="holds no inputs hash"):
            vd.recorded_hash(garbled)


def delay_events(name):
    """(vectors, the output transitions each vector must cause as (output edge, macro)) for one
    arc per input in each direction."""
    M = name.upper()
    if base(name) == "stscl_dlatch":
        steps = [(dict(CK=1, D=0), None), (dict(CK=1, D=1), "D_TR"), (dict(CK=1, D=0), "D_TF"),
                 (dict(CK=0, D=1), None), (dict(CK=1, D=1), "TR"), (dict(CK=0, D=0), None), (dict(CK=1, D=0), "TF")]
    elif base(name) == "stscl_dff":
        steps = [(dict(CK=0, D=0), None), (dict(CK=1, D=0), None), (dict(CK=0, D=1), None), (dict(CK=1, D=1), "TR"),
                 (dict(CK=0, D=0), None), (dict(CK=1, D=0), "TF")]
    else:
        ins, fn = COMB[base(name)]
        steps = []
        for p in ins:                      # a state where p decides the output, then toggle p twice
            for c in itertools.product((0, 1), repeat=len(ins)):
                v = dict(zip(ins, c), **{p: 0})
                if fn(v) != fn(dict(v, **{p: 1})):
                    break
            for x in (0, 1, 0):
                e = fn(dict(v, **{p: x}))
                steps.append((dict(v, **{p: x}), "TR" if e else "TF"))
            steps[-3] = (steps[-3][0], None)
    return [full(name, v) for v, _ in steps], [m and f"{M}_{m}" for _, m in steps]


def delay_mismatches(name, model_dir=None, workdir="."):
    vecs, macros = delay_events(name)
    d = vh_defines()
    ins, outs, io = vs.ports(name, model_dir)
    T = 5000
    L = ["`timescale 1ns/1ps", "module tb;"] + [f"  reg {p};" for p in ins] + [f"  wire {p};" for p in outs + io]
    L.append(f"  {name} dut (" + ", ".join(f".{p}({p})" for p in ins + outs + io) + ");")
    L += [f'  always @({o}) $display("EV {o} %0.3f %b", $realtime, {o});' for o in outs]
    L.append("  initial begin")
    for k, v in enumerate(vecs):
        L.append(f"    #{T if k else 0} " + " ".join(f"{p} = 1'b{b};" for p, b in v.items()))
    L += [f"    #{T} $finish;", "  end", "endmodule", ""]
    tb = os.path.join(workdir, "tb.v")
    open(tb, "w").write("\n".join(L))
    incs = [f"-I{model_dir}"] if model_dir else []
    exe = os.path.join(workdir, "tb.vvp")
    subprocess.run(["iverilog", "-g2012", "-gspecify", *incs, f"-I{MODELS}", "-o", exe, tb,
                    vs.model_path(name, model_dir)], check=True, capture_output=True)
    out = subprocess.run(["vvp", "-n", exe], check=True, capture_output=True, text=True).stdout
    ev = [(l.split()[1], float(l.split()[2]), l.split()[3]) for l in out.splitlines() if l.startswith("EV")]
    bad = []
    for k, m in enumerate(macros):
        t0 = k * T
        seen = [(o, t - t0, b) for o, t, b in ev if t0 <= t < t0 + T]
        if m is None:
            continue
        want = d[m]
        if not seen or len({o for o, _, _ in seen}) != len(outs):
            bad.append(f"step {k}: outputs {seen}, want every output to move after {m} = {want}")
        for o, dt, b in seen:
            if abs(dt - want) > 0.001:
                bad.append(f"step {k}: {o} -> {b} after {dt:.3f} ns, want {m} = {want}")
    return bad


@pytest.mark.parametrize("name", LOGIC)
def test_delays(tmp_path, name):
    assert delay_mismatches(name, workdir=str(tmp_path)) == []


def test_delays_fault_no_specify(tmp_path):
    text = open(os.path.join(MODELS, "stscl_mux2.v")).read()
    (tmp_path / "stscl_mux2.v").write_text(re.sub(r"\n  specify\n.*endspecify", "", text, flags=re.S))
    assert delay_mismatches("stscl_mux2", str(tmp_path), str(tmp_path))


def test_delays_fault_rise_fall_swapped(tmp_path):
    d = damaged(tmp_path, "stscl_and2", "(A => Z) = (`STSCL_AND2_TR, `STSCL_AND2_TF);",
                "(A => Z) = (`STSCL_AND2_TF, `STSCL_AND2_TR);")
    assert delay_mismatches("stscl_and2", d, str(tmp_path))


def test_delays_fault_latch_clock_path(tmp_path):
    d = damaged(tmp_path, "stscl_dlatch", "(CK => Q) = (`STSCL_DLATCH_TR, `STSCL_DLATCH_TF);",
                "(CK => Q) = (`STSCL_DLATCH_D_TR, `STSCL_DLATCH_D_TF);")
    assert delay_mismatches("stscl_dlatch", d, str(tmp_path))


# ---------------------------------------------------------------- verify.verilog_sim.simulate
def test_simulate_interface():
    got = vs.simulate("stscl_mux2", [{"A": 0, "B": 1, "S": 0}, {"S": 1}, {"A": 1, "B": 0}, {"S_N": 1}])
    assert got == [{"Z": 0, "Z_N": 1}, {"Z": 1, "Z_N": 0}, {"Z": 0, "Z_N": 1}, {"Z": "x", "Z_N": "x"}]
    dff = vs.simulate("stscl_dff", [{"CK": 0, "D": 1}, {"CK": 1}, {"D": 0}, {"CK": 0}, {"CK": 1}])
    assert [r["Q"] for r in dff] == ["x", 1, 1, 1, 0]
    with pytest.raises(ValueError):
        vs.simulate("stscl_mux2", [{"A": 0, "B": 1}])          # S never given
    with pytest.raises(ValueError):
        vs.simulate("stscl_buf", [{"A": 0, "C": 1}])           # no pin C
    with pytest.raises(ValueError):
        vs.simulate("stscl_tap", [{}])                         # no logic
    with pytest.raises(FileNotFoundError):
        vs.simulate("stscl_nand9", [{"A": 0}])


def test_simulate_fault_sampling_too_early():
    # sampling before the delay (a step shorter than the cell's delay) is seen as wrong values
    got = vs.simulate("stscl_mux2", [{"A": 0, "B": 1, "S": 0}, {"S": 1}], step_ns=50)
    assert got != [{"Z": 0, "Z_N": 1}, {"Z": 1, "Z_N": 0}]


# ---------------------------------------------------------------- the characterisation itself
def test_characterisation_refuses_a_broken_cell():
    """flow.verilog_delays measures a good buffer and stops on one whose A_N device has its gate
    on A (the output pair never swings apart): no delay is written for a cell that does not switch."""
    from flow import verilog_delays as vd
    good = REG["stscl_buf"].netlist()
    arcs = vd.arcs(vd.Dut("stscl_buf", good))
    assert set(arcs) == {("A", "Z", "rise"), ("A", "Z", "fall")} and all(20e-9 < v < 1e-6 for v in arcs.values())
    bad = good.replace("MA_N Z A_N S", "MA_N Z A S")
    assert bad != good
    with pytest.raises(RuntimeError, match="unresolved|no arc"):
        vd.arcs(vd.Dut("stscl_buf", bad))


# ---------------------------------------------------------------- the models are the generator's
def stale_models(model_dir=MODELS):
    """Each views/verilog/*.v against what flow.verilog_models writes now (CDL pins, families)."""
    from flow.verilog_models import models
    want = models()
    have = {f for f in os.listdir(model_dir) if f.endswith(".v")}
    bad = [f"{f}: missing" for f in sorted(set(want) - have)]
    bad += [f"{f}: not written by flow.verilog_models" for f in sorted(have - set(want))]
    for f in sorted(set(want) & have):
        if open(os.path.join(model_dir, f)).read() != want[f]:
            bad.append(f"{f}: differs from what flow.verilog_models writes (make verilog-models)")
    return bad


def test_models_are_generated():
    assert stale_models() == []


def test_models_stale_fault(tmp_path):
    for f in os.listdir(MODELS):
        if f.endswith(".v"):
            shutil.copy(os.path.join(MODELS, f), tmp_path / f)
    d = str(tmp_path)
    assert stale_models(d) == []
    path = tmp_path / "stscl_dff_sfb2.v"
    good = path.read_text()
    path.write_text(good.replace("`STSCL_DFF_SFB2_SETUP);", "`STSCL_DFF_SFB1_SETUP);", 1))   # hand-edited
    assert stale_models(d) == ["stscl_dff_sfb2.v: differs from what flow.verilog_models writes (make verilog-models)"]
    path.write_text(good)
    os.remove(tmp_path / "stscl_xor2_sfb4.v")
    (tmp_path / "stscl_nand2.v").write_text("module stscl_nand2; endmodule\n")
    assert stale_models(d) == ["stscl_xor2_sfb4.v: missing", "stscl_nand2.v: not written by flow.verilog_models"]
