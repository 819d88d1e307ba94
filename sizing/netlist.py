"""The hand-written CDL of a cell as an ngspice subcircuit: kit devices are subcircuits,
so each M line becomes an X line."""
import re


def subckt(cell):
    """cell: a stscl.cell_registry.Cell. Returns its CDL with M lines as X instances."""
    return re.sub(r"^M", "XM", cell.netlist(), flags=re.M)


def cells(*names):
    from stscl.cell_registry import cells as all_cells
    found = {c.name: c for c in all_cells()}
    return "".join(subckt(found[n]) for n in names)
