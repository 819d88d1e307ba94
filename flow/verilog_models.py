"""The Verilog models of every cell -> views/verilog/<cell>.v (the delays they include,
stscl_delays.vh, come from flow/verilog_delays.py).

Ports: each cell's ports in the specification's order (spec/nimble_tail.toml [pins], the order LVS
binds its CDL to; tests/test_lvs_setups.py keeps every CDL's .SUBCKT line equal to it); outputs
are Z Z_N / Q Q_N / Y, the bias and supply pins (VBN VBP VREF VDD VSS) inout, every other pin
an input. A fill cell has no CDL: its pins are the net labels of its layout.
Function: one description per cell family (FAMILIES below). A family with SFB variants gets
its logic once, as module <family>_core in the plain cell's file; the plain cell and each
SFB variant (which `include the plain cell's file) instantiate that core and add only their
own specify block with their own delay macros (<CELL>_TR ... in stscl_delays.vh).
  python -m flow.verilog_models [views/verilog]
"""
import glob
import os
import re
import sys

from flow.runner import write_atomic
from stscl import cell_registry, spec

OUT = os.path.join(cell_registry.ROOT, "views", "verilog")
OUTPUTS = ("Z", "Z_N", "Q", "Q_N", "Y")
SUPPLIES = ("VBN", "VBP", "VREF", "VDD", "VSS")
ME = "flow/verilog_models.py (make verilog-models)"


class Family:
    """What a model needs beyond its pins.
    function   header text after "<cell>: " (may name the CDL's structure)
    logic      Verilog lines of the behaviour over the checked inputs (a, b, ck ... lower case)
               ending in the output value `out` (a wire or reg named z / q / y)
    crossed    the header line on the cell's crossed use, if it has one
    clocks     {pin: edge the data is captured against} (latch / DFF); their arcs use <CELL>_TR/_TF
    data_arcs  sequential: D -> Q arcs too (a transparent latch), with <CELL>_D_TR/_D_TF
    cmos_in    inputs that are a single CMOS pin, not a pair
    """

    def __init__(self, function, logic, out, crossed="", clocks=None, data_arcs=False, cmos_in=()):
        self.function, self.logic, self.out, self.crossed = function, logic, out, crossed
        self.clocks, self.data_arcs, self.cmos_in = clocks or {}, data_arcs, cmos_in


FAMILIES = {
    "stscl_buf": Family(
        "buffer, Z = A (cdl/cells/{cdl}).", ["wire z = a;"], "z",
        crossed="The inverter is the crossed use of this cell: drive A from the signal's complement and\n"
                "A_N from its true leg (or take Z_N as the output), Z = ~A."),
    "stscl_mux2": Family(
        "2-input multiplexer, Z = S ? B : A (cdl/cells/{cdl}: the B pair\n"
        "on X1 is selected while S is high, the A pair on X2 while S_N is high).", ["wire z = s ? b : a;"], "z"),
    "stscl_xor2": Family("exclusive or, Z = A ^ B (cdl/cells/{cdl}).", ["wire z = a ^ b;"], "z"),
    "stscl_and2": Family(
        "and, Z = A & B (cdl/cells/{cdl}: with B low, Z is low whatever A).", ["wire z = a & b;"], "z",
        crossed="NAND2 is the crossed use of this cell: its outputs exchanged, Z_N = ~(A & B)."),
    "stscl_dlatch": Family(
        "D latch, transparent while CK is high (CK_N its complement), holding while\n"
        "CK is low (cdl/cells/{cdl}: track pair on CK, cross-coupled hold pair on CK_N).",
        ["reg q;",
         "always @*",
         "  if (ck === 1'b1) q = d;                      // transparent",
         "  else if (ck !== 1'b0 && q !== d) q = 1'bx;   // clock not a valid pair: unknown"], "q",
        clocks={"CK": "negedge"}, data_arcs=True),
    "stscl_dff": Family(
        "master-slave D flip-flop, positive-edge triggered on CK (CK_N its complement):\n"
        "master transparent while CK is low, slave while CK is high (cdl/cells/{cdl}).",
        ["reg m, q;",
         "always @*                                      // master latch",
         "  if (ck === 1'b0) m = d;",
         "  else if (ck !== 1'b1 && m !== d) m = 1'bx;",
         "always @*                                      // slave latch",
         "  if (ck === 1'b1) q = m;",
         "  else if (ck !== 1'b0 && q !== m) q = 1'bx;"], "q",
        clocks={"CK": "posedge"}),
    "stscl_to_cmos": Family(
        "STSCL to CMOS converter, Y = A, Y full-swing CMOS at VDD (sg13g2_stdcell levels)\n"
        "(cdl/cells/{cdl}).", ["wire y = a;"], "y"),
    "stscl_from_cmos": Family(
        "CMOS to STSCL converter, Z = A from a CMOS input A (sg13g2_stdcell levels)\n"
        "(cdl/cells/{cdl}).", ["wire z = a;"], "z", cmos_in=("A",)),
}
NO_LOGIC = {   # cells with no function: an empty module with their power / bias ports
    "stscl_bias": "replica bias (cdl/cells/{cdl}): the reference current enters at VBN (a\n"
                  "diode of tail halves); VBP is set so that a replica buffer swings to VREF.",
    "stscl_tap": "substrate and well ties (cdl/cells/{cdl}).",
    "stscl_fill": "filler, {sites} site(s): rails only (no CDL; pins of its layout).",
}

POWER_NOTE = ("{power} are always inout ports (no `ifdef USE_POWER_PINS), so that a block\n"
              "netlist links with its bias and supply nets; the logic does not read them.")
DELAY_NOTE = ("Delays: stscl_delays.vh (measured by flow/verilog_delays.py); compile with\n"
              "-I views/verilog (and -gspecify for the delays).")


# ---------------------------------------------------------------- cells and their pins
def layout_pins(cell):
    nets = {t for layer, t, x, y in cell.canvas().labels if layer.endswith(".text")}
    return [p for p in SUPPLIES if p in nets] + sorted(nets - set(SUPPLIES))


def family_of(cell):
    """(family, SFB drive or 0) from the cell's CDL: <family>.cdl or <family>_sfb.cdl."""
    if not cell.cdl:
        return re.sub(r"_\d+$", "", cell.name), 0
    stem = cell.cdl[:-len(".cdl")]
    return (stem[:-len("_sfb")], cell.values["n"]) if stem.endswith("_sfb") else (stem, 0)


class Model:
    def __init__(self, cell):
        self.name, self.cdl = cell.name, cell.cdl
        self.family, self.drive = family_of(cell)
        self.pins = spec.pins(cell.name) if cell.cdl else layout_pins(cell)
        self.outputs = [p for p in self.pins if p in OUTPUTS]
        self.power = [p for p in self.pins if p in SUPPLIES]
        self.inputs = [p for p in self.pins if p not in OUTPUTS and p not in SUPPLIES]
        self.fam = FAMILIES.get(self.family)
        # true inputs: a pin X with its complement X_N, or a CMOS pin
        self.true_in = [p for p in self.inputs if not (p.endswith("_N") and p[:-2] in self.inputs)]


# ---------------------------------------------------------------- Verilog text
def comment(text):
    return ["// " + l if l else "//" for l in text.split("\n")]


def decls(m, power=True):
    L = [f"  input {', '.join(m.inputs)};", f"  output {', '.join(m.outputs)};"]
    return L + ([f"  inout {', '.join(m.power)};"] if power and m.power else [])


def checked_inputs(m):
    L = []
    for p in m.true_in:
        if p in m.fam.cmos_in:
            L.append(f"  wire {p.lower()} = ({p} === 1'b0 || {p} === 1'b1) ? {p} : 1'bx;  // X or Z gives X")
        else:
            L.append(f"  wire {p.lower()} = ({p} ^ {p}_N) === 1'b1 ? {p} : 1'bx;  // {p} if {p}_N is its complement")
    return L


def behaviour(m):
    """Checked inputs, the family's logic, the outputs (the complement output its inverse)."""
    L = checked_inputs(m) + ["  " + l for l in m.fam.logic]
    for o in m.outputs:
        L.append(f"  assign {o} = ~{m.fam.out};" if o.endswith("_N") else f"  assign {o} = {m.fam.out};")
    return L


def specify(m):
    M = m.name.upper()
    L = ["  specify"]
    for p in m.inputs:
        base = p[:-2] if p.endswith("_N") and p[:-2] in m.inputs else p
        if m.fam.clocks and base not in m.fam.clocks:
            if not m.fam.data_arcs:
                continue
            tr, tf = f"`{M}_D_TR", f"`{M}_D_TF"
        else:
            tr, tf = f"`{M}_TR", f"`{M}_TF"
        for o in m.outputs:
            rise, fall = (tf, tr) if o.endswith("_N") else (tr, tf)
            L.append(f"    ({p} => {o}) = ({rise}, {fall});")
    for ck, edge in m.fam.clocks.items():
        for p in m.inputs:
            if p not in (ck, f"{ck}_N"):
                L.append(f"    $setup({p}, {edge} {ck}, `{M}_SETUP);")
                L.append(f"    $hold({edge} {ck}, {p}, `{M}_HOLD);")
    return L + ["  endspecify"]


def header(m, plain):
    f = m.fam
    L = comment(f"{m.name}: " + f.function.format(cdl=m.cdl))
    if f.crossed:
        L += comment(f.crossed)
    if m.drive:
        L += comment(f"Source-follower (SFB) outputs at drive {m.drive}: the function of {m.family}; its logic is\n"
                     f"module {m.family}_core of {m.family}.v (included), this module adds its delays only.")
    elif plain:
        L += comment(f"The logic is module {m.family}_core below, shared with the SFB variants {m.family}_sfb<n>\n"
                     f"(which include this file); module {m.name} adds the delays of this cell.")
    L += comment("Pins, in the order of the CDL .SUBCKT: " + " ".join(m.pins) + ".")
    L += comment(POWER_NOTE.format(power=" ".join(m.power)))
    pairs = [p for p in m.true_in if p not in f.cmos_in]
    rule = []
    if pairs:
        rule.append("Each input pair must be complementary (X_N == ~X, both 0 or 1); otherwise the model\ndrives X.")
    if any(p in f.cmos_in for p in m.true_in):
        rule.append("A CMOS input that is not 0 or 1 gives X.")
    comp = [o for o in m.outputs if o.endswith("_N")]
    if comp:
        rule.append(" ".join(f"{o} = ~{o[:-2]}." for o in comp))
    L += comment(" ".join(rule))
    L += comment(DELAY_NOTE)
    L += comment(f"Generated by {ME} from the CDL pins; do not edit by hand.")
    return L


def ports_line(name, pins):
    return f"module {name} ({', '.join(pins)});"


def logic_model(m, has_variants):
    """A logic cell. With SFB variants: its core module (guarded: the variants include this
    file) and the cell around it; without: one module."""
    L = header(m, has_variants)
    core, inst = f"{m.family}_core", ", ".join(f".{p}({p})" for p in m.inputs + m.outputs)
    guard = f"{m.family.upper()}_V"
    if m.drive:
        L += ['`include "stscl_delays.vh"', f'`include "{m.family}.v"  // module {core}', "`timescale 1ns/1ps",
              ports_line(m.name, m.pins)] + decls(m) + [f"  {core} u_core ({inst});"] + specify(m) + ["endmodule"]
    elif has_variants:
        L += [f"`ifndef {guard}", f"`define {guard}", "`timescale 1ns/1ps", '`include "stscl_delays.vh"',
              ports_line(core, m.inputs + m.outputs)] + decls(m, power=False) + behaviour(m) + ["endmodule"]
        L += [ports_line(m.name, m.pins)] + decls(m) + [f"  {core} u_core ({inst});"] + specify(m)
        L += ["endmodule", f"`endif  // {guard}"]
    else:
        L += ["`timescale 1ns/1ps", '`include "stscl_delays.vh"', ports_line(m.name, m.pins)] + decls(m)
        L += behaviour(m) + specify(m) + ["endmodule"]
    return L


def empty_model(m):
    key = "stscl_fill" if m.family == "stscl_fill" else m.name
    text = NO_LOGIC[key].format(cdl=m.cdl, sites=m.name.rsplit("_", 1)[-1])
    L = comment(f"{m.name}: {text}")
    L += comment("No logic: an empty module with its power / bias ports, so that a netlist links.")
    L += comment(f"Generated by {ME}; do not edit by hand.")
    return L + ["`timescale 1ns/1ps", ports_line(m.name, m.pins), f"  inout {', '.join(m.pins)};", "endmodule"]


def models():
    """{file name: text} of every cell's model."""
    ms = [Model(c) for c in cell_registry.cells()]
    with_variants = {m.family for m in ms if m.drive}
    out = {}
    for m in ms:
        if m.fam is None:
            if m.family not in NO_LOGIC and m.name not in NO_LOGIC:
                raise ValueError(f"{m.name}: no Verilog family description for {m.family} in {ME}")
            if m.inputs or m.outputs:
                raise ValueError(f"{m.name}: pins {m.inputs + m.outputs} but no function to model")
            L = empty_model(m)
        else:
            if not m.outputs:
                raise ValueError(f"{m.name}: no output pin among {m.pins}")
            L = logic_model(m, m.family in with_variants)
        out[f"{m.name}.v"] = "\n".join(L) + "\n"
    return out


def main(argv):
    out = argv[0] if argv else OUT
    os.makedirs(out, exist_ok=True)
    texts = models()
    for name, text in texts.items():
        write_atomic(os.path.join(out, name), text)
    other = sorted(set(map(os.path.basename, glob.glob(os.path.join(out, "*.v")))) - set(texts))
    print(f"wrote {len(texts)} models to {out}")
    if other:
        print(f"not written by {ME} (no cell in the registry): {' '.join(other)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
