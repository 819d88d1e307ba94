"""The hand-written CDL of a cell as an ngspice subcircuit: kit devices are subcircuits,
so each M line becomes an X line."""
from verify.subckt import cdl_to_spice, ports


def subckt(cell):
    """cell: a stscl.cell_registry.Cell. Returns its CDL with M lines as X instances."""
    return cdl_to_spice(cell.netlist())


def cells(*names):
    from stscl.cell_registry import cells as all_cells
    found = {c.name: c for c in all_cells()}
    return "".join(subckt(found[n]) for n in names)


def pins(cell_name):
    """Port order of a cell's .SUBCKT line in its hand-written CDL."""
    from stscl.cell_registry import cells as all_cells
    return ports(next(c for c in all_cells() if c.name == cell_name).netlist(), cell_name)


def instance(inst, cell_name, **nets):
    """An X line for a cell, its ports given by name (VDD, VSS default to vdd, 0)."""
    nets = {"VDD": "vdd", "VSS": "0", **nets}
    return f"X{inst} " + " ".join(nets[p] for p in pins(cell_name)) + f" {cell_name}\n"
