"""SPICE text helpers for one-cell netlists: the .SUBCKT port list, CDL M lines as X lines,
and a netlist's ports put into another order."""
import re


def ports(text, name):
    """The port names of `.subckt name` in text (continuation lines joined)."""
    joined = re.sub(r"\n\+", " ", text)
    m = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", joined)
    if not m:
        raise ValueError(f"no .subckt {name} in the netlist")
    return [p for p in m.group(1).split() if "=" not in p]


def cdl_to_spice(text):
    """CDL -> a netlist that netgen and ngspice read as the kit's subcircuit devices: M -> XM."""
    return re.sub(r"(?m)^M", "XM", text)


def reorder_ports(text, name, order):
    """Rewrite the `.subckt name` line with ports in `order` (the same set of names)."""
    have = ports(text, name)
    if sorted(have) != sorted(order):
        raise ValueError(f".subckt {name}: extracted ports {have} are not the ports {order}")
    text = re.sub(r"\n\+", " ", text)
    return re.sub(rf"(?im)^\.subckt\s+{re.escape(name)}\s+[^\n]*$",
                  f".subckt {name} {' '.join(order)}", text, count=1)


def add_before_ends(text, lines):
    """Insert lines before the (single) .ends."""
    i = text.lower().rindex(".ends")
    return text[:i] + "".join(l + "\n" for l in lines) + text[i:]
