"""One design of ours through OpenROAD-flow-scripts on platform ihp-sg13g2 and the sign-off of what it
gives: the machinery `make block` (flow/block.py) and `make tiles` (flow/tiles.py) share.

  Design(top, config, build): the design's top module, its ORFS config.mk, its folder under build/
  run_orfs(design, jobs, env)      the whole ORFS flow from a clean tree (design.orfs)
  stage_seconds / route_figures / timing_figures(design)   figures read from the flow's logs
  run_checks(design)               block/checks.tcl on 6_final.odb -> Checks (design.checks_dir)
  signoff(design, seconds)         the kit's run_drc.py (full) + our NW.b1 on the merged GDS, the kit's
                                   run_lvs.py (flat) against the routed netlist with our CDL and the kit's
  check_problems(checks, route, overlaps, drc, nwb1, lvs)   what is not met, as (figure, what) pairs
"""
import json
import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass, field

from flow.build import library_gds  # noqa: F401 (flow.block, the tests)
from stscl import cell_registry
from stscl.rules import kit_root

ROOT = cell_registry.ROOT
CHECKS_TCL = os.path.join(ROOT, "block", "checks.tcl")
CHECKS_TIMEOUT = 600             # s: a checks run that outlasts it stops the flow (FlowError)


class FlowError(RuntimeError):
    pass


@dataclass(frozen=True)
class Design:
    top: str
    config: str             # the ORFS config.mk
    build: str              # build/<name>: the flow's tree, checks, sign-off runs
    inputs: tuple = ()      # committed files the flow reads (relative to ROOT)

    @property
    def orfs(self):
        return os.path.join(self.build, "orfs")

    @property
    def results(self):
        return os.path.join(self.orfs, "results", "ihp-sg13g2", self.top, "base")

    @property
    def logs(self):
        return os.path.join(self.orfs, "logs", "ihp-sg13g2", self.top, "base")

    @property
    def checks_dir(self):
        return os.path.join(self.build, "checks")

    @property
    def final_gds(self):
        return os.path.join(self.results, "6_final.gds")

    @property
    def final_odb(self):
        return os.path.join(self.results, "6_final.odb")


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not os.path.exists(os.path.join(home, "Makefile")):
        raise FlowError("FLOW_HOME is not set to OpenROAD-flow-scripts' flow folder (holding its Makefile)")
    return home


def run_orfs(design, jobs, env=None):
    """The whole ORFS flow, from a clean tree (no stage is ever read from an earlier run)."""
    for rel in design.inputs:
        if not os.path.exists(os.path.join(ROOT, rel)):
            raise FlowError(f"{rel} is missing (make views writes it)")
    library_gds()
    shutil.rmtree(design.orfs, ignore_errors=True)
    os.makedirs(design.orfs)
    env = dict(os.environ, OMP_WAIT_POLICY="passive", **(env or {}))
    cmd = ["make", "-f", os.path.join(flow_home(), "Makefile"), f"DESIGN_CONFIG={design.config}",
           f"WORK_HOME={design.orfs}", f"NUM_CORES={jobs}"]
    log = os.path.join(design.build, "orfs.log")
    with open(log, "w") as f:
        proc = subprocess.run(cmd, cwd=design.orfs, stdout=f, stderr=subprocess.STDOUT, env=env)
    if proc.returncode:
        tail = open(log).read().splitlines()[-15:]
        raise FlowError(f"OpenROAD-flow-scripts failed (exit {proc.returncode}); see {log}:\n  " + "\n  ".join(tail))
    return log


def stage_seconds(design):
    """{ORFS stage log: its elapsed seconds} (the 'Elapsed time' line each stage prints last); a logs folder
    with no stage log, or a stage log without that line (cut short), is an error."""
    logs = sorted(p for p in os.listdir(design.logs) if p.endswith(".log")) if os.path.isdir(design.logs) else []
    if not logs:
        raise FlowError(f"no stage log in {design.logs}")
    out = {}
    for path in logs:
        text = open(os.path.join(design.logs, path)).read()
        m = re.findall(r"Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)", text)
        if not m:
            raise FlowError(f"{path} states no 'Elapsed time' (cut short?)")
        h, mi, s = m[-1]
        out[path[:-4]] = int(h or 0) * 3600 + int(mi) * 60 + float(s)
    return out


TIMING_KEYS = ("setup__ws", "hold__ws", "drv__max_slew", "drv__max_cap", "drv__setup_violation_count",
               "drv__hold_violation_count")


def timing_figures(design):
    """Setup / hold worst slack (ns) and slew / capacitance violations from OpenSTA in the flow's
    final report (our Liberty beside the kit's, typical 1.20 V); each must be there and a number."""
    path = os.path.join(design.logs, "6_report.json")
    try:
        d = json.load(open(path))
    except (OSError, ValueError) as e:
        raise FlowError(f"{path}: not read ({e})") from None
    got = {k: d.get(f"finish__timing__{k}") if isinstance(d, dict) else None for k in TIMING_KEYS}
    bad = [k for k, v in got.items() if isinstance(v, bool) or not isinstance(v, (int, float))]
    if bad:
        raise FlowError(f"{path} states no number for " + ", ".join(f"finish__timing__{k}" for k in bad))
    return got


ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."


def route_figures(design):
    """Router violations, routed wirelength (um) and pin-access time (s) from the route stage's log; a log
    without the router's closing line (cut short), a violation count, a wirelength or the pin-access
    time is an error."""
    path = os.path.join(design.logs, "5_2_route.log")
    if not os.path.exists(path):
        raise FlowError(f"no route log {path}")
    text = open(path).read()
    viol = re.findall(r"Number of violations = (\d+)", text)
    wl = re.findall(r"Total wire length = ([\d.]+) um", text)
    # the first timing line after "Complete pin access." is the pin-access step's
    pa_t = re.search(r"Complete pin access\.\s*\n\[INFO DRT-0267\] cpu time = ([\d:]+), elapsed time = ([\d:]+)", text)
    if not viol or not wl:
        raise FlowError("the route log states no violation count or wirelength")
    if ROUTE_DONE not in text:
        raise FlowError(f"the route log has no '{ROUTE_DONE}' (cut short?)")
    if not pa_t:
        raise FlowError("the route log states no pin-access time ('Complete pin access.' and its DRT-0267 line)")
    hh, mm, ss = (int(x) for x in pa_t.group(2).split(":"))
    return int(viol[-1]), float(wl[-1]), hh * 3600 + mm * 60 + ss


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


def run_checks_tcl(odb, out):
    """block/checks.tcl on odb, writing into out (checks.txt, placement.txt, pdn_shapes.txt,
    <top>_top.cdl); returns Checks."""
    shutil.rmtree(out, ignore_errors=True)
    os.makedirs(out)
    ours = os.path.join(out, "nimble_tail.cdl")
    with open(ours, "w") as f:
        f.write(our_cdl())
    env = dict(os.environ, NB_ODB=odb, NB_OUT=out, NB_CDL=f"{kit_cdl()} {ours}")
    try:
        proc = subprocess.run(["openroad", "-no_init", "-exit", CHECKS_TCL], capture_output=True, text=True, env=env,
                              timeout=CHECKS_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise FlowError(f"time-out: block/checks.tcl on {odb} ran longer than {CHECKS_TIMEOUT} s (output: {out})") from None
    with open(os.path.join(out, "checks.log"), "w") as f:
        f.write(proc.stdout + proc.stderr)
    if proc.returncode or not os.path.exists(os.path.join(out, "checks.txt")):
        raise FlowError(f"block/checks.tcl failed (exit {proc.returncode}); see {out}/checks.log")
    return read_checks(out)


# the keys of checks.txt that check_problems and check_figures read: each once, with a value
CHECK_KEYS = ("die_um", "core_um", "check_placement", "cells_ours", "cells_ours_tap_fill", "cells_kit",
              "cells_kit_fill", "area_ours_um2", "area_kit_um2", "utilisation", "rows_off_pair", "antenna_violations",
              "power_grid_VDD", "power_grid_VSS")


def read_checks(out):
    """Checks of a folder block/checks.tcl wrote (its checks.txt): every key of CHECK_KEYS there, each line
    a key and its value(s) and ended, no key twice."""
    path, values = os.path.join(out, "checks.txt"), {}
    text = open(path).read()
    if text and not text.endswith("\n"):
        raise FlowError(f"{path} is cut short: its last line has no end")
    for k, line in enumerate(text.splitlines(), 1):
        key, *rest = line.split() or [""]
        if not rest:
            raise FlowError(f"{path} line {k}: {line.strip()!r} is not a key and its value")
        if key in values:
            raise FlowError(f"{path} line {k}: {key} a second time")
        values[key] = rest
    missing = [k for k in CHECK_KEYS if k not in values]
    if missing:
        raise FlowError(f"{path} states no {', '.join(missing)}")
    return Checks(values)


def run_checks(design):
    return run_checks_tcl(design.final_odb, design.checks_dir)


def lvs_layout(gds, out, top):
    """A copy of the merged GDS whose only labels are the design's own (its pins): the kit's LVS in flat
    mode names a net from every label it passes, so a cell's pin labels would rename the design's nets
    ("A|clk") and its top-level ports would be missing. Each cell's labels were checked by its own
    sign-off (make cells, verify/labels.py); here they only name nets. Returns out."""
    import klayout.db as db
    layout = db.Layout()
    layout.read(gds)
    topcell = layout.cell(top)
    for cell in layout.each_cell():
        if cell.cell_index() == topcell.cell_index():
            continue
        for li in layout.layer_indexes():
            texts = [shape for shape in cell.shapes(li).each() if shape.is_text()]
            for shape in texts:
                cell.shapes(li).erase(shape)
    os.makedirs(os.path.dirname(out), exist_ok=True)
    layout.write(out)
    return out


def lvs_netlist(checks_dir, top):
    """The kit's CDL, ours, then the routed design's top (write_cdl): one file for run_lvs.py."""
    routed = open(os.path.join(checks_dir, f"{top}_top.cdl")).read()
    return "\n".join([open(kit_cdl()).read(), our_cdl(), routed])


def signoff(design, seconds):
    """Kit DRC (full) + NW.b1 and the kit LVS (flat, on the copy with the design's own labels only) of the
    merged GDS; each step's time into seconds. Returns (drc, nwb1, lvs)."""
    from verify.drc import run_kit_drc
    from verify.lvs import run_kit_lvs
    from verify.nwb1 import run_nwb1
    t = time.time()
    drc = run_kit_drc(design.final_gds, design.top, os.path.join(design.build, "drc"))
    nwb1 = run_nwb1(design.final_gds, design.top, os.path.join(design.build, "nwb1"))
    seconds["kit DRC + NW.b1"] = time.time() - t
    t = time.time()
    # flat: our cells' two VSS rails meet only through the power grid (as in any placement)
    lvs = run_kit_lvs(lvs_layout(design.final_gds, os.path.join(design.build, "lvs_input", f"{design.top}.gds"),
                                 design.top),
                      lvs_netlist(design.checks_dir, design.top), design.top, os.path.join(design.build, "lvs"),
                      mode="flat")
    seconds["kit LVS"] = time.time() - t
    return drc, nwb1, lvs


def check_problems(checks, route, overlaps, drc, nwb1, lvs):
    """(figure, what is missing) of every check both flows make."""
    c = checks.get
    viol = route[0]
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
    if overlaps:
        problems.append(("PDN over our cells", f"{len(overlaps)} PDN shapes on or within spacing of our cells' "
                         f"metal of another net, e.g. {overlaps[0]}"))
    if drc.total or nwb1:
        problems.append(("merged DRC", f"kit run_drc.py (full): {drc.total} ({drc.summary()}); NW.b1 {nwb1}"))
    if not lvs.match:
        problems.append(("merged LVS", f"kit run_lvs.py: {lvs.verdict}"))
    return problems


def check_figures(checks, route, overlaps, drc, nwb1, lvs):
    """The report's figures of both flows' common checks."""
    c = checks.get
    viol, wl, pa = route
    return {
        "die (um)": " x ".join(c("die_um")), "core (um)": " x ".join(c("core_um")),
        "utilisation": f"{float(c('utilisation')[0]) * 100:.1f} %",
        "our cells (logic; taps and fill)": f"{c('cells_ours')[0]}; {c('cells_ours_tap_fill')[0]}",
        "kit cells (logic; fill)": f"{c('cells_kit')[0]}; {c('cells_kit_fill')[0]}",
        "our / kit cell area (um2)": f"{float(c('area_ours_um2')[0]):.0f} / {float(c('area_kit_um2')[0]):.0f}",
        "routed wirelength (um)": f"{wl:.0f}", "router violations": str(viol),
        "pin access (s)": "n/a" if pa is None else str(pa),
        "check_placement": c("check_placement")[0], "our cells off a row pair": c("rows_off_pair")[0],
        "antenna violations": c("antenna_violations")[0],
        "power grid VDD / VSS": f"{c('power_grid_VDD')[0]} / {c('power_grid_VSS')[0]}",
        "PDN shapes over our cells' other nets": str(len(overlaps)),
        "kit DRC (full, --no_density)": f"{drc.total} ({drc.summary()})", "NW.b1": str(nwb1),
        "kit LVS": "match" if lvs.match else f"MISMATCH ({lvs.verdict})",
    }


def render(title, intro, figures, seconds, problems):
    lines = [f"# {title}", "", *intro, "", "| figure | value |", "|---|---|"]
    lines += [f"| {k} | {v} |" for k, v in figures.items()]
    lines += ["", "| step | time (s) |", "|---|---|"]
    lines += [f"| {k} | {v:.0f} |" for k, v in seconds.items()]
    lines += ["", "Not met:" if problems else "Every check is met.", ""]
    lines += [f"- {f}: {m}" for f, m in problems]
    return "\n".join(lines).rstrip() + "\n"


def parser(doc):
    import argparse
    ap = argparse.ArgumentParser(description=doc.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=2, help="threads of the OpenROAD stages (default 2: CI's cores)")
    ap.add_argument("--no-write", action="store_true", help="write nothing outside build/")
    return ap


@dataclass
class Run:
    checks: Checks
    route: tuple            # (router violations, wirelength um, pin-access s)
    overlaps: list          # verify/pdn_overlap.py's findings
    drc: object
    nwb1: int
    lvs: object


def run_and_check(design, jobs, seconds, say, env=None):
    """ORFS from a clean tree, block/checks.tcl, the PDN overlap check, the merged GDS's sign-off; each
    step's time into seconds."""
    from verify import pdn_overlap
    t = time.time()
    say("OpenROAD-flow-scripts: floorplan, taps, PDN, place, CTS, route, fill, merge ...")
    run_orfs(design, jobs, env)
    seconds["OpenROAD-flow-scripts (all stages)"] = time.time() - t
    for stage, s in stage_seconds(design).items():
        seconds[f"  {stage}"] = s
    t = time.time()
    say("checks (placement, row pairs, antennas, power grid, write_cdl) ...")
    checks = run_checks(design)
    route = route_figures(design)
    seconds["checks"] = time.time() - t
    t = time.time()
    say("PDN shapes against our cells' metal ...")
    overlaps = pdn_overlap.check(library_gds(), design.checks_dir)
    seconds["PDN overlap check"] = time.time() - t
    say("kit DRC (full) and NW.b1, kit LVS on the merged GDS ...")
    drc, nwb1, lvs = signoff(design, seconds)
    return Run(checks, route, overlaps, drc, nwb1, lvs)


def publish(design, text, report, prefix, rows, problems, no_write, say):
    """The report into build/<design>/ and (unless no_write) into reports/, the design's rows into the one list."""
    from flow import not_yet_met
    from flow.runner import write_atomic
    local = os.path.join(design.build, os.path.basename(report))
    write_atomic(local, text)
    say(f"written {os.path.relpath(local, ROOT)}" + (f" and {os.path.relpath(report, ROOT)}" if not no_write else "")
        + f"; {len(problems)} not met" + "".join(f"\n  - {f}: {m}" for f, m in problems))
    if not no_write:
        write_atomic(report, text)
        not_yet_met.replace(prefix, rows)


def read_figures(text):
    """{figure: value} of a report render() wrote (its figure table, not its table of step times)."""
    text = text.split("| step |")[0]
    return {m.group(1): m.group(2) for m in re.finditer(r"^\| ([^|]+?) \| ([^|]*?) \|$", text, re.M)
            if m.group(1) != "figure"}


def read_not_met(text):
    """The figures a report render() wrote lists as not met, sorted."""
    return sorted(re.findall(r"^- ([^:]+):", text, re.M))
