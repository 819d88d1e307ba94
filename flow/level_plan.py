"""The SFB family's level plan (issue 23): where an SFB output's levels leave the gate it drives, at
every corner and temperature of the PVT grid, from DC operating points of the extracted cells.

  python -m flow.level_plan [--jobs N]      (make level-plan) -> docs/level-plan.md, docs/level-plan.png

An SFB output sits a follower's V_GS below its core's levels (1: VDD, 0: VDD - V_SW). The plain
stscl_buf it drives sets its pair's common source a pair V_GS below the high input; what is left
above VSS is the V_DS of that cell's tail (a stack of series devices on VBN), which needs its knee
to carry I_SS. Per SFB drive (DRIVES: the followers of every SFB family are sized per drive, their
core levels are every family's: VDD and VDD - V_SW) and point (corner x temperature of the PVT grid,
at VDD 0.7 and 1.2 V, sizing.json's I_SS):

Bench A, the levels (DC operating point; build/level_plan/<cell>/<corner>_<temp>C_<vdd>V_<I_SS>nA):
  the extracted stscl_bias fed I_SS from VDD into VBN, VREF = VDD - V_SW (as flow/postlayout.py);
  the extracted SFB cell, its A / A_N driven by an extracted stscl_buf (as flow/postlayout.py's)
  whose own inputs are held at VDD and VDD - V_SW; its Z / Z_N drive the A / A_N of the
  extracted stscl_buf (the postlayout bench's load) on a supply of its own, so that its current is
  its tail's. Read: the SFB output's high and low, the driven pair's common source (the node
  joining the sources of the devices gated by A and A_N in the extracted stscl_buf), the driven
  pair's V_GS (high - common source), the driven tail's current against I_SS, the driven swing.
Bench B, the knee (DC sweep, the same folders' knee/): one stscl_buf tail as its CDL draws it
  ({tail:MTAIL T 2}: the units in parallel, each a series stack, the kit's models) with its gates on
  the VBN of bench A's bias, its top swept 0 .. VDD: the knee is the lowest V_DS at which it carries
  KNEE of its current at V_DS = VDD.
The lowest VDD (bench A at other supplies): the lowest VDD at which the driven swing reaches
  (1 - SWING_TOL) V_SW, by BISECTIONS halvings of VDD_RANGE (a count, not a time); "above" the
  range's top when it fails there.
A point passes the plan when the V_DS left is at least the knee and the driven swing reaches
(1 - SWING_TOL) V_SW.
Candidate followers (candidates()), per SFB drive (CANDIDATE_CELLS): the drive's extracted netlist with
both followers at another W / L, or with their bulk on their source (an isolated p-well's: not drawn),
the drawn parasitics kept; bench A at CANDIDATE_VDD at CANDIDATE_POINTS (both ends of the grid), with
their lowest VDD; bench C, the delay: the cell on the extracted bias at DELAY_POINT and CANDIDATE_VDD,
A / A_N from ideal ramps, DELAY_LOADS on each output, from A - A_N crossing 0 to Z - Z_N crossing 0,
rising and falling. The cost a larger follower adds is its gate C at the core node; the layout's
other changes (a wider column, its source / drain junctions) are not in these rows.
"""
import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from flow.extraction import extracted_netlist
from flow.runner import write_atomic
from sizing.replica_bias import SWING_TOL, sizing
from stscl import cell_registry
from verify import subckt
from verify.ngspice_deck import run as ngspice, value
from verify.tools import ToolError

ROOT = cell_registry.ROOT
BUILD = os.path.join(ROOT, "build", "level_plan")
DOC = os.path.join(ROOT, "docs", "level-plan.md")
PLOT = os.path.join(ROOT, "docs", "level-plan.png")
DRIVES = ("stscl_buf_sfb1", "stscl_buf_sfb2", "stscl_buf_sfb4")
LOAD = "stscl_buf"
LOAD_NAME = "level_plan_load_buf"       # the driven buffer under its own name
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (-40, 27, 125)
VDDS = (0.7, 1.2)
KNEE = 0.9                              # of the tail's current at V_DS = VDD
KNEE_STEP = 0.002                       # V: the knee sweep's step
VDD_RANGE = (0.45, 1.2)
BISECTIONS = 8                          # halvings: 0.75 V / 2^8 = 2.9 mV
TIMEOUT = 300                           # s per ngspice run; a run that outlasts it is an error


@dataclass
class Levels:
    """Bench A at one point (volts, amperes)."""
    cell: str
    corner: str
    temp: int
    vdd: float
    high: float             # the SFB output at 1 (Z)
    low: float              # the SFB output at 0 (Z_N)
    common: float           # the driven pair's common source: the V_DS left for the driven tail
    tail: float             # the driven buffer's supply current (its tail's)
    driven: float           # the driven buffer's swing |Z - Z_N|

    @property
    def swing(self):
        return self.high - self.low

    @property
    def vgs(self):
        return self.high - self.common


def _ports(net, name):
    return subckt.ports(open(net).read(), name)


def common_source(load_net, name=LOAD):
    """The node of the extracted buffer that joins the sources of its devices gated by A and A_N."""
    found = []
    for line in open(load_net):
        f = line.split()
        if len(f) >= 6 and f[0].upper().startswith("X") and f[5] == "sg13_lv_nmos" and f[2] in ("A", "A_N"):
            found.append({f[1], f[3]} - {"Z", "Z_N"})
    nodes = set.intersection(*found) if len(found) == 2 else set()
    if len(nodes) != 1:
        raise ToolError(f"{load_net}: no one node joins the sources of the devices gated by A and A_N ({found})")
    return nodes.pop()


def _head(corner, temp, vdd, bias_net, i_ss, v_sw):
    return [f".lib cornerMOSlv.lib mos_{corner}", f".include {bias_net}",
            f".option temp={temp}", f"vdd vdd 0 {vdd}", f"iref vdd vbn {i_ss}",
            f"vref vref 0 {vdd - v_sw:.6f}", "XBIAS vbn vbp vref vdd 0 stscl_bias"]


def levels_deck(cell, corner, temp, vdd, cell_net, bias_net, load_net):
    s = sizing()
    v_sw, i_ss = s["V_SW"], s["I_SS"]
    ports = _ports(cell_net, cell)
    nodes = {p: p.lower() for p in ports}
    nodes.update(VDD="vdd", VSS="0", VBN="vbn", VBP="vbp")
    cs = common_source(load_net)
    d = [f"* level plan {cell} {corner} {temp} C VDD {vdd}"] + _head(corner, temp, vdd, bias_net, i_ss, v_sw)
    d += [f".include {cell_net}",
          re.sub(rf"(?im)^\.subckt\s+{LOAD}\b", f".subckt {LOAD_NAME}", open(load_net).read()).rstrip(),
          f"va a_i 0 {vdd:.6f}", f"va_n a_n_i 0 {vdd - v_sw:.6f}", f"vddl vddl 0 {vdd}",
          f"XDRV a_i a_n_i a a_n vbn vbp vdd 0 {LOAD_NAME}",
          f"XDUT {' '.join(nodes[p] for p in ports)} {cell}",
          f"XLOAD z z_n l l_n vbn vbp vddl 0 {LOAD_NAME}",
          ".control", "op", "let lp_high = v(z)", "let lp_low = v(z_n)", f"let lp_common = v(xload.{cs})",
          "let lp_tail = -i(vddl)", "let lp_driven = v(l) - v(l_n)",
          "print lp_high lp_low lp_common lp_tail lp_driven", ".endc", ".end", ""]
    return "\n".join(d)


def run_dir(cell, corner, temp, vdd, root=BUILD):
    return os.path.join(root, cell, f"{corner}_{temp}C_{vdd:.4f}V_{sizing()['I_SS'] * 1e9:g}nA")


def levels(cell, corner, temp, vdd, nets=None, root=BUILD):
    """Bench A at one point -> Levels."""
    cell_net, bias_net, load_net = nets or (extracted_netlist(cell), extracted_netlist("stscl_bias"),
                                            extracted_netlist(LOAD))
    out = ngspice(levels_deck(cell, corner, temp, vdd, cell_net, bias_net, load_net),
                  run_dir(cell, corner, temp, vdd, root), "levels", timeout=TIMEOUT)
    v = {k: value(out, f"lp_{k}") for k in ("high", "low", "common", "tail", "driven")}
    return Levels(cell, corner, temp, vdd, **v)


def tail_lines():
    """(the stscl_buf CDL's tail lines, every unit, the node they hang from): the MTAIL devices, their
    top the drain that no other tail device's source is."""
    cell = next(c for c in cell_registry.cells() if c.name == LOAD)
    lines = [l for l in cell.netlist().splitlines() if re.match(r"MTAIL\S*\s", l)]
    if not lines:
        raise ToolError(f"{LOAD}'s CDL draws no MTAIL device")
    drains = {l.split()[1] for l in lines}
    sources = {l.split()[3] for l in lines}
    top = drains - sources
    if len(top) != 1:
        raise ToolError(f"{LOAD}'s tail hangs from no one node: {sorted(top)}")
    return lines, top.pop()


def knee_deck(corner, temp, vdd, bias_net):
    s = sizing()
    d = [f"* tail knee {corner} {temp} C VDD {vdd}"] + _head(corner, temp, vdd, bias_net, s["I_SS"], s["V_SW"])
    lines, top = tail_lines()
    d += [subckt.cdl_to_spice(re.sub(r"\bVSS\b", "0", l)) for l in lines]      # the kit's devices: XM
    d += [f"vt {top} 0 0", ".control", f"dc vt 0 {vdd} {KNEE_STEP}", "let it = -i(vt)",
          "wrdata knee.txt it", ".endc", ".end", ""]
    return "\n".join(d)


def knee(corner, temp, vdd, bias_net=None, root=BUILD):
    """The tail's knee (V) at one point: the lowest swept V_DS carrying KNEE of its current at VDD."""
    bias_net = bias_net or extracted_netlist("stscl_bias")
    folder = os.path.join(root, "knee", f"{corner}_{temp}C_{vdd:.4f}V_{sizing()['I_SS'] * 1e9:g}nA")
    ngspice(knee_deck(corner, temp, vdd, bias_net), folder, "knee", timeout=TIMEOUT)
    return read_knee(os.path.join(folder, "knee.txt"), vdd)


def read_knee(path, vdd):
    """The knee from a sweep's wrdata file (V_DS, current rows): an error when a row does not parse,
    the sweep does not reach VDD or the tail carries no current there."""
    rows = []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append((float(fields[0]), float(fields[1])))
            except (ValueError, IndexError):
                raise ToolError(f"{path}:{n}: not a sweep row: {line.strip()!r}") from None
    if len(rows) < 10 or abs(rows[-1][0] - vdd) > KNEE_STEP / 2:
        raise ToolError(f"{path}: the sweep does not reach VDD {vdd} ({len(rows)} rows)")
    top = rows[-1][1]
    if top <= 0:
        raise ToolError(f"{path}: the tail carries no current at V_DS = VDD ({top} A)")
    return next(v for v, i in rows if i >= KNEE * top)


def passes(lv, knee_v, v_sw=None):
    v_sw = sizing()["V_SW"] if v_sw is None else v_sw
    return lv.common >= knee_v and lv.driven >= (1 - SWING_TOL) * v_sw


def lowest_vdd(cell, corner, temp, nets=None, root=BUILD, bisections=BISECTIONS, lo=VDD_RANGE[0], hi=VDD_RANGE[1]):
    """The lowest VDD in [lo, hi] (within (hi - lo) / 2^bisections) at which the driven swing reaches
    (1 - SWING_TOL) V_SW; None when it does not at hi. Each probe is bench A at that VDD."""
    need = (1 - SWING_TOL) * sizing()["V_SW"]
    ok = lambda v: levels(cell, corner, temp, v, nets, root).driven >= need
    if not ok(hi):
        return None
    if ok(lo):
        return lo
    for _ in range(bisections):
        mid = 0.5 * (lo + hi)
        if ok(mid):
            hi = mid
        else:
            lo = mid
    return hi


@dataclass
class Row:
    levels: dict            # vdd -> Levels
    knee: dict              # vdd -> V
    lowest: object          # V or None


def run(cells=DRIVES, jobs=2, progress=True, root=BUILD):
    """{(cell, corner, temp): Row} over DRIVES x CORNERS x TEMPS."""
    t0 = time.time()
    nets = {c: (extracted_netlist(c), extracted_netlist("stscl_bias"), extracted_netlist(LOAD)) for c in cells}
    keys = [(c, k, t) for c in cells for k in CORNERS for t in TEMPS]

    def one(key):
        c, k, t = key
        row = Row({v: levels(c, k, t, v, nets[c], root) for v in VDDS}, {}, lowest_vdd(c, k, t, nets[c], root))
        return key, row

    knees = {}
    with ThreadPoolExecutor(jobs) as pool:
        for (k, t, v), kn in zip([(k, t, v) for k in CORNERS for t in TEMPS for v in VDDS],
                                 pool.map(lambda p: knee(*p, root=root), [(k, t, v) for k in CORNERS for t in TEMPS
                                                                           for v in VDDS])):
            knees[(k, t, v)] = kn
        out = {}
        for n, (key, row) in enumerate(pool.map(one, keys), 1):
            row.knee = {v: knees[(key[1], key[2], v)] for v in VDDS}
            out[key] = row
            if progress:
                print(f"[level plan {time.time() - t0:5.0f} s] {n}/{len(keys)} {' '.join(map(str, key))}: "
                      f"lowest VDD {fmt_v(row.lowest)}", flush=True)
    return out


def fmt_v(v):
    if v is None:
        return f"above {VDD_RANGE[1]:g} V"
    return f"{v:.3f} V or less" if v <= VDD_RANGE[0] else f"{v:.3f} V"


def worst_shortfall(rows):
    """(the point, the V its tail lacks: knee - V_DS left) of the largest shortfall among rows
    [(key, Levels, knee)], or None when no point lacks any."""
    short = [(key, kn - lv.common) for key, lv, kn in rows if kn > lv.common]
    return max(short, key=lambda s: s[1]) if short else None


# --- candidate followers (what-ifs on the extracted cells) ---------------------------------------

@dataclass(frozen=True)
class Candidate:
    """A follower to try in an SFB buffer's extracted netlist: its W and L (m), its bulk on VSS (as
    drawn: the substrate) or on its source (what only an isolated p-well could give: not drawn)."""
    name: str
    w: float
    l: float
    bulk_on_source: bool = False

    @property
    def label(self):
        return f"{self.w * 1e6:g} / {self.l * 1e6:g}" + (", bulk on source" if self.bulk_on_source else "")


CANDIDATE_CELLS = DRIVES
CANDIDATE_POINTS = (("ss", -40), ("sf", -40), ("ff", 125), ("fs", 125))     # both ends of the grid
CANDIDATE_VDD = 0.7
WHAT_IFS = ((0.5, 0.5, False), (1, 1, False), (2, 1, False), (4, 1, False), (10, 1, False), (20, 1, False),
            (0.5, 0.5, True), (2, 1, True), (4, 1, True))     # um: 0.5 / 0.5 is the follower before issue 23
DELAY_POINT = ("tt", 27)        # the delay bench's corner and temperature, at CANDIDATE_VDD
DELAY_LOADS = (10e-15, 100e-15)  # F on each output
DELAY_EDGE = 20e-9              # s: the input ramps
DELAY_HOLD = 20e-6              # s: each input state held (about 20 delays at 100 fF)


def candidates():
    """The follower as sized (sizing.json sfb_follower) first, then the what-ifs not equal to it:
    wider, longer, bulk on source."""
    d = sizing()["devices"]["sfb_follower"]
    out = [Candidate("as sized", d["w"], d["l"])]
    for w, l, bos in WHAT_IFS:
        c = Candidate(f"{w:g} / {l:g}" + (", bulk on source" if bos else ""), w * 1e-6, l * 1e-6, bos)
        if not any(abs(c.w - o.w) < 1e-9 and abs(c.l - o.l) < 1e-9 and c.bulk_on_source == o.bulk_on_source
                   for o in out):
            out.append(c)
    return tuple(out)


def follower_lines(text, cell):
    """The indexes of the two followers' lines in an extracted SFB buffer: the sg13_lv_nmos devices
    between VDD and Z or Z_N (drain and source in either order). ToolError unless there are two."""
    found = []
    for i, line in enumerate(text.splitlines()):
        f = line.split()
        if len(f) > 5 and f[0].upper().startswith("X") and f[5] == "sg13_lv_nmos" and \
                {f[1], f[3]} in ({"VDD", "Z"}, {"VDD", "Z_N"}):
            found.append(i)
    if len(found) != 2:
        raise ToolError(f"{cell}'s extracted netlist: {len(found)} follower lines (an NMOS between VDD and Z or Z_N), not 2")
    return found


def with_follower(text, cell, c):
    """The extracted netlist text with both followers at the candidate's W and L (the drawn source /
    drain areas kept) and, for bulk on source, their bulk on their source (Z or Z_N)."""
    lines = text.splitlines()
    for i in follower_lines(text, cell):
        f = lines[i].split()
        if c.bulk_on_source:
            f[4] = f[1] if f[3] == "VDD" else f[3]
        line = " ".join(f)
        line = re.sub(r"\bw=\S+", f"w={c.w * 1e6:g}u", line)
        lines[i] = re.sub(r"\bl=\S+", f"l={c.l * 1e6:g}u", line)
    return "\n".join(lines) + "\n"


def candidate_netlist(c, folder, cell):
    """The extracted netlist of `cell` with the candidate's followers; its path."""
    text = with_follower(open(extracted_netlist(cell)).read(), cell, c)
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{cell}.spice")
    with open(path, "w") as f:
        f.write(text)
    return path


def delay_deck(cell, cell_net, bias_net, c_l):
    """Bench C: the cell on the extracted bias at DELAY_POINT and CANDIDATE_VDD, A / A_N from ideal
    ramps (one rise, one fall), c_l on Z and on Z_N; the delays from A - A_N crossing 0 to Z - Z_N
    crossing 0, rising and falling."""
    s = sizing()
    v_sw, i_ss, vdd = s["V_SW"], s["I_SS"], CANDIDATE_VDD
    corner, temp = DELAY_POINT
    hi, lo, per = vdd, vdd - v_sw, 2 * DELAY_HOLD
    d = [f"* level plan delay {cell} {corner} {temp} C VDD {vdd} C_L {c_l}"] + _head(corner, temp, vdd, bias_net, i_ss, v_sw)
    d += [f".include {cell_net}",
          f"va a 0 pulse({lo:.6f} {hi:.6f} {DELAY_HOLD:g} {DELAY_EDGE:g} {DELAY_EDGE:g} {DELAY_HOLD - DELAY_EDGE:g} {per:g})",
          f"va_n a_n 0 pulse({hi:.6f} {lo:.6f} {DELAY_HOLD:g} {DELAY_EDGE:g} {DELAY_EDGE:g} {DELAY_HOLD - DELAY_EDGE:g} {per:g})",
          f"XDUT a a_n z z_n vbn vbp vdd 0 {cell}", f"cz z 0 {c_l:g}", f"czn z_n 0 {c_l:g}",
          ".control", f"tran {DELAY_EDGE / 2:g} {per + DELAY_HOLD / 2:g}",
          "let vin = v(a) - v(a_n)", "let vout = v(z) - v(z_n)",
          "meas tran lp_rise trig vin val=0 rise=1 targ vout val=0 rise=1",
          "meas tran lp_fall trig vin val=0 fall=1 targ vout val=0 fall=1", ".endc", ".end", ""]
    return "\n".join(d)


def delay(cell, cell_net, c_l, root, bias_net=None):
    """(rise, fall) delay in s of bench C."""
    bias_net = bias_net or extracted_netlist("stscl_bias")
    out = ngspice(delay_deck(cell, cell_net, bias_net, c_l), os.path.join(root, f"delay_{c_l * 1e15:g}fF"), "delay",
                  timeout=TIMEOUT)
    return value(out, "lp_rise"), value(out, "lp_fall")


@dataclass
class Tried:
    """A candidate in one drive: {(corner, temp): (Levels at CANDIDATE_VDD, lowest VDD)}, {C_L: (rise, fall)}."""
    points: dict
    delays: dict


def run_candidates(jobs=2, root=BUILD):
    """{(cell, candidate name): Tried} over CANDIDATE_CELLS x candidates()."""
    bias, load = extracted_netlist("stscl_bias"), extracted_netlist(LOAD)
    folder = lambda cell, c: os.path.join(root, "candidates", cell, re.sub(r"\W+", "_", c.name))
    nets = {(cell, c.name): candidate_netlist(c, folder(cell, c), cell) for cell in CANDIDATE_CELLS for c in candidates()}
    by_name = {c.name: c for c in candidates()}
    points = [(cell, c.name, k, t) for cell in CANDIDATE_CELLS for c in candidates() for k, t in CANDIDATE_POINTS]
    loads = [(cell, c.name, c_l) for cell in CANDIDATE_CELLS for c in candidates() for c_l in DELAY_LOADS]

    def point(key):
        cell, name, k, t = key
        n, f = (nets[(cell, name)], bias, load), folder(cell, by_name[name])
        return key, (levels(cell, k, t, CANDIDATE_VDD, n, f), lowest_vdd(cell, k, t, n, f))

    def timed(key):
        cell, name, c_l = key
        return key, delay(cell, nets[(cell, name)], c_l, folder(cell, by_name[name]), bias)

    with ThreadPoolExecutor(jobs) as pool:
        got = dict(pool.map(point, points))
        times = dict(pool.map(timed, loads))
    return {(cell, c.name): Tried({(k, t): got[(cell, c.name, k, t)] for k, t in CANDIDATE_POINTS},
                                  {c_l: times[(cell, c.name, c_l)] for c_l in DELAY_LOADS})
            for cell in CANDIDATE_CELLS for c in candidates()}


def closes(tried, vdd=CANDIDATE_VDD):
    """Whether a candidate's lowest VDD is at most vdd at every candidate point."""
    return all(low is not None and low <= vdd for _, low in tried.points.values())


def ns(v):
    return f"{v * 1e9:.0f}"


def candidate_table(results, cell):
    lines = ["| follower W / L (um) | gate area (um2) | bulk | " + " | ".join(
        f"{k} {t} C: SFB swing / driven swing (mV), lowest VDD" for k, t in CANDIDATE_POINTS) + " | " + " | ".join(
        f"delay at {c_l * 1e15:g} fF, rise / fall (ns)" for c_l in DELAY_LOADS) + " |",
        "|---|---|---|" + "---|" * (len(CANDIDATE_POINTS) + len(DELAY_LOADS))]
    for c in candidates():
        tried = results[(cell, c.name)]
        cells = [f"{mv(lv.swing)} / {mv(lv.driven)}, {fmt_v(low)}" for lv, low in
                 (tried.points[(k, t)] for k, t in CANDIDATE_POINTS)]
        cells += [f"{ns(r)} / {ns(f)}" for r, f in (tried.delays[c_l] for c_l in DELAY_LOADS)]
        name = f"{c.w * 1e6:g} / {c.l * 1e6:g}" + (" (as sized)" if c.name == "as sized" else "")
        lines.append(f"| {name} | {c.w * c.l * 1e12:.2f} | {'its source' if c.bulk_on_source else 'VSS'} | "
                     + " | ".join(cells) + " |")
    return lines


def closing_summary(results):
    """Per drive: the candidates whose lowest VDD is at most CANDIDATE_VDD at every candidate point,
    with their delay at the largest load over the follower as sized's."""
    c_l = DELAY_LOADS[-1]
    lines = [f"| drive | candidates that reach {CANDIDATE_VDD:g} V at every candidate point (delay at {c_l * 1e15:g} fF "
             "over the follower as sized's) |", "|---|---|"]
    for cell in CANDIDATE_CELLS:
        base = sum(results[(cell, "as sized")].delays[c_l]) / 2
        ok = [f"{c.label}: {sum(results[(cell, c.name)].delays[c_l]) / 2 / base:.2f}x" for c in candidates()
              if closes(results[(cell, c.name)])]
        lines.append(f"| {cell} | {'; '.join(ok) if ok else 'none'} |")
    return lines


# --- the document ---------------------------------------------------------------------------------

def input_files(cells=DRIVES):
    return [extracted_netlist(c) for c in cells] + [extracted_netlist("stscl_bias"), extracted_netlist(LOAD),
                                                    os.path.join(ROOT, "sizing", "sizing.json"),
                                                    os.path.join(ROOT, "cdl", "cells", "stscl_buf.cdl"),
                                                    os.path.join(ROOT, "flow", "level_plan.py")]


def inputs_hash(files=None):
    """sha256 of the extracted netlists (canonical: flow.pvt.canonical), sizing.json and this bench."""
    import hashlib
    from flow.pvt import canonical
    h = hashlib.sha256()
    for path in files or input_files():
        h.update(os.path.relpath(path, ROOT).encode() + b"\0" + canonical(path) + b"\0")
    return h.hexdigest()


def mv(v):
    return f"{v * 1e3:.1f}"


def table(plan, cell, vdd):
    s = sizing()
    lines = [f"| corner | T (C) | SFB high (V) | SFB low (V) | SFB swing (mV) | follower V_GS (mV) | driven pair "
             "V_GS (mV) | V_DS left (mV) | knee (mV) | margin (mV) | driven tail / I_SS | driven swing (mV) | "
             "plan | lowest VDD |", "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for k in CORNERS:
        for t in TEMPS:
            row = plan[(cell, k, t)]
            lv, kn = row.levels[vdd], row.knee[vdd]
            ok = "pass" if passes(lv, kn) else "**FAIL**"
            lines.append(f"| {k} | {t} | {lv.high:.3f} | {lv.low:.3f} | {mv(lv.swing)} | {mv(vdd - lv.high)} | "
                         f"{mv(lv.vgs)} | {mv(lv.common)} | {mv(kn)} | {mv(lv.common - kn)} | "
                         f"{lv.tail / s['I_SS']:.2f} | {mv(lv.driven)} | {ok} | {fmt_v(row.lowest)} |")
    return lines


def document(plan, cands, seconds=None):
    s = sizing()
    need = (1 - SWING_TOL) * s["V_SW"]
    lines = ["# The SFB level plan (issue 23)", "",
             "Generated by `python -m flow.level_plan` (`make level-plan`, flow/level_plan.py; its docstring",
             "describes both benches). An SFB output sits a follower's V_GS below its core's levels; the plain",
             "stscl_buf it drives needs a pair V_GS below the high input and, under that, the V_DS its tail",
             "(a stack of series devices on VBN) needs to carry I_SS. DC operating points of the extracted",
             "cells, their inputs driven by an extracted stscl_buf (as in make pvt), on the extracted",
             f"stscl_bias fed I_SS = {s['I_SS'] * 1e9:g} nA (V_SW = {s['V_SW'] * 1e3:g} mV),",
             "every corner and temperature of the PVT grid. The followers are sized per drive and every SFB",
             "family shares its core's levels (VDD, VDD - V_SW), so stscl_buf_sfb1 / 2 / 4 stand for the",
             "family's drives.", "",
             "Columns: follower V_GS = VDD - SFB high; driven pair V_GS = SFB high - its common source; V_DS",
             "left = that common source (the driven tail's V_DS); knee = the lowest V_DS at which the tail",
             f"carries {KNEE:g} of its current at V_DS = VDD; margin = V_DS left - knee; driven tail = the",
             "driven buffer's supply current over I_SS; plan: pass when the margin is not negative and the",
             f"driven swing reaches (1 - {SWING_TOL:g}) V_SW = {need * 1e3:.0f} mV; lowest VDD: the lowest supply",
             f"at which the driven swing reaches it ({BISECTIONS} halvings of {VDD_RANGE[0]:g} .. {VDD_RANGE[1]:g} V).",
             "", f"Inputs (sha256 of the extracted netlists, sizing.json and the bench): `{inputs_hash()}`", ""]
    lines += ["## Summary", "", "| drive | VDD | points passing | largest shortfall (knee - V_DS left) |",
              "|---|---|---|---|"]
    for cell in DRIVES:
        for vdd in VDDS:
            rows = [((k, t), plan[(cell, k, t)].levels[vdd], plan[(cell, k, t)].knee[vdd])
                    for k in CORNERS for t in TEMPS]
            n = sum(passes(lv, kn) for _, lv, kn in rows)
            w = worst_shortfall(rows)
            wt = "none" if w is None else f"{mv(w[1])} mV at {w[0][0]} {w[0][1]} C"
            lines.append(f"| {cell} | {vdd:g} V | {n} of {len(rows)} | {wt} |")
    lines += ["", "![lowest VDD per corner and temperature](level-plan.png)", "",
              "## Candidate followers", "",
              "Each drive's extracted netlist with both followers at another W / L, or with their bulk on their",
              f"source (what a follower in an isolated p-well would give; no cell draws one), on the same bench at",
              f"{CANDIDATE_VDD:g} V at both ends of the grid: the cold slow points, where the follower's V_GS leaves the",
              "driven tail no V_DS, and the hot fast ones, where a follower with a small V_GS runs out of V_DS",
              "itself (its drain is VDD, its gate at most VDD) and the SFB swing falls; and the delay of bench C",
              f"({DELAY_POINT[0]} {DELAY_POINT[1]} C, {CANDIDATE_VDD:g} V, ideal input ramps, the load on each output).",
              "The first row of each table is the follower as sized (the extracted cell itself). The drawn",
              "parasitics are kept: a larger follower's wider column and its junctions are not in these rows.", ""]
    lines += closing_summary(cands) + [""]
    for cell in CANDIDATE_CELLS:
        lines += [f"### {cell}", ""] + candidate_table(cands, cell) + [""]
    lines += ["What is not here: transients at the cold points, 1 nA, other supplies than these, the driven",
              "pair and the tail changed (every cell's), an isolated p-well drawn.", ""]
    for cell in DRIVES:
        for vdd in VDDS:
            lines += [f"## {cell} at {vdd:g} V", ""] + table(plan, cell, vdd) + [""]
    if seconds is not None:
        lines += [f"Run time: {seconds:.0f} s.", ""]
    return "\n".join(lines)


def plot(plan, path=PLOT):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, len(DRIVES), figsize=(4 * len(DRIVES), 3.6), sharey=True)
    for ax, cell in zip(axes, DRIVES):
        for k in CORNERS:
            ys = [plan[(cell, k, t)].lowest for t in TEMPS]
            ax.plot(TEMPS, [VDD_RANGE[1] if y is None else y for y in ys], marker="o", label=k)
        ax.axhline(0.7, color="k", lw=0.8, ls="--")
        ax.set_title(cell)
        ax.set_xlabel("temperature (C)")
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("lowest VDD: driven swing >= 0.9 V_SW (V)")
    axes[-1].legend(title="corner")
    fig.tight_layout()
    tmp = path + ".tmp.png"
    fig.savefig(tmp, dpi=110)
    plt.close(fig)
    os.replace(tmp, path)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--jobs", type=int, default=2)
    args = ap.parse_args(argv)
    t0 = time.time()
    plan = run(jobs=args.jobs)
    cands = run_candidates(jobs=args.jobs)
    write_atomic(DOC, document(plan, cands, time.time() - t0))
    plot(plan)
    print(f"wrote {DOC} and {PLOT} ({time.time() - t0:.0f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
