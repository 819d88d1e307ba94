"""The cell LEF views, generated from the layout: views/lef/nimble_tail.lef (CLASS CORE) and
views/lef/nimble_tail_block.lef (CLASS BLOCK), one generator (flow/lef_abstract.py reads each cell of
build/library/nimble_tail.gds, flow/lef_write.py writes it).

Cells: stscl/cell_registry.py (every logic cell at every drive, stscl_bias, both converters,
stscl_tap, stscl_fill_*). Ports and their order: the hand-written CDL's .SUBCKT line (a fill cell has
none: its Verilog module's); DIRECTION from views/verilog/<cell>.v (input / output / inout).

  python -m flow.lef [--gds build/library/nimble_tail.gds] [--out views/lef]
"""
import argparse
import os
import re
import sys

import klayout.db as db

from flow import lef_abstract, lef_write
from flow.build import library_gds
from flow.runner import write_atomic
from stscl import cell_registry

ROOT = cell_registry.ROOT
OUT = os.path.join(ROOT, "views", "lef")
FILES = {"core": "nimble_tail.lef", "block": "nimble_tail_block.lef"}
VERILOG = os.path.join(ROOT, "views", "verilog")
DIRECTIONS = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}


def kind(cell):
    if cell.name.startswith("stscl_fill_"):
        return "fill"
    return "tap" if cell.name == "stscl_tap" else "logic"


def verilog_ports(name):
    """[(port, DIRECTION)] of views/verilog/<name>.v, in its module header's order."""
    text = open(os.path.join(VERILOG, f"{name}.v")).read()
    text = re.sub(r"//.*", "", text)
    header = re.search(rf"module\s+{re.escape(name)}\s*\(([^)]*)\)", text)
    order = [p.strip() for p in header.group(1).split(",") if p.strip()]
    body = text[header.end():text.index("endmodule", header.end())]
    dirs = {}
    for d, names in re.findall(r"\b(input|output|inout)\b\s+(?:wire\s+|reg\s+)?([^;]+);", body):
        for n in names.split(","):
            dirs[n.strip()] = DIRECTIONS[d]
    return order, dirs


def cdl_ports(cell):
    """The .SUBCKT line's ports of the cell's hand-written CDL (None if it has none)."""
    if not cell.cdl:
        return None
    m = re.search(r"^\.SUBCKT\s+(\S+)\s+(.*)$", cell.netlist(), re.M | re.I)
    return m.group(2).split()


def ports(cell):
    order, dirs = verilog_ports(cell.name)
    cdl = cdl_ports(cell)
    if cdl is not None and sorted(cdl) != sorted(order):
        raise ValueError(f"{cell.name}: CDL ports {cdl} differ from the Verilog model's {order}")
    return [(p, dirs[p]) for p in (cdl or order)]


def macros(gds=None):
    """[(abstract, kind, ports)] of every registry cell, in the registry's order."""
    layout = db.Layout()
    layout.read(gds or library_gds())
    out = []
    for cell in cell_registry.cells():
        drawn = layout.cell(cell.name)
        if drawn is None:
            raise ValueError(f"{cell.name} is not in {gds}: rebuild it (make)")
        out.append((lef_abstract.read(drawn), kind(cell), ports(cell)))
    return out


def texts(gds=None):
    ms = macros(gds)
    return {form: lef_write.library_text(ms, form) for form in FILES}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--gds", default=None)
    ap.add_argument("--out", default=OUT)
    args = ap.parse_args(argv)
    for form, text in texts(args.gds).items():
        path = os.path.join(args.out, FILES[form])
        os.makedirs(args.out, exist_ok=True)
        write_atomic(path, text)
        print(f"{path}: {text.count('MACRO ')} macros, {len(text.splitlines())} lines")
    return 0


if __name__ == "__main__":
    sys.exit(main())
