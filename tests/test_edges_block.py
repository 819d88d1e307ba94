"""Every gate of the routed block and of the supply studies at its edge (issue 28), on synthetic inputs to
each verdict function: a case one step past each limit, on each side and of each kind, that must fail, the
case at the limit that passes, and, where a check runs over corners, nets, layers, cells or figures, one
item past its limit while every other sits at its own.

  flow/block.py evaluate (orfs_run.check_problems, block_timing.problems): check_placement, our cells on
    row pairs, antennas, the power grid of VDD and of VSS, router violations, PDN over our cells, merged
    DRC / NW.b1 / LVS, OpenSTA's max-slew and max-capacitance counts, setup and hold slack at each corner
    of the specification; its inputs read by orfs_run's readers from a checks.txt, a 5_2_route.log and a
    6_report.json, and by block_timing.read_slacks from OpenSTA's output as block_timing.script prints it
    (all written in tmp_path);
  verify/pdn_overlap.check: a PDN box 1 nm nearer than its layer's spacing rule, and at it, beside a
    signal and beside the other supply's rail, VDD alone and VSS alone, on one instance of two;
  verify/row_pdn.check_cell: a box 1 nm into a supply band and one touching it, each band of each metal;
  flow/block_supply.failures and flow/proof_supply.failures: swing, rail, settling and each converged
    figure alone, one float past its limit, the rest at theirs (one kit cell not converged among the
    others); the report's convergence claim with one kit cell's row one float past it.
Limits: the counts' zero, a slack's zero; the kit's spacing rules (stscl.rules); spec/nimble_tail.toml's
swing_tol and cmos_full; QUIET and CONVERGED of flow/proof_supply.py (typed there: the module is an input
of the hashes of reports/proof-supply.md and of its routed block's section). No simulation, no OpenROAD.
"""
import json
import math
import os
import re
from types import SimpleNamespace

import klayout.db as db
import pytest

from flow import block, block_timing, orfs_run
from flow import block_supply as bsu
from flow import proof_supply as ps
from sizing.replica_bias import sizing
from stscl import gds, row, spec
from stscl.layers import LAYERS
from stscl.rules import R
from test_proof_supply import convergence_problems
from verify import pdn_overlap, row_pdn

SWING_MIN = (1 - spec.number("limits", "swing_tol")) * sizing()["V_SW"]   # as the studies compute it
CMOS_FULL = spec.number("limits", "cmos_full")
CORNERS = [c["name"] for c in spec.liberty_corners()]
PAST_ZERO_NS = -1e-6            # a slack one femtosecond negative


def past(limit, fails_above):
    """The next float past a limit on its failing side."""
    return math.nextafter(limit, math.inf if fails_above else -math.inf)


def flip(passes, inside, outside):
    """(x, y): neighbouring floats between inside and outside, x passing, y not (bisection)."""
    assert passes(inside) and not passes(outside)
    while math.nextafter(inside, outside) != outside:
        mid = (inside + outside) / 2
        if mid in (inside, outside):
            break
        inside, outside = (mid, outside) if passes(mid) else (inside, mid)
    return inside, outside


def converged_edge(fixed, moving_first, above):
    """(at the limit, one float past it) of the figure that moves, the other fixed: ps.converged(a, b) with
    a moving (moving_first) or b, the moving one above the fixed or below it."""
    passes = (lambda x: ps.converged(x, fixed)) if moving_first else (lambda x: ps.converged(fixed, x))
    inside, outside = flip(passes, fixed, fixed * (1.5 if above else 0.5))
    assert ps.change(*((inside, fixed) if moving_first else (fixed, inside))) == pytest.approx(ps.CONVERGED, rel=1e-12)
    return inside, outside


# ================================================================ the routed block's checks (flow/block.py)
CHECKS = {"die_um": "170.0 170.0", "core_um": "124.8 124.74", "check_placement": "OK", "cells_ours": "32",
          "cells_ours_tap_fill": "83", "cells_kit": "18", "cells_kit_fill": "3400", "area_ours_um2": "2511.1",
          "area_kit_um2": "355.6", "utilisation": "0.184", "rows_off_pair": "0", "antenna_violations": "0",
          "power_grid_VDD": "OK", "power_grid_VSS": "OK"}


def route_log(counts, wirelength=3206):
    """A 5_2_route.log in the detailed router's words: pin access, then each iteration's violation count."""
    lines = ["[INFO DRT-0166] Complete pin access.",
             "[INFO DRT-0267] cpu time = 00:00:19, elapsed time = 00:00:09, memory = 164.58 (MB), peak = 164.45 (MB)"]
    for k, n in enumerate(counts):
        lines += [f"[INFO DRT-0195] Start {k}th optimization iteration.", f"[INFO DRT-0199]   Number of violations = {n}.",
                  f"Total wire length = {wirelength} um."]
    return "\n".join(lines + ["[INFO DRT-0198] Complete detail routing.", f"Total wire length = {wirelength} um.", ""])


def report_json(max_slew, max_cap):
    """ORFS's 6_report.json, the fields orfs_run.timing_figures reads."""
    return {"finish__timing__setup__ws": 0, "finish__timing__hold__ws": 319.091,
            "finish__timing__drv__max_slew": max_slew, "finish__timing__drv__max_cap": max_cap,
            "finish__timing__drv__setup_violation_count": 0, "finish__timing__drv__hold_violation_count": 0}


def printed_digits():
    """The decimals block_timing.script has OpenSTA print each slack with (ns)."""
    text = block_timing.script(orfs_run.Design("t", "config.mk", "/nowhere"), "ours.lib", "kit.lib")
    got = {int(d) for d in re.findall(r"format_time \[sta::worst_slack_cmd (?:max|min)\] (\d+)\]", text)}
    assert len(got) == 1, text
    return got.pop()


def sta_output(setup, hold):
    """OpenSTA's stdout of block_timing.script at slacks setup / hold (ns), its banner first."""
    d = printed_digits()
    return f"OpenSTA 3.1.0\nslack_setup {setup:.{d}f}\nslack_hold {hold:.{d}f}\n"


def block_verdict(tmp_path, checks=None, route=(0,), drv=(0, 0), slacks=None, overlaps=(), drc=0, nwb1=0, lvs=True):
    """block.evaluate's problems on inputs written as the flow writes them and read by the product's readers:
    every one at its limit unless given (route: each iteration's violation count; slacks: {corner: (setup,
    hold)}, every other corner at 0 / 0)."""
    d = orfs_run.Design(block.TOP, block.CONFIG, str(tmp_path / "block"))
    os.makedirs(d.logs)
    os.makedirs(d.checks_dir)
    with open(os.path.join(d.checks_dir, "checks.txt"), "w") as f:
        f.writelines(f"{k} {v}\n" for k, v in dict(CHECKS, **(checks or {})).items())
    with open(os.path.join(d.logs, "5_2_route.log"), "w") as f:
        f.write(route_log(route))
    with open(os.path.join(d.logs, "6_report.json"), "w") as f:
        json.dump(report_json(*drv), f)
    sl = {c: block_timing.read_slacks(sta_output(*(slacks or {}).get(c, (0.0, 0.0)))) for c in CORNERS}
    drc_run = SimpleNamespace(total=drc, summary=lambda: "clean" if not drc else f"M1.b {drc}")
    lvs_run = SimpleNamespace(match=lvs, verdict="match" if lvs else "nets do not match")
    _, problems = block.evaluate(orfs_run.read_checks(d.checks_dir), list(overlaps), orfs_run.route_figures(d),
                                 orfs_run.timing_figures(d), drc_run, nwb1, lvs_run, sl, [])
    return [figure for figure, _ in problems]


def test_the_block_at_every_limit_passes(tmp_path):
    """Every count at zero, every slack at zero (the routed block's setup slack is 0.000 at both corners),
    and a route log whose earlier iterations left violations but whose last left none."""
    assert block_verdict(tmp_path) == []
    assert block_verdict(tmp_path / "later", route=(136, 29, 1, 1, 0)) == []


ONE_PAST = {
    "check_placement FAIL": (dict(checks={"check_placement": "FAIL [DPL-0006] 1 instance overlaps"}), "check_placement"),
    "one of ours off a row pair": (dict(checks={"rows_off_pair": "1 u_c0_buf(stscl_buf)@3.78"}), "our cells on row pairs"),
    "one antenna violation": (dict(checks={"antenna_violations": "1"}), "antennas"),
    "power grid VDD alone": (dict(checks={"power_grid_VDD": "FAIL [PSM-0069] Check connectivity failed on VDD."}),
                             "power grid VDD"),
    "power grid VSS alone": (dict(checks={"power_grid_VSS": "FAIL [PSM-0069] Check connectivity failed on VSS."}),
                             "power grid VSS"),
    "one router violation left": (dict(route=(136, 29, 1)), "router"),
    "one router violation after none": (dict(route=(2, 0, 1)), "router"),
    "one PDN shape over our cells": (dict(overlaps=["u1 (stscl_buf) Metal2 A: PDN VDD box (0,0;1,1)"]),
                                     "PDN over our cells"),
    "one kit DRC violation": (dict(drc=1), "merged DRC"),
    "one NW.b1 violation": (dict(nwb1=1), "merged DRC"),
    "LVS mismatch": (dict(lvs=False), "merged LVS"),
    "one max-slew violation alone": (dict(drv=(1, 0)), "slew and load limits"),
    "one max-capacitance violation alone": (dict(drv=(0, 1)), "slew and load limits"),
}


@pytest.mark.parametrize("case", list(ONE_PAST))
def test_one_check_one_past_its_limit_is_the_one_problem(tmp_path, case):
    kwargs, figure = ONE_PAST[case]
    assert block_verdict(tmp_path, **kwargs) == [figure]


@pytest.mark.parametrize("corner", CORNERS)
def test_setup_or_hold_a_femtosecond_negative_at_one_corner_alone(tmp_path, corner):
    """One corner's setup slack (then its hold slack) a femtosecond below zero as OpenSTA prints it with the
    script's decimals, every other slack at zero: that corner's problem alone. (At 3 decimals, OpenSTA printed
    -0.4 ps as -0.000: read as zero, passed.)"""
    for slack in ((PAST_ZERO_NS, 0.0), (0.0, PAST_ZERO_NS)):
        assert block_verdict(tmp_path / str(slack), slacks={corner: slack}) == [f"timing {corner}"], slack


# ================================================================ the PDN over our cells (verify/pdn_overlap.py)
MASTER = "stscl_edge"
WIDTH = 4000
# our metal in the master, by net: its layer and box (nm)
OURS = {"VSS": ("Metal1", db.Box(0, -100, WIDTH, 100)), "VDD": ("Metal1", db.Box(0, 3680, WIDTH, 3880)),
        "B": ("Metal1", db.Box(500, 1000, 700, 2000)), "A": ("Metal2", db.Box(2000, 1000, 2200, 2000))}
INSTANCES = {"u0": 0, "u1": 20000}          # name: x of an R0 placement
RULE = {"Metal1": R.M1_b, "Metal2": R.Mn_b}
# PDN shapes beside our metal of another net, each at its layer's spacing rule: (PDN net, our net, side)
BESIDE = [("VDD", "A", "right"), ("VSS", "A", "left"), ("VDD", "B", "right"), ("VSS", "B", "left"),
          ("VDD", "VSS", "up"), ("VSS", "VDD", "down")]
# PDN shapes that are never a finding: on our metal of its own net, or on another layer over our metal
SAME_NET = [("VDD", "Metal1", OURS["VDD"][1]), ("VSS", "Metal1", OURS["VSS"][1]), ("VDD", "Metal3", OURS["A"][1])]


@pytest.fixture(scope="module")
def master_gds(tmp_path_factory):
    """One master of ours: Metal1 rails VSS / VDD, a Metal1 signal B and a Metal2 signal A, each labelled."""
    layout = gds.new_layout()
    cell = layout.create_cell(MASTER)
    for net, (layer, box) in OURS.items():
        cell.shapes(layout.layer(*LAYERS[layer])).insert(box)
        c = box.center()
        cell.shapes(layout.layer(*LAYERS[f"{layer}.text"])).insert(db.Text(net, db.Trans(c.x, c.y)))
    path = str(tmp_path_factory.mktemp("pdn") / "master.gds")
    layout.write(path)
    return path


def beside(net, side, gap, x0, length=500):
    """A box `gap` nm from our shape of net (placed at x0) on that side."""
    b = OURS[net][1].moved(x0, 0)
    if net in ("VDD", "VSS"):                               # a rail: a box across part of it
        b = db.Box(x0 + 1000, b.bottom, x0 + 1400, b.top)
    return {"right": db.Box(b.right + gap, b.bottom, b.right + gap + length, b.top),
            "left": db.Box(b.left - gap - length, b.bottom, b.left - gap, b.top),
            "up": db.Box(b.left, b.top + gap, b.right, b.top + gap + length),
            "down": db.Box(b.left, b.bottom - gap - length, b.right, b.bottom - gap)}[side]


def pdn_findings(tmp_path, master_gds, nearer=None):
    """pdn_overlap.check on every BESIDE shape at its rule beside each instance and every SAME_NET shape;
    nearer: (instance, k): BESIDE[k] beside that instance 1 nm nearer than its rule."""
    d = tmp_path / "checks"
    d.mkdir()
    (d / "placement.txt").write_text("".join(f"{i} {MASTER} {x} 0 R0\n" for i, x in INSTANCES.items()))
    lines = []
    for inst, x0 in INSTANCES.items():
        for k, (pdn_net, net, side) in enumerate(BESIDE):
            layer = OURS[net][0]
            box = beside(net, side, RULE[layer] - (1 if (inst, k) == nearer else 0), x0)
            lines.append(f"{pdn_net} {layer} {box.left} {box.bottom} {box.right} {box.top}\n")
        for pdn_net, layer, box in SAME_NET:
            box = box.moved(x0, 0)
            lines.append(f"{pdn_net} {layer} {box.left} {box.bottom} {box.right} {box.top}\n")
    (d / "pdn_shapes.txt").write_text("".join(lines))
    return pdn_overlap.check(master_gds, str(d))


def test_pdn_shapes_at_the_spacing_rule_pass(tmp_path, master_gds):
    assert pdn_findings(tmp_path, master_gds) == []


@pytest.mark.parametrize("k", range(len(BESIDE)))
def test_one_pdn_shape_a_nm_nearer_than_its_rule_is_the_one_finding(tmp_path, master_gds, k):
    """VDD alone beside a signal or our VSS rail, VSS alone beside a signal or our VDD rail, on Metal1 (M1.b)
    and Metal2 (Mn.b), beside the second instance only: that shape, that instance, that net."""
    pdn_net, net, _ = BESIDE[k]
    got = pdn_findings(tmp_path, master_gds, nearer=("u1", k))
    assert len(got) == 1 and got[0].startswith(f"u1 ({MASTER}) {OURS[net][0]} {net}: PDN {pdn_net} box"), got


# ================================================================ the supply bands (verify/row_pdn.py)
def band_edges(metal, past_band=None):
    """A box touching each supply band of metal from below and from above (200 x 500 nm, vertical);
    past_band (k, side): that one 1 nm into band k."""
    out = []
    for k, (y1, y2, _) in enumerate(row.supply_bands(metal)):
        into = {side: (1 if past_band == (k, side) else 0) for side in ("below", "above")}
        out.append(db.Box(1000, y1 - 500 + into["below"], 1200, y1 + into["below"]))
        out.append(db.Box(1000, y2 - into["above"], 1200, y2 + 500 - into["above"]))
    return out


def band_findings(past_at=None):
    """row_pdn.check_cell of a cell holding band_edges of every stack metal; past_at (metal, k, side)."""
    layout = gds.new_layout()
    cell = layout.create_cell("stscl_band_edges")
    for metal in row.STACK_METALS:
        for box in band_edges(metal, past_at[1:] if past_at and past_at[0] == metal else None):
            cell.shapes(layout.layer(*LAYERS[metal])).insert(box)
    return row_pdn.check_cell(layout, cell)


def test_metal_touching_every_supply_band_passes():
    assert band_findings() == []


@pytest.mark.parametrize("metal", row.STACK_METALS)
def test_metal_a_nm_into_one_band_is_the_one_finding(metal):
    for k, (_, _, net) in enumerate(row.supply_bands(metal)):
        for side in ("below", "above"):
            got = band_findings((metal, k, side))
            assert [(f.rule, f"{metal} in the {net} band" in f.what) for f in got] == [("band", True)], (k, side, got)


# ================================================================ the routed block's supply study (flow/block_supply.py)
FIGURE = {"pp": 8e-5, "didt": 2.5e6}
# every part the section reports, each with its I_pp and di/dt at the step and at step x REFINE
BLOCK_FIGURES = [(part, fig) for part in bsu.PART_NAMES for fig in FIGURE]


def block_study(past_term=None):
    """{1: the figures, CHECK: at every step x REFINE} with every term of failures() at its limit;
    past_term: "swing" / "rail" / "settling", or (part, fig, above): that one past it."""
    r = {"swing_min": SWING_MIN, "swing_where": "u_x Z/Z_N", "rail_miss": CMOS_FULL, "quiet": ps.QUIET,
         "quiet_at": 2.25e-5}
    coarse = {}
    for part, fig in BLOCK_FIGURES:
        r.setdefault(part, {})[fig] = FIGURE[fig]
        for above in (True, False):
            inside, outside = converged_edge(FIGURE[fig], moving_first=True, above=above)
            if above or past_term == (part, fig, above):
                coarse.setdefault(part, {})[fig] = outside if past_term == (part, fig, above) else inside
    if past_term == "swing":
        r["swing_min"] = past(SWING_MIN, fails_above=False)
    if past_term == "rail":
        r["rail_miss"] = past(CMOS_FULL, fails_above=True)
    if past_term == "settling":
        r["quiet"] = past(ps.QUIET, fails_above=True)
    return {1: r, bsu.CHECK: coarse}


def test_block_study_at_every_limit_is_valid():
    assert bsu.failures(block_study()) == []


@pytest.mark.parametrize("term", ["swing", "rail", "settling"])
def test_block_study_one_term_past_is_the_one_failure(term):
    assert [w for w, _ in bsu.failures(block_study(term))] == [term]


@pytest.mark.parametrize("part,fig", BLOCK_FIGURES)
def test_block_study_one_figure_not_converged_is_the_one_failure(part, fig):
    """The figure at every step x REFINE one float beyond CONVERGED above the reported one, then below it,
    every other figure at CONVERGED: one failure, naming that figure only."""
    for above in (True, False):
        bad = bsu.failures(block_study((part, fig, above)))
        assert [w for w, _ in bad] == ["convergence"], (above, bad)
        moved = bad[0][1].split(": ", 1)[1]
        assert moved.startswith(f"{part} {fig} ") and "," not in moved, (above, moved)


# ================================================================ the cells' supply study (flow/proof_supply.py)
OURS_CELLS = [(c, v) for c, _ in ps.PAIRS for v in ps.VDDS]
KITS = list(dict.fromkeys(k for _, k in ps.PAIRS))


def cells_study(past_at=None):
    """{(name, vdd, refine): figures} of every cell of ps.PAIRS at its supplies and every kit cell, at the step
    and at step / REFINE, every term of failures() at its limit; past_at (name, vdd, term): that one past it,
    term "swing", "rail", "settling" or (part, fig, above)."""
    res = {}
    points = [(c, v, ("whole", "own")) for c, v in OURS_CELLS] + [(k, ps.KIT_VDD, ("whole",)) for k in KITS]
    for name, vdd, parts in points:
        term = past_at[2] if past_at and past_at[:2] == (name, vdd) else None
        step = {part: {fig: FIGURE[fig] for fig in FIGURE} for part in parts}
        fine = {}
        for part in parts:
            for fig, x in FIGURE.items():
                above = term[2] if isinstance(term, tuple) and term[:2] == (part, fig) else True
                inside, outside = converged_edge(x, moving_first=False, above=above)
                fine.setdefault(part, {})[fig] = outside if isinstance(term, tuple) and term[:2] == (part, fig) else inside
        if name.startswith("stscl_"):
            step["swing_min"] = past(SWING_MIN, fails_above=False) if term == "swing" else SWING_MIN
        else:
            step["rail_miss"] = past(CMOS_FULL, fails_above=True) if term == "rail" else CMOS_FULL
            step["quiet"] = past(ps.QUIET, fails_above=True) if term == "settling" else ps.QUIET
        res[(name, vdd, 1)] = step
        res[(name, vdd, ps.REFINE)] = fine
    res[(*ps.SLOW_POINT, "slow")] = res[(*ps.SLOW_POINT, 1)]
    return res


def test_cells_study_at_every_limit_is_valid():
    assert ps.failures(cells_study()) == []


@pytest.mark.parametrize("cell,vdd", OURS_CELLS)
def test_one_of_ours_short_of_swing_or_not_converged_is_the_one_failure(cell, vdd):
    got = ps.failures(cells_study((cell, vdd, "swing")))
    assert len(got) == 1 and got[0].startswith(f"{cell} {vdd:g} V: |Z - Z_N|"), got
    for part in ("whole", "own"):
        for fig in FIGURE:
            for above in (True, False):
                got = ps.failures(cells_study((cell, vdd, (part, fig, above))))
                assert len(got) == 1 and got[0].startswith(f"{cell} {vdd:g} V: {part} {fig} moves"), got


@pytest.mark.parametrize("kit", KITS)
def test_one_kit_cell_off_its_rail_unsettled_or_not_converged_is_the_one_failure(kit):
    """One kit cell past a limit, the other kit cells (and ours) at theirs: its rail, its settling, its
    I_pp and di/dt at step / REFINE above and below."""
    assert [f.split(":")[0] for f in ps.failures(cells_study((kit, ps.KIT_VDD, "rail")))] == [kit]
    got = ps.failures(cells_study((kit, ps.KIT_VDD, "settling")))
    assert len(got) == 1 and got[0].startswith(f"{kit}: |I| at a window's end"), got
    for fig in FIGURE:
        for above in (True, False):
            got = ps.failures(cells_study((kit, ps.KIT_VDD, ("whole", fig, above))))
            assert len(got) == 1 and got[0].startswith(f"{kit} {ps.KIT_VDD:g} V: whole {fig} moves"), got


def test_the_reports_claim_with_one_kit_row_past_it():
    """reports/proof-supply.md's convergence table as tests/test_proof_supply.py reads it, its re-run taken
    as the report's own figures: one kit cell's di/dt at step / 4 one float beyond CONVERGED (above, then
    below), the other kit cells as reported: that cell alone; at CONVERGED: nothing."""
    from test_proof_supply import KIT
    text = open(ps.REPORT).read()
    conv = ps.reported_convergence(text)
    a, b = conv[(KIT, ps.KIT_VDD)]
    runs = {1: {"whole": {"didt": a}}, ps.REFINE: {"whole": {"didt": b}}}
    assert convergence_problems(text, KIT, runs) == []
    for kit in [k for k in KITS if k != KIT]:
        line = next(l for l in text.split("## Converged", 1)[1].splitlines() if l.startswith(f"| {kit} | {ps.KIT_VDD:g} |"))
        step = conv[(kit, ps.KIT_VDD)][0]
        for above in (True, False):
            inside, outside = converged_edge(step, moving_first=False, above=above)
            for fine, want in ((inside, 0), (outside, 1)):
                cells = line.split("|")
                cells[4] = f" {fine!r} "
                got = convergence_problems(text.replace(line, "|".join(cells)), KIT, runs)
                assert len(got) == want and all(p.startswith(f"the report's {kit}:") for p in got), (kit, above, got)
