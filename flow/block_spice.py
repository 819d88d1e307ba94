"""The routed block as one ngspice netlist: its instances and their nets as OpenROAD's write_cdl wrote them
for the kit LVS (build/block/checks/nimble_block_top.cdl, the netlist the layout matched), each of our cells
as its Magic-extracted netlist (build/extract/<cell>/<cell>_sim.spice), each kit cell as the kit's own
netlist (libs.ref/sg13g2_stdcell/spice), and the routing between them as OpenRCX extracted it
(6_final.spef: each net's resistors, its capacitance to ground and to the nets beside it).

Every instance's VDD pin goes on the supply node of its part (ours: STSCL, the kit's: CMOS), so that a
deck can give each part a source of its own; VSS is ground. An instance pin on a net of the SPEF hangs on
that pin's own node of the net's RC network; a pin on a net the SPEF does not hold (no routing: a pin left
open) on a node of its own. Cells with no device (stscl_tap) are left out and counted.
"""
import os
import re
from dataclasses import dataclass, field

from flow import spef
from flow.extraction import extracted_netlist
from sizing.converters import kit_spice
from stscl import cell_registry
from verify import subckt

SUPPLY = {"stscl": "vdd_stscl", "cmos": "vdd_cmos"}   # each part's VDD node
GROUND = ("VSS",)
POWER = "VDD"


@dataclass
class Instance:
    name: str
    master: str
    part: str                       # "stscl" (ours) or "cmos" (the kit's)
    nets: dict                      # pin -> net, as write_cdl connected it


@dataclass
class Block:
    top: str
    ports: list
    instances: list                 # simulated: every instance with devices
    left_out: dict                  # master -> count (no device)
    nets: dict = field(default_factory=dict)    # spef: net name -> spef.Net


def _joined(text):
    return re.sub(r"\n\+", " ", text)


def read_cdl(path, masters):
    """(top, its ports, [(instance, [nets], master)]) of write_cdl's netlist; masters: {name: [pins]}."""
    text = _joined(open(path).read())
    m = re.search(r"(?im)^\.subckt\s+(\S+)\s+([^\n]*)$", text)
    if not m:
        raise ValueError(f"{path}: no .SUBCKT")
    top, ports = m.group(1), m.group(2).split()
    body = text[m.end():text.lower().index(".ends", m.end())]
    out = []
    for line in body.splitlines():
        tok = line.split()
        if not tok or not tok[0].upper().startswith("X"):
            continue
        name, nets, master = tok[0][1:], tok[1:-1], tok[-1]
        if master not in masters:
            raise ValueError(f"{path}: {tok[0]} of master {master}, which no given netlist defines")
        if len(nets) != len(masters[master]):
            raise ValueError(f"{path}: {tok[0]} has {len(nets)} nets, {master} {len(masters[master])} pins")
        out.append((name, nets, master))
    return top, ports, out


def ours():
    """{name: cell} of our cells that hold devices (those with an extracted netlist)."""
    return {c.name: c for c in cell_registry.cells() if c.lvs}


def masters_pins(kit_cdl_path, our_cdl_text):
    """{master: [pins in CDL order]} of the kit's CDL and ours (the order write_cdl wrote in)."""
    out = {}
    for text in (open(kit_cdl_path).read(), our_cdl_text):
        for m in re.finditer(r"(?im)^\.subckt\s+(\S+)", text):
            out[m.group(1)] = subckt.ports(text, m.group(1))
    return out


def has_devices(text, name):
    joined = _joined(text)
    m = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\b[^\n]*\n(.*?)^\.ends", joined, re.S | re.M)
    return bool(m and re.search(r"(?im)^[XM]", m.group(1)))


def load(cdl_path, spef_path, kit_cdl_path, our_cdl_text):
    """The routed block: its instances (parts assigned), the left-out masters, the SPEF's nets."""
    masters = masters_pins(kit_cdl_path, our_cdl_text)
    top, ports, insts = read_cdl(cdl_path, masters)
    mine, kit_text = ours(), open(kit_spice()).read()
    kept, left = [], {}
    for name, nets, master in insts:
        if master.startswith("stscl_"):
            part, real = "stscl", master in mine
        else:
            part, real = "cmos", has_devices(kit_text, master)
        if not real:
            left[master] = left.get(master, 0) + 1
            continue
        kept.append(Instance(name, master, part, dict(zip(masters[master], nets))))
    block = Block(top, ports, kept, left, spef.read(spef_path))
    problems = check_spef(block)
    if problems:
        raise ValueError("the SPEF does not fit the routed netlist: " + "; ".join(problems[:5]))
    return block


def check_spef(block):
    """Where the SPEF's nets disagree with the netlist: a net's pins, or pins its resistors leave apart."""
    pins = {}
    for inst in block.instances:
        for pin, net in inst.nets.items():
            if pin != POWER and pin not in GROUND:
                pins.setdefault(net, set()).add((inst.name, pin))
    bad = []
    simulated = {i.name for i in block.instances}
    for name, net in block.nets.items():
        listed = {(i, p) for i, p in net.pins if i in simulated}
        if listed != pins.get(name, set()):
            bad.append(f"net {name}: SPEF pins {sorted(listed)}, netlist pins {sorted(pins.get(name, set()))}")
        gap = spef.unconnected(net)
        if gap:
            bad.append(f"net {name}: {gap} not joined by its resistors")
    for name, p in pins.items():
        if len(p) > 1 and name not in block.nets:
            bad.append(f"net {name} joins {len(p)} pins and is not in the SPEF")
    return bad


def node(name):
    """A SPEF / netlist node name as an ngspice node name."""
    return "w_" + re.sub(r"[^A-Za-z0-9_]", lambda m: {":": "__", "[": "_", "]": "_"}.get(m.group(0), "_"), name)


def pin_node(block, inst, pin, net, lumped=False):
    if pin == POWER:
        return SUPPLY[inst.part]
    if pin in GROUND:
        return "0"
    if net in block.nets and not lumped:
        return node(spef.pin_node(inst.name, pin))
    return node(net)


def net_of(block):
    """{SPEF node: its net's name} over every net of the SPEF."""
    out = {}
    for net in block.nets.values():
        for a, b, _ in net.res:
            out[a] = out[b] = net.name
        for a, _, _ in net.caps:
            out[a] = net.name
        for i, p in net.pins:
            out[spef.pin_node(i, p)] = net.name
        for p in net.ports:
            out[p] = net.name
    return out


def port_node(block, port):
    """The node a block port is driven or loaded at."""
    return node(port)


def netlist(block, lumped=False):
    """(lines, includes): the block's instances and its routing, every node named by node(). lumped: each
    net one node (its resistors dropped, its C to ground and to each other net summed)."""
    texts = {m: open(extracted_netlist(m)).read() for m in {i.master for i in block.instances if i.part == "stscl"}}
    kit_text = open(kit_spice()).read()
    lines = [f"* {block.top}: instances (write_cdl), routing (OpenRCX SPEF{', each net one node' if lumped else ''})"]
    for inst in block.instances:
        text = texts[inst.master] if inst.part == "stscl" else kit_text
        order = subckt.ports(text, inst.master)
        if sorted(order) != sorted(inst.nets):
            raise ValueError(f"{inst.name}: {inst.master}'s simulation netlist has pins {order}, its CDL {sorted(inst.nets)}")
        lines.append(f"X{inst.name} " + " ".join(pin_node(block, inst, p, inst.nets[p], lumped) for p in order)
                     + f" {inst.master}")
    owner = net_of(block)
    where = (lambda x: node(owner[x])) if lumped else node
    ground, coupling = {}, {}
    k = 0
    for net in block.nets.values():
        if not lumped:
            for a, b, ohm in net.res:
                k += 1
                lines.append(f"rp{k} {node(a)} {node(b)} {ohm:.6g}")
        for a, b, c in net.caps:
            if c <= 0:
                continue
            if b is None:
                ground[where(a)] = ground.get(where(a), 0.0) + c
            else:      # each coupling C is listed by both nets: once here
                pair = frozenset((a, b))
                coupling.setdefault(pair, (a, b, c))
    pairs = {}
    for a, b, c in coupling.values():
        x, y = sorted((where(a), where(b)))
        if x != y:                                  # (two nodes of one lumped net: no C between them)
            pairs[(x, y)] = pairs.get((x, y), 0.0) + c
    for n, c in ground.items():
        k += 1
        lines.append(f"cp{k} {n} 0 {c:.6g}")
    for (x, y), c in pairs.items():
        k += 1
        lines.append(f"cc{k} {x} {y} {c:.6g}")
    includes = [extracted_netlist(m) for m in sorted(texts)]
    return lines, includes


def rc_bound(block):
    """{net: its resistors' sum times its C (s)}: an upper bound of any RC delay inside the net."""
    return {n.name: sum(r for *_, r in n.res) * n.total_c for n in block.nets.values()}


def wiring_c(block):
    """(to ground, coupling) routing capacitance of the SPEF, F (each coupling C once)."""
    ground = sum(c for n in block.nets.values() for _, b, c in n.caps if b is None)
    coupling = {frozenset((a, b)): c for n in block.nets.values() for a, b, c in n.caps if b is not None}
    return ground, sum(coupling.values())
