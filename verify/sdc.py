"""An SDC of ours (block/nimble_block.sdc, tiles/nimble_tiles.sdc) against the specification's block
timing ([block]): the clock period, every input and output delay as a fraction of it, every set_load.

  values(text) -> {"period": ns, "delays": [fractions], "loads": [pF]}; an SDC line of a kind not read
  here, or an expression not of the forms below, is an error (never skipped)
  problems(text, period, fraction, load) -> [text]
Forms read: `set clk_period <ns>`, `create_clock ... -period $clk_period ...`,
`set_input_delay|set_output_delay [expr {$clk_period / <n>}] ...`, `set_load <pF> ...`.
"""
import re

from .tools import ToolError

REL = 1e-9


def values(text):
    period, delays, loads, clocks = None, [], [], 0
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        m = re.fullmatch(r"set clk_period ([0-9.eE+-]+)", line)
        if m:
            period = float(m.group(1))
            continue
        if re.fullmatch(r"create_clock .*-period \$clk_period( .*)?", line):
            clocks += 1
            continue
        m = re.fullmatch(r"set_(input|output)_delay \[expr \{\$clk_period / ([0-9.eE+-]+)\}\] .+", line)
        if m:
            delays.append(1 / float(m.group(2)))
            continue
        m = re.fullmatch(r"set_load ([0-9.eE+-]+) .+", line)
        if m:
            loads.append(float(m.group(1)))
            continue
        raise ToolError(f"SDC line {n} is not a form this check reads: {raw.strip()!r}")
    if period is None or clocks != 1:
        raise ToolError(f"the SDC sets {'no clk_period' if period is None else f'{clocks} clocks on $clk_period'}")
    return {"period": period, "delays": delays, "loads": loads}


def _off(a, b):
    return abs(a - b) > REL * max(abs(a), abs(b))


def problems(text, period, fraction, load):
    v = values(text)
    out = []
    if _off(v["period"], period):
        out.append(f"clock period {v['period']:g} ns, the specification {period:g} ns")
    if not v["delays"]:
        out.append("no input or output delay")
    out += [f"an input / output delay of {d:g} of the period, the specification {fraction:g}"
            for d in v["delays"] if _off(d, fraction)]
    if not v["loads"]:
        out.append("no set_load")
    out += [f"set_load {x:g} pF, the specification {load:g} pF" for x in v["loads"] if _off(x, load)]
    return out
