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
  ngspice cannot read.
  PYTHONPATH=. build/venv/bin/python -m pytest tests/test_level_plan.py -q
"""
import re

import pytest

from flow import level_plan as lp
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


def test_levels_agree_with_the_transient_bench_of_the_pvt_grid():
    """reports/pvt.md (flow.postlayout's transient bench, each vector held 4 us, ideal inputs) gives an
    SFB cell's margin as its smallest swing over 4 n U_T, its own outputs' or the driven buffer's: the
    plan's DC levels give the same within 1.5 mV (the table rounds to 1 mV) at every point."""
    pvt = pvt_margins()
    doc = document()
    for cell in lp.DRIVES:
        for vdd in lp.VDDS:
            for k in lp.CORNERS:
                for t in lp.TEMPS:
                    row = doc[(cell, vdd, k, t)]
                    ours = min(float(row["swing"]), float(row["driven"])) - four_nut(k, t) * 1e3
                    assert abs(ours - pvt[(cell, k, t, vdd)]) <= 1.5, (cell, k, t, vdd, ours, pvt[(cell, k, t, vdd)])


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
    """{candidate name: {(corner, temp): (SFB swing, driven swing, lowest VDD text)}} of the document."""
    text = text if text is not None else open(lp.DOC).read()
    part = text.split("## Candidate followers", 1)[1].split("\n## ", 1)[0]
    out = {}
    for line in part.splitlines():
        if not line.startswith("| ") or line.startswith("| follower"):
            continue
        cells = [c.strip() for c in line.strip("|").split("|")]
        got = {}
        for (k, t), cell in zip(lp.CANDIDATE_POINTS, cells[4:]):
            m = re.match(r"([\d.]+) / ([\d.]+), (.*)$", cell)
            assert m, cell
            got[(k, t)] = (float(m.group(1)), float(m.group(2)), m.group(3))
        out[cells[0]] = got
    return out


def test_the_candidate_as_sized_is_the_extracted_cell_of_the_plan():
    """The candidate study runs the cell's CDL; its 'as sized' row gives the extracted plan's swings
    within 1 mV at every candidate point (DC: the extracted C does not count)."""
    rows = candidate_rows()
    assert set(rows) == {c.name for c in lp.candidates()}
    doc = document()
    for (k, t), (swing, driven, low) in rows["as sized"].items():
        row = doc[(lp.CANDIDATE_CELL, lp.CANDIDATE_VDD, k, t)]
        assert abs(swing - float(row["swing"])) <= 1.0 and abs(driven - float(row["driven"])) <= 1.0, (k, t)


def test_a_candidate_row_re_simulated_gives_the_document(tmp_path):
    c = next(c for c in lp.candidates() if c.bulk_on_source and c.w > lp.candidates()[0].w)
    net = lp.candidate_netlist(c, str(tmp_path / "net"))
    text = open(net).read()
    assert len(re.findall(r"(?m)^XMF(_N)?\s+VDD\s+\S+\s+(\S+)\s+\2\s", text)) == 2       # bulk on the source
    k, t = lp.CANDIDATE_POINTS[0]
    nets = (net, lp.extracted_netlist("stscl_bias"), lp.extracted_netlist(lp.LOAD))
    lv = lp.levels(lp.CANDIDATE_CELL, k, t, lp.CANDIDATE_VDD, nets, str(tmp_path / "run"))
    low = lp.lowest_vdd(lp.CANDIDATE_CELL, k, t, nets, str(tmp_path / "run"))
    assert (float(lp.mv(lv.swing)), float(lp.mv(lv.driven)), lp.fmt_v(low)) == candidate_rows()[c.name][(k, t)]


def test_a_cdl_without_its_followers_cannot_take_a_candidate():
    from stscl import cell_registry
    text = next(c for c in cell_registry.cells() if c.name == lp.CANDIDATE_CELL).netlist()
    assert lp.bulk_on_source(text).count("Z_N Z_N") == 1
    with pytest.raises(ToolError, match="1 follower lines"):
        lp.bulk_on_source(re.sub(r"(?m)^MF_N .*\n", "", text))
