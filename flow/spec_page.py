"""docs/specification.md: the specification (spec/nimble_tail.toml, read through stscl/spec.py) as a page
a designer reads: bias, where each cell is specified, the Liberty corners and their RC sets, the limits,
the block's timing, the port orders, and the parts not built yet.

  python -m flow.spec_page      (make spec) -> docs/specification.md
"""
import os
import sys

from flow.runner import write_atomic
from stscl import cell_registry, spec

PAGE = os.path.join(cell_registry.ROOT, "docs", "specification.md")


def _nums(xs, unit):
    return ", ".join(f"{x:g}" for x in xs) + f" {unit}"


def render(path=spec.PATH):
    s = spec.load(path)
    n = lambda sec, key: spec.number(sec, key, path)
    lines = ["# The specification", "",
             f"Rendered from `{os.path.relpath(path, cell_registry.ROOT)}` by `python -m flow.spec_page` (`make spec`);",
             "tests/test_spec.py keeps this page, the SDCs, the Liberty corners, sizing/sizing.json and the",
             "PVT grid equal to it.", "",
             "## Bias", "",
             f"- I_SS {n('bias', 'i_ss') * 1e9:g} nA: the tail current the cells are sized, characterised and specified at",
             f"- {n('bias', 'i_ss_low') * 1e9:g} nA: measured by the PVT grid, not specified",
             f"- V_SW {n('bias', 'v_sw') * 1e3:g} mV: a plain output's swing", "",
             f"## Where each cell is specified ({n('bias', 'i_ss') * 1e9:g} nA)", "",
             "Every supply and temperature listed passes at every process corner of `make pvt` (tt, ss, ff, sf,",
             "fs; reports/pvt.md); the range runs from the lowest to the highest of each, nothing beyond it is",
             "claimed. The datasheets mark each Liberty corner inside or not specified for the cell.", "",
             "| cells | VDD | temperature |", "|---|---|---|"]
    groups = {}
    for cell, (vdds, temps) in spec.ranges(path).items():
        groups.setdefault((tuple(vdds), tuple(temps)), []).append(cell)
    for (vdds, temps), cells in groups.items():
        lines.append(f"| {', '.join(cells)} | {_nums(vdds, 'V')} | {_nums(temps, 'C')} |")
    lows = spec.sfb_vdd_min(path)
    temps = sorted({t for _, t in lows})
    lines += ["", f"## The SFB family's lowest supply ({n('bias', 'i_ss') * 1e9:g} nA)", "",
              "The largest over the drives of docs/level-plan.md's lowest VDD (DC, the plain stscl_buf an SFB",
              "output drives swinging (1 - swing_tol) V_SW), rounded up to 10 mV; 0.45 V where the plan's search",
              "starts. Below it an SFB output does not drive a plain STSCL input.", "",
              "| corner | " + " | ".join(f"{t} C" for t in temps) + " |", "|---|" + "---|" * len(temps)]
    for corner in dict.fromkeys(k for k, _ in lows):
        lines.append(f"| {corner} | " + " | ".join(f"{lows[(corner, t)]:.2f} V" for t in temps) + " |")
    lines += ["", "## Liberty corners", "", "| corner | ngspice section | temperature | VDD | RC set |", "|---|---|---|---|---|"]
    for c in spec.liberty_corners(path):
        lines.append(f"| {c['name']} | mos_{c['model']} | {c['temp']:g} C | {c['vdd']:.2f} V | {c['rc']} |")
    lines += [""] + [f"- RC set `{k}`: {v}" for k, v in s["rc"].items()]
    lines += ["", "## Limits", "", "| limit | value |", "|---|---|"]
    lines += [f"| {k} | {v:g} |" for k, v in s["limits"].items()]
    lines += ["", "## Liberty pin limits (views/lib: each pin's max_transition / max_capacitance)", "",
              "| limit | value |", "|---|---|"]
    lines += [f"| {k} | {v:g} |" for k, v in s["liberty"].items()]
    lines += ["", "## Block timing (block/nimble_block.sdc with the sign-off block/nimble_block_signoff.sdc, "
              "tiles/nimble_tiles.sdc)", "", "| value | |", "|---|---|"]
    lines += [f"| {k} | {v:g} |" for k, v in s["block"].items()]
    lines += ["", "## Port orders", "", "| cell | ports, in the order an instance binds them |", "|---|---|"]
    lines += [f"| {k} | {' '.join(v)} |" for k, v in s["pins"].items()]
    lines += ["", "## Not built yet (each a row of reports/not-yet-met.md)", ""]
    lines += [f"- **{k}**: {v}" for k, v in spec.not_built(path).items()]
    return "\n".join(lines) + "\n"


def main(argv=None):
    write_atomic(PAGE, render())
    print(f"wrote {PAGE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
