"""The cells' figures tested at each limit's edge (issue 28), on synthetic inputs to each module's verdict,
every limit read from spec/nimble_tail.toml: just past the limit, on each side and of each kind, a case
that fails; just inside, one that passes; over several cells, loads, tails, corners, arcs, masters or
samples, one item that fails while the rest pass.

  flow/pdp.py misses               energy per transition over pdp_floor_ratio from pdp_from up
  flow/output_cap.py misses        a plain output's C over output_c
  flow/area_report.py over_floor   a cell's area over area_floor_ratio x its floor
  flow/tail_current.py             errors + misses: a tail out of +-tail_tol, a tail with no stated value;
                                   gamma_misses: gamma_I out of +-tail_tol of its sized value
  flow/liberty_resim.py misses     an arc off its table by more than liberty_resim_tol (on a flat table)
  flow/toggle_bench.py             verdict (toggling, settling, swing) and Bench.measure's samples
  flow/toggle_rate.py resim_misses a re-simulated toggle rate's swing ratio off SHARE +- toggle_resim_tol
  flow/lef_bench.py                misses: pin access at or over pin_access_s; failures: a pin with none

No simulation, no tool run: each case is a few numbers.
  PYTHONPATH=.:tests build/venv/bin/python -m pytest tests/test_edges_cells.py -q
"""
import types

import numpy as np
import pytest

from flow import area_report, lef_bench, liberty_resim as rs, liberty_write as lw, output_cap as oc, pdp
from flow import tail_current as tc, toggle_bench as tb, toggle_rate as tr
from stscl import spec
from stscl.sizing_data import tail_unit

PAST = 1 + 1e-6         # just past a limit: a part in a million beyond it
INSIDE = 1 - 1e-6       # just inside
SIDES = (+1, -1)        # a two-sided limit: too high, too low


# ---------------------------------------------------------------- energy per transition (flow/pdp.py)
PDP_AIM = spec.number("limits", "pdp_floor_ratio")
PDP_FROM = spec.number("limits", "pdp_from")


def pdp_point(c_l, ratio):
    """A measured point whose E is `ratio` x ln2 VDD V_SW C_L (pdp.misses reads E only)."""
    return {"E": ratio * pdp.floor(c_l)}


def pdp_figures(res):
    return [r[0] for r in pdp.misses(res)]


@pytest.mark.parametrize("c_l", [PDP_FROM, PDP_FROM * PAST, max(pdp.C_LS)])
def test_pdp_just_over_its_aim_is_a_row_just_under_is_not(c_l):
    """At pdp_from and above it: E / floor just over pdp_floor_ratio is a row, just under is not."""
    assert pdp_figures({("stscl_buf", c_l): pdp_point(c_l, PDP_AIM * PAST)}) == \
        [f"{pdp.PREFIX}stscl_buf {c_l * 1e15:g} fF"]
    assert pdp_figures({("stscl_buf", c_l): pdp_point(c_l, PDP_AIM * INSIDE)}) == []


def test_pdp_below_pdp_from_is_not_judged():
    """Just below pdp_from a point far over the aim is no row."""
    c_l = PDP_FROM * INSIDE
    assert pdp_figures({("stscl_buf_sfb1", c_l): pdp_point(c_l, 10 * PDP_AIM)}) == []


def test_pdp_one_point_over_its_aim_among_points_under_it():
    """The study's grid all just under the aim but one judged point just over it: that point's row only."""
    judged = [p for p in pdp.points() if p[1] >= PDP_FROM]
    assert len(judged) > 1
    for bad in judged:
        res = {p: pdp_point(p[1], PDP_AIM * INSIDE) for p in pdp.points()}
        res[bad] = pdp_point(bad[1], PDP_AIM * PAST)
        assert pdp_figures(res) == [f"{pdp.PREFIX}{bad[0]} {bad[1] * 1e15:g} fF"]


# ---------------------------------------------------------------- output C (flow/output_cap.py)
OUTPUT_C = spec.number("limits", "output_c")
PLAIN_OUTPUTS = {"stscl_buf": ("Z", "Z_N"), "stscl_mux2": ("Z", "Z_N"), "stscl_dlatch": ("Q", "Q_N"),
                 "stscl_dff": ("Q", "Q_N"), "stscl_from_cmos": ("Z", "Z_N")}


def cap_row(lab, total):
    """One row of output_cap.measure: (label, node, wire F, junction F, total F, level V)."""
    return (lab, lab, 0.9e-15, 2.0e-15, total, 0.46)


def sfb_rows(core_c):
    """An SFB cell's rows: its outputs (no AC total) and its two core nodes at `core_c`."""
    return [cap_row("Z", None), cap_row("Z_N", None),
            cap_row("core node (follower to Z)", core_c), cap_row("core node (follower to Z_N)", core_c)]


@pytest.mark.parametrize("cell,lab", [(c, o) for c, outs in PLAIN_OUTPUTS.items() for o in outs])
def test_output_c_just_over_its_aim_is_a_row_just_under_is_not(cell, lab):
    assert [r[0] for r in oc.misses({cell: [cap_row(lab, OUTPUT_C * PAST)]})] == [f"{oc.PREFIX}{cell} {lab}"]
    assert oc.misses({cell: [cap_row(lab, OUTPUT_C * INSIDE)]}) == []
    assert oc.misses({cell: [cap_row(lab, OUTPUT_C)]}) == []          # at most output_c


def test_output_c_judges_plain_outputs_only():
    """An SFB cell's core nodes (and its outputs, which have no AC total) are not judged."""
    assert oc.misses({"stscl_buf_sfb1": sfb_rows(10 * OUTPUT_C)}) == []


def test_output_c_one_output_over_its_aim_among_outputs_under_it():
    for bad_cell, outs in PLAIN_OUTPUTS.items():
        for bad in outs:
            res = {c: [cap_row(o, OUTPUT_C * (PAST if (c, o) == (bad_cell, bad) else INSIDE)) for o in pins]
                   for c, pins in PLAIN_OUTPUTS.items()}
            res["stscl_mux2_sfb2"] = sfb_rows(OUTPUT_C * INSIDE)
            assert [r[0] for r in oc.misses(res)] == [f"{oc.PREFIX}{bad_cell} {bad}"]


# ---------------------------------------------------------------- cell area (flow/area_report.py)
AREA_RATIO = spec.number("limits", "area_floor_ratio")


def area_row(name, area, floor):
    """One row of area_report.rows(): (cell, width, height, area, floor, kit peer's area)."""
    return (types.SimpleNamespace(name=name), 0.0, 0.0, area, floor, None)


def test_area_just_over_its_floor_ratio_is_over_just_under_is_not():
    floor = 50.8
    assert [n for n, _, _ in area_report.over_floor([area_row("stscl_buf", AREA_RATIO * floor * PAST, floor)])] \
        == ["stscl_buf"]
    assert area_report.over_floor([area_row("stscl_buf", AREA_RATIO * floor * INSIDE, floor)]) == []


def test_area_of_a_cell_without_a_floor_is_not_judged():
    assert area_report.over_floor([area_row("stscl_fill_1", 100.0, None)]) == []


def test_area_one_cell_over_among_cells_under():
    floors = {"stscl_buf": 50.8, "stscl_mux2": 50.8, "stscl_dff": 101.6, "stscl_bias": 101.6, "stscl_tap": None}
    for bad in [n for n, f in floors.items() if f]:
        rows = [area_row(n, AREA_RATIO * (f or 7.0) * (PAST if n == bad else INSIDE), f) for n, f in floors.items()]
        assert [n for n, _, _ in area_report.over_floor(rows)] == [bad]


# ---------------------------------------------------------------- tail current and gamma_I (flow/tail_current.py)
TAIL_TOL = spec.number("limits", "tail_tol")
I_SS = 10e-9
SPEC_POINTS = [(c, tc.SPEC_TEMP, v) for c in tc.SPEC_CORNERS for v in tc.SPEC_VDDS]
ALL_TEMPS = (tc.SPEC_TEMP,) + tc.STATED_TEMPS


def unit_tail(label, units, gate=None):
    """A tail of `units` stacks of the tail unit (gate: (w, l) of every gate of its first stack instead,
    or "short": that stack a gate short)."""
    w, l, k = tail_unit()
    stacks = [[(w, l)] * k for _ in range(units)]
    if gate == "short":
        stacks[0] = stacks[0][1:]
    elif gate:
        stacks[0] = [gate] * k
    return tc.Tail(drain="a_0_0#", label=label, stacks=stacks)


# the cells of the synthetic grid: a plain cell, an SFB cell (core and followers), a DFF (two cores)
TAILS = {"stscl_buf": [("tail (A A_N)", 2)],
         "stscl_buf_sfb1": [("tail (A A_N)", 2), ("follower tail on Z", 2), ("follower tail on Z_N", 2)],
         "stscl_dff": [("tail (CK CK_N) #1", 2), ("tail (CK CK_N) #2", 2)]}


def tail_grid(share=None, odd=None):
    """flow.tail_current.run's form {(cell, corner, temp): ({vdd: {label: A}}, [Tail])}, every tail at its
    stated current; share: {(cell, label, (corner, temp, vdd)): current / stated}; odd: {(cell, label): gate}."""
    share, odd = share or {}, odd or {}
    res = {}
    for name, tails in TAILS.items():
        ts = [unit_tail(lab, u, odd.get((name, lab))) for lab, u in tails]
        for c in tc.SPEC_CORNERS:
            for t in ALL_TEMPS:
                cur = {v: {lab: I_SS * u / 2 * share.get((name, lab, (c, t, v)), 1.0) for lab, u in tails}
                       for v in tc.SPEC_VDDS}
                res[(name, c, t)] = (cur, ts)
    return res


def tail_figures(res):
    return [r[0] for r in tc.misses(*tc.errors(res, I_SS))]


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("point", [SPEC_POINTS[0], SPEC_POINTS[len(SPEC_POINTS) // 2], SPEC_POINTS[-1]])
def test_a_tail_just_past_its_tolerance_is_a_row_just_inside_is_not(side, point):
    at = lambda x: {("c", "tail (A A_N)"): {**{p: 0.0 for p in SPEC_POINTS}, point: x}}
    assert [r[0] for r in tc.misses(at(side * TAIL_TOL * PAST), [])] == [f"{tc.PREFIX}c tail (A A_N)"]
    assert tc.misses(at(side * TAIL_TOL * INSIDE), []) == []
    assert tc.misses(at(side * TAIL_TOL), []) == []                   # within +-tail_tol


@pytest.mark.parametrize("side", SIDES)
def test_a_tail_far_out_at_a_stated_temperature_is_not_a_row(side):
    e = {(c, t, v): (side * 10 * TAIL_TOL if t != tc.SPEC_TEMP else 0.0)
         for c in tc.SPEC_CORNERS for t in ALL_TEMPS for v in tc.SPEC_VDDS}
    assert tc.misses({("c", "tail (A A_N)"): e}, []) == []


@pytest.mark.parametrize("side", SIDES)
def test_one_tail_of_many_just_past_its_tolerance(side):
    """Every tail of the grid at its stated current but one, at one spec point, just past +-tail_tol
    (through flow.tail_current.errors: current / stated - 1): that tail's row only; just inside: none."""
    for name, tails in TAILS.items():
        for lab, _ in tails:
            for point in (SPEC_POINTS[0], SPEC_POINTS[-1]):
                bad = {(name, lab, point): 1 + side * TAIL_TOL * PAST}
                assert tail_figures(tail_grid(bad)) == [f"{tc.PREFIX}{name} {lab}"]
                good = {(name, lab, point): 1 + side * TAIL_TOL * INSIDE}
                assert tail_figures(tail_grid(good)) == []


@pytest.mark.parametrize("gate", ["wide", "long", "short"])
def test_one_tail_of_many_not_of_the_tail_unit_is_a_row(gate):
    """A stack of a wider or longer gate, or a gate short, has no stated value: that cell's row only."""
    w, l, _ = tail_unit()
    odd = {"wide": (2 * w, l), "long": (w, 2 * l), "short": "short"}[gate]
    for name, tails in TAILS.items():
        for lab, _ in tails:
            assert tail_figures(tail_grid(odd={(name, lab): odd})) == [f"{tc.PREFIX}{name} {lab}"]


SFB_CELLS = ("stscl_buf_sfb1", "stscl_buf_sfb2", "stscl_buf_sfb4")
GAMMA_POINTS = [p for p in SPEC_POINTS if p[2] >= tc.GAMMA_VDD_MIN]


def gamma_grid(name, x_at=None):
    """{(corner, temp, vdd): gamma_I} of one SFB cell at its sized value everywhere but x_at {point: ratio}."""
    want = tc.drawn_gamma(name)
    x_at = x_at or {}
    return {(c, t, v): want * x_at.get((c, t, v), 1.0) for c in tc.SPEC_CORNERS for t in ALL_TEMPS for v in tc.SPEC_VDDS}


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("point", [GAMMA_POINTS[0], GAMMA_POINTS[-1]])
def test_gamma_just_past_its_tolerance_is_a_row_just_inside_is_not(side, point):
    name = "stscl_buf_sfb2"
    assert [r[0] for r in tc.gamma_misses({name: gamma_grid(name, {point: 1 + side * TAIL_TOL * PAST})})] == \
        [f"{tc.PREFIX}gamma_I {name}"]
    assert tc.gamma_misses({name: gamma_grid(name, {point: 1 + side * TAIL_TOL * INSIDE})}) == []


@pytest.mark.parametrize("side", SIDES)
def test_gamma_far_out_below_the_sfb_supplies_or_at_a_stated_temperature_is_not_a_row(side):
    name = "stscl_buf_sfb1"
    low = [p for p in SPEC_POINTS if p[2] < tc.GAMMA_VDD_MIN]
    stated = [(c, t, v) for c in tc.SPEC_CORNERS for t in tc.STATED_TEMPS for v in tc.SPEC_VDDS]
    assert low and stated
    far = {p: 1 + side * 5 * TAIL_TOL for p in low + stated}
    assert tc.gamma_misses({name: gamma_grid(name, far)}) == []


@pytest.mark.parametrize("side", SIDES)
def test_gamma_one_sfb_cell_of_many_just_past_its_tolerance(side):
    for bad in SFB_CELLS:
        g = {n: gamma_grid(n, {GAMMA_POINTS[-1]: 1 + side * TAIL_TOL * (PAST if n == bad else INSIDE)})
             for n in SFB_CELLS}
        assert [r[0] for r in tc.gamma_misses(g)] == [f"{tc.PREFIX}gamma_I {bad}"]


# ---------------------------------------------------------------- Liberty re-simulation (flow/liberty_resim.py)
RESIM_TOL = spec.number("limits", "liberty_resim_tol")
TABLE_NS = 300.0
ARC_CELLS = ("edge_a", "edge_b", "edge_c")
SLEW, LOAD = 50e-9, 5e-15          # inside the synthetic tables' indices


def flat_table(edge):
    row = '"' + ", ".join([f"{TABLE_NS:g}"] * 3) + '"'
    return (f'cell_{edge} (t) {{ index_1 ("10, 100, 1000"); index_2 ("0.002, 0.02, 0.2"); '
            f'values ({row}, {row}, {row}); }}')


@pytest.fixture
def flat_libs(monkeypatch):
    """{corner: a library whose cells edge_a/b/c have one arc A -> Z, every delay TABLE_NS}; their arc
    is A -> Z (liberty_resim.arc_of reads an extracted netlist, which these cells do not have)."""
    monkeypatch.setattr(rs, "arc_of", lambda cell: ("A", "Z"))
    cells = "".join(f'cell ({c}) {{ pin (Z) {{ timing () {{ related_pin : "A"; {flat_table("rise")} '
                    f'{flat_table("fall")} }} }} }}\n' for c in ARC_CELLS)
    lib = lw.parse_liberty(f"library (edges) {{\n{cells}}}\n")
    return {corner: lib for corner in rs.CORNERS}


def resimulated(ratio_of):
    """liberty_resim.run's form: cell k at corner k mod 5, each edge's delay ratio_of(cell, edge) x the table."""
    return {cell: (rs.CORNERS[k % len(rs.CORNERS)], SLEW, LOAD,
                   {e: TABLE_NS * 1e-9 * ratio_of(cell, e) for e in ("rise", "fall")})
            for k, cell in enumerate(ARC_CELLS)}


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_an_arc_just_past_its_tolerance_is_a_row_just_inside_is_not(flat_libs, side, edge):
    past = resimulated(lambda c, e: 1 + side * RESIM_TOL * (PAST if (c, e) == ("edge_a", edge) else INSIDE))
    assert [f for f, _ in rs.misses(flat_libs, past)] == [f"{rs.PREFIX}edge_a {rs.CORNERS[0]} {edge}"]
    inside = resimulated(lambda c, e: 1 + side * RESIM_TOL * INSIDE)
    assert rs.misses(flat_libs, inside) == []


@pytest.mark.parametrize("side", SIDES)
def test_one_arc_of_many_just_past_its_tolerance(flat_libs, side):
    """Every arc just inside (one edge high, the other low) but one edge of one cell just past."""
    inside = lambda c, e: 1 + (1 if e == "rise" else -1) * RESIM_TOL * INSIDE
    for k, bad in enumerate(ARC_CELLS):
        for edge in ("rise", "fall"):
            got = resimulated(lambda c, e: 1 + side * RESIM_TOL * PAST if (c, e) == (bad, edge) else inside(c, e))
            assert [f for f, _ in rs.misses(flat_libs, got)] == \
                [f"{rs.PREFIX}{bad} {rs.CORNERS[k % len(rs.CORNERS)]} {edge}"]


# ---------------------------------------------------------------- toggle rate (flow/toggle_bench.py, flow/toggle_rate.py)
# SHARE (the toggle rate's definition: 90 % of the DC swing) and SETTLE are typed in flow/toggle_bench.py, an
# input of reports/toggle-rate.md's hash; the cases read them from there.
DC = 0.24                           # V: a DC swing
TOGGLE_RESIM_TOL = spec.number("limits", "toggle_resim_tol")


def toggle_run(swing, previous=None, toggles=True):
    """One run of Bench.run's form at some f."""
    return {"f": 5e5, "swing": swing, "previous": swing if previous is None else previous, "toggles": toggles,
            "low": swing}


def test_a_swing_just_under_share_fails_by_swing_just_over_passes():
    assert tb.verdict(toggle_run(tb.SHARE * DC * INSIDE), DC) == "swing"
    assert tb.verdict(toggle_run(tb.SHARE * DC), DC) is None          # at least SHARE of DC
    assert tb.verdict(toggle_run(tb.SHARE * DC * PAST), DC) is None


@pytest.mark.parametrize("side", SIDES)
def test_windows_apart_just_past_settle_fail_by_settling_just_inside_pass(side):
    swing = 0.95 * DC
    assert tb.verdict(toggle_run(swing, swing + side * tb.SETTLE * DC * PAST), DC) == "settling"
    assert tb.verdict(toggle_run(swing, swing + side * tb.SETTLE * DC * INSIDE), DC) is None


def test_a_run_that_skips_a_toggle_fails_by_toggling_first():
    assert tb.verdict(toggle_run(DC, toggles=False), DC) == "toggling"
    assert tb.verdict(toggle_run(0.5 * DC, 0.7 * DC, toggles=False), DC) == "toggling"


def square_output(kind, per):
    """(t, v, step, last edge) of an output that toggles cleanly at DC: the level flips at every input
    edge (comb: each half period; DFF in toggle connection: each rising CK edge), the run's span."""
    step = per if kind == "dff" else per / 2
    t_end = tb.PERIODS * per + per / 4
    t = np.linspace(0.0, t_end, 400001)
    v = np.where(np.floor((t - per / 4) / step) % 2 == 0, DC, -DC)
    return t, v, step, t_end


def measured(kind, flipped=()):
    """Bench.measure on the square output with the level of each `flipped` interval (counted back from the
    last input edge: 0 is the one before it) turned over: [the run, the window length]."""
    per = 1 / 5e5
    t, v, step, last = square_output(kind, per)
    for j in flipped:
        v = np.where((t >= last - (j + 1) * step) & (t < last - j * step), -v, v)
    bench = types.SimpleNamespace(stim={"kind": kind})
    return tb.Bench.measure(bench, t, v, per), int(round(tb.WINDOW * per / step))


@pytest.mark.parametrize("kind", ["comb", "dff"])
def test_one_sample_of_the_last_window_at_the_wrong_level_fails_by_toggling(kind):
    """A clean square output passes; one sample of the measured window at the wrong level, the rest right,
    fails (each position of the window); one of the window before fails by settling."""
    clean, n = measured(kind)
    assert clean["toggles"] and clean["swing"] == pytest.approx(DC) and tb.verdict(clean, DC) is None
    for j in range(n):
        r, _ = measured(kind, (j,))
        assert tb.verdict(r, DC) == "toggling", (kind, j, r)
    r, _ = measured(kind, (n,))
    assert r["toggles"] and tb.verdict(r, DC) == "settling", r


@pytest.mark.parametrize("side", SIDES)
def test_a_resimulated_toggle_rate_just_past_its_tolerance_misses_just_inside_does_not(side):
    assert tr.resim_misses("stscl_buf", 0.7, 5.88e5, tb.SHARE + side * TOGGLE_RESIM_TOL * PAST)
    assert tr.resim_misses("stscl_buf", 0.7, 5.88e5, tb.SHARE + side * TOGGLE_RESIM_TOL * INSIDE) == []


# ---------------------------------------------------------------- pin access (flow/lef_bench.py)
PIN_ACCESS_S = spec.number("limits", "pin_access_s")
PINS = {"stscl_buf": ("A", "A_N", "Z", "Z_N", "VBN", "VBP", "VDD", "VSS"),
        "stscl_mux2": ("A", "A_N", "B", "B_N", "S", "S_N", "Z", "Z_N", "VBN", "VBP", "VDD", "VSS"),
        "stscl_dff": ("D", "D_N", "CK", "CK_N", "Q", "Q_N", "VBN", "VBP", "VDD", "VSS")}


def bench_result(master, seconds, none_at=(), stats_none=0):
    """One master of lef_bench.run's form: every pin with access points but those in none_at."""
    return {"master": master, "seconds": seconds, "aps": {p: 0 if p in none_at else 3 for p in PINS[master]},
            "stats": {"stdCellPinNoAp": stats_none}}


def test_pin_access_at_or_just_over_its_aim_is_a_row_just_under_is_not():
    for s in (PIN_ACCESS_S, PIN_ACCESS_S * PAST):                        # the aim: under pin_access_s
        assert [r[0] for r in lef_bench.misses([bench_result("stscl_dff", s)])] == [f"{lef_bench.PREFIX}stscl_dff"]
    assert lef_bench.misses([bench_result("stscl_dff", PIN_ACCESS_S * INSIDE)]) == []


def test_pin_access_one_master_of_many_at_its_aim():
    for bad in PINS:
        results = [bench_result(m, PIN_ACCESS_S if m == bad else PIN_ACCESS_S * INSIDE) for m in PINS]
        assert [r[0] for r in lef_bench.misses(results)] == [f"{lef_bench.PREFIX}{bad}"]


def test_one_signal_pin_of_many_with_no_access_point_fails_the_bench():
    for bad in PINS:
        for pin in [p for p in PINS[bad] if p not in lef_bench.SUPPLIES]:
            results = [bench_result(m, 0.5, (pin,) if m == bad else ()) for m in PINS]
            assert lef_bench.failures(results) == [(bad, pin)]
    assert lef_bench.failures([bench_result(m, 0.5) for m in PINS]) == []


def test_the_routers_count_of_pins_with_none_fails_the_bench_in_either_form():
    """The router's own count (a run's stats, or the report's column read back), every pin kept."""
    for bad in PINS:
        run = [bench_result(m, 0.5, stats_none=1 if m == bad else 0) for m in PINS]
        assert [m for m, _ in lef_bench.failures(run)] == [bad]
        parsed = [{k: v for k, v in r.items() if k != "stats"} | {"none": r["stats"]["stdCellPinNoAp"]} for r in run]
        assert [m for m, _ in lef_bench.failures(parsed)] == [bad]


def test_a_supply_pin_is_judged_by_the_routers_count_only():
    """A rail with no access point of its own in odb (SHAPE ABUTMENT) is no failure by the per-pin count."""
    assert lef_bench.failures([bench_result("stscl_buf", 0.5, ("VDD", "VSS"))]) == []
