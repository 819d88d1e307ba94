"""The LVS reference of a library cell: its hand-written CDL bound BY POSITION to the port order of
the specification (spec/nimble_tail.toml [pins]), as a SPICE user's instance binds it.

Both LVS setups (the kit's KLayout deck, Magic + netgen) bind a top cell's pins by name: a CDL whose
.SUBCKT line lists two ports exchanged matches its layout when it is compared as it is. The
reference is a wrapper instead:

  .SUBCKT <cell> <the specification's ports>      (the layout's top cell, compared by name)
  X1 <the specification's ports, in order> <cell>_cdl
  .ENDS
  .SUBCKT <cell>_cdl <the CDL's own .SUBCKT line>  (the CDL, its subckt renamed)

Each setup flattens <cell>_cdl into the wrapper (no layout cell carries that name: the kit deck's
`align`, netgen's flattening of a cell one side lacks), so the wrapper's first port reaches whatever
the CDL lists first. A port order exchanged in the CDL puts a layout pin on another device: a
mismatch. The batched sign-off binds its copies the same way (flow/damage_batch.py batch_cdl).
"""
import re

from stscl import spec
from .subckt import ports
from .tools import ToolError


def inner(cell):
    return f"{cell}_cdl"


def bound(cdl_text, cell, order):
    """cdl_text with `.SUBCKT cell` renamed inner(cell), and a wrapper `.SUBCKT cell <order>` that
    instantiates it on `order` by position. A CDL with another number of ports than `order` is an
    error naming both lists (it cannot be bound)."""
    have = ports(cdl_text, cell)
    if len(have) != len(order):
        raise ToolError(f"{cell}: the CDL's .SUBCKT line has {len(have)} ports {have}, the port order it is "
                        f"bound to {len(order)} {list(order)}")
    text, n = re.subn(rf"(?im)^\.subckt\s+{re.escape(cell)}(?=\s)", f".SUBCKT {inner(cell)}", cdl_text, count=1)
    if n != 1 or ports(text, inner(cell)) != have:
        raise ToolError(f"cannot rename the subckt of {cell}")
    nets = " ".join(order)
    return text.rstrip("\n") + f"\n\n* {cell} bound by position to the specification's port order\n" \
        f".SUBCKT {cell} {nets}\nX1 {nets} {inner(cell)}\n.ENDS\n"


def reference(cell, cdl_text):
    """The LVS reference of registry cell `cell` (or an SFB variant) from its CDL text."""
    return bound(cdl_text, cell, spec.pins(cell))
