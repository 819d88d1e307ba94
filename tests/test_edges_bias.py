"""Every limit of the swing checks, the replica bias's fan-out, the PVT rerun agreement, Magic's DRC
reading and the 1 % settling gates, tested at its edge on synthetic inputs (issue 28): a case just past
the limit on each side and of each kind fails, one just inside passes, at the specification's value
(spec/nimble_tail.toml [limits] through stscl.spec; the 1 % gates' values stay typed in their modules,
see below); and where a check runs over corners, vectors, outputs or rules, one item fails while the
rest pass, for each side and each term of the verdict. No simulation: the verdict functions on data.

- sizing/replica_bias.py: failures() (V_SW +-swing_tol, 4 n U_T), excursion() and largest_fanout()
  (the fan-out: bias_fanout_tol, each side of the static swing; a smaller N that misses caps the claim);
- sizing/converters.py: failures() (Y and the kit inverter within cmos_full of their rails, Y's edge
  against the kit's max_transition at LIMIT_VDD, stscl_from_cmos above V_SW (1 - swing_tol) and
  4 n U_T, the buffer after it within V_SW +-swing_tol), at one point of every corner, temperature and
  supply in turn;
- flow/postlayout.py: check() (plain, SFB, the buffer an SFB output drives, both converters; function,
  swing, settle_v) on one vector of many, and on one output of two (every cell has one output pair
  today; check() runs over the Point's outputs);
- flow/pvt_report.py: rerun_disagreement() (pvt_rerun_agree: the report's whole-mV margins, so the
  smallest step past the limit is 1 mV);
- verify/magic_drc.py: reading() of Magic's printed count and rule texts;
- the 1 % gates flow/toggle_bench.py verdict() ("settling": SETTLE of the DC swing) and
  flow/liberty_bench.py Wave.settled() (SETTLE of the swing): both modules are inputs of committed
  reports' hashes (reports/toggle-rate.md, the Liberty files), so their SETTLE stays typed there.

Where a term can only fail with 4 n U_T above the window's lower edge (V_SW (1 - swing_tol)), which no
corner has, the 4 n U_T table is replaced by one with a floor inside the window at one point.
  PYTHONPATH=.:tests build/venv/bin/python -m pytest tests/test_edges_bias.py -q
"""
import os
import re

import numpy as np
import pytest

from flow import liberty_bench as lb, postlayout as pl, pvt_report, toggle_bench as tb
from sizing import converters as cv, replica_bias as rb
from stscl import spec
from verify import magic_drc
from verify.tools import ToolError

SWING_TOL = spec.number("limits", "swing_tol")
FANOUT_TOL = spec.number("limits", "bias_fanout_tol")
FULL = spec.number("limits", "cmos_full")
SETTLE_V = spec.number("limits", "settle_v")
RERUN_AGREE = spec.number("limits", "pvt_rerun_agree")
EPS = 1e-6          # V (or relative): "just" past or inside a limit
FOUR_NUT, V_SW = rb.limits()


def raised_floor(table, at, floor):
    """The 4 n U_T table with `floor` at (corner, temp) `at`, the rest as it is."""
    return {**table, at: floor}


INSIDE_FLOOR = V_SW * (1 - SWING_TOL / 2)      # a 4 n U_T inside the swing window


# --- the replica bias: the swing at every corner, temperature and supply

RB_POINTS = sorted((c, t, v) for c, t in FOUR_NUT for v in rb.VDDS)


def rb_points(at=None, swing=None):
    """Every point at V_SW; `at` at `swing`."""
    return {k: {"swing": swing if k == at else V_SW} for k in RB_POINTS}


def _named(bad, k):
    return len(bad) == 1 and bad[0].startswith(f"{k[0]} {k[1]} C {k[2]} V: ")


RB_WINDOW = {"above": (V_SW * (1 + SWING_TOL) + EPS, V_SW * (1 + SWING_TOL) - EPS),
             "below": (V_SW * (1 - SWING_TOL) - EPS, V_SW * (1 - SWING_TOL) + EPS)}


@pytest.mark.parametrize("side", RB_WINDOW)
def test_replica_bias_one_point_past_the_window(side):
    past, inside = RB_WINDOW[side]
    assert rb.failures(rb_points()) == []
    for k in RB_POINTS:
        bad = rb.failures(rb_points(k, past))
        assert _named(bad, k) and "outside V_SW" in bad[0], (k, bad)
        assert rb.failures(rb_points(k, inside)) == [], k


def test_replica_bias_one_point_under_its_4nut(monkeypatch):
    for k in RB_POINTS:
        monkeypatch.setattr(rb, "limits", lambda: (raised_floor(FOUR_NUT, k[:2], INSIDE_FLOOR), V_SW))
        bad = rb.failures(rb_points(k, INSIDE_FLOOR - EPS))
        assert _named(bad, k) and "below 4nU_T" in bad[0], (k, bad)
        assert rb.failures(rb_points(k, INSIDE_FLOOR + EPS)) == [], k


# --- the replica bias's fan-out

def test_fanout_excursion_each_side_of_the_static_swing():
    """The quiet swing dipping below or rising above its static value by just over bias_fanout_tol
    fails (fan-out 0 at the one N), by just under passes."""
    sw0 = V_SW
    for past, inside in (((sw0 * (1 - FANOUT_TOL - EPS), sw0), (sw0 * (1 - FANOUT_TOL + EPS), sw0)),     # dip
                         ((sw0, sw0 * (1 + FANOUT_TOL + EPS)), (sw0, sw0 * (1 + FANOUT_TOL - EPS)))):    # rise
        assert rb.excursion(sw0, *past) > FANOUT_TOL
        assert rb.largest_fanout({1: rb.excursion(sw0, *past)}) == 0
        assert rb.excursion(sw0, *inside) <= FANOUT_TOL
        assert rb.largest_fanout({1: rb.excursion(sw0, *inside)}) == 1


def test_fanout_one_n_past_the_tolerance_among_passing():
    """Every N at the tolerance: the largest N; one N just past it: the N before it (a claim of N
    holds for every smaller N of the bench)."""
    at = {n: FANOUT_TOL for n in rb.FANOUTS}
    assert rb.largest_fanout(at) == max(rb.FANOUTS)
    for k, n in enumerate(rb.FANOUTS):
        assert rb.largest_fanout({**at, n: FANOUT_TOL * (1 + EPS)}) == (rb.FANOUTS[k - 1] if k else 0), n


# --- the converters at every corner, temperature and supply

CV_POINTS = sorted((c, t, v) for c, t in FOUR_NUT for v in cv.VDDS)


@pytest.fixture
def kit_edge(monkeypatch):
    """The kit's max_transition, read once (failures() reads the kit Liberty at every 1.2 V point)."""
    limit = cv.kit_max_transition()
    monkeypatch.setattr(cv, "kit_max_transition", lambda: limit)
    return limit


def cv_point(v, edge, **over):
    """A passing point at VDD v: Y and the kit inverter at their rails, Z - Z_N and the buffer after
    stscl_from_cmos at -V_SW (its input high) and +V_SW (low), Y's edges `edge`; `over` replaces."""
    p = dict(y_hi=v, y_lo=0.0, yk_hi=0.0, yk_lo=v, z_hi=-V_SW, zn_hi=0.0, z_lo=V_SW, zn_lo=0.0,
             l_hi=-V_SW, ln_hi=0.0, l_lo=V_SW, ln_lo=0.0, y_tr=edge / 2, y_tf=edge / 2)
    p.update(over)
    return p


def cv_cases(v, edge):
    """{term: (what the failure says, [(past, inside) overrides])} at VDD v."""
    sw = lambda s: {"hi": -s, "lo": s}        # Z - Z_N (or the buffer's) with the input high / low
    floor = (1 - SWING_TOL) * V_SW
    cases = {
        "Y high": ("is not full swing", [({"y_hi": (1 - FULL) * v - EPS}, {"y_hi": (1 - FULL) * v + EPS})]),
        "Y low": ("is not full swing", [({"y_lo": FULL * v + EPS}, {"y_lo": FULL * v - EPS})]),
        "kit inverter low": ("the kit inverter", [({"yk_hi": FULL * v + EPS}, {"yk_hi": FULL * v - EPS})]),
        "kit inverter high": ("the kit inverter", [({"yk_lo": (1 - FULL) * v - EPS}, {"yk_lo": (1 - FULL) * v + EPS})]),
        "Z floor": ("stscl_from_cmos Z - Z_N", [({f"z_{s}": sw(floor - EPS)[s]}, {f"z_{s}": sw(floor + EPS)[s]})
                                                for s in ("hi", "lo")]),
        "buffer above": ("the buffer after", [({f"l_{s}": sw(V_SW * (1 + SWING_TOL) + EPS)[s]},
                                               {f"l_{s}": sw(V_SW * (1 + SWING_TOL) - EPS)[s]}) for s in ("hi", "lo")]),
        "buffer below": ("the buffer after", [({f"l_{s}": sw(V_SW * (1 - SWING_TOL) - EPS)[s]},
                                               {f"l_{s}": sw(V_SW * (1 - SWING_TOL) + EPS)[s]}) for s in ("hi", "lo")]),
    }
    if v == cv.LIMIT_VDD:
        cases["Y's edge"] = ("Y's edge", [({e: edge * (1 + EPS)}, {e: edge}) for e in ("y_tr", "y_tf")])
    return cases


def test_converters_floor_is_v_sw_not_4nut_today():
    """The Z floor cases below are of V_SW (1 - swing_tol): every corner's 4 n U_T is under it."""
    assert max(FOUR_NUT.values()) < (1 - SWING_TOL) * V_SW


def test_converters_one_point_past_each_limit(kit_edge):
    every = {k: cv_point(k[2], kit_edge) for k in CV_POINTS}
    assert cv.failures(every) == []
    for k in CV_POINTS:
        for term, (words, sides) in cv_cases(k[2], kit_edge).items():
            for past, inside in sides:
                bad = cv.failures({**every, k: cv_point(k[2], kit_edge, **past)})
                assert _named(bad, k) and words in bad[0], (k, term, past, bad)
                assert cv.failures({**every, k: cv_point(k[2], kit_edge, **inside)}) == [], (k, term, inside)


def test_converters_edge_is_checked_at_the_kit_limits_supply_only(kit_edge):
    """Y's edge past the kit's max_transition fails at LIMIT_VDD and is reported only at the others."""
    for k in CV_POINTS:
        bad = cv.failures({k: cv_point(k[2], kit_edge, y_tr=kit_edge * (1 + EPS))})
        assert bool(bad) == (k[2] == cv.LIMIT_VDD), (k, bad)


def test_converters_one_point_under_its_4nut(kit_edge, monkeypatch):
    """stscl_from_cmos's floor is max(V_SW (1 - swing_tol), 4 n U_T): with 4 n U_T inside the window
    at one point, Z just under it fails there (either input level), just over it passes."""
    every = {k: cv_point(k[2], kit_edge) for k in CV_POINTS}
    for k in CV_POINTS:
        monkeypatch.setattr(cv, "limits", lambda: (raised_floor(FOUR_NUT, k[:2], INSIDE_FLOOR), V_SW))
        for s, sign in (("hi", -1), ("lo", 1)):
            bad = cv.failures({**every, k: cv_point(k[2], kit_edge, **{f"z_{s}": sign * (INSIDE_FLOOR - EPS)})})
            assert _named(bad, k) and "stscl_from_cmos Z - Z_N" in bad[0], (k, s, bad)
            assert cv.failures({**every, k: cv_point(k[2], kit_edge, **{f"z_{s}": sign * (INSIDE_FLOOR + EPS)})}) == []


def test_converters_z_has_no_ceiling(kit_edge):
    """Only the lower bound is stscl_from_cmos's spec (its off side leaks less than a cell's)."""
    k = CV_POINTS[0]
    assert cv.failures({k: cv_point(k[2], kit_edge, z_hi=-2 * V_SW, z_lo=2 * V_SW)}) == []


# --- flow.postlayout check(): one vector of many, one output of two

@pytest.fixture
def floor4(monkeypatch):
    """check()'s 4 n U_T: sizing.json's committed table (no ngspice); floor4.raise_to(f) puts f at every
    corner."""
    class Floor:
        table = dict(FOUR_NUT)

        def raise_to(self, f):
            self.table = {k: f for k in FOUR_NUT}

    fl = Floor()
    monkeypatch.setattr(pl, "four_nut", lambda corner, temp, i_ss=None: fl.table[(corner, temp)])
    return fl


CORNER = ("ss", 125)


def pl_point(cell, n, level, vdd=0.7, outputs=("Z",)):
    """A passing point of n vectors: the model alternates 0 / 1 from vector 0; each sample is
    level(model value), settled; an SFB cell's driven buffers at +-V_SW."""
    model = [{o: k % 2 for o in outputs} for k in range(n)]
    samples = [{o: level(m[o]) for o in outputs} for m in model]
    p = pl.Point(cell, *CORNER, vdd, list(outputs), samples, [dict(s) for s in samples], model, ["v"] * n)
    if pl.kind(cell) == "sfb":
        p.driven = [{o: V_SW if m[o] else -V_SW for o in outputs} for m in model]
        p.driven_early = [dict(d) for d in p.driven]
    return p


def diff(sw):
    """An STSCL output's Z - Z_N for model value b at swing sw."""
    return lambda b: sw if b else -sw


SETTLED_TOO = {"samples": ("samples", "early"), "driven": ("driven", "driven_early")}


def damaged(p, i, field, o, value):
    """p with vector i's `field` of output o set to value(model): samples or driven with their
    earlier sample the same (settled), early or driven_early alone."""
    for f in SETTLED_TOO.get(field, (field,)):
        getattr(p, f)[i][o] = value(p.model[i][o])
    return p


def one_vector_fails(make, field, value, words, o="Z"):
    """For each vector i of the point make() gives: value at vector i alone fails with one failure
    of vector i saying `words`."""
    n = len(make().samples)
    for i in range(n):
        bad = pl.check(damaged(make(), i, field, o, value))
        assert len(bad) == 1 and bad[0].startswith(f"vector {i} ") and words in bad[0], (i, bad)


def one_vector_passes(make, field, value, o="Z"):
    for i in range(len(make().samples)):
        assert pl.check(damaged(make(), i, field, o, value)) == [], i


N = 8       # vectors (as stscl_mux2)


def test_postlayout_plain_window_each_side(floor4):
    plain = lambda: pl_point("stscl_mux2", N, diff(V_SW))
    assert pl.check(plain()) == []
    for edge, sign in ((1 + SWING_TOL, 1), (1 - SWING_TOL, -1)):
        one_vector_fails(plain, "samples", diff(V_SW * edge + sign * EPS), "outside V_SW")
        one_vector_passes(plain, "samples", diff(V_SW * edge - sign * EPS))


def test_postlayout_plain_under_its_4nut(floor4):
    floor4.raise_to(INSIDE_FLOOR)
    plain = lambda: pl_point("stscl_mux2", N, diff(V_SW))
    one_vector_fails(plain, "samples", diff(INSIDE_FLOOR - EPS), "below 4nU_T")
    one_vector_passes(plain, "samples", diff(INSIDE_FLOOR + EPS))


def test_postlayout_function_one_vector(floor4):
    one_vector_fails(lambda: pl_point("stscl_mux2", N, diff(V_SW)), "samples", lambda b: -diff(V_SW)(b), "function")


def test_postlayout_settled_each_side(floor4):
    """The sample a quarter vector earlier below or above the final one by just over settle_v fails."""
    plain = lambda: pl_point("stscl_mux2", N, diff(V_SW))
    for sign in (1, -1):
        one_vector_fails(plain, "early", lambda b: diff(V_SW)(b) + sign * (SETTLE_V + EPS), "not settled")
        one_vector_passes(plain, "early", lambda b: diff(V_SW)(b) + sign * (SETTLE_V - EPS))


def test_postlayout_sfb_output_floor_no_ceiling(floor4):
    f4 = FOUR_NUT[CORNER]
    sfb = lambda: pl_point("stscl_mux2_sfb1", N, diff(f4 + 0.02))
    assert pl.check(sfb()) == []
    one_vector_fails(sfb, "samples", diff(f4 - EPS), "below 4nU_T")
    one_vector_passes(sfb, "samples", diff(f4 + EPS))
    one_vector_passes(sfb, "samples", diff(2 * V_SW))


def test_postlayout_what_an_sfb_output_drives_each_side(floor4):
    """The plain buffer on an SFB output: its window on each side, its 4 n U_T (raised into the
    window), its function and settling, at one vector while the SFB output itself passes."""
    sfb = lambda: pl_point("stscl_mux2_sfb1", N, diff(V_SW))
    for edge, sign in ((1 + SWING_TOL, 1), (1 - SWING_TOL, -1)):
        one_vector_fails(sfb, "driven", diff(V_SW * edge + sign * EPS), "drives: swing")
        one_vector_passes(sfb, "driven", diff(V_SW * edge - sign * EPS))
    one_vector_fails(sfb, "driven", diff(-V_SW), "drives: function")
    for sign in (1, -1):
        one_vector_fails(sfb, "driven_early", lambda b: diff(V_SW)(b) + sign * (SETTLE_V + EPS), "drives: not settled")
        one_vector_passes(sfb, "driven_early", lambda b: diff(V_SW)(b) + sign * (SETTLE_V - EPS))
    floor4.raise_to(INSIDE_FLOOR)
    one_vector_fails(sfb, "driven", diff(INSIDE_FLOOR - EPS), "drives: swing")
    one_vector_passes(sfb, "driven", diff(INSIDE_FLOOR + EPS))


def test_postlayout_sfb_output_fails_while_what_it_drives_passes(floor4):
    """The two items of an SFB point's vector: the SFB output under 4 n U_T with its driven buffer
    in its window fails as the SFB output's (not what it drives)."""
    f4 = FOUR_NUT[CORNER]
    sfb = lambda: pl_point("stscl_mux2_sfb1", N, diff(f4 + 0.02))
    for i in range(N):
        bad = pl.check(damaged(sfb(), i, "samples", "Z", diff(f4 - EPS)))
        assert len(bad) == 1 and "drives" not in bad[0] and "below 4nU_T" in bad[0], bad


def test_postlayout_from_cmos_floor_and_4nut(floor4):
    fc = lambda: pl_point("stscl_from_cmos", 2, diff(V_SW))
    floor = (1 - SWING_TOL) * V_SW
    one_vector_fails(fc, "samples", diff(floor - EPS), "below V_SW")
    one_vector_passes(fc, "samples", diff(floor + EPS))
    one_vector_passes(fc, "samples", diff(2 * V_SW))          # no ceiling
    floor4.raise_to(INSIDE_FLOOR)
    one_vector_fails(fc, "samples", diff(INSIDE_FLOOR - EPS), "below 4nU_T")
    one_vector_passes(fc, "samples", diff(INSIDE_FLOOR + EPS))


@pytest.mark.parametrize("vdd", pl.VDDS)
def test_postlayout_to_cmos_each_rail(floor4, vdd):
    """Y high just under (1 - cmos_full) VDD, Y low just over cmos_full VDD: one vector fails."""
    y = lambda: pl_point("stscl_to_cmos", 2, lambda b: vdd * b, vdd=vdd, outputs=("Y",))
    assert pl.check(y()) == []
    for b, past, inside in ((1, (1 - FULL) * vdd - EPS, (1 - FULL) * vdd + EPS), (0, FULL * vdd + EPS, FULL * vdd - EPS)):
        i = next(k for k, m in enumerate(y().model) if m["Y"] == b)
        bad = pl.check(damaged(y(), i, "samples", "Y", lambda _: past))
        assert len(bad) == 1 and bad[0].startswith(f"vector {i} ") and "is not within" in bad[0], bad
        assert pl.check(damaged(y(), i, "samples", "Y", lambda _: inside)) == []


def test_postlayout_one_output_of_two(floor4):
    """A point with two output pairs (synthetic: every cell has one today): one output just past the
    window at one vector fails, named; the other output passes."""
    two = lambda: pl_point("stscl_mux2", N, diff(V_SW), outputs=("Z", "Q"))
    assert pl.check(two()) == []
    for o in ("Z", "Q"):
        for edge, sign in ((1 + SWING_TOL, 1), (1 - SWING_TOL, -1)):
            bad = pl.check(damaged(two(), 3, "samples", o, diff(V_SW * edge + sign * EPS)))
            assert len(bad) == 1 and bad[0].startswith(f"vector 3 ") and f"|{o} - {o}_N|" in bad[0], bad


# --- the PVT grid: a rerun's entry against reports/pvt.md's

def pvt_entry(margin_mv, ok=True, floor=0.15):
    """pvt_report.entry of a stscl_buf point whose smallest swing is margin_mv over 4 n U_T = floor."""
    p = pl.Point("stscl_buf", "tt", 27, 0.7, ["Z"], [], [], [], [], i_ss=1e-8)
    p.swing_min = floor + margin_mv * 1e-3
    p.failures = [] if ok else ["swing: synthetic"]
    return pvt_report.entry(p, floor)


def test_pvt_rerun_margin_each_side():
    """The report's margin against a rerun's: pvt_rerun_agree apart agrees, the next whole mV (the
    report's resolution) past it on either side disagrees; passing and failing points alike."""
    lim = RERUN_AGREE * 1e3
    for ok, m in ((True, 35.0), (False, -3.0)):
        reported = pvt_entry(m, ok)
        for sign in (1, -1):
            assert pvt_report.rerun_disagreement(reported, pvt_entry(m + sign * lim, ok)) is None
            why = pvt_report.rerun_disagreement(reported, pvt_entry(m + sign * (lim + 1), ok))
            assert why and "apart" in why, (ok, sign, why)


def test_pvt_rerun_verdict_and_margin_kinds():
    """Another verdict either way fails at the same margin; a margin on one side only fails."""
    for a, b in ((pvt_entry(-3, False), pvt_entry(-3)), (pvt_entry(5), pvt_entry(5, False))):
        assert "verdict" in pvt_report.rerun_disagreement(a, b)
    for a, b in (("FAIL", "FAIL -3"), ("FAIL -3", "FAIL")):
        assert "margin" in pvt_report.rerun_disagreement(a, b)
    assert pvt_report.rerun_disagreement("FAIL", "FAIL") is None


# --- Magic's DRC: what its printed output reads as

M1B = "Metal1 spacing < 0.18 (M1.b)"
M2A = "Metal2 width < 0.2 (M2.a)"


def magic_output(count, why=""):
    """What Magic prints on verify.magic_drc.script() (the form of a real run's log)."""
    return f"Loading DRC CIF style.\n{magic_drc.MARK} {count}\nNT_DRC_WHY {why}\n"


def test_magic_reading_zero_and_one():
    clean = magic_drc.reading(magic_output(0))
    assert (clean.count, clean.why, clean.summary()) == (0, {}, "clean")
    one = magic_drc.reading(magic_output(1, f"{{{M1B}}} {{{{1.74 1.43 1.83 1.61}}}}"))
    assert one.count == 1 and one.why == {M1B: [1.74, 1.43, 1.83, 1.61]} and one.summary() == f"{M1B}: 1"


def test_magic_reading_one_rule_among_zeros_and_a_second_rule():
    """A rule listed with no box beside one with a box: that one alone counts; two rules with boxes:
    each named with its own count."""
    one = magic_drc.reading(magic_output(1, f"{{{M2A}}} {{}} {{{M1B}}} {{{{1.74 0.77 1.83 0.95}}}}"))
    assert one.summary() == f"{M1B}: 1, {M2A}: 0"
    two = magic_drc.reading(magic_output(3, f"{{{M2A}}} {{{{2.155 9.56 2.16 10.56}}}} "
                                            f"{{{M1B}}} {{{{1.74 1.43 1.83 1.61}} {{1.74 0.77 1.83 0.95}}}}"))
    assert two.count == 3 and two.summary() == f"{M1B}: 2, {M2A}: 1"


@pytest.mark.parametrize("error", magic_drc.MAGIC_ERRORS)
def test_magic_reading_refuses_an_error_line(error):
    """An error line beside a count of zero is no zero."""
    with pytest.raises(ToolError, match=re.escape(error)):
        magic_drc.reading(f"{error} something\n" + magic_output(0))


def test_magic_reading_refuses_no_count():
    with pytest.raises(ToolError, match="no count printed"):
        magic_drc.reading("NT_DRC_WHY \n")


# --- the 1 % settling gates (their SETTLE typed in hashed modules: see the module docstring)

def toggle_run(swing, previous):
    return {"f": 1e3, "swing": swing, "previous": previous, "toggles": True, "low": swing}


def test_toggle_settling_each_side():
    """The last window's swing against the one before: just over SETTLE of the DC swing either way
    fails as settling, just under passes."""
    dc = V_SW
    for sign in (1, -1):
        assert tb.verdict(toggle_run(dc, dc + sign * (tb.SETTLE * dc + EPS)), dc) == "settling"
        assert tb.verdict(toggle_run(dc, dc + sign * (tb.SETTLE * dc - EPS)), dc) is None


def settle_wave(move):
    """A liberty_bench.Wave of one signal Z that moves by `move` over the last fifth of [0, 1] s."""
    w = lb.Wave.__new__(lb.Wave)
    w.t = np.array([0.0, 0.8, 1.0])
    w.sig = {"Z": np.array([0.0, V_SW, V_SW + move])}
    return w


@pytest.mark.parametrize("swing", (V_SW, -V_SW))
def test_liberty_settled_each_side(swing):
    """A move over a window's last fifth just over SETTLE of |swing|, up or down, is not settled;
    just under is."""
    lim = lb.SETTLE * abs(swing)
    for sign in (1, -1):
        assert not settle_wave(sign * (lim + EPS)).settled("Z", 1.0, 1.0, swing)
        assert settle_wave(sign * (lim - EPS)).settled("Z", 1.0, 1.0, swing)
