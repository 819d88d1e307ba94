"""PVT grid (flow/pvt.py, `make pvt`): the points run here agree with reports/not-yet-met.md (a
failing point not listed fails, a listed point that passes fails); reports/pvt.md is the report of a
full `make pvt` run of the current extracted cells, sizing and models; its failures are exactly the
listed ones; 4 n U_T (sizing/limits.py) agrees with sizing.json; and each of these checks is shown
to fail on a damaged copy.

Which points run here: the full grid (2730 points: 26 cells x (45 at 10 nA + 60 at 1 nA)) took
1460 s on 2 workers pinned to 2 cores (`taskset -c 0,1`, 0.53 s a point), which with the 36 min
`make test` already takes leaves too little of CI's 60 min on 2 cores. So this module runs every
cell at the worst corners only (TEST_COLUMNS, 15 of 105 columns, 390 points), chosen from the
measured margins of reports/pvt.md by worst_columns(): for every cell and current, the column of
its lowest margin over 4 n U_T (where it fails worst or is closest to failing) and the column of its
lowest margin among the points it passes (the next to fail on a regression). Today (inputs
driven by an extracted stscl_buf):
- 10 nA: ff 125 C 0.6 V (the plain cells' lowest: the hot fast corner at the lowest supply; the
  buffers' and and2's lowest passing, and the SFB buffers'), ff 125 C 0.7 V (mux2, xor2, the SFB
  and2s' lowest passing), ff 125 C 1.2 V (stscl_from_cmos; stscl_dff's and stscl_dlatch's lowest
  passing), sf -40 C 0.6 V (the SFB cells: the plain buffer they drive has no headroom below their
  outputs' level there), fs 125 C 0.6 V (the SFB two-level and sequential cells' lowest passing),
  tt -40 C 0.6 V (stscl_to_cmos: its margin is VDD-limited, the same at every 0.6 V point; the
  first in grid order);
- 1 nA: ff 125 C 0.6 V (every cell but stscl_to_cmos and stscl_dlatch: the buffer driving its
  inputs fails there too), ff 125 C 0.7 V (stscl_dlatch: its 0.6 V point has no swing margin, a
  function failure), ff 85 C 0.7 V (the SFB buffers' lowest passing), ff 85 C 1.2 V (stscl_dff's and stscl_dlatch's lowest passing), fs 85 C 0.6 V
  (the SFB latches' and DFFs' lowest passing), tt -40 C 0.6 V (stscl_to_cmos: its margin the same
  at every 0.6 V point), tt 125 C 0.7 V (stscl_buf's lowest passing), tt 125 C 1.2 V and fs 125 C
  1.2 V (the other cells' lowest passing).
test_the_test_corners_are_the_worst_of_the_grid keeps the list equal to worst_columns() of the
current report; the full grid runs in `make pvt`, whose report test_report_is_of_a_full_run_...
checks is current.

  PYTHONPATH=. build/venv/bin/python -m pytest tests/test_pvt.py -q
"""
import json
import os
import shutil

import pytest

from flow import not_yet_met, postlayout as pl, pvt, pvt_report
from sizing import limits
from sizing.replica_bias import sizing

import planted

FAILED_RUN_IS_A_POINT = "postlayout_failed_run_is_a_point.patch"

WORK = os.path.join(pvt.BUILD, "test")

# The worst corners (see the module docstring): (I_SS, corner, temp, VDD) columns of the grid, every
# cell at each. worst_columns(reports/pvt.md) must equal this list (test below).
TEST_COLUMNS = [
    (1e-08, "tt", -40, 0.6), (1e-08, "ff", 125, 0.6), (1e-08, "ff", 125, 0.7), (1e-08, "ff", 125, 1.2),
    (1e-08, "sf", -40, 0.6), (1e-08, "fs", 125, 0.6),
    (1e-09, "tt", -40, 0.6), (1e-09, "tt", 125, 0.7), (1e-09, "tt", 125, 1.2), (1e-09, "ff", 85, 0.7),
    (1e-09, "ff", 85, 1.2), (1e-09, "ff", 125, 0.6), (1e-09, "ff", 125, 0.7), (1e-09, "fs", 85, 0.6),
    (1e-09, "fs", 125, 1.2)]
TEST_GRID = [j for j in pvt.points() if pvt.key(j)[1:] in TEST_COLUMNS]


def worst_columns(entries):
    """The columns (I_SS, corner, temp, VDD) where some cell has its lowest margin, and where some cell
    has its lowest margin among the points it passes (ties: the first in grid order)."""
    order = {pvt.key(j): k for k, j in enumerate(pvt.points())}
    out = set()
    for cell in pl.logic_cells():
        for i_ss, _ in pvt.grids():
            mine = sorted((k for k in entries if k[0] == cell and k[1] == i_ss
                           and pvt_report.margin_of(entries[k]) is not None),
                          key=lambda k: (pvt_report.margin_of(entries[k]), order[k]))
            passing = [k for k in mine if not entries[k].startswith("FAIL")]
            out |= {k[1:] for k in mine[:1] + passing[:1]}
    return out


def test_the_test_corners_are_the_worst_of_the_grid():
    """TEST_COLUMNS are the worst columns of the current reports/pvt.md (after a make pvt that moves
    them: update TEST_COLUMNS, this docstring's list and the README)."""
    entries = pvt_report.entries(_report())
    assert worst_columns(entries) == set(TEST_COLUMNS)
    damaged = dict(entries)        # a cell whose worst point moves to a column not in the list
    damaged[("stscl_buf", 1e-08, "ss", 27, 1.2)] = "FAIL -999"
    assert worst_columns(damaged) != set(TEST_COLUMNS)


def _report():
    with open(pvt.REPORT) as f:
        return f.read()


# --- the report and the list are current and exact

def report_gaps(text, digest=None):
    """Why text is not the report of a full `make pvt` run of the current inputs ([] if it is)."""
    bad = []
    have = pvt_report.digest(text)
    want = digest or pvt.inputs_hash()
    if have != want:
        bad.append(f"reports/pvt.md was made from other inputs ({have}) than the current ones ({want}): run make pvt")
    got = set(pvt_report.entries(text))
    grid = {pvt.key(j) for j in pvt.points()}
    if got != grid:
        bad.append(f"reports/pvt.md holds {len(got)} points, the grid {len(grid)} (missing e.g. "
                   f"{sorted(grid - got)[:3]}, extra {sorted(got - grid)[:3]})")
    if any(e == "" for e in pvt_report.entries(text).values()):
        bad.append("reports/pvt.md has empty entries")
    return bad


def list_gaps(text, listed):
    """Differences between the report's failed points and the pvt rows of the list."""
    failed = pvt_report.failed_figures(text)
    listed = set(listed)
    return ([f"{f}: fails in reports/pvt.md, not listed" for f in sorted(failed - listed)]
            + [f"{f}: listed, passes in reports/pvt.md" for f in sorted(listed - failed)])


def test_report_is_of_a_full_run_of_the_current_cells():
    assert not report_gaps(_report())


def test_listed_points_are_the_reports_failures():
    assert not list_gaps(_report(), not_yet_met.figures(pvt.PREFIX))


def test_a_stale_or_partial_report_is_seen(tmp_path):
    """Damaged copies: sizing.json with V_SW changed, the bench with another VDD, a report with one
    point dropped, a list with a row dropped and one added."""
    text = _report()
    files = pvt.input_files()
    js = next(f for f in files if f.endswith("sizing.json"))
    bad = tmp_path / "sizing.json"
    s = json.loads(open(js).read())
    s["V_SW"] += 0.001
    bad.write_text(json.dumps(s))
    damaged = [str(bad) if f == js else f for f in files]
    assert pvt.inputs_hash(damaged) != pvt.inputs_hash(files)
    assert report_gaps(text, digest=pvt.inputs_hash(damaged))
    assert pvt.inputs_hash(files, bench=pvt.bench_text().replace("0.6", "0.65")) != pvt.inputs_hash(files)
    lines = text.splitlines()
    k = next(i for i, l in enumerate(lines) if l.startswith("| stscl_"))
    cut = lines[k].rsplit("|", 2)[0] + "|"
    assert report_gaps("\n".join(lines[:k] + [cut] + lines[k + 1:]))
    listed = not_yet_met.figures(pvt.PREFIX)
    assert listed, "no failing point today: damage the list another way"
    assert list_gaps(text, listed[1:])
    passing = next(pvt.figure(k) for k, e in pvt_report.entries(text).items() if not e.startswith("FAIL"))
    assert list_gaps(text, listed + [passing])


# --- the points make test runs

@pytest.fixture(scope="module")
def measured():
    pts = pvt.run(jobs=2, progress=True, todo=TEST_GRID)
    return {pvt.key(p): p for p in pts}


def _ids(grid):
    return [pvt.figure(pvt.key(j))[len(pvt.PREFIX):].replace(" ", "-") for j in grid]


def test_point_agrees_with_the_list(measured, key):
    """Fails on a failing point not in reports/not-yet-met.md and on a listed point that passes."""
    p = measured[key]
    assert not pvt.list_disagreements([p]), "\n".join(pvt.list_disagreements([p]) + p.failures)


def test_point_agrees_with_the_report(measured, key):
    """The same verdict and margin (within the specification's pvt_rerun_agree:
    pvt_report.rerun_disagreement) as reports/pvt.md."""
    p = measured[key]
    e = pvt_report.entries(_report())[key]
    now = pvt_report.entry(p, limits.four_nut(p.corner, p.temp, p.i_ss))
    why = pvt_report.rerun_disagreement(e, now)
    assert why is None, f"{pvt.figure(key)}: {why}: {p.failures}"


def test_list_disagreement_on_a_damaged_list(measured):
    """A failing point missing from the list and a passing point listed are both reported."""
    pts = list(measured.values())
    fail = [p for p in pts if not p.ok]
    ok = [p for p in pts if p.ok]
    assert fail and ok, "the test grid has no failing or no passing point: damage another way"
    listed = {pvt.figure(pvt.key(p)) for p in fail}
    assert not pvt.list_disagreements(pts, listed)
    assert pvt.list_disagreements(pts, listed - {pvt.figure(pvt.key(fail[0]))})
    assert pvt.list_disagreements(pts, listed | {pvt.figure(pvt.key(ok[0]))})


# --- a run that fails (ngspice error or time-out) stops the flow: never a failed point, never a row

def _stopped(todo, **kw):
    """The postlayout.RunsFailed that run_points raises on todo, or None when it returns points."""
    try:
        pl.run_points(todo, progress=False, **kw)
    except pl.RunsFailed as e:
        return e
    return None


def _garbled(name):
    """A copy of the cell's extracted netlist whose NMOS model the kit does not have."""
    os.makedirs(WORK, exist_ok=True)
    path = os.path.join(WORK, f"{name}_garbled.spice")
    with open(path, "w") as f:
        f.write(open(pl.extracted_netlist(name)).read().replace("sg13_lv_nmos", "sg13_lv_nmos_nope"))
    return path


# (job, what the error must name): a deck ngspice cannot run, and a real point (8 s of ngspice on this
# machine) given a time-out of 1 s
BAD_RUNS = {
    "garbled netlist": (lambda: ("stscl_buf", "tt", 27, 1.2, {"i_ss": pvt.LOW_I, "cell_net": _garbled("stscl_buf")}),
                        ("stscl_buf tt 27 C 1.2 V 1 nA", "ngspice failed", "sg13_lv_nmos_nope")),
    "time-out": (lambda: ("stscl_dff_sfb4", "ss", -40, 0.6, {"i_ss": pvt.LOW_I, "timeout": 1}),
                 ("stscl_dff_sfb4 ss -40 C 0.6 V 1 nA", "ngspice time-out", "longer than 1 s")),
}


def stops_on(what):
    """Whether run_points on BAD_RUNS[what]'s job alone raises RunsFailed (True) or returns (False)."""
    return _stopped([BAD_RUNS[what][0]()]) is not None


@pytest.mark.parametrize("what", list(BAD_RUNS))
def test_a_run_that_fails_stops_the_flow(what, tmp_path):
    """run_points raises (RunsFailed, naming the run) once the other points finish; the good point
    beside it runs. In a copy where a failed run makes a failed point (the old run_points:
    tests/planted/postlayout_failed_run_is_a_point.patch) it returns instead."""
    make, words = BAD_RUNS[what]
    job, good = make(), ("stscl_buf", "tt", 27, 0.7, {"i_ss": pvt.LOW_I})
    e = _stopped([job, good], jobs=2)
    assert e is not None, f"{what}: run_points returned points"
    assert [f[0][0] for f in e.failed] == [job[0]], str(e)
    for w in words:
        assert w in str(e), f"{what}: {w!r} not in: {e}"
    r = planted.call(FAILED_RUN_IS_A_POINT, "test_pvt:stops_on", str(tmp_path / "copy"), what, reads=("extract",))
    assert (r.raised, r.value) == ("", False), r.output[-2000:]


# --- vector time scales with 1 / I_SS

@pytest.mark.parametrize("name", ["stscl_buf", "stscl_dff"])
def test_vector_time_scales_with_the_tail_current(name):
    """At 1 nA the 10 nA vector time is too short (a sample still moving: the damaged copy);
    step_for(1 nA) = 10 x STEP settles."""
    assert pl.step_for(pvt.LOW_I) == pytest.approx(pl.STEP * sizing()["I_SS"] / pvt.LOW_I)
    short = pl.simulate_point(name, "tt", 27, 1.2, i_ss=pvt.LOW_I, step=pl.STEP, run_dir=WORK, tag="_short")
    assert any("not settled" in f for f in short.failures), short.failures
    good = pl.simulate_point(name, "tt", 27, 1.2, i_ss=pvt.LOW_I, run_dir=WORK, tag="_scaled")
    assert good.ok, good.failures


# --- the report's entries

def _pt(cell, swing, ok=True, vdd=0.7):
    p = pl.Point(cell, "tt", 27, vdd, ["Z"], [{"Z": swing}], [{"Z": swing}], [{"Z": 1}], ["v"], i_ss=1e-8)
    p.swing_min = swing
    p.failures = [] if ok else ["swing: damaged"]
    return p


def test_entries_are_margins_or_fail():
    assert pvt_report.entry(_pt("stscl_buf", 0.165), 0.130) == "+35"
    assert pvt_report.entry(_pt("stscl_buf", 0.127, ok=False), 0.130) == "FAIL -3"
    assert pvt_report.entry(_pt("stscl_to_cmos", 0.7, vdd=0.7), 0.130) == f"{pvt.FULL * 700:+.0f}"


def test_a_failure_is_named_by_its_most_telling_kind():
    p = _pt("stscl_dff", 0.2, ok=False)
    p.failures = ["vector 1 (x): swing: |Q - Q_N| = 1 mV below 4nU_T", "vector 5 (y): function: Q = 0 but the model gives 1"]
    assert pvt.what_fails(p).startswith("function, swing (2 failed checks); e.g. vector 5")


def test_highest_passing_temperature():
    pts = []
    for t, ok in ((-40, True), (27, True), (85, False), (125, True)):
        for v in pvt.VDDS:
            p = _pt("stscl_buf", 0.2, ok=ok or v != 0.6)
            p.temp, p.vdd, p.i_ss = t, v, pvt.LOW_I
            pts.append(p)
    hp = pvt_report.highest_passing(pts, pvt.LOW_I, (-40, 27, 85, 125))
    assert hp["tt"] == 27           # 125 C passes, but 85 C does not: never above a failing temperature
    assert hp["ss"] is None         # no point at ss: nothing passes there


# --- 4 n U_T at any corner and temperature

def test_limits_take_the_committed_values_and_agree_with_them():
    s = sizing()
    done = limits.committed(s)
    assert done, "sizing.json holds no slope of the diffpair device: run make sizing"
    got = limits.table(sorted({c for c, _ in done}), sorted({t for _, t in done}))
    assert all(got[k] == v for k, v in done.items())
    every = limits.table(pvt.CORNERS, (-40, 27, 85, 125))
    assert all(0.09 < v < 0.2 for v in every.values())
    assert all(every[(c, -40)] < every[(c, 27)] < every[(c, 85)] < every[(c, 125)] for c in pvt.CORNERS)


def test_a_committed_value_that_disagrees_is_refused():
    """Damaged copy: sizing.json's tt 27 C 4nUT 3 % off."""
    s = sizing()
    for e in s["slope"]:
        if (e["corner"], e["temp"]) == ("tt", 27):
            e["4nUT"] *= 1.03
    with pytest.raises(limits.LimitsError):
        limits.table(["tt"], [27], s=s)


def test_limits_follow_the_device_size():
    """Another diffpair size: sizing.json's slope entries are not used, ngspice gives other values,
    under another cache key."""
    s = sizing()
    other = 0.5e-6 if abs(s["devices"]["diffpair"]["l"] - 0.5e-6) > 1e-12 else 0.2e-6   # a candidate not taken
    s["devices"]["diffpair"] = dict(s["devices"]["diffpair"], l=other)
    assert not limits.committed(s)
    assert limits.key(limits.device(s), s["I_SS"]) != limits.key(limits.device(), s["I_SS"])
    short = limits.table(["tt"], [27], s=s)[("tt", 27)]
    cand = next(e["4nUT"] for e in s["slope_candidates"] if (e["corner"], e["temp"]) == ("tt", 27)
                and abs(e["L"] - other) < 1e-12 and abs(e["W"] - s["devices"]["diffpair"]["w"]) < 1e-12)
    assert short == pytest.approx(cand, rel=limits.AGREE)
    assert abs(short - limits.four_nut("tt", 27)) > 0.01


# --- the list is printed at the end of make test

def test_the_list_is_printed(tmp_path):
    text = not_yet_met.summary()
    for f, _, _, _ in not_yet_met.rows():
        assert f in text
    assert "missing" in not_yet_met.summary(str(tmp_path / "none.md"))


def pytest_generate_tests(metafunc):
    if "key" in metafunc.fixturenames:
        metafunc.parametrize("key", [pvt.key(j) for j in TEST_GRID], ids=_ids(TEST_GRID))


def test_the_inputs_hash_sees_the_netlist_not_magics_numbering(tmp_path):
    """Magic names, orders and orients the same capacitors differently from run to run: the hash
    takes the netlist as a set of elements, and still sees a changed value or node."""
    a = tmp_path / "a_sim.spice"
    a.write_text(".subckt x A B VDD\nC0 A VDD 0.1f\nC1 B A 0.2f\nX0 A B VDD VDD sg13_lv_pmos w=0.3u\n.ends\n")
    b = tmp_path / "b_sim.spice"
    b.write_text(".subckt x A B VDD\nC0 A B 0.2f\nX7 A B VDD VDD sg13_lv_pmos w=0.3u\nC5 VDD A 0.1f\n.ends\n")
    assert pvt.canonical(str(a)) == pvt.canonical(str(b))
    for damaged in ("C5 VDD A 0.11f", "C5 VDD B 0.1f"):
        b.write_text(b.read_text().replace("C5 VDD A 0.1f", damaged))
        assert pvt.canonical(str(a)) != pvt.canonical(str(b)), damaged
        b.write_text(b.read_text().replace(damaged, "C5 VDD A 0.1f"))
