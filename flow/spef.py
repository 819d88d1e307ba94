"""A SPEF file (IEEE 1481, as OpenROAD's OpenRCX writes it: `extract_parasitics` + `write_spef`) read into
its nets: each net's connections (instance pins and ports), its capacitances (to ground, or coupling to
a node of another net) and its resistances, with every name resolved through *NAME_MAP and every value
in farads and ohms.

A node is named as the SPEF names it once the map is applied: "<instance>:<pin>" for an instance pin,
"<net>:<k>" for a node inside a net's wiring, "<port>" for a block port."""
import re
from dataclasses import dataclass, field

UNITS = {"F": 1.0, "PF": 1e-12, "FF": 1e-15, "NF": 1e-9, "UF": 1e-6, "OHM": 1.0, "KOHM": 1e3, "MOHM": 1e6}


@dataclass
class Net:
    name: str
    total_c: float                                  # F, as the D_NET line states it
    pins: list = field(default_factory=list)        # [(instance, pin)]
    ports: list = field(default_factory=list)       # [port name]
    caps: list = field(default_factory=list)        # [(node, other node or None: to ground, F)]
    res: list = field(default_factory=list)         # [(node, node, ohm)]


def _unit(tokens, line):
    if len(tokens) < 3 or tokens[2].upper() not in UNITS:
        raise ValueError(f"SPEF: a unit line ngspice units cannot be given for: {line!r}")
    return float(tokens[1]) * UNITS[tokens[2].upper()]


def _unescape(name):
    return re.sub(r"\\(.)", r"\1", name)


def read(path):
    """{net name: Net} of a SPEF file."""
    names, nets = {}, {}
    c_unit = r_unit = None
    delim = ":"
    section, net = None, None

    def resolve(token):
        head, sep, tail = token.partition(delim)
        if head.startswith("*"):
            head = names[head]
        return _unescape(head) + (sep + _unescape(tail) if sep else "")

    with open(path) as f:
        for raw in f:
            line = raw.strip()
            if not line or line.startswith("//"):
                continue
            tok = line.split()
            key = tok[0]
            if key == "*DELIMITER":
                delim = tok[1]
            elif key == "*C_UNIT":
                c_unit = _unit(tok, line)
            elif key == "*R_UNIT":
                r_unit = _unit(tok, line)
            elif key in ("*NAME_MAP", "*PORTS", "*CONN", "*CAP", "*RES"):
                section = key
            elif key == "*D_NET":
                if c_unit is None or r_unit is None:
                    raise ValueError("SPEF: a *D_NET before *C_UNIT / *R_UNIT")
                name = resolve(tok[1])
                net = nets[name] = Net(name, float(tok[2]) * c_unit)
                section = None
            elif key == "*END":
                net, section = None, None
            elif section == "*NAME_MAP" and key.startswith("*") and len(tok) >= 2:
                names[key] = tok[1]
            elif net is None:
                continue
            elif section == "*CONN" and key in ("*I", "*P"):
                node = resolve(tok[1])
                if key == "*I":
                    inst, _, pin = node.rpartition(delim)
                    net.pins.append((inst, pin))
                else:
                    net.ports.append(node)
            elif section == "*CAP":
                if len(tok) == 3:
                    net.caps.append((resolve(tok[1]), None, float(tok[2]) * c_unit))
                elif len(tok) == 4:
                    net.caps.append((resolve(tok[1]), resolve(tok[2]), float(tok[3]) * c_unit))
                else:
                    raise ValueError(f"SPEF: a *CAP line of neither 3 nor 4 fields: {line!r}")
            elif section == "*RES":
                net.res.append((resolve(tok[1]), resolve(tok[2]), float(tok[3]) * r_unit))
    return nets


def pin_node(inst, pin, delim=":"):
    return f"{inst}{delim}{pin}"


def unconnected(net):
    """Pins and ports of net that its resistors do not join into one piece (a broken extraction)."""
    parent = {}

    def find(x):
        parent.setdefault(x, x)
        while parent[x] != x:
            parent[x] = parent[parent[x]]
            x = parent[x]
        return x

    for a, b, _ in net.res:
        parent[find(a)] = find(b)
    ends = [pin_node(i, p) for i, p in net.pins] + list(net.ports)
    if len(ends) < 2:
        return []
    root = find(ends[0])
    return [e for e in ends[1:] if find(e) != root]
