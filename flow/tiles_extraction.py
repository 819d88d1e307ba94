"""The tiled block's extracted netlist (make tiles' merged GDS, Magic), what the ring proof simulates for
the plain stscl_mux2 ring (flow.proof_ring.ring_netlist).

  python -m flow.tiles_extraction      (or extracted_netlist() from Python; make tiles first, else it runs it)

Under build/tiles/extract/:
  nimble_tiles.gds        the merged GDS (build/tiles/orfs/.../6_final.gds), the kit fill cells' floating dummy shapes
                          left out (KIT_FILL), flattened, every label removed and
                          one label put back per net: the block's own pins (as the kit LVS reads them,
                          flow.orfs_run.lvs_layout) and, on each of our instances' signal and bias pins (the LEF's
                          pin rectangle, where the tiler placed it), the net tiles/nimble_tiles.v gives that pin
  nimble_tiles.spice      Magic (verify/magic_extract.py, as every cell): devices and every parasitic C
  netgen/                 netgen: Magic's LVS netlist against the routed netlist (write_cdl) with our
                          hand-written CDL and the kit's
  nimble_tiles_sim.spice  what extracted_netlist() returns: Magic's netlist with the NWell junction C of the
                          load wells added (verify/junction_cap.py, as every cell), the VDD terminals of the
                          devices inside the ring's stages moved to a node of their own, VRING (the ring's own
                          supply current is what the proof measures; the netlist has no wire R, so this only
                          names which devices' supply current is counted), and the ports PORTS.
"""
import fcntl
import os
import re
import sys

import klayout.db as db

from flow import orfs_run, tiles
from flow.runner import write_atomic
from stscl import cell_registry
from stscl.layers import LAYERS
from verify import junction_cap, magic_extract, netgen_lvs, subckt
from verify.tools import ToolError

ROOT = cell_registry.ROOT
OUT = os.path.join(tiles.BUILD, "extract")
TOP = tiles.TOP
RING = [f"u_ring_{k}" for k in range(1, 9)]       # tiles/nimble_tiles.v: stage k drives n<k> / n<k>_n
RING_NODES = tiles.RING_NODES
PORTS = ["VDD", "VRING", "VSS", "VBN", "VREF", "div_out"] + RING_NODES
# the kit's fill cells: their dummy GatPoly and uncontacted Activ (density shapes, no device) are left out of the
# extraction copy: Magic makes each piece a node with no DC path (2635 of them: ngspice's transient failed, "timestep
# too small"); their rails and contacted taps stay (through them our macros' rails meet the followpins)
KIT_FILL = "sg13g2_fill_"
SOURCES = ("flow/tiles_extraction.py", "verify/magic_extract.py", "verify/junction_cap.py")


def lef_pins(lef_text, macro):
    """{pin: (layer, (x1, y1, x2, y2) um)}: the first rectangle of each signal and bias pin of a macro."""
    body = re.search(rf"^MACRO {re.escape(macro)}\s(.*?)^END {re.escape(macro)}\s", lef_text, re.M | re.S).group(1)
    out = {}
    for m in re.finditer(r"^\s*PIN (\S+)(.*?)^\s*END \1\s", body, re.M | re.S):
        if re.search(r"USE (POWER|GROUND)", m.group(2)):
            continue
        port = re.search(r"LAYER (\S+) ;\s*RECT ([\d.\-]+) ([\d.\-]+) ([\d.\-]+) ([\d.\-]+) ;", m.group(2))
        out[m.group(1)] = (port.group(1), tuple(float(port.group(k)) for k in range(2, 6)))
    return out


def labels(placed, conns, lef_text):
    """[(net, layer, x, y) in dbu of the merged GDS (1 nm)]: one label per pin of each instance of ours."""
    out = []
    for inst, (master, x, y, orient) in placed.items():
        if orient != "R0":
            raise ToolError(f"{inst} placed {orient}: the labels are put for R0 only")
        for pin, (layer, (x1, y1, x2, y2)) in lef_pins(lef_text, master).items():
            net = conns.get(inst, (None, {}))[1].get(pin)
            if net is None:
                raise ToolError(f"{inst}.{pin} has no net in {tiles.NETLIST}")
            out.append((net, layer, x + round((x1 + x2) / 2 * 1000), y + round((y1 + y2) / 2 * 1000)))
    return out


def extraction_gds(path):
    """The merged GDS flattened with one label per net (see the module docstring). Returns path."""
    layout = db.Layout()
    layout.read(orfs_run.lvs_layout(tiles.DESIGN.final_gds, os.path.join(OUT, "pins_only.gds"), TOP))
    top = layout.cell(TOP)
    own = [(li, s.text) for li in layout.layer_indexes() for s in top.shapes(li).each() if s.is_text()]
    for cell in layout.each_cell():
        if cell.name.startswith(KIT_FILL):
            floating_fill_out(layout, cell)
    top.flatten(True)
    for li in layout.layer_indexes():
        for s in [s for s in top.shapes(li).each() if s.is_text()]:
            top.shapes(li).erase(s)
    for li, text in own:
        top.shapes(li).insert(text)
    placed = tiles.read_placement(tiles.DESIGN.checks_dir)
    for net, layer, x, y in labels(placed, tiles.connections(open(tiles.NETLIST).read()), open(tiles.LEF).read()):
        top.shapes(layout.layer(*LAYERS[f"{layer}.text"])).insert(db.Text(net, db.Trans(x, y)))
    layout.write(path)
    return path


def floating_fill_out(layout, cell):
    """Remove a kit fill cell's GatPoly and its Activ that no Cont touches (in this copy only)."""
    poly = layout.layer(*LAYERS["GatPoly"])
    activ, cont = layout.layer(*LAYERS["Activ"]), layout.layer(*LAYERS["Cont"])
    cell.shapes(poly).clear()
    contacts = db.Region(cell.shapes(cont))
    keep = db.Region(cell.shapes(activ)).merged().interacting(contacts)
    cell.shapes(activ).clear()
    cell.shapes(activ).insert(keep)


def ring_boxes():
    """[db.Box] (dbu) of the ring's stages as placed."""
    placed = tiles.read_placement(tiles.DESIGN.checks_dir)
    widths = tiles.widths_sites(open(tiles.LEF).read())
    checks = orfs_run.read_checks(tiles.DESIGN.checks_dir)
    _, _, dbu = (int(v) for v in checks.get("rows_origin_dbu"))
    from stscl import row
    out = []
    for inst in RING:
        master, x, y, _ = placed[inst]
        out.append(db.Box(x, y, x + widths[master] * row.site_w() * dbu // 1000, y + 2 * row.row_h() * dbu // 1000))
    return out


def split_ring_supply(text, ext, boxes, vdd="VDD", own="VRING"):
    """The netlist with the VDD terminals of every device inside one of boxes on node `own`. Each X line is
    matched to the .ext's devices (which carry positions) by its model, gate, channel terminals and bulk; the
    devices of one such key must all lie inside the boxes or all outside (else an error), and the netlist's
    devices must be the .ext's. Returns (text, devices moved)."""
    inside = {}
    for d in magic_extract.devices(ext):
        key = (d.model, d.gate, tuple(sorted(d.terminals)), d.bulk)
        p = db.Point(round(d.x_um * 1000), round(d.y_um * 1000))
        inside.setdefault(key, []).append(any(bx.contains(p) for bx in boxes))
    out, moved, seen = [], 0, {}
    for line in text.splitlines():
        m = re.match(r"^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\b", line)
        if m:
            dr, g, src, b, model = m.groups()
            key = (model, g, tuple(sorted((dr, src))), b)
            where = inside.get(key)
            if not where:
                raise ToolError(f"no device of the .ext is {key} ({line[:60]})")
            seen[key] = seen.get(key, 0) + 1
            if len(set(where)) != 1:
                raise ToolError(f"devices {key} lie both inside and outside the ring's stages")
            if where[0] and vdd in (dr, src, b):
                parts = line.split()
                parts[1:5] = [own if n == vdd else n for n in parts[1:5]]
                line = " ".join(parts)
                moved += 1
        out.append(line)
    if seen != {k: len(v) for k, v in inside.items()}:
        raise ToolError("the netlist's devices are not the .ext's")
    return "\n".join(out) + "\n", moved


def with_ports(text, ports):
    """The top .subckt line with exactly these ports (each must be a node of the netlist)."""
    joined = re.sub(r"\n\+", " ", text)
    body = joined.split("\n", 1)[1] if joined.lower().startswith(".subckt") else joined
    nodes = set()
    for line in body.splitlines():
        parts = line.split()
        if parts and parts[0][0] in "XxCcRr":
            nodes.update(p for p in parts[1:] if "=" not in p)
    missing = [p for p in ports if p not in nodes]
    if missing:
        raise ToolError(f"the extracted netlist has no node {missing}")
    return re.sub(rf"(?im)^\.subckt\s+{TOP}\b[^\n]*$", f".subckt {TOP} {' '.join(ports)}", joined, count=1)


def _newest_source():
    paths = [tiles.DESIGN.final_gds, os.path.join(tiles.DESIGN.checks_dir, "placement.txt"), tiles.NETLIST,
             tiles.LEF] + [os.path.join(ROOT, s) for s in SOURCES]
    return max(os.path.getmtime(p) for p in paths)


def extract_and_compare(gds, out):
    """Magic on gds (into out), netgen against the routed netlist: (Extraction, LvsResult)."""
    ex = magic_extract.extract(gds, TOP, out, timeout=1200)
    # Magic makes every label a port; the block's ports are the routed netlist's (its pins)
    routed = orfs_run.lvs_netlist(tiles.DESIGN.checks_dir, TOP)
    lvs_copy = os.path.join(out, f"{TOP}_lvs_pins.spice")
    write_atomic(lvs_copy, with_ports(open(ex.lvs).read(), subckt.ports(routed, TOP)))
    return ex, netgen_lvs.run_netgen(lvs_copy, routed, TOP, os.path.join(out, "netgen"), timeout=1200)


def ring_supply_problems(text):
    """What is wrong with the ring's own supply in a netlist split_ring_supply() wrote: VRING must feed each
    ring node's load (a PMOS from VRING onto the node, its bulk the node) and nothing else."""
    fed = []
    for line in text.splitlines():
        parts = line.split()
        if parts and parts[0][0] in "Xx" and "VRING" in parts[1:5]:
            d, g, src, b = parts[1:5]
            node = src if d == "VRING" else d
            if "pmos" not in line or node != b:
                return [f"VRING feeds a device that is not a load: {line[:70]}"]
            fed.append(node)
    problems = []
    if sorted(fed) != sorted(RING_NODES):
        problems.append(f"VRING feeds the loads of {sorted(fed)}, not of each ring node once")
    return problems


def build():
    os.makedirs(OUT, exist_ok=True)
    gds = extraction_gds(os.path.join(OUT, f"{TOP}.gds"))
    ex, lvs = extract_and_compare(gds, OUT)
    if not lvs.match:
        raise ToolError(f"the tiled block's extraction does not match its routed netlist ({lvs.verdict}); see {lvs.log}")
    loads = [w for w in junction_cap.wells(gds, TOP, ex.ext) if w.kind == "load"]
    text = junction_cap.with_junction_caps(open(ex.pex).read(), loads, junction_cap.substrate_net(ex.ext))
    text, moved = split_ring_supply(text, ex.ext, ring_boxes())
    bad = ring_supply_problems(text)
    if bad:
        raise ToolError("; ".join(bad))
    sim = os.path.join(OUT, f"{TOP}_sim.spice")
    write_atomic(sim, with_ports(text, PORTS))
    print(f"[tiles extraction] {sim}: {len(loads)} load wells, {moved} ring devices on VRING", flush=True)
    return sim


def extracted_netlist():
    """Path of build/tiles/extract/nimble_tiles_sim.spice, rebuilt when missing or older than its sources
    (make tiles' results; when they are missing, the tiler, ORFS and the checks are run: flow.tiles.route)."""
    os.makedirs(OUT, exist_ok=True)
    with open(os.path.join(tiles.BUILD, ".extract.lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)        # callers in parallel threads or processes build it once
        if not os.path.exists(tiles.DESIGN.final_gds) or not os.path.exists(
                os.path.join(tiles.DESIGN.checks_dir, "placement.txt")):
            tiles.route()
        sim = os.path.join(OUT, f"{TOP}_sim.spice")
        if os.path.exists(sim) and os.path.getmtime(sim) >= _newest_source():
            return sim
        return build()


if __name__ == "__main__":
    print(extracted_netlist())
    sys.exit(0)
