"""Run a cell's Verilog model (views/verilog/<cell>.v) in Icarus Verilog on a list of input vectors.

    from verify.verilog_sim import simulate
    simulate("stscl_mux2", [{"A": 0, "B": 1, "S": 0}, {"S": 1}])
    -> [{"Z": 0, "Z_N": 1}, {"Z": 1, "Z_N": 0}]

simulate(cell_name, stimulus, step_ns=STEP_NS, model_dir=None) -> list of dicts
  cell_name  module / file name, e.g. "stscl_dff_sfb2".
  stimulus   list of dicts pin -> 0 or 1 (or "x"), applied in order, one every step_ns.
             Give the true pin (A, S, CK, D ...): its complement (A_N ...) is driven with the
             inverse unless it is given too (to drive an invalid pair such as A = A_N = 1).
             A pin left out keeps its value from the previous vector; the first vector must
             give every input. Latch / DFF clocks are ordinary pins (CK): a clock edge is a
             vector that changes CK; change CK and D in different vectors.
  step_ns    time between vectors (default 5000 ns, far above every delay in
             stscl_delays.vh, so each sample is the settled value).
  model_dir  folder of the model to run (default views/verilog; the delays include file is
             always also searched there).
Returns one dict per vector: every output pin (Z and Z_N, Q and Q_N, Y) -> 0, 1 or "x",
sampled 1 ns before the next vector is applied (the model's specify delays are on).
Power and bias ports (VBN VBP VDD VSS ...) are left unconnected: the models do not read them.
Raises FileNotFoundError for a missing model, RuntimeError if iverilog / vvp are missing or fail.
"""
import os
import re
import shutil
import subprocess
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODELS = os.path.join(ROOT, "views", "verilog")
WORK = os.path.join(ROOT, "build", "verilog_sim")
STEP_NS = 5000.0


def model_path(cell_name, model_dir=None):
    path = os.path.join(model_dir or MODELS, f"{cell_name}.v")
    if not os.path.exists(path):
        raise FileNotFoundError(f"no Verilog model {path}")
    return path


def ports(cell_name, model_dir=None):
    """(inputs, outputs, inouts) of the model, each in declaration order."""
    text = re.sub(r"//.*", "", open(model_path(cell_name, model_dir)).read())
    m = re.search(rf"\bmodule\s+{re.escape(cell_name)}\s*\(([^)]*)\)\s*;", text)
    if not m:
        raise RuntimeError(f"no module {cell_name} in {model_path(cell_name, model_dir)}")
    order = [p.strip() for p in m.group(1).split(",") if p.strip()]
    kinds = {}
    for kind, names in re.findall(r"\b(input|output|inout)\b([^;]*);", text):
        for n in names.split(","):
            kinds[n.strip()] = kind
    pick = lambda k: [p for p in order if kinds.get(p) == k]
    return pick("input"), pick("output"), pick("inout")


def _tool(name):
    exe = shutil.which(name)
    if not exe:
        raise RuntimeError(f"{name} not found on PATH (Icarus Verilog is needed for the Verilog models)")
    return exe


def _bit(v):
    if v in (0, 1, "0", "1"):
        return str(int(v))
    if str(v).lower() in ("x", "z"):
        return str(v).lower()
    raise ValueError(f"input value {v!r}: use 0, 1 or 'x'")


def vectors(inputs, stimulus):
    """Full input assignments per step (complements filled in, missing pins carried over)."""
    out, cur = [], {}
    for k, vec in enumerate(stimulus):
        unknown = set(vec) - set(inputs)
        if unknown:
            raise ValueError(f"step {k}: no input pin(s) {sorted(unknown)} (inputs: {inputs})")
        for p, v in vec.items():
            cur[p] = _bit(v)
            n = f"{p}_N"
            if n in inputs and n not in vec:
                cur[n] = {"0": "1", "1": "0"}.get(cur[p], "x")
        missing = [p for p in inputs if p not in cur]
        if missing:
            raise ValueError(f"step {k}: input(s) {missing} not given yet")
        out.append(dict(cur))
    return out


def testbench(cell_name, inputs, outputs, inouts, steps, step_ns):
    L = ["`timescale 1ns/1ps", "module tb;"]
    L += [f"  reg {p};" for p in inputs] + [f"  wire {p};" for p in outputs + inouts]
    conn = ", ".join(f".{p}({p})" for p in inputs + outputs + inouts)
    L.append(f"  {cell_name} dut ({conn});")
    L.append("  initial begin")
    for vec in steps:
        L.append("    " + " ".join(f"{p} = 1'b{v};" for p, v in vec.items()))
        L.append(f"    #{step_ns - 1:.3f};")
        L.append('    $display("SAMPLE' + " %b" * len(outputs) + '"' + "".join(f", {o}" for o in outputs) + ");")
        L.append("    #1;")
    L += ["    $finish;", "  end", "endmodule", ""]
    return "\n".join(L)


def simulate(cell_name, stimulus, step_ns=STEP_NS, model_dir=None):
    """See the module docstring."""
    model = model_path(cell_name, model_dir)
    inputs, outputs, inouts = ports(cell_name, model_dir)
    if not outputs:
        raise ValueError(f"{cell_name} has no outputs (no logic to simulate)")
    steps = vectors(inputs, stimulus)
    iverilog, vvp = _tool("iverilog"), _tool("vvp")
    os.makedirs(WORK, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=WORK, prefix=f"{cell_name}_") as tmp:
        tb = os.path.join(tmp, "tb.v")
        with open(tb, "w") as f:
            f.write(testbench(cell_name, inputs, outputs, inouts, steps, step_ns))
        exe = os.path.join(tmp, "sim.vvp")
        incs = [f"-I{model_dir}"] if model_dir else []
        cmd = [iverilog, "-g2012", "-gspecify", *incs, f"-I{MODELS}", "-s", "tb", "-o", exe, tb, model]
        p = subprocess.run(cmd, capture_output=True, text=True)
        if p.returncode != 0:
            raise RuntimeError(f"iverilog failed on {model}:\n{p.stdout}{p.stderr}")
        p = subprocess.run([vvp, "-n", exe], capture_output=True, text=True, cwd=tmp)
        if p.returncode != 0:
            raise RuntimeError(f"vvp failed on {model}:\n{p.stdout}{p.stderr}")
    rows = [l.split()[1:] for l in p.stdout.splitlines() if l.startswith("SAMPLE")]
    if len(rows) != len(steps):
        raise RuntimeError(f"{cell_name}: {len(rows)} samples for {len(steps)} vectors:\n{p.stdout}")
    return [{o: (int(v) if v in "01" else "x") for o, v in zip(outputs, row)} for row in rows]
