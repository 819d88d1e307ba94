"""An SDC of ours (block/nimble_block.sdc, tiles/nimble_tiles.sdc) against the specification's block
timing ([block]): the clock period, every input and output delay as a fraction of it, every set_load, the
early and late derates and the design's max transition, capacitance and fanout.

  values(text) -> {"period": ns, "delays": [fractions], "loads": [pF], "derate": {early, late},
                   "limits": {max_transition, max_capacitance, max_fanout}}; an SDC line of a kind not
                   read here, an expression not of the forms below or a value set twice is an error
  problems(text, block) -> [text]    (block: the specification's [block] table)
Forms read: `set clk_period <ns>`, `create_clock ... -period $clk_period ...`,
`set_input_delay|set_output_delay [expr {$clk_period / <n>}] ...`, `set_load <pF> ...`,
`set_timing_derate -early|-late <x>`, `set_max_transition|set_max_capacitance|set_max_fanout <x> [current_design]`.
"""
import re

from .tools import ToolError

REL = 1e-9


LIMITS = {"set_max_transition": "max_transition", "set_max_capacitance": "max_capacitance",
          "set_max_fanout": "max_fanout"}


def values(text):
    period, delays, loads, clocks = None, [], [], 0
    derate, limits = {}, {}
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
        m = re.fullmatch(r"set_timing_derate -(early|late) ([0-9.eE+-]+)", line)
        if m and m.group(1) not in derate:
            derate[m.group(1)] = float(m.group(2))
            continue
        m = re.fullmatch(r"(set_max_transition|set_max_capacitance|set_max_fanout) ([0-9.eE+-]+) \[current_design\]", line)
        if m and LIMITS[m.group(1)] not in limits:
            limits[LIMITS[m.group(1)]] = float(m.group(2))
            continue
        raise ToolError(f"SDC line {n} is not a form this check reads, or sets a value twice: {raw.strip()!r}")
    if period is None or clocks != 1:
        raise ToolError(f"the SDC sets {'no clk_period' if period is None else f'{clocks} clocks on $clk_period'}")
    return {"period": period, "delays": delays, "loads": loads, "derate": derate, "limits": limits}


def _off(a, b):
    return abs(a - b) > REL * max(abs(a), abs(b))


def problems(text, block):
    """[text]: each value of the SDC that differs from the specification's [block] (block: that table),
    and each that is missing."""
    v = values(text)
    out = []
    if _off(v["period"], block["clock_period_ns"]):
        out.append(f"clock period {v['period']:g} ns, the specification {block['clock_period_ns']:g} ns")
    if not v["delays"]:
        out.append("no input or output delay")
    fraction, load = block["io_delay_fraction"], block["output_load_pf"]
    out += [f"an input / output delay of {d:g} of the period, the specification {fraction:g}"
            for d in v["delays"] if _off(d, fraction)]
    if not v["loads"]:
        out.append("no set_load")
    out += [f"set_load {x:g} pF, the specification {load:g} pF" for x in v["loads"] if _off(x, load)]
    for side in ("early", "late"):
        want = block[f"derate_{side}"]
        got = v["derate"].get(side)
        if got is None:
            out.append(f"no set_timing_derate -{side}")
        elif _off(got, want):
            out.append(f"set_timing_derate -{side} {got:g}, the specification {want:g}")
    for key, unit in (("max_transition", "ns"), ("max_capacitance", "pF"), ("max_fanout", "")):
        want = block[f"{key}_{unit.lower()}" if unit else key]
        got = v["limits"].get(key)
        if got is None:
            out.append(f"no set_{key}")
        elif _off(got, want):
            out.append(f"set_{key} {got:g} {unit}, the specification {want:g} {unit}".rstrip())
    return out
