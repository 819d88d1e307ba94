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
    -> build/block/timing/ (OpenSTA at each corner of the specification with a kit Liberty at its supply
       and temperature: flow/block_timing.py; setup and hold worst slack per corner)
    -> reports/block.md, the "block " rows of reports/not-yet-met.md

  python -m flow.block [--jobs N] [--no-write]

The ORFS run takes its own tree under build/block/orfs (git-ignored); nothing of it is committed.
"""
import os
import sys
from dataclasses import dataclass

from flow import block_timing, orfs_run
from flow.orfs_run import FlowError as BlockError, kit_cdl, library_gds, our_cdl   # noqa: F401 (the tests use them)
from stscl import cell_registry

ROOT = cell_registry.ROOT
BUILD = os.path.join(ROOT, "build", "block")
REPORT = os.path.join(ROOT, "reports", "block.md")
CONFIG = os.path.join(ROOT, "block", "config.mk")
SDC = os.path.join(ROOT, "block", "nimble_block.sdc")
SIGNOFF_SDC = os.path.join(ROOT, "block", "nimble_block_signoff.sdc")   # read by the timing at each corner only
TOP = "nimble_block"
PREFIX = "block "
INPUTS = ("views/lef/nimble_tail.lef", "views/lib/nimble_tail_typ_1p20V_25C.lib")
DESIGN = orfs_run.Design(TOP, CONFIG, BUILD, INPUTS)
ORFS, RESULTS, LOGS = DESIGN.orfs, DESIGN.results, DESIGN.logs


def say(msg):
    print(f"[block] {msg}", flush=True)


def clock_period():
    """The clock period the block is timed at (s): `set clk_period` of block/nimble_block.sdc (ns)."""
    import re
    m = re.search(r"^set clk_period ([0-9.]+)", open(SDC).read(), re.M)
    if not m:
        raise BlockError(f"{SDC} sets no clk_period")
    return float(m.group(1)) * 1e-9


def tap_pitch_um():
    """Left edge to left edge of two stscl_tap columns on a double row: a run of our cells between
    two taps at most 2 LU.b less the taps' widths (flow.abutment.run_limit), plus one tap."""
    from flow import abutment
    return (abutment.run_limit() + abutment.our_width(abutment.TAP)) / 1000


def lvs_layout(gds, out):
    """orfs_run.lvs_layout of the block (its own pin labels only)."""
    return orfs_run.lvs_layout(gds, out, TOP)


def lvs_netlist(checks_dir):
    return orfs_run.lvs_netlist(checks_dir, TOP)


# ------------------------------------------------------------------------------ report

@dataclass
class Result:
    figures: dict
    problems: list          # (figure, what is missing): rows of the one list
    seconds: dict


def evaluate(checks, overlaps, route, timing, drc, nwb1, lvs, slacks, untimed, limits=None, latency=None):
    """slacks: flow.block_timing.slacks (per corner of the specification with a kit Liberty); untimed:
    the corners without one (block_timing.untimed); limits, latency: {corner: block_timing.read_limits /
    read_latency} at the same corners."""
    problems = orfs_run.check_problems(checks, route, overlaps, drc, nwb1, lvs)
    t = timing
    problems += block_timing.problems(slacks, limits)
    if t["drv__max_slew"] or t["drv__max_cap"]:
        problems.append(("slew and load limits", f"OpenSTA: {t['drv__max_slew']} max-slew and {t['drv__max_cap']} "
                         "max-capacitance violations"))
    common = orfs_run.check_figures(checks, route, overlaps, drc, nwb1, lvs)
    figures = {}
    for k, v in common.items():
        figures[k] = v
        if k == "pin access (s)":
            for name, (setup, hold) in slacks.items():
                figures[f"worst slack setup / hold (ns) at {name}"] = f"{setup:.0f} / {hold:.0f}"
            for name, got in (limits or {}).items():
                figures[f"max slew / capacitance / fanout violations at {name}"] = " / ".join(
                    str(len(got[k])) for k in block_timing.LIMIT_KINDS)
            for name, lat in (latency or {}).items():
                figures[f"rising clock latency, CMOS / STSCL flip-flops (ns) at {name}"] = (
                    "no rising-edge clock pin" if lat is None else f"{lat[0]:.1f} / {lat[1]:.0f}")
            figures["corners not timed"] = "; ".join(f"{n}: {why}" for n, why in untimed) or "none"
            figures["max-slew / max-capacitance violations (typical 1.20 V)"] = f"{t['drv__max_slew']} / {t['drv__max_cap']}"
    return figures, problems


INTRO = ["Made by `make block` (flow/block.py): block/nimble_block.v through OpenROAD-flow-scripts",
         "(platform ihp-sg13g2, the kit's PDN recipe, no placement blockage), then the checks of",
         "block/checks.tcl, the PDN overlap check, the kit's run_drc.py (full) and our NW.b1 check on",
         "the merged GDS, and the kit's run_lvs.py against the routed netlist (write_cdl) with our",
         "hand-written CDL and the kit's. What is not met is a row of reports/not-yet-met.md."]


def render(result):
    return orfs_run.render("nimble_block: our cells in a routed block beside sg13g2_stdcell", INTRO,
                           result.figures, result.seconds, result.problems)


def rows(problems):
    return [(f"{PREFIX}{f}", "make block (flow/block.py): reports/block.md", m, 13) for f, m in problems]


def main(argv=None):
    args = orfs_run.parser(__doc__).parse_args(argv)
    seconds = {}
    r = orfs_run.run_and_check(DESIGN, args.jobs, seconds, say, dict(STSCL_TAP_PITCH_UM=f"{tap_pitch_um():.3f}"))
    say("OpenSTA at the specification's corners ...")
    texts = block_timing.timed(DESIGN, signoff=SIGNOFF_SDC)
    figures, problems = evaluate(r.checks, r.overlaps, r.route, orfs_run.timing_figures(DESIGN), r.drc, r.nwb1, r.lvs,
                                 {c: block_timing.read_slacks(t) for c, t in texts.items()}, block_timing.untimed(),
                                 {c: block_timing.read_limits(t) for c, t in texts.items()},
                                 {c: block_timing.read_latency(t) for c, t in texts.items()})
    orfs_run.publish(DESIGN, render(Result(figures, problems, seconds)), REPORT, PREFIX, rows(problems), problems,
                     args.no_write, say)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BlockError as e:
        print(f"make block: {e}", file=sys.stderr)
        sys.exit(2)
