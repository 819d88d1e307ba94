"""make block: nimble_block, a customer's block of our cells beside sg13g2_stdcell, through
OpenROAD-flow-scripts on platform ihp-sg13g2 (the kit's PDN recipe), then every sign-off check:

  block/nimble_block.v, block/nimble_block.sdc, block/config.mk (block/dont_touch.tcl, block/taps.tcl),
  views/lef/{stscl_site,nimble_tail}.lef, views/lib/nimble_tail_typ_1p20V_25C.lib,
  build/library/nimble_tail.gds (made if missing)
    -> build/block/orfs/ (the flow's own tree: results/, logs/, reports/)
    -> build/block/checks/ (block/checks.tcl: check_placement, our cells on row pairs, check_antennas,
       check_power_grid on VDD and VSS, the PDN's shapes, the schematic by write_cdl)
    -> build/block/pdn_overlap.txt (no PDN shape on or too near our cells' metal of another net)
    -> build/block/drc/, nwb1/ (the kit's run_drc.py --no_density, full; our NW.b1 check, merged GDS)
    -> build/block/lvs/ (the kit's run_lvs.py, flat: the merged GDS with the block's own pin labels
       only, against the routed netlist with our hand-written CDL and the kit's CDL)
    -> reports/block.md, the "block " rows of reports/not-yet-met.md

  python -m flow.block [--jobs N] [--no-write]

The ORFS run takes its own tree under build/block/orfs (git-ignored); nothing of it is committed.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field

from flow import not_yet_met
from flow.runner import write_atomic
from stscl import cell_registry
from stscl.rules import kit_root

ROOT = cell_registry.ROOT
BUILD = os.path.join(ROOT, "build", "block")
ORFS = os.path.join(BUILD, "orfs")
REPORT = os.path.join(ROOT, "reports", "block.md")
CONFIG = os.path.join(ROOT, "block", "config.mk")
TOP = "nimble_block"
PREFIX = "block "
RESULTS = os.path.join(ORFS, "results", "ihp-sg13g2", TOP, "base")
LOGS = os.path.join(ORFS, "logs", "ihp-sg13g2", TOP, "base")
INPUTS = ("views/lef/nimble_tail.lef", "views/lib/nimble_tail_typ_1p20V_25C.lib")


class BlockError(RuntimeError):
    pass


def say(msg):
    print(f"[block] {msg}", flush=True)


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not os.path.exists(os.path.join(home, "Makefile")):
        raise BlockError("FLOW_HOME is not set to OpenROAD-flow-scripts' flow folder (holding its Makefile)")
    return home


def tap_pitch_um():
    """Left edge to left edge of two stscl_tap columns on a double row: a run of our cells between
    two taps at most 2 LU.b less the taps' widths (flow.abutment.run_limit), plus one tap."""
    from flow import abutment
    return (abutment.run_limit() + abutment.our_width(abutment.TAP)) / 1000


# ------------------------------------------------------------------------------ the flow itself

def library_gds():
    path = os.path.join(ROOT, "build", "library", "nimble_tail.gds")
    if not os.path.exists(path):
        say("build/library/nimble_tail.gds missing: building it (python -m flow.build)")
        subprocess.run([sys.executable, "-m", "flow.build"], cwd=ROOT, check=True)
    return path


def run_orfs(jobs):
    """The whole ORFS flow, from a clean tree (no stage is ever read from an earlier run)."""
    for rel in INPUTS:
        if not os.path.exists(os.path.join(ROOT, rel)):
            raise BlockError(f"{rel} is missing (make views writes it)")
    library_gds()
    shutil.rmtree(ORFS, ignore_errors=True)
    os.makedirs(ORFS)
    env = dict(os.environ, STSCL_TAP_PITCH_UM=f"{tap_pitch_um():.3f}", OMP_WAIT_POLICY="passive")
    cmd = ["make", "-f", os.path.join(flow_home(), "Makefile"), f"DESIGN_CONFIG={CONFIG}",
           f"WORK_HOME={ORFS}", f"NUM_CORES={jobs}"]
    log = os.path.join(BUILD, "orfs.log")
    with open(log, "w") as f:
        proc = subprocess.run(cmd, cwd=ORFS, stdout=f, stderr=subprocess.STDOUT, env=env)
    if proc.returncode:
        tail = open(log).read().splitlines()[-15:]
        raise BlockError(f"OpenROAD-flow-scripts failed (exit {proc.returncode}); see {log}:\n  " + "\n  ".join(tail))
    return log


def stage_seconds():
    """{ORFS stage log: its elapsed seconds} (the 'Elapsed time' line each stage prints)."""
    out = {}
    for path in sorted(os.listdir(LOGS)) if os.path.isdir(LOGS) else []:
        if not path.endswith(".log"):
            continue
        text = open(os.path.join(LOGS, path)).read()
        m = re.findall(r"Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)", text)
        if m:
            h, mi, s = m[-1]
            out[path[:-4]] = int(h or 0) * 3600 + int(mi) * 60 + float(s)
    return out


def timing_figures():
    """Setup / hold worst slack (ns) and slew / capacitance violations from OpenSTA in the flow's
    final report (our Liberty beside the kit's, typical 1.20 V)."""
    import json
    d = json.load(open(os.path.join(LOGS, "6_report.json")))
    return {k: d[f"finish__timing__{k}"] for k in ("setup__ws", "hold__ws", "drv__max_slew", "drv__max_cap",
                                                     "drv__setup_violation_count", "drv__hold_violation_count")}


def route_figures():
    """Router violations, routed wirelength (um) and pin-access time (s) from the route stage's log."""
    text = open(os.path.join(LOGS, "5_2_route.log")).read()
    viol = re.findall(r"Number of violations = (\d+)", text)
    wl = re.findall(r"Total wire length = ([\d.]+) um", text)
    # the first timing line after "Complete pin access." is the pin-access step's
    pa_t = re.search(r"Complete pin access\.\s*\n\[INFO DRT-0267\] cpu time = ([\d:]+), elapsed time = ([\d:]+)", text)
    if not viol or not wl:
        raise BlockError("the route log states no violation count or wirelength")
    secs = None
    if pa_t:
        hh, mm, ss = (int(x) for x in pa_t.group(2).split(":"))
        secs = hh * 3600 + mm * 60 + ss
    return int(viol[-1]), float(wl[-1]), secs


# ------------------------------------------------------------------------------ checks

@dataclass
class Checks:
    values: dict = field(default_factory=dict)

    def get(self, key):
        return self.values.get(key, [])


def our_cdl():
    """Our cells' hand-written CDL with its values, and a device-less subckt for each fill cell."""
    parts = []
    for cell in cell_registry.cells():
        if cell.cdl:
            parts.append(cell.netlist())
        else:
            parts.append(f"* {cell.name}: rails, VDD well and pSD only: no device.\n"
                         f".SUBCKT {cell.name} VDD VSS\n.ENDS\n")
    return "\n".join(parts)


def kit_cdl():
    return os.path.join(kit_root(), "libs.ref", "sg13g2_stdcell", "cdl", "sg13g2_stdcell.cdl")


def run_checks():
    out = os.path.join(BUILD, "checks")
    shutil.rmtree(out, ignore_errors=True)
    os.makedirs(out)
    ours = os.path.join(out, "nimble_tail.cdl")
    with open(ours, "w") as f:
        f.write(our_cdl())
    env = dict(os.environ, NB_ODB=os.path.join(RESULTS, "6_final.odb"), NB_OUT=out,
               NB_CDL=f"{kit_cdl()} {ours}")
    proc = subprocess.run(["openroad", "-no_init", "-exit", os.path.join(ROOT, "block", "checks.tcl")],
                          capture_output=True, text=True, env=env, timeout=600)
    with open(os.path.join(out, "checks.log"), "w") as f:
        f.write(proc.stdout + proc.stderr)
    path = os.path.join(out, "checks.txt")
    if proc.returncode or not os.path.exists(path):
        raise BlockError(f"block/checks.tcl failed (exit {proc.returncode}); see {out}/checks.log")
    values = {}
    for line in open(path):
        key, *rest = line.split()
        values[key] = rest
    return Checks(values)


def lvs_layout(gds, out):
    """A copy of the merged GDS whose only labels are the block's own (its pins): the kit's LVS in flat
    mode names a net from every label it passes, so a cell's pin labels would rename the block's nets
    ("A|clk") and its top-level ports would be missing. Each cell's labels were checked by its own
    sign-off (make cells, verify/labels.py); here they only name nets. Returns out."""
    import klayout.db as db
    layout = db.Layout()
    layout.read(gds)
    top = layout.cell(TOP)
    for cell in layout.each_cell():
        if cell.cell_index() == top.cell_index():
            continue
        for li in layout.layer_indexes():
            texts = [shape for shape in cell.shapes(li).each() if shape.is_text()]
            for shape in texts:
                cell.shapes(li).erase(shape)
    os.makedirs(os.path.dirname(out), exist_ok=True)
    layout.write(out)
    return out


def lvs_netlist(checks_dir):
    """The kit's CDL, ours, then the routed block's top (write_cdl): one file for run_lvs.py."""
    top = open(os.path.join(checks_dir, "nimble_block_top.cdl")).read()
    return "\n".join([open(kit_cdl()).read(), our_cdl(), top])


# ------------------------------------------------------------------------------ report

@dataclass
class Result:
    figures: dict
    problems: list          # (figure, what is missing): rows of the one list
    seconds: dict


def evaluate(checks, overlaps, route, timing, drc, nwb1, lvs):
    c = checks.get
    viol, wl, pa = route
    problems = []
    if c("check_placement")[:1] != ["OK"]:
        problems.append(("check_placement", " ".join(c("check_placement"))))
    if c("rows_off_pair")[:1] != ["0"]:
        problems.append(("our cells on row pairs", f"{c('rows_off_pair')[0]} of our cells off an even row pair: "
                         + " ".join(c("rows_off_pair")[1:6])))
    if c("antenna_violations")[:1] != ["0"]:
        problems.append(("antennas", f"check_antennas: {c('antenna_violations')[0]} violations"))
    for net in ("VDD", "VSS"):
        if c(f"power_grid_{net}")[:1] != ["OK"]:
            problems.append((f"power grid {net}", " ".join(c(f"power_grid_{net}"))[:200]))
    if viol:
        problems.append(("router", f"{viol} detailed-router violations"))
    t = timing
    if t["setup__ws"] < 0 or t["hold__ws"] < 0:
        problems.append(("timing", f"OpenSTA worst slack setup {t['setup__ws']:.0f} ns, hold {t['hold__ws']:.0f} ns"))
    if t["drv__max_slew"] or t["drv__max_cap"]:
        problems.append(("slew and load limits", f"OpenSTA: {t['drv__max_slew']} max-slew and {t['drv__max_cap']} "
                         "max-capacitance violations"))
    if overlaps:
        problems.append(("PDN over our cells", f"{len(overlaps)} PDN shapes on or within spacing of our cells' "
                         f"metal of another net, e.g. {overlaps[0]}"))
    if drc.total or nwb1:
        problems.append(("merged DRC", f"kit run_drc.py (full): {drc.total} ({drc.summary()}); NW.b1 {nwb1}"))
    if not lvs.match:
        problems.append(("merged LVS", f"kit run_lvs.py: {lvs.verdict}"))
    figures = {
        "die (um)": " x ".join(c("die_um")), "core (um)": " x ".join(c("core_um")),
        "utilisation": f"{float(c('utilisation')[0]) * 100:.1f} %",
        "our cells (logic; taps and fill)": f"{c('cells_ours')[0]}; {c('cells_ours_tap_fill')[0]}",
        "kit cells (logic; fill)": f"{c('cells_kit')[0]}; {c('cells_kit_fill')[0]}",
        "our / kit cell area (um2)": f"{float(c('area_ours_um2')[0]):.0f} / {float(c('area_kit_um2')[0]):.0f}",
        "routed wirelength (um)": f"{wl:.0f}", "router violations": str(viol),
        "pin access (s)": "n/a" if pa is None else str(pa),
        "worst slack setup / hold (ns, typical 1.20 V, 100 kHz)": f"{t['setup__ws']:.0f} / {t['hold__ws']:.0f}",
        "max-slew / max-capacitance violations": f"{t['drv__max_slew']} / {t['drv__max_cap']}",
        "check_placement": c("check_placement")[0], "our cells off a row pair": c("rows_off_pair")[0],
        "antenna violations": c("antenna_violations")[0],
        "power grid VDD / VSS": f"{c('power_grid_VDD')[0]} / {c('power_grid_VSS')[0]}",
        "PDN shapes over our cells' other nets": str(len(overlaps)),
        "kit DRC (full, --no_density)": f"{drc.total} ({drc.summary()})", "NW.b1": str(nwb1),
        "kit LVS": "match" if lvs.match else f"MISMATCH ({lvs.verdict})",
    }
    return figures, problems


def render(result):
    lines = ["# nimble_block: our cells in a routed block beside sg13g2_stdcell", "",
             "Made by `make block` (flow/block.py): block/nimble_block.v through OpenROAD-flow-scripts",
             "(platform ihp-sg13g2, the kit's PDN recipe, no placement blockage), then the checks of",
             "block/checks.tcl, the PDN overlap check, the kit's run_drc.py (full) and our NW.b1 check on",
             "the merged GDS, and the kit's run_lvs.py against the routed netlist (write_cdl) with our",
             "hand-written CDL and the kit's. What is not met is a row of reports/not-yet-met.md.", "",
             "| figure | value |", "|---|---|"]
    lines += [f"| {k} | {v} |" for k, v in result.figures.items()]
    lines += ["", "| step | time (s) |", "|---|---|"]
    lines += [f"| {k} | {v:.0f} |" for k, v in result.seconds.items()]
    lines += ["", "Not met:" if result.problems else "Every check is met.", ""]
    lines += [f"- {f}: {m}" for f, m in result.problems]
    return "\n".join(lines).rstrip() + "\n"


def rows(problems):
    return [(f"{PREFIX}{f}", "make block (flow/block.py): reports/block.md", m, 13) for f, m in problems]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=2, help="threads of the OpenROAD stages (default 2: CI's cores)")
    ap.add_argument("--no-write", action="store_true", help="write nothing outside build/")
    args = ap.parse_args(argv)
    from verify import pdn_overlap
    from verify.drc import run_kit_drc
    from verify.lvs import run_kit_lvs
    from verify.nwb1 import run_nwb1
    seconds = {}
    t = time.time()
    say("OpenROAD-flow-scripts: floorplan, taps, PDN, place, CTS, route, fill, merge ...")
    run_orfs(args.jobs)
    seconds["OpenROAD-flow-scripts (all stages)"] = time.time() - t
    for stage, s in stage_seconds().items():
        seconds[f"  {stage}"] = s
    t = time.time()
    say("checks (placement, row pairs, antennas, power grid, write_cdl) ...")
    checks = run_checks()
    route = route_figures()
    timing = timing_figures()
    seconds["checks"] = time.time() - t
    t = time.time()
    say("PDN shapes against our cells' metal ...")
    overlaps = pdn_overlap.check(library_gds(), os.path.join(BUILD, "checks"))
    seconds["PDN overlap check"] = time.time() - t
    gds = os.path.join(RESULTS, "6_final.gds")
    t = time.time()
    say("kit DRC (full) and NW.b1 on the merged GDS ...")
    drc = run_kit_drc(gds, TOP, os.path.join(BUILD, "drc"))
    nwb1 = run_nwb1(gds, TOP, os.path.join(BUILD, "nwb1"))
    seconds["kit DRC + NW.b1"] = time.time() - t
    t = time.time()
    say("kit LVS ...")
    # flat: our cells' two VSS rails meet only through the block's power grid (as in any placement);
    # on a copy that keeps the block's own pin labels only (lvs_layout)
    lvs = run_kit_lvs(lvs_layout(gds, os.path.join(BUILD, "lvs_input", f"{TOP}.gds")),
                      lvs_netlist(os.path.join(BUILD, "checks")), TOP, os.path.join(BUILD, "lvs"), mode="flat")
    seconds["kit LVS"] = time.time() - t
    figures, problems = evaluate(checks, overlaps, route, timing, drc, nwb1, lvs)
    result = Result(figures, problems, seconds)
    text = render(result)
    write_atomic(os.path.join(BUILD, "block.md"), text)
    say(f"written {os.path.relpath(os.path.join(BUILD, 'block.md'), ROOT)}" + (f" and {os.path.relpath(REPORT, ROOT)}"
        if not args.no_write else "") + f"; {len(problems)} not met" + "".join(f"\n  - {f}: {m}" for f, m in problems))
    if not args.no_write:
        write_atomic(REPORT, text)
        not_yet_met.replace(PREFIX, rows(problems))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BlockError as e:
        print(f"make block: {e}", file=sys.stderr)
        sys.exit(2)
