"""The SFB level plan (flow/level_plan.py, docs/level-plan.md):

- the committed document is of today's inputs, and sampled points re-simulated give its rows;
- its levels agree with another bench: flow.postlayout's transient (reports/pvt.md), whose margin of
  an SFB cell is its smallest swing, its own or its driven buffer's, over 4 n U_T, at every point of
  the document;
- the lowest VDD is an edge (passes there, fails one resolution step below); the bisection finds an
  edge on either side and says so when the top fails;
- passes() fails just past each of its two limits, one term at a time; worst_shortfall() picks the
  larger in both orders;
- garbled inputs fail: a load with no pair, a knee sweep that is cut short or garbled, a netlist
  ngspice cannot read, an extracted netlist without its two followers;
- the candidate followers: every drive tries every candidate, the one as sized is the extracted cell,
  a re-simulated row (levels, lowest VDD, delays) gives the document, the delay bench agrees with the
  typical Liberty file, closes() fails with one point just above the supply;
- the specification's [sfb_vdd_min] is the plan's lowest VDD (the largest over the drives, in every
  order), and the row 'sfb level plan 0.7 V' of reports/not-yet-met.md is listed exactly while a
  point at 0.7 V fails.
  PYTHONPATH=. build/venv/bin/python -m pytest tests/test_level_plan.py -q
"""
import os
import re

import pytest

from flow import level_plan as lp
from stscl import spec
from sizing.limits import four_nut
from sizing.replica_bias import SWING_TOL, sizing
from verify.tools import ToolError

COLUMNS = ("corner", "temp", "high", "low", "swing", "follower_vgs", "pair_vgs", "left", "knee", "margin", "tail",
           "driven", "plan", "lowest")


def document(text=None):
    """{(cell, vdd, corner, temp): {column: text}} of the document's tables."""
    text = text if text is not None else open(lp.DOC).read()
    out, where = {}, None
    for line in text.splitlines():
        m = re.match(r"## (\S+) at ([\d.]+) V$", line)
        if m:
            where = (m.group(1), float(m.group(2)))
            continue
        if where and line.startswith("| ") and not line.startswith("| corner"):
            cells = [c.strip() for c in line.strip("|").split("|")]
            row = dict(zip(COLUMNS, cells))
            out[(where[0], where[1], row["corner"], int(row["temp"]))] = row
    return out


def test_the_document_is_of_todays_inputs_and_holds_every_point():
    text = open(lp.DOC).read()
    assert f"`{lp.inputs_hash()}`" in text
    rows = document(text)
    assert set(rows) == {(c, v, k, t) for c in lp.DRIVES for v in lp.VDDS for k in lp.CORNERS for t in lp.TEMPS}


@pytest.mark.parametrize("cell, vdd, corner, temp", [("stscl_buf_sfb1", 0.7, "ss", -40), ("stscl_buf_sfb2", 0.7, "tt", 27),
                                                     ("stscl_buf_sfb4", 1.2, "ff", 125)])
def test_sampled_points_give_the_documents_rows(tmp_path, cell, vdd, corner, temp):
    lv = lp.levels(cell, corner, temp, vdd, root=str(tmp_path))
    kn = lp.knee(corner, temp, vdd, root=str(tmp_path))
    row = document()[(cell, vdd, corner, temp)]
    got = {"high": f"{lv.high:.3f}", "low": f"{lv.low:.3f}", "swing": lp.mv(lv.swing), "pair_vgs": lp.mv(lv.vgs),
           "left": lp.mv(lv.common), "knee": lp.mv(kn), "tail": f"{lv.tail / sizing()['I_SS']:.2f}",
           "driven": lp.mv(lv.driven), "plan": "pass" if lp.passes(lv, kn) else "**FAIL**"}
    assert got == {k: row[k] for k in got}


def test_the_lowest_vdd_of_a_point_is_its_documented_edge(tmp_path):
    cell, corner, temp = "stscl_buf_sfb1", "ss", -40
    low = lp.lowest_vdd(cell, corner, temp, root=str(tmp_path))
    assert lp.fmt_v(low) == document()[(cell, 0.7, corner, temp)]["lowest"]
    need = (1 - SWING_TOL) * sizing()["V_SW"]
    step = (lp.VDD_RANGE[1] - lp.VDD_RANGE[0]) / 2 ** lp.BISECTIONS
    assert lp.levels(cell, corner, temp, low, root=str(tmp_path)).driven >= need
    assert lp.levels(cell, corner, temp, low - step, root=str(tmp_path)).driven < need


PVT_ENTRY = re.compile(r"^(FAIL )?([+-]\d+)$")


def pvt_margins():
    """{(cell, corner, temp, vdd): margin mV} of reports/pvt.md's 10 nA tables for the plan's drives."""
    text = open("reports/pvt.md").read()
    part = text.split("## I_SS = 10 nA", 1)[1].split("## I_SS", 1)[0]
    out, corner, cols = {}, None, None
    for line in part.splitlines():
        m = re.match(r"### 10 nA, (\w+)$", line)
        if m:
            corner = m.group(1)
        elif line.startswith("| cell |"):
            cols = [tuple(map(float, re.match(r"(-?\d+) C ([\d.]+) V", c.strip()).groups()))
                    for c in line.strip("|").split("|")[1:]]
        elif corner and line.split("|")[1:2] and line.split("|")[1].strip() in lp.DRIVES:
            cells = [c.strip() for c in line.strip("|").split("|")]
            for (t, v), entry in zip(cols, cells[1:]):
                m = PVT_ENTRY.match(entry)
                assert m, (cells[0], corner, t, v, entry)
                out[(cells[0], corner, int(t), v)] = int(m.group(2))
    return out


def pvt_disagreements(doc, pvt):
    """[(cell, corner, temp, vdd, ours, pvt's)] where the plan's margin (its smallest swing, its own
    outputs' or the driven buffer's, over 4 n U_T, mV) and make pvt's differ by more than the
    specification's level_plan_pvt_agree."""
    tol = spec.number("limits", "level_plan_pvt_agree") * 1e3
    out = []
    for (cell, k, t, vdd), theirs in sorted(pvt.items()):
        row = doc[(cell, vdd, k, t)]
        ours = min(float(row["swing"]), float(row["driven"])) - four_nut(k, t) * 1e3
        if abs(ours - theirs) > tol:
            out.append((cell, k, t, vdd, ours, theirs))
    return out


def test_levels_agree_with_the_transient_bench_of_the_pvt_grid():
    """reports/pvt.md (flow.postlayout's transient bench, each vector held 4 us, inputs driven by an
    extracted stscl_buf as here) gives an SFB cell's margin as its smallest swing over 4 n U_T, its own
    outputs' or the driven buffer's: the plan's DC levels give the same within level_plan_pvt_agree
    (the pvt table rounds to 1 mV) at every point of the plan."""
    pvt = {key: m for key, m in pvt_margins().items() if key[3] in lp.VDDS}      # the plan's supplies
    assert set(pvt) == {(c, k, t, v) for c in lp.DRIVES for k in lp.CORNERS for t in lp.TEMPS for v in lp.VDDS}
    assert pvt_disagreements(document(), pvt) == []


def test_one_point_just_past_the_pvt_agreement_fails_alone():
    """One point's pvt margin moved just past the agreement, above or below, among points that agree:
    that point alone is told; moved just inside, nothing."""
    doc = document()
    pvt = {key: m for key, m in pvt_margins().items() if key[3] in lp.VDDS}
    tol = spec.number("limits", "level_plan_pvt_agree") * 1e3
    key = sorted(pvt)[0]
    row = doc[(key[0], key[3], key[1], key[2])]
    ours = min(float(row["swing"]), float(row["driven"])) - four_nut(key[1], key[2]) * 1e3
    for sign in (1, -1):
        past = {**pvt, key: ours + sign * (tol + 0.01)}
        assert [d[:4] for d in pvt_disagreements(doc, past)] == [key], sign
        inside = {**pvt, key: ours + sign * (tol - 0.01)}
        assert pvt_disagreements(doc, inside) == []


def _levels(common=0.2, driven=0.24):
    return lp.Levels("stscl_buf_sfb1", "tt", 27, 0.7, 0.47, 0.22, common, 1e-8, driven)


def test_passes_fails_just_past_each_limit_one_term_at_a_time():
    need = (1 - SWING_TOL) * 0.24
    knee = 0.1
    assert lp.passes(_levels(common=knee, driven=need), knee, v_sw=0.24)
    assert not lp.passes(_levels(common=knee - 1e-6, driven=0.24), knee, v_sw=0.24)       # the knee alone
    assert not lp.passes(_levels(common=0.3, driven=need - 1e-6), knee, v_sw=0.24)        # the swing alone
    assert lp.passes(_levels(common=knee + 1e-6, driven=need + 1e-6), knee, v_sw=0.24)


def test_worst_shortfall_is_the_larger_in_both_orders():
    a = (("ss", -40), _levels(common=0.002), 0.104)        # short by 102 mV
    b = (("sf", -40), _levels(common=0.018), 0.106)        # short by 88 mV
    c = (("tt", 27), _levels(common=0.16), 0.12)           # 40 mV to spare
    for rows in ([a, b, c], [c, b, a]):
        key, short = lp.worst_shortfall(rows)
        assert key == ("ss", -40) and short == pytest.approx(0.102)
    assert lp.worst_shortfall([c]) is None


def test_the_bisection_finds_the_edge_and_says_when_the_top_fails(monkeypatch):
    need = (1 - SWING_TOL) * sizing()["V_SW"]
    step = (lp.VDD_RANGE[1] - lp.VDD_RANGE[0]) / 2 ** lp.BISECTIONS
    for edge in (0.6123, 0.9001):
        monkeypatch.setattr(lp, "levels", lambda c, k, t, v, nets=None, root=None:
                            _levels(driven=need if v >= edge else need - 1e-3))
        got = lp.lowest_vdd("x", "tt", 27)
        assert edge <= got <= edge + step
    monkeypatch.setattr(lp, "levels", lambda *a, **kw: _levels(driven=need - 1e-3))
    assert lp.lowest_vdd("x", "tt", 27) is None
    assert lp.fmt_v(None) == "above 1.2 V"
    monkeypatch.setattr(lp, "levels", lambda *a, **kw: _levels(driven=need))
    assert lp.lowest_vdd("x", "tt", 27) == lp.VDD_RANGE[0]
    assert lp.fmt_v(lp.VDD_RANGE[0]).endswith("or less")


def test_garbled_inputs_fail(tmp_path):
    load = tmp_path / "load.spice"
    load.write_text(".subckt stscl_buf A A_N Z Z_N VBN VBP VDD VSS\nX0 Z_N B t VSS sg13_lv_nmos w=1u l=1u\n.ends\n")
    with pytest.raises(ToolError, match="no one node"):
        lp.common_source(str(load))
    sweep = tmp_path / "knee.txt"
    sweep.write_text("".join(f" {v * 0.002:.6e} {1e-9:.6e}\n" for v in range(100)))      # stops at 0.198 V
    with pytest.raises(ToolError, match="does not reach VDD"):
        lp.read_knee(str(sweep), 0.7)
    sweep.write_text(" 0.0 1e-9\n nan? x\n")
    with pytest.raises(ToolError, match="not a sweep row"):
        lp.read_knee(str(sweep), 0.7)
    sweep.write_text("".join(f" {v * 0.002:.6e} {0.0:.6e}\n" for v in range(351)))
    with pytest.raises(ToolError, match="no current"):
        lp.read_knee(str(sweep), 0.7)
    bad = tmp_path / "bias.spice"
    bad.write_text(".subckt stscl_bias VBN VBP VREF VDD VSS\nX0 VBN VBN VSS VSS nokit_nmos w=1u l=1u\n.ends\n")
    with pytest.raises(ToolError, match="ngspice failed"):
        lp.knee("tt", 27, 0.7, bias_net=str(bad), root=str(tmp_path / "run"))


def candidate_rows(text=None):
    """{(cell, candidate W / L text): ({(corner, temp): (SFB swing, driven swing, lowest VDD text)},
    {C_L: (rise ns, fall ns)})} of the document's candidate tables."""
    text = text if text is not None else open(lp.DOC).read()
    part = text.split("## Candidate followers", 1)[1].split("\n## ", 1)[0]
    out, cell = {}, None
    for line in part.splitlines():
        m = re.match(r"### (\S+)$", line)
        if m:
            cell = m.group(1)
            continue
        if cell is None or not line.startswith("| ") or line.startswith("| follower"):
            continue
        cells = [c.strip() for c in line.strip("|").split("|")]
        got = {}
        for (k, t), text_ in zip(lp.CANDIDATE_POINTS, cells[3:]):
            m = re.match(r"([\d.]+) / ([\d.]+), (.*)$", text_)
            assert m, text_
            got[(k, t)] = (float(m.group(1)), float(m.group(2)), m.group(3))
        times = {}
        for c_l, text_ in zip(lp.DELAY_LOADS, cells[3 + len(lp.CANDIDATE_POINTS):]):
            m = re.match(r"(\d+) / (\d+)$", text_)
            assert m, text_
            times[c_l] = (int(m.group(1)), int(m.group(2)))
        name = cells[0] + (", bulk on source" if cells[2] == "its source" else "")
        out[(cell, name)] = (got, times)
    return out


def _key(c):
    return f"{c.w * 1e6:g} / {c.l * 1e6:g}" + (" (as sized)" if c.name == "as sized" else "") + \
        (", bulk on source" if c.bulk_on_source else "")


def test_every_drive_tries_every_candidate():
    rows = candidate_rows()
    assert set(rows) == {(cell, _key(c)) for cell in lp.CANDIDATE_CELLS for c in lp.candidates()}


def test_the_candidate_as_sized_is_the_extracted_cell_of_the_plan():
    """The candidate study's 'as sized' row is the extracted cell itself: it gives the plan's swings
    within 0.1 mV at every candidate point."""
    rows, doc = candidate_rows(), document()
    as_sized = _key(lp.candidates()[0])
    for cell in lp.CANDIDATE_CELLS:
        for (k, t), (swing, driven, low) in rows[(cell, as_sized)][0].items():
            row = doc[(cell, lp.CANDIDATE_VDD, k, t)]
            assert abs(swing - float(row["swing"])) <= 0.1 and abs(driven - float(row["driven"])) <= 0.1, (cell, k, t)
            assert low == row["lowest"], (cell, k, t)


def test_a_candidate_row_re_simulated_gives_the_document(tmp_path):
    """A bulk-on-source candidate of stscl_buf_sfb2, re-simulated: its first point and its delays."""
    cell = "stscl_buf_sfb2"
    c = next(c for c in lp.candidates() if c.bulk_on_source and c.w > lp.candidates()[0].w / 2)
    net = lp.candidate_netlist(c, str(tmp_path / "net"), cell)
    text = open(net).read()
    assert len(re.findall(r"(?m)^X\S+ (VDD \S+ (Z|Z_N) \2|(Z|Z_N) \S+ VDD \3) sg13_lv_nmos", text)) == 2  # bulk on the source
    k, t = lp.CANDIDATE_POINTS[0]
    nets = (net, lp.extracted_netlist("stscl_bias"), lp.extracted_netlist(lp.LOAD))
    lv = lp.levels(cell, k, t, lp.CANDIDATE_VDD, nets, str(tmp_path / "run"))
    low = lp.lowest_vdd(cell, k, t, nets, str(tmp_path / "run"))
    points, times = candidate_rows()[(cell, _key(c))]
    assert (float(lp.mv(lv.swing)), float(lp.mv(lv.driven)), lp.fmt_v(low)) == points[(k, t)]
    for c_l in lp.DELAY_LOADS:
        r, f = lp.delay(cell, net, c_l, str(tmp_path / "run"))
        assert (int(lp.ns(r)), int(lp.ns(f))) == times[c_l]


def test_the_delay_bench_agrees_with_the_liberty_table():
    """Bench C on the extracted stscl_buf_sfb1 as sized, against another bench: the typical Liberty
    file's cell_rise / cell_fall of Z from A at 10 fF (views/lib, flow/liberty_bench.py: tt 25 C
    0.70 V, its own input slews), within the specification's level_plan_liberty_tol: a factor of 2, or rise
    for fall where they differ,
    fails."""
    from flow import liberty_resim as lr, liberty_write as lw
    cell = "stscl_buf_sfb1"
    lib = lw.read(lw.path_of("typ_0p70V_25C"))
    thr = [float(lib.get(f"slew_{k}_threshold_pct_rise")) / 100 for k in ("lower", "upper")]
    slew = (thr[1] - thr[0]) * lp.DELAY_EDGE            # bench C's full-swing ramp between the thresholds
    c_l = lp.DELAY_LOADS[0]
    rise, fall = lp.delay(cell, lp.extracted_netlist(cell), c_l, os.path.join(lp.BUILD, "test_liberty_delay"))
    want = {e: lr.interpolate(*lr.table_of(lib, cell, "Z", "A", e), slew, c_l) for e in ("rise", "fall")}
    assert liberty_misses({"rise": rise, "fall": fall}, want) == []


def liberty_misses(got, want):
    """[edge] whose bench delay (got: {edge: s}) is off the Liberty's (want) by more than the
    specification's level_plan_liberty_tol, either way."""
    tol = spec.number("limits", "level_plan_liberty_tol")
    return [e for e in ("rise", "fall") if abs(got[e] / want[e] - 1) > tol]


def test_a_delay_just_past_the_liberty_tolerance_fails_on_its_edge_alone():
    tol = spec.number("limits", "level_plan_liberty_tol")
    want = {"rise": 400e-9, "fall": 250e-9}
    for edge in ("rise", "fall"):
        for factor in (1 + tol + 1e-3, 1 - tol - 1e-3):
            got = dict(want, **{edge: want[edge] * factor})
            assert liberty_misses(got, want) == [edge], (edge, factor)
        for factor in (1 + tol - 1e-3, 1 - tol + 1e-3):
            assert liberty_misses(dict(want, **{edge: want[edge] * factor}), want) == []
    assert liberty_misses({"rise": 250e-9, "fall": 400e-9}, want) == ["rise", "fall"]     # the edges swapped


def test_a_netlist_without_its_followers_cannot_take_a_candidate():
    cell = "stscl_buf_sfb1"
    text = open(lp.extracted_netlist(cell)).read()
    c = lp.candidates()[-1]
    assert len(lp.follower_lines(text, cell)) == 2
    assert lp.with_follower(text, cell, c) != text
    lines = text.splitlines()
    cut = "\n".join(l for i, l in enumerate(lines) if i != lp.follower_lines(text, cell)[0]) + "\n"
    with pytest.raises(ToolError, match="1 follower lines"):
        lp.with_follower(cut, cell, c)


def test_closes_needs_every_candidate_point_at_or_under_the_supply():
    """closes(): one point just above CANDIDATE_VDD (or above the range: None) among points under it fails."""
    lv = lp.Levels("x", "tt", 27, 0.7, 0.6, 0.36, 0.2, 1e-8, 0.24)
    under = {p: (lv, lp.CANDIDATE_VDD - 0.001) for p in lp.CANDIDATE_POINTS}
    assert lp.closes(lp.Tried(under, {}))
    assert lp.closes(lp.Tried({**under, lp.CANDIDATE_POINTS[0]: (lv, lp.CANDIDATE_VDD)}, {}))
    for bad in (lp.CANDIDATE_VDD + 0.001, None):
        for p in lp.CANDIDATE_POINTS:
            assert not lp.closes(lp.Tried({**under, p: (lv, bad)}, {})), (p, bad)


def sfb_vdd_min_of(doc):
    """{(corner, temp): V} the specification's [sfb_vdd_min] must hold: the largest over the drives of
    the plan's lowest VDD, rounded up to 10 mV (0.45 where the search starts: '... or less')."""
    import math
    out = {}
    for k in lp.CORNERS:
        for t in lp.TEMPS:
            lows = [doc[(c, lp.VDDS[0], k, t)]["lowest"] for c in lp.DRIVES]
            assert not any(x.startswith("above") for x in lows), (k, t, lows)
            out[(k, t)] = math.ceil(round(max(float(x.split()[0]) for x in lows) * 100, 6)) / 100
    return out


def test_the_specification_states_the_plans_lowest_supply():
    from stscl import spec
    assert spec.sfb_vdd_min() == sfb_vdd_min_of(document())


def test_the_lowest_supply_is_the_largest_over_the_drives_in_both_orders():
    """One drive's lowest VDD above the others' sets the family's, whichever drive it is and in
    either order of the other two; a drive whose top fails leaves the family none."""
    doc = document()
    k, t = lp.CORNERS[0], lp.TEMPS[0]
    for high in lp.DRIVES:
        fake = {key: dict(row) for key, row in doc.items()}
        for c in lp.DRIVES:
            fake[(c, lp.VDDS[0], k, t)]["lowest"] = "1.111 V" if c == high else "0.500 V"
        assert sfb_vdd_min_of(fake)[(k, t)] == 1.12
        fake[(high, lp.VDDS[0], k, t)]["lowest"] = "0.450 V or less"
        assert sfb_vdd_min_of(fake)[(k, t)] == 0.5
    fake[(lp.DRIVES[0], lp.VDDS[0], k, t)]["lowest"] = "above 1.2 V"
    with pytest.raises(AssertionError):
        sfb_vdd_min_of(fake)



def test_the_plan_at_0p7_v_passes_every_point_or_its_miss_is_listed():
    """Issue 23's aim: at 0.7 V every SFB drive passes the plan at every corner and temperature. A
    failing point keeps the row 'sfb level plan 0.7 V' in reports/not-yet-met.md; once every point
    passes the row must go."""
    from flow import not_yet_met
    rows = document()
    failing = [key for key, row in rows.items() if key[1] == 0.7 and row["plan"] != "pass"]
    listed = "sfb level plan 0.7 V" in not_yet_met.figures("sfb level plan")
    assert listed == bool(failing), f"listed: {listed}; failing points: {failing}"
