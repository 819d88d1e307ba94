"""Worst, least and greatest values of the replica bias (sizing/replica_bias.py), the level converters
(sizing/converters.py), the post-layout check (flow/postlayout.py) and the PVT report (flow/pvt_report.py)
(issue 29): each max / min / sorted pick on synthetic unequal inputs, given in one order and then the
other, so that a min put for a max (or a reversed sort) gives another figure or verdict. A figure that is
written is read back from the text the module's report() writes: reports/replica-bias.md (the swing
held, the fan-out), reports/converters.md (the failures line, I_DD peak), reports/postlayout.md (swing
min) and reports/pvt.md (the lowest margin per cell, the highest passing temperature, the sections'
currents). No simulation: the 4 n U_T tables are sizing.json's committed ones (test_edges_bias.py's
floor4 fixture) or a synthetic one, the kit's max_transition is read once (kit_edge).

  PYTHONPATH=.:tests build/venv/bin/python -m pytest tests/test_min_max_bias.py -q
"""
import re

import pytest

from flow import postlayout as pl, pvt, pvt_report
from sizing import converters as cv, replica_bias as rb
from test_edges_bias import CORNER, FANOUT_TOL, FOUR_NUT, SWING_TOL, V_SW, cv_point, floor4, kit_edge  # noqa: F401 (fixtures)
from test_min_max import both_orders, pick

LOW, HIGH = V_SW * (1 - SWING_TOL / 2), V_SW * (1 + SWING_TOL / 2)     # two swings inside the window


# ---------------------------------------------------------------- the replica bias (sizing/replica_bias.py)
def rb_point(swing):
    return dict(VBN=0.3, VBP=0.5, R=0.95, swing=swing, I_DD=50e-9)


def fan_of(n_max):
    """fanout()'s (N, {N: excursion}) with every excursion inside FANOUT_TOL."""
    return n_max, {n: FANOUT_TOL / 2 for n in rb.FANOUTS}


def test_excursion_is_the_larger_of_the_dip_and_the_rise():
    """A dip past FANOUT_TOL with a rise inside it, and the other way round: the excursion is the one past,
    so the one N fails (fan-out 0) either way."""
    sw0, past, inside = V_SW, FANOUT_TOL * 1.5, FANOUT_TOL / 2
    for dip, rise in both_orders([past, inside]):
        e = rb.excursion(sw0, sw0 * (1 - dip), sw0 * (1 + rise))
        assert e == pytest.approx(past), (dip, rise)
        assert rb.largest_fanout({1: e}) == 0, (dip, rise)


def test_fanout_is_the_largest_n_whatever_order_dev_is_given_in():
    """dev in increasing and decreasing N: every N inside gives the largest N; one N past the tolerance
    gives the N before it."""
    inside = {n: FANOUT_TOL / 2 for n in rb.FANOUTS}
    one_past = {**inside, 10: FANOUT_TOL * 1.5}
    for ns in both_orders(rb.FANOUTS):
        assert rb.largest_fanout({n: inside[n] for n in ns}) == max(rb.FANOUTS), ns
        assert rb.largest_fanout({n: one_past[n] for n in ns}) == 5, ns


def test_swing_held_is_written_least_to_largest():
    """Two points of unequal swing, in either order: 'Swing held: <least> to <largest> mV'."""
    keys = [("tt", 27, 0.7), ("ss", 125, 1.2)]
    fan = {v: fan_of(5) for v in rb.VDDS}
    for swings in both_orders([LOW, HIGH]):
        text = rb.report({k: rb_point(s) for k, s in zip(keys, swings)}, fan)
        m = re.search(r"Swing held: ([\d.]+) to ([\d.]+) mV", text)
        assert m and (float(m.group(1)), float(m.group(2))) == (round(LOW * 1e3, 1), round(HIGH * 1e3, 1)), text


def test_one_bias_cell_may_drive_the_least_fanout_of_the_supplies_as_written():
    """Fan-outs 20 and 50 at the two supplies, each way round and in either dict order: the report's
    claim is 20, and each supply's row states its own."""
    points = {("tt", 27, 0.7): rb_point(V_SW)}
    for ns in both_orders([20, 50]):
        for vdds in both_orders(rb.VDDS):
            fan = {v: fan_of(dict(zip(rb.VDDS, ns))[v]) for v in vdds}
            text = rb.report(points, fan)
            assert pick(text, r"One bias cell may drive (\d+) cells") == 20, (ns, vdds)
            for v, n in zip(rb.VDDS, ns):
                assert pick(text, rf"(?m)^\| {v} \|.*\| \*\*(\d+)\*\* \|$") == n, (v, ns)


def test_the_plotted_4nut_line_is_the_highest_corner_at_each_temperature():
    """A table whose highest corner differs per temperature, given in either order: at each temperature
    the line takes the highest, the temperatures in increasing order."""
    table = {("tt", -40): 0.08, ("ss", -40): 0.07, ("ff", -40): 0.09,
             ("tt", 125): 0.12, ("ss", 125): 0.14, ("ff", 125): 0.11}
    for items in both_orders(list(table.items())):
        assert rb.four_nut_line(dict(items)) == ([-40, 125], [0.09, 0.14]), items


# ---------------------------------------------------------------- the level converters (sizing/converters.py)
DIGEST = "0" * 64


def cv_reported(v, edge, **over):
    """test_edges_bias's passing converter point with the figures only the report reads."""
    return cv_point(v, edge, **{**dict(t_y=0.1e-6, ic_static=-50e-9, ic_min=-10e-6, ipk=30e-6, imin=-30e-6), **over})


def written_failures(points):
    """The failures line of reports/converters.md as report() writes it from points."""
    text = cv.report(points, DIGEST)
    return re.search(r"(?m)^Failures: (.*)$", text).group(1)


def test_y_edge_judged_and_written_is_the_slower_of_rise_and_fall(kit_edge):
    """At LIMIT_VDD, Y's rise past the kit's max_transition with its fall inside, and the other way round:
    the point fails, the failures line written states the slower edge."""
    k = ("tt", 27, cv.LIMIT_VDD)
    past, inside = kit_edge * 1.5, kit_edge / 2
    for tr, tf in both_orders([past, inside]):
        line = written_failures({k: cv_reported(cv.LIMIT_VDD, kit_edge, y_tr=tr, y_tf=tf)})
        assert pick(line, r"Y's edge ([\d.]+) ns is over") == round(past * 1e9, 2), (tr, tf, line)


def test_z_floor_is_the_higher_of_v_sw_less_swing_tol_and_4nut(kit_edge, monkeypatch):
    """stscl_from_cmos's floor is max(V_SW (1 - swing_tol), 4 n U_T): with 4 n U_T above the window's
    lower edge, and below it, a Z between the two fails (the higher is the floor), named in the failures
    line written."""
    k = ("tt", 27, 0.7)
    edge = (1 - SWING_TOL) * V_SW
    for f4 in (LOW, edge - 0.02):                 # 4 n U_T above, then below, V_SW (1 - swing_tol)
        monkeypatch.setattr(cv, "limits", lambda: ({**FOUR_NUT, k[:2]: f4}, V_SW))
        between = (f4 + edge) / 2
        line = written_failures({k: cv_reported(0.7, kit_edge, z_lo=between)})
        assert pick(line, r"stscl_from_cmos Z - Z_N = \+([\d.]+) mV with its input high") == round(between * 1e3, 1), \
            (f4, line)


def test_i_dd_peak_all_is_the_larger_magnitude_as_written(kit_edge):
    """ipk and imin of unequal magnitude, each the larger in turn: 'I_DD peak, all' states the larger."""
    k = ("tt", 27, 0.7)
    for ipk, imin in ((30e-6, -50e-6), (50e-6, -30e-6)):
        text = cv.report({k: cv_reported(0.7, kit_edge, ipk=ipk, imin=imin)}, DIGEST)
        assert pick(text, r"(?m)^\| tt \| 27 \| 0\.7 \|.*\| ([\d.]+) \|$") == 50.0, (ipk, imin)


# ---------------------------------------------------------------- the post-layout check (flow/postlayout.py)
def vectors_point(cell, levels, outputs=("Z",), vdd=0.7):
    """A point of one vector per level (the model 1, 0, 1, ...), each sample level (settled)."""
    model = [{o: (k + 1) % 2 for o in outputs} for k in range(len(levels))]
    samples = [{o: lv for o in outputs} for lv in levels]
    return pl.Point(cell, *CORNER, vdd, list(outputs), samples, [dict(s) for s in samples], model,
                    ["v"] * len(levels))


def written_swing(p):
    """The 'swing min' column of p's row in reports/postlayout.md as report() writes it."""
    row = next(r for r in pl.report([p], 1.0).splitlines() if r.startswith(f"| {p.cell} |"))
    return row.split("|")[5].strip()


def test_swing_min_is_the_least_over_the_vectors_as_written(floor4):
    """stscl_mux2 with two vectors of unequal swing inside the window, in either order: swing min is the
    smaller."""
    for swings in both_orders([LOW, HIGH]):
        p = vectors_point("stscl_mux2", [swings[0], -swings[1]])
        assert pl.check(p) == []
        assert written_swing(p) == f"{LOW * 1e3:.1f} mV", swings


def test_swing_min_takes_what_an_sfb_output_drives(floor4):
    """An SFB output and the plain buffer it drives, each the smaller in turn: swing min is the smaller."""
    for own, driven in both_orders([LOW, HIGH]):
        p = vectors_point("stscl_mux2_sfb1", [own])
        p.driven, p.driven_early = [{"Z": driven}], [{"Z": driven}]
        assert pl.check(p) == []
        assert written_swing(p) == f"{LOW * 1e3:.1f} mV", (own, driven)


@pytest.mark.parametrize("vdd", pl.VDDS)
def test_stscl_to_cmos_states_its_larger_rail_gap(floor4, vdd):
    """Y high and low at unequal distances from their rails (both within cmos_full), either the larger:
    the report states the larger distance."""
    near, far = 0.01 * vdd, 0.05 * vdd
    for gap_hi, gap_lo in both_orders([near, far]):
        p = vectors_point("stscl_to_cmos", [vdd - gap_hi, gap_lo], outputs=("Y",), vdd=vdd)
        assert pl.check(p) == []
        assert written_swing(p) == f"Y {far * 1e3:.1f} mV off its rail at worst", (gap_hi, gap_lo)


# ---------------------------------------------------------------- the PVT report (flow/pvt_report.py)
I_SS = pvt.grids()[0][0]
FLOOR = 0.1                                     # a synthetic 4 n U_T at every (I_SS, corner, temperature)


@pytest.fixture
def limit_table(monkeypatch):
    monkeypatch.setattr(pvt, "limit_table", lambda: {(i, c, t): FLOOR for i, temps in pvt.grids()
                                                     for c in pvt.CORNERS for t in temps})


def pvt_point(corner, temp, vdd, margin_mv, i_ss=I_SS, ok=True, cell="stscl_buf"):
    p = pl.Point(cell, corner, temp, vdd, ["Z"], [], [], [], [], i_ss=i_ss)
    p.swing_min = FLOOR + margin_mv * 1e-3
    p.failures = [] if ok else ["vector 0 (v): swing: synthetic"]
    return p


def written_pvt(pts):
    return pvt_report.report(pts, 1.0, 1, DIGEST)


def test_lowest_margin_per_cell_is_the_least_as_written(limit_table):
    """Three points of a cell at unequal margins, in either order: the lowest and where it is."""
    for pts in both_orders([pvt_point("tt", 27, 0.7, 40), pvt_point("ss", 125, 0.6, -5, ok=False),
                            pvt_point("ff", -40, 1.2, 12)]):
        text = written_pvt(pts)
        row = re.search(r"(?m)^\| stscl_buf \| ([^|]*) \| ([^|]*) \|", text.split("## Lowest margin per cell")[1])
        assert row and row.groups() == ("-5", "ss 125 C 0.6 V"), [p.tag() for p in pts]


def test_highest_passing_temperature_in_either_order_as_written(limit_table):
    """At 1 nA, tt passes at -40 and 27 C, fails at 85 C and passes at 125 C; ff passes everywhere: with
    the points and the grid's temperatures in either order, tt's is 27 C and ff's 125 C, as written."""
    temps = dict(pvt.grids())[pvt.LOW_I]
    pts = [pvt_point(c, t, v, 10, i_ss=pvt.LOW_I, ok=(c == "ff" or t != 85))
           for c in ("tt", "ff") for t in temps for v in pvt.VDDS]
    for ordered in both_orders(pts):
        for ts in both_orders(temps):
            hp = pvt_report.highest_passing(ordered, pvt.LOW_I, ts)
            assert (hp["tt"], hp["ff"], hp["ss"]) == (27, 125, None), ts
        text = written_pvt(ordered)
        assert re.search(r"at 1 nA: tt 27 C, ss none, ff 125 C, sf none, fs none\.", text), text[-2000:]


def test_each_section_s_entries_go_to_its_nearest_grid_current(limit_table, monkeypatch):
    """A point at each current, the grid's currents (and so the report's sections) in either order:
    entries() reads each section's entries at its own grid current."""
    pts = [pvt_point("tt", 27, 0.7, 30), pvt_point("tt", 27, 0.7, 8, i_ss=pvt.LOW_I)]
    for grids in both_orders(pvt.grids()):
        monkeypatch.setattr(pvt, "grids", lambda: grids)
        got = {k: e for k, e in pvt_report.entries(written_pvt(pts)).items() if e}
        assert got == {("stscl_buf", I_SS, "tt", 27, 0.7): "+30", ("stscl_buf", pvt.LOW_I, "tt", 27, 0.7): "+8"}, grids
