"""Extract every cell with LVS (Magic, parasitic C), compare it with its hand-written CDL (netgen),
add the load wells' junction C, cross-check Magic's C on the outputs of CROSSCHECK's cells with
klayout-pex (verify/pex_crosscheck.py), and write reports/extraction.md.

  python -m flow.extraction [--jobs 2] [name ...]    (names: only those cells, no report written)

Per cell, under build/extract/<cell>/:
  <cell>.gds             the cell between two tap cells (as flow.cell_signoff signs it off: the
                         taps tie the substrate to VSS, so Magic's substrate node is VSS)
  <cell>.spice           Magic: devices + every parasitic C (cthresh 0), Magic's port order
  <cell>_lvs.spice       Magic: devices only; netgen/ holds the LVS run against the CDL bound by
                         position to the specification's port order (verify/lvs_reference.py)
  <cell>_sim.spice       <cell>.spice with the CDL's port order and the NWell junction C:
                         what extracted_netlist() returns

extracted_netlist(cell_name) -> str: absolute path of build/extract/<cell>/<cell>_sim.spice, a
`.subckt <cell> <ports in the CDL .SUBCKT order>` whose devices are `X.. d g s b sg13_lv_nmos|
sg13_lv_pmos w= l= ad= as= pd= ps=` (the kit's subcircuits: .lib cornerMOSlv.lib mos_<corner>)
and whose C lines are parasitic and junction capacitors. It is (re)built when missing or older
than any source it depends on, and only if netgen matches the layout to the CDL (else ToolError).
cell_name may also name an SFB cell drawn with another count of follower tail units,
<cell>_sfb<drive>_u<units> (stscl.cell_registry.sfb_cell; gamma_I = 1 / units): extracted and
compared with its CDL (the family's, its tail units filled in) the same way.
"""
import argparse
import fcntl
import glob
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field

from flow.cell_signoff import between_taps
from flow.runner import write_atomic
from stscl import cell_registry, gds
from verify import junction_cap, lvs_reference, magic_extract, netgen_lvs, pex_crosscheck, subckt
from verify.tools import ToolError

BUILD = os.path.join(cell_registry.ROOT, "build", "extract")
REPORT = os.path.join(cell_registry.ROOT, "reports", "extraction.md")
CROSSCHECK = ("stscl_buf", "stscl_mux2", "stscl_dlatch")
SOURCES = ("stscl", "cdl", "spec", "sizing/sizing.json", "verify/magic_extract.py", "verify/junction_cap.py",
           "verify/subckt.py", "verify/lvs_reference.py", "flow/extraction.py")


def is_output(pin):
    return pin.startswith(("Z", "Q"))


@dataclass
class Result:
    name: str
    ports: list
    lvs: object
    wire_fF: dict           # output -> Magic's total C on it
    junction_fF: dict       # load-well net -> junction C
    r_ohm: dict             # output -> Magic's lumped resistance
    seconds: float
    sim: str
    extraction: object = None
    wells: list = field(default_factory=list)
    netlist: str = ""       # the netlist written as sim (with the junction C)

    @property
    def outputs(self):
        return [p for p in self.ports if is_output(p)]

    def line(self):
        cs = ", ".join(f"{n} {self.wire_fF[n]:.3f}+{self.junction_fF.get(n, 0):.2f}="
                       f"{self.wire_fF[n] + self.junction_fF.get(n, 0):.2f} fF" for n in self.outputs)
        cs = cs or "no Z*/Q* output"
        inner = {n: c for n, c in self.junction_fF.items() if n not in self.outputs}
        extra = f" (junction C on internal nodes: {len(inner)} x {max(inner.values()):.2f} fF)" if inner else ""
        verdict = "match" if self.lvs.match else f"MISMATCH: {self.lvs.verdict}"
        r = f"{max(self.r_ohm.values()):.0f}" if self.r_ohm else "-"
        t = "-" if self.seconds is None else f"{self.seconds:.1f} s"
        return f"| {self.name} | {cs}{extra} | {r} | {verdict} | {t} |"

    def figures(self):
        """line() without its time column: what a read-back must reproduce."""
        return self.line().rsplit(" | ", 1)[0] + " |"


# an SFB cell drawn with another count of follower tail units than its drive's sized one
# (stscl.cell_registry.sfb_cell: the gamma_I variants of the ring-oscillator study, flow/proof_ring.py)
VARIANT = re.compile(r"(stscl_[a-z0-9]+?)_sfb(\d+)_u(\d+)")


def cell_by_name(name):
    for c in cell_registry.cells():
        if c.name == name:
            if not c.lvs:
                raise ToolError(f"{name} has no netlist to extract against (lvs=False)")
            return c
    m = VARIANT.fullmatch(name)
    if m and m[1] in cell_registry.SFB_FAMILIES:
        cell = cell_registry.sfb_cell(m[1], int(m[2]), int(m[3]))
        if cell.name == name:
            return cell
    raise ToolError(f"no cell {name} in stscl.cell_registry (nor an SFB variant <cell>_sfb<drive>_u<units>)")


def run_cell(cell, out_root=BUILD):
    t0 = time.time()
    out = os.path.join(out_root, cell.name)
    sim = os.path.join(out, f"{cell.name}_sim.spice")
    if os.path.exists(sim):
        os.remove(sim)
    path = gds.write(between_taps(cell.canvas()), cell.name, os.path.join(out, cell.name + ".gds"))
    ex = magic_extract.extract(path, cell.name, out)
    cdl = cell.netlist()
    lvs = netgen_lvs.run_netgen(ex.lvs, lvs_reference.reference(cell.name, cdl), cell.name, os.path.join(out, "netgen"))
    r = measured(cell, path, ex, lvs)
    if lvs.match:
        write_atomic(sim, r.netlist)
    r.seconds = time.time() - t0
    return r


def measured(cell, path, ex, lvs):
    """The Result of a cell extracted (ex, from the GDS at path) and compared (lvs): the outputs'
    wire C and resistance, the load wells' junction C; its netlist with the junction C, in the
    CDL's port order (Result.netlist)."""
    cdl = cell.netlist()
    ports = subckt.ports(cdl, cell.name)
    wells = junction_cap.wells(path, cell.name, ex.ext)
    loads = [w for w in wells if w.kind == "load"]
    text = subckt.reorder_ports(open(ex.pex).read(), cell.name, ports)
    text = junction_cap.with_junction_caps(text, loads, junction_cap.substrate_net(ex.ext))
    caps, r = pex_crosscheck.magic_caps(ex.pex), magic_extract.node_resistance(ex.ext)
    outs = [p for p in ports if is_output(p)]
    junction = {}
    for w in loads:
        junction[w.net] = junction.get(w.net, 0.0) + w.c_f * 1e15
    sim = os.path.join(os.path.dirname(ex.pex), f"{cell.name}_sim.spice")
    return Result(cell.name, ports, lvs, {n: pex_crosscheck.total(caps, n) for n in outs}, junction,
                  {n: r.get(n, 0.0) for n in outs}, None, sim, ex, wells, text)


def read_back(cell, out_root=BUILD):
    """The Result of the extraction left in out_root/<cell> (its GDS, Magic's netlists and .ext,
    netgen's report), measured again without running Magic or netgen: what reports/extraction.md
    holds of it (tests/test_extraction.py compares the two). ToolError when a file is missing."""
    out = os.path.join(out_root, cell.name)
    path = os.path.join(out, cell.name + ".gds")
    pex, lvs_net = magic_extract.outputs(out, cell.name)
    ext = os.path.join(out, "magic", f"{cell.name}.ext")
    report = os.path.join(out, "netgen", "netgen.out")
    for f in (path, pex, lvs_net, ext, report):
        if not os.path.exists(f):
            raise ToolError(f"{cell.name}: {f} is missing: extract it again (make extract)")
    with open(report) as f:
        lvs = netgen_lvs.LvsResult(*netgen_lvs.verdict(f.read()), report)
    return measured(cell, path, magic_extract.Extraction(cell.name, pex, lvs_net, ext, "", 0.0), lvs)


def _newest_source():
    newest = 0.0
    for s in SOURCES:
        p = os.path.join(cell_registry.ROOT, s)
        files = glob.glob(os.path.join(p, "**", "*"), recursive=True) if os.path.isdir(p) else [p]
        newest = max([newest] + [os.path.getmtime(f) for f in files
                                     if os.path.isfile(f) and "__pycache__" not in f])
    return newest


def extracted_netlist(cell_name):
    """Path of the extracted + junction-C netlist of cell_name (see the module docstring)."""
    sim = os.path.join(BUILD, cell_name, f"{cell_name}_sim.spice")
    cell = cell_by_name(cell_name)
    os.makedirs(BUILD, exist_ok=True)
    with open(os.path.join(BUILD, f".{cell_name}.lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)     # callers in parallel processes build a cell once
        if os.path.exists(sim) and os.path.getmtime(sim) >= _newest_source():
            return sim
        r = run_cell(cell)
    if not r.lvs.match:
        raise ToolError(f"{cell_name}: the extracted layout does not match its CDL ({r.lvs.verdict}); "
                        f"see {r.lvs.log}")
    return r.sim


def crosscheck(r):
    """Magic vs klayout-pex on the outputs of an extracted cell (its GDS under build/extract/)."""
    t0 = time.time()
    rows = pex_crosscheck.crosscheck(r.name, os.path.join(os.path.dirname(r.extraction.pex), r.name + ".gds"),
                                     r.extraction.pex, cell_by_name(r.name).netlist(), r.outputs,
                                     os.path.join(os.path.dirname(r.extraction.pex), "kpex"))
    print(f"kpex {r.name}: " + "  ".join(f"{x.net} {x.magic_fF:.3f}/{x.kpex_fF:.3f} fF = {x.ratio:.2f}" for x in rows)
          + f"  {time.time() - t0:.1f} s", flush=True)
    return rows


BIAS_V = (0.0, 0.5, 0.7, 1.0, 1.2)


def bias_dependence(results):
    """The kit's ddnwpsub at reverse bias, for the first load well found: (well, {V: F})."""
    for r in results:
        for w in r.wells:
            if w.kind == "load":
                return w, junction_cap.kit_model_c(w.area_um2, w.perim_um, BIAS_V, os.path.join(BUILD, "ddnwpsub"))
    return None, {}


def report(results, ratios, seconds, well=None, by_v=None):
    lines = ["# Extraction: Magic (parasitic C) + netgen against the hand-written CDL + NWell junction C", "",
             "Written by `python -m flow.extraction` (`make extract`). Each cell is extracted between two tap",
             "cells (build/extract/<cell>/). C per output = Magic's total C on the net (every coupling and",
             "ground C, Magic 8.3.629, cthresh 0) + the zero-bias NWell-to-substrate junction C of its load",
             "well (verify/junction_cap.py: subckt ddnwpsub of the kit's diodes.lib, doutcaparea_mod cj and",
             "cjsw at xd=0, doutcapcorner_mod cjsw x pj 14.4). R: the largest lumped resistance Magic gives",
             "an output (.ext node line), in ohms: against a 21 Mohm load (210 mV / 10 nA) it is negligible.", "",
             "| cell | C per output (wire + junction = total) | R max (ohm) | netgen | time |",
             "|---|---|---|---|---|"]
    lines += [r.line() for r in results]
    lines += ["", f"{sum(r.lvs.match for r in results)} of {len(results)} match; {seconds:.0f} s in all.", ""]
    if by_v:
        lines += [f"Junction C is taken at 0 V (an upper bound). The kit's ddnwpsub itself (ngspice AC, dio_tt) on a "
                  f"{well.area_um2:.4f} um2 / {well.perim_um:.3f} um well, by reverse bias: "
                  + ", ".join(f"{v:g} V {c * 1e15:.2f} fF" for v, c in by_v.items()) + ".", ""]
    if ratios:
        lines += ["## Magic vs klayout-pex 2.5D (total C on the net)", "",
                  "`verify/pex_crosscheck.py`: klayout-pex 0.6.12, `kpex extract --pdk ihp_sg13g2 --2.5D`, same GDS.",
                  "Magic 8.3.629 is known to over-count sidewall C (about 1.4x, fixed in 8.3.679).", "",
                  "| cell | net | Magic (fF) | klayout-pex (fF) | Magic / kpex |", "|---|---|---|---|---|"]
        lines += [f"| {r.cell} | {r.net} | {r.magic_fF:.3f} | {r.kpex_fF:.3f} | {r.ratio:.2f} |" for r in ratios]
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("names", nargs="*")
    args = ap.parse_args(argv)
    todo = [c for c in cell_registry.cells() if c.lvs and (not args.names or c.name in args.names)]
    t0, results = time.time(), []
    with ThreadPoolExecutor(args.jobs) as pool:
        futures = {pool.submit(run_cell, c): c for c in todo}
        for i, f in enumerate(as_completed(futures), 1):
            r = f.result()
            results.append(r)
            print(f"[{i}/{len(todo)}] {r.name:24s} {'match' if r.lvs.match else 'MISMATCH'}  "
                  + "  ".join(f"{n} {r.wire_fF[n] + r.junction_fF.get(n, 0):.2f} fF" for n in r.outputs)
                  + f"  {r.seconds:.1f} s", flush=True)
    results.sort(key=lambda r: [c.name for c in todo].index(r.name))
    ratios, by = [], {r.name: r for r in results}
    with ThreadPoolExecutor(args.jobs) as pool:
        for rows in pool.map(lambda n: crosscheck(by[n]), [n for n in CROSSCHECK if n in by]):
            ratios += rows
    seconds = time.time() - t0
    if not args.names:
        write_atomic(REPORT, report(results, ratios, seconds, *bias_dependence(results)))
        print(f"wrote {REPORT}")
    bad = [r.name for r in results if not r.lvs.match]
    print(f"{len(results) - len(bad)} match, {len(bad)} not ({seconds:.0f} s)")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
